standby leakage of each block with en low

* supplies up, each lone block on its own source
vdd vdd 0 {vdd}
vflop vddflop 0 {vdd}
vref vddref 0 {vdd}
vddpair vddpair 0 {vdd}
vddbias vddbias 0 {vdd}
vddtail vddtail 0 {vdd}
vddmatrix vddmatrix 0 {vdd}
vddbufp vddbufp 0 {vdd}
vddbufn vddbufn 0 {vdd}
vddprescaler vddprescaler 0 {vdd}

* code 3, en held low, prescaler enable high, as in the standby bench
vb0 b0drive 0 {vdd}
vb1 b1drive 0 {vdd}
vb2 b2drive 0 0
ven endrive 0 0
vrun rundrive 0 {vdd}

* whole oscillator, reference, coil and loads, as in the standby bench
.include benches/harness.spice
.include benches/flops.spice

* Hold every pin of the lone blocks at the level that the whole oscillator
* gives it. Each lone block then draws from its own source what it draws
* inside the whole, and the lone supplies add up to the whole's.
etankp tankp_held 0 tankp 0 1
etankn tankn_held 0 tankn 0 1
etail tail_held 0 xdut.xcore.tail 0 1
enbias nbias_held 0 xdut.xcore.nbias 0 1
een en_held 0 en 0 1
eb0 b0_held 0 b0 0 1
eb1 b1_held 0 b1 0 1
eb2 b2_held 0 b2 0 1
erun run_held 0 prescaler_en 0 1
eiref iref_held 0 iref 0 1
eclkp clkp_held 0 clkp 0 1
eclkn clkn_held 0 clkn 0 1
ediv div_held 0 div 0 1

* each block of vco_top alone (vco_wires holds only capacitors)
xpair vddpair tankp_held tankn_held tail_held nbias_held 0 vco_pair
xbias vddbias nbias_held en_held 0 vco_bias
xtail iref_held tail_held en_held vddtail 0 vco_tail
xmatrix tankp_held tankn_held b0_held b1_held b2_held en_held vddmatrix 0 vco_matrix
xbufp tankp_held clkp_held en_held vddbufp 0 vco_buffer
xbufn tankn_held clkn_held en_held vddbufn 0 vco_buffer
xprescaler tankp_held tankn_held div_held en_held run_held vddprescaler 0 vco_prescaler

.control
* hold the reference at its full current
alter iset pwl = [ 0 100u 1 100u ]

* Start from the operating point with en low, as the standby bench does
save i(vdd) i(vddpair) i(vddbias) i(vddtail) i(vddmatrix) i(vddbufp) i(vddbufn) i(vddprescaler)
tran 10n 2u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.txt i(vdd) i(vddpair) i(vddbias) i(vddtail) i(vddmatrix) i(vddbufp) i(vddbufn) i(vddprescaler)
rusage time
.endc
.end
