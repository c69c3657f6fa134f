* vco_tail
.subckt vco_tail iref tail vss
* diode, one 10 um finger at l = 0.5 for output resistance and matching
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* output, 32 fingers of the diode's finger for 3.2 mA
xout tail iref vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
* dummies at both ends, off
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends vco_tail
