pair, bias and tail at rest

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 100u

* pair and tail at rest, the coil holding both tank nodes together, with the
* pair's current read between the pair and the tail
xpair vdd tankp tankn pairtail nbias 0 vco_pair
xbias vdd nbias vdd 0 vco_bias
xtail iref tail vdd vdd 0 vco_tail
vsense pairtail tail 0
xcoil tankp tankn coil_2n

.control
op
let pair_ma = i(vsense) * 1e3
let tail_v = v(tail)
let common_v = (v(tankp) + v(tankn)) / 2
let nbias_v = v(nbias)
echo "pair_ma = $&pair_ma"
echo "tail_v = $&tail_v"
echo "common_v = $&common_v"
echo "nbias_v = $&nbias_v"
.endc
.end
