"""Device lists of the PTAT core leaves."""
import sys
from schgen import mos, mim, wire, cell, write_schematic

OUT = sys.argv[1]
P = dict(c1_w=30, c1_l=30, sink_w=2, sink_l=20, ncas_w=0.55, ncas_l=8, pair_w=30, pair_l=4,
         dac_w=0.55, dac_l=20, div_w=2, div_l=4, pd_l=3, load_w=8, load_l=8, lc_w=8, lc_l=1,
         lb_w=1, lb_l=8, fold_w=8, fold_l=4, ref_units=20, div_units=19, fixed_units=4, limit_units=8)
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
    # Four units a side, interleaved, at gm/ID 17. The pair gives about 0.75 mV sigma
    # of offset and the sinks and loads 0.3 to 0.4 mV, so the pair dominates.
    for i in range(1, 5):
        devs.append(mos("plvt", "MIP%d" % i, "trim_p", "inp", "tail", "tail", P["pair_w"], P["pair_l"],
                        "pair unit %d of 4, weak inversion, 480 um2 a side" % i, nf=3))
        devs.append(mos("plvt", "MIN%d" % i, "trim_n", "A", "tail", "tail", P["pair_w"], P["pair_l"],
                        "matches MIP%d" % i, nf=3))

    # input select
    devs.append(mos("nfet", "MSB", "B", "CALB", "inp", "VSS", 1, 0.15, "run: inp on B"))
    devs.append(mos("nfet", "MSA", "A", "CAL", "inp", "VSS", 1, 0.15, "cal: inp on A"))

    # folding sinks
    # Half-unit sinks at gm/ID 9, five a side: 2.4 uA against 1.9 uA of the pair, so the
    # folded branches carry 0.7 uA and the long sinks refer two thirds of their spread.
    for side in ("p", "n"):
        for i in range(1, 6):
            devs.append(mos("nfet", "MS%s%d" % (side, i), "trim_" + side, "nbias", "VSS", "VSS",
                            P["sink_w"], P["sink_l"], "sink, 0.47 uA, gm/ID 9, 200 um2 a side"))

    # sink and cascode bias
    devs.append(mos("plvt", "MPB", "pb", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCB", "nbias", "pcas", "pb", "VDD", 8, 1, CASC))
    for i in (1, 2):
        devs.append(mos("nfet", "MNB%d" % i, "nbias", "nbias", "VSS", "VSS", P["sink_w"], P["sink_l"],
                        "sink diode, two units share one PTAT unit"))
    devs.append(mos("plvt", "MPN", "pn", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCN", "ncas", "pcas", "pn", "VDD", 8, 1, CASC))
    devs.append(mos("nfet", "MNC", "ncas", "ncas", "VSS", "VSS", P["ncas_w"], P["ncas_l"],
                    "narrow diode, sets folding nodes"))

    # load cascode bias
    # The cascode gate sits one VSG of a starved pfet_01v8 diode below VDD. Its threshold
    # cancels against the cascodes of the same type, which leaves 0.29 to 0.40 V across
    # the loads at every corner; on pcas the diode-side cascode fell into triode at fs 125 C.
    devs.append(mos("pfet", "MLB", "lcas", "lcas", "VDD", "VDD", P["lb_w"], P["lb_l"],
                    "starved diode, 0.3 V above a cascode VSG"))
    devs.append(mos("nfet", "MSL", "lcas", "nbias", "VSS", "VSS", P["sink_w"], P["sink_l"],
                    "sink unit, 0.47 uA"))

    # folded branches
    devs.append(mos("nfet", "MFP", "cp", "ncas", "trim_p", "VSS", P["fold_w"], P["fold_l"], "folding cascode"))
    devs.append(mos("nfet", "MFN", "out", "ncas", "trim_n", "VSS", P["fold_w"], P["fold_l"], "folding cascode"))
    for i in (1, 2):
        devs.append(mos("pfet", "MLP%d" % i, "lp", "cp", "VDD", "VDD", P["load_w"], P["load_l"],
                        "pfet_01v8 load, gm/ID 14 at 0.4 uA, 128 um2 a side"))
        devs.append(mos("pfet", "MLCP%d" % i, "cp", "lcas", "lp", "VDD", P["lc_w"], P["lc_l"],
                        "load cascode, same type as MLB"))
        devs.append(mos("pfet", "MLN%d" % i, "ln", "cp", "VDD", "VDD", P["load_w"], P["load_l"],
                        "matches MLP%d" % i))
        devs.append(mos("pfet", "MLCN%d" % i, "out", "lcas", "ln", "VDD", P["lc_w"], P["lc_l"],
                        "load cascode, same type as MLB"))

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

    # PTAT share of the reference
    # iref (VREF/R4) alone lets the step fall 8% from 27 to 125 C and PTAT current alone
    # lets it rise 19%. One PTAT unit beside iref holds it within 2% at every corner.
    devs.append(mos("plvt", "MPR", "rs", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCR", "iref", "pcas", "rs", "VDD", 8, 1, CASC))

    # reference divider
    for i in range(1, int(P["div_units"]) + 1):
        devs.append(mos("nfet", "MD%d" % i, "iref", "iref", "dsrc", "VSS", P["div_w"], P["div_l"],
                        "divider diode unit %d of 19" % i))
    devs.append(mos("nfet", "MDO", "pdiv", "iref", "dsrc", "VSS", P["div_w"], P["div_l"],
                    "1/19 of iref plus a PTAT unit"))

    # reference limit
    # The divider's sources share a sink that can carry eight PTAT units. It sits in
    # triode at about half load; when the PTAT current collapses it cuts iref, so that the
    # DAC current never outgrows the amplifier's tail and drags the loop down with it.
    devs.append(mos("plvt", "MPL", "ls", "pg_ptat", "VDD", "VDD", 8, 20, UNIT))
    devs.append(mos("plvt", "MCL", "lb", "pcas", "ls", "VDD", 8, 1, CASC))
    devs.append(mos("nfet", "MLD", "lb", "lb", "VSS", "VSS", P["div_w"], P["div_l"], "limit diode, one PTAT unit"))
    for i in range(1, int(P["limit_units"]) + 1):
        devs.append(mos("nfet", "MLS%d" % i, "dsrc", "lb", "VSS", "VSS", P["div_w"], P["div_l"],
                        "limit sink unit %d of 8" % i))
    devs.append(mos("pfet", "MPD", "pdiv", "pdiv", "VDD", "VDD", 2, 8, "turns the divided current"))
    devs.append(mos("pfet", "MPO", "dref", "pdiv", "VDD", "VDD", 2, 8, "matches MPD"))

    # DAC reference diode, the DAC unit repeated
    for i in range(1, int(P["ref_units"]) + 1):
        devs.append(mos("nfet", "MR%d" % i, "dref", "dref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                        "reference unit %d, same device as a DAC unit" % i))

    # binary DAC, repeated units because narrow fingers do not scale with nf
    for k in range(6):
        for i in range(2 ** k):
            devs.append(mos("nfet", "MU%d_%d" % (k, i), "u%d" % k, "dref", "VSS", "VSS",
                            P["dac_w"], P["dac_l"], "DAC unit, 8.8 nA, 0.55 mV"))
        devs.append(mos("nfet", "MSP%d" % k, "trim_p", "s%d" % k, "u%d" % k, "VSS", 0.42, 0.15,
                        "steering switch"))
        devs.append(mos("nfet", "MSN%d" % k, "trim_n", "s%db" % k, "u%d" % k, "VSS", 0.42, 0.15,
                        "steering switch"))
    # fixed units
    # Four units and a series pair put the zero near code 33.6. The step grows with the code
    # (from code 0 to 63 the PTAT current, and the pair's gm with it, falls by a quarter
    # at -40 C), so this centres the range in millivolts rather than in codes.
    for i in range(1, int(P["fixed_units"]) + 1):
        devs.append(mos("nfet", "MUF%d" % i, "trim_n", "dref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                        "fixed unit %d of 4" % i))
    devs.append(mos("nfet", "MUFHA", "trim_n", "dref", "fh", "VSS", P["dac_w"], P["dac_l"],
                    "two units in series, half a fixed unit"))
    devs.append(mos("nfet", "MUFHB", "fh", "dref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                    "lower unit of the series pair"))
    devs.append(mos("nfet", "MUH", "uh", "dref", "VSS", "VSS", P["dac_w"], P["dac_l"],
                    "half step, centres residual"))
    devs.append(mos("nfet", "MSH", "trim_n", "CAL", "uh", "VSS", 0.42, 0.15, "half step in cal"))

    devs += [wire("Cw1", "iref", "10f"), wire("Cw2", "trim_p", "20f"), wire("Cw3", "trim_n", "20f"),
             wire("Cw4", "dref", "10f"), wire("Cw5", "pdiv", "5f"), wire("Cw6", "dsrc", "5f"),
             wire("Cw7", "lb", "5f")]
    ports = [("VDD", "io"), ("VSS", "io")] + [("T%d" % k, "in") for k in range(5, -1, -1)] + [
        ("CAL", "in"), ("LATCH", "in"), ("CLR", "in"), ("iref", "io"), ("trim_p", "io"),
        ("trim_n", "io"), ("pg_ptat", "io"), ("pcas", "io")]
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
