# ------------------------------------------------------------------------------
# sq_outbuf.py: CML buffer of the 2 f0 tail signal
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

PAIR_WIDTH   = 20
PAIR_FINGERS = 10
TAIL_LENGTH  = 0.5
LOAD_WIDTH   = 2
LOAD_LENGTH  = 10.4
FEED_LENGTH  = 20

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_outbuf", "CML buffer of the 2 f0 tail signal",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "ti"), ("in", "tq"),
                   ("out", "out_p"), ("out", "out_n")])

sheet.section("differential pair")
sheet.resistor("R1", "vdd out_n", LOAD_WIDTH, LOAD_LENGTH, model="res_generic_po",
               note="load, 257 ohm, output common mode 1.30 V")
sheet.resistor("R2", "vdd out_p", LOAD_WIDTH, LOAD_LENGTH, model="res_generic_po",
               note="load, equal to R1")
sheet.nfet("M1", "out_n gate_p tail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS,
           note="input pair, 1.9 mA a side, ti sees 34 fF and 8 kohm")
sheet.nfet("M2", "out_p gate_n tail vss", PAIR_WIDTH, 0.15, PAIR_FINGERS,
           note="input pair, equal to M1")
sheet.nfet("M3", "tail mirror vss vss", 168, TAIL_LENGTH, 42,
           note="tail, 42 fingers of M4, 3.85 mA at 0.40 V")

sheet.section("input coupling and gate feeds")
sheet.mim("C1", "ti gate_p", 10, 10, note="AC coupling from ti, 200 fF, several times the gate")
sheet.mim("C2", "tq gate_n", 10, 10, note="AC coupling from tq, equal to C1")
sheet.resistor("R3", "gate_bias gate_p vss", 0.35, FEED_LENGTH,
               note="gate bias feed, 21 kohm, corner near 35 MHz with C1")
sheet.resistor("R4", "gate_bias gate_n vss", 0.35, FEED_LENGTH, note="gate bias feed, equal to R3")

sheet.section("tail mirror and gate bias")
sheet.pfet("M6", "mirror vbp vdd vdd", 20, 1, 4, note="two bias units from vbp, 100 uA")
sheet.nfet("M4", "mirror mirror vss vss", 4, TAIL_LENGTH, note="mirror diode, one finger of M3")
sheet.resistor("R5", "vdd gate_bias vss", 0.35, 14, note="gate bias divider top, 15 kohm")
sheet.resistor("R6", "gate_bias vss vss", 0.35, 80,
               note="gate bias divider bottom, 83 kohm, 1.52 V keeps a 400 mV input under 1.95 V")

sheet.wire_loads([("out_p", 10), ("out_n", 10), ("gate_p", 3), ("gate_n", 3), ("ti", 5),
                  ("tq", 5), ("tail", 20), ("mirror", 5), ("gate_bias", 5)])

sheet.write()
