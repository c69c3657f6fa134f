cross-coupled pair current at a fixed tail

* supply, gate bias and tail held at their rest voltages
vdd vdd 0 {vdd}
vnbias nbias 0 1.1
vtail tail 0 0.35

* pair with its tank nodes joined as the coil's dc path does
xdut vdd tankp tankn tail nbias 0 vco_pair
rjoin tankp tankn 1

.control
op
let pair_ma = i(vtail) * 1e3
let tank_v = (v(tankp) + v(tankn)) / 2
echo "pair_ma = $&pair_ma"
echo "tank_v = $&tank_v"
.endc
.end
