* vco_tail
.subckt vco_tail iref tail en vdd vss

* Mirror at l = 1.5 um, 1:32. The length halves the output's own flicker
* against l = 1, and the output's 5.4 pF of gate is the filter capacitance,
* so no MIM has to be charged at wake-up.
* diode, two 10 um fingers
xdiode iref iref source vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* output, 64 fingers of the diode's finger for 3.2 mA
xout tail gate vss vss sky130_fd_pr__nfet_01v8 w=640 l=1.5 nf=64
+ ad=92.8 as=95.7 pd=658.56 ps=679.14
* dummies at both ends, off
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* Enable. The diode's source switch leaves 2 mV at 100 uA, which raises the
* tail by about 1%. A switch in iref would have no overdrive at ss_cold.
xenable source en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* Output gates held off in standby. At l = 2 the pull-down turns the tail off
* within 80 ns of en falling, and an en glitch too short to fire the one-shot
* (under about 0.4 ns) lowers the gate by less than a millivolt.
xgateoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate filter, 22 bars of 120 um (2.5 Mohm), with the output's gate a corner
* near 12 kHz. The resistor's noise into 5.4 pF sets most of the tail noise
* at 1 MHz, and its length costs no wake-up time because the bypass shorts it.
xfilter0 iref filter1 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter1 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter2 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter3 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter4 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter5 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter6 filter6 filter7 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter7 filter7 filter8 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter8 filter8 filter9 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter9 filter9 filter10 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter10 filter10 filter11 vss sky130_fd_pr__res_high_po_0p35 l=120
* The hold switch opens the chain in standby, so the gate pull-down
* draws no reference current. It carries no dc current in operation,
* and each half of the chain starts near its final charge at wake-up.
xhold filter11 en filter12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xfilter11 filter12 filter13 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter12 filter13 filter14 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter13 filter14 filter15 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter14 filter15 filter16 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter15 filter16 filter17 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter16 filter17 filter18 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter17 filter18 filter19 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter18 filter19 filter20 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter19 filter20 filter21 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter20 filter21 filter22 vss sky130_fd_pr__res_high_po_0p35 l=120
xfilter21 filter22 gate vss sky130_fd_pr__res_high_po_0p35 l=120

* Start-up bypass. At ss_cold the gate sits at 0.83 V and this switch still
* has 2.2 kohm, which charges the gate within the pulse.
xbypass iref bypass gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
* Take back the bypass's channel and overlap charge as it opens, to within
* 0.3 mV on the gate at every corner. Sized by simulation, not half width,
* because the sharp edge sends most of the charge into the gate's capacitance.
xbypassdummy gate bypassb gate vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* invert the enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* One-shot delay, 2 bars of 120 um (230 kohm) into 1.5 pF. The pulse ends
* about 240 ns (tt), 290 ns (ss_cold) and 190 ns (ff_hot) after the charge
* sensor finds the gate charged. At 0.9 pF it ended 180 ns before a supply
* ramp of 1 us did at ff_hot, while the benches' reference still rose with
* its own supply, and the tail settled up to 1% low. While xrearm holds the
* delay empty, en feeds 6 to 9 uA into these bars.
xdelay0 en delay1 vss sky130_fd_pr__res_high_po_0p35 l=120
xdelay1 delay1 delayed vss sky130_fd_pr__res_high_po_0p35 l=120
xdelaycap delayed vss sky130_fd_pr__cap_mim_m3_1 w=30 l=24

* Charge sensor. Equal nfets compare the gate with the diode's voltage, and
* the pfet mirror gives the gate's side half the reference side's current,
* so lagging falls once the gate is within 40 to 55 mV of the diode. The
* nfets at l = 8 and the pfets at l = 4 keep the offset near 2 mV and the
* current near 1.2 uA. The sources sit on the diode's switched source, so
* nothing flows in standby.
xsenseref sensemirror iref source vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsensegate lagging gate source vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsensediode sensemirror sensemirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsensemirror lagging sensemirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hold lagging high while en is low, in standby and through an en glitch
xsensehold lagging en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Re-arm. Empty the delay while lagging is high, so that the pulse lasts
* until the gate is charged and starts again after an en glitch, a late
* reference or a slow supply ramp. At 4 um it empties the 1.5 pF within a
* 2 ns glitch, so that every glitch is followed by a full pulse.
xrearm delayed lagging vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass = NOR(enb, delayed), minimum gates
xnorpa normid enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorpb norout delayed normid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorna norout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnornb norout delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sharpen the slow NOR edge in two inverters. A slow edge lets the bypass's
* charge pull the gate and the diode down together, which the diode's 0.7 mS
* cannot restore before the switch opens.
xsharpp bypassb norout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsharpn bypassb norout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrivep bypass bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriven bypass bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vco_tail
