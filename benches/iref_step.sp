reference current step at code 3

* supplies
vdd vdd 0 {vdd}
vflop vddflop 0 {vdd}
vref vddref 0 {vdd}

* code 3, enabled, prescaler running as in the model's drive runs
vb0 b0drive 0 {vdd}
vb1 b1drive 0 {vdd}
vb2 b2drive 0 0
ven endrive 0 {vdd}
vrun rundrive 0 {vdd}

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/flops.spice
.include benches/tank_noise.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(tankp) v(tankn)

* Run each reference current from its own operating point, because the
* tail's gate filter takes microseconds to follow a step in a transient
alter iset pwl = [ 0 100u 1 100u ]
tran 5p 50n 0 5p
wrdata iref_100u.txt v(tankp) v(tankn)
alter iset pwl = [ 0 110u 1 110u ]
tran 5p 50n 0 5p
wrdata iref_110u.txt v(tankp) v(tankn)
rusage time
.endc
.end
