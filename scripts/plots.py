#!/usr/bin/env python3
"""Datasheet plots from a bench's run folder: tuning curves, the lock transient and phase noise."""

import csv
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parents[1] / "doc"


def tuning(folder):
    rows = list(csv.DictReader(open(Path(folder) / "tuning.csv")))
    bands = sorted({int(row["band"]) for row in rows})
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        points = sorted((int(row["fine"]), float(row["mhz"])) for row in rows if int(row["band"]) == band)
        axis.plot([band, band + 0.8], [points[0][1], points[-1][1]], color="tab:blue")
    axis.axhspan(400, 800, color="tab:green", alpha=0.1)
    axis.set_xlabel("band code (fine code 0 to 63 across each segment)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Tuning curves, {Path(folder).name}, schematic")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "tuning.png")


def lock(folder, output=None):
    rows = list(csv.DictReader(open(Path(folder) / "lock.csv")))
    # the loop bench's table carries the fine codes; the lock transient of make lock has none
    loop = "fine_chip" in rows[0]
    cycle = [int(row["cycle"]) for row in rows]
    errors = [float(row["error_ps"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(cycle, errors, ".-", label="transistors")
    axis.plot(cycle, [float(row["model_ps"]) for row in rows], "--", label="model")
    axis.set_ylabel("phase 0 pin after reference pin (ps)")
    axis.set_xlabel("reference period after injection starts")
    axis.legend()
    axis.grid(alpha=0.3)
    if loop:
        title = f"Loop on transistors and a 100 ps reference step, 800 MHz in x8, {Path(folder).name}, schematic"
    else:
        # The ring starts 100 ps from the lock point of select 0 and width step 1. The fine code
        # stays at the free-running ring's whole code, so its detuning moves where phase 0 settles,
        # and nothing trims or tracks it to the reference pin.
        settled = float(np.mean(errors[-3:]))
        title = (f"Injection lock on the ring deck, 800 MHz in x8, {Path(folder).name}, schematic\n"
                 f"{errors[0] - settled:.1f} ps from its settled phase at the first pin")
        axis.axhline(settled, color="grey", lw=0.8)
        side = "after" if settled >= 0 else "before"
        axis.annotate(f"phase 0 settles {abs(settled):.0f} ps {side} the pin: the lock point of select 0\n"
                      "and width step 1, moved by the held fine code's detuning\n(no trim and no tracking)",
                      (0.3, 0.5), xycoords="axes fraction", fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output or DOC / "lock.png")


def prc(folder):
    rows = list(csv.DictReader(open(Path(folder) / "prc.csv")))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for width in sorted({int(row["width"]) for row in rows}):
        points = sorted((float(row["phase"]), float(row["shift_ps"])) for row in rows if int(row["width"]) == width)
        style = ".-" if len(points) > 8 else "o"
        axis.plot(*zip(*points), style, label=f"width step {width}")
    axis.axhline(0, color="grey", lw=0.8)
    axis.set_xlabel("ring phase at the pulse's middle (periods after phase 0 rises)")
    axis.set_ylabel("phase shift left by one pulse (ps)")
    axis.set_title(f"Phase response of one injection pulse, {Path(folder).name}, schematic", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "prc.png")


def trim(folder):
    rows = list(csv.DictReader(open(Path(folder) / "trim.csv")))
    codes = [int(row["code"]) for row in rows]
    locks = [float(row["lock_ring_ps"]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(codes, locks, "o-")
    axis.set_xlabel("width code (bits 1:0 width, bits 4:2 start delay)")
    axis.set_ylabel("lock point of phase 0 at the ring (ps)")
    axis.set_title(f"Trim curve, select 0, {Path(folder).name}, schematic", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "trim.png")


def corner(folder):
    rows = list(csv.DictReader(open(Path(folder) / "corner.csv")))
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for width in sorted({int(row["width"]) for row in rows}):
        points = [(float(row["position"]), float(row["corner_mhz"])) for row in rows if int(row["width"]) == width]
        axis.plot(*zip(*points), label=f"width step {width}")
    axis.set_xlabel("position in the lock range (0 early end, 1 late end)")
    axis.set_ylabel("corner -f_ref ln(1 - beta) / 2 pi (MHz)")
    axis.set_title(f"Injection transfer's corner across the lock range, x8 at 100 MHz, {Path(folder).name}, schematic",
                   fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "corner.png", metadata={"Software": "scripts/plots.py corner, from the corner bench's corner.csv"})


NOISE_CURVES = (("ring", "ring through 1 - H hold, folded", "tab:blue"),
                ("injected", "refbuf and pulsegen through H hold", "tab:orange"),
                ("tdc", "TDC quantisation", "tab:green"),
                ("dither", "sigma-delta dither", "tab:red"),
                ("total", "total, x8", "black"))


def jitter_ps(frequency, dbc, f_out=800e6):
    """rms jitter over the curve's span from L(f) in dBc/Hz."""
    psd = 2 * 10 ** (np.asarray(dbc) / 10) / (2 * np.pi * f_out) ** 2
    return 1e12 * float(np.sqrt(np.trapezoid(psd, frequency)))


def phase_noise(folder, output=None):
    lines = [line for line in open(Path(folder) / "phase_noise.csv") if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    modes = {mode: [row for row in rows if row["mode"] == mode] for mode in ("x8", "x16")}
    if not modes["x8"] or not modes["x16"]:
        raise SystemExit(f"{folder}: phase_noise.csv lacks the x8 or the x16 rows")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    frequency = np.array([float(row["frequency_hz"]) for row in modes["x8"]])
    axis.semilogx(frequency, [float(row["free_ring"]) for row in modes["x8"]], ":", color="grey",
                  label="free-running ring")
    for name, label, colour in NOISE_CURVES:
        level = np.array([float(row[name]) for row in modes["x8"]])
        axis.semilogx(frequency, level, color=colour, lw=2 if name == "total" else 1.2,
                      label=f"{label} ({jitter_ps(frequency, level):.2f} ps)")
    wide = np.array([float(row["frequency_hz"]) for row in modes["x16"]])
    level = np.array([float(row["total"]) for row in modes["x16"]])
    axis.semilogx(wide, level, "--", color="black", lw=1.5, label=f"total, x16 ({jitter_ps(wide, level):.2f} ps)")
    top = max(float(row["total"]) for row in rows)
    axis.set_ylim(top - 70, top + 30)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    corner = Path(folder).name if Path(folder).name != "noise" else Path(folder).parent.name
    axis.set_title(f"Output phase noise by source, {corner}, model estimate", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output or DOC / "phase_noise.png",
                   metadata={"Software": "scripts/plots.py phase_noise, from the noise estimate's phase_noise.csv"})


if __name__ == "__main__":
    commands = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise, "prc": prc, "trim": trim,
                "corner": corner}
    if len(sys.argv) not in (3, 4) or sys.argv[1] not in commands:
        raise SystemExit("usage: plots.py tuning|lock|phase_noise|prc|trim|corner RUN_FOLDER [OUTPUT]")
    if len(sys.argv) == 4 and sys.argv[1] not in ("lock", "phase_noise"):
        raise SystemExit(f"plots.py {sys.argv[1]} writes doc/ only and takes no OUTPUT")
    commands[sys.argv[1]](*sys.argv[2:])
