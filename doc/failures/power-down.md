# Power-down: leakage and the gate rail

## What failed

1. A standard pfet of 10/0.15 as the vco_bias feed switch leaked 438 nA at ff_hot with en low, more than every other block together. An hvt device of the same size left 340 ohm in series with the feed at ss_cold and lowered nbias by 10 mV.
2. A 100 um switch in series with the matrix's gate-rail divider, with the top resistor shortened to make up for it, left the rail at 0.92476 vdd at ss_cold, and matrix_q at code 7 fell below 30. At ff_hot the rail rose by 1 mV, which raised the switch stress by 1 mV.
3. Wider rail switches (200, 300 and 400 um) only narrowed the spread of the rail ratio between ss_cold and ff_hot to 0.0006, and a wider top resistor or an nfet in the bottom leg made it worse.
4. The first standby bench ramped the supply with en low and read 1.01 uA at tt after 1 us, against a leakage estimate of 5 nA.

## Cause

1. A standard pfet at ff and 85 C leaks about 45 nA per um with the whole supply across it.
2. and 3. The switch's on-resistance changes with the corner, and the single short top resistor was about 30% contact head, which has no temperature coefficient in the kit's model, so the divider ratio drifted with temperature by itself.
4. With en low the tank nodes creep up to vdd through the pfet pair in weak inversion, which charges several picofarads with a current that falls as 1/t and stays above the leakage for tens of microseconds.

## Fix

1. The feed switch is an hvt pfet of 20/0.15, 250 ohm at ss_cold (2% of the feed), which lowers nbias by 5 to 6 mV and leaks 0.06 nA at ff_hot. nbias still carries 7.9 to 9.2 nV/rtHz at 1 MHz (bias_noise block bench).
2. and 3. The rail switch is 300 um at l = 0.18 um, and the divider is seven near-equal pieces, four in parallel above and three in series below, so both sides carry the same contact head per ohm. The rail sits within 0.00015 of 0.925 vdd from ss_cold to ff_hot.
4. The standby bench starts from the operating point with en low and runs 2 us from it, and its post step fails if ngspice fell back to a transient operating point, which would leave latches metastable. It reads 4.8 nA at tt, 0.27 nA at ss_cold and 1.01 uA at ff_hot (core extracted).
