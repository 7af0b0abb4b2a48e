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
