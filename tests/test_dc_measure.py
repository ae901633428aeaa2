import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dc_measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dc_measure.py"
TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]


def parabola(t, top=1.0, bow_mv=2.0):
    """VREF with its peak at 50 C and the cold end bow_mv below it."""
    return top - bow_mv * 1e-3 * ((t - 50.0) / 90.0) ** 2


def write_points(folder, temp_curve, supply_curve, raw=0.98, calibrated=1.001, residual=-0.2e-3, code=33, done=1.8,
                 error_curve=None, held=None):
    lines = [f"raw 27 {raw}", f"raw_code 27 32", f"calibrated 27 {calibrated}", f"residual 27 {residual}", f"code 27 {code}",
             f"done_level 27 {done}"]
    lines += [f"temp {t} {v:.9f}" for t, v in temp_curve]
    lines += [f"supply {s} {v:.9f}" for s, v in supply_curve]
    lines += [f"temp_code {t} {code if held is None else held(t)}" for t, _ in temp_curve]
    lines += [f"supply_code {s} {code}" for s, _ in supply_curve]
    if error_curve is None:
        error_curve = [(t, 1e-4 + 2e-6 * (t - 27)) for t in TEMPS]
    lines += [f"error {t} {v:.9g}" for t, v in error_curve]
    path = Path(folder) / "dc_points.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_box_tc_of_known_bow():
    # 2 mV over 165 C at about 1 V is 12.1 ppm/C
    curve = [(t, parabola(t)) for t in TEMPS]
    reference = parabola(27)
    assert dc_measure.box_tc_ppm(curve) == pytest.approx(2e-3 / (reference * 165) * 1e6, rel=1e-6)
    assert 11.5 < dc_measure.box_tc_ppm(curve) < 12.5


def test_box_tc_of_a_line_takes_both_ends():
    rising = [(t, 1.0 + 10e-6 * t) for t in TEMPS]
    falling = [(t, 1.0 - 10e-6 * t) for t in TEMPS]
    assert dc_measure.box_tc_ppm(rising) == pytest.approx(10.0, rel=1e-2)
    assert dc_measure.box_tc_ppm(falling) == pytest.approx(10.0, rel=1e-2)


def test_box_tc_needs_the_whole_range():
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.box_tc_ppm([(t, 1.0) for t in TEMPS if t < 120])
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.box_tc_ppm([(t, 1.0) for t in TEMPS if t > -30])


def test_slope_of_a_line_keeps_its_sign():
    # 10 uV/C on 1 V is 10 ppm/C
    rising = [(t, 1.0 + 10e-6 * (t - 27)) for t in TEMPS]
    falling = [(t, 1.0 - 10e-6 * (t - 27)) for t in TEMPS]
    assert dc_measure.slope_ppm(rising) == pytest.approx(10.0, rel=1e-6)
    assert dc_measure.slope_ppm(falling) == pytest.approx(-10.0, rel=1e-6)


def test_slope_of_a_symmetric_bow_is_zero():
    # a parabola centred in the span has no linear part, though its box TC does not vanish
    centred = [(t, 1.0 - 1e-3 * ((t - 42.5) / 82.5) ** 2) for t in TEMPS + [42.5 - (t - 42.5) for t in TEMPS]]
    assert dc_measure.slope_ppm(centred) == pytest.approx(0.0, abs=1e-6)
    assert dc_measure.box_tc_ppm(centred) > 5


def test_slope_is_referred_to_the_27_c_value():
    half = [(t, 0.5 + 5e-6 * (t - 27)) for t in TEMPS]
    assert dc_measure.slope_ppm(half) == pytest.approx(10.0, rel=1e-6)


def test_slope_needs_the_whole_range():
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.slope_ppm([(t, 1.0) for t in TEMPS if t < 120])
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.slope_ppm([(-40, 1.0), (125, 1.0)])


def test_supply_rejection_known_and_in_both_orders():
    # 3.6 mV over 0.36 V is 40 dB, whichever way VREF moves
    up = [(1.62, 1.0), (1.8, 1.0018), (1.98, 1.0036)]
    down = [(1.62, 1.0036), (1.8, 1.0018), (1.98, 1.0)]
    assert dc_measure.supply_rejection_db(up) == pytest.approx(40.0, abs=1e-6)
    assert dc_measure.supply_rejection_db(down) == pytest.approx(40.0, abs=1e-6)


def test_supply_rejection_takes_the_widest_change():
    bump = [(1.62, 1.0), (1.8, 1.0036), (1.98, 1.0)]
    assert dc_measure.supply_rejection_db(bump) == pytest.approx(40.0, abs=1e-6)


def test_flat_supply_curve_is_not_infinite_rejection():
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.supply_rejection_db([(1.62, 1.0), (1.98, 1.0)])


def test_script_prints_figures(tmp_path):
    write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(values["psrr_db"]) == pytest.approx(60.0, abs=1e-3)
    assert float(values["residual_mv"]) == pytest.approx(0.2)
    assert float(values["vref27_raw_v"]) == pytest.approx(0.98)
    assert float(values["vref27_v"]) == pytest.approx(1.001)
    assert math.isclose(float(values["tc_ppm"]), 12.12, abs_tol=0.05)
    assert float(values["slope_ppm"]) > 0
    assert float(values["trim_drift_mv"]) == pytest.approx(0.33)


def test_drift_needs_the_whole_range():
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.drift_mv([(t, 0.0) for t in TEMPS if t < 110])


def test_script_fails_without_input_error_points(tmp_path):
    path = write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("error")) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_script_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("garbage", ["temp 27 nan", "temp 27", "temp x 1.0", "calibrated 27 1.0 extra"])
def test_script_fails_on_garbled_line(tmp_path, garbage):
    path = write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    path.write_text(path.read_text() + garbage + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_without_calibrated_point(tmp_path):
    path = write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("calibrated")))
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0


def test_script_fails_when_the_controller_did_not_finish(tmp_path):
    write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)], code=0, done=0.0)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "CAL_DONE" in result.stderr


def test_hot_rise_sign_and_size():
    # 1.5 mV up from 95 to 125 C, then the same curve falling
    rising = [(t, 1.0 + (1.5e-3 if t == 125 else 0.0)) for t in TEMPS]
    falling = [(t, 1.0 - (1.5e-3 if t == 125 else 0.0)) for t in TEMPS]
    assert dc_measure.hot_rise_mv(rising) == pytest.approx(1.5, abs=1e-9)
    assert dc_measure.hot_rise_mv(falling) == pytest.approx(-1.5, abs=1e-9)


def test_hot_rise_reads_95_not_110():
    curve = [(t, 1.0 + {95: 0.2e-3, 110: 0.9e-3, 125: 1.0e-3}.get(t, 0.0)) for t in TEMPS]
    assert dc_measure.hot_rise_mv(curve) == pytest.approx(0.8, abs=1e-9)


def test_hot_rise_needs_both_points():
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.hot_rise_mv([(t, 1.0) for t in TEMPS if t != 95])
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.hot_rise_mv([(t, 1.0) for t in TEMPS if t != 125])


def test_script_fails_when_a_latch_lost_its_code(tmp_path):
    write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)],
                 held=lambda t: 32 if t == 125 else 33)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "125" in result.stderr


@pytest.mark.parametrize("dropped", ["raw_code", "supply_code 1.98", "temp_code -40"])
def test_script_fails_without_a_held_code(tmp_path, dropped):
    path = write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(dropped)) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_raw_run_must_hold_mid_scale(tmp_path):
    path = write_points(tmp_path, [(t, parabola(t)) for t in TEMPS], [(1.62, 1.0), (1.98, 1.00036)])
    path.write_text(path.read_text().replace("raw_code 27 32", "raw_code 27 0"))
    with pytest.raises(dc_measure.MeasureError):
        dc_measure.figures(dc_measure.read_points(path))
