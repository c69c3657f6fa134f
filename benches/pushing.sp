frequency pushing, supply stepped 0.1 V toward the middle of the range

* Start at the corner's supply (1.75 V at the middle) and step toward 1.8 V
.param vstart = {vdd < 1.79 ? vdd : (vdd > 1.81 ? vdd : 1.75)}
.param vstep = {vdd > 1.81 ? -0.1 : 0.1}

* supplies, cold start over 10 ns, step with 1 ns edges at 100 ns
vdd vdd 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vflop vddflop 0 pwl(0 0 10n {vdd})
vref vddref 0 pwl(0 0 10n {vdd})

* reference current from a pfet mirror on its own supply
iset refgate 0 pwl(0 0 10n 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* code 3, near 2.44 GHz at tt, through 1 kohm
vb0 b0drive 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vb1 b1drive 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vb2 b2drive 0 0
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
save v(tankp) v(tankn) v(vdd)
tran 5p 160n 0 5p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pushing.txt v(tankp) v(tankn) v(vdd)
rusage time
.endc
.end
