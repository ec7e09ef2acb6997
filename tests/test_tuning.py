# ------------------------------------------------------------------------------
# test_tuning.py: known-answer tests of the tuning bench measurements
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import tuning  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

MHZ = 1e6
GHZ = 1e9
F0 = 2.05 * GHZ


def cores(q_shift_deg=-90.0, tail=0.3, tail_deg=40.0, amplitude=0.8, frequency=F0, stop=12e-9):
    """Columns of an ideal QVCO: Q shifted by q_shift_deg against I, TI-TQ at 2 f0."""
    time = np.arange(0.0, stop, 10e-12)
    angle = 2 * np.pi * frequency * time
    core_i = amplitude * np.cos(angle)
    core_q = amplitude * np.cos(angle + np.radians(q_shift_deg))
    tail_wave = tail * np.cos(2 * angle + np.radians(tail_deg))
    return time, {"time": time, "ip": 0.9 + core_i / 2, "in": 0.9 - core_i / 2, "qp": 0.9 + core_q / 2,
                  "qn": 0.9 - core_q / 2, "ti": 1.0 + tail_wave / 2, "tq": 1.0 - tail_wave / 2,
                  "vtune": np.full(time.shape, 0.45)}


def band(low, top=None, good=True, frequency=None):
    top = low + 18 * MHZ if top is None else top
    return tuning.Band(good, low=low, top=top, frequency=low if frequency is None else frequency,
                       status="quadrature" if good else "off quadrature")


def bank(start=2.26 * GHZ, step=12 * MHZ, fine=18 * MHZ, count=32):
    """Ideal bank: band k spans start - k step - fine to start - k step."""
    return {k: band(start - k * step - fine, start - k * step) for k in range(count)}


# ------------------------------------------------------------------------------
# window readings
# ------------------------------------------------------------------------------

def test_reading_of_an_ideal_qvco():
    time, columns = cores()
    r = tuning.reading(time, columns, 2e-9, 10e-9)
    assert r.oscillating and r.quadrature
    assert r.frequency == pytest.approx(F0, rel=1e-5)
    assert r.phase == pytest.approx(-90.0, abs=0.2)
    assert r.swing_i == pytest.approx(1.6, rel=1e-3)
    assert r.tail == pytest.approx(0.3, rel=2e-3)
    assert r.tail_phase == pytest.approx(40.0, abs=0.5)
    assert r.vtune == pytest.approx(0.45)


def test_reading_signs_of_phase_and_tail_phase():
    time, columns = cores(q_shift_deg=90.0, tail_deg=-40.0, tail=0.6)
    r = tuning.reading(time, columns, 2e-9, 10e-9)
    assert r.phase == pytest.approx(90.0, abs=0.2)
    # the drive is the same in both senses, so the tail's phase keeps its sign
    assert r.tail_phase == pytest.approx(-40.0, abs=0.5)
    assert r.tail == pytest.approx(0.6, rel=2e-3)


def test_reading_takes_a_core_pair_in_phase_as_off_quadrature():
    time, columns = cores(q_shift_deg=-12.0)
    r = tuning.reading(time, columns, 2e-9, 10e-9)
    assert r.oscillating and not r.quadrature
    assert r.phase == pytest.approx(-12.0, abs=0.2)


def test_reading_limits_of_quadrature():
    time, columns = cores(q_shift_deg=-81.0)
    assert tuning.reading(time, columns, 2e-9, 10e-9).quadrature
    time, columns = cores(q_shift_deg=-79.0)
    assert not tuning.reading(time, columns, 2e-9, 10e-9).quadrature


def test_reading_of_a_dead_core():
    time, columns = cores(amplitude=0.1)
    assert not tuning.reading(time, columns, 2e-9, 10e-9).oscillating


def test_reading_of_a_short_window_at_the_lowest_frequency():
    # 2.5 ns at 1.6 GHz holds four periods, some of them cut by the window's ends
    time, columns = cores(frequency=1.6 * GHZ, q_shift_deg=90.0)
    for start in np.arange(2e-9, 3e-9, 0.1e-9):
        r = tuning.reading(time, columns, start, start + tuning.WINDOW)
        assert r.oscillating and r.quadrature
        assert r.frequency == pytest.approx(1.6 * GHZ, rel=1e-4)


def test_reading_needs_two_periods_of_a_swinging_core():
    time, columns = cores()
    with pytest.raises(MeasureError):
        tuning.reading(time, columns, 2e-9, 2.6e-9)


def test_reading_needs_samples_in_its_window():
    time, columns = cores()
    with pytest.raises(MeasureError):
        tuning.reading(time, columns, 20e-9, 30e-9)


def test_settled_compares_frequency_swing_and_phase():
    time, columns = cores()
    first = tuning.reading(time, columns, 2e-9, 6e-9)
    assert tuning.settled(first, first)
    moved = tuning.Reading(**{**first.__dict__, "frequency": first.frequency + 200e3})
    assert not tuning.settled(first, moved)
    moved = tuning.Reading(**{**first.__dict__, "swing_q": first.swing_q * 1.03})
    assert not tuning.settled(first, moved)
    moved = tuning.Reading(**{**first.__dict__, "phase": first.phase + 2.0})
    assert not tuning.settled(first, moved)


def test_segment_flags_a_frequency_that_still_moves():
    time = np.arange(0.0, 12e-9, 10e-12)
    # a chirp of 20 MHz/ns: successive 3 ns windows differ by 60 MHz
    phase = 2 * np.pi * (F0 * time + 10e6 * 1e9 * time ** 2)
    _, columns = cores()
    columns["ip"] = 0.9 + 0.4 * np.cos(phase)
    columns["in"] = 0.9 - 0.4 * np.cos(phase)
    columns["qp"] = 0.9 + 0.4 * np.sin(phase)
    columns["qn"] = 0.9 - 0.4 * np.sin(phase)
    _, ok = tuning.segment(time, columns, 11e-9)
    assert not ok
    _, ok = tuning.segment(*cores(), 11e-9)
    assert ok


# ------------------------------------------------------------------------------
# trim choice
# ------------------------------------------------------------------------------

def trim_readings(amplitudes):
    return [tuning.Reading(True, F0, -90.0, 1.5, 1.5, a, 0.0) for a in amplitudes]


def test_choose_trim_takes_the_largest_tail_in_both_orders():
    assert tuning.choose_trim(trim_readings([0.10, 0.50, 0.30, 0.20])) == 1
    assert tuning.choose_trim(trim_readings([0.20, 0.30, 0.50, 0.10])) == 2
    assert tuning.choose_trim(trim_readings([0.50, 0.49, 0.10, 0.05])) == 0
    assert tuning.choose_trim(trim_readings([0.05, 0.10, 0.49, 0.50])) == 3


def test_choose_trim_keeps_only_codes_in_quadrature():
    readings = trim_readings([0.2, 0.6, 0.3, 0.1])
    readings[1] = tuning.Reading(True, F0, -20.0, 1.5, 1.5, 0.6, 0.0)
    assert tuning.choose_trim(readings) == 2
    readings = [tuning.Reading(True, F0, phase, 1.5, 1.5, a, 0.0) for phase, a in ((-20, 0.1), (-30, 0.4), (0, 0.2))]
    assert tuning.choose_trim(readings) == 1


def test_choose_trim_skips_a_dead_code():
    readings = trim_readings([0.1, 0.2, 0.3, 0.4])
    readings[3] = tuning.Reading(False)
    assert tuning.choose_trim(readings) == 2
    assert tuning.choose_trim([tuning.Reading(False)] * 4) is None
    with pytest.raises(MeasureError):
        tuning.choose_trim([])


# ------------------------------------------------------------------------------
# overlap and coverage
# ------------------------------------------------------------------------------

def test_overlap_of_an_ideal_bank_is_fine_range_less_step():
    pairs = tuning.overlaps(bank(step=12 * MHZ, fine=18 * MHZ))
    assert min(pairs.values()) == pytest.approx(6 * MHZ)
    # bands 12 to 21 reach 2.00-2.10 GHz, so pairs 11 to 21 are judged
    assert sorted(pairs) == list(range(11, 22))


def test_overlap_reports_a_gap_as_negative():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    for k in range(18, 32):
        bands[k].low -= 10 * MHZ
        bands[k].top -= 10 * MHZ
        bands[k].frequency -= 10 * MHZ
    assert min(tuning.overlaps(bands).values()) == pytest.approx(-4 * MHZ)


def test_overlap_counts_a_band_off_quadrature_in_the_range_as_a_gap():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[16].good = False
    pairs = tuning.overlaps(bands)
    assert pairs[15] == pytest.approx(-12 * MHZ)
    assert pairs[16] == pytest.approx(-12 * MHZ)
    assert min(pairs.values()) < 0


def test_overlap_ignores_a_bad_band_outside_the_range():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[2].good = False
    bands[30].good = False
    bands[30].frequency = float("nan")
    assert min(tuning.overlaps(bands).values()) == pytest.approx(6 * MHZ)


def test_overlap_of_a_dead_band_uses_its_neighbours():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[17] = tuning.Band(False, status="not oscillating")
    pairs = tuning.overlaps(bands)
    assert pairs[16] == pytest.approx(-12 * MHZ)
    assert pairs[17] == pytest.approx(-12 * MHZ)


def test_overlap_fails_two_bands_out_of_order_in_the_range():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[15], bands[16] = bands[16], bands[15]
    pairs = tuning.overlaps(bands)
    # band 16 sits 12 MHz above band 15
    assert pairs[15] == pytest.approx(-12 * MHZ)
    assert min(pairs.values()) < 0
    assert tuning.out_of_order(bands) == [15]


def test_overlap_passes_bands_out_of_order_outside_the_range():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[2], bands[3] = bands[3], bands[2]
    assert min(tuning.overlaps(bands).values()) == pytest.approx(6 * MHZ)


def test_overlap_without_a_band_in_the_range_is_the_whole_range():
    pairs = tuning.overlaps(bank(start=3.0 * GHZ))
    assert min(pairs.values()) == pytest.approx(-100 * MHZ)
    with pytest.raises(MeasureError):
        tuning.overlaps({})


def test_band_without_code_127_run_uses_its_code_0_frequency():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[12].top = float("nan")
    # band 12 spans 2.098-2.116 GHz: its pair with band 13 reads 2.110 less 2.098
    pairs = tuning.overlaps(bands)
    assert pairs[12] == pytest.approx(6 * MHZ)
    bands[13].top = float("nan")
    assert tuning.overlaps(bands)[12] == pytest.approx(-12 * MHZ)


def test_fine_to_step_of_an_ideal_bank():
    assert tuning.fine_to_step(bank(step=12 * MHZ, fine=18 * MHZ)) == pytest.approx(1.5)
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[16].top = bands[16].low + 9 * MHZ
    assert tuning.fine_to_step(bands) == pytest.approx(0.75)


def test_code_high_runs_cover_the_range_and_the_highest_bands():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    bands[1].good = False
    chosen = tuning.code_high_bands(bands)
    # code 0 of band k is 2.242 GHz - 12k MHz: 2.10 GHz at k = 11.8, 1.96 GHz at k = 23.5
    assert chosen == [0, 2, 3] + list(range(12, 24))


def test_curve_band_is_the_highest_in_the_range():
    bands = bank(step=12 * MHZ, fine=18 * MHZ)
    assert tuning.curve_band(bands) == 12
    bands[12].good = False
    assert tuning.curve_band(bands) == 13


# ------------------------------------------------------------------------------
# DAC step
# ------------------------------------------------------------------------------

def test_steepest_chord_of_a_coarse_curve():
    codes = [0, 16, 32, 48, 64]
    frequencies = [0.0, 1.6 * MHZ, 5.6 * MHZ, 7.2 * MHZ, 8.0 * MHZ]
    assert tuning.steepest_chord(codes, frequencies) == (16, 32, pytest.approx(250e3))
    assert tuning.steepest_chord(codes, frequencies[::-1])[:2] == (32, 48)


def test_staircase_peak_step_against_the_average():
    codes = list(range(56, 73))
    frequencies = [150e3 * (code - 56) for code in codes]
    # a 300 kHz step at the major carry, 63 to 64
    frequencies = [f + (150e3 if code >= 64 else 0.0) for code, f in zip(codes, frequencies)]
    peak, smallest, ratio = tuning.staircase_steps(codes, frequencies, 150e3)
    assert peak == pytest.approx(300e3)
    assert smallest == pytest.approx(150e3)
    assert ratio == pytest.approx(2.0)


def test_staircase_reports_a_step_backwards():
    codes = [10, 11, 12, 13]
    frequencies = [0.0, 100e3, 50e3, 200e3]
    peak, smallest, ratio = tuning.staircase_steps(codes, frequencies, 100e3)
    assert smallest == pytest.approx(-50e3)
    assert peak == pytest.approx(150e3)
    assert ratio == pytest.approx(1.5)


@pytest.mark.parametrize("codes, frequencies, average", [
    ([0, 2], [0.0, 1.0], 1.0),
    ([0, 1, 2], [0.0, 1.0], 1.0),
    ([0], [0.0], 1.0),
    ([0, 1, 2], [0.0, float("nan"), 2.0], 1.0),
    ([0, 1, 2], [0.0, 1.0, 2.0], -1.0),
])
def test_staircase_rejects_bad_input(codes, frequencies, average):
    with pytest.raises(MeasureError):
        tuning.staircase_steps(codes, frequencies, average)


def test_steepest_chord_rejects_bad_input():
    with pytest.raises(MeasureError):
        tuning.steepest_chord([0, 16, 16], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        tuning.steepest_chord([0], [0.0])


# ------------------------------------------------------------------------------
# switches
# ------------------------------------------------------------------------------

SWITCH_TEXT = """switches XMIS0 XMKS5
band 31
@m.xvco.xcore.xmis0.msky130_fd_pr__nfet_01v8[gds] = 2.0e-02
@m.xvco.xcore.xmks5.msky130_fd_pr__nfet_01v8[gds] = 1.0e-15
v(b0) = 1.8
v(xvco.xcore.a34) = 0.0
band 30
@m.xvco.xcore.xmis0.msky130_fd_pr__nfet_01v8[gds] = 1.0e-15
@m.xvco.xcore.xmks5.msky130_fd_pr__nfet_01v8[gds] = 1.0e-03
v(b0) = 0.0
v(xvco.xcore.a34) = 1.8
"""


def test_switch_resistance_reads_each_switch_where_it_is_on():
    ron = tuning.switch_resistance(SWITCH_TEXT, 1.8)
    assert ron == {"XMIS0": pytest.approx(50.0), "XMKS5": pytest.approx(1000.0)}


@pytest.mark.parametrize("text", [
    "",
    SWITCH_TEXT.replace("switches XMIS0 XMKS5", "switches XMIS0"),
    SWITCH_TEXT.replace("v(b0) = 1.8", "v(b0) = garbled"),
    "switches XMIS0\nband 31\n@m[gds] = 1e-15\nv(b0) = 0.0\n",
])
def test_switch_resistance_fails_on_garbled_output(text):
    with pytest.raises(MeasureError):
        tuning.switch_resistance(text, 1.8)


def test_switches_follow_the_name_rule():
    devices = [("XMIS0", "a", "b0", "b"), ("XMI1", "ip", "in", "ti"), ("XMTT1", "a", "t1", "b"),
               ("XMKS12", "a", "b", "c"), ("XMISX", "a", "b", "c")]
    assert [d[0] for d in tuning.switches(devices)] == ["XMIS0", "XMTT1", "XMKS12"]
    with pytest.raises(Exception):
        tuning.switches([("XMI1", "ip", "in", "ti")])


# ------------------------------------------------------------------------------
# files and stimulus
# ------------------------------------------------------------------------------

def test_read_columns_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        tuning.read_columns(tmp_path / "missing.txt", ["a"])
    path = tmp_path / "garbled.txt"
    path.write_text("0 1\n" * 200 + "0 x\n")
    with pytest.raises(MeasureError):
        tuning.read_columns(path, ["a"])
    path.write_text("0 1 0\n" * 200)
    with pytest.raises(MeasureError):
        tuning.read_columns(path, ["a"])


def test_read_columns_of_a_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("".join(f"{k} {2 * k} {k} {3 * k}\n" for k in range(200)))
    columns = tuning.read_columns(path, ["a", "b"])
    assert columns["b"][10] == 30 and columns["time"][10] == 10


def test_bit_source_steps_only_where_the_bit_changes():
    text = tuning.bit_source([0, 1, 3, 2], 1, 1.8, [10e-9, 20e-9, 30e-9, 40e-9])
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.8)
    assert times[1] == pytest.approx(20e-9)
    assert times[2] == pytest.approx(20e-9 + tuning.EDGE)
    assert len(times) == 3
