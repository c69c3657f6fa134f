* vco_wires
.subckt vco_wires tankp tankn tail vdd vss
* Only the wires between the drawn pair, tail and matrix and out to the coil
* pads are estimated here. Each drawn block brings its own from extraction.
* tank routing, pair to matrix and coil pads
cwirep tankp vss 50f
cwiren tankn vss 50f
cwirepn tankp tankn 10f
* tail node, pair to mirror
cwiretail tail vss 20f
* supply rail between the blocks
cwirevdd vdd vss 50f
.ends vco_wires
