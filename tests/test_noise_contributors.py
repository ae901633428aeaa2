import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_contributors.py"

spec = importlib.util.spec_from_file_location("noise_contributors", SCRIPT)
noise_contributors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_contributors)


# RAW FILE BUILDER
def write_raw(path, vectors, values=None):
    names = list(vectors)
    values = list(vectors.values()) if values is None else values
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]:.6e}")
    lines += [f"\t{value:.6e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


SINK = "m.xdut.xcore.xamp.xmsp1.msky130_fd_pr__nfet_01v8"
PAIR = "m.xdut.xcore.xptat.x5.msky130_fd_pr__nfet_01v8"
VECTORS = {
    "onoise_total": 50e-6,
    "inoise_total": 1e-3,
    f"onoise_total.{SINK}": 40e-6,
    f"onoise_total.{SINK}.1overf": 40e-6,
    f"onoise_total.{SINK}.id": 1e-7,
    f"onoise_total.{PAIR}": 30e-6,
    f"onoise_total.{PAIR}.1overf": 30e-6,
}


# RANKING
def test_ranks_devices_and_skips_generators():
    total, ranked = noise_contributors.contributors(VECTORS)
    assert total == pytest.approx(50e-6)
    assert [name for name, _ in ranked] == [SINK, PAIR]


def test_prints_shares_without_figures(tmp_path):
    write_raw(tmp_path / "noise2.raw", VECTORS)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "m.xdut.xcore.xamp.xmsp1  40.00 uVrms  64.0%" in result.stdout
    assert "=" not in result.stdout


# FAILURES
def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_ragged_file_fails(tmp_path):
    write_raw(tmp_path / "noise2.raw", VECTORS, values=[50e-6, 1e-3])
    assert run(tmp_path).returncode != 0


def test_no_total_fails(tmp_path):
    write_raw(tmp_path / "noise2.raw", {f"onoise_total.{SINK}": 40e-6})
    assert run(tmp_path).returncode != 0
