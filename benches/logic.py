#!/usr/bin/env python3
# Calibration logic bench

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from calibration import (CASES, CalibrationError, compile_bench,  # noqa: E402
                         parse_figures, run_bench)


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def echo(output):
    for line in output.splitlines():
        print(f"  {line}", file=sys.stderr)


def run_checks(workdir):
    program = compile_bench("cal_tb", workdir)
    output = run_bench(program, workdir, [f"+cases={CASES}"])
    echo(output)
    failures = parse_figures(output, ["failures"])["failures"]

    # Hold the count to the checks printed, so a lost line cannot hide a failure
    passed = sum(line.startswith("PASS ") for line in output.splitlines())
    failed = sum(line.startswith("FAIL ") for line in output.splitlines())
    if failed != failures:
        raise CalibrationError(f"cal_tb prints {failed} FAIL lines but failures = {failures}")
    if passed + failed == 0:
        raise CalibrationError("cal_tb printed no checks")
    progress(f"cal_tb: {passed} checks passed, {failed} failed")
    return failures


def run_reset(workdir):
    program = compile_bench("cal_reset_tb", workdir)
    output = run_bench(program, workdir, [f"+freqs={CASES / 'cal_tt.txt'}"])
    echo(output)
    return parse_figures(output, ["unknown_outputs"])["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the calibration testbench and reset test.")
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("give a work folder or set SIGNOFF_DIR")
        return 2
    workdir = Path(folder).resolve()

    try:
        workdir.mkdir(parents=True, exist_ok=True)
        failures = run_checks(workdir)
        unknown_outputs = run_reset(workdir)
    except (CalibrationError, OSError) as error:
        progress(f"failed: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
