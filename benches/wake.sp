wake from standby at the codes of lowest and highest frequency

* supplies already up
vdd vdd 0 {vdd}
vref vddref 0 {vdd}

* code 7 first, prescaler stopped as in use after a calibration
vb0 b0drive 0 {vdd}
vb1 b1drive 0 {vdd}
vb2 b2drive 0 {vdd}
vrun rundrive 0 0

* en rises at 5 ns with a 50 ps edge
ven endrive 0 pwl(0 0 5n 0 5.05n {vdd})

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/clock_loads.spice
.include benches/tank_noise.spice

.control
save v(tankp) v(tankn)
set wr_singlescale
set wr_vecnames
option numdgt=7

* start each wake from the standby operating point, reference at full current
alter iset pwl = [ 0 100u 1 100u ]

* lowest frequency, code 7
tran 5p 160n 0 5p
wrdata wake_low.txt v(tankp) v(tankn)

* highest frequency, code 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
tran 5p 160n 0 5p
wrdata wake_high.txt v(tankp) v(tankn)
rusage time
.endc
.end
