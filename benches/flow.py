"""Stock-flow run of jolic_ctrl on sky130hd, with sign-off timing at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from jolic.spice import set_priority, slot  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "jolic_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def note(text):
    print(text, file=sys.stderr, flush=True)


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / VARIANT


def run_flow(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={cores}",
        "finish",
    ]
    # The flow's threads are busy together only in parts of the route, so it holds two of the
    # machine's slots (jolic.spice.slot) while it runs, taken early since it runs long.
    set_priority(2)
    with open(WORK / "make.log", "w") as log, slot(), slot():
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"flow failed with exit code {result.returncode}, see {WORK / 'make.log'}")


def route_violations():
    # The metric and the router's own report must agree.
    metrics = json.loads((stage_dir("logs") / "5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise RuntimeError("no DRC count in the detailed-route metrics")
    report = stage_dir("reports") / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M)) if report.exists() else 0
    if listed != count:
        raise RuntimeError(f"detailed route reports {count} violations but lists {listed}")
    return count


def signoff_timing():
    environment = dict(os.environ)
    environment.update({
        "RESULTS_DIR": str(stage_dir("results")),
        "SLOW_LIB": str(SLOW_LIB),
        "FAST_LIB": str(FAST_LIB),
        "SDC": str(SDC),
    })
    log_path = WORK / "final_sta.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"timing run failed with exit code {result.returncode}, see {log_path}")

    slack = {}
    for corner, check, value in re.findall(r"^slack (\w+) (setup|hold) (\S+)$", text, re.M):
        number = float(value)
        if abs(number) > 1e6:
            raise RuntimeError(f"no {check} path at the {corner} corner")
        slack[(corner, check)] = number
    if len(slack) != 4:
        raise RuntimeError(f"expected four slack lines in {log_path}, found {len(slack)}")

    design = re.search(r"^design cells (\d+) die (\S+) x (\S+) um$", text, re.M)
    if design:
        note(f"cells {design.group(1)}, die {design.group(2)} x {design.group(3)} um")
    for (corner, check), number in sorted(slack.items()):
        note(f"{check} slack at {corner}: {number:.3f} ns")
    return slack


def main():
    start = time.monotonic()
    cores = min(4, len(os.sched_getaffinity(0)))
    if not CONFIG.exists() or not SDC.exists() or not STA_SCRIPT.exists():
        note("flow files are missing")
        return 1

    # Fresh build every run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    failed = False
    try:
        run_flow(cores)
    except RuntimeError as error:
        note(str(error))
        return 1

    try:
        print(f"route_violations = {route_violations()}", flush=True)
    except (OSError, ValueError, RuntimeError) as error:
        note(f"route violations unreadable: {error}")
        failed = True

    try:
        slack = signoff_timing()
        setup = min(slack[(corner, "setup")] for corner in ("slow", "fast"))
        hold = min(slack[(corner, "hold")] for corner in ("slow", "fast"))
        print(f"setup_slack_ns = {setup:.3f}", flush=True)
        print(f"hold_slack_ns = {hold:.3f}", flush=True)
    except (OSError, ValueError, RuntimeError) as error:
        note(f"timing unreadable: {error}")
        failed = True

    note(f"flow wall time {time.monotonic() - start:.0f} s on {cores} cores")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
