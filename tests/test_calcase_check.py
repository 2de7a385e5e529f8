import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import calcase_check


def test_weight_on_prediction_passes():
    found = calcase_check.figures("adc tt: w1_lsb = 263.625, w2_lsb = 128, ramp_error_lsb = 0.8")
    assert calcase_check.judge(found, 1.03) == []


def test_nominal_weight_fails_against_ratio():
    found = calcase_check.figures("w1_lsb = 256\nramp_error_lsb = 0.5\n")
    assert calcase_check.judge(found, 1.03)


def test_ramp_error_too_large_fails():
    found = calcase_check.figures("w1_lsb = 263.7\nramp_error_lsb = 2.5\n")
    assert calcase_check.judge(found, 1.03)


def test_missing_figure_fails():
    assert calcase_check.judge(calcase_check.figures("w1_lsb = 263.7"), 1.03)


def test_garbled_figure_raises():
    with pytest.raises(ValueError):
        calcase_check.figures("w1_lsb = 26x3")
