# ------------------------------------------------------------------------------
# test_startup.py: known-answer tests of the startup bench
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import startup  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402
from sqrun import BenchError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
F0 = 2.05e9


def tanks(amplitude_i=0.4, amplitude_q=0.35, lead_q=0.25, tail=0.06, stop=20 * NS, step=1 * PS):
    """Two differential tanks at F0 about VDD, Q leading I by lead_q of a period, and a 2 F0 tail."""
    time = np.arange(0.0, stop, step)
    angle = 2 * math.pi * F0 * time
    core_i = amplitude_i * np.sin(angle)
    core_q = amplitude_q * np.sin(angle + 2 * math.pi * lead_q)
    difference = tail * np.cos(2 * angle)
    return {"time": time,
            "ip": VDD + core_i, "in": VDD - core_i,
            "qp": VDD + core_q, "qn": VDD - core_q,
            "ti": 0.9 + difference / 2, "tq": 0.9 - difference / 2}


# ------------------------------------------------------------------------------
# final_state
# ------------------------------------------------------------------------------

def test_final_state_known_answer():
    phase, tail, swings, frequency = startup.final_state(tanks())
    assert phase == pytest.approx(90.0, abs=0.5)
    assert tail == pytest.approx(0.12, abs=1e-3)
    assert swings == [pytest.approx(1.4, abs=1e-3), pytest.approx(1.6, abs=1e-3)]
    assert frequency == pytest.approx(F0, rel=1e-4)


@pytest.mark.parametrize("lead_q, expected", [(0.25, 90.0), (-0.25, -90.0), (0.0, 0.0), (0.5, -180.0),
                                              (0.2, 72.0)])
def test_final_state_phase_and_its_sign(lead_q, expected):
    phase = startup.final_state(tanks(lead_q=lead_q))[0]
    assert (phase - expected + 180) % 360 - 180 == pytest.approx(0.0, abs=0.5)


def test_final_state_reads_the_end_only():
    # a start that reaches quadrature late must be read where it ends
    columns = tanks(lead_q=0.0)
    late = columns["time"] >= 10 * NS
    quadrature = tanks()
    for node in ("qp", "qn"):
        columns[node][late] = quadrature[node][late]
    assert startup.final_state(columns)[0] == pytest.approx(90.0, abs=0.5)


def test_final_state_rejects_a_missing_column_or_a_dead_core():
    columns = tanks()
    del columns["tq"]
    with pytest.raises(MeasureError):
        startup.final_state(columns)
    with pytest.raises(MeasureError):
        startup.final_state(tanks(amplitude_q=0.0))
    with pytest.raises(MeasureError):
        startup.final_state(tanks(stop=4 * NS, step=50 * PS))


def test_final_state_from_a_garbled_file_fails(tmp_path):
    path = tmp_path / "startup_00_0.txt"
    path.write_text(" 0.0  1.8  0.0  1.8  0.0  1.8  0.0  1.8  0.0  0.9  0.0  0.9\n 1e-12  1.8 garbled\n")
    with pytest.raises(MeasureError):
        startup.sqmeasure.read_wrdata(path, startup.NAMES)
    with pytest.raises(MeasureError):
        startup.sqmeasure.read_wrdata(tmp_path / "absent.txt", startup.NAMES)


# ------------------------------------------------------------------------------
# in_quadrature and tally
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase, smaller, larger, inside", [
    (90.0, 1.4, 1.6, True),
    (-90.0, 1.4, 1.6, True),
    (99.5, 1.4, 1.6, True),
    (-80.5, 1.4, 1.6, True),
    (101.0, 1.4, 1.6, False),
    (-79.0, 1.4, 1.6, False),
    (178.0, 1.4, 1.6, False),
    (2.0, 1.4, 1.6, False),
    (90.0, 0.7, 1.6, False),
    (90.0, 0.8, 1.6, True),
])
def test_in_quadrature(phase, smaller, larger, inside):
    assert startup.in_quadrature(phase, smaller, larger) is inside


@pytest.mark.parametrize("phase, smaller, larger", [(float("nan"), 1.4, 1.6), (90.0, 1.4, 0.0),
                                                    (90.0, float("inf"), 1.6)])
def test_in_quadrature_rejects_what_cannot_be_judged(phase, smaller, larger):
    with pytest.raises(MeasureError):
        startup.in_quadrature(phase, smaller, larger)


def test_tally_counts_each_band():
    flags = {(0, 0): True, (0, 1): False, (31, 0): True, (31, 1): True, (16, 0): False}
    assert startup.tally(flags) == (3, 5, {0: 1, 31: 2, 16: 0})


def test_tally_rejects_no_start():
    with pytest.raises(MeasureError):
        startup.tally({})


# ------------------------------------------------------------------------------
# Bands and kicks
# ------------------------------------------------------------------------------

def test_bands_add_the_corner_end_bands():
    for corner, (high, low) in startup.END_BANDS.items():
        chosen = startup.bands(corner)
        assert chosen == sorted(set(chosen))
        assert {0, 16, 31, high, low} == set(chosen)
        assert high <= low


def test_bands_reject_an_unknown_corner():
    with pytest.raises(BenchError):
        startup.bands("sf_warm")


def test_kicks_go_round_the_circle():
    # core I's offset follows the cosine and core Q's the sine of the start phase
    offsets = []
    for index in range(startup.KICKS):
        fields = dict(item.split("=") for item in startup.kick(index, VDD).split()[1:])
        offsets.append((float(fields["v(ip)"]) - VDD, float(fields["v(qp)"]) - VDD))
        assert float(fields["v(in)"]) - VDD == pytest.approx(-offsets[-1][0], abs=1e-4)
    angles = [math.degrees(math.atan2(q, i)) % 360 for i, q in offsets]
    assert angles == pytest.approx([45.0 * index for index in range(startup.KICKS)], abs=0.2)
