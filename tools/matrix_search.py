#!/usr/bin/env python3
"""Switched MIM matrix sizing search."""

import argparse
import math
import sys

import numpy as np

L_COIL = 2e-9
R_COIL = 3.02
F_EVAL = 2.4e9
OMEGA = 2 * math.pi * F_EVAL
F_LOW_MAX = 2.289e9
F_HIGH_MIN = 2.613e9
MIM_SIDE_MAX = 30.0
GRID = 0.01
MET3_ENCLOSURE = 0.14
BIAS_OHM = 10e3
SHARED_OHM = 10e3

# Kit MIM corners (fF/um2, um), met3 to substrate from the Magic ngspice
# extraction styles (aF/um2, aF/um), and switch figures from the
# build/work/matrix switch bench (ohm um, fF/um for 5 um fingers).
CORNERS = {
    "tt": dict(ca=2.00, dw=0.150, m3_area=12.37, m3_perim=40.99,
               ron_w=758.0, c_drain_off=0.526, c_source_off=0.749, c_zero=0.715,
               c_on=2.66, cfix=0.400),
    "ss_cold": dict(ca=2.23, dw=0.245, m3_area=16.30, m3_perim=47.38,
                    ron_w=754.0, c_drain_off=0.564, c_source_off=0.792, c_zero=0.731,
                    c_on=2.76, cfix=0.400),
    "ff_hot": dict(ca=1.78, dw=0.055, m3_area=10.20, m3_perim=36.05,
                   ron_w=919.0, c_drain_off=0.484, c_source_off=0.700, c_zero=0.608,
                   c_on=2.53, cfix=0.410),
}

# Switch widths (um), chosen for matrix Q against off capacitance
SWITCH_WIDTH = dict(c0=130.0, c1=280.0, ce=20.0, series=1600.0, cp=200.0)

# Differential values (pF) of the architecture, the starting point
START = dict(ca=1.50, c0=0.157, c1=0.332, ce=0.032, cs=11.9, cp=0.38)
NAMES = ["ca", "c0", "c1", "ce", "cs", "cp"]

# Half-circuit capacitance per branch, relative to the differential value.
# The series capacitor is two antiparallel groups of Cs/2 each.
HALF_FACTOR = dict(ca=2.0, c0=2.0, c1=2.0, ce=2.0, cs=0.5, cp=2.0)


def mim_ff(side, corner):
    """Capacitance of one square kit MIM of the given side (fF)."""
    c = CORNERS[corner]
    return c["ca"] * (side + c["dw"]) ** 2


def bottom_plate_ff(side, corner):
    """Met3 bottom plate to substrate of one square MIM (fF)."""
    c = CORNERS[corner]
    plate = side + 2 * MET3_ENCLOSURE
    return (c["m3_area"] * plate ** 2 + c["m3_perim"] * 4 * plate) * 1e-3


def layout_branch(value_pf, factor, snap):
    """Instance count and side that draw one half of a branch at tt."""
    target = value_pf * factor * 1e3
    count = max(1, math.ceil(target / mim_ff(MIM_SIDE_MAX, "tt")))
    side = math.sqrt(target / count / CORNERS["tt"]["ca"]) - CORNERS["tt"]["dw"]
    if snap:
        side = round(side / GRID) * GRID
    return count, side


def half_admittance(layout, code, corner, plates=True):
    """Admittance of one half at the tank node, to virtual ground (S)."""
    c = CORNERS[corner]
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
        cap(top, bottom, count * mim_ff(side, corner) * 1e-15)
        if plates:
            cap(bottom, None, count * bottom_plate_ff(side, corner) * 1e-15)

    b0, b1, b2 = code & 1, (code >> 1) & 1, (code >> 2) & 1

    # place the fixed capacitors
    mim("ca", "tank", "x")
    count, side = layout["cs"]
    cap("x", None, 4 * count * mim_ff(side, corner) * 1e-15)
    if plates:
        cap("x", None, count * bottom_plate_ff(side, corner) * 1e-15)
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


def evaluate(layout, corner, cfix=None, plates=True):
    """Differential C (pF), Q and frequency (Hz) of every code."""
    cfix_pf = CORNERS[corner]["cfix"] if cfix is None else cfix
    c_diff, q, freq = [], [], []
    for code in range(8):
        y_diff = half_admittance(layout, code, corner, plates) / 2
        c = y_diff.imag / OMEGA
        c_diff.append(c * 1e12)
        q.append(y_diff.imag / y_diff.real)
        total = c + cfix_pf * 1e-12
        freq.append(math.sqrt(1 / (L_COIL * total) - (R_COIL / L_COIL) ** 2)
                    / (2 * math.pi))
    return np.array(c_diff), np.array(q), np.array(freq)


def steps(freq):
    ordered = np.sort(freq)
    return (ordered[1:] - ordered[:-1]) / ordered[:-1]


def layout_of(values, snap):
    return {name: layout_branch(values[name], HALF_FACTOR[name], snap)
            for name in NAMES}


def worst_step(layout, cfix):
    """Worst step over corners, with and without bottom plates, plus band penalties."""
    worst = 0.0
    for corner in CORNERS:
        for plates in (True, False):
            _, _, freq = evaluate(layout, corner, cfix.get(corner), plates)
            worst = max(worst, steps(freq).max())
            worst += 10 * max(0.0, freq.min() / F_LOW_MAX - 1)
            worst += 10 * max(0.0, 1 - freq.max() / F_HIGH_MIN)
    return worst


def cost(vector, snap, cfix):
    if np.any(vector <= 0):
        return 1.0
    return worst_step(layout_of(dict(zip(NAMES, vector)), snap), cfix)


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


def polish_snapped(values, cfix, passes):
    """Coordinate search on the drawn sides, one grid step at a time."""
    layout = layout_of(values, snap=True)

    best = worst_step(layout, cfix)
    for _ in range(passes):
        improved = False
        for name in NAMES:
            for delta in (-GRID, GRID):
                count, side = layout[name]
                trial = dict(layout)
                trial[name] = (count, round((side + delta) / GRID) * GRID)
                value = worst_step(trial, cfix)
                if value < best - 1e-12:
                    layout, best, improved = trial, value, True
        if not improved:
            break
    return layout, best


def report(layout, cfix):
    print("\nbranch  count  side_um  half_tt_pF")
    for name in NAMES:
        count, side = layout[name]
        print(f"{name:6s} {count:5d}  {side:7.2f}  {count * mim_ff(side, 'tt') / 1e3:9.4f}")
    for corner in CORNERS:
        for plates in (True, False):
            c_diff, q, freq = evaluate(layout, corner, cfix.get(corner), plates)
            label = "with bottom plates" if plates else "kit model alone"
            print(f"\n{corner}, {label}: f_low {freq.min() / 1e9:.4f} GHz, "
                  f"f_high {freq.max() / 1e9:.4f} GHz, "
                  f"step_max {100 * steps(freq).max():.3f} %, q_min {q.min():.1f}")
            for code in range(8):
                print(f"  code {code}  C {c_diff[code]:.4f} pF  Q {q[code]:6.1f}"
                      f"  f {freq[code] / 1e9:.4f} GHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cfix", nargs=3, type=float, metavar=("TT", "SS", "FF"),
                        help="fixed differential tank capacitance per corner (pF)")
    parser.add_argument("--restarts", type=int, default=24)
    parser.add_argument("--iterations", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    cfix = {}
    if args.cfix:
        cfix = dict(zip(CORNERS, args.cfix))
    rng = np.random.default_rng(args.seed)
    start = np.array([START[name] for name in NAMES])

    # search the continuous values from the start and from random points
    best_vector, best_cost = start, cost(start, False, cfix)
    print(f"start: worst step {100 * best_cost:.3f} %", flush=True)
    for restart in range(args.restarts):
        origin = start if restart == 0 else start * rng.uniform(0.8, 1.25, len(start))
        vector, value = nelder_mead(lambda v: cost(v, False, cfix), origin,
                                    0.05, args.iterations)
        print(f"restart {restart}: {100 * value:.4f} %", flush=True)
        if value < best_cost:
            best_vector, best_cost = vector, value

    # snap to the drawing grid and polish
    values = dict(zip(NAMES, best_vector))
    print("\ncontinuous values (pF differential): "
          + ", ".join(f"{n} {values[n]:.4f}" for n in NAMES))
    layout, snapped = polish_snapped(values, cfix, passes=50)
    print(f"snapped: worst-corner objective {100 * snapped:.4f} %")
    report(layout, cfix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
