# Trim bench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import trim  # noqa: E402
from model.oscillator import ModelError  # noqa: E402

TT_HZ = [2.713e9, 2.629e9, 2.548e9, 2.475e9, 2.395e9, 2.321e9, 2.247e9, 2.175e9]


def test_error_pct_of_a_good_calibration():
    assert trim.error_pct(TT_HZ, 3, 1) == pytest.approx(100 * 0.035e9 / 2.44e9)


def test_error_pct_takes_the_loaded_code():
    assert trim.error_pct(TT_HZ, 2, 1) == pytest.approx(100 * 0.108e9 / 2.44e9)


def test_missing_done_fails():
    with pytest.raises(ModelError, match="never raised done"):
        trim.error_pct(TT_HZ, 3, 0)


def test_calibration_outside_the_band_fails_both_rows(tmp_path):
    # Every code at least 13% below the target: vco_cal raises error and
    # loads its reset code, and both the error flag and the distance fail
    low_band = [f * 0.85 for f in TT_HZ]
    code, error, done = trim.run_calibration(low_band, tmp_path)
    assert done == 1
    assert error == 1
    assert trim.error_pct(low_band, code, done) > 2.5
