tail mirror wake-up after standby

* supplies
vdd vdd 0 {vdd}
vref vddref 0 {vdd}

* reference current from the benches' pfet mirror, its output current sensed
iset refgate 0 100u
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout refout refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
vrefsense refout iref 0

* Enable through 1 kohm with 50 ps edges, rising at 5 ns, falling at 405 ns
* and rising again after 60 ns of standby. vhold keeps it high for the
* operating point and is set to zero for the transient.
vhold enhold 0 {vdd}
ven endrive enhold pwl(0 0 5n 0 5.05n {vdd} 405n {vdd} 405.05n 0 465n 0 465.05n {vdd})
ren endrive en 1k

* tail pin held at 0.3 V
vtail tail 0 0.3

xdut iref tail en vdd 0 vco_tail

.control
option reltol=1e-4

* settled current with en high
op
let settled = -i(vtail)
set settled_value = $&settled
let settled_ma = settled * 1e3
echo "settled_ma = $&settled_ma"
let half = v(vdd) / 2
set half = $&half

* Start from standby. Currents in standby come from the transient, because
* a failed operating point would quietly become a transient one.
alter vhold dc = 0
tran 0.2n 670n
let tail_current = -i(vtail)
meas tran first find tail_current at=205n
meas tran second find tail_current at=665n
meas tran standby avg i(vdd) from=1n to=4n
meas tran reference avg i(vrefsense) from=1n to=4n
let woken = min(first, second)
set woken = $&woken
let standby_na = -standby * 1e9
let reference_na = reference * 1e9
echo "standby_na = $&standby_na"
echo "reference_na = $&reference_na"

* Run on until the bypass has opened, and read 1 us later with the filter
* alone holding the gate
save i(vtail) v(xdut.bypass)
tran 5n 26u
let tail_current = -i(vtail)
meas tran opened when v(xdut.bypass)=$half fall=last
let bypass_us = (opened - 465e-9) * 1e6
echo "bypass_us = $&bypass_us"
let reading_time = opened + 1e-6
set reading_time = $&reading_time
meas tran open find tail_current at=$reading_time

* a bypass still on at the end fails the row
meas tran closing find v(xdut.bypass) at=25.9u
if closing > $half
  let open = 0
end

* current 200 ns after each rising edge and 1 us after the bypass opens,
* against the settled current
let tail_wake_pct = 100 * min($woken, open) / $settled_value
echo "tail_wake_pct = $&tail_wake_pct"
rusage time
.endc
.end
