"""Bit-true check of the model's tracking filter against rtl/loop_filter.sv in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from jolic.model import LoopFilter  # noqa: E402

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


def tool(name):
    path = shutil.which(name) or f"/usr/local/bin/{name}"
    assert Path(path).exists(), f"{name} not found"
    return path


def stimulus():
    """Cycles as dicts of the filter inputs: a held load, then a run with a hold inside it, for
    each gain pair."""
    rng = np.random.default_rng(SEED)
    cycles = []
    for (kp_mantissa, kp_shift, ki_mantissa, ki_shift), code, bias in zip(GAINS, LOADS, BIASES):
        gains = {"kp_mantissa": kp_mantissa, "kp_shift": kp_shift,
                 "ki_mantissa": ki_mantissa, "ki_shift": ki_shift}
        whole = int(np.floor(code))
        fraction = int(round((code - whole) * 256))
        for _ in range(LOAD_CYCLES):
            cycles.append({"run": 0, "load": 1, "code": code, "load_code": whole,
                           "load_fraction": fraction << 4, "residue": 0, **gains})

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
                           "residue": int(residue), **gains})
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


def rtl_fine_codes(cycles, folder):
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
    codes = [(int(n), int(fine)) for n, fine in re.findall(r"^fine (\d+) (\d+)$", output, re.M)]
    assert [n for n, _ in codes] == list(range(len(cycles))), "the bench skipped cycles"
    return [fine for _, fine in codes]


def model_fine_codes(cycles):
    """The model's fine code for every cycle, with coverage of the rails, loads and residues."""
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
            seen["holds"] += 1
        else:
            held = 0
            codes.append(loop.update(cycle["residue"]))
            seen["low_rail"] += loop.integrator == 0
            seen["high_rail"] += loop.integrator == top
            seen["residues"].add(cycle["residue"])
    return codes, seen


def test_filter_model_matches_rtl(tmp_path):
    cycles = stimulus()
    rtl = rtl_fine_codes(cycles, tmp_path)
    model, seen = model_fine_codes(cycles)

    mismatches = [(n, a, b) for n, (a, b) in enumerate(zip(rtl, model)) if a != b]
    print(f"cycles {len(cycles)} mismatches {len(mismatches)} low_rail {seen['low_rail']} "
          f"high_rail {seen['high_rail']} loads {seen['loads']} holds {seen['holds']}")
    assert len(rtl) == len(model) == len(cycles)
    assert not mismatches, f"{len(mismatches)} mismatches, first (cycle, rtl, model): {mismatches[:5]}"

    # The stimulus must have reached both rails, every load, the holds and both ends of the residue port
    assert seen["low_rail"] > 0 and seen["high_rail"] > 0, seen
    assert seen["loads"] == len(GAINS)
    assert seen["holds"] == HOLD_CYCLES * len(GAINS)
    assert {-32, 31, -16, 16} <= seen["residues"]
