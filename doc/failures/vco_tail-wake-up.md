# vco_tail: wake-up through the gate filter

## What failed

Three first cuts of the power-down and the gate filter failed in simulation at the worst corner before any was drawn.

1. An nfet enable switch in series with iref starved the mirror at ss_cold. With its gate at 1.62 V and its source at the diode's 0.81 V, the body effect left it almost no overdrive, and the tail carried 0.760 mA at 0.285 V instead of 2.970 mA.
2. A 1/0.15 nfet bypass across the filter resistor stopped conducting before the output gate reached the mirror voltage, 40 mV short at tt and 163 mV at ss_cold. The tail carried 65% of its current 200 ns after en rose at tt and 5.6% at ss_cold, and the oscillator could not start in time.
3. The one-shot that fires the bypass re-armed only through its delay resistor. After 60 ns of standby at tt the bypass never fired, and the tail stayed below 0.003% of its current for microseconds.

The drawn one-shot then failed two cases of the review of the power-down landing (design review M1 and M2), seen again on the schematic tail alone with the bench `benches/tail_events.sp` (tree of 83c522a).

4. With en tied to a supply that ramped from 0 over 1 us, the tail carried 0.05% (tt), 0.00% (ss_cold) and 0.27% (ff_hot) of its settled current 200 ns after the ramp. With iref rising 1 us after en it carried 0.00% at every corner.
5. A low glitch of 2 ns on en, with the tail settled and the supply up, left the tail at 20.4% (tt), 26.6% (ss_cold) and 15.4% (ff_hot) of its current 200 ns later.

The charge sensor of fix 4 then failed two cases of a later review on the extracted tail (design review P1 and P2).

6. With en tied to a supply that ramped over several microseconds, the tail read 78.4% of its current 200 ns after a 5 us ramp at ff_hot and reached 99% only 51 us after the ramp began. It read 74.1% after a 10 us ramp at tt and 96.0% after a 10 us ramp at ss_cold. Ramps of up to 1 us met 99.6%.
7. With the supply up, en rising at 5 ns and iref ramping from 0 to 100 uA from 100 ns, the tail read 66.1% 200 ns after a 2 us ramp at tt, 66.9% after a 7 us ramp at ss_cold and 65.3% after a 4 us ramp at ff_hot. Ramps of only 0.5 to 0.7 us read between 64 and 98.8% at the three corners, scattered by where the ramp ended against the sensor's last re-fire.

## Cause

1. A series switch in the reference path shares the diode's gate voltage, so the switch loses its overdrive exactly where the diode needs the most.
2. A bypass whose source follows the gate it charges turns itself off one threshold below its own gate. The standard device's threshold plus body effect was larger than the headroom at ss_cold.
3. The delay capacitor kept its charge through a short standby, so the NOR saw no rising edge.
4. The one-shot was a timer started by en alone. In a ramp its pulse came while the supply was too low for the lvt bypass to conduct, and with a late reference it came while there was nothing to charge the gate to. Either way the gate was left to charge through 2.5 Mohm.
5. The 1/0.15 gate pull-down emptied the 5.4 pF gate faster than the 0.42 um re-arm device pulled the 0.9 pF delay node below the NOR's threshold, so a short glitch ended in no pulse or a runt.
6. The sensor let the pulse end once the gate was within 40 to 55 mV of the diode, and fired it again only when the gate fell further behind. At this bias 1 mV of gate is about 0.67% of the tail current, so a gate left up to 40 mV short was never corrected, and the filter then took tens of microseconds. In a slow ramp the pulse ended with the supply near 1.2 V, where the lvt bypass drives the gate weakly, and it left the gate 39 mV short.
7. While iref rises, the gate follows it through the bypass, the sensor sees no lag, and the pulse ends part way up the ramp. The rest of the ramp then reaches the gate through 2.5 Mohm. A comparator with about 1 mV of accuracy is not realistic against the sensor's 2 mV offset.

## Fix

1. The enable switch sits between the diode's sources and vss with the whole supply on its gate (40/0.15, 2 mV at 100 uA).
2. The bypass is an lvt nfet, 10/0.15 in two fingers, with 2.2 kohm left at ss_cold when the gate sits at 0.83 V. A 6 um lvt dummy driven in antiphase takes back its channel charge as it opens, and two inverters sharpen the NOR's slow edge so that the charge does not pull the diode down with the gate.
3. An nfet empties the delay node in standby, so a short standby re-arms the one-shot.
4. A charge sensor ends the pulse only once the gate has been charged. Two equal nfets (0.84/8) compare the gate with the diode's voltage, and a pfet mirror that gives the gate's side half the reference side's current pulls its output, lagging, high until the gate is within 40 to 55 mV of the diode. While lagging is high the re-arm device holds the delay empty, so the pulse lasts as long as the gate lags and then about 240 ns (tt), 290 ns (ss_cold) or 190 ns (ff_hot) more, from 230 kohm into a 1.5 pF delay capacitor. The pulse also lasts, or starts again, whenever the gate falls behind with en high, as when the reference arrives late. The sensor draws 1.1 to 1.3 uA from vdd in operation (operating point, schematic) and nothing in standby, because its sources sit on the diode's switched source. While it holds the delay, en feeds 6 to 9 uA into the delay resistor.
5. A pfet gated by en holds lagging high while en is low, so an en glitch empties the delay through the re-arm device, now 4 um, within 2 ns and is followed by a full pulse. The gate pull-down is now 0.42/2. It turns the tail off within 80 ns of en falling, and it takes so little from the gate in a glitch too short to fire the one-shot that the tail keeps at least 99.3% of its current after glitches of 0.2 to 1 ns (schematic). With the 1/0.15 pull-down a glitch of 0.3 ns left 90.6% at ss_cold.

6. and 7. The sensor is gone, and the pulse now ends by time after the inputs are settled. A current mirrored from the diode charges the 1.5 pF delay capacitor (xtimerref 0.42/8 into a pfet mirror of 0.42/1.5 to 0.42/4, a ratio of about 1:3 by length). The delay therefore integrates iref, and a slowly rising reference lengthens it by itself. The mirror needs a pfet's VSG and the reference nfet's VDS, so the delay stands still until the supply passes 0.96 V (ff_hot), 1.05 V (tt) or 1.16 V (ss_cold) in a 10 us ramp, and the pulse outlasts every supply ramp of up to 10 us. The bypass stays on for 10.2 us (tt), 11.9 us (ss_cold) and 9.2 us (ff_hot) after a wake (tail_wake bench, extracted), during which the filter is shorted. With the delay charged the tail draws 0.29 uA (ss_cold), 0.36 uA (tt) and 0.53 uA (ff_hot) from vdd, leakage included (operating point, schematic), the timer 0.1 to 0.16 uA more until the delay is charged, and the branch nothing in standby, because the reference nfet's source sits on the diode's switched source. That replaces the sensor's 1.1 to 1.3 uA and the 6 to 9 uA that en fed into the old delay resistor. The re-arm keeps the sensor's en-gated pfet, now with a 0.84/8 nfet below it as an inverter of en on clear. A separate supply detector was not built, because the delay cannot advance without supply headroom and lasts 9 to 12 us once it can. These figures are those of the first sizes, with 0.42 um timer devices. The sizes built and their pulse are given below.

A glitch on en too short for the 4 um re-arm device to empty the 1.5 pF below the NOR's threshold fires no pulse, and the tail then keeps what the gate pull-down took from its gate. With the delay charged to the supply this window lies at 0.4 to 0.7 ns, where the extracted tail read 99.03% (tt, 0.5 ns), 98.74% (ss_cold, 0.7 ns) and 99.65% (ff_hot, 0.3 ns). The enable inverter's pfet is now 1/1 instead of 1/0.15, so enb rises slowly enough that such a glitch barely turns the pull-down on, and glitches of 0.1 to 20 ns read at least 99.98% (extracted, a copy of the glitch part of tail_events, not committed).

The rows of `signoff/vco_tail.toml` hold the fix on the extracted tail at every corner, each at least 99% of the settled current.

| Row | Case | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_wake | 200 ns after en rises, from standby and after 60 ns of standby, and 1 us after the bypass opens, the least | 99.58% | 99.62% | 99.87% |
| tail_ramp | 200 ns after a supply ramp of 1, 2, 5 or 10 us with en tied to the supply, with the reference mirror's supply up and with it ramping beside, and 200 ns after iref ramps in over 0.2 to 10 us from 100 ns or over 10 ns from 1 us, the lowest of 16 cases | 99.997% | 99.93% | 100.05% |
| tail_glitch | 200 ns after en falls for 0.3, 0.5, 0.7, 1, 2, 4, 6, 8 and 10 ns, the least | 99.98% | 99.995% | 99.993% |

The figures come from `signoff run signoff/vco_tail.toml` on the tree of 79e1f3a (extracted tail), which ended in SIGNOFF PASS. Every supply and iref ramp reads 99.99 to 100.05%, because the bypass is still on 200 ns after each of them. The lowest tail_ramp case is iref arriving in 10 ns at 1 us (99.93% at ss_cold), and the lowest tail_wake reading at every corner is the one 1 us after the bypass opens, which the row did not read before. tail_current read 3.054, 3.037 and 3.057 mA, and the tail's supply current with en low 0.47 nA, 0.013 nA and 75.4 nA (tail_wake bench), as before. The tail_events bench takes 10.2, 10.3 and 8.9 s of analysis time at tt, ss_cold and ff_hot on the extracted tail, against 2.5, 2.5 and 2.6 s before, and tail_wake 2.6, 2.6 and 3.0 s against 0.9, 0.8 and 0.8 s, because both now run for the length of the pulse. The whole oscillator with this tail woke within 103.2 ns and started within 61.8 ns at ss_cold (wake and startup benches of `signoff/vco.toml` by `signoff sim`, core extracted, tree of 79e1f3a, 235 and 213 s of analysis time). Those two benches were not run at the other corners with this tail.

The planted fault tail_hold_missing leaves out the pfet that pulls clear high while en is low, and tail_glitch catches it at 75.2 to 77.2%. tail_rearm_narrow draws the re-arm device at 0.42 um again. Against the sensor tail it was not caught (99.91% at worst). Against the integrating delay a narrow device leaves the delay above the NOR's threshold after a 2 ns glitch, so no pulse follows and the gate keeps what the pull-down took, and tail_glitch catches it at 77.4 to 91.6%. It is now a listed fault. tail_timer_equal draws the delay current's pfet diode at l = 4 like the timer pfet, so the delay runs about three times faster, and tail_ramp catches it at 77.2 to 93.9% (10 us iref ramp).

The pulse ends with the gate at the diode's voltage. A run of the tail alone at ss_cold with 0.1 V at 4.9 GHz on the tail pin seemed to show the gate rising a few mV above the diode after the bypass opened, but the rise fell from 6.2 to 3.4 and 1.3 mV in 3 us as the time step went from 12 to 6 and 3 ps, so it is the integration's error, not the circuit's. Ripple runs need a step of 3 ps or less. Whether the same error lies behind the slow settling of the whole oscillator's frequency at ss_cold (`doc/failures/closed-loop.md`), which was run with steps of up to 5 ps, was not checked.

The pulse is shortest cold with fast pfets. At sf with 1.98 V and -40 C (low passives) it lasted 4.9 to 7.2 us over 30 mismatch samples on the schematic, and on the extracted tail a 10 us iref ramp left 2 of 30 samples below 99% (97.05% at worst) while ramps of up to 8 us read 100.01% in every sample (runs outside CI). The mismatch of the 0.42 um timer devices spreads the pulse by about 9% (one sigma). This spread came mostly from the 0.42/1.5 diode. On the schematic at sf with 1.98 V and -40 C, a 4/4 diode beside the 0.42/4 timer brought the spread from 9.2% to 5.2%, a 4/16 timer beside the 0.42/1.5 diode raised it to 14.9%, and a 0.84/16 reference nfet changed it little.

The timer pair is now 1/2 for the diode and 1/6 for the timer, both 1 um wide with the ratio kept at 1:3 by length. The diode takes the free end of the n-well row, and only its source strap, the timerbias straps and one via move. After a wake the bypass stays on for 12.2 us (tt), 16.8 us (ss_cold) and 9.6 us (ff_hot), against 10.2, 11.9 and 9.2 us before (tail_wake bench, extracted). On the schematic at sf with 1.98 V and -40 C its mean over 30 samples grew from 6.2 to 9.2 us, about 1.5 times, while the pulse after a wake at ff_hot grew by only 4%. Over 30 mismatch samples on the extracted tail at 1.98 V and -40 C it lasted 8.1 to 10.9 us at sf and 8.9 to 12.0 us at ff after iref arrived, with a spread of 7.8% (one sigma), against 8.3% for the new pair and 9.2% for the old on the schematic. Over tt, ss_cold, ff_hot and the fs, sf and ff crossings at 1.98 V and -40 C it lasted 8.1 to 19.5 us. Iref ramps of 3, 5, 7, 8 and 10 us read 100.01% 200 ns and 2 us after their end in every sample at sf and ff, and after a 10 us ramp the bypass stayed on for at least 2.6 us (sf) and 3.5 us (ff) more (runs outside CI on the tree of 4fdf46a). The datasheet now asks for a linear reference rise of at most 10 us.

The tail_wake bench runs for 26 us instead of 16 us, because the pulse at ss_cold now outlasted the old run and the reading 1 us after the bypass opens fell while the bypass was still on. The bench now fails the row if the bypass is still on at the end. The rows read tail_wake 99.57% (tt), 99.58% (ss_cold) and 99.82% (ff_hot), tail_ramp 99.997%, 99.93% and 100.05%, and tail_glitch 99.98%, 99.995% and 99.993% (`signoff run signoff/vco_tail.toml` on the tree of 4fdf46a, extracted tail, SIGNOFF PASS). tail_timer_equal now draws the diode at l = 6 like the timer, and tail_ramp catches it at 77.8 to 94.7%. The tail's current with the delay charged and the supply at which the delay starts were not measured again with the new pair.
