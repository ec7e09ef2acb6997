# ------------------------------------------------------------------------------
# sq_peakdet.py: TI-TQ peak detector with hold and comparator
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

RECTIFIER_WIDTH = 2
COUPLING_SIDE   = 5
FEED_LENGTH     = 50
SWITCH_WIDTH    = 0.42
SAMPLE_SIDE     = 5
INPUT_WIDTH     = 2
INPUT_LENGTH    = 0.5

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_peakdet", "TI-TQ peak detector with hold and comparator",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "ti"), ("in", "tq"),
                   ("in", "clk"), ("in", "pd_clear"), ("in", "pd_load"), ("out", "bigger")])

sheet.section("rectifier bias")
sheet.pfet("MB1", "vg vbp vdd", 5, 1, note="one vbp finger, 25 uA")
sheet.nfet("MB2", "vg vg vm", RECTIFIER_WIDTH, 0.15, note="replica of the rectifier devices")
sheet.resistor("RM", "vm vss", 0.35, 20, note="sets vm, the cleared hold level")
sheet.mim("CB", "vg vss", 10, 10, note="holds vg against the gate feeds")

sheet.section("full-wave rectifier")
sheet.mim("CI", "gi ti", COUPLING_SIDE, COUPLING_SIDE, note="AC coupling from TI, 50 fF")
sheet.mim("CQ", "gq tq", COUPLING_SIDE, COUPLING_SIDE, note="AC coupling from TQ, 50 fF")
sheet.resistor("RI", "vg gi", 0.35, FEED_LENGTH, note="gate feed, 47 kohm")
sheet.resistor("RQ", "vg gq", 0.35, FEED_LENGTH, note="gate feed, equal to RI")
sheet.nfet("MRI", "vdd gi pk", RECTIFIER_WIDTH, 0.15, note="follower on TI")
sheet.nfet("MRQ", "vdd gq pk", RECTIFIER_WIDTH, 0.15, note="follower on TQ, shares pk")
sheet.mim("CPK", "pk vss", 16, 16, note="peak store")
sheet.resistor("RS", "pk vss", 0.35, 45, note="discharge, about 15 uA")
sheet.resistor("RF", "pk pkf", 1, 6, note="ripple filter, 2 kohm")
sheet.mim("CF", "pkf vss", 45, 45, note="4 pF, 80 times a sample cap, so a load barely dips it")

sheet.section("sample gates, identical NOR2 for both paths")
sheet.pfet("MGP1", "gpm vss vdd", 1, 0.15, note="input tied low")
sheet.pfet("MGP2", "gp clk gpm", 1, 0.15, note="NOR pull-up, minimum")
sheet.nfet("MGP3", "gp clk vss", 0.5, 0.15, note="present switch on while clk is low")
sheet.nfet("MGP4", "gp vss vss", 0.5, 0.15, note="matches MGH4, input tied low")
sheet.pfet("MGH1", "ghm ldb vdd", 1, 0.15, note="as MGP1, gated by pd_load")
sheet.pfet("MGH2", "gh clk ghm", 1, 0.15, note="as MGP2")
sheet.nfet("MGH3", "gh clk vss", 0.5, 0.15,
           note="hold switch on while clk is low and pd_load is high")
sheet.nfet("MGH4", "gh ldb vss", 0.5, 0.15, note="as MGP4, gated by pd_load")
sheet.pfet("MLD1", "ldb pd_load vdd", 1, 0.15, note="load inverter pull-up")
sheet.nfet("MLD2", "ldb pd_load vss", 0.5, 0.15, note="load inverter")

sheet.section("track-and-hold, present and held alike")
sheet.nfet("MSP", "pkf gp pr", SWITCH_WIDTH, 0.15, note="present sample")
sheet.nfet("MSH", "pkf gh hd", SWITCH_WIDTH, 0.15, note="hold sample")
sheet.mim("CP", "pr vss", SAMPLE_SIDE, SAMPLE_SIDE, note="sample cap, 50 fF")
sheet.mim("CH", "hd vss", SAMPLE_SIDE, SAMPLE_SIDE, note="hold cap, equal to CP")
sheet.nfet("MCP", "vm vss pr", SWITCH_WIDTH, 0.15, note="dummy of the clear switch")
sheet.nfet("MCH", "vm pd_clear hd", SWITCH_WIDTH, 0.15, note="clear to vm, below any peak")

sheet.section("StrongARM comparator, evaluates while clk is high")
sheet.nfet("MC1", "x1 pr tl", INPUT_WIDTH, INPUT_LENGTH, model="nfet_01v8_lvt",
           note="input pair, low threshold for inputs near 0.6 V")
sheet.nfet("MC2", "x2 hd tl", INPUT_WIDTH, INPUT_LENGTH, model="nfet_01v8_lvt", note="input pair, equal to MC1")
sheet.nfet("MC3", "tl clkd vss", 2, 0.15, note="tail")
sheet.nfet("MC4", "o1 o2 x1", 1, 0.15, note="latch, minimum for a light clock load")
sheet.nfet("MC5", "o2 o1 x2", 1, 0.15, note="latch, equal to MC4")
sheet.pfet("MC6", "o1 o2 vdd", 2, 0.15, note="latch")
sheet.pfet("MC7", "o2 o1 vdd", 2, 0.15, note="latch, equal to MC6")
sheet.pfet("MC8", "o1 clkd vdd", 1, 0.15, note="reset while clk is low")
sheet.pfet("MC9", "o2 clkd vdd", 1, 0.15, note="reset, equal to MC8")
sheet.pfet("MC10", "x1 clkd vdd", 1, 0.15, note="reset of x1, clears memory")
sheet.pfet("MC11", "x2 clkd vdd", 1, 0.15, note="reset of x2, equal to MC10")

sheet.pfet("MD1", "clkb clk vdd", 1, 0.15, note="delay, so the sample switches open first")
sheet.nfet("MD2", "clkb clk vss", 0.5, 0.15, note="delay inverter, minimum")
sheet.pfet("MD3", "clkd clkb vdd", 1, 0.15, note="second delay stage")
sheet.nfet("MD4", "clkd clkb vss", 0.5, 0.15, note="second delay stage")

sheet.section("buffered NOR latch holds the decision through reset")
sheet.pfet("MB3", "s1 o1 vdd", 1, 0.15, note="equal loads on o1 and o2 in every state")
sheet.nfet("MB4", "s1 o1 vss", 0.5, 0.15, note="buffer, minimum")
sheet.pfet("MB5", "s2 o2 vdd", 1, 0.15, note="buffer, equal to MB3")
sheet.nfet("MB6", "s2 o2 vss", 0.5, 0.15, note="buffer, equal to MB4")
sheet.pfet("ML1", "lq s2 vdd", 1, 0.15, note="q = 1 once s1 rises")
sheet.pfet("ML2", "q qb lq", 1, 0.15, note="NOR latch, minimum")
sheet.nfet("ML3", "q s2 vss", 0.5, 0.15, note="NOR latch, minimum")
sheet.nfet("ML4", "q qb vss", 0.5, 0.15, note="NOR latch, minimum")
sheet.pfet("ML5", "lqb s1 vdd", 1, 0.15, note="NOR latch, equal to ML1")
sheet.pfet("ML6", "qb q lqb", 1, 0.15, note="NOR latch, equal to ML2")
sheet.nfet("ML7", "qb s1 vss", 0.5, 0.15, note="NOR latch, equal to ML3")
sheet.nfet("ML8", "qb q vss", 0.5, 0.15, note="NOR latch, equal to ML4")
sheet.pfet("MO1", "bigger qb vdd", 2, 0.15, note="output inverter")
sheet.nfet("MO2", "bigger qb vss", 1, 0.15, note="output inverter, half of MO1")

sheet.wire_loads([("ti", 10), ("tq", 10), ("gi", 2), ("gq", 2), ("vg", 5), ("vm", 5),
                  ("pk", 5), ("pkf", 5), ("pr", 2), ("hd", 2), ("gp", 3), ("gh", 3),
                  ("ldb", 2), ("x1", 2), ("x2", 2), ("o1", 3), ("o2", 3), ("tl", 2),
                  ("s1", 2), ("s2", 2), ("lq", 1), ("lqb", 1), ("q", 3), ("qb", 3),
                  ("clkb", 2), ("clkd", 5), ("bigger", 5)])

sheet.write()
