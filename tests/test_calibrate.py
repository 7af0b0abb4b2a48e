"""Known-answer cases for the calibration's arithmetic."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import calibrate  # noqa: E402
from jolic.injection import Response  # noqa: E402

PERIOD = 1.25e-9


def test_drift_curve_finds_the_code_and_the_gain():
    # 2.5 ps a code faster as the code rises, 1250 ps at code 30
    tuning = [(code, 1.25e-9 - (code - 30) * 2.5e-12) for code in (22, 30, 38)]
    centre, drift, residual = calibrate.drift_curve(tuning, 8, 800e6)
    assert centre == pytest.approx(30.0, abs=1e-6)
    assert 1e12 * drift == pytest.approx(-8 * 2.5, rel=1e-6)
    assert residual < 1e-18


def test_drift_curve_out_of_range_fails():
    tuning = [(code, 1.4e-9 - code * 1e-12) for code in (10, 20, 30)]
    with pytest.raises(ValueError, match="outside 0 to 63"):
        calibrate.drift_curve(tuning, 8, 800e6)


def test_select_moves_the_lock_point_earlier():
    port = {0: 100e-12}
    select, code, miss = calibrate.choose_trim(port, zero=100e-12 - 2 * PERIOD / 8, period=PERIOD)
    assert (select, code) == (2, 0)
    assert miss == pytest.approx(0.0, abs=1e-15)


def test_nearest_code_wins_in_both_orders():
    zero = 0.0
    port = {0: -30e-12, 1: 12e-12, 2: 40e-12}
    assert calibrate.choose_trim(port, zero, PERIOD)[1] == 1
    port = {0: 40e-12, 1: -12e-12, 2: -30e-12}
    assert calibrate.choose_trim(port, zero, PERIOD)[1] == 1


def test_trim_curve_adds_the_start_delay():
    responses = {width: Response(width, PERIOD, 500e-12 + width * 50e-12, 150e-12, [0.5, 0.6], [-20e-12, 20e-12])
                 for width in range(4)}
    timing = {code: (500e-12 + (code % 4) * 50e-12 + (code // 4) * 160e-12, 150e-12) for code in range(16)}
    curve = calibrate.trim_curve(timing, responses, PERIOD)
    assert 1e12 * (curve[5] - curve[1]) == pytest.approx(160.0)
    assert calibrate.monotonic(curve, PERIOD)
    assert 1e12 * calibrate.reach(curve, PERIOD) == pytest.approx(3 * 160 + 3 * 50)


def test_trim_curve_takes_start_delays_from_one_deck():
    # the timing deck's middles sit 7 ps after the ring deck's; only the differences may count
    responses = {width: Response(width, PERIOD, 500e-12 + width * 50e-12, 150e-12, [0.5, 0.6], [-20e-12, 20e-12])
                 for width in range(4)}
    timing = {code: (507e-12 + (code % 4) * 50e-12 + (code // 4) * 160e-12, 150e-12) for code in range(16)}
    curve = calibrate.trim_curve(timing, responses, PERIOD)
    for code in range(4):
        assert curve[code] == pytest.approx(responses[code].lock(), rel=1e-6, abs=0)
    assert 1e12 * (curve[9] - curve[1]) == pytest.approx(320.0)


def test_trim_curve_needs_every_width_step_timed():
    responses = {width: Response(width, PERIOD, 500e-12, 150e-12, [0.5, 0.6], [-20e-12, 20e-12]) for width in range(4)}
    timing = {code: (500e-12, 150e-12) for code in range(4, 16)}
    with pytest.raises(ValueError, match="not timed"):
        calibrate.trim_curve(timing, responses, PERIOD)


def test_a_falling_step_is_not_monotonic():
    curve = {0: 0.0, 1: 20e-12, 2: 10e-12, 3: 30e-12}
    assert not calibrate.monotonic(curve, PERIOD)


def test_step_ratio_of_even_groups_with_a_wider_delay_step():
    # width steps of 15 ps and a start delay of 66 ps, so the step into each group is 21 ps
    curve = {code: (code % 4) * 15e-12 + (code // 4) * 66e-12 for code in range(32)}
    mean = (7 * 66e-12 + 3 * 15e-12) / 31
    assert calibrate.step_ratio(curve, PERIOD) == pytest.approx(21e-12 / mean)


@pytest.mark.parametrize("steps", [(10e-12, 30e-12, 20e-12), (30e-12, 20e-12, 10e-12)])
def test_step_ratio_takes_the_largest_step_wherever_it_lies(steps):
    curve = dict(enumerate(np.cumsum((-200e-12,) + steps)))
    assert calibrate.step_ratio(curve, PERIOD) == pytest.approx(1.5)


def test_step_ratio_runs_across_the_period_wrap():
    curve = {0: 600e-12, 1: -630e-12, 2: -610e-12}
    assert calibrate.step_ratio(curve, PERIOD) == pytest.approx(1.0)


def test_a_curve_that_runs_backwards_gives_a_negative_step_ratio():
    assert calibrate.step_ratio({0: 0.0, 1: 20e-12, 2: 10e-12, 3: 30e-12}, PERIOD) < 0
    assert calibrate.step_ratio({0: 30e-12, 1: 20e-12, 2: 10e-12}, PERIOD) == pytest.approx(-1.0)


def test_response_plant_follows_its_curve():
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 25, endpoint=False)
    shifts = -0.5 * offsets
    plant = calibrate.plant_for(100e6, 8, [0, 63], [0.0, 0.0], 0.5, 12e-12, 0.0, 50e-12, (offsets, shifts))
    assert plant.next_error(50e-12 + 40e-12, 31.0) == pytest.approx(50e-12 + 20e-12, abs=1e-15)
    assert plant.next_error(50e-12 - 40e-12, 31.0) == pytest.approx(50e-12 - 20e-12, abs=1e-15)


def test_a_period_that_grows_with_the_code_fails():
    tuning = [(code, 1.25e-9 + (code - 30) * 2.5e-12) for code in (22, 30, 38)]
    with pytest.raises(ValueError, match="does not fall"):
        calibrate.drift_curve(tuning, 8, 800e6)
