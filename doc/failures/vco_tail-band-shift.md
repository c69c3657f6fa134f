# vco_tail: the filtered mirror lowered the band

## What failed

With the filtered tail (l = 1.5 um, 640 um of output) every code moved down. At tt code 0 read 2.6978 GHz on the tuning bench against 2.7131 GHz before, and f_high at the crossing ss_hot read 2.5975 GHz against its row's 2.60 GHz.

## Cause

Swapping single blocks back to their earlier versions in a one-code tuning run at tt (core extracted) put nearly all of the shift on the tail. Its higher current (3.16 against 3.02 mA at rest, since the longer mirror tracks its ratio better) gave 0.19%, its larger wiring on the tail net 0.09%, and the output device's own drain and overlap capacitance the rest. The tail node carries the pair's second harmonic, so its capacitance changes the pair's waveform and with it the frequency. vco_bias, the buffers and the prescaler each moved code 0 by less than 0.02%, and the matrix's capacitance at code 0 grew by 2.6 fF (matrix_ac), about 0.07%.

## Fix

The matrix was sized again with `tools/matrix_search.py` on fixed capacitances measured with the new tail, from tuning and matrix_ac runs of the extracted core at the three corners and twelve crossings (the runs that `make cases` makes), in two passes.

1. The first pass put the band back (f_high 2.6138 GHz at ss_hot, f_low 2.2886 GHz at ff_cold_plow) but enlarged the parallel branch from 1.002 to 1.047 pF a side behind the same 200 um switch, and matrix_q at code 7 fell to 29.81 at ss_cold.
2. The second pass widened the parallel switch to 220 um (about 2.7% more Q at code 7 on the schematic) and sized the MIMs again with its off capacitance. The series capacitor now takes four units a group, and the layout script keeps the bus below the series column and a little more room above the parallel capacitor. matrix_q reads 30.34 at ss_cold on the extracted matrix.
