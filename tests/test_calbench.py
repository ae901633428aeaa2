import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "calbench.py"

spec = importlib.util.spec_from_file_location("calbench", SCRIPT)
calbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calbench)

GRID = 5e-9
HIGH = calbench.SUPPLY
VREF_PER_CODE = 3e-3


# CONTROLLER EMULATION
# A cycle model of the controller, the latches and the model's sign, written out
# on a 5 ns grid in the columns that ngspice writes.
def emulate(scenario):
    stop = scenario.stop
    time = np.arange(0.0, stop + GRID / 2, GRID)
    period = calbench.PERIOD
    rises = calbench.CLOCK_DELAY + period * np.arange(int(stop / period) + 1)
    falls = [edge for edge, level in scenario.pgood if level == 0]
    events = sorted([(edge, "clock") for edge in rises if edge < stop] + [(edge, "fall") for edge in falls])

    def pgood_at(moment):
        level = 0
        for edge, state in scenario.pgood:
            if edge <= moment:
                level = state
        return level

    def kick_at(moment):
        return any(start <= moment < end for start, end in scenario.kick)

    state = dict(sync=0, step="wait", count=0, bit=5, cal=0, latch=0, zero=0, done=0, trim=0)
    latched = calbench.CLEARED_CODE
    changes = []

    def record(moment):
        code = state["trim"] if state["cal"] else latched
        changes.append((moment, dict(state), latched, code))

    record(0.0)
    for moment, kind in events:
        if kind == "fall":
            state.update(sync=0, step="wait", count=0, bit=5, cal=0, latch=0, zero=0, done=0)
            record(moment + 2e-9)
            continue
        if kick_at(moment):
            latched = calbench.CLEARED_CODE
        if not pgood_at(moment):
            state.update(sync=0, trim=0)
            record(moment + 1e-9)
            continue
        old = dict(state)
        code = old["trim"] if old["cal"] else latched
        sign = int(scenario.vos + calbench.STEP * (code - 32) - calbench.STEP / 2 < 0)
        state["sync"] = min(old["sync"] + 1, 2)
        if old["sync"] == 2:
            limits = {"wait": 32, "hold": 2, "search": 5, "release": 2}
            end = old["step"] in limits and old["count"] == limits[old["step"]] - 1
            state["count"] = 0 if end else old["count"] + 1
            if old["step"] == "wait":
                if end:
                    state.update(step="hold", cal=1)
            elif old["step"] == "hold":
                if end:
                    state.update(step="search", zero=1, trim=32)
            elif old["step"] == "search":
                if end:
                    trim = old["trim"] & ~(1 << old["bit"]) | (sign << old["bit"])
                    if old["bit"]:
                        trim |= 1 << (old["bit"] - 1)
                        state.update(bit=old["bit"] - 1, zero=1)
                    else:
                        state.update(step="release", latch=1)
                    state["trim"] = trim
                elif old["count"] == 1:
                    state["zero"] = 0
            elif old["step"] == "release":
                state["latch"] = 0
                if end:
                    state.update(step="done", cal=0, done=1)
            else:
                state["count"] = old["count"]
        if state["latch"]:
            latched = state["trim"]
        record(moment + 1e-9)

    waveform = {name: np.zeros_like(time) for name in calbench.SIGNALS}
    waveform["time"] = time
    waveform["clock"] = np.where((time - calbench.CLOCK_DELAY) % period < period / 2, HIGH, 0.0)
    waveform["clock"][time < calbench.CLOCK_DELAY] = 0.0
    waveform["pgood"] = np.array([pgood_at(moment) for moment in time]) * HIGH
    waveform["kick"] = np.array([kick_at(moment) for moment in time]) * HIGH
    waveform["vdd"] = np.interp(time, *zip(*scenario.supply))
    index = np.searchsorted([moment for moment, *_ in changes], time, side="right") - 1
    held = 1.0
    vref = []
    for position, row in enumerate(index):
        _, values, stored, code = changes[row]
        if not values["cal"]:
            held = 1.0 + VREF_PER_CODE * (code - 32)
        vref.append(held)
    waveform["vref"] = np.array(vref)
    for name, key in (("cal", "cal"), ("latch", "latch"), ("zero", "zero"), ("cal_done", "done")):
        waveform[name] = np.array([changes[row][1][key] for row in index]) * HIGH
    trims = np.array([changes[row][1]["trim"] for row in index])
    stored = np.array([changes[row][2] for row in index])
    for bit in range(calbench.BITS):
        waveform[f"trim{bit}"] = ((trims >> bit) & 1) * HIGH
        waveform[f"latched{bit}"] = ((stored >> bit) & 1) * HIGH
    return waveform


def failed(results):
    return sorted({name for name, passed, _ in results if not passed})


def window(waveform, start, end):
    return (waveform["time"] >= start) & (waveform["time"] < end)


@pytest.fixture(scope="module")
def plain():
    scenario = calbench.calibration("plain", 44.2)
    return scenario, emulate(scenario)


@pytest.fixture(scope="module")
def brown_out():
    scenario = calbench.pgood_fall("fall", 44.2, "search", 3)
    return scenario, emulate(scenario)


# KNOWN ANSWERS
def test_best_code_known_values():
    assert calbench.best_code(3.1e-3) == 26
    assert calbench.best_code(0.0) == 32
    assert calbench.best_code(4e-3) == 24  # 28 with a doubled step, 40 with the sign swapped
    assert calbench.best_code(20e-3) == 0
    assert calbench.best_code(-20e-3) == 63
    assert calbench.best_code(calbench.offset_for(31.45)) == 31
    assert calbench.best_code(calbench.offset_for(31.55)) == 32


def test_scenarios_are_fixed_and_cover_every_step():
    first, second = calbench.scenarios(), calbench.scenarios()
    assert [case.vos for case in first] == [case.vos for case in second]
    landings = [case.landing[1:] for case in first if case.landing]
    assert landings == [("sync", 0), ("wait", 0), ("hold", 0)] + [("search", bit) for bit in range(5, -1, -1)] \
        + [("release", 0)]
    codes = [calbench.best_code(case.vos) for case in first]
    assert min(codes) == 0 and max(codes) == 63
    assert sum(len(case.kick) == 2 for case in first) == 1


def test_ideal_calibration_passes(plain):
    scenario, waveform = plain
    results = calbench.check_run(scenario, waveform)
    assert failed(results) == []
    timing = [detail for name, _, detail in results if name == "CAL_DONE time"]
    assert len(timing) == 1 and "due at edge 68 (67.125 us)" in timing[0]


def test_ideal_pgood_fall_passes(brown_out):
    scenario, waveform = brown_out
    results = calbench.check_run(scenario, waveform)
    assert failed(results) == []
    names = [name for name, _, _ in results]
    assert names.count("VREF kept while PGOOD is low") == 2
    assert names.count("no CAL_DONE in a cut sequence") == 1
    assert names.count("CAL_DONE time") == 2


def test_second_power_up_passes():
    scenario = calbench.second_power_up("again", 50.3)
    results = calbench.check_run(scenario, emulate(scenario))
    assert failed(results) == []
    assert [name for name, _, _ in results].count("latches cleared at power-on") == 2


# FAULTS SEEN BY THE CHECKS
@pytest.mark.parametrize("delta", [1, -1])
def test_searched_code_off_by_one_fails_both_ways(plain, delta):
    scenario, waveform = plain
    moved = calbench.calibration("moved", 44.2 + delta)
    assert failed(calbench.check_run(moved, waveform)) == ["latched code", "searched code"]


@pytest.mark.parametrize("shift", [1e-6, -1e-6])
def test_cal_done_a_cycle_off_fails_both_ways(plain, shift):
    scenario, waveform = plain
    changed = dict(waveform)
    changed["cal_done"] = np.interp(waveform["time"] - shift, waveform["time"], waveform["cal_done"])
    assert failed(calbench.check_run(scenario, changed)) == ["CAL_DONE time"]


def test_latched_trial_code_fails(plain):
    scenario, waveform = plain
    changed = dict(waveform)
    during = window(waveform, 50e-6, 51e-6)
    changed["latched4"] = np.where(during, HIGH, waveform["latched4"])
    assert "no trial code latched" in failed(calbench.check_run(scenario, changed))


def test_latch_after_cal_fails(plain):
    scenario, waveform = plain
    changed = dict(waveform)
    changed["latch"] = np.where(window(waveform, 76.2e-6, 77.2e-6), HIGH, waveform["latch"])
    assert failed(calbench.check_run(scenario, changed)) == ["LATCH only while CAL is high"]


def test_cal_high_while_pgood_low_fails(brown_out):
    scenario, waveform = brown_out
    fall = scenario.landing[0]
    changed = dict(waveform)
    changed["cal"] = np.where(window(waveform, fall, fall + 2e-6), HIGH, waveform["cal"])
    assert "CAL low while PGOOD is low" in failed(calbench.check_run(scenario, changed))


@pytest.mark.parametrize("shift", [1e-3, -1e-3])
def test_vref_moved_while_pgood_low_fails_both_ways(brown_out, shift):
    scenario, waveform = brown_out
    fall = scenario.landing[0]
    changed = dict(waveform)
    changed["vref"] = waveform["vref"] + np.where(window(waveform, fall + 1e-6, fall + 3e-6), shift, 0.0)
    assert failed(calbench.check_run(scenario, changed)) == ["VREF kept while PGOOD is low"]


def test_latches_cleared_by_pgood_fails(brown_out):
    scenario, waveform = brown_out
    fall = scenario.landing[0]
    changed = dict(waveform)
    during = window(waveform, fall + 0.1e-6, fall + 5.5e-6)
    for bit in range(calbench.BITS):
        changed[f"latched{bit}"] = np.where(during, HIGH * (bit == 5), waveform[f"latched{bit}"])
    assert "latches kept while PGOOD is low" in failed(calbench.check_run(scenario, changed))


def test_fall_in_another_bit_fails(brown_out):
    scenario, waveform = brown_out
    other = calbench.pgood_fall("fall", 44.2, "search", 2)
    fall, step, bit = scenario.landing
    shifted = calbench.Scenario(other.name, other.vos, other.pgood, other.stop, landing=(fall, step, 2))
    assert failed(calbench.check_run(shifted, waveform)) == ["PGOOD fall in its step"]


# INPUT THAT MUST NOT PASS
def write_table(path, waveform, names=None, every=200):
    names = names or calbench.SIGNALS
    rows = np.column_stack([waveform[name][::every] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_written_table_loads(tmp_path, plain):
    scenario, waveform = plain
    loaded = calbench.load(write_table(tmp_path / "good.txt", waveform, every=1), scenario.stop)
    assert np.array_equal(loaded["latched3"], waveform["latched3"])
    assert failed(calbench.check_run(scenario, loaded)) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(calbench.BenchError):
        calbench.load(tmp_path / "absent.txt", 1e-6)


def test_missing_column_fails(tmp_path, plain):
    scenario, waveform = plain
    path = write_table(tmp_path / "short.txt", waveform, [name for name in calbench.SIGNALS if name != "latched5"])
    with pytest.raises(calbench.BenchError):
        calbench.load(path, scenario.stop)


def test_garbled_value_fails(tmp_path, plain):
    scenario, waveform = plain
    path = write_table(tmp_path / "garbled.txt", waveform)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(calbench.BenchError):
        calbench.load(path, scenario.stop)


def test_truncated_run_fails(tmp_path, plain):
    scenario, waveform = plain
    path = write_table(tmp_path / "truncated.txt", waveform)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(calbench.BenchError):
        calbench.load(path, scenario.stop)


def test_stopped_clock_fails(plain):
    scenario, waveform = plain
    changed = dict(waveform)
    changed["clock"] = np.zeros_like(waveform["clock"])
    with pytest.raises(calbench.BenchError):
        calbench.check_run(scenario, changed)
