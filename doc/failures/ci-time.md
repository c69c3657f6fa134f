# CI time: 44 to 46 minutes against the aim of 30 on the first runs

## What failed

`.ci/run` took 20 minutes 50 seconds (about 128 CPU-minutes) on the tree of ce56698. With the tail's filter, power-down, the prescaler enable and the repairs of D8 and D9 it took 44 minutes 22 seconds on the tree of 873e563 (17096 s of user CPU) on 8 cores, in a fresh clone with an empty HOME.

## Cause

On those runs the CPU time more than doubled, and no order of the runs brought it under 30 minutes on 8 cores:
- D9: the tuning bench runs every code from its own operating point for 50 ns (400 ns a run against 310 ns before, each code with its own start). It runs at three corners, for 8 mismatch samples at tt, inside the model bench at three corners and at the five corners of `signoff/crossings.toml`: 19 runs of about 500 to 600 s.
- The wake bench (two wakes of 185 ns) and the calshift bench (codes 1 to 5, each in both prescaler states) take about 390 s and 520 s a corner.

The user CPU of the run of 873e563, 17096 s, spread over 8 cores with no core idle, is already 35.6 minutes, before the idle cores at the end of each configuration's runs.

## Attempts

1. A kick into the tank (half a cycle of 4 mA) at the start of each tuning code, to read the frequency earlier. At 15 to 33 ns the codes read 0.09 to 0.11% (tt) and 0.15 to 0.23% (ss_cold) below their 32 to 50 ns reading without the kick, and even the kicked run's 32 to 50 ns reading sat up to 0.045% above it, so the window cannot move earlier without losing the settled reading that D9 asks for. Not taken.
2. The configurations run side by side in `make signoff`, so that the crossings' runs fill idle cores: 46 minutes 26 seconds (8e1bc46, 19142 s of user CPU). With 14 runs on 8 cores each run took longer, and `signoff/vco.toml` still ended last. Reverted.
3. The operating modes' rows included before the locked rows, so that the wake and calshift runs, which started last, would start first: signoff started them in the same place (run of 067d543). Reverted.

## Status

The CI run of e9fe2e9 (a fresh clone, empty HOME, with nothing else running on the machine) took 29 minutes 5 seconds of wall time and 11065 s of user CPU, within the aim. Its benches are those of 873e563 but for the trim bench's error row, which takes seconds, and its figures equal those of the earlier runs, so the 35% less CPU came from outside the project: other work on the machine or a slower machine during the first runs, which was not recorded. In that run a tuning run took 297 to 345 s of ngspice analysis time, the wake bench 228 to 258 s a corner and the calshift bench 302 to 324 s. The margin is under a minute; other work on the machine puts CI over 30 minutes again, and cutting it further would take fewer tuning runs (the mismatch samples or the model's own tuning deck), which hold rows of the specification.

## The same sign-off 1.7 times slower on another machine (design review E2)

The tree of 044d3d4 took 29 minutes in one CI run and 47 on another machine of the same kind, every oscillator bench 1.7 times slower there, so a machine with 2 cores would take 95 to 160 minutes against the 120 that a run is given.

### Cause

The tuning bench's run was about 25,000 time points for 50 ns, one every 2 ps, although its maximum step is 5 ps. ngspice starts again with a small step at every breakpoint, and the tank noise changed its value every 10 ps, so each 10 ps took five steps (about 1, 1, 2, 2 and 4 ps). Every oscillator bench paid this over its whole run, start-up included. The flip-flops on clkp, clkn and div, in benches that read only the tank, took about a third of the run time.

### Attempts

1. The tank noise on a 40 ps grid (0.85 uA rms, the same density) over the whole run: 45% fewer time points, but the codes read 0.026 to 0.033% lower at tt, because the trapezoidal rule's phase error grows with the step.
2. The same with a 10 ps maximum step before the window and a second noise source on a 10 ps grid in the window: code 3 read 0.115% lower. Larger steps during the start-up changed how far the bias had settled at the window, and the tuning bench reads each code while it still settles.
3. Kept: the tank noise on a 40 ps grid at the same density, the 5 ps maximum step, and a zero-amplitude trrandom source on a 10 ps grid from the read window on, which only sets breakpoints (tuning, calshift and pushing). The whole, startup and wake benches read no frequency and keep the coarse grid throughout. The benches that read only the tank load the clocks with the flip-flop's CLK capacitance (1.8 fF). The windows shrank about their old centres (tuning 36 to 46 ns, calshift 31 to 41 ns), which moved no code by more than 0.007% in the runs of 83c522a, and whole, startup and wake end 20 to 40 ns earlier. At tt the codes then read within 0.0075% of 83c522a over the nominal run and the 8 samples.

The first calshift run at ss_cold stopped at 31.04 ns with "Timestep too small": the breakpoint grid started exactly on the noise's 40 ps grid, and two breakpoints a rounding step apart stopped the run. The grid now starts 5 ps off it.

### Status

The CI run of 5d1d694 (a fresh clone, empty HOME, nothing else running) took 16 minutes 32 seconds of wall time and 5531 s of user CPU, against 28 minutes 18 seconds and 11064 s for 83c522a on the same machine. Summed over every bench of `signoff/vco.toml` at tt, mismatch samples included, ngspice's analysis time fell from 5343 s to 2472 s (tuning 2744 to 1199 s over its 9 runs, whole 1139 to 570 s, model 487 to 326 s, calshift 337 to 141 s, wake 262 to 72 s, startup 213 to 60 s, pushing 134 to 72 s). At tt the nominal code frequencies read within 0.005% of the run of 83c522a. The samples read within 0.0075% before the tail gained its timer devices, which changed every sample's mismatch draws, and within 0.055% after. pushing and calibration_shift are differences of two readings a few tenths of a percent apart, so they move by a few percent with the noise's draw (pushing at tt read 18.0 to 18.6 MHz/V over three noise grids, against 18.8 before).
