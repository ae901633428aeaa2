#!/usr/bin/env python3
import os
import sys

import numpy as np

DATA_FILE = "powerup.txt"
SUPPLY_GOOD = 1.62  # V, where PGOOD is released
FINAL_WINDOW = 20e-6
CURRENT_WINDOW = 10e-6
SETTLE_TOLERANCE = 2e-3
DRIFT_LIMIT = 5e-4
BITS = 6
HELD_WINDOW = (3e-6, 1e-6)  # before the release, the DAC reference on the held core
TRIAL_WINDOW = 1e-6  # before the first trial bit
COLUMNS = (
    ["time", "vdd", "vref", "idd", "cal_done", "cal", "iref"]
    + [f"trim{bit}" for bit in range(BITS)]
    + [f"latch{bit}" for bit in range(BITS)]
)


class MeasureError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {' '.join(missing)}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has too few or ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, header.index("time")]) < 0):
        raise MeasureError(f"time in {path} runs backwards")
    return {name: table[:, header.index(name)] for name in COLUMNS}


def window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def supply_good_time(time, vdd):
    # Where the ramp ends at 1.62 V, PGOOD is released at its final value.
    level = min(SUPPLY_GOOD, vdd[-1] - 1e-6)
    above = np.nonzero(vdd >= level)[0]
    if len(above) == 0:
        raise MeasureError("VDD never reaches 1.62 V")
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = (level - vdd[index - 1]) / (vdd[index] - vdd[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def last_exit_time(time, value, final, tolerance):
    error = np.abs(value - final) - tolerance
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index == len(time) - 1:
        return float(time[-1])
    fraction = error[index] / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def crossing_time(time, value, level, start, rising):
    """First time after start at which value crosses level in the given direction."""
    after = time >= start
    side = value >= level if rising else value < level
    found = np.nonzero(after & side)[0]
    if len(found) == 0:
        return None
    index = found[0]
    if index == 0 or not after[index - 1]:
        return float(time[index])
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def search_start_error(data, start_good, threshold):
    """DAC reference current when the first trial bit is set, against its held value before the release, in %.

    The reference is averaged over the last microsecond before the trial bit, because the hold
    switch kicks it for a few hundred nanoseconds where CAL rises."""
    time = data["time"]
    begin = crossing_time(time, data["cal"], threshold, start_good, rising=True)
    if begin is None:
        raise MeasureError("CAL never rises after VDD crosses 1.62 V")
    trial = crossing_time(time, data[f"trim{BITS - 1}"], threshold, begin, rising=True)
    release = crossing_time(time, data["cal"], threshold, begin, rising=False)
    if trial is None or release is None or trial > release:
        raise MeasureError("no trial of the first bit while CAL is high")
    held_start, held_stop = release - HELD_WINDOW[0], release - HELD_WINDOW[1]
    if trial - TRIAL_WINDOW < begin or held_start <= trial:
        raise MeasureError("the hold step or the search is too short for the reference windows")
    held = window_mean(time, data["iref"], held_start, held_stop)
    if held <= 0:
        raise MeasureError(f"the DAC reference current is {held:g} A while the core is held")
    at_start = window_mean(time, data["iref"], trial - TRIAL_WINDOW, trial)
    return abs(at_start - held) / held * 100


def code(data, prefix, threshold, start, stop):
    return sum(
        (window_mean(data["time"], data[f"{prefix}{bit}"], start, stop) > threshold) << bit
        for bit in range(BITS)
    )


def measure(data):
    time = data["time"]
    end = float(time[-1])
    start_good = supply_good_time(time, data["vdd"])
    if end - start_good < FINAL_WINDOW:
        raise MeasureError("the run ends too soon after VDD crosses 1.62 V")

    # FINAL VALUE AND DRIFT
    final_start = end - FINAL_WINDOW
    vref = window_mean(time, data["vref"], final_start, end)
    # The change over the window is twice the step between its halves' means.
    middle = end - FINAL_WINDOW / 2
    drift = 2 * abs(window_mean(time, data["vref"], middle, end) - window_mean(time, data["vref"], final_start, middle))
    if vref <= 0 or drift > DRIFT_LIMIT * vref:
        raise MeasureError(f"VREF {vref:.6f} V still drifts by {drift * 1e3:.3f} mV over the last 20 us")

    # SETTLING
    settled = last_exit_time(time, data["vref"], vref, SETTLE_TOLERANCE * vref)
    settle = max(settled - start_good, 0.0)

    # SUPPLY CURRENT
    idd = window_mean(time, data["idd"], end - CURRENT_WINDOW, end)

    # LATCHED CODE
    threshold = 0.5 * window_mean(time, data["vdd"], end - CURRENT_WINDOW, end)
    if window_mean(time, data["cal_done"], end - CURRENT_WINDOW, end) < threshold:
        raise MeasureError("CAL_DONE is not high at the end of the run")
    searched = code(data, "trim", threshold, end - CURRENT_WINDOW, end)
    latched = code(data, "latch", threshold, end - CURRENT_WINDOW, end)

    iref_error = search_start_error(data, start_good, threshold)

    return {
        "iref_start_error_pct": iref_error,
        "vref_v": vref,
        "settle_us": settle * 1e6,
        "idd_ua": idd * 1e6,
        "latch_error_lsb": abs(latched - searched),
        "trim_code": searched,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(load(os.path.join(folder, DATA_FILE)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vref_v = {figures['vref_v']:.6f}")
    print(f"settle_us = {figures['settle_us']:.3f}")
    print(f"idd_ua = {figures['idd_ua']:.3f}")
    print(f"latch_error_lsb = {figures['latch_error_lsb']}")
    print(f"iref_start_error_pct = {figures['iref_start_error_pct']:.4f}")
    print(f"searched code {figures['trim_code']:06b}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
