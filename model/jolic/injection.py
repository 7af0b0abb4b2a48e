"""Pulse bench: the ring's phase response to one injection pulse, the trim curve and pulse trains."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, measure
from .calibrate import wrap
from .spice import SimulationError, run

# The ring's period after this long lies within a tenth of a fine step of its value at 300 ns at
# every corner (oscillator bench's drift run, band 16); at 60 ns slow still moved 0.2 of a step.
SETTLE_TIME = 80e-9
STEP = 10e-12
WINDOW = 9e-9
TIMING_WINDOW = 2.4e-9
SHIFT_EDGES = 3
PHASES = 24
ZERO_SPAN = 0.04
# The zero search starts at ZERO_GUESS at the lowest width. A width step moves the realigning edge and
# the window's end but not its start, so the window's middle moves half as far as the lock point, and
# the zero, read as the ring's phase at that middle, moves back by as much as the middle.
ZERO_GUESS = 0.25
ZERO_SLOPE = -1.0
# a search step past the outermost point, under two fit spans so that the bracket it closes
# leaves a point within a fit span of the zero; and the most searching rounds a width may take
ZERO_STEP = 0.1
ZERO_ROUNDS = 8
FIT_SPAN = 1 / 16
SAVES = ["v(xring.p0)", "v(xring.p4)", "v(phase0)", "v(ref_in)"]


# Measurement on one pulse against the run without it

def ring_edges(trace):
    """Rising crossings of phase 0 inside the ring, p0 against p4."""
    return measure.rising_edges(trace["time"], trace["v(xring.p0)"] - trace["v(xring.p4)"], 0.0)


def window_line(select):
    """The selected stage's window line, high while its window is open, from the early edge until two
    inverters after the window's end."""
    return f"win{select % 4}"


def pulse_middle(time, line, vdd):
    """Middle and width of the first pulse on a line."""
    rises = measure.rising_edges(time, line, vdd / 2)
    if len(rises) == 0:
        raise ValueError("no injection pulse")
    falls = measure.falling_edges(time, line, vdd / 2)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise ValueError("the injection pulse never ends")
    return 0.5 * (rises[0] + falls[0]), falls[0] - rises[0]


def pulse_shift(quiet, pulsed, period, edges=SHIFT_EDGES):
    """Lasting phase shift of the ring from the last edges of a pulsed run against a quiet one.

    Positive: the pulsed ring's edges come later. The runs start from the same state, so their
    edges pair up one to one.
    """
    count = min(len(quiet), len(pulsed))
    if count < edges + 2:
        raise ValueError(f"{count} ring edges, too few to read a shift")
    difference = np.asarray(pulsed[count - edges:count]) - np.asarray(quiet[count - edges:count])
    if np.ptp(difference) > 0.01 * period:
        raise ValueError(f"the shift is not settled: it moves by {np.ptp(difference) * 1e12:.1f} ps over the last edges")
    return float(wrap(np.mean(difference), period))


def ring_phase(quiet, when, period):
    """Phase of the quiet ring at a time, as a fraction of a period after its last rising crossing."""
    before = np.asarray(quiet)[np.asarray(quiet) <= when]
    if len(before) == 0:
        raise ValueError("no ring edge before the pulse")
    return float(((when - before[-1]) % period) / period)


def zero_crossing(phases, shifts):
    """Phase where the response crosses zero going up, by linear interpolation, from points
    sorted by phase around the period. The stable lock point is the rising zero: a late ring meets the pulse at an
    earlier phase and is moved earlier."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    order = np.argsort(phases)
    # the period closes on itself: the last point is followed by the first, a period later
    phases = np.r_[phases[order], phases[order][0] + 1.0]
    shifts = np.r_[shifts[order], shifts[order][0]]
    found = [index for index in range(len(phases) - 1) if shifts[index] < 0 <= shifts[index + 1]]
    if len(found) != 1:
        raise ValueError(f"the phase response crosses zero upwards {len(found)} times, not once")
    index = found[0]
    fraction = -shifts[index] / (shifts[index + 1] - shifts[index])
    return float((phases[index] + fraction * (phases[index + 1] - phases[index])) % 1.0)


def side_slopes(phases, shifts, zero, period, span=FIT_SPAN):
    """Beta on each side of the zero, as (late, early): a line through the zero fitted to the points
    within span periods on that side. Late is where phase 0 lags its lock point, so the pulse meets
    the ring at an earlier phase."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    offset = wrap((phases - zero) * period, period)
    slopes = []
    for side in (offset < 0, offset > 0):
        near = side & (np.abs(offset) <= span * period + 1e-15)
        if not np.any(near):
            raise ValueError("no point near the zero on one of its sides")
        slopes.append(float(offset[near] @ shifts[near] / (offset[near] @ offset[near])))
    return tuple(slopes)


def next_probe(phases, shifts, guess, span=FIT_SPAN, step=ZERO_STEP):
    """Where the zero search pulses next, as a ring phase, or None when the rising zero is
    bracketed with at least three points within span of it, one on each side.

    Phases are read as offsets from the guess, so a search may pass the end of the period. With
    no rising bracket the zero lies to the left of a point that moves the ring later and to the
    right of one that moves it earlier, so the search steps past the outermost point that way.
    """
    offsets = wrap(np.asarray(phases, dtype=float) - guess, 1.0)
    shifts = np.asarray(shifts, dtype=float)
    order = np.argsort(offsets)
    offsets, shifts = offsets[order], shifts[order]
    rising = [index for index in range(len(offsets) - 1) if shifts[index] < 0 <= shifts[index + 1]]
    if len(rising) > 1:
        raise ValueError(f"the phase response crosses zero upwards {len(rising)} times near the guess")
    if not rising:
        if shifts[0] >= 0:
            return float((guess + offsets[0] - step) % 1.0)
        if shifts[-1] < 0:
            return float((guess + offsets[-1] + step) % 1.0)
        raise ValueError("the phase response has no rising zero between its points")
    index = rising[0]
    zero = offsets[index] + (offsets[index + 1] - offsets[index]) * (-shifts[index]) / (shifts[index + 1] - shifts[index])
    near = np.abs(offsets - zero) <= span
    below = np.count_nonzero(near & (offsets < zero))
    above = np.count_nonzero(near & (offsets >= zero))
    if below and above and below + above >= 3:
        return None
    # the zero itself first, then the side that lacks a point, then the other, then the span's ends
    if below == 0:
        sides = (-span / 2, span / 2)
    elif above == 0:
        sides = (span / 2, -span / 2)
    else:
        sides = (-span / 2, span / 2) if below <= above else (span / 2, -span / 2)
    for target in (zero,) + tuple(zero + side for side in sides) + (zero - 0.9 * span, zero + 0.9 * span):
        if np.min(np.abs(offsets - target)) > span / 4:
            return float((guess + target) % 1.0)
    raise ValueError("the zero search has no free phase left within its fit span")


@dataclass
class Response:
    """Phase response of one code: pulse middles as ring phases, and the shifts they caused."""
    code: int
    period: float
    middle: float
    width: float
    phases: list = field(default_factory=list)
    shifts: list = field(default_factory=list)

    def zero(self):
        return zero_crossing(self.phases, self.shifts)

    def beta(self):
        """Beta: the mean of the slopes on the two sides of the zero. A line fitted through every
        point near the zero moved by a sixth with where the search's points fell, because the
        response bends at its zero."""
        return float(np.mean(self.sides()))

    def sides(self):
        """Beta on the late and the early side of the zero."""
        return side_slopes(self.phases, self.shifts, self.zero(), self.period)

    def lock(self):
        """Ring crossing of phase 0 against the reference pin at the lock point."""
        return float(wrap(self.middle - self.zero() * self.period, self.period))


# Runs

class PulseBench:
    """The ring deck at one set of codes, its settled state, and runs restarted from it."""

    def __init__(self, corner, codes, folder, window=WINDOW):
        self.corner = corner
        self.window = window
        self.codes = dict(codes)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.state = None
        self.quiet = None
        self.period = None
        self.buffer_delay = None
        self.timing = {}

    def deck(self, title, reference, state):
        return decks.ring_deck(self.corner, title, self.codes, reference, state)

    def settle(self, stop=SETTLE_TIME):
        """Run the ring until bias, ring and buffers have settled, and keep every node's voltage."""
        codes = dict(self.codes, inj_en=0)
        deck = decks.ring_deck(self.corner, "jolic settle: ring, bias and buffers", codes,
                               decks.single_reference(self.corner.vdd), None)
        raw = self.folder / "settle.raw"
        run(deck + decks.state_control(stop, STEP, raw), "settle", self.folder)
        self.state = decks.read_state(raw)
        return self.state

    def batch(self, name, runs, saves, reference=None):
        if self.state is None:
            raise SimulationError("the pulse bench has no settled state")
        reference = reference or decks.single_reference(self.corner.vdd)
        deck = self.deck(f"jolic {name}: runs from the settled state", reference, self.state)
        run(deck + decks.batch(runs, saves, self.folder, self.corner.vdd), name, self.folder)
        return [measure.read_raw(self.folder / f"{run_name}.raw") for run_name, *_ in runs]

    def values(self, codes, ref_time=decks.NO_EDGE):
        return decks.parameters({**decks.RING_CODES, **self.codes, **codes}, ref_time)

    def quiet_run(self, window=None):
        """The ring from the settled state with no reference edge: the grid every pulse is read against."""
        window = window or self.window
        trace, = self.batch("quiet", [("quiet", self.values({"inj_en": 0}), window, STEP)], SAVES)
        self.quiet = ring_edges(trace)
        if len(self.quiet) < 6:
            raise SimulationError(f"the settled ring shows {len(self.quiet)} edges in {window * 1e9:.0f} ns")
        self.period = float(np.mean(np.diff(self.quiet[1:])))
        pins = measure.rising_edges(trace["time"], trace["v(phase0)"], self.corner.vdd / 2)
        delays = [pin - self.quiet[self.quiet < pin][-1] for pin in pins if np.any(self.quiet < pin)]
        if not delays:
            raise SimulationError("phase 0 pin never follows the ring")
        self.buffer_delay = float(np.median(delays))
        return self.period

    def tuning(self, fines, window=None):
        """Settled free-running period at each fine code, from the same state."""
        window = window or self.window
        runs = [(f"tune_f{fine:02d}", self.values({"fine": fine, "inj_en": 0}), window, STEP) for fine in fines]
        table = []
        for fine, trace in zip(fines, self.batch("tuning", runs, SAVES)):
            edges = ring_edges(trace)
            edges = edges[edges > window / 2]
            if len(edges) < 3:
                raise SimulationError(f"the ring stopped at fine {fine}")
            table.append((fine, float(np.mean(np.diff(edges)))))
        return table

    def pulse_timing(self, codes, name="timing"):
        """Pulse middle after the reference pin edge, and width, for each width code, on the pulse
        deck (decks.pulse_deck), which needs no settled state. Runs of the same bench that go side
        by side need their own names."""
        line = f"v({window_line(self.codes['sel'])})"
        runs = [(f"{name}_w{code:02d}", self.values({"width": code, "inj_en": 1}, 0.2e-9), TIMING_WINDOW, STEP / 2)
                for code in codes]
        deck = decks.pulse_deck(self.corner, f"jolic {name}: pulse timing", self.codes,
                                decks.single_reference(self.corner.vdd))
        run(deck + decks.batch(runs, ["v(ref_in)", line], self.folder, self.corner.vdd), name, self.folder)
        for code, (run_name, *_) in zip(codes, runs):
            trace = measure.read_raw(self.folder / f"{run_name}.raw")
            pin = measure.rising_edges(trace["time"], trace["v(ref_in)"], self.corner.vdd / 2)
            if len(pin) != 1:
                raise SimulationError(f"{len(pin)} reference edges in the timing run of width {code}")
            middle, width = pulse_middle(trace["time"], trace[line], self.corner.vdd)
            self.timing[code] = (middle - pin[0], width)
        return self.timing

    def responses(self, name, plan):
        """Single pulses: plan is [(width code, ring phase of the pulse middle)]. Returns a Response a code."""
        if self.quiet is None:
            self.quiet_run()
        missing = sorted({code for code, _ in plan} - set(self.timing))
        if missing:
            self.pulse_timing(missing)
        line = f"v(xring.{window_line(self.codes['sel'])})"
        anchor = self.quiet[1]
        runs = []
        for index, (code, phase) in enumerate(plan):
            ref_time = anchor + phase * self.period - self.timing[code][0] - decks.REF_RAMP / 2
            runs.append((f"{name}_{index:02d}", self.values({"width": code, "inj_en": 1}, ref_time), self.window, STEP))
        found = {}
        for (code, _), trace in zip(plan, self.batch(name, runs, SAVES + [line])):
            middle, width = pulse_middle(trace["time"], trace[line], self.corner.vdd)
            pin = measure.rising_edges(trace["time"], trace["v(ref_in)"], self.corner.vdd / 2)[0]
            response = found.setdefault(code, Response(code, self.period, middle - pin, width))
            response.phases.append(ring_phase(self.quiet, middle, self.period))
            response.shifts.append(pulse_shift(self.quiet, ring_edges(trace), self.period))
        return found

    def phase_response(self, code, phases=PHASES):
        """The whole period at one code: every 1/phases of a period."""
        return self.responses(f"prc_w{code:02d}", [(code, index / phases) for index in range(phases)])[code]

    def zero_guesses(self, widths):
        """Where each width's zero search starts: ZERO_GUESS at the lowest width, the others moved by
        ZERO_SLOPE times their window middle's shift from it. Widths not yet timed are timed first."""
        missing = sorted(set(widths) - set(self.timing))
        if missing:
            self.pulse_timing(missing)
        first = self.timing[min(widths)][0]
        return {width: ZERO_GUESS + ZERO_SLOPE * (self.timing[width][0] - first) / self.period for width in widths}

    def zeros(self, codes, guess, span=ZERO_SPAN, rounds=ZERO_ROUNDS, name="zero"):
        """Each code's rising zero: a bracket around the guess (one phase, or one for each code),
        then one probe a round for each code that still needs one (see next_probe), all codes of a
        round in one batch. Each code's search depends only on its own points, so codes may be
        searched in separate calls side by side, each with its own name."""
        guesses = guess if isinstance(guess, dict) else {code: guess for code in codes}
        found = self.responses(f"{name}_a", [(code, (guesses[code] + sign * span) % 1.0)
                                             for code in codes for sign in (-1, 1)])
        for index in range(rounds):
            plan = []
            for code in codes:
                probe = next_probe(found[code].phases, found[code].shifts, guesses[code])
                if probe is not None:
                    plan.append((code, probe))
            if not plan:
                return found
            extra = self.responses(f"{name}_{index + 1}", plan)
            for code, response in extra.items():
                found[code].phases += response.phases
                found[code].shifts += response.shifts
        unsettled = [code for code in codes
                     if next_probe(found[code].phases, found[code].shifts, guesses[code]) is not None]
        if unsettled:
            raise ValueError(f"no settled zero for codes {unsettled} after {rounds} rounds")
        return found


# The corner across the lock range

def lock_range_corners(phases, shifts, period, f_ref, span=FIT_SPAN, points=101):
    """The injection transfer's corner at every detuning the ring can hold, from one whole phase
    response. A detuning D a reference period is held where the response equals D on its rising
    branch, and beta there is the response's local slope, so beta falls to zero at both ends of the
    lock range. Returns the positions in the lock range (0 at its early end, 1 at its late end), beta
    and the corner -f_ref ln(1 - beta) / 2 pi at each, and the range's ends in seconds."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    order = np.argsort(phases)
    phases, shifts = phases[order], shifts[order]
    if np.min(np.diff(phases)) <= 0 or len(phases) < 16:
        raise ValueError("the phase response needs at least 16 distinct phases over the period")

    # rising branch: from the lowest point, forwards around the period, to the highest
    low, high = int(np.argmin(shifts)), int(np.argmax(shifts))
    count = (high - low) % len(phases) + 1
    index = (low + np.arange(count)) % len(phases)
    offsets = (phases[index] - phases[low]) % 1.0 * period
    branch = shifts[index]

    # local slope: a line through the points within span periods on both sides
    wrapped = np.r_[phases - 1.0, phases, phases + 1.0] * period
    around = np.r_[shifts, shifts, shifts]
    slopes = []
    for phase in phases[index] * period:
        near = np.abs(wrapped - phase) <= span * period + 1e-15
        slopes.append(float(np.polyfit(wrapped[near], around[near], 1)[0]))
    slopes = np.clip(np.asarray(slopes), 0.0, None)

    # hold the detuning on a grid and find where the branch first reaches it
    detunings = np.linspace(branch[0], branch[-1], points)
    reached = np.maximum.accumulate(branch)
    at = np.interp(detunings, reached + 1e-18 * np.arange(count), offsets)
    betas = np.interp(at, offsets, slopes)
    corners = -f_ref * np.log(np.clip(1.0 - betas, 1e-9, None)) / (2 * np.pi)
    positions = (detunings - detunings[0]) / (detunings[-1] - detunings[0])
    return positions, betas, corners, (float(branch[0]), float(branch[-1]))


def corner_fraction(positions, corners):
    """Fraction of the lock range where the corner stays above half its value at the range's middle."""
    middle = float(np.interp(0.5, positions, corners))
    return float(np.mean(corners > middle / 2)), middle
