pair and nbias noise at rest

* supplies as in the oscillator benches
vdd vdd 0 {vdd}
vref vddref 0 {vdd}

* reference current from a pfet mirror on its own supply
iset refgate 0 100u
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* pair side of the core, with its tank nodes shorted through a sense source
xpair vdd pairp pairn tail nbias 0 vco_pair
xbias vdd nbias 0 vco_bias
xtail iref tail 0 vco_tail
xwires pairp pairn tail vdd 0 vco_wires
vshort pairp pairn dc 0 ac 1

* short-circuit current as a voltage, 1 V per ampere
hsense sense 0 vshort 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* differential noise current of the pair at the oscillation frequencies
noise v(sense) vshort lin 23 1.9e9 3.0e9
setplot noise1
let current = onoise_spectrum
wrdata pair_noise.txt current
setplot const

* noise on nbias near the carrier offsets
noise v(nbias) vshort dec 10 1e4 1e8
setplot noise3
let voltage = onoise_spectrum
wrdata nbias_noise.txt voltage
setplot const
.endc
.end
