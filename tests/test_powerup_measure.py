import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "powerup_measure.py"

spec = importlib.util.spec_from_file_location("powerup_measure", SCRIPT)
powerup_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup_measure)

STEP = 0.05e-6
RAMP = 10e-6
RAMP_END = 1.8
CROSSING = RAMP * 1.62 / RAMP_END  # 9 us
END = CROSSING + 300e-6
CAL_RISE = CROSSING + 34e-6
CAL_FALL = CAL_RISE + 68e-6
TRIAL = CAL_RISE + 2e-6


# WAVEFORM BUILDERS
def waveforms(vdd_final=RAMP_END, ramp=RAMP, end=END, searched=0b100110, latched=0b100110):
    time = np.arange(0.0, end + STEP / 2, STEP)
    vdd = np.minimum(time / ramp, 1.0) * vdd_final
    high = np.where(time > end - 200e-6, vdd_final, 0.0)
    data = {
        "time": time,
        "vdd": vdd,
        "vref": np.full_like(time, 1.0),
        "idd": np.full_like(time, 25e-6),
        "cal_done": high,
        "cal": np.where((time > CAL_RISE) & (time < CAL_FALL), vdd_final, 0.0),
        "iref": np.full_like(time, 1e-6),
    }
    for bit in range(6):
        data[f"trim{bit}"] = high * ((searched >> bit) & 1)
        data[f"latch{bit}"] = high * ((latched >> bit) & 1)
    # the first trial bit, five cycles long
    trial = (time > TRIAL) & (time < TRIAL + 5e-6)
    data["trim5"] = np.where(trial, vdd_final, data["trim5"])
    return data


def write(folder, data, columns=None):
    names = columns or list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(folder / "powerup.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def exponential_tail(data, start, size, tau):
    time = data["time"]
    data["vref"] = np.where(time < start, 0.0, 1.0 + size * np.exp(-(time - start) / tau))


# KNOWN ANSWERS
def test_known_settling_and_final_value(tmp_path):
    data = waveforms()
    exponential_tail(data, 40e-6, 0.01, 10e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    # 1% tail decays to 0.2% after 10 us x ln 5, counted from the 9 us crossing
    assert figures["settle_us"] == pytest.approx(40 + 10 * np.log(5) - 9, abs=0.1)
    assert figures["vref_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(25.0, abs=0.01)
    assert figures["latch_error_lsb"] == 0


def test_crossing_at_final_value_for_low_supply(tmp_path):
    data = waveforms(vdd_final=1.62, end=RAMP + 300e-6)
    exponential_tail(data, 40e-6, 0.01, 10e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(40 + 10 * np.log(5) - 10, abs=0.1)


def test_undershoot_counts_like_overshoot(tmp_path):
    data = waveforms()
    exponential_tail(data, 40e-6, -0.01, 10e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(40 + 10 * np.log(5) - 9, abs=0.1)


def test_current_uses_last_10_us(tmp_path):
    data = waveforms()
    data["idd"] = np.where(data["time"] > END - 10e-6, 35e-6, 25e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(35.0, abs=0.1)


def test_final_value_uses_last_20_us(tmp_path):
    data = waveforms()
    data["vref"] = np.where(data["time"] > END - 20e-6 - STEP, 1.0, 0.9)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vref_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(END * 1e6 - 20 - 9, abs=0.1)


# LAST EXCURSION WINS
@pytest.mark.parametrize("first, second", [(0.05, 0.004), (0.004, 0.05)])
def test_last_excursion_sets_settling(tmp_path, first, second):
    data = waveforms()
    time = data["time"]
    vref = np.full_like(time, 1.0)
    vref[(time > 30e-6) & (time < 35e-6)] += first
    vref[(time > 80e-6) & (time < 85e-6)] += second
    data["vref"] = vref
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(85 - 9, abs=0.1)


# LATCHED CODE
@pytest.mark.parametrize(
    "searched, latched, error",
    [(0b100110, 0b100011, 3), (0b100011, 0b100110, 3), (0b000110, 0b100110, 32), (0b100110, 0b100111, 1)],
)
def test_latch_error(tmp_path, searched, latched, error):
    write(tmp_path, waveforms(searched=searched, latched=latched))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["latch_error_lsb"] == error


# FAILURES
@pytest.mark.parametrize("change, passes", [(0.4e-3, True), (0.6e-3, False), (-0.6e-3, False)])
def test_drift_limit(tmp_path, change, passes):
    data = waveforms()
    data["vref"] = 1.0 + change * (data["time"] - END + 20e-6) / 20e-6
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert (code == 0) == passes
    assert bool(figures) == passes


def test_small_ripple_passes(tmp_path):
    data = waveforms()
    data["vref"] = 1.0 + 1e-4 * np.sin(2 * np.pi * data["time"] / 1e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vref_v"] == pytest.approx(1.0, abs=1e-5)


def test_calibration_not_done_fails(tmp_path):
    data = waveforms()
    data["cal_done"] = np.zeros_like(data["time"])
    write(tmp_path, data)
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_column_fails(tmp_path):
    data = waveforms()
    write(tmp_path, data, columns=[name for name in data if name != "latch3"])
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_value_fails(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / "powerup.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_truncated_row_fails(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / "powerup.txt"
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    code, _ = run(tmp_path)
    assert code != 0


def test_short_run_fails(tmp_path):
    write(tmp_path, waveforms(end=20e-6))
    code, _ = run(tmp_path)
    assert code != 0


# DAC REFERENCE AT THE START OF THE SEARCH
@pytest.mark.parametrize("sign", [1, -1])
def test_reference_error_at_search_start(tmp_path, sign):
    # 5% away 20 us before the first trial, decaying with 10 us, averaged over the microsecond before it
    data = waveforms()
    time = data["time"]
    begin = TRIAL - 20e-6
    data["iref"] = np.where(time < begin, 0.0, 1e-6 * (1 + sign * 0.05 * np.exp(-(time - begin) / 10e-6)))
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["iref_start_error_pct"] == pytest.approx(5 * 10 * (np.exp(-1.9) - np.exp(-2.0)), abs=0.01)


def test_reference_error_skips_the_kick_where_cal_rises(tmp_path):
    # a 3% dip for 0.3 us at the CAL edge is not the reference the search uses
    data = waveforms()
    time = data["time"]
    data["iref"] = np.where((time > CAL_RISE) & (time < CAL_RISE + 0.3e-6), 0.97e-6, 1e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["iref_start_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_reference_error_takes_the_held_value_as_final(tmp_path):
    # a code that moves the current after the release must not count
    data = waveforms()
    data["iref"] = np.where(data["time"] > CAL_FALL, 1.2e-6, 1e-6)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["iref_start_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("signal", ["cal", "trim5"])
def test_search_that_never_starts_fails(tmp_path, signal):
    data = waveforms()
    if signal == "cal":
        data["cal"] = np.zeros_like(data["time"])
    else:
        data["trim5"] = np.where(data["time"] < CAL_FALL + 1e-6, 0.0, data["trim5"])
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code != 0
    assert "iref_start_error_pct" not in figures


def test_missing_reference_column_fails(tmp_path):
    data = waveforms()
    write(tmp_path, data, columns=[name for name in data if name != "iref"])
    code, _ = run(tmp_path)
    assert code != 0
