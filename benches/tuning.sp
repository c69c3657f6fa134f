all eight codes stepped in one transient

* supplies, cold start over 10 ns
vdd vdd 0 pwl(0 0 10n {vdd})
vflop vddflop 0 pwl(0 0 10n {vdd})
vref vddref 0 pwl(0 0 10n {vdd})

* reference current from a pfet mirror on its own supply
iset refgate 0 pwl(0 0 10n 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* code 0 for 100 ns, then codes 1 to 7 for 30 ns each, through 1 kohm with 50 ps edges
vb0 b0drive 0 pwl(0 0 100n 0 100.05n {vdd} 130n {vdd} 130.05n 0 160n 0 160.05n {vdd}
+ 190n {vdd} 190.05n 0 220n 0 220.05n {vdd} 250n {vdd} 250.05n 0 280n 0 280.05n {vdd})
vb1 b1drive 0 pwl(0 0 130n 0 130.05n {vdd} 190n {vdd} 190.05n 0 250n 0 250.05n {vdd})
vb2 b2drive 0 pwl(0 0 190n 0 190.05n {vdd})
rb0 b0drive b0 1k
rb1 b1drive b1 1k
rb2 b2drive b2 1k

* oscillator, coil and divider loads
.include ip/vco_core.spice
.include ip/vco_top.spice
xdut vdd 0 iref tankp tankn b0 b1 b2 clkp clkn div vco_top
xcoil tankp tankn coil_2n
xflopp clkp qbarp 0 0 vddflop vddflop qp qbarp sky130_fd_sc_hd__dfxbp_1
xflopn clkn qbarn 0 0 vddflop vddflop qn qbarn sky130_fd_sc_hd__dfxbp_1
xflopdiv div qbardiv 0 0 vddflop vddflop qdiv qbardiv sky130_fd_sc_hd__dfxbp_1
cwirediv div 0 20f

* Inject seeded noise across the tank, because a symmetric circuit has no noise
* of its own in a transient. 1.7 uA rms at 10 ps steps is 7.7 pA/rtHz, the
* tank noise current at 2.4 GHz that the tanknoise bench prints at tt.
inoise tankp tankn dc 0 trrandom(2 10p 0 1.7u 0)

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
