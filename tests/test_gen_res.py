import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))
import gen_res  # noqa: E402

UNITS = {"R1": 10, "R2": 65, "R3": 109, "R4": 61}


def centroid(grid, kind):
    places = [(row, column) for row, kinds in enumerate(grid) for column, k in enumerate(kinds) if k == kind]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_every_unit_is_placed_once_with_a_dummy_at_each_row_end():
    grid = gen_res.placement(UNITS, 5)
    assert Counter(k for row in grid for k in row) == Counter({**UNITS, "D": 10})
    assert all(row[0] == "D" and row[-1] == "D" and len(row) == 51 for row in grid)


def test_r1_sits_in_the_middle_row_about_its_centre():
    grid = gen_res.placement(UNITS, 5)
    columns = [column for column, kind in enumerate(grid[2]) if kind == "R1"]
    assert len(columns) == 10
    assert columns == list(range(16, 35, 2))


def test_each_string_is_centred_on_the_array():
    grid = gen_res.placement(UNITS, 5)
    for kind in UNITS:
        row, column = centroid(grid, kind)
        assert row == pytest.approx(2.0, abs=0.05)
        assert column == pytest.approx(25.0, abs=0.05)


def test_spare_places_become_dummies():
    units = {"R1": 4, "R2": 20, "R3": 30, "R4": 19}
    grid = gen_res.placement(units, 3)
    counts = Counter(k for row in grid for k in row)
    assert {kind: counts[kind] for kind in units} == units
    assert counts["D"] == 3 * 2 + 2


def test_too_many_r1_units_for_the_middle_row_fail():
    with pytest.raises(SystemExit):
        gen_res.placement({"R1": 30, "R2": 10, "R3": 10, "R4": 10}, 3)


def test_the_sheet_and_plan_agree(tmp_path):
    gen_res.main(["--units", "10", "65", "109", "61", str(tmp_path / "res.sch"), str(tmp_path / "plan.tcl")])
    sheet = (tmp_path / "res.sch").read_text()
    plan = (tmp_path / "plan.tcl").read_text()
    assert sheet.count("sky130_fd_pr/res_high_po.sym") == 255
    assert sheet.count("name=RD") == plan.count(" D") + plan.count("{D")
    assert "name=R1_10\n" in sheet and "name=R1_11\n" not in sheet


def test_an_odd_spare_place_leaves_no_place_empty():
    units = {"R1": 2, "R2": 7, "R3": 10, "R4": 7}
    grid = gen_res.placement(units, 3)
    counts = Counter(k for row in grid for k in row)
    assert None not in counts
    assert {kind: counts[kind] for kind in units} == units
    assert counts["D"] == 3 * 2 + 1
