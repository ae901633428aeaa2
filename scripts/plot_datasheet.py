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


def room_values(folder):
    """Raw and calibrated VREF at 27 C of one dc run."""
    values = {}
    for line in (Path(folder) / "dc_points.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("raw", "calibrated"):
            values[words[0]] = float(words[2])
    if set(values) != {"raw", "calibrated"}:
        raise SystemExit(f"plot_datasheet: no raw and calibrated VREF in {folder}")
    return values["raw"], values["calibrated"]


def model_sweep(folder):
    data = np.genfromtxt(Path(folder) / "sweep.txt", names=True)
    if data.size == 0:
        raise SystemExit(f"plot_datasheet: empty model sweep in {folder}")
    return data


def finish(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_temperature(runs, models, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    colours = {}
    for label, folder in runs:
        curve = temperature_curve(folder)
        line, = axes.plot(curve[:, 0], curve[:, 1], marker="o", markersize=3, label=f"{label}, calibrated")
        colours[label] = line.get_color()
    for label, folder in models:
        sweep = model_sweep(folder)
        mid_scale = sweep[sweep["code"] == 32]
        axes.plot(mid_scale["temp"], mid_scale["vref"], linestyle="--", color=colours.get(label),
                  label=f"{label}, code 32 (model)")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, "VREF, searched code (extracted core) and reset code 32 (model)", output)


def plot_trim(folder, output):
    sweep = model_sweep(folder)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for celsius in (-40, 20, 125):
        points = sweep[sweep["temp"] == celsius]
        axes.plot(points["code"], points["vref"], marker=".", markersize=3, label=f"{celsius} C")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, "VREF against trim code, tt (model)", output)


def plot_histogram(folders, output):
    values = np.array([room_values(folder) for folder in folders])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bins = np.linspace(values.min() - 1e-3, values.max() + 1e-3, 25)
    axes.hist(values[:, 0], bins=bins, alpha=0.6, label="before calibration (code 32)")
    axes.hist(values[:, 1], bins=bins, alpha=0.6, label="after calibration")
    axes.set_xlabel("VREF at 27 C (V)")
    axes.set_ylabel("Samples")
    finish(figure, axes, f"VREF over {len(folders)} mismatch samples, tt (extracted core)", output)


def plot_powerup(folder, output):
    data = np.genfromtxt(Path(folder) / "powerup.txt", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    time_us = data["time"] * 1e6
    axes.plot(time_us, data["vdd"], label="VDD")
    axes.plot(time_us, data["vref"], label="VREF")
    axes.plot(time_us, data["cal_done"], label="CAL_DONE", linestyle="--")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("V")
    half = data["vdd"].max() / 2
    code = sum((data[f"trim{bit}"] > half) * (1 << bit) for bit in range(6))
    code_axes = axes.twinx()
    code_axes.step(time_us, code, where="post", color="grey", linewidth=0.8, label="TRIM code")
    code_axes.set_ylabel("TRIM code")
    code_axes.set_ylim(0, 64)
    code_axes.legend(fontsize=7, loc="center right")
    finish(figure, axes, "Power-up and search, tt, 10 us ramp (extracted core)", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dc", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True)
    parser.add_argument("--model", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True)
    parser.add_argument("--powerup", required=True, help="folder of a powerup run")
    parser.add_argument("--samples", nargs="+", required=True, help="folders of dc runs, one a mismatch sample")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_temperature(args.dc, args.model, Path(args.out) / "vref_temperature.png")
    plot_powerup(args.powerup, Path(args.out) / "powerup_tt.png")
    plot_trim(dict(args.model)["tt"], Path(args.out) / "trim_tt.png")
    plot_histogram(args.samples, Path(args.out) / "vref_samples.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
