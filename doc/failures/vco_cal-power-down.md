# vco_cal: a power-down during a calibration

## What failed

1. With en low during one code's count window, vco_cal loaded a wrong code and kept error low. A 100 ns dip in the window of code 2 at tt counted 613 instead of 628 and loaded code 2, 4.84% above 2.44 GHz. vco_cal did not read en.
2. The first cut of the mend refused a start edge that came in the same cycle as en or up to 3 cycles later, with done, error and the reset code. It also refused a start held high through a reset released together with en. A radio that raises en and start in one write got an error.
3. In that cut the stages that carry en had no reset. With rst_n released one edge after power-up and start held high, Icarus read the unknown `running` as high and began a calibration at once.
4. The README and datasheet said that a fall of en at any time until done ends in error. A fall after the last count is captured, up to 62.5 ns before done, lets the calibration end normally.

## Cause

1. The count is the oscillator's divided output, and the oscillator stops while en is low. Nothing told the search that its count was short.
2. en reaches the search 4 or 5 reference edges after it rises, through the stretch stages and the synchronizer, and the first cut took a start that came earlier as a start with en low.
3. The stretch stages were cleared by en alone.
4. The text described the intent, not the RTL.

## Fix

1. en clears two stretch flip-flops directly, so that a dip of any width is held until the second reference edge after en rises, and a two-flop synchronizer brings that into the ref_clk domain. A fall of en between the start edge and the capture of the last count ends the calibration within 4 reference cycles with the reset code, done and error, and the prescaler stops. A plain synchronizer would miss a dip between two reference edges, which still stops the count for up to about 230 ns while the tail restarts.
2. A start edge that comes before the synchronized en is held, and the calibration begins when en has passed. The idle state's timer refuses it only if en is still low 6 reference cycles after the edge.
3. rst_n clears the stretch stages together with en, so `running` is low when the reset lets go.
4. The README and datasheet say that en is read until the edge that captures the last count, two reference cycles before done.

The logic bench (logic_bench) covers each case, and the reset test (logic_reset) holds en low through reset and unknown. The rows are in the design review as M3 and N1 to N3.
