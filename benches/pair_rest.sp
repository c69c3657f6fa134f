pair at rest, start-up margin

* pair and tail at rest, the coil's dc path holding both tank nodes together
xpair vdd tankp tankn tail nbias 0 vco_pair
xbias vdd nbias vdd 0 vco_bias
xtail iref tail vdd vdd 0 vco_tail
lcoil tankp tankn 2n
vdd vdd 0 {vdd}
iref vdd iref 100u

.control
op
let gmn = @m.xpair.xnp.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xpair.xpp.msky130_fd_pr__pfet_01v8[gm]
* margin for the plan's 140 ohm loaded tank at the lowest code at ss_cold
let margin = (gmn + gmp) * 140 / 2
let tail_v = v(tail)
let idd_ma = -i(vdd) * 1e3
echo "margin = $&margin"
echo "tail_v = $&tail_v"
echo "idd_ma = $&idd_ma"
.endc
.end
