# ------------------------------------------------------------------------------
# test_tuning.py: known-answer tests of the tuning bench measurements
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import tuning  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

MHZ = 1e6
GHZ = 1e9


def bank(start=2.26 * GHZ, step=12 * MHZ, fine=18 * MHZ, count=32):
    """Band tables of an ideal bank: band k spans start - k step to that plus fine."""
    low = {band: start - band * step - fine for band in range(count)}
    top = {band: start - band * step for band in range(count)}
    return low, top


# ------------------------------------------------------------------------------
# bands reaching the range
# ------------------------------------------------------------------------------

def test_reaching_takes_bands_that_touch_the_range_from_either_side():
    low = {0: 2.11 * GHZ, 1: 2.09 * GHZ, 2: 2.02 * GHZ, 3: 1.98 * GHZ, 4: 1.96 * GHZ}
    top = {0: 2.13 * GHZ, 1: 2.11 * GHZ, 2: 2.04 * GHZ, 3: 2.001 * GHZ, 4: 1.99 * GHZ}
    assert tuning.reaching(low, top) == [1, 2, 3]


def test_curve_bands_keep_only_curve_bands_in_the_range():
    low, top = bank()
    # band 0 spans 2.242-2.26 GHz and band 31 1.870-1.888 GHz, band 16 2.050-2.068 GHz
    assert tuning.curve_bands(low, top) == [16]
    low, top = bank(start=2.11 * GHZ, step=4 * MHZ)
    assert tuning.curve_bands(low, top) == [0, 16]


def test_curve_bands_fall_back_on_the_band_nearest_the_middle():
    # bands 0, 16 and 31 all miss 2.00-2.10 GHz; band 5 spans 2.044-2.062 GHz
    low, top = bank(start=2.122 * GHZ, step=12 * MHZ)
    assert tuning.curve_bands(low, top) == [5]


def test_judged_band_is_nearest_the_middle_of_the_range():
    low, top = bank()
    # band k is centred on 2.26 GHz - 12k MHz - 9 MHz, nearest 2.05 GHz at k = 17
    assert tuning.judged_band(low, top) == 17


# ------------------------------------------------------------------------------
# overlap and fine range
# ------------------------------------------------------------------------------

def test_overlap_of_an_ideal_bank_is_fine_range_less_step():
    low, top = bank(step=12 * MHZ, fine=18 * MHZ)
    pairs = tuning.overlaps(low, top)
    assert min(pairs.values()) == pytest.approx(6 * MHZ, rel=1e-9)
    assert all(low[b] <= tuning.BAND_HIGH or low[b + 1] <= tuning.BAND_HIGH for b in pairs)


def test_overlap_reports_a_gap_as_negative():
    low, top = bank(step=12 * MHZ, fine=18 * MHZ)
    for band in range(18, 32):
        low[band] -= 10 * MHZ
        top[band] -= 10 * MHZ
    assert min(tuning.overlaps(low, top).values()) == pytest.approx(-4 * MHZ, rel=1e-6)


def test_overlap_needs_a_band_in_the_range():
    low, top = bank(start=3.0 * GHZ)
    with pytest.raises(MeasureError):
        tuning.overlaps(low, top)


def test_fine_to_step_of_an_ideal_bank():
    low, top = bank(step=12 * MHZ, fine=18 * MHZ)
    ratio, unordered = tuning.fine_to_step(low, top)
    assert ratio == pytest.approx(1.5)
    assert unordered == []


def test_fine_to_step_takes_the_worst_band():
    low, top = bank(step=12 * MHZ, fine=18 * MHZ)
    top[7] = low[7] + 9 * MHZ
    assert tuning.fine_to_step(low, top)[0] == pytest.approx(0.75)


def test_fine_to_step_counts_a_band_order_that_does_not_fall():
    low, top = bank()
    low[5], low[6] = low[6], low[5]
    assert tuning.fine_to_step(low, top)[1] == [5]


def test_fine_to_step_needs_one_falling_band():
    low = {0: 2.0 * GHZ, 1: 2.1 * GHZ}
    top = {0: 2.02 * GHZ, 1: 2.12 * GHZ}
    with pytest.raises(MeasureError):
        tuning.fine_to_step(low, top)


# ------------------------------------------------------------------------------
# DAC steps
# ------------------------------------------------------------------------------

def test_dac_steps_of_a_straight_line():
    codes = [0, 16, 32, 48, 64, 80, 96, 112, 127]
    frequencies = [2.0 * GHZ + 150e3 * code for code in codes]
    peak, average, ratio, smallest = tuning.dac_steps(codes, frequencies)
    assert peak == pytest.approx(150e3)
    assert average == pytest.approx(150e3)
    assert ratio == pytest.approx(1.0)
    assert smallest == pytest.approx(150e3)


def test_dac_steps_finds_the_steep_segment():
    codes = [0, 16, 32, 48]
    frequencies = [0.0, 1.6 * MHZ, 5.6 * MHZ, 7.2 * MHZ]
    peak, average, ratio, _ = tuning.dac_steps(codes, frequencies)
    assert peak == pytest.approx(250e3)
    assert average == pytest.approx(150e3)
    assert ratio == pytest.approx(250 / 150)


@pytest.mark.parametrize("codes, frequencies", [
    ([0, 16], [0.0, 1.0]),
    ([0, 16, 16], [0.0, 1.0, 2.0]),
    ([0, 16, 32], [2.0, 1.0, 0.0]),
    ([0, 16, 32], [0.0, 1.0]),
])
def test_dac_steps_rejects_bad_curves(codes, frequencies):
    with pytest.raises(MeasureError):
        tuning.dac_steps(codes, frequencies)


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

def test_band_ends_give_long_dwell_after_a_flip_of_b3_or_b4():
    ends = tuning.band_ends()
    assert ends[0] == pytest.approx(tuning.FIRST)
    dwells = [after - before for before, after in zip(ends, ends[1:])]
    for (before, after), dwell in zip(zip(tuning.BANDS, tuning.BANDS[1:]), dwells):
        flipped = (before ^ after).bit_length() - 1
        assert dwell == pytest.approx(tuning.LONG_DWELL if flipped >= 3 else tuning.DWELL)


def test_bit_source_steps_only_where_the_bit_changes():
    text = tuning.bit_source([0, 1, 3, 2], 1, 1.8, [10e-9, 20e-9, 30e-9, 40e-9])
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.8)
    assert times[1] == pytest.approx(20e-9)
    assert times[2] == pytest.approx(20e-9 + tuning.EDGE)
    assert len(times) == 3
