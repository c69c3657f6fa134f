* vco_bias
.subckt vco_bias vdd nbias en vss

* invert the enable
* minimum devices, since en is static
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cut the feed in standby
* High threshold, because a standard 10 um device leaks 0.44 uA at ff and
* 85 C. 20 um leaves 250 ohm at ss and -40 C, 2% of the feed, and lowers
* nbias by 5 to 6 mV.
xcut feed enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Set nbias one pair VGS above a fixed share of the supply, so that the tail
* rests near 0.35 V. The replica is fed from a poly resistor rather than a
* mirror of iref, because a mirror carries the flicker noise of the tail diode
* onto nbias with a gain near 5, and nbias moves the frequency by about
* 70 MHz/V.
* 10 kohm, about 67 uA at tt
xfeed feed nbias vss sky130_fd_pr__res_high_po_0p35 l=9.2
* one finger of the pair at about its current density, in its own deep n-well
xreplica nbias nbias source source sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 kohm sets the tail's rest voltage against the feed
xdegen source vss vss sky130_fd_pr__res_high_po_0p35 l=5.2

* hold nbias at vss in standby
* minimum device, since the feed is cut and nothing fights it
xhold nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vco_bias
