all eight codes, each from its own operating point

* supplies, settled
vdd vdd 0 {vdd}
vref vddref 0 {vdd}

* code inputs through 1 kohm, set for each code below
vb0 b0drive 0 0
vb1 b1drive 0 0
vb2 b2drive 0 0

* enabled, prescaler running as the calibration sees each code
ven endrive 0 {vdd}
vrun rundrive 0 {vdd}

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/clock_loads.spice
.include benches/tank_noise.spice

* Hold the time step near 2 ps in the read window from 36 to 46 ns. The
* trapezoidal rule's phase error at 5 ps steps would lower every code by
* about 0.03%. The source only sets breakpoints, 10 ps apart. It starts
* 5 ps off the tank noise's 40 ps grid, because two breakpoints a rounding
* step apart stop the run with "Timestep too small".
vstepgrid stepgrid 0 trrandom(2 10p 36.005n 0 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold the reference at its full current from the start
alter iset pwl = [ 0 100u 1 100u ]
op
let supply = v(vdd)
set supply = $&supply

save v(tankp) v(tankn) v(xdut.xcore.xmatrix.xp) v(xdut.xcore.xmatrix.xn) v(xdut.xcore.xmatrix.a0p) v(xdut.xcore.xmatrix.a0n) v(xdut.xcore.xmatrix.a1p) v(xdut.xcore.xmatrix.a1n)
+ v(xdut.xcore.xmatrix.aep) v(xdut.xcore.xmatrix.aen) v(xdut.xcore.xmatrix.cpp) v(xdut.xcore.xmatrix.cpn) v(xdut.xcore.xmatrix.g0) v(xdut.xcore.xmatrix.g1) v(xdut.xcore.xmatrix.g2) v(xdut.xcore.xmatrix.ge)
foreach code 0 1 2 3 4 5 6 7
  * set the code bits
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter vb0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter vb1 dc = $&level
  let level = floor($code / 4) * $supply
  alter vb2 dc = $&level

  * start from this code's operating point
  tran 5p 46n 0 5p
  wrdata tuning_code{$code}.txt v(tankp) v(tankn) v(xdut.xcore.xmatrix.xp) v(xdut.xcore.xmatrix.xn) v(xdut.xcore.xmatrix.a0p) v(xdut.xcore.xmatrix.a0n) v(xdut.xcore.xmatrix.a1p) v(xdut.xcore.xmatrix.a1n)
  + v(xdut.xcore.xmatrix.aep) v(xdut.xcore.xmatrix.aen) v(xdut.xcore.xmatrix.cpp) v(xdut.xcore.xmatrix.cpn) v(xdut.xcore.xmatrix.g0) v(xdut.xcore.xmatrix.g1) v(xdut.xcore.xmatrix.g2) v(xdut.xcore.xmatrix.ge)
end
rusage time
.endc
.end
