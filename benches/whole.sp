whole oscillator at the codes of lowest and highest frequency

* supplies, cold start over 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vflop vddflop 0 pwl(0 0 10n {vdd})
vref vddref 0 pwl(0 0 10n {vdd})

* code 7 until 80 ns, then code 0, through 1 kohm with 50 ps edges
vb0 b0drive 0 pwl(0 0 10n {vdd} 80n {vdd} 80.05n 0)
vb1 b1drive 0 pwl(0 0 10n {vdd} 80n {vdd} 80.05n 0)
vb2 b2drive 0 pwl(0 0 10n {vdd} 80n {vdd} 80.05n 0)

* enable with the supply, prescaler running as in a calibration
ven endrive 0 pwl(0 0 10n {vdd})
vrun rundrive 0 pwl(0 0 10n {vdd})

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/flops.spice
.include benches/tank_noise.spice

.control
save v(tankp) v(tankn) v(clkp) v(clkn) v(div) v(qp) v(qn) i(vdd)
tran 5p 130n 0 5p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata whole.txt v(tankp) v(tankn) v(clkp) v(clkn) v(div) v(qp) v(qn) i(vdd)
rusage time
.endc
.end
