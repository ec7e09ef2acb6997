# ------------------------------------------------------------------------------
# sq_div2.py: CML divide-by-2 on core I, dummy load on core Q
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from schgen import Schematic  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

TAIL_WIDTH      = 28
TAIL_FINGERS    = 14
TAIL_LENGTH     = 0.5
CLOCK_WIDTH     = 7
DATA_WIDTH      = 5
CROSS_WIDTH     = 8
LOAD_WIDTH      = 1
LOAD_LENGTH     = 2
COUPLING_SIDE   = 5.5
FEED_LENGTH     = 30
CONVERTER_SIDE  = 5
FEEDBACK_LENGTH = 60
CONVERTER_P     = 1.5
CONVERTER_N     = 0.5

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

sheet = Schematic("sq_div2", "CML divide-by-2 on core I, dummy load on core Q",
                  [("inout", "vdd"), ("inout", "vss"), ("in", "vbp"), ("in", "ip"), ("in", "in"),
                   ("in", "qp"), ("in", "qn"), ("out", "d2p"), ("out", "d2n"), ("out", "d2s")])

sheet.section("bias")
sheet.pfet("MB1", "vt vbp vdd vdd", 10, 1, 2, note="50 uA mirror of vbp")
sheet.nfet("MB2", "vt vt vss vss", 4, TAIL_LENGTH, note="tail reference, 50 uA")
sheet.pfet("MB3", "vck vbp vdd vdd", 10, 1, 2, note="50 uA mirror of vbp")
sheet.nfet("MB4", "vck vck vx vss", 2, 0.15, note="clock-device replica at its balance density")
sheet.resistor("RB1", "vx vss vss", 0.35, 7, note="puts the tail nodes near 0.3 V")
sheet.mim("CB1", "vck vss", 8, 8, note="holds vck against clock feedthrough")

sheet.section("clock coupling from core I")
sheet.mim("CI1", "ip ckp", COUPLING_SIDE, COUPLING_SIDE, note="AC coupling, about 60 fF")
sheet.mim("CI2", "in ckn", COUPLING_SIDE, COUPLING_SIDE, note="AC coupling, about 60 fF")
sheet.resistor("RI1", "vck ckp vss", 0.35, FEED_LENGTH, note="gate bias feed, about 29 kohm")
sheet.resistor("RI2", "vck ckn vss", 0.35, FEED_LENGTH, note="gate bias feed, about 29 kohm")

sheet.section("master latch, transparent while I is high")
sheet.nfet("MA0", "ta vt vss vss", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS,
           note="tail, 350 uA, seven times MB2")
sheet.nfet("MA1", "sa ckp ta vss", CLOCK_WIDTH, 0.15, 2, note="clock, steers the full tail")
sheet.nfet("MA2", "ha ckn ta vss", CLOCK_WIDTH, 0.15, 2, note="clock, steers the full tail")
sheet.nfet("MA3", "mn d2n sa vss", DATA_WIDTH, 0.15, 5, note="sense pair, takes the inverted slave")
sheet.nfet("MA4", "mp d2p sa vss", DATA_WIDTH, 0.15, 5, note="sense pair")
sheet.nfet("MA5", "mn mp ha vss", CROSS_WIDTH, 0.15, 4, note="hold pair, loop gain about 2.5")
sheet.nfet("MA6", "mp mn ha vss", CROSS_WIDTH, 0.15, 4, note="hold pair")
sheet.resistor("RA1", "vdd mp vss", LOAD_WIDTH, LOAD_LENGTH, note="load, 300 mV swing")
sheet.resistor("RA2", "vdd mn vss", LOAD_WIDTH, LOAD_LENGTH, note="load, 300 mV swing")

sheet.section("slave latch, transparent while I is low")
sheet.nfet("MS0", "tb vt vss vss", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS,
           note="tail, 350 uA, seven times MB2")
sheet.nfet("MS1", "sb ckn tb vss", CLOCK_WIDTH, 0.15, 2, note="clock")
sheet.nfet("MS2", "hb ckp tb vss", CLOCK_WIDTH, 0.15, 2, note="clock")
sheet.nfet("MS3", "d2n mp sb vss", DATA_WIDTH, 0.15, 5, note="sense pair")
sheet.nfet("MS4", "d2p mn sb vss", DATA_WIDTH, 0.15, 5, note="sense pair")
sheet.nfet("MS5", "d2n d2p hb vss", CROSS_WIDTH, 0.15, 4, note="hold pair")
sheet.nfet("MS6", "d2p d2n hb vss", CROSS_WIDTH, 0.15, 4, note="hold pair")
sheet.resistor("RS1", "vdd d2p vss", LOAD_WIDTH, LOAD_LENGTH, note="load")
sheet.resistor("RS2", "vdd d2n vss", LOAD_WIDTH, LOAD_LENGTH, note="load")

sheet.section("dummy load on core Q, same coupling and clock devices, drains idle")
sheet.mim("CQ1", "qp dkp", COUPLING_SIDE, COUPLING_SIDE, note="as CI1")
sheet.mim("CQ2", "qn dkn", COUPLING_SIDE, COUPLING_SIDE, note="as CI2")
sheet.resistor("RQ1", "vck dkp vss", 0.35, FEED_LENGTH, note="as RI1")
sheet.resistor("RQ2", "vck dkn vss", 0.35, FEED_LENGTH, note="as RI2")
sheet.nfet("MD0", "tc vt vss vss", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS, note="as MA0")
sheet.nfet("MD1", "sc dkp tc vss", CLOCK_WIDTH, 0.15, 2, note="as MA1")
sheet.nfet("MD2", "hc dkn tc vss", CLOCK_WIDTH, 0.15, 2, note="as MA2")
sheet.nfet("MD3", "vdd vdd sc vss", DATA_WIDTH, 0.15, 5,
           note="holds the clock drain near its level in a latch")
sheet.nfet("MD4", "vdd vdd hc vss", DATA_WIDTH, 0.15, 5, note="as MD3")
sheet.nfet("MD5", "td vt vss vss", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS, note="as MS0")
sheet.nfet("MD6", "sd dkn td vss", CLOCK_WIDTH, 0.15, 2, note="as MS1")
sheet.nfet("MD7", "hd dkp td vss", CLOCK_WIDTH, 0.15, 2, note="as MS2")
sheet.nfet("MD8", "vdd vdd sd vss", DATA_WIDTH, 0.15, 5, note="as MD3")
sheet.nfet("MD9", "vdd vdd hd vss", DATA_WIDTH, 0.15, 5, note="as MD3")

sheet.section("state copy to CMOS, delayed like the Johnson bits of sq_div10")
sheet.mim("CC1", "d2p cp", CONVERTER_SIDE, CONVERTER_SIDE,
          note="AC coupling into a self-biased inverter")
sheet.resistor("RC1", "cp cpo vss", 0.35, FEEDBACK_LENGTH, note="feedback bias, about 55 kohm")
sheet.pfet("MC1", "cpo cp vdd vdd", CONVERTER_P, 0.15,
           note="self-biased inverter, sits at its threshold")
sheet.nfet("MC2", "cpo cp vss vss", CONVERTER_N, 0.15,
           note="a third of the p, pfet threshold near 1 V")
sheet.pfet("MC3", "cs1 cpo vdd vdd", 0.84, 0.15,
           note="delay chain, matches the Johnson path of sq_div10")
sheet.nfet("MC4", "cs1 cpo vss vss", 0.42, 0.15, note="minimum")

# delay stages
for pull_up, pull_down, stage in (("MC5", "MC6", 2), ("MC7", "MC8", 3), ("MC9", "MC10", 4),
                                  ("MC15", "MC16", 5), ("MC17", "MC18", 6)):
    nets = f"cs{stage} cs{stage - 1}"
    sheet.pfet(pull_up, f"{nets} vdd vdd", 0.84, 0.15, note="delay stage")
    sheet.nfet(pull_down, f"{nets} vss vss", 0.42, 0.15, note="minimum")

sheet.pfet("MC11", "d2s cs6 vdd vdd", 2, 0.15, note="output inverter")
sheet.nfet("MC12", "d2s cs6 vss vss", 1, 0.15, note="half the p")
sheet.mim("CC2", "d2n cn", CONVERTER_SIDE, CONVERTER_SIDE, note="same load on d2n")
sheet.resistor("RC2", "cn cno vss", 0.35, FEEDBACK_LENGTH, note="as RC1")
sheet.pfet("MC13", "cno cn vdd vdd", CONVERTER_P, 0.15, note="as MC1")
sheet.nfet("MC14", "cno cn vss vss", CONVERTER_N, 0.15, note="as MC2")

sheet.wire_loads([("ckp", 5), ("ckn", 5), ("dkp", 5), ("dkn", 5), ("vck", 5), ("vt", 10),
                  ("ta", 5), ("tb", 5), ("tc", 5), ("td", 5), ("sa", 3), ("ha", 3), ("sb", 3),
                  ("hb", 3), ("sc", 3), ("hc", 3), ("sd", 3), ("hd", 3), ("mp", 10), ("mn", 10),
                  ("d2p", 10), ("d2n", 10), ("vx", 2), ("cp", 3), ("cn", 3), ("cpo", 3),
                  ("cno", 3)]
                 + [(f"cs{stage}", 2) for stage in range(1, 7)]
                 + [("d2s", 10)])

sheet.write()
