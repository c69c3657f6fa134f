# benches/measure.py failures

## Start-up envelope crashed on a sample at zero

At ss, 85 C, 1.62 V with MIM high the startup post script stopped with "attempt to get argmax of an empty sequence". The waveform file is written with seven digits, so early in a cold start tankp and tankn can print equal, and one sample of the difference sits exactly at zero between two negative ones. Both crossings then fall on that sample and leave an empty half-cycle. The half-cycle bounds are now made unique, and a unit test with such a sample fails on the old code.

## Function row blind to a divided clock

The clock swing was measured over cycles cut at the clock's own crossings, so a clock at half the tank rate scored 100%. The whole bench now also counts clock edges in each tank cycle (clock_ratio, exactly 1), with unit tests in which a half-rate clock, one dropped pulse in eight and a doubled clock fail.

## Matrix Q rests on the sign of a zero drain voltage

The matrix_ac bench takes the small-signal Q at the operating point, where each on switch has about 1e-17 V across it. The kit's model gives a different small-signal conductance for either sign of that voltage, and ngspice's rounding picks the sign. Forcing the signs with .nodeset moved code 7 at ss_cold between 29.99 and 32.64 on the extracted matrix, on both Magic's netlist and the folded one, and the same effect explains why the folded netlist read 30.0 against 31.3 for Magic's own. The bench was not changed, so matrix_q holds the state that ngspice happens to find, and its small margin at ss_cold (30.02 after the power-down was added) lies within that spread. Fix: the bench now sets the sign. The deck connects an ideal 0.1 mA current source around each on switch, through the matrix's internal nodes, so that every on switch carries a known drain voltage (0.04 mV across the series switches, 0.23 to 0.49 mV across the binary ones and 3 mV across the 20 um one). Each code is read with every drain above its source and then below it, and matrix_q keeps the lower Q. The sources have no admittance, so the reading is the matrix's own. Code 7 at ss_cold then reads 33.03 with the drains above and 30.30 below, and 30.36 and 32.97 with the series switches and the rest in opposite signs, so the uniform sign is the worst of those four (matrix_ac on the extracted matrix, tree of 83c522a with the new bench, outside CI). matrix_q reads 34.99, 30.30 and 33.60 at tt, ss_cold and ff_hot, against 35.02, 30.34 and 33.62 from the sign that ngspice picked before.
