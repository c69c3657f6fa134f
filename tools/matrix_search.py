#!/usr/bin/env python3
"""Switched MIM matrix sizing search."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

L_COIL = 2e-9
R_COIL = 3.02
F_EVAL = 2.4e9
OMEGA = 2 * math.pi * F_EVAL
F_LOW_MAX = 2.30e9 / 1.005
F_HIGH_MIN = 2.60e9 * 1.005
MIM_SIDE_MAX = 30.0
GRID = 0.01
MET3_ENCLOSURE = 0.14
BIAS_OHM = 10e3
SHARED_OHM = 10e3

# Kit MIM corners (fF/um2, um) and met3 to substrate from the Magic ngspice
# extraction styles (aF/um2, aF/um)
MIM = {
    "nominal": dict(ca=2.00, dw=0.150, m3_area=12.37, m3_perim=40.99),
    "high": dict(ca=2.23, dw=0.245, m3_area=16.30, m3_perim=47.38),
    "low": dict(ca=1.78, dw=0.055, m3_area=10.20, m3_perim=36.05),
}

# Switch figures for 5 um fingers (ohm um, fF/um), measured at tt 27 C,
# ss -40 C and ff 85 C. Temperature moves the junction capacitance by a few
# percent of a small share of the tank, so each process keeps one set.
SWITCH = {
    "tt": dict(ron_w=758.0, c_drain_off=0.526, c_source_off=0.749, c_zero=0.715, c_on=2.66),
    "ss": dict(ron_w=754.0, c_drain_off=0.564, c_source_off=0.792, c_zero=0.731, c_on=2.76),
    "ff": dict(ron_w=919.0, c_drain_off=0.484, c_source_off=0.700, c_zero=0.608, c_on=2.53),
}

# Switch widths (um), chosen for matrix Q against off capacitance
SWITCH_WIDTH = dict(c0=130.0, c1=280.0, ce=20.0, series=1600.0, cp=220.0)

NAMES = ["ca", "c0", "c1", "ce", "cs", "cp"]

# Half-circuit capacitance per branch, relative to the differential value.
# The series capacitor is two antiparallel groups of Cs/2 each.
HALF_FACTOR = dict(ca=2.0, c0=2.0, c1=2.0, ce=2.0, cs=0.5, cp=2.0)


def mim_ff(side, cap):
    """Capacitance of one square kit MIM of the given side (fF)."""
    c = MIM[cap]
    return c["ca"] * (side + c["dw"]) ** 2


def bottom_plate_ff(side, cap):
    """Met3 bottom plate to substrate of one square MIM (fF)."""
    c = MIM[cap]
    plate = side + 2 * MET3_ENCLOSURE
    return (c["m3_area"] * plate ** 2 + c["m3_perim"] * 4 * plate) * 1e-3


def layout_branch(value_pf, factor, snap):
    """Instance count and side that draw one half of a branch at nominal MIM."""
    target = value_pf * factor * 1e3
    count = max(1, math.ceil(target / mim_ff(MIM_SIDE_MAX, "nominal")))
    side = math.sqrt(target / count / MIM["nominal"]["ca"]) - MIM["nominal"]["dw"]
    if snap:
        side = round(side / GRID) * GRID
    return count, side


def half_admittance(layout, code, case):
    """Admittance of one half at the tank node, to virtual ground (S)."""
    c = SWITCH[case["process"]]
    cap_corner = case["cap"]
    nodes = ["tank", "x", "a0", "a1", "ae", "p"]
    index = {name: i for i, name in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def admit(node_a, node_b, value):
        i = index[node_a]
        y[i, i] += value
        if node_b is not None:
            j = index[node_b]
            y[j, j] += value
            y[i, j] -= value
            y[j, i] -= value

    def cap(node_a, node_b, farad):
        admit(node_a, node_b, 1j * OMEGA * farad)

    def mim(branch, top, bottom):
        count, side = layout[branch]
        cap(top, bottom, count * mim_ff(side, cap_corner) * 1e-15)
        cap(bottom, None, count * bottom_plate_ff(side, cap_corner) * 1e-15)

    b0, b1, b2 = code & 1, (code >> 1) & 1, (code >> 2) & 1

    # place the fixed capacitors
    mim("ca", "tank", "x")
    count, side = layout["cs"]
    cap("x", None, 4 * count * mim_ff(side, cap_corner) * 1e-15)
    cap("x", None, count * bottom_plate_ff(side, cap_corner) * 1e-15)
    admit("x", None, 1 / SHARED_OHM)

    # place the series switch, which is across xp and xn
    width = SWITCH_WIDTH["series"]
    if b2:
        admit("x", None, 2 * width / c["ron_w"])
    else:
        cap("x", None, width * c["c_zero"] * 1e-15)

    # place the switched branches of Y
    for branch, node, state in (("c0", "a0", b0), ("c1", "a1", b1),
                                ("ce", "ae", b0 and b1)):
        mim(branch, "tank", node)
        admit(node, None, 1 / BIAS_OHM)
        width = SWITCH_WIDTH[branch]
        if state:
            admit(node, "x", width / c["ron_w"])
            cap(node, None, 0.5 * width * c["c_on"] * 1e-15)
            cap("x", None, 0.5 * width * c["c_on"] * 1e-15)
        else:
            cap(node, None, width * c["c_drain_off"] * 1e-15)
            cap("x", None, width * c["c_source_off"] * 1e-15)

    # place the parallel branch, whose switch is across cpp and cpn
    mim("cp", "tank", "p")
    admit("p", None, 1 / BIAS_OHM)
    width = SWITCH_WIDTH["cp"]
    if b2:
        admit("p", None, 2 * width / c["ron_w"])
    else:
        cap("p", None, width * c["c_drain_off"] * 1e-15)

    # drive the tank node with 1 V and read its current
    inner = y[1:, 1:]
    drive = -y[1:, 0]
    v_inner = np.linalg.solve(inner, drive)
    return y[0, 0] + y[0, 1:] @ v_inner


def evaluate(layout, case):
    """Differential C (pF), Q and frequency (Hz) of every code in one case."""
    c_diff, q, freq = [], [], []
    for code in range(8):
        y_diff = half_admittance(layout, code, case) / 2
        c = y_diff.imag / OMEGA + case["offset"][code] * 1e-12
        c_diff.append(c * 1e12)
        q.append(y_diff.imag / y_diff.real)
        total = c * (1 + case["slope"]) + (case["cfix"] + case["residual"][code]) * 1e-12
        freq.append(math.sqrt(1 / (L_COIL * total) - (R_COIL / L_COIL) ** 2)
                    / (2 * math.pi))
    return np.array(c_diff), np.array(q), np.array(freq)


def steps(freq):
    ordered = np.sort(freq)
    return (ordered[1:] - ordered[:-1]) / ordered[:-1]


def layout_of(values, snap):
    return {name: layout_branch(values[name], HALF_FACTOR[name], snap)
            for name in NAMES}


def calibrate(layout, cases):
    """Hold each case's model to the matrix capacitance measured with this
    layout. The offsets carry what the model leaves out (wiring, the
    extraction's own terms, bottom plates), and stay with the case while
    the search moves the sizes."""
    for case in cases.values():
        case["offset"] = np.zeros(8)
        c_model, _, _ = evaluate(layout, case)
        case["offset"] = case["measured"] - c_model
        print(f"  offsets {' '.join(f'{1e3 * v:+.0f}' for v in case['offset'])} fF")


def worst_step(layout, cases):
    """Worst step over the cases, plus band penalties."""
    worst = 0.0
    for case in cases.values():
        _, _, freq = evaluate(layout, case)
        worst = max(worst, steps(freq).max())
        worst += 10 * max(0.0, freq.min() / F_LOW_MAX - 1)
        worst += 10 * max(0.0, 1 - freq.max() / F_HIGH_MIN)
    return worst


def cost(vector, snap, cases):
    if np.any(vector <= 0):
        return 1.0
    return worst_step(layout_of(dict(zip(NAMES, vector)), snap), cases)


def nelder_mead(function, start, scale, iterations):
    """Plain Nelder-Mead with a fixed iteration count."""
    count = len(start)
    simplex = [start.copy()]
    for i in range(count):
        point = start.copy()
        point[i] *= 1 + scale
        simplex.append(point)
    values = [function(p) for p in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[i] for i in order]
        values = [values[i] for i in order]
        centroid = np.mean(simplex[:-1], axis=0)
        reflected = centroid + (centroid - simplex[-1])
        value_r = function(reflected)
        if value_r < values[0]:
            expanded = centroid + 2 * (centroid - simplex[-1])
            value_e = function(expanded)
            if value_e < value_r:
                simplex[-1], values[-1] = expanded, value_e
            else:
                simplex[-1], values[-1] = reflected, value_r
        elif value_r < values[-2]:
            simplex[-1], values[-1] = reflected, value_r
        else:
            contracted = centroid + 0.5 * (simplex[-1] - centroid)
            value_c = function(contracted)
            if value_c < values[-1]:
                simplex[-1], values[-1] = contracted, value_c
            else:
                for i in range(1, len(simplex)):
                    simplex[i] = simplex[0] + 0.5 * (simplex[i] - simplex[0])
                    values[i] = function(simplex[i])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def polish_snapped(layout, cases, passes):
    """Coordinate search on the drawn sides, one grid step at a time."""
    best = worst_step(layout, cases)
    for _ in range(passes):
        improved = False
        for name in NAMES:
            for delta in (-GRID, GRID):
                count, side = layout[name]
                trial = dict(layout)
                trial[name] = (count, round((side + delta) / GRID) * GRID)
                value = worst_step(trial, cases)
                if value < best - 1e-12:
                    layout, best, improved = trial, value, True
        if not improved:
            break
    return layout, best


def report(layout, cases):
    print("\nbranch  count  side_um  half_nominal_pF")
    for name in NAMES:
        count, side = layout[name]
        print(f"{name:6s} {count:5d}  {side:7.2f}  {count * mim_ff(side, 'nominal') / 1e3:9.4f}")
    worst = {}
    for label, case in cases.items():
        c_diff, q, freq = evaluate(layout, case)
        print(f"\n{label} ({case['process']}, MIM {case['cap']}, fixed {case['cfix']:.3f} pF): "
              f"f_low {freq.min() / 1e9:.4f} GHz, f_high {freq.max() / 1e9:.4f} GHz, "
              f"step_max {100 * steps(freq).max():.3f} %, q_min {q.min():.1f}")
        print("  " + "  ".join(f"{f / 1e9:.4f}" for f in freq))
        worst["f_low"] = max(worst.get("f_low", 0), freq.min())
        worst["f_high"] = min(worst.get("f_high", 1e12), freq.max())
        worst["step"] = max(worst.get("step", 0), steps(freq).max())
    print(f"\nworst over the cases: f_low {worst['f_low'] / 1e9:.4f} GHz, "
          f"f_high {worst['f_high'] / 1e9:.4f} GHz, step {100 * worst['step']:.3f} %")


# Schematic

COMMENT = dict(ca="fixed part of Y", c0="bit 0 branch", c1="bit 1 branch",
               ce="product branch (b0 and b1)",
               cs="series capacitor as two antiparallel groups, so xp and xn carry equal bottom plates",
               cp="parallel branch (b2)")
NODES = dict(ca=("tank{s}", "x{s}"), c0=("tank{s}", "a0{s}"), c1=("tank{s}", "a1{s}"),
             ce=("tank{s}", "ae{s}"), cp=("tank{s}", "cp{s}"))
PREFIX = dict(ca="ap", c0="0p", c1="1p", ce="ep", cs="sp", cp="pp")
BEGIN = "* MIM branches, written by tools/matrix_search.py --write"
END = "* end of MIM branches"


def read_layout(path):
    """Instance count and side of each branch from the schematic."""
    layout = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"xcap_(ap|0p|1p|ep|sp|pp)\d*\s.*\sw=([\d.]+)\s+l=([\d.]+)", line)
        if match:
            name = next(n for n, p in PREFIX.items() if p == match.group(1))
            count, _ = layout.get(name, (0, 0.0))
            layout[name] = (count + 1, float(match.group(2)))
    missing = [name for name in NAMES if name not in layout]
    if missing:
        raise SystemExit(f"{path} has no MIM lines for {', '.join(missing)}")
    return layout


def mim_lines(layout):
    lines = [BEGIN, "* The tank node is on the top plate (c0) of every MIM."]
    for name in NAMES:
        count, side = layout[name]
        half = count * mim_ff(side, "nominal") / 1e3
        size = f"w={side:.2f} l={side:.2f}"
        lines.append("")
        if name == "cs":
            lines.append(f"* {COMMENT[name]}, {2 * half:.2f} pF at nominal MIM")
            groups = (("sp", "xp", "xn"), ("sn", "xn", "xp"))
        else:
            lines.append(f"* {COMMENT[name]}, {half:.3f} pF a side at nominal MIM")
            tag = PREFIX[name][0]
            groups = [(tag + s, *(node.format(s=s) for node in NODES[name])) for s in "pn"]
        for tag, top, bottom in groups:
            for index in range(1, count + 1):
                suffix = str(index) if count > 1 else ""
                lines.append(f"xcap_{tag}{suffix} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 {size}")
    lines += ["", END]
    return lines


def write_schematic(path, layout):
    text = Path(path).read_text().splitlines()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no block between '{BEGIN}' and '{END}'")
    first, last = text.index(BEGIN), text.index(END)
    text[first:last + 1] = mim_lines(layout)
    Path(path).write_text("\n".join(text) + "\n")
    print(f"wrote the MIM lines of {path}")


# Cases

def read_cases(path, wiring_pf):
    """Cases of process, MIM corner and fixed tank capacitance (pF), the
    latter a line in the matrix's own capacitance."""
    cases = {}
    lines = [line for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    header = lines[0].split(",")
    required = (["case", "process", "cap", "cfix_pf", "cfix_slope"]
                + [f"r{code}_pf" for code in range(8)] + [f"c{code}_pf" for code in range(8)])
    missing = [name for name in required if name not in header]
    if header[:5] != required[:5] or missing:
        raise SystemExit(f"{path}: header must hold {','.join(required)}")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise SystemExit(f"{path}: {len(fields)} fields in: {line}")
        name, process, cap, cfix, slope = fields[:5]
        if process not in SWITCH or cap not in MIM:
            raise SystemExit(f"{path}: unknown process or MIM corner in: {line}")
        measured = [float(fields[header.index(f"c{code}_pf")]) for code in range(8)]
        residual = [float(fields[header.index(f"r{code}_pf")]) for code in range(8)]
        cases[name] = dict(process=process, cap=cap, cfix=float(cfix) + wiring_pf,
                           slope=float(slope), residual=np.array(residual),
                           measured=np.array(measured), offset=np.zeros(8))
    if not cases:
        raise SystemExit(f"{path} holds no case")
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default="tools/matrix_cases.csv",
                        help="case table from tools/fixed_capacitance.py")
    parser.add_argument("--wiring", type=float, default=0.0,
                        help="allowance added to every fixed capacitance for wiring not yet extracted (pF)")
    parser.add_argument("--schematic", default="ip/vco_matrix.spice")
    parser.add_argument("--restarts", type=int, default=24)
    parser.add_argument("--iterations", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--check", action="store_true", help="report the schematic's sizes only")
    parser.add_argument("--write", action="store_true", help="write the result into the schematic")
    args = parser.parse_args()

    cases = read_cases(args.cases, args.wiring)
    current = read_layout(args.schematic)
    print(f"{len(cases)} cases from {args.cases}, wiring allowance {args.wiring:.3f} pF")
    calibrate(current, cases)
    if args.check:
        print(f"schematic objective {100 * worst_step(current, cases):.4f} %")
        report(current, cases)
        return 0

    # start from the schematic's values
    start = np.array([current[n][0] * mim_ff(current[n][1], "nominal") / 1e3 / HALF_FACTOR[n]
                      for n in NAMES])
    rng = np.random.default_rng(args.seed)

    # search the continuous values from the start and from random points
    best_vector, best_cost = start, cost(start, False, cases)
    print(f"start: objective {100 * best_cost:.3f} %", flush=True)
    for restart in range(args.restarts):
        origin = start if restart == 0 else start * rng.uniform(0.8, 1.25, len(start))
        vector, value = nelder_mead(lambda v: cost(v, False, cases), origin,
                                    0.05, args.iterations)
        print(f"restart {restart}: {100 * value:.4f} %", flush=True)
        if value < best_cost:
            best_vector, best_cost = vector, value

    # snap to the drawing grid and polish
    values = dict(zip(NAMES, best_vector))
    print("\ncontinuous values (pF differential): "
          + ", ".join(f"{n} {values[n]:.4f}" for n in NAMES))
    layout, snapped = polish_snapped(layout_of(values, snap=True), cases, passes=50)
    print(f"snapped: objective {100 * snapped:.4f} %")
    report(layout, cases)
    if args.write:
        write_schematic(args.schematic, layout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
