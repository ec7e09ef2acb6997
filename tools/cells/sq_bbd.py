# ------------------------------------------------------------------------------
# sq_bbd.py: StrongARM samplers on I-Q, I+Q and I
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

INPUT_WIDTH   = 4
INPUT_LENGTH  = 0.25
COUPLING_SIDE = 3.5
BIAS_LENGTH   = 50

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_bbd", "StrongARM samplers on I-Q, I+Q and I",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "ip"), ("in", "in"),
                   ("in", "qp"), ("in", "qn"), ("in", "sclk"), ("out", "e_imq"),
                   ("out", "e_ipq"), ("out", "e_i")])


def comparator(name, plus, minus, title):
    x, y, out_p, out_n, tail = f"x_{name}", f"y_{name}", f"op_{name}", f"on_{name}", f"t_{name}"
    decision, decision_bar = f"e_{name}", f"eb_{name}"
    middle_a, middle_b = f"sa_{name}", f"sb_{name}"
    sheet.section(title)

    for node in (out_p, out_n, x, y):
        sheet.pfet(f"MR{node}", f"{node} clk vdd vdd", 0.5, 0.15, note="reset to vdd")

    sheet.pfet(f"MP{out_p}", f"{out_p} {out_n} vdd vdd", 2, 0.15, note="latch pull-up")
    sheet.pfet(f"MP{out_n}", f"{out_n} {out_p} vdd vdd", 2, 0.15, note="latch pull-up")
    sheet.nfet(f"MN{out_p}", f"{out_p} {out_n} {x} vss", 2, 0.15, note="latch pull-down")
    sheet.nfet(f"MN{out_n}", f"{out_n} {out_p} {y} vss", 2, 0.15, note="latch pull-down")

    # plus-side tanks pull x, minus-side tanks pull y
    for drain, tanks in ((x, plus), (y, minus)):
        for tank in tanks:
            sheet.nfet(f"MI{name}_{tank}", f"{drain} g_{name}_{tank} {tail} vss",
                       INPUT_WIDTH, INPUT_LENGTH, note="input, 4.5 mV sigma Vt")
    sheet.nfet(f"MT{name}", f"{tail} clk vss vss", 4, 0.15, note="clocked tail")

    # SR latch, e set when op falls
    sheet.pfet(f"MPA{name}a", f"{decision} {out_p} vdd vdd", 1, 0.15,
               note="SR latch, holds the decision")
    sheet.pfet(f"MPA{name}b", f"{decision} {decision_bar} vdd vdd", 1, 0.15, note="SR latch")
    sheet.nfet(f"MNA{name}a", f"{decision} {out_p} {middle_a} vss", 1, 0.15, note="SR latch")
    sheet.nfet(f"MNA{name}b", f"{middle_a} {decision_bar} vss vss", 1, 0.15, note="SR latch")
    sheet.pfet(f"MPB{name}a", f"{decision_bar} {out_n} vdd vdd", 1, 0.15, note="SR latch")
    sheet.pfet(f"MPB{name}b", f"{decision_bar} {decision} vdd vdd", 1, 0.15, note="SR latch")
    sheet.nfet(f"MNB{name}a", f"{decision_bar} {out_n} {middle_b} vss", 1, 0.15, note="SR latch")
    sheet.nfet(f"MNB{name}b", f"{middle_b} {decision} vss vss", 1, 0.15, note="SR latch")

    for tank in plus + minus:
        gate = f"g_{name}_{tank}"
        sheet.mim(f"CC{name}_{tank}", f"{tank} {gate}", COUPLING_SIDE, COUPLING_SIDE,
                  note="coupling, 24 fF")
        sheet.resistor(f"RB{name}_{tank}", f"{gate} vcm vss", 0.35, BIAS_LENGTH,
                       note="gate bias, 51 kohm")
        sheet.wire_load(gate, 2)
    for node in (x, y, out_p, out_n, tail):
        sheet.wire_load(node, 2)
    sheet.wire_load(decision, 5)
    sheet.wire_load(decision_bar, 2)


comparator("imq", ["ip", "qn"], ["in", "qp"], "comparator imq")
comparator("ipq", ["ip", "qp"], ["in", "qn"], "comparator ipq")
comparator("i", ["ip"], ["in"], "comparator i")
comparator("q", ["qp"], ["qn"], "comparator q, equal load for core Q")

sheet.section("input common mode, 1.25 V")
sheet.resistor("RCMT", "vdd vcm vss", 0.35, 60, note="divider, 9 uA")
sheet.resistor("RCMB", "vcm vss vss", 0.35, 138, note="sets vcm at 1.25 V")
sheet.mim("CCM", "vcm vss", 15, 15, note="holds vcm against kickback")
for tank in ("ip", "in", "qp", "qn"):
    sheet.wire_load(tank, 5)

sheet.section("clock buffer, sharpens the sampling edge")
sheet.pfet("MPK1", "clkb sclk vdd vdd", 6, 0.15, 2, note="light load on sclk")
sheet.nfet("MNK1", "clkb sclk vss vss", 3, 0.15, note="half the pull-up")
sheet.pfet("MPK2", "clk clkb vdd vdd", 20, 0.15, 4, note="drives 4 tails and 16 resets")
sheet.nfet("MNK2", "clk clkb vss vss", 10, 0.15, 2, note="half the pull-up")
sheet.wire_loads([("sclk", 5), ("clkb", 3), ("clk", 15), ("vcm", 10)])

sheet.write()
