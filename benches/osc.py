#!/usr/bin/env python3
"""Oscillator bench: free-running frequency of every band at both fine ends, the drift of the period, and
the pushing of the analog supply."""

import csv
import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jolic import decks  # noqa: E402
from jolic.injection import SETTLE_TIME  # noqa: E402
from jolic.measure import RawFileError, read_raw, rising_edges  # noqa: E402
from jolic.plant import ChipPlant, PlantError  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment, run, set_priority, slot  # noqa: E402

BANDS = range(32)
FINE_ENDS = (63, 0)
SETTLE_EDGES = 1
MEASURED_EDGES = 6
STEPS_PER_CYCLE = 50
SCOUT_WINDOW = 6e-9
SCOUT_STEP = 12e-12
SPREAD_LIMIT = 0.02
BUFFER_TOLERANCE = 0.1
PLATE_START = 0.35
DRIFT_BAND = 16
DRIFT_FINE = 32
# the settle time of the pulse, model and loop benches, and long after it
DRIFT_TIMES = (SETTLE_TIME, 300e-9)
DRIFT_CYCLES = 8
DRIFT_STEPS_PER_CYCLE = 80
SIZING_WINDOW = 30e-9
SIZING_STEP = 25e-12
# the sizing run's period lies within a few percent of the settled one's
STEP_TOLERANCE = 1.1
# the band sweep in two ngspice processes, each with half the bands in order, beside the drift run
SWEEP_PARTS = 2

# Pushing on the loop's ring deck, at the codes nearest each target's mid-fine
PUSH_TARGETS = (800e6, 400e6)
PUSH_DROP = 0.05
PUSH_RAMP = 1e-9
PUSH_CYCLES = 8
PUSH_STEPS_PER_CYCLE = 80
# After the drop the period creeps up with a time constant near 8 ns (a 60 ns tail at band 4, fine 31,
# tt: 0.9 ps short of its last value 20 ns after the ramp, 0.07 ps after 40 ns), so we wait 40 ns.
PUSH_WAIT = 40e-9
# the two halves of the low window may differ by this share of the period's change
PUSH_SETTLED = 0.02
REF_NOMINAL = 100e6
MULTIPLE = 8
PLANTS = ROOT / "tests" / "cases"


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            folder, float(os.environ["SIGNOFF_VDD"]))


def raw_name(band, fine):
    return f"osc_b{band:02d}_f{fine:02d}.raw"


def deck(header, netlist, folder, vdd, bands=BANDS):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = ["* jolic oscillator bench: every band at both fine ends",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "spice/dco.spice"}"',
             f'.include "{cells}"',
             ".option method=trap klu",
             "",
             "* supplies, the ring on its own source for its current",
             "vsupply vdd 0 {vdd}",
             "vring vdd_ring 0 {vdd}",
             "",
             "* bias, enabled through a kit buffer",
             "vbias_en bias_en_src 0 {vdd}",
             "xb_bias_en bias_en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
             "xbias bias_en vbn vdd 0 bias",
             "* estimated wire, 200 um bias spine",
             "cw_vbn vbn 0 20f",
             "",
             "* oscillator",
             "xdco p0 p1 p2 p3 p4 p5 p6 p7 win0 win1 win2 win3 main0 main1 main2 main3 edge_a edge_b",
             "+ fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b 0 coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b",
             "+ vbn vdd_ring 0 dco",
             "",
             "* the pulse generator's lines held through kit resistors, near its drive: windows closed, main",
             "* switches closed, the edge at rest"]
    lines += decks.held_lines(ground="0")
    lines += ["", "* code lines through kit buffers"]
    for bit in range(5):
        lines.append(f"vcoarse{bit} coarse{bit} 0 0")
        lines.append(f"xb_coarse{bit} coarse{bit} 0 0 vdd vdd coarse{bit}_b sky130_fd_sc_hd__buf_2")
    for bit in range(6):
        lines.append(f"vfine{bit} fine{bit} 0 0")
        lines.append(f"xb_fine{bit} fine{bit} 0 0 vdd vdd fine{bit}_b sky130_fd_sc_hd__buf_2")
    lines += ["", "* phase buffers, each into four lane samplers and 60 fF of wire"]
    for k in range(8):
        lines.append(f"xphase{k} p{k} p{(k + 4) % 8} phase{k} tap{k} vdd 0 vbn phase_buffer")
        lines.append(f"cw_phase{k} phase{k} 0 60f")
        lines.append(f"cw_tap{k} tap{k} 0 5f")
        lines += [f"xlane{k}_{lane} phase{k} vdd 0 lane_sampler" for lane in range(4)]

    # The ring's balanced point is a valid operating point, so each run starts from a snapshot of
    # the running ring. Near its full amplitude it settles in a few cycles even where the loop
    # gain is low (slow corner, top band).
    snapshot = " ".join(f"v(p{k})={vdd - 0.33 + 0.25 * np.cos(2 * np.pi * k / 8):.3f}" for k in range(8))
    lines += ["", f".ic {snapshot}"]

    # The coarse units' bottom plates start above their running level (about 0.12 V) as well, by the
    # 0.23 V that the snapshot can move them once the ring runs. From there a plate only slews down and
    # band 0 reads about 1 % fast, while a plate left at ground loads the ring through its pull-down for
    # about 10 ns and shortens the first periods of band 0 by 5 %. An on plate discharges at once.
    plates = " ".join(f"v(xdco.xbank.b{node}_{bit})={PLATE_START:g}" for node in range(8) for bit in range(5))
    lines += [f".ic {plates}", "", ".save v(p0) v(p4) v(phase0) i(vring)", "", ".control", "set num_threads=1"]
    cycles = SETTLE_EDGES + MEASURED_EDGES + 1

    # A short scout run at the first band's fastest code gives the first period at any corner.
    lines += ["", "* scout"]
    lines += [f"alter vcoarse{bit} dc = {vdd * ((bands[0] >> bit) & 1):g}" for bit in range(5)]
    lines += [f"alter vfine{bit} dc = {vdd:g}" for bit in range(6)]
    # the period grows about 1.8 times from band 0 to band 8 and 2.5 times to band 16 (typical band fit)
    scout_window = SCOUT_WINDOW * (1 + bands[0] / 8)
    lines += [f"tran {SCOUT_STEP:g} {scout_window:g} 0 {SCOUT_STEP:g}",
              "let ring = v(p0)-v(p4)",
              "meas tran first when ring=0 rise=2",
              "meas tran last when ring=0 rise=4",
              "let measured = (last-first)/2",
              "set period_value = $&measured",
              "destroy all",
              "let period = $period_value"]
    for band in bands:
        for fine in FINE_ENDS:
            lines += ["", f"* band {band}, fine {fine}"]
            lines += [f"alter vcoarse{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(5)]
            lines += [f"alter vfine{bit} dc = {vdd * ((fine >> bit) & 1):g}" for bit in range(6)]

            # The window is sized from the period of the run before, taken from early edges so
            # that a short run still updates it. Fine 0 follows fine 63 of the same band and
            # runs up to a quarter slower. The raw file alone judges each run.
            spare = 1.3 if fine == 0 else 1.1
            lines += [f"let step = period/{STEPS_PER_CYCLE}",
                      f"let stop = period*{cycles * spare:g}",
                      "tran $&step $&stop 0 $&step",
                      f"write {folder / raw_name(band, fine)} v(p0) v(p4) v(phase0)",
                      "meas tran ring_current avg i(vring) from=$&period",
                      f"echo ring_current {band} {fine} $&ring_current",
                      "let ring = v(p0)-v(p4)",
                      "meas tran first when ring=0 rise=2",
                      "meas tran last when ring=0 rise=4",
                      "let measured = (last-first)/2",
                      "set period_value = $&measured",
                      "destroy all",
                      "let period = $period_value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(path, vdd):
    """Ring frequency in MHz from phase 0 of the ring, with a check that the buffered phase 0 follows it."""
    try:
        trace = read_raw(path)
    except (OSError, RawFileError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    edges = rising_edges(trace["time"], trace["v(p0)"] - trace["v(p4)"], 0.0)
    if len(edges) < SETTLE_EDGES + MEASURED_EDGES:
        raise BenchError(f"{path.name}: {len(edges)} rising edges of phase 0, ring not oscillating")
    settled = edges[SETTLE_EDGES:]
    periods = np.diff(settled)
    if np.ptp(periods) > SPREAD_LIMIT * np.mean(periods):
        raise BenchError(f"{path.name}: period not settled, spread {np.ptp(periods) / np.mean(periods):.1%}")

    # The buffer's detector is AC coupled and takes tens of nanoseconds to centre, so its first
    # edges come late and drift by a few percent of a period over this window. We therefore time
    # the ring itself and only ask that the buffered phase 0 ends up toggling at the ring's rate.
    buffered = rising_edges(trace["time"], trace["v(phase0)"], vdd / 2)
    if len(buffered) < 3:
        raise BenchError(f"{path.name}: buffered phase 0 has {len(buffered)} rising edges")
    ratio = np.median(np.diff(buffered[-3:])) / np.mean(periods)
    if abs(ratio - 1) > BUFFER_TOLERANCE:
        raise BenchError(f"{path.name}: buffered phase 0 runs at {1 / ratio:.3f} times the ring frequency")
    slope = np.polyfit(np.arange(len(settled)), settled, 1)[0]
    return 1e-6 / slope


def drift_run(corner):
    """Period at DRIFT_TIMES of one long run on the ring-only deck.

    The run starts from the same kick as the tuning, pulse and loop decks, which leaves some of the
    coarse units' bottom plates far from their running level, so a slow node there shows as drift.
    It runs beside the band sweep, so it sizes its own step: a short run at the same code first
    gives the period."""
    body = [f"vbias_en bias_en 0 {corner.vdd}"]
    for code, bits, value in (("coarse", 5, DRIFT_BAND), ("fine", 6, DRIFT_FINE)):
        body += [decks.source(f"v{code}{bit}", f"{code}{bit}", decks.schedule_const(value), bit, corner.vdd)
                 for bit in range(bits)]
    # No code line moves in this run, so trap is safe here, and it needs fewer steps than Gear.
    body += [".option method=trap klu", ".save v(p0) v(p4)"]

    # At 50 steps a cycle trap lets the step wander with its error estimate, which moved the period by
    # 0.03 fine steps within one run. At 80 every step is the maximum one, so both windows share one error.
    control = [f"tran {SIZING_STEP:g} {SIZING_WINDOW:g} 0 {SIZING_STEP:g}",
               "let ring = v(p0)-v(p4)",
               "meas tran first when ring=0 rise=3",
               "meas tran last when ring=0 rise=6",
               "let measured = (last-first)/3",
               "set period_value = $&measured",
               "destroy all",
               "let period = $period_value",
               f"let step = period/{DRIFT_STEPS_PER_CYCLE}",
               f"let stop = {DRIFT_TIMES[-1]:g} + {(DRIFT_CYCLES + 2) * 1.3:g}*period",
               "tran $&step $&stop 0 $&step",
               "write bench.raw v(p0) v(p4)"]
    deck = decks.ring_only(corner, "jolic oscillator bench: drift of the free-running period", body, control)
    folder = corner.folder / "drift"
    folder.mkdir(exist_ok=True)
    try:
        run(deck, "osc_drift", folder)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    path = corner.folder / "osc_drift.raw"
    (folder / "bench.raw").replace(path)

    try:
        trace = read_raw(path)
    except (OSError, RawFileError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    edges = rising_edges(trace["time"], trace["v(p0)"] - trace["v(p4)"], 0.0)
    periods = []
    for start in DRIFT_TIMES:
        window = edges[edges >= start][:DRIFT_CYCLES + 1]
        if len(window) < DRIFT_CYCLES + 1:
            raise BenchError(f"{path.name}: {len(window)} rising edges of phase 0 after {start * 1e9:.0f} ns")
        spread = np.ptp(np.diff(window)) / np.mean(np.diff(window))
        if spread > SPREAD_LIMIT:
            raise BenchError(f"{path.name}: period not steady after {start * 1e9:.0f} ns, spread {spread:.1%}")
        periods.append((window[-1] - window[0]) / DRIFT_CYCLES)
    # the sizing run's period sets the step; a failed measure there would leave it wrong
    largest = float(np.max(np.diff(trace["time"])))
    if largest > STEP_TOLERANCE * periods[0] / DRIFT_STEPS_PER_CYCLE:
        raise BenchError(f"{path.name}: time step up to {largest * 1e12:.2f} ps, over a {DRIFT_STEPS_PER_CYCLE}th "
                         f"of the period ({periods[0] * 1e12:.1f} ps)")
    return periods


def fine_step(table):
    """The drift band's fine step, from the band sweep."""
    low, high = min(FINE_ENDS), max(FINE_ENDS)
    step = (1 / table[DRIFT_BAND, low] - 1 / table[DRIFT_BAND, high]) * 1e-6 / (high - low)
    if not step > 0:
        raise BenchError(f"no fine step in band {DRIFT_BAND}: {step * 1e12:.3f} ps")
    return step


def least_overlap(table):
    """Least overlap of adjacent bands, as a share of the wider of their two fine ranges."""
    worst = None
    for band in BANDS[:-1]:
        upper = (table[band, 0], table[band, 63])
        lower = (table[band + 1, 0], table[band + 1, 63])
        if upper[1] <= upper[0] or lower[1] <= lower[0]:
            raise BenchError(f"fine code does not raise the frequency in band {band} or {band + 1}")
        shared = min(upper[1], lower[1]) - max(upper[0], lower[0])
        share = 100 * shared / max(upper[1] - upper[0], lower[1] - lower[0])
        worst = share if worst is None else min(worst, share)
    return worst


def push_codes(table, target):
    """Band and fine code nearest the middle of the fine range that put the ring on the target, with
    1/f linear in the fine code between the band's ends."""
    best = None
    for band in BANDS:
        low, high = table[band, 0] * 1e6, table[band, 63] * 1e6
        fine = 63 * (1 / target - 1 / low) / (1 / high - 1 / low)
        if 0 <= fine <= 63 and (best is None or abs(fine - 31.5) < abs(best[1] - 31.5)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz")
    return best[0], int(round(best[1]))


def push_run(corner, band, fine, period):
    """Settled period at the corner's supply and PUSH_DROP below it, from one run of the ring deck.

    The analog supply (ring core, coarse bank, bias, pulse generator, reference buffer, phase buffers
    and lane samplers) ramps down after the settle time and a nominal window. The code lines' kit
    buffers stay on the logic's supply, as in the loop."""
    vdd = corner.vdd
    drop = SETTLE_TIME + (PUSH_CYCLES + 2) * period
    late = drop + PUSH_RAMP + PUSH_WAIT
    stop = late + (PUSH_CYCLES + 2) * period * STEP_TOLERANCE
    supply = f"pwl(0 {vdd:g} {drop:.6e} {vdd:g} {drop + PUSH_RAMP:.6e} {vdd - PUSH_DROP:g})"
    codes = {"coarse": band, "fine": fine, "inj_en": 0, "bias_en": 1}
    deck = decks.ring_deck(corner, f"jolic oscillator bench: pushing at band {band}, fine {fine}", codes,
                           decks.single_reference(vdd), supply=supply)
    step = period / PUSH_STEPS_PER_CYCLE
    # No code line moves in this run, so trap is safe here, and it needs fewer steps than Gear.
    deck += ".option method=trap\n" + decks.run_control(stop, step, ["v(xring.p0)", "v(xring.p4)"], "bench.raw")
    name = f"push_b{band:02d}_f{fine:02d}"
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    try:
        run(deck, name, folder)
        trace = read_raw(folder / "bench.raw")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    except (OSError, RawFileError) as error:
        raise BenchError(f"{name}: {error}") from None
    edges = rising_edges(trace["time"], trace["v(xring.p0)"] - trace["v(xring.p4)"], 0.0)

    windows = []
    for start in (SETTLE_TIME, late):
        window = edges[edges >= start][:PUSH_CYCLES + 1]
        if len(window) < PUSH_CYCLES + 1:
            raise BenchError(f"{name}: {len(window)} rising edges of phase 0 after {start * 1e9:.0f} ns")
        windows.append(window)
    if windows[0][-1] >= drop:
        raise BenchError(f"{name}: the nominal window runs past the supply's drop")
    nominal, low = ((window[-1] - window[0]) / PUSH_CYCLES for window in windows)
    half = PUSH_CYCLES // 2
    first, second = ((part[-1] - part[0]) / half for part in (windows[1][:half + 1], windows[1][half:]))
    if abs(second - first) > PUSH_SETTLED * abs(low - nominal):
        raise BenchError(f"{name}: period not settled after the drop, {first * 1e12:.2f} then {second * 1e12:.2f} ps")
    largest = float(np.max(np.diff(trace["time"])))
    if largest > STEP_TOLERANCE * step:
        raise BenchError(f"{name}: time step up to {largest * 1e12:.2f} ps, over {step * 1e12:.2f} ps")
    return nominal, low


def sweep(header, netlist, folder, vdd, part):
    """One part of the band sweep: a deck of adjacent bands, in its own folder."""
    size = -(-len(BANDS) // SWEEP_PARTS)
    bands = BANDS[part * size:(part + 1) * size]
    where = folder / f"sweep{part}"
    where.mkdir(exist_ok=True)
    deck_path = where / "osc.sp"
    deck_path.write_text(deck(header, netlist, folder, vdd, bands))
    with open(where / "osc.log", "w") as log, slot():
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT, cwd=where)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {where / 'osc.log'}")
    text = (where / "osc.log").read_text(errors="replace")
    # ngspice only warns about an initial condition on a node that is not there
    if "IC on non-existent node" in text:
        raise BenchError(f"an initial condition names a node the netlist lacks, see {where / 'osc.log'}")
    return text


def main():
    # The sign-off starts this bench's three corners among its first eight benches, and the model
    # bench at fast waits for one of their places, so their runs take freed slots first.
    set_priority(3)
    header, netlist, folder, vdd = environment()
    try:
        corner = corner_from_environment()
    except SimulationError as error:
        raise BenchError(str(error)) from None
    for band in BANDS:
        for fine in FINE_ENDS:
            (folder / raw_name(band, fine)).unlink(missing_ok=True)
    (folder / "osc_drift.raw").unlink(missing_ok=True)

    # The sweep's parts and the drift run need nothing from each other: three ngspice processes.
    # The pushing runs take their codes from the sweep, beside the drift run if it still runs.
    with ThreadPoolExecutor(max_workers=SWEEP_PARTS + 1) as pool:
        drifting = pool.submit(drift_run, corner)
        parts = [pool.submit(sweep, header, netlist, folder, vdd, part) for part in range(SWEEP_PARTS)]
        logs = [part.result() for part in parts]
        table = {(band, fine): frequency(folder / raw_name(band, fine), vdd) for band in BANDS for fine in FINE_ENDS}
        points = [push_codes(table, target) for target in PUSH_TARGETS]
        pushes = [pool.submit(push_run, corner, band, fine, 1 / target)
                  for (band, fine), target in zip(points, PUSH_TARGETS)]
        pushed = [push.result() for push in pushes]
        periods = drifting.result()

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "mhz"])
        for band in BANDS:
            for fine in sorted(FINE_ENDS):
                writer.writerow([band, fine, f"{table[band, fine]:.3f}"])
    step = fine_step(table)
    drift_steps = (periods[1] - periods[0]) / step

    # Ring current, for the record only
    currents = []
    for line in "\n".join(logs).splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "ring_current":
            try:
                currents.append(-float(words[3]))
            except ValueError:
                pass
    # Pushing, and what it does to phase 0 in x8 at the nominal reference under injection
    pushing = [(low - nominal) / nominal / -PUSH_DROP for nominal, low in pushed]
    drift = pushing[0] / REF_NOMINAL
    try:
        plant = ChipPlant.load(PLANTS / f"plant_{corner.name}.json")
    except PlantError as error:
        raise BenchError(f"no beta for the static shift: {error}") from None
    beta = min(plant.beta.values())
    push = {"corner": corner.name, "vdd": vdd, "drop_v": PUSH_DROP, "f_ref": REF_NOMINAL, "multiple": MULTIPLE,
            "points": [{"target_hz": target, "band": band, "fine": fine, "period_s": nominal, "period_low_s": low,
                        "pushing_per_v": value}
                       for target, (band, fine), (nominal, low), value in zip(PUSH_TARGETS, points, pushed, pushing)],
            "supply_drift_s_per_v": drift, "beta": beta, "shift_s_per_v": drift / beta}
    (folder / "pushing.json").write_text(json.dumps(push, indent=1) + "\n")

    ngspice = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    with open(folder / "osc_summary.txt", "w") as handle:
        if currents:
            handle.write(f"ring current {np.mean(currents) * 1e3:.3f} mA, power {np.mean(currents) * vdd * 1e3:.3f} mW\n")
        for start, period in zip(DRIFT_TIMES, periods):
            handle.write(f"band {DRIFT_BAND} fine {DRIFT_FINE}: period {period * 1e12:.3f} ps after {start * 1e9:.0f} ns\n")
        handle.write(f"fine step {step * 1e12:.3f} ps, drift {drift_steps:+.3g} steps\n")
        for (band, fine), (nominal, low) in zip(points, pushed):
            handle.write(f"band {band} fine {fine}: period {nominal * 1e12:.3f} ps at {vdd:g} V, "
                         f"{low * 1e12:.3f} ps at {vdd - PUSH_DROP:g} V\n")
        handle.write(f"ngspice cpu time {ngspice.ru_utime + ngspice.ru_stime:.1f} s\n")

    overlap = least_overlap(table)
    print(f"fmin_mhz = {min(table.values()):.2f}")
    print(f"fmax_mhz = {max(table.values()):.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"period_drift_steps = {abs(drift_steps):.3g}")
    for target, (band, fine), value in zip(PUSH_TARGETS, points, pushing):
        print(f"pushing_{target / 1e6:.0f}mhz_pct_per_v = {100 * value:.3g}  "
              f"# period change per volt of analog supply, band {band} fine {fine}")
    print(f"supply_drift_ps_per_mv = {drift * 1e12 / 1e3:.4g}  # phase 0 drift per reference period per mV, "
          f"x8 at {REF_NOMINAL / 1e6:.0f} MHz")
    print(f"supply_shift_ps_per_mv = {drift / beta * 1e12 / 1e3:.4g}  # static shift under injection, D/beta with "
          f"beta {beta:.3g}, the smallest over the widths of tests/cases/plant_{corner.name}.json")
    print(f"cpu_s = {ngspice.ru_utime + ngspice.ru_stime + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
