tail mirror noise near twice the carrier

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

* input of the noise run, which reads only the output noise
iinject 0 iref dc 0 ac 1

* Tail pin held at the oscillator's mean tail voltage, its current as a
* voltage, 1 V per ampere. Held by a source, the pin gives the mirror's
* short-circuit noise current, which meets the node's impedance as the
* tone of benches/tail_2f0.sp does.
vtail tail 0 {tail_voltage}
hsense sense 0 vtail 1

xdut iref tail en vdd 0 vco_tail

.csparam low={low}
.csparam high={high}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* noise current at twice the carrier and either offset from it
noise v(sense) iinject lin 3 $&low $&high
setplot noise1
let current = onoise_spectrum
wrdata tail_2f0_noise.txt current
.endc
.end
