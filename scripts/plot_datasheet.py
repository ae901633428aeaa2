#!/usr/bin/env python3
"""Datasheet plots from testbench run folders (make plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def temperature_curve(folder):
    points = []
    for line in (Path(folder) / "dc_points.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == "temp":
            points.append((float(words[1]), float(words[2])))
    if not points:
        raise SystemExit(f"plot_datasheet: no temperature points in {folder}")
    return np.array(points)


def finish(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def plot_temperature(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for label, folder in runs:
        curve = temperature_curve(folder)
        axes.plot(curve[:, 0], curve[:, 1], marker="o", markersize=3, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, "VREF, code searched at the corner temperature (extracted core)", output)


def plot_powerup(folder, output):
    data = np.genfromtxt(Path(folder) / "powerup.txt", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    time_us = data["time"] * 1e6
    axes.plot(time_us, data["vdd"], label="VDD")
    axes.plot(time_us, data["vref"], label="VREF")
    axes.plot(time_us, data["cal_done"], label="CAL_DONE", linestyle="--")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("V")
    finish(figure, axes, "Power-up and calibration, tt, 10 us ramp (extracted core)", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dc", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True)
    parser.add_argument("--powerup", required=True, help="folder of a powerup run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_temperature(args.dc, Path(args.out) / "vref_temperature.png")
    plot_powerup(args.powerup, Path(args.out) / "powerup_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
