# dervish-tank datasheet

dervish-tank is a 2.4 GHz LC oscillator for the local oscillator of a low-power radio on SKY130 (sky130A) at 1.8 V. A complementary cross-coupled pair (nfet_01v8_lvt and pfet_01v8) drives a tank made of your 2 nH differential coil and a 3-bit series-parallel switched MIM matrix, which tunes it coarsely over 2.30 to 2.60 GHz at every corner with steps of at most 4%. An NMOS tail sets the pair's current at 32 times the reference current that you supply. An inverter buffer on each side drives the CLK pin of a sky130_fd_sc_hd flip-flop, the first stage of your divider, and a transistor prescaler divides the oscillator by 16 for the calibration logic vco_cal, which picks the band code nearest 2.44 GHz at power-up. The en pin powers the IP down between the bursts of a duty-cycled radio, and the prescaler runs only while vco_cal counts.

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic, the model or the RTL. "Core extracted" means that vco_pair, vco_tail and vco_matrix are simulated as extracted by Magic (capacitance only) and the buffers, prescaler, vco_bias, coil and estimated wire loads as schematics with junction areas.

## Block diagram

```
              vdd
               |
         +-----+------+           +------------+  clkp   +------------+
         |  vco_pair  |--tankp-+--| vco_buffer |-------->| hd DFF CLK |
         | pfet x-cpl |         |  +------------+         +------------+
 coil ===+            |         +--[vco_prescaler /16]-- div --+
 2 nH    | lvt x-cpl  |         |  (dummy input on tankn)      |
 Q 10    |            |--tankn-+--| vco_buffer |-------->  hd DFF CLK
         +-----+------+           +------------+  clkn         |
               | tail          +------------+                  v
 iref -->[vco_tail 1:32]       | vco_matrix |<-- b0 b1 b2 <-- vco_cal <-- ref_clk, rst_n, start
               |               +------------+
              vss
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V for the core, buffers and prescaler |
| iref | in | 100 uA, sunk into the tail's diode |
| tankp, tankn | analog | tank nodes, where the coil connects |
| en | in | 1.8 V CMOS, high runs the oscillator, low powers it down |
| b0, b1, b2 | in | band code from vco_cal, 1.8 V CMOS, code 0 is the highest frequency |
| prescaler_en | in | from vco_cal, 1.8 V CMOS, high runs the prescaler while en is high |
| clkp, clkn | out | buffered clocks, each to the CLK pin of one sky130_fd_sc_hd flip-flop, low with en low |
| div | out | oscillator divided by 16, to vco_cal, low while the prescaler is stopped |
| ref_clk | in | 32 MHz reference of vco_cal |
| rst_n, start | in | reset (active low) and start of vco_cal, synchronous to ref_clk |
| en (vco_cal) | in | the same en, read by vco_cal, which ends a calibration in error when en falls before its last count |
| done, error | out | end of a calibration, and its failure |
| prescaler_en (vco_cal) | out | high from the start edge until done, to the prescaler_en pin |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current iref | | 100 | | uA |
| Coil | | 2 nH, Q 10 at 2.4 GHz | | |
| Reference clock of vco_cal | | 32 | | MHz |
| Load on clkp and clkn | | one hd flip-flop CLK pin | | |

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, MIM and resistors high) and ff_hot (ff, 1.98 V, 85 C, MIM and resistors low). Twelve crossings of process, supply, temperature and passives were run outside CI, and the rows that once missed at one are kept in a configuration of their own (crossings below).

## Operating modes

| Mode | en | prescaler_en | Supply current at tt | Outputs |
|---|---|---|---|---|
| standby | low | either | 4.84 nA | clkp, clkn and div low |
| calibrating | high | high | 4.11 mA | clocks and div running |
| running | high | low | 3.77 mA | clocks running, div low |

With en low every bias path is open and the self-biased inverters have their headers open, so the IP draws only leakage: 4.84 nA at tt, 0.27 nA at ss_cold and 1.01 uA at ff_hot (standby bench of the CI run of e9fe2e9, core extracted). At ff_hot the prescaler draws 0.584 uA of it (58%), both buffers 0.192 uA (19%), the matrix 0.159 uA (16%) and the tail 0.075 uA (7.5%), and the pair and vco_bias together less than 0.003 uA (`make leakage` on the tree of d86c7fc, core extracted, each block alone with its pins held at the levels of the whole oscillator in standby, summing to the same 1.012 uA). The code pins are only read while en is high, and vco_cal is not powered down by en, so the calibrated code survives a power-down. With the supply and iref up, the oscillator reaches 90% of its final swing within 103 ns of en rising at every corner, at the codes of lowest and highest frequency (wake bench). A one-shot shorts the tail's gate filter after every rising edge of en, so the tail is at its current within 200 ns of en rising even after a standby of only 60 ns. Its delay integrates iref, and the filter stays shorted for 12.2 us (tt), 16.8 us (ss_cold) or 9.6 us (ff_hot) after a wake with iref present, and for 8.1 to 19.5 us over the cold crossings and mismatch, during which the tail carries the reference's noise unfiltered. Raise en with or after iref. If en was high while iref was absent, take en low and high again once iref has settled, because without iref leakage fills the one-shot's delay, and the tail then comes up through its gate filter over tens of microseconds. The tail is covered for supply ramps of up to 10 us with en tied to the supply, whether your reference's supply is up or ramps beside it, and for linear iref ramps of up to 10 us after en: it reads 99.93% of its current or more 200 ns after each ramp ends, 99.57% or more 1 us after the bypass opens, and 99.98% or more 200 ns after en glitches low for 0.3 to 10 ns (extracted tail, tree of 4fdf46a). At sf and ff with 1.98 V and -40 C a 10 us iref ramp read 100.01% in each of 30 mismatch samples, and with the first, shorter timer a reference that settled exponentially with a time constant of 3 us left the tail below 99% for about 13 us after the bypass opened (not run again with the timer built). Give your reference a linear rise of at most 10 us. Slower supply ramps than 10 us were not simulated. With the delay charged the tail drew 0.29 to 0.53 uA from vdd, leakage included, with the first timer sizes.

## Electrical characteristics

The table gives every row of the specification and the project's own rows, from `spec/values.csv` of the CI run of 5d1d694 in a fresh clone. Its benches simulate fewer time points than those of the CI run of bf42672, and its code frequencies at tt read within 0.005% of that run's. Min and Max are taken over the three corners (or the 8 mismatch samples at tt), and Typ at tt. The rows from prescaler_ratio on are the project's own. "Core extracted" is what signoff labels "schematic" in its values, because those benches hold schematic blocks beside the extracted ones. The logic and flow rows have no process corner and are listed at tt.

<!-- generated by tools/datasheet_table.py from build/signoff/vco/spec/values.csv of CI run of 5d1d694 -->
| Row | Limit | Min | Typ (tt) | Max | Unit | Where | Source |
|---|---|---|---|---|---|---|---|
| function_typical | at least 90 | 100 | 100 | 100 | % | tt | core extracted |
| function | at least 90 | 100 | 100 | 100 | % | tt, ss_cold, ff_hot | core extracted |
| supply_current | at most 6 | 3.964 | 3.964 | 3.964 | mA | tt | core extracted |
| startup | at most 200 | 50.56 | 51.34 | 59.37 | ns | tt, ss_cold, ff_hot | core extracted |
| f_low | at most 2.3 | 2.068 | 2.182 | 2.291 | GHz | tt, ss_cold, ff_hot | core extracted |
| f_high | at least 2.6 | 2.631 | 2.726 | 2.823 | GHz | tt, ss_cold, ff_hot | core extracted |
| step | at most 4 | 3.251 | 3.393 | 3.614 | % | tt, ss_cold, ff_hot | core extracted |
| step_mismatch | at most 4 | 3.388 | - | 3.397 | % | 8 runs (tt) | core extracted |
| model_agreement | at most 1.5 | 0.07886 | 0.2641 | 0.3967 | % | tt, ss_cold, ff_hot | model |
| phase_noise | at most -108 | -115.8 | -115.8 | -115.8 | dBc/Hz | tt | model |
| phase_noise_stretch (stretch) | at most -114 | -115.8 | -115.8 | -115.8 | dBc/Hz | tt | model |
| pushing (stretch) | at most 30 | 18.2 | 19.16 | 53.82 | MHz/V | tt, ss_cold, ff_hot | core extracted |
| trim | at most 2.5 | 0.2299 | 1.613 | 1.613 | % | tt, ss_cold, ff_hot | model and RTL |
| logic_bench | at most 0 | 0 | 0 | 0 |  | tt | RTL |
| logic_reset | at most 0 | 0 | 0 | 0 |  | tt | RTL |
| flow_violations | at most 0 | 0 | 0 | 0 |  | tt | routed layout |
| flow_setup_slack | at least 0 | 0.8373 | 0.8373 | 0.8373 | ns | tt | routed layout |
| flow_hold_slack | at least 0 | 0.1466 | 0.1466 | 0.1466 | ns | tt | routed layout |
| prescaler_ratio | exactly 16 | 16 | 16 | 16 |  | tt, ss_cold, ff_hot | core extracted |
| clock_ratio | exactly 1 | 1 | 1 | 1 |  | tt, ss_cold, ff_hot | core extracted |
| clock_swing_mismatch | at least 90 | 100 | - | 100 | % | 8 runs (tt) | core extracted |
| rest_current | 2.88 to 3.52 | 3.096 | 3.16 | 3.206 | mA | tt, ss_cold, ff_hot | pair and tail extracted |
| switch_stress_v | at most 1.95 | 1.567 | 1.734 | 1.9 | V | tt, ss_cold, ff_hot | core extracted |
| matrix_on_vgs | at least 1.45 | 1.499 | 1.665 | 1.832 | V | tt, ss_cold, ff_hot | matrix extracted |
| matrix_shared_v | at most 0.05 | 1.037e-09 | 1.272e-06 | 8.599e-05 | V | tt, ss_cold, ff_hot | matrix extracted |
| trim_error | at most 0 | 0 | 0 | 0 |  | tt, ss_cold, ff_hot | model and RTL |
| matrix_q | at least 30 | 30.3 | 34.99 | 34.99 |  | tt, ss_cold, ff_hot | matrix extracted |
| standby_current | at most 1 | 0.004848 | 0.004848 | 0.004848 | uA | tt | core extracted |
| standby_current_corners | at most 3 | 0.0002746 | - | 1.012 | uA | ss_cold, ff_hot | core extracted |
| standby_outputs | at most 0.18 | 1.592e-09 | 3.459e-07 | 7.439e-05 | V | tt, ss_cold, ff_hot | core extracted |
| wake_startup | at most 200 | 50.07 | 71.23 | 104.3 | ns | tt, ss_cold, ff_hot | core extracted |
| calibration_shift | at most 0.25 | 0.00994 | 0.02212 | 0.02628 | % | tt, ss_cold, ff_hot | core extracted |

Rows that once missed at a crossing of the corners are run in `signoff/crossings.toml`, in the same run:

<!-- generated by tools/datasheet_table.py from build/signoff/crossings/spec/values.csv of CI run of 5d1d694 -->
| Row | Limit | Min | Typ (tt) | Max | Unit | Where | Source |
|---|---|---|---|---|---|---|---|
| f_high | at least 2.6 | 2.626 | - | 2.652 | GHz | ss_hot, ff_hot_phigh | core extracted |
| f_low | at most 2.3 | 2.277 | - | 2.295 | GHz | ss_cold_plow, ff_cold_plow | core extracted |
| step | at most 4 | 3.3 | - | 3.578 | % | 5 runs (ss_hot) | core extracted |
| switch_stress_v | at most 1.95 | 1.904 | - | 1.905 | V | ss_cold_hv, ff_cold_plow | core extracted |
| startup | at most 200 | 57.25 | - | 57.25 | ns | ss_hot | core extracted |
| matrix_q | at least 30 | 21.84 | - | 21.84 |  | ss_hot | matrix extracted |

The matrix Q at ss_hot (ss, 1.62 V, 85 C, MIM high) is below the project's own 30. It is listed in `signoff/pending` and is not a row of the specification.

## Tuning

Code frequencies in GHz from the tuning bench (core extracted) and from the model, both in the model bench of the same run:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, transistors | 2.7262 | 2.6426 | 2.5580 | 2.4789 | 2.3974 | 2.3269 | 2.2534 | 2.1822 |
| tt, model | 2.7333 | 2.6488 | 2.5629 | 2.4828 | 2.4007 | 2.3285 | 2.2537 | 2.1822 |
| ss_cold, transistors | 2.6315 | 2.5436 | 2.4556 | 2.3731 | 2.2901 | 2.2162 | 2.1405 | 2.0677 |
| ss_cold, model | 2.6416 | 2.5518 | 2.4631 | 2.3801 | 2.2948 | 2.2208 | 2.1444 | 2.0708 |
| ff_hot, transistors | 2.8228 | 2.7429 | 2.6607 | 2.5842 | 2.5028 | 2.4341 | 2.3614 | 2.2915 |
| ff_hot, model | 2.8224 | 2.7437 | 2.6616 | 2.5844 | 2.5031 | 2.4344 | 2.3602 | 2.2897 |

The frequency falls with the code at these corners. The calibration picks a code by its count, so it does not rely on that order.

![Code frequencies at each corner](tuning.png)

## Start-up

The oscillator starts from a cold supply ramp (vdd, iref and en rising over 10 ns) within 61.6 ns to 90% of its final swing at every corner, at the codes of lowest and highest frequency: 51.3 ns at tt, 61.6 ns at ss_cold and 50.1 ns at ff_hot (startup bench of the CI run of e9fe2e9, core extracted). The tail's gate then charges through the one-shot's bypass as at a wake-up, and the start-up takes about as long as a wake-up (wake bench, 51 to 103 ns). Before the tail's gate was filtered it took 18.2 ns (signoff run of ce56698, core extracted).

![Start-up at the extreme codes](startup.png)

## Phase noise

The phase noise is an estimate, not a simulation of the oscillating circuit, because ngspice has no periodic noise analysis. It comes from Leeson's equation with the tank's loaded Q, its loss and the swing taken from the model's block simulations of the transistors, and the noise factor from .noise of the biased pair at rest. The FM from the noise on nbias and from the tail's noise current is added, each through the frequency's gain from a drive run with that quantity stepped. nbias is stepped after the operating point, so the tail's filtered gate keeps its charge as it does at offsets above the filter's corner. The tail's noise is taken from .noise of vco_tail fed by the benches' reference mirror, whose gate filter (2.5 Mohm into the output's 5.4 pF, a corner near 12 kHz) passes 0.3 of the reference's noise at 1 MHz.

| Figure (model bench of the CI run of bf42672, code nearest 2.44 GHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, frequency | code 4, 2.401 GHz | code 2, 2.463 GHz | code 5, 2.434 GHz |
| amplitude, peak differential | 1.21 V | 1.25 V | 1.20 V |
| Rp of the tank without the pair | 264 ohm | 290 ohm | 263 ohm |
| tank power Ps | 2.77 mW | 2.69 mW | 2.71 mW |
| loaded Q | 8.57 | 9.17 | 8.43 |
| noise factor F | 8.09 | 8.87 | 7.88 |
| frequency gain from nbias | -80.0 MHz/V | -105.4 MHz/V | -66.5 MHz/V |
| noise on nbias at 1 MHz | 8.72 nV/rtHz | 7.89 nV/rtHz | 9.16 nV/rtHz |
| frequency gain from the tail current | -26.1 MHz/mA | -22.7 MHz/mA | -27.1 MHz/mA |
| tail noise current at 1 MHz | 0.075 nA/rtHz | 0.072 nA/rtHz | 0.077 nA/rtHz |
| Leeson term at 1 MHz | -123.2 dBc/Hz | -124.2 dBc/Hz | -122.2 dBc/Hz |
| nbias term at 1 MHz | -126.1 dBc/Hz | -124.6 dBc/Hz | -127.3 dBc/Hz |
| tail term at 1 MHz | -117.2 dBc/Hz | -118.8 dBc/Hz | -116.6 dBc/Hz |
| phase noise at 1 MHz (estimate) | -115.8 dBc/Hz | -116.9 dBc/Hz | -115.3 dBc/Hz |
| noise that iref may carry at 1 MHz | 667 pA/rtHz | 1202 pA/rtHz | 548 pA/rtHz |

The specification holds the phase noise at tt only (at most -108 dBc/Hz, stretch -114). The last row is the noise current that iref may carry at 1 MHz beyond the benches' reference before the estimate reaches -108 dBc/Hz. Feed iref from a source quieter than that, because the tail mirrors it 1:32 through the filter.

The model's FM gains were checked on the transistors at tt with `make fm-sidebands`, which runs the whole oscillator at code 4 (core extracted) with a 1 MHz tone on iref and then on the supply of vco_bias alone, and reads the FM from the tank's zero crossings. The tone on iref (3.9 uA, sidebands at -36.4 dBc) moved the frequency by 7.78 kHz/uA against 7.71 kHz/uA in the model, 0.08 dB apart. The tone on vco_bias's supply (0.91 mV, -35.1 dBc) moved it by 38.6 MHz/V against 32.9 MHz/V, 1.37 dB apart, so the nbias term on the transistors is about 1.4 dB above the model's (run of the tree of bf42672, 1741 and 1755 s of analysis time).

The estimate leaves out the tail's thermal noise near twice the carrier, which the pair mixes down beside the carrier. `make tail-2f0` measured that term on the transistors at tt, code 4 (core extracted): a 1 uA tone sunk from the tail node at 2f0 + 1 MHz left sidebands of -45.86 dBc at f0 + 1 MHz and -45.85 dBc at f0 - 1 MHz, almost pure PM, which is a conversion of 0.0102 rad/uA. With the tail's noise current at 2f0 from .noise of the extracted vco_tail (30.4 pA/rtHz), the term is -130.2 dBc/Hz at 1 MHz, 14.4 dB below the estimate's -115.8 dBc/Hz, which it would move by 0.16 dB (run of the tree of d86c7fc, 347 and 343 s of analysis time for the runs without and with the tone).

![Phase-noise estimate](phase_noise.png)

## Calibration

Assert rst_n low while the supply and the reference settle. After reset code is 3, near the middle of the band, so the oscillator runs while vco_cal waits. Hold en high during a calibration. A rising edge of start begins it, and vco_cal raises prescaler_en with it, so the prescaler wakes during the first settle step. vco_cal then drives codes 0 to 7 in turn, lets each settle for 32 reference cycles, counts div for 128 reference cycles (4 us, 610 counts at 2.44 GHz, 0.16% a count) and keeps the code nearest 610, the lower one on a tie. It then drives that code, lowers prescaler_en and raises done about 1340 reference cycles (41.9 us) after start. If a count lies outside 480 to 760 (div stopped or not divided by 16) or the best code lies more than 2.5% from 2.44 GHz, it drives code 3 and raises error with done.

vco_cal reads en as well, from the start edge until the reference edge that captures the last count, two reference cycles (62.5 ns) before done. If en falls in that time, the calibration ends within 4 reference cycles (125 ns) with code 3, done and error, and prescaler_en falls. A later fall lets the calibration end as usual with its code. You can raise start in the same write as en, or hold start high through a reset that en shares. en takes 4 or 5 reference cycles to reach the search, and vco_cal holds the start edge until then. If en is still low 6 reference cycles (188 ns) after the start edge, the start is refused with code 3, done and error, and the prescaler stays stopped. Start again once en is high. Any dip of en of at least 0.42 ns is caught, also one that falls between two reference edges, because en clears the first stages of its synchronizer directly. After done, en is ignored and the code is kept.

| Step of each code | Reference cycles |
|---|---|
| settle after the code change | 32 |
| window, div counted | 128 |
| drain of the enable synchronizer and read of the count | 6 |
| compare with the best so far | 1 |

The figure shows one calibration in Icarus on the model's code frequencies at tt from that run (`tests/cases/cal_tt.txt`).

![One calibration at tt](calibration.png)

On the model's code frequencies of the CI run of e9fe2e9 the calibration chose code 4 at tt (1.61% from 2.44 GHz), code 2 at ss_cold (0.95%) and code 5 at ff_hot (0.23%), with no error (trim bench). At the twelve crossings (tree of 6b6d71f) it chose code 2 with MIM high and code 5 with MIM low (code 3 at ff_cold_phigh), within 1.64% of 2.44 GHz, with no error. The logic went through the stock OpenROAD flow on sky130hd with no routing, DRC or antenna violation, and with 0.84 ns of setup slack and 0.15 ns of hold slack at the worse of ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate (flow bench, tree of da8896e).

vco_cal was also run closed around the whole oscillator in ngspice (`make closed-loop`, core extracted), with its settle time, window, target and count range set by parameters to 8 and 40 cycles of a 67.1 MHz reference, 91 counts, 2 counts and 72 to 113 counts, so that a search takes 6.6 us. The RTL drove the code pins and prescaler_en and counted the transistor prescaler. It chose code 3 at tt (1.60% from 2.44 GHz by the tuning bench), code 2 at ss_cold (0.64%) and code 5 at ff_hot (0.24%), with done raised and no error, and every count lay within 0.88 of the count that the model's frequency gives (runs on the tree of 319d76b). At tt the model puts code 4 nearer 2.44 GHz and the tuning bench code 3, 0.15% apart. The tail's filtered gate settles over microseconds after the oscillation starts and after each code change, so at ss_cold a code's frequency lay up to 0.83% below the band figures of this datasheet during the search, and it was still falling when the longest run ended.

## Layout

The pair, the tail and the matrix are drawn by Magic scripts from the kit's device generators, pass the kit's KLayout DRC deck and Magic's full rules with no error, and match their schematics in netgen.

| Block | Area | Picture |
|---|---|---|
| vco_pair | 3752 um2 | ![vco_pair](vco_pair.png) |
| vco_tail | 8118 um2 | ![vco_tail](vco_tail.png) |
| vco_matrix | 49322 um2 | ![vco_matrix](vco_matrix.png) |

## Integration notes

- The coil sits outside the core. The band was sized for a lumped 2 nH coil with Q 10 at 2.4 GHz and 20 fF to the substrate (differential), with 0.5% of margin at each band edge in the sizing search's model. On the extracted core the band edges clear their limits by at least 1.02% (f_high) and 0.23% (f_low) at the corners and the crossing rows (CI run of e9fe2e9). Extra capacitance dC across the tank lowers every code by about dC/2C (the tank holds 1.7 to 2.7 pF at tt), and extra inductance by half its share of 2 nH, so check your coil's model against the band edges. A lower Q lowers the swing and raises the phase noise.
- At ss_cold the flip-flop at each CLK pin cannot divide the oscillator, because an hd flip-flop needs CLK pulses of about 0.42 ns high and 0.54 ns low there. The IP's clocks reach the CLK pins with full swing at every corner, and the calibration counts the IP's own prescaler. Your divider's first stage must be faster than an hd flip-flop at that corner.
- The frequency moves with the supply by 17.7 to 50.4 MHz/V over the corners (pushing bench of the CI run of e9fe2e9, core extracted, 0.1 V step; the stretch limit is 30 MHz/V, missed at ff_hot, see `doc/failures/pushing-filtered-tail.md`). Give vdd a quiet, regulated supply. The reference current must come from a high-impedance source, since the tail mirrors it 1:32.
- en and prescaler_en have no pull-up or pull-down inside the IP, so drive both at every time. Tie prescaler_en low if you run no calibration, since a running prescaler draws about 0.33 mA more and moves the frequency by up to 0.024%.
- Drive b0 to b2 from vco_cal or through a comparable source. The matrix switch gates run from an internal rail at 0.925 vdd, and the off branch nodes rest at 0.41 vdd, which keeps every switch within 1.95 V.

## What is estimated or was not run

- The phase noise is an estimate from Leeson's equation, with the pair's noise at rest, plus the FM of the noise on nbias and of the tail's noise current through gains from drive runs. The upconversion of flicker noise, the tail's thermal noise near twice the carrier and the noise of the buffers and prescaler are not in it. The tail's term near twice the carrier was measured apart at tt only, with the tail's noise taken at rest (`make tail-2f0`, -130.2 dBc/Hz at 1 MHz). The model's gains from iref and from vco_bias's supply were compared with the transistors at tt and 1 MHz only.
- Only the pair, the tail and the matrix are drawn and extracted, with capacitance only. The buffers, prescaler, vco_bias, coil and the wires between blocks are schematics with estimated loads. Magic extracts no inductance, and no coil was drawn.
- Mismatch was run only at tt, with 8 fixed-seed samples.
- The band figures are read tens of nanoseconds after an operating point. The frequency after the tail's gate filter has settled, tens of microseconds later, was not run.
- The standby current is the leakage of the operating point with en low. Wake-up was simulated from that operating point with the supply already up, at codes 0 and 7.
- matrix_q is the matrix's small-signal Q, read with every on switch's drain held 0.04 to 3 mV above its source and then below it, and the lower of the two is kept. At zero drain voltage the kit's model gives a Q that depends on the sign that ngspice's rounding picks, and in operation the switches carry the swing both ways.
- The matrix Q at the hot crossings is 21.8 at ss_hot and 26.7 to 28.4 at ff_hot_lv, ss_hot_plow, ff_hot_phigh and tt_hot_phigh (both drain signs read, the lower kept, tree of b676142), against the project's own 30. The band holds there (tuning bench at the twelve crossings, tree of 4ca033a), and start-up (within 66.9 ns), clock swing, the prescaler's ratio and the rest current hold at every crossing (tree of 6b6d71f).
- vco_cal was taken through the stock OpenROAD flow as a block of its own and was not placed beside the oscillator. The trim row runs the RTL against the model's code frequencies with an ideal divide-by-16, which the prescaler_ratio row on the transistors supports. The RTL ran with the oscillator in one simulation only outside CI, with a window and settle time several times shorter than the product's (`make closed-loop`).
