"""Directed tests of the control logic in Icarus, judged by their printed result lines."""

import functools
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

CASES = {
    "frequency_check_test": [
        "freq_hold_lag_sector",
        "freq_hold_lead_sector",
        "freq_half_rate_early",
        "freq_half_rate_late",
        "freq_double_rate_early",
        "freq_double_rate_late",
        "freq_ring_stop_low",
        "freq_ring_stop_high",
    ],
    "filter_sign_test": [
        "filter_late_raises",
        "filter_early_lowers",
    ],
    "reset_hold_test": [
        "reset_powerup_default",
        "reset_powerup_preset",
        "reset_running_default",
        "reset_running_preset",
    ],
}

RESULT = re.compile(r"^(\w+) (PASS|FAIL)\b ?(.*)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name) or f"/usr/local/bin/{name}"
    if not Path(path).exists():
        raise AssertionError(f"{name} not found")
    return path


@functools.lru_cache(maxsize=None)
def run_bench(bench):
    """Compile and run one bench; returns (error, output, {case: (verdict, reason)})."""
    source = BENCHES / f"{bench}.sv"
    if not source.exists():
        return f"{source} is missing", "", {}
    if not RTL:
        return "no RTL in rtl/", "", {}

    with tempfile.TemporaryDirectory(prefix="jolic_logic_") as folder:
        image = Path(folder) / f"{bench}.vvp"
        compiled = subprocess.run(
            [tool("iverilog"), "-g2012", "-o", str(image), str(source), *map(str, RTL)],
            capture_output=True, text=True,
        )
        log = compiled.stdout + compiled.stderr
        # Icarus reports an unsupported construct with "sorry" and may still build an image
        if compiled.returncode != 0 or "sorry" in log.lower():
            return f"compile failed with code {compiled.returncode}", log, {}

        ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
        output = ran.stdout + ran.stderr
        if ran.returncode != 0:
            return f"simulation exited with code {ran.returncode}", output, {}
        if re.search(r"^(ERROR|FATAL|VVP error)", output, re.MULTILINE | re.IGNORECASE):
            return "simulation reported an error", output, {}

    results = {}
    for name, verdict, reason in RESULT.findall(output):
        if name in results:
            return f"{name} printed twice", output, {}
        results[name] = (verdict, reason)
    return None, output, results


@pytest.mark.parametrize("bench", sorted(CASES))
def test_bench_prints_only_known_cases(bench):
    error, output, results = run_bench(bench)
    assert error is None, f"{bench}: {error}\n{output}"
    assert set(results) == set(CASES[bench]), f"{bench} printed {sorted(results)}\n{output}"


@pytest.mark.parametrize("bench, case", [(bench, case) for bench, cases in CASES.items() for case in cases])
def test_logic_case(bench, case):
    error, output, results = run_bench(bench)
    assert error is None, f"{bench}: {error}\n{output}"
    assert case in results, f"{bench} printed no result for {case}\n{output}"
    verdict, reason = results[case]
    assert verdict == "PASS", f"{case} FAIL {reason}"
