# dervish-tank

dervish-tank is a 2.4 GHz LC oscillator IP on SKY130 (sky130A) for the local oscillator of a low-power radio. A complementary cross-coupled pair (nfet_01v8_lvt below, pfet_01v8 above) cancels the loss of a tank made of a lumped 2 nH differential coil (Q of 10 at 2.4 GHz, outside the core) and a 3-bit series-parallel switched MIM matrix. An NMOS tail mirrors 32 times the 100 uA reference that you supply. An inverter buffer on each side drives the CLK pin of a sky130_fd_sc_hd flip-flop, the first stage of the synthesizer's divider, and a transistor prescaler divides the oscillator by 16 for the calibration that picks the band code at power-up. A radio that duty-cycles its local oscillator powers the IP down with en, and the prescaler runs only while the calibration counts.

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
              vss        en to every block, prescaler_en to the prescaler
```

The matrix is the part that sets this IP apart. A two-bit bank Y = Ca + b0 c0 + b1 c1 + b0 b1 ce sits in series with a large capacitor Cs when b2 is low, and b2 shorts Cs and adds Cp. The product branch ce makes the steps within each half grow, so the frequency steps stay near uniform across a band that is wide enough to cover 2.30 to 2.60 GHz over the spread of MIM and device capacitance.

## Results

The figures below come from `signoff run` on every configuration in a fresh clone of 5d1d694 (a CI run), on the extracted layouts of vco_pair, vco_tail and vco_matrix (Magic, capacitance only, fingers folded) with the remaining blocks as schematics with junction areas and the estimated wire loads of vco_wires. Its benches simulate fewer time points than those of the CI runs of bf42672 and e9fe2e9, which the figures below that name them come from, and at tt its code frequencies read within 0.005% of theirs.

Netlist "core extracted" means that vco_pair, vco_tail and vco_matrix are extracted and the buffers, prescaler, vco_bias, coil and wire loads are schematics. signoff labels such a bench "schematic" in its values, because it holds schematic blocks. The matrix and rest rows simulate the matrix or the pair, bias and tail alone. The model rows come from the model's block simulations of the same cells, and the logic rows from the RTL. `doc/datasheet.md` gives every row with its minimum, typical and maximum.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_typical | at least 90% | 100% | tt | core extracted | whole bench |
| function | at least 90% | 100% | every corner | core extracted | whole bench |
| supply_current | at most 6 mA | 3.96 mA (3.78 mA with the prescaler stopped, calshift bench) | tt | core extracted | whole bench |
| startup | at most 200 ns | 59.4 ns | ss_cold (worst) | core extracted | startup bench |
| f_low | at most 2.30 GHz | 2.292 GHz | ff_hot (worst) | core extracted | tuning bench |
| f_high | at least 2.60 GHz | 2.631 GHz | ss_cold (worst) | core extracted | tuning bench |
| step | at most 4% | 3.61% | ss_cold (worst) | core extracted | tuning bench |
| step_mismatch | at most 4% | 3.40% | tt, 8 samples | core extracted | tuning bench |
| pushing (stretch) | at most 30 MHz/V | 53.8 MHz/V, unmet (18.2 at ss_cold, 19.2 at tt) | ff_hot (worst) | core extracted | pushing bench |
| model_agreement | at most 1.5% | 0.397% | ss_cold (worst) | model against core extracted | model bench |
| phase_noise | at most -108 dBc/Hz | -115.8 dBc/Hz (estimate) | tt | model | model bench |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -115.8 dBc/Hz (estimate) | tt | model | model bench |
| trim | at most 2.5% | 1.61% | tt (worst) | model and RTL | trim bench |
| logic_bench | 0 failures | 0 | no corner | RTL | logic bench |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL | logic bench |
| flow_violations | 0 | 0 | no corner | routed vco_cal | flow bench |
| flow_setup_slack | at least 0 | 0.837 ns | ss_n40C_1v60 and ff_n40C_1v95 | routed vco_cal | flow bench |
| flow_hold_slack | at least 0 | 0.147 ns | ss_n40C_1v60 and ff_n40C_1v95 | routed vco_cal | flow bench |
| prescaler_ratio (own) | exactly 16 | 16 | every corner | core extracted | whole bench |
| clock_ratio (own) | exactly 1 | 1 | every corner | core extracted | whole bench |
| clock_swing_mismatch (own) | at least 90% | 100% | tt, 8 samples | core extracted | whole bench |
| rest_current (own) | 2.88 to 3.52 mA | 3.096 to 3.206 mA | ss_cold, ff_hot | pair and tail extracted | rest bench |
| switch_stress_v (own) | at most 1.95 V | 1.900 V | ff_hot (worst) | core extracted | tuning bench |
| matrix_on_vgs (own) | at least 1.45 V | 1.499 V | ss_cold (worst) | extracted | matrix_op bench |
| matrix_shared_v (own) | at most 0.05 V | 0.09 mV | ff_hot (worst) | extracted | matrix_op bench |
| matrix_q (own) | at least 30 | 30.3 | ss_cold (worst) | extracted | matrix_ac bench |
| trim_error (own) | 0 | 0 | every corner | model and RTL | trim bench |
| standby_current (own) | at most 1 uA | 4.84 nA | tt | core extracted | standby bench |
| standby_current_corners (own) | at most 3 uA | 1.01 uA | ff_hot (worst) | core extracted | standby bench |
| standby_outputs (own) | at most 0.18 V | 74 uV | ff_hot (worst) | core extracted | standby bench |
| wake_startup (own) | at most 200 ns | 104.3 ns | ss_cold (worst) | core extracted | wake bench |
| calibration_shift (own) | at most 0.25% | 0.026% | ff_hot (worst) | core extracted | calshift bench |

The drawn blocks' own configurations pass with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match: pair_current 4.91, 1.20 and 10.66 mA (tt, ss_cold, ff_hot), tail_current 3.054, 3.037 and 3.057 mA and tail_wake 99.57, 99.58 and 99.82%, tail_ramp 99.997, 99.93 and 100.05% and tail_glitch 99.98, 99.995 and 99.99% (CI run of 5d1d694), matrix_q_drawn 36.6, 31.2 and 34.3, each on Magic's own netlist. The folded netlist that the oscillator benches use gives the same capacitance at every code within 1 fF but a lower Q at the codes with b2 on (30.3 against 31.2 at ss_cold), so the matrix_q row of signoff/vco.toml is the stricter of the two. `signoff/crossings.toml` is open on its matrix_q row alone (21.8 at ss_hot, see below), and `signoff/vco.toml` passes with the stretch row pushing unmet at ff_hot (`doc/failures/pushing-filtered-tail.md`). The CI run of 5d1d694 (a fresh clone, empty HOME, nothing else running) took 16 minutes 32 seconds of wall time on 8 cores and 5531 s of user CPU, against 28 minutes 18 seconds and 11064 s for the tree of 83c522a (`doc/failures/ci-time.md`). `.ci/run` prints each configuration's wall time: 762 s for `signoff/vco.toml`, 132 s for `signoff/crossings.toml`, 54 s for `signoff/vco_tail.toml` and 7 to 13 s for the pair and the matrix. In that run a tuning run took 120 to 132 s of ngspice analysis time, the whole bench 49 to 58 s, the wake bench 71 to 84 s, the calshift bench 141 to 145 s and the model bench 322 to 367 s a corner. Every configuration but `signoff/crossings.toml` ended in SIGNOFF PASS.

Code frequencies from the tuning bench (GHz, core extracted), also drawn in `doc/tuning.png` by `tools/plot_tuning.py` (`make plots` after a sign-off run):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.726 | 2.643 | 2.558 | 2.479 | 2.397 | 2.327 | 2.253 | 2.182 |
| ss_cold | 2.631 | 2.544 | 2.456 | 2.373 | 2.290 | 2.216 | 2.141 | 2.068 |
| ff_hot | 2.823 | 2.743 | 2.661 | 2.584 | 2.503 | 2.434 | 2.361 | 2.292 |

At rest the tail sits at 0.276 V (ss_cold), 0.399 V (tt) and 0.529 V (ff_hot) (rest bench of the CI run of e9fe2e9, pair and tail extracted). nbias follows the supply through vco_bias's replica feed, and no run here has split the pushing between that and the tank's capacitances. Before the tail's gate was filtered, the tail's current rose with the supply and offset about 12 MHz/V of it at ff_hot; the filtered tail at l = 1.5 um no longer does, and pushing misses its stretch limit there (`doc/failures/pushing-filtered-tail.md`).

The flip-flop at each CLK pin divides by 2 at tt and ff_hot. At ss_cold it drops edges at the code of lowest frequency and stops at the code of highest frequency, because an hd flip-flop needs CLK pulses of about 0.42 ns high and 0.54 ns low there. The whole bench prints this as flipflop_ratio and flipflop_stuck. The IP's duty ends at the CLK pin, and the calibration counts the prescaler instead.

### Crossings

The tuning and matrix benches ran at the twelve crossings of `benches/crossings.toml` on the final sizes (fifth sizing pass, tree of 4ca033a, `signoff sim benches/crossings.toml tuning matrix_ac`, core extracted), which the table gives. Every crossing keeps f_low at most 2.30 GHz, f_high at least 2.60 GHz, the step under 4% and the switch stress under 1.95 V.

| Crossing | Process, supply, temperature, passives | f_low (GHz) | f_high (GHz) | Step (%) | Switch stress (V) | Matrix Q |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, high | 2.0864 | 2.6506 | 3.56 | 1.905 | 38.0 |
| ff_hot_lv | ff, 1.62 V, 85 C, low | 2.2839 | 2.8079 | 3.25 | 1.563 | 28.4 |
| ss_hot | ss, 1.62 V, 85 C, high | 2.0778 | 2.6265 | 3.50 | 1.569 | 21.9 |
| ss_cold_plow | ss, 1.62 V, -40 C, low | 2.2765 | 2.8086 | 3.42 | 1.567 | 38.1 |
| ss_hot_plow | ss, 1.62 V, 85 C, low | 2.2822 | 2.7999 | 3.33 | 1.567 | 27.4 |
| ff_cold_phigh | ff, 1.98 V, -40 C, high | 2.0901 | 2.6625 | 3.64 | 1.903 | 49.7 |
| ff_hot_phigh | ff, 1.98 V, 85 C, high | 2.0880 | 2.6522 | 3.58 | 1.899 | 26.8 |
| tt_cold_plow | tt, 1.80 V, -40 C, low | 2.2875 | 2.8217 | 3.34 | 1.736 | 51.4 |
| tt_hot_plow | tt, 1.80 V, 85 C, low | 2.2865 | 2.8090 | 3.28 | 1.732 | 33.5 |
| tt_cold_phigh | tt, 1.80 V, -40 C, high | 2.0807 | 2.6473 | 3.60 | 1.735 | 40.8 |
| tt_hot_phigh | tt, 1.80 V, 85 C, high | 2.0839 | 2.6382 | 3.52 | 1.733 | 28.2 |
| ff_cold_plow | ff, 1.98 V, -40 C, low | 2.2947 | 2.8360 | 3.30 | 1.904 | 62.4 |

The other main benches (rest, whole, startup, trim) ran at all twelve crossings on the final circuit (tree of 6b6d71f, `signoff sim benches/crossings.toml rest whole startup trim`, core extracted, 12 minutes on 8 cores). Every crossing started within 66.9 ns (ss_cold_plow; 57.3 ns at ss_hot), reached a clock swing of 100% with a clock ratio of 1 and a prescaler ratio of 16, and held the pair's rest current between 3.09 and 3.20 mA. The calibration chose code 2 with MIM high and code 5 with MIM low (code 3 at ff_cold_phigh), within 1.64% of 2.44 GHz, with no error raised.

The standby bench, the shortest of the whole IP, ran at all twelve crossings on the tree of 4ca033a (core extracted): the supply current with en low was at most 1.01 uA (ff_hot_phigh), 0.51 uA at ff_hot_lv and under 0.11 uA elsewhere, with clkp, clkn and div under 74 uV.

The shortest benches of the drawn and changed blocks ran at ss_cold with 1.98 V (ss_cold_hv) and with low passives (ss_cold_plow), and at ff_hot with 1.62 V (ff_hot_lv) and with high passives (ff_hot_phigh): tail_dc read 3.02 to 3.07 mA and tail_wake at least 99.35% (extracted tail), the nbias noise at 1 MHz 7.0 to 10.4 nV/rtHz, the tail noise 0.066 to 0.076 nA/rtHz, the buffer's swing at least 103.2% and the prescaler's ratio 16 (schematic). pair_dc, on the unchanged pair, read 1.73, 3.21, 8.55 and 7.62 mA at ss_cold with 1.98 V and with 85 C and at ff_hot with 1.62 V and with -40 C. The tail with its delay that integrates iref ran its three benches at the twelve crossings of `benches/crossings.toml` (extracted, tree of 6829787, outside CI): tail_current 3.009 to 3.069 mA, tail_wake at least 99.40% (ss_cold_hv), tail_ramp at least 99.93% (ss_cold) and tail_glitch at least 99.85% (ff_cold_phigh). At sf and ff with 1.98 V and -40 C it also ran 30 mismatch samples of iref ramps of 3 to 10 us, each at least 99% (see Power-down and wake-up). The rows that once missed at a crossing are kept in `signoff/crossings.toml`, which CI runs: f_high at ss_hot and ff_hot_phigh, f_low at ss_cold_plow and ff_cold_plow, switch stress at ss_cold_hv and ff_cold_plow, the step at all five, start-up and matrix Q at ss_hot. The matrix Q at the hot crossings (21.8 at ss_hot, 26.7 to 28.4 at ff_hot_lv, ss_hot_plow, ff_hot_phigh and tt_hot_phigh, matrix_ac read with both drain signs on the tree of b676142) is below the project's own 30; the row at ss_hot stays open in `signoff/pending`.

## Getting started

The project needs these tools on the machine:
- `signoff`, the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice (45 is used here), with one thread.
- The sky130A PDK under `$PDK_ROOT`.
- Python 3 with numpy and pytest, which the make targets install from `requirements.txt`.
- Icarus Verilog 13 (`iverilog`, `vvp`) for the calibration testbenches and the trim bench.
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout on PATH, for the flow bench.

Run the main job, the whole bench at tt:

```
make whole
```

Run the tests, the unit tests of the measurements and then `signoff run` on every configuration in `signoff/`:

```
make test
```

`make layout` draws vco_pair, vco_tail and vco_matrix with Magic (`layout/*.tcl`), extracts each with `signoff extract` and folds its parallel fingers into `build/merged/` (`tools/merge_fingers.py`), which the oscillator benches simulate. `make test` does this first. Any bench runs alone at any corner, for example `make tuning CORNER=ss_cold`. The block benches (`make buffer`, `make prescaler`, `make matrix_stress`, `make tanknoise`, `make pair_rest`, `make bias_noise`, `make tail_noise`) use `benches/blocks.toml` and are not part of the sign-off. `make tail_dc`, `make tail_wake` and `make tail_events` run the extracted tail's own benches. `make crossings` runs the main benches at every crossing of `benches/crossings.toml` and the tuning and matrix runs at the sign-off corners, about two CPU-hours. `make cases` turns those runs into `tools/matrix_cases.csv`, and `make search` sizes the matrix from it and writes the MIM lines of `ip/vco_matrix.spice`, which the matrix layout reads.

`make model` and `make trim` run the model's benches at one corner, `make logic` the calibration testbenches, and `make flow` the OpenROAD flow on vco_cal. Four longer runs check the model and the logic on the whole oscillator outside CI, each at CORNER (tt by default): `make iref-step` (about 3 CPU-minutes), `make tail-2f0` (about 15), `make fm-sidebands` (about 60) and `make closed-loop` (about 115). `make leakage` splits the standby current among the blocks at ff_hot in a few seconds. After a sign-off run, `make plots LABEL="signoff run of 1a2b3c4"` draws the datasheet's curves from it, and `make calibration-cases LABEL=...` writes the model's code frequencies at tt, ss_cold and ff_hot into `tests/cases/`, which the calibration testbench reads.

## Blocks

Each block is one SPICE subcircuit in `ip/`. A hierarchy file holds only its own subcircuit, and the benches include `vco_core` and `vco_top` after the leaf blocks that signoff supplies.

| Block | Ports | Content |
|---|---|---|
| coil_2n | p n | 2 nH with 3.02 ohm in series and 40 fF from each end to substrate, the only ideal element |
| vco_pair | vdd tankp tankn tail nbias vss | lvt nfet pair (96 um) in deep n-well with AC-coupled gates, pfet pair (240 um), drawn |
| vco_bias | vdd nbias en vss | gate bias of the nfet pair, a replica finger fed from vdd through poly, cut by an hvt switch in standby |
| vco_tail | iref tail en vdd vss | nfet_01v8 mirror 1:32 at l = 1.5 um with a filtered gate, its start-up bypass timed by a delay that integrates iref, and enable, drawn |
| vco_matrix | tankp tankn b0 b1 b2 en vdd vss | MIM branches, nfet_01v8 switches, bias network, gate drivers and their rail, drawn |
| vco_buffer | in out en vdd vss | AC-coupled self-biased inverter with an hvt header, second inverter and CLK driver |
| vco_prescaler | inp inn div en run vdd vss | self-biased input stage with a dummy on inn, four TSPC divide-by-2 stages, running while en and run are high |
| vco_wires | tankp tankn tail vdd vss | estimated wire loads between the drawn blocks |
| vco_core | vdd vss iref en tankp tankn b0 b1 b2 | pair, bias, tail, matrix and wire loads |
| vco_top | vdd vss iref en tankp tankn b0 b1 b2 prescaler_en clkp clkn div | core, both buffers and the prescaler |

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 uA sunk into the tail's diode |
| en | in | 1.8 V CMOS, high runs the oscillator, low powers it down |
| b0, b1, b2 | in | band code, 1.8 V CMOS, code 0 is the highest frequency |
| prescaler_en | in | 1.8 V CMOS from vco_cal, high runs the prescaler while en is high |
| tankp, tankn | analog | tank nodes, where the coil connects |
| clkp, clkn | out | buffered clocks to the divider flip-flops, low with en low |
| div | out | oscillator divided by 16, low while the prescaler is stopped |

The pfet pair sets the tank common mode at vdd less its own VSG, and the nfet pair's gates are AC-coupled from the opposite tank node through 1 pF MIM capacitors and biased from nbias through 10 kohm. The nfet pair then follows nbias onto the tail node, so the tail mirror stays in saturation at 1.62 V and -40 C on slow transistors, where a pair cross-coupled in DC stacks both thresholds (about 1.55 V) above the tail. vco_bias places nbias one replica VGS above a poly divider's share of the supply, which rests the tail between about 0.29 V (ss_cold) and 0.53 V (ff_hot). A mirror of iref would carry the tail diode's flicker noise onto nbias, which moves the frequency by about -70 MHz/V, so the replica is fed through poly instead. The self-biased inverters of the buffer and prescaler use nfet_01v8_lvt and pfet_01v8_lvt, because standard devices have no gain at ss_cold. The matrix gate drivers run from a rail at 0.925 vdd, and off branch nodes rest at 0.41 of the supply, which keeps every switch terminal pair within 1.95 V at the top of the supply range.

The MIM sizes of the matrix come from `tools/matrix_search.py`. It models each branch with its own drawable size, kit spread, switch off capacitance and met3 bottom plate, and evaluates 15 cases: the three sign-off corners, every transistor corner with MIM high and low at -40 C and 85 C, and two supply crossings. For each case `tools/fixed_capacitance.py` fits the rest of the tank as a line in the matrix's own capacitance from the tuning and matrix_ac runs of the extracted core (it falls by 3 to 8% of the matrix's capacitance, because the swing and so the pair's and inverter inputs' share change with the code), and the model is held to the extracted matrix's capacitance at every code. The search keeps 0.5% of margin on each band edge and minimizes the worst step.

## Power-down and wake-up

Drive en low to power the IP down. The tail's diode source opens and its output gates go to vss, the vco_bias feed is cut by an hvt switch and nbias goes to vss, the matrix's gate-rail divider and bit dividers are cut and every switch gate goes to vss, and the first inverter of each buffer and prescaler chain loses its header while its output is held at vss. clkp, clkn and div are then low. The code pins are only read while en is high, and vco_cal is not powered down by en, so a calibrated code survives a power-down. vco_cal reads en to end a calibration that a power-down spoils (see Calibration).

The figures of this table come from the CI run of e9fe2e9.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| supply current with en low | 4.84 nA | 0.27 nA | 1.01 uA | standby bench, core extracted |
| highest of clkp, clkn and div with en low | 74 uV (worst corner) | | | standby bench, core extracted |
| 90% of the final swing after en rises, worse of codes 0 and 7 | 71.2 ns | 104.3 ns | 50.1 ns | wake bench, core extracted, CI run of 5d1d694 |
| tail current 200 ns after en rises and 1 us after the bypass opens, least share of its settled value | 99.57% | 99.58% | 99.82% | tail_wake bench, tail extracted, CI run of 5d1d694 |

The standby current is leakage. At ff_hot it comes mostly from the off standard pfets that hold the prescaler's and buffers' outputs low and from the matrix's gate drivers, and the row standby_current_corners holds it to 3 uA, about 2.5 times an estimate of 1.13 uA made from each block's own standby transient. `make leakage` records that split (`benches/leakage.toml`, at ff_hot unless you give CORNER). Its deck holds the whole oscillator in standby as the standby bench does and, in the same transient, each block of vco_top alone on its own supply, with every pin held at the level that the whole oscillator gives it. Each lone block then draws what it draws inside the whole, and the lone supplies add up to the whole's. vco_wires holds only capacitors and is left out. The table gives the runs on the tree of d86c7fc (core extracted, 0.35 to 0.49 s of analysis time a corner), and `signoff/vco.toml` repeats the ff_hot column beside the row.

| Block | ff_hot | Share | tt | ss_cold |
|---|---|---|---|---|
| vco_prescaler | 0.584 uA | 57.7% | 2.81 nA | 0.050 nA |
| vco_buffer, both | 0.192 uA | 18.9% | 0.87 nA | 0.019 nA |
| vco_matrix | 0.159 uA | 15.7% | 0.63 nA | 0.151 nA |
| vco_tail | 0.075 uA | 7.5% | 0.46 nA | 0.009 nA |
| vco_pair | 0.002 uA | 0.2% | 0.07 nA | 0.038 nA |
| vco_bias | 0.0001 uA | 0.0% | 0.005 nA | 0.003 nA |
| sum of the blocks | 1.012 uA | | 4.84 nA | 0.271 nA |
| whole oscillator | 1.012 uA | | 4.84 nA | 0.271 nA |

The estimate behind the limit put the matrix at 0.28 uA, and the run reads 0.159 uA, so the sum is 1.012 uA against 1.13. The whole oscillator reads as in the standby bench (1.012 uA at ff_hot). The standby bench starts from the operating point with en low, because a cold start would read the tank nodes creeping up to vdd through the pfet pair for tens of microseconds, and its post step fails if that operating point fell back to a transient one.

The tail's gate filter (2.5 Mohm into 5.4 pF) would hold the tail off for tens of microseconds after en rises. A one-shot in vco_tail shorts the filter with an lvt switch, and a dummy switch driven in antiphase takes back its charge as it opens. The one-shot's delay is a 1.5 pF MIM charged by a current mirrored from the tail's diode, so the pulse ends once a set charge of iref has arrived, 12.2 us (tt), 16.8 us (ss_cold) or 9.6 us (ff_hot) after a wake, and the filter is shorted for that time. Cold with fast pfets the delay runs faster, and with mismatch the pulse lasted 8.1 to 19.5 us over the corners and cold crossings. A reference that rises slowly lengthens the pulse by itself, and the delay stands still until the supply gives its mirror headroom (about 1 V with the first sizes). Raise en with or after iref. If en was high while iref was absent, take en low and high again once iref has settled, because without iref leakage fills the one-shot's delay, and the tail then comes up through its gate filter over tens of microseconds. Supply ramps of up to 10 us with en tied to the supply, with the reference's supply up or ramping beside, and iref ramps of up to 10 us after en are covered at the sign-off corners: the tail reads at least 99.93% of its current 200 ns after each, at least 99.57% 1 us after the bypass opens, and at least 99.98% 200 ns after an en glitch of 0.3 to 10 ns (rows tail_ramp, tail_wake and tail_glitch of `signoff/vco_tail.toml`, extracted tail, tree of 4fdf46a). At sf and ff with 1.98 V and -40 C (low passives, extracted tail, 30 mismatch samples, outside CI) iref ramps of 3 to 10 us read 100.01% in every sample, and after a 10 us ramp the bypass stayed on for at least 2.6 us more. With the first timer sizes (0.42 um devices, a pulse about two thirds as long), a reference that settled exponentially with a time constant of 3 us opened the bypass at 97.8 to 98.5% of its current and left the tail below 99% for about 13 us more, and with the delay charged the tail drew 0.29 uA (ss_cold), 0.36 uA (tt) and 0.53 uA (ff_hot) from vdd, leakage included. Neither was run again with the sizes built. The tail draws nothing beyond leakage in standby (`doc/failures/vco_tail-wake-up.md`).

## Prescaler enable

vco_cal raises prescaler_en at the start edge and lowers it with done, so the prescaler runs only while a calibration counts. With prescaler_en low, a NAND of en and prescaler_en opens the headers of both input chains, holds their outputs and the divider's dynamic nodes low, and leaves the coupling capacitors and the dummy chain on the tank. The code is chosen with the prescaler running and used with it stopped, so the calshift bench runs codes 1 to 5 from their own operating points in both states and prints the change at the code nearest 2.44 GHz.

From the calshift bench of the CI run of e9fe2e9, core extracted:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| frequency change when the prescaler stops, chosen code | 0.024% (code 3) | 0.017% (code 2) | 0.024% (code 5) |
| supply current, prescaler running | 4.11 mA | 3.80 mA | 4.43 mA |
| supply current, prescaler stopped | 3.77 mA | 3.56 mA | 3.99 mA |

## Layout

| Block | Script | Size | Wiring (Magic, fF) | Picture |
|---|---|---|---|---|
| vco_pair | layout/vco_pair.tcl | 3752 um2 | 650 | doc/vco_pair.png |
| vco_tail | layout/vco_tail.tcl | 8118 um2 | 454 | doc/vco_tail.png |
| vco_matrix | layout/vco_matrix.tcl | 49322 um2 | 3062 | doc/vco_matrix.png |

Each script places the kit's device generators, draws each wire at coordinates written in the script, labels the ports on metal and writes `build/layout/CELL.gds`. The pair rows are in A B B A order with mirrored halves and end dummies, the lvt pair sits in deep n-well with its p-well ringed on tail, and tankp and tankn run as mirror images. The tail has its diode in the middle of one row of 64 output fingers with a dummy at each end, the 22 poly bars of its gate filter beside the row, and the enable, bypass, delay current and one-shot logic with the delay MIM below it. Its gate track runs between the bypass and its inverse, whose edges cancel. The matrix halves mirror each other about the differential axis, the antiparallel series groups put equal bottom plates on xp and xn, each switch sits beside its branch, and the gate drive sits below a bus away from the tank spines. Each block has its own analog configuration (`signoff/vco_pair.toml`, `vco_tail.toml`, `vco_matrix.toml`) with DRC, LVS and one row on the extracted block.

Magic extracts every finger as its own device, and the oscillator benches took about 25 minutes of CPU a tuning run with 770 devices. `tools/merge_fingers.py` folds fingers that share all four nets and w and l into one instance with m, and `signoff/parts/oscillator.toml` gives that netlist as each drawn block's `extracted` view. On the tuning bench at tt, ss_cold and ff_hot the two netlists gave the same code frequencies within 0.002% (runs of the first drawn pass, outside CI), in about a sixth of the time. On matrix_ac their capacitance agrees within 1 fF at every code, and their Q within 7%, the folded netlist being the lower.

Magic also adds met4-over-met3 plate capacitance (84 aF/um2) across the area of every MIM, in parallel with the kit's MIM model, about 4.2% of each MIM. The sign-off simulates the netlist as extracted, so the matrix sizes absorb it.

## Model

`model/` predicts each code's frequency and amplitude and estimates the phase noise, from block simulations that it runs at the corner through the header and cells that signoff gives a command bench. Its three decks are in `model/decks/`.

| Deck | Blocks | What the model takes from it |
|---|---|---|
| passive.sp | coil_2n, and vco_matrix at each code | differential admittance from 1.6 to 3.2 GHz |
| active.sp | the pair side (vco_pair, vco_bias, vco_tail, vco_wires) and the load side (both vco_buffer, vco_prescaler, their flip-flops) | G(A) and C(A) of each side, driven differentially about a floating midpoint at 2.44 GHz with amplitude steps of 0.25 to 1.8 V |
| noise.sp | the pair side at rest, its tank nodes shorted through a sense source, and vco_tail fed by the benches' reference mirror into a fixed tail voltage | differential noise current of the pair near the carrier, the noise on nbias, and the tail's noise current and its gain from iref, from 10 kHz to 100 MHz |

The frequency of a code is where the susceptance of coil, matrix and both sides sums to zero, and its amplitude A (peak, differential) is where the pair's conductance cancels the loss of coil, matrix and loads. The two are solved in turn until they settle. The pair's capacitance rises from 0.39 to 0.54 pF with amplitude at tt, so a small-signal AC run would not do. A second drive run gives the frequency's gain from nbias (K). Its nbias steps 20 mV lower after the operating point and the drive starts 250 ns later, so the tail's filtered gate keeps its charge, as it does at offsets above the filter's corner (about 12 kHz). A third drive run with the reference current 10 uA higher gives the gain from the tail current (K_tail).

The phase noise is an estimate from Leeson's equation at the code nearest 2.44 GHz, L = 10 log[(2FkT/Ps)(1 + (f0 / 2 QL df)^2)], with Ps = A^2 / 2Rp, Rp and QL from the tank without the pair, and F = 1 + S_pair / (4kT/Rp). The FM from nbias noise, K^2 Sv / 2df^2, and from the tail's noise current, K_tail^2 Si / 2df^2, are added, and pn_1m_dbc is the sum of the three terms. The pair's noise is taken at rest, where every device conducts, and the upconversion of flicker noise is not modelled.

| Figure at tt | Model (CI run of bf42672) | Budget of the plan |
|---|---|---|
| amplitude A | 1.21 V | 0.73 V |
| Rp | 264 ohm | 180 ohm |
| tank power Ps | 2.77 mW | 1 mW |
| loaded Q | 8.57 | 6 |
| noise factor F | 8.09 | 4 |
| K, frequency gain from nbias | -80.0 MHz/V | |
| nbias noise at 1 MHz | 8.72 nV/rtHz | |
| K_tail, frequency gain from the tail current | -26.1 MHz/mA | |
| tail noise at 1 MHz | 0.075 nA/rtHz | |
| Leeson term at 1 MHz | -123.2 dBc/Hz | -118.6 dBc/Hz |
| nbias term at 1 MHz | -126.1 dBc/Hz | |
| tail term at 1 MHz | -117.2 dBc/Hz | |
| phase noise at 1 MHz, code 4, 2.401 GHz | -115.8 dBc/Hz | |

The tail's noise is the benches' reference mirror's noise carried through the gate filter plus the mirror's own. Noise that your reference current carries beyond that reaches the tail multiplied by 0.295 at 1 MHz, and the model prints how much it may carry before the phase-noise row fails (iref_noise_limit_pa, 667 pA/rtHz at tt).

`make fm-sidebands` checks the model's FM gains on the transistors. It runs the whole oscillator at tt (core extracted) at code 4, the code of the phase-noise estimate, from its operating point, once with a 1 MHz tone on iref and once with a 1 MHz tone on the supply of vco_bias alone. Each tone is a cosine sized from the model's gain for a peak phase deviation of 0.03 rad, so that the run stays linear. `benches/measure.py fm` fits the times of the tank's zero crossings from 250 ns to 2.25 us with a line, a slow drift, the tone and its second harmonic, which gives the peak phase deviation, the sideband level and the gain. The run of the tree of bf42672 took 1741 and 1755 s of ngspice analysis time for the two tones.

| Tone at 1 MHz, code 4, tt | Sidebands | Transistors | Model | Difference | Second harmonic |
|---|---|---|---|---|---|
| 3.9 uA on iref | -36.4 dBc | 7.78 kHz/uA | 7.71 kHz/uA | 0.08 dB | -37.2 dB |
| 0.91 mV on vco_bias's supply | -35.1 dBc | 38.6 MHz/V | 32.9 MHz/V | 1.37 dB | -37.6 dB |

On the iref run the tail carries 0.283 of the tone against 0.295 in the model's AC run, and the frequency's gain from the tail current is 27.5 against 26.1 MHz/mA. On the supply run nbias carries 0.4117 of the tone against 0.4116, and the gain from nbias is 93.7 against 80.0 MHz/V. Before the model took K with the tail's gate holding its charge, the supply's gain read 5.1 dB above the model's, with the opposite sign (`doc/failures/model-nbias-gain.md`).

`make tail-2f0` measures a term that the estimate leaves out: the tail's thermal noise near twice the carrier, which the pair mixes down beside the carrier. It runs the whole oscillator at code 4 from its operating point (core extracted), first without a tone and then with 1 uA sunk from the tail node at 2f0 + 1 MHz, where f0 is the first run's carrier (`benches/tail_2f0.py`, `benches/tail_2f0.sp`). `benches/measure.py injection` pairs the two runs' zero crossings over one period of the offset, from 150 ns to 1.15 us, so the carrier's own settling cancels. It fits the phase and the amplitude that the tone added against the tone's beat with the carrier's second harmonic, and gives the sidebands at f0 + 1 MHz and f0 - 1 MHz and the conversion, the peak phase deviation per ampere of tone. .noise of vco_tail with the benches' reference, its pin held at the oscillator's mean tail voltage, gives the noise current at 2f0 - 1 MHz and 2f0 + 1 MHz (`benches/tail_2f0_noise.sp`). Noise on either side of 2f0 turns into phase at 1 MHz by the same conversion, so the term is L = S_i c^2, with S_i the mean of the two densities and c the conversion. A differential kick starts each run in place of the benches' tank noise, whose steps would add time points and whose own phase noise would lie under the sidebands, and the bench fails when the phase's second harmonic exceeds -20 dB of its fundamental.

| Figure at tt, code 4 | `make tail-2f0` on the tree of d86c7fc |
|---|---|
| carrier, run without the tone | 2.3997 GHz (model 2.4007 GHz) |
| peak differential amplitude | 1.217 V |
| mean tail voltage | 0.507 V |
| tone | 1 uA at 4.8005 GHz |
| sideband at f0 + 1 MHz | -45.86 dBc |
| sideband at f0 - 1 MHz | -45.85 dBc |
| AM sideband | -99.3 dBc |
| peak phase deviation, conversion | 0.0102 rad, 0.0102 rad/uA |
| second harmonic of the phase | -41.4 dB |
| tail noise current at 2f0 (.noise of the extracted vco_tail) | 30.4 pA/rtHz |
| tail term at twice the carrier, 1 MHz | -130.2 dBc/Hz |
| Leeson, nbias and tail terms of the model, 1 MHz | -123.2, -126.1 and -117.2 dBc/Hz |
| sum of the model's terms (pn_1m_dbc) | -115.8 dBc/Hz |
| analysis time of the two transients | 347 and 343 s |

The term lies 14.4 dB below the sum, so it would move the estimate by 0.16 dB, to -115.6 dBc/Hz, and pn_1m_dbc leaves it out. The tone is almost pure PM: the two sidebands agree within 0.01 dB and the AM lies 53 dB below them. Two further runs of the same deck, not part of the target, checked the bench's choices at tt: a tone at 2f0 - 1 MHz converted 0.2 dB above the tone at 2f0 + 1 MHz, and with the time step halved to 2.5 ps (which moves the carrier by 0.95 MHz, so its offset fell to 0.81 MHz) the conversion scaled to 1 MHz agreed within 0.01 dB. The tail's noise is taken at rest, while the tail node swings at 2f0 in the oscillator.

`make iref-step` steps iref by 10 uA at code 3 on the whole oscillator (core extracted) and compares the frequency change with the model's gain from iref. At tt it read -0.864 MHz/uA on the transistors against -0.712 MHz/uA in the model at code 4 (`make iref-step` on the tree of 8e1bc46, 170 s of CPU, against the model bench of the CI run of e9fe2e9). Most of that 1.7 dB lies in the codes: runs of the whole oscillator with iref 10 uA higher, each from its own operating point, read -0.783 MHz/uA at code 4 against the model's -0.712 (0.8 dB) and -0.894 at code 3 against -0.738 (1.7 dB), and at code 4 the 1 MHz tone agrees within 0.1 dB (`doc/failures/model-nbias-gain.md`).

The model bench (`benches/model.py`) also runs the tuning deck on the same cells and prints each code's model and transistor frequency, f_error_pct (the largest difference) and pn_1m_dbc. With 100 fF added across the tank in both (`make shift`, `benches/shift.toml`), the model's shift and the tuning bench's shift are compared code by code. On the tree of 40f4efc at tt (extracted core) code 0 moved by -2.651% in the model and -2.621% on the transistors, code 7 by -1.835% and -1.820%, and no code differed by more than 0.037 points, so the model holds the fixed capacitance of the benches.

## Calibration

vco_cal (`rtl/vco_cal.sv`) picks the band code at power-up. It counts div, the oscillator divided by 16, against the 32 MHz reference over a window of 128 reference cycles (4 us), in which 2.44 GHz gives 610 counts and one count is 0.16%. It tries codes 0 to 7 in turn and keeps the code whose count lies nearest 610, the lower code on a tie. It raises prescaler_en at the start edge and lowers it with done, so the prescaler draws current and loads the tank differently only while a calibration counts.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 32 MHz reference clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a two-flop synchronizer |
| start | in | 1 | a rising edge, synchronous to ref_clk, starts a calibration while idle or done, once en has passed its synchronizer |
| en | in | 1 | the oscillator's enable (vco_top's en), asynchronous to ref_clk |
| div | in | 1 | oscillator divided by 16, asynchronous to ref_clk |
| code | out | 3 | band code to b2, b1 and b0, 3 after reset |
| done | out | 1 | high from the end of a calibration until the next start or reset |
| error | out | 1 | high with done when the calibration failed or en was low, and the reset code was loaded |
| prescaler_en | out | 1 | high from the start edge until done, low in reset, runs the prescaler |

| Step of each code | Reference cycles |
|---|---|
| settle after the code change (the counter is cleared, released 4 cycles before the window) | 32 |
| window, div counted | 128 |
| drain of the enable synchronizer, then the count is read | 6 |
| compare with the best so far | 1 |
| one code | 167 |
| whole calibration, from start to done | about 1340 (41.9 us) |

The settle time, window, target, tolerance and count range are parameters of vco_cal. Their defaults are the product's values in this section, and only the closed-loop bench (below) overrides them.

| Parameter | Default | Closed-loop bench |
|---|---|---|
| SETTLE_CYCLES | 32 | 8 |
| WINDOW_CYCLES | 128 | 40 |
| TARGET | 610 | 91 |
| TOLERANCE | 15 | 2 |
| COUNT_MIN | 480 | 72 |
| COUNT_MAX | 760 | 113 |

The window enable reaches the div domain through a two-flop synchronizer, and a 12-bit saturating counter counts div while it is high. A reference-domain register clears the counter and the synchronizer asynchronously during the settle step, because a stopped div could clear neither. The count is read only after the window has closed and the synchronizer has drained, so it is static when it is sampled. A count outside 480 to 760 (1.92 to 3.04 GHz) is not an oscillator at any code. When any count lies outside that range, or the best count lies more than 15 counts (2.5%) from 610, vco_cal loads the reset code 3 and raises error with done.

### Power-down during a calibration

A radio that duty-cycles its local oscillator can drive en low at any time, and a count taken across a power-down is short by the dip and by the restart that follows it. vco_cal therefore reads en, the same pin that powers down vco_top. en is read from the start edge until the reference edge that captures the count of code 7, two reference cycles (62.5 ns) before done. A fall of en in that time ends the calibration within 4 reference cycles (125 ns): vco_cal loads the reset code 3, lowers prescaler_en and raises done and error, as for any other failed calibration. A later fall lets the calibration end as usual, because every count was taken with the oscillator running. After done, en is ignored, so the calibrated code is kept through every power-down.

You can raise start together with en, or hold it high through a reset that en shares. en takes 4 or 5 reference cycles to pass the synchronizer, and a start edge that comes before then is held and begins the calibration as soon as en has passed. done and error fall at the start edge, as for any start. If en is still low 6 reference cycles (188 ns) after the start edge, the start is refused: vco_cal loads code 3 and raises done and error, and the prescaler is not started. Start again once en is high after an error. The search is not resumed or repeated after a dip, because the count of the code in progress is lost, a radio that keeps powering down would never see done, and a failure that the firmware can see is safer than a longer calibration.

en clears two flip-flops asynchronously, which hold their output low from the fall of en until the second reference edge after it rises. That output, whose fall is asynchronous, then passes a two-flop synchronizer into the ref_clk domain. rst_n clears the two flip-flops as well, so the synchronized enable is low when the reset lets go, and a start waits for it as above. A plain two-flop synchronizer on en would miss a dip narrower than one reference period (31.25 ns) that falls between two edges. Such a dip still stops the oscillator, and the tail takes up to about 200 ns to restart, so up to about 230 ns of one code's 4 us window (5.8%) could go uncounted and unseen. With the asynchronous clear, every dip at least as wide as the flip-flop's minimum clear pulse is caught (0.42 ns in the slow library, ss_n40C_1v60). In the design review's runs, en glitches of 3 to 7 ns already stopped the oscillator, and narrower glitches were not run.

### Testbenches

The SystemVerilog testbenches are placed beside the RTL in `rtl/`, and `benches/` holds the ngspice decks and the command benches. The flow reads `rtl/vco_cal.sv` alone.

`rtl/cal_tb.sv` checks vco_cal against a behavioural oscillator (`rtl/cal_oscillator.sv`) that toggles div at each code's frequency divided by 16, and holds div low while en is low and for a set restart time after en rises. Its cases are the model's code frequencies at tt, ss_cold and ff_hot, div held low, held high and divided by 3, a reset in the middle of a search, bands below and above 2.44 GHz, a tie on exact counts, the tolerance and range edges, windows one cycle short and long, and start held high. The power-down cases are listed below. With en left unread, the first two load code 2 (4.6% above 2.44 GHz) and the third code 3, all with error low, and a plain two-flop synchronizer on en misses the second.

| Case | en | Expected |
|---|---|---|
| en dip in window | low for 100 ns, 40 cycles into the window of code 2 at tt, with a 50 ns restart | reset code, done and error within 4 cycles |
| en glitch in window | low for 3 ns between two reference edges, in the window of code 2 at tt, with a 200 ns restart | reset code, done and error within 4 cycles |
| en dip at last window end | low for 100 ns from the last cycle of the window of code 7 | reset code, done and error within 4 cycles |
| en fall before last capture | falls 10 ns before the reference edge that captures the count of code 7 at ff_hot | reset code, done and error |
| en fall after last capture | falls 10 ns after that edge | code 5 without error |
| start with en | rises with start, 2 ns after a reference edge, with a 200 ns restart | code 2 at ss_cold without error |
| start 1 to 4 cycles after en | as above, with start 1, 2, 3 or 4 cycles after en rises (four runs) | code 2 at ss_cold without error |
| en with reset release | low with rst_n for 5 cycles and released with it, start held high, with a 200 ns restart | code 5 at ff_hot without error |
| start with en held low | low from 10 cycles before the start edge, after a calibration that chose code 2 | reset code and error within 8 cycles, prescaler_en stays low |
| start after en rises | start 5 cycles after en rises, with a 200 ns restart | code 2 at ss_cold without error |
| en dip after done | low for 1 us after that calibration | code, done and error unchanged |

`rtl/cal_reset_tb.sv` checks in Icarus that no output is unknown during and after reset, with div running, undriven and unknown, with en low through reset and released with rst_n, and with en unknown. Both run in the logic bench (`make logic`). The trim bench (`benches/trim.py`) solves the model's code frequencies at the corner from its block simulations and runs one calibration on them in Icarus, and prints error_pct, the distance from 2.44 GHz of the code that vco_cal left loaded, and cal_error, which the row trim_error holds at 0. A calibration that never raises done fails the bench.

### Closed loop on the transistors

`make closed-loop` (`benches/closed_loop.toml`) runs vco_cal inside ngspice through d_cosim and Icarus, around the whole oscillator with the core extracted. The RTL drives b0 to b2 and prescaler_en through the benches' 1 kohm inputs with 50 ps edges, and counts div from the transistor prescaler, whose output the hd flip-flop load of the other benches still carries. The reference is a pulse with 116 ps edges through 1 kohm into an hd clock buffer, whose output is ref_clk. A search at the product's 32 MHz and 4 us windows would take 42 us of transient, so this run uses a 67.1 MHz reference (a period of 2^-26 s), 8 cycles (119 ns) to settle and a 40-cycle (596 ns) window, with the counts of the table above. A count is then 1.1%, against 0.16% in the product, and the whole search takes 6.6 us. The oscillator starts from the reset code's operating point with the prescaler stopped, and start rises after four reference cycles. The bench also solves the model's code frequencies and runs the tuning bench on the same cells, and prints each code's count beside the count that the model's and the tuning bench's frequencies give over the same window (`benches/closed_loop.py`, `benches/closed_loop.sp`, top `rtl/cal_cosim.sv`). vco_cal reads the bench's en source, which is high for the whole run.

Counts of the runs on the tree of 319d76b (core extracted), with the model's and the tuning bench's counts:

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 102 (101.8, 101.6) | 98 (98.4, 98.0) | 105 (105.1, 105.2) |
| 1 | 99 (98.7, 98.4) | 95 (95.1, 94.8) | 102 (102.2, 102.2) |
| 2 | 95 (95.5, 95.3) | 91 (91.8, 91.5) | 99 (99.2, 99.1) |
| 3 | 92 (92.5, 92.3) | 88 (88.7, 88.4) | 96 (96.3, 96.3) |
| 4 | 89 (89.4, 89.3) | 85 (85.5, 85.3) | 94 (93.2, 93.2) |
| 5 | 86 (86.7, 86.7) | 82 (82.7, 82.6) | 91 (90.7, 90.7) |
| 6 | 84 (84.0, 83.9) | 79 (79.9, 79.7) | 88 (87.9, 88.0) |
| 7 | 82 (81.3, 81.3) | 77 (77.1, 77.0) | 85 (85.3, 85.4) |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code chosen, done, error | 3, 1, 0 | 2, 1, 0 | 5, 1, 0 |
| chosen code's frequency, tuning bench | 2.4789 GHz (1.60%) | 2.4556 GHz (0.64%) | 2.4341 GHz (0.24%) |
| code nearest 2.44 GHz, model and tuning bench | 4 and 3 | 2 and 2 | 5 and 5 |
| largest count less the model's count | 0.74 | 0.88 | 0.75 |
| analysis time, closed loop | 6553 s | 6361 s | 6600 s |
| analysis time, tuning bench and model blocks | 391 s | 362 s | 380 s |

Every count lies within 0.88 of the model's count and equals the number of div edges in its window in the waveform, so the prescaler divided by 16 and the RTL took every edge. At tt the model puts code 4 0.14% nearer 2.44 GHz than code 3, so the trim bench chooses code 4, while the tuning bench puts code 3 0.15% nearer, and the closed loop chose code 3. The tank's own frequency in each window was within 0.15% of the tuning bench at tt and ff_hot. At ss_cold it was 0.11% above for code 0 and then fell to between 0.27 and 0.83% below for codes 1 to 7. The tail's filtered gate causes this: a run of code 2 alone at ss_cold for 1.5 us (a copy of the tuning deck, not committed) fell from 2.4637 to 2.4584 GHz between 200 ns and 1.5 us while the tail's gate rose from 0.836 to 0.843 V and the tail from 0.303 to 0.285 V, with the prescaler running from the operating point or started at 70 ns alike. The gate charges through its 2.5 Mohm filter for microseconds after the oscillation starts and after each code change, so at ss_cold the band and calibration figures, which are read tens of nanoseconds after an operating point, lay up to 0.83% above the tank's frequency during the search, and the tank's frequency was still falling. The settled frequency was not run (`doc/failures/closed-loop.md`). The first runs, with a 64 MHz reference, stopped at 3.84 us at every corner after counting codes 0 to 3 (`doc/failures/closed-loop.md`).

## Flow

The calibration logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`) on sky130hd, configured by `flow/vco_cal/config.mk` and `flow/vco_cal/constraint.sdc`. The constraints time ref_clk at 31.25 ns and div at 5.0 ns (200 MHz, above its highest rate of about 180 MHz) as asynchronous clocks, place 20% of the reference period on start, rst_n and the outputs, and derate every delay by 5% early and late. en is asynchronous and only clears the first two flip-flops of its synchronizer, so no path from it is timed. The path from rst_n through the same clear is timed with the rest of rst_n. The flow repairs timing at the slow (ss_n40C_1v60) and the fast (ff_n40C_1v95) Liberty corners with 0.1 ns of setup and hold margin. At 1.6 V the slow library at -40 C is slower than the one at 100 C (setup slack 0.31 against 0.70 ns on the same routed block), and the fast one at -40 C leaves the least hold slack.

Run the flow and its bench, about 3 minutes on 2 cores:

```
make flow
```

`flow/run.sh OUTPUT_DIR` runs the flow alone, through the routed database, the GDS and the kit's KLayout DRC, and writes only into OUTPUT_DIR. The bench (`benches/flow.py`) then prints three figures.

| Figure | Content |
|---|---|
| violations | DRC markers left by the detailed router, nets that break the antenna rule after routing, and KLayout DRC markers on the final GDS |
| setup_slack_ns | worst setup or recovery slack |
| hold_slack_ns | worst hold or removal slack |

Each slack is the worse of the slow and the fast corner. OpenSTA in openroad (`flow/vco_cal/slack.tcl`) times each corner alone, on the routed parasitics with the committed SDC, and both clocks must show a setup and a hold path.

`make flow` on the tree of 3673bc4, which added en, routed vco_cal with no violation and gave 0.507 ns of setup slack and 0.126 ns of hold slack, against 0.657 and 0.137 ns on the tree of 83c522a. Synthesis gave 389 cells against 405 (67 flip-flops against 66), because Yosys now keeps the state in 3 flip-flops instead of 6 one-hot. The worst setup path in both runs is the increment of the div counter, which did not change, at ss_n40C_1v60, and the worst hold check is the removal of the synchronized reset at ff_n40C_1v95.

`make flow` on the tree of da8896e, which holds a start until en has passed and clears the stretch stages in reset, routed vco_cal with no violation and gave 0.837 ns of setup slack and 0.147 ns of hold slack. Synthesis gave 415 cells (68 flip-flops). The worst setup path is still the increment of the div counter at ss_n40C_1v60, and the worst hold check the removal of the synchronized reset at ff_n40C_1v95. The path from rst_n to the stretch stages meets recovery with 24.2 ns of slack at ss_n40C_1v60.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| whole | cold start at code 7, read from 60 to 80 ns, then code 0 at 80 ns, read from 110 to 130 ns, toggling flip-flops on clkp, clkn and div | clock_swing_pct, clock_ratio, idd_ma, freq_ghz, prescaler_ratio, flipflop_ratio, flipflop_stuck |
| startup | two cold starts of 120 ns, at code 7 and code 0, the final swing read from 100 to 120 ns | t90_ns, final swing |
| tuning | each code for 46 ns from its own operating point, read from 36 to 46 ns | f_code*_ghz, f_low_ghz, f_high_ghz, step_max_pct, switch_stress_v, settle_drift_pct, terminal_shift_v |
| pushing | code 3, supply stepped 0.1 V toward 1.8 V at 100 ns, read from 70 to 100 and 130 to 160 ns | mhz_per_v |
| rest | pair, bias and tail at rest with the coil | pair_ma, tail_v, common_v, nbias_v |
| standby | en low, from the operating point, 2 us | idd_ua, output_v, reference_ua |
| wake | en rises at 5 ns with the supply up, at code 7 and then code 0, each for 160 ns, the final swing read from 140 to 160 ns | t90_ns, final swing |
| calshift | codes 1 to 5, each for 41 ns from its operating point with the prescaler running and then stopped, read from 31 to 41 ns | shift_pct, code, idd_running_ma, idd_stopped_ma |
| matrix_op | operating point of the matrix at all eight codes | vgs_on_min, shared_max_v |
| matrix_ac | differential C and Q of the matrix at 2.4 GHz, each code read with every on switch's drain 0.04 to 3 mV above and then below its source, the lower Q kept | c_code*_pf, q_code*, q_min |
| model | the model's block simulations, then the tuning deck on the same cells (command) | f_model_code*_ghz, f_transistor_code*_ghz, f_error_pct, pn_1m_dbc, amplitude_v, tank_power_mw, loaded_q, noise_factor |
| trim | the model's code frequencies into vco_cal in Icarus (command); error_pct is the loaded code's distance, cal_error fails trim_error when vco_cal raises error, and a missing done fails the run | f_model_code*_ghz, code, cal_error, error_pct |
| logic | cal_tb and cal_reset_tb in Icarus (command, no corners) | failures, unknown_outputs |
| flow | the stock OpenROAD flow on vco_cal, timed at the slow and fast corners (command, no corners) | violations, setup_slack_ns, hold_slack_ns |

clock_ratio counts the clock edges at each CLK pin in every tank cycle, with the cycle boundaries half a period away from the clock's mean phase, so a divided clock or a dropped pulse reads other than 1.

A cold start ramps vdd and iref from zero over 10 ns. A seeded trrandom current of 0.86 uA rms held for 40 ps steps across the tank (7.6 pA/rtHz at 2.4 GHz, the tank noise that `make tanknoise` prints at tt) starts the oscillation, because a symmetric circuit has no noise of its own in a transient. The reference current comes from a pfet mirror on its own supply, the code inputs come through 1 kohm with 50 ps edges, and the flip-flops have their own supply, so `idd_ma` counts the vdd pin alone. The whole and standby benches load clkp, clkn and div with hd flip-flops (`benches/flops.spice`). The benches that read only the tank load them with the flip-flop's CLK capacitance instead (`benches/clock_loads.spice`), which moved no code frequency by more than 0.003% at tt.

ngspice restarts its time step small after every step of the noise source, so the grid of that source sets most of a run's time points. The frequency benches read each window with a time step near 2 ps, because at 5 ps the trapezoidal rule's phase error lowers every code by about 0.03%. A second trrandom source of zero amplitude on a 10 ps grid starts at the read window and only sets breakpoints there (`vstepgrid` in tuning, calshift and pushing). `benches/measure.py` reads the waveforms that each deck writes and prints the figures, and `tests/test_measure.py` tests it.

## Open items

`signoff/pending` lists every figure not met and every part not built yet, and CI prints it before the sign-off. It holds the matrix Q at the hot crossings (21.8 at ss_hot against the project's own 30, read with the drains of the on switches in both signs) and the stretch row pushing, which the filtered tail raised above 30 MHz/V at ff_hot (`doc/failures/pushing-filtered-tail.md`). Beyond the specification, the calibration has run on the transistors only with a shortened window and outside CI (design review D3, `make closed-loop`), and vco_bias, the buffers, the prescaler and the wires between blocks are not drawn (D4). At ss_cold the tail's filtered gate keeps settling for microseconds after the tuning bench reads each code, which lowered the frequency by up to 0.83% during the closed-loop search (`doc/failures/closed-loop.md`).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| the tail diode's drain left unconnected in the layout | tests/faults/tail_diode_open.patch | LVS of signoff/vco_tail.toml |
| the pfet that pulls vco_tail's clear high with en low left out, so a short en glitch does not re-arm the one-shot | tests/faults/tail_hold_missing.patch | tail_glitch in signoff/vco_tail.toml |
| vco_tail's re-arm device drawn at 0.42 um instead of 4 um, so a short en glitch leaves the delay charged | tests/faults/tail_rearm_narrow.patch | tail_glitch in signoff/vco_tail.toml |
| vco_tail's delay current mirrored 1:1 instead of about 1:3, so the bypass opens before a slow iref ramp ends | tests/faults/tail_timer_equal.patch | tail_ramp in signoff/vco_tail.toml |
| vco_bias's feed resistor returned to vss | tests/faults/bias_feed_rail.patch | rest_current in signoff/vco.toml |
| the tank-to-tank wire load entered as 1p for 10f, which moves every code of the model below 2.25 GHz | tests/faults/tank_wire_unit.patch | trim and trim_error in signoff/vco.toml (two entries) |
| vco_cal keeps the higher code on a tie | tests/faults/cal_tie_rule.patch | logic_bench in signoff/vco.toml |
| the buffer's first p device left on vdd beside its header, so the stage stays powered with en low | tests/faults/buffer_header_on.patch | standby_current in signoff/vco.toml |

## Documents

- `doc/datasheet.md` is the datasheet, with the curves in `doc/*.png` drawn by `make plots` from a named run.
- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/failures/` keeps a short note on each design failure, with its cause and fix.
- The series-parallel switching matrix builds on "Reconfigurable Radio Frequency Circuits" (D. Domalapally, Oklahoma State University, 2005), section 3.3.
