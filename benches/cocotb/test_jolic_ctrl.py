"""Self-checking cases of the control logic, closed around the chip plant one reference cycle at a time."""

import dataclasses
import json
import math
import os
import random
import sys
import zlib
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from jolic.model import LoopFilter, Plant, tracking_bandwidth  # noqa: E402
from jolic.plant import WIDTHS, ChipPlant, Ring  # noqa: E402

# Fields of the bench's output word as (lowest bit, width)
FIELDS = {"coarse": (0, 5), "fine_half": (5, 1), "fine": (6, 6), "sel": (12, 3), "width": (15, 5),
          "inj_en": (20, 1), "pre_en": (21, 1), "bias_en": (22, 1), "lol": (23, 1), "lock": (24, 1),
          "reg_rdata": (25, 8)}

# Registers and states
CTRL = 0
BAND = 1
STATUS = 5
GAIN_USED = 15
KP_RESET = 0x87
KI_RESET = 0x88
GAIN_FALLBACK = 0x20
COARSE = 2
DRIFT = 5
VERIFY = 13
TRIM = 8
GAIN = 14
FAIL = 15

# Limits
# The sequence is counted in reference cycles, so the specification's 40 us at 100 MHz becomes
# 4000 cycles for every cold start. The relock limit is 10 us from the later of the two events.
COLD_START_US = 40.0
COLD_START_CYCLES = 4000
RELOCK_US = 10.0
HOLD_CYCLES = 600
PHASE_STEP_CYCLES = 1500
FAIL_CYCLES = 16000
FIRST_LOCK_CYCLES = 4096
BANDWIDTH_KHZ = (100.0, 500.0)
FINE_MARGIN = 4
SETTLED_WINDOW = 1 / 8
WEAK_BETA = 0.3
STRONG_BETA = 0.7
FEEBLE_BETA = 0.01
TRIM_REFERENCES_MHZ = (100.0, 87.5, 75.0, 62.5, 50.0)
FINER_VERNIER = 4
SETTLE_PULSES = 300
ALIAS_REFERENCE_MHZ = 40.0
ALIAS_CYCLES = 40000
LATE_REFERENCE_US = 50.0
DROPOUT_US = 2.0
DROPOUT_INTO_SEARCH = 100
OVERRIDE_CYCLES = 3000
SUPPLY_DROP = 0.05
SUPPLY_CYCLES = 2000
RETURN_WINDOW = 25e-12
LOSS_COUNT = 16
LOSS_LATENCY = 4
LOCK_THRESHOLD = 3
THRESHOLD_TOP = 31

# Every case runs at every corner, with its start phase drawn from a seed of its own
CASES = [
    "cold_x8_100mhz", "cold_x8_50mhz", "cold_x16_25mhz", "cold_x16_50mhz",
    "cold_x8_51mhz", "cold_x8_99mhz", "cold_x16_26mhz", "cold_x16_49mhz",
    "relock_reference_first", "relock_write_first", "relock_x8_reference_first", "relock_x8_write_first",
    "relock_400_reference_first", "relock_400_write_first", "relock_400_x8_reference_first",
    "relock_400_x8_write_first", "relock_drift_search_write_first",
    "band_edge_low", "band_edge_high", "band_middle",
    "weak_injection", "strong_injection",
    "outside_20mhz", "outside_120mhz", "outside_200mhz",
    "phase_step", "frequency_step", "reset_in_search", "first_lock_timeout", "trim_nearest",
    "alias_15_01", "alias_16_99", "late_reference", "late_reference_x8", "override_clear", "override_neighbour",
    "dropout_first_count",
    "supply_drop", "supply_drop_x16", "slip_flag_x16", "threshold_zero", "threshold_top",
    "gain_fallback",
]

# Relocks at the same output frequency as (reference before, mode before, reference after), each run
# with the reference changed before and after the mode write
RELOCKS = {"relock": (100e6, 0, 50e6), "relock_x8": (50e6, 1, 100e6),
           "relock_400": (50e6, 0, 25e6), "relock_400_x8": (25e6, 1, 50e6),
           "relock_drift_search": (100e6, 0, 49e6)}
RELOCK_GAP = 50

# Cases whose bench checks the multiple whenever lock is high
WATCHED = {"alias_15_01", "alias_16_99", "late_reference", "late_reference_x8", "override_clear",
           "override_neighbour", "dropout_first_count"}

# A file named by JOLIC_TRACE gets one line a reference cycle, for debugging a case
TRACE = open(os.environ["JOLIC_TRACE"], "w") if os.environ.get("JOLIC_TRACE") else None


class CaseFailure(AssertionError):
    pass


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


def reference_period_ps(frequency):
    return int(round(1e12 / frequency))


class Bench:
    """Drives the reference, the TDC and the prescaler from the plant, one reference period a call.

    The codes read half a period after an edge set the ring for that period, and the select, width
    and enable read then shape the pulse on the next edge. The TDC reads the error before that pulse
    and is driven half a period after it, to be sampled on the edge after, as the TDC's own register
    is. Prescaler edges of a period are played half a period late, which only delays every count
    window alike.
    """

    def __init__(self, dut, plant, frequency, seed):
        self.dut = dut
        self.plant = plant
        self.random = random.Random(seed)
        self.ring = Ring(plant, cycles=self.random.random(), reached=0.0)
        self.period = reference_period_ps(frequency)
        self.now = 0
        self.toggles = []
        self.pre_level = 0
        self.cycle = 0
        self.pulse = (0, 0, 0)
        self.writes = []
        self.reading = None
        self.bus = STATUS
        self.reset_cycles = 0
        self.release = None
        self.delay_next = 0
        self.outputs = None
        self.status = 0
        self.read_value = None
        self.lock_seen = False
        self.trim_codes = None
        self.trims = []
        self.visited = set()

    # Decoded outputs of the last read
    def field(self, name):
        low, width = FIELDS[name]
        return (self.outputs >> low) & ((1 << width) - 1)

    @property
    def lock(self):
        return self.field("lock")

    @property
    def lol(self):
        return self.field("lol")

    @property
    def inj_en(self):
        return self.field("inj_en")

    @property
    def coarse(self):
        return self.field("coarse")

    @property
    def fine(self):
        """Fine code in fine steps, with fine_half as half a step."""
        return self.field("fine") + self.field("fine_half") / 2

    @property
    def state(self):
        return self.status & 0xf

    @property
    def cal_fail(self):
        return (self.status >> 4) & 1

    @property
    def cal_done(self):
        return (self.status >> 5) & 1

    @property
    def frequency(self):
        return 1e12 / self.period

    def error(self):
        return self.ring.error()

    async def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.pre_clk.value = 0
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.tdc.value = 0
        self.reset_cycles = 4
        await Timer(self.period, "step")
        self.now = 0
        self.outputs = 0

    async def _wait_until(self, time):
        # A prescaler edge that would land on a reference edge goes a picosecond after it
        if self.toggles and self.toggles[0] == time:
            self.toggles[0] = time + 1
        while self.toggles and self.toggles[0] < time:
            moment = self.toggles.pop(0)
            if moment > self.now:
                await Timer(moment - self.now, "step")
                self.now = moment
            self.pre_level ^= 1
            self.dut.pre_clk.value = self.pre_level
        if time > self.now:
            await Timer(time - self.now, "step")
            self.now = time

    async def step(self):
        """One reference period, from a rising edge to the next."""
        dut = self.dut
        period = self.period + self.delay_next
        self.delay_next = 0
        edge = self.now
        middle = edge + self.period // 2
        dut.ref_clk.value = 1
        await self._wait_until(middle)
        dut.ref_clk.value = 0

        # Outputs of this edge
        try:
            self.outputs = dut.outputs.value.to_unsigned()
        except ValueError:
            raise CaseFailure(f"unknown output at cycle {self.cycle}: {dut.outputs.value}") from None
        reset = self.reset_cycles > 0
        if reset:
            check(not self.inj_en, f"inj_en high in reset at cycle {self.cycle}")
        if self.bus == STATUS:
            state = self.state
            self.status = self.field("reg_rdata")
            self.watch_trim(state)
            self.visited.add(self.state)
        elif self.bus == self.reading:
            self.read_value = self.field("reg_rdata")
            self.reading = None
        if self.lock:
            self.lock_seen = True

        # Plant: measure, pulse, run the period
        therm, taps = self.ring.measure()
        dut.tdc.value = (taps << 32) | therm
        inj_en, sel, width = self.pulse
        if inj_en:
            self.ring.pulse(sel, width)
        self.pulse = (self.inj_en, self.field("sel"), self.field("width"))
        bias = self.field("bias_en")
        prescaler = self.field("pre_en")
        toggles = self.ring.advance(self.coarse, self.fine, period * 1e-12, bias, prescaler)
        self.toggles += [middle + int(round(offset * 1e12)) for offset in toggles]

        # Reset, register writes and reads for the next edge
        # A write waits three edges after the release, since the registers leave reset on the second.
        if reset:
            self.reset_cycles -= 1
            if self.reset_cycles == 0:
                self.release = self.cycle + 1
        dut.rst_n.value = 0 if self.reset_cycles > 0 else 1
        ready = self.release is not None and self.cycle >= self.release + 3
        if self.writes and ready:
            address, data = self.writes.pop(0)
            dut.reg_we.value = 1
            self.bus = address
            dut.reg_wdata.value = data
        else:
            dut.reg_we.value = 0
            self.bus = STATUS if self.reading is None else self.reading
        dut.reg_addr.value = self.bus
        self.cycle += 1
        if TRACE is not None:
            TRACE.write(f"{self.cycle} {self.state} {self.coarse} {self.fine} {self.pulse[1]} {self.pulse[2]} "
                        f"{self.inj_en} {self.lock} {self.lol} {therm.bit_count()} {taps:02x} "
                        f"{self.ring.error() * 1e12:.1f}\n")
        await self._wait_until(edge + period)

    async def run(self, cycles, until=None):
        """Up to `cycles` periods, stopping after the first whose outputs satisfy `until`."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        while self.writes:
            await self.step()
        self.reading = address
        while self.reading is not None:
            await self.step()
        return self.read_value

    def reset(self, cycles):
        """Hold rst_n low over the next `cycles` reference edges."""
        self.reset_cycles = cycles
        self.release = None
        self.dut.rst_n.value = 0

    def watch_trim(self, before):
        """Codes held through each trim, and the width it ends on as the gain step starts."""
        if self.state == TRIM:
            self.trim_codes = {"band": self.coarse, "fine": self.fine, "sel": self.field("sel")}
        elif before == TRIM and self.state == GAIN and self.trim_codes is not None:
            self.trims.append(dict(self.trim_codes, width=self.field("width"), period=self.period))
            self.trim_codes = None

    def since_release(self):
        return self.cycle - self.release


# Figures of a locked loop

def gains_in_use(value):
    adjust = (value & 0xf) - 16 * ((value >> 3) & 1)
    half = (value >> 4) & 1
    gains = {}
    for name, register in (("kp", KP_RESET), ("ki", KI_RESET)):
        mantissa = register >> 4
        if half:
            mantissa = min(mantissa + (mantissa >> 1), 15)
        gains[f"{name}_mantissa"] = mantissa
        gains[f"{name}_shift"] = min(max((register & 0xf) + adjust, 0), 15)
    return gains


def bandwidth_khz(plant, frequency, multiple, band, code, width, gains):
    codes = np.arange(max(code - 4, 0), min(code + 4, 63) + 1)
    drift = np.array([multiple * plant.ring_period(band, c) - 1.0 / frequency for c in codes])
    linear = Plant(f_ref=frequency, n_mult=multiple, beta=plant.beta[width], fine_codes=codes, drift=drift,
                   tdc_lsb=plant.tdc_lsb)
    return tracking_bandwidth(linear, LoopFilter(**gains)) / 1e3


async def hold_lock(bench, cycles, figures, lol=False):
    """Lock must stay, lol keep its level and phase 0 sit in the lock window, for `cycles` periods."""
    errors = []
    codes = []
    for _ in range(cycles):
        await bench.step()
        check(bench.lock, f"lock fell at cycle {bench.cycle}")
        check(bench.lol == lol, f"lol {'fell' if lol else 'rose'} at cycle {bench.cycle}")
        errors.append(bench.error() - bench.plant.tdc_zero)
        codes.append(bench.fine)
    period = bench.ring.period
    worst = max(abs(error) for error in errors)
    check(worst < SETTLED_WINDOW * period, f"phase 0 left the lock window by {worst * 1e12:.0f} ps while locked")
    figures["settled_error_ps"] = float(np.mean(errors)) * 1e12
    figures["fine"] = float(np.mean(codes))
    check(FINE_MARGIN <= min(codes) and max(codes) <= 63 - FINE_MARGIN,
          f"fine code {min(codes)} to {max(codes)} within {FINE_MARGIN} of a rail")


async def judge_tracking(bench, multiple, figures):
    """Tracking bandwidth of the model with the gains in use, linearised at the settled code."""
    register = await bench.read(GAIN_USED)
    width = bench.field("width")
    code = int(round(figures["fine"]))
    plant = bench.plant
    bandwidth = bandwidth_khz(plant, bench.frequency, multiple, bench.coarse, code, width, gains_in_use(register))
    figures["gain_register"] = register
    figures["bandwidth_khz"] = bandwidth

    # The residue difference that the gain step should see, for the record
    slope = multiple * (plant.ring_period(bench.coarse, code + 0.5) - plant.ring_period(bench.coarse, code - 0.5))
    span = 2 if multiple == 8 else 1
    figures["expected_gain_sum"] = -16 * span * slope / (plant.beta[width] * plant.tdc_lsb)
    check(BANDWIDTH_KHZ[0] <= bandwidth <= BANDWIDTH_KHZ[1],
          f"tracking bandwidth {bandwidth:.0f} kHz outside {BANDWIDTH_KHZ[0]:.0f} to {BANDWIDTH_KHZ[1]:.0f} kHz")


async def cold_start(bench, mode, figures, limit_us=None):
    """Reset release to lock."""
    await bench.start()
    if mode:
        bench.write(CTRL, 0x03)
    locked = await bench.run(COLD_START_CYCLES + 8, until=lambda b: b.lock or b.cal_fail)
    check(not bench.cal_fail, f"cal_fail at cycle {bench.cycle} (band {bench.coarse}, fine {bench.fine})")
    check(locked, f"no lock within {COLD_START_CYCLES} cycles (state {bench.state}, band {bench.coarse}, "
                  f"fine {bench.fine})")
    check(bench.cal_done, "lock without cal_done")
    figures["cold_start_cycles"] = bench.since_release()
    figures["cold_start_us"] = bench.since_release() / bench.frequency * 1e6
    figures["band"] = bench.coarse
    check(figures["cold_start_cycles"] <= COLD_START_CYCLES,
          f"cold start took {figures['cold_start_cycles']} cycles, limit {COLD_START_CYCLES}")
    if limit_us is not None:
        check(figures["cold_start_us"] <= limit_us,
              f"cold start took {figures['cold_start_us']:.1f} us, limit {limit_us:.0f} us")


def settled_errors(plant, trim, multiple):
    """Error that the TDC reads, less its zero, once the pulses of each width code have settled with the
    held codes of a trim."""
    period = plant.ring_period(trim["band"], trim["fine"])
    drift = multiple * period - trim["period"] * 1e-12
    errors = []
    for width in range(WIDTHS):
        error = plant.lock_point(trim["sel"], width, period)
        for _ in range(SETTLE_PULSES):
            error += plant.pulse_shift(error, trim["sel"], width, period) + drift
            error -= period * math.floor(error / period + 0.5)
        errors.append(error - plant.tdc_zero - period * math.floor((error - plant.tdc_zero) / period + 0.5))
    return errors


def judge_trim(plant, trim, multiple, figures):
    """The select and trim together must reach a zero of the settled residue, and the trim must end
    next to it, within half a step. The residue resolves the error to one vernier step, so half of
    that is allowed on top."""
    errors = settled_errors(plant, trim, multiple)
    code = trim["width"]
    figures.update(width=code, sel=trim["sel"], miss_ps=errors[code] * 1e12)
    crossings = [low for low in range(WIDTHS - 1) if errors[low] <= 0 < errors[low + 1]]
    check(crossings, f"the residue has no zero over the {WIDTHS} codes at select {trim['sel']} "
                     f"({errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps), trim took code {code}")
    beside = [low for low in crossings if code in (low, low + 1)]
    check(beside, f"trim took code {code}, not next to a zero of the residue (zeros after codes {crossings})")
    low = beside[0]
    step = errors[low + 1] - errors[low]
    figures["step_ps"] = step * 1e12
    check(abs(errors[code]) <= step / 2 + plant.tdc_lsb / 2,
          f"trim took code {code}, {errors[code] * 1e12:.1f} ps off the zero, against a step of "
          f"{step * 1e12:.1f} ps from code {low} ({errors[low] * 1e12:.1f} ps) to {low + 1} "
          f"({errors[low + 1] * 1e12:.1f} ps) and a vernier step of {plant.tdc_lsb * 1e12:.1f} ps")


# Cases

async def case_cold(bench, frequency, mode, figures, limit_us=None):
    await cold_start(bench, mode, figures, limit_us)
    await hold_lock(bench, HOLD_CYCLES, figures)
    await judge_tracking(bench, 16 if mode else 8, figures)
    check(not figures["gain_register"] & GAIN_FALLBACK,
          f"the gain step fell back to the register gains (gain in use 0x{figures['gain_register']:02x})")


async def judge_relock(bench, band, multiple, start, later, figures, limit_us=RELOCK_US):
    """From the reference change: lock again on the same band without the full sequence, within
    limit_us, and hold it. The relock's time counts from start (ns) and later (cycle)."""
    relocked = await bench.run(4000, until=lambda b: b.lock or b.state == COARSE or b.cal_fail)
    check(bench.state != COARSE and not bench.cal_fail, f"relock fell back to the full sequence at cycle {bench.cycle}")
    check(relocked, f"no lock within 4000 cycles of the change (state {bench.state})")
    figures["relock_us"] = (bench.now - start) * 1e-6
    figures["relock_cycles"] = bench.cycle - later
    check(bench.coarse == band, f"band moved from {band} to {bench.coarse} in the relock")
    if limit_us is not None:
        check(figures["relock_us"] <= limit_us, f"relock took {figures['relock_us']:.2f} us, limit {limit_us:.0f} us")
    await hold_lock(bench, HOLD_CYCLES, figures)
    await judge_tracking(bench, multiple, figures)


def relock_setup(name):
    """Relock of a case name as (reference before, mode before, reference after, reference first)."""
    for order, reference_first in (("_reference_first", True), ("_write_first", False)):
        if name.endswith(order) and name[:-len(order)] in RELOCKS:
            return (*RELOCKS[name[:-len(order)]], reference_first)
    raise CaseFailure(f"no relock named {name}")


async def case_relock(bench, name, figures, threshold=None):
    """Lock, then the other mode with the reference changed RELOCK_GAP cycles before or after the mode
    write. The output stays where it was, except in the drift search case, whose reference is 2 %
    slower than that. The held ring then drifts by about T/3 a reference period, too far for the drift
    check's steps, so the relock must go through the drift search and its count check, and the
    relock row's limit does not apply. A threshold is written to lock_thr in lock, before the relock."""
    _, mode, reference, reference_first = relock_setup(name)
    searching = name.startswith("relock_drift_search")
    await cold_start(bench, mode, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    if threshold is not None:
        bench.write(LOCK_THRESHOLD, threshold)
        await hold_lock(bench, HOLD_CYCLES, figures)
    band = bench.coarse
    written = 0x02 if mode else 0x03
    figures["relock_into"] = "x8" if mode else "x16"
    if reference_first:
        bench.period = reference_period_ps(reference)
        await bench.run(RELOCK_GAP)
        bench.write(CTRL, written)
    else:
        bench.write(CTRL, written)
        await bench.run(RELOCK_GAP)
        bench.period = reference_period_ps(reference)
    later = bench.cycle
    start = bench.now

    fell = await bench.run(200, until=lambda b: not b.lock)
    check(fell, "lock stayed high through the relock")
    bench.visited.clear()
    await judge_relock(bench, band, 8 if mode else 16, start, later, figures, None if searching else RELOCK_US)
    figures["drift_search"] = DRIFT in bench.visited
    if searching:
        check(figures["drift_search"] and VERIFY in bench.visited, "the relock never went through the drift search")


async def case_outside(bench, figures):
    """A target outside every band must end in cal_fail, and lock must never rise."""
    await bench.start()
    failed = await bench.run(FAIL_CYCLES, until=lambda b: b.cal_fail or b.lock)
    check(not bench.lock_seen, f"lock rose at cycle {bench.cycle} (band {bench.coarse}, fine {bench.fine})")
    check(failed, f"no cal_fail within {FAIL_CYCLES} cycles (state {bench.state})")
    figures["cal_fail_cycles"] = bench.cycle
    await bench.run(200)
    check(bench.cal_fail and bench.state == FAIL, "cal_fail did not hold")
    check(not bench.inj_en and not bench.lock_seen, "injection or lock after cal_fail")


async def case_phase_step(bench, figures):
    """A reference step of half a ring period in lock: loss of lock with lol, then a relock on the
    held band."""
    await cold_start(bench, 0, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    band = bench.coarse
    bench.delay_next = int(round(bench.ring.period * 0.5e12))
    start = bench.cycle
    lost = await bench.run(PHASE_STEP_CYCLES, until=lambda b: not b.lock)
    check(lost, f"lock held for all {PHASE_STEP_CYCLES} cycles after the step")
    await bench.step()
    check(bench.lol, "lock fell without lol")
    relocked = await bench.run(PHASE_STEP_CYCLES, until=lambda b: b.lock)
    check(relocked, f"no lock within {PHASE_STEP_CYCLES} cycles of the loss (state {bench.state})")
    check(bench.coarse == band, f"band moved from {band} to {bench.coarse}")
    figures["relock_cycles"] = bench.cycle - start
    await hold_lock(bench, HOLD_CYCLES, figures, lol=True)


async def case_frequency_step(bench, figures):
    """The reference 2 % faster in lock, beyond what the pulses and tracking follow: loss of
    lock, lol, then a relock on the held band."""
    await cold_start(bench, 0, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    band = bench.coarse
    bench.period = reference_period_ps(102e6)
    start = bench.cycle
    lost = await bench.run(PHASE_STEP_CYCLES, until=lambda b: not b.lock)
    check(lost, "lock held through the frequency step")
    await bench.step()
    check(bench.lol, "lock fell without lol")
    relocked = await bench.run(PHASE_STEP_CYCLES, until=lambda b: b.lock or b.state == COARSE)
    check(bench.state != COARSE, f"the relock fell back to the full sequence at cycle {bench.cycle}")
    check(relocked, f"no lock within {PHASE_STEP_CYCLES} cycles of the loss (state {bench.state})")
    check(bench.coarse == band, f"band moved from {band} to {bench.coarse}")
    figures["relock_cycles"] = bench.cycle - start
    await hold_lock(bench, HOLD_CYCLES, figures, lol=True)


async def case_supply_drop(bench, mode, figures):
    """A 50 mV drop of the analog supply in lock, as a step of the drift through the plant's supply
    gain. Lock must hold with phase 0 in the lock window, and tracking must pull the fine code until
    phase 0 sits within 25 ps of where it was."""
    await cold_start(bench, mode, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    before = figures["settled_error_ps"] * 1e-12
    figures["fine_before"] = figures["fine"]
    multiple = 16 if mode else 8
    held = bench.plant.ring_period(bench.coarse, bench.fine)
    figures["drift_step_ps"] = multiple * (bench.plant.ring_period(bench.coarse, bench.fine, -SUPPLY_DROP) - held) * 1e12

    bench.ring.supply = -SUPPLY_DROP
    errors = []
    for _ in range(SUPPLY_CYCLES):
        await bench.step()
        check(bench.lock, f"lock fell {len(errors) + 1} cycles after the drop")
        check(not bench.lol, f"lol rose {len(errors) + 1} cycles after the drop")
        errors.append(bench.error() - bench.plant.tdc_zero)
    figures["peak_shift_ps"] = (max(errors, key=lambda error: abs(error - before)) - before) * 1e12
    worst = max(abs(error) for error in errors)
    check(worst < SETTLED_WINDOW * bench.ring.period,
          f"phase 0 left the lock window by {worst * 1e12:.0f} ps after the drop, with lock held")

    # back once it stays within the window of its level before the drop
    away = [index for index, error in enumerate(errors) if abs(error - before) > RETURN_WINDOW]
    check(not away or away[-1] < len(errors) - HOLD_CYCLES,
          f"phase 0 still {(errors[away[-1]] - before) * 1e12:.0f} ps from where it sat {away[-1] + 1} cycles "
          f"after the drop")
    back = away[-1] + 1 if away else 0
    figures["return_cycles"] = back
    figures["return_us"] = back * bench.period * 1e-6
    await hold_lock(bench, HOLD_CYCLES, figures)
    figures["fine_pull"] = figures["fine"] - figures["fine_before"]


class SlipWatch:
    """Phase 0 against the lock window while lock is high. Two things must drop lock: a leaky count of the
    cycles outside the window (up outside, down inside) reaching the loss count, and a slip of a whole ring
    cycle, followed by unwrapping the error from one reference period to the next. The logic sees the TDC
    three edges later, so lock must be low within that latency and a cycle more."""

    def __init__(self):
        self.count = 0
        self.peak = 0
        self.phase = 0.0
        self.last = None
        self.slipped = None

    def update(self, bench):
        period = bench.ring.period
        error = wrap_error(bench)
        if not bench.lock:
            self.count, self.phase, self.last, self.slipped = 0, 0.0, None, None
            return
        if self.last is not None:
            step = error - self.last
            self.phase += step - period * math.floor(step / period + 0.5)
        self.last = error
        outside = abs(error) >= SETTLED_WINDOW * period
        self.count = self.count + 1 if outside else max(self.count - 1, 0)
        self.peak = max(self.peak, self.count)
        if self.slipped is None and abs(self.phase) >= period:
            self.slipped = bench.cycle
        check(self.count < LOSS_COUNT + LOSS_LATENCY,
              f"lock high at cycle {bench.cycle} with phase 0 outside the lock window for {self.count} cycles "
              f"more than inside")
        if self.slipped is not None:
            check(bench.cycle < self.slipped + LOSS_LATENCY,
                  f"lock high at cycle {bench.cycle}, {bench.cycle - self.slipped} cycles after phase 0 slipped "
                  f"a whole ring cycle")


async def case_slip_flag(bench, figures):
    """The drop of supply_drop_x16, judged on the lock flag alone. Phase 0 slips ring cycles there, so
    lock must fall, and it must never be high once phase 0 has spent the loss count more cycles
    outside the lock window than inside."""
    await cold_start(bench, 1, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    bench.ring.supply = -SUPPLY_DROP
    watch = SlipWatch()
    worst = 0.0
    fell = None
    for cycle in range(1, SUPPLY_CYCLES + 1):
        await bench.step()
        watch.update(bench)
        worst = max(worst, abs(wrap_error(bench)))
        if fell is None and not bench.lock:
            fell = cycle
    figures["worst_error_ps"] = worst * 1e12
    figures["lock_fell_cycles"] = fell
    figures["outside_peak"] = watch.peak
    check(worst >= SETTLED_WINDOW * bench.ring.period,
          f"phase 0 stayed within {worst * 1e12:.0f} ps of its zero, so the drop tests no slip")
    check(fell is not None, f"lock held for all {SUPPLY_CYCLES} cycles with phase 0 slipping")


async def case_trim_nearest(bench, figures):
    """A calibration at each of several x8 references from 800 down to 400 MHz, each trim judged
    against the settled residue of every width code at the codes it held. On the corner's plant a
    vernier step is about as large as a trim step, so the references are then calibrated again with a
    vernier four times finer, where the nearer of two codes shows."""
    await bench.start()
    trims = []
    for plant in (bench.plant, with_vernier(bench.plant, bench.plant.tdc_lsb / FINER_VERNIER)):
        bench.plant = bench.ring.plant = plant
        for reference in TRIM_REFERENCES_MHZ:
            if trims:
                bench.period = reference_period_ps(reference * 1e6)
                bench.write(CTRL, 0x06)
            count = len(bench.trims)
            done = await bench.run(COLD_START_CYCLES + 8, until=lambda b: len(b.trims) > count or b.cal_fail)
            check(done and not bench.cal_fail,
                  f"no trim at {reference:g} MHz (state {bench.state}, band {bench.coarse})")
            judged = {"reference_mhz": reference, "lsb_ps": plant.tdc_lsb * 1e12}
            trims.append(judged)
            figures["trims"] = trims
            judge_trim(plant, bench.trims[-1], 8, judged)


def wrap_error(bench):
    period = bench.ring.period
    error = bench.error() - bench.plant.tdc_zero
    return error - period * math.floor(error / period + 0.5)


async def case_reset_in_search(bench, figures):
    """Reset in the middle of the drift search, then a whole cold start from the release."""
    await bench.start()
    found = await bench.run(COLD_START_CYCLES, until=lambda b: b.state == DRIFT)
    check(found, "the drift search never started")
    await bench.run(20)
    bench.reset(6)
    await bench.run(6)
    check(bench.state == 0 and not bench.inj_en, f"state {bench.state} in reset")
    locked = await bench.run(COLD_START_CYCLES + 8, until=lambda b: b.lock or b.cal_fail)
    check(locked and not bench.cal_fail, f"no lock after the reset (state {bench.state})")
    figures["cold_start_us"] = bench.since_release() / bench.frequency * 1e6
    check(figures["cold_start_us"] <= COLD_START_US,
          f"cold start after reset took {figures['cold_start_us']:.1f} us, limit {COLD_START_US:.0f} us")
    await hold_lock(bench, HOLD_CYCLES, figures)


async def case_first_lock_timeout(bench, figures):
    """Pulses far too weak for the drift that the searches leave: the first lock never comes, and
    the missed lock must restart the whole sequence 4096 cycles after injection on."""
    await bench.start()
    for attempt in (1, 2):
        on = await bench.run(COLD_START_CYCLES, until=lambda b: b.inj_en or b.cal_fail)
        check(on and not bench.cal_fail, f"injection never came on for attempt {attempt} (state {bench.state})")
        start = bench.cycle
        off = await bench.run(FIRST_LOCK_CYCLES + 16, until=lambda b: not b.inj_en)
        check(off, f"injection still on {bench.cycle - start} cycles after it came on")
        check(not bench.lock_seen, f"lock rose at cycle {bench.cycle} (band {bench.coarse}, fine {bench.fine})")
        figures[f"injection_cycles_{attempt}"] = bench.cycle - start
        check(FIRST_LOCK_CYCLES <= bench.cycle - start <= FIRST_LOCK_CYCLES + 4,
              f"injection went off after {bench.cycle - start} cycles, not at the {FIRST_LOCK_CYCLES}-cycle time-out")
        check(bench.state == COARSE and not bench.cal_done and not bench.cal_fail,
              f"state {bench.state} after the time-out, not a restart from the band search")
        figures["lol_after_timeout"] = bench.lol


class GlitchingRing(Ring):
    """A ring whose TDC reads an empty vernier whenever glitch is set."""

    glitch = False

    def measure(self):
        therm, taps = super().measure()
        return (0, taps) if self.glitch else (therm, taps)


class GlitchingBench(Bench):
    """A bench whose vernier reads empty once every eight cycles while the sequencer is in its gain step."""

    def __init__(self, dut, plant, frequency, seed):
        super().__init__(dut, plant, frequency, seed)
        self.ring = GlitchingRing(plant, cycles=self.ring.cycles, reached=0.0)

    async def step(self):
        self.ring.glitch = self.state == GAIN and self.cycle % 8 == 0
        await super().step()


async def case_gain_fallback(bench, figures):
    """x8 at 100 MHz with every sum of the gain step spoiled by an empty vernier. The gain step must give
    up after its repeats with the fallback flag set and the register gains in use, and the loop must
    still lock and track."""
    await cold_start(bench, 0, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    await judge_tracking(bench, 8, figures)
    register = figures["gain_register"]
    check(register & GAIN_FALLBACK, f"gain in use 0x{register:02x} without the fallback flag")
    check(register & 0x1f == 0, f"gain in use 0x{register:02x}, not the register gains")


class WatchedBench(Bench):
    """A bench that checks the multiple whenever lock is high and counts the band searches and the
    times injection comes on. A case that changes the reference, the mode or the band in lock excuses
    the lock already high, which the logic drops two or more cycles later."""

    def __init__(self, dut, plant, frequency, seed, multiple):
        super().__init__(dut, plant, frequency, seed)
        self.multiple = multiple
        self.searches = 0
        self.injections = 0
        self.excused = False

    async def step(self):
        state, injecting = self.state, self.outputs is not None and self.inj_en
        await super().step()
        if self.state == COARSE and state != COARSE:
            self.searches += 1
        if self.inj_en and not injecting:
            self.injections += 1
        if not self.lock:
            self.excused = False
        elif not self.excused:
            ratio = self.period * 1e-12 / self.ring.period
            check(round(ratio) == self.multiple,
                  f"lock high with the ring at {ratio:.3f} times the reference, not {self.multiple}, at cycle "
                  f"{self.cycle} (band {self.coarse}, fine {self.fine})")


async def case_alias(bench, ratio, figures):
    """Locked in x16, the reference steps so that the held ring runs at `ratio` times it. Lock must never
    rise on the wrong multiple, and the logic must end in lock on the right one, by the full sequence if
    the band has to change."""
    await cold_start(bench, 1, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    held = bench.plant.ring_period(bench.coarse, figures["fine"])
    bench.period = reference_period_ps(1.0 / (ratio * held))
    bench.excused = True
    figures["step_f_ref_mhz"] = bench.frequency / 1e6
    figures["held_ratio"] = bench.period * 1e-12 / held
    target = 16 * bench.frequency
    low, high = bench.plant.bands[bench.coarse]
    figures["target_in_band"] = low <= target <= high
    start = bench.cycle
    injections = bench.injections

    fell = await bench.run(PHASE_STEP_CYCLES, until=lambda b: not b.lock)
    check(fell, "lock held through the reference step")
    searches = bench.searches
    done = await bench.run(ALIAS_CYCLES, until=lambda b: b.lock or b.searches > searches or b.cal_fail)
    figures["relock_injections"] = bench.injections - injections
    check(done, f"neither lock nor the full sequence within {ALIAS_CYCLES} cycles of the step (state {bench.state})")
    check(not bench.cal_fail, f"cal_fail at cycle {bench.cycle}")
    figures["full_sequence"] = bench.searches > searches
    figures["to_full_sequence_cycles"] = bench.cycle - start if figures["full_sequence"] else None
    if figures["full_sequence"]:
        locked = await bench.run(COLD_START_CYCLES + 8, until=lambda b: b.lock or b.cal_fail)
        check(locked and not bench.cal_fail, f"no lock after the full sequence (state {bench.state})")
    figures["lock_cycles"] = bench.cycle - start
    figures["band_after"] = bench.coarse
    await hold_lock(bench, HOLD_CYCLES, figures, lol=True)


async def case_late_reference(bench, to_x16, figures):
    """Lock in x8 at 100 MHz, then the mode written 50 us before the reference changes to 50 MHz, or the
    other way round. The counts at the old multiple must spend no try, and the relock must take at most
    10 us from the change."""
    await cold_start(bench, 0 if to_x16 else 1, figures)
    await hold_lock(bench, HOLD_CYCLES, figures)
    band = bench.coarse
    bench.write(CTRL, 0x03 if to_x16 else 0x02)
    bench.multiple = 16 if to_x16 else 8
    bench.excused = True
    fell = await bench.run(200, until=lambda b: not b.lock)
    check(fell, "lock stayed high after the mode write")
    waiting = int(round(LATE_REFERENCE_US * 1e-6 * bench.frequency))
    await bench.run(waiting, until=lambda b: b.lock or b.state == COARSE or b.cal_fail)
    check(bench.state != COARSE and not bench.cal_fail,
          f"the relock left for the full sequence at cycle {bench.cycle}, before the reference changed")
    bench.period = reference_period_ps(50e6 if to_x16 else 100e6)
    later = bench.cycle
    start = bench.now
    await judge_relock(bench, band, bench.multiple, start, later, figures)


def fine_inside(plant, band, frequency):
    code = plant.fine_for(band, frequency)
    return FINE_MARGIN + 2 <= code <= 63 - FINE_MARGIN - 2


async def override_lock(bench, band, figures, name, cycles=OVERRIDE_CYCLES):
    """Lock must come back on `band` within `cycles` and hold."""
    start = bench.cycle
    locked = await bench.run(cycles, until=lambda b: b.lock or b.cal_fail)
    check(locked and not bench.cal_fail, f"no lock within {cycles} cycles with {name} (state {bench.state})")
    check(bench.coarse == band, f"band {bench.coarse} in lock with {name}, not {band}")
    figures[f"{name}_cycles"] = bench.cycle - start
    await hold_lock(bench, HOLD_CYCLES, figures)
    check(bench.coarse == band, f"band {bench.coarse} with {name}, not {band}")


async def case_override_clear(bench, figures):
    """A start that finds band B, a reset, B written as override and a second start. The band search must
    still run, so clearing the override in lock keeps the calibrated band and lock."""
    await cold_start(bench, 0, figures)
    band = bench.coarse
    await hold_lock(bench, HOLD_CYCLES, figures)
    bench.reset(4)
    await bench.run(4)
    bench.write(BAND, 0x80 | band)
    bench.write(CTRL, 0x06)
    searches = bench.searches
    await override_lock(bench, band, figures, "override", COLD_START_CYCLES + 8)
    check(bench.searches > searches, "no band search in the start with the override set")
    lock_seen = bench.cycle
    bench.write(BAND, band)
    fell = await bench.run(HOLD_CYCLES, until=lambda b: not b.lock)
    if fell:
        await override_lock(bench, band, figures, "cleared")
    figures["lock_fell_at_clear"] = fell
    check(bench.coarse == band, f"band {bench.coarse} after the clear, not the calibrated {band}")
    figures["after_clear_cycles"] = bench.cycle - lock_seen


async def case_override_neighbour(bench, figures):
    """In lock, the neighbouring band that also holds the target written as override: lock must come back on
    it, and clearing the override must bring back the calibrated band with lock."""
    await cold_start(bench, 0, figures)
    band = bench.coarse
    await hold_lock(bench, HOLD_CYCLES, figures)
    target = 8 * bench.frequency
    neighbours = [other for other in (band - 1, band + 1)
                  if 0 <= other <= 31 and fine_inside(bench.plant, other, target)]
    check(neighbours, f"neither neighbour of band {band} holds {target / 1e6:.0f} MHz away from its fine rails")
    neighbour = neighbours[0]
    figures["neighbour"] = neighbour
    for written, band_after, name in ((0x80 | neighbour, neighbour, "neighbour"), (neighbour, band, "cleared")):
        bench.write(BAND, written)
        bench.excused = True
        fell = await bench.run(HOLD_CYCLES, until=lambda b: not b.lock)
        check(fell, f"lock held after the band moved ({name})")
        await override_lock(bench, band_after, figures, name)


async def case_dropout(bench, figures):
    """x8 at 100 MHz with the reference stopped for 2 us in the first band count. The search can end on
    the wrong band, and the logic must still end in lock by itself."""
    await bench.start()
    found = await bench.run(COLD_START_CYCLES, until=lambda b: b.state == COARSE)
    check(found, "the band search never started")
    await bench.run(DROPOUT_INTO_SEARCH)
    bench.delay_next = int(round(DROPOUT_US * 1e6))
    locked = await bench.run(3 * COLD_START_CYCLES, until=lambda b: b.lock or b.cal_fail)
    figures["searches"] = bench.searches
    figures["lock_cycles"] = bench.since_release()
    check(not bench.cal_fail, f"cal_fail at cycle {bench.cycle} after {bench.searches} band searches")
    check(locked, f"no lock within {3 * COLD_START_CYCLES} cycles of the dropout (state {bench.state})")
    figures["band"] = bench.coarse
    await hold_lock(bench, HOLD_CYCLES, figures)


def band_targets(plant):
    """Targets in 400 to 800 MHz at a band boundary: just inside the bottom of a band, just inside
    the top of the next one, and halfway between two bands' mid-fine frequencies."""
    middle = {band: 2.0 / (1.0 / low + 1.0 / high) for band, (low, high) in plant.bands.items()}
    inside = [band for band in range(31) if 450e6 < middle[band] < 750e6 and 450e6 < middle[band + 1] < 750e6]
    if not inside:
        raise CaseFailure("no pair of bands has both mid-fine frequencies within 450 to 750 MHz")
    band = inside[len(inside) // 2]
    return {"band_edge_low": plant.bands[band][0] * 1.004,
            "band_edge_high": plant.bands[band + 1][1] / 1.004,
            "band_middle": math.sqrt(middle[band] * middle[band + 1])}


def case_setup(name, plant):
    """Reference frequency and mode of each case."""
    fixed = {"cold_x8_100mhz": (100e6, 0), "cold_x8_50mhz": (50e6, 0), "cold_x16_25mhz": (25e6, 1),
             "cold_x16_50mhz": (50e6, 1), "cold_x8_51mhz": (51e6, 0), "cold_x8_99mhz": (99e6, 0),
             "cold_x16_26mhz": (26e6, 1), "cold_x16_49mhz": (49e6, 1),
             "outside_20mhz": (20e6, 0), "outside_120mhz": (120e6, 0), "outside_200mhz": (200e6, 0),
             "phase_step": (100e6, 0), "frequency_step": (100e6, 0), "reset_in_search": (100e6, 0),
             "first_lock_timeout": (100e6, 0), "trim_nearest": (TRIM_REFERENCES_MHZ[0] * 1e6, 0),
             "weak_injection": (100e6, 0), "strong_injection": (25e6, 1),
             "alias_15_01": (ALIAS_REFERENCE_MHZ * 1e6, 1), "alias_16_99": (ALIAS_REFERENCE_MHZ * 1e6, 1),
             "late_reference": (100e6, 0), "late_reference_x8": (50e6, 1), "override_clear": (100e6, 0),
             "dropout_first_count": (100e6, 0),
             "supply_drop": (100e6, 0),
             "supply_drop_x16": (50e6, 1), "slip_flag_x16": (50e6, 1),
             "threshold_zero": (100e6, 0), "threshold_top": (100e6, 0),
             "gain_fallback": (100e6, 0)}
    if name in fixed:
        return fixed[name]
    if name.startswith("relock_"):
        return relock_setup(name)[:2]
    if name == "override_neighbour":
        return band_targets(plant)["band_middle"] / 8, 0
    return band_targets(plant)[name] / 8, 0


def with_vernier(plant, lsb):
    """The plant with another vernier step."""
    return dataclasses.replace(plant, tdc_lsb=lsb)


def with_beta(plant, beta):
    """The plant with every width's phase response scaled to another beta."""
    shift = {width: curve * beta / plant.beta[width] for width, curve in plant.shift.items()}
    return dataclasses.replace(plant, shift=shift, beta={width: beta for width in plant.beta})


# Cases that take only the bench and the figures
SINGLE_CASES = {"phase_step": case_phase_step, "frequency_step": case_frequency_step,
                "reset_in_search": case_reset_in_search, "first_lock_timeout": case_first_lock_timeout,
                "trim_nearest": case_trim_nearest, "override_clear": case_override_clear,
                "override_neighbour": case_override_neighbour, "dropout_first_count": case_dropout,
                "gain_fallback": case_gain_fallback}


async def run_case(dut, name):
    plant = ChipPlant.load(os.environ["JOLIC_PLANT"])
    frequency, mode = case_setup(name, plant)

    # The ends of the plan's beta range, weak pulses at the fastest reference and strong ones at the
    # slowest, where the bandwidth leans hardest on the measured loop gain
    if name == "weak_injection":
        plant = with_beta(plant, WEAK_BETA)
    elif name == "strong_injection":
        plant = with_beta(plant, STRONG_BETA)
    elif name == "first_lock_timeout":
        plant = with_beta(plant, FEEBLE_BETA)
    seed = zlib.crc32(f"{plant.corner}:{name}".encode())
    if name in WATCHED:
        bench = WatchedBench(dut, plant, frequency, seed, 16 if mode else 8)
    elif name == "gain_fallback":
        bench = GlitchingBench(dut, plant, frequency, seed)
    else:
        bench = Bench(dut, plant, frequency, seed)
    figures = {"f_ref_mhz": bench.frequency / 1e6, "mode": "x16" if mode else "x8"}
    outcome = {"case": name, "corner": plant.corner, "passed": False, "reason": "", "figures": figures}
    try:
        if name.startswith("cold_"):
            limit = COLD_START_US if name == "cold_x8_100mhz" else None
            await case_cold(bench, frequency, mode, figures, limit)
        elif name.startswith("relock_"):
            await case_relock(bench, name, figures)
        elif name.startswith("band_") or name.endswith("_injection"):
            await case_cold(bench, frequency, mode, figures)
        elif name.startswith("outside_"):
            await case_outside(bench, figures)
        elif name in SINGLE_CASES:
            await SINGLE_CASES[name](bench, figures)
        elif name.startswith("alias_"):
            await case_alias(bench, float(name[len("alias_"):].replace("_", ".")), figures)
        elif name.startswith("late_reference"):
            await case_late_reference(bench, name == "late_reference", figures)
        elif name.startswith("supply_drop"):
            await case_supply_drop(bench, mode, figures)
        elif name == "slip_flag_x16":
            await case_slip_flag(bench, figures)
        elif name.startswith("threshold_"):
            # a threshold of 0 is used as one vernier step, since the settled residue dithers by one
            await case_relock(bench, "relock_write_first", figures, 0 if name == "threshold_zero" else THRESHOLD_TOP)
        else:
            raise CaseFailure(f"no case named {name}")
        outcome["passed"] = True
    except CaseFailure as failure:
        outcome["reason"] = str(failure)
    except Exception as error:
        outcome["reason"] = f"{type(error).__name__}: {error}"
    finally:
        figures["cycles"] = bench.cycle
        with open(os.environ["JOLIC_RESULTS"], "a") as handle:
            handle.write(json.dumps(outcome) + "\n")
    check(outcome["passed"], f"{name} at {plant.corner}: {outcome['reason']}")


# One cocotb test a case, named after it
def _register(name):
    async def case(dut):
        await run_case(dut, name)
    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test(name=name)(case)


for _name in CASES:
    globals()[_name] = _register(_name)
