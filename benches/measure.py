#!/usr/bin/env python3
# Oscillator bench measurements

import argparse
import itertools
import os
import sys
from contextlib import contextmanager
from pathlib import Path

# Hold numpy to one thread, because the benches run beside each other
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

MIN_CYCLES = 2


class MeasureError(Exception):
    pass


def progress(message):
    print(f"measure: {message}", file=sys.stderr)


@contextmanager
def context(label):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


# Waveform file

def load(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].split():
        raise MeasureError(f"{path} has no header line")

    header = lines[0].split()
    names = list(dict.fromkeys(["time", *names]))
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name} (header: {' '.join(header)})")
        if header.count(name) > 1:
            raise MeasureError(f"{path} has column {name} more than once")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, "
                               f"header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows")

    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in names}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    progress(f"read {path.name}, {len(rows)} rows from {table['time'][0]:.4g} "
             f"to {table['time'][-1]:.4g} s")
    return table


def check_window(t, t0, t1):
    if not t0 < t1:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s lies outside the data "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")


def inside(times, t0, t1):
    return times[(times >= t0) & (times <= t1)]


# Crossings and frequency

def crossings(t, v, level, edge="rise"):
    below = v < level
    if edge == "rise":
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "fall":
        hits = np.flatnonzero(~below[:-1] & below[1:])
    else:
        hits = np.flatnonzero(below[:-1] != below[1:])
    v0, v1 = v[hits], v[hits + 1]
    return t[hits] + (level - v0) * (t[hits + 1] - t[hits]) / (v1 - v0)


def edges_in(t, v, level, t0, t1, cycles=MIN_CYCLES):
    check_window(t, t0, t1)
    edges = inside(crossings(t, v, level), t0, t1)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles between {t0:.6g} "
                           f"and {t1:.6g} s, {cycles} needed")
    return edges


def frequency(t, v, t0, t1, level=0.0):
    edges = edges_in(t, v, level, t0, t1)
    return (len(edges) - 1) / (edges[-1] - edges[0])


# Clock swing

def cycle_extremes(t, v, level, t0, t1):
    bounds = np.searchsorted(t, edges_in(t, v, level, t0, t1))
    cycles = [v[a:b] for a, b in zip(bounds[:-1], bounds[1:])]
    return np.array([c.max() for c in cycles]), np.array([c.min() for c in cycles])


def swing_pct(maxima, minima, vdd):
    # Count overshoot past a rail as reaching that rail, not as extra swing
    return (min(maxima.min(), vdd) - max(minima.max(), 0.0)) / vdd * 100


# Supply current

def average(t, v, t0, t1):
    check_window(t, t0, t1)
    keep = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[keep], [t1]])
    vv = np.interp(tt, t, v)
    return np.sum(np.diff(tt) * (vv[1:] + vv[:-1]) / 2) / (t1 - t0)


# Divider ratios

def edge_counts(t, fast, fast_level, slow, slow_level, t0, t1):
    periods = edges_in(t, slow, slow_level, t0, t1, cycles=1)
    return np.diff(np.searchsorted(crossings(t, fast, fast_level), periods))


def clock_counts(t, tank, clock, clock_level, t0, t1):
    """Clock edges in each tank period, with the period boundaries placed
    half a cycle away from the clock's mean phase so that jitter and the
    buffer delay cannot move an edge across a boundary."""
    periods = edges_in(t, tank, 0.0, t0, t1)
    edges = crossings(t, clock, clock_level)
    held = inside(edges, periods[0], periods[-1])
    if held.size:
        slot = np.clip(np.searchsorted(periods, held, side="right") - 1, 0, len(periods) - 2)
        phase = (held - periods[slot]) / (periods[slot + 1] - periods[slot])
        mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
        offset = (mean + 0.5) % 1.0
    else:
        offset = 0.5
    bounds = periods[:-1] + offset * np.diff(periods)
    return np.diff(np.searchsorted(edges, bounds))


def farthest(counts, target):
    counts = np.asarray(counts)
    return int(counts[np.argmax(np.abs(counts - target))])


# Start-up envelope

def envelope(t, v):
    edges = crossings(t, v, 0.0, "both")
    if len(edges) < 2:
        raise MeasureError("the signal never crosses zero, so it does not oscillate")
    # Two crossings can land on one sample, where a sample touches zero or
    # the printed time repeats, and would leave an empty half-cycle
    bounds = np.unique(np.searchsorted(t, edges))
    times, peaks = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        k = a + np.argmax(np.abs(v[a:b]))
        times.append(t[k])
        peaks.append(abs(v[k]))
    return np.array(times), np.array(peaks)


def final_amplitude(times, peaks, t0, t1):
    chosen = peaks[(times >= t0) & (times <= t1)]
    if len(chosen) < 2 * MIN_CYCLES:
        raise MeasureError(f"{len(chosen)} half-cycle peaks between {t0:.6g} and {t1:.6g} s, "
                           f"{2 * MIN_CYCLES} needed")
    return chosen.mean()


def settle_time(times, peaks, final, fraction=0.9):
    reached = np.flatnonzero(peaks >= fraction * final)
    if not reached.size:
        raise MeasureError(f"the envelope never reaches {fraction:.0%} of {final:.4g} V")
    return times[reached[0]]


# Tuning step and switch stress

def sorted_step_pct(freqs):
    if len(freqs) < 2:
        raise MeasureError("a step needs two frequencies or more")
    ordered = np.sort(freqs)
    return np.max(np.diff(ordered) / ordered[:-1]) * 100


def stress(terminals):
    worst = max(np.abs(v).max() for v in terminals)
    for a, b in itertools.combinations(terminals, 2):
        worst = max(worst, np.abs(a - b).max())
    return worst


# Sub-commands

def differential(table, tank):
    return table[tank[0]] - table[tank[1]]


def measure_whole(table, windows, tank, vdd, clocks=(), div=None, flops=(), supply=None):
    t = table["time"]
    vd = differential(table, tank)
    if flops and len(flops) != len(clocks):
        raise MeasureError(f"{len(flops)} flip-flop outputs for {len(clocks)} clocks")

    freqs, swings, currents, prescaler, flipflop, ratios = [], [], [], [], [], []
    stuck = 0
    for index, (t0, t1) in enumerate(windows):
        with context(f"window {index}"):
            with context("tank"):
                freqs.append(frequency(t, vd, t0, t1))
            for clock in clocks:
                with context(clock):
                    swings.append(swing_pct(*cycle_extremes(t, table[clock], vdd / 2, t0, t1), vdd))
                    ratios.extend(clock_counts(t, vd, table[clock], vdd / 2, t0, t1))
            if supply:
                currents.append(abs(average(t, table[supply], t0, t1)))
            if div:
                with context(div):
                    prescaler.extend(edge_counts(t, vd, 0.0, table[div], vdd / 2, t0, t1))
            for clock, flop in zip(clocks, flops):
                # A flip-flop that cannot follow its clock is a finding, not a
                # failed measurement, so count it apart from the ratio
                if len(inside(crossings(t, table[flop], vdd / 2), t0, t1)) < 2:
                    stuck += 1
                    progress(f"window {index}: {flop} completes no period")
                    continue
                with context(flop):
                    flipflop.extend(edge_counts(t, table[clock], vdd / 2,
                                                table[flop], vdd / 2, t0, t1))
        progress(f"window {index}: {freqs[-1] / 1e9:.4f} GHz")

    figures = {}
    if swings:
        figures["clock_swing_pct"] = min(swings)
        figures["clock_ratio"] = farthest(ratios, 1)
    if currents:
        figures["idd_ma"] = max(currents) * 1e3
    figures["freq_ghz"] = freqs[0] / 1e9
    for index, f in enumerate(freqs):
        figures[f"freq_w{index}_ghz"] = f / 1e9
    if div:
        figures["prescaler_ratio"] = farthest(prescaler, 16)
    if flipflop:
        figures["flipflop_ratio"] = farthest(flipflop, 2)
    if flops:
        figures["flipflop_stuck"] = stuck
    return figures


def measure_startup(tables, tank, final, start=0.0):
    """Time from start to 90% of the final swing, the worse of the files"""
    settles, swings = [], []
    for index, table in enumerate(tables):
        with context(f"file {index}"):
            check_window(table["time"], *final)
            if not 0 <= start < final[0]:
                raise MeasureError(f"start {start:.6g} s is negative or after the final window")
            times, peaks = envelope(table["time"], differential(table, tank))
            amplitude = final_amplitude(times, peaks, *final)
            settles.append(settle_time(times, peaks, amplitude) - start)
            swings.append(2 * amplitude)
        progress(f"file {index}: t90 {settles[-1] * 1e9:.4g} ns, swing {swings[-1]:.4g} V")

    figures = {"t90_ns": max(settles) * 1e9}
    for index, (settle, swing) in enumerate(zip(settles, swings)):
        figures[f"t90_f{index}_ns"] = settle * 1e9
        figures[f"swing_f{index}_v"] = swing
    return figures


def measure_tuning(tables, tank, window, order, switches=()):
    """Each code from its own file, which starts at that code's operating point"""
    if len(order) != len(tables):
        raise MeasureError(f"--order lists {len(order)} codes for {len(tables)} files")
    if len(set(order)) != len(order):
        raise MeasureError("--order lists a code more than once")
    t0, t1 = window
    middle = (t0 + t1) / 2

    figures = {}
    freqs, drifts, shifts, stresses = [], [], [], []
    for code, table in zip(order, tables):
        t = table["time"]
        vd = differential(table, tank)
        with context(f"code {code}"):
            check_window(t, t0, t1)
            freqs.append(frequency(t, vd, t0, t1))
            halves = [frequency(t, vd, t0, middle), frequency(t, vd, middle, t1)]
        drifts.append(abs(halves[1] - halves[0]) / freqs[-1] * 100)
        figures[f"f_code{code}_ghz"] = freqs[-1] / 1e9
        progress(f"code {code}: {freqs[-1] / 1e9:.4f} GHz, {drifts[-1]:.3f}% between "
                 f"the halves of the window")
        if switches:
            # Compare each switch terminal's mean with its operating point
            names = list(dict.fromkeys(name for group in switches for name in group))
            shifts.extend(abs(average(t, table[name], t0, t1) - table[name][0])
                          for name in names)
            stresses.append(max(stress([table[name] for name in group]) for group in switches))

    figures["f_low_ghz"] = min(freqs) / 1e9
    figures["f_high_ghz"] = max(freqs) / 1e9
    figures["step_max_pct"] = sorted_step_pct(freqs)
    figures["settle_drift_pct"] = max(drifts)
    if switches:
        figures["switch_stress_v"] = max(stresses)
        figures["terminal_shift_v"] = max(shifts)
    return figures


def measure_calshift(running, stopped, tank, window, codes, target, supply=None):
    """Frequency change at the code nearest the target when the prescaler stops.

    Each code runs twice from its own operating point, once with the prescaler
    running and once stopped, and both are read in the same window, so the
    settling that follows the operating point cancels.
    """
    if not len(running) == len(stopped) == len(codes):
        raise MeasureError(f"{len(running)} running and {len(stopped)} stopped files "
                           f"for {len(codes)} codes")
    if len(set(codes)) != len(codes):
        raise MeasureError("--codes lists a code more than once")
    figures = {}
    running_freqs, stopped_freqs, currents = {}, {}, {"running": [], "stopped": []}
    for code, run_table, stop_table in zip(codes, running, stopped):
        for state, table, freqs in (("running", run_table, running_freqs),
                                    ("stopped", stop_table, stopped_freqs)):
            with context(f"code {code} {state}"):
                freqs[code] = frequency(table["time"], differential(table, tank), *window)
                if supply:
                    currents[state].append(abs(average(table["time"], table[supply], *window)))
        progress(f"code {code}: {running_freqs[code] / 1e9:.5f} GHz running, "
                 f"{stopped_freqs[code] / 1e9:.5f} GHz stopped")

    # An unmeasured code could lie nearer the target unless the measured
    # codes bracket it
    values = list(running_freqs.values())
    if not min(values) <= target <= max(values):
        raise MeasureError(f"{target / 1e9:g} GHz lies outside the measured codes, "
                           f"{min(values) / 1e9:.4f} to {max(values) / 1e9:.4f} GHz")
    chosen = min(codes, key=lambda code: abs(running_freqs[code] - target))
    figures["code"] = chosen
    figures["f_running_ghz"] = running_freqs[chosen] / 1e9
    figures["f_stopped_ghz"] = stopped_freqs[chosen] / 1e9
    figures["shift_pct"] = abs(stopped_freqs[chosen] - running_freqs[chosen]) \
        / running_freqs[chosen] * 100
    figures["shift_max_pct"] = max(abs(stopped_freqs[code] - running_freqs[code])
                                   / running_freqs[code] * 100 for code in codes)
    if supply:
        figures["idd_running_ma"] = max(currents["running"]) * 1e3
        figures["idd_stopped_ma"] = max(currents["stopped"]) * 1e3
    return figures


def check_operating_point(log):
    """Fail when ngspice gave up on the operating point and ran a transient one"""
    if "Transient op started" in log:
        raise MeasureError("the operating point fell back to a transient one, "
                           "so the standby state may hold a metastable node")


def measure_standby(table, window, supply, outputs, reference=None):
    """Supply current and output levels with the oscillator powered down"""
    t = table["time"]
    figures = {"idd_ua": abs(average(t, table[supply], *window)) * 1e6}
    if reference:
        figures["reference_ua"] = abs(average(t, table[reference], *window)) * 1e6
    if outputs:
        inside_window = (t >= window[0]) & (t <= window[1])
        figures["output_v"] = max(float(np.max(table[name][inside_window])) for name in outputs)
    progress(f"standby: {figures['idd_ua']:.4g} uA")
    return figures


def measure_leakage(table, window, whole, blocks):
    """Supply current drawn by each lone block, in uA and in % of their sum,
    beside the whole oscillator's"""
    t = table["time"]
    whole_current = -average(t, table[whole], *window)
    if whole_current <= 0:
        raise MeasureError(f"{whole} draws {whole_current:.4g} A, no supply current")
    shares = {label: -average(t, table[column], *window) for label, column in blocks.items()}
    total = sum(shares.values())
    if total <= 0:
        raise MeasureError(f"the blocks draw {total:.4g} A in sum, no supply current")
    figures = {"whole_ua": whole_current * 1e6, "sum_ua": total * 1e6,
               "difference_pct": (total - whole_current) / whole_current * 100}
    for label, current in shares.items():
        figures[f"{label}_ua"] = current * 1e6
        figures[f"{label}_pct"] = current / total * 100
        progress(f"{label}: {current * 1e6:.4g} uA, {current / total * 100:.1f}%")
    progress(f"sum {total * 1e6:.4g} uA against {whole_current * 1e6:.4g} uA for the whole")
    return figures


def measure_step(tables, tank, window, delta):
    """Frequency gain from one input stepped between two runs, per unit of the step"""
    if len(tables) != 2:
        raise MeasureError(f"a step needs two files, {len(tables)} given")
    if delta == 0:
        raise MeasureError("the step is zero")
    freqs = []
    for index, table in enumerate(tables):
        with context(f"file {index}"):
            freqs.append(frequency(table["time"], differential(table, tank), *window))
        progress(f"file {index}: {freqs[-1] / 1e9:.5f} GHz")
    return {"f_w0_ghz": freqs[0] / 1e9, "f_w1_ghz": freqs[1] / 1e9,
            "gain": (freqs[1] - freqs[0]) / delta}


# FM sidebands

def cycle_means(t, x, edges):
    """Mean of x over each period between successive edges"""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)])
    return np.diff(np.interp(edges, t, integral)) / np.diff(edges)


def cycle_amplitudes(t, v, edges):
    """Half the peak-to-peak of v in each period between successive edges"""
    bounds = np.searchsorted(t, edges)
    if np.any(np.diff(bounds) < 2):
        raise MeasureError("a tank period holds fewer than two samples")
    return (np.maximum.reduceat(v, bounds)[:-1] - np.minimum.reduceat(v, bounds)[:-1]) / 2


def tone_fit(times, values, frequency, drift, window):
    """Phasors of values at the tone and its second harmonic, with c cos + s sin
    read as c - js, beside a polynomial drift of order drift, and the drift's
    change over the window"""
    return angle_fit(times, values, 2 * np.pi * frequency * times, drift, window)


def angle_fit(times, values, angle, drift, window):
    """tone_fit with the tone's phase given at each time"""
    middle, half = (window[0] + window[1]) / 2, (window[1] - window[0]) / 2
    slow = (times - middle) / half
    columns = [slow ** order for order in range(drift + 1)]
    columns += [np.cos(angle), np.sin(angle), np.cos(2 * angle), np.sin(2 * angle)]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"the fit of {len(values)} points to {matrix.shape[1]} terms "
                           "is singular")
    c1, s1, c2, s2 = coefficients[drift + 1:]
    change = sum(coefficients[order] * (1 - (-1) ** order) for order in range(drift + 1))
    return complex(c1, -s1), complex(c2, -s2), values - matrix @ coefficients, change


def measure_fm(table, tank, window, frequency, amplitude, drift=3, tracks=None):
    """Frequency modulation of the tank by a tone amplitude cos(2 pi frequency t).

    Each rising zero crossing of the differential tank voltage is one more
    cycle of phase. The phase's excess over a line is fitted with the tone,
    its second harmonic and a slow drift, and its phasor at the tone is the
    peak phase deviation beta. The zero crossings do not see AM. Each
    tracked column (label to column) is averaged over every tank period and
    fitted in the same way, for its share of the gain.
    """
    if frequency <= 0:
        raise MeasureError(f"tone frequency {frequency:.4g} Hz is not positive")
    if amplitude <= 0:
        raise MeasureError(f"tone amplitude {amplitude:.4g} is not positive")
    if drift < 0:
        raise MeasureError(f"drift order {drift} is negative")
    t0, t1 = window
    t = table["time"]
    check_window(t, t0, t1)
    periods = (t1 - t0) * frequency
    if periods < 1:
        raise MeasureError(f"the window holds {periods:.3g} tone periods, 1 needed")
    vd = differential(table, tank)
    edges = edges_in(t, vd, 0.0, t0, t1, cycles=drift + 10)

    # Excess phase at each crossing
    phase = 2 * np.pi * np.arange(len(edges))
    line = np.polyfit(edges - edges[0], phase, 1)
    excess = phase - np.polyval(line, edges - edges[0])
    phase1, phase2, residual, change = tone_fit(edges, excess, frequency, drift, window)
    carrier = (line[0] + change / (t1 - t0)) / (2 * np.pi)
    deviation1 = 1j * frequency * phase1
    deviation2 = 2j * frequency * phase2
    beta = abs(phase1)
    if beta == 0:
        raise MeasureError("the phase holds no deviation at the tone")
    gain = deviation1 / amplitude
    progress(f"{len(edges)} crossings over {periods:.3g} tone periods at "
             f"{carrier / 1e9:.5f} GHz: beta {beta:.4g} rad, "
             f"{abs(deviation1) / 1e3:.4g} kHz at {np.degrees(np.angle(gain)):.1f} deg")

    figures = {
        "carrier_ghz": carrier / 1e9,
        "beta_rad": beta,
        "deviation_khz": abs(deviation1) / 1e3,
        "sideband_dbc": 20 * np.log10(beta / 2),
        "gain": abs(gain),
        "phase_deg": float(np.degrees(np.angle(gain))),
        "second_harmonic_db": 20 * np.log10(abs(deviation2) / abs(deviation1)),
        "residual_ps": float(np.sqrt(np.mean(residual ** 2))) / (2 * np.pi * carrier) * 1e12,
    }

    # Amplitude of each tank period, for the AM beside the FM
    amplitudes = cycle_amplitudes(t, vd, edges)
    middles = (edges[:-1] + edges[1:]) / 2
    am, *_ = tone_fit(middles, amplitudes, frequency, drift, window)
    figures["amplitude_v"] = float(np.mean(amplitudes))
    figures["am_gain"] = abs(am) / amplitude
    figures["am_phase_deg"] = float(np.degrees(np.angle(am)))

    # Mean of each tracked column over each tank period
    for label, column in (tracks or {}).items():
        means = cycle_means(t, table[column], edges)
        level, *_ = tone_fit(middles, means, frequency, drift, window)
        if abs(level) == 0:
            raise MeasureError(f"{column} holds no modulation at the tone")
        figures[f"{label}_mean"] = float(np.mean(means))
        figures[f"{label}_gain"] = abs(level) / amplitude
        figures[f"{label}_phase_deg"] = float(np.degrees(np.angle(level)))
        figures[f"fm_per_{label}"] = abs(deviation1 / level)
        figures[f"fm_per_{label}_phase_deg"] = float(np.degrees(np.angle(deviation1 / level)))
    return figures


# Tone near twice the carrier

def matched_crossings(reference, toned, tank, window):
    """Rising crossings of the reference run in the window, each with the
    toned run's crossing of the same cycle"""
    t0, t1 = window
    with context("reference run"):
        edges = edges_in(reference["time"], differential(reference, tank), 0.0, t0, t1,
                         cycles=20)
    toned_edges = crossings(toned["time"], differential(toned, tank), 0.0)
    if toned_edges.size < 2:
        raise MeasureError("the toned run does not oscillate")
    index = np.clip(np.searchsorted(toned_edges, edges), 1, toned_edges.size - 1)
    earlier = edges - toned_edges[index - 1] < toned_edges[index] - edges
    index = np.where(earlier, index - 1, index)
    matched = toned_edges[index]
    period = np.median(np.diff(edges))
    if np.any(np.abs(matched - edges) > period / 4) or np.any(np.diff(index) != 1):
        raise MeasureError("the toned run's crossings lie a quarter cycle or more from "
                           "the reference run's, so the tone is not a small signal")
    return edges, matched


def measure_injection(reference, toned, tank, window, frequency, amplitude, drift=1):
    """Sidebands that a tone of amplitude sin(2 pi frequency t), near twice the
    carrier, leaves on the tank.

    The toned run and a reference run without the tone start from the same
    operating point, so their difference holds the tone's effect alone and
    the carrier's own settling cancels. At each rising crossing the tone's
    phase against the carrier's second harmonic is known, and the phase and
    amplitude that the tone added are fitted with it. The phasors P (phase)
    and M (relative amplitude) give the sidebands at f0 + offset, (M + jP)/2,
    and at f0 - offset, (M* + jP*)/2, with offset = frequency - 2 f0.
    """
    if frequency <= 0:
        raise MeasureError(f"tone frequency {frequency:.4g} Hz is not positive")
    if amplitude <= 0:
        raise MeasureError(f"tone amplitude {amplitude:.4g} is not positive")
    t0, t1 = window
    check_window(toned["time"], t0, t1)
    edges, matched = matched_crossings(reference, toned, tank, window)
    cycles = np.arange(edges.size)
    carrier = np.polyfit(edges - edges[0], cycles, 1)[0]
    offset = frequency - 2 * carrier
    periods = (t1 - t0) * abs(offset)
    if periods < 0.99:
        raise MeasureError(f"the window holds {periods:.3g} periods of the "
                           f"{offset / 1e6:.4g} MHz offset, 1 needed")

    # Phase that the tone added at each crossing, against its beat with the
    # carrier's second harmonic
    added = -2 * np.pi * carrier * (matched - edges)
    beat = 2 * np.pi * frequency * edges - 4 * np.pi * cycles
    phase, phase2, residual, _ = angle_fit(edges, added, beat, drift, window)

    # Relative amplitude that the tone added in each cycle
    with context("reference run"):
        held = cycle_amplitudes(reference["time"], differential(reference, tank), edges)
    with context("toned run"):
        moved = cycle_amplitudes(toned["time"], differential(toned, tank), matched)
    middles = (edges[:-1] + edges[1:]) / 2
    middle_beat = 2 * np.pi * frequency * middles - 4 * np.pi * cycles[:-1]
    am, *_ = angle_fit(middles, moved / held - 1, middle_beat, drift, window)

    if abs(phase) == 0:
        raise MeasureError("the tone added no phase at its offset")
    near = (am + 1j * phase) / 2
    far = (np.conj(am) + 1j * np.conj(phase)) / 2
    upper, lower = (near, far) if offset > 0 else (far, near)
    progress(f"{edges.size} crossings at {carrier / 1e9:.6f} GHz, offset "
             f"{offset / 1e6:.4f} MHz: beta {abs(phase):.4g} rad, upper "
             f"{20 * np.log10(abs(upper)):.2f} dBc, lower {20 * np.log10(abs(lower)):.2f} dBc")
    return {
        "carrier_ghz": carrier / 1e9,
        "offset_mhz": offset / 1e6,
        "beta_rad": abs(phase),
        "conversion_rad_per_a": abs(phase) / amplitude,
        "pm_sideband_dbc": 20 * np.log10(abs(phase) / 2),
        "am_sideband_dbc": 20 * np.log10(max(abs(am), 1e-30) / 2),
        "upper_dbc": 20 * np.log10(max(abs(upper), 1e-30)),
        "lower_dbc": 20 * np.log10(max(abs(lower), 1e-30)),
        "second_harmonic_db": 20 * np.log10(max(abs(phase2), 1e-30) / abs(phase)),
        "residual_mrad": float(np.sqrt(np.mean(residual ** 2))) * 1e3,
        "amplitude_v": float(np.mean(held)),
    }


def measure_pushing(table, tank, windows, rail):
    if len(windows) != 2:
        raise MeasureError("pushing needs two windows")
    t = table["time"]
    vd = differential(table, tank)
    freqs, levels = [], []
    for index, (t0, t1) in enumerate(windows):
        with context(f"window {index}"):
            freqs.append(frequency(t, vd, t0, t1))
            levels.append(average(t, table[rail], t0, t1))
        progress(f"window {index} at {levels[index]:.4f} V: {freqs[-1] / 1e9:.5f} GHz")
    if abs(levels[1] - levels[0]) < 0.01:
        raise MeasureError("the supply does not step between the windows")
    return {
        "mhz_per_v": abs(freqs[1] - freqs[0]) / abs(levels[1] - levels[0]) / 1e6,
        "f_w0_ghz": freqs[0] / 1e9,
        "f_w1_ghz": freqs[1] / 1e9,
    }


# Command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Oscillator bench measurements")
    commands = parser.add_subparsers(dest="command", required=True)
    window = dict(nargs=2, type=float, action="append", metavar=("T0", "T1"))
    tank = dict(nargs=2, required=True, metavar=("P", "N"))

    whole = commands.add_parser("whole")
    whole.add_argument("--file", required=True)
    whole.add_argument("--window", required=True, **window)
    whole.add_argument("--tank", **tank)
    whole.add_argument("--clock", action="append", default=[])
    whole.add_argument("--div")
    whole.add_argument("--flop", action="append", default=[])
    whole.add_argument("--supply")
    whole.add_argument("--vdd", type=float)

    startup = commands.add_parser("startup")
    startup.add_argument("--file", required=True, action="extend", nargs="+")
    startup.add_argument("--tank", **tank)
    startup.add_argument("--final", required=True, nargs=2, type=float, metavar=("T0", "T1"))

    wake = commands.add_parser("wake")
    wake.add_argument("--file", required=True, action="extend", nargs="+")
    wake.add_argument("--tank", **tank)
    wake.add_argument("--final", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    wake.add_argument("--start", required=True, type=float)

    calshift = commands.add_parser("calshift")
    calshift.add_argument("--running", required=True, action="extend", nargs="+")
    calshift.add_argument("--stopped", required=True, action="extend", nargs="+")
    calshift.add_argument("--codes", required=True, type=int, nargs="+")
    calshift.add_argument("--tank", **tank)
    calshift.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    calshift.add_argument("--target", required=True, type=float)
    calshift.add_argument("--supply")

    standby = commands.add_parser("standby")
    standby.add_argument("--file", required=True)
    standby.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    standby.add_argument("--supply", required=True)
    standby.add_argument("--output", action="append", default=[])
    standby.add_argument("--reference")
    standby.add_argument("--log", required=True)

    leakage = commands.add_parser("leakage")
    leakage.add_argument("--file", required=True)
    leakage.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    leakage.add_argument("--whole", required=True)
    leakage.add_argument("--block", required=True, action="append", metavar="LABEL=COLUMN")
    leakage.add_argument("--log", required=True)

    step = commands.add_parser("step")
    step.add_argument("--file", required=True, action="extend", nargs="+")
    step.add_argument("--tank", **tank)
    step.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    step.add_argument("--delta", required=True, type=float)

    tuning = commands.add_parser("tuning")
    tuning.add_argument("--file", required=True, action="extend", nargs="+")
    tuning.add_argument("--tank", **tank)
    tuning.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    tuning.add_argument("--order", required=True, type=int, nargs="+")
    tuning.add_argument("--switch", action="extend", nargs="+", default=[])

    fm = commands.add_parser("fm")
    fm.add_argument("--file", required=True)
    fm.add_argument("--tank", **tank)
    fm.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    fm.add_argument("--tone", required=True, nargs=2, type=float,
                    metavar=("FREQUENCY", "AMPLITUDE"))
    fm.add_argument("--drift", type=int, default=3)
    fm.add_argument("--track", action="append", default=[], metavar="LABEL=COLUMN")

    injection = commands.add_parser("injection")
    injection.add_argument("--reference", required=True)
    injection.add_argument("--toned", required=True)
    injection.add_argument("--tank", **tank)
    injection.add_argument("--window", required=True, nargs=2, type=float, metavar=("T0", "T1"))
    injection.add_argument("--tone", required=True, nargs=2, type=float,
                           metavar=("FREQUENCY", "AMPLITUDE"))

    pushing = commands.add_parser("pushing")
    pushing.add_argument("--file", required=True)
    pushing.add_argument("--tank", **tank)
    pushing.add_argument("--window", required=True, **window)
    pushing.add_argument("--rail", required=True)
    return parser.parse_args(argv)


def supply_voltage(option):
    if option is not None:
        return option
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set and --vdd is not given")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from None


def run(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tank = list(getattr(args, "tank", None) or [])

    if args.command == "whole":
        columns = tank + args.clock + args.flop + [n for n in (args.div, args.supply) if n]
        table = load(folder / args.file, columns)
        return measure_whole(table, args.window, tank, supply_voltage(args.vdd),
                             args.clock, args.div, args.flop, args.supply)

    if args.command == "startup":
        tables = [load(folder / name, tank) for name in args.file]
        return measure_startup(tables, tank, args.final)

    if args.command == "wake":
        tables = [load(folder / name, tank) for name in args.file]
        return measure_startup(tables, tank, args.final, args.start)

    if args.command == "calshift":
        columns = tank + ([args.supply] if args.supply else [])
        running = [load(folder / name, columns) for name in args.running]
        stopped = [load(folder / name, columns) for name in args.stopped]
        return measure_calshift(running, stopped, tank, args.window, args.codes, args.target,
                                args.supply)

    if args.command == "standby":
        columns = [args.supply] + args.output + ([args.reference] if args.reference else [])
        log_path = folder / args.log
        if not log_path.is_file():
            raise MeasureError(f"{log_path} is missing")
        check_operating_point(log_path.read_text(errors="replace"))
        table = load(folder / args.file, columns)
        return measure_standby(table, args.window, args.supply, args.output, args.reference)

    if args.command == "leakage":
        blocks = dict(block.split("=", 1) for block in args.block if "=" in block)
        if len(blocks) != len(args.block):
            raise MeasureError("each --block must read LABEL=COLUMN, each label once")
        log_path = folder / args.log
        if not log_path.is_file():
            raise MeasureError(f"{log_path} is missing")
        check_operating_point(log_path.read_text(errors="replace"))
        table = load(folder / args.file, [args.whole, *blocks.values()])
        return measure_leakage(table, args.window, args.whole, blocks)

    if args.command == "step":
        tables = [load(folder / name, tank) for name in args.file]
        return measure_step(tables, tank, args.window, args.delta)

    if args.command == "tuning":
        switches = [group.split(":") for group in args.switch]
        names = tank + [name for group in switches for name in group]
        tables = [load(folder / name, names) for name in args.file]
        return measure_tuning(tables, tank, args.window, args.order, switches)

    if args.command == "fm":
        tracks = dict(track.split("=", 1) for track in args.track if "=" in track)
        if len(tracks) != len(args.track):
            raise MeasureError("each --track must read LABEL=COLUMN")
        table = load(folder / args.file, tank + list(tracks.values()))
        return measure_fm(table, tank, args.window, *args.tone, args.drift, tracks)

    if args.command == "injection":
        with context("reference run"):
            reference = load(folder / args.reference, tank)
        with context("toned run"):
            toned = load(folder / args.toned, tank)
        return measure_injection(reference, toned, tank, args.window, *args.tone)

    table = load(folder / args.file, tank + [args.rail])
    return measure_pushing(table, tank, args.window, args.rail)


def main(argv=None):
    args = parse(argv)
    try:
        figures = run(args)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
