#!/usr/bin/env python3
"""Closed-loop bench: vco_cal in Icarus around the whole oscillator in ngspice"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.calibration import CalibrationError, compile_bench  # noqa: E402
from benches.model import transistor_codes  # noqa: E402
from model import characterize, spice  # noqa: E402
from model.oscillator import CODES, ModelError  # noqa: E402

TARGET_HZ = 2.44e9
PRESCALER = 16

# vco_cal's own settings, 128 cycles of 32 MHz, whose counts the short run scales
DEFAULT_WINDOW_S = 128 / 32e6
DEFAULT_TARGET = 610
DEFAULT_COUNT_MIN = 480
DEFAULT_COUNT_MAX = 760

# The short run: a 67.1 MHz reference, 8 cycles (119 ns) to settle and a
# 40-cycle (596 ns) window, so the search of eight codes takes 6.6 us. The
# period and edges are powers of two in seconds, because a 64 MHz pulse
# stopped the transient at 3.84375 us, where two of its breakpoints fell
# one rounding step apart.
REF_HZ = 2.0 ** 26
REF_EDGE = 2.0 ** -33
SETTLE_CYCLES = 8
WINDOW_CYCLES = 40

# Reference cycles of vco_cal besides the settle and window steps
DRAIN_CYCLES = 6
EVALUATE_CYCLES = 1
FINISH_CYCLES = 1

# Reset is released after one reference cycle and start rises after four,
# each halfway between reference edges
RESET_CYCLES = 1.0
START_CYCLES = 4.0
MARGIN_CYCLES = 4

TRACE = "cal_cosim_trace.txt"
WAVEFORM = "closed_loop.txt"


def progress(message):
    print(f"closed_loop: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


@dataclass
class Settings:
    """Parameters of vco_cal for one run, with the counts scaled to its window"""
    ref_hz: float
    settle_cycles: int
    window_cycles: int
    target: int
    tolerance: int
    count_min: int
    count_max: int

    @classmethod
    def scaled(cls, ref_hz, settle_cycles, window_cycles):
        """Target and count range for this window by vco_cal's own rules.

        The target is the count at 2.44 GHz, the tolerance 2.5% of it
        rounded down (15 of 610), and the range the same share of the
        target as 480 to 760 is of 610.
        """
        if settle_cycles <= 4:
            raise ModelError("vco_cal releases its count clear 4 cycles before the window, "
                             "so the settle step needs 5 cycles or more")
        window_s = window_cycles / ref_hz
        target = round(TARGET_HZ / PRESCALER * window_s)
        return cls(ref_hz, settle_cycles, window_cycles, target,
                   math.floor(0.025 * target),
                   round(target * DEFAULT_COUNT_MIN / DEFAULT_TARGET),
                   round(target * DEFAULT_COUNT_MAX / DEFAULT_TARGET))

    @property
    def window_s(self):
        return self.window_cycles / self.ref_hz

    @property
    def code_cycles(self):
        return self.settle_cycles + self.window_cycles + DRAIN_CYCLES + EVALUATE_CYCLES

    def parameters(self):
        return {"SETTLE_CYCLES": self.settle_cycles, "WINDOW_CYCLES": self.window_cycles,
                "TARGET": self.target, "TOLERANCE": self.tolerance,
                "COUNT_MIN": self.count_min, "COUNT_MAX": self.count_max}

    def times(self):
        """Reset, start and stop of the transient, s"""
        period = 1 / self.ref_hz
        calibration = len(CODES) * self.code_cycles + FINISH_CYCLES
        stop = START_CYCLES + 0.5 + calibration + MARGIN_CYCLES
        return {"ref_period": period, "ref_edge": REF_EDGE, "rst_time": RESET_CYCLES * period,
                "start_time": START_CYCLES * period, "stop_time": stop * period}

    def count(self, frequency):
        """Count that a window gives at the oscillator frequency, unrounded"""
        return frequency / PRESCALER * self.window_s


@dataclass
class Trace:
    """What vco_cal did, from the trace that cal_cosim writes"""
    counts: dict
    windows: list
    code: int
    done: int
    error: int
    prescaler_en: int


def read_trace(path):
    """Counts, count windows and final outputs of one calibration"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    counts, windows, last = {}, [], {}
    opened = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            time = float(fields[0]) * 1e-9
            event = fields[1]
            values = [int(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise ModelError(f"{path} line {number} is not understood: {line.strip()}") from None
        if event == "count" and len(values) == 2:
            code, count = values
            if code in counts:
                raise ModelError(f"{path} line {number} counts code {code} again")
            counts[code] = count
        elif event == "window" and len(values) == 1:
            if values[0] == 1:
                opened = time
            elif opened is not None:
                windows.append((opened, time))
                opened = None
        elif event in ("code", "done", "error", "prescaler_en") and len(values) == 1:
            last[event] = values[0]
        else:
            raise ModelError(f"{path} line {number} is not understood: {line.strip()}")

    if sorted(counts) != list(CODES):
        raise ModelError(f"{path} counts codes {sorted(counts)}, not 0 to 7")
    if len(windows) != len(CODES):
        raise ModelError(f"{path} holds {len(windows)} closed count windows, 8 expected")
    missing = [name for name in ("code", "done", "error", "prescaler_en") if name not in last]
    if missing:
        raise ModelError(f"{path} never gives {', '.join(missing)}")
    if not last["done"]:
        raise ModelError("vco_cal never raised done")
    return Trace(counts, windows, last["code"], last["done"], last["error"],
                 last["prescaler_en"])


def nearest_code(frequencies, target=TARGET_HZ):
    """Code nearest the target, the lower one on a tie"""
    return min(CODES, key=lambda code: (abs(frequencies[code] - target), code))


def driven_code(table, vdd):
    """Band code on the b0 to b2 pins at the end of the run"""
    bits = [table[f"v(b{bit})"][-1] > vdd / 2 for bit in range(3)]
    return sum(int(high) << bit for bit, high in enumerate(bits))


def window_readings(table, windows, vdd):
    """Tank frequency and div edges in each count window of the waveform"""
    t = table["time"]
    tank = table["v(tankp)"] - table["v(tankn)"]
    edges = measure.crossings(t, table["v(div)"], vdd / 2)
    readings = []
    for code, (t0, t1) in zip(CODES, windows):
        with measure.context(f"code {code} window"):
            f = measure.frequency(t, tank, t0, t1)
        readings.append((f, len(measure.inside(edges, t0, t1))))
        progress(f"code {code}: {f / 1e9:.4f} GHz and {readings[-1][1]} div edges "
                 f"while counting")
    return readings


def closed_loop(corner, workdir, vdd, settings):
    workdir.mkdir(parents=True, exist_ok=True)
    loop_dir = workdir / "loop"
    compile_bench("cal_cosim", loop_dir,
                  sources=[ROOT / "rtl" / "cal_cosim.sv", ROOT / "rtl" / "vco_cal.sv"],
                  parameters=settings.parameters())
    times = settings.times()
    progress(f"{settings.ref_hz / 1e6:g} MHz reference, {settings.settle_cycles} cycles to "
             f"settle, {settings.window_cycles}-cycle window, target {settings.target} "
             f"counts, {times['stop_time'] * 1e6:.3f} us in all")

    # Run the closed loop beside the model and the tuning bench
    def model_and_tuning():
        tanks = characterize.tanks(corner, workdir / "blocks")
        return [tank.balance()[0] for tank in tanks], transistor_codes(corner, workdir / "tuning")

    with ThreadPoolExecutor(max_workers=2) as pool:
        loop = pool.submit(spice.run, ROOT / "benches" / "closed_loop.sp", loop_dir,
                           corner.header, corner.netlist, params=times)
        model, tuning = pool.submit(model_and_tuning).result()
        log = loop.result()
    text = log.read_text(errors="replace")
    if "FATAL" in text:
        raise ModelError(f"vco_cal's top stopped the run, see {log}")

    trace = read_trace(loop_dir / TRACE)
    table = measure.load(loop_dir / WAVEFORM, ["v(tankp)", "v(tankn)", "v(div)", "v(b0)",
                                                "v(b1)", "v(b2)", "v(prescaler_en)"])
    pins = driven_code(table, vdd)
    if pins != trace.code:
        raise ModelError(f"the code pins read {pins} at the end, vco_cal drives {trace.code}")
    if table["v(prescaler_en)"][-1] > vdd / 2:
        raise ModelError("prescaler_en is still high at the end of the calibration")
    readings = window_readings(table, trace.windows, vdd)

    # Print the settings, then each code's count beside the model's and the tuning bench's
    figure("ref_mhz", settings.ref_hz / 1e6)
    figure("settle_cycles", settings.settle_cycles)
    figure("window_cycles", settings.window_cycles)
    figure("target_count", settings.target)
    figure("tolerance_count", settings.tolerance)
    for code in CODES:
        figure(f"count_code{code}", trace.counts[code])
        figure(f"model_count_code{code}", settings.count(model[code]))
        figure(f"tuning_count_code{code}", settings.count(tuning[code]))
        figure(f"div_edges_code{code}", readings[code][1])
        figure(f"f_window_code{code}_ghz", readings[code][0] / 1e9)
        figure(f"f_model_code{code}_ghz", model[code] / 1e9)
        figure(f"f_tuning_code{code}_ghz", tuning[code] / 1e9)
    figure("count_error_max", max(abs(trace.counts[code] - settings.count(model[code]))
                                  for code in CODES))
    figure("code", trace.code)
    figure("done", trace.done)
    figure("error", trace.error)
    figure("model_code", nearest_code(model))
    figure("tuning_code", nearest_code(tuning))
    figure("f_chosen_tuning_ghz", tuning[trace.code] / 1e9)
    figure("chosen_error_pct", 100 * abs(tuning[trace.code] - TARGET_HZ) / TARGET_HZ)
    progress(f"vco_cal chose code {trace.code}, done {trace.done}, error {trace.error}; "
             f"the model's nearest code is {nearest_code(model)} and the tuning bench's "
             f"{nearest_code(tuning)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ref-mhz", type=float, default=REF_HZ / 1e6)
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES)
    args = parser.parse_args(argv)
    if not args.workdir:
        parser.error("no work folder: give one or set SIGNOFF_DIR")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        settings = Settings.scaled(args.ref_mhz * 1e6, args.settle, args.window)
        closed_loop(characterize.Corner.from_environment(), Path(args.workdir).resolve(),
                    vdd, settings)
    except KeyError:
        print("closed_loop: error: SIGNOFF_VDD is not set; run this under signoff",
              file=sys.stderr)
        return 1
    except (ModelError, spice.SpiceError, CalibrationError, measure.MeasureError,
            OSError) as error:
        print(f"closed_loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
