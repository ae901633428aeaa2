import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sensitivity  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sensitivity.py"

CELLS = """* cells
.subckt eurvane_sum VDD VSS pg_ptat sumtop
XM3 sumtop pg_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
XM30 other pg_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
.ends eurvane_sum
.subckt eurvane_ptat VDD VSS A s3
XM4_1 A A VSS VSS sky130_fd_pr__nfet_01v8 l=1.5 w=30
+ nf=2 mult=1 m=1
XM4_2 A A VSS VSS sky130_fd_pr__nfet_01v8 l=1.5 w=30 nf=2 mult=1 m=1
XR1_1 r1n1 s3 VSS sky130_fd_pr__res_high_po w=1 l=20 mult=1 m=1
XQ1 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
.ends eurvane_ptat
.subckt eurvane_mirror VDD pg_ctat pg_ptat q1s sumtop
XMsum_M1_1 sumtop pg_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
XMctat_M1_1 q1s pg_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
XMsum_M1_2 sumtop pg_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
XMD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8 nf=1 mult=1 m=1
.ends eurvane_mirror
.subckt eurvane_res VSS s3 xs
XR1_1 r1n1 s3 VSS sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XR1_2 VSS r1n1 VSS sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XR3_1 VSS xs VSS sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
.ends eurvane_res
"""


def contributor(unit):
    return next(entry for entry in sensitivity.CONTRIBUTORS if entry[1] == unit)


def test_pfet_gate_is_raised_by_one_millivolt():
    edited = sensitivity.shift_gates(CELLS, "eurvane_sum", r"XM3(_\d+)?", 1.0)
    assert "XM3 sumtop sens_xm3_g VDD VDD" in edited
    assert "Vsens_xm3 sens_xm3_g pg_ptat dc 0.001" in edited
    # a name that only starts alike is left alone
    assert "XM30 other pg_ptat VDD" in edited


def test_nfet_gate_is_lowered_and_every_unit_gets_its_source():
    edited = sensitivity.shift_gates(CELLS, "eurvane_ptat", r"XM4_\d+", 1.0)
    assert "Vsens_xm4_1 sens_xm4_1_g A dc -0.001" in edited
    assert "Vsens_xm4_2 sens_xm4_2_g A dc -0.001" in edited
    # the sources sit inside their own subcircuit
    body = edited.split(".subckt eurvane_ptat")[1].split(".ends")[0]
    assert "Vsens_xm4_1" in body and "Vsens_xm4_2" in body


def test_missing_instance_or_cell_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.shift_gates(CELLS, "eurvane_sum", r"XM9", 1.0)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.shift_gates(CELLS, "eurvane_nl", r"XM10", 1.0)


def test_mirror_units_are_found_by_leaf_and_device():
    _, _, _, cell, pattern, _ = contributor("M1 (CTAT)")
    lines = sensitivity.logical_lines(CELLS)
    found = [lines[index].split()[0] for index in sensitivity.find_instances(lines, cell, pattern)]
    assert found == ["XMsum_M1_1", "XMsum_M1_2"]
    edited = sensitivity.shift_gates(CELLS, cell, pattern, 1.0)
    assert "Vsens_xmsum_m1_2 sens_xmsum_m1_2_g pg_ctat dc 0.001" in edited
    assert "XMctat_M1_1 q1s pg_ptat VDD" in edited
    _, _, _, cell, pattern, _ = contributor("ctat M1")
    assert len(sensitivity.find_instances(lines, cell, pattern)) == 1


def test_resistor_strings_sit_in_the_array():
    _, _, kind, cell, pattern, _ = contributor("R1")
    assert kind == "resistor"
    edited = sensitivity.scale_lengths(CELLS, cell, pattern, 20.2117)
    assert edited.count("l=20.2117") == 2
    assert "XR3_1 VSS xs VSS sky130_fd_pr__res_high_po W=1 L=20 " in edited


def test_pcas_bias_is_listed():
    units = {entry[1] for entry in sensitivity.CONTRIBUTORS if entry[0] == "pcas bias"}
    assert units == {"MPC (copy)", "MNB (mirror)", "MNS (mirror)", "MPD (diode)"}


def test_resistor_length_and_pnp_source():
    edited = sensitivity.scale_lengths(CELLS, "eurvane_ptat", r"XR1_\d+", 20.25)
    assert "XR1_1 r1n1 s3 VSS sky130_fd_pr__res_high_po w=1 l=20.25" in edited
    edited = sensitivity.shift_pnp_saturation(CELLS, "eurvane_ptat", r"XQ1", 1.0)
    assert "XQ1 VSS VSS sens_xq1_e" in edited
    # the emitter sits UT ln(1.01) below the junction, as for an IS 1% larger
    assert "Bsens_xq1 emitter sens_xq1_e v=-8.617333e-05*(temper+273.15)*ln(1.01)" in edited


def test_device_size_reads_joined_lines():
    lines = sensitivity.logical_lines(CELLS)
    index = sensitivity.find_instances(lines, "eurvane_ptat", r"XM4_1")[0]
    assert sensitivity.device_size(lines[index]) == ("sky130_fd_pr__nfet_01v8", 30.0, 1.5, 2)


def test_pair_sigma_known_and_in_both_orders():
    rows = [(1.0 + 0.002 * (k % 2), 1.0) for k in range(20)]
    swapped = [(b, a) for a, b in rows]
    expected = 0.002 * math.sqrt(20 / 19) / 2
    assert sensitivity.pair_sigma(rows, lambda v: v) == pytest.approx(expected, rel=1e-9)
    assert sensitivity.pair_sigma(swapped, lambda v: v) == pytest.approx(expected, rel=1e-9)


def test_group_lines_add_by_root_sum_square():
    rows = [{"group": "a", "line": 3.0}, {"group": "b", "line": 1.0}, {"group": "a", "line": 4.0}]
    assert sensitivity.group_lines(rows) == {"a": 5.0, "b": 1.0}
    assert sensitivity.rss([3.0, 4.0, 12.0]) == pytest.approx(13.0)


def test_error_slope_in_microvolts_a_degree():
    points = {"error": [(t, 1e-4 - 2e-6 * (t - 27)) for t in sensitivity.TEMPS_C]}
    assert sensitivity.error_slope_uv(points) == pytest.approx(-2.0, rel=1e-9)


def test_garbled_mismatch_points_fail(tmp_path):
    path = tmp_path / "mc_points.txt"
    path.write_text("mos0 0 0.9 0.91\nmos0 1 0.9 nan\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_mc_points(path)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_mc_points(tmp_path / "missing.txt")


def test_held_code_control_replaces_the_search():
    deck = "title\nR1 a 0 1\n.control\ntran 1u 80u\n.endc\n.end\n"
    replaced = sensitivity.replace_control(deck, sensitivity.held_code_control(34))
    assert "alterparam code=34" in replaced
    assert "80u" not in replaced
    assert replaced.endswith(".end\n")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.replace_control("title\n.end\n", "x")


def test_script_fails_on_a_folder_that_is_not_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sensitivity:" in result.stderr


def test_reuse_keeps_only_a_finished_run_of_the_same_files(tmp_path):
    folder = tmp_path / "run"
    files = {"run.sp": "deck\n", "cells.spice": "cells\n"}
    assert sensitivity.stage(folder, files, reuse=True)
    # not finished yet, so it is staged again
    assert sensitivity.stage(folder, files, reuse=True)
    (folder / "run.ok").write_text("")
    assert not sensitivity.stage(folder, files, reuse=True)
    assert sensitivity.stage(folder, files, reuse=False)
    (folder / "run.ok").write_text("")
    assert sensitivity.stage(folder, {**files, "cells.spice": "other\n"}, reuse=True)
    assert not (folder / "run.ok").exists()
    assert (folder / "cells.spice").read_text() == "other\n"
