#!/usr/bin/env python3
"""Reset test of the control logic in Icarus, printing the count of unknown output bits."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEST = ROOT / "tests" / "logic" / "reset_test.sv"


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


def main():
    print(f"x_outputs = {reset_unknowns()}")


if __name__ == "__main__":
    main()
