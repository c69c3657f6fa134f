frequency change when the prescaler stops

* supplies
vdd vdd 0 {vdd}
vref vddref 0 {vdd}

* code inputs through 1 kohm, set for each code below
vb0 b0drive 0 0
vb1 b1drive 0 0
vb2 b2drive 0 0

* enabled, prescaler enable set for each run below
ven endrive 0 {vdd}
vrun rundrive 0 {vdd}

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/clock_loads.spice
.include benches/tank_noise.spice

* Hold the time step near 2 ps in the read window from 31 to 41 ns, as the
* tuning bench does. The source only sets breakpoints, 10 ps apart. It starts
* 5 ps off the tank noise's 40 ps grid, because two breakpoints a rounding
* step apart stop the run with "Timestep too small".
vstepgrid stepgrid 0 trrandom(2 10p 31.005n 0 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold the reference at its full current from the start
alter iset pwl = [ 0 100u 1 100u ]
op
let supply = v(vdd)
set supply = $&supply

* Run codes 1 to 5, which bracket 2.44 GHz at every corner, each from its
* own operating point with the prescaler running and then stopped, so that
* both runs settle alike and are read in the same window.
save v(tankp) v(tankn) i(vdd)
foreach code 1 2 3 4 5
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter vb0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter vb1 dc = $&level
  let level = floor($code / 4) * $supply
  alter vb2 dc = $&level

  alter vrun dc = $supply
  tran 5p 41n 0 5p
  wrdata calshift_running{$code}.txt v(tankp) v(tankn) i(vdd)

  alter vrun dc = 0
  tran 5p 41n 0 5p
  wrdata calshift_stopped{$code}.txt v(tankp) v(tankn) i(vdd)
end
rusage time
.endc
.end
