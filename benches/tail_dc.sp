tail mirror output current

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* tail pin held at its rest voltage
vtail tail 0 0.3

xdut iref tail 0 vco_tail

.control
op
let tail_ma = -i(vtail) * 1e3
echo "tail_ma = $&tail_ma"
.endc
.end
