"""Calibration from block measurements: band, fine code, select and width, and the model's plant."""

import numpy as np

from . import measure
from .model import LoopFilter, Plant, simulate, tracking_bandwidth

WIDTH_MID = 8


def wrap(value, period):
    return (np.asarray(value) + period / 2) % period - period / 2


# Band and fine code

def pick_band(table, f_target):
    """Band whose mid-fine frequency is the target, by 1/f being linear in the band's capacitance."""
    bands = np.array([row[0] for row in table], dtype=float)
    inverse = np.array([1.0 / row[2] for row in table])
    order = np.argsort(inverse)
    if not inverse[order[0]] <= 1.0 / f_target <= inverse[order[-1]]:
        raise ValueError(f"{f_target / 1e6:.0f} MHz lies outside the bands measured "
                         f"({1e-6 / inverse[order[-1]]:.0f} to {1e-6 / inverse[order[0]]:.0f} MHz)")
    return int(round(np.interp(1.0 / f_target, inverse[order], bands[order])))


def fine_for(fine_table, f_target):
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
            best = (distance, band, fine_table)
    if best is None:
        raise ValueError(f"no band holds {f_target / 1e6:.0f} MHz in its fine range")
    return best[1], best[2]


# Pulse response and TDC transfer from one run

def pulse_points(trace, plan, rises, nominal_period, vdd):
    """For every pulse: the error before it (port to port), the phase shift it caused, and the TDC code."""
    time = trace["time"]
    ref = measure.rising_edges(time, trace["v(ref_in)"], vdd / 2)
    edges = measure.rising_edges(time, trace["v(phase0)"], vdd / 2)
    if len(ref) != len(rises):
        raise ValueError(f"{len(ref)} reference edges seen at the pin, {len(rises)} driven")

    # the quiet stretch before each pulse gives the free-running grid
    pre_fits, periods = [], []
    for index, edge in enumerate(ref):
        before = edges[(edges > edge - 3.4 * nominal_period) & (edges < edge + 0.1e-9)]
        if len(before) < 3:
            raise ValueError(f"too few phase 0 edges before pulse {index}")
        pre_fits.append(before)
        periods.append(float(np.mean(np.diff(before))))
    period = float(np.median(periods))

    free = edges[(edges > 10e-9) & (edges < ref[0] - 0.2e-9)]
    points = []
    for index, edge in enumerate(ref):
        before = pre_fits[index]
        offset = before[-1] + np.mean(wrap(before - before[-1], period))
        predicted = offset + np.round((edge - offset) / period) * period
        error = float(wrap(predicted - edge, period))
        end = ref[index + 1] + 0.1e-9 if index + 1 < len(ref) else time[-1]
        after = edges[(edges > edge + 3 * period) & (edges < end)]
        if len(after) < 2:
            raise ValueError(f"too few phase 0 edges after pulse {index}")
        shift = float(np.mean(wrap(after - offset, period)))
        sample = ref[index + 1] - 0.3e-9 if index + 1 < len(ref) else time[-1] - 0.1e-9
        where = min(np.searchsorted(time, sample), len(time) - 1)
        code = sum(int(trace[f"v(th{k})"][where] > vdd / 2) for k in range(32))
        word = sum(int(trace[f"v(ph{k})"][where] > vdd / 2) << k for k in range(8))
        select, width, group = plan[index]
        line = trace[f"v(xchip.inj{select})"]
        near = (time > edge) & (time < edge + 2e-9)
        rise = measure.rising_edges(time[near], line[near], vdd / 2)
        fall = measure.falling_edges(time[near], line[near], vdd / 2)
        if len(rise) < 1 or len(fall) < 1:
            raise ValueError(f"no injection pulse on line {select} after reference edge {index}")
        middle = 0.5 * (rise[0] + fall[fall > rise[0]][0]) - edge
        points.append({"select": select, "width": width, "group": group, "error": error, "shift": shift,
                       "code": code, "word": word, "ref": float(edge), "middle": float(middle)})
    return {"points": points, "period": period, "free_edges": free, "ref": ref}


def correct_curve(fine_table, code, period):
    """Scale the ring-only tuning curve onto the free-running period seen on the whole chip."""
    codes = np.array([row[0] for row in fine_table], dtype=float)
    freqs = np.array([row[1] for row in fine_table])
    scale = (1.0 / period) / float(np.interp(code, codes, freqs))
    return [(row[0], row[1] * scale) for row in fine_table]


def group_lock(chosen, period, drift):
    """Lock point and beta of one width from three pulses a reference period apart.

    Between pulses the error follows e[k+1] = e* + (1 - beta)(e[k] - e*) + D, and right after the
    last pulse it is e* + (1 - beta)(e[3] - e*) with no drift yet, which gives three equations.
    """
    base = chosen[0]["error"]
    before = np.array([base + float(wrap(p["error"] - base, period)) for p in chosen])
    after = before[-1] + chosen[-1]["shift"]
    y = np.array([before[1] - drift, before[2] - drift, after])
    slope, intercept = np.polyfit(before, y, 1)
    beta = 1.0 - float(slope)
    if not 0.05 < beta < 1.95:
        raise ValueError(f"pulses of one width give beta {beta:.2f}, no stable lock point")
    return float(wrap(intercept / beta, period)), min(beta, 1.0)


def fit_plant(pulses, fine_table, f_ref, n_mult, f_target):
    period = pulses["period"]
    points = pulses["points"]
    drift = n_mult * (period - 1.0 / f_target)

    # lock point and strength of each width, from its group of three
    widths, locks, betas = [], [], []
    for group in sorted({p["group"] for p in points if p["group"] is not None}):
        chosen = [p for p in points if p["group"] == group]
        lock, beta = group_lock(chosen, period, drift)
        widths.append(chosen[0]["width"])
        locks.append(lock)
        betas.append(beta)
    if len(widths) < 2:
        raise ValueError("the pulse run holds fewer than two widths")
    order = np.argsort(widths)
    widths = np.array(widths)[order]
    locks = np.array(locks)[order]
    locks = locks[0] + wrap(locks - locks[0], period)
    betas = np.array(betas)[order]

    # each select against select 0: where its single pulse sent the error
    mid_lock = float(np.interp(WIDTH_MID, widths, locks))
    select_error = []
    for select in range(8):
        chosen = [p for p in points if p["select"] == select and p["group"] is None]
        if not chosen:
            raise ValueError(f"no pulse on select {select}")
        landed = [float(wrap(p["error"] + p["shift"] + select * period / 8 - mid_lock, period)) for p in chosen]
        select_error.append(landed)

    # TDC transfer over the whole period
    errors = np.array([p["error"] for p in points])
    codes = np.array([p["code"] for p in points])
    linear = (codes > 0) & (codes < 32)
    if np.count_nonzero(linear) < 3:
        raise ValueError("fewer than three pulses fell inside the vernier's span")
    gain, intercept = np.polyfit(errors[linear], codes[linear], 1)
    if gain <= 0:
        raise ValueError("TDC code does not rise with the error")
    lsb = 1.0 / gain
    zero = (16 - intercept) / gain

    # inside the span the code must never fall as the error grows
    span = np.abs(errors - zero) < 15 * lsb
    order = np.argsort(errors[span])
    monotonic = bool(np.all(np.diff(codes[span][order]) >= 0))

    codes_fine = np.array([row[0] for row in fine_table], dtype=float)
    freqs = np.array([row[1] for row in fine_table])
    drift_table = n_mult * (1.0 / freqs - 1.0 / f_target)
    plant = Plant(f_ref=f_ref, n_mult=n_mult, beta=float(np.interp(WIDTH_MID, widths, betas)),
                  fine_codes=codes_fine, drift=drift_table, tdc_lsb=lsb, tdc_offset=-zero, lock_offset=mid_lock)
    plant.details = {"widths": widths, "locks": locks, "betas": betas, "select_error": select_error,
                     "tdc_zero": zero, "period": period, "monotonic": monotonic}
    return plant


def presets(plant, pulses, band, fine_star, whole):
    """Select and width that put the injection's lock point nearest the TDC's zero.

    Only widths whose lock point was measured are candidates: the lock point does not follow the
    width smoothly enough to interpolate. The whole fine code stays the one the pulse run used, so
    the ring runs from the same phase until injection starts, and the fraction carries the rest as
    far as it can.
    """
    details = plant.details
    period = details["period"]
    best = None
    for select in range(8):
        for width, lock, beta in zip(details["widths"], details["locks"], details["betas"]):
            lock = float(wrap(lock - select * period / 8, period))
            miss = abs(float(wrap(lock - details["tdc_zero"], period)))
            if best is None or miss < best[0]:
                best = (miss, select, int(width), lock, float(beta))
    _, select, width, lock, beta = best
    plant.lock_offset = lock
    plant.beta = beta
    fraction = float(np.clip(fine_star - whole, 0.0, 255 / 256))
    return {"band": band, "fine": whole + fraction, "fine_whole": whole, "fine_fraction": fraction,
            "select": select, "width": width,
            "lock_point": lock - details["tdc_zero"], "free_edges": pulses["free_edges"],
            "period": period}


def first_reference_edge(presets, zero, start, error):
    """Reference pin edge near `start` that leaves phase 0 `error` behind the settled point."""
    edges = presets["free_edges"]
    period = presets["period"]
    fit = np.polyfit(np.arange(len(edges[-8:])), edges[-8:], 1)
    count = np.round((start - fit[1]) / fit[0])
    edge = fit[1] + count * fit[0]
    return float(edge - zero - error)


def loop_gains(plant, target=250e3):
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
            if not 100e3 <= bandwidth <= 500e3:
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


def settling_run(plant, gains, presets, initial_error, cycles):
    """From the presets and an error behind the settled point, until lock is declared and held."""
    loop = LoopFilter(**gains)
    zero = plant.details["tdc_zero"]
    errors, codes, residues = simulate(plant, loop, cycles, zero + initial_error, presets["fine"])
    window = plant.period / 8
    good = (np.abs(residues) <= LOCK_THRESHOLD) & (errors - zero >= -window) & (errors - zero < window)
    run_length, lock_cycle = 0, None
    for cycle, ok in enumerate(good):
        run_length = run_length + 1 if ok else 0
        if run_length == LOCK_CYCLES and lock_cycle is None:
            lock_cycle = cycle
    railed = np.convolve((codes == 0) | (codes == 63), np.ones(RAIL_CYCLES), "valid").max(initial=0)
    held = lock_cycle is not None and bool(np.all(np.abs(errors[lock_cycle:] - zero) < window))
    locked = held and railed < RAIL_CYCLES
    return {"locked": locked, "lock_cycle": float(lock_cycle) if lock_cycle is not None else float("nan"),
            "settled_error": float(np.mean(errors[-64:]) - zero), "errors": errors, "codes": codes}


# Ten reference cycles on transistors

def transistor_figures(trace, rises, first, plant, gains, presets, vdd, period, f_ref, n_mult):
    """Count, correction sign, static error, spur, power and model agreement; cycle 0 is the first injected edge."""
    time = trace["time"]
    ref_all = measure.rising_edges(time, trace["v(ref_in)"], vdd / 2)
    edges = measure.rising_edges(time, trace["v(phase0)"], vdd / 2)
    if len(ref_all) != len(rises):
        raise ValueError(f"{len(ref_all)} reference edges seen at the pin, {len(rises)} driven")
    inject = trace["v(inj_en)"]
    first = next((index for index, edge in enumerate(ref_all)
                  if inject[min(np.searchsorted(time, edge), len(time) - 1)] > vdd / 2), None)
    if first is None:
        raise ValueError("injection never started")
    ref = ref_all[first:]
    if len(ref) < 8:
        raise ValueError(f"only {len(ref)} injected reference periods")
    errors = measure.phase_error(ref, edges, period)
    if np.any(np.isnan(errors)):
        raise ValueError("a reference edge has no phase 0 edge within a period")
    zero = plant.details["tdc_zero"]

    # count: N phase 0 edges in each settled reference period, and the prescaler at N/32 of them
    tail = ref[len(ref) // 2:]
    counts = [np.count_nonzero((edges >= a - period / 2) & (edges < b - period / 2))
              for a, b in zip(tail[:-1], tail[1:])]
    pre = measure.rising_edges(time, trace["v(pre_clk)"], vdd / 2)
    pre = pre[pre > ref[0]]
    ratio = float(np.mean(np.diff(pre)) / period) if len(pre) >= 2 else float("nan")
    count_ok = all(count == n_mult for count in counts) and abs(ratio - 32) < 0.5

    # correction: the first step opposes the start error, and three pulses remove most of it
    final = errors[-3:].mean()
    start = errors[0] - final
    first_step = errors[1] - errors[0]
    sign_ok = bool(abs(start) > 5e-12 and np.sign(first_step) == -np.sign(start)
                   and abs(errors[3] - final) < abs(start) / 2)

    settled = slice(len(ref) // 2, len(ref))
    static = float(np.mean(errors[settled]))
    stretch = edges[(edges >= ref[len(ref) - 7] - period / 2) & (edges < ref[-1] - period / 2)]
    spur = measure.ref_spur_dbc(stretch, f_ref, n_mult)
    inside = (time >= ref[len(ref) // 2]) & (time <= ref[-1])
    span = time[inside][-1] - time[inside][0]
    power = -np.trapezoid(trace["i(vdd)"][inside], time[inside]) / span * vdd

    # the model from the same start, with the same presets and gains
    loop = LoopFilter(**gains)
    model_errors, _, _ = simulate(plant, loop, len(ref), errors[0], presets["fine"])
    measured = errors - static
    modelled = model_errors - np.mean(model_errors[settled])
    model_error = 100.0 * float(np.sqrt(np.mean((measured - modelled) ** 2))) / abs(start)

    return {"count_ok": count_ok, "sign_ok": sign_ok, "edges_per_period": float(np.mean(counts)),
            "prescaler_ratio": ratio, "static_phase_error_ps": abs(static) * 1e12, "ref_spur_dbc": spur,
            "power_mw": power * 1e3, "model_error_pct": model_error, "initial_error_ps": start * 1e12,
            "ref": ref, "errors": errors, "model_errors": model_errors, "zero": zero}


def write_lock_table(path, trace, figures, vdd):
    """Phase error, model and fine code at every injected reference edge, for the lock plot."""
    time = trace["time"]
    with open(path, "w") as handle:
        handle.write("cycle,error_ps,model_ps,fine\n")
        for cycle, (edge, error, model) in enumerate(zip(figures["ref"], figures["errors"],
                                                         figures["model_errors"])):
            where = min(np.searchsorted(time, edge + 2e-9), len(time) - 1)
            fine = sum(int(trace[f"v(fine{k})"][where] > vdd / 2) << k for k in range(6))
            handle.write(f"{cycle},{error * 1e12:.3f},{model * 1e12:.3f},{fine}\n")


def write_characterisation(path, pulses, plant):
    with open(path, "w") as handle:
        handle.write("select,width,error_ps,shift_ps,code,word\n")
        for point in pulses["points"]:
            handle.write(f"{point['select']},{point['width']},{point['error'] * 1e12:.3f},"
                         f"{point['shift'] * 1e12:.3f},{point['code']},{point['word']}\n")
