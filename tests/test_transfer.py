"""Known-answer cases for the TDC transfer fit."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic.transfer import fit  # noqa: E402

PERIOD = 1.25e-9


def vernier(errors, lsb=12e-12, zero=8e-12):
    codes = np.floor((np.asarray(errors) - zero) / lsb + 0.5) + 16
    return np.clip(codes, 0, 32).astype(int)


def test_lsb_and_zero():
    errors = np.arange(24) / 24 * PERIOD - PERIOD / 2
    result = fit(errors, vernier(errors), np.zeros(24), PERIOD)
    assert result.lsb == pytest.approx(12e-12, rel=0.05)
    assert result.zero == pytest.approx(8e-12, abs=3e-12)
    assert result.monotonic and result.signed


def test_late_phase_reads_full_scale_and_early_reads_zero():
    errors = np.array([-300e-12, -100e-12, -20e-12, 30e-12, 100e-12, 300e-12])
    codes = vernier(errors)
    assert codes[0] == 0 and codes[-1] == 32
    assert fit(errors, codes, np.zeros(6), PERIOD).signed


def test_a_code_that_falls_is_not_monotonic():
    errors = np.array([-100e-12, -50e-12, 0.0, 50e-12, 100e-12])
    codes = np.array([8, 12, 16, 14, 24])
    assert not fit(errors, codes, np.zeros(5), PERIOD).monotonic


def test_wrong_sign_outside_the_range_is_caught():
    errors = np.array([-300e-12, -100e-12, 0.0, 100e-12, 300e-12])
    codes = np.array([32, 8, 16, 24, 0])
    assert not fit(errors, codes, np.zeros(5), PERIOD).signed


def test_too_few_points_inside_fails():
    with pytest.raises(ValueError, match="inside the vernier"):
        fit([-300e-12, 0.0, 300e-12], [0, 16, 32], [0, 0, 0], PERIOD)


def test_falling_code_fails():
    with pytest.raises(ValueError, match="does not rise"):
        fit([-50e-12, 0.0, 50e-12], [20, 16, 12], [0, 0, 0], PERIOD)
