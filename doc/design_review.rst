Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the kit's model and Liberty files, and its findings R1 to R11 were fixed in the plan. The first transistor circuit then showed further cases (R12 to R16) in simulation, and a second reading of the plan gave S1. The first circuit was then reviewed netlist by netlist with its benches run at the crossings of the corners (C1 to C6), and the change of the pair that answers C2 was reviewed before it was built by working its cases at the worst corner in simulation (V1 to V6). The signed-off IP was reviewed for what a duty-cycled radio needs (D1 to D9), and the change that answers D1, D2 and D7 (the tail filter, the power-down pin and the prescaler enable) was reviewed before it was built by working its cases at the worst corner in simulation on the kit's models (W1 to W5). Of the findings of the review of the power-down landing, E2 is answered by shorter bench runs, E3 by the leakage run, E5 by the FM-sideband run, E6 by reading the matrix's Q with both signs of drain voltage, M1 and M2 by vco_tail's start-up pulse and M3 by vco_cal's en input. The changes that answer M1 to M3 were reviewed before they were built by working their cases in simulation. The review of vco_cal's en input found N1 to N3, and the review of a first tail with a charge sensor found slow supply and reference ramps that it did not cover (P1 and P2), answered by a delay that integrates the reference, and a review of that delay found Q1 to Q3. All are listed here. Each row names the failing case, its severity, the fix and the run that covers it. Runs named here are benches of ``signoff/vco.toml`` on the schematic, at tt, ss_cold and ff_hot unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The top code missed 2.60 GHz at ss_cold because the MIM spread was taken from its area term alone (11.5% instead of about 13% for a 12 um square).
     - serious
     - Spread taken from the kit's corner formula for each branch's own size, fixed tank capacitance measured from the transistors, coil loss in the frequency.
     - tuning bench, rows f_high at ss_cold and f_low at ff_hot. Extracted runs wait for the layout.
   * - R2
     - Over the span that R1 needs, a two-bit additive bank gives steps of 3.77 to 3.9% at the worst corner with ideal parts.
     - serious
     - A product branch (b0 and b1) makes the steps within each half grow. Values come from the three-corner search in ``tools/matrix_search.py`` with switch off capacitance.
     - tuning bench, rows step at every corner and step_mismatch (8 samples at tt)
   * - R3
     - The hd flip-flop cannot toggle at these frequencies at ss, so a calibration counting it reads wrong codes.
     - serious
     - vco_prescaler divides by 16 on its own AC-coupled input with a dummy on the other side.
     - project row prescaler_ratio in the whole bench at both extreme codes. flipflop_ratio and flipflop_stuck are printed.
   * - R4
     - A node shared by two switches settled at vdd/2 in codes 1 and 2, leaving an on switch with 0.02 V of overdrive.
     - serious
     - Shared nodes are held at vss in every code. Only nodes of one switch are biased off.
     - matrix_op bench (VGS of every on switch and every shared node at all eight codes), step row at ss_cold
   * - R5
     - Off terminals pulled to vdd carried vdd plus the coupled swing, up to 2.6 V.
     - serious
     - Off terminals biased at half the supply. See also R13.
     - project row switch_stress_v in the tuning bench, with unit tests of its measurement
   * - R6
     - The model left out the core's wire loads, so it read 2.4% high.
     - serious
     - Wire loads live in their own leaf, vco_wires, which the benches and the model both include. The model takes the fixed capacitance from a drive run of exactly the blocks that the benches hold besides the coil and matrix, at amplitude.
     - model_agreement at every corner (0.16% at worst). ``make shift`` at tt on the tree of 40f4efc added 100 fF across the tank in both: code 0 moved by -2.651% in the model and -2.621% in the tuning bench, and every code agreed within 0.037 points.
   * - R7
     - The function row ran only at the code of highest frequency, where the swing is largest.
     - serious
     - The whole and startup benches run the codes of lowest and highest frequency. Buffer and prescaler inputs are AC-coupled and self-biased.
     - whole bench (worse code and side) and startup bench at every corner
   * - R8
     - With div stuck every count is 0 and the tie rule loads a band-edge code.
     - minor
     - On error the reset code is loaded. A count outside 480 to 760 counts as an error too.
     - logic_bench: div held low, held high and divided by 3 each load code 3 with error raised
   * - R9
     - The pushing bench stepped 0.05 V either side of the corner supply, outside the range at ss_cold and ff_hot.
     - minor
     - The supply steps 0.1 V toward the middle of the range.
     - pushing bench
   * - R10
     - Several budget figures did not follow from their bases.
     - minor
     - Recomputed in the plan.
     - the model bench at tt prints A 1.22 V, Rp 291 ohm, Ps 2.55 mW, QL 9.19 and F 8.6 against the budget's 0.73 V, 180 ohm, 1 mW, 6 and 4, and a Leeson term of -122.9 dBc/Hz against -118.6. The loaded tank is lighter than the budget's 180 ohm, so the swing and power are larger, and F is higher because the pair's noise is taken at rest.
   * - R11
     - Cold-starting each of eight codes at every corner costs about 80 CPU-minutes.
     - minor
     - Codes are stepped inside one transient (100 ns, then 30 ns a code).
     - tuning bench. The CPU time of each bench is taken from the signoff logs.
   * - R12
     - At ss_cold the pfet_01v8 and lvt thresholds add up to about 1.55 V, so the pair at rest left the tail in deep triode with 0.33 mA and a start-up margin of 0.35.
     - serious
     - The pfet pair has its own n-well, forward-biased by 0.35 of (vdd less the tail). The lvt pair sits in deep n-well with its p-well on the tail. The margin at rest is 1.64 at ss_cold for 140 ohm (pair_rest bench), below the plan's 2.5.
     - startup and whole benches at ss_cold
   * - R13
     - An on switch has its gate at vdd and its body at vss, 1.98 V at ff_hot before any swing, and the shared node swings 80 mV below vss.
     - serious
     - Gate drivers run from a rail at 0.93 vdd with 3 pF of decoupling.
     - switch_stress_v at ff_hot
   * - R14
     - After bit 2 turned on, the parallel branch nodes took about 40 ns to leave half the supply, so code 4 read high and the step to code 5 was 4.6% at ss_cold.
     - serious
     - A 1 um nfet pulls each branch node to vss while its switch is on.
     - step row at ss_cold (code 4 follows the change of every bit)
   * - R15
     - Two switches in series for the product branch leave their middle node swinging about vss when only one is on.
     - minor
     - One switch driven by b0 AND b1. This case was reasoned, not simulated.
     - none yet
   * - R16
     - The self-biased inverters of the buffer and prescaler had no gain at ss_cold with standard devices, for the same threshold sum as R12.
     - serious
     - Both inverters that rest at threshold use nfet_01v8_lvt and pfet_01v8_lvt.
     - whole bench (function) at ss_cold, block benches buffer and prescaler
   * - S1
     - One 12 um MIM unit cannot make the matrix values, since each mirrored half needs twice the differential value (1.05, 2.2 and 0.2 units), and a unit small enough for the product branch spreads more.
     - serious
     - No single unit size. Each branch has its own drawable size (at most about 28 um a side, repeated for large values), and the search evaluates each with its own kit spread and an estimate of its met3 bottom plate.
     - tuning bench at every corner. The layout of vco_matrix, not drawn yet, must use these sizes.
   * - C1
     - The band missed where the MIM corner crosses the transistor corner and temperature: f_high 2.585 GHz at ff, 85 C, 1.98 V with MIM high, 2.588 GHz at ss, 85 C, 1.62 V with MIM high, and f_low 2.314 GHz at ss, -40 C, 1.62 V with MIM low. The search had paired MIM high only with ss_cold and MIM low only with ff_hot.
     - serious
     - ``tools/matrix_search.py`` sizes the matrix over 15 cases (every transistor corner with MIM high and low at -40 C and 85 C, the three sign-off corners and two supply crossings). Each case's fixed capacitance is fitted by ``tools/fixed_capacitance.py`` from tuning and matrix_ac runs of the extracted core, as a line in the matrix's own capacitance, and each case's model is held to the extracted matrix_ac. Band edges keep 0.5% of margin. After four passes, each measured at every case on the extracted core, the worst f_low is 2.2884 GHz (ff, -40 C, 1.98 V, MIM low), the worst f_high 2.6130 GHz (ss, 85 C, 1.62 V, MIM high) and the worst step 3.62% (ss_cold).
     - rows f_low, f_high and step at every corner, extracted. The crossing cases that failed are rows of ``signoff/crossings.toml``.
   * - C2
     - The tail was not a current source at ss_cold. At rest it sat at 51 mV and the pair drew 1.56 mA instead of 3.2 mA, and the forward-biased pfet n-well was held through 36 kohm with nothing measuring its junction.
     - serious
     - The nfet pair's gates are AC-coupled from the opposite tank node and biased from vco_bias, so one threshold leaves the stack and the pfet n-well returns to vdd. No forward body bias remains. See V1 to V6.
     - project row rest_current (pair current at rest within 10% of 32 times iref) at every corner, and in ``signoff/crossings.toml``
   * - C3
     - The function row could not see a divided or pulse-dropping clock, because clock cycles were cut at the clock's own crossings.
     - serious
     - The whole bench counts clock edges in each tank cycle, with the cycle boundaries half a period from the clock's mean phase.
     - project row clock_ratio (exactly 1, both sides, both extreme codes, every corner). Unit tests fail a half-rate clock, one dropped pulse in eight and a doubled clock.
   * - C4
     - The startup post script crashed with the oscillator running at ss, 85 C, 1.62 V, MIM high, because two zero crossings fell on one sample and left an empty half-cycle.
     - serious
     - Half-cycle bounds are made unique before the peaks are taken.
     - unit test with one sample on zero between two negative samples (fails on the old code), startup bench at the crossings
   * - C5
     - matrix_q read 27.3 at ss, 85 C, 1.62 V, MIM high, against the project's own 30.
     - minor
     - Not met. The drawn matrix reads 21.6 at ss, 85 C, 1.62 V with MIM high, and 26 to 28 at the other hot crossings (matrix_ac, extracted, fourth sizing pass), where the switches' on-resistance is highest and the gate rail lowest. Wider switches would add off capacitance that the step margin at ss_cold (3.6% against 4%) cannot spare. The oscillator's own rows hold there (start-up 16.6 ns, clock swing 100%, f_high 2.613 GHz), and the row stays in ``signoff/crossings.toml`` as an open item of ``signoff/pending``.
     - matrix_ac in ``signoff/crossings.toml``
   * - C6
     - matrix_stress.sp (3,400 typed-out lines) and matrix_op.sp repeated the matrix once a code.
     - minor
     - Each matrix deck instantiates the matrix once and loops over the codes in .control. Their figures were compared with the typed-out decks at ff_hot and agree. ``tools/matrix_benches.py`` is gone.
     - the decks themselves
   * - V1
     - With the new pair f_low read 2.3143 GHz at ff_hot on the old matrix sizes, because the pair's large-signal capacitance is about 60 fF lower than before, and its rest AC admittance shows only half of that.
     - serious
     - The matrix was sized again from the tuning bench (large signal) at every case, as in C1.
     - rows f_low and f_high at every corner and crossing, extracted
   * - V2
     - nbias moves the frequency by about -70 MHz/V, and the first vco_bias (a mirror of iref into a replica over 14 kohm) put 199 nV/rtHz on it at 1 MHz, about -100 dBc/Hz. The pair's differential .noise cannot see it.
     - serious
     - The replica is fed from vdd through a poly resistor, which keeps the flicker noise of the tail diode and of a mirror off nbias. nbias carries 8.0 to 9.2 nV/rtHz at 1 MHz (bias_noise block bench), about -127 dBc/Hz through -70 MHz/V. The cost is that the tail's rest voltage follows the supply.
     - bias_noise block bench. The model's phase-noise estimate must add this term when it is built.
   * - V3
     - vco_pair had no vss port, so the bias resistors' bodies floated and every operating point of the pair fell back to a transient one.
     - serious
     - vss is a port of vco_pair and ties the resistor bodies.
     - rest bench, LVS of vco_pair
   * - V4
     - The replica current was 16.9 uA at ss_cold instead of 25 uA, because the 4/1 pfet mirror left the nfet mirror with 0.19 V.
     - minor
     - Gone with the mirror (V2). The feed resistor sets 50 to 100 uA over the corners.
     - rest bench (tail_v), bias_noise block bench
   * - V5
     - nbias settled with a 45 to 67 ns time constant, so start-up at ss_cold took 49.7 ns and the pushing bench read the bias still moving.
     - minor
     - nbias now sees 3.8 to 4.5 kohm and settles with 9 to 14 ns (bias_noise block bench). Start-up at ss_cold is 18 ns on the schematic.
     - startup and pushing benches
   * - V6
     - The start-up margin at rest, taken from the measured differential conductance, is 1.70 at ff_hot against the plan's 2.5.
     - minor
     - None. The margin is a budget of the plan, not a specification row, and start-up is measured directly at every corner and crossing in well under the 200 ns limit.
     - startup row at every corner and in ``signoff/crossings.toml``
   * - D1
     - The IP had no power-down. With the supply up, the matrix's gate-rail divider drew about 130 uA, the vco_bias feed about 70 uA, every self-biased inverter of the buffers and the prescaler rested at its threshold, and the tail mirrored iref, so a radio that duty-cycles its local oscillator paid full current while it was off.
     - serious
     - Pin en. With en low the tail's diode source is open and its output gates are at vss, the vco_bias feed is cut and nbias is at vss, the matrix's divider feeds and gate rail are at vss, and the first inverter of each buffer and prescaler chain has its header open and its gate at vss. clkp, clkn and div are low, and b0 to b2 keep their code. See W1 to W4.
     - rows standby_current (tt), standby_current_corners (ss_cold, ff_hot, limit from a leakage estimate), standby_outputs and wake_startup at every corner, tail_wake (tail current 200 ns after en rises, also after a 60 ns standby); the planted fault buffer_header_on, caught by standby_current
   * - D2
     - The calibration picked the code with the prescaler running and loading the tank, and a radio that stopped the prescaler afterwards moved the chosen code by a change that no row measured.
     - serious
     - vco_cal drives prescaler_en from the start edge until done. vco_prescaler runs while en and prescaler_en are both high and keeps its input capacitors and dummy on the tank when stopped.
     - row calibration_shift at every corner (calshift bench, each code run twice from its operating point); the logic bench checks prescaler_en in reset, through every search and after done, and the behavioural oscillator divides only while it is high
   * - D3
     - The trim row drives vco_cal from a behavioural oscillator with an ideal divide-by-16, so the RTL never sees the transistor prescaler while the matrix settles after each code change.
     - serious
     - vco_cal's settle time, window, target, tolerance and count range are parameters whose defaults are the product's values. ``make closed-loop`` runs vco_cal through d_cosim (Icarus) around the whole circuit with the core extracted, with a 67.1 MHz reference through 1 kohm into an hd clock buffer, 8 cycles to settle and 40-cycle windows. It chose code 3 at tt, 2 at ss_cold and 5 at ff_hot (the tuning bench's nearest codes, 1.60, 0.64 and 0.24% from 2.44 GHz), with done and no error. Every count lay within 0.88 of the model's count and equalled the div edges in its window. At ss_cold the tank ran 0.27 to 0.83% below the tuning bench while codes 1 to 7 were counted (README, "Closed loop on the transistors"). The trim row still uses the behavioural oscillator, because the closed loop takes about 110 CPU-minutes a corner.
     - ``make closed-loop`` at tt, ss_cold and ff_hot (tree of 319d76b, 6553, 6361 and 6600 s of analysis time)
   * - D4
     - vco_bias, vco_buffer, vco_prescaler and every wire between blocks are schematics with estimated loads, so there is no macro and the band rows have not been seen with real wiring.
     - serious
     - Not fixed yet. Those three blocks and the macro are not drawn.
     - none yet
   * - D5
     - The tail's thermal noise near twice the carrier folds into the phase noise, and the estimate has no term for it.
     - minor
     - Measured on the transistors instead of from the impulse sensitivity. A 1 uA tone sunk from the tail node at 2f0 + 1 MHz, at tt and code 4 (core extracted), moved the phase by 0.0102 rad against a run without it, and with the tail's noise at 2f0 from .noise of vco_tail (30.4 pA/rtHz) the term is -130.2 dBc/Hz at 1 MHz, 14.4 dB below the estimate's -115.8 dBc/Hz (tree of d86c7fc). The estimate leaves it out.
     - ``make tail-2f0`` at tt, which prints the term beside the model's Leeson, nbias and tail terms and their sum
   * - D6
     - The hd flip-flop at each CLK pin drops edges or stops at ss_cold.
     - minor
     - None in the IP. Its clocks reach the pins with full swing, and the datasheet tells the integrator.
     - whole bench prints flipflop_ratio and flipflop_stuck
   * - D7
     - The phase-noise estimate left out the tail's own noise. The mirror's gate had no filter, so the diode's flicker reached the tail multiplied by 32 (0.647 nA/rtHz at 1 MHz into the pair at tt with the benches' reference), and the tail current moves the frequency by about 27 MHz/mA at code 3, about -98 dBc/Hz at 1 MHz from that term alone.
     - serious
     - The mirror runs at l = 1.5 um (a 640 um output and a 20 um diode), and its gate is filtered by 22 bars of res_high_po_0p35 (about 2.5 Mohm) into the output's own 5.4 pF of gate, a corner near 12 kHz. A one-shot shorts the filter for about 150 ns after en rises (W2). The tail carries 0.072 nA/rtHz at 1 MHz at tt (tail_noise block bench, schematic, 0.071 extracted) against 0.647 before. The model adds the tail term from a drive run with the tail current stepped (-26.1 MHz/mA at tt) and .noise of vco_tail with the benches' reference, -117.2 dBc/Hz at tt, and pn_1m_dbc reads -115.8 dBc/Hz (model bench of the CI run of bf42672, with the gain from nbias taken as E5 below describes). The filtered tail raised the stretch row pushing above 30 MHz/V at ff_hot (``doc/failures/pushing-filtered-tail.md``). The larger output device and its 4% higher current lowered code 0 by 0.56% at tt and 0.94% at ss_cold, and f_high read 2.5975 GHz at ss_hot, so the matrix was sized again for the new tail (fifth pass, with the parallel switch widened to 220 um to hold matrix_q).
     - row phase_noise (model bench at tt, which prints the Leeson, nbias and tail terms), the tail_noise block bench, ``make iref-step`` at tt against the model's gain from iref, ``make fm-sidebands`` at tt (E5), and rows tail_current and tail_wake of ``signoff/vco_tail.toml``
   * - D8
     - The trim bench took error_pct from whatever code vco_cal drove and ignored error, so a calibration that fell back to the reset code near 2.44 GHz passed at tt.
     - minor
     - The trim bench prints cal_error, judged by the project row trim_error (at most 0), beside error_pct of the code that vco_cal left loaded, and exits non-zero when done never rises. A calibration that raises error near the target fails trim_error; the planted fault tank_wire_unit fails both trim (16.1% at tt) and trim_error.
     - tests/test_trim.py (done missing, a band below 2.44 GHz failing both figures); faults tank_wire_unit and tank_wire_unit_error in signoff/vco.toml
   * - D9
     - The tuning bench measured codes whose off branch nodes had not settled after the code change. At ff_hot code 4 read 0.123% below its value after 100 ns from its own operating point.
     - minor
     - Each code now starts from its own operating point and is read from 32 to 50 ns. At ff_hot, runs of 100 ns a code put every code's 32 to 50 ns reading within 0.025% of its reading at 82 to 100 ns. At tt the bias network settles more slowly after the start, and code 3 read 0.09% below its value at 100 ns.
     - tuning bench at every corner, which prints settle_drift_pct (frequency change between the two halves of the window) and terminal_shift_v (each switch terminal's mean against its operating point)
   * - W1
     - An nfet enable switch in series with iref starved the mirror at ss_cold. With its gate at 1.62 V and its source at the diode's 0.81 V, body effect left it almost no overdrive, and the tail carried 0.760 mA at 0.285 V instead of 2.970 mA.
     - serious
     - The enable switch sits between the diode's sources and vss with the full supply on its gate. No pull-down holds the diode node, so no reference current is sunk in standby.
     - rows rest_current and tail_current at every corner, tail_wake
   * - W2
     - A 1/0.15 nfet bypass across the filter resistor stopped conducting before the gate reached the mirror voltage, 40 mV short at tt and 163 mV at ss_cold, so the tail carried 65% of its current 200 ns after en rose at tt and 5.6% at ss_cold, and the oscillator could not start.
     - serious
     - The bypass is an lvt nfet, 10/0.15 in two fingers, and a 6 um lvt dummy driven in antiphase takes back its channel charge. Two inverters sharpen the NOR's slow edge. On the drawn tail the gate track runs between the bypass and its inverse, whose edges cancel. The tail reaches 99.83%, 100.53% and 99.66% of its settled current 200 ns after en rises (tt, ss_cold, ff_hot, extracted).
     - rows startup and wake_startup at every corner, tail_wake (at least 99% of the settled tail current 200 ns after en rises)
   * - W3
     - The one-shot re-armed only through its delay resistor, so after a 60 ns standby at tt the bypass never fired and the tail stayed below 0.003% of its current for microseconds.
     - serious
     - An nfet gated by enb empties the delay node in standby.
     - row tail_wake, whose bench rises en again after a 60 ns standby
   * - W4
     - A gate-rail switch trimmed at tt left the rail at 0.9231 vdd at ss_cold, and matrix_q at code 7 fell from 30.016 to 29.941, below the project's 30.
     - minor
     - The rail switch is 300 um at l = 0.18 um (13 ohm at tt), and the divider is seven near-equal pieces, four in parallel above and three in series below, so that both sides carry the same contact head per ohm and the ratio no longer drifts with temperature and resistor corner. The rail sits at 0.92516, 0.92503 and 0.92518 of vdd (tt, ss_cold, ff_hot, schematic), and matrix_q reads 30.019 at ss_cold on the extracted matrix.
     - rows matrix_q, matrix_on_vgs and switch_stress_v at every corner
   * - W5
     - CI already took about 128 CPU-minutes, and starting every code of the tuning bench from its own operating point, with the wake and calshift benches, adds 40 to 85 CPU-minutes.
     - minor
     - The tuning bench runs 50 ns a code (400 ns against 310 ns), also for the mismatch samples and inside the model bench, because step_mismatch is held on the same bench and the model is compared with like. The wake bench runs two wakes of 185 ns, and calshift runs codes 1 to 5 for 45 ns in each state, because a bench cannot take the model's choice of code. CI took 17096 s of user CPU and 44 minutes on 8 cores on the tree of 873e563, and three attempts to shorten it failed (``doc/failures/ci-time.md``). The CI run of e9fe2e9, with nothing else running on the machine, took 11065 s of user CPU and 29 minutes 5 seconds, within the aim of 30 minutes.
     - CI time in the README
   * - E2
     - The same tree's sign-off took 29 minutes in one CI run and 47 on another machine of the same kind, every oscillator bench 1.7 times slower there, so a machine with 2 cores would take 95 to 160 minutes against the 120 that a run is given.
     - serious
     - The oscillator benches simulate fewer time points. The tank noise steps every 40 ps instead of 10 ps at the same density, because ngspice restarts its time step small at every step of the source, and a breakpoint grid of 10 ps from the read window on keeps the frequency readings' step near 2 ps. The benches that read only the tank load the clocks with the flip-flop's CLK capacitance, and the windows shrank about their old centres. Summed over every bench of ``signoff/vco.toml`` at tt, mismatch samples included, ngspice's analysis time went from 5343 s (CI run of 83c522a) to 2472 s (CI run of 5d1d694), on the same machine. CI took 16 minutes 32 seconds and 5531 s of user CPU, against 28 minutes 18 seconds and 11064 s. The code frequencies at tt read within 0.005% of the earlier run, and within 0.0075% over the 8 samples before the tail's new devices changed the samples' mismatch draws (``doc/failures/ci-time.md``).
     - ``.ci/run``, which prints each configuration's wall time
   * - E3
     - The leakage estimate behind the limit of standby_current_corners (1.13 uA at ff_hot, per block) had no recorded run.
     - minor
     - Each block of vco_top runs alone with en low and its pins held at the levels of the whole oscillator in standby, in one transient beside the whole. At ff_hot the blocks draw 1.012 uA in sum, equal to the whole oscillator: vco_prescaler 0.584, both vco_buffer 0.192, vco_matrix 0.159 (0.28 in the estimate), vco_tail 0.075, vco_pair 0.002 and vco_bias 0.0001 uA (tree of d86c7fc, core extracted). The limit of 3 uA stands.
     - ``make leakage`` at ff_hot, tt and ss_cold, recorded in the README and beside the row in ``signoff/vco.toml``
   * - E5
     - An iref step of the whole oscillator at tt (code 3) moved the frequency by -0.864 MHz/uA against the model's -0.712 MHz/uA (code 4), 1.7 dB apart.
     - minor
     - Most of the gap lies in the codes. DC steps of the transistors at code 4 read -0.783 MHz/uA (0.8 dB above the model) and at code 3 -0.894 against the model's -0.738 (1.7 dB), and a 1 MHz tone on iref at code 4 agrees with the model within 0.08 dB. The same run's tone on vco_bias's supply read 5.1 dB above the model with the opposite sign: the model's nbias step had its sign reversed, and its drive run held the tail's gate at its DC level, where the gate filter holds its charge at 1 MHz. The model now steps nbias after the operating point, and the tone reads 1.37 dB above it (``doc/failures/model-nbias-gain.md``).
     - ``make fm-sidebands`` at tt (tree of bf42672, 1741 and 1755 s of analysis time) and the model bench's pn_1m_dbc
   * - E6
     - matrix_q rested on rounding. matrix_ac read each on switch at about 1e-17 V of drain voltage, where the kit's model gives a different conductance for either sign, so code 7 at ss_cold read between 29.99 and 32.64 with the sign that ngspice picked, against the project's own 30.
     - minor
     - The bench sets the sign. An ideal 0.1 mA current source around each on switch, through the matrix's internal nodes, gives every on switch a known drain voltage (0.04 to 3 mV), and each code is read with the drains above and then below the sources. matrix_q keeps the lower Q, 30.30 at ss_cold (33.03 the other way), 34.99 at tt and 33.60 at ff_hot, and 21.8 at ss_hot, which stays open in ``signoff/pending`` (extracted matrix, tree of b676142, outside CI). With the series switches and the rest in opposite signs code 7 read 30.36 and 32.97, so one sign for all is the worst of the four.
     - matrix_q, read the new way (``doc/failures/measurements.md``)
   * - M1
     - A cold start with en tied to the supply failed when the supply ramped over about 300 ns or more, and so did iref arriving after en. The one-shot fired during the ramp, or before there was a reference, and the gate then charged through 2.5 Mohm. The tail alone carried 0.00 to 0.27% of its current 200 ns after a 1 us ramp, and 0.00% 200 ns after iref rose 1 us after en (schematic).
     - serious
     - The one-shot's delay is charged by a small current mirrored from the diode, so the bypass stays on until the supply has risen far enough for that mirror to run and enough reference current has arrived, about 10 us after a wake (P1 and P2 below). A first cut with a charge sensor on the gate covered the 1 us ramp and the late step of iref but not slower ramps, which a review of it showed. The tail reads 99.93% or more 200 ns after every case of tail_ramp at every corner (extracted, ``doc/failures/vco_tail-wake-up.md``).
     - row tail_ramp of ``signoff/vco_tail.toml`` (tail_events bench, extracted tail)
   * - M2
     - A low glitch of 3 to 7 ns on en starved the tail for tens of microseconds, because the gate pull-down emptied the gate faster than the 0.42 um re-arm device emptied the delay. The tail alone kept 15 to 27% of its current 200 ns after a 2 ns glitch (schematic).
     - serious
     - en drives a 4 um re-arm device through an inverter, which empties the delay within a glitch of 2 ns, so every glitch that drains the gate gets a full pulse, and the gate pull-down is 0.42/2 so that a shorter glitch takes little from the gate. The tail keeps at least 99.98% of its current 200 ns after glitches of 0.3 to 10 ns (extracted).
     - row tail_glitch of ``signoff/vco_tail.toml``; planted faults tail_rearm_narrow (the re-arm device narrowed back to 0.42 um) and tail_hold_missing (the re-arm inverter's pull-up left out)
   * - M3
     - en low during one code's count window ended in a wrong code with no error. A 100 ns dip in the window of code 2 at tt counted 613 instead of 628 and loaded code 2 (4.84% above 2.44 GHz) with error low.
     - minor
     - vco_cal reads en. Two flip-flops cleared by en or rst_n hold any dip until the second reference edge after en rises, and a two-flop synchronizer brings that into the ref_clk domain. A fall of en from the start edge until the capture of the last count, two reference cycles before done, ends the calibration within 4 reference cycles with the reset code, done and error. A start edge waits up to 6 reference cycles for en to pass the synchronizer and is refused if en is still low (N1). A plain synchronizer would miss a dip between two reference edges, which still stops the count for up to about 230 ns while the tail restarts.
     - logic bench (logic_bench): dips of 100 ns and 3 ns in the window of code 2 at tt, a dip at the end of the last window, falls 10 ns before and after the capture of the last count, a start with en held low, a start 5 cycles after en rises and a dip after done
   * - N1
     - A start edge in the cycle in which en rises, or up to 3 cycles later, was refused with done, error and code 3, because the FSM sees en 4 reference edges after it rises. A radio that raises en and start in one write got an error. With start held high, releasing en and rst_n together was refused in the same way, although a start held through reset must run one calibration.
     - minor
     - A start edge that comes before the synchronized en is held, with done and error low, and begins the calibration when en has passed. The idle state's timer refuses it only if en is still low 6 reference cycles after the edge, which covers the 4 or 5 cycles that en takes to pass with one to spare.
     - logic bench (logic_bench): start with en, start 1, 2, 3 and 4 cycles after en, en released with rst_n with start held high, and a start with en held low from 10 cycles before it until well after the wait. On the RTL of 7762374, the first four and the reset release failed, while start 4 cycles after en and the refused start passed
   * - N2
     - The stretch and synchronizer stages of en had no reset, so running was unknown for the first reference edges after power-up. With rst_n released one edge after power-up and start held high, Icarus took the unknown as high and began a calibration at the first edge after reset. The reset test tied en high in every instance.
     - minor
     - rst_n clears the stretch stages together with en, so running is low when the synchronized reset lets go and a start waits for it as in N1. The fall of en still clears only the stretch stages, never the synchronizer or the search.
     - logic bench (logic_reset): instances with en low through reset and released with rst_n, and with en unknown, with unknown_outputs at 0. The old RTL also read 0 there, because its running is known 4 reference edges after power-up and the reset test holds reset for 5
   * - N3
     - The README and datasheet said that a fall of en at any time from the start edge until done ends in error. A fall after the capture of the last count (in the evaluation of code 7 or the finish, up to 62.5 ns before done) reaches the search only after it is idle, and the calibration ends correctly without error.
     - minor
     - The README and datasheet say that en is read until the reference edge that captures the last count, two reference cycles before done, and that a later fall lets the calibration end as usual. The RTL is unchanged here.
     - logic bench (logic_bench): en falls 10 ns before that edge (reset code and error) and 10 ns after it (code 5 at ff_hot without error), both on the RTL before and after N1 and N2
   * - P1
     - With en tied to a supply that ramped slowly, the charge sensor ended the pulse with the supply near 1.2 V and the weakly driven bypass left the gate 39 mV short, which the sensor never corrects. 200 ns after the ramp the extracted tail read 78.4% (ff_hot, 5 us ramp), 74.1% (tt, 10 us) and 96.0% (ss_cold, 10 us), and at ff_hot it reached 99% only 51 us after the ramp began.
     - serious
     - The sensor is replaced by a delay current mirrored from the diode (0.42/8 nfet, pfet mirror 0.42/1.5 to 0.42/4) into the 1.5 pF delay capacitor. It needs a pfet's VSG and the nfet's VDS, so the delay stands still until the supply passes 0.96 to 1.16 V, and the pulse then lasts 9.2 to 11.9 us, longer than any ramp of up to 10 us. These are the first sizes. Q1 gives the sizes built. The tail reads 99.99 to 100.05% 200 ns after supply ramps of 1 to 10 us (extracted, ``doc/failures/vco_tail-wake-up.md``).
     - row tail_ramp of ``signoff/vco_tail.toml`` with supply ramps of 1, 2, 5 and 10 us, the reference mirror's supply up and ramping beside; planted fault tail_timer_equal, caught at 77.2%
   * - P2
     - With iref ramping in after en, the gate followed iref through the bypass, the sensor saw no lag and the pulse ended part way up the ramp. 200 ns after the ramp the extracted tail read 66.1% (tt, 2 us), 66.9% (ss_cold, 7 us) and 65.3% (ff_hot, 4 us), and ramps of 0.5 to 0.7 us read 64 to 98.8%.
     - serious
     - The same delay integrates iref, so a reference that rises slowly lengthens the pulse by itself. A 10 us ramp ends 3.3 us or more before the pulse at every corner (schematic), and the tail reads 99.99 to 100.05% 200 ns after ramps of 0.2 to 10 us (extracted). The tail draws 0.29 to 0.58 uA from vdd in operation (operating point, schematic, leakage included), against the sensor's 1.1 to 1.3 uA, and nothing beyond leakage in standby. The enable inverter's pfet is 1/1, so that an en glitch of 0.4 to 0.7 ns, too short to empty the larger charge on the delay, no longer leaves the tail 1 to 1.3% low.
     - row tail_ramp with iref ramps of 0.2, 0.5, 0.7, 1, 2, 5 and 10 us from 100 ns; row tail_glitch with glitches of 0.3 to 10 ns; row tail_wake read also 1 us after the bypass opens
   * - Q1
     - The integrating delay runs faster cold with fast pfets, and the mismatch of its 0.42 um devices spreads it by about 9%. At sf with 1.98 V and -40 C the pulse lasted 4.9 to 7.2 us over 30 samples (schematic), and a 10 us iref ramp left the tail at 89.2% at worst, 13 of 30 samples below 99%. On the extracted tail 2 of 30 samples read below 99% (97.05%), and ff at -40 C read at least 99.57%.
     - serious
     - The timer pair is now 1/2 for the diode and 1/6 for the timer, both 1 um wide with the ratio kept at 1:3 by length, in place of 0.42/1.5 and 0.42/4. The pulse lasts 12.2 us (tt), 16.8 us (ss_cold) and 9.6 us (ff_hot) after a wake, and 8.1 to 10.9 us at sf and 8.9 to 12.0 us at ff with 1.98 V and -40 C over 30 samples (extracted), with a spread of 7.8%. Iref ramps of 3 to 10 us read 100.01% in every sample there, with the bypass on for at least 2.6 us after a 10 us ramp, and the datasheet allows a linear reference rise of up to 10 us. tail_wake runs to 26 us so that it reads after the longer pulse at ss_cold. The cold crossings with mismatch are not rows of the sign-off.
     - runs outside CI (30 samples at sf and ff, 1.98 V, -40 C, low passives, extracted, tree of 4fdf46a); rows tail_wake, tail_ramp and tail_glitch of ``signoff/vco_tail.toml`` (SIGNOFF PASS, tree of 4fdf46a); planted fault tail_timer_equal, caught at 77.8%; ``doc/failures/vco_tail-wake-up.md``
   * - Q2
     - A reference slower than the pulse is left short. A linear iref ramp of 20 us read 90.5% (ff_hot) and 94.2% (tt) 200 ns after its end, and a reference settling with a time constant of 3 us opened the bypass at 97.8 to 98.5% of its current, so the tail reached 99% only about 13 us after the reference did.
     - minor
     - The datasheet states the reference's allowed rise (linear, at most 8 us, 10 us since Q1) and the time-constant case.
     - datasheet, power-down section
   * - Q3
     - The failure note credited a gate drift under 4.9 GHz ripple to the tail pin's swing, but it fell from 6.2 to 3.4 and 1.3 mV as the time step went from 12 to 6 and 3 ps. The current drawn at ff_hot read 0.527 uA against the 0.58 uA written, and the stated pulse of 9 to 12 us does not hold over the temperature range.
     - minor
     - The texts now give the runs' figures, and ripple runs need a step of 3 ps or less.
     - README, datasheet and ``doc/failures/vco_tail-wake-up.md``
