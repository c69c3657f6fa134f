* vco_bias
.subckt vco_bias vdd nbias vss

* Set nbias one pair VGS above a fixed share of the supply, so that the tail
* rests near 0.35 V. The replica is fed from a poly resistor rather than a
* mirror of iref, because a mirror carries the flicker noise of the tail diode
* onto nbias with a gain near 5, and nbias moves the frequency by about
* 70 MHz/V.
* 7.2 kohm, about 70 uA at tt
xfeed vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=9.2
* one finger of the pair at about its current density, in its own deep n-well
xreplica nbias nbias source source sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 kohm sets the tail's rest voltage against the feed
xdegen source vss vss sky130_fd_pr__res_high_po_0p35 l=5.2
.ends vco_bias
