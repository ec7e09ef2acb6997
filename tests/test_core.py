# ------------------------------------------------------------------------------
# test_core.py: known-answer tests of the core bench measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import core  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.8
F0 = 2.05e9


def tanks(amplitude_i=0.4, amplitude_q=0.35, lead_q=0.25, stop=20 * NS, step=1 * PS):
    """Columns of two differential tanks at F0 about VDD, Q leading I by lead_q of a period."""
    time = np.arange(0.0, stop, step)
    angle = 2 * math.pi * F0 * time
    core_i = amplitude_i * np.sin(angle)
    core_q = amplitude_q * np.sin(angle + 2 * math.pi * lead_q)
    return {"time": time,
            "ip": VDD + core_i, "in": VDD - core_i,
            "qp": VDD + core_q, "qn": VDD - core_q,
            "ti": np.full(time.shape, 0.9), "tq": np.full(time.shape, 0.9)}


def write_wrdata(path, columns):
    """A file in ngspice's wrdata layout: a time and a value column for each node."""
    with open(path, "w") as handle:
        for row, instant in enumerate(columns["time"]):
            handle.write("".join(f" {instant:.8e}  {columns[name][row]:.8e} " for name in core.NAMES) + "\n")


# ------------------------------------------------------------------------------
# swing
# ------------------------------------------------------------------------------

def test_swing_of_a_sine_is_twice_its_amplitude():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    value = 0.8 * np.sin(2 * math.pi * F0 * time) + 0.3
    assert core.swing(time, value, 2 * NS, 10 * NS) == pytest.approx(1.6, abs=1e-4)


def test_swing_counts_the_window_only():
    # a large start-up transient before 5 ns must not count
    time = np.arange(0.0, 10 * NS, 1 * PS)
    value = np.where(time < 5 * NS, 3.0, 0.5) * np.sin(2 * math.pi * F0 * time)
    assert core.swing(time, value, 5 * NS, 10 * NS) == pytest.approx(1.0, abs=1e-4)
    assert core.swing(time, value, 0.0, 10 * NS) == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("start, stop", [
    (8 * NS, 4 * NS),
    (4 * NS, 4 * NS),
    (20 * NS, 30 * NS),
    (9.95 * NS, 10 * NS),
])
def test_swing_rejects_an_empty_or_short_window(start, stop):
    time = np.arange(0.0, 10 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        core.swing(time, np.sin(2 * math.pi * F0 * time), start, stop)


def test_swing_rejects_nan_and_unequal_arrays():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    value = np.sin(2 * math.pi * F0 * time)
    value[6000] = float("nan")
    with pytest.raises(MeasureError):
        core.swing(time, value, 2 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        core.swing(time, value[:-1], 2 * NS, 10 * NS)


# ------------------------------------------------------------------------------
# tank_state
# ------------------------------------------------------------------------------

def test_tank_state_gives_differential_swing_frequency_and_phase():
    state, phase = core.tank_state(tanks(), 5 * NS, 20 * NS)
    assert state["I"][0] == pytest.approx(F0, rel=1e-4)
    assert state["Q"][0] == pytest.approx(F0, rel=1e-4)
    assert state["I"][1] == pytest.approx(1.6, abs=1e-3)
    assert state["Q"][1] == pytest.approx(1.4, abs=1e-3)
    assert state["I"][2] == pytest.approx(0.0, abs=1e-3)
    assert phase == pytest.approx(90.0, abs=0.5)


def test_tank_state_sign_of_the_phase():
    # swapped Q sides, or Q lagging, read as Q lagging
    columns = tanks()
    columns["qp"], columns["qn"] = columns["qn"], columns["qp"]
    _, swapped = core.tank_state(columns, 5 * NS, 20 * NS)
    _, lagging = core.tank_state(tanks(lead_q=-0.25), 5 * NS, 20 * NS)
    assert swapped == pytest.approx(-90.0, abs=0.5)
    assert lagging == pytest.approx(-90.0, abs=0.5)


def test_tank_state_change_follows_a_growing_swing():
    # 0.4 V a side in the first half of the window, 0.5 V in the second
    columns = tanks()
    late = columns["time"] >= 12.5 * NS
    for node in ("ip", "in"):
        columns[node][late] = VDD + 1.25 * (columns[node][late] - VDD)
    state, _ = core.tank_state(columns, 5 * NS, 20 * NS)
    assert state["I"][1] == pytest.approx(2.0, abs=1e-3)
    assert state["I"][2] == pytest.approx(0.2, abs=1e-3)
    assert state["Q"][2] == pytest.approx(0.0, abs=1e-3)


def test_tank_state_rejects_a_dead_tank():
    columns = tanks()
    columns["qp"] = np.full(columns["time"].shape, VDD)
    columns["qn"] = np.full(columns["time"].shape, VDD)
    with pytest.raises(MeasureError):
        core.tank_state(columns, 5 * NS, 20 * NS)


def test_tank_state_rejects_too_few_cycles():
    # a tank that stops swinging early has too few edges for a frequency
    columns = tanks()
    late = columns["time"] >= 6 * NS
    columns["ip"][late] = VDD + 0.01
    columns["in"][late] = VDD - 0.01
    with pytest.raises(MeasureError):
        core.tank_state(columns, 5 * NS, 20 * NS)


def test_tank_state_rejects_a_missing_column():
    columns = tanks()
    del columns["qn"]
    with pytest.raises(MeasureError):
        core.tank_state(columns, 5 * NS, 20 * NS)


# ------------------------------------------------------------------------------
# smallest_swing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_smallest_swing_picks_the_worst_band_and_tank(order):
    bands = [(31, {"I": (1.93e9, 1.64, 0.0), "Q": (1.93e9, 1.59, 0.0)}),
             (0, {"I": (2.23e9, 1.62, 0.0), "Q": (2.23e9, 1.52, 0.0)})]
    states = dict(bands[::order])
    assert core.smallest_swing(states) == (1.52, 0, "Q")
    first = {band: dict(list(tanks_.items())[::order]) for band, tanks_ in bands}
    first[31]["I"] = (1.93e9, 1.10, 0.0)
    assert core.smallest_swing(first) == (1.10, 31, "I")


@pytest.mark.parametrize("states", [
    {},
    {0: {}},
    {0: {"I": (2.2e9, float("nan"), 0.0), "Q": (2.2e9, 1.5, 0.0)}},
])
def test_smallest_swing_rejects_no_or_bad_swings(states):
    with pytest.raises(MeasureError):
        core.smallest_swing(states)


# ------------------------------------------------------------------------------
# read_run
# ------------------------------------------------------------------------------

def test_read_run_feeds_tank_state(tmp_path):
    path = tmp_path / "band00.txt"
    write_wrdata(path, tanks(stop=6 * NS, step=2 * PS))
    columns = core.read_run(path, 6 * NS - 2 * PS)
    state, phase = core.tank_state(columns, 1 * NS, 6 * NS)
    assert state["I"][1] == pytest.approx(1.6, abs=2e-3)
    assert phase == pytest.approx(90.0, abs=1.0)


def test_read_run_rejects_a_run_that_stopped_early(tmp_path):
    path = tmp_path / "band00.txt"
    write_wrdata(path, tanks(stop=4 * NS, step=2 * PS))
    with pytest.raises(MeasureError):
        core.read_run(path, 6 * NS)


def test_read_run_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        core.read_run(tmp_path / "absent.txt", 6 * NS)
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0  1.8  0.0  1.8  0.0  1.8  0.0  1.8  0.0  0.9  0.0  0.9\n 1e-12  1.8 doesnotparse\n")
    with pytest.raises(MeasureError):
        core.read_run(path, 1e-12)
