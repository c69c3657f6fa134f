* vco_pair
.subckt vco_pair vdd tankp tankn tail nbias vss

* nmos pair, 24 fingers of 4 um for gm near 21 mS each at tt, in deep n-well
* so that its p-well ties to the tail
xnp tankp gatep tail tail sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
xnn tankn gaten tail tail sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54
* dummies at both ends of the nmos row, off on the tail
xdummyn1 tail tail tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xdummyn2 tail tail tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* The nmos gates are AC-coupled from the opposite tank node and biased from
* nbias, so the tank common mode no longer has to hold both thresholds above
* the tail. The pmos pair sets the common mode and the nmos pair follows nbias
* onto the tail node, which leaves the mirror in saturation at ss_cold.
* 22 x 22 um is about 1 pF, seven times the gate, bottom plate on the gate
xcouplep tankn gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcouplen tankp gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 kohm loads the tank with about 23 kohm differential and settles in 12 ns
xbiasp gatep nbias vss sky130_fd_pr__res_high_po_0p35 l=12
xbiasn gaten nbias vss sky130_fd_pr__res_high_po_0p35 l=12

* pmos pair, 48 fingers of 5 um for gm near 12 mS each at tt, n-well on vdd.
* Wider adds tank capacitance faster than start-up margin.
xpp tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5
xpn tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
+ ad=34.8 as=36.25 pd=253.92 ps=264.5
* dummies at both ends of the pmos row, off on vdd
xdummyp1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xdummyp2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends vco_pair
