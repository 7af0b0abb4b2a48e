#!/usr/bin/env python3
"""TDC zero bench: the vernier's zero and LSB, port to port, on the chip deck at 800 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import calibrate, injection, transfer  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment  # noqa: E402
from jolic_bench import F_TARGET, band_scan, cpu_seconds, emit  # noqa: E402


def main():
    corner = corner_from_environment()

    # band for 800 MHz
    bands, _, _ = band_scan(corner, corner.folder, F_TARGET)
    table = [(band, fine, frequency) for band, ends in bands.items() for fine, frequency in zip((0, 63), ends)]
    band, _, guess = calibrate.best_band(table, F_TARGET)

    # settled ring, as the loop bench takes it
    codes = {"coarse": band, "fine": int(round(guess)), "sel": 0, "width": 0, "inj_en": 0, "bias_en": 1}
    bench = injection.PulseBench(corner, codes, corner.folder / "pulse")
    bench.settle()
    bench.quiet_run()

    # nine points around the zero on the chip deck
    times = transfer.near_zero(bench.quiet + bench.buffer_delay, bench.period)
    result = transfer.measure_transfer(corner, codes, bench.state, bench.period, corner.folder / "tdc", times)
    for error, code, word in sorted(zip(result.errors, result.codes, result.words)):
        print(f"# error {error * 1e12:7.1f} ps: code {code:2d}, word {int(word):08b}", flush=True)

    emit("tdc_zero_ps", result.zero * 1e12)
    emit("tdc_lsb_ps", result.lsb * 1e12)
    emit("tdc_monotonic", int(result.monotonic))
    emit("tdc_signed", int(result.signed))
    emit("tdc_windowed", int(result.windowed))
    emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as problem:
        print(f"tdc_zero: {problem}", file=sys.stderr)
        sys.exit(1)
