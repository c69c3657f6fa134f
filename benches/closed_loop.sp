calibration closed around the oscillator

* benches/closed_loop.py sets ref_period, ref_edge, rst_time, start_time and
* stop_time
.csparam stop_time = {stop_time}

* supplies, settled
vdd vdd 0 {vdd}
vflop vddflop 0 {vdd}
vref vddref 0 {vdd}

* enabled, with en also read by vco_cal, and code and prescaler enable from
* vco_cal below
ven endrive 0 {vdd}

* reference, oscillator, coil, loads and tank noise
.include benches/harness.spice
.include benches/flops.spice
.include benches/tank_noise.spice

* Reference clock with 116 ps edges through 1 kohm into an hd clock buffer,
* whose output vco_cal sees
vrefclk refdrive 0 pulse(0 {vdd} {ref_period / 2} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge} {ref_period})
rrefclk refdrive refpin 1k
xrefbuf refpin 0 0 vddflop vddflop refclk sky130_fd_sc_hd__clkbuf_1

* reset released and start pulsed between reference edges
vrst rstdrive 0 pwl(0 0 {rst_time} 0 {rst_time + 100p} {vdd})
vstart startdrive 0 pwl(0 0 {start_time} 0 {start_time + 100p} {vdd}
+ {start_time + 2 * ref_period} {vdd} {start_time + 2 * ref_period + 100p} 0)

* vco_cal in Icarus, its inputs read at half the supply and its outputs
* driven with 50 ps edges into the 1 kohm inputs of the harness
aread [refclk rstdrive startdrive endrive div] [ref_d rst_d start_d en_d div_d] threshold
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
acal [ref_d rst_d start_d en_d div_d] [code2 code1 code0 done error run] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["cal_cosim.vvp"]
adrive [code0 code1 code2 run] [b0drive b1drive b2drive rundrive] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold the reference at its full current from the start
alter iset pwl = [ 0 100u 1 100u ]

* start from the reset code's operating point
save v(tankp) v(tankn) v(div) v(b0) v(b1) v(b2) v(prescaler_en)
tran 5p $&stop_time 0 5p
wrdata closed_loop.txt v(tankp) v(tankn) v(div) v(b0) v(b1) v(b2) v(prescaler_en)
rusage time
.endc
.end
