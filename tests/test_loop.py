# ------------------------------------------------------------------------------
# test_loop.py: reference edges and view swaps of the loop bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


FREF = 102.5e6


def pwl_points(text):
    values = np.array([float(word) for word in text.split()])
    return values[0::2], values[1::2]


# ------------------------------------------------------------------------------
# Reference edges
# ------------------------------------------------------------------------------

def test_edges_are_one_reference_period_apart_before_the_step():
    _, edges = loop.reference_pwl(FREF, 5e-9, 1.0e-6)
    assert np.allclose(np.diff(edges), 1 / FREF, rtol=0, atol=1e-15)
    assert edges[0] == pytest.approx(5e-9 + loop.EDGE / 2, abs=1e-15)


def test_phase_step_delays_later_edges_by_the_step():
    _, edges = loop.reference_pwl(FREF, 5e-9, 1.6e-6)
    before = edges[edges < loop.STEP_AT]
    after = edges[edges >= loop.STEP_AT]
    gaps = np.diff(edges)
    index = before.size - 1
    assert gaps[index] == pytest.approx(1 / FREF + loop.PHASE_STEP, abs=1e-15)
    assert np.allclose(np.delete(gaps, index), 1 / FREF, rtol=0, atol=1e-15)
    assert after[0] - before[-1] > 1 / FREF


def test_reference_rises_at_the_edge_and_falls_half_a_period_later():
    text, edges = loop.reference_pwl(FREF, 5e-9, 100e-9)
    times, values = pwl_points(text)
    assert np.all(np.diff(times) >= 0)
    rise = np.nonzero((values[:-1] < 0) & (values[1:] > 0))[0]
    fall = np.nonzero((values[:-1] > 0) & (values[1:] < 0))[0]
    rise_mid = (times[rise] + times[rise + 1]) / 2
    fall_mid = (times[fall] + times[fall + 1]) / 2
    assert np.allclose(rise_mid, edges[:rise_mid.size], atol=1e-15)
    assert np.allclose(fall_mid - rise_mid[:fall_mid.size], 0.5 / FREF, atol=1e-15)
    assert times[rise[0] + 1] - times[rise[0]] == pytest.approx(loop.EDGE, abs=1e-15)


# ------------------------------------------------------------------------------
# Behavioural swaps and codes
# ------------------------------------------------------------------------------

def test_swapping_a_block_renames_only_its_instance(monkeypatch):
    monkeypatch.setattr(loop, "BEHAVIOURAL", ["sq_dac"])
    text = loop.top_netlist()
    assert " sq_dac_bhv" in text
    assert "sq_bbd_bhv" not in text
    assert "behavioural/sq_dac.spice" in text


def test_unknown_block_in_a_swap_fails(monkeypatch):
    monkeypatch.setattr(loop, "BEHAVIOURAL", ["sq_nothing"])
    with pytest.raises(loop.BenchError):
        loop.top_netlist()


def test_bits_are_least_significant_first():
    assert loop.bits(6, 5) == [0, 1, 1, 0, 0]
    assert loop.bits(1, 3) == [1, 0, 0]


# ------------------------------------------------------------------------------
# Preset search against a made-up tuning law
# ------------------------------------------------------------------------------

FREF = 102.5e6


def linear(code):
    return 105e3 * code


def flattening(code):
    """About 14.8 MHz over the DAC, most of it below code 64, as the varactor gives."""
    return 14.8e6 * (1 - np.exp(-code / 25.0)) / (1 - np.exp(-127 / 25.0))


def tuning_law(quadrature_bands=range(32), top=2.2189e9, dac=linear):
    """f0 falls 10.4 MHz a band and rises with the DAC law from top; calls are recorded."""
    calls = []

    def measure(folder, fref, vdd, trim, points):
        calls.append(list(points))
        return {(band, code): (top - 10.4e6 * band + dac(code)
                               if band in quadrature_bands else None)
                for band, code in points}
    return measure, calls


def test_search_lands_within_one_code_in_two_rounds():
    measure, calls = tuning_law()
    band, code, frequency, slope = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert abs(frequency - 20 * FREF) < 105e3
    assert frequency == 2.2189e9 - 10.4e6 * band + 105e3 * code
    assert slope == pytest.approx(105e3)
    assert len(calls) == 2
    assert len(calls[0]) == 4


def test_search_on_a_flattening_dac_ends_at_the_best_code():
    top = 2.05e9 + 10.4e6 * 17 - flattening(74.3)
    measure, calls = tuning_law(top=top, dac=flattening)
    band, code, frequency, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert band == 17
    errors = [abs(top - 10.4e6 * 17 + flattening(c) - 20 * FREF) for c in range(128)]
    assert code == int(np.argmin(errors))
    assert len(calls) <= loop.MAX_SEARCH_ROUNDS


def test_search_skips_a_neighbour_band_out_of_quadrature():
    measure, _ = tuning_law(quadrature_bands=[band for band in range(32) if band != 16])
    band, code, frequency, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert abs(frequency - 20 * FREF) < 105e3


def test_search_finds_a_band_two_from_the_guess():
    measure, calls = tuning_law(top=2.2189e9 - 21e6)
    band, code, frequency, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert abs(frequency - 20 * FREF) < 105e3
    assert band == 15
    assert len(calls) <= loop.MAX_SEARCH_ROUNDS


def test_search_fails_when_no_run_reaches_quadrature():
    measure, _ = tuning_law(quadrature_bands=[])
    with pytest.raises(loop.BenchError, match="quadrature"):
        loop.preset_search(None, FREF, 1.8, 1, measure)


def test_search_fails_when_the_target_is_out_of_range():
    measure, calls = tuning_law()
    with pytest.raises(loop.BenchError, match="within one code"):
        loop.preset_search(None, 150e6, 1.8, 1, measure)
    assert len(calls) <= loop.MAX_SEARCH_ROUNDS
