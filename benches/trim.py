#!/usr/bin/env python3
"""Trim bench: the model's code frequencies through vco_cal in Icarus"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.calibration import run_calibration  # noqa: E402
from model import characterize, spice  # noqa: E402
from model.oscillator import CODES, ModelError  # noqa: E402

TARGET = 2.44e9


def progress(message):
    print(f"trim: {message}", file=sys.stderr)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def trim(corner, workdir):
    # Solve each code's frequency from the block simulations
    tanks = characterize.tanks(corner, workdir / "blocks")
    frequencies = [tank.balance()[0] for tank in tanks]
    for code in CODES:
        figure(f"f_model_code{code}_ghz", frequencies[code] / 1e9)

    # Calibrate against them
    code, error, done = run_calibration(frequencies, workdir / "calibration")
    progress(f"vco_cal chose code {code}, done {done}, error {error}")
    figure("code", code)
    figure("cal_error", error)
    figure("error_pct", error_pct(frequencies, code, done))


def error_pct(frequencies, code, done):
    """Distance from the target of the code that vco_cal left loaded.

    A calibration that raised error still loads a code (the reset code), and
    the radio is left with it, so its distance is printed here as well; the
    error output itself is judged by its own row from cal_error. A
    calibration that never raised done loaded nothing, and fails the bench.
    """
    if not done:
        raise ModelError("vco_cal never raised done")
    return 100 * abs(frequencies[code] - TARGET) / TARGET


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.workdir:
        parser.error("no work folder: give one or set SIGNOFF_DIR")
    try:
        trim(characterize.Corner.from_environment(), Path(args.workdir).resolve())
    except (ModelError, spice.SpiceError, RuntimeError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
