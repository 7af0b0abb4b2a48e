#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, then the cocotb testbench around the plant of every corner."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEST = ROOT / "tests" / "logic" / "reset_test.sv"
PLANTS = {corner: ROOT / "tests" / "cases" / f"plant_{corner}.json" for corner in ("tt", "slow", "fast")}
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"

sys.path.insert(0, str(ROOT / "model"))

from jolic.logic_run import LogicRunError, run_cases  # noqa: E402


def tool(name):
    path = shutil.which(name) or f"/usr/local/bin/{name}"
    if not Path(path).exists():
        sys.exit(f"logic: {name} not found")
    return path


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"logic: {what} failed with code {result.returncode}")
    return result.stdout


def reset_unknowns():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("logic: no RTL in rtl/")

    with tempfile.TemporaryDirectory(prefix="jolic_logic_") as folder:
        image = Path(folder) / "reset_test.vvp"
        run([tool("iverilog"), "-g2012", "-o", str(image), str(TEST), *map(str, sources)], "compile")
        output = run([tool("vvp"), "-n", str(image)], "simulation")

    # The testbench prints one count, and a run without it has not finished
    found = re.findall(r"^x_outputs (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(output)
        sys.exit("logic: the reset test printed no result")
    return int(found[0])


def closed_loop_cases(folder):
    """Every case at every corner, the corners side by side."""
    for corner, plant in PLANTS.items():
        if not plant.is_file():
            sys.exit(f"logic: no plant for {corner} at {plant}")
    with ThreadPoolExecutor(max_workers=len(PLANTS)) as pool:
        runs = {corner: pool.submit(run_cases, plant, folder / corner, hold_slot=False) for corner, plant in PLANTS.items()}
        try:
            outcomes = {corner: run.result() for corner, run in runs.items()}
        except LogicRunError as problem:
            sys.exit(f"logic: {problem}")
    return [outcome for corner in PLANTS for outcome in outcomes[corner]]


def listed_misses():
    """{(case, corner): reason} of the cases that fail and stay in."""
    misses = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=2)
        if len(words) < 3:
            sys.exit(f"logic: {MISSES.name} line {number} has no reason")
        misses[words[0], words[1]] = words[2]
    return misses


def listed(misses, outcome):
    return misses.get((outcome["case"], outcome["corner"])) or misses.get((outcome["case"], "*"))


def main():
    print(f"x_outputs = {reset_unknowns()}", flush=True)

    misses = listed_misses()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    outcomes = closed_loop_cases(folder)
    failed = [outcome for outcome in outcomes if not outcome["passed"] and not listed(misses, outcome)]
    print(f"failures = {len(failed)}")
    for outcome in failed:
        print(f"failed {outcome['case']} at {outcome['corner']}: {outcome['reason']}")
    for outcome in outcomes:
        if "return_us" in outcome["figures"]:
            print(f"{outcome['case']}_return_us_{outcome['corner']} = {outcome['figures']['return_us']:.3g}  "
                  f"# phase 0 back within 25 ps after a 50 mV supply drop, model")
    for outcome in outcomes:
        reason = listed(misses, outcome)
        if reason and not outcome["passed"]:
            print(f"listed miss {outcome['case']} at {outcome['corner']}: {outcome['reason']} ({reason})")
        elif reason:
            print(f"listed miss {outcome['case']} at {outcome['corner']} passes now")


if __name__ == "__main__":
    main()
