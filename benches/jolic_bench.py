#!/usr/bin/env python3
"""Model and loop benches: block measurements at the corner, calibration, model, transistor loop."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import calibrate, decks, measure  # noqa: E402
from jolic.model import LoopFilter, simulate, tracking_bandwidth  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment, run  # noqa: E402

F_REF = 100e6
N_MULT = 8
F_TARGET = F_REF * N_MULT
PERIOD = 1.0 / F_TARGET
FREE_RUN = 20e-9
RING_START = 6e-9
MAX_STEP = 20e-12
WIDTH_MID = 8
GROUP_WIDTHS = (4, 8, 12)
INITIAL_ERROR = 100e-12
START_OFFSET = 80e-12
EDGES_BEFORE_INJECTION = 5
TRANSISTOR_CYCLES = 10
SETTLING_CYCLES = 400


def emit(name, value, unit=""):
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""), flush=True)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# Tuning near the target

def tuning(corner, settings, window=10e-9, name="tuning"):
    """Free-running frequency at each (band, fine) pair, one window each, on the ring and its buffers."""
    # the ring needs a few nanoseconds to start from its kick, so the first setting gets a lead
    starts = [RING_START + index * window for index in range(len(settings))]
    schedules = {"coarse": [(start, band) for start, (band, _) in zip(starts, settings)],
                 "fine": [(start, fine) for start, (_, fine) in zip(starts, settings)]}
    body = ["vbias_en bias_en 0 " + f"{corner.vdd}"]
    for code, bits in (("coarse", 5), ("fine", 6)):
        body += [decks.source(f"v{code}{bit}", f"{code}{bit}", schedules[code], bit, corner.vdd)
                 for bit in range(bits)]
    stop = starts[-1] + window
    deck = decks.ring_only(corner, f"jolic {name}: free-running frequency per code", body, stop, MAX_STEP,
                           ["v(phase0)"])
    run(deck, name, corner.folder)
    trace = measure.read_raw(corner.folder / "bench.raw")
    (corner.folder / "bench.raw").rename(corner.folder / f"{name}.raw")
    edges = measure.rising_edges(trace["time"], trace["v(phase0)"], corner.vdd / 2)
    table = []
    for start, (band, fine) in zip(starts, settings):
        inside = edges[(edges > start + 0.3 * window) & (edges < start + window - 0.05e-9)]
        if len(inside) < 2:
            raise SimulationError(f"ring not oscillating at band {band} fine {fine}")
        table.append((band, fine, 1.0 / float(np.mean(np.diff(inside)))))
    return table


# Pulse response and TDC transfer

def pulse_plan(period):
    """Single pulses at golden-ratio spacing land all over the ring period (one on every select),
    and groups of three at the reference period walk into the lock point of three widths."""
    gap = period * (6 + 0.618034)
    plan, rises, time = [], [], FREE_RUN
    for select in range(8):
        plan.append((select, WIDTH_MID, None))
        rises.append(time)
        time += gap
    for group, width in enumerate(GROUP_WIDTHS):
        for index in range(3):
            plan.append((0, width, group))
            rises.append(time)
            time += 1.0 / F_REF if index < 2 else gap
    return plan, rises, gap


def pulse_response(corner, band, fine):
    plan, rises, spacing = pulse_plan(PERIOD)
    lead = 1.5e-9
    schedules = {
        "coarse": decks.schedule_const(band), "fine": decks.schedule_const(fine),
        "sel": [(0.0, plan[0][0])] + [(rise - lead, entry[0]) for rise, entry in zip(rises, plan)],
        "width": [(0.0, plan[0][1])] + [(rise - lead, entry[1]) for rise, entry in zip(rises, plan)],
        "inj_en": decks.schedule_const(1), "pre_en": decks.schedule_const(1),
        "bias_en": decks.schedule_const(1)}
    body = ["* reference pin: 50 ohm source, 200 ps edges, one edge per pulse",
            f"vref ref_src 0 pwl({decks.reference_pwl(rises, corner.vdd, high=3e-9)})",
            "rref ref_src ref_in 50"]
    body += decks.code_sources(schedules, corner.vdd)
    stop = rises[-1] + spacing
    deck = decks.chip(corner, "jolic pulse response and tdc transfer", body, stop, MAX_STEP,
                      decks.port_saves() + [f"v(xchip.inj{k})" for k in range(8)])
    run(deck, "pulse", corner.folder)
    trace = measure.read_raw(corner.folder / "bench.raw")
    (corner.folder / "bench.raw").rename(corner.folder / "pulse.raw")
    return calibrate.pulse_points(trace, plan, rises, PERIOD, corner.vdd)



# Loop on transistors: ten reference cycles from near lock, with the logic

def loop_deck(corner, presets, ref_rises, stop, folder):
    from jolic import cosim

    vvp = cosim.build(folder, presets)
    body = ["* reference pin: 50 ohm source, 200 ps edges",
            f"vref ref_src 0 pwl({decks.reference_pwl(ref_rises, corner.vdd, high=2.5e-9)})",
            "rref ref_src ref_in 50", "",
            "* The run starts from preset voltages as well as codes: the bias is held on from the start, so",
            "* it is settled as it would be in lock, and the logic's own bias_en drives only a probe node.",
            f"vbias_en bias_en 0 {corner.vdd}", "", "* control logic"]
    body += cosim.spice_lines(vvp.name, corner.vdd, nodes={"bias_en": "ctl_bias_en"})
    saves = decks.port_saves() + cosim.saved_outputs(nodes={"bias_en": "ctl_bias_en"}) + ["v(pre_clk)"]
    return decks.chip(corner, "jolic loop on transistors, ten reference cycles", body, stop, MAX_STEP, saves)


def transistor_run(corner, presets, plant, gains):
    """Edges before injection starts come every 5 ns, then ten reference periods from near lock."""
    first = calibrate.first_reference_edge(presets, plant.details["tdc_zero"], 33e-9, START_OFFSET)
    rises = [first - (EDGES_BEFORE_INJECTION - k) * 5e-9 for k in range(EDGES_BEFORE_INJECTION)]
    rises += [first + k / F_REF for k in range(TRANSISTOR_CYCLES)]
    stop = rises[-1] + 3e-9
    deck = loop_deck(corner, dict(presets, **gains), rises, stop, corner.folder)
    run(deck, "loop", corner.folder)
    trace = measure.read_raw(corner.folder / "bench.raw")
    (corner.folder / "bench.raw").rename(corner.folder / "loop.raw")
    figures = calibrate.transistor_figures(trace, rises, EDGES_BEFORE_INJECTION, plant, gains, presets,
                                           corner.vdd, PERIOD, F_REF, N_MULT)
    calibrate.write_lock_table(corner.folder / "lock.csv", trace, figures, corner.vdd)
    return figures


def main(mode):
    if mode not in ("model", "loop"):
        raise SystemExit("usage: jolic_bench.py model|loop")
    corner = corner_from_environment()
    if corner.name != "tt":
        # A run costs about 45 minutes of CPU, and nothing in it has been designed for this corner yet.
        raise SimulationError(f"the {mode} bench is designed at typical only and does not run at "
                              f"{corner.name} yet")

    # band search at mid fine, then the fine curve in the band kept and its neighbours
    coarse = tuning(corner, [(band, 32) for band in (0, 2, 4, 6, 9, 13, 18, 24, 31)], name="bands")
    guess = calibrate.pick_band(coarse, F_TARGET)
    neighbours = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31]
    curve = tuning(corner, [(band, fine) for band in neighbours for fine in (0, 32, 63)], name="fine")
    band, fine_table = calibrate.best_band(curve, F_TARGET)
    fine_star = calibrate.fine_for(fine_table, F_TARGET)

    # pulse response and TDC transfer on the whole chip; its free-running period corrects the curve
    pulse_code = int(np.floor(fine_star))
    pulses = pulse_response(corner, band, pulse_code)
    fine_table = calibrate.correct_curve(fine_table, pulse_code, pulses["period"])
    fine_star = calibrate.fine_for(fine_table, F_TARGET)
    plant = calibrate.fit_plant(pulses, fine_table, F_REF, N_MULT, F_TARGET)
    presets = calibrate.presets(plant, pulses, band, fine_star, pulse_code)
    gains = calibrate.loop_gains(plant)
    loop = LoopFilter(**gains)

    for name, value in (("band", band), ("fine_code", fine_star), ("beta", plant.beta),
                        ("tdc_lsb_ps", plant.tdc_lsb * 1e12), ("tdc_zero_ps", plant.details["tdc_zero"] * 1e12),
                        ("lock_offset_ps", presets["lock_point"] * 1e12), ("select", presets["select"]),
                        ("width", presets["width"]), ("kp_shift", gains["kp_shift"]),
                        ("ki_shift", gains["ki_shift"]), ("tdc_monotonic", int(plant.details["monotonic"]))):
        emit(name, value)
    emit("tracking_bw_khz", tracking_bandwidth(plant, loop) / 1e3)
    calibrate.write_characterisation(corner.folder / "characterisation.csv", pulses, plant)

    if mode == "loop":
        # settling run: the model fitted at this corner with the logic's bit-true filter and lock rule
        settling = calibrate.settling_run(plant, gains, presets, INITIAL_ERROR, SETTLING_CYCLES)
        transistors = transistor_run(corner, presets, plant, gains)
        locked = int(settling["locked"] and transistors["count_ok"] and transistors["sign_ok"])
        emit("locked", locked)
        emit("settle_lock_cycle", settling["lock_cycle"])
        emit("settled_error_model_ps", settling["settled_error"] * 1e12)
        for name in ("static_phase_error_ps", "ref_spur_dbc", "power_mw", "model_error_pct",
                     "initial_error_ps", "edges_per_period", "prescaler_ratio"):
            emit(name, transistors[name])
    emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (SimulationError, ValueError) as problem:
        print(f"jolic_bench: {problem}", file=sys.stderr)
        sys.exit(1)
