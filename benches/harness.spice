* oscillator bench harness

* reference current from a pfet mirror on its own supply
iset refgate 0 pwl(0 0 10n 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* code and enable inputs through 1 kohm
rb0 b0drive b0 1k
rb1 b1drive b1 1k
rb2 b2drive b2 1k
ren endrive en 1k
rrun rundrive prescaler_en 1k

* oscillator and coil
.include ip/vco_core.spice
.include ip/vco_top.spice
xdut vdd 0 iref en tankp tankn b0 b1 b2 prescaler_en clkp clkn div vco_top
xcoil tankp tankn coil_2n
cwirediv div 0 20f
