import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "xschem"))
import gen_mirror  # noqa: E402

TODAY = ["ptat.MPB:pg_ptat:db:1", "sum.M3:pg_ptat:sumtop:1",
         "ctat.M18:pg_ctat:drives:1", "sum.M1:pg_ctat:sumtop:1", "sum.M7:pg_ctat:reptop:1", "ctat.M22:pg_ctat:drives:1",
         "nl.M10:pg_nl:nls:1", "sum.M2:pg_nl:sumnl:1",
         "ptat.MPA:pg_ptat:da:1", "sum.M9:pg_ptat:reptop:1", "sum.M8:pg_nl:repnl:1", "trim.MPR:pg_ptat:rs:1",
         "ctat.M1:pg_ptat:q1s:1", "nl.M1:pg_ptat:m8s:1"]


def devices(texts):
    return [gen_mirror.Device(text) for text in texts]


def places(grid, label):
    return [(row, column) for row, labels in enumerate(grid) for column, k in enumerate(labels) if k == label]


def centroid(grid, label):
    found = places(grid, label)
    return (sum(p[0] for p in found) / len(found), sum(p[1] for p in found) / len(found))


def test_every_unit_is_placed_once_inside_a_ring_of_dummies():
    grid = gen_mirror.placement(devices(TODAY), 2, 1)
    assert len(grid) == 4 and all(len(row) == 9 for row in grid)
    assert grid[0] == ["D"] * 9 and grid[-1] == ["D"] * 9
    assert all(row[0] == "D" and row[-1] == "D" for row in grid)
    counts = Counter(label for row in grid for label in row)
    assert counts["D"] == 36 - 14
    assert all(counts[device.label] == 1 for device in devices(TODAY))


def test_single_units_sit_beside_their_reference_from_the_centre():
    grid = gen_mirror.placement(devices(TODAY), 2, 1)
    assert places(grid, "ptat_MPB") == [(1, 4)]
    assert places(grid, "sum_M3") == [(2, 4)]
    assert places(grid, "nl_M10") == [(1, 2)]
    assert places(grid, "sum_M2") == [(2, 2)]


def test_the_two_r2_drivers_are_mirrored_about_the_centre():
    grid = gen_mirror.placement(devices(TODAY), 2, 1)
    (a,), (b,) = places(grid, "ctat_M18"), places(grid, "ctat_M22")
    assert (a[0] + b[0]) / 2 == 1.5 and (a[1] + b[1]) / 2 == 4


def test_even_devices_share_the_centre():
    texts = [text.replace(":1", ":4") for text in TODAY[:8]]
    grid = gen_mirror.placement(devices(texts), 4, 2)
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for device in devices(texts):
        assert len(places(grid, device.label)) == 4
        assert centroid(grid, device.label) == pytest.approx(centre)


def test_an_odd_unit_count_keeps_its_pairs_mirrored():
    texts = ["ptat.MPB:pg_ptat:db:3", "sum.M3:pg_ptat:sumtop:3", "nl.M10:pg_nl:nls:2"]
    grid = gen_mirror.placement(devices(texts), 2, 1)
    counts = Counter(label for row in grid for label in row)
    assert counts["ptat_MPB"] == 3 and counts["sum_M3"] == 3 and counts["nl_M10"] == 2
    assert len(grid[0]) == 5 + 2
    assert counts["D"] == 4 * 7 - 8
    assert (1, 3) in places(grid, "ptat_MPB") and (2, 3) in places(grid, "sum_M3")
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    assert centroid(grid, "nl_M10") == pytest.approx(centre)


def test_spare_places_become_dummies():
    texts = ["ptat.MPB:pg_ptat:db:1", "sum.M3:pg_ptat:sumtop:1", "nl.M10:pg_nl:nls:1"]
    grid = gen_mirror.placement(devices(texts), 2, 1)
    counts = Counter(label for row in grid for label in row)
    assert None not in counts
    assert counts["D"] == 4 * 5 - 3


def test_ports_do_not_follow_the_list_order():
    forward = gen_mirror.ports(devices(TODAY))
    backward = gen_mirror.ports(devices(list(reversed(TODAY))))
    assert forward == backward
    assert forward[:4] == ["VDD", "pg_ctat", "pg_nl", "pg_ptat"]
    assert len(forward) == 4 + 11


@pytest.mark.parametrize("text", ["ptat.MPB:pg_ptat:db", "MPB:pg_ptat:db:1", "ptat.MPB:pg_ptat:db:0",
                                  "ptat.MPB:pg_ptat:db:two", "ptat.MPB:pg_ptat:db:1:0", "ptat.MPB:pg_ptat:db:1:wide",
                                  "ptat.MPB:pg_ptat:db:1:6:2:1", "ptat.MPB:pg_ptat:db:1:6:0", "ptat.MPB:pg_ptat:db:1:6:three"])
def test_a_garbled_device_fails(text):
    with pytest.raises(SystemExit):
        gen_mirror.Device(text)


def test_a_device_listed_twice_fails(tmp_path):
    with pytest.raises(SystemExit):
        gen_mirror.main([str(tmp_path / "a.sch"), str(tmp_path / "a.tcl"), str(tmp_path / "a.inc"),
                         "--devices", "ptat.MPB:pg_ptat:db:1", "ptat.MPB:pg_ptat:da:1"])


def test_the_sheet_plan_and_counts_agree(tmp_path):
    texts = list(TODAY)
    texts[0] = "ptat.MPB:pg_ptat:db:2"
    gen_mirror.main(["--width", "16", "--length", "40", str(tmp_path / "m.sch"), str(tmp_path / "m.tcl"),
                     str(tmp_path / "m.inc"), "--devices", *texts])
    sheet = (tmp_path / "m.sch").read_text()
    plan = (tmp_path / "m.tcl").read_text()
    counts = (tmp_path / "m.inc").read_text()
    dummies = plan.count(" D") + plan.count("{D")
    assert sheet.count("sky130_fd_pr/pfet_01v8_lvt.sym") == 15 + dummies
    assert sheet.count("name=MD") == dummies
    assert "name=Mptat_MPB_2\n" in sheet and "name=Mptat_MPB_3\n" not in sheet
    assert "W=16\nL=40\n" in sheet and "set unit_w 16" in plan and "set unit_l 40" in plan
    assert ".csparam units_pg_ptat_db = 2" in counts
    assert ".csparam units_pg_ctat_drives = 2" in counts
    assert plan.count("ptat_MPB") == 1 + 2


def test_a_device_of_its_own_width_is_drawn_so_and_no_other(tmp_path):
    texts = list(TODAY)
    texts[3] = "sum.M1:pg_ctat:sumtop:1:6"
    gen_mirror.main([str(tmp_path / "m.sch"), str(tmp_path / "m.tcl"), str(tmp_path / "m.inc"), "--devices", *texts])
    sheet = (tmp_path / "m.sch").read_text()
    plan = (tmp_path / "m.tcl").read_text()
    assert "name=Msum_M1_1\nW=6\nL=20\n" in sheet
    assert sheet.count("W=6\n") == 1 and sheet.count("W=8\n") == 13 + 22
    assert "  sum_M1 {pg_ctat sumtop 6}" in plan and "  sum_M3 {pg_ptat sumtop 8}" in plan
    assert "set unit_w 8" in plan


STACKED = ["sum.M1:pg_ctat:sumtop:1:24:3", "sum.M2:pg_nl:sumnl:1:24:3",
           "ctat.M18:pg_ctat:drives:1:24:3", "nl.M10:pg_nl:nls:1:24:3", "sum.M7:pg_ctat:reptop:1:24:3",
           "ctat.M22:pg_ctat:drives:1:24:3", "sum.M8:pg_nl:repnl:1:24:3",
           "trim.MPR:pg_ptat:rs:1", "ptat.MPB:pg_ptat:db:1", "sum.M3:pg_ptat:sumtop:1",
           "ptat.MPA:pg_ptat:da:1", "sum.M9:pg_ptat:reptop:1", "ctat.M1:pg_ptat:q1s:1", "nl.M1:pg_ptat:m8s:1"]


def stack_places(grid, label):
    return [place for suffix in "abc" for place in places(grid, f"{label}_1{suffix}")]


def test_a_stack_reads_its_width_and_depth():
    device = gen_mirror.Device("ctat.M18:pg_ctat:drives:1:24:3")
    assert (device.units, device.width, device.stack, device.places) == (1, 24, 3, 3)
    device = gen_mirror.Device("ctat.M18:pg_ctat:drives:2::3")
    assert (device.units, device.width, device.stack, device.places) == (2, None, 3, 6)
    assert gen_mirror.Device("ctat.M18:pg_ctat:drives:1:24").stack == 1


def test_a_stack_is_chained_from_vdd_to_its_drain():
    members = gen_mirror.Device("nl.M10:pg_nl:nls:2:24:3").members()
    assert members[:3] == [("nl_M10_1a", "VDD", "nl_M10_1_n1"), ("nl_M10_1b", "nl_M10_1_n1", "nl_M10_1_n2"),
                           ("nl_M10_1c", "nl_M10_1_n2", "nls")]
    assert members[3] == ("nl_M10_2a", "VDD", "nl_M10_2_n1") and members[5][2] == "nls"
    assert gen_mirror.Device("nl.M10:pg_nl:nls:2").members() == [("nl_M10", "VDD", "nls")]


def test_every_stacked_device_is_placed_once():
    grid = gen_mirror.placement(devices(STACKED), 2, 1)
    assert len(grid) == 4 and len(grid[0]) == 15 + 2
    counts = Counter(label for row in grid for label in row)
    assert counts["D"] == 4 * 17 - 28
    for device in devices(STACKED):
        for label, _, _ in device.members():
            assert counts[label] == 1
    assert "sum_M1" not in counts


def test_a_stack_keeps_its_pair_mirrored_and_its_last_device_nearest_the_centre():
    grid = gen_mirror.placement(devices(STACKED), 2, 1)
    centre = (1.5, 8)
    for label in ["sum_M1", "sum_M2", "ctat_M18", "nl_M10", "sum_M7", "ctat_M22", "sum_M8"]:
        (a, b, c) = stack_places(grid, label)
        assert (a[0] + b[0]) / 2 == centre[0] and (a[1] + b[1]) / 2 == centre[1]
        assert abs(c[1] - centre[1]) < abs(a[1] - centre[1])
    assert places(grid, "sum_M1_1c") == [(1, 8)] and places(grid, "sum_M2_1c") == [(2, 8)]


def test_the_copies_sit_within_a_third_of_a_place_of_their_references():
    grid = gen_mirror.placement(devices(STACKED), 2, 1)

    def mean(found):
        return (sum(p[0] for p in found) / len(found), sum(p[1] for p in found) / len(found))

    drivers = mean(stack_places(grid, "ctat_M18") + stack_places(grid, "ctat_M22"))
    assert drivers == pytest.approx((1.5, 8))
    k1 = mean(stack_places(grid, "sum_M1"))
    assert k1 == pytest.approx((1.5 - 1 / 6, 8))
    k2, reference = mean(stack_places(grid, "sum_M2")), mean(stack_places(grid, "nl_M10"))
    assert k2 == pytest.approx((1.5 + 1 / 6, 8))
    assert reference == pytest.approx((1.5 + 1 / 6, 8 - 1 / 3))


def test_the_sheet_and_plan_carry_the_stacks(tmp_path):
    gen_mirror.main([str(tmp_path / "m.sch"), str(tmp_path / "m.tcl"), str(tmp_path / "m.inc"), "--devices", *STACKED])
    sheet = (tmp_path / "m.sch").read_text()
    plan = (tmp_path / "m.tcl").read_text()
    counts = (tmp_path / "m.inc").read_text()
    assert sheet.count("sky130_fd_pr/pfet_01v8_lvt.sym") == 28 + 40
    assert sheet.count("W=24\n") == 21 + 40 and sheet.count("W=8\n") == 7
    assert "lab=sum_M1_1_n1}" in sheet and "lab=sum_M1_1_n2}" in sheet
    assert "  sum_M1_1a {pg_ctat sum_M1_1_n1 24}\n" in plan
    assert "  sum_M1_1b {pg_ctat sum_M1_1_n2 24 sum_M1_1_n1}\n" in plan
    assert "  sum_M1_1c {pg_ctat sumtop 24 sum_M1_1_n2}\n" in plan
    assert "  sum_M3 {pg_ptat sumtop 8}\n" in plan
    assert "_n1" not in plan.split("set ports")[1].split("\n")[0]
    assert ".csparam units_pg_ctat_drives = 2" in counts and ".csparam units_pg_ctat_sumtop = 1" in counts
