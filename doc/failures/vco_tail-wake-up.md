# vco_tail: wake-up through the gate filter

## What failed

Three first cuts of the power-down and the gate filter failed in simulation at the worst corner before any was drawn.

1. An nfet enable switch in series with iref starved the mirror at ss_cold. With its gate at 1.62 V and its source at the diode's 0.81 V, the body effect left it almost no overdrive, and the tail carried 0.760 mA at 0.285 V instead of 2.970 mA.
2. A 1/0.15 nfet bypass across the filter resistor stopped conducting before the output gate reached the mirror voltage, 40 mV short at tt and 163 mV at ss_cold. The tail carried 65% of its current 200 ns after en rose at tt and 5.6% at ss_cold, and the oscillator could not start in time.
3. The one-shot that fires the bypass re-armed only through its delay resistor. After 60 ns of standby at tt the bypass never fired, and the tail stayed below 0.003% of its current for microseconds.

The drawn one-shot then failed two cases of the review of the power-down landing (design review M1 and M2), seen again on the schematic tail alone with the bench `benches/tail_events.sp` (tree of 83c522a).

4. With en tied to a supply that ramped from 0 over 1 us, the tail carried 0.05% (tt), 0.00% (ss_cold) and 0.27% (ff_hot) of its settled current 200 ns after the ramp. With iref rising 1 us after en it carried 0.00% at every corner.
5. A low glitch of 2 ns on en, with the tail settled and the supply up, left the tail at 20.4% (tt), 26.6% (ss_cold) and 15.4% (ff_hot) of its current 200 ns later.

## Cause

1. A series switch in the reference path shares the diode's gate voltage, so the switch loses its overdrive exactly where the diode needs the most.
2. A bypass whose source follows the gate it charges turns itself off one threshold below its own gate. The standard device's threshold plus body effect was larger than the headroom at ss_cold.
3. The delay capacitor kept its charge through a short standby, so the NOR saw no rising edge.
4. The one-shot was a timer started by en alone. In a ramp its pulse came while the supply was too low for the lvt bypass to conduct, and with a late reference it came while there was nothing to charge the gate to. Either way the gate was left to charge through 2.5 Mohm.
5. The 1/0.15 gate pull-down emptied the 5.4 pF gate faster than the 0.42 um re-arm device pulled the 0.9 pF delay node below the NOR's threshold, so a short glitch ended in no pulse or a runt.

## Fix

1. The enable switch sits between the diode's sources and vss with the whole supply on its gate (40/0.15, 2 mV at 100 uA).
2. The bypass is an lvt nfet, 10/0.15 in two fingers, with 2.2 kohm left at ss_cold when the gate sits at 0.83 V. A 6 um lvt dummy driven in antiphase takes back its channel charge as it opens, and two inverters sharpen the NOR's slow edge so that the charge does not pull the diode down with the gate.
3. An nfet empties the delay node in standby, so a short standby re-arms the one-shot.
4. A charge sensor ends the pulse only once the gate has been charged. Two equal nfets (0.84/8) compare the gate with the diode's voltage, and a pfet mirror that gives the gate's side half the reference side's current pulls its output, lagging, high until the gate is within 40 to 55 mV of the diode. While lagging is high the re-arm device holds the delay empty, so the pulse lasts as long as the gate lags and then about 240 ns (tt), 290 ns (ss_cold) or 190 ns (ff_hot) more, from 230 kohm into a 1.5 pF delay capacitor. The pulse also lasts, or starts again, whenever the gate falls behind with en high, as when the reference arrives late. The sensor draws 1.1 to 1.3 uA from vdd in operation (operating point, schematic) and nothing in standby, because its sources sit on the diode's switched source. While it holds the delay, en feeds 6 to 9 uA into the delay resistor.
5. A pfet gated by en holds lagging high while en is low, so an en glitch empties the delay through the re-arm device, now 4 um, within 2 ns and is followed by a full pulse. The gate pull-down is now 0.42/2. It turns the tail off within 80 ns of en falling, and it takes so little from the gate in a glitch too short to fire the one-shot that the tail keeps at least 99.3% of its current after glitches of 0.2 to 1 ns (schematic). With the 1/0.15 pull-down a glitch of 0.3 ns left 90.6% at ss_cold.

The rows of `signoff/vco_tail.toml` hold the fix on the extracted tail at every corner, each at least 99% of the settled current.

| Row | Case | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_wake | 200 ns after en rises, from standby and after 60 ns of standby | 100.01% | 99.99% | 100.05% |
| tail_ramp | 200 ns after a 1 us supply ramp with en tied to the supply, with the reference mirror's supply up and with it ramping beside, and 200 ns after iref rises 1 us after en, the lowest | 99.84% | 99.90% | 99.60% |
| tail_glitch | 200 ns after en falls for 2, 4, 6, 8 and 10 ns, the least | 99.91% | 100.03% | 100.03% |

The figures come from `signoff run signoff/vco_tail.toml` on the tree of b0cab8a (extracted tail). On the schematic the same rows read 99.998%, 99.94% and 99.53% (tail_ramp) and at least 99.91% (tail_glitch) and 100.0% (tail_wake). tail_current read 3.054, 3.038 and 3.058 mA there, against 3.054, 3.037 and 3.057 mA before the sensor, and the tail's supply current with en low 0.47 nA, 0.011 nA and 75.4 nA (tail_wake bench) against 0.46 nA, 0.009 nA and 75.4 nA before. The whole oscillator with the new tail started within 62.9 ns and woke within 103.1 ns (startup and wake benches of `signoff/vco.toml` by `signoff sim`, core extracted, tree of b0cab8a) and drew 1.01 uA in standby at ff_hot (standby bench, tree of 71d3921, whose tail differs only in its delay capacitor). The tail_events bench takes 2.5, 2.5 and 2.6 s of analysis time at tt, ss_cold and ff_hot on the extracted tail, against 0.9, 0.8 and 0.8 s for tail_wake.

The reference mirror's supply ramping beside the supply is the lowest start-up case at ff_hot. With a 0.9 pF delay capacitor the pulse there ended at 818 ns of the 1 us ramp, the bench's pfet mirror then still raised iref by 1.7% as its own supply rose, and the filtered gate followed only over microseconds, so tail_ramp read 99.27% (extracted) and 98.99% (schematic). With 1.5 pF the pulse ends at 909 ns, and the gate is left 0.7 mV short instead of 1.1 mV.

The planted fault tail_hold_missing leaves out the standby hold, and tail_glitch catches it at 67.5 to 69.0%. The patch `tests/faults/tail_rearm_narrow.patch`, which draws the re-arm device at 0.42 um again, is not caught and is not listed as a fault. With it tail_glitch still reads 99.91%, 100.00% and 100.00% (extracted), because the standby hold and the slower gate pull-down leave a short glitch little to undo, and the narrow device only shortens the pulse that follows (88 to 238 ns against 315 ns at ss_cold, schematic).

The pulse still ends with the gate at the diode's voltage, as before, so it does not shorten the few microseconds in which the gate settles after a start of the whole oscillator at ss_cold. In a run of the tail alone at ss_cold with 0.1 V at 4.9 GHz on the tail pin (schematic, not committed), the gate sat at the diode's voltage until the pulse ended and then rose 4.7 mV above it over 1.4 us, while with no ripple it stayed within 0.1 mV. The drift comes from the tail pin's swing, not from the length of the pulse.
