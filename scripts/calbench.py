#!/usr/bin/env python3
import argparse
import math
import os
import random
import subprocess
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "calbench.inc"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "eurvane_cal.so"
MODEL_LIBRARY = ROOT / "build" / "model" / "eurvane.osdi"
DATA_FILE = "calbench.txt"

# BENCH TIMING
SUPPLY = 1.8
THRESHOLD = 0.9
PERIOD = 1e-6
CLOCK_DELAY = 0.125e-6  # first rising edge at the clock source
EDGE = 5e-9
RAMP = 10e-6
TAIL = 5e-6  # run time after the last CAL_DONE
SETTLE = 80e-6  # CAL_DONE to a brown-out, 16 tau_loop of the model

# SEQUENCE OF THE CONTROLLER
SEQUENCE_EDGES = 68  # rising edges from PGOOD to CAL_DONE: sync 2, wait 32, hold 2, search 30, release 2
SEARCH_START = 36
BIT_CYCLES = 5
BITS = 6
CLEARED_CODE = 32

# MODEL
STEP = 0.5e-3  # input error per code
SEED = 7
RANDOM_OFFSETS = 14
PGOOD_SEED_OFFSET = 1000

# CHECK TOLERANCES
TIMING_TOLERANCE = 20e-9
VREF_TOLERANCE = 0.3e-3

SIGNALS = (
    ["time", "vdd", "clock", "pgood", "kick", "vref", "sign", "cal", "latch", "zero", "cal_done"]
    + [f"trim{bit}" for bit in range(BITS)]
    + [f"latched{bit}" for bit in range(BITS)]
)


class BenchError(Exception):
    pass


@dataclass
class Scenario:
    name: str
    vos: float
    pgood: list  # (time, level) after a low start
    stop: float
    supply: list = field(default_factory=lambda: [(0.0, 0.0), (RAMP, SUPPLY)])
    kick: list = field(default_factory=lambda: [(0.0, 6e-6)])
    landing: tuple = None  # (fall time, step, bit) of a PGOOD fall under test


# OFFSETS
def best_code(vos, step=STEP):
    """The model's own nearest code, clip(round(32 - vos/step), 0, 63)."""
    return int(min(63, max(0, math.floor(CLEARED_CODE - vos / step + 0.5))))


def offset_for(position, step=STEP):
    """Offset that puts 32 - vos/step at the given position on the code axis."""
    return (CLEARED_CODE - position) * step


def random_positions(count, seed):
    # Draws within 0.1 LSB of a boundary are drawn again, because the model's
    # decision there rests on its sense width rather than on the logic.
    generator = random.Random(seed)
    positions = []
    while len(positions) < count:
        position = generator.uniform(-6.0, 70.0)
        if abs(position - math.floor(position) - 0.5) > 0.1:
            positions.append(position)
    return positions


# STIMULUS
def rise(edge):
    return CLOCK_DELAY + edge * PERIOD


def first_good():
    """PGOOD release where the supply ramp crosses 1.62 V, 125 ns before a clock edge."""
    return rise(8) + 0.875 * PERIOD


def sequence_end(pgood_time):
    return pgood_time + (SEQUENCE_EDGES + 1) * PERIOD


def calibration(name, position, delay=0.0):
    start = first_good() + delay
    return Scenario(name, offset_for(position), [(start, 1)], sequence_end(start) + TAIL)


def fall_edges(step, bit=0):
    """Rising edges after PGOOD before a fall into the given step."""
    if step == "sync":
        return 1
    if step == "wait":
        return 10
    if step == "hold":
        return SEARCH_START - 1
    if step == "search":
        return SEARCH_START + BIT_CYCLES * (BITS - 1 - bit) + bit % BIT_CYCLES
    if step == "release":
        return SEARCH_START + BITS * BIT_CYCLES
    raise ValueError(step)


def pgood_fall(name, position, step, bit=0):
    """Calibrate, brown out, fall again inside the given step, then calibrate in full."""
    start = first_good()
    done = start + SEQUENCE_EDGES * PERIOD
    brown_out = rise(round((done + SETTLE - CLOCK_DELAY) / PERIOD)) + 0.375 * PERIOD
    second = brown_out + 3.5 * PERIOD
    second_edge = round((second - CLOCK_DELAY) / PERIOD + 0.5)
    fall = rise(second_edge + fall_edges(step, bit) - 1) + 0.375 * PERIOD
    third = fall + 5.5 * PERIOD
    edges = [(start, 1), (brown_out, 0), (second, 1), (fall, 0), (third, 1)]
    return Scenario(name, offset_for(position), edges, sequence_end(third) + TAIL,
                    landing=(fall, step, bit))


def second_power_up(name, position):
    start = first_good()
    down = start + SEQUENCE_EDGES * PERIOD + SETTLE
    fall = rise(round((down - CLOCK_DELAY) / PERIOD)) + 0.375 * PERIOD
    low = fall + 0.5e-6
    up = low + RAMP + 4e-6
    again = up + 0.9 * RAMP
    supply = [(0.0, 0.0), (RAMP, SUPPLY), (low, SUPPLY), (low + RAMP, 0.0), (up, 0.0), (up + RAMP, SUPPLY)]
    kick = [(0.0, 6e-6), (low + RAMP - 1e-6, up + 6e-6)]
    return Scenario(name, offset_for(position), [(start, 1), (fall, 0), (again, 1)],
                    sequence_end(again) + TAIL, supply=supply, kick=kick)


def scenarios(seed=SEED):
    cases = []

    # offsets over the range and beyond both ends
    fixed = {"below_range": -8.0, "code_0": 0.0, "code_63": 63.0, "above_range": 71.0}
    for name, position in fixed.items():
        cases.append(calibration(f"offset_{name}", position))
    for index, position in enumerate(random_positions(RANDOM_OFFSETS, seed)):
        cases.append(calibration(f"offset_{index:02d}", position, delay=0.5 * PERIOD * (index % 2)))

    # PGOOD falls, on codes away from the cleared one so that a clear shows
    generator = random.Random(seed + PGOOD_SEED_OFFSET)
    falls = [("sync", 0), ("wait", 0), ("hold", 0)]
    falls += [("search", bit) for bit in range(BITS - 1, -1, -1)]
    falls += [("release", 0)]
    for step, bit in falls:
        position = generator.choice([generator.uniform(2.0, 28.0), generator.uniform(36.0, 61.0)])
        label = f"bit{bit}" if step == "search" else step
        cases.append(pgood_fall(f"pgood_fall_{label}", position, step, bit))

    cases.append(second_power_up("second_power_up", 50.3))

    # boundaries, half an LSB and a little less on both sides
    for boundary in (15.5, 31.5, 47.5):
        for distance in (0.5, 0.45):
            for side, sign in (("below", -1), ("above", 1)):
                position = boundary + sign * distance
                cases.append(calibration(f"boundary_{boundary:.1f}_{side}_{distance:.2f}", position))
    return cases


# DECK
def pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def pgood_points(edges):
    points = [(0.0, 0.0)]
    level = 0.0
    for time, state in edges:
        points += [(time, level), (time + EDGE, SUPPLY * state)]
        level = SUPPLY * state
    return points


def kick_points(intervals):
    points = [(0.0, SUPPLY)] if intervals and intervals[0][0] <= 0 else [(0.0, 0.0)]
    for start, end in intervals:
        if start > 0:
            points += [(start, 0.0), (start + EDGE, SUPPLY)]
        points += [(end, SUPPLY), (end + EDGE, 0.0)]
    return points


def deck(scenario):
    signals = " ".join(SIGNALS[1:])
    return f"""Eurvane calibration controller around the model, {scenario.name}
.include {CIRCUIT}
.model controller d_cosim simulation="{COSIM_LIBRARY}" delay=1e-9
.model bgmodel eurvane_model vos={scenario.vos:.9g} step={STEP:.9g}
.temp 27

Vsupply vdd 0 pwl({pwl(scenario.supply)})
Vclock clock_source 0 pulse(0 {SUPPLY} {CLOCK_DELAY:.9g} {EDGE:.9g} {EDGE:.9g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})
Vpgood pgood_source 0 pwl({pwl(pgood_points(scenario.pgood))})
Vkick kick 0 pwl({pwl(kick_points(scenario.kick))})

.control
pre_osdi {MODEL_LIBRARY}
set num_threads=1
save {signals}
tran 10n {scenario.stop:.9g} 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {DATA_FILE} {signals}
quit
.endc
.end
"""


def simulate(scenario, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA_FILE).unlink(missing_ok=True)
    (folder / "calbench.sp").write_text(deck(scenario))
    try:
        result = subprocess.run(["ngspice", "-b", "calbench.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{scenario.name}: ngspice did not run: {error}") from error
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{scenario.name}: ngspice exited with {result.returncode}, see {folder}/ngspice.log")
    return load(folder / DATA_FILE, scenario.stop)


# WAVEFORMS
def load(path, stop):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if header and header[0] != "time":
        header = ["time"] + header
    missing = [name for name in SIGNALS if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {' '.join(missing)}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path} has too few or ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path} has a value that is not a number: {error}") from error
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} has a value that is not finite")
    waveform = {name: table[:, header.index(name)] for name in SIGNALS}
    if np.any(np.diff(waveform["time"]) < 0) or waveform["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} does not run to {stop:.6g} s in order")
    return waveform


def crossings(waveform, name, rising=True):
    time = waveform["time"]
    value = waveform[name] - THRESHOLD
    if rising:
        index = np.nonzero((value[:-1] <= 0) & (value[1:] > 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def high(waveform, name, times):
    return np.interp(times, waveform["time"], waveform[name]) > THRESHOLD


def code(waveform, prefix, times):
    total = np.zeros(len(times), dtype=int)
    for bit in range(BITS):
        total += high(waveform, f"{prefix}{bit}", times).astype(int) << bit
    return total


def sample_times(waveform):
    """Midway between the clock edges, away from every logic change."""
    rises = crossings(waveform, "clock")
    times = np.concatenate([rises + 0.25 * PERIOD, rises + 0.75 * PERIOD])
    return np.sort(times[times < waveform["time"][-1]])


# CHECKS
def check_run(scenario, waveform):
    """Every check of one run, as (check, passed, detail)."""
    results = []
    expected = best_code(scenario.vos)
    times = sample_times(waveform)
    if len(times) < 10:
        raise BenchError(f"{scenario.name}: the clock did not run")
    clock_rises = crossings(waveform, "clock")
    pgood_rises = crossings(waveform, "pgood")
    pgood_falls = crossings(waveform, "pgood", rising=False)
    done_rises = crossings(waveform, "cal_done")
    latch_rises = crossings(waveform, "latch")
    kick_falls = crossings(waveform, "kick", rising=False)

    pgood = high(waveform, "pgood", times)
    cal = high(waveform, "cal", times)
    latch = high(waveform, "latch", times)
    done = high(waveform, "cal_done", times)
    searched = code(waveform, "trim", times)
    latched = code(waveform, "latched", times)
    vref = np.interp(times, waveform["time"], waveform["vref"])
    supply_up = np.interp(times, waveform["time"], waveform["vdd"]) > 1.62
    kick = high(waveform, "kick", times)

    # code found
    final_searched, final_latched = int(searched[-1]), int(latched[-1])
    results.append(("searched code", bool(done[-1]) and final_searched == expected,
                    f"TRIM {final_searched}, CAL_DONE {int(done[-1])}, model's best {expected}"))
    results.append(("latched code", final_latched == expected,
                    f"latched {final_latched}, model's best {expected}"))

    # only cleared or searched codes latched
    allowed = {CLEARED_CODE}
    for rise_time in done_rises:
        after = times[times > rise_time]
        if len(after):
            allowed.add(int(code(waveform, "trim", after[:1])[0]))
    foreign = np.nonzero(~np.isin(latched, list(allowed)))[0]
    results.append(("no trial code latched", len(foreign) == 0,
                    "latched codes " + " ".join(str(value) for value in sorted(set(latched.tolist())))
                    + (f", code {latched[foreign[0]]} at {times[foreign[0]] * 1e6:.2f} us" if len(foreign) else "")))

    # CAL_DONE time after each PGOOD release
    for rise_time in pgood_rises:
        edges = clock_rises[clock_rises > rise_time]
        later_falls = pgood_falls[pgood_falls > rise_time]
        end = later_falls[0] if len(later_falls) else math.inf
        if len(edges) < SEQUENCE_EDGES or edges[SEQUENCE_EDGES - 1] > end:
            early = done_rises[(done_rises > rise_time) & (done_rises < end)]
            results.append(("no CAL_DONE in a cut sequence", len(early) == 0,
                             f"PGOOD at {rise_time * 1e6:.3f} us, CAL_DONE rises {len(early)}"))
            continue
        due = edges[SEQUENCE_EDGES - 1]
        found = done_rises[(done_rises > rise_time) & (done_rises < end)]
        if len(found):
            late = found[0] - due
            passed = abs(late) <= TIMING_TOLERANCE
            detail = (f"PGOOD at {rise_time * 1e6:.3f} us, CAL_DONE {(found[0] - rise_time) * 1e6:.3f} us later, "
                      f"due at edge {SEQUENCE_EDGES} ({(due - rise_time) * 1e6:.3f} us)")
        else:
            passed, detail = False, f"PGOOD at {rise_time * 1e6:.3f} us, no CAL_DONE"
        results.append(("CAL_DONE time", passed, detail))

    # latches and VREF kept while PGOOD is low, once a code was searched
    for fall_time in pgood_falls:
        if not len(done_rises) or fall_time < done_rises[0]:
            continue
        before = np.nonzero(times < fall_time)[0]
        before_cal_low = np.nonzero((times < fall_time) & ~cal)[0]
        later_rises = pgood_rises[pgood_rises > fall_time]
        end = later_rises[0] if len(later_rises) else math.inf
        low = (times > fall_time) & (times < end) & ~pgood & supply_up & ~kick
        if not len(before) or not np.any(low):
            raise BenchError(f"{scenario.name}: no samples around the PGOOD fall at {fall_time * 1e6:.3f} us")
        window = low & ~cal
        if not len(before_cal_low) or not np.any(window):
            results.append(("latches kept while PGOOD is low", False,
                            f"fall at {fall_time * 1e6:.3f} us, CAL never low around it"))
            continue
        reference_code = latched[before[-1]]
        reference_vref = vref[before_cal_low[-1]]
        codes = set(latched[window].tolist())
        shift = np.max(np.abs(vref[window] - reference_vref))
        results.append(("latches kept while PGOOD is low", codes == {reference_code},
                         f"fall at {fall_time * 1e6:.3f} us, code {reference_code} before, "
                         f"{' '.join(str(value) for value in sorted(codes))} while low"))
        results.append(("VREF kept while PGOOD is low", shift <= VREF_TOLERANCE,
                        f"fall at {fall_time * 1e6:.3f} us, VREF moved {shift * 1e3:.3f} mV"))

    # latches cleared by each power-on pulse
    for fall_time in kick_falls:
        later = latch_rises[latch_rises > fall_time]
        end = later[0] if len(later) else math.inf
        window = (times > fall_time) & (times < end)
        codes = set(latched[window].tolist())
        results.append(("latches cleared at power-on", codes == {CLEARED_CODE},
                        f"pulse end at {fall_time * 1e6:.3f} us, codes {' '.join(str(value) for value in sorted(codes))}"))

    # CAL and LATCH levels
    wrong = np.nonzero(cal & ~pgood)[0]
    results.append(("CAL low while PGOOD is low", len(wrong) == 0,
                    f"{len(wrong)} samples" + (f", first at {times[wrong[0]] * 1e6:.2f} us" if len(wrong) else "")))
    wrong = np.nonzero(latch & ~cal)[0]
    results.append(("LATCH only while CAL is high", len(wrong) == 0,
                    f"{len(wrong)} samples" + (f", first at {times[wrong[0]] * 1e6:.2f} us" if len(wrong) else "")))

    # PGOOD fall in the step under test
    if scenario.landing:
        results.append(landing_check(scenario.landing, times, cal, latch, searched))
    return results


def landing_check(landing, times, cal, latch, searched):
    fall_time, step, bit = landing
    index = np.nonzero(times < fall_time)[0]
    if not len(index):
        return ("PGOOD fall in its step", False, "no sample before the fall")
    index = index[-1]
    trial = int(searched[index])
    lowest = (trial & -trial).bit_length() - 1 if trial else None
    if step in ("sync", "wait"):
        passed = not cal[index]
    elif step == "hold":
        passed = bool(cal[index]) and trial == 0
    elif step == "search":
        passed = bool(cal[index]) and not latch[index] and lowest == bit
    else:
        passed = bool(cal[index]) and bool(latch[index])
    detail = (f"{step} bit {bit} at {fall_time * 1e6:.3f} us: CAL {int(cal[index])}, LATCH {int(latch[index])}, "
              f"TRIM {trial}")
    return ("PGOOD fall in its step", passed, detail)


# DRIVER
def run_all(cases, folder, jobs):
    def one(scenario):
        return scenario, simulate(scenario, folder / scenario.name)

    failures = 0
    checks = 0
    started = clock_time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for scenario, waveform in pool.map(one, cases):
            results = check_run(scenario, waveform)
            checks += len(results)
            missed = [result for result in results if not result[1]]
            failures += len(missed)
            print(f"{scenario.name}: vos {scenario.vos * 1e3:+.3f} mV, best code {best_code(scenario.vos)}, "
                  f"{len(results)} checks, {len(missed)} failed")
            for check, _, detail in missed:
                print(f"  FAIL {check}: {detail}")
    children = os.times()
    print(f"runs: {len(cases)}, checks: {checks}, wall {clock_time.monotonic() - started:.1f} s, "
          f"ngspice CPU {children.children_user + children.children_system:.1f} s")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of the calibration controller around the model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/calbench"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="run the scenarios whose name contains this")
    args = parser.parse_args(argv)

    for library in (COSIM_LIBRARY, MODEL_LIBRARY, CIRCUIT):
        if not library.is_file():
            print(f"calbench: {library} is missing (make build)", file=sys.stderr)
            return 1
    cases = scenarios()
    if args.only:
        cases = [case for case in cases if args.only in case.name]
        if not cases:
            print(f"calbench: no scenario matches {args.only}", file=sys.stderr)
            return 1
    try:
        failures = run_all(cases, Path(args.out).resolve(), min(max(args.jobs, 1), 2))
    except BenchError as error:
        print(f"calbench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
