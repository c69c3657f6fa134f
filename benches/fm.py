#!/usr/bin/env python3
"""FM bench: sidebands of tones on iref and on vco_bias's supply against the model"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import command, measure  # noqa: E402
from benches.model import OFFSET, model_codes, nearest  # noqa: E402
from model import spice  # noqa: E402
from model.oscillator import ModelError  # noqa: E402

DECK = ROOT / "benches" / "fm.sp"
TANK = ["v(tankp)", "v(tankn)"]
TRACKS = {"tail": "i(vsensetail)", "nbias": "v(nbias)"}

# Read window of benches/fm.sp, two tone periods. It opens 250 ns after the
# operating point, because nbias and the pair's gates settle for about 25 ns
# after start-up and move the frequency by about 10 MHz, which the fit's slow
# drift cannot follow.
WINDOW = (250e-9, 2.25e-6)

# Peak phase deviation that each tone is sized for, rad
PEAK_PHASE = 0.03

# Largest tones that still count as small signals
IREF = 100e-6
IREF_TONE_MAX = 0.1 * IREF
SUPPLY_TONE_MAX = 0.02


def progress(message):
    print(f"fm: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def tone(gain, limit, name):
    """Amplitude that gives the peak phase deviation at the model's gain,
    to two significant figures"""
    amplitude = float(f"{PEAK_PHASE * OFFSET / abs(gain):.2g}")
    if amplitude > limit:
        raise ModelError(f"the {name} tone of {amplitude:.3g} exceeds {limit:.3g}, "
                         "so the run would not stay linear")
    return amplitude


def bits(code):
    return {"b0": code & 1, "b1": (code >> 1) & 1, "b2": (code >> 2) & 1}


def simulate(corner, workdir, code, tones):
    """One run of the deck for each tone, side by side"""
    def run(item):
        name, levels = item
        # The prescaler runs, as in the model's drive runs that give its gains
        params = {**bits(code), "running": 1, "tone_frequency": OFFSET,
                  "iref_tone": 0, "supply_tone": 0, **levels}
        spice.run(DECK, workdir / name, corner.header, corner.netlist, name="fm", params=params)
        return name

    with ThreadPoolExecutor(max_workers=len(tones)) as pool:
        for name in pool.map(run, tones.items()):
            progress(f"{name} run done")


def sidebands(workdir, name, amplitude):
    table = measure.load(workdir / name / "fm.txt", [*TANK, *TRACKS.values()])
    with measure.context(f"{name} run"):
        return measure.measure_fm(table, TANK, WINDOW, OFFSET, amplitude, tracks=TRACKS)


def phasor(gain, phase_deg):
    return gain * np.exp(1j * np.radians(phase_deg))


def compare(name, transistor, model, unit="", scale=1.0):
    """Print a complex gain of the transistors beside the model's"""
    suffix = f"_{unit}" if unit else ""
    figure(f"{name}{suffix}", abs(transistor) * scale)
    figure(f"{name}_model{suffix}", abs(model) * scale)
    figure(f"{name}_phase_deg", np.degrees(np.angle(transistor)))
    figure(f"{name}_model_phase_deg", np.degrees(np.angle(model)))
    figure(f"{name}_ratio_db", 20 * np.log10(abs(transistor / model)))
    figure(f"{name}_phase_error_deg", np.degrees(np.angle(transistor / model)))


def sideband_figures(name, measured, model, unit, scale):
    figure(f"{name}_sideband_dbc", measured["sideband_dbc"])
    figure(f"{name}_beta_rad", measured["beta_rad"])
    compare(f"{name}_gain", phasor(measured["gain"], measured["phase_deg"]), model, unit, scale)
    figure(f"{name}_second_harmonic_db", measured["second_harmonic_db"])
    figure(f"{name}_residual_ps", measured["residual_ps"])


def share(name, node, measured, transfer, gain, unit, scale):
    """The tone's path through one node: its transfer to the node and the
    frequency's gain from the node, transistors beside the model"""
    compare(f"{name}_to_{node}", phasor(measured[f"{node}_gain"], measured[f"{node}_phase_deg"]),
            transfer)
    compare(f"{node}_gain", phasor(measured[f"fm_per_{node}"], measured[f"fm_per_{node}_phase_deg"]),
            gain, unit, scale)


def fm(corner, workdir):
    # Model gains at the code of the phase-noise estimate
    carriers, reference = model_codes(corner, workdir / "blocks")
    chosen = nearest(carriers)
    tail_transfer = reference.transfer(reference.tail_transfer, OFFSET)
    supply_transfer = reference.transfer(reference.supply_transfer, OFFSET)
    iref_model = chosen.tail_gain * tail_transfer
    supply_model = chosen.nbias_gain * supply_transfer
    progress(f"code {chosen.code}, {chosen.frequency / 1e9:.4f} GHz: "
             f"{abs(iref_model) / 1e9:.4g} kHz/uA from iref and "
             f"{abs(supply_model) / 1e6:.4g} MHz/V from vco_bias's supply at "
             f"{OFFSET / 1e6:g} MHz")

    # Size each tone for the same peak phase deviation
    tones = {"iref": tone(iref_model, IREF_TONE_MAX, "iref"),
             "supply": tone(supply_model, SUPPLY_TONE_MAX, "supply")}
    progress(f"tones of {tones['iref'] * 1e6:.3g} uA on iref and "
             f"{tones['supply'] * 1e3:.3g} mV on vco_bias's supply")
    simulate(corner, workdir, chosen.code,
             {"iref": {"iref_tone": tones["iref"]}, "supply": {"supply_tone": tones["supply"]}})
    iref = sidebands(workdir, "iref", tones["iref"])
    supply = sidebands(workdir, "supply", tones["supply"])

    figure("code", chosen.code)
    figure("offset_mhz", OFFSET / 1e6)
    figure("f_model_ghz", chosen.frequency / 1e9)
    figure("f_transistor_ghz", iref["carrier_ghz"])

    # Tone on iref
    figure("iref_tone_ua", tones["iref"] * 1e6)
    sideband_figures("iref", iref, iref_model, "khz_per_ua", 1e-9)
    share("iref", "tail", iref, tail_transfer, chosen.tail_gain, "mhz_per_ma", 1e-9)
    figure("tail_ma", iref["tail_mean"] * 1e3)
    figure("amplitude_v", iref["amplitude_v"])
    figure("amplitude_model_v", chosen.amplitude)

    # Tone on vco_bias's supply
    figure("supply_tone_mv", tones["supply"] * 1e3)
    sideband_figures("supply", supply, supply_model, "mhz_per_v", 1e-6)
    share("supply", "nbias", supply, supply_transfer, chosen.nbias_gain, "mhz_per_v", 1e-6)
    figure("supply_to_tail_ma_per_v", supply["tail_gain"] * 1e3)
    figure("supply_to_tail_phase_deg", supply["tail_phase_deg"])


def main(argv=None):
    errors = (ModelError, spice.SpiceError, measure.MeasureError)
    return command.run("fm", fm, errors, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
