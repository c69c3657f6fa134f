# Bench measurement tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

# Hold numpy to one thread on the shared machine
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)
MeasureError = measure.MeasureError

VDD = 1.8
F0 = 2.44e9
DT = 1.37e-12


def report(message):
    print(f"test_measure: {message}", flush=True)


def timeline(stop, dt=DT):
    return np.linspace(0.0, stop, int(round(stop / dt)) + 1)


def tank_pair(t, f=F0, amplitude=0.4, phase=0.3):
    wave = amplitude * np.sin(2 * np.pi * f * t + phase)
    return 0.9 + wave / 2, 0.9 - wave / 2


def square(t, f, low=0.0, high=VDD, phase=0.0, edge=5e-12):
    # Build a trapezoid so that crossings are interpolated rather than stepped
    cycle = (t * f + phase) % 1.0
    period = 1 / f
    rise = np.clip(cycle * period / edge, 0, 1)
    fall = np.clip((cycle - 0.5) * period / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def toggle_at(t, times, low=0.0, high=VDD):
    # Flip the level at each listed time, starting low
    state = np.searchsorted(np.sort(times), t, side="right") % 2
    return np.where(state == 1, high, low)


def write_table(path, columns):
    header = " ".join(f"{name:<15}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .8e", header=header,
               comments="")


def run_cli(args, folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# Crossings and frequency

def test_crossings_pick_the_right_edge():
    report("rising and falling crossings of a 1 GHz sine")
    t = timeline(5e-9, 3.1e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, np.arange(1, 5) * 1e-9, atol=2e-14)
    assert np.allclose(fall, (np.arange(5) + 0.5) * 1e-9, atol=2e-14)
    assert len(measure.crossings(t, v, 0.0, "both")) == 9


def test_frequency_of_differential_sine():
    report("2.44 GHz differential sine")
    t = timeline(20e-9)
    p, n = tank_pair(t)
    f = measure.frequency(t, p - n, 2e-9, 20e-9)
    assert f == pytest.approx(F0, rel=1e-3)


def test_frequency_too_few_cycles():
    report("one whole cycle in the window must fail")
    t = timeline(20e-9)
    p, n = tank_pair(t)
    start = measure.crossings(t, p - n, 0.0)[3] - 0.1 / F0
    assert measure.frequency(t, p - n, start, start + 2.2 / F0) == pytest.approx(F0, rel=1e-3)
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.frequency(t, p - n, start, start + 1.8 / F0)


def test_window_outside_data():
    report("window past the end must fail")
    t = timeline(20e-9)
    p, n = tank_pair(t)
    with pytest.raises(MeasureError, match="outside"):
        measure.frequency(t, p - n, 10e-9, 30e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.frequency(t, p - n, 10e-9, 5e-9)


# Clock swing

@pytest.mark.parametrize("low, high, expected", [(0.0, VDD, 100.0), (0.0, 0.8 * VDD, 80.0),
                                                 (0.2 * VDD, VDD, 80.0),
                                                 (-0.1, VDD + 0.1, 100.0),
                                                 (-0.1, 0.8 * VDD, 80.0),
                                                 (0.2 * VDD, VDD + 0.1, 80.0)])
def test_swing_of_clock(low, high, expected):
    report(f"clock from {low:.2f} to {high:.2f} V")
    t = timeline(10e-9)
    v = square(t, 1.2e9, low, high)
    swing = measure.swing_pct(*measure.cycle_extremes(t, v, VDD / 2, 1e-9, 10e-9), VDD)
    assert swing == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("rail", ["upper", "lower"])
@pytest.mark.parametrize("weak", ["first", "last"])
def test_swing_takes_worst_cycle(weak, rail):
    report(f"one cycle short of the {rail} rail, {weak}")
    t = timeline(10e-9)
    v = square(t, 1e9)
    start = (0.9e-9 if rail == "upper" else 1.45e-9) + (0 if weak == "first" else 7e-9)
    cycle = slice(*np.searchsorted(t, [start, start + 0.7e-9]))
    if rail == "upper":
        v[cycle] = np.minimum(v[cycle], 0.8 * VDD)
    else:
        v[cycle] = np.maximum(v[cycle], 0.2 * VDD)
    swing = measure.swing_pct(*measure.cycle_extremes(t, v, VDD / 2, 0.9e-9, 9.9e-9), VDD)
    assert swing == pytest.approx(80.0, abs=0.01)


# Supply current

def test_average_current():
    report("mean of a rippled supply current on uneven steps")
    t = np.sort(np.concatenate([timeline(10e-9), timeline(10e-9, 0.77e-12)]))
    t = np.unique(t)
    i = -4e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.average(t, i, 1e-9, 9e-9) == pytest.approx(-4e-3, rel=1e-4)


# Divider ratios

def prescaler_case(t, periods):
    # Toggle div at tank crossing counts that give the listed periods
    p, n = tank_pair(t, phase=0.0)
    rises = measure.crossings(t, p - n, 0.0)
    assert len(rises) > sum(periods) + 3
    marks, position = [], 3
    for count in periods:
        marks += [rises[position] - 10e-12, rises[position + count // 2] - 10e-12]
        position += count
    marks.append(rises[position] - 10e-12)
    return p - n, toggle_at(t, marks)


@pytest.mark.parametrize("periods, expected", [
    ([16] * 6, 16),
    ([15] + [16] * 5, 15),
    ([16] * 5 + [15], 15),
    ([16] * 5 + [17], 17),
    ([17, 16, 16, 14, 16], 14),
    ([14, 16, 16, 17, 16], 14),
])
def test_prescaler_counts(periods, expected):
    report(f"prescaler periods {periods}")
    t = timeline(sum(periods) / F0 + 4e-9)
    vd, div = prescaler_case(t, periods)
    counts = measure.edge_counts(t, vd, 0.0, div, VDD / 2, 0.0, t[-1])
    assert measure.farthest(counts, 16) == expected


def test_flipflop_counts():
    report("flip-flop toggling on every clock and every other clock")
    t = timeline(20e-9)
    clock = square(t, 1e9, phase=0.25)
    rises = measure.crossings(t, clock, VDD / 2)
    half = measure.edge_counts(t, clock, VDD / 2, toggle_at(t, rises + 50e-12), VDD / 2, 0, t[-1])
    quarter = measure.edge_counts(t, clock, VDD / 2, toggle_at(t, rises[::2] + 50e-12),
                                  VDD / 2, 0, t[-1])
    assert set(half) == {2}
    assert set(quarter) == {4}


def test_farthest_in_both_orders():
    report("farthest count from target")
    assert measure.farthest([16, 16, 15], 16) == 15
    assert measure.farthest([15, 16, 16], 16) == 15
    assert measure.farthest([3, 2, 2], 2) == 3
    assert measure.farthest([2, 2, 1], 2) == 1


# Start-up envelope

def growing(t, tau=20e-9, amplitude=0.8, f=F0, delay=2e-9):
    envelope = amplitude * np.clip(1 - np.exp(-(t - delay) / tau), 0, None)
    return envelope * np.sin(2 * np.pi * f * t)


def test_envelope_and_t90():
    report("growing sine with a known envelope")
    tau, delay = 20e-9, 2e-9
    t = timeline(200e-9)
    vd = growing(t, tau, delay=delay)
    times, peaks = measure.envelope(t, vd)
    final = measure.final_amplitude(times, peaks, 180e-9, 200e-9)
    expected = delay + tau * np.log(0.8 / (0.8 - 0.9 * final))
    assert final == pytest.approx(0.8, rel=0.01)
    assert measure.settle_time(times, peaks, final) == pytest.approx(expected, abs=1 / F0)
    assert measure.settle_time(times, peaks, final) == pytest.approx(delay + tau * np.log(10),
                                                                      abs=2 / F0)


def test_startup_without_oscillation():
    report("flat signal and an unreached level must fail")
    t = timeline(50e-9)
    with pytest.raises(MeasureError, match="oscillate"):
        measure.envelope(t, np.full_like(t, 0.01))
    times, peaks = measure.envelope(t, growing(t))
    with pytest.raises(MeasureError, match="never reaches"):
        measure.settle_time(times, peaks, 10.0)


@pytest.mark.parametrize("slow", [0, 1])
def test_startup_takes_slowest_file(slow):
    report(f"slow start in file {slow}")
    t = timeline(200e-9)
    tables = []
    for index in range(2):
        p, n = 0.9 + growing(t, 30e-9 if index == slow else 10e-9) / 2, 0.9 - growing(t) / 2
        tables.append({"time": t, "p": p, "n": n})
    figures = measure.measure_startup(tables, ["p", "n"], [180e-9, 200e-9])
    assert figures["t90_ns"] == pytest.approx(figures[f"t90_f{slow}_ns"])
    assert figures[f"t90_f{slow}_ns"] > figures[f"t90_f{1 - slow}_ns"] + 10


def test_envelope_survives_a_sample_on_zero():
    report("start-up trace that touches zero on one sample between two negative ones")
    t = timeline(200e-9)
    vd = growing(t)
    # Place one sample exactly on zero between two negative samples, as a
    # rounded waveform file gives early in a cold start
    k = int(np.flatnonzero((t > 3e-9) & (vd < 0))[1])
    vd[k - 1], vd[k], vd[k + 1] = -1e-6, 0.0, -1e-6
    times, peaks = measure.envelope(t, vd)
    final = measure.final_amplitude(times, peaks, 180e-9, 200e-9)
    assert final == pytest.approx(0.8, rel=0.01)
    assert measure.settle_time(times, peaks, final) == pytest.approx(2e-9 + 20e-9 * np.log(10),
                                                                      abs=2 / F0)
    table = {"time": t, "p": 0.9 + vd / 2, "n": 0.9 - vd / 2}
    figures = measure.measure_startup([table], ["p", "n"], [180e-9, 200e-9])
    assert figures["t90_ns"] == pytest.approx(1e9 * (2e-9 + 20e-9 * np.log(10)), abs=1)


# Clock cycles per tank cycle

def clock_case(t, keep, delay_cycles=0.3, jitter=0.0, seed=3):
    # Tank at F0 and a clock edge after each kept tank cycle
    p, n = tank_pair(t, phase=0.0)
    cycles = np.arange(int(t[-1] * F0))
    cycles = cycles[keep(cycles)]
    spread = np.random.default_rng(seed).uniform(-jitter, jitter, len(cycles))
    rises = (cycles + delay_cycles + spread) / F0
    clock = np.zeros_like(t)
    for rise in rises:
        clock = np.where((t >= rise) & (t < rise + 0.5 / F0), VDD, clock)
    return p - n, clock


@pytest.mark.parametrize("delay", [0.0, 0.3, 0.5, 0.98])
def test_clock_counts_follow_tank(delay):
    report(f"clock at the tank rate, delayed {delay} cycle with jitter")
    t = timeline(20e-9)
    vd, clock = clock_case(t, lambda i: np.ones_like(i, dtype=bool), delay, jitter=0.1)
    counts = measure.clock_counts(t, vd, clock, VDD / 2, 1e-9, 19e-9)
    assert len(counts) > 40
    assert measure.farthest(counts, 1) == 1


@pytest.mark.parametrize("name, keep, expected", [
    ("half rate", lambda i: i % 2 == 0, 0),
    ("one pulse in eight dropped", lambda i: i % 8 != 5, 0),
    ("one pulse in eight dropped, first", lambda i: i % 8 != 0, 0),
    ("stopped", lambda i: i < 0, 0),
])
def test_clock_counts_catch_missing_pulses(name, keep, expected):
    report(f"clock {name}")
    t = timeline(20e-9)
    vd, clock = clock_case(t, keep)
    counts = measure.clock_counts(t, vd, clock, VDD / 2, 1e-9, 19e-9)
    assert measure.farthest(counts, 1) == expected


def test_clock_counts_catch_double_rate():
    report("clock at twice the tank rate")
    t = timeline(20e-9)
    vd = tank_pair(t, phase=0.0)
    vd = vd[0] - vd[1]
    clock = square(t, 2 * F0, phase=0.1)
    counts = measure.clock_counts(t, vd, clock, VDD / 2, 1e-9, 19e-9)
    assert measure.farthest(counts, 1) == 2


# Tuning step and switch stress

@pytest.mark.parametrize("freqs, expected", [([2.0, 2.2, 2.1], 5.0), ([2.2, 2.0, 2.1], 5.0),
                                             ([2.0, 2.1, 2.3], 100 * 0.2 / 2.1),
                                             ([2.3, 2.1, 2.0], 100 * 0.2 / 2.1)])
def test_sorted_step(freqs, expected):
    report(f"step over {freqs}")
    assert measure.sorted_step_pct(freqs) == pytest.approx(expected)


def test_stress_pairs_and_ground():
    report("switch stress against ground and between terminals")
    t = timeline(5e-9)
    wave = np.sin(2 * np.pi * 1e9 * t)
    assert measure.stress([0.9 + 0.5 * wave, 0.9 - 0.5 * wave]) == pytest.approx(1.4, abs=1e-3)
    assert measure.stress([0.2 * wave, -1.5 * wave]) == pytest.approx(1.7, abs=1e-3)
    assert measure.stress([-1.6 * wave, 0 * wave, 0.1 * wave]) == pytest.approx(1.7, abs=1e-3)


def tuning_table(order, freqs, first=2e-9, step=10e-9):
    t = timeline(first + len(order) * step)
    rate = np.full_like(t, freqs[order[0]])
    for slot, code in enumerate(order):
        rate[t >= first + slot * step] = freqs[code]
    phase = 2 * np.pi * np.cumsum(rate) * DT
    wave = 0.5 * np.sin(phase)
    return {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2,
            "a": 0.9 + wave / 2, "b": 0.9 - wave / 2}


def code_table(f, length=30e-9, drift=0.0, offset=0.0):
    t = timeline(length)
    rate = f * (1 + drift * t / length)
    wave = 0.5 * np.sin(2 * np.pi * np.cumsum(rate) * DT)
    node = 0.9 + wave / 2 + offset * np.minimum(t / length, 1)
    return {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2, "a": node, "b": 0.9 - wave / 2}


def test_tuning_maps_codes():
    report("eight codes, one file each, out of order")
    freqs = {code: 2.1e9 + 0.1e9 * code for code in range(8)}
    freqs[5] = freqs[4] * 1.06
    order = [3, 0, 7, 1, 6, 2, 5, 4]
    tables = [code_table(freqs[code]) for code in order]
    figures = measure.measure_tuning(tables, ["p", "n"], (10e-9, 30e-9), order, [["a", "b"]])
    for code in range(8):
        assert figures[f"f_code{code}_ghz"] == pytest.approx(freqs[code] / 1e9, rel=1e-3)
    ordered = sorted(freqs.values())
    assert figures["f_low_ghz"] == pytest.approx(ordered[0] / 1e9, rel=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(ordered[-1] / 1e9, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(6.0, abs=0.1)
    assert figures["switch_stress_v"] == pytest.approx(1.15, abs=1e-3)
    assert figures["settle_drift_pct"] < 0.01
    assert figures["terminal_shift_v"] < 0.01


def test_tuning_settle_drift_and_terminal_shift():
    report("a code still moving in its window")
    steady = code_table(2.4e9)
    moving = code_table(2.4e9, drift=0.02, offset=0.3)
    figures = measure.measure_tuning([steady, moving], ["p", "n"], (10e-9, 30e-9), [0, 1],
                                     [["a", "b"]])
    # The rate rises 2% over 30 ns, so the halves' means lie 1/3 of that apart
    assert figures["settle_drift_pct"] == pytest.approx(2 / 3, rel=0.05)
    assert figures["terminal_shift_v"] == pytest.approx(0.2, rel=0.05)


def test_tuning_needs_a_file_per_code():
    tables = [code_table(2.4e9)] * 2
    with pytest.raises(measure.MeasureError, match="3 codes for 2 files"):
        measure.measure_tuning(tables, ["p", "n"], (10e-9, 30e-9), [0, 1, 2])


def test_tuning_window_beyond_the_file():
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.measure_tuning([code_table(2.4e9)], ["p", "n"], (10e-9, 40e-9), [0])


# Pushing

@pytest.mark.parametrize("shift", [+1, -1])
def test_pushing(shift):
    report(f"pushing with the frequency moving {'up' if shift > 0 else 'down'}")
    freqs = {0: 2.44e9, 1: 2.44e9 + shift * 3e6}
    table = tuning_table([0, 1], freqs, first=0.0, step=100e-9)
    table["rail"] = np.where(table["time"] < 100e-9, 1.75, 1.85)
    figures = measure.measure_pushing(table, ["p", "n"], [[5e-9, 100e-9], [105e-9, 200e-9]],
                                      "rail")
    assert figures["mhz_per_v"] == pytest.approx(30.0, rel=0.05)
    assert figures["f_w1_ghz"] - figures["f_w0_ghz"] == pytest.approx(shift * 3e-3, rel=0.05)


def test_pushing_without_supply_step():
    report("pushing fails when the supply does not step")
    table = tuning_table([0, 1], {0: 2.44e9, 1: 2.45e9}, first=0.0, step=100e-9)
    table["rail"] = np.full_like(table["time"], 1.8)
    with pytest.raises(measure.MeasureError):
        measure.measure_pushing(table, ["p", "n"], [[5e-9, 100e-9], [105e-9, 200e-9]], "rail")


# Whole bench

def whole_table(t, current_first, current_second, clock_low_first, periods=(16,) * 5):
    p, n = tank_pair(t, phase=0.0)
    div = prescaler_case(t, periods)[1]
    clkp = square(t, F0, phase=0.25)
    clkn = square(t, F0, phase=0.75)
    weak = t < 20e-9 if clock_low_first else t >= 20e-9
    clkn[weak] = np.minimum(clkn[weak], 0.85 * VDD)
    qp = toggle_at(t, measure.crossings(t, clkp, VDD / 2) + 30e-12)
    qn = toggle_at(t, measure.crossings(t, clkn, VDD / 2) + 30e-12)
    supply = np.where(t < 20e-9, -current_first, -current_second)
    return {"time": t, "v(tankp)": p, "v(tankn)": n, "v(clkp)": clkp, "v(clkn)": clkn,
            "v(div)": div, "v(qp)": qp, "v(qn)": qn, "i(vdd)": supply}


@pytest.mark.parametrize("order", ["first", "last"])
def test_whole_picks_worst(order):
    report(f"whole bench with the worse window {order}")
    t = timeline(40e-9)
    larger_first = order == "first"
    periods = [15, 16, 16, 16, 16] if larger_first else [16, 16, 16, 15, 16]
    table = whole_table(t, 6e-3 if larger_first else 5e-3, 5e-3 if larger_first else 6e-3,
                        larger_first, periods)
    figures = measure.measure_whole(table, [[1e-9, 19.5e-9], [21e-9, 39.5e-9]],
                                    ["v(tankp)", "v(tankn)"], VDD, ["v(clkp)", "v(clkn)"],
                                    "v(div)", ["v(qp)", "v(qn)"], "i(vdd)")
    assert figures["clock_swing_pct"] == pytest.approx(85.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["freq_ghz"] == pytest.approx(2.44, rel=1e-3)
    assert figures["freq_w1_ghz"] == pytest.approx(2.44, rel=1e-3)
    assert figures["prescaler_ratio"] == 15
    assert figures["flipflop_ratio"] == 2
    assert figures["flipflop_stuck"] == 0
    assert figures["clock_ratio"] == 1


@pytest.mark.parametrize("order", ["first", "last"])
def test_whole_counts_stuck_flop(order):
    report(f"whole bench with a flip-flop stuck in the {order} window")
    t = timeline(40e-9)
    table = whole_table(t, 5e-3, 5e-3, True)
    stuck = t < 20e-9 if order == "first" else t >= 20e-9
    table["v(qn)"] = np.where(stuck, 0.0, table["v(qn)"])
    figures = measure.measure_whole(table, [[1e-9, 19.5e-9], [21e-9, 39.5e-9]],
                                    ["v(tankp)", "v(tankn)"], VDD, ["v(clkp)", "v(clkn)"],
                                    "v(div)", ["v(qp)", "v(qn)"], "i(vdd)")
    assert figures["flipflop_stuck"] == 1
    assert figures["flipflop_ratio"] == 2
    assert figures["prescaler_ratio"] == 16


@pytest.mark.parametrize("order", ["first", "last"])
def test_whole_catches_half_rate_clock(order):
    report(f"whole bench with clkn at half rate in the {order} window")
    t = timeline(40e-9)
    table = whole_table(t, 5e-3, 5e-3, True)
    half = square(t, F0 / 2, phase=0.75 / 2)
    window = t < 20e-9 if order == "first" else t >= 20e-9
    table["v(clkn)"] = np.where(window, half, table["v(clkn)"])
    figures = measure.measure_whole(table, [[1e-9, 19.5e-9], [21e-9, 39.5e-9]],
                                    ["v(tankp)", "v(tankn)"], VDD, ["v(clkp)", "v(clkn)"],
                                    "v(div)", ["v(qp)", "v(qn)"], "i(vdd)")
    assert figures["clock_ratio"] == 0


# Waveform file errors

def test_ngspice_case_file():
    report("header and rows of an ngspice wrdata file")
    table = measure.load(CASES / "wrdata_sine.txt",
                         ["v(tankp)", "v(tankn)", "v(xdut.xmatrix.a0p)", "i(vsupply)"])
    t = table["time"]
    assert measure.frequency(t, table["v(tankp)"] - table["v(tankn)"], 0, 5e-9) == \
        pytest.approx(2e9, rel=1e-4)
    assert measure.average(t, table["i(vsupply)"], 0, 5e-9) == pytest.approx(-0.9e-3, rel=1e-6)
    assert np.allclose(table["v(xdut.xmatrix.a0p)"], table["v(tankp)"] / 2, atol=1e-6)


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1e-9 2 3\n", "fields"),
    ("time v(a)\n0 1\n1e-9 abc\n", "not numeric"),
    ("time v(a)\n0 1\n1e-9 nan\n", "not finite"),
    ("time v(a)\n0 1\n", "data rows"),
    ("", "header"),
    ("time v(b)\n0 1\n1e-9 2\n", "no column v\\(a\\)"),
    ("time v(a)\n1e-9 1\n0 2\n", "backwards"),
])
def test_load_rejects(tmp_path, text, message):
    report(f"bad file: {message}")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.load(path, ["v(a)"])


def test_load_missing_file(tmp_path):
    report("missing file")
    with pytest.raises(MeasureError, match="cannot read"):
        measure.load(tmp_path / "absent.txt", ["v(a)"])


# Command line

def test_cli_whole(tmp_path):
    report("whole through the command line")
    t = timeline(40e-9, 2.3e-12)
    write_table(tmp_path / "whole.txt", whole_table(t, 5e-3, 6e-3, False))
    result, figures = run_cli(["whole", "--file", "whole.txt", "--window", "1e-9", "19.5e-9",
                               "--window", "21e-9", "39.5e-9", "--tank", "v(tankp)", "v(tankn)",
                               "--clock", "v(clkp)", "--clock", "v(clkn)", "--div", "v(div)",
                               "--flop", "v(qp)", "--flop", "v(qn)", "--supply", "i(vdd)"],
                              tmp_path)
    assert result.returncode == 0, result.stderr
    assert "window 1" in result.stderr
    assert figures["freq_ghz"] == pytest.approx(2.44, rel=1e-3)
    assert figures["clock_swing_pct"] == pytest.approx(85.0, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["prescaler_ratio"] == 16
    assert figures["flipflop_ratio"] == 2


def test_cli_startup_tuning_pushing(tmp_path):
    report("startup, tuning and pushing through the command line")
    t = timeline(200e-9, 3e-12)
    wave = growing(t)
    write_table(tmp_path / "start.txt", {"time": t, "v(tankp)": 0.9 + wave / 2,
                                         "v(tankn)": 0.9 - wave / 2})
    result, figures = run_cli(["startup", "--file", "start.txt", "--file", "start.txt",
                               "--tank", "v(tankp)", "v(tankn)", "--final", "180e-9", "200e-9"],
                              tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["t90_ns"] == pytest.approx(2 + 20 * np.log(10), abs=1e9 / F0)
    assert figures["swing_f1_v"] == pytest.approx(1.6, rel=0.01)

    freqs = {0: 2.2e9, 1: 2.3e9}
    table = tuning_table([1, 0], freqs, first=0.0, step=20e-9)
    write_table(tmp_path / "tune.txt", {"time": table["time"], "v(tankp)": table["p"],
                                        "v(tankn)": table["n"],
                                        "v(vdd)": np.where(table["time"] < 20e-9, 1.75, 1.85)})
    for code, f in freqs.items():
        one = code_table(f)
        write_table(tmp_path / f"code{code}.txt", {"time": one["time"], "v(tankp)": one["p"],
                                                   "v(tankn)": one["n"]})
    result, figures = run_cli(["tuning", "--file", "code1.txt", "code0.txt", "--tank", "v(tankp)",
                               "v(tankn)", "--window", "10e-9", "30e-9", "--order", "1", "0",
                               "--switch", "v(tankp):v(tankn)"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_code1_ghz"] == pytest.approx(2.3, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(100 / 22, rel=0.01)
    assert figures["switch_stress_v"] == pytest.approx(1.15, abs=1e-3)

    result, figures = run_cli(["pushing", "--file", "tune.txt", "--tank", "v(tankp)", "v(tankn)",
                               "--window", "2e-9", "20e-9", "--window", "22e-9", "40e-9",
                               "--rail", "v(vdd)"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mhz_per_v"] == pytest.approx(1000, rel=0.02)


FAILURES = {
    "missing file": ["--file", "absent.txt", "--window", "1e-9", "4e-9"],
    "missing column": ["--file", "push.txt", "--window", "1e-9", "4e-9", "--tank", "v(tankp)",
                       "v(tank_n)"],
    "garbled": ["--file", "garbled.txt", "--window", "1e-9", "4e-9"],
    "few cycles": ["--file", "push.txt", "--window", "1e-9", "1.5e-9"],
    "outside": ["--file", "push.txt", "--window", "8e-9", "12e-9"],
}


@pytest.mark.parametrize("case", FAILURES)
def test_cli_failures(tmp_path, case):
    report(f"command line failure: {case}")
    t = timeline(10e-9)
    p, n = tank_pair(t)
    write_table(tmp_path / "push.txt", {"time": t, "v(tankp)": p, "v(tankn)": n,
                                        "v(vdd)": np.where(t < 5e-9, 1.75, 1.85)})
    text = (tmp_path / "push.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    command = ["pushing", "--tank", "v(tankp)", "v(tankn)", *FAILURES[case],
               "--window", "5e-9", "9e-9", "--rail", "v(vdd)"]
    result, _ = run_cli(command, tmp_path)
    report(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# Wake, prescaler stop and standby

def test_wake_counts_from_the_enable_edge():
    report("t90 of a wake taken from the enable edge")
    t = timeline(200e-9, 3e-12)
    wave = growing(t, delay=30e-9)
    table = {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2}
    figures = measure.measure_startup([table], ["p", "n"], (180e-9, 200e-9), start=30e-9)
    assert figures["t90_ns"] == pytest.approx(20 * np.log(10), abs=1e9 / F0)


def test_wake_start_after_the_final_window_fails():
    t = timeline(100e-9, 3e-12)
    wave = growing(t)
    table = {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2}
    with pytest.raises(measure.MeasureError, match="start"):
        measure.measure_startup([table], ["p", "n"], (80e-9, 100e-9), start=90e-9)



def test_startup_data_after_time_zero():
    report("cold start whose first sample lies after time zero")
    t = timeline(200e-9, 3e-12)[1:]
    wave = growing(t)
    table = {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2}
    figures = measure.measure_startup([table], ["p", "n"], (180e-9, 200e-9))
    assert figures["t90_ns"] == pytest.approx(2 + 20 * np.log(10), abs=1e9 / F0)

def calshift_tables(freqs, current):
    tables = []
    for f in freqs:
        p, n = tank_pair(timeline(30e-9), f=f)
        t = timeline(30e-9)
        tables.append({"time": t, "p": p, "n": n, "i": np.full_like(t, -current)})
    return tables


@pytest.mark.parametrize("order", [[2, 3, 4, 5], [5, 4, 3, 2]])
def test_calshift_at_the_nearest_code(order):
    report(f"prescaler stop shift, codes in the order {order}")
    running_hz = {2: 2.55e9, 3: 2.47e9, 4: 2.40e9, 5: 2.32e9}
    stopped_hz = {2: 2.56e9, 3: 2.47e9 * 1.002, 4: 2.40e9 * 0.999, 5: 2.33e9}
    running = calshift_tables([running_hz[c] for c in order], 4.0e-3)
    stopped = calshift_tables([stopped_hz[c] for c in order], 3.5e-3)
    figures = measure.measure_calshift(running, stopped, ["p", "n"], (5e-9, 30e-9), order,
                                       2.44e9, "i")
    assert figures["code"] == 3
    assert figures["shift_pct"] == pytest.approx(0.2, rel=0.02)
    assert figures["shift_max_pct"] == pytest.approx(100 * 0.01 / 2.32, rel=0.02)
    assert figures["idd_running_ma"] == pytest.approx(4.0)
    assert figures["idd_stopped_ma"] == pytest.approx(3.5)


def test_calshift_target_outside_the_measured_codes_fails():
    running = calshift_tables([2.43e9, 2.38e9], 4e-3)
    with pytest.raises(measure.MeasureError, match="outside the measured codes"):
        measure.measure_calshift(running, running, ["p", "n"], (5e-9, 30e-9), [2, 3], 2.44e9)


def test_calshift_needs_both_states_of_each_code():
    running = calshift_tables([2.45e9, 2.38e9], 4e-3)
    with pytest.raises(measure.MeasureError, match="2 running and 1 stopped"):
        measure.measure_calshift(running, running[:1], ["p", "n"], (5e-9, 30e-9), [2, 3], 2.44e9)


def test_standby_current_and_outputs():
    report("standby current averaged in its window, outputs at their highest")
    t = timeline(100e-9, 0.1e-9)
    supply = np.where(t < 50e-9, -2e-3, -0.4e-6)
    clock = np.where(t < 50e-9, VDD, 0.02)
    reference = np.where(t < 50e-9, -100e-6, -3e-6)
    figures = measure.measure_standby({"time": t, "i": supply, "c": clock, "r": reference},
                                      (60e-9, 100e-9), "i", ["c"], "r")
    assert figures["idd_ua"] == pytest.approx(0.4)
    assert figures["reference_ua"] == pytest.approx(3.0)
    assert figures["output_v"] == pytest.approx(0.02)


def test_standby_cli_garbled_file_fails(tmp_path):
    (tmp_path / "standby.txt").write_text("time i(vdd)\n0 1\n1e-9 x\n")
    (tmp_path / "run.log").write_text("No. of Data Rows : 2\n")
    result, _ = run_cli(["standby", "--file", "standby.txt", "--window", "0", "1e-9",
                         "--log", "run.log", "--supply", "i(vdd)"], tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def standby_folder(folder, log):
    (folder / "standby.txt").write_text("time i(vdd)\n0 -2e-9\n1e-9 -2e-9\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return ["standby", "--file", "standby.txt", "--window", "0", "1e-9",
            "--log", "run.log", "--supply", "i(vdd)"]


def test_standby_cli_reads_a_clean_log(tmp_path):
    report("standby current with an operating point that converged")
    result, figures = run_cli(standby_folder(tmp_path, "Initial Transient Solution\n"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["idd_ua"] == pytest.approx(0.002)


def test_standby_cli_fails_on_a_transient_operating_point(tmp_path):
    report("standby run whose operating point fell back to a transient one")
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    result, _ = run_cli(standby_folder(tmp_path, log), tmp_path)
    assert result.returncode != 0
    assert "transient one" in result.stderr


def test_standby_cli_fails_without_its_log(tmp_path):
    result, _ = run_cli(standby_folder(tmp_path, None), tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


# Step between two runs

@pytest.mark.parametrize("sign", [+1, -1])
def test_step_gain_keeps_its_sign(sign):
    first = code_table(2.44e9)
    second = code_table(2.44e9 + sign * 7.5e6)
    figures = measure.measure_step([first, second], ["p", "n"], (10e-9, 30e-9), 10.0)
    assert figures["gain"] == pytest.approx(sign * 0.75e6, rel=0.02)


def test_step_needs_two_files():
    with pytest.raises(measure.MeasureError, match="two files"):
        measure.measure_step([code_table(2.44e9)], ["p", "n"], (10e-9, 30e-9), 10.0)


# FM sidebands

TONE_HZ = 20e6
TONE = 4e-6
SLOW = 0.7e-6
FM_WINDOW = (10e-9, 160e-9)


def fm_table(deviation, phase=0.0, drift=0.0, am=0.0, second=0.0, tail=None, dt=5e-12):
    # Tank whose frequency moves by deviation cos(2 pi TONE_HZ t + phase)
    t = timeline(170e-9, dt)
    angle = 2 * np.pi * TONE_HZ * t + phase
    excess = deviation / TONE_HZ * (np.sin(angle) + second / 2 * np.sin(2 * angle))
    excess += 2 * np.pi * drift * SLOW * (1 - np.exp(-t / SLOW))
    wave = 1.2 * (1 + am * np.cos(angle)) * np.sin(2 * np.pi * F0 * t + excess)
    table = {"time": t, "p": 0.9 + wave / 2, "n": 0.9 - wave / 2}
    if tail is not None:
        table["i"] = 3.3e-3 + tail * np.cos(angle + 0.5) + 0.2e-3 * np.sin(4 * np.pi * F0 * t)
    return table


@pytest.mark.parametrize("sign, phase", [(+1, 0.0), (-1, 0.0), (+1, -np.pi / 2)])
def test_fm_deviation_gain_and_phase(sign, phase):
    report(f"FM of 600 kHz peak, sign {sign:+d}, {np.degrees(phase):.0f} deg from the tone")
    table = fm_table(sign * 600e3, phase)
    figures = measure.measure_fm(table, ["p", "n"], FM_WINDOW, TONE_HZ, TONE)
    expected = np.degrees(np.angle(sign * np.exp(1j * phase)))
    assert figures["carrier_ghz"] == pytest.approx(F0 / 1e9, rel=1e-6)
    assert figures["beta_rad"] == pytest.approx(0.03, rel=0.01)
    assert figures["deviation_khz"] == pytest.approx(600, rel=0.01)
    assert figures["sideband_dbc"] == pytest.approx(20 * np.log10(0.015), abs=0.1)
    assert figures["gain"] == pytest.approx(600e3 / TONE, rel=0.01)
    assert abs((figures["phase_deg"] - expected + 180) % 360 - 180) < 1
    assert figures["second_harmonic_db"] < -40


def test_fm_slow_drift_is_fitted_apart():
    report("FM beside a slow frequency transient five times its deviation")
    figures = measure.measure_fm(fm_table(-600e3, drift=3e6), ["p", "n"], FM_WINDOW,
                                 TONE_HZ, TONE)
    assert figures["gain"] == pytest.approx(600e3 / TONE, rel=0.02)
    assert abs(abs(figures["phase_deg"]) - 180) < 2


def test_fm_ignores_am_and_reads_it_apart():
    report("FM with 10% AM at the tone")
    figures = measure.measure_fm(fm_table(600e3, am=0.1), ["p", "n"], FM_WINDOW, TONE_HZ, TONE)
    assert figures["gain"] == pytest.approx(600e3 / TONE, rel=0.01)
    assert figures["amplitude_v"] == pytest.approx(1.2, rel=0.01)
    assert figures["am_gain"] == pytest.approx(0.12 / TONE, rel=0.02)
    assert abs(figures["am_phase_deg"]) < 2


def test_fm_second_harmonic():
    report("FM whose deviation carries 10% of second harmonic")
    figures = measure.measure_fm(fm_table(600e3, second=0.1), ["p", "n"], FM_WINDOW,
                                 TONE_HZ, TONE)
    assert figures["second_harmonic_db"] == pytest.approx(-20, abs=0.3)
    assert figures["gain"] == pytest.approx(600e3 / TONE, rel=0.01)


def test_fm_tail_current_share():
    report("tail current modulated by 1 uA at 0.5 rad under a ripple at twice the carrier")
    table = fm_table(-600e3, tail=1e-6)
    figures = measure.measure_fm(table, ["p", "n"], FM_WINDOW, TONE_HZ, TONE,
                                 tracks={"tail": "i"})
    assert figures["tail_mean"] == pytest.approx(3.3e-3, rel=1e-3)
    assert figures["tail_gain"] == pytest.approx(0.25, rel=0.02)
    assert figures["tail_phase_deg"] == pytest.approx(np.degrees(0.5), abs=2)
    assert figures["fm_per_tail"] == pytest.approx(600e3 / 1e-6, rel=0.02)
    assert figures["fm_per_tail_phase_deg"] == pytest.approx(180 - np.degrees(0.5), abs=2)


@pytest.mark.parametrize("window, frequency, amplitude, message", [
    ((10e-9, 40e-9), TONE_HZ, TONE, "tone periods"),
    (FM_WINDOW, TONE_HZ, 0.0, "amplitude"),
    (FM_WINDOW, -TONE_HZ, TONE, "frequency"),
    ((10e-9, 200e-9), TONE_HZ, TONE, "outside the data"),
])
def test_fm_rejects_settings(window, frequency, amplitude, message):
    report(f"FM setting that must fail: {message}")
    with pytest.raises(MeasureError, match=message):
        measure.measure_fm(fm_table(600e3), ["p", "n"], window, frequency, amplitude)


def test_fm_without_oscillation_fails():
    report("FM of a tank that does not oscillate")
    t = timeline(170e-9, 5e-12)
    table = {"time": t, "p": np.full_like(t, 0.9), "n": np.full_like(t, 0.9)}
    with pytest.raises(MeasureError, match="whole cycles"):
        measure.measure_fm(table, ["p", "n"], FM_WINDOW, TONE_HZ, TONE)


def fm_command(name, track="tail=i"):
    command = ["fm", "--file", name, "--tank", "v(tankp)", "v(tankn)", "--window",
               str(FM_WINDOW[0]), str(FM_WINDOW[1]), "--tone", str(TONE_HZ), str(TONE)]
    return command + ["--track", track]


def test_cli_fm(tmp_path):
    report("FM through the command line")
    table = fm_table(-600e3, tail=1e-6, dt=7e-12)
    write_table(tmp_path / "fm.txt", {"time": table["time"], "v(tankp)": table["p"],
                                      "v(tankn)": table["n"], "i": table["i"]})
    result, figures = run_cli(fm_command("fm.txt"), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain"] == pytest.approx(600e3 / TONE, rel=0.01)
    assert abs(abs(figures["phase_deg"]) - 180) < 1
    assert figures["tail_gain"] == pytest.approx(0.25, rel=0.02)


@pytest.mark.parametrize("case", ["missing file", "garbled", "missing column", "bare track"])
def test_cli_fm_failures(tmp_path, case):
    report(f"FM command line failure: {case}")
    table = fm_table(600e3, tail=1e-6, dt=7e-12)
    write_table(tmp_path / "fm.txt", {"time": table["time"], "v(tankp)": table["p"],
                                      "v(tankn)": table["n"], "i": table["i"]})
    lines = (tmp_path / "fm.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    command = {"missing file": fm_command("absent.txt"),
               "garbled": fm_command("garbled.txt"),
               "missing column": fm_command("fm.txt", track="tail=i(vsensetail)"),
               "bare track": fm_command("fm.txt", track="i")}[case]
    result, _ = run_cli(command, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# Tone near twice the carrier

OFFSET_HZ = 20e6
TAIL_TONE = 1e-6
INJECTION_WINDOW = (20e-9, 20e-9 + 1 / OFFSET_HZ)


def injection_tables(phase, am=0.0, sign=+1, drift=0.0, stop=80e-9, dt=5e-12):
    # Reference and toned tanks; the tone moves the toned run's phase by
    # Re(phase e^(j beat)) and its amplitude by Re(am e^(j beat))
    t = timeline(stop, dt)
    carrier = 2 * np.pi * F0 * t + 2 * np.pi * drift * 30e-9 * (1 - np.exp(-t / 30e-9))
    tone = 2 * F0 + sign * OFFSET_HZ
    beat = 2 * np.pi * tone * t - 2 * carrier
    held = 1.2 * np.sin(carrier)
    moved = 1.2 * (1 + np.real(am * np.exp(1j * beat))) \
        * np.sin(carrier + np.real(phase * np.exp(1j * beat)))
    return ({"time": t, "p": 0.9 + held / 2, "n": 0.9 - held / 2},
            {"time": t, "p": 0.9 + moved / 2, "n": 0.9 - moved / 2}, tone)


def test_injection_pure_pm_gives_equal_sidebands():
    report("phase deviation of 0.02 rad from a tail tone, no AM")
    reference, toned, tone = injection_tables(0.02)
    figures = measure.measure_injection(reference, toned, ["p", "n"], INJECTION_WINDOW,
                                        tone, TAIL_TONE)
    assert figures["carrier_ghz"] == pytest.approx(F0 / 1e9, rel=1e-7)
    assert figures["offset_mhz"] == pytest.approx(OFFSET_HZ / 1e6, rel=1e-3)
    assert figures["beta_rad"] == pytest.approx(0.02, rel=0.01)
    assert figures["conversion_rad_per_a"] == pytest.approx(0.02 / TAIL_TONE, rel=0.01)
    assert figures["pm_sideband_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["upper_dbc"] == pytest.approx(-40.0, abs=0.15)
    assert figures["lower_dbc"] == pytest.approx(-40.0, abs=0.15)
    assert figures["am_sideband_dbc"] < -70
    assert figures["second_harmonic_db"] < -60
    assert figures["amplitude_v"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("sign, upper, lower", [(+1, -34.0, None), (-1, None, -34.0)])
def test_injection_single_sideband_lands_on_its_side(sign, upper, lower):
    report(f"PM and AM that add on one side, tone {'above' if sign > 0 else 'below'} "
           "twice the carrier")
    reference, toned, tone = injection_tables(0.02, am=0.02j, sign=sign)
    figures = measure.measure_injection(reference, toned, ["p", "n"], INJECTION_WINDOW,
                                        tone, TAIL_TONE)
    assert figures["offset_mhz"] == pytest.approx(sign * OFFSET_HZ / 1e6, rel=1e-3)
    assert figures["am_sideband_dbc"] == pytest.approx(-40.0, abs=0.1)
    strong, weak = ("upper_dbc", "lower_dbc") if upper else ("lower_dbc", "upper_dbc")
    assert figures[strong] == pytest.approx(-34.0, abs=0.1)
    assert figures[weak] < -60


def test_injection_cancels_the_carrier_settling():
    report("tail tone beside a carrier that settles by 300 kHz in both runs")
    reference, toned, tone = injection_tables(0.02 * np.exp(1j), drift=300e3)
    figures = measure.measure_injection(reference, toned, ["p", "n"], INJECTION_WINDOW,
                                        tone, TAIL_TONE)
    assert figures["beta_rad"] == pytest.approx(0.02, rel=0.02)


def test_injection_second_harmonic():
    report("a phase that follows the tone's square, 10% of its fundamental")
    t = timeline(80e-9, 5e-12)
    carrier = 2 * np.pi * F0 * t
    tone = 2 * F0 + OFFSET_HZ
    beat = 2 * np.pi * tone * t - 2 * carrier
    held = 1.2 * np.sin(carrier)
    moved = 1.2 * np.sin(carrier + 0.02 * np.cos(beat) + 0.002 * np.cos(2 * beat))
    figures = measure.measure_injection({"time": t, "p": held, "n": 0 * t},
                                        {"time": t, "p": moved, "n": 0 * t}, ["p", "n"],
                                        INJECTION_WINDOW, tone, TAIL_TONE)
    assert figures["second_harmonic_db"] == pytest.approx(-20.0, abs=0.3)


@pytest.mark.parametrize("window, tone, amplitude, message", [
    ((20e-9, 60e-9), 2 * F0 + OFFSET_HZ, TAIL_TONE, "periods of the"),
    (INJECTION_WINDOW, 2 * F0 + OFFSET_HZ, 0.0, "amplitude"),
    (INJECTION_WINDOW, -1.0, TAIL_TONE, "frequency"),
    ((20e-9, 100e-9), 2 * F0 + OFFSET_HZ, TAIL_TONE, "outside the data"),
])
def test_injection_rejects_settings(window, tone, amplitude, message):
    report(f"tail tone setting that must fail: {message}")
    reference, toned, _ = injection_tables(0.02)
    with pytest.raises(MeasureError, match=message):
        measure.measure_injection(reference, toned, ["p", "n"], window, tone, amplitude)


def test_injection_fails_beyond_a_small_signal():
    report("toned run a third of a cycle from the reference")
    reference, _, tone = injection_tables(0.0)
    t = reference["time"]
    late = 1.2 * np.sin(2 * np.pi * F0 * t - 2.1)
    toned = {"time": t, "p": 0.9 + late / 2, "n": 0.9 - late / 2}
    with pytest.raises(MeasureError, match="quarter cycle"):
        measure.measure_injection(reference, toned, ["p", "n"], INJECTION_WINDOW, tone,
                                  TAIL_TONE)


def test_injection_without_oscillation_fails():
    report("toned run that does not oscillate")
    reference, _, tone = injection_tables(0.02)
    t = reference["time"]
    toned = {"time": t, "p": np.full_like(t, 0.9), "n": np.full_like(t, 0.9)}
    with pytest.raises(MeasureError, match="does not oscillate"):
        measure.measure_injection(reference, toned, ["p", "n"], INJECTION_WINDOW, tone,
                                  TAIL_TONE)


def injection_command(reference, toned, tone):
    return ["injection", "--reference", reference, "--toned", toned, "--tank", "v(tankp)",
            "v(tankn)", "--window", str(INJECTION_WINDOW[0]), str(INJECTION_WINDOW[1]),
            "--tone", repr(tone), str(TAIL_TONE)]


def write_injection(folder, dt=7e-12):
    reference, toned, tone = injection_tables(0.02, dt=dt)
    for name, table in (("reference.txt", reference), ("toned.txt", toned)):
        write_table(folder / name, {"time": table["time"], "v(tankp)": table["p"],
                                    "v(tankn)": table["n"]})
    return tone


def test_cli_injection(tmp_path):
    report("tail tone through the command line")
    tone = write_injection(tmp_path)
    result, figures = run_cli(injection_command("reference.txt", "toned.txt", tone), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["beta_rad"] == pytest.approx(0.02, rel=0.01)
    assert figures["upper_dbc"] == pytest.approx(-40.0, abs=0.15)


@pytest.mark.parametrize("case", ["missing file", "garbled", "toned run without the tone"])
def test_cli_injection_failures(tmp_path, case):
    report(f"tail tone command line failure: {case}")
    tone = write_injection(tmp_path)
    lines = (tmp_path / "toned.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    files = {"missing file": ("reference.txt", "absent.txt"),
             "garbled": ("reference.txt", "garbled.txt"),
             "toned run without the tone": ("toned.txt", "toned.txt")}[case]
    result, _ = run_cli(injection_command(*files, tone), tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# Leakage of each block

def leakage_table(whole=-1.0e-6, blocks=(-0.6e-6, -0.3e-6, -0.1e-6)):
    # Supply currents that settle from the operating point's values
    t = timeline(2e-6, 10e-9)
    table = {"time": t, "i(vdd)": np.where(t < 1e-6, 5 * whole, whole)}
    for index, current in enumerate(blocks):
        table[f"i(v{index})"] = np.where(t < 1e-6, 5 * current, current)
    return table


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_leakage_shares_in_either_order(order):
    report(f"three blocks of 0.6, 0.3 and 0.1 uA listed in the order {order}")
    currents = (-0.6e-6, -0.3e-6, -0.1e-6)
    table = leakage_table(blocks=currents)
    labels = ["prescaler", "matrix", "tail"]
    blocks = {labels[k]: f"i(v{k})" for k in order}
    figures = measure.measure_leakage(table, (1.8e-6, 2e-6), "i(vdd)", blocks)
    assert figures["whole_ua"] == pytest.approx(1.0)
    assert figures["sum_ua"] == pytest.approx(1.0)
    assert figures["difference_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["prescaler_ua"] == pytest.approx(0.6)
    assert figures["prescaler_pct"] == pytest.approx(60.0)
    assert figures["matrix_pct"] == pytest.approx(30.0)
    assert figures["tail_ua"] == pytest.approx(0.1)


def test_leakage_keeps_a_block_that_returns_current():
    report("a block that returns 0.1 uA to its supply counts against the sum")
    table = leakage_table(whole=-0.8e-6, blocks=(-0.6e-6, -0.3e-6, 0.1e-6))
    figures = measure.measure_leakage(table, (1.8e-6, 2e-6), "i(vdd)",
                                      {"a": "i(v0)", "b": "i(v1)", "c": "i(v2)"})
    assert figures["c_ua"] == pytest.approx(-0.1)
    assert figures["sum_ua"] == pytest.approx(0.8)
    assert figures["a_pct"] == pytest.approx(75.0)


def test_leakage_difference_from_the_whole():
    report("blocks whose sum misses 10% of the whole")
    table = leakage_table(whole=-1.1e-6)
    figures = measure.measure_leakage(table, (1.8e-6, 2e-6), "i(vdd)",
                                      {"a": "i(v0)", "b": "i(v1)", "c": "i(v2)"})
    assert figures["difference_pct"] == pytest.approx(-100 / 11)


def test_leakage_without_supply_current_fails():
    table = leakage_table(whole=0.0)
    with pytest.raises(MeasureError, match="no supply current"):
        measure.measure_leakage(table, (1.8e-6, 2e-6), "i(vdd)", {"a": "i(v0)"})


def leakage_command(log="run.log", block="a=i(v0)"):
    return ["leakage", "--file", "leakage.txt", "--window", "1.8e-6", "2e-6", "--log", log,
            "--whole", "i(vdd)", "--block", block, "--block", "b=i(v1)"]


def test_cli_leakage(tmp_path):
    report("leakage through the command line")
    write_table(tmp_path / "leakage.txt", leakage_table())
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    result, figures = run_cli(leakage_command(), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["a_ua"] == pytest.approx(0.6)
    assert figures["b_pct"] == pytest.approx(100 / 3, rel=1e-5)


@pytest.mark.parametrize("case", ["transient operating point", "missing log", "bare block",
                                  "missing column"])
def test_cli_leakage_failures(tmp_path, case):
    report(f"leakage command line failure: {case}")
    write_table(tmp_path / "leakage.txt", leakage_table())
    log = "Note: Transient op started\n" if case == "transient operating point" \
        else "Initial Transient Solution\n"
    (tmp_path / "run.log").write_text(log)
    command = {"transient operating point": leakage_command(),
               "missing log": leakage_command(log="absent.log"),
               "bare block": leakage_command(block="i(v0)"),
               "missing column": leakage_command(block="a=i(v9)")}[case]
    result, _ = run_cli(command, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
