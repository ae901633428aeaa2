import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
TEMPS = np.array(model_bench.TEMPS, dtype=float)


def read_good():
    return model_bench.read_table(CASES / "blocks_good.txt", model_bench.BLOCK_COLUMNS)


def read_bias():
    return model_bench.read_table(CASES / "bias_good.txt", model_bench.BIAS_COLUMNS,
                                  every_row_a_temperature=False)


# FITS
def test_fit_returns_the_parameters_the_table_was_written_from():
    parameters = model_bench.fit_parameters(read_good(), read_bias())
    assert parameters["n0"] == pytest.approx(1.25, abs=1e-6)
    assert parameters["n1"] == pytest.approx(2e-4, rel=1e-3)
    assert parameters["vos"] == pytest.approx(-1e-3, abs=1e-9)
    assert parameters["vos_tc"] == pytest.approx(1e-6, rel=1e-3)
    assert parameters["vg0"] == pytest.approx(1.15, abs=1e-6)
    assert parameters["veb0"] == pytest.approx(0.74, abs=1e-6)
    assert parameters["eta_eb"] == pytest.approx(4.0, abs=1e-4)
    assert parameters["vx0"] == pytest.approx(0.75, abs=1e-6)
    assert parameters["eta_gs"] == pytest.approx(-1.0, abs=1e-4)
    assert parameters["n_eb"] == pytest.approx(1.05, abs=1e-4)
    assert parameters["n8"] == pytest.approx(1.5, abs=1e-4)
    assert parameters["step"] == pytest.approx(0.55e-3)
    assert parameters["dvgs_slope"] == pytest.approx(-0.014)
    assert parameters["w_ptat"] == pytest.approx(6.1)
    assert parameters["w_ctat_tc1"] == pytest.approx(0.0, abs=1e-12)


def test_junction_fit_tells_the_bow_from_its_sign():
    kelvin = TEMPS + model_bench.KELVIN
    ratio = kelvin / (model_bench.TNOM + model_bench.KELVIN)
    ut = model_bench.thermal_voltage(TEMPS)
    for eta in (3.0, -3.0):
        volts = 1.2 - (1.2 - 0.7) * ratio - eta * ut * np.log(ratio)
        assert model_bench.fit_junction(TEMPS, volts)[2] == pytest.approx(eta, abs=1e-6)


def test_polynomial_is_in_powers_of_the_offset_from_27_C():
    values = 2.0 + 0.5 * (TEMPS - 27) + 0.01 * (TEMPS - 27) ** 2
    assert model_bench.fit_polynomial(TEMPS, values, 2) == pytest.approx([2.0, 0.5, 0.01])


# SEARCHED CODE
def test_best_code_is_the_nearest_to_zero_error_on_either_side():
    parameters = {"vos": -0.967e-3, "vos_tc": 0.0, "step": 0.543e-3, "step_tc": 0.0}
    assert model_bench.best_code(parameters, 27) == 34
    parameters["vos"] = 0.967e-3
    assert model_bench.best_code(parameters, 27) == 30


def test_best_code_follows_the_power_up_temperature():
    parameters = {"vos": 0.0, "vos_tc": 1e-5, "step": 0.5e-3, "step_tc": 0.0}
    assert model_bench.best_code(parameters, 27) == 32
    assert model_bench.best_code(parameters, 127) == 30
    assert model_bench.best_code(parameters, -73) == 34


def test_best_code_stays_in_range_beyond_both_ends():
    parameters = {"vos": 20e-3, "vos_tc": 0.0, "step": 0.5e-3, "step_tc": 0.0}
    assert model_bench.best_code(parameters, 27) == 0
    parameters["vos"] = -20e-3
    assert model_bench.best_code(parameters, 27) == 63


def test_best_code_refuses_a_step_of_the_wrong_sign():
    with pytest.raises(model_bench.BenchError):
        model_bench.best_code({"vos": 0.0, "vos_tc": 0.0, "step": -0.5e-3, "step_tc": 0.0}, 27)


def test_the_searched_curve_is_the_one_code_of_the_sweep():
    sweep = {"temp": np.repeat(TEMPS, 3), "code": np.tile([33.0, 34.0, 35.0], len(TEMPS)),
             "vref": np.tile([1.003, 1.000, 0.997], len(TEMPS))}
    curve = model_bench.searched_curve(sweep, 34)
    assert np.all(curve["vref"] == 1.000)
    assert tuple(curve["temp"]) == tuple(TEMPS)
    with pytest.raises(model_bench.BenchError):
        model_bench.searched_curve(sweep, 36)


# FIGURES
def test_largest_error_is_the_worst_point_whichever_curve_is_higher():
    high = {"temp": TEMPS, "vref": np.full(len(TEMPS), 1.0)}
    low = {"temp": TEMPS, "vref": np.full(len(TEMPS), 1.0)}
    low["vref"][3] = 0.9985
    low["vref"][9] = 1.0007
    assert model_bench.largest_error_mv(high, low) == pytest.approx(1.5)
    assert model_bench.largest_error_mv(low, high) == pytest.approx(1.5)


def test_largest_error_refuses_different_temperatures():
    model = {"temp": TEMPS, "vref": np.ones(len(TEMPS))}
    shifted = {"temp": TEMPS + 1, "vref": np.ones(len(TEMPS))}
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_error_mv(model, shifted)


def test_box_tc_of_a_straight_millivolt():
    # 1 mV over 165 C at 1 V is 6.06 ppm/C
    vref = 1.0 + 1e-3 * (TEMPS - 27) / 165
    assert model_bench.box_tc_ppm(TEMPS, vref) == pytest.approx(1e-3 / 165 * 1e6, rel=1e-6)


# DAMAGED INPUT
@pytest.mark.parametrize("name", ["blocks_garbled.txt", "blocks_short.txt", "blocks_off_state.txt", "missing.txt"])
def test_a_damaged_table_fails(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(CASES / name, model_bench.BLOCK_COLUMNS)


def test_a_bias_table_at_another_temperature_fails():
    bias = read_bias()
    bias["temp"] = bias["temp"] + 1
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_parameters(read_good(), bias)


def test_a_table_with_other_columns_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(CASES / "blocks_good.txt", ("temp", "vref"))


def test_the_bench_stops_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0


def test_every_mirror_array_in_the_block_decks_has_all_its_ports():
    plan = (Path(__file__).resolve().parents[1] / "layout" / "eurvane_mirror_plan.tcl").read_text()
    ports = re.search(r"set ports \{([^}]*)\}", plan).group(1).split()
    deck = model_bench.BLOCKS_DECK.format(header="h", netlist="n", vdd=1.8, first=-40, last=125, step=15,
                                          r4_string="", step_cores=model_bench.step_core(16))
    arrays = [line.split() for line in deck.splitlines() if line.endswith(" eurvane_mirror")]
    assert len(arrays) == 3
    assert all(len(fields) == 1 + len(ports) + 1 for fields in arrays)
    main = next(fields for fields in arrays if fields[0] == "xmirror")
    assert dict(zip(ports, main[1:-1]))["sumtop"] == "sumtop"
    assert dict(zip(ports, main[1:-1]))["pg_ctat"] == "pg_ctat"


def test_the_bias_deck_stands_in_every_moved_unit_once():
    lines = model_bench.stand_in_units().splitlines()
    assert len(lines) == 10
    for side in ("low", "high"):
        drains = [line.split()[1] for line in lines if line.split()[0].endswith("_" + side)]
        assert sorted(drains) == sorted([f"q1s_{side}", f"drives_{side}", f"drives_{side}", f"m8s_{side}", f"nls_{side}"])
