* vco_buffer
.subckt vco_buffer in out en vdd vss

* invert the enable
* minimum devices, since en is static
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* couple the tank
* 6 x 6 um gives 76 fF, about 10x the gate, so the swing loses little
xcin in gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bias the first inverter at its threshold
* 120 um of 0.35 um poly is about 110 kohm, far above the gate reactance at 2 GHz
xbias first gate vss sky130_fd_pr__res_high_po_0p35 l=120

* amplify the tank swing
* Low-threshold devices are used in both inverters that sit at threshold. With
* standard devices the sum of thresholds exceeds 1.62 V at ss and -40 C, and the
* stage falls into weak inversion with no gain at 2 GHz.
* 1 um keeps the tank load near 6 fF
xn1 first gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.35 um is the shortest low-threshold p device, 2 um balances the n side
xp1 first gate rail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch the first inverter off
* High threshold, because a standard device of this size leaks 190 nA with en
* low at ff and 85 C. 8 um keeps the clock swing at ss and -40 C within 0.5% of
* an unswitched inverter, where 2 um of standard device loses 4%.
xhead rail enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The pull-down holds first, and the feedback resistor then holds gate at vss.
* The minimum device is enough because the header is off and nothing fights it.
xoff first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* square up the swing
* same sizes as the first, so its input rests at its own threshold too
xn2 second first vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the CLK pin
* sized for the CLK pin and 5 fF of wire with sharp edges at ss
xn3 out second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 out second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vco_buffer
