import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dc_measure  # noqa: E402
import psrr_measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "psrr_measure.py"
STEP_V = 0.5e-3  # input error per code


def search_points(zero_at=33.7, chosen=34, low=0.99, high=0.99036, held=None):
    """Points of a search on an error that rises STEP_V a code and crosses zero at zero_at."""
    lines, kept = [], 0
    for bit in (32, 16, 8, 4, 2, 1):
        trial = kept + bit
        error = (trial - zero_at) * STEP_V
        lines += [f"error {trial} {error:.9g}", f"error_code {trial} {trial}"]
        if error <= 0:
            kept = trial
    if kept == 0:
        lines += [f"error 0 {-zero_at * STEP_V:.9g}", "error_code 0 0"]
    lines.append(f"code 0 {chosen}")
    lines += [f"supply 1.62 {low}", f"supply_code 1.62 {chosen if held is None else held}"]
    lines += [f"supply 1.98 {high}", f"supply_code 1.98 {chosen}"]
    return lines


def run(tmp_path, lines):
    (tmp_path / "psrr_points.txt").write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)


def test_known_rejection_and_residual(tmp_path):
    # 0.36 mV over 0.36 V is 60 dB; code 34 lies 0.3 codes from the zero
    result = run(tmp_path, search_points())
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(values["psrr_db"]) == pytest.approx(60.0, abs=1e-3)
    assert float(values["code"]) == 34
    assert float(values["residual_mv"]) == pytest.approx(0.15, abs=1e-6)


def test_rejection_either_way_round(tmp_path):
    # 3.6 mV over 0.36 V is 40 dB, whether VREF rises or falls with the supply
    for low, high in ((1.0, 1.0036), (1.0036, 1.0)):
        result = run(tmp_path, search_points(low=low, high=high))
        assert result.returncode == 0, result.stderr
        assert "psrr_db = 40" in result.stdout


def test_code_further_from_zero_fails(tmp_path):
    # the zero lies at 33.7, so 33 is further off than 34 and must not be chosen
    result = run(tmp_path, search_points(chosen=33))
    assert result.returncode != 0
    assert "smaller input error" in result.stderr


def test_nearest_code_below_the_zero_passes(tmp_path):
    result = run(tmp_path, search_points(zero_at=33.2, chosen=33))
    assert result.returncode == 0, result.stderr


def test_search_that_kept_nothing_reads_code_0(tmp_path):
    result = run(tmp_path, search_points(zero_at=0.3, chosen=0))
    assert result.returncode == 0, result.stderr
    assert "code = 0" in result.stdout


def test_latch_that_lost_its_code_fails(tmp_path):
    result = run(tmp_path, search_points(held=32))
    assert result.returncode != 0
    assert "1.62" in result.stderr


def test_chosen_code_never_read_fails(tmp_path):
    result = run(tmp_path, search_points(chosen=50))
    assert result.returncode != 0


def test_one_supply_end_missing_fails(tmp_path):
    lines = [line for line in search_points() if not line.startswith("supply 1.98")]
    assert run(tmp_path, lines).returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("garbage", ["error 34", "supply 1.98 nan", "code x 34"])
def test_garbled_line_fails(tmp_path, garbage):
    result = run(tmp_path, search_points() + [garbage])
    assert result.returncode != 0
    assert result.stdout == ""


def test_figures_from_points():
    points = {}
    for line in search_points():
        kind, x, value = line.split()
        points.setdefault(kind, []).append((float(x), float(value)))
    values = psrr_measure.figures(points)
    assert values["code"] == 34


def test_search_run_on_another_code_fails(tmp_path):
    lines = [line.replace("error_code 40 40", "error_code 40 41") for line in search_points()]
    result = run(tmp_path, lines)
    assert result.returncode != 0
    assert "40" in result.stderr
