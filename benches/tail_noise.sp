tail mirror noise into a fixed tail voltage

* supplies and enable
vdd vdd 0 {vdd}
vref vddref 0 {vdd}
ven en 0 {vdd}

* reference current from the benches' pfet mirror, whose noise is counted
iset refgate 0 100u
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* small-signal current into iref, for the gain
iinject 0 iref dc 0 ac 1

* tail pin held at 0.3 V, its current as a voltage, 1 V per ampere
vtail tail 0 0.3
hsense sense 0 vtail 1

xdut iref tail en vdd 0 vco_tail

.control
op

* noise current of the tail at 1 MHz offset
noise v(sense) iinject lin 1 1e6 1e6
setplot noise1
let tail_na = onoise_spectrum * 1e9
echo "tail_na = $&tail_na"
setplot const

* gain from iref to the tail through the gate filter
ac lin 1 1e6 1e6
let gain_1mhz = mag(v(sense))
echo "gain_1mhz = $&gain_1mhz"
ac lin 1 1e4 1e4
let gain_10khz = mag(v(sense))
echo "gain_10khz = $&gain_10khz"
.endc
.end
