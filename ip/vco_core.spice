* vco_core
.subckt vco_core vdd vss iref en tankp tankn b0 b1 b2
xpair vdd tankp tankn tail nbias vss vco_pair
xbias vdd nbias en vss vco_bias
xtail iref tail en vdd vss vco_tail
xmatrix tankp tankn b0 b1 b2 en vdd vss vco_matrix
xwires tankp tankn tail vdd vss vco_wires
.ends vco_core
