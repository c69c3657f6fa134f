#!/usr/bin/env python3
"""Trim bench: the model's code frequencies through vco_cal in Icarus"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.calibration import run_calibration  # noqa: E402
from benches import command  # noqa: E402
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
    errors = (ModelError, spice.SpiceError, RuntimeError, OSError)
    return command.run("trim", trim, errors, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
