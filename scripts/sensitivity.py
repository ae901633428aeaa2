#!/usr/bin/env python3
"""Sensitivity of VREF's linear slope to each mismatch contributor, and its sigma line."""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc_measure  # noqa: E402

TEMPS_C = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
BOLTZMANN_EV = 8.617333e-5
MC_PAIRS = 300
PNP_MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"


class SensitivityError(Exception):
    pass


# CONTRIBUTORS
# Each unit is a set of instances (a regex on the instance name) that carries one mismatch draw
# of the kit when it is one device, or the mean of its instances' draws when it is several.
# kind "gate": 1 mV of delta-VT; "resistor": 1% of the unit chain's resistance; "pnp": 1% of IS;
# "input": 1 mV of PTAT amplifier input error.

CONTRIBUTORS = [
    # group, unit label, kind, cell, instance pattern, search
    ("PTAT core mirror", "MPA", "gate", "eurvane_mirror", r"XMptat_MPA_\d+", True),
    ("PTAT core mirror", "MPB", "gate", "eurvane_mirror", r"XMptat_MPB_\d+", True),
    ("R2 drivers", "M18", "gate", "eurvane_mirror", r"XMctat_M18_\d+", False),
    ("R2 drivers", "M22", "gate", "eurvane_mirror", r"XMctat_M22_\d+", False),
    ("nonlinear unit", "M10", "gate", "eurvane_mirror", r"XMnl_M10_\d+", False),
    ("CTAT bias copy", "ctat M1", "gate", "eurvane_mirror", r"XMctat_M1_\d+", False),
    ("nonlinear bias copy", "nl M1", "gate", "eurvane_mirror", r"XMnl_M1_\d+", False),
    ("summing copies", "M1 (CTAT)", "gate", "eurvane_mirror", r"XMsum_M1_\d+", False),
    ("summing copies", "M3 (PTAT)", "gate", "eurvane_mirror", r"XMsum_M3_\d+", False),
    ("summing copies", "M2 (nonlinear)", "gate", "eurvane_mirror", r"XMsum_M2_\d+", False),
    ("trim replica", "M7", "gate", "eurvane_mirror", r"XMsum_M7_\d+", False),
    ("trim replica", "M9", "gate", "eurvane_mirror", r"XMsum_M9_\d+", False),
    ("trim replica", "M8", "gate", "eurvane_mirror", r"XMsum_M8_\d+", False),
    ("trim replica", "MPR", "gate", "eurvane_mirror", r"XMtrim_MPR_\d+", False),
    ("trim replica", "MPL", "gate", "eurvane_trim", r"XMPL(_\d+)?", False),
    ("summing cascodes", "M4 (CTAT)", "gate", "eurvane_sum", r"XM4", False),
    ("summing cascodes", "M6 (PTAT)", "gate", "eurvane_sum", r"XM6", False),
    ("summing cascodes", "M5 (nonlinear)", "gate", "eurvane_sum", r"XM5", False),
    ("generator cascodes", "MCA", "gate", "eurvane_ptat", r"XMCA", False),
    ("generator cascodes", "MCB", "gate", "eurvane_ptat", r"XMCB", False),
    ("generator cascodes", "M19", "gate", "eurvane_ctat", r"XM19", False),
    ("generator cascodes", "M23", "gate", "eurvane_ctat", r"XM23", False),
    ("generator cascodes", "nl M11", "gate", "eurvane_nl", r"XM11", False),
    ("CTAT amplifier", "M8 (input)", "gate", "eurvane_ctat", r"XM8", False),
    ("CTAT amplifier", "M9 (input)", "gate", "eurvane_ctat", r"XM9", False),
    ("CTAT amplifier", "M10 (fold source)", "gate", "eurvane_ctat", r"XM10", False),
    ("CTAT amplifier", "M11 (fold source)", "gate", "eurvane_ctat", r"XM11", False),
    ("CTAT amplifier", "M12 (cascode)", "gate", "eurvane_ctat", r"XM12", False),
    ("CTAT amplifier", "M13 (cascode)", "gate", "eurvane_ctat", r"XM13", False),
    ("CTAT amplifier", "M14 (cascode)", "gate", "eurvane_ctat", r"XM14", False),
    ("CTAT amplifier", "M15 (cascode)", "gate", "eurvane_ctat", r"XM15", False),
    ("CTAT amplifier", "M16 (sink)", "gate", "eurvane_ctat", r"XM16", False),
    ("CTAT amplifier", "M17 (sink)", "gate", "eurvane_ctat", r"XM17", False),
    ("nonlinear diode", "M8", "gate", "eurvane_nl", r"XM8", False),
    ("pcas bias", "MPC (copy)", "gate", "eurvane_ptat", r"XMPC", False),
    ("pcas bias", "MNB (mirror)", "gate", "eurvane_ptat", r"XMNB", False),
    ("pcas bias", "MNS (mirror)", "gate", "eurvane_ptat", r"XMNS", False),
    ("pcas bias", "MPD (diode)", "gate", "eurvane_ptat", r"XMPD", False),
    ("R1 against R4", "R1", "resistor", "eurvane_res", r"XR1_\d+", False),
    ("R2 against R4", "R2", "resistor", "eurvane_res", r"XR2_\d+", False),
    ("R3 against R4", "R3", "resistor", "eurvane_res", r"XR3_\d+", False),
    ("pnp", "Q1", "pnp", "eurvane_ctat", r"XQ1", False),
    ("subthreshold pair", "M4 against M3", "pair", "eurvane_ptat", r"XM4_\d+", True),
]


# NETLIST EDITS

def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise SensitivityError(f"no subcircuit {cell}")


def find_instances(lines, cell, pattern):
    start, end = subckt_span(lines, cell)
    regex = re.compile(pattern + r"$", re.IGNORECASE)
    found = [index for index in range(start + 1, end) if lines[index].split() and regex.match(lines[index].split()[0])]
    if not found:
        raise SensitivityError(f"no instance matching {pattern} in {cell}")
    return found


def device_size(line):
    """(model, W, L, nf) of a MOS or resistor instance line."""
    words = line.split()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    values = {}
    for key in ("w", "l", "nf"):
        match = re.search(rf"\b{key}=([0-9.eE+-]+)", line, re.IGNORECASE)
        values[key] = float(match.group(1)) if match else None
    if model is None or values["w"] is None or values["l"] is None:
        raise SensitivityError(f"no model, W or L in {line!r}")
    return model, values["w"], values["l"], int(values["nf"] or 1)


def shift_gates(text, cell, pattern, millivolts):
    """Put a source in series with the gate of every matching MOS instance.

    The shift weakens the device by the given delta-VT: a pfet's gate is raised and an nfet's lowered."""
    lines = logical_lines(text)
    found = find_instances(lines, cell, pattern)
    sources = []
    for index in found:
        words = lines[index].split()
        name, gate = words[0], words[2]
        model = device_size(lines[index])[0]
        if "fet" not in model:
            raise SensitivityError(f"{name} is not a MOS device")
        sign = 1 if "pfet" in model else -1
        shifted = f"sens_{name.lower()}_g"
        words[2] = shifted
        lines[index] = " ".join(words)
        sources.append(f"Vsens_{name.lower()} {shifted} {gate} dc {sign * millivolts * 1e-3:.6g}")
    _, end = subckt_span(lines, cell)
    lines[end:end] = sources
    return "\n".join(lines) + "\n"


def scale_lengths(text, cell, pattern, length):
    """Set L of every matching resistor unit."""
    lines = logical_lines(text)
    for index in find_instances(lines, cell, pattern):
        lines[index] = re.sub(r"\bl=[0-9.eE+-]+", f"l={length:.9g}", lines[index], flags=re.IGNORECASE)
    return "\n".join(lines) + "\n"


def shift_pnp_saturation(text, cell, pattern, percent):
    """Raise IS of the pnp by the given percent, as a PTAT source in series with its emitter."""
    lines = logical_lines(text)
    found = find_instances(lines, cell, pattern)
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} pnp instances match {pattern}")
    index = found[0]
    words = lines[index].split()
    name, emitter = words[0], words[3]
    shifted = f"sens_{name.lower()}_e"
    words[3] = shifted
    lines[index] = " ".join(words)
    source = (f"Bsens_{name.lower()} {emitter} {shifted} "
              f"v=-{BOLTZMANN_EV}*(temper+273.15)*ln({1 + percent / 100:.6g})")
    _, end = subckt_span(lines, cell)
    lines[end:end] = [source]
    return "\n".join(lines) + "\n"


def shift_amplifier_input(deck, millivolts):
    """Put a source in series with the PTAT amplifier's B input, so that A - B moves by that much."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xamp" and words[-1].lower() == "eurvane_ptat_amp":
            if words[4].lower() != "b":
                raise SensitivityError(f"the amplifier's B input is {words[4]}, not b")
            words[4] = "sens_b"
            lines[index] = " ".join(words) + f"\nVsens_amp sens_b b dc {millivolts * 1e-3:.6g}"
            return "\n".join(lines) + "\n"
    raise SensitivityError("no xamp instance of eurvane_ptat_amp in the deck")


# DECKS

def held_code_control(code):
    sweep = " ".join(str(t) for t in TEMPS_C)
    return f""".control
set num_threads=1
set numdgt=10
shell rm -f dc_points.txt
alterparam pgood_at=1
alterparam code={code}
reset
foreach celsius {sweep}
  set temp=$celsius
  tran 0.1u 2u
  let last = length(v(vref)) - 1
  let held = v(vref)[last]
  let error_held = v(xdut.xcore.a)[last] - v(xdut.xcore.b)[last]
  echo "temp $celsius $&held" >> dc_points.txt
  echo "error $celsius $&error_held" >> dc_points.txt
end
.endc
"""


def replace_control(deck, control):
    match = re.search(r"^\.control\b.*?^\.endc\b[^\n]*\n", deck, re.MULTILINE | re.DOTALL)
    if not match:
        raise SensitivityError("no .control block in the deck")
    return deck[:match.start()] + control + deck[match.end():]


def header_of(deck):
    """The kit's part of a signoff deck, up to its cells."""
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[:index]) + "\n"
    raise SensitivityError("no '.include cells.spice' in the deck")


def mismatch_deck(header, sizes):
    """Pairs of each device size, each device with a draw of its own, at about the unit current."""
    header = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", header)
    if "MC_MM_SWITCH=1" not in header:
        raise SensitivityError("the deck header does not set MC_MM_SWITCH")
    lines = [header, "Vdd vdd 0 1.8"]
    for group, (model, width, length, fingers) in enumerate(sizes):
        for pair in range(MC_PAIRS):
            for side in "ab":
                node = f"g{group}_{pair}{side}"
                if "pfet" in model:
                    lines.append(f"X{node} {node} {node} vdd vdd {model} w={width:g} l={length:g} nf={fingers}")
                    lines.append(f"I{node} {node} 0 1u")
                elif "nfet" in model:
                    lines.append(f"X{node} {node} {node} 0 0 {model} w={width:g} l={length:g} nf={fingers}")
                    lines.append(f"I{node} vdd {node} 0.5u")
                else:
                    raise SensitivityError(f"no pair bias for {model}")
    for pair in range(MC_PAIRS):
        for side in "ab":
            lines.append(f"Xr{pair}{side} r{pair}{side} 0 0 {RESISTOR_MODEL} w=1 l=20")
            lines.append(f"Ir{pair}{side} 0 r{pair}{side} 10u")
            lines.append(f"Xq{pair}{side} 0 0 q{pair}{side} {PNP_MODEL}")
            lines.append(f"Iq{pair}{side} 0 q{pair}{side} 1u")
    lines += [".control", "set num_threads=1", "set numdgt=10", "op", "shell rm -f mc_points.txt"]
    for group in range(len(sizes)):
        for pair in range(MC_PAIRS):
            lines.append(f'echo "mos{group} {pair} $&v(g{group}_{pair}a) $&v(g{group}_{pair}b)" >> mc_points.txt')
    for pair in range(MC_PAIRS):
        lines.append(f'echo "res {pair} $&v(r{pair}a) $&v(r{pair}b)" >> mc_points.txt')
        lines.append(f'echo "pnp {pair} $&v(q{pair}a) $&v(q{pair}b)" >> mc_points.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_body_deck(header):
    """Nominal unit at L=20 and L=20.2, for the length that gives 1% of resistance."""
    header = re.sub(r"MC_MM_SWITCH=1", "MC_MM_SWITCH=0", header)
    return header + f"""Xa a 0 0 {RESISTOR_MODEL} w=1 l=20
Ia 0 a 10u
Xb b 0 0 {RESISTOR_MODEL} w=1 l=20.2
Ib 0 b 10u
.control
set num_threads=1
set numdgt=10
op
shell rm -f body_points.txt
echo "body 20 $&v(a)" >> body_points.txt
echo "body 20.2 $&v(b)" >> body_points.txt
.endc
.end
"""


def stage(folder, files, reuse):
    """Write a run's files; False when reuse finds the same files already run to the end."""
    folder = Path(folder)
    if reuse and (folder / "run.ok").is_file() and all(
            (folder / name).is_file() and (folder / name).read_text() == text for name, text in files.items()):
        return False
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return True


def run_ngspice(folder, home):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True)
    (Path(folder) / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SensitivityError(f"ngspice failed in {folder} (exit {result.returncode})")
    (Path(folder) / "run.ok").write_text("")


# FIGURES

def pair_sigma(rows, transform):
    """Sigma of the difference of each pair after transform, over the rows."""
    differences = [transform(a) - transform(b) for a, b in rows]
    if len(differences) < 10:
        raise SensitivityError(f"{len(differences)} pairs, too few for a sigma")
    return statistics.stdev(differences)


def read_mc_points(path):
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise SensitivityError(f"{path}:{number}: expected 'kind pair a b', got {line!r}")
        try:
            a, b = float(words[2]), float(words[3])
        except ValueError:
            raise SensitivityError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(a) and math.isfinite(b)):
            raise SensitivityError(f"{path}:{number}: not a finite number in {line!r}")
        rows.setdefault(words[0], []).append((a, b))
    return rows


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def slope_of_points(path):
    points = dc_measure.read_points(path)
    return dc_measure.slope_ppm(dc_measure.curve(points, "temp")), points


def error_slope_uv(points):
    """Least-squares slope of the input error over the span, in uV/C."""
    curve = dc_measure.curve(points, "error")
    temps = [t for t, _ in curve]
    if min(temps) > dc_measure.SPAN_C[0] or max(temps) < dc_measure.SPAN_C[1]:
        raise SensitivityError("the input error does not cover the span")
    mean_t = sum(temps) / len(temps)
    mean_v = sum(v for _, v in curve) / len(curve)
    spread = sum((t - mean_t) ** 2 for t in temps)
    return sum((t - mean_t) * (v - mean_v) for t, v in curve) / spread * 1e6


def value_at(points, kind, x):
    for point_x, value in dc_measure.curve(points, kind):
        if abs(point_x - x) < 1e-9:
            return value
    raise SensitivityError(f"no '{kind}' point at {x:g}")


def group_lines(rows):
    """{group: RSS of its units' lines}, in the order the groups first appear."""
    groups = {}
    for row in rows:
        groups.setdefault(row["group"], []).append(row["line"])
    return {group: rss(lines) for group, lines in groups.items()}


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="dc run folder at tt without samples (spec/dc/tt)")
    parser.add_argument("--samples", nargs="*", default=[], help="dc run folders of mismatch samples")
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="keep runs in --out whose deck and cells are unchanged and that ran to the end")
    args = parser.parse_args()
    try:
        return report(args)
    except (SensitivityError, dc_measure.MeasureError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1


def report(args):
    run = Path(args.run).resolve()
    home = run.parents[2] / "spice"
    deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else None
    cells_path = run / "cells.spice"
    if deck is None or not cells_path.is_file() or not (home / ".spiceinit").is_file():
        raise SensitivityError(f"{run} is not a signoff dc run folder")
    cells = cells_path.read_text()
    nominal_points = dc_measure.read_points(run / "dc_points.txt")
    code = int(round(dc_measure.curve(nominal_points, "code")[0][1]))
    out = Path(args.out).resolve()
    if not args.reuse:
        shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    # kit sigma of each unit size, from pairs with a draw each
    lines = logical_lines(cells)
    sizes = []
    for _, _, kind, cell, pattern, _ in CONTRIBUTORS:
        if kind in ("gate", "pair"):
            for index in find_instances(lines, cell, pattern):
                size = device_size(lines[index])
                if size not in sizes:
                    sizes.append(size)
    header = header_of(deck)
    staged = [name for name, text in (("mismatch", mismatch_deck(header, sizes)), ("body", resistor_body_deck(header)))
              if stage(out / name, {"run.sp": text}, args.reuse)]
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        list(pool.map(lambda name: run_ngspice(out / name, home), staged))
    mc = read_mc_points(out / "mismatch" / "mc_points.txt")
    sigma_vt = {}
    for group, size in enumerate(sizes):
        # VGS of a diode pair differs by exactly the delta-VT when only VT varies
        sigma_vt[size] = pair_sigma(mc[f"mos{group}"], lambda v: v) / math.sqrt(2) * 1e3
    sigma_unit_r = pair_sigma(mc["res"], lambda v: v) / math.sqrt(2) / statistics.mean(a for a, _ in mc["res"]) * 100
    thermal = BOLTZMANN_EV * 300.15
    sigma_is = pair_sigma(mc["pnp"], lambda v: v) / math.sqrt(2) / thermal * 100
    body = dc_measure.read_points(out / "body" / "body_points.txt")["body"]
    per_length = (body[1][1] - body[0][1]) / (body[1][0] - body[0][0])
    offset = body[0][1] - per_length * body[0][0]
    length_for_1pct = (1.01 * body[0][1] - offset) / per_length

    # one run a contributor, and the nominal
    jobs = [("nominal", cells, held_code_control(code), None)]
    jobs.append(("nominal_search", cells, None, None))
    for group, unit, kind, cell, pattern, search in CONTRIBUTORS:
        tag = re.sub(r"[^a-z0-9]+", "_", f"{group} {unit}".lower()).strip("_")
        if kind == "gate" or kind == "pair":
            edited = shift_gates(cells, cell, pattern, 1.0)
        elif kind == "resistor":
            edited = scale_lengths(cells, cell, pattern, length_for_1pct)
        else:
            edited = shift_pnp_saturation(cells, cell, pattern, 1.0)
        jobs.append((tag, edited, held_code_control(code), None))
        if search:
            jobs.append((tag + "_search", edited, None, None))
    jobs.append(("amplifier_input", cells, held_code_control(code), "input"))

    def prepare(job):
        tag, text, control, special = job
        folder = out / tag
        body_deck = deck if control is None else replace_control(deck, control)
        if special == "input":
            body_deck = shift_amplifier_input(body_deck, 1.0)
        if stage(folder, {"cells.spice": text, "run.sp": body_deck}, args.reuse):
            run_ngspice(folder, home)
        return tag

    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        list(pool.map(prepare, jobs))

    nominal_slope, nominal = slope_of_points(out / "nominal" / "dc_points.txt")
    nominal_vref = value_at(nominal, "temp", 27)
    print(f"nominal: code {code}, VREF(27 C) {nominal_vref:.6f} V, slope {nominal_slope:+.3f} ppm/C")
    search_code = int(round(dc_measure.curve(dc_measure.read_points(out / "nominal_search" / "dc_points.txt"), "code")[0][1]))
    if search_code != code:
        raise SensitivityError(f"the nominal search found code {search_code}, the run folder {code}")

    rows = []
    for group, unit, kind, cell, pattern, search in CONTRIBUTORS:
        tag = re.sub(r"[^a-z0-9]+", "_", f"{group} {unit}".lower()).strip("_")
        slope, points = slope_of_points(out / tag / "dc_points.txt")
        change = slope - nominal_slope
        vref_change = (value_at(points, "temp", 27) - nominal_vref) * 1e3
        note = "held code"
        if search:
            searched_slope, searched = slope_of_points(out / (tag + "_search") / "dc_points.txt")
            searched_code = int(round(dc_measure.curve(searched, "code")[0][1]))
            note = f"searched code {searched_code}"
            if searched_code == code:
                change = searched_slope - nominal_slope
        found = find_instances(lines, cell, pattern)
        if kind == "gate":
            size = device_size(lines[found[0]])
            sigma = sigma_vt[size] / math.sqrt(len(found))
            per, unit_sigma = "1 mV", f"{sigma:.3f} mV"
        elif kind == "pair":
            size = device_size(lines[found[0]])
            others = find_instances(lines, cell, r"XM3_\d+")
            sigma = sigma_vt[size] * math.sqrt(1 / len(found) + 1 / len(others))
            per, unit_sigma = "1 mV", f"{sigma:.3f} mV"
        elif kind == "resistor":
            sigma = sigma_unit_r / math.sqrt(len(found))
            per, unit_sigma = "1 %", f"{sigma:.3f} %"
        else:
            sigma = sigma_is
            per, unit_sigma = "1 % of IS", f"{sigma:.2f} %"
        size_text = "" if kind in ("resistor", "pnp") else "{0:g}/{1:g} x{2}".format(*device_size(lines[found[0]])[1:3], len(found))
        rows.append({"group": group, "unit": unit, "size": size_text, "per": per, "change": change,
                     "vref_mv": vref_change, "sigma": unit_sigma, "line": abs(change) * sigma, "note": note})

    # trimmed input error: VREF per mV of input error times the samples' sigma of its slope
    input_slope, input_points = slope_of_points(out / "amplifier_input" / "dc_points.txt")
    gain = (value_at(input_points, "temp", 27) - nominal_vref) / 1e-3
    sample_slopes, error_slopes = [], []
    for folder in args.samples:
        slope, points = slope_of_points(Path(folder) / "dc_points.txt")
        sample_slopes.append(slope)
        error_slopes.append(error_slope_uv(points))

    print()
    print("| Group | Unit | Size (W/L x instances) | Perturbation | Slope change (ppm/C) | VREF(27 C) change (mV) | Kit sigma | Line (ppm/C) | Code |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['group']} | {row['unit']} | {row['size']} | {row['per']} | {row['change']:+.3f} | "
              f"{row['vref_mv']:+.3f} | {row['sigma']} | {row['line']:.2f} | {row['note']} |")
    print(f"| trimmed input error | A - B | | 1 mV | {input_slope - nominal_slope:+.3f} | {gain:+.3f} | | | held code |")
    print()
    totals = group_lines(rows)
    if len(error_slopes) >= 2:
        drift_line = abs(gain) * statistics.stdev(error_slopes) / (nominal_vref * 1e3) * 1e3
        totals["trimmed input error drift"] = drift_line
        print(f"input error slope over {len(error_slopes)} samples: sigma {statistics.stdev(error_slopes):.3f} uV/C, "
              f"line {drift_line:.2f} ppm/C")
    print("| Group | Line (ppm/C) |")
    print("|---|---|")
    for group, line in totals.items():
        print(f"| {group} | {line:.2f} |")
    print(f"| predicted sigma of the slope (root-sum-square) | {rss(totals.values()):.2f} |")
    print()
    print(f"kit sigma: res_high_po W=1 L=20 unit {sigma_unit_r:.3f} %, pnp IS {sigma_is:.2f} %, "
          + ", ".join(f"{model.replace('sky130_fd_pr__', '')} {w:g}/{l:g} nf={nf} {sigma:.3f} mV"
                      for (model, w, l, nf), sigma in sigma_vt.items()))
    print(f"resistor: L={length_for_1pct:.4f} gives 1% more than L=20 ({MC_PAIRS} pairs a size)")
    if len(sample_slopes) >= 2:
        print(f"samples: {len(sample_slopes)}, slope_ppm mean {statistics.mean(sample_slopes):+.2f}, "
              f"sigma {statistics.stdev(sample_slopes):.2f} ppm/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
