# ------------------------------------------------------------------------------
# test_sqmeasure.py: known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import sqmeasure  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def sine(frequency, delay, stop, step=1 * PS):
    """Sine with its rising zero crossings at delay + n / frequency."""
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * frequency * (time - delay))


def write_wrdata(path, time, *vectors):
    """A file in ngspice's wrdata layout: a time and a value column for each vector."""
    with open(path, "w") as handle:
        for row, instant in enumerate(time):
            handle.write("".join(f" {instant:.8e}  {vector[row]:.8e} " for vector in vectors) + "\n")


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_read_wrdata_assigns_columns_in_order(tmp_path):
    path = tmp_path / "two.txt"
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    write_wrdata(path, time, [0.1, 0.2, 0.3, 0.4], [-1.0, -2.0, -3.0, -4.0])
    columns = sqmeasure.read_wrdata(path, ["v(out_p)", "i(vdd)"])
    assert set(columns) == {"time", "v(out_p)", "i(vdd)"}
    assert np.allclose(columns["time"], time, rtol=0, atol=1e-20)
    assert np.allclose(columns["v(out_p)"], [0.1, 0.2, 0.3, 0.4])
    assert np.allclose(columns["i(vdd)"], [-1.0, -2.0, -3.0, -4.0])


def test_read_wrdata_feeds_frequency(tmp_path):
    path = tmp_path / "sine.txt"
    time, value = sine(4.1e9, 30 * PS, 3 * NS)
    write_wrdata(path, time, value)
    columns = sqmeasure.read_wrdata(path, ["v(out)"])
    assert sqmeasure.frequency(columns["time"], columns["v(out)"]) == pytest.approx(4.1e9, rel=1e-4)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        sqmeasure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_read_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "one.txt"
    write_wrdata(path, [0.0, 1e-12, 2e-12], [0.0, 0.5, 1.0])
    with pytest.raises(MeasureError):
        sqmeasure.read_wrdata(path, ["v(out_p)", "v(out_n)"])


def test_read_wrdata_nan(tmp_path):
    path = tmp_path / "nan.txt"
    write_wrdata(path, [0.0, 1e-12, 2e-12], [0.0, float("nan"), 1.0])
    with pytest.raises(MeasureError):
        sqmeasure.read_wrdata(path, ["v(out)"])


def test_read_wrdata_garbled_text(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0  1.0\n 1e-12  doesnotparse\n")
    with pytest.raises(MeasureError):
        sqmeasure.read_wrdata(path, ["v(out)"])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", " 0.0  1.0\n"])
def test_read_wrdata_empty_or_one_row(tmp_path, text):
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sqmeasure.read_wrdata(path, ["v(out)"])


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_ramp_at_a_level():
    time = np.linspace(0.0, 10.0, 11)
    assert np.allclose(sqmeasure.crossings(time, time - 3.25), [3.25])
    assert np.allclose(sqmeasure.crossings(time, time, level=6.5), [6.5])
    assert sqmeasure.crossings(time, time - 3.25, edge="fall").size == 0


def test_crossings_tell_rise_from_fall():
    time, value = sine(1e9, 0.2 * NS, 3 * NS)
    rising = sqmeasure.crossings(time, value, edge="rise")
    falling = sqmeasure.crossings(time, value, edge="fall")
    assert np.allclose(rising, [0.2 * NS, 1.2 * NS, 2.2 * NS], rtol=0, atol=0.01 * PS)
    assert np.allclose(falling, [0.7 * NS, 1.7 * NS, 2.7 * NS], rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("time, value, edge", [
    ([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0], "rise"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0], "rise"),
    ([0.0], [1.0], "rise"),
    ([], [], "rise"),
    (None, [1.0, 2.0], "rise"),
    ([0.0, 1.0], ["low", "high"], "rise"),
    ([0.0, 1.0], [-1.0, 1.0], "both"),
])
def test_crossings_rejects_bad_input(time, value, edge):
    with pytest.raises(MeasureError):
        sqmeasure.crossings(time, value, edge=edge)


# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_sine():
    time, value = sine(4.2e9, 50 * PS, 5 * NS)
    assert sqmeasure.frequency(time, value) == pytest.approx(4.2e9, rel=1e-4)


def test_frequency_after_t_from():
    # 1 GHz, then 2 GHz from 10 ns on: only the later part counts
    time = np.arange(0.0, 20 * NS, 1 * PS)
    phase = np.where(time < 10 * NS, time * 1e9, 10.0 + (time - 10 * NS) * 2e9)
    value = np.sin(2 * math.pi * (phase + 0.25))
    assert sqmeasure.frequency(time, value, t_from=10.1 * NS) == pytest.approx(2e9, rel=1e-3)
    assert sqmeasure.frequency(time, value, t_from=0.0) < 1.6e9


def test_frequency_too_few_edges():
    time, value = sine(1e9, 0.1 * NS, 3 * NS)
    with pytest.raises(MeasureError):
        sqmeasure.frequency(time, value)


def test_frequency_nan():
    time, value = sine(4e9, 0.0, 3 * NS)
    value[100] = float("nan")
    with pytest.raises(MeasureError):
        sqmeasure.frequency(time, value)


# ------------------------------------------------------------------------------
# phase_at_edges and drift
# ------------------------------------------------------------------------------

REF_PERIOD = 20 * NS
REF_EDGES = 5 * NS + REF_PERIOD * np.arange(12)


@pytest.mark.parametrize("period, first, slope", [
    # crossings at 0.3 ns + n period, edges at 5 ns + 20 ns k
    (0.99 * NS, 0.25 * NS, -0.2 * NS),
    (1.01 * NS, 0.35 * NS, +0.2 * NS),
])
def test_phase_at_edges_unwraps_a_steady_drift(period, first, slope):
    time, value = sine(1 / period, 0.3 * NS, REF_EDGES[-1] + 3 * NS)
    offsets = sqmeasure.phase_at_edges(time, value, REF_EDGES, period)
    expected = first + slope * np.arange(REF_EDGES.size)
    assert np.allclose(offsets, expected, rtol=0, atol=0.05 * PS)


def test_phase_at_edges_takes_the_rising_edge():
    # an inverted sine has its rising crossings half a period later
    period = 0.99 * NS
    time, value = sine(1 / period, 0.3 * NS, REF_EDGES[-1] + 3 * NS)
    offsets = sqmeasure.phase_at_edges(time, -value, REF_EDGES, period)
    assert offsets[0] == pytest.approx(0.25 * NS + period / 2, abs=0.05 * PS)


def test_phase_at_edges_edge_past_the_data():
    time, value = sine(1 / (0.99 * NS), 0.3 * NS, REF_EDGES[-1] - 1 * NS)
    with pytest.raises(MeasureError):
        sqmeasure.phase_at_edges(time, value, REF_EDGES, 0.99 * NS)


def test_phase_at_edges_gap_in_the_signal():
    time, value = sine(1 / (0.99 * NS), 0.3 * NS, REF_EDGES[-1] + 3 * NS)
    value[(time > 40 * NS) & (time < 50 * NS)] = -1.0
    with pytest.raises(MeasureError):
        sqmeasure.phase_at_edges(time, value, REF_EDGES, 0.99 * NS)


@pytest.mark.parametrize("edges, period", [
    ([], 1 * NS),
    ([5 * NS, float("nan")], 1 * NS),
    ([25 * NS, 5 * NS], 1 * NS),
    (REF_EDGES, 0.0),
    (REF_EDGES, float("nan")),
    (None, 1 * NS),
])
def test_phase_at_edges_rejects_bad_input(edges, period):
    time, value = sine(1e9, 0.3 * NS, REF_EDGES[-1] + 3 * NS)
    with pytest.raises(MeasureError):
        sqmeasure.phase_at_edges(time, value, edges, period)


def test_phase_at_edges_nan_in_the_signal():
    time, value = sine(1e9, 0.3 * NS, REF_EDGES[-1] + 3 * NS)
    value[5000] = float("nan")
    with pytest.raises(MeasureError):
        sqmeasure.phase_at_edges(time, value, REF_EDGES, 1 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_takes_the_last_count(order):
    # the early outlier must not count, in either order of the rest
    settled = np.linspace(-1 * PS, 3 * PS, 20)[::order]
    offsets = np.concatenate(([100 * PS, -100 * PS], settled))
    assert sqmeasure.drift(offsets) == pytest.approx(4 * PS, rel=1e-9)


def test_drift_with_a_count():
    assert sqmeasure.drift([0.0, 10.0, 1.0, 4.0, 2.0], count=3) == pytest.approx(3.0)


@pytest.mark.parametrize("offsets, count", [
    (np.zeros(19), 20),
    ([], 20),
    (np.r_[np.zeros(19), float("nan")], 20),
    (None, 20),
    (["early", "late"], 2),
    (np.arange(5.0), 1),
    (np.arange(5.0), 2.5),
])
def test_drift_rejects_bad_input(offsets, count):
    with pytest.raises(MeasureError):
        sqmeasure.drift(offsets, count)


# ------------------------------------------------------------------------------
# step_response
# ------------------------------------------------------------------------------

def test_step_response_as_a_share():
    # mean before the step is 10 ps
    offsets = [9 * PS, 11 * PS, 10.5 * PS, 9.5 * PS, 10 * PS, 12 * PS, 14 * PS, 15 * PS]
    share = sqmeasure.step_response(offsets, 4, 5 * PS)
    assert np.allclose(share, [0.0, 0.4, 0.8, 1.0])


def test_step_response_negative_step():
    offsets = [10 * PS, 10 * PS, 7 * PS, 5 * PS]
    share = sqmeasure.step_response(offsets, 2, -5 * PS)
    assert np.allclose(share, [0.6, 1.0])


@pytest.mark.parametrize("offsets, index, step", [
    ([1.0, 2.0, 3.0], 0, 1.0),
    ([1.0, 2.0, 3.0], 3, 1.0),
    ([1.0, 2.0, 3.0], 1, 0.0),
    ([1.0, 2.0, 3.0], 1, float("nan")),
    ([1.0, float("nan"), 3.0], 1, 1.0),
    ([], 1, 1.0),
    (None, 1, 1.0),
    ([1.0, 2.0, 3.0], 1.5, 1.0),
])
def test_step_response_rejects_bad_input(offsets, index, step):
    with pytest.raises(MeasureError):
        sqmeasure.step_response(offsets, index, step)


# ------------------------------------------------------------------------------
# mean_power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_delivering_source():
    time = np.linspace(0.0, 10 * NS, 101)
    current = np.full(time.shape, -2e-3)
    assert sqmeasure.mean_power(time, current, 1.8, 2 * NS, 8 * NS) == pytest.approx(3.6e-3, rel=1e-9)


def test_mean_power_weights_by_time():
    # 1 mA sampled densely for 1 ns, then 3 mA sampled sparsely for 1 ns: 2 mA on average
    time = np.concatenate((np.linspace(0.0, 0.999 * NS, 1000), np.linspace(1 * NS, 2 * NS, 5)))
    current = np.where(time < 1 * NS, -1e-3, -3e-3)
    power = sqmeasure.mean_power(time, current, 1.8, 0.0, 2 * NS)
    assert power == pytest.approx(3.6e-3, rel=1e-3)


def test_mean_power_interpolates_the_window_ends():
    # a current ramp from 0 to 4 mA over 4 ns, 1.5 ns to 2.5 ns averages 2 mA
    time = np.array([0.0, 4 * NS])
    current = np.array([0.0, -4e-3])
    assert sqmeasure.mean_power(time, current, 1.0, 1.5 * NS, 2.5 * NS) == pytest.approx(2e-3, rel=1e-9)


def test_mean_power_with_a_supply_waveform():
    time = np.linspace(0.0, 1 * NS, 11)
    vdd = np.linspace(1.7, 1.9, 11)
    current = np.full(time.shape, -1e-3)
    power = sqmeasure.mean_power(time, current, vdd, 0.0, 1 * NS)
    assert power == pytest.approx(1.8e-3, rel=1e-9)


@pytest.mark.parametrize("time, current, vdd, t_from, t_to", [
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], 1.8, 1.5, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], 1.8, 1.0, 3.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], 1.8, -1.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, float("nan"), -1.0], 1.8, 0.0, 2.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0], 1.8, 0.0, 2.0),
    ([0.0, 2.0, 1.0], [-1.0, -1.0, -1.0], 1.8, 0.0, 1.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], float("nan"), 0.0, 2.0),
    ([0.0, 1.0, 2.0], [-1.0, -1.0, -1.0], [1.8, 1.8], 0.0, 2.0),
    ([], [], 1.8, 0.0, 2.0),
    (None, [-1.0, -1.0], 1.8, 0.0, 1.0),
])
def test_mean_power_rejects_bad_input(time, current, vdd, t_from, t_to):
    with pytest.raises(MeasureError):
        sqmeasure.mean_power(time, current, vdd, t_from, t_to)


# ------------------------------------------------------------------------------
# harmonic
# ------------------------------------------------------------------------------

def test_harmonic_amplitude_and_phase():
    time = np.arange(0.0, 10 * NS, 10 * PS)
    f0 = 2.05e9
    value = np.cos(2 * math.pi * f0 * time) + 0.3 * np.cos(2 * math.pi * 2 * f0 * time + 0.5)
    result = sqmeasure.harmonic(time, value, 1 * NS, 1 * NS + 12 / f0, 2 * f0)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.5, abs=2e-3)
    result = sqmeasure.harmonic(time, -value, 1 * NS, 1 * NS + 12 / f0, 2 * f0)
    assert np.angle(result) == pytest.approx(0.5 - math.pi, abs=2e-3)


def test_harmonic_of_the_fundamental_ignores_a_dc_offset():
    time = np.arange(0.0, 10 * NS, 10 * PS)
    f0 = 1e9
    value = 0.7 + 0.2 * np.sin(2 * math.pi * f0 * time)
    result = sqmeasure.harmonic(time, value, 0.5 * NS, 8.5 * NS, f0)
    assert abs(result) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(result) == pytest.approx(-math.pi / 2, abs=2e-3)


@pytest.mark.parametrize("start, stop, frequency", [
    (5 * NS, 5 * NS, 1e9),
    (-1 * NS, 5 * NS, 1e9),
    (1 * NS, 20 * NS, 1e9),
    (1 * NS, 5 * NS, 0.0),
    (1 * NS, 5 * NS, float("nan")),
])
def test_harmonic_rejects_bad_windows(start, stop, frequency):
    time = np.arange(0.0, 10 * NS, 10 * PS)
    with pytest.raises(MeasureError):
        sqmeasure.harmonic(time, np.sin(time), start, stop, frequency)


def test_harmonic_rejects_garbled_samples():
    time = np.arange(0.0, 10 * NS, 10 * PS)
    value = np.sin(2 * math.pi * 1e9 * time)
    value[5] = np.nan
    with pytest.raises(MeasureError):
        sqmeasure.harmonic(time, value, 1 * NS, 5 * NS, 1e9)
    with pytest.raises(MeasureError):
        sqmeasure.harmonic(time[::-1], value, 1 * NS, 5 * NS, 1e9)
