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


# ------------------------------------------------------------------------------
# harmonic_amplitude
# ------------------------------------------------------------------------------

def tail_signal(time, amplitude=0.3):
    """Core I at F0, and a tail with 2 F0 of amplitude, F0, 3 F0 and an offset mixed in."""
    angle = 2 * math.pi * F0 * time
    reference = np.sin(angle)
    value = amplitude * np.sin(2 * angle + 0.7) + 0.5 * np.sin(angle) + 0.2 * np.sin(3 * angle) + 0.9
    return reference, value


def test_harmonic_amplitude_of_a_known_mix():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    reference, value = tail_signal(time)
    assert core.harmonic_amplitude(time, value, reference, 2 * NS, 10 * NS) == pytest.approx(0.3, abs=2e-3)
    assert core.harmonic_amplitude(time, value, reference, 2 * NS, 10 * NS, harmonic=1) == \
        pytest.approx(0.5, abs=2e-3)


def test_harmonic_amplitude_on_an_uneven_time_grid():
    # ngspice shortens its step at breakpoints, so the samples are not evenly spaced
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.3 * PS, 1.7 * PS, 12000))
    reference, value = tail_signal(time, 0.12)
    assert core.harmonic_amplitude(time, value, reference, 1 * NS, 10 * NS) == pytest.approx(0.12, abs=2e-3)


def test_harmonic_amplitude_rejects_bad_input():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    reference, value = tail_signal(time)
    broken = value.copy()
    broken[5000] = float("nan")
    with pytest.raises(MeasureError):
        core.harmonic_amplitude(time, broken, reference, 2 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        core.harmonic_amplitude(time, value[:-1], reference, 2 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        core.harmonic_amplitude(time, value, np.full(time.shape, 0.1), 2 * NS, 10 * NS)
    with pytest.raises(MeasureError):
        core.harmonic_amplitude(time, value, reference, 9.95 * NS, 10 * NS)


# ------------------------------------------------------------------------------
# chosen_trim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tails, code", [
    ({0: 0.10, 1: 0.30, 2: 0.20, 3: 0.05}, 1),
    ({0: 0.05, 1: 0.20, 2: 0.30, 3: 0.10}, 2),
    ({0: 0.31, 1: 0.30, 2: 0.20, 3: 0.05}, 0),
    ({0: 0.05, 1: 0.20, 2: 0.30, 3: 0.31}, 3),
])
def test_chosen_trim_takes_the_largest_tail(tails, code):
    assert core.chosen_trim(tails) == code


def test_chosen_trim_keeps_the_earlier_code_on_a_tie():
    assert core.chosen_trim({0: 0.1, 1: 0.3, 2: 0.1, 3: 0.3}) == 1


@pytest.mark.parametrize("tails", [
    {},
    {0: 0.1, 1: 0.3, 2: 0.2},
    {0: 0.1, 1: 0.3, 2: 0.2, 3: 0.1, 4: 0.4},
    {0: 0.1, 1: float("nan"), 2: 0.2, 3: 0.1},
    {0: 0.1, 1: -0.3, 2: 0.2, 3: 0.1},
])
def test_chosen_trim_rejects_missing_or_bad_amplitudes(tails):
    with pytest.raises(MeasureError):
        core.chosen_trim(tails)


# ------------------------------------------------------------------------------
# trim_source and trim_sweep
# ------------------------------------------------------------------------------

def pwl_level(text, instant):
    """Value of a PWL point list at instant."""
    values = [float(field) for field in text.split()]
    return float(np.interp(instant, values[0::2], values[1::2]))


def test_trim_source_steps_through_the_reset_code_then_every_code():
    t0, t1 = core.trim_source(0, VDD), core.trim_source(1, VDD)
    for code, start, end in core.trim_steps():
        middle = (start + end) / 2
        assert pwl_level(t0, middle) == pytest.approx(VDD * (code & 1))
        assert pwl_level(t1, middle) == pytest.approx(VDD * (code >> 1))
    assert [code for code, _, _ in core.trim_steps()] == [1, 0, 1, 2, 3]


def swept_tanks(tails, swings_i, swings_q, step=2 * PS):
    """Tanks and tail over the bench's timeline, each trim code with its own sizes."""
    stop = core.trim_steps()[-1][2]
    time = np.arange(0.0, stop, step)
    amplitude_i = np.full(time.shape, 0.5)
    amplitude_q = np.full(time.shape, 0.5)
    tail = np.full(time.shape, 0.1)
    for code, start, end in core.trim_steps()[1:]:
        inside = (time >= start) & (time < end)
        amplitude_i[inside] = swings_i[code] / 4
        amplitude_q[inside] = swings_q[code] / 4
        tail[inside] = tails[code]
    angle = 2 * math.pi * F0 * time
    core_i = amplitude_i * np.sin(angle)
    core_q = amplitude_q * np.cos(angle)
    difference = tail * np.cos(2 * angle) + 0.02 * np.sin(angle)
    return {"time": time,
            "ip": VDD + core_i, "in": VDD - core_i,
            "qp": VDD + core_q, "qn": VDD - core_q,
            "ti": 0.9 + difference / 2, "tq": 0.9 - difference / 2}


@pytest.mark.parametrize("tails, trim", [
    ({0: 0.10, 1: 0.25, 2: 0.18, 3: 0.06}, 1),
    ({0: 0.06, 1: 0.18, 2: 0.25, 3: 0.10}, 2),
])
def test_trim_sweep_reads_the_swings_at_the_chosen_code(tails, trim):
    swings_i = {0: 1.1, 1: 1.3, 2: 1.5, 3: 1.7}
    swings_q = {0: 1.0, 1: 1.2, 2: 1.4, 3: 1.6}
    sweep = core.trim_sweep(swept_tanks(tails, swings_i, swings_q))
    for code in core.TRIM_CODES:
        assert sweep[code][0] == pytest.approx(tails[code], abs=2e-3)
    chosen = core.chosen_trim({code: values[0] for code, values in sweep.items()})
    assert chosen == trim
    tail, frequency, swing_i, swing_q, phase = sweep[chosen]
    assert frequency == pytest.approx(F0, rel=1e-4)
    assert swing_i == pytest.approx(swings_i[trim], abs=2e-3)
    assert swing_q == pytest.approx(swings_q[trim], abs=2e-3)
    assert phase == pytest.approx(90.0, abs=0.5)
    assert core.in_quadrature(phase)


def test_trim_sweep_rejects_a_run_that_stopped_early():
    columns = swept_tanks({code: 0.1 for code in core.TRIM_CODES}, {code: 1.2 for code in core.TRIM_CODES},
                          {code: 1.2 for code in core.TRIM_CODES})
    keep = columns["time"] < core.trim_steps()[-1][1]
    with pytest.raises(MeasureError):
        core.trim_sweep({name: values[keep] for name, values in columns.items()})


@pytest.mark.parametrize("phase, inside", [(90.0, True), (-81.0, True), (100.5, False), (-79.0, False),
                                           (0.0, False), (180.0, False)])
def test_in_quadrature_within_ten_degrees(phase, inside):
    assert core.in_quadrature(phase) is inside


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------

NETLIST = """* test
.subckt sq_qvco_core vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1
XMI1 ip in ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8
+ ad=1 as=1
XMP1 gx b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XC1 ip vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
R1 ti tq 1k
.ends
"""


def test_core_devices_reads_every_mosfet_and_the_ports():
    devices, ports = core.core_devices(NETLIST)
    assert devices == [("XMI1", "ip", "in", "ti"), ("XMP1", "gx", "b0", "vdd")]
    assert ports[:3] == ["vdd", "vss", "vbp"] and len(ports) == 17
    assert core.probe("gx", ports) == "v(xvco.xcore.gx)"
    assert core.probe("ti", ports) == "v(ti)"


@pytest.mark.parametrize("text", ["", NETLIST.replace("sq_qvco_core", "sq_other"),
                                  NETLIST.replace("__nfet_01v8", "__res").replace("__pfet_01v8", "__res")])
def test_core_devices_rejects_a_netlist_without_the_core_or_its_devices(text):
    with pytest.raises(core.BenchError):
        core.core_devices(text)


def device_columns(drain_swing, gate_offset):
    """Nodes of two devices: XA with a swinging drain, XB with a gate offset from its source."""
    time = np.arange(0.0, 2 * NS, 1 * PS)
    wave = np.sin(2 * math.pi * F0 * time)
    return {"time": time,
            "da": 1.0 + drain_swing * wave, "ga": np.full(time.shape, 0.9), "sa": np.zeros(time.shape),
            "db": np.full(time.shape, 0.5), "gb": 0.5 + gate_offset + 0.1 * wave, "sb": np.full(time.shape, 0.5)}


DEVICES = [("XA", "da", "ga", "sa"), ("XB", "db", "gb", "sb")]


def test_device_voltages_known_answer():
    largest = core.device_voltages(device_columns(0.8, 1.2), DEVICES, 0.0)
    # XA: vds 1.8, vgd 0.9 + 0.8 - 1.0 = 0.7 or 0.1 + 0.8; XB: vgs 1.3, vgd 1.3
    assert largest["vds"] == (pytest.approx(1.8, abs=1e-3), "XA")
    assert largest["vgs"] == (pytest.approx(1.3, abs=1e-3), "XB")
    assert largest["vgd"] == (pytest.approx(1.3, abs=1e-3), "XB")


def test_device_voltages_picks_the_worse_device_in_either_order():
    columns = device_columns(0.5, 1.2)
    for devices in (DEVICES, DEVICES[::-1]):
        largest = core.device_voltages(columns, devices, 0.0)
        assert largest["vds"] == (pytest.approx(1.5, abs=1e-3), "XA")
        assert largest["vgs"] == (pytest.approx(1.3, abs=1e-3), "XB")
        assert largest["vgd"] == (pytest.approx(1.3, abs=1e-3), "XB")


def test_device_voltages_counts_only_after_the_start():
    columns = device_columns(0.5, 0.2)
    columns["da"][columns["time"] < 0.5 * NS] = 3.0
    assert core.device_voltages(columns, DEVICES, 0.5 * NS)["vds"][0] == pytest.approx(1.5, abs=1e-3)
    assert core.device_voltages(columns, DEVICES, 0.0)["vds"][0] == pytest.approx(3.0, abs=1e-3)


def test_device_voltages_rejects_a_missing_or_broken_node():
    columns = device_columns(0.5, 0.2)
    del columns["gb"]
    with pytest.raises(MeasureError):
        core.device_voltages(columns, DEVICES, 0.0)
    columns = device_columns(0.5, 0.2)
    columns["sa"][100] = float("inf")
    with pytest.raises(MeasureError):
        core.device_voltages(columns, DEVICES, 0.0)
    with pytest.raises(MeasureError):
        core.device_voltages(device_columns(0.5, 0.2), DEVICES, 2 * NS)


@pytest.mark.parametrize("corner, volts, fails", [
    ("ff_cold", 1.95, True),
    ("ff_cold", 2.30, True),
    ("ff_cold", 1.949, False),
    ("tt", 1.97, False),
    ("ss_hot", 2.10, False),
])
def test_check_devices_fails_at_ff_cold_only(corner, volts, fails):
    if fails:
        with pytest.raises(core.BenchError):
            core.check_devices(corner, volts, "vds of XA")
    else:
        core.check_devices(corner, volts, "vds of XA")


def test_check_devices_rejects_a_voltage_that_is_not_a_number():
    with pytest.raises(MeasureError):
        core.check_devices("tt", float("nan"), "vds of XA")


# ------------------------------------------------------------------------------
# swing_range
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_swing_range_over_both_tanks_of_every_run(order):
    rows = [((0, 0), (1, 1.62, 1.52, 90.0)), ((31, 127), (2, 1.95, 1.31, -89.0)),
            ((16, 0), (1, 1.40, 1.84, 91.0))]
    assert core.swing_range(dict(rows[::order])) == (1.31, 1.95)


@pytest.mark.parametrize("runs", [{}, {(0, 0): (1, float("nan"), 1.5, 90.0)}])
def test_swing_range_rejects_no_or_bad_swings(runs):
    with pytest.raises(MeasureError):
        core.swing_range(runs)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_dac_ends_rise_at_every_corner():
    for corner, ends in core.DAC_ENDS.items():
        assert sorted(ends) == [0, 127]
        assert 0.0 <= ends[0] < 0.1 < 0.5 < ends[127] < 1.3


def test_deck_carries_the_band_vtune_and_probes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = core.deck(tmp_path, "band24_code127", VDD, 24, core.DAC_ENDS["ss_hot"][127],
                     ["v(ip)", "v(xvco.xcore.gi)"])
    bits = {line.split()[0]: float(line.split()[4]) for line in text.splitlines() if line.startswith("vb")}
    assert bits == {"vb0": 0.0, "vb1": 0.0, "vb2": 0.0, "vb3": VDD, "vb4": VDD}
    assert "vtune vs 0 dc 1.124600" in text
    assert "set num_threads=1" in text and ".options method=trap" in text
    assert f"wrdata {tmp_path}/band24_code127.txt v(ip) v(xvco.xcore.gi)" in text
    assert f"tran 1e-11 {core.trim_steps()[-1][2]:.4e}" in text
