# ------------------------------------------------------------------------------
# test_dac_bench.py: known answers of the dac bench's measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TAU = 10e-9               # 5 kohm into the bench's 2 pF
LSB = 0.9 / 128


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Every "name = value" line of the bench run on the ideal DAC."""
    folder = tmp_path_factory.mktemp("dac")
    deck = folder / "dac.sp"
    cells = (ROOT / "tests/cases/dac_ideal.spice").read_text()
    bench = (ROOT / "benches/blocks/dac.sp").read_text()
    deck.write_text("dac bench on ideal cells\n" + cells + "\n" + bench)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         check=False)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"^Error", run.stdout + run.stderr, re.M), run.stdout[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def test_lsb_steps_settle_to_a_sixteenth(figures):
    expected = TAU * math.log(16) * 1e9
    for name in ("carry_up64", "carry_down63", "carry_up32", "carry_down31", "carry_up96",
                 "carry_down95", "lsb_up65", "lsb_down64"):
        assert figures[f"settle_{name}_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["settle_lsb_ns"] == pytest.approx(expected, abs=0.1)


def test_half_lsb_settling_is_the_step_midpoint(figures):
    assert figures["settle_half_lsb_ns"] == pytest.approx(TAU * math.log(2) * 1e9, abs=0.1)


def test_jumps_settle_in_proportion_to_their_size(figures):
    for name, codes in (("jump31", 32), ("jump95", 64), ("jump64", 31)):
        assert figures[f"settle_{name}_ns"] == pytest.approx(TAU * math.log(16 * codes) * 1e9, abs=0.1)


def test_jumps_stay_out_of_the_worst_case(figures):
    assert figures["settle_ns"] < figures["settle_jump31_ns"]
    assert figures["peak_error_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["glitch_mv"] == pytest.approx(LSB * 1e3, rel=0.01)


def test_static_figures(figures):
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-4)
    assert figures["dnl_max_lsb"] < 1e-3
    assert figures["inl_max_lsb"] < 1e-3
    assert figures["monotonic"] == 1
    assert figures["full_scale_supply_pct"] == pytest.approx(0.0, abs=1e-6)
    for code in (0, 32, 51, 64, 68, 127):
        assert figures[f"vtune_v_{code}"] == pytest.approx(LSB * code, abs=1e-6)


def test_dither_ripple_of_a_first_order_filter(figures):
    expected = LSB * math.tanh(40e-9 / (2 * TAU)) * 1e3
    assert figures["ripple_mv"] == pytest.approx(expected, rel=0.01)


def test_supply_current(figures):
    assert figures["idd_max_ua"] == pytest.approx(18.0, rel=1e-3)
    assert figures["idd_dither_ua"] == pytest.approx(18.0, rel=1e-3)
