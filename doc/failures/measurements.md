# benches/measure.py failures

## Start-up envelope crashed on a sample at zero

At ss, 85 C, 1.62 V with MIM high the startup post script stopped with "attempt to get argmax of an empty sequence". The waveform file is written with seven digits, so early in a cold start tankp and tankn can print equal, and one sample of the difference sits exactly at zero between two negative ones. Both crossings then fall on that sample and leave an empty half-cycle. The half-cycle bounds are now made unique, and a unit test with such a sample fails on the old code.

## Function row blind to a divided clock

The clock swing was measured over cycles cut at the clock's own crossings, so a clock at half the tank rate scored 100%. The whole bench now also counts clock edges in each tank cycle (clock_ratio, exactly 1), with unit tests in which a half-rate clock, one dropped pulse in eight and a doubled clock fail.
