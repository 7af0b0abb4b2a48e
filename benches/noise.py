#!/usr/bin/env python3
"""Jitter estimate at one corner: the ring's ISF and device noise, the injected path, TDC and dither."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from jolic import noise  # noqa: E402
from jolic.spice import SimulationError, corner_from_environment  # noqa: E402

F_REF = 100e6
N_MULT = 8

# Until the pulse bench measures them at the corner: beta mid-range, and the TDC's LSB at typical
BETA = 0.5
TDC_LSB = 12.3e-12


def emit(name, value, unit=""):
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} was not measured")
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""), flush=True)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    corner = corner_from_environment()
    result = noise.estimate(corner, BETA, TDC_LSB, None, None, F_REF, N_MULT)

    emit("jitter_ps", result["jitter_ps"], f"ps rms, model estimate, worse mode {result['worse_mode']}")
    emit("ref_line_bound_ps", noise.line_jitter(noise.SPUR_BOUND_DBC) * 1e12,
         f"ps rms of a reference line at the spur limit, {noise.SPUR_BOUND_DBC:g} dBc; not in jitter_ps")
    for mode, figures in result["modes"].items():
        emit(f"jitter_{mode}_ps", figures["total"] * 1e12, "ps rms, model estimate")
        for source in noise.SOURCES:
            emit(f"{mode}_{source}_ps", figures[source] * 1e12, "ps rms share, model estimate")
        emit(f"{mode}_loop_bit_true_ps", figures["bit_true_loop"] * 1e12,
             "ps rms, TDC and dither in the bit-true filter without noise, a check on the linear shares")
        emit(f"{mode}_tracking_bw_khz", figures["bandwidth"] / 1e3, "model")
        emit(f"{mode}_kp_shift", figures["kp_shift"])
        emit(f"{mode}_ki_shift", figures["ki_shift"])
    emit("band", result["band"])
    emit("fine", result["fine"])
    emit("drift_per_code_ps", result["drift_per_code"] * 1e12, f"ps a reference period in x{N_MULT}, schematic")
    emit("ring_dbc_1mhz", result["ring_dbc_1mhz"], "dBc/Hz at 800 MHz, free-running ring, model estimate")
    emit("vbn_share_1mhz_pct", 100 * result["vbn_share_1mhz"],
         "% of the ring's noise at 1 MHz that comes through vbn, its gain times its own noise")
    emit("k_vbn_mhz_per_v", result["k_vbn"] / 1e6, "ring frequency against vbn at the loads, schematic")
    emit("s_vbn_1mhz", result["s_vbn_1mhz"], "V^2/Hz of vbn at 1 MHz, schematic")
    emit("vbn_dbc_1mhz", result["vbn_dbc_1mhz"], "dBc/Hz of the free-running ring through vbn, model estimate")
    emit("vbn_isf_dbc_1mhz", result["vbn_isf_dbc_1mhz"],
         "dBc/Hz, the same summed over the nodes through the ISF, a check not in the estimate")
    emit("isf_rms_ps_per_fc", result["isf_rms"] * 1e-3, "ps of delay per fC on one ring node, schematic")
    emit("isf_mean_ps_per_fc", result["isf_mean"] * 1e-3, "schematic")
    emit("isf_linearity_pct", 100 * result["isf_linearity"], "% of the ISF's peak, kicks of two sizes")
    emit("isf_fit_residual_pct", 100 * result["isf_fit_residual"], "% of the ISF's rms, kicks against the fit")
    emit("path_jitter_ps", result["path_jitter"] * 1e12, "ps rms white per edge, model estimate")
    emit("path_linearity_pct", 100 * result["path_linearity"], "% of the largest path sensitivity")
    emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        sys.exit(1)
