#!/usr/bin/env python3
# Calibration sequence plot

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from calibration import (CalibrationError, compile_bench, parse_figures,  # noqa: E402
                         run_bench)

EVENT = re.compile(r"^(\d+\.\d+) (code|done|error|window) ([0-9x]+)$")
COUNT = re.compile(r"^(\d+\.\d+) count ([0-7]) (\d+)$")
CONSTANT = re.compile(r"parameter int (TARGET|TOLERANCE) = (\d+)")


def progress(message):
    print(f"plot_calibration: {message}", file=sys.stderr)


def read_trace(path):
    if not path.is_file():
        raise SystemExit(f"plot_calibration: the bench wrote no trace {path}")
    events = {name: [] for name in ("code", "done", "error", "window")}
    counts = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        event, count = EVENT.match(line), COUNT.match(line)
        if event:
            time, name, value = event.groups()
            if value != "x":
                events[name].append((float(time) / 1e3, int(value)))
        elif count:
            time, code, measured = count.groups()
            counts.append((float(time) / 1e3, int(code), int(measured)))
        else:
            raise SystemExit(f"plot_calibration: {path} line {number} is not a trace line: {line!r}")
    if not events["code"] or not counts:
        raise SystemExit(f"plot_calibration: {path} holds no codes or no counts")
    return events, counts


def read_constants():
    path = ROOT / "rtl" / "vco_cal.sv"
    found = {name: int(value) for name, value in CONSTANT.findall(path.read_text())}
    if sorted(found) != ["TARGET", "TOLERANCE"]:
        raise SystemExit(f"plot_calibration: {path} gives no TARGET and TOLERANCE")
    return found["TARGET"], found["TOLERANCE"]


def rises(changes):
    return [time for (time, value), (_, before) in zip(changes[1:], changes) if value and not before]


def main():
    parser = argparse.ArgumentParser(description="Run one calibration in Icarus and plot it")
    parser.add_argument("freqs", help="code frequencies in Hz, code 0 first, # comment lines")
    parser.add_argument("--work", default="build/plots/calibration",
                        help="folder for the compiled bench, its log and trace")
    parser.add_argument("--out", default="doc/calibration.png")
    parser.add_argument("--label", default="", help="run name, printed in a corner")
    args = parser.parse_args()

    # Run the trim bench with a trace
    frequencies = Path(args.freqs).resolve()
    if not frequencies.is_file():
        raise SystemExit(f"plot_calibration: {frequencies} is missing")
    work = Path(args.work).resolve()
    trace = work / "cal_trace.txt"
    trace.unlink(missing_ok=True)
    try:
        program = compile_bench("cal_trim_tb", work)
        output = run_bench(program, work, [f"+freqs={frequencies}", f"+trace={trace}"])
        figures = parse_figures(output, ["code", "error", "done"])
    except (CalibrationError, OSError) as error:
        raise SystemExit(f"plot_calibration: {error}") from None
    progress(f"code = {figures['code']}, error = {figures['error']}, done = {figures['done']}")

    # Check the trace against the printed result
    events, counts = read_trace(trace)
    progress(f"read {len(counts)} counts from {trace}")
    final = {name: events[name][-1][1] for name in ("code", "done", "error")}
    if final != figures:
        raise SystemExit(f"plot_calibration: the trace ends at {final}, the bench printed {figures}")
    target, tolerance = read_constants()

    # Draw the code and shade each count window
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    end = events["code"][-1][0] + 2.0
    times = [time for time, _ in events["code"]] + [end]
    codes = [code for _, code in events["code"]]
    axes.step(times, codes + codes[-1:], where="post", color="C0", linewidth=1.2, label="code")
    windows = [(opened, closed) for (opened, value), (closed, _)
               in zip(events["window"], events["window"][1:]) if value]
    for opened, closed in windows:
        axes.axvspan(opened, closed, color="C0", alpha=0.12, linewidth=0,
                     label="count window" if opened == windows[0][0] else None)

    # Write each code's count over its window
    for time, code, measured in counts:
        opened, closed = max(window for window in windows if window[1] <= time)
        colour = "C2" if abs(measured - target) <= tolerance else "black"
        axes.text((opened + closed) / 2, code + 0.25, str(measured), fontsize=7, color=colour,
                  ha="center")

    # Mark done, error and the chosen code
    for time in rises(events["done"]):
        axes.axvline(time, color="grey", linestyle="--", linewidth=0.8, label="done")
    errors = rises(events["error"])
    for time in errors:
        axes.axvline(time, color="C3", linestyle=":", linewidth=1.2, label="error")
    if not errors:
        axes.plot([], [], linestyle="none", label="error stays low")
    if figures["done"]:
        name = "reset code" if figures["error"] else "chosen code"
        axes.plot([events["done"][-1][0]], [figures["code"]], marker="o", color="C3",
                  linestyle="none", label=f"{name} {figures['code']}")

    axes.set_xlim(0, end)
    axes.set_ylim(-0.5, 8.2)
    axes.set_yticks(range(8))
    axes.set_xlabel("time (us)", fontsize=9)
    axes.set_ylabel("band code", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.set_title("Band calibration, vco_cal RTL in Icarus, behavioural oscillator", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)

    # Print the footnote and run name
    figure.text(0.01, 0.01, f"counts within {target} \u00b1 {tolerance} in green, "
                f"code frequencies from {frequencies.name}", fontsize=6, color="grey")
    if args.label:
        figure.text(0.99, 0.01, args.label, fontsize=6, color="grey", ha="right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    main()
