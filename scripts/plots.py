#!/usr/bin/env python3
"""Datasheet plots from a bench's run folder: tuning curves and the lock transient."""

import csv
import sys
from pathlib import Path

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


def lock(folder):
    rows = list(csv.DictReader(open(Path(folder) / "lock.csv")))
    cycle = [int(row["cycle"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(cycle, [float(row["error_ps"]) for row in rows], ".-", label="transistors")
    top.plot(cycle, [float(row["model_ps"]) for row in rows], "--", label="model")
    top.set_ylabel("phase 0 after reference (ps)")
    top.legend()
    top.grid(alpha=0.3)
    bottom.step(cycle, [float(row["fine"]) for row in rows], where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference period")
    bottom.grid(alpha=0.3)
    top.set_title(f"Loop on transistors, 800 MHz in x8, {Path(folder).name}, schematic")
    figure.tight_layout()
    figure.savefig(DOC / "lock.png")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("tuning", "lock"):
        raise SystemExit("usage: plots.py tuning|lock RUN_FOLDER")
    {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2])
