# ------------------------------------------------------------------------------
# sq_pulser.py: tail injection pulse and sample clock
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

DELAY_LENGTH   = 0.38
GATE_WIDTH     = 6
SWITCH_WIDTH   = 28
SWITCH_FINGERS = 8
REPLICA_WIDTH  = 8.5
HELD_WIDTH     = 4

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_pulser", "charge pulse across the tail resonator and sample clock",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "refclk"), ("in", "inj_en"),
                   ("inout", "ti"), ("inout", "tq"), ("out", "sclk")])

sheet.section("input buffer")
sheet.nfet("M31", "rb refclk vss vss", 1.5, 0.15, note="small load on refclk")
sheet.pfet("M32", "rb refclk vdd vdd", 3, 0.15, note="input inverter, twice M31")
sheet.nfet("M33", "rc rb vss vss", 4, 0.15, note="sharp edge for the gate and the width delay")
sheet.pfet("M34", "rc rb vdd vdd", 8, 0.15, note="second inverter, twice M33")

sheet.section("pulse width delay")
sheet.nfet("M5", "w3 rc vss vss", 1, DELAY_LENGTH, note="sets the pulse width, drives M8 and M11")
sheet.pfet("M6", "w3 rc vdd vdd", 2, DELAY_LENGTH, note="delay stage, twice M5")

sheet.section("gate: rc, delayed rc inverted, inj_en")
sheet.nfet("M7", "pb rc x1 vss", GATE_WIDTH, 0.15, note="rc nearest the output, the timed edge")
sheet.nfet("M8", "x1 w3 x2 vss", GATE_WIDTH, 0.15, note="ends the pulse from w3")
sheet.nfet("M9", "x2 inj_en vss vss", GATE_WIDTH, 0.15, note="enable")
sheet.pfet("M10", "pb rc vdd vdd", 4, 0.15, note="gate pull-up on rc")
sheet.pfet("M11", "pb w3 vdd vdd", 8, 0.15, note="ends the pulse, strong")
sheet.pfet("M12", "pb inj_en vdd vdd", 4, 0.15, note="enable pull-up, switches off when low")

sheet.section("switch drivers, complementary with matched delay")
sheet.nfet("M13", "pa pb vss vss", 6, 0.15, note="drives M15, M16 and the pass gate")
sheet.pfet("M14", "pa pb vdd vdd", 12, 0.15, note="driver pull-up, twice M13")
sheet.nfet("M15", "gp pa vss vss", 8, 0.15, note="pulls the source switch gate low")
sheet.pfet("M16", "gp pa vdd vdd", 16, 0.15, note="turns the source switch off")
sheet.nfet("M17", "gn vdd pa vss", 8, 0.15, note="always-on pass gate, delay of one inverter")
sheet.pfet("M18", "gn vss pa vdd", 16, 0.15, note="pass gate, pfet half")

sheet.section("charge switches")
sheet.nfet("M19", "ti gn vss vss", SWITCH_WIDTH, 0.15, SWITCH_FINGERS,
           note="sink on TI, sets the charge")
sheet.pfet("M20", "tq gp vdd vdd", SWITCH_WIDTH, 0.15, SWITCH_FINGERS,
           note="source on TQ, same current as M19")

sheet.section("sample clock, a replica of the pulse path")
sheet.nfet("M21", "sb rc y1 vss", REPLICA_WIDTH, 0.15,
           note="copy of M7, 8.5 um, the load on rc is part of the pulse timing")
sheet.nfet("M22", "y1 vdd y2 vss", HELD_WIDTH, 0.15,
           note="replica of M8, held on, 4 um puts the sample on the lock point")
sheet.nfet("M23", "y2 vdd vss vss", HELD_WIDTH, 0.15, note="replica of M9, held on, as M22")
sheet.pfet("M24", "sb rc vdd vdd", 4, 0.15, note="replica of M10")
sheet.nfet("M25", "sclk sb vss vss", 6, 0.15,
           note="replica of M13, M14, drives the sq_bbd clock buffer")
sheet.pfet("M26", "sclk sb vdd vdd", 12, 0.15, note="sclk pull-up, twice M25")

sheet.wire_loads([("rb", 2), ("rc", 4), ("w3", 1), ("pb", 3), ("pa", 4), ("gp", 8), ("gn", 6),
                  ("ti", 20), ("tq", 20), ("sb", 3), ("sclk", 15)])

sheet.write()
