"""Known-answer cases for the pulse bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic.injection import (FIT_SPAN, ZERO_ROUNDS, ZERO_SPAN, Response, next_probe, pulse_middle,  # noqa: E402
                             pulse_shift, ring_phase, side_slopes, zero_crossing)

PERIOD = 1.25e-9


def grid(start, count, period=PERIOD):
    return start + period * np.arange(count)


# Shift of the ring after a pulse

def test_shift_late_is_positive():
    quiet = grid(0.1e-9, 8)
    pulsed = quiet + np.r_[np.zeros(3), np.full(5, 37e-12)]
    assert pulse_shift(quiet, pulsed, PERIOD) == pytest.approx(37e-12, abs=1e-15)


def test_shift_early_is_negative():
    quiet = grid(0.1e-9, 8)
    pulsed = quiet - np.r_[np.zeros(3), np.full(5, 52e-12)]
    assert pulse_shift(quiet, pulsed, PERIOD) == pytest.approx(-52e-12, abs=1e-15)


def test_shift_wraps_into_half_a_period():
    quiet = grid(0.1e-9, 8)
    pulsed = quiet + 0.9 * PERIOD
    assert pulse_shift(quiet, pulsed, PERIOD) == pytest.approx(-0.1 * PERIOD, abs=1e-15)


def test_shift_not_settled_fails():
    quiet = grid(0.1e-9, 8)
    pulsed = quiet + np.linspace(0, 200e-12, 8)
    with pytest.raises(ValueError, match="not settled"):
        pulse_shift(quiet, pulsed, PERIOD)


def test_shift_with_too_few_edges_fails():
    quiet = grid(0.1e-9, 3)
    with pytest.raises(ValueError, match="too few"):
        pulse_shift(quiet, quiet, PERIOD)


# Phase of the pulse in the ring's cycle

def test_ring_phase():
    quiet = grid(0.2e-9, 6)
    assert ring_phase(quiet, 0.2e-9 + 2 * PERIOD + 0.3 * PERIOD, PERIOD) == pytest.approx(0.3)


def test_ring_phase_before_any_edge_fails():
    with pytest.raises(ValueError):
        ring_phase(grid(1e-9, 4), 0.5e-9, PERIOD)


# Zero and slope of the phase response

def sawtooth(phases, zero=0.58, beta=0.5, period=PERIOD):
    offset = (np.asarray(phases) - zero + 0.5) % 1.0 - 0.5
    return beta * offset * period


def test_zero_is_the_rising_crossing():
    phases = np.arange(24) / 24
    shifts = sawtooth(phases, zero=0.58, beta=0.5)
    assert zero_crossing(phases, shifts) == pytest.approx(0.58, abs=1e-6)


def test_zero_order_of_points_does_not_matter():
    phases = np.array([0.62, 0.50, 0.54, 0.66])
    shifts = sawtooth(phases, zero=0.57, beta=0.4)
    assert zero_crossing(phases, shifts) == pytest.approx(0.57, abs=1e-6)


def test_response_without_a_rising_zero_fails():
    with pytest.raises(ValueError, match="0 times"):
        zero_crossing([0.1, 0.2, 0.3], [5e-12, 6e-12, 7e-12])


def response_of(phases, shifts):
    return Response(code=0, period=PERIOD, middle=0.0, width=150e-12, phases=list(phases), shifts=list(shifts))


def test_beta_of_a_straight_response():
    phases = 0.58 + np.array([-0.05, -0.02, 0.02, 0.05])
    shifts = 0.45 * (phases - 0.58) * PERIOD
    assert response_of(phases, shifts).beta() == pytest.approx(0.45, rel=1e-6)


def test_beta_of_an_uneven_response_is_the_mean_of_its_sides_wherever_the_points_fall():
    # the zero search puts a point near its zero, here on it
    for phases in (0.58 + np.array([-0.06, -0.03, 0.0, 0.03, 0.06]), 0.58 + np.array([-0.06, -0.04, -0.02, 0.0, 0.03])):
        offsets = (phases - 0.58) * PERIOD
        shifts = np.where(offsets < 0, 0.7 * offsets, 0.2 * offsets)
        assert response_of(phases, shifts).beta() == pytest.approx(0.45, rel=1e-6)


def test_side_slopes_of_a_bent_response_in_both_orders():
    phases = 0.58 + np.array([-0.06, -0.03, 0.03, 0.06])
    offsets = (phases - 0.58) * PERIOD
    for late, early in ((0.7, 0.2), (0.2, 0.7)):
        shifts = np.where(offsets < 0, late * offsets, early * offsets)
        assert side_slopes(phases, shifts, 0.58, PERIOD) == pytest.approx((late, early), rel=1e-6)


def test_side_slopes_need_a_point_on_each_side():
    phases = 0.58 + np.array([-0.06, -0.03, -0.01])
    with pytest.raises(ValueError, match="one of its sides"):
        side_slopes(phases, 0.5 * (phases - 0.58) * PERIOD, 0.58, PERIOD)


def test_side_slopes_leave_out_points_past_the_span():
    phases = 0.58 + np.array([-0.3, -0.03, 0.03, 0.3])
    offsets = (phases - 0.58) * PERIOD
    shifts = np.where(np.abs(offsets) > 0.1 * PERIOD, 0.0, 0.5 * offsets)
    assert side_slopes(phases, shifts, 0.58, PERIOD) == pytest.approx((0.5, 0.5), rel=1e-6)


def test_lock_point_from_the_pulse_middle():
    response = Response(code=0, period=PERIOD, middle=480e-12, width=150e-12,
                        phases=[0.52, 0.60], shifts=[-40e-12, 24e-12])
    zero = 0.52 + 0.08 * 40 / 64
    assert response.zero() == pytest.approx(zero)
    assert 1e12 * response.lock() == pytest.approx(1e12 * (480e-12 - zero * PERIOD))


# Zero search: probes until the rising zero has points on both sides within the fit span

def search(response, guess=0.59):
    """The pulse bench's zero search on a known response, one probe a round."""
    phases = [(guess - ZERO_SPAN) % 1.0, (guess + ZERO_SPAN) % 1.0]
    for _ in range(ZERO_ROUNDS):
        probe = next_probe(phases, response(np.array(phases)), guess)
        if probe is None:
            return np.array(phases), response(np.array(phases))
        phases.append(probe)
    raise AssertionError(f"no settled zero after {ZERO_ROUNDS} rounds: {phases}")


@pytest.mark.parametrize("zero", [0.59, 0.45, 0.72, 0.85, 0.33, 0.02])
def test_search_finds_a_zero_away_from_the_guess(zero):
    phases, shifts = search(lambda p: sawtooth(p, zero=zero, beta=0.5))
    assert zero_crossing(phases, shifts) == pytest.approx(zero, abs=1e-6)
    assert np.mean(side_slopes(phases, shifts, zero, PERIOD)) == pytest.approx(0.5, rel=1e-6)


def test_search_leaves_points_on_both_sides():
    zero = 0.80
    phases, _ = search(lambda p: sawtooth(p, zero=zero, beta=0.4))
    offsets = (phases - zero + 0.5) % 1.0 - 0.5
    near = offsets[np.abs(offsets) <= FIT_SPAN]
    assert np.any(near < 0) and np.any(near > 0) and len(near) >= 3


def test_search_stops_on_two_rising_zeros():
    with pytest.raises(ValueError, match="upwards 2 times"):
        next_probe([0.40, 0.50, 0.60, 0.70], [-1e-11, 1e-11, -1e-11, 1e-11], 0.59)


# Pulse middle and width on a window line

def test_pulse_middle_and_width():
    time = np.linspace(0, 2e-9, 2001)
    line = np.where((time > 0.5e-9) & (time < 0.8e-9), 1.8, 0.0)
    middle, width = pulse_middle(time, line, 1.8)
    assert middle == pytest.approx(0.65e-9, abs=2e-12)
    assert width == pytest.approx(0.3e-9, abs=2e-12)


def test_missing_pulse_fails():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(ValueError, match="no injection pulse"):
        pulse_middle(time, np.zeros_like(time), 1.8)


def sine_response(points=48, beta=0.5, period=1.25e-9):
    phases = np.arange(points) / points
    amplitude = beta * period / (2 * np.pi)
    return phases, amplitude * np.sin(2 * np.pi * (phases - 0.6)), period


def test_corner_follows_the_slope_of_a_sine_response():
    from jolic.injection import lock_range_corners

    phases, shifts, period = sine_response()
    positions, betas, corners, ends = lock_range_corners(phases, shifts, period, 100e6)

    # D = A sin x and beta = 0.5 cos x, so beta = 0.5 sqrt(1 - (2p - 1)^2) across the range
    edge = 0.5e12 * period / (2 * np.pi)
    assert 1e12 * np.array(ends) == pytest.approx([-edge, edge], rel=0.01)
    expected = 0.5 * np.sqrt(1 - (2 * positions - 1) ** 2)
    assert np.max(np.abs(betas - expected)) < 0.04
    assert betas[0] < 0.05 and betas[-1] < 0.05
    assert corners[50] == pytest.approx(-100e6 * np.log(1 - 0.5) / (2 * np.pi), rel=0.05)


def test_corner_fraction_of_a_sine_response():
    from jolic.injection import corner_fraction, lock_range_corners

    phases, shifts, period = sine_response()
    positions, _, corners, _ = lock_range_corners(phases, shifts, period, 100e6)

    # above half the middle corner while beta > 0.2929, so |2p - 1| < 0.810
    fraction, _ = corner_fraction(positions, corners)
    assert fraction == pytest.approx(0.810, abs=0.03)


def test_corner_needs_a_whole_response():
    from jolic.injection import lock_range_corners

    phases, shifts, period = sine_response(points=8)
    with pytest.raises(ValueError):
        lock_range_corners(phases, shifts, period, 100e6)
