# ------------------------------------------------------------------------------
# sq_refbuf.py: reference receiver and fref/4 logic clock
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

UNIT_N_WIDTH  = 5
UNIT_LENGTH   = 1
PAIR_WIDTH    = 4
PAIR_FINGERS  = 2
FEED_LENGTH   = 100
LOAD_LENGTH   = 16

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_refbuf", "reference receiver and fref/4 logic clock",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "ref_p"), ("in", "ref_n"),
                   ("out", "refclk"), ("out", "clk_logic")])

sheet.section("constant-gm bias")
sheet.pfet("MB1", "bp bp vdd vdd", 10, UNIT_LENGTH, 2, note="diode, 50 uA")
sheet.pfet("MB2", "bn bp vdd vdd", 10, UNIT_LENGTH, 2, note="mirror into bn")
sheet.nfet("MB3", "bn bn vss vss", UNIT_N_WIDTH, UNIT_LENGTH, note="diode, unit nfet")
sheet.nfet("MB4", "bp bn bs vss", UNIT_N_WIDTH, UNIT_LENGTH, mult=4, note="four units, K = 4")
sheet.resistor("RB1", "bs vss vss", 1, 6, note="about 2 kohm, sets 50 uA")
sheet.pfet("MS1", "su vss vdd vdd", 0.42, 8, note="start-up pull-up, about 1 uA")
sheet.nfet("MS2", "su bn vss vss", 2, 0.5, note="clears start-up once biased")
sheet.nfet("MS3", "bp su vss vss", 0.42, UNIT_LENGTH, note="start-up kick")

sheet.section("input bias and AC coupling")
sheet.pfet("MB5", "cm bp vdd vdd", 2, UNIT_LENGTH, note="a fifth of MB1, 10 uA")
sheet.resistor("RB2", "cm vss vss", 0.35, 110, note="about 1.2 V at 10 uA")
sheet.mim("C1", "ref_p gp", 16, 16, note="AC coupling, 0.5 pF")
sheet.mim("C2", "ref_n gn", 16, 16, note="AC coupling, 0.5 pF")
sheet.resistor("R1", "gp cm vss", 0.35, FEED_LENGTH, note="bias feed, about 100 kohm")
sheet.resistor("R2", "gn cm vss", 0.35, FEED_LENGTH, note="bias feed, about 100 kohm")

sheet.section("CML preamplifier")
sheet.nfet("M20", "an gp ctail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS,
           note="preamp pair, gain about 3")
sheet.nfet("M21", "ap gn ctail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="preamp pair")
sheet.nfet("M22", "ctail bn vss vss", UNIT_N_WIDTH, UNIT_LENGTH, mult=3, note="tail, 150 uA")
sheet.resistor("RL1", "vdd an vss", 1, LOAD_LENGTH, note="load, about 5 kohm")
sheet.resistor("RL2", "vdd ap vss", 1, LOAD_LENGTH, note="load, about 5 kohm")

sheet.section("symmetric OTA")
sheet.nfet("M1", "dp ap tail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="OTA pair")
sheet.nfet("M2", "dn an tail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="OTA pair")
sheet.nfet("M3", "tail bn vss vss", UNIT_N_WIDTH, UNIT_LENGTH, mult=4, note="tail, 200 uA")
sheet.pfet("M4", "dp dp vdd vdd", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="load diode")
sheet.pfet("M5", "dn dn vdd vdd", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="load diode")
sheet.pfet("M6", "ota dp vdd vdd", PAIR_WIDTH, 0.15, PAIR_FINGERS,
           note="pull-up mirror, the timed edge")
sheet.pfet("M7", "nm dn vdd vdd", PAIR_WIDTH, 0.15, PAIR_FINGERS, note="mirror into M8")
sheet.nfet("M8", "nm nm vss vss", 2, 0.15, note="diode")
sheet.nfet("M9", "ota nm vss vss", 2, 0.15, note="pull-down mirror")

sheet.section("converter and refclk driver")
sheet.nfet("M10", "o1 ota vss vss", 4, 0.15, note="skewed low, trips near the nfet threshold")
sheet.pfet("M11", "o1 ota vdd vdd", 0.6, 0.15, note="weak restore")
sheet.nfet("M12", "refclk o1 vss vss", 1, 0.15, note="weak pull-down, falling edge untimed")
sheet.pfet("M13", "refclk o1 vdd vdd", 16, 0.15, 2,
           note="skewed high, drives the pulser, div10 latch and flops")

sheet.section("divide by four, two-flop Johnson counter")
sheet.standard_cell("x1", "dfxtp_1", CLK="refclk", D="qbb", Q="qa", note="Johnson flop")
sheet.standard_cell("x2", "dfxtp_1", CLK="refclk", D="qa", Q="qb", note="Johnson flop")
sheet.standard_cell("x3", "inv_2", A="qb", Y="qbb", note="feedback inversion")
sheet.standard_cell("x4", "buf_2", A="qb", X="clk_logic", note="clk_logic driver")

sheet.wire_loads([("gp", 5), ("gn", 5), ("dp", 3), ("dn", 3), ("ota", 3), ("nm", 2), ("o1", 3),
                  ("refclk", 15), ("qa", 3), ("qb", 3), ("qbb", 3), ("clk_logic", 10),
                  ("tail", 3), ("ap", 4), ("an", 4), ("ctail", 3), ("bn", 5), ("cm", 5)])

sheet.write()
