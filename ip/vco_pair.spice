* vco_pair
.subckt vco_pair vdd tankp tankn tail

* nmos pair, 24 fingers of 4 um for gm near 21 mS each at tt, in deep n-well
* so that its p-well ties to the tail
xnp tankp tankn tail tail sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
xnn tankn tankp tail tail sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54

* pmos pair, 48 fingers of 5 um for gm near 12 mS each at tt, in its own
* n-well. Wider adds tank capacitance faster than start-up margin.
xpp tankp tankn vdd well sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5
xpn tankn tankp vdd well sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5

* Forward-bias the pmos well by 0.35 of vdd less the tail (0.55 V at ss_cold).
* At ss and -40 C the pfet_01v8 and lvt thresholds add up to about 1.55 V, so
* without it the pair has a start-up margin below 1 at rest and the tail sits
* in deep triode. The divider sits over the same well.
xwelltop vdd well well sky130_fd_pr__res_high_po w=0.35 l=56
xwellbot well tail well sky130_fd_pr__res_high_po w=0.35 l=105
.ends vco_pair
