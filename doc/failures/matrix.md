# vco_matrix failures

## Search and schematic disagreed at the b2 boundary

The first cut of the sizing search placed the parallel switch's off capacitance at the mean of a drain at half the supply and a source at zero bias. Both ends of that switch sit at half the supply when it is off, so the search overstated the off branch by about 16 fF a side. The search also counted met3 bottom plates, which the kit's MIM model does not hold. In the schematic the codes with b2 low read 0.5% below the search, and the step across the b2 boundary grew to 3.90% at ss_cold.

The parallel switch now uses the half-supply figure for both ends, the series switch uses the zero-bias figure, and the search evaluates every corner with and without bottom plates and minimizes the worse of the two. The schematic now agrees with the search within 0.4% of capacitance and its worst step is 3.70% at ss_cold.

## On-switch stress above 1.95 V at ff_hot

The stress bench (benches/matrix_stress.sp, 1.2 V peak differential) gives 2.06 V at ff_hot between the gate and the shared node of an on bit-0 or bit-1 switch. The gate sits at vdd (1.98 V) and the shared node xp swings about 80 mV below vss when b2 is low. Off switches reach 1.50 V at most. The gate is at vdd by construction, so the gate-to-body voltage of every on switch is 1.98 V at ff_hot before any swing.

The gate drivers now run from a rail at 0.93 vdd, made by a poly divider (1 kohm over 13 kohm) and decoupled by 3 pF of MIM. The worst terminal pair in the stress bench is 1.92 V at ff_hot. The on-resistance rises by about 10% at ss_cold, where the rail is 1.51 V, and the lowest matrix Q there falls from 38.9 to 35.7.

## Branch nodes settled slowly after a code change

In the tuning bench at ss_cold the step between codes 4 and 5 read 4.63%, against 3.7% from the AC bench. Code 4 is the first code after bit 2 turns on, and the parallel branch nodes were still at 0.55 V 30 ns later. They discharge from half the supply only through the 10 kohm bias resistor and the 20 kohm divider output, about 40 ns with their 1.5 pF, and until then the parallel switch has little overdrive.

Each branch node now has a 1 um nfet to vss, gated with its own switch, so it reaches vss within a few nanoseconds of the gate.

## Switch stress above 1.95 V with the AC-coupled pair

With the AC-coupled pair the tank swings nearly from rail to rail at 1.98 V, and the tuning bench read switch_stress_v of 1.952 V at ff_hot, 1.953 V at ss, -40 C, 1.98 V and 1.957 V at ff, -40 C, 1.98 V with MIM low (extracted core). An off branch node rested at half the supply and carried most of the swing, which put its steady peak at 1.926 V against the grounded gate. The largest figure came at the change from code 3 to code 4, where the product gate was still at the rail (1.84 V) while the shared node xn dipped 0.11 V below vss.

The off branch nodes now rest at 0.41 of the supply (dividers of 41 over 29 kohm), and the gate rail is 0.925 vdd instead of 0.93. On the final sizes the tuning bench reads 1.933 V at ff_hot, 1.938 V at ss, -40 C, 1.98 V and 1.940 V at ff, -40 C, 1.98 V with MIM low (extracted core). A rail of 0.92 vdd kept the stress lower still, but the matrix Q at ss_cold fell to 29.8 against the project's own 30. At 0.925 vdd it is 30.0 (matrix_ac, extracted), which leaves no margin.

## Band missed where the MIM corner crosses the transistor corner

The three-corner search paired MIM high only with ss at -40 C and MIM low only with ff at 85 C. On the tuning bench f_high read 2.585 GHz at ff, 85 C, 1.98 V with MIM high and 2.588 GHz at ss, 85 C, 1.62 V with MIM high, and f_low 2.314 GHz at ss, -40 C, 1.62 V with MIM low, because the rest of the tank is 0.04 to 0.08 pF larger hot than cold. Drawing the core then added about 0.25 pF at code 0 (0.15 pF in the matrix, of which about 4% of each MIM is Magic's plate term over the MIM, and the pair's drain and gate wiring), so f_high fell to 2.46 GHz at ss_cold on the first drawn sizes.

The search now covers 15 cases, takes each case's fixed capacitance from tuning runs of the extracted core as a line in the matrix's capacitance with each code's residual, and holds its model to the extracted matrix at every code. Four passes, each measured at every case, brought the worst edges to 2.2884 and 2.6130 GHz with a worst step of 3.62%.

## Schematic could not be simulated

Run as a schematic, the matrix stopped ngspice with "could not find a valid modelname" on the series switch. ngspice bins the kit's nfet by the instance's whole width, and no bin of nfet_01v8 covers 1600 um (1000 um was accepted, 1200 um was not). The sign-off simulates the extracted matrix, whose fingers are 5 um each, so only a schematic run showed it.

The series switch is now written as two halves of 800 um (160 fingers each). netgen merges them, and signoff/vco_matrix.toml still passes LVS against the same layout.
