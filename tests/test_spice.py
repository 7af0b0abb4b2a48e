import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import spice  # noqa: E402


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setattr(spice, "SLOT_POLL", {level: 0.01 for level in spice.SLOT_POLL})
    return monkeypatch


def held_at_once(workers, hold=0.15):
    """Most slots held at the same time when workers threads each take one for hold seconds."""
    lock = threading.Lock()
    state = {"now": 0, "most": 0, "seen": set()}

    def work():
        with spice.slot() as index:
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
                state["seen"].add(index)
            time.sleep(hold)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return state["most"], state["seen"]


def test_slots_bound_the_processes_at_once(slots):
    slots.setenv("JOLIC_SPICE_SLOTS", "2")
    most, seen = held_at_once(6)
    assert most == 2
    assert seen == {0, 1}


def test_one_slot_runs_one_at_a_time(slots):
    slots.setenv("JOLIC_SPICE_SLOTS", "1")
    start = time.monotonic()
    most, _ = held_at_once(3, hold=0.1)
    assert most == 1
    assert time.monotonic() - start >= 0.3


def test_a_slot_is_free_again_after_an_error(slots):
    slots.setenv("JOLIC_SPICE_SLOTS", "1")
    with pytest.raises(RuntimeError):
        with spice.slot():
            raise RuntimeError("the run failed")
    with spice.slot() as index:
        assert index == 0


@pytest.mark.parametrize("value", ["0", "-2", "eight", "1.5"])
def test_a_bad_slot_count_is_an_error(slots, value):
    slots.setenv("JOLIC_SPICE_SLOTS", value)
    with pytest.raises(spice.SimulationError, match="JOLIC_SPICE_SLOTS"):
        spice.slot_count()


def test_an_unknown_priority_is_an_error():
    with pytest.raises(spice.SimulationError, match="priority"):
        spice.set_priority(4)
