tail mirror output current

* supplies and enable
vdd vdd 0 {vdd}
vref vddref 0 {vdd}
ven en 0 {vdd}

* reference current from the benches' pfet mirror on its own supply
iset refgate 0 100u
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail pin held at 0.3 V, near its rest voltage
vtail tail 0 0.3

xdut iref tail en vdd 0 vco_tail

.control
op
let tail_ma = -i(vtail) * 1e3
echo "tail_ma = $&tail_ma"

* Sweep the tail pin over the rest voltages of the corners, 0.285 V at
* ss_cold to 0.53 V at ff_hot, and keep the extremes
dc vtail 0.285 0.53 0.005
let sweep_ma = -i(vtail) * 1e3
let tail_min_ma = vecmin(sweep_ma)
let tail_max_ma = vecmax(sweep_ma)
echo "tail_min_ma = $&tail_min_ma"
echo "tail_max_ma = $&tail_max_ma"
.endc
.end
