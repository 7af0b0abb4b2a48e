#!/usr/bin/env python3
"""Model and loop benches: block measurements at the corner, calibration, model, transistor loop."""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import calibrate, decks, injection, measure, noise, transfer  # noqa: E402
from jolic.model import LoopFilter, simulate, tracking_bandwidth  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment, run, set_priority  # noqa: E402

F_REF = 100e6
N_MULT = 8
F_TARGET = F_REF * N_MULT
PERIOD = 1.0 / F_TARGET
SCAN_WINDOW = 10e-9
SCAN_OFFSETS = (-4, 0, 4, 8)
BAND0_PERIOD = 0.917e-9
BAND_STEP = 0.0866e-9
TUNING_SPAN = 8
NEAR_ZERO = (-0.15, -0.1, -0.06, 0.06, 0.1, 0.15)
# the model bench's whole-period response runs in this many ngspice processes beside the pulse train
WIDEN_PARTS = 2
TRAIN_PULSES = 7
FINE_STEP = 2
INITIAL_ERROR = 100e-12
SETTLING_CYCLES = 600
REFERENCE_STEP = 100e-12
# ring-deck prelock: each try runs settling edges after its fine change, then a block of whole
# dither cycles whose mean residue decides whether the next try moves the fine code
PRELOCK_SETTLE = 3
PRELOCK_TRIES = 4
# the fine code in quarters of a half step, so that a dither cycle is at most four periods; a
# quarter moved the settled phase by 4.1 to 5.9 ps in the CI run of commit 12ce816, under half a
# vernier step at every corner
PRELOCK_QUARTERS = 4
# the ring deck's locked run ends this long after its last edge, with the pulse over and the pin low
PRELOCK_TAIL = 3e-9
START_EDGES = 3
START_FIRST = 1.2e-9
START_SPACING = 1.2e-9
START_HIGH = 0.5e-9
# the settled stretch before the step is two blocks, and the two means must agree this closely
SETTLED_WITHIN = 2e-12
STEP_EDGES = 5
# the logic updates its codes this long after a reference pin edge
CODE_DELAY = 0.3e-9
# and its code lines have settled this long after the edge
CODE_SETTLED = 1e-9
# The chip deck's co-simulated logic holds ngspice near 5 ps steps, where the ring deck runs at its
# 10 ps limit, and at 10 ps the ring runs about 0.08 % slow: 18 ps of lock level at fast. The prelock
# and the transistor run therefore both step at 5 ps, so that a residue centred on the ring deck
# stays centred on the chip deck.
LOOP_STEP = 5e-12
WIDTH_CODES = 1 << decks.VCTL_BITS["width"]
STARTED = time.monotonic()


def emit(name, value, unit=""):
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""), flush=True)


LAST_STAGE = [STARTED, 0.0]


def stage(name):
    """A comment line with the wall and CPU time that a stage took on its own, and the bench's
    running totals, for the record. Stages that run side by side share one line."""
    now, cpu = time.monotonic(), cpu_seconds()
    print(f"# stage {name}: {now - LAST_STAGE[0]:.0f} s wall and {cpu - LAST_STAGE[1]:.0f} s CPU on its own; "
          f"bench so far {now - STARTED:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    LAST_STAGE[:] = [now, cpu]


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def peak_memory_mb():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


# Bands

def band_scan(corner, folder, target=F_TARGET):
    """Free-running frequency at both fine ends of a few bands, each run from a cold start, and a
    fit of the period as a straight line in band and fine code, which is how the ring's load adds up.
    The bands scanned lie around the band that holds the target at typical."""
    centre = int(round((1.0 / target - BAND0_PERIOD) / BAND_STEP))
    bands = sorted({min(31, max(0, centre + offset)) for offset in SCAN_OFFSETS})
    settings = [(band, fine) for band in bands for fine in (0, 63)]
    codes = {"coarse": 0, "fine": 0, "sel": 0, "width": 0, "inj_en": 0, "bias_en": 1}
    deck = decks.ring_deck(corner, "jolic band scan: cold starts at both fine ends", codes,
                           decks.single_reference(corner.vdd))
    window = SCAN_WINDOW * F_TARGET / target
    runs = [(f"scan_b{band:02d}_f{fine:02d}", decks.parameters(dict(codes, coarse=band, fine=fine)),
             window, 20e-12) for band, fine in settings]
    # two ngspice processes, each with half the bands in its own folder
    halves = [Path(folder) / f"scan{half}" for half in range(2)]
    for half in halves:
        half.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(run, deck + decks.batch(runs[half::2], ["v(xring.p0)", "v(xring.p4)"], halves[half],
                                                    corner.vdd), "scan", halves[half]) for half in range(2)]
        for job in done:
            job.result()
    rows = []
    for index, ((band, fine), (name, *_)) in enumerate(zip(settings, runs)):
        edges = injection.ring_edges(measure.read_raw(halves[index % 2] / f"{name}.raw"))
        edges = edges[edges > 0.3 * window]
        if len(edges) < 3:
            raise SimulationError(f"the ring does not run at band {band}, fine {fine}")
        rows.append((band, fine, float(np.mean(np.diff(edges)))))
    matrix = np.array([[1.0, band, fine] for band, fine, _ in rows])
    periods = np.array([period for *_, period in rows])
    fit, *_ = np.linalg.lstsq(matrix, periods, rcond=None)
    worst = float(np.max(np.abs(matrix @ fit - periods) / periods))
    bands = {band: (1.0 / (fit[0] + fit[1] * band), 1.0 / (fit[0] + fit[1] * band + fit[2] * 63)) for band in range(32)}
    return bands, fit, worst


def tuning_extension(codes, fine):
    """Fine codes to add so that the tuning table reaches half a span past the settled code and past
    the pulse train's upper code on either side."""
    low, high = int(np.floor(fine)) - TUNING_SPAN // 2, int(np.floor(fine)) + FINE_STEP + TUNING_SPAN // 2
    extra = []
    if low < min(codes):
        extra.append(max(0, int(round(fine)) - TUNING_SPAN))
    if high > max(codes):
        extra.append(min(63, int(round(fine)) + TUNING_SPAN))
    return sorted(set(extra) - set(codes))


# Block measurements at the corner

class Measurements:
    """Everything the calibration and the model take from the transistors at one corner."""

    def __init__(self, corner, target=F_TARGET):
        self.corner = corner
        self.folder = corner.folder
        self.target = target

    def take(self, tdc_points="inside", codes_timed=range(WIDTH_CODES), tuning_too=True):
        """tdc_points: the TDC transfer's points, "whole" (over a period), "near" (nine around its
        zero, past both ends of its range), "inside" (five within it) or None for no transfer."""
        corner = self.corner
        self.bands, self.band_fit, self.band_residual = band_scan(corner, self.folder, self.target)
        table = [(band, fine, frequency) for band, ends in self.bands.items() for fine, frequency in zip((0, 63), ends)]
        self.band, _, guess = calibrate.best_band(table, self.target)
        stage("band scan")

        # settled ring at the guessed code, then everything from that state
        codes = {"coarse": self.band, "fine": int(round(guess)), "sel": 0, "width": 0, "inj_en": 0, "bias_en": 1}
        bench = injection.PulseBench(corner, codes, self.folder / "pulse", injection.WINDOW * F_TARGET / self.target)
        self.bench = bench
        bench.settle()
        bench.quiet_run()
        bench.pulse_timing(list(codes_timed))
        stage("settle, quiet run and pulse timing")

        # The runs that need nothing from each other go side by side, each ngspice process under its
        # own names: the TDC transfer on the whole analog deck, the tuning, and the zero search in
        # two halves (each width's search depends only on its own points).
        widths = sorted({code % 4 for code in codes_timed})
        fines = sorted({max(0, min(63, codes["fine"] + step)) for step in (-TUNING_SPAN, 0, TUNING_SPAN)})
        with ThreadPoolExecutor(max_workers=5) as pool:
            pending = None
            if tdc_points:
                times, processes = None, 3
                if tdc_points != "whole":
                    errors = transfer.NEAR_ERRORS if tdc_points == "near" else transfer.INSIDE_ERRORS
                    times = transfer.near_zero(bench.quiet + bench.buffer_delay, bench.period, errors)
                    processes = 3 if tdc_points == "near" else 2
                pending = pool.submit(transfer.measure_transfer, corner, codes, bench.state, bench.period,
                                      self.folder / "tdc", times, processes)
            timed = pool.submit(bench.tuning, fines) if tuning_too else None
            guesses = bench.zero_guesses(widths)
            searches = [pool.submit(bench.zeros, half, guesses, name=f"zero{index}")
                        for index, half in enumerate((widths[0::2], widths[1::2])) if half]
            self.responses = {}
            for search in searches:
                self.responses.update(search.result())
            if tuning_too:
                self.tuning = timed.result()
                self.fine, self.drift_per_code, self.tuning_residual = calibrate.drift_curve(self.tuning, N_MULT,
                                                                                             self.target)
                # The band scan's guess can land the settled code near an end of the table (slow, band 1:
                # guess 22, settled 29.2), and the train's upper code past it, where the drift was read
                # clamped. The table is widened there on the same deck and the fit taken again.
                extra = tuning_extension([code for code, _ in self.tuning], self.fine)
                if extra:
                    self.tuning = sorted(self.tuning + bench.tuning(extra))
                    self.fine, self.drift_per_code, self.tuning_residual = calibrate.drift_curve(
                        self.tuning, N_MULT, self.target)
            self.curve = calibrate.trim_curve(bench.timing, self.responses, bench.period)
            stage("tuning and zeros")
            if pending is not None:
                self.tdc = pending.result()
                stage("TDC transfer")
        return self

    def widen(self, code, whole_period):
        """More of one width's phase response: a whole period, or the stretch around its zero that a
        100 ps step explores."""
        width = code % 4
        response = self.responses[width]
        if whole_period:
            phases = [index / injection.PHASES for index in range(injection.PHASES)]
        else:
            phases = [response.zero() + offset for offset in NEAR_ZERO]
        # the whole period in WIDEN_PARTS ngspice processes side by side, each under its own name
        parts = WIDEN_PARTS if whole_period else 1
        with ThreadPoolExecutor(max_workers=parts) as pool:
            done = [pool.submit(self.bench.responses, f"prc_w{width}" + (f"_{part}" if parts > 1 else ""),
                                [(width, phase % 1.0) for phase in phases[part::parts]]) for part in range(parts)]
            for job in done:
                extra = job.result()[width]
                response.phases += extra.phases
                response.shifts += extra.shifts
        return response

    def port_curve(self, buffer_delay):
        return {code: lock + buffer_delay for code, lock in self.curve.items()}


# Pulse train: the lock point itself, the buffers under a train and a fine-code step

def first_rise(measured, lock):
    """A reference pin edge at least 3 ns into a run from the settled state that finds the ring at
    its lock point, lock being the ring's crossing against the pin."""
    ring = measured.bench.quiet[0] + measured.bench.period * np.arange(400)
    return float(ring[ring - lock >= 3e-9][0] - lock)


def pulse_train(measured, select, code, folder, offset=0.0, fine_step=True):
    """Pulses at the reference rate, starting offset after where the single-pulse curve puts the
    lock point, then a fine-code step of FINE_STEP codes halfway through.

    Returns the port-to-port error at every pulse and the buffers' delay under the train.
    """
    bench = measured.bench
    corner = measured.corner
    period = bench.period
    lock = measured.curve[code] - select * period / 8
    first = first_rise(measured, lock) - offset
    rises = [first + index / F_REF for index in range(2 * TRAIN_PULSES)]
    fine_low = int(np.floor(measured.fine))
    fine_high = min(fine_low + FINE_STEP, 63)
    codes = dict(bench.codes, sel=select, width=code, fine=fine_low, inj_en=1)
    steps = {"fine": (rises[TRAIN_PULSES] - 2e-9, fine_high)} if fine_step else None
    deck = decks.ring_deck(corner, "jolic pulse train with a fine-code step", codes,
                           decks.train_reference(rises, corner.vdd), bench.state, steps)
    saves = ["v(xring.p0)", "v(xring.p4)", "v(phase0)", "v(ref_in)"]
    stop = rises[-1] + 4e-9
    control = decks.run_control(stop, injection.STEP, saves, Path(folder) / "train.raw")
    Path(folder).mkdir(parents=True, exist_ok=True)
    run(deck + control, "train", folder)
    trace = measure.read_raw(Path(folder) / "train.raw")
    pins = measure.rising_edges(trace["time"], trace["v(ref_in)"], corner.vdd / 2)
    phase0 = measure.rising_edges(trace["time"], trace["v(phase0)"], corner.vdd / 2)
    crossings = injection.ring_edges(trace)
    if len(pins) != len(rises):
        raise SimulationError(f"{len(pins)} reference edges seen in the train, {len(rises)} driven")
    errors = measure.phase_error(pins, phase0, period)
    if np.any(np.isnan(errors)):
        raise SimulationError("a pulse of the train has no phase 0 edge within a period")
    window = (phase0 > pins[TRAIN_PULSES - 3]) & (phase0 < pins[TRAIN_PULSES])
    delays = [edge - crossings[crossings < edge][-1] for edge in phase0[window]]
    if not delays:
        raise SimulationError("no phase 0 edge in the settled stretch of the train")
    return {"errors": errors, "before": float(np.mean(errors[TRAIN_PULSES - 3:TRAIN_PULSES])),
            "after": float(np.mean(errors[-3:])), "fine_low": fine_low, "fine_high": fine_high,
            "buffer_delay": float(np.median(delays)), "pins": pins, "lock_ring": float(lock)}


# Calibration and the model at this corner

def calibration(measured):
    """Select and width code nearest the TDC's zero, port to port."""
    port = measured.port_curve(measured.bench.buffer_delay)
    select, code, miss = calibrate.choose_trim(port, measured.tdc.zero, measured.bench.period)
    return select, code, miss, port


def train_gain(train):
    """Settled phase 0 movement a fine code under injection, from the train's fine-code step."""
    return (train["after"] - train["before"]) / (train["fine_high"] - train["fine_low"])


def injection_ratio(measured, code, train):
    """The injection-on gain of the train's fine-code step against the one that the single-pulse
    beta predicts, a static reading of how much harder a train pulls than one pulse (at typical
    the train's gain was 20 % under the prediction). Printed for the record: the model takes the
    scale that fits the train's pulses one by one (injection_fit), since at slow the train had not
    settled after its step and this ratio read 0.84 where the pulses fit 1.13."""
    gain = train_gain(train)
    predicted = measured.drift_per_code / measured.responses[code % 4].beta()
    if gain == 0 or not predicted / gain > 0:
        raise SimulationError(f"the fine-code step under injection moved phase 0 by {gain * 1e12:.1f} ps a code, "
                              f"against the drift's {measured.drift_per_code * 1e12:.1f} ps a code")
    return float(predicted / gain), float(gain)


def response_table(measured, code):
    """The chosen width's single-pulse response as (offsets from its lock point, shifts), offsets
    rising within [-T/2, T/2)."""
    period = measured.bench.period
    response = measured.responses[code % 4]
    offsets = calibrate.wrap(injection.wrap(response.zero() - np.asarray(response.phases), 1.0) * period, period)
    order = np.argsort(offsets)
    return np.asarray(offsets)[order], np.asarray(response.shifts)[order]


def drift_table(measured):
    """Fine codes of the tuning and the drift a reference period at each, N (T(c) - 1/f_target)."""
    codes = np.array([code for code, _ in measured.tuning], dtype=float)
    drift = N_MULT * (np.array([period for _, period in measured.tuning]) - 1.0 / F_TARGET)
    return codes, drift


def injection_fit(measured, code, train):
    """Scale of the single-pulse response and the lock point that describe the pulse train's own
    pulses. Each pulse moves phase 0 by the response at its offset from the lock point, and each
    reference period the fine code that the ring ran at drifts it:

        e[k+1] - e[k] = r PRC(e[k] - L) + D(c[k])

    r and L are the least-squares fit over the train's pulses (L on a 0.25 ps grid, r in closed form
    for each L). Two steps are left out: the first, where the buffers' delay still moves (DR20),
    and the one whose period holds the fine-code step. A static gain, the settled movement a code,
    read a wrong scale where the train had not settled after its step (slow corner: 0.84, where
    its own pulses fit 1.13).

    Returns r, L and the rms of what the fit leaves."""
    period = measured.bench.period
    offsets, shifts = response_table(measured, code)
    errors = np.asarray(train["errors"])
    codes, drift = drift_table(measured)
    steps = [k for k in range(1, len(errors) - 1) if k != TRAIN_PULSES - 1]
    ran_at = [train["fine_low"] if k < TRAIN_PULSES else train["fine_high"] for k in steps]
    moved = np.array([errors[k + 1] - errors[k] for k in steps]) - np.interp(ran_at, codes, drift)
    best = None
    for lock in np.arange(-period / 4, period / 4, 0.25e-12):
        at = calibrate.wrap(errors[steps] - lock, period)
        predicted = np.interp(at, offsets, shifts, period=period)
        power = float(predicted @ predicted)
        if power <= 0:
            continue
        scale = float(moved @ predicted) / power
        left = float(np.sqrt(np.mean((moved - scale * predicted) ** 2)))
        if scale > 0 and (best is None or left < best[2]):
            best = (scale, float(lock), left)
    if best is None:
        raise SimulationError("no positive scale of the phase response fits the pulse train")
    return best


def plant_at(measured, code):
    """The model's plant: tuning and drift, the chosen code's phase response scaled and placed as the
    pulse train's own pulses fit it (measured.ratio and measured.lock, from injection_fit), the TDC."""
    response = measured.responses[code % 4]
    ratio, lock = measured.ratio, measured.lock
    offsets, shifts = response_table(measured, code)
    table = (offsets, ratio * shifts)
    codes, drift = drift_table(measured)
    return calibrate.plant_for(F_REF, N_MULT, codes, drift, ratio * response.beta(), measured.tdc.lsb,
                               measured.tdc.zero, lock, table)


def write_plant_file(measured, code, path, run_name, buffer_delay):
    """The logic testbench's plant: the chosen width's whole phase response, scaled to each width's beta.

    The lock points are unwrapped over the codes, because the plant takes them as times from the
    reference at other ring periods too. Wrapped at 800 MHz, the curve jumped by a period between two
    codes, half a period at 400 MHz, and the trim there could not converge."""
    bench = measured.bench
    shape = measured.responses[code % 4]
    phases = calibrate.wrap(shape.zero() - np.asarray(shape.phases), 1.0)
    order = np.argsort(phases)
    shifts = {}
    for other in range(WIDTH_CODES):
        response = measured.responses[other % 4]
        shifts[other] = list(np.asarray(shape.shifts)[order] * measured.ratio * response.beta() / shape.beta())
    calibrate.write_plant(
        path, measured.corner.name, F_REF, measured.bands,
        {"lsb_s": measured.tdc.lsb, "zero_s": measured.tdc.zero, "stages": 32, "mid": 16},
        bench.period, (list(np.asarray(phases)[order]), shifts),
        calibrate.unwrapped(measured.curve, bench.period),
        {other: measured.ratio * measured.responses[other % 4].beta() for other in range(WIDTH_CODES)},
        buffer_delay,
        f"written by benches/jolic_bench.py ({run_name}) at corner {measured.corner.name}: bands fitted to a "
        f"band scan, phase response of width step {code % 4} over a whole period scaled to each width's "
        f"measured beta and by the scale that fits the pulse train's own pulses ({measured.ratio:.3f}), lock points from each width's zero and timed start delays, TDC from its "
        f"whole-period transfer; schematic")


# Loop on transistors: started in lock, then a reference phase step

def dither(fine, count):
    """The half-step codes of the logic's first-order sigma-delta modulator over count reference
    periods for a fine code with a fraction, from an empty accumulator."""
    base = int(np.floor(2 * fine))
    fraction = 2 * fine - base
    codes, accumulator = [], 0.0
    for _ in range(count):
        accumulator += fraction
        carry = accumulator >= 1.0
        accumulator -= carry
        codes.append(base + int(carry))
    return codes


def half_step_parts(fine, parts):
    """A fine code rounded to parts of a half step, as the dither's fraction is kept."""
    return round(2 * fine * parts) / (2 * parts)


def quartered(fine):
    return half_step_parts(fine, PRELOCK_QUARTERS)


def dither_block(fine):
    """Whole dither cycles of at least two periods, over which a level is read."""
    cycle = dither_cycle(fine)
    return cycle * int(np.ceil(2 / cycle))


def prelock(measured, presets, beta, folder):
    """The ring deck locked at the presets before the transistor run, from the settled free-running
    ring: the first pulse where the single-pulse curve puts the lock point, then a pulse every
    reference period with the fine code dithered as the logic dithers it. After each try the mean
    residue over a block of whole dither cycles moves the fine fraction as tracking would, by the
    tuning's drift and the train's beta, until it lies within half a vernier step of the TDC's zero.
    The chip deck starts from the last try's state, so that its reference edges continue a lock that
    tracking would leave alone.

    Returns the state, the last edge's time in the state's own time, the port-to-port error that
    the first edge was placed at, the fine code of every period after an edge in half steps, the
    centred fine code and its block, and each try's figures."""
    corner = measured.corner
    bench = measured.bench
    period = bench.period
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lock = measured.curve[presets["width"]] - presets["select"] * period / 8
    fine = quartered(presets["fine"])
    state, last, codes_run, tries = bench.state, None, [], []
    for attempt in range(PRELOCK_TRIES):
        block = dither_block(fine)
        count = PRELOCK_SETTLE + block
        if last is None:
            rises = [first_rise(measured, lock) + index / F_REF for index in range(count)]
            codes = dither(fine, count + 1)
        else:
            rises = [last + (index + 1) / F_REF for index in range(count)]
            codes = [codes_run[-1]] + dither(fine, count)
        schedule = [(0.0, codes[0])] + [(rise + CODE_DELAY, code) for rise, code in zip(rises, codes[1:])]
        deck = decks.ring_deck(corner, "jolic lock on the ring deck ahead of the transistor run",
                               dict(bench.codes, sel=presets["select"], width=presets["width"], inj_en=1),
                               decks.train_reference(rises, corner.vdd), state,
                               schedules=decks.half_steps(schedule))
        stop = rises[-1] + PRELOCK_TAIL
        raw = folder / f"prelock{attempt}.raw"
        run(deck + decks.phase_probe(rises[-block:], period, corner.vdd)
            + decks.state_control(stop, LOOP_STEP, raw), f"prelock{attempt}", folder)
        state = decks.read_state(raw)
        error = decks.probe_error(state, block)
        if abs(error) > period / 8:
            raise SimulationError(f"prelock try {attempt}: phase 0 sits {error * 1e12:.1f} ps from the pin, "
                                  "outside the phase probe's window")
        residue = error - measured.tdc.zero
        codes_run += codes[1:]
        last = rises[-1] - stop
        tries.append({"fine": fine, "block": block, "error": error, "residue": residue})
        if abs(residue) <= measured.tdc.lsb / 2:
            break
        fine = quartered(min(max(fine - residue * beta / measured.drift_per_code, 0.0), 63.0))
    else:
        raise SimulationError(f"the prelock's residue is {residue * 1e12:.1f} ps after {PRELOCK_TRIES} tries, "
                              f"more than half a vernier step ({measured.tdc.lsb * 1e12 / 2:.1f} ps)")
    return {"state": state, "last": last, "error": float(calibrate.wrap(lock + bench.buffer_delay, period)),
            "codes": codes_run, "fine": tries[-1]["fine"], "block": tries[-1]["block"], "tries": tries}


def transistor_run(measured, presets, plant, gains, folder, locked):
    from jolic import cosim

    corner = measured.corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The logic needs three edges from reset release to its first injecting state, which come while
    # the ring runs on from its last locked pulse, with injection still off. The fourth edge is the
    # next one of the locked train, a reference period after that pulse. The locked edges before the
    # step are two blocks of whole dither cycles and one more, because the logic's dither starts
    # afresh at reset.
    last = locked["last"]
    period = 1.0 / F_REF
    locked_edges = 1 + 2 * locked["block"]
    starts = [START_FIRST + index * START_SPACING for index in range(START_EDGES)]
    train = [last + (index + 1) * period + (REFERENCE_STEP if index >= locked_edges else 0.0)
             for index in range(locked_edges + STEP_EDGES)]
    if train[0] - starts[-1] < 3e-9:
        raise SimulationError("the locked train's first edge comes too soon after the logic's start edges")
    rises = starts + train
    highs = [START_HIGH] * START_EDGES + [2.5e-9] * len(train)

    image = cosim.build(folder, dict(presets, **gains))
    body = ["* bias held on, so the run starts settled; the logic's own bias_en drives a probe node",
            f"vbias_en bias_en 0 {corner.vdd}", "", "* control logic"]
    body += cosim.spice_lines(image.name, corner.vdd, nodes={"bias_en": "ctl_bias_en"})
    # The TDC's settled chip deck gives the nodes that the ring deck lacks (TDC, prescaler), and the
    # locked ring gives the rest, so that the operating point needs no gmin stepping (from the
    # ring's state alone it took 4 minutes at fast in the CI run of 99d0436).
    chip = dict(measured.tdc.state)
    chip.update(decks.chip_state(locked["state"]))
    deck = decks.chip_deck(corner, "jolic loop on transistors: started in lock, then a reference step", None,
                           decks.train_reference(rises, corner.vdd, high=highs), chip, body, own_state=True)
    saves = (["v(ref_in)", "v(phase0)", "i(vdd)", "v(pre_clk)", "v(inj_en)"]
             + [f"v(fine{bit})" for bit in range(6)] + ["v(fine_half)"] + [f"v(ph{tap})" for tap in range(8)])
    stop = rises[-1] + 3e-9
    run(deck + decks.run_control(stop, LOOP_STEP, saves, folder / "loop.raw"), "loop", folder)
    trace = measure.read_raw(folder / "loop.raw")
    return loop_figures(trace, rises, corner.vdd, measured.bench.period, plant, locked)


def settled_stretch(errors, step, block):
    """Mean error over the two blocks of whole dither cycles before the step, and how far apart
    the two blocks' means lie."""
    if step < 2 * block:
        raise SimulationError(f"{step} edges before the step, fewer than two blocks of {block}")
    first, second = errors[step - 2 * block:step - block], errors[step - block:step]
    return float(np.mean(np.concatenate([first, second]))), abs(float(np.mean(second) - np.mean(first)))


def loop_figures(trace, rises, vdd, period, plant, locked):
    time = trace["time"]
    pins = measure.rising_edges(time, trace["v(ref_in)"], vdd / 2)
    edges = measure.rising_edges(time, trace["v(phase0)"], vdd / 2)
    if len(pins) != len(rises):
        raise SimulationError(f"{len(pins)} reference edges seen at the pin, {len(rises)} driven")
    injecting = [trace["v(inj_en)"][min(np.searchsorted(time, pin), len(time) - 1)] > vdd / 2 for pin in pins]
    if not any(injecting):
        raise SimulationError("injection never started")
    first = injecting.index(True)
    block = locked["block"]
    step = len(rises) - STEP_EDGES
    if first != START_EDGES:
        raise SimulationError(f"injection started at edge {first}, not at the first edge of the locked train")
    errors = measure.phase_error(pins, edges, period)
    # the fine code that the logic drove over the period after each reference pin edge, read once
    # its update after the edge has landed, and its reset code, read just before the first edge
    bits = [f"v(fine{bit})" for bit in range(6)] + ["v(fine_half)"]
    moments = [pins[0] - CODE_SETTLED / 4] + list(pins + CODE_SETTLED)
    at = [min(np.searchsorted(time, moment), len(time) - 1) for moment in moments]
    held = [sum((trace[name][index] > vdd / 2) * weight for name, weight in zip(bits, [1, 2, 4, 8, 16, 32, 0.5]))
            for index in at]
    start_code, chip_codes = held[0], np.array(held[1:])
    if np.any(np.isnan(errors[first:])):
        raise SimulationError("an injected reference edge has no phase 0 edge within a period")

    # count: N phase 0 edges in each reference period, the prescaler at 32 ring periods
    counts = [np.count_nonzero((edges >= a - period / 2) & (edges < b - period / 2))
              for a, b in zip(pins[first:-1], pins[first + 1:])]
    prescaled = measure.rising_edges(time, trace["v(pre_clk)"], vdd / 2)
    prescaled = prescaled[prescaled > pins[first]]
    if len(prescaled) < 2:
        raise SimulationError(f"{len(prescaled)} prescaler edges after injection started")
    # against the locked ring's period, the target's: the free-running period of the calibration's
    # settled ring is that of the band scan's guess, 2 % longer at slow where the guess was 7 codes off
    ratio = float(np.mean(np.diff(prescaled)) * F_TARGET)
    count_ok = all(count == N_MULT for count in counts) and abs(ratio - 32) < 0.5

    # window: at every locked edge the sampled word, held from that edge to the next, must put phase 0
    # in the residue's window, or the tracking filter integrates a saturated residue and walks the
    # fine code away (at slow, before the sampler's taps were delay-matched, it read -16 at every edge)
    held = [min(np.searchsorted(time, pin + 0.5 / F_REF), len(time) - 1) for pin in pins[first:step]]
    words = [transfer.sampled_word(trace, index, vdd) for index in held]
    window_edges = sum(transfer.in_window(word) for word in words)

    # Static error, spur and power over the settled stretch, two blocks of whole dither cycles
    # before the step. The dither moves phase 0 by several ps from one period to the next, so the
    # stretch is settled when the two blocks' means agree.
    static, settle = settled_stretch(errors, step, block)
    stretch = edges[(edges >= pins[step - 2 * block] - period / 2) & (edges < pins[step] - period / 2)]
    spur = measure.ref_spur_dbc(stretch, F_REF, N_MULT)
    inside = (time >= pins[first]) & (time <= pins[step])
    power = -np.trapezoid(trace["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd

    # The model's response to the same step. It runs the ring deck's locked pulses from where the
    # first was placed and then the transistor run's injected edges, each period at the fine code that
    # the transistors ran, so that both carry the same sigma-delta dither. The model's own filter is
    # the logic's, bit for bit, but starts from another accumulator. The model's level over the same
    # stretch, against the transistors', is the level gap. Each decay is read against its own level,
    # from the first edge after the step: the step's own edge moves both by the step and agrees by
    # construction. A model started at the transistors' first error kept moving toward its own lock
    # point through the step and read that as decay (48.9 % at slow in the CI run of 99d0436).
    history = list(locked["codes"][:-1]) + [2 * start_code] + list(2 * chip_codes[first:])
    model_all, _, _ = simulate(plant, None, len(history), locked["error"], None,
                               ref_steps={len(locked["codes"]) + step - first: REFERENCE_STEP},
                               codes=np.asarray(history) / 2)
    model_errors = model_all[len(locked["codes"]):]
    model_codes = chip_codes[first:]
    model_step = step - first
    model_before = float(np.mean(model_errors[model_step - 2 * block:model_step]))
    measured_decay = errors[step + 1:] - static
    modelled_decay = model_errors[model_step + 1:] - model_before
    model_error = 100.0 * float(np.sqrt(np.mean((measured_decay - modelled_decay) ** 2))) / REFERENCE_STEP

    # correction: the step takes the error down by 100 ps, the pulses bring it back
    jump = errors[step] - static
    recovery = errors[step + 1:step + 4] - static
    sign_ok = bool(jump < -0.5 * REFERENCE_STEP and recovery[0] > jump and abs(recovery[-1]) < abs(jump) / 2)

    return {"count_ok": count_ok, "sign_ok": sign_ok, "window_ok": window_edges == len(words),
            "settled": settle <= SETTLED_WITHIN, "level_gap_ps": (static - model_before) * 1e12,
            "static_signed_ps": static * 1e12,
            "window_edges": window_edges, "locked_edges": len(words),
            "edges_per_period": float(np.mean(counts)),
            "prescaler_ratio": ratio, "static_phase_error_ps": abs(static) * 1e12, "settle_ps": settle * 1e12,
            "ref_spur_dbc": spur,
            "power_mw": power * 1e3, "model_error_pct": model_error, "step_ps": jump * 1e12,
            "pins": pins, "errors": errors, "model_errors": model_errors, "first": first,
            "chip_codes": chip_codes, "model_codes": model_codes}


def write_lock_table(path, figures):
    """Phase error and fine code (in half steps) on transistors and in the model at every injected
    edge, for the lock plot and the comparison."""
    first = figures["first"]
    with open(path, "w") as handle:
        handle.write("cycle,error_ps,model_ps,fine_chip,fine_model\n")
        rows = zip(figures["errors"][first:], figures["model_errors"], figures["chip_codes"][first:],
                   figures["model_codes"])
        for cycle, (error, model, chip_code, model_code) in enumerate(rows):
            handle.write(f"{cycle},{error * 1e12:.3f},{model * 1e12:.3f},{chip_code:g},{model_code:g}\n")


# The bench

def lock_transient():
    """Injection lock on transistors from a 100 ps phase error, with the model beside it: the ring
    deck at the corner's codes and one width's measured response, no TDC and no logic."""
    corner = corner_from_environment()
    code = 1
    measured = Measurements(corner).take(tdc_points=None, codes_timed=[code])
    response = measured.widen(code, whole_period=False)
    train = pulse_train(measured, 0, code, corner.folder / "train", offset=INITIAL_ERROR, fine_step=False)
    settled = float(np.mean(train["errors"][-3:]))
    # the model settles where the transistors did, so its drift is folded into the lock point
    codes = np.array([fine for fine, _ in measured.tuning], dtype=float)
    drift = np.zeros_like(codes)
    offsets = injection.wrap(response.zero() - np.asarray(response.phases), 1.0) * measured.bench.period
    order = np.argsort(offsets)
    plant = calibrate.plant_for(F_REF, N_MULT, codes, drift, response.beta(), 12e-12, 0.0, settled,
                                (np.asarray(offsets)[order], np.asarray(response.shifts)[order]))
    model, _, _ = simulate(plant, LoopFilter(kp_shift=8, ki_shift=8), len(train["errors"]), train["errors"][0],
                           train["fine_low"], tracking=False)
    with open(corner.folder / "lock.csv", "w") as handle:
        handle.write("cycle,error_ps,model_ps\n")
        for cycle, (error, modelled) in enumerate(zip(train["errors"], model)):
            handle.write(f"{cycle},{error * 1e12:.3f},{modelled * 1e12:.3f}\n")
    emit("start_error_ps", (train["errors"][0] - settled) * 1e12)
    emit("settled_error_ps", settled * 1e12)
    emit("beta", response.beta())
    emit("cpu_s", cpu_seconds())


def trim_reach(target_mhz):
    """The trim curve at another output frequency, for the reach against T/8."""
    corner = corner_from_environment()
    measured = Measurements(corner, float(target_mhz) * 1e6).take(tdc_points=None, tuning_too=False)
    period = measured.bench.period
    emit("period_ps", period * 1e12)
    emit("trim_reach_ps", calibrate.reach(measured.curve, period) * 1e12)
    emit("eighth_ps", period / 8 * 1e12)
    emit("trim_monotonic", int(calibrate.monotonic(measured.curve, period)))
    emit("trim_step_ratio", calibrate.step_ratio(measured.curve, period))
    for width in range(4):
        emit(f"beta_w{width}", measured.responses[width].beta())
    with open(corner.folder / "trim.csv", "w") as handle:
        handle.write("code,lock_ring_ps\n")
        for code, lock in sorted(calibrate.unwrapped(measured.curve, period).items()):
            handle.write(f"{code},{lock * 1e12:.3f}\n")


# Phase spacing where the loop sits: the trimmed code, with the ring detuned so that tracking's
# offset from the response's zero is the trim's miss

SPACING_SETTLE = 6
SPACING_CYCLES = 2
# the dithered fraction of a half step is rounded to eighths, so a dither cycle is at most 8 periods
SPACING_FRACTION = 8


def tracked_fine(measured, code, miss):
    """The fine code, in half steps as the logic dithers it, that holds phase 0 at the TDC's zero:
    the ring then sits `miss` ahead of its lock point, and each pulse takes back beta times that,
    which the detuning must bring back a reference period."""
    beta = measured.responses[code % 4].beta()
    fine = measured.fine + (-beta * miss) / measured.drift_per_code
    return half_step_parts(fine, SPACING_FRACTION)


def dither_cycle(fine):
    """Periods of the dither's cycle for a fine code in half steps with a fraction of eighths."""
    fraction = round((2 * fine - np.floor(2 * fine)) * SPACING_FRACTION) % SPACING_FRACTION
    return SPACING_FRACTION // np.gcd(fraction, SPACING_FRACTION) if fraction else 1


def spacing_run(measured, select, code, miss, folder):
    """A pulse train at the trimmed code and the tracked fine code, with every phase pin saved.

    Returns the worst adjacent spacing error at the pins over pairs and cycle positions, each
    position averaged over whole dither cycles after the settling periods, with the run's
    details. The steered tail of the selected stage is saved as well, for its current inside and
    outside the window."""
    bench = measured.bench
    corner = measured.corner
    period = bench.period
    fine = tracked_fine(measured, code, miss)
    cycle = dither_cycle(fine)
    repeats = SPACING_CYCLES * max(1, int(np.ceil(4 / cycle)))
    count = SPACING_SETTLE + repeats * cycle
    lock = measured.curve[code] - select * period / 8
    rises = [first_rise(measured, lock) + miss + index / F_REF for index in range(count + 1)]
    codes = dither(fine, count + 1)
    schedule = [(0.0, codes[0])] + [(rise + CODE_DELAY, value) for rise, value in zip(rises, codes[1:])]
    deck = decks.ring_deck(corner, "jolic phase spacing at the trimmed code, tracked fine code",
                           dict(bench.codes, sel=select, width=code, inj_en=1),
                           decks.train_reference(rises, corner.vdd), bench.state,
                           schedules=decks.half_steps(schedule))
    steered = f"@m.xring.xdco.xcore.xsteer{select % 4}.msky130_fd_pr__nfet_01v8[id]"
    saves = ["v(ref_in)"] + [f"v(phase{k})" for k in range(8)] + [f"v(xring.main{select % 4})", steered]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = rises[-1] + period
    run(deck + decks.run_control(stop, injection.STEP, saves, folder / "spacing.raw"), "spacing", folder)
    trace = measure.read_raw(folder / "spacing.raw")
    time_axis = trace["time"]
    pins = measure.rising_edges(time_axis, trace["v(ref_in)"], corner.vdd / 2)
    if len(pins) != len(rises):
        raise SimulationError(f"{len(pins)} reference edges in the spacing run, {len(rises)} driven")
    start, end = pins[SPACING_SETTLE] - period / 2, pins[-1] - period / 2
    edges = []
    for k in range(8):
        found = measure.rising_edges(time_axis, trace[f"v(phase{k})"], corner.vdd / 2)
        edges.append(found[(found >= start) & (found < end + period)])
    error, pair, position = measure.spacing_error(edges, period, N_MULT, pins[SPACING_SETTLE:-1])
    current = np.abs(trace[f"i({steered})"])
    window = trace[f"v(xring.main{select % 4})"] < corner.vdd / 2
    late = time_axis > start
    if not np.any(window & late) or not np.any(~window & late):
        raise SimulationError("the spacing run shows no realigning window on the selected stage")
    inside = float(np.mean(current[window & late]))
    outside = float(np.mean(current[~window & late]))
    return {"error": error, "pair": pair, "position": position, "fine": fine, "cycle": cycle,
            "periods": repeats * cycle, "steered_inside": inside, "steered_outside": outside}


def pulse_figures():
    """Each width's beta, the trim curve at 800 MHz, from single pulses on the settled ring, and the
    phase spacing at the pins where the loop sits."""
    corner = corner_from_environment()
    measured = Measurements(corner).take(tdc_points="inside")
    period = measured.bench.period
    betas = [measured.responses[width].beta() for width in range(4)]
    for width, beta in enumerate(betas):
        late, early = measured.responses[width].sides()
        emit(f"beta_w{width}", beta)
        emit(f"beta_w{width}_late", late)
        emit(f"beta_w{width}_early", early)
    emit("beta_min", min(betas))
    emit("beta_max", max(betas))
    emit("trim_reach_ps", calibrate.reach(measured.curve, period) * 1e12)
    emit("trim_monotonic", int(calibrate.monotonic(measured.curve, period)))
    emit("trim_step_ratio", calibrate.step_ratio(measured.curve, period))
    select, code, miss, _ = calibration(measured)
    emit("select", select)
    emit("width", code)
    emit("trim_miss_ps", miss * 1e12)
    spacing = spacing_run(measured, select, code, miss, corner.folder / "spacing")
    stage("phase spacing")
    emit("spacing_fine_code", spacing["fine"])
    emit("spacing_dither_periods", spacing["periods"])
    emit("spacing_error_ps", spacing["error"], "nominal, at the pins, schematic")
    emit("spacing_pair", spacing["pair"][0])
    emit("spacing_position", spacing["position"])
    emit("steered_ua", spacing["steered_inside"] * 1e6)
    emit("steered_ratio", spacing["steered_inside"] / spacing["steered_outside"])
    emit("cpu_s", cpu_seconds())


CORNER_PHASES = 48


def corner_figures():
    """The injection transfer's corner across the lock range for each width step, from each width's
    whole phase response at 800 MHz in x8 (outside CI: make corner)."""
    corner = corner_from_environment()
    measured = Measurements(corner).take(tdc_points=None, tuning_too=False)
    period = measured.bench.period
    plan = {width: [(width, index / CORNER_PHASES) for index in range(CORNER_PHASES)] for width in range(4)}
    # one ngspice process a width step, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {width: pool.submit(measured.bench.responses, f"corner_w{width}", runs) for width, runs in plan.items()}
        whole = {width: job.result()[width] for width, job in done.items()}
    stage("whole phase responses")

    with open(corner.folder / "corner.csv", "w") as table, open(corner.folder / "prc_whole.csv", "w") as points:
        table.write("width,position,beta,corner_mhz\n")
        points.write("width,phase,shift_ps\n")
        for width, response in whole.items():
            response.phases += measured.responses[width].phases
            response.shifts += measured.responses[width].shifts
            for phase, shift in sorted(zip(response.phases, response.shifts)):
                points.write(f"{width},{phase:.5f},{shift * 1e12:.3f}\n")
            positions, betas, corners, ends = injection.lock_range_corners(response.phases, response.shifts,
                                                                           period, F_REF)
            fraction, middle = injection.corner_fraction(positions, corners)
            for position, beta, value in zip(positions, betas, corners):
                table.write(f"{width},{position:.4f},{beta:.4f},{value / 1e6:.4f}\n")
            emit(f"lock_range_w{width}_ps", (ends[1] - ends[0]) * 1e12, "detuning a reference period, x8")
            emit(f"corner_middle_w{width}_mhz", middle / 1e6, "at 100 MHz, schematic")
            emit(f"corner_half_fraction_w{width}", fraction, "of the lock range with the corner above half its middle value")
    emit("cpu_s", cpu_seconds())


def tdc_points_for(mode, corner):
    """The model bench shows the TDC over a whole period at typical (DR1), and elsewhere with points
    past both ends of its range. The loop takes only its LSB, zero and window, from points inside it."""
    if mode == "model":
        return "whole" if corner == "tt" else "near"
    return "inside"


# claims on freed ngspice slots (jolic.spice.slot): the loop's chain is the longest, the model's next
PRIORITIES = {"loop": 3, "model": 2}


def main(mode, *arguments):
    set_priority(PRIORITIES.get(mode, 1))
    if mode == "pulse":
        return pulse_figures()
    if mode == "trim":
        return trim_reach(*arguments)
    if mode == "lock":
        return lock_transient()
    if mode == "corner":
        return corner_figures()
    if mode not in ("model", "loop"):
        raise SystemExit("usage: jolic_bench.py model|loop|pulse|lock|corner|trim MHZ")
    corner = corner_from_environment()
    run_name = f"signoff {mode} bench at {corner.name}"

    measured = Measurements(corner).take(tdc_points=tdc_points_for(mode, corner.name))
    bench = measured.bench
    select, code, miss, _ = calibration(measured)
    # side by side, each in its own folder: more of the chosen width's phase response (the model
    # bench's whole period in WIDEN_PARTS processes), and the pulse train
    with ThreadPoolExecutor(max_workers=2) as pool:
        widened = pool.submit(measured.widen, code, mode == "model")
        trained = pool.submit(pulse_train, measured, select, code, corner.folder / "train")
        widened.result()
        train = trained.result()
    stage("widened response and pulse train")
    static_ratio, fine_gain = injection_ratio(measured, code, train)
    measured.ratio, measured.lock, fit_left = injection_fit(measured, code, train)
    plant = plant_at(measured, code)
    gains = calibrate.loop_gains(plant)
    loop = LoopFilter(**gains)
    widths = [measured.responses[width] for width in range(4)]

    figures = {
        "band": measured.band, "fine_code": measured.fine, "band_fit_residual_pct": measured.band_residual * 100,
        "drift_per_code_ps": measured.drift_per_code * 1e12, "period_ps": bench.period * 1e12,
        "beta": plant.beta, "beta_late": measured.responses[code % 4].sides()[0],
        "beta_early": measured.responses[code % 4].sides()[1], "beta_min": min(width.beta() for width in widths),
        "beta_max": max(width.beta() for width in widths),
        "trim_reach_ps": calibrate.reach(measured.curve, bench.period) * 1e12,
        "trim_monotonic": int(calibrate.monotonic(measured.curve, bench.period)),
        "select": select, "width": code, "trim_miss_ps": miss * 1e12,
        "tdc_lsb_ps": measured.tdc.lsb * 1e12, "tdc_zero_ps": measured.tdc.zero * 1e12,
        "tdc_monotonic": int(measured.tdc.monotonic), "tdc_windowed": int(measured.tdc.windowed),
        "buffer_delay_free_ps": bench.buffer_delay * 1e12, "buffer_delay_train_ps": train["buffer_delay"] * 1e12,
        "train_error_ps": train["before"] * 1e12, "lock_point_ps": plant.lock_offset * 1e12,
        "injection_gain_ps": fine_gain * 1e12,
        "injection_gain_pulse_ps": measured.drift_per_code / measured.responses[code % 4].beta() * 1e12,
        "train_beta_ratio": static_ratio, "train_fit_ratio": measured.ratio,
        "train_fit_rms_ps": fit_left * 1e12,
        "kp_shift": gains["kp_shift"], "ki_shift": gains["ki_shift"],
    }
    if measured.tdc.signed is not None:
        figures["tdc_signed"] = int(measured.tdc.signed)
    for name, value in figures.items():
        emit(name, value)
    emit("tracking_bw_chosen_khz", tracking_bandwidth(plant, loop) / 1e3)
    fitted, sided = mode_bandwidths(measured)
    emit("tracking_bw_khz", max(sided) / 1e3)
    emit("tracking_bw_fit_khz", max(fitted) / 1e3)
    emit("tracking_bw_min_khz", min(fitted) / 1e3)
    write_plant_file(measured, code, corner.folder / "plant.json", run_name, train["buffer_delay"])
    write_tables(measured, train, corner.folder)

    if mode == "model":
        model_rows(measured, plant, gains, corner)
    else:
        settling = calibrate.settling_run(plant, gains, measured.fine, INITIAL_ERROR, SETTLING_CYCLES)
        if not np.isfinite(settling["lock_cycle"]):
            raise SimulationError("the settling run in the model did not lock")
        presets = {"band": measured.band, "fine": settling["settled_fine"], "select": select, "width": code}
        locked = prelock(measured, presets, plant.beta, corner.folder / "loop" / "prelock")
        stage("lock on the ring deck")
        for attempt, done in enumerate(locked["tries"]):
            print(f"# prelock try {attempt}: fine {done['fine']:.3f}, block of {done['block']} periods, "
                  f"error {done['error'] * 1e12:.2f} ps, residue {done['residue'] * 1e12:.2f} ps")
        emit("prelock_tries", len(locked["tries"]))
        emit("prelock_residue_ps", locked["tries"][-1]["residue"] * 1e12)
        emit("prelock_fine", locked["fine"])
        emit("dither_block", locked["block"])
        presets["fine"] = locked["fine"]
        result = transistor_run(measured, presets, plant, gains, corner.folder / "loop", locked)
        stage("transistor run")
        write_lock_table(corner.folder / "lock.csv", result)
        emit("locked", int(settling["locked"] and result["count_ok"] and result["sign_ok"] and result["window_ok"]))
        print(f"# settled: the two blocks' means within {SETTLED_WITHIN * 1e12:g} ps")
        emit("settled", int(result["settled"]))
        emit("window_edges", result["window_edges"])
        emit("locked_edges", result["locked_edges"])
        emit("settle_lock_cycle", settling["lock_cycle"])
        emit("settled_error_model_ps", settling["settled_error"] * 1e12)
        for name in ("static_phase_error_ps", "static_signed_ps", "level_gap_ps", "settle_ps", "ref_spur_dbc",
                     "power_mw", "model_error_pct", "step_ps", "edges_per_period", "prescaler_ratio"):
            emit(name, result[name])
        emit("ref_line_ps", noise.line_jitter(result["ref_spur_dbc"]) * 1e12)
    emit("cpu_s", cpu_seconds())
    emit("peak_memory_mb", peak_memory_mb())


def mode_bandwidths(measured):
    """Tracking bandwidth at every width the trim can pick, in x8 from 100 MHz and x16 from 50 MHz,
    each with the gains that the calibration picks for the width's beta. The phase response can bend
    at its zero, so each is also read with the slope of either side, and the figure is the higher
    of the two (DR42). Each width's single-pulse beta is scaled by the chosen width's fitted train
    scale, since only that width runs a train. A fine step drifts twice as far a reference period in
    x16. Returns the bandwidths with the two-sided slope and with the steeper-loop side."""
    codes = np.array([code for code, _ in measured.tuning], dtype=float)
    periods = np.array([period for _, period in measured.tuning])
    fitted, sided = [], []
    for width in range(4):
        response = measured.responses[width]
        for f_ref, n_mult in ((F_REF, N_MULT), (F_REF / 2, 2 * N_MULT)):
            drift = n_mult * (periods - 1.0 / F_TARGET)

            def plant(beta):
                return calibrate.plant_for(f_ref, n_mult, codes, drift, measured.ratio * beta, measured.tdc.lsb,
                                           measured.tdc.zero, 0.0)

            loop = LoopFilter(**calibrate.loop_gains(plant(response.beta())))
            fitted.append(tracking_bandwidth(plant(response.beta()), loop))
            sided.append(max(tracking_bandwidth(plant(side), loop) for side in response.sides()))
    return fitted, sided


def model_rows(measured, plant, gains, corner):
    """Cold start and relock with the logic around this corner's plant, and the jitter estimate."""
    from jolic import logic_run

    (corner.folder / "noise").mkdir(exist_ok=True)
    times = logic_run.cold_start_and_relock(corner.folder / "plant.json", corner.folder / "logic")
    for reason in times["failed"]:
        print(f"# logic case failed: {reason}")
    stage("cold start and relock")
    emit("cold_start_us", times["cold_start_us"])
    emit("relock_us", times["relock_us"])
    print("# relock_us is the worst of both directions and both orders at both ends of the output range")
    emit("relock_800_us", times["relock_800_us"])
    emit("relock_400_us", times["relock_400_us"])
    estimate = noise.estimate(corner, plant.beta, measured.tdc.lsb, measured.drift_per_code,
                              LoopFilter(**gains), F_REF, N_MULT, measured.band, int(round(measured.fine)),
                              corner.folder / "noise")
    stage("jitter estimate")
    print("# jitter figures are model estimates from simulated sensitivities and device noise, in ps rms")
    emit("jitter_ps", estimate["jitter_ps"])
    print(f"# the reference line at the spur limit, {noise.SPUR_BOUND_DBC:g} dBc, as rms timing; jitter_ps is random "
          "jitter and leaves it out")
    emit("ref_line_bound_ps", noise.line_jitter(noise.SPUR_BOUND_DBC) * 1e12)
    emit("ring_vbn_share_1mhz_pct", 100 * estimate["vbn_share_1mhz"])
    emit("k_vbn_mhz_per_v", estimate["k_vbn"] / 1e6)
    emit("ring_vbn_dbc_1mhz", estimate["vbn_dbc_1mhz"])
    emit("ring_vbn_isf_dbc_1mhz", estimate["vbn_isf_dbc_1mhz"])
    for mode, shares in sorted(estimate["modes"].items()):
        for source in ("total", "ring", "injected", "tdc", "dither"):
            if source in shares:
                emit(f"jitter_{mode}_{source}_ps", shares[source] * 1e12)


def write_tables(measured, train, folder):
    bench = measured.bench
    with open(folder / "trim.csv", "w") as handle:
        handle.write("code,lock_ring_ps,pulse_middle_ps,pulse_width_ps\n")
        for code, lock in sorted(calibrate.unwrapped(measured.curve, bench.period).items()):
            middle, width = bench.timing[code]
            handle.write(f"{code},{lock * 1e12:.3f},{middle * 1e12:.3f},{width * 1e12:.3f}\n")
    with open(folder / "prc.csv", "w") as handle:
        handle.write("width,phase,shift_ps\n")
        for width, response in sorted(measured.responses.items()):
            for phase, shift in sorted(zip(response.phases, response.shifts)):
                handle.write(f"{width},{phase:.5f},{shift * 1e12:.3f}\n")
    with open(folder / "train.csv", "w") as handle:
        handle.write("pulse,error_ps\n")
        for index, error in enumerate(train["errors"]):
            handle.write(f"{index},{error * 1e12:.3f}\n")
    with open(folder / "tuning.csv", "w") as handle:
        handle.write("fine,period_ps\n")
        for fine, period in measured.tuning:
            handle.write(f"{fine},{period * 1e12:.4f}\n")


if __name__ == "__main__":
    try:
        main(*(sys.argv[1:] or [""]))
    except (SimulationError, ValueError) as problem:
        print(f"jolic_bench: {problem}", file=sys.stderr)
        sys.exit(1)
