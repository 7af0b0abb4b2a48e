"""Runs of the control logic's cocotb testbench around a chip plant, in Icarus."""

import argparse
import ast
import json
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from contextlib import nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "cocotb"
WRAPPER = BENCH / "jolic_ctrl_bench.sv"
TEST_MODULE = "test_jolic_ctrl"
TOPLEVEL = "jolic_ctrl_bench"

COLD_START_CASE = "cold_x8_100mhz"
# Relocks at either end of the output range, into x16 and into x8, with the reference changed before and after
# the mode write
RELOCK_800_CASES = ("relock_reference_first", "relock_write_first", "relock_x8_reference_first",
                    "relock_x8_write_first")
RELOCK_400_CASES = ("relock_400_reference_first", "relock_400_write_first", "relock_400_x8_reference_first",
                    "relock_400_x8_write_first")
RELOCK_CASES = RELOCK_800_CASES + RELOCK_400_CASES


class LogicRunError(RuntimeError):
    pass


def case_names():
    """The cases of the testbench, in the order it runs them, read without importing cocotb."""
    tree = ast.parse((BENCH / f"{TEST_MODULE}.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", None) == "CASES":
            return [element.value for element in node.value.elts]
    raise LogicRunError(f"no CASES list in {TEST_MODULE}.py")


def _simulate(plant, folder, cases):
    """Build and run in this process; cocotb is imported only here."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicRunError("no RTL in rtl/")
    runner = get_runner("icarus")
    runner.build(sources=[*sources, WRAPPER], hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    # The runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT / "model")]
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, testcase=list(cases), test_dir=folder,
                build_dir=folder / "build", results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                extra_env={"JOLIC_PLANT": str(plant), "JOLIC_RESULTS": str(folder / "cases.jsonl")})


def run_cases(plant_json_path, folder, cases=None, hold_slot=True):
    """Run the cases on one plant; returns one outcome a case, in order.

    With hold_slot the run takes one of the machine's ngspice slots (jolic.spice.slot), as the model
    bench's cold-start and relock runs do. The logic bench runs without one: its three runs took 17 s
    on an idle machine, but queued behind the ngspice benches' runs on a landing machine they had not
    finished within its 10-minute time-out.

    An outcome is {"case", "corner", "passed", "reason", "figures"}. A case that the simulator
    did not finish is a failed outcome. A build or a simulation that could not start raises
    LogicRunError.
    """
    plant = Path(plant_json_path).resolve()
    if not plant.is_file():
        raise LogicRunError(f"no plant at {plant}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = list(cases) if cases else case_names()
    for name in ("results.xml", "cases.jsonl"):
        (folder / name).unlink(missing_ok=True)

    # this file also runs as a script, so the package is found from the project's root
    if str(ROOT / "model") not in sys.path:
        sys.path.insert(0, str(ROOT / "model"))
    from jolic.spice import slot

    command = [sys.executable, str(Path(__file__).resolve()), "--simulate", str(plant), str(folder), *cases]
    with slot() if hold_slot else nullcontext():
        ran = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if not (folder / "results.xml").is_file():
        raise LogicRunError(f"the simulation left no results (exit {ran.returncode}), see {folder / 'run.log'}")

    # cocotb's verdicts, then the bench's own record of each case
    verdicts = {}
    for testcase in ElementTree.parse(folder / "results.xml").getroot().iter("testcase"):
        name = testcase.get("name", "").split(".")[-1]
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        verdicts[name] = not failed
    records = {}
    if (folder / "cases.jsonl").is_file():
        for line in (folder / "cases.jsonl").read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record

    try:
        corner = json.loads(plant.read_text()).get("corner", plant.stem)
    except json.JSONDecodeError:
        corner = plant.stem
    outcomes = []
    for name in cases:
        record = records.get(name, {"case": name, "corner": corner, "passed": False, "figures": {},
                                    "reason": "the case did not finish"})
        if name not in verdicts:
            record = dict(record, passed=False, reason=record["reason"] or "cocotb reported no result")
        elif not verdicts[name] and record["passed"]:
            record = dict(record, passed=False, reason="cocotb reported a failure, see sim.log")
        elif verdicts[name] and not record["passed"]:
            raise LogicRunError(f"{name}: cocotb passed a case that the bench failed")
        outcomes.append(record)
    return outcomes


def cold_start_and_relock(plant_json_path, folder):
    """Cold start in x8 at 100 MHz and the worst relock, in us, and the reasons of the cases that failed.

    relock_us is the worst of every relock case, relock_800_us and relock_400_us the worst at 800 and
    400 MHz.

    A case records its time only once the logic has raised lock, so a figure stands only for a run
    that locked; a case that locked late keeps its time and its reason. Raises LogicRunError when
    a case has no time, so no figure stands for a run that did not lock.
    """
    outcomes = run_cases(plant_json_path, folder, [COLD_START_CASE, *RELOCK_CASES])
    failed = [f"{outcome['case']}: {outcome['reason']}" for outcome in outcomes if not outcome["passed"]]
    figures = {outcome["case"]: outcome["figures"] for outcome in outcomes}
    missing = [name for name, key in [(COLD_START_CASE, "cold_start_us")] + [(name, "relock_us") for name in RELOCK_CASES]
               if key not in figures[name]]
    if missing:
        raise LogicRunError("no lock time from " + ", ".join(missing) + ": " + "; ".join(failed))
    return {"cold_start_us": figures[COLD_START_CASE]["cold_start_us"],
            "relock_us": max(figures[name]["relock_us"] for name in RELOCK_CASES),
            "relock_800_us": max(figures[name]["relock_us"] for name in RELOCK_800_CASES),
            "relock_400_us": max(figures[name]["relock_us"] for name in RELOCK_400_CASES),
            "failed": failed}


def main():
    parser = argparse.ArgumentParser(description="Run the logic's testbench around one plant.")
    parser.add_argument("--simulate", nargs="+", metavar=("PLANT", "FOLDER"), help=argparse.SUPPRESS)
    parser.add_argument("--plant", type=Path)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args()
    if args.simulate:
        plant, folder, *cases = args.simulate
        _simulate(Path(plant), Path(folder), cases)
        return
    if not args.plant or not args.folder:
        parser.error("--plant and --folder are needed")
    outcomes = run_cases(args.plant, args.folder, args.cases or None)
    print(json.dumps(outcomes, indent=1))


if __name__ == "__main__":
    try:
        main()
    except LogicRunError as problem:
        print(f"logic_run: {problem}", file=sys.stderr)
        sys.exit(1)
