"""Deck plumbing for the benches: the corner from the sign-off tool, kit cells, ngspice runs."""

import fcntl
import os
import random
import re
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    pass


# Every ngspice process of every bench takes one of a machine-wide set of slots, one a core, so that
# the benches that the sign-off runs side by side, each with its own pool of runs, never hold more
# processes than there are cores. Twelve copies of one ring-deck run (the model bench's tuning deck
# at typical, three 9 ns runs) on the eight cores here each took 1.36 times the CPU of one run alone,
# and sixteen 1.51 times, while eight took 1.06 times.
# JOLIC_SPICE_SLOTS overrides the count. A slot is a lock on a file, so a process that dies frees it.
# A waiting run looks for a free slot more often the longer its bench's chain of runs, so the loop
# bench, whose transistor run comes last and sets when CI ends, takes a freed slot first, then the
# model bench, and the short benches fill the cores that are left.
SLOT_DIR = Path(tempfile.gettempdir()) / f"jolic-spice-slots-{os.getuid()}"
SLOT_POLL = {0: 0.5, 1: 0.25, 2: 0.06, 3: 0.03}
PRIORITY = 1


def set_priority(level):
    """The calling bench's claim on freed slots, 0 (last) to 3 (first)."""
    global PRIORITY
    if level not in SLOT_POLL:
        raise SimulationError(f"slot priority {level} is not one of {sorted(SLOT_POLL)}")
    PRIORITY = level


def slot_count():
    named = os.environ.get("JOLIC_SPICE_SLOTS", "")
    if named:
        if not named.isdigit() or int(named) < 1:
            raise SimulationError(f"JOLIC_SPICE_SLOTS must be a positive whole number, not {named!r}")
        return int(named)
    return len(os.sched_getaffinity(0))


@contextmanager
def slot():
    """Hold one of the machine's ngspice slots for the length of the block; wait while all are held."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in random.sample(range(count), count):
            handle = os.open(SLOT_DIR / str(index), os.O_CREAT | os.O_RDWR, 0o600)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                os.close(handle)
            return
        time.sleep(SLOT_POLL[PRIORITY] * (0.5 + random.random()))


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the sign-off tool: missing " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), folder)


def kit_cells(folder, names):
    """Copy the named standard cells out of the kit into the run folder."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / KIT_CELLS
    text = source.read_text()
    lines = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"kit cell {name} not found in {source}")
        lines.append(match.group(0))
    path = Path(folder) / "kit_cells.spice"
    text = "* copied from the kit at run time\n" + "\n".join(lines) + "\n"
    # Decks are built while other runs of the same bench read this file, so it is written whole
    # under another name and renamed, and left alone when it already holds the same cells.
    if not path.exists() or path.read_text() != text:
        partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text(text)
        os.replace(partial, path)
    return path


def includes(corner, *decks):
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {kit_cells(corner.folder, ['sky130_fd_sc_hd__buf_2'])}"]
    lines += [f".include {ROOT / 'spice' / deck}" for deck in decks]
    # Gear, because trap rings after a code line switches a capacitor and then fails its last step.
    # KLU, because it solves the chip deck about 1.8 times and the ring deck 1.3 to 2 times faster than
    # Sparse 1.3, ngspice's default, with the same steps and edges within a femtosecond (fast corner).
    lines.append(".option num_threads=1 method=gear klu")
    return "\n".join(lines)


def run(deck, name, folder):
    """Run one deck in batch mode; the raw file is written by the deck's own control block."""
    folder = Path(folder)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle, slot():
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
             and "error=" not in line.lower()]
    if status != 0 or fatal:
        raise SimulationError(f"ngspice failed on {path} (exit {status}): " + "; ".join(fatal[:3]))
    return text
