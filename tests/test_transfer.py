"""Known-answer cases for the TDC transfer fit."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic.transfer import fit, in_window, sector, valid  # noqa: E402

PERIOD = 1.25e-9


def vernier(errors, lsb=12e-12, zero=8e-12):
    codes = np.floor((np.asarray(errors) - zero) / lsb + 0.5) + 16
    return np.clip(codes, 0, 32).astype(int)


def test_lsb_and_zero():
    errors = np.arange(24) / 24 * PERIOD - PERIOD / 2
    result = fit(errors, vernier(errors), np.zeros(24), PERIOD)
    assert 1e12 * result.lsb == pytest.approx(12.0, rel=0.01)
    assert 1e12 * result.zero == pytest.approx(8.0, abs=1.0)
    assert result.monotonic and result.signed is True


def test_late_phase_reads_full_scale_and_early_reads_zero():
    errors = np.array([-300e-12, -100e-12, -20e-12, 30e-12, 100e-12, 300e-12])
    codes = vernier(errors)
    assert codes[0] == 0 and codes[-1] == 32
    assert fit(errors, codes, np.zeros(6), PERIOD).signed is True


def test_a_code_that_falls_is_not_monotonic():
    errors = np.array([-100e-12, -50e-12, 0.0, 50e-12, 100e-12])
    codes = np.array([8, 12, 16, 14, 24])
    assert not fit(errors, codes, np.zeros(5), PERIOD).monotonic


def test_wrong_sign_outside_the_range_is_caught():
    errors = np.array([-300e-12, -100e-12, 0.0, 100e-12, 300e-12])
    codes = np.array([32, 8, 16, 24, 0])
    assert fit(errors, codes, np.zeros(5), PERIOD).signed is False


def test_sign_is_not_judged_without_points_past_the_range():
    errors = np.array([-120e-12, -60e-12, 0.0, 60e-12, 120e-12])
    result = fit(errors, vernier(errors), np.zeros(5), PERIOD)
    assert result.signed is None
    assert 1e12 * result.lsb == pytest.approx(12.0, rel=0.01)


def test_too_few_points_inside_fails():
    with pytest.raises(ValueError, match="inside the vernier"):
        fit([-300e-12, 0.0, 300e-12], [0, 16, 32], [0, 0, 0], PERIOD)
    with pytest.raises(ValueError, match="inside the vernier"):
        fit([-300e-12, -50e-12, 50e-12, 300e-12], [0, 12, 20, 32], [0, 0, 0, 0], PERIOD)


def test_falling_code_fails():
    with pytest.raises(ValueError, match="does not rise"):
        fit([-50e-12, 0.0, 50e-12], [20, 16, 12], [0, 0, 0], PERIOD)


def word(taps):
    """A sampled word from a string of taps 0 to 7."""
    return sum(int(bit) << k for k, bit in enumerate(taps))


def ideal_words(errors, zero=8e-12):
    """The word an ideal sampler takes at the reference: tap k is phase k, which rose k T/8 after phase 0."""
    words = []
    for error in errors:
        since = (-(np.asarray(error) - zero)) % PERIOD
        taps = "".join("1" if (since - k * PERIOD / 8) % PERIOD < PERIOD / 2 else "0" for k in range(8))
        words.append(word(taps))
    return words


def test_sector_decode_as_the_logic():
    # phase 0 rose just after the reference: lag sector 0; just before it: -1
    assert sector(word("00001111")) == 0
    assert sector(word("10000111")) == -1
    # the words read at slow before the taps were delay-matched, about 3.5 eighths late
    assert sector(word("11110000")) == -4
    assert not in_window(word("11110000"))
    # a word with a bubble decodes as the logic decodes it, and is flagged
    assert sector(word("11111000")) == -4 and not valid(word("11111000"))
    # phase 0 caught mid-swing at the lead-lag edge reads -1, inside the window
    assert sector(word("10001111")) == -1 and not valid(word("10001111"))
    assert valid(word("00001111")) and valid(word("10000111"))


def test_ideal_sampler_reads_the_window_near_the_zero():
    errors = np.arange(24) / 24 * PERIOD - PERIOD / 2
    assert fit(errors, vernier(errors), ideal_words(errors), PERIOD).windowed


def test_a_sampler_a_twentieth_of_a_period_late_still_reads_the_window():
    errors = np.arange(24) / 24 * PERIOD - PERIOD / 2
    assert fit(errors, vernier(errors), ideal_words(errors + PERIOD / 20), PERIOD).windowed


def test_a_late_sampler_is_caught():
    errors = np.arange(24) / 24 * PERIOD - PERIOD / 2
    late = ideal_words(errors + 3.5 * PERIOD / 8)
    assert not fit(errors, vernier(errors), late, PERIOD).windowed
