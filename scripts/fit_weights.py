#!/usr/bin/env python3
"""Fit the Eurvane summing weights to simulated VEB, VGS8 and VR1."""

import argparse
import itertools
import sys

import numpy as np

COLUMNS = ("temp", "veb", "vgs8", "vr1")
PLAUSIBLE = {"veb": (0.3, 1.2), "vgs8": (0.1, 1.0), "vr1": (0.01, 0.2)}
T_LOW = -40.0
T_HIGH = 125.0
T_ROOM = 27.0


class FitError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise FitError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise FitError(f"{path} lacks column(s) {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number} is not numeric")
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    table = {name: data[:, header.index(name)] for name in COLUMNS}

    temp = table["temp"]
    if len(temp) < 5:
        raise FitError(f"{path} has {len(temp)} rows, at least 5 are needed")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a non-finite value")
    if np.any(np.diff(temp) <= 0):
        raise FitError(f"{path} temperatures do not rise monotonically")
    if temp[0] > T_LOW + 0.5 or temp[-1] < T_HIGH - 0.5:
        raise FitError(f"{path} spans {temp[0]:g} to {temp[-1]:g} C, not {T_LOW:g} to {T_HIGH:g} C")
    for name, (low, high) in PLAUSIBLE.items():
        values = table[name]
        if values.min() < low or values.max() > high:
            raise FitError(f"{path} {name} leaves {low:g} to {high:g} V, so the bias did not settle")
    return table


def bow(table, name):
    """What is left of a voltage once a straight line in VR1 is removed."""
    basis = np.column_stack([np.ones_like(table["vr1"]), table["vr1"]])
    coefficients, *_ = np.linalg.lstsq(basis, table[name], rcond=None)
    return table[name] - basis @ coefficients


def at_room(temp, values):
    return float(np.interp(T_ROOM, temp, values))


def box_tc(temp, vref):
    """Box-method TC in ppm/C against the 27 C value."""
    return (vref.max() - vref.min()) / at_room(temp, vref) / (temp[-1] - temp[0]) * 1e6


def fit_continuous(table, target):
    """Weights a, b, c of VREF = a VEB + b VGS8 + c VR1."""
    temp = table["temp"]
    bow_veb = bow(table, "veb")
    bow_vgs8 = bow(table, "vgs8")
    if np.dot(bow_vgs8, bow_vgs8) == 0 or np.dot(bow_veb, bow_vgs8) >= 0:
        raise FitError("the bows of VEB and VGS8 do not have opposite signs")

    # R3 against R2 so that the bows cancel
    ratio_nl = -np.dot(bow_veb, bow_vgs8) / np.dot(bow_vgs8, bow_vgs8)

    # PTAT weight for the linear term
    partial = table["veb"] + ratio_nl * table["vgs8"]
    centred_vr1 = table["vr1"] - table["vr1"].mean()
    ratio_ptat = -np.dot(partial - partial.mean(), centred_vr1) / np.dot(centred_vr1, centred_vr1)
    if ratio_ptat <= 0:
        raise FitError("the fitted PTAT weight is not positive")

    # R4 for the target at 27 C
    scale = target / at_room(temp, partial + ratio_ptat * table["vr1"])
    return scale, scale * ratio_nl, scale * ratio_ptat


def predict(table, weights):
    a, b, c = weights
    return a * table["veb"] + b * table["vgs8"] + c * table["vr1"]


def weights_of(design):
    """Weights from whole-unit counts: mirror units K and resistor units n."""
    k1, k2, k3, drive_ctat, drive_nl, n1, n2, n3, n4 = design
    return k1 * n4 / (drive_ctat * n2), k2 * n4 / (drive_nl * n3), k3 * n4 / n1


def round_design(table, weights, target, mirrors, drivers, r1_units, tolerance):
    """Whole-unit design closest to the continuous fit.

    R4 is rounded first, then R2 and R3 are searched near their refitted values
    in half units (two units in parallel give the half), keeping VREF at 27 C
    within the tolerance and taking the lowest box TC.
    """
    a, b, c = weights
    k1, k2, k3 = mirrors
    drive_ctat, drive_nl = drivers
    temp = table["temp"]
    best = None
    n4_ideal = c * r1_units / k3
    for n4 in np.arange(round(2 * n4_ideal) / 2 - 2, round(2 * n4_ideal) / 2 + 2.5, 0.5):
        if n4 <= 0:
            continue
        n2_ideal = k1 * n4 / (drive_ctat * a)
        n3_ideal = k2 * n4 / (drive_nl * b)
        n2_range = np.arange(round(2 * n2_ideal) / 2 - 3, round(2 * n2_ideal) / 2 + 3.5, 0.5)
        n3_range = np.arange(round(2 * n3_ideal) / 2 - 3, round(2 * n3_ideal) / 2 + 3.5, 0.5)
        for n2, n3 in itertools.product(n2_range, n3_range):
            if n2 <= 0 or n3 <= 0:
                continue
            design = (k1, k2, k3, drive_ctat, drive_nl, r1_units, n2, n3, n4)
            vref = predict(table, weights_of(design))
            error = abs(at_room(temp, vref) / target - 1)
            tc = box_tc(temp, vref)
            key = (error > tolerance, tc, error)
            if best is None or key < best[0]:
                best = (key, design)
    if best is None or best[0][0]:
        raise FitError(f"no whole-unit design keeps VREF within {tolerance:.2%} of {target} V")
    return best[1]


def design_with_r3(table, r3_units, target, mirrors, drivers, r1_units, tolerance):
    """Whole-unit design with R3 held, for when the nonlinear loop fixes R3.

    The bows of VEB and VGS8 trade against each other along a flat valley, so R3
    can be held where its loop wants it and R2 and R4 searched in half units.
    """
    k1, k2, k3 = mirrors
    drive_ctat, drive_nl = drivers
    temp = table["temp"]
    best = None
    for n4 in np.arange(0.5, 4.0 * r1_units * 10, 0.5):
        for n2 in np.arange(0.5, 400.0, 0.5):
            design = (k1, k2, k3, drive_ctat, drive_nl, r1_units, n2, r3_units, n4)
            vref = predict(table, weights_of(design))
            error = abs(at_room(temp, vref) / target - 1)
            if error > tolerance:
                continue
            key = (box_tc(temp, vref), error)
            if best is None or key < best[0]:
                best = (key, design)
    if best is None:
        raise FitError(f"no whole-unit design with R3 = {r3_units:g} units keeps VREF within {tolerance:.2%} of {target} V")
    return best[1]


def report(table, weights, design, unit_ohms, target):
    temp = table["temp"]
    lines = []
    vref = predict(table, weights)
    lines.append("Continuous fit")
    lines.append(f"  weights of VEB, VGS8 and VR1 = {weights[0]:.4f} {weights[1]:.4f} {weights[2]:.4f}")
    lines.append(f"  VREF(27 C) = {at_room(temp, vref):.5f} V, box TC = {box_tc(temp, vref):.2f} ppm/C")

    k1, k2, k3, drive_ctat, drive_nl, n1, n2, n3, n4 = design
    rounded = weights_of(design)
    vref = predict(table, rounded)
    lines.append("Whole-unit design")
    lines.append(f"  K1 K2 K3 = {k1} {k2} {k3}, CTAT and nonlinear drivers = {drive_ctat} {drive_nl} units")
    for name, units in (("R1", n1), ("R2", n2), ("R3", n3), ("R4", n4)):
        lines.append(f"  {name} = {units:g} units ({units * unit_ohms / 1e3:.1f} kOhm at 27 C)")
    lines.append(f"  weights = {rounded[0]:.4f} {rounded[1]:.4f} {rounded[2]:.4f}")
    for name, weight in zip(("VEB", "VGS8", "VR1"), rounded):
        share = weight * at_room(temp, table[name.lower()])
        lines.append(f"  {name} term at 27 C = {share:.4f} V")
    lines.append(f"  VREF(-40, 27, 125 C) = {vref[0]:.5f} {at_room(temp, vref):.5f} {vref[-1]:.5f} V")
    lines.append(f"  predicted box TC = {box_tc(temp, vref):.2f} ppm/C")
    lines.append(f"  VREF(27 C) error = {(at_room(temp, vref) / target - 1) * 100:+.3f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="output of benches/weights.sp (temp veb vgs8 vr1)")
    parser.add_argument("--target", type=float, default=1.000, help="VREF at 27 C in volts")
    parser.add_argument("--mirrors", type=int, nargs=3, default=(1, 1, 1), metavar=("K1", "K2", "K3"))
    parser.add_argument("--drivers", type=int, nargs=2, default=(2, 1), metavar=("CTAT", "NL"),
                        help="unit PMOS devices that carry the R2 and R3 currents")
    parser.add_argument("--r1-units", type=int, default=10)
    parser.add_argument("--unit-ohms", type=float, default=6876.0, help="one resistor unit at 27 C")
    parser.add_argument("--r3-units", type=float, help="hold R3 at this many units and search R2 and R4")
    parser.add_argument("--tolerance", type=float, default=0.003, help="allowed VREF(27 C) error, relative")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        weights = fit_continuous(table, args.target)
        if args.r3_units:
            design = design_with_r3(table, args.r3_units, args.target, args.mirrors, args.drivers,
                                    args.r1_units, args.tolerance)
        else:
            design = round_design(table, weights, args.target, args.mirrors, args.drivers,
                                  args.r1_units, args.tolerance)
    except FitError as error:
        print(f"fit_weights: {error}", file=sys.stderr)
        return 1
    print(report(table, weights, design, args.unit_ohms, args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
