#!/usr/bin/env python3
"""Fit the Eurvane model to block simulations at one corner and compare it with the transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPS = tuple(range(-40, 126, 15))  # the block deck's dc sweep
TNOM = 27.0
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5
I_FIT = 1e-6          # PTAT unit current of the block benches at TNOM
BIAS_STEP = 1.1       # second bias of the pnp and M8, for their slope
HELD_CODE = 32        # the trim's zero
R4_UNITS = 61

# Voltage windows of the one operating state, for every temperature and corner
PLAUSIBLE = {
    "vr1": (0.03, 0.12),
    "error": (-0.01, 0.01),
    "vbe": (0.3, 1.0),
    "vgs8": (0.15, 0.8),
    "w_ptat": (3.0, 12.0),
    "w_ctat": (0.2, 1.0),
    "w_nl": (0.2, 1.2),
    "vbe_low": (0.3, 1.0),
    "vbe_high": (0.3, 1.0),
    "vgs8_low": (0.15, 0.8),
    "vgs8_high": (0.15, 0.8),
    "step": (0.3e-3, 0.8e-3),
    "dvgs_slope": (-0.06, 0.02),
    "vref": (0.8, 1.2),
}
BLOCK_COLUMNS = ("temp", "vr1", "error", "vbe", "vgs8", "w_ptat", "w_ctat", "w_nl", "step", "dvgs_slope")
BIAS_COLUMNS = ("temp", "vbe_low", "vbe_high", "vgs8_low", "vgs8_high")


class BenchError(Exception):
    pass


# DECKS
BLOCKS_DECK = """Eurvane model parameters: the three generators and the summing mirror
.include {header}
.include {netlist}
.param vdd={vdd}
.options klu

Vsupply vdd 0 dc {vdd}
Vgateoff gate_off 0 dc {{vdd + 0.3}}
Vheld held 0 dc {{vdd - 0.5}}

* PTAT CORE AT THE HELD CODE
* The latches are held cleared, which is code 32, and the amplifier runs closed loop.
xstart vdd 0 pg_ptat sense kick eurvane_startup
xptat vdd 0 pg_ptat pcas a b s3 sense a a da db eurvane_ptat
xamp vdd 0 a b pg_ptat pg_ptat pcas 0 vdd 0 vdd sign trim_p trim_n eurvane_ptat_amp
xtrim vdd 0 0 0 0 0 0 0 0 0 vdd iref trim_p trim_n pg_ptat pcas rs eurvane_trim
xres 0 s3 r3top r2top vref_sum eurvane_res

* PTAT CORES AT CODES 16 AND 48, FOR THE TRIM STEP
* Their DACs take their reference from 1 V over a string like R4, the same for both,
* and their code through the search select (CAL of the trim block high, the
* amplifier's own CAL low), with the half-step cell on in both. Latches held open on
* the code sent every point of the sweep through gmin stepping.
Vr4 r4top 0 dc 1
Vr4sense r4top r4_0 dc 0
{r4_string}
{step_cores}

* CTAT AND NONLINEAR GENERATORS ON THE CORE'S BIAS
xctat vdd 0 pg_ptat pcas pg_ctat r2top q1s drives eurvane_ctat
xnl vdd 0 pcas r3top r3top pg_nl m8s nls eurvane_nl

* WEIGHT MIRROR ARRAY AND SUMMING CASCODES ON THE GENERATORS' GATES
* Its unit copies sit close to saturation, so each copies its generator within
* 0.3 to 0.5% only at the generators' own gate and drain voltages.
xmirror vdd pg_ctat pg_nl pg_ptat da db drives m8s nls q1s repnl reptop rs sumnl sumtop eurvane_mirror
Vsumtop sumtop sumtop_sum dc 0
Vsumnl sumnl sumnl_sum dc 0
xsum vdd 0 pcas vref_sum iref sumtop_sum sumnl_sum reptop repnl eurvane_sum

* CTAT COPY ALONE
* K1 and K3 share sumtop inside the array, so a second array with only pg_ctat on
* gives K1 at the same gate and drain voltages, and K3 is the rest of sumtop.
xprobe vdd pg_ctat gate_off gate_off held held held held held held held held held held sumtop_probe eurvane_mirror
Eprobe sumtop_hold 0 sumtop 0 1
Vprobe sumtop_hold sumtop_probe dc 0

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
* Only what the table needs is saved: with every node saved the sweep took twice as long.
save v(s3) v(a) v(b) v(r2top) v(r3top) v(vref_sum)
save v(a_48) v(b_48) v(a_16) v(b_16) v(s3_16) v(s3_48)
save vsumtop#branch vsumnl#branch vprobe#branch
dc temp {first} {last} {step}
let vr1 = v(s3)
let error = v(a) - v(b)
let vbe = v(r2top)
let vgs8 = v(r3top)
let copy_ctat = abs(i(vprobe))
let copy_nl = abs(i(vsumnl))
let copy_ptat = abs(i(vsumtop)) - copy_ctat
let per_amp = v(vref_sum) / (copy_ctat + copy_nl + copy_ptat)
let w_ptat = per_amp * copy_ptat / vr1
let w_ctat = per_amp * copy_ctat / vbe
let w_nl = per_amp * copy_nl / vgs8
let step = (v(a_48) - v(b_48) - v(a_16) + v(b_16)) / 32
let dvgs_slope = (v(a_48) - v(b_48) + v(s3_48) - v(a_16) + v(b_16) - v(s3_16)) / ln(v(s3_48) / v(s3_16))
wrdata blocks.txt vr1 error vbe vgs8 w_ptat w_ctat w_nl step dvgs_slope
.endc
.end
"""

BIAS_DECK = """Eurvane model parameters: pnp and M8 at two PTAT biases
.include {header}
.include {netlist}
.param vdd={vdd}

Vsupply vdd 0 dc {vdd}

* PNP AND M8 AT TWO PTAT BIASES
* Each bias is a unit under its cascode, as the generators' own copies are, with a
* cascode bias diode like the PTAT generator's.
Bcas pcas 0 i = {ifit} * (temper + 273.15) / 300.15
Xcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=3 nf=1
xctat_low vdd 0 pg_low pcas ctat_low r2_low q1s_low drives_low eurvane_ctat
xctat_high vdd 0 pg_high pcas ctat_high r2_high q1s_high drives_high eurvane_ctat
xnl_low vdd 0 pcas xs_low xs_low pg_nl_low m8s_low nls_low eurvane_nl
xres_low 0 s3_low xs_low r2_low vref_low eurvane_res
xnl_high vdd 0 pcas xs_high xs_high pg_nl_high m8s_high nls_high eurvane_nl
xres_high 0 s3_high xs_high r2_high vref_high eurvane_res
Xunit_low unit_low pg_low vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Xcas_low pg_low pcas unit_low vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
Bbias_low pg_low 0 i = {ifit} * (temper + 273.15) / 300.15
Xunit_high unit_high pg_high vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Xcas_high pg_high pcas unit_high vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
Bbias_high pg_high 0 i = {ifit} * {bias_step} * (temper + 273.15) / 300.15
Xunit_low_n unit_low_n pg_low_n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Xcas_low_n pg_low_n pcas unit_low_n vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
Bbias_low_n pg_low_n 0 i = {ifit} * (temper + 273.15) / 300.15
Xunit_high_n unit_high_n pg_high_n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1
Xcas_high_n pg_high_n pcas unit_high_n vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1
Bbias_high_n pg_high_n 0 i = {ifit} * {bias_step} * (temper + 273.15) / 300.15

* MIRROR UNITS
* The generators' units sit in the weight mirror array; these stand in for them.
{units}

.control
set num_threads=1
set numdgt=10
set temp={tnom}
op
let vbe_low = v(r2_low)
let vbe_high = v(r2_high)
let vgs8_low = v(xs_low)
let vgs8_high = v(xs_high)
echo "temp vbe_low vbe_high vgs8_low vgs8_high" > bias.txt
echo "{tnom} $&vbe_low $&vbe_high $&vgs8_low $&vgs8_high" >> bias.txt
.endc
.end
"""

TRANSISTOR_DECK = """Eurvane VREF over temperature on the held code, transistors
.include {header}
.include {netlist}
.include {top}
.param vdd={vdd} code={code}
.options klu

Vsupply vdd 0 dc {vdd}
Rpgood pgood 0 1k
Rclock clock 0 1k
Xdut vdd 0 vref pgood clock done trim5 trim4 trim3 trim2 trim1 trim0 eurvane
Cload vref 0 2p
.include {hold}

.control
set num_threads=1
set numdgt=10
shell rm -f transistors.txt
echo "temp vref" > transistors.txt
save vref
foreach celsius {temps}
  set temp=$celsius
  tran 0.1u 2u
  let vref_now = v(vref)[length(v(vref)) - 1]
  echo "$celsius $&vref_now" >> transistors.txt
end
.endc
.end
"""

def resistor_string(name, units):
    """units of res_high_po W=1 L=20 in series from NAME_0 to ground."""
    nodes = [f"{name}_{k}" for k in range(units)] + ["0"]
    return "\n".join(f"XR{name}_{k} {nodes[k]} {nodes[k + 1]} 0 sky130_fd_pr__res_high_po W=1 L=20"
                     for k in range(units))


def stand_in_units():
    """Plain units for the generators' mirror units in the bias deck, with the array's junctions."""
    unit = "sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"
    lines = []
    for side in ("low", "high"):
        lines += [f"Xq1s_{side} q1s_{side} pg_{side} vdd vdd {unit}",
                  f"Xdrive1_{side} drives_{side} ctat_{side} vdd vdd {unit}",
                  f"Xdrive2_{side} drives_{side} ctat_{side} vdd vdd {unit}",
                  f"Xm8s_{side} m8s_{side} pg_{side}_n vdd vdd {unit}",
                  f"Xnls_{side} nls_{side} pg_nl_{side} vdd vdd {unit}"]
    return "\n".join(lines)


def step_core(code):
    """A PTAT core whose DAC takes code through the search select, in DC."""
    bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(5, -1, -1))
    return "\n".join([
        f"xstart_{code} vdd 0 pg_{code} sense_{code} kick_{code} eurvane_startup",
        f"xptat_{code} vdd 0 pg_{code} pcas_{code} a_{code} b_{code} s3_{code} sense_{code} a_{code} a_{code} "
        f"da_{code} db_{code} eurvane_ptat",
        f"xmirror_{code} vdd gate_off gate_off pg_{code} da_{code} db_{code} held held held held held held "
        f"rs_{code} held held eurvane_mirror",
        f"xamp_{code} vdd 0 a_{code} b_{code} pg_{code} pg_{code} pcas_{code} 0 vdd 0 vdd sign_{code} "
        f"trim_p_{code} trim_n_{code} eurvane_ptat_amp",
        f"xtrim_{code} vdd 0 {bits} vdd 0 vdd iref_{code} trim_p_{code} trim_n_{code} pg_{code} pcas_{code} rs_{code} eurvane_trim",
        f"xres_{code} 0 s3_{code} r3_{code} r2_{code} vref_{code} eurvane_res",
        f"Firef_{code} 0 iref_{code} Vr4sense 1",
    ])


SWEEP_DECK = """Eurvane model over temperature at every code
.param vdd={vdd}

Vsupply vdd 0 dc {vdd}
Vcal cal 0 dc 0
{instances}
.model reference eurvane_model {parameters}

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=10
shell rm -f sweep.txt
echo "temp code vref" > sweep.txt
foreach celsius {temps}
  set temp=$celsius
  op
{echoes}
end
.endc
.end
"""


def sweep_instances():
    """One model instance a code, each on its own bit sources."""
    lines, echoes = [], []
    for code in range(64):
        for bit in range(5, -1, -1):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"Vc{code}_{bit} c{code}_{bit} 0 dc {level}")
        bits = " ".join(f"c{code}_{bit}" for bit in range(5, -1, -1))
        lines.append(f"N{code} vdd 0 vref{code} sign{code} cal {bits} reference")
        echoes.append(f"  let vref_now = v(vref{code})\n  echo \"$celsius {code} $&vref_now\" >> sweep.txt")
    return "\n".join(lines), "\n".join(echoes)


# TABLES
def read_table(path, columns, every_row_a_temperature=True, windows=True):
    """Columns of a whitespace table with a header line, every temperature present."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    # the first column is the temperature, whatever ngspice calls its sweep
    if not lines or [name.lower() for name in lines[0][1:]] != list(columns[1:]):
        raise BenchError(f"{path} does not start with the header {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")
    data = np.array(rows, dtype=float).reshape(-1, len(columns))
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a non-finite value")
    if every_row_a_temperature and tuple(data[:, 0]) != tuple(float(t) for t in TEMPS):
        raise BenchError(f"{path} does not hold exactly the temperatures {TEMPS}")
    table = {name: data[:, index] for index, name in enumerate(columns)}
    for name, values in table.items():
        if windows and name in PLAUSIBLE:
            low, high = PLAUSIBLE[name]
            if values.min() < low or values.max() > high:
                raise BenchError(f"{path} {name} leaves {low:g} to {high:g}, outside the one operating state")
    return table


# FIT
def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + KELVIN)


def fit_junction(celsius, volts):
    """v0, vnom and eta of V(T) = v0 - (v0 - vnom) T/Tnom - eta UT ln(T/Tnom)."""
    kelvin = np.asarray(celsius, dtype=float) + KELVIN
    ratio = kelvin / (TNOM + KELVIN)
    basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(celsius) * np.log(ratio)])
    (v0, vnom, eta), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    return v0, vnom, eta


def fit_polynomial(celsius, values, order):
    """Coefficients in powers of (T - Tnom), lowest first."""
    offset = np.asarray(celsius, dtype=float) - TNOM
    return np.polynomial.polynomial.polyfit(offset, values, order)


def fit_parameters(blocks, bias):
    """Model parameters from the block table, in the model's own names."""
    temps = blocks["temp"]
    ut = thermal_voltage(temps)

    # PTAT pair and amplifier
    slope_factor = (blocks["vr1"] + blocks["error"]) / (ut * np.log(8))
    n0, n1, n2 = fit_polynomial(temps, slope_factor, 2)
    vos, vos_tc = fit_polynomial(temps, blocks["error"], 1)
    step, step_slope = fit_polynomial(temps, blocks["step"], 1)
    dvgs_slope, dvgs_slope_tc = fit_polynomial(temps, blocks["dvgs_slope"], 1)

    # pnp and M8 on the core's bias, and their slope against bias
    vg0, veb0, eta_eb = fit_junction(temps, blocks["vbe"])
    vx0, vgs0, eta_gs = fit_junction(temps, blocks["vgs8"])
    if tuple(bias["temp"]) != (TNOM,):
        raise BenchError(f"the bias table is not one row at {TNOM:g} C")
    log_step = float(thermal_voltage(TNOM)) * np.log(BIAS_STEP)
    n_eb = float((bias["vbe_high"][0] - bias["vbe_low"][0]) / log_step)
    n8 = float((bias["vgs8_high"][0] - bias["vgs8_low"][0]) / log_step)

    parameters = {
        "vg0": vg0, "veb0": veb0, "eta_eb": eta_eb, "n_eb": n_eb,
        "vx0": vx0, "vgs0": vgs0, "eta_gs": eta_gs, "n8": n8,
        "n0": n0, "n1": n1, "n2": n2,
        "vos": vos, "vos_tc": vos_tc,
        "step": step, "step_tc": step_slope / step,
        "dvgs_slope": dvgs_slope, "dvgs_slope_tc": dvgs_slope_tc,
    }

    # weights, as each term's VREF over its own voltage
    for term in ("ptat", "ctat", "nl"):
        w0, w1, w2 = fit_polynomial(temps, blocks["w_" + term], 2)
        parameters.update({f"w_{term}": w0, f"w_{term}_tc1": w1 / w0, f"w_{term}_tc2": w2 / w0})
    return parameters


def searched_curve(sweep, code):
    """VREF over temperature on one code of the model's sweep."""
    rows = sweep["code"] == code
    curve = {"temp": sweep["temp"][rows], "vref": sweep["vref"][rows]}
    if tuple(curve["temp"]) != tuple(float(t) for t in TEMPS):
        raise BenchError(f"the model's sweep does not hold code {code} at exactly the temperatures {TEMPS}")
    return curve


def best_code(parameters, celsius):
    """The code a search at celsius keeps: the nearest to a zero input error, in range."""
    offset = celsius - TNOM
    error = parameters["vos"] + parameters["vos_tc"] * offset
    step = parameters["step"] * (1 + parameters["step_tc"] * offset)
    if step <= 0:
        raise BenchError(f"the trim step {step:g} V is not positive")
    return int(min(63, max(0, np.floor(HELD_CODE - error / step + 0.5))))


def largest_error_mv(model, transistors):
    """Largest |VREF model - VREF transistors| over the shared temperatures, in mV."""
    if tuple(model["temp"]) != tuple(transistors["temp"]):
        raise BenchError("the model and the transistors ran at different temperatures")
    return float(np.max(np.abs(model["vref"] - transistors["vref"])) * 1e3)


def box_tc_ppm(temps, vref):
    room = float(np.interp(TNOM, temps, vref))
    return float((vref.max() - vref.min()) / room / (temps[-1] - temps[0]) * 1e6)


# RUNS
def run_ngspice(deck, workdir):
    path = Path(workdir) / deck[0]
    path.write_text(deck[1])
    log = Path(workdir) / (path.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")


def top_level(workdir):
    """The top level with the cosimulation library's path filled in."""
    for name in ("eurvane.spice", "eurvane_cal.spice"):
        text = (ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
        (Path(workdir) / name).write_text(text)
    return Path(workdir) / "eurvane.spice"


def model_parameters(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", default=str(ROOT / "build/model/eurvane.osdi"))
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    if not Path(args.osdi).is_file():
        print(f"model: no compiled model at {args.osdi}", file=sys.stderr)
        return 2

    temps = " ".join(str(t) for t in TEMPS)
    try:
        run_ngspice(("blocks.sp", BLOCKS_DECK.format(
            header=header, netlist=netlist, vdd=vdd, first=TEMPS[0], last=TEMPS[-1], step=TEMPS[1] - TEMPS[0],
            r4_string=resistor_string("r4", R4_UNITS), step_cores=step_core(16) + "\n" + step_core(48))), workdir)
        blocks = read_table(Path(workdir) / "blocks.txt", BLOCK_COLUMNS)
        run_ngspice(("bias.sp", BIAS_DECK.format(
            header=header, netlist=netlist, vdd=vdd, tnom=TNOM, ifit=I_FIT, bias_step=BIAS_STEP,
            units=stand_in_units())), workdir)
        bias = read_table(Path(workdir) / "bias.txt", BIAS_COLUMNS, every_row_a_temperature=False)
        parameters = fit_parameters(blocks, bias)
        code = best_code(parameters, corner_temp)
        Path(workdir, "parameters.txt").write_text(
            "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

        # every code, for the datasheet's trim and uncalibrated curves too
        instances, echoes = sweep_instances()
        run_ngspice(("model.sp", SWEEP_DECK.format(
            vdd=vdd, instances=instances, echoes=echoes, parameters=model_parameters(parameters),
            osdi=Path(args.osdi).resolve(), temps=temps)), workdir)
        # the far codes of a slipped circuit may leave the window, and still give a figure
        model = searched_curve(read_table(Path(workdir) / "sweep.txt", ("temp", "code", "vref"),
                                          every_row_a_temperature=False, windows=False), code)

        run_ngspice(("transistors.sp", TRANSISTOR_DECK.format(
            header=header, netlist=netlist, top=top_level(workdir), vdd=vdd, code=code,
            hold=ROOT / "benches/trim_hold.inc", temps=temps)), workdir)
        transistors = read_table(Path(workdir) / "transistors.txt", ("temp", "vref"))
        error = largest_error_mv(model, transistors)
    except BenchError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    with open(Path(workdir) / "comparison.txt", "w") as handle:
        handle.write("temp vref_model vref_transistors\n")
        for celsius, from_model, from_transistors in zip(TEMPS, model["vref"], transistors["vref"]):
            handle.write(f"{celsius} {from_model:.6f} {from_transistors:.6f}\n")
    print(f"code = {code}")
    print(f"error_mv = {error:.4f}")
    print(f"tc_ppm = {box_tc_ppm(model['temp'], model['vref']):.3f}")
    print(f"vref27_v = {float(np.interp(TNOM, model['temp'], model['vref'])):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
