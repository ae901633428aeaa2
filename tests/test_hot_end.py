import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import hot_end  # noqa: E402

NETLIST = """.subckt eurvane_ptat VDD VSS pg_ptat db
X1 db pg_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X2 B B s3 VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=1.5
.ends eurvane_ptat
.subckt eurvane_sum VDD VSS pg_ptat pg_ctat
XM1 sumtop pg_ctat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='2.32'
XM3 sumtop pg_ptat VDD VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=8
.ends eurvane_sum
"""


def points(vref_mv, **currents):
    """Points at the four temperatures, VREF in mV above 1 V, currents constant."""
    table = {"vref": {float(t): 1.0 + v * 1e-3 for t, v in zip(hot_end.TEMPS, vref_mv)}, "pcas": {}}
    for name, _, _ in hot_end.PROBES:
        table[name] = {float(t): currents.get(name, 1e-6) for t in hot_end.TEMPS}
    return table


def test_contribution_is_the_rise_the_junctions_add():
    full = points([0.0, 0.3, 0.8, 2.5])
    without = points([0.0, 0.1, 0.1, 0.0])
    values = hot_end.contributions(full, without)
    assert values[95] == pytest.approx(0.2)
    assert values[125] == pytest.approx(2.5)


def test_contribution_sign_follows_the_order():
    high = points([0.0, 0.0, 0.0, 1.0])
    low = points([0.0, 0.0, 0.0, -1.0])
    assert hot_end.contributions(high, low)[125] == pytest.approx(2.0)
    assert hot_end.contributions(low, high)[125] == pytest.approx(-2.0)


def test_offset_at_27_does_not_count():
    full = points([0.5, 0.5, 0.5, 0.5])
    without = points([0.0, 0.0, 0.0, 0.0])
    assert all(abs(v) < 1e-12 for v in hot_end.contributions(full, without).values())


def test_driver_ratio_counts_both_drivers():
    # two R2 driver units share the probe; one summing copy unit against one driver
    table = points([0, 0, 0, 0], driver=2.0e-6, sum_ctat=1.01e-6, mpb=1.0e-6, sum_ptat=0.99e-6)
    ratios = hot_end.copy_ratios(table)
    assert ratios["summing CTAT copy / R2 driver"][27] == pytest.approx(0.01)
    assert ratios["summing PTAT copy / MPB"][27] == pytest.approx(-0.01)


def test_probes_go_on_matching_pfets_only():
    text, found = hot_end.add_probes(NETLIST + "\n".join(
        f".subckt other{i} VDD\nXP {drain} {gate} VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20\n.ends other{i}"
        for i, (_, drain, gate) in enumerate(hot_end.PROBES) if drain not in ("db", "sumtop")))
    assert [subckt for subckt, _ in found["mpb"]] == ["eurvane_ptat"]
    assert [subckt for subckt, _ in found["sum_ctat"]] == ["eurvane_sum"]
    assert [subckt for subckt, _ in found["sum_ptat"]] == ["eurvane_sum"]
    assert "X2 B B s3 VSS" in text
    assert "vprobe_mpb_0 VDD vprobe_mpb_0_node 0" in text


def test_missing_probe_device_fails():
    with pytest.raises(hot_end.HotEndError):
        hot_end.add_probes(NETLIST)


def test_zero_junctions_touches_one_leaf():
    text = hot_end.zero_junctions(NETLIST, "eurvane_ptat")
    ptat = text[:text.index(".ends eurvane_ptat")]
    assert "ad=0" in ptat and "as=0" in ptat and "2.175" not in ptat
    assert "as='2.32'" in text
    with pytest.raises(hot_end.HotEndError):
        hot_end.zero_junctions(NETLIST, "nokit_leaf")


def test_points_need_every_temperature(tmp_path):
    lines = [f"{t} vref 1.0" for t in hot_end.TEMPS] + [f"{t} pcas 1.0" for t in hot_end.TEMPS]
    lines += [f"{t} {name} 1e-6" for name, _, _ in hot_end.PROBES for t in hot_end.TEMPS]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(lines) + "\n")
    assert hot_end.read_points(good)["vref"][125.0] == 1.0
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("125 vref")) + "\n")
    with pytest.raises(hot_end.HotEndError):
        hot_end.read_points(short)


@pytest.mark.parametrize("garbage", ["27 vref", "27 vref one", "27 vref nan"])
def test_garbled_points_fail(tmp_path, garbage):
    path = tmp_path / "bad.txt"
    path.write_text(garbage + "\n")
    with pytest.raises(hot_end.HotEndError):
        hot_end.read_points(path)


def test_code_is_read_once(tmp_path):
    (tmp_path / "dc_points.txt").write_text("raw 27 1.0\ncode 27 34\n")
    assert hot_end.read_code(tmp_path) == 34
    (tmp_path / "dc_points.txt").write_text("raw 27 1.0\n")
    with pytest.raises(hot_end.HotEndError):
        hot_end.read_code(tmp_path)
