#!/usr/bin/env python3
# Start-up plot

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STARTS = [("startup_low.txt", "code 7, lowest frequency"),
          ("startup_high.txt", "code 0, highest frequency")]
CORE = ["vco_pair", "vco_tail", "vco_matrix"]
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)

# One bin holds at least a whole cycle at the lowest code of ss_cold (2.07 GHz)
BIN_NS = 0.5


def progress(message):
    print(f"plot_startup: {message}", file=sys.stderr)


def read_tank(path):
    if not path.is_file():
        raise SystemExit(f"plot_startup: {path} is missing")
    progress(f"reading {path}")
    with path.open() as file:
        names = file.readline().split()
    try:
        columns = [names.index(name) for name in ("time", "v(tankp)", "v(tankn)")]
    except ValueError:
        raise SystemExit(f"plot_startup: {path} has no time, v(tankp) and v(tankn) "
                         f"in its header: {' '.join(names)}") from None
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"plot_startup: {path} has a garbled row: {error}") from None
    if table.shape[1] != len(names) or len(table) < 100:
        raise SystemExit(f"plot_startup: {path} holds {table.shape[0]} rows of "
                         f"{table.shape[1]} columns under {len(names)} names")
    if not np.isfinite(table).all():
        raise SystemExit(f"plot_startup: {path} holds values that are not finite")
    time, positive, negative = (table[:, column] for column in columns)
    return time * 1e9, positive - negative


def envelope(time_ns, voltage, end_ns):
    """Lowest and highest differential voltage in each bin"""
    edges = np.arange(0.0, min(end_ns, time_ns[-1]) + BIN_NS / 2, BIN_NS)
    index = np.digitize(time_ns, edges) - 1
    centres, low, high = [], [], []
    for number in range(len(edges) - 1):
        inside = voltage[index == number]
        if inside.size:
            centres.append(edges[number] + BIN_NS / 2)
            low.append(inside.min())
            high.append(inside.max())
    return np.array(centres), np.array(low), np.array(high)


def describe_netlist(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise SystemExit(f"plot_startup: {path} is missing")
    extracted = set(EXTRACTED.findall(path.read_text()))
    if all(block in extracted for block in CORE):
        return "core extracted"
    if not extracted:
        return "schematic"
    return ", ".join(sorted(extracted)) + " extracted"


def main():
    parser = argparse.ArgumentParser(description="Plot the cold starts of a startup run")
    parser.add_argument("--run", default="build/signoff/vco/spec/startup",
                        help="folder with one startup run per corner")
    parser.add_argument("--out", default="doc/startup.png")
    parser.add_argument("--end", type=float, default=50.0, help="end of the time axis in ns")
    parser.add_argument("--label", default="", help="run name, printed in a corner")
    args = parser.parse_args()
    run = Path(args.run)

    # Check that every corner used the same netlist
    netlists = {describe_netlist(run / corner) for corner in CORNERS}
    if len(netlists) != 1:
        raise SystemExit(f"plot_startup: the corners used different netlists: {sorted(netlists)}")
    netlist = netlists.pop()

    # Draw one panel per code
    figure, panels = plt.subplots(1, 2, figsize=(5.0, 3.4), dpi=100, sharey=True)
    for panel, (name, title) in zip(panels, STARTS):
        for number, corner in enumerate(CORNERS):
            time_ns, voltage = read_tank(run / corner / name)
            if time_ns[-1] < args.end:
                raise SystemExit(f"plot_startup: {run / corner / name} ends at "
                                 f"{time_ns[-1]:.1f} ns, before {args.end:g} ns")
            centres, low, high = envelope(time_ns, voltage, args.end)
            panel.plot(centres, high, color=f"C{number}", linewidth=1.0, label=corner)
            panel.plot(centres, low, color=f"C{number}", linewidth=1.0)
        panel.set_title(title, fontsize=8)
        panel.set_xlim(0, args.end)
        panel.set_xlabel("time (ns)", fontsize=9)
        panel.grid(alpha=0.3)
        panel.tick_params(labelsize=8)
    panels[0].set_ylabel("v(tankp) - v(tankn) (V)", fontsize=9)
    panels[1].legend(fontsize=7, loc="center right")

    # Print the title, source and run name
    figure.suptitle(f"Cold start, {netlist}, startup bench", fontsize=10)
    figure.text(0.01, 0.01, f"envelope: extremes in each {BIN_NS:g} ns", fontsize=6, color="grey")
    if args.label:
        figure.text(0.99, 0.01, args.label, fontsize=6, color="grey", ha="right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)
    progress(f"wrote {args.out}")


if __name__ == "__main__":
    main()
