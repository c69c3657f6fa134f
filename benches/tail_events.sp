tail mirror start-up in any order and after en glitches

* Supply ramps from 0 with en tied to it through 1 kohm, while the reference
* mirror's supply is up or ramps beside it. The dc values hold everything up
* for the settled operating point.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref vddref 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* reference current from the benches' pfet mirror
iset refgate 0 dc 100u pwl(0 100u 1 100u)
xrefdiode refgate refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xrefout iref refgate vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

ven endrive 0 dc {vdd} pwl(0 0 1u {vdd})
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
set lowest_value = 200

* Ramp the supply over 1, 2, 5 and 10 us with en tied to it, first with the
* reference mirror's supply up, then with it ramping beside. Each reading
* is 200 ns after the ramp ends.
foreach beside 0 1
  foreach ramp 1 2 5 10
    let ramp_end = $ramp * 1e-6
    set ramp_end = $&ramp_end
    let reading_time = ramp_end + 200e-9
    set reading_time = $&reading_time
    let stop = reading_time + 10e-9
    set stop = $&stop
    alter vdd pwl = [ 0 0 $ramp_end $supply_value ]
    alter ven pwl = [ 0 0 $ramp_end $supply_value ]
    if $beside eq 1
      alter vref pwl = [ 0 0 $ramp_end $supply_value ]
    else
      alter vref pwl = [ 0 $supply_value 1 $supply_value ]
    end
    tran 2n $stop 0 5n
    let tail_current = -i(vtail)
    meas tran reading find tail_current at=$reading_time
    let reading_pct = 100 * reading / $settled_value
    echo "supply_ramp_us = $ramp beside = $beside pct = $&reading_pct"
    let lowest = min($lowest_value, reading_pct)
    set lowest_value = $&lowest
  end
end

* Start from standby with the supply up. en rises at 5 ns and iref ramps
* from 0 to 100 uA over 0.2 to 10 us from 100 ns, or over 10 ns from 1 us.
alter vdd pwl = [ 0 $supply_value 1 $supply_value ]
alter vref pwl = [ 0 $supply_value 1 $supply_value ]
alter ven pwl = [ 0 0 5n 0 5.05n $supply_value ]
foreach ramp 0.01 0.2 0.5 0.7 1 2 5 10
  let ramp_start = 100e-9
  if $ramp eq 0.01
    let ramp_start = 1.005e-6
  end
  set ramp_start = $&ramp_start
  let ramp_end = ramp_start + $ramp * 1e-6
  set ramp_end = $&ramp_end
  let reading_time = ramp_end + 200e-9
  set reading_time = $&reading_time
  let stop = reading_time + 10e-9
  set stop = $&stop
  alter iset pwl = [ 0 0 $ramp_start 0 $ramp_end 100u ]
  tran 2n $stop 0 5n
  let tail_current = -i(vtail)
  meas tran reading find tail_current at=$reading_time
  let reading_pct = 100 * reading / $settled_value
  echo "iref_ramp_us = $ramp pct = $&reading_pct"
  let lowest = min($lowest_value, reading_pct)
  set lowest_value = $&lowest
end

* lowest of the start-up cases
let tail_ramp_pct = $lowest_value
echo "tail_ramp_pct = $&tail_ramp_pct"

* Glitch en low for 0.3 to 10 ns from 50 ns, each from the settled
* operating point with the bypass open, and read 200 ns after en falls
alter iset pwl = [ 0 100u 1 100u ]
set least_value = 200
foreach width 0.3 0.5 0.7 1 2 4 6 8 10
  let rise = 50e-9 + $width * 1e-9
  set rise = $&rise
  let rise_end = rise + 50e-12
  set rise_end = $&rise_end
  alter ven pwl = [ 0 $supply_value 50n $supply_value 50.05n 0 $rise 0 $rise_end $supply_value ]
  tran 0.2n 260n
  let tail_current = -i(vtail)
  meas tran reading find tail_current at=250n
  let reading_pct = 100 * reading / $settled_value
  echo "glitch_ns = $width pct = $&reading_pct"
  let least = min($least_value, reading_pct)
  set least_value = $&least
end
let tail_glitch_pct = $least_value
echo "tail_glitch_pct = $&tail_glitch_pct"
rusage time
.endc
.end
