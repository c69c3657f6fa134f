all eight codes stepped in one transient

* supplies, cold start over 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vflop vddflop 0 pwl(0 0 10n {vdd})
vref vddref 0 pwl(0 0 10n {vdd})

* code 0 for 100 ns, then codes 1 to 7 for 30 ns each, through 1 kohm with 50 ps edges
vb0 b0drive 0 pwl(0 0 100n 0 100.05n {vdd} 130n {vdd} 130.05n 0 160n 0 160.05n {vdd}
+ 190n {vdd} 190.05n 0 220n 0 220.05n {vdd} 250n {vdd} 250.05n 0 280n 0 280.05n {vdd})
vb1 b1drive 0 pwl(0 0 130n 0 130.05n {vdd} 190n {vdd} 190.05n 0 250n 0 250.05n {vdd})
vb2 b2drive 0 pwl(0 0 190n 0 190.05n {vdd})

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice

.control
save v(tankp) v(tankn) v(xdut.xcore.xmatrix.xp) v(xdut.xcore.xmatrix.xn) v(xdut.xcore.xmatrix.a0p) v(xdut.xcore.xmatrix.a0n) v(xdut.xcore.xmatrix.a1p) v(xdut.xcore.xmatrix.a1n)
+ v(xdut.xcore.xmatrix.aep) v(xdut.xcore.xmatrix.aen) v(xdut.xcore.xmatrix.cpp) v(xdut.xcore.xmatrix.cpn) v(xdut.xcore.xmatrix.g0) v(xdut.xcore.xmatrix.g1) v(xdut.xcore.xmatrix.g2) v(xdut.xcore.xmatrix.ge)
tran 5p 310n 0 5p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tuning.txt v(tankp) v(tankn) v(xdut.xcore.xmatrix.xp) v(xdut.xcore.xmatrix.xn) v(xdut.xcore.xmatrix.a0p) v(xdut.xcore.xmatrix.a0n) v(xdut.xcore.xmatrix.a1p) v(xdut.xcore.xmatrix.a1n)
+ v(xdut.xcore.xmatrix.aep) v(xdut.xcore.xmatrix.aen) v(xdut.xcore.xmatrix.cpp) v(xdut.xcore.xmatrix.cpn) v(xdut.xcore.xmatrix.g0) v(xdut.xcore.xmatrix.g1) v(xdut.xcore.xmatrix.g2) v(xdut.xcore.xmatrix.ge)
rusage time
.endc
.end
