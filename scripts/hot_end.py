#!/usr/bin/env python3
"""Hot-end contribution table from a dc testbench run folder.

The run folder (spec/dc/tt of `signoff sim ... dc`) holds the deck and the netlist that
signoff simulated. Its code is held, the temperature points are rerun with each leaf's
junction areas set to zero in turn, and every copy of a bias gate is given a current probe.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TEMPS = (27, 95, 110, 125)
LEAVES = ("eurvane_ptat", "eurvane_ptat_amp", "eurvane_nl", "eurvane_ctat", "eurvane_sum",
          "eurvane_trim", "eurvane_startup", "eurvane_mirror")

# (name, drain net, gate net); currents of several devices on one pair add up
PROBES = (
    ("mpb", "db", "pg_ptat"),
    ("sum_ptat", "sumtop", "pg_ptat"),
    ("replica_ptat", "reptop", "pg_ptat"),
    ("dac_replica", "rs", "pg_ptat"),
    ("driver", "drives", "pg_ctat"),
    ("sum_ctat", "sumtop", "pg_ctat"),
    ("nl_reference", "nls", "pg_nl"),
    ("sum_nl", "sumnl", "pg_nl"),
)

RATIOS = (
    ("summing PTAT copy / MPB", "sum_ptat", "mpb", 1.0),
    ("trim replica / MPB", "replica_ptat", "mpb", 1.0),
    ("DAC replica / MPB", "dac_replica", "mpb", 1.0),
    ("summing CTAT copy / R2 driver", "sum_ctat", "driver", 2.0),
    ("summing nonlinear copy / its reference", "sum_nl", "nl_reference", 1.0),
)

NODES = (("vref", "vref"), ("pcas", "xdut.xcore.pcas"))


class HotEndError(Exception):
    pass


def subckt_span(text, name):
    start = text.find(f".subckt {name} ")
    if start < 0:
        return None
    end = text.find(f".ends {name}", start)
    if end < 0:
        raise HotEndError(f"subcircuit {name} has no .ends")
    return start, end


def zero_junctions(text, name):
    span = subckt_span(text, name)
    if span is None:
        raise HotEndError(f"no subcircuit {name}")
    body = re.sub(r"\b(ad|as|pd|ps)=('[^']*'|\S+)", r"\1=0", text[span[0]:span[1]])
    return text[:span[0]] + body + text[span[1]:]


def join_continuations(text):
    return re.sub(r"\n\+", " ", text)


def add_probes(text):
    """Put a zero-volt source in the source lead of every pfet whose drain and gate match a
    probe. Returns the netlist and, per probe, the list of (instance path, source name)."""
    text = join_continuations(text)
    found = {name: [] for name, _, _ in PROBES}
    out = []
    subckt = None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        if subckt and words and words[0][0] in "xX" and len(words) > 5 and "pfet" in words[5]:
            for name, drain, gate in PROBES:
                if words[1] == drain and words[2] == gate and words[3] == words[4] == "VDD":
                    source = f"vprobe_{name}_{len(found[name])}"
                    words[3] = f"{source}_node"
                    line = " ".join(words) + f"\n{source} VDD {source}_node 0"
                    found[name].append((subckt, source))
        out.append(line)
    for name, drain, gate in PROBES:
        if not found[name]:
            raise HotEndError(f"no pfet with drain {drain} and gate {gate} on VDD")
    return "\n".join(out), found


def instance_path(top_text, subckt):
    """Hierarchical prefix of the one instance of subckt under xdut.xcore."""
    if subckt == "eurvane_core":
        return "xdut.xcore"
    for line in top_text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == subckt:
            return f"xdut.xcore.{words[0].lower()}"
    raise HotEndError(f"no instance of {subckt} in the top level")


def control_block(code, probes, top_text):
    lines = [".control", "set num_threads=1", "set numdgt=10", f"alterparam code={code}",
             "alterparam pgood_at=1", "reset", f"foreach celsius {' '.join(map(str, TEMPS))}",
             "set temp=$celsius", "tran 0.1u 2u", "let last = length(v(vref)) - 1"]
    for label, node in NODES:
        lines += [f"let q = v({node})[last]", f'echo "$celsius {label} $&q" >> hot_points.txt']
    for name, devices in probes.items():
        terms = [f"v.{instance_path(top_text, subckt)}.{source}#branch[last]" for subckt, source in devices]
        lines += [f"let q = {' + '.join(terms)}", f'echo "$celsius {name} $&q" >> hot_points.txt']
    lines += ["end", ".endc"]
    return "\n".join(lines)


def read_code(folder):
    path = Path(folder) / "dc_points.txt"
    if not path.is_file():
        raise HotEndError(f"{path} is missing")
    codes = [line.split()[2] for line in path.read_text().splitlines() if line.startswith("code ")]
    if len(codes) != 1:
        raise HotEndError(f"{path} has {len(codes)} code lines, expected one")
    return int(float(codes[0]))


def read_points(path):
    points = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise HotEndError(f"{path}:{number}: expected 'temperature name value', got {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise HotEndError(f"{path}:{number}: not a number in {line!r}") from None
        if not math.isfinite(value):
            raise HotEndError(f"{path}:{number}: not a finite number")
        points.setdefault(words[1], {})[float(words[0])] = value
    for name in [label for label, _ in NODES] + [name for name, _, _ in PROBES]:
        missing = [t for t in TEMPS if float(t) not in points.get(name, {})]
        if missing:
            raise HotEndError(f"{path}: no {name} at {missing} C")
    return points


def contributions(full, without):
    """Change of VREF(T) - VREF(27 C) that the zeroed junctions made, in mV, per hot temperature."""
    rise = lambda points, t: points["vref"][float(t)] - points["vref"][float(TEMPS[0])]
    return {t: (rise(full, t) - rise(without, t)) * 1e3 for t in TEMPS[1:]}


def copy_ratios(points):
    table = {}
    for label, copy, reference, units in RATIOS:
        table[label] = {t: points[copy][float(t)] * units / points[reference][float(t)] - 1 for t in TEMPS}
    return table


def run_variant(folder, home, head, tail, control, cells, tag, work):
    run_dir = Path(work) / tag
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cells.spice").write_text(cells)
    (run_dir / "run.sp").write_text(f"{head}\n{control}\n{tail}\n")
    points_file = run_dir / "hot_points.txt"
    if points_file.exists():
        points_file.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, env=dict(os.environ, HOME=str(home)),
                            capture_output=True, text=True)
    (run_dir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not points_file.is_file():
        raise HotEndError(f"ngspice failed in {run_dir} (exit {result.returncode})")
    return tag, read_points(points_file)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the dc testbench at one corner (spec/dc/CORNER)")
    parser.add_argument("--work", required=True, help="folder for the variant runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    try:
        folder = Path(args.folder)
        home = folder.parents[2] / "spice"
        deck = (folder / "run.sp").read_text().split("\n")
        if ".control" not in deck or ".endc" not in deck:
            raise HotEndError(f"{folder}/run.sp has no control block")
        head = "\n".join(deck[:deck.index(".control")])
        tail = "\n".join(deck[deck.index(".endc") + 1:])
        cells, probes = add_probes((folder / "cells.spice").read_text())
        control = control_block(read_code(folder), probes, head)
        supplies = re.findall(r"^\.param vdd=([\d.]+)", f"{head}\n{tail}", flags=re.M)
        if not supplies:
            raise HotEndError(f"{folder}/run.sp sets no .param vdd")
        vdd = float(supplies[-1])
        variants = {"full": cells}
        for leaf in LEAVES:
            if subckt_span(cells, leaf) is not None:
                variants[leaf] = zero_junctions(cells, leaf)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(pool.map(lambda item: run_variant(folder, home, head, tail, control, item[1], item[0], args.work),
                                    variants.items()))
    except (HotEndError, OSError) as error:
        print(f"hot_end: {error}", file=sys.stderr)
        return 1
    full = results["full"]
    print(f"Junction contributions in mV, {folder}")
    print("| Junctions of | " + " | ".join(f"{t} C" for t in TEMPS[1:]) + " |")
    print("|---" * len(TEMPS) + "|")
    for leaf in LEAVES:
        if leaf in results:
            values = contributions(full, results[leaf])
            print(f"| {leaf} | " + " | ".join(f"{values[t]:+.3f}" for t in TEMPS[1:]) + " |")
    rise = {t: (full["vref"][float(t)] - full["vref"][float(TEMPS[0])]) * 1e3 for t in TEMPS[1:]}
    print("| whole circuit, VREF(T) - VREF(27 C) | " + " | ".join(f"{rise[t]:+.3f}" for t in TEMPS[1:]) + " |")
    print()
    print("| | " + " | ".join(f"{t} C" for t in TEMPS) + " |")
    print("|---" * (len(TEMPS) + 1) + "|")
    for label, values in copy_ratios(full).items():
        print(f"| {label} | " + " | ".join(f"{values[t] * 100:+.2f}%" for t in TEMPS) + " |")
    print("| VDD - pcas | " + " | ".join(f"{vdd - full['pcas'][float(t)]:.3f} V" for t in TEMPS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
