* oscillator bench harness

* reference current from a pfet mirror on its own supply
iset refgate 0 pwl(0 0 10n 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* code inputs through 1 kohm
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
