# vco_bias: flicker noise on nbias

## What failed

The first vco_bias mirrored iref into a replica of one pair finger over a 14 kohm resistor. Its nbias node carried 199 nV/rtHz at 1 MHz at tt, and nbias moves the oscillator by about -70 MHz/V, so this term alone gave about -100 dBc/Hz at 1 MHz against the specification's -108 dBc/Hz. The pair's differential .noise cannot see it, because nbias reaches both gates alike. The node also settled with a 55 to 65 ns time constant from a cold start.

## Cause

The .noise contributions showed the flicker noise of the tail diode and of the mirror device on top of it, in equal parts. The mirror copies the diode's gate noise as a current, and the replica's resistor turns it back into a voltage with a gain near 5. Larger pfet mirrors changed nothing, and a longer mirror device moved the replica current by 50% between corners.

## Fix

The replica is fed from vdd through a poly resistor of 10.1 kohm at tt, with 6.1 kohm below it, so no MOSFET noise but the replica's own reaches nbias. nbias now carries 8.0 to 9.2 nV/rtHz at 1 MHz over the three corners (about -127 dBc/Hz through -70 MHz/V), its node resistance is 3.8 to 4.5 kohm and its time constant 9 to 14 ns (`make bias_noise CORNER=...`, schematic pair and bias with the extracted tail). The price is that the tail's rest voltage follows the supply by about 0.3 V/V, which the pushing bench measures.
