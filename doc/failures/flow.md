# Flow failures

## Setup missed on div at the slow corner

The first routed vco_cal missed setup by 0.54 ns on the div clock at the slow corner. Yosys had mapped the 12-bit counter onto the kit's chain of half-adder cells, and ABC had no delay target, because the installed flow reads the clock period from the SDC text and found only a Tcl variable there.

flow/vco_cal/config.mk now drops the adder map and gives ABC a target of 2500 ps, half the div period, because ABC maps with the typical library, which is about twice as fast as the slow one on this path.

## Slow library at the wrong temperature

The flow first timed its slow corner with ss_100C_1v60. On the same routed block the ss_n40C_1v60 library gave a setup slack of 0.31 ns against 0.70 ns, since at 1.6 V the cells are slower cold than hot. The slow corner is now ss_n40C_1v60, which matches the oscillator's own slow corner at -40 C.
