* vco_core
.subckt vco_core vdd vss iref tankp tankn b0 b1 b2
xpair vdd tankp tankn tail nbias vss vco_pair
xbias vdd nbias vss vco_bias
xtail iref tail vss vco_tail
xmatrix tankp tankn b0 b1 b2 vdd vss vco_matrix
xwires tankp tankn tail vdd vss vco_wires
.ends vco_core
