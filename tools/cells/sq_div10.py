# ------------------------------------------------------------------------------
# sq_div10.py: CML-to-CMOS converter, TSPC Johnson divide-by-10, state latches
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

FLOP_N = 0.84
FLOP_P = 1.26

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_div10",
                  "CML-to-CMOS converter, TSPC Johnson divide-by-10, state latches",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "d2p"),
                   ("in", "d2n"), ("in", "d2s"), ("in", "refclk"), ("out", "div20")]
                  + [("out", f"j{bit}") for bit in range(5)]
                  + [("out", "l2")])

sheet.section("CML to CMOS converter, vbp unused")
sheet.mim("CC1", "d2n cn", 5, 5, note="AC coupling into a self-biased inverter")
sheet.resistor("RC1", "cn cno vss", 0.35, 60, note="feedback bias, about 55 kohm")
sheet.pfet("MC1", "cno cn vdd vdd", 1.5, 0.15, note="self-biased inverter, sits at its threshold")
sheet.nfet("MC2", "cno cn vss vss", 0.5, 0.15, note="a third of the p, pfet threshold near 1 V")
sheet.pfet("MC3", "cb cno vdd vdd", 2, 0.15, note="squares the edge")
sheet.nfet("MC4", "cb cno vss vss", 1, 0.15, note="half the p")
sheet.pfet("MC5", "clk cb vdd vdd", 4, 0.15, 2, note="clock driver, 20 gates, rises with d2p")
sheet.nfet("MC6", "clk cb vss vss", 2, 0.15, 2, note="half the p")
sheet.mim("CC2", "d2p cp", 5, 5, note="same load on d2p")
sheet.resistor("RC2", "cp cpo vss", 0.35, 60, note="as RC1")
sheet.pfet("MC7", "cpo cp vdd vdd", 1.5, 0.15, note="as MC1")
sheet.nfet("MC8", "cpo cp vss vss", 0.5, 0.15, note="as MC2")


def tspc(stage, data, q, qb, gate=None):
    """Positive-edge TSPC flop, qb = not data, q buffered."""
    x, a, y, b, c = (f"{node}{stage}" for node in "xaybc")
    name = f"MF{stage}"
    sheet.new_row()

    # input stage
    if gate is None:
        sheet.pfet(name + "1", f"{a} {data} vdd vdd", FLOP_P, 0.15,
                   note="input stage, transparent while clk low")
        sheet.pfet(name + "2", f"{x} clk {a} vdd", FLOP_P, 0.15, note="clock gate, as MF01")
        sheet.nfet(name + "3", f"{x} {data} vss vss", FLOP_N, 0.15, note="pull-down, half the p")
    else:
        # x = not (q1 and (q0 or q2))
        q1, q0, q2 = gate
        middle, low = f"m{stage}", f"n{stage}"
        sheet.pfet(name + "1", f"{a} {q1} vdd vdd", FLOP_P, 0.15,
                   note="input stage takes q1 and (q0 or q2), clears illegal states")
        sheet.pfet(name + "1a", f"{middle} {q0} vdd vdd", 2 * FLOP_P, 0.15,
                   note="series pair, twice the width")
        sheet.pfet(name + "1b", f"{a} {q2} {middle} vdd", 2 * FLOP_P, 0.15, note="series pair")
        sheet.pfet(name + "2", f"{x} clk {a} vdd", FLOP_P, 0.15, note="clock gate")
        sheet.nfet(name + "3", f"{x} {q1} {low} vss", 2 * FLOP_N, 0.15,
                   note="series stack, twice the width")
        sheet.nfet(name + "3a", f"{low} {q0} vss vss", 2 * FLOP_N, 0.15, note="series stack")
        sheet.nfet(name + "3b", f"{low} {q2} vss vss", 2 * FLOP_N, 0.15, note="series stack")

    # precharge and output stages
    sheet.pfet(name + "4", f"{y} clk vdd vdd", FLOP_P, 0.15, note="precharge stage")
    sheet.nfet(name + "5", f"{y} {x} {b} vss", 2 * FLOP_N, 0.15,
               note="stacked, fast evaluation before d moves")
    sheet.nfet(name + "6", f"{b} clk vss vss", 2 * FLOP_N, 0.15, note="stacked, as above")
    sheet.pfet(name + "7", f"{qb} {y} vdd vdd", FLOP_P, 0.15, note="output stage")
    sheet.nfet(name + "8", f"{qb} clk {c} vss", FLOP_N, 0.15, note="stacked")
    sheet.nfet(name + "9", f"{c} {y} vss vss", FLOP_N, 0.15, note="stacked")
    sheet.pfet(name + "a", f"{q} {qb} vdd vdd", 0.84, 0.15,
               note="buffer, small to keep the qb dip off d")
    sheet.nfet(name + "b", f"{q} {qb} vss vss", 0.42, 0.15, note="minimum")


sheet.section("Johnson counter, shift on the rising edge of d2p")
tspc(0, "nq4", "q0", "qb0")
tspc(1, "q0", "q1", "qb1")
tspc(2, None, "q2", "qb2", gate=("q1", "q0", "q2"))
sheet.remark("q1 and (q0 or q2) into flop 2 keeps the 10-state cycle and takes each of the "
             "other 22 states into it within 10 clocks")
tspc(3, "q2", "q3", "qb3")
tspc(4, "q3", "q4", "qb4")

sheet.section("feedback and div20 output")
sheet.pfet("MN1", "nq4 q4 vdd vdd", 0.84, 0.15, note="inverted feedback")
sheet.nfet("MN2", "nq4 q4 vss vss", 0.42, 0.15, note="minimum")
sheet.pfet("MN3", "div20 nq4 vdd vdd", 2, 0.15, note="div20 driver")
sheet.nfet("MN4", "div20 nq4 vss vss", 1, 0.15, note="half the p")

sheet.section("state latches on the rising edge of refclk")
sheet.remark("d2s arrives delayed to change with the Johnson bits, so the f0 count is "
             "2 index(j) + 1 - l2, off by one at most")
for bit in range(5):
    sheet.standard_cell(f"xl{bit}", "dfxtp_1", CLK="refclk", D=f"q{bit}", Q=f"j{bit}",
                        note="kit flop, a metastable sample is allowed" if bit == 0 else "kit flop")
sheet.standard_cell("xl5", "dfxtp_1", CLK="refclk", D="d2s", Q="l2", note="kit flop")

sheet.wire_loads([("cn", 3), ("cp", 3), ("cno", 3), ("cpo", 3), ("cb", 3), ("clk", 20),
                  ("nq4", 3), ("div20", 10)]
                 + [(f"q{bit}", 5) for bit in range(5)]
                 + [(f"qb{bit}", 2) for bit in range(5)]
                 + [(f"x{bit}", 1) for bit in range(5)]
                 + [(f"y{bit}", 1) for bit in range(5)]
                 + [(f"j{bit}", 5) for bit in range(5)]
                 + [("l2", 5), ("refclk", 10), ("d2s", 5)])

sheet.write()
