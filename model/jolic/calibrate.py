"""Calibration from block measurements: band, fine code, select and width, and the model's plant."""

import json

import numpy as np

from .model import LoopFilter, Plant, simulate, tracking_bandwidth

SELECTS = 8
BANDWIDTH_TARGET = 250e3
BANDWIDTH_RANGE = (100e3, 500e3)


def wrap(value, period):
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


# Band and fine code

def fine_for(fine_table, f_target):
    """Fractional fine code for a frequency, 1/f linear between the measured codes."""
    codes = np.array([row[0] for row in fine_table], dtype=float)
    freqs = np.array([row[1] for row in fine_table])
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("fine tuning is not monotonic")
    if not freqs[0] <= f_target <= freqs[-1]:
        raise ValueError(f"{f_target / 1e6:.1f} MHz is outside the fine range "
                         f"{freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz")
    return float(np.interp(1.0 / f_target, 1.0 / freqs[::-1], codes[::-1]))


def best_band(table, f_target):
    """Of the bands tried, the one whose fine range holds the target nearest its middle."""
    best = None
    for band in sorted({row[0] for row in table}):
        fine_table = sorted((row[1], row[2]) for row in table if row[0] == band)
        try:
            code = fine_for(fine_table, f_target)
        except ValueError:
            continue
        distance = abs(code - 31.5)
        if best is None or distance < best[0]:
            best = (distance, band, fine_table, code)
    if best is None:
        raise ValueError(f"no band holds {f_target / 1e6:.0f} MHz in its fine range")
    return best[1], best[2], best[3]


def drift_curve(tuning, n_mult, f_target):
    """Settled periods at a few fine codes: the code for the target, and drift a reference period
    per fine code, D(c) = N (T(c) - 1/f_target), from a straight line through them. A higher code
    switches fine loads off, so the period falls as the code rises."""
    codes = np.array([code for code, _ in tuning], dtype=float)
    periods = np.array([period for _, period in tuning])
    slope, intercept = np.polyfit(codes, periods, 1)
    if slope >= 0:
        raise ValueError("the period does not fall as the fine code rises")
    centre = (1.0 / f_target - intercept) / slope
    if not 0 <= centre <= 63:
        raise ValueError(f"{f_target / 1e6:.1f} MHz needs fine code {centre:.1f}, outside 0 to 63")
    residual = float(np.max(np.abs(periods - (intercept + slope * codes))))
    return float(centre), float(n_mult * slope), residual


# Trim: select and width code

def trim_curve(timing, responses, period):
    """Lock point of phase 0 at the ring against the reference pin, for every width code.

    The response of a code depends on its pulse's width and lies at a fixed phase from the pulse's
    middle, so a code that only delays the pulse locks later by that delay. Each width's own zero
    is measured, and each code's start delay is its pulse middle against that of its width step,
    both timed on one deck.
    """
    curve = {}
    for code, (middle, _) in sorted(timing.items()):
        width = code % 4
        if width not in responses:
            raise ValueError(f"no phase response for width step {width}")
        if width not in timing:
            raise ValueError(f"width step {width} was not timed")
        curve[code] = float(wrap(responses[width].lock() + middle - timing[width][0], period))
    return curve


def unwrapped(curve, period):
    """The trim curve as a rising sequence of times, unwrapped from the first code."""
    codes = sorted(curve)
    values = [curve[codes[0]]]
    for code in codes[1:]:
        values.append(values[-1] + float(wrap(curve[code] - values[-1], period)))
    return dict(zip(codes, values))


def choose_trim(port_curve, zero, period):
    """Select and width code whose lock point lies nearest the TDC's zero.

    Select k injects on ring node k, which lies k T/8 after phase 0, so phase 0 locks k T/8 earlier.
    """
    best = None
    for select in range(SELECTS):
        for code, lock in port_curve.items():
            miss = float(wrap(lock - select * period / SELECTS - zero, period))
            if best is None or abs(miss) < abs(best[2]):
                best = (select, code, miss)
    return best


def reach(curve, period):
    values = unwrapped(curve, period)
    return values[max(values)] - values[min(values)]


def monotonic(curve, period):
    values = unwrapped(curve, period)
    return bool(np.all(np.diff([values[code] for code in sorted(values)]) > 0))


def step_ratio(curve, period):
    """Largest step of the unwrapped curve against its mean step, for the trim's worst miss.

    The figure is made negative when any step runs backwards, so that it fails an upper limit
    however small the step.
    """
    values = unwrapped(curve, period)
    steps = np.diff([values[code] for code in sorted(values)])
    if len(steps) == 0:
        raise ValueError("a trim curve of one code has no steps")
    ratio = float(np.max(np.abs(steps)) / abs(np.mean(steps)))
    return ratio if np.all(steps > 0) else -ratio


# Model of the plant

class ResponsePlant(Plant):
    """The plant with the measured phase response in place of a straight line of slope beta.

    response is (offsets, shifts): the shift a pulse leaves when phase 0 is offset from the lock
    point, offsets rising within [-T/2, T/2). Beta stays the slope at the lock point, for the loop's
    small-signal transfer.
    """

    def __init__(self, response, **fields):
        super().__init__(**fields)
        self.offsets, self.shifts = (np.asarray(part, dtype=float) for part in response)

    def next_error(self, error, code, noise=0.0):
        offset = float(wrap(error - self.lock_offset, self.period))
        shift = np.interp(offset, self.offsets, self.shifts, period=self.period)
        return error + shift + self.drift_at(code) + noise


def plant_for(f_ref, n_mult, fine_codes, drift, beta, tdc_lsb, tdc_zero, lock_offset, response=None):
    fields = dict(f_ref=f_ref, n_mult=n_mult, beta=beta, fine_codes=np.asarray(fine_codes, dtype=float),
                  drift=np.asarray(drift, dtype=float), tdc_lsb=tdc_lsb, tdc_offset=-tdc_zero,
                  lock_offset=lock_offset)
    return ResponsePlant(response, **fields) if response is not None else Plant(**fields)


def loop_gains(plant, target=BANDWIDTH_TARGET):
    """Shift gains whose tracking bandwidth lies nearest the target, with the proportional path
    at one to four times the integral one so that the dither stays small."""
    best = None
    for ki_shift in range(2, 16):
        for kp_shift in range(max(ki_shift - 2, 0), ki_shift + 1):
            loop = LoopFilter(kp_shift=kp_shift, ki_shift=ki_shift)
            try:
                bandwidth = tracking_bandwidth(plant, loop)
            except ValueError:
                continue
            if not BANDWIDTH_RANGE[0] <= bandwidth <= BANDWIDTH_RANGE[1]:
                continue
            score = abs(np.log(bandwidth / target))
            if best is None or score < best[0]:
                best = (score, kp_shift, ki_shift)
    if best is None:
        raise ValueError("no gain pair gives a tracking bandwidth between 100 and 500 kHz")
    return {"kp_shift": best[1], "ki_shift": best[2]}


# Settling run: the model with the logic's bit-true filter and lock rule

LOCK_CYCLES = 64
LOCK_THRESHOLD = 4
RAIL_CYCLES = 256


def settling_run(plant, gains, fine, initial_error, cycles):
    """From the preset fine code and an error behind the settled point, until lock is declared and held.

    The error is port to port, and zero is where the TDC reads mid-code.
    """
    loop = LoopFilter(**gains)
    zero = -plant.tdc_offset
    errors, codes, residues = simulate(plant, loop, cycles, zero + initial_error, fine)
    window = plant.period / 8
    good = (np.abs(residues) <= LOCK_THRESHOLD) & (np.abs(errors - zero) < window)
    run_length, lock_cycle = 0, None
    for cycle, ok in enumerate(good):
        run_length = run_length + 1 if ok else 0
        if run_length == LOCK_CYCLES and lock_cycle is None:
            lock_cycle = cycle
    railed = np.convolve((codes <= 0) | (codes >= 63), np.ones(RAIL_CYCLES), "valid").max(initial=0)
    held = lock_cycle is not None and bool(np.all(np.abs(errors[lock_cycle:] - zero) < window))
    return {"locked": held and railed < RAIL_CYCLES,
            "lock_cycle": float(lock_cycle) if lock_cycle is not None else float("nan"),
            "settled_error": float(np.mean(errors[-64:]) - zero),
            "settled_fine": float(loop.integrator) / (1 << loop.frac_bits),
            "errors": errors, "codes": codes}


def write_plant(path, corner, f_ref, bands, tdc, period, response, lock, beta, buffer_delay, source):
    """The plant file of the logic's testbench (model/jolic/plant.py's schema)."""
    document = {"source": source, "corner": corner, "f_ref_nominal": f_ref,
                "bands": [[band, low, high] for band, (low, high) in sorted(bands.items())],
                "tdc": tdc,
                "injection": {"period_s": period, "phase": list(response[0]),
                              "shift_s": {str(code): list(shifts) for code, shifts in response[1].items()},
                              "lock_s": {str(code): value for code, value in lock.items()},
                              "beta": {str(code): value for code, value in beta.items()}},
                "buffer_delay_s": buffer_delay}
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)
