#!/usr/bin/env python3
"""Tail tone bench: the tail's noise near twice the carrier as phase noise"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import command, measure  # noqa: E402
from benches.model import OFFSET, model_codes, nearest  # noqa: E402
from model import spice  # noqa: E402
from model.oscillator import ModelError  # noqa: E402

DECK = ROOT / "benches" / "tail_2f0.sp"
NOISE_DECK = ROOT / "benches" / "tail_2f0_noise.sp"
TANK = ["v(tankp)", "v(tankn)"]

# Read window, one period of the offset. It opens 150 ns after the operating
# point, when the frequency has settled within about 20 kHz, and the
# reference run without the tone takes out what remains of the settling.
WINDOW = (150e-9, 1.15e-6)

# Peak tone current. At tt it moves the phase by about 0.01 rad, a thousand
# times the fit's residual.
TONE = 1e-6

# A term within this many dB of the sum is worth adding to the estimate
MARGIN_DB = 10

# Largest second harmonic of the phase that still counts as a small signal
HARMONIC_MAX_DB = -20

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")


def progress(message):
    print(f"tail_2f0: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def bits(code):
    return {"b0": code & 1, "b1": (code >> 1) & 1, "b2": (code >> 2) & 1}


def analysis_seconds(log):
    seconds = ANALYSIS.findall(Path(log).read_text(errors="replace"))
    if not seconds:
        raise ModelError(f"{log} gives no analysis time")
    return sum(float(s) for s in seconds)


def oscillator(corner, workdir, code, tone, frequency, keep_tail):
    """One transient of the whole oscillator, with the tone on the tail"""
    # The prescaler runs, as in the model's drive runs and the FM bench
    params = {**bits(code), "running": 1, "tail_tone": tone, "tone_frequency": frequency,
              "stop": WINDOW[1], "keep_tail": keep_tail}
    log = spice.run(DECK, workdir, corner.header, corner.netlist, params=params)
    return analysis_seconds(log)


def tail_noise(corner, workdir, carrier, voltage):
    """Noise current density of the tail at twice the carrier less and plus the
    offset, A^2/Hz"""
    params = {"tail_voltage": f"{voltage:.6g}", "low": f"{2 * carrier - OFFSET:.9g}",
              "high": f"{2 * carrier + OFFSET:.9g}"}
    spice.run(NOISE_DECK, workdir, corner.header, corner.netlist, params=params)
    table = spice.table(Path(workdir) / "tail_2f0_noise.txt", ["frequency", "current"])
    if table["current"].size != 3:
        raise ModelError(f"the tail noise run gave {table['current'].size} points, 3 expected")
    return table["current"][[0, 2]] ** 2


def tail_2f0(corner, workdir):
    # Model terms at the code of the phase-noise estimate
    carriers, _ = model_codes(corner, workdir / "blocks")
    chosen = nearest(carriers)
    terms = {"leeson": chosen.leeson(OFFSET), "nbias": chosen.bias(OFFSET),
             "tail": chosen.tail(OFFSET)}
    total = sum(terms.values())
    progress(f"code {chosen.code}, {chosen.frequency / 1e9:.4f} GHz in the model, "
             f"estimate {10 * np.log10(total):.2f} dBc/Hz at {OFFSET / 1e6:g} MHz")

    # Read the carrier and the mean tail voltage without the tone
    seconds = {"reference": oscillator(corner, workdir / "reference", chosen.code, 0.0,
                                       2 * chosen.frequency, 1)}
    reference = measure.load(workdir / "reference" / "tail_2f0.txt", [*TANK, "v(tail)"])
    with measure.context("reference run"):
        carrier = measure.frequency(reference["time"], measure.differential(reference, TANK),
                                    *WINDOW)
        tail_voltage = measure.average(reference["time"], reference["v(tail)"], *WINDOW)
    tone_frequency = 2 * carrier + OFFSET
    progress(f"carrier {carrier / 1e9:.6f} GHz, tail at {tail_voltage:.4f} V, tone of "
             f"{TONE * 1e6:g} uA at {tone_frequency / 1e9:.6f} GHz")

    # Tail noise at twice the carrier, held at the mean tail voltage
    densities = tail_noise(corner, workdir / "noise", carrier, tail_voltage)

    # Run again with the tone on the tail
    seconds["tone"] = oscillator(corner, workdir / "tone", chosen.code, TONE, tone_frequency, 0)
    toned = measure.load(workdir / "tone" / "tail_2f0.txt", TANK)
    sidebands = measure.measure_injection(reference, toned, TANK, WINDOW, tone_frequency, TONE)
    if sidebands["second_harmonic_db"] > HARMONIC_MAX_DB:
        raise ModelError(f"the phase carries a second harmonic of "
                         f"{sidebands['second_harmonic_db']:.1f} dB, so the tone of "
                         f"{TONE * 1e6:g} uA is not a small signal")

    # Turn the noise at 2f0 + df and at 2f0 - df into phase at df with the
    # one conversion. A tone at 2f0 - 1 MHz converted only 0.2 dB above this
    # one at tt, because the amplitude settles within nanoseconds.
    conversion = sidebands["conversion_rad_per_a"]
    term = conversion ** 2 * densities.mean()
    margin = 10 * np.log10(total / term)

    figure("code", chosen.code)
    figure("offset_mhz", OFFSET / 1e6)
    figure("f_model_ghz", chosen.frequency / 1e9)
    figure("f_transistor_ghz", carrier / 1e9)
    figure("tail_v", tail_voltage)
    figure("amplitude_v", sidebands["amplitude_v"])
    figure("tone_ua", TONE * 1e6)
    figure("tone_ghz", tone_frequency / 1e9)
    figure("sideband_offset_mhz", sidebands["offset_mhz"])
    figure("upper_dbc", sidebands["upper_dbc"])
    figure("lower_dbc", sidebands["lower_dbc"])
    figure("pm_sideband_dbc", sidebands["pm_sideband_dbc"])
    figure("am_sideband_dbc", sidebands["am_sideband_dbc"])
    figure("beta_rad", sidebands["beta_rad"])
    figure("second_harmonic_db", sidebands["second_harmonic_db"])
    figure("residual_mrad", sidebands["residual_mrad"])
    figure("conversion_rad_per_ua", conversion * 1e-6)
    figure("tail_noise_2f0_pa", np.sqrt(densities.mean()) * 1e12)
    figure("pn_tail_2f0_1m_dbc", 10 * np.log10(term))
    for name, value in terms.items():
        figure(f"pn_{name}_1m_dbc", 10 * np.log10(value))
    figure("pn_1m_dbc", 10 * np.log10(total))
    figure("pn_with_tail_2f0_1m_dbc", 10 * np.log10(total + term))
    figure("below_sum_db", margin)
    figure("within_10db", int(margin <= MARGIN_DB))
    for name, value in seconds.items():
        figure(f"{name}_run_s", value)


def main(argv=None):
    errors = (ModelError, spice.SpiceError, measure.MeasureError)
    return command.run("tail_2f0", tail_2f0, errors, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
