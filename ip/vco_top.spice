* vco_top
.subckt vco_top vdd vss iref tankp tankn b0 b1 b2 clkp clkn div
xcore vdd vss iref tankp tankn b0 b1 b2 vco_core
xbufp tankp clkp vdd vss vco_buffer
xbufn tankn clkn vdd vss vco_buffer
xprescaler tankp tankn div vdd vss vco_prescaler
.ends vco_top
