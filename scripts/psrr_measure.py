#!/usr/bin/env python3
"""Supply rejection of one mismatch sample from the points that the psrr_samples deck writes."""

import os
import sys
from pathlib import Path

from dc_measure import MeasureError, curve, read_points, single, supply_rejection_db


def check_codes(points, kind, code_kind, expected=None):
    """Each run's read-back code must be its own (expected=None) or the chosen one."""
    codes = dict(curve(points, code_kind))
    for x, _ in curve(points, kind):
        if x not in codes:
            raise MeasureError(f"no '{code_kind}' point at {x:g}")
        wanted = x if expected is None else expected
        if codes[x] != wanted:
            raise MeasureError(f"the latches held code {codes[x]:g} in the {kind} run at {x:g}, not {wanted:g}")


def figures(points):
    errors = dict(curve(points, "error"))
    check_codes(points, "error", "error_code")
    code = single(points, "code")
    if code not in errors:
        raise MeasureError(f"code {code:g} was chosen but its input error was never read")

    # The chosen code must be the nearest one, so no neighbour that was read may beat it.
    for neighbour in (code - 1, code + 1):
        if neighbour in errors and abs(errors[neighbour]) < abs(errors[code]):
            raise MeasureError(f"code {neighbour:g} has a smaller input error than the chosen code {code:g}")

    check_codes(points, "supply", "supply_code", expected=code)
    return {
        "psrr_db": supply_rejection_db(curve(points, "supply")),
        "code": code,
        "residual_mv": abs(errors[code]) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_points(folder / "psrr_points.txt"))
    except MeasureError as error:
        print(f"psrr_measure: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
