cold start at the codes of lowest and highest frequency

* supplies, cold start over 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vref vddref 0 pwl(0 0 10n {vdd})

* code 7 first, through 1 kohm, rising with the supply
vb0 b0drive 0 pwl(0 0 10n {vdd})
vb1 b1drive 0 pwl(0 0 10n {vdd})
vb2 b2drive 0 pwl(0 0 10n {vdd})

* enable with the supply, prescaler stopped as vco_cal holds it before a start
ven endrive 0 pwl(0 0 10n {vdd})
vrun rundrive 0 0

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/clock_loads.spice
.include benches/tank_noise.spice

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
option numdgt=7

* lowest frequency, code 7
tran 5p 120n 0 5p uic
wrdata startup_low.txt v(tankp) v(tankn)

* highest frequency, code 0, from a new cold start
alter vb0 pwl = [ 0 0 1 0 ]
alter vb1 pwl = [ 0 0 1 0 ]
alter vb2 pwl = [ 0 0 1 0 ]
tran 5p 120n 0 5p uic
wrdata startup_high.txt v(tankp) v(tankn)
rusage time
.endc
.end
