* vco_top
.subckt vco_top vdd vss iref en tankp tankn b0 b1 b2 prescaler_en clkp clkn div
xcore vdd vss iref en tankp tankn b0 b1 b2 vco_core
xbufp tankp clkp en vdd vss vco_buffer
xbufn tankn clkn en vdd vss vco_buffer
xprescaler tankp tankn div en prescaler_en vdd vss vco_prescaler
.ends vco_top
