# CI time: about 45 minutes against the aim of 30

## What failed

`.ci/run` took 20 minutes 50 seconds (about 128 CPU-minutes) on the tree of ce56698. With the tail's filter, power-down, the prescaler enable and the repairs of D8 and D9 it took 44 minutes 22 seconds on the tree of 873e563 (17096 s of user CPU) on 8 cores, in a fresh clone with an empty HOME.

## Cause

The CPU time more than doubled, and no order of the runs brings it under 30 minutes on 8 cores:
- D9: the tuning bench runs every code from its own operating point for 50 ns (400 ns a run against 310 ns before, each code with its own start). It runs at three corners, for 8 mismatch samples at tt, inside the model bench at three corners and at the five corners of `signoff/crossings.toml`: 19 runs of about 500 to 600 s.
- The wake bench (two wakes of 185 ns) and the calshift bench (codes 1 to 5, each in both prescaler states) take about 390 s and 520 s a corner.

The user CPU of the run of 873e563, 17096 s, spread over 8 cores with no core idle, is already 35.6 minutes, before the idle cores at the end of each configuration's runs.

## Attempts

1. A kick into the tank (half a cycle of 4 mA) at the start of each tuning code, to read the frequency earlier. At 15 to 33 ns the codes read 0.09 to 0.11% (tt) and 0.15 to 0.23% (ss_cold) below their 32 to 50 ns reading without the kick, and even the kicked run's 32 to 50 ns reading sat up to 0.045% above it, so the window cannot move earlier without losing the settled reading that D9 asks for. Not taken.
2. The configurations run side by side in `make signoff`, so that the crossings' runs fill idle cores: 46 minutes 26 seconds (8e1bc46, 19142 s of user CPU). With 14 runs on 8 cores each run took longer, and `signoff/vco.toml` still ended last. Reverted.
3. The operating modes' rows included before the locked rows, so that the wake and calshift runs, which started last, would start first: signoff started them in the same place (run of 067d543). Reverted.

## Status

Not mended, and listed in `signoff/pending` as ci.wall_time. The CI run of @@RUN@@ took @@CI_MIN@@ of wall time; the README gives the time of the last run. Cutting it under 30 minutes would take fewer tuning runs (the mismatch samples or the model's own tuning deck), which hold rows of the specification.
