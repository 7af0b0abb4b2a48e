"""Known-answer cases for the loop bench's train scaling of the model's plant."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from jolic.injection import Response  # noqa: E402
from jolic.spice import SimulationError  # noqa: E402
from jolic import calibrate  # noqa: E402
from jolic.model import LoopFilter, simulate  # noqa: E402
from jolic_bench import (TRAIN_PULSES, dither, dither_block, dither_cycle, injection_fit, injection_ratio,  # noqa: E402
                         plant_at, quartered, response_table, settled_stretch, tracked_fine)

PERIOD = 1.25e-9


def measured(beta=0.5, drift=-23.6e-12):
    """A corner's measurements with one straight phase response of slope beta around phase 0.6."""
    phases = 0.6 + np.array([-0.06, -0.02, 0.02, 0.06])
    response = Response(code=1, period=PERIOD, middle=500e-12, width=300e-12, phases=list(phases),
                        shifts=list(beta * (phases - 0.6) * PERIOD))
    return SimpleNamespace(drift_per_code=drift, responses={1: response}, fine=33.5,
                           tuning=[(26, 1.2735e-9), (34, 1.2499e-9), (42, 1.2262e-9)],
                           tdc=SimpleNamespace(lsb=12e-12, zero=-1e-12), bench=SimpleNamespace(period=PERIOD))


def train(gain):
    return {"before": 50e-12, "after": 50e-12 + 2 * gain, "fine_low": 33, "fine_high": 35}


def test_ratio_of_a_train_that_pulls_harder():
    # drift over beta predicts -47.2 ps a code, and the train moved -37.8
    ratio, gain = injection_ratio(measured(), 1, train(-37.8e-12))
    assert 1e12 * gain == pytest.approx(-37.8)
    assert ratio == pytest.approx(47.2 / 37.8, rel=1e-9)


def test_ratio_of_a_train_that_pulls_softer():
    ratio, _ = injection_ratio(measured(), 1, train(-59.0e-12))
    assert ratio == pytest.approx(47.2 / 59.0, rel=1e-9)


def test_step_against_the_drift_fails():
    with pytest.raises(SimulationError, match="against the drift"):
        injection_ratio(measured(), 1, train(30.3e-12))


def test_step_that_did_not_move_fails():
    with pytest.raises(SimulationError, match="against the drift"):
        injection_ratio(measured(), 1, train(0.0))


def scaled(gain):
    corner = measured()
    corner.ratio, _ = injection_ratio(corner, 1, train(gain))
    # the train settled 50 ps late at fine 33, half a code below the centre
    corner.lock = 50e-12 - gain * (33 - corner.fine)
    return plant_at(corner, 1)


def test_plant_beta_and_response_scaled_together():
    plant = scaled(-37.8e-12)
    ratio = 47.2 / 37.8
    assert plant.beta == pytest.approx(0.5 * ratio, rel=1e-9)
    slope = np.polyfit(plant.offsets, plant.shifts, 1)[0]
    assert slope == pytest.approx(-0.5 * ratio, rel=1e-6)


def test_model_holds_still_at_its_settled_point():
    # the loop bench starts the model's step response at the settling run's error and fine code
    plant = scaled(-37.8e-12)
    gains = calibrate.loop_gains(plant)
    settled = calibrate.settling_run(plant, gains, 33.5, 100e-12, 600)
    assert settled["locked"]
    start = settled["settled_error"] - plant.tdc_offset
    errors, codes, _ = simulate(plant, LoopFilter(**gains), 12, start, settled["settled_fine"])
    # it dithers between two half steps (the lock point moves 19 ps a half step here) about where it began
    assert set(codes) <= {34.5, 35.0}
    assert abs(np.mean(errors) - start) < 3e-12
    assert np.ptp(errors) < 20e-12


def synthetic_train(corner, scale, lock, start=-40e-12):
    """A train whose pulses follow e[k+1] = e[k] + scale PRC(e[k] - lock) + D(code), with the fine
    step of the bench's train after TRAIN_PULSES pulses."""
    offsets, shifts = response_table(corner, 1)
    codes = np.array([code for code, _ in corner.tuning], dtype=float)
    drift = 8 * (np.array([period for _, period in corner.tuning]) - PERIOD)
    errors = [start]
    for index in range(2 * TRAIN_PULSES - 1):
        code = 33 if index < TRAIN_PULSES else 35
        at = calibrate.wrap(errors[-1] - lock, PERIOD)
        errors.append(errors[-1] + scale * np.interp(at, offsets, shifts, period=PERIOD) + np.interp(code, codes, drift))
    return {"errors": np.array(errors), "fine_low": 33, "fine_high": 35}


def test_fit_finds_the_trains_scale_and_lock_point():
    corner = measured()
    scale, lock, left = injection_fit(corner, 1, synthetic_train(corner, 1.2, 10e-12))
    assert scale == pytest.approx(1.2, rel=0.01)
    assert lock == pytest.approx(10e-12, abs=0.5e-12)
    assert left < 0.2e-12


def test_fit_leaves_out_the_first_pulse():
    # the buffers' delay still moves at the first pulse; a train disturbed only there fits as before
    corner = measured()
    train = synthetic_train(corner, 0.8, -5e-12)
    train["errors"][0] += 30e-12
    scale, lock, _ = injection_fit(corner, 1, train)
    assert scale == pytest.approx(0.8, rel=0.01)
    assert lock == pytest.approx(-5e-12, abs=0.5e-12)


def test_tuning_reaches_past_the_trains_upper_code():
    from jolic_bench import FINE_STEP, TUNING_SPAN, tuning_extension

    # settled near the top of the table: one code a span beyond it
    assert tuning_extension([14, 22, 30], 29.2) == [29 + TUNING_SPAN]
    assert tuning_extension([26, 34, 42], 33.95) == []
    assert tuning_extension([10, 18, 26], 11.0) == [11 - TUNING_SPAN]
    assert tuning_extension([47, 55, 63], 63 - FINE_STEP) == []


def test_tracked_fine_runs_the_ring_fast_when_it_locks_late():
    # the lock point lies 10 ps after the TDC's zero, so the ring sits 10 ps early and each pulse
    # delays it by 5 ps: the ring must gain 5 ps a period, 0.212 of a code at -23.6 ps a code
    fine = tracked_fine(measured(beta=0.5), 1, 10e-12)
    assert fine == pytest.approx(33.5 + 0.1875, abs=1e-9)
    assert tracked_fine(measured(beta=0.5), 1, -10e-12) == pytest.approx(33.5 - 0.1875, abs=1e-9)


def test_tracked_fine_follows_beta():
    assert tracked_fine(measured(beta=0.25), 1, 10e-12) == pytest.approx(33.5 + 0.125, abs=1e-9)


def test_dither_cycle_of_eighths_of_a_half_step():
    assert dither_cycle(33.5) == 1
    assert dither_cycle(33.0 + 1 / 16) == 8
    assert dither_cycle(33.0 + 2 / 16) == 4
    assert dither_cycle(33.0 + 4 / 16) == 2
    assert dither_cycle(33.0 + 6 / 16) == 4
    # the dither's own codes repeat with that cycle
    codes = dither(33.0 + 6 / 16, 12)
    assert codes[:4] == codes[4:8] == codes[8:12]
    assert sum(codes[:4]) == 4 * 66 + 3


def test_fine_code_in_quarters_of_a_half_step():
    assert quartered(38.93) == 38.875
    assert quartered(38.94) == 39.0
    assert quartered(12.1) == 12.125


def test_dither_block_is_whole_cycles_of_two_periods_or_more():
    assert dither_block(38.0) == 2
    assert dither_block(38.5) == 2
    assert dither_block(38.25) == 2
    assert dither_block(38.125) == 4
    assert dither_block(38.875) == 4


def test_settled_stretch_over_two_blocks_of_a_dither_cycle():
    # a four-period dither cycle repeated, so both blocks agree whatever the cut
    cycle = [-9.5, 0.3, -3.1, -5.5]
    errors = np.array([40.0, 12.0] + cycle * 2 + [-110.0]) * 1e-12
    static, settle = settled_stretch(errors, 10, 4)
    assert static * 1e12 == pytest.approx(-4.45, abs=1e-9)
    assert settle * 1e12 == pytest.approx(0.0, abs=1e-9)


def test_settled_stretch_sees_a_drifting_level():
    errors = np.array([0.0, 0.0, 0.0, 0.0, -3.0, -3.0, -3.0, -3.0, -100.0]) * 1e-12
    static, settle = settled_stretch(errors, 8, 4)
    assert static * 1e12 == pytest.approx(-1.5, abs=1e-9)
    assert settle * 1e12 == pytest.approx(3.0, abs=1e-9)


def test_settled_stretch_needs_two_blocks():
    with pytest.raises(SimulationError):
        settled_stretch(np.zeros(6), 5, 4)
