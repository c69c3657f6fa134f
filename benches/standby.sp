standby with en low

* supplies up
vdd vdd 0 {vdd}
vflop vddflop 0 {vdd}
vref vddref 0 {vdd}

* code 3, en held low, prescaler enable high so that en alone must stop it
vb0 b0drive 0 {vdd}
vb1 b1drive 0 {vdd}
vb2 b2drive 0 0
ven endrive 0 0
vrun rundrive 0 {vdd}

* reference, oscillator, coil and loads
* The tank noise is left out, because nothing oscillates and its 10 ps steps
* would stretch this run from seconds to more than ten minutes.
.include benches/harness.spice
.include benches/flops.spice

.control
* hold the reference at its full current
alter iset pwl = [ 0 100u 1 100u ]

* Start from the operating point with en low and run on from it. A cold start
* would read the tank nodes creeping up to vdd through the pfet pair, a
* current that falls as 1/t and stays above the leakage for tens of
* microseconds. The post step fails if the operating point fell back to a
* transient one.
save i(vdd) i(vref) v(clkp) v(clkn) v(div)
tran 10n 2u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata standby.txt i(vdd) i(vref) v(clkp) v(clkn) v(div)
rusage time
.endc
.end
