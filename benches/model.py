#!/usr/bin/env python3
"""Model bench: code frequencies and phase noise against the transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterize, spice  # noqa: E402
from model.oscillator import CODES, ModelError, carrier  # noqa: E402

TARGET = 2.44e9
OFFSET = 1e6

# Read window of each code in benches/tuning.sp, s
TUNING_WINDOW = ["36e-9", "46e-9"]

# Phase-noise limit at 1 MHz, dBc/Hz
LIMIT_DBC = -108
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def progress(message):
    print(f"model: {message}", file=sys.stderr)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def model_codes(corner, workdir):
    """Each code's carrier from the block simulations, and the benches' reference"""
    circuit = characterize.passive(corner, workdir)
    tanks = characterize.tanks(corner, workdir, circuit=circuit)
    shifted = characterize.shifted_tanks(corner, workdir, circuit)
    stepped = characterize.stepped_tanks(corner, workdir, circuit)
    noise, reference = characterize.noise(corner, workdir)
    carriers = [carrier(code, tanks[code], shifted[code], stepped[code], noise,
                        corner.temperature) for code in CODES]
    return carriers, reference


def iref_noise_limit(chosen, reference, offset=OFFSET, limit_dbc=LIMIT_DBC):
    """Noise current that iref may carry at the offset beyond the benches'
    reference, A/rtHz, before the phase noise reaches the limit"""
    spare = 10 ** (limit_dbc / 10) - 10 ** (chosen.phase_noise(offset) / 10)
    if spare <= 0:
        return 0.0
    tail = spare * 2 * offset ** 2 / chosen.tail_gain ** 2
    return np.sqrt(tail) / reference.at(reference.tail_gain, offset)


def transistor_codes(corner, workdir, extra=0.0):
    """Each code's frequency from the tuning bench on the same cells"""
    lines = [f"cextra tankp tankn {extra:.6g}"] if extra else []
    spice.run(ROOT / "benches" / "tuning.sp", workdir, corner.header, corner.netlist,
              lines=lines)
    files = [str(Path(workdir) / f"tuning_code{code}.txt") for code in CODES]
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "tuning",
               "--file", *files, "--tank", "v(tankp)", "v(tankn)",
               "--window", *TUNING_WINDOW, "--order", *[str(code) for code in CODES]]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise ModelError(f"measure.py tuning exited with {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ModelError(f"measure.py printed an unparsed line: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    try:
        return [figures[f"f_code{code}_ghz"] * 1e9 for code in CODES]
    except KeyError as missing:
        raise ModelError(f"measure.py printed no {missing}") from None


def errors_pct(model, transistors):
    return [100 * (m - t) / t for m, t in zip(model, transistors)]


def worst_error_pct(model, transistors):
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(e) for e in errors_pct(model, transistors))


def nearest(carriers, target=TARGET):
    return min(carriers, key=lambda c: abs(c.frequency - target))


def agreement(corner, workdir):
    """Figures of the model bench at one corner"""
    carriers, reference = model_codes(corner, workdir / "blocks")
    transistors = transistor_codes(corner, workdir / "tuning")
    model = [c.frequency for c in carriers]
    errors = errors_pct(model, transistors)
    for code in CODES:
        figure(f"f_model_code{code}_ghz", model[code] / 1e9)
        figure(f"f_transistor_code{code}_ghz", transistors[code] / 1e9)
        figure(f"error_code{code}_pct", errors[code])
        figure(f"amplitude_code{code}_v", carriers[code].amplitude)
        figure(f"pn_code{code}_dbc", carriers[code].phase_noise(OFFSET))
    figure("f_error_pct", worst_error_pct(model, transistors))

    # Estimate the phase noise at the code nearest the target
    chosen = nearest(carriers)
    progress(f"phase noise is a Leeson estimate at code {chosen.code}, "
             f"{chosen.frequency / 1e9:.4f} GHz, with the pair's noise at rest, "
             "plus the FM of the nbias and tail noise")
    figure("pn_code", chosen.code)
    figure("pn_frequency_ghz", chosen.frequency / 1e9)
    figure("amplitude_v", chosen.amplitude)
    figure("rp_ohm", chosen.rp)
    figure("tank_power_mw", chosen.power * 1e3)
    figure("loaded_q", chosen.loaded_q)
    figure("noise_factor", chosen.noise_factor)
    figure("nbias_gain_mhz_per_v", chosen.nbias_gain / 1e6)
    figure("nbias_noise_nv", np.sqrt(chosen.noise.nbias(OFFSET)) * 1e9)
    figure("tail_gain_mhz_per_ma", chosen.tail_gain / 1e9)
    figure("iref_gain_mhz_per_ua", chosen.iref_gain / 1e12)
    figure("tail_noise_na", np.sqrt(chosen.noise.tail(OFFSET)) * 1e9)
    figure("reference_noise_pa", reference.at(reference.noise_current, OFFSET) * 1e12)
    figure("iref_to_tail_gain", reference.at(reference.tail_gain, OFFSET))
    figure("iref_noise_limit_pa", iref_noise_limit(chosen, reference) * 1e12)
    figure("pn_leeson_1m_dbc", 10 * np.log10(chosen.leeson(OFFSET)))
    figure("pn_nbias_1m_dbc", 10 * np.log10(chosen.bias(OFFSET)))
    figure("pn_tail_1m_dbc", 10 * np.log10(chosen.tail(OFFSET)))
    figure("pn_1m_dbc", chosen.phase_noise(OFFSET))
    write_curve(chosen, workdir / "phase_noise.txt")


def write_curve(chosen, path):
    """Phase-noise estimate against offset, for the datasheet's plot"""
    lines = [f"# Leeson estimate at code {chosen.code}, {chosen.frequency / 1e9:.4f} GHz, "
             "written by benches/model.py", "offset_hz leeson_dbc nbias_dbc tail_dbc total_dbc"]
    for offset in np.logspace(4, 8, 41):
        lines.append(f"{offset:.6e} {10 * np.log10(chosen.leeson(offset)):.3f} "
                     f"{10 * np.log10(chosen.bias(offset)):.3f} "
                     f"{10 * np.log10(chosen.tail(offset)):.3f} {chosen.phase_noise(offset):.3f}")
    path.write_text("\n".join(lines) + "\n")


def shift(corner, workdir, extra):
    """Frequency shift from a known capacitance across the tank, model and transistors"""
    tanks = characterize.tanks(corner, workdir / "blocks")
    model = [tank.balance()[0] for tank in tanks]
    for tank in tanks:
        tank.extra = extra
    model_extra = [tank.balance()[0] for tank in tanks]
    transistors = transistor_codes(corner, workdir / "tuning")
    transistors_extra = transistor_codes(corner, workdir / "tuning_extra", extra)
    model_shift = errors_pct(model_extra, model)
    transistor_shift = errors_pct(transistors_extra, transistors)
    for code in CODES:
        figure(f"shift_model_code{code}_pct", model_shift[code])
        figure(f"shift_transistor_code{code}_pct", transistor_shift[code])
    figure("shift_difference_pct", max(abs(m - t) for m, t in zip(model_shift, transistor_shift)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--shift", type=float, metavar="FARAD",
                        help="add this capacitance across the tank and compare the shifts")
    args = parser.parse_args(argv)
    if not args.workdir:
        parser.error("no work folder: give one or set SIGNOFF_DIR")
    try:
        corner = characterize.Corner.from_environment()
        if args.shift:
            shift(corner, Path(args.workdir).resolve(), args.shift)
        else:
            agreement(corner, Path(args.workdir).resolve())
    except (ModelError, spice.SpiceError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
