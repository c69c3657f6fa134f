frequency pushing, supply stepped 0.1 V toward the middle of the range

* Start at the corner's supply (1.75 V at the middle) and step toward 1.8 V
.param vstart = {vdd < 1.79 ? vdd : (vdd > 1.81 ? vdd : 1.75)}
.param vstep = {vdd > 1.81 ? -0.1 : 0.1}

* supplies, cold start over 10 ns, step with 1 ns edges at 100 ns
vdd vdd 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vref vddref 0 pwl(0 0 10n {vdd})

* code 3, near 2.44 GHz at tt, through 1 kohm
vb0 b0drive 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vb1 b1drive 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vb2 b2drive 0 0

* enable with the supply, prescaler stopped as in use after a calibration
ven endrive 0 pwl(0 0 10n {vstart} 100n {vstart} 101n {vstart + vstep})
vrun rundrive 0 0

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/clock_loads.spice
.include benches/tank_noise.spice

* Hold the time step near 2 ps from the first read window on, as the tuning
* bench does. The source only sets breakpoints, 10 ps apart. It starts
* 5 ps off the tank noise's 40 ps grid, because two breakpoints a rounding
* step apart stop the run with "Timestep too small".
vstepgrid stepgrid 0 trrandom(2 10p 70.005n 0 0)

.control
save v(tankp) v(tankn) v(vdd)
tran 5p 160n 0 5p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pushing.txt v(tankp) v(tankn) v(vdd)
rusage time
.endc
.end
