# Closed-loop bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import closed_loop  # noqa: E402
from benches.closed_loop import Settings, nearest_code, read_trace  # noqa: E402
from model.oscillator import ModelError  # noqa: E402

TT_HZ = [2.713e9, 2.629e9, 2.548e9, 2.475e9, 2.395e9, 2.321e9, 2.247e9, 2.175e9]


def trace_text(counts=(104, 101, 97, 94, 91, 88, 85, 82), done=1, error=0, code=3):
    lines = ["# time_ns event value", "4.004 code 3", "4.004 done 0", "4.004 error 0",
             "4.004 prescaler_en 0", "66.5 code 0", "66.5 prescaler_en 1"]
    time = 200.0
    for index, count in enumerate(counts):
        lines += [f"{time:.3f} window 1", f"{time + 625:.3f} window 0",
                  f"{time + 720:.3f} count {index} {count}"]
        if index < len(counts) - 1:
            lines.append(f"{time + 720:.3f} code {index + 1}")
        time += 860
    lines += [f"{time:.3f} code {code}", f"{time:.3f} done {done}",
              f"{time:.3f} error {error}", f"{time:.3f} prescaler_en 0"]
    return "\n".join(lines) + "\n"


# Settings of vco_cal

def test_default_window_gives_the_default_counts():
    default = Settings.scaled(32e6, 32, 128)
    assert (default.target, default.tolerance, default.count_min, default.count_max) == \
        (610, 15, 480, 760)


def test_short_window_scales_the_counts():
    short = Settings.scaled(2.0 ** 26, 8, 40)
    assert (short.target, short.tolerance, short.count_min, short.count_max) == (91, 2, 72, 113)
    assert short.window_s == pytest.approx(596.05e-9, rel=1e-5)


def test_settle_must_outlast_the_count_clear():
    with pytest.raises(ModelError, match="settle"):
        Settings.scaled(64e6, 4, 40)


def test_count_at_the_target_frequency():
    short = Settings.scaled(64e6, 8, 40)
    assert short.count(2.44e9) == pytest.approx(95.3125)
    assert short.count(2.44e9 * 1.1) == pytest.approx(95.3125 * 1.1)


def test_stop_time_covers_eight_codes():
    short = Settings.scaled(64e6, 8, 40)
    times = short.times()
    assert times["ref_period"] == 15.625e-9
    assert times["start_time"] < times["stop_time"]
    assert times["stop_time"] > times["start_time"] + 8 * 55 * 15.625e-9


def test_parameters_name_every_override():
    assert set(Settings.scaled(64e6, 8, 40).parameters()) == {
        "SETTLE_CYCLES", "WINDOW_CYCLES", "TARGET", "TOLERANCE", "COUNT_MIN", "COUNT_MAX"}


# Nearest code

def test_nearest_code_of_the_tt_frequencies():
    assert nearest_code(TT_HZ) == 3


def test_nearest_code_keeps_the_lower_on_a_tie():
    tie = [2.5e9, 2.45e9, 2.43e9, 2.3e9, 2.2e9, 2.1e9, 2.0e9, 1.9e9]
    assert nearest_code(tie) == 1
    assert nearest_code(list(reversed(tie))) == 5


# Trace of the calibration

def test_trace_gives_counts_windows_and_outputs(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text())
    trace = read_trace(path)
    assert trace.counts == {0: 104, 1: 101, 2: 97, 3: 94, 4: 91, 5: 88, 6: 85, 7: 82}
    assert len(trace.windows) == 8
    assert trace.windows[0] == pytest.approx((200e-9, 825e-9))
    assert trace.windows[1][0] == pytest.approx(1060e-9)
    assert (trace.code, trace.done, trace.error, trace.prescaler_en) == (3, 1, 0, 0)


def test_trace_reads_a_raised_error(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(error=1, code=3))
    assert read_trace(path).error == 1


def test_trace_without_done_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(done=0))
    with pytest.raises(ModelError, match="never raised done"):
        read_trace(path)


def test_trace_missing_a_code_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(counts=(104, 101, 97, 94, 91, 88, 85)))
    with pytest.raises(ModelError, match="counts codes"):
        read_trace(path)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text().replace("count 2 97", "count 2 x7"))
    with pytest.raises(ModelError, match="not understood"):
        read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ModelError, match="not written"):
        read_trace(tmp_path / "absent.txt")


# Code pins and count windows

def test_driven_code_reads_the_pins_least_bit_first():
    table = {"v(b0)": np.array([0.0, 1.8]), "v(b1)": np.array([1.8, 0.0]),
             "v(b2)": np.array([0.0, 1.8])}
    assert closed_loop.driven_code(table, 1.8) == 5


def test_window_readings_count_div_and_read_the_tank():
    t = np.arange(0, 1e-6, 2e-12)
    f = 2.4e9
    table = {"time": t, "v(tankp)": 0.6 * np.sin(2 * np.pi * f * t),
             "v(tankn)": -0.6 * np.sin(2 * np.pi * f * t),
             "v(div)": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * f / 16 * t + 0.1))}
    windows = [(100e-9, 500e-9)] * 8
    readings = closed_loop.window_readings(table, windows, 1.8)
    frequency, edges = readings[0]
    assert frequency == pytest.approx(f, rel=1e-4)
    assert edges == 60


# The top that ngspice loads

def test_top_compiles_with_the_short_settings(tmp_path):
    program = closed_loop.compile_bench(
        "cal_cosim", tmp_path,
        sources=[ROOT / "rtl" / "cal_cosim.sv", ROOT / "rtl" / "vco_cal.sv"],
        parameters=Settings.scaled(64e6, 8, 40).parameters())
    assert program.is_file()


def test_top_with_an_unknown_parameter_fails(tmp_path):
    with pytest.raises(closed_loop.CalibrationError):
        closed_loop.compile_bench(
            "cal_cosim", tmp_path,
            sources=[ROOT / "rtl" / "cal_cosim.sv", ROOT / "rtl" / "vco_cal.sv"],
            parameters={"WINDOW": 40})


def test_reference_edges_add_up_to_the_period_exactly():
    period = 1 / closed_loop.REF_HZ
    edge = closed_loop.REF_EDGE
    assert period / 2 + edge + (period / 2 - edge) == period
    assert 246 * period + edge - edge == 246 * period
