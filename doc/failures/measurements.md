# benches/measure.py failures

## Start-up envelope crashed on a sample at zero

At ss, 85 C, 1.62 V with MIM high the startup post script stopped with "attempt to get argmax of an empty sequence". The waveform file is written with seven digits, so early in a cold start tankp and tankn can print equal, and one sample of the difference sits exactly at zero between two negative ones. Both crossings then fall on that sample and leave an empty half-cycle. The half-cycle bounds are now made unique, and a unit test with such a sample fails on the old code.

## Function row blind to a divided clock

The clock swing was measured over cycles cut at the clock's own crossings, so a clock at half the tank rate scored 100%. The whole bench now also counts clock edges in each tank cycle (clock_ratio, exactly 1), with unit tests in which a half-rate clock, one dropped pulse in eight and a doubled clock fail.

## Matrix Q rests on the sign of a zero drain voltage

The matrix_ac bench takes the small-signal Q at the operating point, where each on switch has about 1e-17 V across it. The kit's model gives a different small-signal conductance for either sign of that voltage, and ngspice's rounding picks the sign. Forcing the signs with .nodeset moved code 7 at ss_cold between 29.99 and 32.64 on the extracted matrix, on both Magic's netlist and the folded one, and the same effect explains why the folded netlist read 30.0 against 31.3 for Magic's own. The bench was not changed, so matrix_q holds the state that ngspice happens to find, and its small margin at ss_cold (30.02 after the power-down was added) lies within that spread. A bench that fixes the state, for example by averaging both signs, is not written yet.
