# ------------------------------------------------------------------------------
# sq_dac.py: 7-bit R-2R tuning DAC with output filter
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

BITS              = 7
PULL_UP_WIDTH     = 44
PULL_UP_FINGERS   = 4
PULL_DOWN_WIDTH   = 10
PULL_DOWN_FINGERS = 2
LADDER_WIDTH      = 2
LEG_LENGTH        = 48
SERIES_LENGTH     = 48.27

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_dac", "7-bit R-2R tuning DAC with output filter",
                  [("inout", "vdd"), ("inout", "vss")]
                  + [("in", f"d{bit}") for bit in range(BITS)]
                  + [("out", "vtune")])

sheet.section("bit switches")
for bit in range(BITS):
    first = bit == 0
    sheet.standard_cell(f"x{bit}", "inv_2", A=f"d{bit}", Y=f"db{bit}",
                        note="pre-inverter" if first else "pre-inverter, as bit 0")
    sheet.pfet(f"MP{bit}", f"s{bit} db{bit} vdd vdd", PULL_UP_WIDTH, 0.15, PULL_UP_FINGERS,
               note="pull-up, Ron matched to MN" if first else "pull-up, as bit 0")
    sheet.nfet(f"MN{bit}", f"s{bit} db{bit} vss vss", PULL_DOWN_WIDTH, 0.15, PULL_DOWN_FINGERS,
               note="pull-down, 90 ohm, 0.6 % of 2R" if first else "pull-down, as bit 0")

sheet.section("R-2R ladder, R = 8 kohm")
for bit in range(BITS):
    first = bit == 0
    sheet.resistor(f"RL{bit}A", f"s{bit} m{bit}", LADDER_WIDTH, LEG_LENGTH,
                   note="2R leg, two units" if first else "2R leg, as bit 0")
    sheet.resistor(f"RL{bit}B", f"m{bit} n{bit}", LADDER_WIDTH, LEG_LENGTH,
                   note="second unit of the 2R leg")
    if bit < BITS - 1:
        sheet.resistor(f"RS{bit}", f"n{bit} n{bit + 1}", LADDER_WIDTH, SERIES_LENGTH,
                       note="series R, one unit plus Ron/2, so the ladder stays exactly R-2R"
                       if first else "series R, as bit 0")
sheet.nfet("MT", "t vdd vss vss", PULL_DOWN_WIDTH, 0.15, PULL_DOWN_FINGERS,
           note="termination switch, always on")
sheet.resistor("RTA", "t mt", LADDER_WIDTH, LEG_LENGTH, note="2R termination")
sheet.resistor("RTB", "mt n0", LADDER_WIDTH, LEG_LENGTH, note="second unit of the termination")

sheet.section("output filter")
sheet.resistor("RF", "n6 vtune", 2, 6, note="isolates the ladder from the varactors")
sheet.mim("CF", "vtune vss", 10, 10, note="with about 2 pF of varactors, tau near 20 ns")

for bit in range(BITS):
    sheet.wire_load(f"s{bit}", 5)
    sheet.wire_load(f"n{bit}", 5)
sheet.wire_load("vtune", 20)

sheet.write()
