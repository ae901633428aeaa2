"""Device lists of the PTAT core leaves."""
import sys
from schgen import mos, mim, wire, cell, write_schematic

OUT = sys.argv[1]
P = dict(c1_w=30, c1_l=30, sink_w=2, sink_l=4, ncas_w=0.55, ncas_l=8,
         dac_w=0.55, dac_l=20, ref_w=15, ref_l=1, pd_l=3, load_w=16, load_l=2, lc_l=2, fold_w=8, fold_l=4)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    P[key] = float(value)

UNIT = "PTAT unit, 160 um2 for matching"
CASC = "unit cascode"


def ptat():
    devs = []
    # PTAT mirrors into A and B
    for side, node in (("A", "A"), ("B", "B")):
        devs.append(mos("plvt", "MP" + side, "d" + node.lower(), "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
        devs.append(mos("plvt", "MC" + side, node, "pcas", "d" + node.lower(), "VDD", 8, 1, CASC))

    # subthreshold pair
    # Two units against sixteen, each cell of the 3 x 3 centroid holding two units.
    for i in range(1, 3):
        devs.append(mos("nfet", "M4_%d" % i, "A", "A", "VSS", "VSS", 30, 1.5,
                        "unit %d of 2, sigma dVGS 0.38 mV" % i, nf=2))
    for i in range(1, 17):
        devs.append(mos("nfet", "M3_%d" % i, "B", "B", "s3", "VSS", 30, 1.5, "unit %d of 16" % i, nf=2))
    for i in range(1, 17):
        devs.append(mos("nfet", "MD%d" % i, "VSS", "VSS", "VSS", "VSS", 60, 1.5,
                        "ring dummy, drawn as one whole centroid cell of two units", nf=4))

    # cascode bias
    devs.append(mos("plvt", "MPC", "nb", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("nfet", "MNB", "nb", "nb", "VSS", "VSS", 2, 4, "unit sink diode"))
    devs.append(mos("nfet", "MNS", "pcas", "nb", "VSS", "VSS", 2, 4, "copies nb"))
    devs.append(mos("plvt", "MPD", "pcas", "pcas", "VDD", "VDD", 1, P["pd_l"],
                    "64x below the cascode: 0.20 to 0.28 V on the units"))

    # start-up sense copy
    devs.append(mos("plvt", "MPS", "sense", "pg_ptat", "VDD", "VDD", 8, 20,
                    "unit copy into the start-up sense diode"))

    # dominant pole
    devs.append(mim("C1", "pg_ptat", "VDD", P["c1_w"], P["c1_l"], "dominant pole, PM over 50 deg"))

    ports = [("VDD", "io"), ("VSS", "io"), ("pg_ptat", "io"), ("pcas", "io"), ("A", "io"),
             ("B", "io"), ("s3", "io"), ("sense", "io")]
    write_schematic(OUT + "/eurvane_ptat.sch", ports, devs)


def amp():
    devs = []
    # tail
    for i in range(1, 5):
        devs.append(mos("plvt", "MPT%d" % i, "tsrc", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
        devs.append(mos("plvt", "MCT%d" % i, "tail", "pcas", "tsrc", "VDD", 8, 1, CASC))

    # input pair
    devs.append(mos("plvt", "MIP", "trim_p", "inp", "tail", "tail", 100, 2,
                    "weak inversion, gm flat with PTAT tail", nf=10))
    devs.append(mos("plvt", "MIN", "trim_n", "A", "tail", "tail", 100, 2,
                    "matches MIP", nf=10))

    # input select
    devs.append(mos("nfet", "MSB", "B", "CALB", "inp", "VSS", 1, 0.15, "run: inp on B"))
    devs.append(mos("nfet", "MSA", "A", "CAL", "inp", "VSS", 1, 0.15, "cal: inp on A"))

    # folding sinks
    for side in ("p", "n"):
        for i in range(1, 5):
            devs.append(mos("nfet", "MS%s%d" % (side, i), "trim_" + side, "nbias", "VSS", "VSS",
                            P["sink_w"], P["sink_l"], "sink unit, 4 for tail plus DAC"))

    # sink and cascode bias
    devs.append(mos("plvt", "MPB", "pb", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCB", "nbias", "pcas", "pb", "VDD", 8, 1, CASC))
    devs.append(mos("nfet", "MNB", "nbias", "nbias", "VSS", "VSS", P["sink_w"], P["sink_l"],
                    "sink unit diode"))
    devs.append(mos("plvt", "MPN", "pn", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCN", "ncas", "pcas", "pn", "VDD", 8, 1, CASC))
    devs.append(mos("nfet", "MNC", "ncas", "ncas", "VSS", "VSS", P["ncas_w"], P["ncas_l"],
                    "narrow diode, sets folding nodes"))

    # folded branches
    devs.append(mos("nfet", "MFP", "cp", "ncas", "trim_p", "VSS", P["fold_w"], P["fold_l"], "folding cascode"))
    devs.append(mos("nfet", "MFN", "out", "ncas", "trim_n", "VSS", P["fold_w"], P["fold_l"], "folding cascode"))
    for i in (1, 2):
        devs.append(mos("plvt", "MLP%d" % i, "lp", "cp", "VDD", "VDD", P["load_w"], P["load_l"], "load, short for a high mirror pole"))
        devs.append(mos("plvt", "MLCP%d" % i, "cp", "pcas", "lp", "VDD", 8, P["lc_l"], "load cascode"))
        devs.append(mos("plvt", "MLN%d" % i, "ln", "cp", "VDD", "VDD", P["load_w"], P["load_l"], "load, short for a high mirror pole"))
        devs.append(mos("plvt", "MLCN%d" % i, "out", "pcas", "ln", "VDD", 8, P["lc_l"], "load cascode"))

    # hold switch
    devs.append(mos("nfet", "MHN", "out", "CALB", "drive", "VSS", 1, 0.15, "hold switch"))
    devs.append(mos("pfet", "MHP", "out", "CAL", "drive", "VDD", 1, 0.15, "hold switch"))

    # sense inverter
    devs.append(mos("pfet", "MGH", "vh", "CALB", "VDD", "VDD", 1, 0.15, "header, on in cal"))
    devs.append(mos("plvt", "MGP", "SIGN", "out", "vh", "VDD", 0.5, 1.25,
                    "unit W/L, trips near pg_ptat, small gate load"))
    devs.append(mos("nfet", "MGN", "SIGN", "out", "VSS", "VSS", 0.55, 8, "weak, trips near pg_ptat"))
    devs.append(mos("nfet", "MGL", "SIGN", "CALB", "VSS", "VSS", 0.42, 0.15, "SIGN low out of cal"))

    # sense reset
    devs.append(mos("nfet", "MZN", "out", "ZERO", "SIGN", "VSS", 0.42, 0.15,
                    "shorts the inverter at the start of a bit, least charge on out"))
    devs.append(mos("pfet", "MZP", "out", "ZEROB", "SIGN", "VDD", 0.42, 0.15,
                    "complement, passes the mid-rail trip point at ss -40 C"))

    devs += [wire("Cw1", "out", "10f"), wire("Cw2", "trim_p", "20f"), wire("Cw3", "trim_n", "20f"),
             wire("Cw4", "cp", "5f"), wire("Cw5", "tail", "5f"), wire("Cw6", "inp", "5f"),
             wire("Cw7", "nbias", "10f"), wire("Cw8", "ncas", "5f")]
    ports = [("VDD", "io"), ("VSS", "io"), ("A", "io"), ("B", "io"), ("drive", "io"),
             ("pg_ptat", "io"), ("pcas", "io"), ("CAL", "in"), ("CALB", "in"), ("ZERO", "in"),
             ("ZEROB", "in"), ("SIGN", "out"),
             ("trim_p", "io"), ("trim_n", "io")]
    write_schematic(OUT + "/eurvane_ptat_amp.sch", ports, devs)


def trim():
    devs = []
    # clear and MSB complement
    devs.append(cell("inv_1", "x_rst", "active-low reset", A="CLR", Y="rstb"))
    devs.append(cell("inv_1", "x_t5", "MSB stored inverted", A="T5", Y="t5b"))

    # latches and select
    for k in range(5, -1, -1):
        data = "t5b" if k == 5 else "T%d" % k
        q = "l5b" if k == 5 else "l%d" % k
        sel = "s5b" if k == 5 else "s%d" % k
        other = "s5" if k == 5 else "s%db" % k
        devs.append(cell("dlrtp_1", "x_l%d" % k, "bit %d latch" % k, D=data, GATE="LATCH",
                         RESET_B="rstb", Q=q))
        devs.append(cell("mux2_1", "x_m%d" % k, "TRIM in cal", A0=q, A1=data, S="CAL", X=sel))
        devs.append(cell("inv_1", "x_i%d" % k, "switch complement", A=sel, Y=other))

    # reference diode
    devs.append(mos("nfet", "MR", "iref", "iref", "VSS", "VSS", P["ref_w"], P["ref_l"],
                    "iref diode, one DAC unit is 0.25 mV of gm"))

    # binary DAC, repeated units because narrow fingers do not scale with nf
    for k in range(6):
        for i in range(2 ** k):
            devs.append(mos("nfet", "MU%d_%d" % (k, i), "u%d" % k, "iref", "VSS", "VSS",
                            P["dac_w"], P["dac_l"], "DAC unit, 0.25 mV"))
        devs.append(mos("nfet", "MSP%d" % k, "trim_p", "s%d" % k, "u%d" % k, "VSS", 0.42, 0.15,
                        "steering switch"))
        devs.append(mos("nfet", "MSN%d" % k, "trim_n", "s%db" % k, "u%d" % k, "VSS", 0.42, 0.15,
                        "steering switch"))
    devs.append(mos("nfet", "MUF", "trim_n", "iref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                    "fixed unit, zero at 100000"))
    devs.append(mos("nfet", "MUH", "uh", "iref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                    "half step, centres residual"))
    devs.append(mos("nfet", "MSH", "trim_n", "CAL", "uh", "VSS", 0.42, 0.15, "half step in cal"))

    devs += [wire("Cw1", "iref", "10f"), wire("Cw2", "trim_p", "20f"), wire("Cw3", "trim_n", "20f")]
    ports = [("VDD", "io"), ("VSS", "io")] + [("T%d" % k, "in") for k in range(5, -1, -1)] + [
        ("CAL", "in"), ("LATCH", "in"), ("CLR", "in"), ("iref", "io"), ("trim_p", "io"),
        ("trim_n", "io")]
    write_schematic(OUT + "/eurvane_trim.sch", ports, devs)


def startup():
    devs = [
        mos("nfet", "MK", "pg_ptat", "kick", "VSS", "VSS", 1, 1, "pulls C1 and gates low in under 1 us"),
        mos("pfet", "MU", "kick", "sense", "VDD", "VDD", 0.55, 20,
            "gate on the sense diode: 20 nA idle at tt, 0.2 uA at ff 125 C"),
        mos("nfet", "MSD", "sense", "sense", "VSS", "VSS", 1, 4, "sense diode, 0.74 V at 1 uA"),
        mos("nfet", "MSK", "kick", "sense", "VSS", "VSS", 4, 4, "2 uA against the pull-up"),
        wire("Cw1", "kick", "5f"), wire("Cw2", "sense", "5f"),
    ]
    ports = [("VDD", "io"), ("VSS", "io"), ("pg_ptat", "io"), ("sense", "io"), ("kick", "out")]
    write_schematic(OUT + "/eurvane_startup.sch", ports, devs)


ptat()
amp()
trim()
startup()
