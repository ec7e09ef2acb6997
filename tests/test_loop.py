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
    band, code, frequency, slope, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert abs(frequency - 20 * FREF) < 105e3
    assert frequency == 2.2189e9 - 10.4e6 * band + 105e3 * code
    assert slope == pytest.approx(105e3)
    assert len(calls) == 2
    assert len(calls[0]) == 4


def test_search_on_a_flattening_dac_ends_at_the_best_code():
    top = 2.05e9 + 10.4e6 * 17 - flattening(74.3)
    measure, calls = tuning_law(top=top, dac=flattening)
    band, code, frequency, _, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert band == 17
    errors = [abs(top - 10.4e6 * 17 + flattening(c) - 20 * FREF) for c in range(128)]
    assert code == int(np.argmin(errors))
    assert len(calls) <= loop.MAX_SEARCH_ROUNDS


def test_search_skips_a_neighbour_band_out_of_quadrature():
    measure, _ = tuning_law(quadrature_bands=[band for band in range(32) if band != 16])
    band, code, frequency, _, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
    assert abs(frequency - 20 * FREF) < 105e3


def test_search_finds_a_band_two_from_the_guess():
    measure, calls = tuning_law(top=2.2189e9 - 21e6)
    band, code, frequency, _, _ = loop.preset_search(None, FREF, 1.8, 1, measure)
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


# ------------------------------------------------------------------------------
# Core fit of the settling run
# ------------------------------------------------------------------------------

def search_runs():
    """Runs as the search leaves them: 10.4 MHz a band, 105 kHz a code, one band out."""
    law = {(b, c): 2.2189e9 - 10.4e6 * b + 105e3 * c
           for b, c in [(15, 64), (16, 64), (17, 64), (16, 80), (16, 70)]}
    law[18, 64] = None
    return law


def view_frequency(core, band, code, vdd):
    vtune = vdd * code / 128
    return core["fbase"] + (31 - band) * core["fstep"] + core["kv"] * (vtune - core["vmid"])


def test_fitted_core_meets_the_runs_at_the_preset_and_its_neighbours():
    runs = search_runs()
    core = loop.fit_core(runs, 16, 70, 105e3, FREF, 1.8)
    assert core["fstep"] == pytest.approx(10.4e6, rel=1e-9)
    assert core["kv"] == pytest.approx(105e3 * 128 / 1.8, rel=1e-9)
    assert core["fnom"] == pytest.approx(20 * FREF)
    for point in [(16, 70), (15, 64), (17, 64), (16, 80)]:
        assert view_frequency(core, *point, 1.8) == pytest.approx(runs[point], abs=1.0)


def test_fitted_core_band_step_is_the_mean_of_the_steps_run():
    runs = {(15, 64): 2.0700e9, (16, 64): 2.0600e9, (17, 64): 2.0480e9}
    core = loop.fit_core(runs, 16, 64, 100e3, FREF, 1.8)
    assert core["fstep"] == pytest.approx(11e6, rel=1e-9)


def test_fit_without_neighbouring_bands_fails():
    runs = {(16, 64): 2.05e9, (16, 80): 2.0517e9, (18, 64): 2.03e9}
    with pytest.raises(loop.BenchError, match="neighbouring"):
        loop.fit_core(runs, 16, 64, 105e3, FREF, 1.8)


def test_fit_without_a_run_at_the_preset_fails():
    with pytest.raises(loop.BenchError, match="band 16, code 71"):
        loop.fit_core(search_runs(), 16, 71, 105e3, FREF, 1.8)


def test_fit_with_a_negative_gain_fails():
    with pytest.raises(loop.BenchError, match="not positive"):
        loop.fit_core(search_runs(), 16, 70, -105e3, FREF, 1.8)


def test_fitted_core_is_written_on_the_behavioural_qvco_only():
    text = loop.top_netlist(loop.CELLS, {"fbase": 1.9e9, "kv": 7.5e6})
    line = [row for row in text.splitlines() if row.startswith("xvco")][0]
    assert line.rstrip().endswith("sq_qvco_bhv fbase=1.9e+09 kv=7.5e+06")
    assert "fbase" not in text.replace(line, "")


def test_core_parameters_on_the_transistor_qvco_fail():
    with pytest.raises(loop.BenchError, match="behavioural"):
        loop.top_netlist([], {"fbase": 1.9e9})


# ------------------------------------------------------------------------------
# Ten cycles: count and followed step
# ------------------------------------------------------------------------------

def test_twenty_cycles_a_reference_cycle_are_counted():
    edges = 5e-9 + np.arange(11) / FREF
    core = 5.1e-9 + np.arange(230) / (20 * FREF)
    assert list(loop.cycles_per_interval(core, edges)) == [20] * 10


def test_a_missing_core_cycle_shows_in_its_interval():
    edges = 5e-9 + np.arange(4) / FREF
    core = np.delete(5.1e-9 + np.arange(80) / (20 * FREF), 25)
    assert list(loop.cycles_per_interval(core, edges)) == [20, 19, 20]


def test_count_needs_increasing_edges():
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.cycles_per_interval([1e-9], [2e-9, 1e-9])
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.cycles_per_interval([1e-9, float("nan")], [0.0, 2e-9])


def test_a_core_that_follows_the_whole_step_reads_one():
    plain = np.full(10, 480e-12)
    stepped = plain.copy()
    share = loop.followed_share(plain, stepped, 4, 20e-12)
    assert np.allclose(share, 1.0)


def test_a_core_that_keeps_its_phase_reads_zero_and_one_pulled_back_reads_negative():
    plain = 480e-12 + np.linspace(0, -9e-12, 10)
    kept = plain - np.where(np.arange(10) >= 4, 20e-12, 0.0)
    assert np.allclose(loop.followed_share(plain, kept, 4, 20e-12), 0.0, atol=1e-9)
    backward = kept - np.where(np.arange(10) >= 4, 6e-12, 0.0)
    assert np.allclose(loop.followed_share(plain, backward, 4, 20e-12), -0.3)


def test_followed_share_grows_with_the_pull():
    plain = np.full(8, 480e-12)
    pulled = 20e-12 * (1 - 0.9 ** np.arange(1, 5))
    stepped = plain - np.concatenate((np.zeros(4), 20e-12 - pulled))
    share = loop.followed_share(plain, stepped, 4, 20e-12)
    assert np.allclose(share, 1 - 0.9 ** np.arange(1, 5))


def test_followed_share_needs_equal_runs():
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.followed_share(np.zeros(10), np.zeros(9), 4, 20e-12)
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.followed_share(np.zeros(10), np.full(10, np.nan), 4, 20e-12)


def test_crossings_next_to_the_edges_are_counted_twenty_a_cycle():
    edges = 5e-9 + np.arange(11) / FREF
    t0 = 1 / (20 * FREF)
    wobble = 3e-12 * np.sin(np.arange(240) * 0.37)
    core = edges[0] - 1e-12 + np.arange(240) * t0 + wobble
    assert list(loop.counts_per_reference(core, edges, t0)) == [20] * 10


def test_a_slipped_cycle_is_counted_away_from_the_edges():
    edges = 5e-9 + np.arange(4) / FREF
    t0 = 1 / (20 * FREF)
    core = edges[0] + 240e-12 + np.arange(80) * t0
    core[25:] += t0
    counts = loop.counts_per_reference(core, edges, t0)
    assert list(counts) == [20, 19, 20]


def test_div20_rises_once_a_reference_cycle():
    edges = 5e-9 + np.arange(11) / FREF
    div20 = edges[0] + 9.7e-9 + np.arange(-1, 12) / FREF
    assert list(loop.counts_per_reference(div20, edges, 1 / FREF)) == [1] * 10


def test_counting_nothing_fails():
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.counts_per_reference([], 5e-9 + np.arange(3) / FREF, 1 / FREF)
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.counts_per_reference([1e-9], 5e-9 + np.arange(3) / FREF, 0.0)


def test_search_past_the_last_band_tries_band_31():
    measure, calls = tuning_law(top=2.2189e9 + 10.4e6 * 20)
    with pytest.raises(loop.BenchError, match=r"\(31, 1\)"):
        loop.preset_search(None, FREF, 1.8, 1, measure)
    assert (31, 1) in calls[1]


def test_search_jumps_to_the_code_that_the_gains_predict_in_the_new_band():
    measure, calls = tuning_law()
    band, code, frequency, _, _ = loop.preset_search(None, 105e6, 1.8, 1, measure)
    assert abs(frequency - 20 * 105e6) < 110e3
    assert len(calls) <= 3


# ------------------------------------------------------------------------------
# Settling report
# ------------------------------------------------------------------------------

def made_up_run(offset_of_cycle, vdd=1.8):
    """Core I crossing offset_of_cycle(k) after reference edge k, 20 cycles an edge."""
    _, edges = loop.reference_pwl(FREF, 5e-9, loop.STOP)
    t0 = 1 / (20 * FREF)
    crossings = np.concatenate([edge + offset_of_cycle(k) + t0 * np.arange(20)
                                for k, edge in enumerate(edges)])
    crossings = np.concatenate((crossings[0] - t0 * np.arange(12, 0, -1), crossings))
    time = np.arange(0, loop.STOP, loop.STEP)
    phase = np.interp(time, crossings, np.arange(crossings.size))
    wave = {"time": time, "i": np.sin(2 * np.pi * phase), "idd": np.full(time.size, -0.013),
            "locked": np.full(time.size, vdd), "lost": np.zeros(time.size)}
    for bit, level in enumerate(loop.bits(75, 7)):
        wave[f"d{bit}"] = np.full(time.size, vdd * level)
    return wave, edges


def test_step_response_starts_from_the_settled_phase_not_the_start():
    step_edge = int(np.ceil((loop.STEP_AT - 5.1e-9) * FREF))

    def offset(k):
        start = 100e-12 * 0.8 ** k
        if k < step_edge:
            return 300e-12 + start
        return 300e-12 + start - loop.PHASE_STEP * 0.9 ** (k - step_edge + 1)

    wave, edges = made_up_run(offset)
    lines, _ = loop.report_settling(wave, edges, FREF, 1.8, 75, loop.STEP_AT, False)
    shares = [float(line.split(":")[1].split()[0]) for line in lines if line.startswith("step")]
    assert len(shares) == 12
    assert np.allclose(shares, 1 - 0.9 ** np.arange(1, 13), atol=0.01)
    assert "locked = 1" in lines and "lost = 0" in lines and "dac_code_end = 75" in lines


# ------------------------------------------------------------------------------
# Fits of the behavioural QVCO
# ------------------------------------------------------------------------------

def free_run(amp=0.35, qsense=1, vtail=0.82, atail=0.12, ptail=4.0, f0=20 * FREF, start=0.3,
             qgain=1.0, acm=0.0, pcm=0.0):
    time = np.arange(0, 30e-9, 1e-12)
    phase = 2 * np.pi * f0 * time + start
    lead = 1 if qsense else -1
    common = acm * np.cos(2 * phase + pcm)
    return {"time": time, "i": 2 * amp * np.cos(phase),
            "q": 2 * qgain * amp * np.cos(phase + lead * np.pi / 2),
            "ti": vtail + atail * np.cos(2 * phase + ptail),
            "tq": vtail - atail * np.cos(2 * phase + ptail),
            "icm": 3.6 + 2 * common, "qcm": 3.6 - 2 * common}


def test_tank_fit_reads_the_view_levels_back():
    fit = loop.tank_fit(free_run(), 5e-9)
    assert fit["amp"] == pytest.approx(0.35, rel=1e-3)
    assert fit["vtail"] == pytest.approx(0.82, abs=1e-4)
    assert fit["atail"] == pytest.approx(0.12, rel=1e-3)
    assert fit["ptail"] == pytest.approx(4.0, abs=0.01)
    assert fit["qsense"] == 1


def test_tank_fit_reads_q_amplitude_and_common_mode_back():
    fit = loop.tank_fit(free_run(qgain=1.16, acm=0.29, pcm=2.5, start=1.1), 5e-9)
    assert fit["qgain"] == pytest.approx(1.16, rel=1e-3)
    assert fit["acm"] == pytest.approx(0.29, rel=1e-3)
    assert fit["pcm"] == pytest.approx(2.5, abs=0.01)
    assert loop.tank_fit(free_run(), 5e-9)["acm"] == pytest.approx(0.0, abs=1e-6)


def test_tank_fit_tells_the_two_quadrature_senses_apart():
    assert loop.tank_fit(free_run(qsense=0), 5e-9)["qsense"] == 0
    assert loop.tank_fit(free_run(qsense=1), 5e-9)["qsense"] == 1


def test_tail_phase_moves_with_the_tail_not_with_the_start():
    first = loop.tank_fit(free_run(ptail=1.0, start=0.0), 5e-9)["ptail"]
    second = loop.tank_fit(free_run(ptail=1.0, start=2.0), 5e-9)["ptail"]
    third = loop.tank_fit(free_run(ptail=2.0, start=0.0), 5e-9)["ptail"]
    assert first == pytest.approx(second, abs=0.01)
    assert third - first == pytest.approx(1.0, abs=0.01)


def test_tank_fit_of_cores_in_phase_fails():
    wave = free_run()
    wave["q"] = wave["i"].copy()
    with pytest.raises(loop.sqmeasure.MeasureError, match="quadrature"):
        loop.tank_fit(wave, 5e-9)


def test_idle_fit_finds_conductance_and_capacitance():
    time = np.arange(0, 10e-9, 1e-12)
    tail = 0.3 * np.cos(2 * np.pi * 4.1e9 * time)
    slope = np.gradient(tail, time)
    current = 2e-6 + 50e-6 * tail + 20e-15 * slope
    current[(time > 4e-9) & (time < 4.1e-9)] += 5e-3
    i0, g, c = loop.idle_fit(time, current, tail, [(0.5e-9, 3.5e-9), (5e-9, 9e-9)])
    assert (i0, g, c) == pytest.approx((2e-6, 50e-6, 20e-15), rel=1e-3)


def test_idle_fit_without_samples_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(loop.sqmeasure.MeasureError, match="idle windows"):
        loop.idle_fit(time, time, time, [(2e-9, 3e-9)])


def test_pulse_harmonic_gives_charge_and_centroid_of_a_short_pulse():
    time = np.arange(0, 30e-9, 1e-13)
    edges = np.array([1e-9, 1e-9 + 1 / FREF])
    f2 = 40 * FREF
    current = np.zeros(time.size)
    for edge in edges:
        current[(time >= edge + 300e-12) & (time < edge + 310e-12)] = 20e-3
    harmonic = loop.pulse_harmonic(time, current, edges, 0.5 / FREF, f2)
    assert abs(harmonic) == pytest.approx(0.2e-12, rel=0.01)
    assert np.angle(harmonic) == pytest.approx(
        np.angle(np.exp(2j * np.pi * f2 * 305e-12)), abs=0.02)


def test_pulse_harmonic_drops_a_steady_current():
    time = np.arange(0, 30e-9, 1e-13)
    current = 1e-3 * np.ones(time.size)
    harmonic = loop.pulse_harmonic(time, current, [1e-9], 0.5 / FREF, 40 * FREF)
    assert abs(harmonic) < 1e-17


def test_pulse_harmonic_without_a_whole_window_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(loop.sqmeasure.MeasureError, match="leaves the record"):
        loop.pulse_harmonic(time, time, [1e-9], 0.5 / FREF, 40 * FREF)


def test_beta_fit_reads_back_a_known_beta():
    shares = 1 - (1 - 0.085) ** np.arange(7)
    assert loop.fit_beta(shares) == pytest.approx(0.085, abs=0.001)
    assert loop.fit_beta(1 - (1 - 0.17) ** np.arange(7)) == pytest.approx(0.17, abs=0.001)


def test_beta_fit_of_a_core_that_moves_away_fails():
    with pytest.raises(loop.sqmeasure.MeasureError, match="bound"):
        loop.fit_beta(-0.1 * np.arange(7))


def test_beta_fit_needs_three_finite_shares():
    with pytest.raises(loop.sqmeasure.MeasureError, match="three"):
        loop.fit_beta([0.0, float("nan"), 0.2])


def test_fitted_lock_point_is_where_core_i_rises():
    """The view's lock condition, applied to the fitted theta_lock, puts core I's crossing at
    the lock offset asked for, or half a core period from it."""
    t0 = 1 / (20 * FREF)
    omega = 2 * np.pi / t0
    harmonic = 0.15e-12 * np.exp(1j * 2.2)
    for offset in (100e-12, 300e-12, 460e-12):
        theta = loop.fit_injection(harmonic, offset, 0.1, FREF)["theta_lock"]
        edge = 5.1e-9
        # lock: 2 a + 2 omega edge - theta + arg J = 0, crossing where omega t + a = -pi/2
        a = (theta - np.angle(harmonic)) / 2 - omega * edge
        crossing = ((-np.pi / 2 - a) / omega - edge) % (t0 / 2)
        assert crossing == pytest.approx(offset % (t0 / 2), abs=1e-15)


def test_start_phase_is_the_asked_error_from_the_lock_point():
    harmonic = 0.15e-12 * np.exp(1j * -1.0)
    theta = loop.fit_injection(harmonic, 300e-12, 0.1, FREF)["theta_lock"]
    edge = 5.1e-9
    omega = 2 * np.pi * 20 * FREF
    phase0 = loop.start_phase(harmonic, theta, edge, 135.0, FREF)
    # the view's 2 a - theta + arg J at the edge, in degrees of 2 f0
    error = np.degrees(2 * (omega * edge + phase0) - theta + np.angle(harmonic))
    assert (error + 180) % 360 - 180 == pytest.approx(135.0, abs=1e-6)


def test_settling_form_with_a_garbled_core_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("LOOP_CORE", "fbase:1.9e9 kv:fast")
    with pytest.raises(loop.BenchError, match="kv:fast"):
        loop.settling_form(tmp_path, FREF, 1.8, 17, 82, 1, "tt")


def test_settling_form_without_a_core_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("LOOP_CORE", raising=False)
    with pytest.raises(loop.BenchError, match="needs LOOP_CORE"):
        loop.settling_form(tmp_path, FREF, 1.8, 17, 82, 1, "tt")


def test_pulse_harmonic_with_one_window_past_the_record_fails():
    time = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(loop.sqmeasure.MeasureError, match="leaves the record"):
        loop.pulse_harmonic(time, np.ones(time.size), [1e-9, 1e-9 + 1 / FREF], 0.5 / FREF,
                            40 * FREF)


# ------------------------------------------------------------------------------
# Known answers of the settling report
# ------------------------------------------------------------------------------

def test_a_ten_ps_ramp_reads_ten_ps_of_drift():
    step_edge = int(np.ceil((loop.STEP_AT - 5.1e-9) * FREF))

    def offset(k):
        return 300e-12 + 10e-12 * min(max(k - (step_edge - 20), 0), 19) / 19

    wave, edges = made_up_run(offset)
    lines, _ = loop.report_settling(wave, edges, FREF, 1.8, 75, loop.STEP_AT, False)
    drift = [float(line.split("=")[1]) for line in lines if line.startswith("phase_drift_ps")]
    assert drift == [pytest.approx(10.0, abs=0.01)]


def test_a_quarter_core_period_reads_180_degrees_of_2f0():
    t0 = 1 / (20 * FREF)

    def offset(k):
        return 200e-12 + (t0 / 4 if k == 0 else 0.0)

    wave, edges = made_up_run(offset)
    lines, _ = loop.report_settling(wave, edges, FREF, 1.8, 75, loop.STEP_AT, False)
    assert "initial_error_deg = 180.0" in lines


# ------------------------------------------------------------------------------
# Reference with chosen edges
# ------------------------------------------------------------------------------

def test_reference_sits_at_zero_until_half_a_period_before_the_first_edge():
    text, edges = loop.reference_pwl(FREF, 8e-9, 40e-9)
    time, value = pwl_points(text)
    assert value[0] == 0 and value[1] == 0
    fall = time[2]
    assert fall == pytest.approx(8e-9 - 0.5 / FREF)
    assert np.all(value[time < fall - loop.EDGE] == 0)
    assert np.all(np.diff(time) > 0)


def test_reference_from_starts_keeps_uneven_edges():
    starts = [5e-9, 15e-9, 24.9e-9]
    _, edges = loop.reference_from_starts(starts, 1 / FREF)
    assert np.allclose(edges, np.array(starts) + loop.EDGE / 2)


def test_reference_from_starts_too_close_fails():
    with pytest.raises(loop.BenchError):
        loop.reference_from_starts([5e-9, 8e-9], 1 / FREF)


# ------------------------------------------------------------------------------
# Kick run
# ------------------------------------------------------------------------------

def kicked_crossings(lock=150e-12, beta=0.1, pulses=11, period=1 / (20 * FREF), start=3e-12):
    """Crossings of a core shifted by -beta (2 f0 sine) of its offset from lock at each pulse."""
    half = period / 2
    spacing = 20 * period + half / (pulses - 1)
    pulse_times = 5e-9 + spacing * np.arange(pulses)
    crossings, shifts, offsets = [], [], []
    phase_time = start
    t = phase_time
    k = 0
    end = pulse_times[-1] + 20 * period
    while t < end:
        if k < pulses and t > pulse_times[k] + 0.05e-9 and len(offsets) == k:
            raise AssertionError("a pulse was passed without a shift")
        crossings.append(t)
        t_next = t + period
        if k < pulses and t_next > pulse_times[k]:
            offset = (t_next - pulse_times[k]) % period
            shift = -beta * half / (2 * np.pi) * np.sin(2 * np.pi * (offset - lock) / half)
            offsets.append(offset)
            shifts.append(shift)
            t_next += shift
            k += 1
        t = t_next
    return np.array(crossings), pulse_times, np.array(shifts), np.array(offsets)


def test_kick_fit_reads_back_each_shift():
    crossings, pulses, shifts, offsets = kicked_crossings()
    a, period, fitted, found, residual = loop.kick_fit(crossings, pulses, settle=0.0)
    assert period == pytest.approx(1 / (20 * FREF), rel=1e-9)
    assert np.allclose(fitted, shifts[1:], atol=1e-15)
    assert np.allclose(found, offsets[1:], atol=1e-15)
    assert residual < 1e-15


def test_kick_lock_point_finds_the_stable_zero_and_beta():
    crossings, pulses, _, _ = kicked_crossings(lock=150e-12, beta=0.1)
    _, period, shifts, offsets, _ = loop.kick_fit(crossings, pulses, settle=0.0)
    lock, beta, zeros = loop.kick_lock_point(offsets, shifts, period / 2)
    assert lock == pytest.approx(150e-12, abs=0.2e-12)
    assert beta == pytest.approx(0.1, rel=0.02)
    assert zeros == 1


def test_kick_lock_point_moves_with_the_slip():
    crossings, pulses, _, _ = kicked_crossings(lock=150e-12, beta=0.1)
    _, period, shifts, offsets, _ = loop.kick_fit(crossings, pulses, settle=0.0)
    lock, beta, _ = loop.kick_lock_point(offsets, shifts, period / 2, slip=0.5e-12)
    assert lock == pytest.approx(150e-12 - 0.5e-12 / 0.1, abs=0.3e-12)


def test_kick_lock_point_with_a_gap_in_the_sweep_fails():
    offsets = np.linspace(0, 100e-12, 9)
    with pytest.raises(loop.sqmeasure.MeasureError, match="unsampled"):
        loop.kick_lock_point(offsets, -np.sin(offsets / 30e-12), 243.9e-12)


def test_kick_lock_point_without_a_falling_zero_fails():
    offsets = np.linspace(0, 240e-12, 11)
    with pytest.raises(loop.sqmeasure.MeasureError, match="no lock point"):
        loop.kick_lock_point(offsets, np.full(11, 1e-12), 243.9e-12)


def test_kick_fit_with_a_nan_fails():
    crossings, pulses, _, _ = kicked_crossings()
    crossings[40] = np.nan
    with pytest.raises(Exception):
        loop.kick_fit(crossings, pulses)


def test_free_phase_extrapolates_from_before_the_first_pulse():
    crossings = 1e-9 + 0.48e-9 * np.arange(30)
    crossings[12:] += 3e-12
    last, period = loop.free_phase(crossings, crossings[11] + 0.2e-9)
    assert last == crossings[11] and period == pytest.approx(0.48e-9)


def test_in_lock_delay_puts_a_lock_point_at_the_first_edge():
    period = 1 / (20 * FREF)
    a, lock = 1.234e-9, 100e-12
    delay = loop.in_lock_delay(a, period, lock, 5.1e-9)
    edge = delay + loop.EDGE / 2
    assert abs(edge - 5.1e-9) <= period / 2
    assert ((a - edge - lock) / period) == pytest.approx(round((a - edge - lock) / period))


# ------------------------------------------------------------------------------
# Checks of the ten-cycle runs
# ------------------------------------------------------------------------------

def ten_runs(count=20, share=0.45, spread=1e-12, early=1, sense_read=None):
    measured, shares = {}, {}
    for sense in (1, 0):
        read = sense if sense_read is None else sense_read
        decisions = [(0, 0, 0, read, 0)] * 10
        decisions[loop.TEN_STEP_AFTER] = (0, 0, 0, read, early)
        for name in ("plain", "step"):
            measured[f"ten_{name}_{sense}"] = {
                "core": np.array([20] * 9 + [count]), "div20": np.ones(10, dtype=int),
                "offsets": 200e-12 + np.linspace(0, spread, 11), "decisions": decisions,
                "sense": read}
        shares[sense] = np.linspace(0, share, 7)
    return measured, shares, {1: 1, 0: 0}


def test_ten_cycle_runs_in_lock_pass():
    assert loop.ten_cycle_failures(*ten_runs()) == []


def test_a_count_of_19_fails():
    failures = loop.ten_cycle_failures(*ten_runs(count=19))
    assert any("19 to 20 cycles" in failure for failure in failures)


def test_a_negative_share_fails():
    failures = loop.ten_cycle_failures(*ten_runs(share=-0.1))
    assert any("followed -0.100" in failure for failure in failures)


def test_a_share_under_the_beta_bound_fails():
    failures = loop.ten_cycle_failures(*ten_runs(share=0.3))
    assert any("under 0.374" in failure for failure in failures)


def test_a_plain_run_that_moves_fails():
    failures = loop.ten_cycle_failures(*ten_runs(spread=6e-12))
    assert any("6.00 ps pk-pk" in failure for failure in failures)


def test_a_late_decision_after_the_step_fails():
    failures = loop.ten_cycle_failures(*ten_runs(early=0))
    assert any("did not call the cores early" in failure for failure in failures)


def test_a_sense_that_differs_from_the_kick_fails():
    failures = loop.ten_cycle_failures(*ten_runs(sense_read=1))
    assert any("sense 0: the quadrature flop read 1" in failure for failure in failures)


def test_early_follows_the_sense_selected_pair():
    time = np.arange(0, 20e-9, 1e-11)
    wave = {"time": time, "imq": np.full(time.size, 1.8), "ipq": np.zeros(time.size),
            "ei": np.full(time.size, 1.8), "sense": np.full(time.size, 1.8)}
    assert loop.early_decisions(wave, [1e-9], 1.8, 1 / FREF)[0] == (1, 0, 1, 1, 1)
    wave["sense"] = np.zeros(time.size)
    assert loop.early_decisions(wave, [1e-9], 1.8, 1 / FREF)[0] == (1, 0, 1, 0, 0)


def test_decisions_past_the_record_fail():
    time = np.arange(0, 5e-9, 1e-11)
    wave = {name: np.zeros(time.size) for name in ("imq", "ipq", "ei", "sense")}
    wave["time"] = time
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.early_decisions(wave, [4e-9], 1.8, 1 / FREF)


def test_fitted_core_takes_the_dac_levels():
    runs = search_runs()
    levels = {64: 0.80, 70: 0.83}
    core = loop.fit_core(runs, 16, 70, 105e3, FREF, 1.8, levels)
    assert core["vmid"] == 0.83
    assert core["kv"] == pytest.approx(105e3 / 0.005)
    assert core["fbase"] + 15 * core["fstep"] == pytest.approx(runs[16, 70])


def test_fitted_core_with_a_falling_dac_fails():
    with pytest.raises(loop.BenchError, match="falls"):
        loop.fit_core(search_runs(), 16, 70, 105e3, FREF, 1.8, {64: 0.83, 70: 0.80})


def test_search_from_a_start_runs_three_then_one():
    top = 2.2189e9
    measure, calls = tuning_law(top=top)
    target = 20 * FREF
    band = 17
    code = int(round((target - top + 10.4e6 * band) / 105e3))
    band_found, code_found, frequency, slope, runs = loop.preset_search(
        None, FREF, 1.8, 1, measure, start=(band, code + 3))
    assert (band_found, code_found) == (band, code)
    assert len(calls[0]) == 3 and all(len(points) == 1 for points in calls[1:])
    assert loop.measured_band_step({k: v for k, v in runs.items() if v}, 0) == pytest.approx(10.4e6)


# ------------------------------------------------------------------------------
# Null bracket, sample-delay code and the logic's trace
# ------------------------------------------------------------------------------

PS = 1e-12


def test_null_bracket_runs_from_the_latest_early_call_to_the_earliest_late_one():
    offsets = np.array([5, -3, 12, 1, -8, 3]) * PS
    early = np.array([0, 1, 0, 1, 1, 0])
    assert loop.null_bracket(offsets, early) == pytest.approx((1 * PS, 3 * PS))


def test_null_bracket_of_mixed_calls_is_the_mixed_zone():
    offsets = np.array([-6, -2, 0, 2, 6]) * PS
    early = np.array([1, 0, 1, 1, 0])
    assert loop.null_bracket(offsets, early) == pytest.approx((-2 * PS, 2 * PS))


@pytest.mark.parametrize("call", [0, 1])
def test_null_bracket_of_one_call_only_fails(call):
    with pytest.raises(loop.sqmeasure.MeasureError, match="not bracketed"):
        loop.null_bracket(np.array([1, 2, 3]) * PS, np.full(3, call))


def test_null_bracket_with_early_after_late_fails():
    with pytest.raises(loop.sqmeasure.MeasureError, match="reversed"):
        loop.null_bracket(np.array([-4, -2, 2, 4]) * PS, np.array([0, 0, 1, 1]))


def test_null_bracket_with_garbled_calls_fails():
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.null_bracket(np.array([1, 2]) * PS, np.array([1, 2]))
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.null_bracket(np.array([1, np.nan]) * PS, np.array([1, 0]))


def test_offsets_are_taken_into_the_period_around_the_zero():
    period = 476 * PS
    moved = loop.around(np.array([470, 5, 230]) * PS, 2 * PS, period)
    assert moved == pytest.approx(np.array([-6, 5, 230]) * PS)


def test_a_null_after_the_zero_needs_an_earlier_sample():
    half = 238 * PS
    code, limited = loop.sample_delay_code(32, 110 * PS, 100 * PS, 1.25 * PS, half)
    assert (code, limited) == (24, False)
    code, limited = loop.sample_delay_code(32, 95 * PS, 100 * PS, 1.25 * PS, half)
    assert (code, limited) == (36, False)


def test_a_null_past_the_trim_range_is_cut_at_the_limit():
    half = 238 * PS
    assert loop.sample_delay_code(32, 160 * PS, 100 * PS, 1.25 * PS, half) == (0, True)
    assert loop.sample_delay_code(32, 40 * PS, 100 * PS, 1.25 * PS, half) == (63, True)


def test_sample_delay_code_needs_a_rising_delay():
    with pytest.raises(loop.sqmeasure.MeasureError):
        loop.sample_delay_code(32, 110 * PS, 100 * PS, -1.25 * PS, 238 * PS)


@pytest.mark.parametrize("code, start", [(20, 12), (5, 13), (40, 32), (60, 52), (31, 23), (32, 40)])
def test_trim_start_keeps_bit_5(code, start):
    assert loop.trim_start(code) == start
    assert start // 32 == code // 32 and abs(start - code) == loop.SD_START


def test_trim_start_outside_the_code_fails():
    with pytest.raises(loop.BenchError):
        loop.trim_start(64)


def test_trace_lines_are_read_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice line\n"
                   "sq_trace t=40000 state=NULL_LOCK sd=40 early=1 acc=4032 locked=0 cal_fail=0\n"
                   "sq_trace t=80000 state=NULL_TRIM sd=48 early=0 acc=4032 locked=0 cal_fail=0\n")
    rows = loop.read_trace(log)
    assert [row["state"] for row in rows] == ["NULL_LOCK", "NULL_TRIM"]
    assert rows[1]["time"] == pytest.approx(80e-9) and rows[1]["sd"] == 48
    assert rows[0]["acc"] == 4032 and rows[0]["early"] == 1


def test_a_garbled_trace_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sq_trace t=40000 state=TRACK sd=x early=1 acc=1 locked=0 cal_fail=0\n")
    with pytest.raises(loop.sqmeasure.MeasureError, match="unparsed"):
        loop.read_trace(log)


def test_a_log_without_trace_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no logic here\n")
    with pytest.raises(loop.sqmeasure.MeasureError, match="no sq_trace"):
        loop.read_trace(log)


def test_view_error_is_zero_inside_the_bracket_and_grows_outside():
    assert loop.view_error((4 * PS, 5 * PS), (2 * PS, 8 * PS)) == 0.0
    assert loop.view_error((10 * PS, 12 * PS), (2 * PS, 8 * PS)) == pytest.approx(3 * PS)
    assert loop.view_error((-2 * PS, 0), (2 * PS, 8 * PS)) == pytest.approx(3 * PS)


def test_loop_and_injection_benches_state_a_slow_null_in_one_frame():
    # core I held on a null 5 ps after the stable zero crosses late, so the pulses advance it
    # and the cores run slow; both benches call that a positive offset and a positive detuning
    zero, period = 100 * PS, 476 * PS
    offsets = zero + np.array([-12, -8, -4, 0, 2, 4, 6, 8, 12]) * PS
    early = (offsets < zero + 5 * PS).astype(int)
    measured = {"run": {"every": offsets, "early": early}}
    low, high = loop.sense_bracket(measured, ["run"], zero, period)
    offset = loop.injection.null_offset(zero, (low + high) / 2, period / 2)
    assert offset == pytest.approx(5 * PS)
    assert loop.injection.detuning_hz(0.1, offset, 2.05e9, FREF) > 0


# ------------------------------------------------------------------------------
# Logic image
# ------------------------------------------------------------------------------

def logic_tree(root, image_age, source_age):
    import os
    (root / "rtl").mkdir()
    (root / "tb" / "cosim").mkdir(parents=True)
    (root / "build" / "rtl").mkdir(parents=True)
    files = {root / "rtl" / "sq_logic.sv": source_age,
             root / "tb" / "cosim" / "sq_logic_cosim.sv": source_age,
             root / "build" / "rtl" / "sq_logic_cosim.vvp": image_age}
    for path, age in files.items():
        path.write_text("x\n")
        os.utime(path, (1.0e9 - age, 1.0e9 - age))


def test_a_logic_image_newer_than_its_sources_is_taken(tmp_path):
    logic_tree(tmp_path, image_age=10, source_age=100)
    assert loop.logic_image(tmp_path).name == "sq_logic_cosim.vvp"


def test_a_logic_image_older_than_a_source_fails(tmp_path):
    logic_tree(tmp_path, image_age=100, source_age=10)
    with pytest.raises(loop.BenchError, match="older than"):
        loop.logic_image(tmp_path)


def test_a_missing_logic_image_fails(tmp_path):
    logic_tree(tmp_path, image_age=10, source_age=100)
    (tmp_path / "build" / "rtl" / "sq_logic_cosim.vvp").unlink()
    with pytest.raises(loop.BenchError, match="missing"):
        loop.logic_image(tmp_path)
