#!/usr/bin/env python3
"""Fixed tank capacitance from the tuning and matrix_ac runs."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

L_COIL = 2e-9
R_COIL = 3.02
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """Figures that the deck and its post script printed in one run folder."""
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"missing run log {log}")
    found = {}
    for path in (log, folder / "post.log"):
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def corners(configs):
    """Process and MIM corner of every corner named in the configurations."""
    table = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        includes = data.get("include", [])
        table.update(corners([includes] if isinstance(includes, str) else includes))
        for corner in data.get("corner", []):
            table[corner["name"]] = dict(process=corner["process"],
                                         cap=corner.get("cap", "nominal"))
    return table


def tank_capacitance(frequency):
    """Differential capacitance that tunes the lossy coil to this frequency (F)."""
    omega = 2 * math.pi * frequency
    return 1 / (L_COIL * (omega ** 2 + (R_COIL / L_COIL) ** 2))


def fixed_capacitance(tuning, matrix):
    """Each code's matrix capacitance and the rest of the tank beside it (pF)."""
    c_matrix, c_fixed = [], []
    for code in range(8):
        frequency = tuning.get(f"f_code{code}_ghz")
        c_code = matrix.get(f"c_code{code}_pf")
        if frequency is None or c_code is None:
            raise SystemExit(f"code {code} is missing from the tuning or matrix_ac figures")
        c_matrix.append(c_code)
        c_fixed.append(tank_capacitance(frequency * 1e9) * 1e12 - c_code)
    return c_matrix, c_fixed


def fit(c_matrix, c_fixed):
    """Straight line through the fixed capacitance against the matrix's, and
    each code's residual from it.

    The rest of the tank falls as the matrix grows, because the swing and so
    the pair's and the inverter inputs' share of the tank change with the
    code. The line follows that as the search moves the sizes, and the
    residuals, a few fF, stay with their codes."""
    n = len(c_matrix)
    mean_m, mean_f = sum(c_matrix) / n, sum(c_fixed) / n
    slope = (sum((m - mean_m) * (f - mean_f) for m, f in zip(c_matrix, c_fixed))
             / sum((m - mean_m) ** 2 for m in c_matrix))
    offset = mean_f - slope * mean_m
    residuals = [f - offset - slope * m for m, f in zip(c_matrix, c_fixed)]
    return offset, slope, residuals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff sim output folders (--out)")
    parser.add_argument("--config", action="append", default=[],
                        help="configurations that name the corners")
    parser.add_argument("--output", default="tools/matrix_cases.csv")
    parser.add_argument("--netlist", required=True, choices=["schematic", "extracted"])
    args = parser.parse_args()

    known = corners(args.config)
    rows = []
    for run in map(Path, args.runs):
        tuning_root = run / "spec" / "tuning"
        if not tuning_root.is_dir():
            raise SystemExit(f"{run} holds no tuning run")
        for folder in sorted(p for p in tuning_root.iterdir() if p.is_dir()):
            corner = folder.name
            if corner not in known:
                raise SystemExit(f"corner {corner} is not in the configurations given")
            tuning = figures(folder)
            matrix = figures(run / "spec" / "matrix_ac" / corner)
            offset, slope, residuals = fit(*fixed_capacitance(tuning, matrix))
            print(f"{corner}: fixed {offset:.4f} pF {slope:+.4f} of the matrix, "
                  f"largest residual {1e3 * max(map(abs, residuals)):.1f} fF")
            codes = [matrix[f"c_code{code}_pf"] for code in range(8)]
            rows.append((corner, known[corner]["process"], known[corner]["cap"],
                         offset, slope, residuals, codes))

    lines = [f"# Written by tools/fixed_capacitance.py from the tuning and matrix_ac runs "
             f"({args.netlist}), so run it again rather than edit this file",
             "case,process,cap,cfix_pf,cfix_slope,"
             + ",".join(f"r{code}_pf" for code in range(8)) + ","
             + ",".join(f"c{code}_pf" for code in range(8))]
    lines += [f"{c},{p},{m},{o:.4f},{k:.4f}," + ",".join(f"{v:.4f}" for v in r) + ","
              + ",".join(f"{v:.4f}" for v in codes)
              for c, p, m, o, k, r, codes in rows]
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {len(rows)} cases to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
