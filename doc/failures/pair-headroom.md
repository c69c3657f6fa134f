# vco_pair: no start-up at ss_cold

## What failed

The first pair (nfet_01v8_lvt 48 um, pfet_01v8 120 um) did not oscillate at ss_cold. With the pair at rest the tail node sat at 7 mV, the supply current was 0.33 mA instead of 3.2 mA, and the start-up margin (gmn + gmp) Rp / 2 was 0.35 with a 140 ohm tank.

## Cause

At ss and -40 C the pfet_01v8 needs a source-gate voltage of about 1.1 V at 1.6 mA and the lvt nfet about 0.8 V, and wider devices only bring the sum down toward the thresholds, which add up to about 1.55 V. At 1.62 V the stack leaves no room for the tail, which falls into deep triode, and the pair carries a fraction of its current. Doubling both widths raised the margin to 0.65, still below 1.

## Fix

The pair is 96 um (lvt nfet) and 240 um (pfet). The pfet pair sits in its own n-well, which a poly divider holds 0.35 of (vdd less the tail) below vdd, about 0.55 V of forward body bias at ss_cold. The nfet pair sits in a deep n-well with its p-well tied to the tail. The margin at rest is now 1.64 at ss_cold, 2.31 at tt and 2.14 at ff_hot for a 140 ohm tank (pair_rest block bench, schematic). This is below the 2.5 that the plan asked for at ss_cold, and larger devices would cost more tank capacitance than the matrix can spare.
