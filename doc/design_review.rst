Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the kit's model and Liberty files, and its findings R1 to R11 were fixed in the plan. The first transistor circuit then showed further cases (R12 to R16) in simulation, and a second reading of the plan gave S1. Each row names the failing case, its severity, the fix and the run that covers it. Runs named here are benches of ``signoff/vco.toml`` on the schematic, at tt, ss_cold and ff_hot unless the row says otherwise.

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
     - Wire loads live in their own leaf, vco_wires, which the benches and the model both include.
     - model_agreement, not built yet (signoff/pending)
   * - R7
     - The function row ran only at the code of highest frequency, where the swing is largest.
     - serious
     - The whole and startup benches run the codes of lowest and highest frequency. Buffer and prescaler inputs are AC-coupled and self-biased.
     - whole bench (worse code and side) and startup bench at every corner
   * - R8
     - With div stuck every count is 0 and the tie rule loads a band-edge code.
     - minor
     - On error the reset code is loaded.
     - logic bench, not built yet (signoff/pending)
   * - R9
     - The pushing bench stepped 0.05 V either side of the corner supply, outside the range at ss_cold and ff_hot.
     - minor
     - The supply steps 0.1 V toward the middle of the range.
     - pushing bench
   * - R10
     - Several budget figures did not follow from their bases.
     - minor
     - Recomputed in the plan.
     - the model's printed amplitude, power, QL and F, not built yet (signoff/pending)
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
