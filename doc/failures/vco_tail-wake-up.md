# vco_tail: wake-up through the gate filter

## What failed

Three first cuts of the power-down and the gate filter failed in simulation at the worst corner before any was drawn.

1. An nfet enable switch in series with iref starved the mirror at ss_cold. With its gate at 1.62 V and its source at the diode's 0.81 V, the body effect left it almost no overdrive, and the tail carried 0.760 mA at 0.285 V instead of 2.970 mA.
2. A 1/0.15 nfet bypass across the filter resistor stopped conducting before the output gate reached the mirror voltage, 40 mV short at tt and 163 mV at ss_cold. The tail carried 65% of its current 200 ns after en rose at tt and 5.6% at ss_cold, and the oscillator could not start in time.
3. The one-shot that fires the bypass re-armed only through its delay resistor. After 60 ns of standby at tt the bypass never fired, and the tail stayed below 0.003% of its current for microseconds.

## Cause

1. A series switch in the reference path shares the diode's gate voltage, so the switch loses its overdrive exactly where the diode needs the most.
2. A bypass whose source follows the gate it charges turns itself off one threshold below its own gate. The standard device's threshold plus body effect was larger than the headroom at ss_cold.
3. The delay capacitor kept its charge through a short standby, so the NOR saw no rising edge.

## Fix

1. The enable switch sits between the diode's sources and vss with the whole supply on its gate (40/0.15, 2 mV at 100 uA).
2. The bypass is an lvt nfet, 10/0.15 in two fingers, with 2.2 kohm left at ss_cold when the gate sits at 0.83 V. A 6 um lvt dummy driven in antiphase takes back its channel charge as it opens, and two inverters sharpen the NOR's slow edge so that the charge does not pull the diode down with the gate.
3. An nfet gated by enb empties the delay node in standby, so a short standby re-arms the one-shot.

The row tail_wake of `signoff/vco_tail.toml` holds the tail to at least 99% of its settled current 200 ns after en rises, from standby and after 60 ns of standby, on the extracted tail at every corner.
