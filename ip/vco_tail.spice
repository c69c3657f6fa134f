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
* lowers the gate by less than a millivolt.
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

* Invert the enable. The pfet at l = 1 slows the rise of enb, so an en
* glitch too short for xrearm to empty the delay barely turns xgateoff on.
* At l = 0.15 a glitch of 0.4 to 0.7 ns left the tail up to 2% low, with no
* pulse to restore it.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* One-shot delay. A current mirrored from the diode charges 1.5 pF, so the
* pulse lasts until a set charge of iref has arrived, 12.2 us (tt),
* 16.8 us (ss_cold) and 9.6 us (ff_hot) after a wake and no less than
* 8.1 us with fast pfets cold over mismatch. A reference that rises
* slowly lengthens it by itself. The mirror needs a pfet's VSG and the
* reference nfet's VDS, so the delay stands still until the supply gives
* that headroom, and a supply ramp of up to 10 us ends before the pulse does.
xdelaycap delayed vss sky130_fd_pr__cap_mim_m3_1 w=30 l=24

* Delay current, from a branch of 0.3 to 0.5 uA that flows while en is
* high. Its source on the diode's switched source.
xtimerref timerbias iref source vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Ratio by length, 1:3 at equal width. At 0.42 um a pfet's threshold moves
* with its width, and a ratio of widths of 1:4 gave about 1:1.6. Both are
* 1 um wide and the diode 2 um long, because the mismatch of a 0.42/1.5
* diode spread the pulse most.
xtimerdiode timerbias timerbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 um long, so the shortest pulse cold outlasts a 10 us iref ramp
xtimer delayed timerbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Re-arm. clear is en inverted, and the 4 um xrearm empties the 1.5 pF
* within a 2 ns en glitch, so a full pulse follows every glitch.
xclearp clear en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak, only lets clear fall once en is up
xclearn clear en source vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrearm delayed clear vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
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
