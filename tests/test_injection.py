# ------------------------------------------------------------------------------
# test_injection.py: known-answer tests of the injection bench measurements
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import injection  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 488 * PS


def sine(frequency, delay, stop, step=1 * PS, amplitude=1.0):
    """Sine with its rising zero crossings at delay + n / frequency."""
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * (time - delay))


# ------------------------------------------------------------------------------
# wrap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, folded", [(0.0, 0.0), (100 * PS, 100 * PS), (400 * PS, -88 * PS),
                                           (-300 * PS, 188 * PS), (1000 * PS, 24 * PS)])
def test_wrap_folds_into_half_periods(value, folded):
    assert float(injection.wrap(value, PERIOD)) == pytest.approx(folded, abs=1e-6 * PS)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan"), "long"])
def test_wrap_rejects_bad_period(period):
    with pytest.raises(MeasureError):
        injection.wrap(1 * PS, period)


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def test_zero_crossings_orders_rising_and_falling():
    time, value = sine(1 / PERIOD, 100 * PS, 1.2 * NS)
    times, signs = injection.zero_crossings(time, value)
    expected = [100, 344, 588, 832, 1076]
    assert times / PS == pytest.approx(expected, abs=0.01)
    assert list(signs) == [1, -1, 1, -1, 1]


def test_nearest_crossing_gives_time_and_edge():
    time, value = sine(1 / PERIOD, 100 * PS, 1.2 * NS)
    assert injection.nearest_crossing(time, value, 300 * PS) == (pytest.approx(344 * PS, abs=0.01 * PS), -1)
    assert injection.nearest_crossing(time, value, 620 * PS) == (pytest.approx(588 * PS, abs=0.01 * PS), 1)


def test_nearest_crossing_without_crossing_raises():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        injection.nearest_crossing(time, np.ones(time.size), 0.5 * NS)


def test_nearest_crossing_rejects_garbled_wave():
    time, value = sine(1 / PERIOD, 100 * PS, 1.2 * NS)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        injection.nearest_crossing(time, value, 300 * PS)


# ------------------------------------------------------------------------------
# centroid
# ------------------------------------------------------------------------------

def test_centroid_of_a_gaussian_pulse():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    current = 3e-3 * np.exp(-0.5 * ((time - 700 * PS) / (20 * PS)) ** 2)
    centre, charge = injection.centroid(time, current, 400 * PS, 1.2 * NS)
    assert centre == pytest.approx(700 * PS, abs=0.01 * PS)
    assert charge == pytest.approx(3e-3 * 20 * PS * math.sqrt(2 * math.pi), rel=1e-4)


def test_centroid_rejects_a_negative_pulse():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    current = -3e-3 * np.exp(-0.5 * ((time - 700 * PS) / (20 * PS)) ** 2)
    with pytest.raises(MeasureError):
        injection.centroid(time, current, 400 * PS, 1.2 * NS)


@pytest.mark.parametrize("window", [(1.2 * NS, 0.4 * NS), (3 * NS, 4 * NS)])
def test_centroid_rejects_empty_window(window):
    time = np.arange(0.0, 2 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        injection.centroid(time, np.ones(time.size), *window)


def test_centroid_rejects_unequal_arrays():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        injection.centroid(time, np.ones(time.size - 1), 0.0, 1 * NS)


# ------------------------------------------------------------------------------
# phase_before
# ------------------------------------------------------------------------------

def test_phase_before_is_time_since_rising_crossing():
    rising = 30 * NS + np.arange(-20, 20) * PERIOD
    assert injection.phase_before(rising, 30 * NS + 64 * PS, PERIOD, 2 * NS) == pytest.approx(64 * PS)
    assert injection.phase_before(rising, 30 * NS + 400 * PS, PERIOD, 2 * NS) == pytest.approx(400 * PS)


def test_phase_before_averages_across_the_wrap():
    # crossings scattered by 2 ps about an instant one period after a crossing
    rising = 30 * NS + np.arange(-8, 0) * PERIOD + np.tile([-1, 1], 4) * PS
    phase = injection.phase_before(rising, 30 * NS - 1.5 * PS, PERIOD, 3 * NS)
    assert float(injection.wrap(phase, PERIOD)) == pytest.approx(-1.5 * PS, abs=1e-3 * PS)


def test_phase_before_needs_a_crossing_in_span():
    rising = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        injection.phase_before(rising, 20 * NS, PERIOD, 2 * NS)


# ------------------------------------------------------------------------------
# envelope and amplitude_dip
# ------------------------------------------------------------------------------

def test_envelope_is_peak_to_peak_per_period():
    time, value = sine(1 / PERIOD, 0.0, 5 * NS, amplitude=0.8)
    value = value * np.where(time > 2 * NS, 0.5, 1.0)
    swings = injection.envelope(time, value, 0.0, 4 * NS, PERIOD)
    assert swings[0] == pytest.approx(1.6, abs=1e-3)
    assert swings[-1] == pytest.approx(0.8, abs=1e-3)


def test_envelope_rejects_short_window():
    time, value = sine(1 / PERIOD, 0.0, 5 * NS)
    with pytest.raises(MeasureError):
        injection.envelope(time, value, 0.0, 0.4 * NS, PERIOD)


@pytest.mark.parametrize("pulsed", [[1.0, 0.9, 0.95, 1.0], [1.0, 0.95, 0.9, 1.0]])
def test_amplitude_dip_takes_the_deepest_period(pulsed):
    assert injection.amplitude_dip([2.0, 1.0, 1.0, 1.0], [2.0] + pulsed[1:]) == pytest.approx(10.0)


def test_amplitude_dip_is_zero_for_a_rise():
    assert injection.amplitude_dip([1.0, 1.0], [1.1, 1.2]) == 0.0


@pytest.mark.parametrize("reference", [[1.0, 0.0], [1.0, np.nan], []])
def test_amplitude_dip_rejects_bad_reference(reference):
    with pytest.raises(MeasureError):
        injection.amplitude_dip(reference, [1.0, 1.0])


# ------------------------------------------------------------------------------
# sideband_dbc
# ------------------------------------------------------------------------------

F0 = 2.05e9
FREF = F0 / 20


@pytest.mark.parametrize("lower, upper, expected", [(0.01, 0.002, -40.0), (0.002, 0.01, -40.0),
                                                    (0.001, 0.0005, -60.0)])
def test_sideband_dbc_takes_the_larger_sideband(lower, upper, expected):
    time = np.arange(0.0, 1 / FREF, 0.5 * PS)
    carrier = 1.0
    error = (lower * np.cos(2 * math.pi * (2 * F0 - FREF) * time)
             + upper * np.cos(2 * math.pi * (2 * F0 + FREF) * time))
    level = injection.sideband_dbc(time, error, carrier, 0.0, 1 / FREF, 2 * F0)
    assert level == pytest.approx(expected, abs=0.05)


def test_sideband_dbc_rejects_zero_carrier():
    time = np.arange(0.0, 1 / FREF, 1 * PS)
    with pytest.raises(MeasureError):
        injection.sideband_dbc(time, np.sin(time), 0.0, 0.0, 1 / FREF, 2 * F0)


def test_sideband_dbc_rejects_garbled_error():
    time = np.arange(0.0, 1 / FREF, 1 * PS)
    error = np.cos(2 * math.pi * 2 * F0 * time)
    error[5] = np.inf
    with pytest.raises(MeasureError):
        injection.sideband_dbc(time, error, 1.0, 0.0, 1 / FREF, 2 * F0)


# ------------------------------------------------------------------------------
# stable_zeros, lock_range_hz, detuning_hz
# ------------------------------------------------------------------------------

def triangle(tau, zero, slope, peak):
    """Delay rising through zero at zero and zero + PERIOD/2 with the given slope."""
    half = PERIOD / 2
    phase = (tau - zero + half / 4) % half
    rising = phase < half / 2
    up = slope * (phase - half / 4)
    down = peak - slope * (phase - 3 * half / 4 + half / 4)
    return np.where(rising, up, down)


def test_stable_zeros_finds_rising_zeros_and_slope():
    tau = np.arange(24) * PERIOD / 24
    delay = triangle(tau, 64 * PS, 0.12, 0.12 * 61 * PS)
    zeros = injection.stable_zeros(tau, delay, PERIOD)
    assert [zero / PS for zero, _ in zeros] == pytest.approx([64.0, 308.0], abs=0.01)
    assert [slope for _, slope in zeros] == pytest.approx([0.12, 0.12], rel=1e-6)


def test_stable_zeros_skips_falling_zeros():
    tau = np.arange(24) * PERIOD / 24
    delay = -triangle(tau, 64 * PS, 0.12, 0.12 * 61 * PS)
    zeros = injection.stable_zeros(tau, delay, PERIOD)
    assert [zero / PS for zero, _ in zeros] == pytest.approx([186.0, 430.0], abs=0.01)
    assert all(slope > 0 for _, slope in zeros)


def test_stable_zeros_wraps_over_the_period():
    tau = 10 * PS + np.arange(24) * PERIOD / 24
    delay = triangle(tau, 5 * PS, 0.1, 0.1 * 61 * PS)
    zeros = injection.stable_zeros(tau, delay, PERIOD)
    assert sorted(zero / PS for zero, _ in zeros) == pytest.approx([5.0, 249.0], abs=0.01)


@pytest.mark.parametrize("tau", [np.arange(24)[::-1] * PERIOD / 24, np.arange(24) * PERIOD / 12])
def test_stable_zeros_rejects_unsorted_or_long_sweep(tau):
    with pytest.raises(MeasureError):
        injection.stable_zeros(tau, np.sin(np.arange(24)), PERIOD)


@pytest.mark.parametrize("delay", [[-4, 1, 5, 2, -1], [4, -1, -5, -2, 1]])
def test_lock_range_takes_the_smaller_peak(delay):
    delay = np.array(delay) * PS
    assert injection.lock_range_hz(delay, F0, FREF) == pytest.approx(4 * PS * F0 * FREF)


def test_lock_range_needs_both_signs():
    with pytest.raises(MeasureError):
        injection.lock_range_hz(np.array([1.0, 2.0, 3.0]) * PS, F0, FREF)


def test_lock_range_from_beta():
    assert injection.lock_range_beta_hz(0.085, 100e6) == pytest.approx(0.676e6, rel=1e-3)


@pytest.mark.parametrize("beta", [0.0, -0.1, None])
def test_lock_range_from_beta_rejects_bad_beta(beta):
    with pytest.raises(MeasureError):
        injection.lock_range_beta_hz(beta, 100e6)


def test_detuning_is_the_product():
    assert injection.detuning_hz(0.105, 110 * PS, 2.035e9, 101.75e6) == pytest.approx(2.39156e6, rel=1e-4)
    assert injection.detuning_hz(0.105, -2 * PS, 2.035e9, 101.75e6) == pytest.approx(-43.48e3, rel=1e-3)


def test_detuning_rejects_missing_beta():
    with pytest.raises(MeasureError):
        injection.detuning_hz(None, 1 * PS, F0, FREF)


# ------------------------------------------------------------------------------
# Slot delays
# ------------------------------------------------------------------------------

def test_crossing_differences_pair_each_reference_crossing():
    reference = np.arange(60) * PERIOD
    pulsed = reference + np.where(reference > 10 * NS, 3 * PS, 0.0)
    times, differences = injection.crossing_differences(reference, pulsed[:40])
    assert times.size == 40
    assert differences[times < 10 * NS] / PS == pytest.approx(0.0, abs=1e-9)
    assert differences[times > 10 * NS] / PS == pytest.approx(3.0)


def test_crossing_differences_reject_a_lost_crossing():
    reference = np.arange(40) * PERIOD
    pulsed = reference + np.where(reference > 10 * NS, 0.4 * PERIOD, 0.0)
    with pytest.raises(MeasureError):
        injection.crossing_differences(reference, pulsed)


@pytest.mark.parametrize("pulsed", [np.array([1.0, np.nan, 3.0]), np.arange(40)[::-1] * PERIOD, "edges"])
def test_crossing_differences_reject_garbled_crossings(pulsed):
    with pytest.raises(MeasureError):
        injection.crossing_differences(np.arange(40) * PERIOD, pulsed)


def test_slot_delays_are_steps_between_windows():
    # rising and falling crossings of I and Q, joined
    times = np.sort(np.concatenate([np.arange(40 * NS / PERIOD) * PERIOD + k * PERIOD / 4
                                    for k in range(4)]))
    centres = np.array([10 * NS, 20 * NS])
    differences = np.where(times > centres[0], 3 * PS, 0.0) + np.where(times > centres[1], -5 * PS, 0.0)
    delays = injection.slot_delays(times, differences, centres)
    assert delays / PS == pytest.approx([3.0, -5.0])


def test_slot_delays_need_crossings_in_both_windows():
    times = np.arange(40 * NS / PERIOD) * PERIOD
    with pytest.raises(MeasureError):
        injection.slot_delays(times, np.zeros(times.size), [38 * NS])


def test_slot_delays_reject_unequal_arrays():
    times = np.arange(100) * PERIOD
    with pytest.raises(MeasureError):
        injection.slot_delays(times, np.zeros(99), [10 * NS])


# ------------------------------------------------------------------------------
# Lock points, brackets and trim steps
# ------------------------------------------------------------------------------

ZERO_A, FALL_A, ZERO_B, FALL_B = 60 * PS, 180 * PS, 305 * PS, 420 * PS


def two_point_curve(tau, scale=8 * PS):
    """Curve of one core period rising through ZERO_A and ZERO_B, falling through the others.

    Four half-period sines make a trigonometric polynomial of the first two harmonics
    with exactly these zeros; the lock points are 245 ps apart, not half a period.
    """
    tau = np.asarray(tau, dtype=float)
    value = np.ones_like(tau)
    for zero in (ZERO_A, FALL_A, ZERO_B, FALL_B):
        value = value * np.sin(np.pi * (tau - zero) / PERIOD)
    return -scale * value / 0.25


def test_two_point_curve_rises_through_both_lock_points():
    assert two_point_curve(ZERO_A - 1 * PS) < 0 < two_point_curve(ZERO_A + 1 * PS)
    assert two_point_curve(ZERO_B - 1 * PS) < 0 < two_point_curve(ZERO_B + 1 * PS)
    assert two_point_curve(FALL_A - 1 * PS) > 0 > two_point_curve(FALL_A + 1 * PS)


def test_fit_of_a_coarse_curve_finds_both_lock_points():
    tau = (np.arange(12) + 0.5) * PERIOD / 12
    fit = injection.fourier_fit(tau, two_point_curve(tau), PERIOD, 4)
    grid = np.arange(1024) * PERIOD / 1024
    zeros = injection.lock_points(grid, injection.fourier_curve(fit, grid, PERIOD), PERIOD)
    assert [zero / PS for zero, _ in zeros] == pytest.approx([60.0, 305.0], abs=0.05)
    slope = (two_point_curve(ZERO_A + 0.01 * PS) - two_point_curve(ZERO_A - 0.01 * PS)) / (0.02 * PS)
    assert zeros[0][1] == pytest.approx(slope, rel=0.01)


def test_fit_over_half_a_period_repeats_its_lock_point():
    half = PERIOD / 2
    tau = (np.arange(6) + 0.5) * half / 6
    curve = -6 * PS * np.sin(2 * np.pi * (tau - 60 * PS) / half) \
        - 1 * PS * np.cos(4 * np.pi * (tau - 60 * PS) / half)
    fit = injection.fourier_fit(tau, curve + 1 * PS, half, 2)
    grid = np.arange(1024) * PERIOD / 1024
    zeros = injection.lock_points(grid, injection.fourier_curve(fit, grid, half), PERIOD)
    ideal = [z for z in np.arange(0, PERIOD, 0.01 * PS)
             if -6 * np.sin(2 * np.pi * (z - 60 * PS) / half)
             - np.cos(4 * np.pi * (z - 60 * PS) / half) + 1 < 0 <=
             -6 * np.sin(2 * np.pi * (z + 0.01 * PS - 60 * PS) / half)
             - np.cos(4 * np.pi * (z + 0.01 * PS - 60 * PS) / half) + 1]
    assert zeros[1][0] - zeros[0][0] == pytest.approx(half, abs=0.01 * PS)
    assert zeros[0][0] / PS == pytest.approx(ideal[0] / PS, abs=0.05)


def test_lock_points_need_two_stable_zeros():
    grid = np.arange(1024) * PERIOD / 1024
    with pytest.raises(MeasureError):
        injection.lock_points(grid, np.sin(2 * math.pi * grid / PERIOD), PERIOD)


def test_fourier_fit_rejects_a_gap_or_too_few_points():
    tau = np.arange(12) * PERIOD / 24
    with pytest.raises(MeasureError):
        injection.fourier_fit(tau, two_point_curve(tau), PERIOD, 4)
    with pytest.raises(MeasureError):
        injection.fourier_fit(tau[:6] * 4, two_point_curve(tau[:6] * 4), PERIOD, 4)


@pytest.mark.parametrize("delay", [np.full(12, np.nan), "curve", np.zeros(11)])
def test_fourier_fit_rejects_garbled_curves(delay):
    with pytest.raises(MeasureError):
        injection.fourier_fit((np.arange(12) + 0.5) * PERIOD / 12, delay, PERIOD, 4)


@pytest.mark.parametrize("zero, start", [(ZERO_A, 40 * PS), (ZERO_B, 330 * PS), (ZERO_B, 290 * PS)])
def test_bracket_search_narrows_onto_each_lock_point(zero, start):
    slope = 0.1
    taus = list((np.arange(12) + 0.5) * PERIOD / 12)
    delays = list(two_point_curve(taus))
    estimate, width, probes = injection.bracket_step(taus, delays, start, slope, PERIOD)
    for _ in range(4):
        if width is not None and width <= 4 * PS:
            break
        taus += probes
        delays += list(two_point_curve(probes))
        estimate, width, probes = injection.bracket_step(taus, delays, estimate, slope, PERIOD)
    assert width <= 4 * PS
    assert estimate / PS == pytest.approx(zero / PS, abs=0.05)


def test_bracket_step_extrapolates_without_a_bracket():
    zero, width, probes = injection.bracket_step([66 * PS, 70 * PS], [0.6 * PS, 1.0 * PS],
                                                 60 * PS, 0.1, PERIOD)
    assert width is None
    assert zero / PS == pytest.approx(60.0)
    far = injection.FAR_PROBE / PS
    assert [p / PS for p in probes] == pytest.approx([60.0 - far, 60.0 + far])


def test_bracket_step_keeps_probes_inside_the_bracket():
    zero, width, probes = injection.bracket_step([58 * PS, 60 * PS], [-0.1 * PS, 0.1 * PS],
                                                 59 * PS, 0.1, PERIOD)
    assert width / PS == pytest.approx(2.0)
    assert zero / PS == pytest.approx(59.0)
    assert [p / PS for p in probes] == pytest.approx([58.5, 59.5])


def test_bracket_step_takes_the_bracket_across_the_wrap():
    zero, width, _ = injection.bracket_step([PERIOD - 2 * PS, 2 * PS], [-0.2 * PS, 0.2 * PS],
                                            1 * PS, 0.1, PERIOD)
    assert zero / PS == pytest.approx(0.0, abs=1e-6)
    assert width / PS == pytest.approx(4.0)


@pytest.mark.parametrize("slope", [0.0, -0.1, float("nan")])
def test_bracket_step_rejects_an_unstable_slope(slope):
    with pytest.raises(MeasureError):
        injection.bracket_step([58 * PS, 60 * PS], [-0.1 * PS, 0.1 * PS], 59 * PS, slope, PERIOD)


def test_bracket_step_needs_points_near_the_estimate():
    with pytest.raises(MeasureError):
        injection.bracket_step([300 * PS], [0.1 * PS], 60 * PS, 0.1, PERIOD)


@pytest.mark.parametrize("values, step, lower", [([0.0, 1.5, 4.5, 5.0], 3.0, 1),
                                                 ([5.0, 4.5, 1.5, 0.0], 3.0, 1),
                                                 ([2.0, -1.0, -1.5, -0.5], 3.0, 0),
                                                 ([-0.5, -1.5, -1.0, 2.0], 3.0, 2)])
def test_largest_step_over_codes_in_both_orders(values, step, lower):
    assert injection.largest_step(np.array(values) * PS) == (pytest.approx(step * PS), lower)


@pytest.mark.parametrize("codes, runs", [([0, 1, 2, 3], [[0, 1, 2, 3]]), ([0, 1, 3], [[0, 1]]),
                                         ([0, 2], []), ([3, 1, 2], [[1, 2, 3]])])
def test_neighbours_split_at_a_missing_code(codes, runs):
    assert injection.neighbours(codes) == runs


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan"), 2.0], "steps", None])
def test_largest_step_rejects_missing_or_garbled_codes(values):
    with pytest.raises(MeasureError):
        injection.largest_step(values)


@pytest.mark.parametrize("step_at, settled", [(30 * NS, 16 * NS + 32 * PERIOD), (14 * NS, 16 * NS)])
def test_settle_time_waits_for_the_tail_to_stop_moving(step_at, settled):
    i_rising = np.arange(120) * PERIOD
    tail_rising = np.sort(np.concatenate([i_rising + 150 * PS, i_rising + 150 * PS + PERIOD / 2]))
    tail_rising = tail_rising + np.where(tail_rising < step_at, 10 * PS, 0.0)
    start = injection.settle_time(i_rising, tail_rising, PERIOD, 16 * NS, 55 * NS, 0.5 * PS)
    assert start / NS == pytest.approx(settled / NS, abs=1e-6)
    assert start >= step_at


def test_settle_time_ignores_a_move_within_tolerance():
    i_rising = np.arange(120) * PERIOD
    tail_rising = i_rising + 150 * PS + np.where(i_rising < 30 * NS, 0.4 * PS, 0.0)
    assert injection.settle_time(i_rising, tail_rising, PERIOD, 16 * NS, 55 * NS, 0.5 * PS) == \
        pytest.approx(16 * NS)


@pytest.mark.parametrize("tail", [np.array([]), np.array([1.0, np.nan]), "tail"])
def test_settle_time_rejects_a_missing_tail(tail):
    with pytest.raises(MeasureError):
        injection.settle_time(np.arange(120) * PERIOD, tail, PERIOD, 16 * NS, 55 * NS, 0.5 * PS)


def test_centre_at_interpolates_between_the_bracketing_pulses():
    taus = np.array([300 * PS, 58 * PS, 61 * PS, 100 * PS])
    centres = np.array([390 * PS, 376 * PS, 379 * PS, 385 * PS])
    assert injection.centre_at(taus, centres, 60 * PS, PERIOD) == pytest.approx(378 * PS)


def test_secant_slope_takes_the_pulses_either_side_of_the_zero():
    taus = np.array([40 * PS, 58 * PS, 61 * PS, 100 * PS])
    delays = np.array([-3.0, -0.2, 0.1, 4.0]) * PS
    assert injection.secant_slope(taus, delays, 60 * PS, PERIOD) == pytest.approx(0.1)
    assert injection.secant_slope(taus[::-1], delays[::-1], 60 * PS, PERIOD) == pytest.approx(0.1)


def test_secant_slope_needs_pulses_on_both_sides():
    with pytest.raises(MeasureError):
        injection.secant_slope([58 * PS, 61 * PS], [-0.2 * PS, 0.1 * PS], 70 * PS, PERIOD)


def test_centre_at_needs_pulses_on_both_sides():
    with pytest.raises(MeasureError):
        injection.centre_at([58 * PS, 61 * PS], [376 * PS, 379 * PS], 70 * PS, PERIOD)


# ------------------------------------------------------------------------------
# One frame for lock points and nulls
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, crossing", [(100 * PS, 270 * PS), (400 * PS, 458 * PS)])
def test_after_edge_is_core_i_after_the_reference_edge(tau, crossing):
    assert injection.after_edge(tau, 370 * PS, PERIOD) == pytest.approx(crossing)


def test_null_edges_put_core_i_the_frame_after_each_edge():
    rising = 10 * NS + np.arange(30) * PERIOD
    frames = np.array([50 * PS, 300 * PS, 470 * PS])
    edges = injection.null_edges(rising, PERIOD, frames, 4 * NS, 370 * PS, 16 * NS)
    after = [(rising[rising > edge][0] if edge < rising[-1] else
              rising[-1] + PERIOD * np.ceil((edge - rising[-1]) / PERIOD)) - edge for edge in edges]
    assert np.array(after) / PS == pytest.approx(frames / PS)
    assert (edges + 370 * PS - 16 * NS - np.arange(3) * 4 * NS) / PERIOD == \
        pytest.approx(np.zeros(3), abs=0.51)


def held_crossing(detuning, beta, lock_tau, edge_to_centre, cycles=400):
    """Core I's crossing after the edge in steady lock, from the curve's slope alone.

    Each reference period the core drifts by 20 of its own periods less the reference
    period, and a pulse tau after core I's rising crossing delays it by beta (tau - lock_tau).
    """
    fref = FREF
    f_core = RATIO * fref - detuning
    crossing = injection.after_edge(lock_tau, edge_to_centre, 1 / f_core)
    for _ in range(cycles):
        tau = edge_to_centre - crossing
        crossing += RATIO / f_core - 1 / fref + beta * (tau - lock_tau)
    return crossing


RATIO = 20


@pytest.mark.parametrize("detuning", [150e3, -80e3])
def test_null_offset_is_positive_for_slow_cores(detuning):
    beta, lock_tau, edge_to_centre = 0.1, 60 * PS, 370 * PS
    lock = injection.after_edge(lock_tau, edge_to_centre, PERIOD)
    held = held_crossing(detuning, beta, lock_tau, edge_to_centre)
    offset = injection.null_offset(lock, held, PERIOD / 2)
    assert np.sign(offset) == np.sign(detuning)
    assert injection.detuning_hz(beta, offset, F0, FREF) == pytest.approx(detuning, rel=0.01)


def test_loop_bench_holds_a_slow_core_on_the_same_side():
    # the loop bench's kick runs read the same curve as core I's crossing after the edge
    import loop

    beta, lock_tau, edge_to_centre, detuning = 0.1, 60 * PS, 370 * PS, 150e3
    taus = (np.arange(12) + 0.5) * PERIOD / 24
    shifts = beta * PERIOD / 2 / (2 * math.pi) * np.sin(2 * math.pi * (taus - lock_tau) / (PERIOD / 2))
    frames = np.array([injection.after_edge(tau, edge_to_centre, PERIOD) for tau in taus])
    slip = 1 / FREF - RATIO / (RATIO * FREF - detuning)
    held, _, _ = loop.kick_lock_point(frames, shifts, PERIOD / 2, slip=slip)
    lock = injection.after_edge(lock_tau, edge_to_centre, PERIOD)
    offset = injection.null_offset(lock, held, PERIOD / 2)
    assert offset > 0
    assert injection.detuning_hz(beta, offset, F0, FREF) == pytest.approx(detuning, rel=0.05)


@pytest.mark.parametrize("lock, null", [(None, 1 * PS), (1 * PS, float("nan")), ("a", 1 * PS)])
def test_null_offset_rejects_garbled_input(lock, null):
    with pytest.raises(MeasureError):
        injection.null_offset(lock, null, PERIOD)


# ------------------------------------------------------------------------------
# decision
# ------------------------------------------------------------------------------

def test_decision_reads_logic_levels():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    value = np.where(time < 0.5 * NS, 0.02, 1.78)
    assert injection.decision(time, value, 0.3 * NS, 1.8) == 0
    assert injection.decision(time, value, 0.7 * NS, 1.8) == 1


def test_decision_rejects_a_level_between_rails():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        injection.decision(time, np.full(time.size, 0.9), 0.5 * NS, 1.8)


def test_decision_rejects_instant_outside_run():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError):
        injection.decision(time, np.zeros(time.size), 2 * NS, 1.8)



def test_refclk_source_edges_in_time_order():
    text = injection.refclk_source([1 * NS, 11 * NS], 5 * NS, 1.8)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    assert times[1:3] == pytest.approx([1 * NS, 1.06 * NS])
    assert levels[1:3] == [1.8, 0.0]
    assert times[3:5] == pytest.approx([6 * NS, 6.06 * NS])
    assert levels[3:5] == [0.0, 1.8]


def test_kick_puts_core_q_a_quarter_period_after_core_i():
    lines = injection.kick_lines(100e6).splitlines()
    assert lines[0].startswith("ikick_i in ip pulse(0 0.012 0 ")
    assert lines[1].startswith("ikick_q qn qp pulse(0 0.012 1.2500e-10 ")


def test_mirrored_kick_puts_core_q_three_quarters_after_core_i():
    lines = injection.kick_lines(100e6, mirrored=True).splitlines()
    assert lines[0].startswith("ikick_i in ip pulse(0 0.012 0 ")
    assert lines[1].startswith("ikick_q qn qp pulse(0 0.012 3.7500e-10 ")


LAST_STEP = """doAnalyses: TRAN:  Timestep too small; time = 5.2e-08, timestep = 1.25e-23: trouble
tran simulation(s) aborted
Error: incomplete or empty netlist
"""


def test_run_kept_after_giving_up_on_its_last_step():
    assert not injection.run_failed(LAST_STEP, 1, 52 * NS)
    assert not injection.run_failed("No. of Data Rows : 4000\n", 0, 52 * NS)


@pytest.mark.parametrize("log, status", [(LAST_STEP.replace("5.2e-08", "3.1e-08"), 1),
                                         ("Error: unknown subckt sq_bbd\n", 0),
                                         ("No. of Data Rows : 4000\n", 1),
                                         ("simulation interrupted due to error!\n", 0)])
def test_run_fails_on_an_early_stop_or_an_error(log, status):
    assert injection.run_failed(log, status, 52 * NS)


def test_refclk_source_without_edges_holds_refclk_low():
    assert injection.refclk_source([], None, 1.8) == "vdrv drv 0 1.8"


# ------------------------------------------------------------------------------
# Spur parts on a modulated carrier
# ------------------------------------------------------------------------------

F2 = 40 * FREF
SPUR_PERIODS = 4


def modulated(phase_index=0.0, amplitude_index=0.0, ramp_hz=0.0, stop=6 / FREF, step=5 * PS):
    """Carrier at 40 FREF with sine modulation at FREF and an optional frequency error."""
    time = np.arange(0.0, stop, step)
    modulation = 2 * math.pi * FREF * time
    carrier = 2 * math.pi * (F2 + ramp_hz) * time
    value = 0.3 * (1 + amplitude_index * np.cos(modulation)) * np.cos(carrier + phase_index * np.sin(modulation))
    return time, value


def parts(time, value):
    grid, envelope = injection.complex_envelope(time, value, F2, 0.5 / FREF, time[-1] - 0.2 / FREF)
    return injection.sideband_parts(grid, envelope, FREF, SPUR_PERIODS)


@pytest.mark.parametrize("index", [0.02, 0.005])
def test_phase_modulation_gives_its_sideband(index):
    result = parts(*modulated(phase_index=index))
    expected = 20 * math.log10(index / 2)
    assert result["phase"] == pytest.approx(expected, abs=0.1)
    assert result["lower"] == pytest.approx(expected, abs=0.1)
    assert result["upper"] == pytest.approx(expected, abs=0.1)
    assert result["amplitude"] < expected - 30
    # linear interpolation of 5 ps samples costs about 0.15 % of the carrier
    assert result["carrier"] == pytest.approx(0.3, rel=3e-3)


def test_amplitude_modulation_gives_its_part():
    result = parts(*modulated(amplitude_index=0.01))
    assert result["amplitude"] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert result["phase"] < -80


def test_amplitude_and_phase_in_step_make_one_sideband():
    # a cos(wt) and phase a sin(wt): the lower sideband cancels
    result = parts(*modulated(phase_index=0.01, amplitude_index=0.01))
    assert result["upper"] == pytest.approx(20 * math.log10(0.01), abs=0.1)
    assert result["lower"] < -70


def test_frequency_error_is_removed_and_reported():
    result = parts(*modulated(phase_index=0.004, ramp_hz=200e3))
    assert result["freq_error"] == pytest.approx(200e3, rel=0.01)
    assert result["phase"] == pytest.approx(20 * math.log10(0.002), abs=0.2)


def test_spur_needs_the_periods():
    time, value = modulated(phase_index=0.01, stop=3 / FREF)
    with pytest.raises(MeasureError):
        parts(time, value)


def test_spur_rejects_a_missing_carrier():
    time, value = modulated(phase_index=0.01)
    with pytest.raises(MeasureError):
        parts(time, 0 * value)


def test_spur_rejects_a_garbled_wave():
    time, value = modulated(phase_index=0.01)
    value[1000] = np.nan
    with pytest.raises(MeasureError):
        parts(time, value)


def test_envelope_rejects_a_window_outside_the_run():
    time, value = modulated()
    with pytest.raises(MeasureError):
        injection.complex_envelope(time, value, F2, 0.0, time[-1])


def test_envelope_rejects_sparse_samples():
    time, value = modulated(step=100 * PS)
    with pytest.raises(MeasureError):
        injection.complex_envelope(time, value, F2, 0.5 / FREF, 5 / FREF)


# ------------------------------------------------------------------------------
# Peaks, amplitude step, quadrature
# ------------------------------------------------------------------------------

def test_extrema_are_refined_between_samples():
    time = np.arange(0.0, 1 * NS, 10 * PS)
    value = np.cos(2 * math.pi * F2 * (time - 33.3 * PS))
    times, signs = injection.extrema(time, value)
    assert times[0] == pytest.approx(33.3 * PS, abs=0.2 * PS)
    assert signs[0] == 1 and signs[1] == -1
    assert times[1] - times[0] == pytest.approx(0.5 / F2, abs=0.3 * PS)


def test_nearest_peak_projects_from_before_the_instant():
    time = np.arange(0.0, 3 * NS, 10 * PS)
    value = np.cos(2 * math.pi * F2 * (time - 33.3 * PS))
    # garbage after the instant must not count
    value[time > 2 * NS] = 0.0
    instant = 2 * NS + 10 * PS
    peak, sign = injection.nearest_peak(time, value, instant, 1 * NS, 1 / F2)
    period = 1 / F2
    expected_max = 33.3 * PS + round((instant - 33.3 * PS) / period) * period
    expected_min = expected_max + period / 2 * (1 if instant > expected_max else -1)
    expected = min((expected_max, 1), (expected_min, -1), key=lambda item: abs(item[0] - instant))
    assert peak == pytest.approx(expected[0], abs=0.2 * PS)
    assert sign == expected[1]


def test_nearest_peak_needs_peaks_in_span():
    time = np.arange(0.0, 3 * NS, 10 * PS)
    with pytest.raises(MeasureError):
        injection.nearest_peak(time, np.zeros(time.size), 2 * NS, 1 * NS, 1 / F2)


def test_amplitude_step_takes_the_largest_change():
    grid = np.arange(0.0, 4 * NS, 10 * PS)
    dip = (grid > 2.1 * NS) & (grid < 2.3 * NS)
    magnitude = np.where(dip, 0.97, 1.0) + np.where(grid > 3.8 * NS, 0.05, 0.0)
    step = injection.amplitude_step(grid, magnitude.astype(complex), 2 * NS, 1 * NS, 1.5 * NS)
    assert step == pytest.approx(-3.0, abs=0.05)


def test_amplitude_step_rejects_an_empty_window():
    grid = np.arange(0.0, 4 * NS, 10 * PS)
    with pytest.raises(MeasureError):
        injection.amplitude_step(grid, np.ones(grid.size, dtype=complex), 0.0, 1 * NS, 1 * NS)


@pytest.mark.parametrize("lag, expected", [(0.25, 90.0), (0.75, 270.0), (0.5, 180.0)])
def test_quadrature_from_rising_crossings(lag, expected):
    period = 1 / F0
    i_rising = 1 * NS + np.arange(10) * period
    q_rising = i_rising + lag * period + 0.3 * PS * np.sin(np.arange(10))
    assert injection.quadrature_deg(i_rising, q_rising, period) == pytest.approx(expected, abs=0.1)


def test_quadrature_needs_q_after_i():
    with pytest.raises(MeasureError):
        injection.quadrature_deg([2 * NS, 2.5 * NS], [1 * NS, 1.2 * NS], 1 / F0)


# ------------------------------------------------------------------------------
# Null against the sample delay and the temperature
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0, 0]), (1, [1, 0, 0, 0, 0, 0]),
                                        (32, [0, 0, 0, 0, 0, 1]), (37, [1, 0, 1, 0, 0, 1]),
                                        (63, [1, 1, 1, 1, 1, 1])])
def test_sd_bits_are_least_significant_first(code, bits):
    assert injection.sd_bits(code) == bits


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "5", None])
def test_sd_bits_reject_other_codes(code):
    with pytest.raises(injection.BenchError):
        injection.sd_bits(code)


def test_scan_frames_cover_the_window_and_fold():
    frames = injection.scan_frames(2 * PS, 6 * PS, 5, PERIOD)
    assert frames / PS == pytest.approx([484, 487, 2, 5, 8])


@pytest.mark.parametrize("width, count", [(0.0, 5), (6 * PS, 1), (6 * PS, 4.0)])
def test_scan_frames_reject_a_bad_window(width, count):
    with pytest.raises(MeasureError):
        injection.scan_frames(2 * PS, width, count, PERIOD)


def flip_scan(null, frames, rising=True):
    frames = np.asarray(frames)
    decisions = (injection.wrap(frames - null, PERIOD) > 0).astype(float)
    return decisions if rising else 1 - decisions


@pytest.mark.parametrize("rising", [True, False])
def test_window_flip_finds_the_change_between_slots(rising):
    frames = np.arange(100, 113, 1.5) * PS
    null, width, low, high = injection.window_flip(frames, flip_scan(105.2 * PS, frames, rising),
                                                   PERIOD, 106 * PS)
    assert null / PS == pytest.approx(105.25)
    assert width / PS == pytest.approx(1.5)
    assert (low, high) == (3, 4)


def test_window_flip_takes_slots_in_any_order_across_the_wrap():
    frames = np.array([3, 486, 0, 480, 483, 6]) * PS
    null, width, low, high = injection.window_flip(frames, flip_scan(1 * PS, frames), PERIOD, 0.0)
    assert null / PS == pytest.approx(1.5)
    assert width / PS == pytest.approx(3.0)
    assert (low, high) == (2, 0)


def test_window_flip_takes_the_change_nearest_the_target():
    frames = np.arange(0, 40, 2.0) * PS + 200 * PS
    decisions = ((frames > 209 * PS) & (frames < 231 * PS)).astype(float)
    assert injection.window_flip(frames, decisions, PERIOD, 228 * PS)[0] / PS == pytest.approx(231)
    assert injection.window_flip(frames, decisions, PERIOD, 212 * PS)[0] / PS == pytest.approx(209)


@pytest.mark.parametrize("frames, decisions", [([1 * PS, 2 * PS], [0, 0]),
                                               ([1 * PS, 2 * PS], [0, 0.5]),
                                               ([1 * PS, 1 * PS], [0, 1]),
                                               ([1 * PS, 2 * PS, 3 * PS], [0, 1]),
                                               ([1 * PS, float("nan")], [0, 1])])
def test_window_flip_rejects_garbled_scans(frames, decisions):
    with pytest.raises(MeasureError):
        injection.window_flip(frames, decisions, PERIOD, 1 * PS)


def test_null_line_reads_ps_a_code():
    slope, intercept = injection.null_line([32, 16], [8.5 * PS, -11.66 * PS])
    assert slope / PS == pytest.approx(1.26)
    assert intercept / PS == pytest.approx(8.5 - 32 * 1.26)


@pytest.mark.parametrize("codes, offsets", [([32], [1 * PS]), ([32, 32], [1 * PS, 2 * PS]),
                                            ([32, 16], [1 * PS]), ([32, 16], [1 * PS, 1 * PS]),
                                            ([32, None], [1 * PS, 2 * PS])])
def test_null_line_rejects_garbled_codes(codes, offsets):
    with pytest.raises(MeasureError):
        injection.null_line(codes, offsets)


@pytest.mark.parametrize("codes", [[32, 16], [16, 32], [48, 32, 16]])
def test_trim_code_is_the_nearest_code_and_what_it_leaves(codes):
    slope, zero = 1.25 * PS, 25.3
    offsets = [slope * (code - zero) for code in codes]
    code, left, reached = injection.trim_code(codes, offsets)
    assert code == 25
    assert left / PS == pytest.approx(-0.375)
    assert reached


def test_trim_code_follows_a_falling_null():
    code, left, _ = injection.trim_code([20, 40], [-5 * PS, -30 * PS])
    assert code == 16
    assert left / PS == pytest.approx(0.0)


@pytest.mark.parametrize("offsets, code", [([40 * PS, 60 * PS], 0), ([-90 * PS, -70 * PS], 63)])
def test_trim_code_out_of_reach_is_clipped_and_flagged(offsets, code):
    found, left, reached = injection.trim_code([16, 32], offsets)
    assert found == code and not reached
    assert left == pytest.approx(offsets[0] + 1.25 * PS * (code - 16))


@pytest.mark.parametrize("temperatures, values", [([27, 85], [1.0 * PS, 4.48 * PS]),
                                                  ([85, 27], [4.48 * PS, 1.0 * PS])])
def test_temperature_slope_runs_from_cold_to_hot(temperatures, values):
    move, per_degree = injection.temperature_slope(temperatures, values)
    assert move / PS == pytest.approx(3.48)
    assert per_degree / PS == pytest.approx(0.06)


@pytest.mark.parametrize("temperatures, values", [([27, 27], [1.0, 2.0]), ([27], [1.0]),
                                                  ([27, 85, 125], [1.0, 2.0, 3.0]),
                                                  ([27, 85], [1.0, float("nan")])])
def test_temperature_slope_rejects_garbled_pairs(temperatures, values):
    with pytest.raises(MeasureError):
        injection.temperature_slope(temperatures, values)


def test_header_temperature_takes_the_last_line():
    assert injection.header_temperature("* tt\n.temp 25\n.param vdd=1.8\n.TEMP 85\n") == 85.0


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", ".temp hot\n", ".temp 400\n"])
def test_header_temperature_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(injection.BenchError):
        injection.header_temperature(text)


def test_deck_drives_the_sample_delay_and_the_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_FREF", "1e8")
    monkeypatch.setitem(injection.SETUP, "band", 12)
    monkeypatch.setitem(injection.SETUP, "code", 63)
    text = injection.deck("scan", 1, 1, [20 * NS], 2 * NS, 30 * NS, 1.8, sd=37, temp=85.0)
    assert "xpul vdd 0 vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 pti ptq sclk sq_pulser" in text
    levels = [float(line.split()[3]) for line in text.splitlines() if line.startswith("vsd")]
    assert levels == [1.8, 0.0, 1.8, 0.0, 0.0, 1.8]
    lines = text.splitlines()
    assert lines.index(".temp 85") == lines.index(f".include {tmp_path / 'header.spice'}") + 1
    assert ".temp" not in injection.deck("free", 1, 0, [], None, 30 * NS, 1.8)


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

def test_placements_read_picoseconds(monkeypatch):
    monkeypatch.setenv("INJECTION_PLACEMENTS_PS", "-6, 0,12.5")
    assert injection.placement_offsets() == pytest.approx([-6 * PS, 0.0, 12.5 * PS])


def test_placements_default_to_none(monkeypatch):
    monkeypatch.delenv("INJECTION_PLACEMENTS_PS", raising=False)
    assert injection.placement_offsets() == []


@pytest.mark.parametrize("text", ["6,x", "200", "nan"])
def test_placements_reject_garbled_lists(monkeypatch, text):
    monkeypatch.setenv("INJECTION_PLACEMENTS_PS", text)
    with pytest.raises(injection.BenchError):
        injection.placement_offsets()


def test_survey_reads_band_and_code_pairs(monkeypatch):
    monkeypatch.setenv("INJECTION_SURVEY", "14:39, 15:64")
    assert injection.survey_points() == [(14, 39), (15, 64)]


def test_survey_defaults_to_none(monkeypatch):
    monkeypatch.delenv("INJECTION_SURVEY", raising=False)
    assert injection.survey_points() == []


@pytest.mark.parametrize("text", ["14", "14:39:1", "32:10", "14:128", "a:b"])
def test_survey_rejects_garbled_pairs(monkeypatch, text):
    monkeypatch.setenv("INJECTION_SURVEY", text)
    with pytest.raises(injection.BenchError):
        injection.survey_points()


def test_pulse_form_rejects_an_unknown_form(monkeypatch):
    monkeypatch.setenv("INJECTION_PULSE", "square")
    with pytest.raises(injection.BenchError):
        injection.pulse_form()


def test_outbuf_from_the_cells(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sq_outbuf vdd vss vbp ti tq out_p out_n\n.ends sq_outbuf\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.delenv("INJECTION_OUTBUF_NETLIST", raising=False)
    assert injection.outbuf_netlist() is None


def test_outbuf_missing_fails(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sq_pulser vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.delenv("INJECTION_OUTBUF_NETLIST", raising=False)
    with pytest.raises(injection.BenchError):
        injection.outbuf_netlist()


def test_ideal_pulse_carries_its_charge_around_the_centre():
    text = injection.ideal_source(1, [1 * NS])
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    charge = np.trapezoid(currents, times)
    centre = np.trapezoid(currents * times, times) / charge
    assert charge == pytest.approx(injection.IDEAL_CHARGE, rel=1e-6)
    assert centre == pytest.approx(1 * NS + injection.EDGE_TO_CENTRE, abs=0.01 * PS)


def test_ideal_pulse_off_without_enable():
    assert injection.ideal_source(0, [1 * NS]).endswith(" 0")


# ------------------------------------------------------------------------------
# Loop presets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, bits", [(0, [0, 0, 0, 0, 0]), (2, [0, 1, 0, 0, 0]),
                                        (14, [0, 1, 1, 1, 0]), (31, [1, 1, 1, 1, 1])])
def test_band_bits_are_least_significant_first(band, bits):
    assert injection.band_bits(band) == bits


@pytest.mark.parametrize("trim, bits", [(0, [0, 0]), (1, [1, 0]), (2, [0, 1]), (3, [1, 1])])
def test_trim_bits_are_t0_then_t1(trim, bits):
    assert injection.trim_bits(trim) == bits


@pytest.mark.parametrize("trim", [-1, 4, 1.0, None])
def test_trim_bits_reject_other_codes(trim):
    with pytest.raises(injection.BenchError):
        injection.trim_bits(trim)


@pytest.mark.parametrize("band", [-1, 32, 2.0, "14"])
def test_band_bits_reject_other_codes(band):
    with pytest.raises(injection.BenchError):
        injection.band_bits(band)


def test_presets_of_the_loop_bench():
    assert injection.preset("tt") == (12, 63)
    assert injection.preset("ss_hot") == (0, 66)
    assert injection.preset("ff_cold") == (28, 49)


def test_preset_unknown_corner_fails():
    with pytest.raises(injection.BenchError):
        injection.preset("fs")
