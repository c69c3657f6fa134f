tail mirror start-up in any order and after en glitches

* Supply ramps from 0 over 1 us with en tied to it through 1 kohm, and the
* reference mirror's supply is up. The dc values hold everything up for the
* settled operating point.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref vddref 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* reference current from the benches' pfet mirror, on from the start
iset refgate 0 dc 100u pwl(0 100u 1 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* en follows the ramp, then glitches low for 2, 4, 6, 8 and 10 ns every
* 500 ns from 1.5 us, each with 50 ps edges
ven endrive 0 dc {vdd} pwl(0 0 1u {vdd}
+ 1.5u {vdd} 1.50005u 0 1.502u 0 1.50205u {vdd}
+ 2.0u {vdd} 2.00005u 0 2.004u 0 2.00405u {vdd}
+ 2.5u {vdd} 2.50005u 0 2.506u 0 2.50605u {vdd}
+ 3.0u {vdd} 3.00005u 0 3.008u 0 3.00805u {vdd}
+ 3.5u {vdd} 3.50005u 0 3.510u 0 3.51005u {vdd})
ren endrive en 1k

* tail pin held at 0.3 V
vtail tail 0 0.3

xdut iref tail en vdd 0 vco_tail

.control
option reltol=1e-4

* settled current with everything up
op
let settled = -i(vtail)
set settled_value = $&settled
let settled_ma = settled * 1e3
echo "settled_ma = $&settled_ma"
let supply = v(vdd)
set supply_value = $&supply
save i(vtail)

* Ramp the supply, then glitch en. Each reading is 200 ns after the ramp
* ends or after en falls, and the least over the glitches is kept.
tran 1n 3.75u
let tail_current = -i(vtail)
meas tran ramp find tail_current at=1.2u
meas tran glitch2 find tail_current at=1.7u
meas tran glitch4 find tail_current at=2.2u
meas tran glitch6 find tail_current at=2.7u
meas tran glitch8 find tail_current at=3.2u
meas tran glitch10 find tail_current at=3.7u
let ramp_pct = 100 * ramp / $settled_value
let glitch2_pct = 100 * glitch2 / $settled_value
let glitch4_pct = 100 * glitch4 / $settled_value
let glitch6_pct = 100 * glitch6 / $settled_value
let glitch8_pct = 100 * glitch8 / $settled_value
let glitch10_pct = 100 * glitch10 / $settled_value
echo "ramp_pct = $&ramp_pct"
echo "glitch2_pct = $&glitch2_pct"
echo "glitch4_pct = $&glitch4_pct"
echo "glitch6_pct = $&glitch6_pct"
echo "glitch8_pct = $&glitch8_pct"
echo "glitch10_pct = $&glitch10_pct"
let tail_glitch_pct = min(min(glitch2_pct, glitch4_pct), min(glitch6_pct, min(glitch8_pct, glitch10_pct)))
echo "tail_glitch_pct = $&tail_glitch_pct"
set ramp_value = $&ramp_pct

* Start again from standby with the supply up and no reference. en rises at
* 5 ns and iref 1 us later, over 10 ns.
alter vdd pwl = [ 0 $supply_value 1 $supply_value ]
alter ven pwl = [ 0 0 5n 0 5.05n $supply_value ]
alter iset pwl = [ 0 0 1.005u 0 1.015u 100u ]
tran 1n 1.25u
let tail_current = -i(vtail)
meas tran late find tail_current at=1.205u
let late_pct = 100 * late / $settled_value
echo "late_pct = $&late_pct"
set late_value = $&late_pct

* Ramp the supply again with the reference mirror's supply ramping beside
* it, which at ff_hot leaves the tail lower than a reference already up
alter vdd pwl = [ 0 0 1u $supply_value ]
alter vref pwl = [ 0 0 1u $supply_value ]
alter ven pwl = [ 0 0 1u $supply_value ]
alter iset pwl = [ 0 100u 1 100u ]
tran 1n 1.25u
let tail_current = -i(vtail)
meas tran together find tail_current at=1.2u
let together_pct = 100 * together / $settled_value
echo "together_pct = $&together_pct"

* lowest of the start-up cases
let tail_ramp_pct = min(together_pct, min($ramp_value, $late_value))
echo "tail_ramp_pct = $&tail_ramp_pct"
rusage time
.endc
.end
