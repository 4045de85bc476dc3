"""Types out xschem/ilona_buffer.sch and xschem/ilona_prescaler.sch."""
import sys
from pathlib import Path

from sheet import Sheet

OUTDIR = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent
TYPED = "Typed out by xschem/typeout_buffer_prescaler.py: change the script, then run it again."


def note(sheet, x, y, text):
    sheet.text(x - 40, y + 45, text, 0.15)


def buffer():
    s = Sheet()
    for i, p in enumerate(["VDD", "IN", "OUT", "VSS"]):
        s.port(p, -400, -300 + 30 * i, i + 1)
    s.text(-420, -380, "ILONA-Tank tank buffer", 0.3)
    s.text(-420, -420, TYPED, 0.3)

    # coupling
    s.device("cmim", -200, 0, "name=CC model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X",
             {"c0": "IN", "c1": "IN1"})
    note(s, -200, 0, "150 fF: about 8x the gate node, so most of the swing reaches IN1")
    s.text(-240, 60, "bottom plate on IN1 keeps its substrate cap off the tank", 0.15)

    # resistor-loaded preamplifier
    s.device("rppd", 100, -320, "name=RFB w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1",
             {"P": "O1", "M": "IN1"})
    note(s, 100, -320, "100 kOhm: IN1 sits at O1, a 10 MHz coupling corner with CC")
    s.device("rppd", 300, -320, "name=RL1 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
             {"P": "VDD", "M": "O1"})
    note(s, 300, -320, "1 kOhm: sets the current from VDD - V_GS, never starved at ss -40 C")
    s.mos("nmos", 100, 120, "MN0", "12u", "0.13u", 6, "O1", "IN1", "VSS", "VSS")
    note(s, 100, 120, "one V_GS in the stack: 0.3 to 0.5 mA, gain near 2.5 at 2.7 GHz (ss)")
    s.device("rppd", 500, -320, "name=RL2 w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
             {"P": "VDD", "M": "OA"})
    note(s, 500, -320, "twice RL1 for half the device: same V_GS, so OA sits at O1's level")
    s.mos("nmos", 500, 120, "MNA", "6u", "0.13u", 3, "OA", "O1", "VSS", "VSS")
    note(s, 500, 120, "half of MN0, biased by O1 directly")

    # self-biased inverters
    s.device("cmim", 700, 0, "name=CC2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X",
             {"c0": "OA", "c1": "IN2"})
    note(s, 700, 0, "96 fF: moves the level from V_GS to the inverter trip point")
    s.device("rppd", 900, -320, "name=RFB2 w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=7 m=1",
             {"P": "O2", "M": "IN2"})
    note(s, 900, -320, "100 kOhm: self-bias at the trip point")
    s.mos("pmos", 900, -100, "MP1", "4u", "0.2u", 2, "O2", "IN2", "VDD", "VDD")
    note(s, 900, -100, "L=0.2u: pocket implant lowers Vt at ss -40 C")
    s.mos("nmos", 900, 120, "MN1", "2u", "0.2u", 1, "O2", "IN2", "VSS", "VSS")
    note(s, 900, 120, "P/N 2:1, trip point near VDD/2")
    s.mos("pmos", 1200, -100, "MP2", "4u", "0.2u", 2, "O3", "O2", "VDD", "VDD")
    note(s, 1200, -100, "copy of the first inverter: its trip point tracks O2's bias")
    s.mos("nmos", 1200, 120, "MN2", "2u", "0.2u", 1, "O3", "O2", "VSS", "VSS")
    note(s, 1200, 120, "same L and P/N ratio as MN1")
    s.mos("pmos", 1500, -100, "MP3", "4u", "0.13u", 2, "OUT", "O3", "VDD", "VDD")
    note(s, 1500, -100, "drives the prescaler CLK (about 6 fF)")
    s.mos("nmos", 1500, 120, "MN3", "2u", "0.13u", 1, "OUT", "O3", "VSS", "VSS")
    note(s, 1500, 120, "edges below 40 ps at the prescaler input")

    # wiring estimates
    for i, (x, net, c, why) in enumerate([
            (-50, "IN1", "3f", "IN1: CC plate to the gate and RFB, about 20 um"),
            (250, "O1", "2f", "O1: RL1, RFB and MNA, about 15 um"),
            (550, "OA", "2f", "OA: RL2 to CC2, about 15 um"),
            (850, "IN2", "2f", "IN2: CC2 plate to gates and RFB2, about 15 um"),
            (1150, "O2", "1.5f", "O2: between inverters, about 10 um"),
            (1450, "O3", "1.5f", "O3: between inverters, about 10 um")]):
        s.device("cpara", x, 350, f"name=CW{i + 1} model=cparasitic C={c} spiceprefix=X",
                 {"c0": net, "c1": "VSS"})
        s.text(x - 40, 400, why, 0.15)
    s.write(f"{OUTDIR}/ilona_buffer.sch")


# per-stage widths: first stage carries the full clock rate
STAGE_SIZES = {
    1: dict(mp1="1u", mp2="1u", mn1="0.5u", mp3="1u", mn2="1u", mn3="1u", mp4="2u", mn4="1u", mn5="1u", mpi="1u", mni="1u"),
    2: dict(mp1="0.5u", mp2="0.5u", mn1="0.3u", mp3="0.5u", mn2="0.5u", mn3="0.5u", mp4="0.5u", mn4="0.5u", mn5="0.5u", mpi="0.5u", mni="0.3u"),
}


def prescaler():
    s = Sheet()
    for i, p in enumerate(["VDD", "CLK", "OUT", "VSS"]):
        s.port(p, -400, -400 + 30 * i, i + 1)
    s.text(-420, -480, "ILONA-Tank divide-by-16 prescaler", 0.3)
    s.text(-420, -520, TYPED, 0.3)
    clocks = ["CLK", "Q1", "Q2", "Q3", "Q4"]
    for k in range(1, 5):
        sz = STAGE_SIZES[1 if k == 1 else 2]
        x0 = (k - 1) * 1400
        c, q = clocks[k - 1], clocks[k]
        a, b, qb, n1, n2, n3 = (f"A{k}", f"B{k}", f"QB{k}", f"N1_{k}", f"N2_{k}", f"N3_{k}")
        s.text(x0 - 40, -340, f"stage {k}, clocked by {c}", 0.25)
        first = k == 1
        why_clk = "clocked at up to 2.8 GHz: 1u for ss -40 C" if first else "runs at half the rate before: 0.5u"
        why_d = "data input, not on the clock path" if first else "data input, smallest useful"
        # input stage
        s.mos("pmos", x0, -200, f"MP1_{k}", sz["mp1"], "0.13u", 1, n1, qb, "VDD", "VDD")
        note(s, x0, -200, why_d)
        s.mos("pmos", x0, 20, f"MP2_{k}", sz["mp2"], "0.13u", 1, a, c, n1, "VDD")
        note(s, x0, 20, why_clk)
        s.mos("nmos", x0, 240, f"MN1_{k}", sz["mn1"], "0.13u", 1, a, qb, "VSS", "VSS")
        note(s, x0, 240, "pulls A low while the clock is high: half of the PMOS")
        # precharge stage
        x = x0 + 350
        s.mos("pmos", x, -200, f"MP3_{k}", sz["mp3"], "0.13u", 1, b, c, "VDD", "VDD")
        note(s, x, -200, "precharges B while the clock is low")
        s.mos("nmos", x, 20, f"MN2_{k}", sz["mn2"], "0.13u", 1, b, a, n2, "VSS")
        note(s, x, 20, "evaluates B, stack of two: equal widths")
        s.mos("nmos", x, 240, f"MN3_{k}", sz["mn3"], "0.13u", 1, n2, c, "VSS", "VSS")
        note(s, x, 240, why_clk)
        # output stage
        x = x0 + 700
        s.mos("pmos", x, -200, f"MP4_{k}", sz["mp4"], "0.13u", 1, qb, b, "VDD", "VDD")
        note(s, x, -200, "raises QB when B falls" if not first else "raises QB when B falls: 2u, as QB1 rises a gate later than it falls")
        s.mos("nmos", x, 20, f"MN4_{k}", sz["mn4"], "0.13u", 1, qb, c, n3, "VSS")
        note(s, x, 20, why_clk)
        s.mos("nmos", x, 240, f"MN5_{k}", sz["mn5"], "0.13u", 1, n3, b, "VSS", "VSS")
        note(s, x, 240, "stack of two with MN4: equal widths")
        # buffer and keeper
        x = x0 + 1050
        s.mos("pmos", x, -200, f"MPI_{k}", sz["mpi"], "0.13u", 1, q, qb, "VDD", "VDD")
        note(s, x, -200, "buffers QB onto the next clock" if k < 4 else "buffers QB to the output inverter")
        s.mos("nmos", x, 20, f"MNI_{k}", sz["mni"], "0.13u", 1, q, qb, "VSS", "VSS")
        note(s, x, 20, "P/N 2:1" if not first else "P/N 1:1, so Q1's low phase, which precharges stage 2, stays near half")
        s.mos("pmos", x, 240, f"MPK_{k}", "0.15u", "1u", 1, qb, q, "VDD", "VDD")
        note(s, x, 240, "weak keeper on QB: minimum W, long L")
        s.mos("nmos", x, 460, f"MNK_{k}", "0.15u", "1u", 1, qb, q, "VSS", "VSS")
        note(s, x, 460, "keeper pull-down, same size")
        # wiring estimates
        for i, (net, cval) in enumerate([(a, "1f"), (b, "1f"), (qb, "1.5f"), (q, "2f" if k < 4 else "1.5f")]):
            cx = x0 + 100 + 250 * i
            s.device("cpara", cx, 520, f"name=CW{k}{i + 1} model=cparasitic C={cval} spiceprefix=X",
                     {"c0": net, "c1": "VSS"})
        s.text(x0 + 60, 590, "wire loads: A and B about 6 um, QB about 10 um, Q about 15 um to the next stage", 0.15)
    # output inverter
    x = 5600
    s.mos("pmos", x, -200, "MPO", "1u", "0.13u", 1, "OUT", "Q4", "VDD", "VDD")
    note(s, x, -200, "drives the counter clock, about 10 fF")
    s.mos("nmos", x, 20, "MNO", "0.5u", "0.13u", 1, "OUT", "Q4", "VSS", "VSS")
    note(s, x, 20, "output at 156 MHz: small is enough")
    s.write(f"{OUTDIR}/ilona_prescaler.sch")


buffer()
prescaler()
