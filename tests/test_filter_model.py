"""Bit-true check of the model's tracking filter against rtl/loop_filter.sv in Icarus, and of the model's TDC."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from jolic.model import LoopFilter, Plant, simulate, tdc_residue  # noqa: E402

BENCH = ROOT / "tests" / "logic" / "loop_filter_bench.sv"
RTL = ROOT / "rtl" / "loop_filter.sv"
SEED = 7
RESET_CODE = 32
LOAD_CYCLES = 4
RUN_CYCLES = 600
HOLD_CYCLES = 6

# Gain pairs as (kp mantissa, kp shift, ki mantissa, ki shift), from the reset gains to the extremes
GAINS = [
    (8, 7, 8, 8),
    (8, 3, 8, 4),
    (15, 0, 15, 0),
    (12, 5, 5, 9),
    (3, 12, 7, 15),
    (8, 1, 8, 2),
    (10, 6, 6, 7),
]

# Load codes with 1/256 fractions, including both ends and a fraction above 63 that the filter clamps
LOADS = [32.0, 0.0, 63 + 255 / 256, 17.5, 48 + 3 / 256, 5.25, 40.0]

# Residue bias of each run, so that some runs ride a rail and some sit near zero
BIASES = [0.5, -6.0, -3.0, 1.0, 3.0, 9.0, -12.0]

# Loads held still, and the two half steps each must dither between
DITHER_CYCLES = 32
DITHER = {31.25: (62, 63), 31.75: (63, 64), 31.5: (63, 63), 62.875: (125, 126), 0.125: (0, 1)}


def tool(name):
    path = shutil.which(name) or f"/usr/local/bin/{name}"
    assert Path(path).exists(), f"{name} not found"
    return path


def load_cycles(code, gains):
    whole = int(np.floor(code))
    fraction = int(round((code - whole) * 256))
    return [{"run": 0, "load": 1, "code": code, "load_code": whole, "load_fraction": fraction << 4,
             "residue": 0, "dither": None, "settled": False, **gains} for _ in range(LOAD_CYCLES)]


def stimulus():
    """Cycles as dicts of the filter inputs: a held load, then a run with a hold inside it, for
    each gain pair, and then each dither load followed by a hold."""
    rng = np.random.default_rng(SEED)
    cycles = []
    for (kp_mantissa, kp_shift, ki_mantissa, ki_shift), code, bias in zip(GAINS, LOADS, BIASES):
        gains = {"kp_mantissa": kp_mantissa, "kp_shift": kp_shift,
                 "ki_mantissa": ki_mantissa, "ki_shift": ki_shift}
        cycles += load_cycles(code, gains)

        # Mostly the decoder's range of -16..16 around the bias, with some of the full port range
        noise = np.clip(np.rint(bias + rng.normal(0.0, 5.0, RUN_CYCLES)), -16, 16).astype(int)
        wide = rng.integers(-32, 32, RUN_CYCLES)
        residues = np.where(rng.random(RUN_CYCLES) < 0.05, wide, noise)
        residues[rng.choice(np.arange(1, RUN_CYCLES), 4, replace=False)] = [-32, 31, -16, 16]

        # Each run starts one step down, which shows whether a load above 63 was clamped
        residues[0] = -1
        hold = rng.integers(RUN_CYCLES // 4, 3 * RUN_CYCLES // 4)
        for index, residue in enumerate(residues):
            run = int(not hold <= index < hold + HOLD_CYCLES)
            cycles.append({"run": run, "load": 0, "code": 0.0, "load_code": 0, "load_fraction": 0,
                           "residue": int(residue), "dither": None, "settled": False, **gains})

    # The hold drains the load for two edges before the modulator runs
    gains = dict(zip(("kp_mantissa", "kp_shift", "ki_mantissa", "ki_shift"), GAINS[0]))
    for code in DITHER:
        cycles += load_cycles(code, gains)
        for index in range(DITHER_CYCLES + 2):
            cycles.append({"run": 0, "load": 0, "code": 0.0, "load_code": 0, "load_fraction": 0, "residue": 0,
                           "dither": code, "settled": index >= 2, **gains})
    return cycles


def word(cycle):
    fields = [(cycle["run"], 1), (cycle["load"], 1), (cycle["load_code"], 6), (cycle["load_fraction"], 12),
              (cycle["residue"] & 0x3F, 6), (cycle["kp_mantissa"], 4), (cycle["kp_shift"], 4),
              (cycle["ki_mantissa"], 4), (cycle["ki_shift"], 4)]
    value = 0
    for field, width in fields:
        assert 0 <= field < (1 << width)
        value = (value << width) | field
    return f"{value:012x}"


def rtl_half_steps(cycles, folder):
    data = folder / "stimulus.hex"
    data.write_text("".join(word(cycle) + "\n" for cycle in cycles))
    image = folder / "loop_filter_bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(RTL)],
                              capture_output=True, text=True)
    log = compiled.stdout + compiled.stderr
    assert compiled.returncode == 0 and "sorry" not in log.lower(), f"compile failed\n{log}"

    ran = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={data}", f"+cycles={len(cycles)}"],
                         capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0 and not re.search(r"^(ERROR|FATAL|VVP error)", output, re.M | re.I), output
    assert f"done {len(cycles)}" in output, f"the bench did not finish\n{output}"
    codes = [(int(n), int(steps)) for n, steps in re.findall(r"^steps (\d+) (\d+)$", output, re.M)]
    assert [n for n, _ in codes] == list(range(len(cycles))), "the bench skipped cycles"
    return [steps for _, steps in codes]


def model_half_steps(cycles):
    """The model's fine code for every cycle in half steps, with coverage of the rails, loads and
    residues."""
    first = cycles[0]
    loop = LoopFilter(kp_shift=first["kp_shift"], ki_shift=first["ki_shift"],
                      integrator=RESET_CODE << 12)
    top = loop.fine_max << loop.frac_bits
    codes = []
    seen = {"low_rail": 0, "high_rail": 0, "loads": 0, "holds": 0, "residues": set()}
    held = 0
    for cycle in cycles:
        for name in ("kp_mantissa", "kp_shift", "ki_mantissa", "ki_shift"):
            setattr(loop, name, cycle[name])
        if cycle["load"]:
            # The first two edges of a load still drain the run before it, and from the third on the
            # fine code is the loaded one.
            held += 1
            if held <= 2:
                codes.append(loop.update(0))
            else:
                loop.load(cycle["code"])
                codes.append(loop.fine)
                seen["loads"] += held == 3
        elif not cycle["run"]:
            held = 0
            codes.append(loop.hold())
            seen["holds"] += cycle["dither"] is None
        else:
            held = 0
            codes.append(loop.update(cycle["residue"]))
            seen["low_rail"] += loop.integrator == 0
            seen["high_rail"] += loop.integrator == top
            seen["residues"].add(cycle["residue"])
    steps = [2 * code for code in codes]
    assert all(step == int(step) for step in steps), "the model left the half-step grid"
    return [int(step) for step in steps], seen


def test_filter_model_matches_rtl(tmp_path):
    cycles = stimulus()
    rtl = rtl_half_steps(cycles, tmp_path)
    model, seen = model_half_steps(cycles)

    mismatches = [(n, a, b) for n, (a, b) in enumerate(zip(rtl, model)) if a != b]
    print(f"cycles {len(cycles)} mismatches {len(mismatches)} low_rail {seen['low_rail']} "
          f"high_rail {seen['high_rail']} loads {seen['loads']} holds {seen['holds']}")
    assert len(rtl) == len(model) == len(cycles)
    assert not mismatches, f"{len(mismatches)} mismatches, first (cycle, rtl, model): {mismatches[:5]}"

    # The stimulus must have reached both rails, every load, the holds and both ends of the residue port
    assert seen["low_rail"] > 0 and seen["high_rail"] > 0, seen
    assert seen["loads"] == len(GAINS) + len(DITHER)
    assert seen["holds"] == HOLD_CYCLES * len(GAINS)
    assert {-32, 31, -16, 16} <= seen["residues"]


def test_held_fraction_dithers_between_half_steps(tmp_path):
    cycles = stimulus()
    rtl = rtl_half_steps(cycles, tmp_path)
    for code, (low, high) in DITHER.items():
        held = [steps for cycle, steps in zip(cycles, rtl) if cycle["dither"] == code and cycle["settled"]]
        assert len(held) == DITHER_CYCLES
        assert set(held) == {low, high}, f"{code}: half steps {sorted(set(held))}, expected {low} and {high}"
        assert sum(held) / len(held) == 2 * code, f"{code}: mean {sum(held) / len(held) / 2} codes"


# Model plant around the filter

LSB = 12.3e-12
ZERO = 8.0e-12


def straight_plant(centre):
    codes = np.array([0.0, 63.0])
    return Plant(f_ref=100e6, n_mult=8, beta=0.5, fine_codes=codes, drift=-24e-12 * (codes - centre),
                 tdc_lsb=LSB, tdc_offset=-ZERO)


def test_model_tdc_clamps_then_wraps_as_the_netlist_does():
    plant = straight_plant(31.3)
    assert [plant.tdc_code(ZERO + k * LSB) for k in (0, 3, -3, 20)] == [16, 19, 13, 32]
    # an edge just past the span still stops the vernier at 0, and an earlier one reads full scale
    assert plant.tdc_code(ZERO - 20 * LSB) == 0
    assert plant.tdc_code(ZERO - 16 * LSB - plant.tdc_wrap + LSB) == 0
    assert plant.tdc_code(ZERO - 16 * LSB - plant.tdc_wrap - LSB) == 32
    # the decode reads both as a lead, by the sector
    assert tdc_residue(plant, ZERO - 3 * LSB) == -3
    assert tdc_residue(plant, ZERO - 20 * LSB) == -16
    assert tdc_residue(plant, ZERO - 16 * LSB - plant.tdc_wrap - LSB) == -16
    assert tdc_residue(plant, ZERO + 20 * LSB) == 16


def test_settled_model_dithers_between_two_half_steps():
    plant = straight_plant(31.3)
    drift_at_half = plant.drift_at(31.5)
    assert drift_at_half == pytest.approx((plant.drift_at(31) + plant.drift_at(32)) / 2, rel=1e-9, abs=0)
    _, codes, residues = simulate(plant, LoopFilter(kp_shift=7, ki_shift=8), 3000, ZERO + 100e-12, 32)
    settled = codes[1500:]
    assert set(settled) == {31.0, 31.5}
    assert np.all(residues[1500:] == 0)
