# vco_cal constraints

current_design vco_cal

# Clocks
# div is timed at 200 MHz, above its highest rate of about 180 MHz.
set ref_period 31.25
set div_period 5.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]

# The prescaler output is unrelated to the reference. Every crossing is made
# safe in the RTL: the window enable passes a two-flop synchronizer, the count
# clear lets go only while that enable is low, and the count is read only after
# the synchronizer has drained.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div]

# Ports
set io_fraction 0.2
set inputs [get_ports {start rst_n}]
set outputs [get_ports {code[*] done error prescaler_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock ref_clk -max [expr {$io_fraction * $ref_period}] $inputs
set_input_delay -clock ref_clk -min 0.0 $inputs
set_output_delay -clock ref_clk -max [expr {$io_fraction * $ref_period}] $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs

# en is the oscillator's asynchronous power-down. It only clears the two
# stretch stages of vco_cal, whose release is resynchronized, so no path
# from it is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]
set_false_path -from [get_ports en]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
