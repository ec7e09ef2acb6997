# ------------------------------------------------------------------------------
# sq_bias.py: constant-gm reference with start-up
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

P_WIDTH   = 48
P_LENGTH  = 2
P_FINGERS = 8
N_WIDTH   = 32
N_LENGTH  = 4
N_FINGERS = 4

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_bias", "constant-gm reference with start-up",
                  [("inout", "vdd"), ("inout", "vss"), ("out", "vbn"), ("out", "vbp")])

sheet.section("beta multiplier, 25 uA a branch")
sheet.pfet("MP1", "pg pg vdd vdd", P_WIDTH, P_LENGTH, P_FINGERS,
           note="diode, long for supply rejection")
sheet.pfet("MP2", "ng pg vdd vdd", P_WIDTH, P_LENGTH, P_FINGERS, note="mirror into MN1")
sheet.nfet("MN1", "ng ng vss vss", N_WIDTH, N_LENGTH, N_FINGERS, note="diode, moderate inversion")
sheet.nfet("MN2", "nc ng rs vss", N_WIDTH, N_LENGTH, N_FINGERS, mult=4, note="four units, K = 4")
sheet.nfet("MN5", "pg vbn nc vss", 32, 1, 4, note="cascode, holds MN2 drain at 0.25 V")
sheet.resistor("R1", "rs vss vss", 1, 7.3, note="sets 25 uA, gm of MN1 = 1/R")

sheet.section("outputs, 50 uA each")
sheet.pfet("MP3", "vbn pg vdd vdd", P_WIDTH, P_LENGTH, P_FINGERS, mult=2, note="two MP1 units")
sheet.nfet("MN4", "vbn vbn vss vss", 5, 1, note="exactly the vbn unit")
sheet.pfet("MP4", "vbp vbp vdd vdd", 10, 1, 2, note="exactly the vbp unit")
sheet.nfet("MN3", "vbp ng vss vss", N_WIDTH, N_LENGTH, N_FINGERS, mult=2,
           note="two MN1 units, no room for a cascode under vbp")

sheet.section("start-up")
sheet.pfet("MS1", "su vss vdd vdd", 0.42, 20, note="weak pull-up, under 1 uA")
sheet.nfet("MS2", "su ng vss vss", 4, 0.5, note="clears su once ng rises")
sheet.nfet("MS3", "pg su ng vss", 4, 0.5, note="kick from pg into ng while su is high")

sheet.section("decoupling")
sheet.mim("C1", "vbp vdd", 30, 30, note="vbp to vdd, 1.8 pF")
sheet.mim("C2", "vbn vss", 30, 30, note="vbn to vss, 1.8 pF")

sheet.wire_loads([("vbp", 20), ("vbn", 10), ("rs", 5), ("su", 5), ("pg", 5), ("ng", 5),
                  ("nc", 5)])

sheet.write()
