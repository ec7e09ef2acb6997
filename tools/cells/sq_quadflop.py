# ------------------------------------------------------------------------------
# sq_quadflop.py: Q sampled on the rising edge of I
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

LOAD_LENGTH = 17
FEED_LENGTH = 99

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_quadflop", "Q sampled on the rising edge of I",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "ip"), ("in", "in"),
                   ("in", "qp"), ("in", "qn"), ("out", "sense")])


def latch(name, track, hold, data_p, data_n, out_p, out_n, title):
    tail, sense, keep = f"tl_{name}", f"st_{name}", f"sh_{name}"
    sheet.section(title)
    sheet.resistor(f"RL{name}p", f"vdd {out_p} vss", 0.35, LOAD_LENGTH, note="load, 0.35 V swing")
    sheet.resistor(f"RL{name}n", f"vdd {out_n} vss", 0.35, LOAD_LENGTH, note="load, 0.35 V swing")
    sheet.nfet(f"MD{name}p", f"{out_n} {data_p} {sense} vss", 2, 0.15, note="data pair")
    sheet.nfet(f"MD{name}n", f"{out_p} {data_n} {sense} vss", 2, 0.15, note="data pair")
    sheet.nfet(f"ML{name}p", f"{out_n} {out_p} {keep} vss", 1, 0.15, note="hold pair")
    sheet.nfet(f"ML{name}n", f"{out_p} {out_n} {keep} vss", 1, 0.15, note="hold pair")
    sheet.nfet(f"MK{name}t", f"{sense} {track} {tail} vss", 2, 0.15,
               note="clock pair, steers the tail")
    sheet.nfet(f"MK{name}h", f"{keep} {hold} {tail} vss", 2, 0.15,
               note="clock pair, steers the tail")
    sheet.nfet(f"MT{name}", f"{tail} nbias vss vss", 2, 1, note="tail, 20 uA")
    for node in (out_p, out_n):
        sheet.wire_load(node, 3)
    for node in (tail, sense, keep):
        sheet.wire_load(node, 1)


# flop A samples Q on the rising edge of I, flop B loads core Q as A loads core I
latch("ma", "gc_in", "gc_ip", "gd_qp", "gd_qn", "ma_p", "ma_n",
      "flop A master, tracks Q while I is low")
latch("sa", "gc_ip", "gc_in", "ma_p", "ma_n", "sa_p", "sa_n", "flop A slave")
latch("mb", "gc_qn", "gc_qp", "gd_ip", "gd_in", "mb_p", "mb_n",
      "flop B master, equal load on core Q")
latch("sb", "gc_qp", "gc_qn", "mb_p", "mb_n", "sb_p", "sb_n", "flop B slave")

sheet.section("AC coupling and input bias")
for tank in ("ip", "in", "qp", "qn"):
    sheet.mim(f"CC{tank}c", f"{tank} gc_{tank}", 4, 4, note="clock coupling, 32 fF")
    sheet.resistor(f"RB{tank}c", f"gc_{tank} vck vss", 0.35, FEED_LENGTH,
                   note="clock bias, 100 kohm")
    sheet.mim(f"CC{tank}d", f"{tank} gd_{tank}", 3, 3, note="data coupling, 18 fF")
    sheet.resistor(f"RB{tank}d", f"gd_{tank} vdt vss", 0.35, FEED_LENGTH,
                   note="data bias, 100 kohm")
    sheet.wire_load(tank, 5)
    sheet.wire_load(f"gc_{tank}", 2)
    sheet.wire_load(f"gd_{tank}", 2)

sheet.section("input bias ladder, 8 uA")
sheet.resistor("RLAD1", "vdd vdt vss", 0.35, 55, note="data inputs at 1.35 V")
sheet.resistor("RLAD2", "vdt vck vss", 0.35, 49, note="clock inputs at 0.95 V")
sheet.resistor("RLAD3", "vck vss vss", 0.35, 118, note="ladder foot")
sheet.mim("CVDT", "vdt vss", 10, 10, note="decoupling, 200 fF")
sheet.mim("CVCK", "vck vss", 10, 10, note="decoupling, 200 fF")
sheet.wire_load("vdt", 5)
sheet.wire_load("vck", 5)

sheet.section("tail bias from vbp")
sheet.pfet("MPB", "nbias vbp vdd vdd", 10, 1, 2, note="50 uA from vbp")
sheet.nfet("MNB", "nbias nbias vss vss", 5, 1, note="tail reference, 2.5x the tails")
sheet.wire_load("nbias", 5)

sheet.section("CML to CMOS, 10 uA")
sheet.nfet("MC1", "c1 sa_p ct vss", 1, 0.5, note="input pair on the slave")
sheet.nfet("MC2", "c2 sa_n ct vss", 1, 0.5, note="input pair on the slave")
sheet.nfet("MCT", "ct nbias vss vss", 1, 1, note="tail, 10 uA")
sheet.pfet("MCP1", "c1 c1 vdd vdd", 1, 0.5, note="unit mirror")
sheet.pfet("MCP2", "c2 c2 vdd vdd", 1, 0.5, note="unit mirror")
sheet.pfet("MCP3", "c3 c1 vdd vdd", 1, 0.5, note="unit mirror")
sheet.pfet("MCP4", "cout c2 vdd vdd", 1, 0.5, note="rail-to-rail output node")
sheet.nfet("MCN3", "c3 c3 vss vss", 1, 0.5, note="unit mirror")
sheet.nfet("MCN4", "cout c3 vss vss", 1, 0.5, note="unit mirror")
sheet.pfet("MPO", "sense cout vdd vdd", 2, 0.15, note="output inverter")
sheet.nfet("MNO", "sense cout vss vss", 1, 0.15, note="output inverter")
for node in ("c1", "c2", "c3", "ct", "cout"):
    sheet.wire_load(node, 1)
sheet.wire_load("sense", 5)

sheet.write()
