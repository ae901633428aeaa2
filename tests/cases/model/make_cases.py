#!/usr/bin/env python3
"""Writes the block tables of the model testbench's tests from known parameters."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMPS = np.arange(-40, 126, 15, dtype=float)
HEADER = "temp vr1 error vbe vgs8 w_ptat w_ctat w_nl step dvgs_slope"


def good_rows():
    kelvin = TEMPS + 273.15
    ratio = kelvin / 300.15
    ut = 8.617333262e-5 * kelvin
    slope_factor = 1.25 + 2e-4 * (TEMPS - 27)
    error = -1e-3 + 1e-6 * (TEMPS - 27)
    vr1 = slope_factor * ut * np.log(8) - error
    vbe = 1.15 - (1.15 - 0.74) * ratio - 4.0 * ut * np.log(ratio)
    vgs8 = 0.75 - (0.75 - 0.45) * ratio + 1.0 * ut * np.log(ratio)
    rows = []
    for k, celsius in enumerate(TEMPS):
        rows.append(f"{int(celsius)} {vr1[k]:.9g} {error[k]:.9g} {vbe[k]:.9g} {vgs8[k]:.9g} 6.1 0.47 0.56 "
                    "0.00055 -0.014")
    return rows


def bias_rows():
    """pnp and M8 at 27 C at two biases a factor 1.1 apart, slopes 1.05 and 1.5."""
    ut = 8.617333262e-5 * 300.15
    return [f"27 0.74 {0.74 + 1.05 * ut * np.log(1.1):.9g} 0.45 {0.45 + 1.5 * ut * np.log(1.1):.9g}"]


def main():
    rows = good_rows()
    (HERE / "blocks_good.txt").write_text("\n".join([HEADER] + rows) + "\n")
    (HERE / "bias_good.txt").write_text("\n".join(["temp vbe_low vbe_high vgs8_low vgs8_high"] + bias_rows()) + "\n")

    garbled = list(rows)
    garbled[1] = garbled[1].replace(" 6.1 ", " 6.1x ", 1)
    (HERE / "blocks_garbled.txt").write_text("\n".join([HEADER] + garbled) + "\n")

    (HERE / "blocks_short.txt").write_text("\n".join([HEADER] + rows[:7]) + "\n")

    # the -40 C pnp voltage far above its window, as from a loop in its other state
    off_state = list(rows)
    fields = off_state[0].split()
    fields[3] = "1.4"
    off_state[0] = " ".join(fields)
    (HERE / "blocks_off_state.txt").write_text("\n".join([HEADER] + off_state) + "\n")


if __name__ == "__main__":
    main()
