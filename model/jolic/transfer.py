"""TDC bench: the vernier code and the sampled phase against the port-to-port phase error."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, measure
from .injection import wrap
from .spice import SimulationError, run

POINTS = 16
# each run ends this long after its reference edge: the done strobe came 2.3 ns after it at tt
# and 3.1 ns at slow, and a fixed 5.2 ns window lost the strobe of the later edges at slow
AFTER_EDGE = 4.2e-9
FIRST = 0.6e-9
LAST = 1.9e-9
# errors of the short transfer, around a zero near port alignment and past both ends of the range
NEAR_ERRORS = (-300e-12, -200e-12, -120e-12, -60e-12, 0.0, 60e-12, 120e-12, 200e-12, 300e-12)
# the five inside the range, where only the LSB, the zero and the window are wanted
INSIDE_ERRORS = NEAR_ERRORS[2:-2]
STEP = 10e-12
# the chip deck runs at least this long, a whole number of ring periods so that the ring's phase
# is kept, from the ring's state before its own state is kept. The TDC and the prescaler are not
# in the ring's state, and the operating point takes gmin stepping to find them (the settle took
# 99 s at typical). A start without the operating point (uic) took 27 s, but the TDC's power-up
# from 0 V moved the ring's phase by 17 ps, the zero by 6 ps and the sampled word out of its window,
# with or without a conversion before the state was kept.
SETTLE = 3e-9
STAGES = 32
MIDDLE = 16


@dataclass
class Transfer:
    """Vernier fit over its linear range and the whole-period points behind it."""
    errors: np.ndarray
    codes: np.ndarray
    words: np.ndarray
    period: float
    lsb: float
    zero: float
    monotonic: bool
    signed: bool | None
    # the sampled word reads phase 0 inside the residue's window at every point within T/16 of the zero
    windowed: bool
    # the chip deck's own settled state that every run started from, for later chip decks
    state: dict = None

    def span(self):
        return STAGES * self.lsb


def sector(word):
    """Lag sector of phase 0 that the logic decodes from a sampled word (bit k is tap k), as
    rtl/tdc_decode.sv does: the tap sector s where the reference fell, from the count of taps 0 to
    3 and the level of tap 0, and the lag sector ~s on three bits, so 0 is a lag of 0 to T/8 and -1
    a lead of 0 to T/8. A word with a bubble decodes the same way (the logic only flags it), which
    puts a one-tap bubble at a sector's edge into one of its two neighbours."""
    bits = [(int(word) >> k) & 1 for k in range(8)]
    low = sum(bits[:4])
    tap_sector = (low - 1) % 8 if bits[0] else 7 - low
    inverted = ~tap_sector & 0b111
    return inverted - 8 if inverted & 0b100 else inverted


def valid(word):
    """False for a word that the logic flags as a bubble: taps 4 to 7 not the complement of taps 0
    to 3, or taps 0 to 3 not a Johnson code."""
    bits = [(int(word) >> k) & 1 for k in range(8)]
    johnson = sum((bit if bits[0] else 1 - bit) << k for k, bit in enumerate(bits[:4]))
    return bits[4:] == [1 - bit for bit in bits[:4]] and johnson in (0b0001, 0b0011, 0b0111, 0b1111)


def sampled_word(trace, index, vdd):
    """The sampled word (bit k is ph k) that a trace holds at one time point."""
    return sum(int(trace[f"v(ph{tap})"][index] > vdd / 2) << tap for tap in range(8))


def in_window(word):
    """True when the logic reads the vernier's residue from this word: lag sector 0 or -1."""
    return sector(word) in (0, -1)


def fit(errors, codes, words, period):
    """LSB and zero of the vernier from the points inside its range, and its checks.

    Monotonic: inside the range the code never falls as the error grows. Signed: a phase 0 that
    lags by more than the range reads full scale and one that leads reads zero (None without a
    point past the range on both sides).
    """
    errors = wrap(errors, period)
    codes = np.asarray(codes)
    inside = (codes > 0) & (codes < STAGES)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"{np.count_nonzero(inside)} points inside the vernier's range, at least 3 needed")
    gain, intercept = np.polyfit(errors[inside], codes[inside], 1)
    if gain <= 0:
        raise ValueError("the vernier code does not rise with the error")
    lsb = 1.0 / gain
    zero = (MIDDLE - intercept) / gain
    order = np.argsort(errors[inside])
    monotonic = bool(np.all(np.diff(codes[inside][order]) >= 0))
    near = np.abs(wrap(errors - zero, period)) < period / 4
    late = near & (wrap(errors - zero, period) > (MIDDLE + 1) * lsb)
    early = near & (wrap(errors - zero, period) < -(MIDDLE + 1) * lsb)
    # None where no point lies past the range on one side, so the check was not made
    signed = bool(np.all(codes[late] == STAGES) and np.all(codes[early] == 0)) if late.any() and early.any() else None
    # the sampled word must put phase 0 in the residue's window wherever it lies well inside it
    inner = np.abs(wrap(errors - zero, period)) <= period / 16
    windowed = bool(np.count_nonzero(inner) > 0 and all(in_window(word) for word in np.asarray(words)[inner]))
    return Transfer(errors, codes, np.asarray(words), period, float(lsb), float(zero), monotonic, signed,
                    windowed)


def whole_period(period, points=POINTS):
    """Reference edge times a fraction of the ring period apart, over a whole period."""
    return [FIRST + index * period / points for index in range(points)]


def near_zero(phase0, period, errors=NEAR_ERRORS):
    """Reference edge times that put the error, port to port, at each of errors, from the phase 0
    pin edges that the settled ring gives without a reference."""
    phase0 = np.asarray(phase0, dtype=float)
    times = []
    for error in errors:
        candidates = phase0 - error - decks.REF_RAMP / 2
        inside = candidates[(candidates >= FIRST) & (candidates <= LAST)]
        if len(inside) == 0:
            raise ValueError(f"no phase 0 edge puts an error of {error * 1e12:.0f} ps inside the window")
        times.append(float(inside[0]))
    return times


def measure_transfer(corner, codes, state, period, folder, times=None, processes=1):
    """One reference edge a run at each of times (default: over a whole period), from the settled
    state, the runs dealt out over processes ngspice processes.

    The deck is the whole of jolic_analog with injection and the prescaler off, so the ring runs
    free and the error is read port to port: phase 0 pin against the reference pin. It first runs
    from the ring's state to a state of its own, which every run then starts from.
    """
    times = whole_period(period) if times is None else times
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = dict(codes, inj_en=0, pre_en=0)
    settle = decks.chip_deck(corner, "jolic tdc settle: the chip deck from the ring's state", codes,
                             decks.single_reference(corner.vdd), state)
    stop = np.ceil(SETTLE / period) * period
    run(settle + decks.state_control(stop, STEP, folder / "settle.raw"), "settle", folder)
    state = decks.read_state(folder / "settle.raw")
    deck = decks.chip_deck(corner, "jolic tdc transfer", codes, decks.single_reference(corner.vdd),
                           state, own_state=True)
    saves = ["v(ref_in)", "v(phase0)", "v(done)"] + [f"v(th{k})" for k in range(STAGES)] + [f"v(ph{k})" for k in range(8)]
    codes = {**decks.RING_CODES, "pre_en": 0, **codes}
    runs = [(f"tdc_{index:02d}", decks.parameters(codes, time), time + AFTER_EDGE, STEP)
            for index, time in enumerate(times)]
    with ThreadPoolExecutor(max_workers=processes) as pool:
        done = [pool.submit(run, deck + decks.batch(runs[part::processes], saves, folder, corner.vdd), f"tdc{part}",
                            folder) for part in range(processes)]
        for job in done:
            job.result()

    errors, found, words = [], [], []
    half = corner.vdd / 2
    for name, *_ in runs:
        trace = measure.read_raw(folder / f"{name}.raw")
        pin = measure.rising_edges(trace["time"], trace["v(ref_in)"], half)
        phase0 = measure.rising_edges(trace["time"], trace["v(phase0)"], half)
        done = measure.rising_edges(trace["time"], trace["v(done)"], half)
        if len(pin) != 1 or len(phase0) < 2 or len(done) < 1:
            raise SimulationError(f"{name}: {len(pin)} reference edges, {len(phase0)} phase 0 edges, "
                                  f"{len(done)} done strobes")
        errors.append(float(measure.phase_error(pin, phase0, period)[0]))
        found.append(sum(int(trace[f"v(th{k})"][-1] > half) for k in range(STAGES)))
        words.append(sampled_word(trace, -1, corner.vdd))
    if np.any(np.isnan(errors)):
        raise SimulationError("a reference edge had no phase 0 edge within a period")
    result = fit(errors, found, words, period)
    result.state = state
    return result
