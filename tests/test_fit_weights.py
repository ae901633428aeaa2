import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit_weights  # noqa: E402

SCRIPT = ROOT / "scripts" / "fit_weights.py"
WEIGHTS = (0.5, 0.45, 6.0)


def synthetic(weights=WEIGHTS):
    """Voltages whose exact flat combination is known.

    VEB and VGS8 carry opposite T ln(T) bows, and VR1 is exactly PTAT, so the
    given weights sum them to a constant.
    """
    temp = np.arange(-40.0, 126.0, 5.0)
    kelvin = temp + 273.15
    vr1 = 0.066 * kelvin / 300.15
    shape = kelvin * np.log(kelvin / 300.15) - (kelvin - 300.15)
    veb = 1.20 - 1.6e-3 * kelvin + 3e-4 * shape
    a, b, c = weights
    vgs8 = (-a * (3e-4 * shape)) / b + 0.75 - 0.8e-3 * kelvin
    total = a * veb + b * vgs8 + c * vr1
    slope = np.polyfit(kelvin, total, 1)[0]
    vgs8 = vgs8 - slope * kelvin / b
    total = a * veb + b * vgs8 + c * vr1
    vgs8 = vgs8 + (1.0 - total.mean()) / b
    return {"temp": temp, "veb": veb, "vgs8": vgs8, "vr1": vr1}


def write(path, table):
    rows = ["temp veb vgs8 vr1"]
    rows += [f"{t:g} {e:.9f} {g:.9f} {r:.9f}" for t, e, g, r in
             zip(table["temp"], table["veb"], table["vgs8"], table["vr1"])]
    path.write_text("\n".join(rows) + "\n")


def test_synthetic_weights_are_recovered():
    table = synthetic()
    flat = WEIGHTS[0] * table["veb"] + WEIGHTS[1] * table["vgs8"] + WEIGHTS[2] * table["vr1"]
    assert np.ptp(flat) < 1e-9
    a, b, c = fit_weights.fit_continuous(table, target=1.0)
    assert a == pytest.approx(WEIGHTS[0], rel=1e-3)
    assert b == pytest.approx(WEIGHTS[1], rel=1e-3)
    assert c == pytest.approx(WEIGHTS[2], rel=1e-3)


def test_target_scales_every_weight():
    table = synthetic()
    low = fit_weights.fit_continuous(table, target=1.0)
    high = fit_weights.fit_continuous(table, target=1.2)
    assert np.allclose(np.array(high) / np.array(low), 1.2, rtol=1e-6)


def test_swapped_bow_is_rejected():
    table = synthetic()
    table["vgs8"] = 2 * table["vgs8"].mean() - table["vgs8"]
    with pytest.raises(fit_weights.FitError, match="opposite signs"):
        fit_weights.fit_continuous(table, target=1.0)


def test_box_tc_of_known_signal():
    temp = np.array([-40.0, 27.0, 125.0])
    vref = np.array([1.0, 1.0, 1.00165])
    assert fit_weights.box_tc(temp, vref) == pytest.approx(10.0, rel=1e-6)
    assert fit_weights.box_tc(temp, vref[::-1]) == pytest.approx(10.0, rel=1e-6)


def test_whole_unit_design_is_close(tmp_path):
    table = synthetic()
    weights = fit_weights.fit_continuous(table, target=1.0)
    design = fit_weights.round_design(table, weights, 1.0, (1, 1, 1), (1, 2), 10, 0.003)
    rounded = fit_weights.weights_of(design)
    assert np.allclose(rounded, WEIGHTS, rtol=0.03)
    assert all(2 * units == int(2 * units) for units in design[5:])
    vref = fit_weights.predict(table, rounded)
    assert abs(fit_weights.at_room(table["temp"], vref) - 1.0) < 0.003


def test_script_prints_fit(tmp_path):
    path = tmp_path / "weights.txt"
    write(path, synthetic())
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "predicted box TC" in result.stdout
    assert "R4 =" in result.stdout


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "empty"),
    ("temp veb vr1\n-40 0.8 0.05\n", "lacks column"),
    ("temp veb vgs8 vr1\n-40 0.8 0.5\n", "fields"),
    ("temp veb vgs8 vr1\n-40 0.8 x 0.05\n", "not numeric"),
    ("temp veb vgs8 vr1\n" + "".join(f"{t} 0.8 0.5 0.05\n" for t in range(-40, 30, 10)), "spans"),
    ("temp veb vgs8 vr1\n" + "".join(f"{t} 1e-60 0.5 0.05\n" for t in range(-40, 130, 15)), "did not settle"),
])
def test_bad_input_fails(tmp_path, content, message):
    path = tmp_path / "weights.txt"
    if content is not None:
        path.write_text(content)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr


def test_held_r3_finds_the_whole_unit_design():
    # weights 0.5, 0.45, 6.0 are exactly R2 = 60, R3 = 133.333 and R4 = 60 units
    # with two CTAT driver units; hold R3 there and R2 and R4 must come back
    table = synthetic()
    design = fit_weights.design_with_r3(table, 60 / 0.45, 1.0, (1, 1, 1), (2, 1), 10, 0.003)
    assert design[6] == pytest.approx(60.0)
    assert design[8] == pytest.approx(60.0)


def test_held_r3_fails_when_the_level_is_out_of_reach():
    table = synthetic()
    with pytest.raises(fit_weights.FitError):
        fit_weights.design_with_r3(table, 60 / 0.45, 1000.0, (1, 1, 1), (2, 1), 10, 0.003)
