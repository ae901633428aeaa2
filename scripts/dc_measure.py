#!/usr/bin/env python3
"""Figures of the dc bench from the points that its deck writes."""

import math
import os
import sys
from pathlib import Path

SPAN_C = (-40.0, 125.0)
SUPPLY_V = (1.62, 1.98)
DONE_LEVEL_V = 0.8  # half the lowest supply
MID_SCALE = 32


class MeasureError(Exception):
    pass


def read_points(path):
    """Lines of 'kind x value'; returns {kind: [(x, value), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise MeasureError(f"{path}:{number}: expected 'kind x value', got {line!r}")
        try:
            x, value = float(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not a finite number in {line!r}")
        points.setdefault(words[0], []).append((x, value))
    return points


def box_tc_ppm(curve, span=SPAN_C):
    """Box-method TC: (max - min) / (value at the reference temperature x span) in ppm/C."""
    temps = [t for t, _ in curve]
    if min(temps) > span[0] or max(temps) < span[1]:
        raise MeasureError(f"the sweep covers {min(temps):g} to {max(temps):g} C, not {span[0]:g} to {span[1]:g} C")
    inside = [v for t, v in curve if span[0] <= t <= span[1]]
    reference = min(curve, key=lambda point: abs(point[0] - 27.0))[1]
    if reference <= 0:
        raise MeasureError(f"reference value {reference:g} is not positive")
    return (max(inside) - min(inside)) / (reference * (span[1] - span[0])) * 1e6


def slope_ppm(curve, span=SPAN_C):
    """Least-squares slope of the curve over the span, in ppm/C of the value at the reference temperature."""
    temps = [t for t, _ in curve]
    if min(temps) > span[0] or max(temps) < span[1]:
        raise MeasureError(f"the sweep covers {min(temps):g} to {max(temps):g} C, not {span[0]:g} to {span[1]:g} C")
    inside = [(t, v) for t, v in curve if span[0] <= t <= span[1]]
    if len({t for t, _ in inside}) < 3:
        raise MeasureError("a slope needs at least three temperatures")
    reference = min(curve, key=lambda point: abs(point[0] - 27.0))[1]
    if reference <= 0:
        raise MeasureError(f"reference value {reference:g} is not positive")
    mean_t = sum(t for t, _ in inside) / len(inside)
    mean_v = sum(v for _, v in inside) / len(inside)
    spread = sum((t - mean_t) ** 2 for t, _ in inside)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in inside) / spread
    return slope / reference * 1e6


def supply_rejection_db(curve, span=SUPPLY_V):
    """DC rejection from the widest VREF change over the supply range."""
    supplies = [s for s, _ in curve]
    if min(supplies) > span[0] + 1e-9 or max(supplies) < span[1] - 1e-9:
        raise MeasureError(f"the sweep covers {min(supplies):g} to {max(supplies):g} V, not {span[0]:g} to {span[1]:g} V")
    inside = [v for s, v in curve if span[0] - 1e-9 <= s <= span[1] + 1e-9]
    change = max(inside) - min(inside)
    if change <= 0:
        raise MeasureError("VREF did not move at all over the supply range, so the sweep did not run")
    return 20 * math.log10((span[1] - span[0]) / change)


def drift_mv(curve, span=SPAN_C):
    """Peak-to-peak change of the held code's input error over the span, in mV."""
    temps = [t for t, _ in curve]
    if min(temps) > span[0] or max(temps) < span[1]:
        raise MeasureError(f"the input error covers {min(temps):g} to {max(temps):g} C, not {span[0]:g} to {span[1]:g} C")
    inside = [v for t, v in curve if span[0] <= t <= span[1]]
    return (max(inside) - min(inside)) * 1e3


def hot_rise_mv(curve, cool=95.0, hot=125.0):
    """VREF at the hot end against 95 C, in mV; both points must be in the sweep."""
    values = dict(curve)
    for temp in (cool, hot):
        if temp not in values:
            raise MeasureError(f"no point at {temp:g} C")
    return (values[hot] - values[cool]) * 1e3


def curve(points, kind):
    values = points.get(kind)
    if not values:
        raise MeasureError(f"no '{kind}' point")
    return values


def single(points, kind):
    values = curve(points, kind)
    if len(values) != 1:
        raise MeasureError(f"{len(values)} '{kind}' points, expected one")
    return values[0][1]


def check_held(points, kind, swept, expected):
    """Every held-code run must end on its own code, one code point for each swept point."""
    codes = dict(curve(points, kind))
    for x, _ in curve(points, swept):
        if x not in codes:
            raise MeasureError(f"no '{kind}' point at {x:g}")
        if codes[x] != expected:
            raise MeasureError(f"the latches held code {codes[x]:g} at {swept} {x:g}, not {expected:g}")


def figures(points):
    # A controller that never ran leaves TRIM at 000000, which can still look like a code.
    done = single(points, "done_level")
    if done < DONE_LEVEL_V:
        raise MeasureError(f"CAL_DONE is {done:g} V after the search, so the controller did not finish")

    # The held runs are short, so a latch that lost its code would barely move VREF yet.
    code = single(points, "code")
    check_held(points, "raw_code", "raw", MID_SCALE)
    check_held(points, "temp_code", "temp", code)
    check_held(points, "supply_code", "supply", code)

    return {
        "vref27_raw_v": single(points, "raw"),
        "vref27_v": single(points, "calibrated"),
        "residual_mv": abs(single(points, "residual")) * 1e3,
        "code": code,
        "tc_ppm": box_tc_ppm(curve(points, "temp")),
        "hot_rise_mv": hot_rise_mv(curve(points, "temp")),
        "slope_ppm": slope_ppm(curve(points, "temp")),
        "trim_drift_mv": drift_mv(curve(points, "error")),
        "psrr_db": supply_rejection_db(curve(points, "supply")),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_points(folder / "dc_points.txt"))
    except MeasureError as error:
        print(f"dc_measure: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
