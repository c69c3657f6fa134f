* vco_wires
.subckt vco_wires tankp tankn tail vdd vss
* tank routing, pair to matrix and coil pads, 0.07 pF differential
cwirep tankp vss 100f
cwiren tankn vss 100f
cwirepn tankp tankn 20f
* tail node, pair sources to mirror drain
cwiretail tail vss 40f
* supply rail
cwirevdd vdd vss 100f
.ends vco_wires
