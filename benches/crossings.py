#!/usr/bin/env python3
"""Crossings bench: the shortest check of every block, once, at one crossing of the corner ranges."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from jolic import calibrate, decks, injection, measure, transfer  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment, run  # noqa: E402
from jolic_bench import band_scan, cpu_seconds, emit  # noqa: E402

F_HIGH = 800e6
F_LOW = 400e6
FINE_ENDS = (0, 63)
BAND_TRIES = 2
SETTLE_HIGH = 50e-9
SETTLE_LOW = 15e-9
WIDTHS = (0, 1, 2, 3)
BETA_CODE = 1
FALLBACK_PHASES = 12
TDC_ERRORS = (-120e-12, -40e-12, 40e-12, 120e-12)
PRESCALER_START = 0.5e-9
FREE_RUN_PERIODS = 53
FREE_RUN_STEP = 20e-12
FLAGS = ("ring_started", "covers_800", "covers_400", "buffer_follows", "pulse_exists", "width_monotonic",
         "injection_zero", "tdc_monotonic")


class RunFailed(RuntimeError):
    pass


class Crossing:
    """Figures of one crossing as they come, and a pass or fail for every check at the end."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder
        self.verdicts = {}

    def figure(self, name, value):
        try:
            emit(name, value)
        except SimulationError as error:
            raise RunFailed(str(error)) from None

    def verdict(self, name, passed, why=""):
        self.verdicts[name] = self.verdicts.get(name, True) and bool(passed)
        if not passed:
            print(f"crossings: {name} fails: {why}", file=sys.stderr, flush=True)

    def attempt(self, name, step, *arguments):
        """step(*arguments), or None with the check failed where the circuit does not do what the step
        needs. A simulator that fails or a raw file that can't be read stops the bench."""
        try:
            return step(*arguments)
        except (OSError, measure.RawFileError) as error:
            raise RunFailed(f"{name}: {error}") from None
        except SimulationError as error:
            if str(error).startswith("ngspice failed"):
                raise RunFailed(f"{name}: {error}") from None
            self.verdict(name, False, str(error))
        except ValueError as error:
            self.verdict(name, False, str(error))
        return None

    def close(self):
        for name in FLAGS:
            if name not in self.verdicts:
                self.verdict(name, False, "not run, since a check it depends on failed")
            self.figure(name, int(self.verdicts[name]))
        self.figure("cpu_s", cpu_seconds())


def codes_at(band, fine, width=0):
    return {"coarse": band, "fine": fine, "sel": 0, "width": width, "inj_en": 0, "bias_en": 1}


# Bias and ring

def nearest(table, target):
    """Band and whole fine code for a target from the fitted bands, or the nearest end of the range."""
    try:
        band, _, code = calibrate.best_band(table, target)
        return band, int(round(code))
    except ValueError:
        band, fine, _ = min(table, key=lambda row: abs(np.log(row[2] / target)))
        return band, fine


def fine_range(crossing, label, target, table, settle, width=0):
    """Both fine ends on a settled ring at the fitted band for a target, then at the next band towards
    the target if the first misses it. Returns the bench of the last band tried."""
    band, fine = nearest(table, target)
    window = injection.WINDOW * F_HIGH / target
    for _ in range(BAND_TRIES):
        folder = crossing.folder / f"band_{label}_b{band:02d}"
        bench = injection.PulseBench(crossing.corner, codes_at(band, fine, width), folder, window)
        bench.settle(settle)
        ends = [(code, 1.0 / period) for code, period in bench.tuning(FINE_ENDS)]
        low, high = ends[0][1], ends[-1][1]
        if low <= target <= high:
            break

        # a higher band is slower
        step = 1 if low > target else -1
        if not 0 <= band + step < 32:
            break
        band, fine = band + step, FINE_ENDS[-1] if step > 0 else FINE_ENDS[0]

    crossing.figure(f"band_{label}", band)
    crossing.figure(f"band_{label}_low_mhz", low / 1e6)
    crossing.figure(f"band_{label}_high_mhz", high / 1e6)
    try:
        calibrate.fine_for(ends, target)
        crossing.verdict(f"covers_{label}", True)
    except ValueError as error:
        crossing.verdict(f"covers_{label}", False, f"band {band}: {error}")
    return bench


def ring_checks(crossing):
    folder = crossing.folder / "scan"
    folder.mkdir(parents=True, exist_ok=True)
    bands, _, residual = band_scan(crossing.corner, folder, F_HIGH)
    crossing.figure("fmax_mhz", bands[0][1] / 1e6)
    crossing.figure("band_fit_residual_pct", residual * 100)
    table = [(band, fine, frequency) for band, ends in bands.items() for fine, frequency in zip(FINE_ENDS, ends)]

    crossing.attempt("ring_started", fine_range, crossing, "400", F_LOW, table, SETTLE_LOW)

    # The 800 MHz ring settles at the width whose zero is measured, as the loop runs, so that no pulse
    # run changes the width from the saved state.
    bench = fine_range(crossing, "800", F_HIGH, table, SETTLE_HIGH, BETA_CODE)
    crossing.verdict("ring_started", True)
    return bench


# Reference buffer, pulse generator and injection

def pulse_checks(crossing, bench):
    timing = bench.pulse_timing(list(WIDTHS))
    crossing.verdict("pulse_exists", True)
    widths = [timing[code][1] for code in WIDTHS]
    for code, width in zip(WIDTHS, widths):
        crossing.figure(f"pulse_width_w{code}_ps", width * 1e12)
    crossing.verdict("width_monotonic", np.all(np.diff(widths) > 0),
                     "widths " + ", ".join(f"{width * 1e12:.1f}" for width in widths) + " ps")


def injection_checks(crossing, bench):
    guess = bench.zero_guesses([WIDTHS[0], BETA_CODE])[BETA_CODE]
    try:
        response = bench.zeros([BETA_CODE], guess)[BETA_CODE]
        zero = response.zero()
    except ValueError as error:
        # the search did not settle a zero, so one pass over the whole period finds it or shows there is none
        print(f"crossings: no zero near phase {guess:.3f} ({error}), the whole period follows", file=sys.stderr)
        response = bench.phase_response(BETA_CODE, FALLBACK_PHASES)
        zero = response.zero()
    crossing.figure(f"zero_w{BETA_CODE}", zero)
    crossing.figure(f"beta_w{BETA_CODE}", response.beta())
    crossing.verdict("injection_zero", True)


# TDC on the whole analog deck

def tdc_checks(crossing, bench):
    """Vernier codes at four errors around the design's zero, where phase 0 and the reference line up
    at the pins. A whole period, as the model bench takes it, costs four times as long."""
    times = transfer.near_zero(bench.quiet + bench.buffer_delay, bench.period, TDC_ERRORS)
    result = transfer.measure_transfer(crossing.corner, bench.codes, bench.state, bench.period,
                                       crossing.folder / "tdc", times)
    order = np.argsort(result.errors)
    codes = np.asarray(result.codes)[order]
    readings = ", ".join(f"{code} at {error * 1e12:.0f} ps" for code, error in zip(codes, result.errors[order]))
    print(f"crossings: tdc codes {readings}", file=sys.stderr, flush=True)
    crossing.figure("tdc_lsb_ps", result.lsb * 1e12)
    crossing.figure("tdc_zero_ps", result.zero * 1e12)
    crossing.verdict("tdc_monotonic", np.all(np.diff(codes) >= 0), "codes " + readings)


# Phase buffers and prescaler on one free run

def free_run_checks(crossing, bench):
    corner, vdd = crossing.corner, crossing.corner.vdd
    folder = crossing.folder / "free_run"
    folder.mkdir(parents=True, exist_ok=True)
    deck = decks.ring_deck(corner, "jolic crossings: settled ring with the prescaler on tap 0",
                           dict(bench.codes, inj_en=0), decks.single_reference(vdd), bench.state)

    # jolic_ring leaves the prescaler out, so it is wired here as in jolic_analog. It is enabled after
    # the start, since the operating point holds its stages in reset only while pre_en is low.
    enable = PRESCALER_START
    deck += "\n".join(["", "* prescaler on tap 0",
                       f"vpre_en pre_en 0 pwl(0 0 {enable:.3e} 0 {enable + 50e-12:.3e} {vdd:.4g})",
                       "xb_pre_en pre_en vss vss vddd vddd pre_en_b sky130_fd_sc_hd__buf_2",
                       "xpre tap0 pre_en_b pre_out vdd vss prescaler",
                       "xb_pre_clk pre_out vss vss vddd vddd pre_clk sky130_fd_sc_hd__buf_2",
                       "cw_pre_clk pre_clk vss 2f", ""])
    saves = ["v(xring.p0)", "v(xring.p4)", "v(pre_clk)"] + [f"v(phase{k})" for k in range(8)]
    stop = enable + FREE_RUN_PERIODS * bench.period
    raw = folder / "free_run.raw"
    run(deck + decks.run_control(stop, FREE_RUN_STEP, saves, raw), "free_run", folder)
    trace = measure.read_raw(raw)
    time = trace["time"]

    # buffers: every phase pin toggles with the ring over the second half
    later = time[-1] / 2
    ring = np.count_nonzero(injection.ring_edges(trace) > later)
    pins = [np.count_nonzero(measure.rising_edges(time, trace[f"v(phase{k})"], vdd / 2) > later) for k in range(8)]
    crossing.verdict("buffer_follows", max(abs(count - ring) for count in pins) <= 1,
                     f"phase pins show {pins} edges against the ring's {ring}")

    # The prescaler is read between pre_clk falls. The first rise after the enable can come late and
    # land past a phase 0 edge that belongs to its period, as it did at ss_passives_low.
    falls = measure.falling_edges(time, trace["v(pre_clk)"], vdd / 2)
    phase0 = measure.rising_edges(time, trace["v(phase0)"], vdd / 2)
    if len(falls) < 2:
        print(f"crossings: prescaler_ratio is 0: {len(falls)} pre_clk falls in {stop * 1e9:.1f} ns",
              file=sys.stderr, flush=True)
        crossing.figure("prescaler_ratio", 0)
        return
    counted = np.count_nonzero((phase0 >= falls[0]) & (phase0 < falls[-1]))
    crossing.figure("prescaler_ratio", counted / (len(falls) - 1))


def main():
    crossing = Crossing(corner_from_environment())
    bench = crossing.attempt("ring_started", ring_checks, crossing)

    # everything else from the ring settled near 800 MHz
    if bench is not None and crossing.attempt("buffer_follows", bench.quiet_run) is not None:
        crossing.figure("period_ps", bench.period * 1e12)
        crossing.figure("buffer_delay_ps", bench.buffer_delay * 1e12)
        crossing.attempt("pulse_exists", pulse_checks, crossing, bench)
        crossing.attempt("injection_zero", injection_checks, crossing, bench)
        crossing.attempt("tdc_monotonic", tdc_checks, crossing, bench)
        crossing.attempt("buffer_follows", free_run_checks, crossing, bench)
    crossing.close()


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
