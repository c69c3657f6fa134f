# dervish-tank

dervish-tank is a 2.4 GHz LC oscillator IP on SKY130 (sky130A) for the local oscillator of a low-power radio. A complementary cross-coupled pair (nfet_01v8_lvt below, pfet_01v8 above) cancels the loss of a tank made of a lumped 2 nH differential coil (Q of 10 at 2.4 GHz, outside the core) and a 3-bit series-parallel switched MIM matrix. An NMOS tail mirrors 32 times the 100 uA reference that you supply. An inverter buffer on each side drives the CLK pin of a sky130_fd_sc_hd flip-flop, the first stage of the synthesizer's divider, and a transistor prescaler divides the oscillator by 16 for the calibration that picks the band code at power-up.

```
              vdd
               |
         +-----+------+           +------------+  clkp   +------------+
         |  vco_pair  |--tankp-+--| vco_buffer |-------->| hd DFF CLK |
         | pfet x-cpl |         |  +------------+         +------------+
 coil_2n=+            |         +--[vco_prescaler /16]-- div --> vco_cal
 2 nH    | lvt x-cpl  |         |  (dummy input on tankn)
 Q 10    |            |--tankn-+--| vco_buffer |-------->  hd DFF CLK
         +-----+------+           +------------+  clkn
               | tail          +------------+
 iref -->[vco_tail 1:32]       | vco_matrix |<-- b0 b1 b2
               |               +------------+
              vss
```

The matrix is the part that sets this IP apart. A two-bit bank Y = Ca + b0 c0 + b1 c1 + b0 b1 ce sits in series with a large capacitor Cs when b2 is low, and b2 shorts Cs and adds Cp. The product branch ce makes the steps within each half grow, so the frequency steps stay near uniform across a band that is wide enough to cover 2.30 to 2.60 GHz over the spread of MIM and device capacitance.

## Results

Every figure below comes from `signoff run signoff/vco.toml` on the schematic (transistors with junction areas and the estimated wire loads of vco_wires). No block is drawn yet, so no figure is extracted. The specification requires startup, f_low, f_high, step and step_mismatch on the extracted layout, and they stay open in `signoff/pending` until then.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_typical | at least 90% | 100% | tt | schematic | whole bench |
| function | at least 90% | 100% | worst of three | schematic | whole bench |
| supply_current | at most 6 mA | 3.81 mA | tt | schematic | whole bench |
| startup | at most 200 ns | 18.4 ns | tt (worst) | schematic | startup bench |
| f_low | at most 2.30 GHz | 2.285 GHz | ff_hot (worst) | schematic | tuning bench |
| f_high | at least 2.60 GHz | 2.614 GHz | ss_cold (worst) | schematic | tuning bench |
| step | at most 4% | 3.46% | ss_cold (worst) | schematic | tuning bench |
| step_mismatch | at most 4% | 3.24% | tt, 8 samples | schematic | tuning bench |
| pushing (stretch) | at most 30 MHz/V | 13.2 MHz/V | tt (worst) | schematic | pushing bench |
| prescaler_ratio (own) | exactly 16 | 16 | every corner | schematic | whole bench |
| switch_stress_v (own) | at most 1.95 V | 1.92 V | ff_hot (worst) | schematic | tuning bench |
| matrix_on_vgs (own) | at least 1.45 V | 1.51 V | ss_cold (worst) | schematic | matrix_op bench |
| matrix_shared_v (own) | at most 0.05 V | 0.11 mV | ff_hot (worst) | schematic | matrix_op bench |
| matrix_q (own) | at least 30 | 37.7 | ss_cold (worst) | schematic | matrix_ac bench |
| model_agreement, phase_noise, trim, logic and flow rows | | not built | | | |

Code frequencies from the tuning bench (GHz, schematic), also drawn in `doc/tuning.png` by `tools/plot_tuning.py` (`make plots` after a sign-off run):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.697 | 2.620 | 2.541 | 2.467 | 2.390 | 2.324 | 2.254 | 2.184 |
| ss_cold | 2.614 | 2.535 | 2.454 | 2.378 | 2.300 | 2.232 | 2.159 | 2.087 |
| ff_hot | 2.788 | 2.714 | 2.637 | 2.564 | 2.487 | 2.423 | 2.353 | 2.285 |

The whole bench also passes at the two supply crossings outside the corners (`make crossings`, schematic). Fast and hot at 1.62 V it gives a clock swing of 100%, 3.75 mA, 2.290 and 2.787 GHz at the extreme codes and a prescaler ratio of 16. Slow and cold at 1.98 V it gives 100%, 3.88 mA, 2.086 and 2.604 GHz and 16.

The flip-flop at each CLK pin divides by 2 at tt and ff_hot. At ss_cold it drops edges at the code of lowest frequency (3 clock edges in one output period) and stops at the code of highest frequency, because an hd flip-flop needs CLK pulses of about 0.42 ns high and 0.54 ns low there. The whole bench prints this as flipflop_ratio and flipflop_stuck. The IP's duty ends at the CLK pin, and the calibration counts the prescaler instead.

## Getting started

The project needs these tools on the machine:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice (45 is used here), with one thread.
- The sky130A PDK under `$PDK_ROOT`.
- Python 3 with numpy and pytest, which the make targets install from `requirements.txt`.

Run the main job, the whole bench at tt:

```
make whole
```

Run the tests, the unit tests of the measurements and then `signoff run` on every configuration in `signoff/`:

```
make test
```

Any bench runs alone at any corner, for example `make tuning CORNER=ss_cold`. The block benches (`make buffer`, `make prescaler`, `make matrix_stress`, `make tanknoise`) use `benches/blocks.toml` and are not part of the sign-off. `make crossings` runs the whole bench at the two supply crossings (fast and hot at 1.62 V, slow and cold at 1.98 V), and `make search` reruns the matrix sizing search.

## Blocks

Each block is one SPICE subcircuit in `ip/`. A hierarchy file holds only its own subcircuit, and the benches include `vco_core` and `vco_top` after the leaf blocks that signoff supplies.

| Block | Ports | Content |
|---|---|---|
| coil_2n | p n | 2 nH with 3.02 ohm in series and 40 fF from each end to substrate, the only ideal element |
| vco_pair | vdd tankp tankn tail | lvt nfet pair (96 um) in deep n-well, pfet pair (240 um) in its own forward-biased n-well |
| vco_tail | iref tail vss | nfet_01v8 mirror 1:32 at l = 0.5 um, with dummies |
| vco_matrix | tankp tankn b0 b1 b2 vdd vss | MIM branches, nfet_01v8 switches, bias network and gate drivers |
| vco_buffer | in out vdd vss | AC-coupled self-biased inverter, second inverter and CLK driver |
| vco_prescaler | inp inn div vdd vss | self-biased input stage with a dummy on inn, four TSPC divide-by-2 stages |
| vco_wires | tankp tankn tail vdd vss | estimated wire loads of the core |
| vco_core | vdd vss iref tankp tankn b0 b1 b2 | pair, tail, matrix and wire loads |
| vco_top | vdd vss iref tankp tankn b0 b1 b2 clkp clkn div | core, both buffers and the prescaler |

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 uA sunk into the tail's diode |
| b0, b1, b2 | in | band code, 1.8 V CMOS, code 0 is the highest frequency |
| tankp, tankn | analog | tank nodes, where the coil connects |
| clkp, clkn | out | buffered clocks to the divider flip-flops |
| div | out | oscillator divided by 16 |

The pair's pfet n-well is held 0.35 of (vdd less the tail) below vdd by a poly divider. At ss and -40 C the pfet_01v8 and lvt thresholds add up to about 1.55 V, and without this forward bias the pair does not start at 1.62 V. The self-biased inverters of the buffer and prescaler use nfet_01v8_lvt and pfet_01v8_lvt for the same reason. The matrix gate drivers run from a rail at 0.93 vdd, which keeps every switch terminal pair within 1.95 V at the top of the supply range.

The MIM sizes of the matrix come from `tools/matrix_search.py`, a three-corner search in which each branch has its own drawable size and its own kit spread, with switch off capacitance, an estimate of the met3 bottom plates, and the fixed tank capacitance measured from the tuning bench (0.40 pF at tt and ss_cold, 0.41 pF at ff_hot).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| whole | cold start at code 7, then code 0 at 100 ns, toggling flip-flops on clkp, clkn and div | clock_swing_pct, idd_ma, freq_ghz, prescaler_ratio, flipflop_ratio, flipflop_stuck |
| startup | two cold starts, at code 7 and code 0 | t90_ns, final swing |
| tuning | code 0 for 100 ns, then codes 1 to 7 for 30 ns each | f_code*_ghz, f_low_ghz, f_high_ghz, step_max_pct, switch_stress_v |
| pushing | code 3, supply stepped 0.1 V toward 1.8 V | mhz_per_v |
| matrix_op | operating point of the matrix at all eight codes | vgs_on_min, shared_max_v |
| matrix_ac | differential C and Q of the matrix at 2.4 GHz | c_code*_pf, q_code*, q_min |

A cold start ramps vdd and iref from zero over 10 ns. A seeded trrandom current of 1.7 uA rms at 10 ps steps across the tank (7.7 pA/rtHz, the tank noise that `make tanknoise` prints at tt) starts the oscillation, because a symmetric circuit has no noise of its own in a transient. The reference current comes from a pfet mirror on its own supply, the code inputs come through 1 kohm with 50 ps edges, and the flip-flops have their own supply, so `idd_ma` counts the vdd pin alone. `benches/measure.py` reads the waveforms that each deck writes and prints the figures, and `tests/test_measure.py` tests it.

## Open items

`signoff/pending` lists every figure not met and every part not built yet: the model, the calibration logic and its flow, the layouts of vco_pair, vco_tail and vco_matrix, the rows that must hold extracted, the planted faults and the datasheet. CI prints it before the sign-off.

The plan asked for a start-up margin (gmn + gmp) Rp / 2 of 2.5 at rest at ss_cold. The pair reaches 1.64 there for a 140 ohm tank (`make pair_rest CORNER=ss_cold`, schematic, outside CI), and the startup bench meets its row at every corner.

## Documents

- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/failures/` keeps a short note on each design failure, with its cause and fix.
- The series-parallel switching matrix builds on "Reconfigurable Radio Frequency Circuits" (D. Domalapally, Oklahoma State University, 2005), section 3.3.
