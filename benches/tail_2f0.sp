tail tone near twice the carrier

* supplies, settled
vdd vdd 0 {vdd}
vflop vddflop 0 {vdd}
vref vddref 0 {vdd}

* code and prescaler set by benches/tail_2f0.py, enabled
vb0 b0drive 0 {b0 * vdd}
vb1 b1drive 0 {b1 * vdd}
vb2 b2drive 0 {b2 * vdd}
ven endrive 0 {vdd}
vrun rundrive 0 {running * vdd}

* tone of tail_tone (A) at tone_frequency, sunk from the tail node beside
* the mirror's output, as the mirror's own noise current would be
itone tail 0 sin(0 {tail_tone} {tone_frequency})

* reference current from a pfet mirror on its own supply
iset refgate 0 100u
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

* blocks of vco_core and vco_top, with the tail node at the top level
xpair vdd tankp tankn tail nbias 0 vco_pair
xbias vdd nbias en 0 vco_bias
xtail iref tail en vdd 0 vco_tail
xmatrix tankp tankn b0 b1 b2 en vdd 0 vco_matrix
xwires tankp tankn tail vdd 0 vco_wires
xbufp tankp clkp en vdd 0 vco_buffer
xbufn tankn clkn en vdd 0 vco_buffer
xprescaler tankp tankn div en prescaler_en vdd 0 vco_prescaler

* coil and divider loads
xcoil tankp tankn coil_2n
xflopp clkp qbarp 0 0 vddflop vddflop qp qbarp sky130_fd_sc_hd__dfxbp_1
xflopn clkn qbarn 0 0 vddflop vddflop qn qbarn sky130_fd_sc_hd__dfxbp_1
xflopdiv div qbardiv 0 0 vddflop vddflop qdiv qbardiv sky130_fd_sc_hd__dfxbp_1
cwirediv div 0 20f

* One differential kick starts the oscillation. The benches' seeded tank
* noise would add time points at its steps and lay its own phase noise
* under the sidebands.
ikick tankp tankn pulse(0 100u 0 10p 10p 200p 1)

.csparam stop={stop}
.csparam keep_tail={keep_tail}

.control
set wr_singlescale
set wr_vecnames

* Keep the crossing times to 1 fs, since the two runs' crossings lie
* picoseconds apart
option numdgt=9

* Start from the operating point. The reference run also keeps the tail
* node, whose mean biases the tail's noise run.
if keep_tail > 0
  save v(tankp) v(tankn) v(tail)
else
  save v(tankp) v(tankn)
end

* The 5 ps step sets the carrier about 0.05% low in both runs alike. Half
* the step gave the same conversion at 1 MHz within 0.1 dB.
tran 5p $&stop 0 5p
if keep_tail > 0
  wrdata tail_2f0.txt v(tankp) v(tankn) v(tail)
else
  wrdata tail_2f0.txt v(tankp) v(tankn)
end
rusage time
.endc
.end
