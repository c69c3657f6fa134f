#!/usr/bin/env python3
# Phase-noise plot

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["offset_hz", "leeson_dbc", "nbias_dbc", "tail_dbc", "total_dbc"]
CARRIER = re.compile(r"\bcode (\d)\b.*?\b(\d+(?:\.\d+)?) GHz\b")
LIMITS = [(-108.0, "limit", "v"), (-114.0, "stretch", "^")]
LIMIT_OFFSET_HZ = 1e6


def progress(message):
    print(f"plot_phase_noise: {message}", file=sys.stderr)


def read_curve(path):
    if not path.is_file():
        raise SystemExit(f"plot_phase_noise: {path} is missing")
    progress(f"reading {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("#"):
        raise SystemExit(f"plot_phase_noise: {path} does not begin with a comment line")
    match = CARRIER.search(lines[0])
    if not match:
        raise SystemExit(f"plot_phase_noise: {path} names no code and frequency: {lines[0]}")
    if lines[1].split() != HEADER:
        raise SystemExit(f"plot_phase_noise: {path} has the header {lines[1]!r}, "
                         f"not {' '.join(HEADER)}")

    # Read the rows, where a term of zero noise reads -inf
    columns = {name: [] for name in HEADER}
    for number, line in enumerate(lines[2:], start=3):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(HEADER) or any(math.isnan(value) for value in values) \
                or not all(math.isfinite(value) for value in (values[0], values[3])):
            raise SystemExit(f"plot_phase_noise: {path} line {number} is not four numbers: {line!r}")
        for name, value in zip(HEADER, values):
            columns[name].append(value)
    offsets = columns["offset_hz"]
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])) or offsets[0] <= 0:
        raise SystemExit(f"plot_phase_noise: the offsets of {path} are not positive and rising")
    return int(match.group(1)), float(match.group(2)), columns


def main():
    parser = argparse.ArgumentParser(description="Plot the phase-noise estimate of a model run")
    parser.add_argument("--run", default="build/signoff/vco/spec/model",
                        help="folder with one model run per corner")
    parser.add_argument("--out", default="doc/phase_noise.png")
    parser.add_argument("--label", default="", help="run name, printed in a corner")
    args = parser.parse_args()
    code, gigahertz, curve = read_curve(Path(args.run) / "tt" / "phase_noise.txt")

    # Draw the total and its three terms
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    offsets = curve["offset_hz"]
    axes.semilogx(offsets, curve["total_dbc"], color="C0", linewidth=1.6, label="total")
    axes.semilogx(offsets, curve["leeson_dbc"], color="C1", linewidth=0.8, linestyle="--",
                  label="Leeson, tank and pair")
    axes.semilogx(offsets, curve["nbias_dbc"], color="C2", linewidth=0.8, linestyle=":",
                  label="nbias noise")
    axes.semilogx(offsets, curve["tail_dbc"], color="C3", linewidth=0.8, linestyle="-.",
                  label="tail noise")

    # Mark the limits at 1 MHz
    for value, name, marker in LIMITS:
        axes.plot([LIMIT_OFFSET_HZ], [value], marker=marker, color="black",
                  markerfacecolor="white" if name == "stretch" else "black", linestyle="none",
                  label=f"{name}, {value:g} dBc/Hz at 1 MHz")

    axes.set_xlim(1e4, 1e8)
    finite = [value for value in curve["total_dbc"] if math.isfinite(value)]
    axes.set_ylim(min(finite + [LIMITS[-1][0]]) - 10, max(finite) + 5)
    axes.set_xlabel("offset from the carrier (Hz)", fontsize=9)
    axes.set_ylabel("phase noise (dBc/Hz)", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.set_title(f"Phase-noise estimate from Leeson's equation on the model\n"
                   f"code {code}, {gigahertz:g} GHz, tt", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")

    # Print the run name
    if args.label:
        figure.text(0.99, 0.01, args.label, fontsize=6, color="grey", ha="right")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.out)
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    main()
