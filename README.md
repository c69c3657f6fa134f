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

The figures below come from `signoff run` on every configuration in a fresh clone of ce56698 (the CI run), on the extracted layouts of vco_pair, vco_tail and vco_matrix (Magic, capacitance only, fingers folded) with the remaining blocks as schematics with junction areas and the estimated wire loads of vco_wires.

Netlist "core extracted" means that vco_pair, vco_tail and vco_matrix are extracted and the buffers, prescaler, vco_bias, coil and wire loads are schematics. signoff labels such a bench "schematic" in its values, because it holds schematic blocks. The matrix and rest rows simulate the matrix or the pair, bias and tail alone. The model rows come from the model's block simulations of the same cells, and the logic rows from the RTL. `doc/datasheet.md` gives every row with its minimum, typical and maximum.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| function_typical | at least 90% | 100% | tt | core extracted | whole bench |
| function | at least 90% | 100% | every corner | core extracted | whole bench |
| supply_current | at most 6 mA | 3.85 mA | tt | core extracted | whole bench |
| startup | at most 200 ns | 18.2 ns | ss_cold (worst) | core extracted | startup bench |
| f_low | at most 2.30 GHz | 2.281 GHz | ff_hot (worst) | core extracted | tuning bench |
| f_high | at least 2.60 GHz | 2.627 GHz | ss_cold (worst) | core extracted | tuning bench |
| step | at most 4% | 3.63% | ss_cold (worst) | core extracted | tuning bench |
| step_mismatch | at most 4% | 3.34% | tt, 8 samples | core extracted | tuning bench |
| pushing (stretch) | at most 30 MHz/V | 26.5 MHz/V | ss_cold (worst) | core extracted | pushing bench |
| prescaler_ratio (own) | exactly 16 | 16 | every corner | core extracted | whole bench |
| clock_ratio (own) | exactly 1 | 1 | every corner | core extracted | whole bench |
| clock_swing_mismatch (own) | at least 90% | 100% | tt, 8 samples | core extracted | whole bench |
| rest_current (own) | 2.88 to 3.52 mA | 2.915 to 3.102 mA | ss_cold, ff_hot | pair and tail extracted | rest bench |
| switch_stress_v (own) | at most 1.95 V | 1.933 V | ff_hot (worst) | core extracted | tuning bench |
| matrix_on_vgs (own) | at least 1.45 V | 1.498 V | ss_cold (worst) | extracted | matrix_op bench |
| matrix_shared_v (own) | at most 0.05 V | 0.09 mV | ff_hot (worst) | extracted | matrix_op bench |
| matrix_q (own) | at least 30 | 30.0 | ss_cold (worst) | extracted | matrix_ac bench |
| model_agreement | at most 1.5% | 0.163% | ss_cold (worst) | model against core extracted | model bench |
| phase_noise | at most -108 dBc/Hz | -121.6 dBc/Hz (estimate) | tt | model | model bench |
| phase_noise_stretch (stretch) | at most -114 dBc/Hz | -121.6 dBc/Hz (estimate) | tt | model | model bench |
| trim | at most 2.5% | 1.50% | tt (worst) | model and RTL | trim bench |
| logic_bench | 0 failures | 0 | no corner | RTL | logic bench |
| logic_reset | 0 unknown outputs | 0 | no corner | RTL | logic bench |
| flow_violations | 0 | 0 | no corner | routed vco_cal | flow bench |
| flow_setup_slack | at least 0 | 0.543 ns | ss_n40C_1v60 and ff_n40C_1v95 | routed vco_cal | flow bench |
| flow_hold_slack | at least 0 | 0.111 ns | ss_n40C_1v60 and ff_n40C_1v95 | routed vco_cal | flow bench |

The drawn blocks' own configurations pass with zero DRC errors in the kit's KLayout deck and Magic's full rules and an LVS match: pair_current 4.91, 1.20 and 10.66 mA (tt, ss_cold, ff_hot), tail_current 2.93 mA at every corner, matrix_q_drawn 36.2, 31.3 and 34.9, each on Magic's own netlist. The folded netlist that the oscillator benches use gives the same capacitance at every code within 1 fF but a lower Q at the codes with b2 on (30.0 against 31.3 at ss_cold for code 7), so the matrix_q row of signoff/vco.toml is the stricter of the two. `signoff/crossings.toml` is open on its matrix_q row alone (21.6 at ss_hot, see below). The CI run took 20 minutes 50 seconds of wall time on 8 cores and about 128 CPU-minutes of ngspice, Icarus and OpenROAD. Every configuration but `signoff/crossings.toml` ended in SIGNOFF PASS.

Code frequencies from the tuning bench (GHz, core extracted), also drawn in `doc/tuning.png` by `tools/plot_tuning.py` (`make plots` after a sign-off run):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.713 | 2.629 | 2.548 | 2.475 | 2.395 | 2.321 | 2.247 | 2.175 |
| ss_cold | 2.627 | 2.538 | 2.453 | 2.376 | 2.293 | 2.215 | 2.139 | 2.066 |
| ff_hot | 2.805 | 2.724 | 2.646 | 2.575 | 2.496 | 2.424 | 2.351 | 2.281 |

At rest the tail sits at 0.285 V (ss_cold), 0.407 V (tt) and 0.538 V (ff_hot). The pushing figure comes mostly from vco_bias, whose replica feed follows the supply.

The flip-flop at each CLK pin divides by 2 at tt and ff_hot. At ss_cold it drops edges at the code of lowest frequency and stops at the code of highest frequency, because an hd flip-flop needs CLK pulses of about 0.42 ns high and 0.54 ns low there. The whole bench prints this as flipflop_ratio and flipflop_stuck. The IP's duty ends at the CLK pin, and the calibration counts the prescaler instead.

### Crossings

The main benches ran once at the twelve crossings of `benches/crossings.toml` (`make crossings`, extracted core, third sizing pass with the gate rail at 0.92 vdd), and the tuning and matrix benches again on the final sizes (fourth pass, rail 0.92 vdd), which the table gives. With the final rail of 0.925 vdd the switch stress at ss_cold_hv, ff_cold_phigh and ff_cold_plow reads 1.938, 1.936 and 1.940 V. Every crossing started within 21.3 ns, reached a clock swing of 100% with a clock ratio of 1 and a prescaler ratio of 16, and held the pair's rest current between 2.92 and 3.10 mA.

| Crossing | Process, supply, temperature, passives | f_low (GHz) | f_high (GHz) | Step (%) | Switch stress (V) | Matrix Q |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 C, high | 2.0797 | 2.6407 | 3.57 | 1.927 | 37.4 |
| ff_hot_lv | ff, 1.62 V, 85 C, low | 2.2765 | 2.7919 | 3.11 | 1.579 | 28.0 |
| ss_hot | ss, 1.62 V, 85 C, high | 2.0706 | 2.6130 | 3.48 | 1.579 | 21.5 |
| ss_cold_plow | ss, 1.62 V, -40 C, low | 2.2741 | 2.8024 | 3.36 | 1.586 | 37.4 |
| ss_hot_plow | ss, 1.62 V, 85 C, low | 2.2772 | 2.7848 | 3.21 | 1.582 | 26.9 |
| ff_cold_phigh | ff, 1.98 V, -40 C, high | 2.0807 | 2.6494 | 3.61 | 1.926 | 48.9 |
| ff_hot_phigh | ff, 1.98 V, 85 C, high | 2.0739 | 2.6315 | 3.58 | 1.910 | 26.4 |
| tt_cold_plow | tt, 1.80 V, -40 C, low | 2.2831 | 2.8124 | 3.26 | 1.760 | 50.6 |
| tt_hot_plow | tt, 1.80 V, 85 C, low | 2.2792 | 2.7931 | 3.18 | 1.758 | 33.0 |
| tt_cold_phigh | tt, 1.80 V, -40 C, high | 2.0749 | 2.6382 | 3.58 | 1.754 | 40.2 |
| tt_hot_phigh | tt, 1.80 V, 85 C, high | 2.0736 | 2.6214 | 3.51 | 1.752 | 26.3 |
| ff_cold_plow | ff, 1.98 V, -40 C, low | 2.2884 | 2.8243 | 3.21 | 1.930 | 61.6 |

The trim bench ran at every crossing on the tree of 40f4efc (`make crossings`, extracted core). The calibration chose code 2 at the crossings with MIM high and code 5 at those with MIM low, and the chosen code lay between 0.09% (ff_cold_plow) and 1.38% (ff_cold_phigh) from 2.44 GHz, with no error raised. The model's band edges there agree with the tuning table above within 0.3%.

The shortest benches of the drawn blocks ran at ss_cold with 1.98 V and with 85 C, and at ff_hot with 1.62 V and with -40 C (extracted): pair_dc read 1.73, 3.21, 8.55 and 7.62 mA, and tail_dc 2.923 to 2.929 mA. The rows that once missed at a crossing are kept in `signoff/crossings.toml`, which CI runs: f_high at ss_hot and ff_hot_phigh, f_low at ss_cold_plow and ff_cold_plow, switch stress at ss_cold_hv and ff_cold_plow, the step at all five, start-up and matrix Q at ss_hot. The matrix Q at the hot crossings (21.6 at ss_hot) is below the project's own 30 and stays open.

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

`make layout` draws vco_pair, vco_tail and vco_matrix with Magic (`layout/*.tcl`), extracts each with `signoff extract` and folds its parallel fingers into `build/merged/` (`tools/merge_fingers.py`), which the oscillator benches simulate. `make test` does this first. Any bench runs alone at any corner, for example `make tuning CORNER=ss_cold`. The block benches (`make buffer`, `make prescaler`, `make matrix_stress`, `make tanknoise`, `make pair_rest`, `make bias_noise`) use `benches/blocks.toml` and are not part of the sign-off. `make crossings` runs the main benches at every crossing of `benches/crossings.toml` and the tuning and matrix runs at the sign-off corners, about two CPU-hours. `make cases` turns those runs into `tools/matrix_cases.csv`, and `make search` sizes the matrix from it and writes the MIM lines of `ip/vco_matrix.spice`, which the matrix layout reads.

`make model` and `make trim` run the model's benches at one corner, `make logic` the calibration testbenches, and `make flow` the OpenROAD flow on vco_cal. After a sign-off run, `make plots LABEL="signoff run of 1a2b3c4"` draws the datasheet's curves from it, and `make calibration-cases LABEL=...` writes the model's code frequencies at tt, ss_cold and ff_hot into `tests/cases/`, which the calibration testbench reads.

## Blocks

Each block is one SPICE subcircuit in `ip/`. A hierarchy file holds only its own subcircuit, and the benches include `vco_core` and `vco_top` after the leaf blocks that signoff supplies.

| Block | Ports | Content |
|---|---|---|
| coil_2n | p n | 2 nH with 3.02 ohm in series and 40 fF from each end to substrate, the only ideal element |
| vco_pair | vdd tankp tankn tail nbias vss | lvt nfet pair (96 um) in deep n-well with AC-coupled gates, pfet pair (240 um), drawn |
| vco_bias | vdd nbias vss | gate bias of the nfet pair, a replica finger fed from vdd through poly |
| vco_tail | iref tail vss | nfet_01v8 mirror 1:32 at l = 0.5 um, with dummies, drawn |
| vco_matrix | tankp tankn b0 b1 b2 vdd vss | MIM branches, nfet_01v8 switches, bias network and gate drivers, drawn |
| vco_buffer | in out vdd vss | AC-coupled self-biased inverter, second inverter and CLK driver |
| vco_prescaler | inp inn div vdd vss | self-biased input stage with a dummy on inn, four TSPC divide-by-2 stages |
| vco_wires | tankp tankn tail vdd vss | estimated wire loads between the drawn blocks |
| vco_core | vdd vss iref tankp tankn b0 b1 b2 | pair, bias, tail, matrix and wire loads |
| vco_top | vdd vss iref tankp tankn b0 b1 b2 clkp clkn div | core, both buffers and the prescaler |

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 100 uA sunk into the tail's diode |
| b0, b1, b2 | in | band code, 1.8 V CMOS, code 0 is the highest frequency |
| tankp, tankn | analog | tank nodes, where the coil connects |
| clkp, clkn | out | buffered clocks to the divider flip-flops |
| div | out | oscillator divided by 16 |

The pfet pair sets the tank common mode at vdd less its own VSG, and the nfet pair's gates are AC-coupled from the opposite tank node through 1 pF MIM capacitors and biased from nbias through 10 kohm. The nfet pair then follows nbias onto the tail node, so the tail mirror stays in saturation at 1.62 V and -40 C on slow transistors, where a pair cross-coupled in DC stacks both thresholds (about 1.55 V) above the tail. vco_bias places nbias one replica VGS above a poly divider's share of the supply, which rests the tail between about 0.29 V (ss_cold) and 0.53 V (ff_hot). A mirror of iref would carry the tail diode's flicker noise onto nbias, which moves the frequency by about -70 MHz/V, so the replica is fed through poly instead. The self-biased inverters of the buffer and prescaler use nfet_01v8_lvt and pfet_01v8_lvt, because standard devices have no gain at ss_cold. The matrix gate drivers run from a rail at 0.925 vdd, and off branch nodes rest at 0.41 of the supply, which keeps every switch terminal pair within 1.95 V at the top of the supply range.

The MIM sizes of the matrix come from `tools/matrix_search.py`. It models each branch with its own drawable size, kit spread, switch off capacitance and met3 bottom plate, and evaluates 15 cases: the three sign-off corners, every transistor corner with MIM high and low at -40 C and 85 C, and two supply crossings. For each case `tools/fixed_capacitance.py` fits the rest of the tank as a line in the matrix's own capacitance from the tuning and matrix_ac runs of the extracted core (it falls by 3 to 8% of the matrix's capacitance, because the swing and so the pair's and inverter inputs' share change with the code), and the model is held to the extracted matrix's capacitance at every code. The search keeps 0.5% of margin on each band edge and minimizes the worst step.

## Layout

| Block | Script | Size | Wiring (Magic, fF) | Picture |
|---|---|---|---|---|
| vco_pair | layout/vco_pair.tcl | 3752 um2 | 650 | doc/vco_pair.png |
| vco_tail | layout/vco_tail.tcl | 470 um2 | 94 | doc/vco_tail.png |
| vco_matrix | layout/vco_matrix.tcl | 47287 um2 | 2733 | doc/vco_matrix.png |

Each script places the kit's device generators, draws the wires by hand, labels the ports on metal and writes `build/layout/CELL.gds`. The pair rows are in A B B A order with mirrored halves and end dummies, the lvt pair sits in deep n-well with its p-well ringed on tail, and tankp and tankn run as mirror images. The tail has its diode among the output fingers and a dummy at each end. The matrix halves mirror each other about the differential axis, the antiparallel series groups put equal bottom plates on xp and xn, each switch sits beside its branch, and the gate drive sits below a bus away from the tank spines. Each block has its own analog configuration (`signoff/vco_pair.toml`, `vco_tail.toml`, `vco_matrix.toml`) with DRC, LVS and one row on the extracted block.

Magic extracts every finger as its own device, and the oscillator benches took about 25 minutes of CPU a tuning run with 770 devices. `tools/merge_fingers.py` folds fingers that share all four nets and w and l into one instance with m, and `signoff/parts/oscillator.toml` gives that netlist as each drawn block's `extracted` view. On the tuning bench at tt, ss_cold and ff_hot the two netlists gave the same code frequencies within 0.002% (runs of the first drawn pass, outside CI), in about a sixth of the time. On matrix_ac their capacitance agrees within 1 fF at every code, and their Q within 7%, the folded netlist being the lower.

Magic also adds met4-over-met3 plate capacitance (84 aF/um2) across the area of every MIM, in parallel with the kit's MIM model, about 4.2% of each MIM. The sign-off simulates the netlist as extracted, so the matrix sizes absorb it.

## Model

`model/` predicts each code's frequency and amplitude and estimates the phase noise, from block simulations that it runs at the corner through the header and cells that signoff gives a command bench. Its three decks are in `model/decks/`.

| Deck | Blocks | What the model takes from it |
|---|---|---|
| passive.sp | coil_2n, and vco_matrix at each code | differential admittance from 1.6 to 3.2 GHz |
| active.sp | the pair side (vco_pair, vco_bias, vco_tail, vco_wires) and the load side (both vco_buffer, vco_prescaler, their flip-flops) | G(A) and C(A) of each side, driven differentially about a floating midpoint at 2.44 GHz with amplitude steps of 0.25 to 1.8 V |
| noise.sp | the pair side at rest, its tank nodes shorted through a sense source | differential noise current of the pair near the carrier, and the noise on nbias from 10 kHz to 100 MHz |

The frequency of a code is where the susceptance of coil, matrix and both sides sums to zero, and its amplitude A (peak, differential) is where the pair's conductance cancels the loss of coil, matrix and loads. The two are solved in turn until they settle. The pair's capacitance rises from 0.39 to 0.54 pF with amplitude at tt, so a small-signal AC run would not do. A second drive run with nbias 20 mV higher gives the frequency's gain from nbias (K).

The phase noise is an estimate from Leeson's equation at the code nearest 2.44 GHz, L = 10 log[(2FkT/Ps)(1 + (f0 / 2 QL df)^2)], with Ps = A^2 / 2Rp, Rp and QL from the tank without the pair, and F = 1 + S_pair / (4kT/Rp). The FM from nbias noise, K^2 Sv / 2df^2, is added. The pair's noise is taken at rest, where every device conducts, and the upconversion of flicker noise is not modelled.

| Figure at tt | Model (signoff run of ce56698) | Budget of the plan |
|---|---|---|
| amplitude A | 1.22 V | 0.73 V |
| Rp | 291 ohm | 180 ohm |
| tank power Ps | 2.55 mW | 1 mW |
| loaded Q | 9.19 | 6 |
| noise factor F | 8.6 | 4 |
| K, frequency gain from nbias | 71 MHz/V | |
| nbias noise at 1 MHz | 8.8 nV/rtHz | |
| Leeson term at 1 MHz | -122.9 dBc/Hz | -118.6 dBc/Hz |
| nbias term at 1 MHz | -127.2 dBc/Hz | |
| phase noise at 1 MHz, code 3 at 2.477 GHz | -121.6 dBc/Hz | |

The model bench (`benches/model.py`) also runs the tuning deck on the same cells and prints each code's model and transistor frequency, f_error_pct (the largest difference) and pn_1m_dbc. With 100 fF added across the tank in both (`make shift`, `benches/shift.toml`), the model's shift and the tuning bench's shift are compared code by code. On the tree of 40f4efc at tt (extracted core) code 0 moved by -2.651% in the model and -2.621% on the transistors, code 7 by -1.835% and -1.820%, and no code differed by more than 0.037 points, so the model holds the fixed capacitance of the benches.

## Calibration

vco_cal (`rtl/vco_cal.sv`) picks the band code at power-up. It counts div, the oscillator divided by 16, against the 32 MHz reference over a window of 128 reference cycles (4 us), in which 2.44 GHz gives 610 counts and one count is 0.16%. It tries codes 0 to 7 in turn and keeps the code whose count lies nearest 610, the lower code on a tie.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | 32 MHz reference clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a two-flop synchronizer |
| start | in | 1 | a rising edge, synchronous to ref_clk, starts a calibration while idle or done |
| div | in | 1 | oscillator divided by 16, asynchronous to ref_clk |
| code | out | 3 | band code to b2, b1 and b0, 3 after reset |
| done | out | 1 | high from the end of a calibration until the next start or reset |
| error | out | 1 | high with done when the calibration failed and the reset code was loaded |

| Step of each code | Reference cycles |
|---|---|
| settle after the code change (the counter is cleared, released 4 cycles before the window) | 32 |
| window, div counted | 128 |
| drain of the enable synchronizer, then the count is read | 6 |
| compare with the best so far | 1 |
| one code | 167 |
| whole calibration, from start to done | about 1340 (41.9 us) |

The window enable reaches the div domain through a two-flop synchronizer, and a 12-bit saturating counter counts div while it is high. A reference-domain register clears the counter and the synchronizer asynchronously during the settle step, because a stopped div could clear neither. The count is read only after the window has closed and the synchronizer has drained, so it is static when it is sampled. A count outside 480 to 760 (1.92 to 3.04 GHz) is not an oscillator at any code. When any count lies outside that range, or the best count lies more than 15 counts (2.5%) from 610, vco_cal loads the reset code 3 and raises error with done.

`benches/cal_tb.sv` checks vco_cal against a behavioural oscillator (`benches/cal_oscillator.sv`) that toggles div at each code's frequency divided by 16. Its cases are the model's code frequencies at tt, ss_cold and ff_hot, div held low, held high and divided by 3, a reset in the middle of a search, bands below and above 2.44 GHz, a tie on exact counts, the tolerance and range edges, windows one cycle short and long, and start held high. `benches/cal_reset_tb.sv` checks in Icarus that no output is unknown during and after reset, with div running, undriven and unknown. Both run in the logic bench (`make logic`). The trim bench (`benches/trim.py`) solves the model's code frequencies at the corner from its block simulations and runs one calibration on them in Icarus, and prints error_pct, the distance of the chosen code from 2.44 GHz.

## Flow

The calibration logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`) on sky130hd, configured by `flow/vco_cal/config.mk` and `flow/vco_cal/constraint.sdc`. The constraints time ref_clk at 31.25 ns and div at 5.0 ns (200 MHz, above its highest rate of about 180 MHz) as asynchronous clocks, place 20% of the reference period on start, rst_n and the outputs, and derate every delay by 5% early and late. The flow repairs timing at the slow (ss_n40C_1v60) and the fast (ff_n40C_1v95) Liberty corners with 0.1 ns of setup and hold margin. At 1.6 V the slow library at -40 C is slower than the one at 100 C (setup slack 0.31 against 0.70 ns on the same routed block), and the fast one at -40 C leaves the least hold slack.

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

## Benches

| Bench | What it does | Figures |
|---|---|---|
| whole | cold start at code 7, then code 0 at 100 ns, toggling flip-flops on clkp, clkn and div | clock_swing_pct, clock_ratio, idd_ma, freq_ghz, prescaler_ratio, flipflop_ratio, flipflop_stuck |
| startup | two cold starts, at code 7 and code 0 | t90_ns, final swing |
| tuning | code 0 for 100 ns, then codes 1 to 7 for 30 ns each | f_code*_ghz, f_low_ghz, f_high_ghz, step_max_pct, switch_stress_v |
| pushing | code 3, supply stepped 0.1 V toward 1.8 V | mhz_per_v |
| rest | pair, bias and tail at rest with the coil | pair_ma, tail_v, common_v, nbias_v |
| matrix_op | operating point of the matrix at all eight codes | vgs_on_min, shared_max_v |
| matrix_ac | differential C and Q of the matrix at 2.4 GHz | c_code*_pf, q_code*, q_min |
| model | the model's block simulations, then the tuning deck on the same cells (command) | f_model_code*_ghz, f_transistor_code*_ghz, f_error_pct, pn_1m_dbc, amplitude_v, tank_power_mw, loaded_q, noise_factor |
| trim | the model's code frequencies into vco_cal in Icarus (command) | f_model_code*_ghz, code, cal_error, error_pct |
| logic | cal_tb and cal_reset_tb in Icarus (command, no corners) | failures, unknown_outputs |
| flow | the stock OpenROAD flow on vco_cal, timed at the slow and fast corners (command, no corners) | violations, setup_slack_ns, hold_slack_ns |

clock_ratio counts the clock edges at each CLK pin in every tank cycle, with the cycle boundaries half a period away from the clock's mean phase, so a divided clock or a dropped pulse reads other than 1.

A cold start ramps vdd and iref from zero over 10 ns. A seeded trrandom current of 1.7 uA rms at 10 ps steps across the tank (7.7 pA/rtHz, the tank noise that `make tanknoise` prints at tt) starts the oscillation, because a symmetric circuit has no noise of its own in a transient. The reference current comes from a pfet mirror on its own supply, the code inputs come through 1 kohm with 50 ps edges, and the flip-flops have their own supply, so `idd_ma` counts the vdd pin alone. `benches/measure.py` reads the waveforms that each deck writes and prints the figures, and `tests/test_measure.py` tests it.

## Open items

`signoff/pending` lists every figure not met and every part not built yet, and CI prints it before the sign-off. It holds the matrix Q at the hot crossings (21.6 at ss_hot against the project's own 30).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| the tail diode's drain left unconnected in the layout | tests/faults/tail_diode_open.patch | LVS of signoff/vco_tail.toml |
| vco_bias's feed resistor returned to vss | tests/faults/bias_feed_rail.patch | rest_current in signoff/vco.toml |
| the tank-to-tank wire load entered as 1p for 10f, which moves every code of the model below 2.25 GHz | tests/faults/tank_wire_unit.patch | trim in signoff/vco.toml |
| vco_cal keeps the higher code on a tie | tests/faults/cal_tie_rule.patch | logic_bench in signoff/vco.toml |

## Documents

- `doc/datasheet.md` is the datasheet, with the curves in `doc/*.png` drawn by `make plots` from a named run.
- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/failures/` keeps a short note on each design failure, with its cause and fix.
- The series-parallel switching matrix builds on "Reconfigurable Radio Frequency Circuits" (D. Domalapally, Oklahoma State University, 2005), section 3.3.
