"""The decks' pin lists against the subcircuits they instantiate."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jolic import decks  # noqa: E402


def ports(deck, name):
    text = (ROOT / "spice" / deck).read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()


@pytest.mark.parametrize("deck, name, pins", [("jolic_analog.spice", "jolic_analog", decks.analog_pins()),
                                               ("jolic_ring.spice", "jolic_ring", list(decks.RING_PINS))])
def test_deck_pins_follow_the_subcircuit(deck, name, pins):
    assert ports(deck, name) == pins


def test_every_width_bit_reaches_the_pulse_generator():
    bits = decks.VCTL_BITS["width"]
    assert [pin for pin in ports("pulsegen.spice", "pulsegen") if re.fullmatch(r"w\d", pin)] == [f"w{k}" for k in range(bits)]
    assert decks.code_values({"width": (1 << bits) - 1})[f"width{bits - 1}"] == 1


def test_phase_probe_window_is_half_a_period_around_each_edge():
    text = decks.phase_probe([10e-9, 20e-9], 1.25e-9, 1.8, ramp=10e-12)
    window = re.search(r"^vprobe_window probe_window 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(value) * 1e12 for value in window[0::2]]
    levels = [float(value) for value in window[1::2]]
    # each window's middle of ramp to middle of ramp, in ps
    opens = [t + 5 for t, level, after in zip(times, levels, levels[1:]) if level == 0 and after == 1]
    closes = [t + 5 for t, level, after in zip(times, levels, levels[1:]) if level == 1 and after == 0]
    assert opens == pytest.approx([9687.5, 19687.5], abs=1e-6)
    assert closes == pytest.approx([10312.5, 20312.5], abs=1e-6)
    assert "v(ref_in)-0.9)" in text and "v(phase0)-0.9)" in text


def test_probe_error_is_the_mean_of_the_edges_and_leaves_the_state_clean():
    # phase 0 spent 50 ps less above half supply than the pin over four windows: 12.5 ps late
    state = {"probe_ref": 1.25, "probe_phase": 1.2, "probe_window": 0.0, "xring.p0": 1.1}
    error = decks.probe_error(state, 4)
    assert error * 1e12 == pytest.approx(12.5, abs=1e-9)
    assert state == {"xring.p0": 1.1}
