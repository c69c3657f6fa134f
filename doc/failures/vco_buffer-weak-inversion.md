# vco_buffer: no gain at ss and -40 C

## What failed

The first cut of vco_buffer used nfet_01v8 and pfet_01v8 in the two self-biased inverters. At ss_cold the clock swing at the CLK pin was 0.2 to 1.9% of the supply across the band, against 90% required. The buffer drew 7 uA.

## Cause

At ss, -40 C the thresholds are about 0.85 V for the n device and 0.85 to 0.9 V for the p device, so their sum is above the 1.62 V supply. An inverter biased at its own switching point then sits in weak inversion with about 1 uA through it, and its gain-bandwidth falls below 2 GHz. Swapping only the n device for nfet_01v8_lvt moved the threshold but left the p device in weak inversion, and the swing stayed well below the limit.

## Fix

Both inverters that rest at threshold use nfet_01v8_lvt (w 1, l 0.15) and pfet_01v8_lvt (w 2, l 0.35, its shortest length). They carry about 16 uA at ss_cold and 60 uA at tt. The output driver keeps standard devices, because its input already swings close to the rails. The CLK pin now reaches both rails at every corner and crossing in the buffer bench, with some overshoot past them from the flip-flop's coupling. The prescaler input stage uses the same devices for the same reason.
