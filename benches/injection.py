# ------------------------------------------------------------------------------
# injection.py: phase-transfer curve and detector null of the injection
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402
from sqrun import BenchError, env  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12            # fixed trap step of every oscillator bench
SETTLE = 30e-9           # free run before the first pulse
AFTER = 10.5e-9          # run after a single pulse
SHIFT_FROM = 7e-9        # shift window after the pulse, about one reference period
SHIFT_TO = 10e-9
POINTS = 12              # pulse times over half a core period, one 2 f0 period
BISECTIONS = 6           # halvings of the sweep step at the detector flip
RATIO = 20               # core periods per reference period
EDGE_TO_CENTRE = 370e-12 # source edge to pulse centre, first guess for the sweep
APERTURE_GUESS = 110e-12 # sclk to effective sample, only to pick the crossing
HOLD = 1e-9              # decisions are read this long after sclk
TRIM = (1, 0)            # t0, t1
KICK = ".ic v(ip)=1.9 v(in)=1.7 v(qp)=1.85 v(qn)=1.75"
RADIO_LOAD = "75f"       # on each tank node
RADIO_COUPLING = "10f"   # between the I and Q tanks
HOLD_PULSES = 10         # pulses of each steady lock
SPUR_PERIODS = 5         # reference periods of the spur window, at the end of that run
QUADRATURE_SPAN = 25.0   # degrees from 90 or 270 that still count as quadrature

# Ideal pulse for the diagnostic form (INJECTION_PULSE=ideal): a balanced trapezoid
# drawn from TI into TQ by a bench source, while the pulser works into copies of the
# tail voltages, so that its sample clock and timing stay as they are.
IDEAL_CHARGE = 0.2e-12
IDEAL_RISE = 20e-12
IDEAL_FLAT = 40e-12

# Band and DAC code that the loop presets at each corner; the transistor sq_dac drives vtune
PRESETS = {
    "tt":      (14, 32),
    "ss_hot":  (2,  51),
    "ff_cold": (31, 68),
}
SETUP_CODES = {"band": None, "code": None}

NAMES = ["ip", "in", "qp", "qn", "ti", "tq", "isink", "sclk", "e_imq", "e_ipq", "e_i",
         "out_p", "out_n"]


def pulse_form():
    form = os.environ.get("INJECTION_PULSE", "pulser")
    if form not in ("pulser", "ideal"):
        raise BenchError(f"INJECTION_PULSE={form!r}: expected pulser or ideal")
    return form


def placement_offsets():
    """Lock-point offsets from the stable zero in s, from INJECTION_PLACEMENTS_PS."""
    text = os.environ.get("INJECTION_PLACEMENTS_PS", "").strip()
    if not text:
        return []
    try:
        values = [float(word) * 1e-12 for word in text.split(",")]
    except ValueError as error:
        raise BenchError(f"INJECTION_PLACEMENTS_PS={text!r}: not a list of numbers") from error
    if not all(np.isfinite(values)) or any(abs(value) > 50e-12 for value in values):
        raise BenchError(f"INJECTION_PLACEMENTS_PS={text!r}: offsets must lie within 50 ps")
    return values


def preset(corner):
    """Band and DAC code of the loop's preset at a corner."""
    if corner not in PRESETS:
        raise BenchError(f"no loop preset for corner {corner!r}")
    return PRESETS[corner]


def band_bits(band):
    """Band switch levels b0..b4, 1 for a unit switched in."""
    if not isinstance(band, int) or not 0 <= band <= 31:
        raise BenchError(f"band {band!r} is not a 5-bit code")
    return [(band >> k) & 1 for k in range(5)]


def outbuf_netlist():
    """The sq_outbuf netlist: the bench's own cell, or a design run's stated stand-in.

    INJECTION_OUTBUF_NETLIST names a netlist for design runs while sq_outbuf is not in
    the bench's cell list; the bench then says so in its output.
    """
    cells = Path(env("SIGNOFF_NETLIST")).read_text(errors="replace")
    if re.search(r"^\.subckt\s+sq_outbuf\s", cells, flags=re.M | re.I):
        return None
    stand_in = os.environ.get("INJECTION_OUTBUF_NETLIST")
    if not stand_in:
        raise BenchError("sq_outbuf is not among the bench's cells: add it to the injection "
                         "bench's cell list")
    path = (ROOT / stand_in).resolve()
    if not path.is_file():
        raise BenchError(f"INJECTION_OUTBUF_NETLIST {path} is not a file")
    return path




# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def refclk_source(edges, width, vdd):
    """Inverter input for refclk rising at every edge and falling width later; none if empty."""
    if len(edges) == 0:
        return f"vdrv drv 0 {vdd}"
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge, vdd), (edge + 60e-12, 0.0)]
        if width is not None:
            points += [(edge + width, 0.0), (edge + width + 60e-12, vdd)]
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"vdrv drv 0 pwl({text})"


def ideal_source(enable, edges):
    """Balanced trapezoid from TI into TQ at each edge plus the guessed edge-to-centre delay."""
    if not enable or len(edges) == 0:
        return "iideal ti_i tq 0"
    peak = IDEAL_CHARGE / (IDEAL_RISE + IDEAL_FLAT)
    half = IDEAL_RISE + IDEAL_FLAT / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge + EDGE_TO_CENTRE - half
        points += [(start, 0.0), (start + IDEAL_RISE, peak),
                   (start + IDEAL_RISE + IDEAL_FLAT, peak), (start + 2 * IDEAL_RISE + IDEAL_FLAT, 0.0)]
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return f"iideal ti_i tq pwl({text})"


def tail_hookup(form, enable, edges):
    """The pulser's tail pins, and the probe whose current is the sink on TI."""
    if form == "pulser":
        return "vpti ti pti 0\nvptq ptq tq 0"
    return f"""epti pti 0 ti 0 1
eptq ptq 0 tq 0 1
vpti ti ti_i 0
{ideal_source(enable, edges)}"""


SETUP = {"form": "pulser", "outbuf": None}


def deck(name, enable, edges, width, stop, vdd):
    """QVCO with the pulser on its tail, sq_bbd on its tanks and sq_outbuf into its load."""
    form, outbuf = SETUP["form"], SETUP["outbuf"]
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(band_bits(SETUP_CODES["band"])))
    trims = "\n".join(f"vt{k} t{k} 0 {vdd * bit}" for k, bit in enumerate(TRIM))
    codes = "\n".join(f"vd{k} d{k} 0 {vdd * ((SETUP_CODES['code'] >> k) & 1)}" for k in range(7))
    outbuf_line = f".include {outbuf}" if outbuf else ""
    return f"""injection bench {name}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
{outbuf_line}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice
.include {ROOT}/benches/sq_injload.spice

* ---- supply, bias, codes --------------------------------------------------------
vsup vdd 0 dc {vdd}
xbias vdd 0 vbn vbp sq_bias
{bits}
{trims}
{codes}
xdac vdd 0 vbp d0 d1 d2 d3 d4 d5 d6 vtune sq_dac

* ---- oscillator ----------------------------------------------------------------
xvco vdd 0 vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
cip ip 0 {RADIO_LOAD}
cin in 0 {RADIO_LOAD}
cqp qp 0 {RADIO_LOAD}
cqn qn 0 {RADIO_LOAD}
ciq ip qp {RADIO_COUPLING}

* ---- the other readers of the tanks and the tail, as in sq_top, at rest ----------
xd2  vdd 0 vbp ip in qp qn d2p d2n d2s sq_div2
xqf  vdd 0 vbp ip in qp qn sense sq_quadflop
xpd  vdd 0 vbp ti tq pclk pd_clear pd_load bigger sq_peakdet
vpclk pclk 0 dc 0
vpdc pd_clear 0 dc 0
vpdl pd_load 0 dc 0

* ---- output buffer into the injection-stage load -------------------------------
vload vload 0 dc {vdd}
xout vdd 0 vbp ti tq out_p out_n sq_outbuf
xload out_p out_n vload 0 sq_injload

* ---- pulser, refclk from a kit inverter, probe on the sink ---------------------
{refclk_source(edges, width, vdd)}
xdrv drv 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_2
venb enb 0 {vdd * enable}
xen  enb 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
xpul vdd 0 refclk inj_en pti ptq sclk sq_pulser
{tail_hookup(form, enable, edges)}

* ---- detector on the tanks, its outputs into logic inputs ----------------------
xbbd vdd 0 vbp ip in qp qn sclk e_imq e_ipq e_i sq_bbd
xl1  e_imq 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_2
xl2  e_ipq 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_2
xl3  e_i   0 0 vdd vdd l3 sky130_fd_sc_hd__buf_2

{KICK}
.options method=trap
.control
set num_threads=1
option klu=0
tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}
let isink = i(vpti)
wrdata {name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) isink v(sclk) v(e_imq) v(e_ipq) v(e_i) v(out_p) v(out_n)
.endc
.end
"""


def run(folder, name, text, stop):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], stdout=log,
                                stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    waves = sqmeasure.read_wrdata(folder / f"{name}.txt", NAMES)
    if waves["time"][-1] < stop - 2 * STEP:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.3e} s")
    return waves


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _pair(time, value):
    time = sqmeasure._samples("time", time, 2)
    value = sqmeasure._samples("value", value, 2)
    if time.shape != value.shape:
        raise MeasureError("time and value must be equal arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def _window(t_from, t_to):
    t_from = sqmeasure._number("t_from", t_from)
    t_to = sqmeasure._number("t_to", t_to)
    if t_to <= t_from:
        raise MeasureError(f"empty window {t_from:g} to {t_to:g} s")
    return t_from, t_to


def _period(period):
    period = sqmeasure._number("period", period)
    if period <= 0:
        raise MeasureError(f"period {period:g} s is not positive")
    return period


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    period = _period(period)
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def zero_crossings(time, value):
    """Every zero crossing as (time, +1 rising or -1 falling), in time order."""
    rise = sqmeasure.crossings(time, value, 0.0, "rise")
    fall = sqmeasure.crossings(time, value, 0.0, "fall")
    times = np.concatenate([rise, fall])
    signs = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def nearest_crossing(time, value, instant):
    """The zero crossing of value nearest instant, as (time, +1 rising or -1 falling)."""
    instant = sqmeasure._number("instant", instant)
    times, signs = zero_crossings(time, value)
    if times.size == 0:
        raise MeasureError("no zero crossing")
    index = int(np.argmin(np.abs(times - instant)))
    return float(times[index]), int(signs[index])


def shift(reference, pulsed, t_from, t_to):
    """Mean delay of the pulsed run's rising crossings against the reference run's."""
    reference = sqmeasure._samples("reference", reference, 1)
    pulsed = sqmeasure._samples("pulsed", pulsed, 1)
    t_from, t_to = _window(t_from, t_to)
    ref = reference[(reference > t_from) & (reference < t_to)]
    if ref.size < 3:
        raise MeasureError("too few crossings in the shift window")
    nearest = np.array([pulsed[np.argmin(np.abs(pulsed - t))] for t in ref])
    return float(np.mean(nearest - ref))


def centroid(time, current, t_from, t_to):
    """Time centroid and charge of a positive current pulse inside a window."""
    time, current = _pair(time, current)
    t_from, t_to = _window(t_from, t_to)
    mask = (time > t_from) & (time < t_to)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("fewer than two samples in the pulse window")
    charge = np.trapezoid(current[mask], time[mask])
    if charge <= 0:
        raise MeasureError("no charge pulse found")
    return float(np.trapezoid(current[mask] * time[mask], time[mask]) / charge), float(charge)


def phase_before(rising, instant, period, span):
    """Time from the core's rising crossing, projected from those within span before instant."""
    rising = sqmeasure._samples("rising", rising, 1)
    instant = sqmeasure._number("instant", instant)
    period = _period(period)
    span = sqmeasure._number("span", span)
    near = rising[(rising < instant) & (rising >= instant - span)]
    if near.size == 0:
        raise MeasureError(f"no rising crossing within {span:g} s before {instant:g} s")
    offsets = instant - near
    first = offsets[-1] % period
    unwrapped = first + wrap(offsets % period - first, period)
    return float(np.mean(unwrapped))


def envelope(time, value, t_from, t_to, period):
    """Peak-to-peak of value in each period between t_from and t_to."""
    time, value = _pair(time, value)
    t_from, t_to = _window(t_from, t_to)
    period = _period(period)
    starts = np.arange(t_from, t_to - period, period)
    if starts.size == 0:
        raise MeasureError("window shorter than one period")
    swings = []
    for start in starts:
        inside = value[(time >= start) & (time < start + period)]
        if inside.size < 2:
            raise MeasureError(f"fewer than two samples in the period from {start:g} s")
        swings.append(np.ptp(inside))
    return np.array(swings)


def amplitude_dip(reference_swing, pulsed_swing):
    """Deepest drop of the pulsed swing below the reference, in percent (0 if none)."""
    reference_swing = sqmeasure._samples("reference_swing", reference_swing, 1)
    pulsed_swing = sqmeasure._samples("pulsed_swing", pulsed_swing, 1)
    size = min(reference_swing.size, pulsed_swing.size)
    if np.any(reference_swing[:size] <= 0):
        raise MeasureError("reference swing must be positive")
    return max(0.0, float(np.max(1 - pulsed_swing[:size] / reference_swing[:size])) * 100)


def sideband_dbc(time, error, carrier, t_from, period_ref, f_carrier):
    """Larger sideband of a disturbance repeated every reference period, against the carrier."""
    time, error = _pair(time, error)
    carrier = sqmeasure._number("carrier", carrier)
    if carrier <= 0:
        raise MeasureError("carrier amplitude must be positive")
    period_ref = _period(period_ref)
    t_from, _ = _window(t_from, t_from + period_ref)
    mask = (time >= t_from) & (time < t_from + period_ref)
    if np.count_nonzero(mask) < 4:
        raise MeasureError("too few samples in the reference period")
    t, e = time[mask], error[mask]
    levels = []
    for f in (f_carrier - 1 / period_ref, f_carrier + 1 / period_ref):
        c = np.trapezoid(e * np.exp(-2j * np.pi * f * t), t) / period_ref
        if abs(c) == 0:
            raise MeasureError("no disturbance at the sidebands")
        levels.append(20 * np.log10(abs(c) / (carrier / 2)))
    return max(levels)


def stable_zeros(tau, delay, period):
    """Upward zero crossings of delay against pulse time, wrapped over one period.

    A pulse that comes later in the core period must delay the core, so the zeros
    with a rising delay are the stable ones. Returns (tau, slope) pairs.
    """
    tau = sqmeasure._samples("tau", tau, 2)
    delay = sqmeasure._samples("delay", delay, 2)
    period = _period(period)
    if tau.shape != delay.shape:
        raise MeasureError("tau and delay must be equal arrays")
    if np.any(np.diff(tau) <= 0) or tau[-1] - tau[0] >= period:
        raise MeasureError("tau must increase within one period")
    wrap_tau = np.append(tau, tau[0] + period)
    wrap_delay = np.append(delay, delay[0])
    zeros = []
    for j in range(tau.size):
        a, b = wrap_delay[j], wrap_delay[j + 1]
        if a < 0 <= b:
            share = -a / (b - a)
            zero = wrap_tau[j] + share * (wrap_tau[j + 1] - wrap_tau[j])
            slope = (b - a) / (wrap_tau[j + 1] - wrap_tau[j])
            zeros.append((float(zero % period), float(slope)))
    return zeros


def lock_range_hz(delay, f0, fref):
    """Detuning that the smaller of the curve's two peaks can hold."""
    delay = sqmeasure._samples("delay", delay, 2)
    f0 = sqmeasure._number("f0", f0)
    fref = sqmeasure._number("fref", fref)
    peak = min(float(np.max(delay)), float(-np.min(delay)))
    if peak <= 0:
        raise MeasureError("the curve does not change sign")
    return peak * f0 * fref


def lock_range_beta_hz(beta, fref):
    """Lock range at the cores from beta: one pulse removes at most beta / 2 radians."""
    beta = sqmeasure._number("beta", beta)
    fref = sqmeasure._number("fref", fref)
    if beta <= 0 or fref <= 0:
        raise MeasureError("beta and fref must be positive")
    return beta * fref / (4 * np.pi)


def detuning_hz(beta, offset, f0, fref):
    """Detuning held by injection when the lock point sits offset from the stable zero."""
    return (sqmeasure._number("beta", beta) * sqmeasure._number("offset", offset)
            * sqmeasure._number("f0", f0) * sqmeasure._number("fref", fref))


def decision(time, value, instant, vdd):
    """Logic level of value at instant; a level between the rails is an error."""
    time, value = _pair(time, value)
    instant = sqmeasure._number("instant", instant)
    vdd = sqmeasure._number("vdd", vdd)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} s outside the run")
    level = float(np.interp(instant, time, value))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasureError(f"level {level:.3f} V at {instant:g} s is not a logic level")
    return int(level > vdd / 2)


def flip_bracket(tau, decisions, period, target, inverts=False):
    """The pair of neighbouring pulse times where decisions change, nearest target.

    tau is sorted within one period; the pair from the last point to the first
    wraps over the period, and inverts says that the decision changes sign over
    it (a pair of core signals over half a core period). Returns the indices
    (before, after).
    """
    tau = sqmeasure._samples("tau", tau, 2)
    decisions = sqmeasure._samples("decisions", decisions, 2)
    period = _period(period)
    target = sqmeasure._number("target", target)
    if tau.shape != decisions.shape:
        raise MeasureError("tau and decisions must be equal arrays")
    if np.any(np.diff(tau) <= 0) or tau[-1] - tau[0] >= period:
        raise MeasureError("tau must increase within one period")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    best = None
    for j in range(tau.size):
        k = (j + 1) % tau.size
        next_decision = 1 - decisions[k] if (k == 0 and inverts) else decisions[k]
        if decisions[j] == next_decision:
            continue
        after = tau[k] + (period if k == 0 else 0.0)
        distance = abs(float(wrap((tau[j] + after) / 2 - target, period)))
        if best is None or distance < best[0]:
            best = (distance, j, k)
    if best is None:
        raise MeasureError("the decision never changes over the period")
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Spur and envelope
# ------------------------------------------------------------------------------

ENVELOPE_POINTS = 16     # samples per carrier period of the demodulation grid


def complex_envelope(time, value, f_carrier, t_from, t_to):
    """Complex envelope of value at f_carrier on a uniform grid from t_from to t_to.

    The product with the carrier is averaged over exactly one carrier period, which
    removes the term at twice the carrier. Returns (grid, envelope), where value is
    close to Re(envelope exp(j 2 pi f_carrier t)).
    """
    time, value = _pair(time, value)
    f_carrier = sqmeasure._number("f_carrier", f_carrier)
    if f_carrier <= 0:
        raise MeasureError("carrier frequency must be positive")
    t_from, t_to = _window(t_from, t_to)
    step = 1 / (f_carrier * ENVELOPE_POINTS)
    lead = ENVELOPE_POINTS // 2
    start, stop = t_from - lead * step, t_to + lead * step
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s, with half a carrier period either "
                           f"side, lies outside the run")
    if np.max(np.diff(time)) > 4 * step:
        raise MeasureError("samples too sparse for the carrier")
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    mixed = 2 * np.interp(grid, time, value) * np.exp(-2j * np.pi * f_carrier * grid)
    kernel = np.ones(ENVELOPE_POINTS) / ENVELOPE_POINTS
    average = np.convolve(mixed, kernel, mode="valid")
    # a centred average of an even number of points sits half a step late
    centres = grid[:average.size] + (ENVELOPE_POINTS - 1) / 2 * step
    keep = (centres >= t_from) & (centres < t_to)
    if np.count_nonzero(keep) < 2 * ENVELOPE_POINTS:
        raise MeasureError("window shorter than two carrier periods")
    return centres[keep], average[keep]


def sideband_parts(grid, envelope, f_mod, periods):
    """Amplitude and phase parts of the sidebands at the carrier +- f_mod.

    The window is the last whole number periods of f_mod on the grid. The phase is
    taken without the straight line through its mean in each period, which is the
    frequency error of the lock and no part of the spur. Returns a dict of levels
    against the carrier in dB: amplitude, phase, lower and upper, plus the frequency
    error in Hz and the carrier amplitude.
    """
    grid = sqmeasure._samples("grid", grid, 4)
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.shape != grid.shape or not np.all(np.isfinite(envelope)):
        raise MeasureError("envelope must be finite and match the grid")
    f_mod = sqmeasure._number("f_mod", f_mod)
    if f_mod <= 0:
        raise MeasureError("modulation frequency must be positive")
    periods = int(sqmeasure._number("periods", periods))
    if periods < 1:
        raise MeasureError("at least one period is needed")
    length = periods / f_mod
    step = (grid[-1] - grid[0]) / (grid.size - 1)
    start = grid[-1] + step - length
    if start < grid[0] - step / 2:
        raise MeasureError(f"the run holds fewer than {periods} periods")
    mask = grid > start - step / 2
    t, z = grid[mask], envelope[mask]
    magnitude = np.abs(z)
    carrier = float(np.mean(magnitude))
    if carrier <= 0 or np.min(magnitude) < 0.1 * carrier:
        raise MeasureError("no carrier in the window")
    amplitude = magnitude / carrier - 1
    phase = np.unwrap(np.angle(z))
    slots = np.minimum(((t - start) * f_mod).astype(int), periods - 1)
    means = np.array([np.mean(phase[slots == k]) for k in range(periods)])
    centres = start + (np.arange(periods) + 0.5) / f_mod
    if periods > 1:
        slope, offset = np.polyfit(centres, means, 1)
    else:
        slope, offset = 0.0, means[0]
    phase = phase - (slope * t + offset)
    rotor = np.exp(-2j * np.pi * f_mod * t)
    part_a = np.mean(amplitude * rotor)
    part_p = np.mean(phase * rotor)

    def db(value):
        return float(20 * np.log10(max(abs(value), 1e-12)))

    return dict(amplitude=db(part_a), phase=db(part_p), upper=db(part_a + 1j * part_p),
                lower=db(np.conj(part_a) + 1j * np.conj(part_p)),
                freq_error=float(slope / (2 * np.pi)), carrier=carrier)


def extrema(time, value):
    """Times of the maxima and minima of value, refined by a parabola through three samples.

    Returns (times, signs), +1 for a maximum, in time order.
    """
    time, value = _pair(time, value)
    if time.size < 3:
        raise MeasureError("fewer than three samples")
    left, middle, right = value[:-2], value[1:-1], value[2:]
    peak = (middle > left) & (middle >= right)
    dip = (middle < left) & (middle <= right)
    index = np.nonzero(peak | dip)[0] + 1
    times, signs = [], []
    for k in index:
        t0, t1, t2 = time[k - 1], time[k], time[k + 1]
        v0, v1, v2 = value[k - 1], value[k], value[k + 1]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        times.append(-b / (2 * a) if a != 0 else t1)
        signs.append(1 if peak[k - 1] else -1)
    return np.array(times), np.array(signs, dtype=int)


def nearest_peak(time, value, instant, span, period):
    """Peak of value nearest instant, projected from the peaks within span before it.

    value has period period and is undisturbed before instant. Each peak of one sign in
    the span is carried forward by whole periods to the one nearest instant, and the
    projections are averaged. Returns (time, +1 for a maximum or -1 for a minimum).
    """
    instant = sqmeasure._number("instant", instant)
    span = sqmeasure._number("span", span)
    period = _period(period)
    times, signs = extrema(time, value)
    best = None
    for sign in (1, -1):
        near = times[(signs == sign) & (times < instant) & (times >= instant - span)]
        if near.size == 0:
            raise MeasureError(f"no {'maximum' if sign > 0 else 'minimum'} within {span:g} s "
                               f"before {instant:g} s")
        projected = near + np.round((instant - near) / period) * period
        first = projected[-1]
        estimate = float(first + np.mean(wrap(projected - first, period)))
        if best is None or abs(estimate - instant) < abs(best[0] - instant):
            best = (estimate, sign)
    return best


def amplitude_step(grid, envelope, instant, before, after):
    """Largest change of the envelope's magnitude within after of instant, in percent.

    The reference is its mean over before ahead of instant.
    """
    grid = sqmeasure._samples("grid", grid, 4)
    magnitude = np.abs(np.asarray(envelope, dtype=complex))
    if magnitude.shape != grid.shape or not np.all(np.isfinite(magnitude)):
        raise MeasureError("envelope must be finite and match the grid")
    instant = sqmeasure._number("instant", instant)
    ahead = (grid >= instant - before) & (grid < instant)
    behind = (grid >= instant) & (grid < instant + after)
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(behind) < 2:
        raise MeasureError("too few envelope samples around the pulse")
    level = float(np.mean(magnitude[ahead]))
    if level <= 0:
        raise MeasureError("no envelope before the pulse")
    change = magnitude[behind] / level - 1
    return float(change[np.argmax(np.abs(change))] * 100)


def quadrature_deg(i_rising, q_rising, period):
    """Mean delay of Q's rising crossings after I's, in degrees of the core period."""
    i_rising = sqmeasure._samples("i_rising", i_rising, 2)
    q_rising = sqmeasure._samples("q_rising", q_rising, 2)
    period = _period(period)
    delays = []
    for edge in i_rising:
        later = q_rising[q_rising >= edge]
        if later.size:
            delays.append((later[0] - edge) % period)
    if not delays:
        raise MeasureError("no Q crossing after an I crossing")
    delays = np.array(delays)
    first = delays[0]
    return float((first + np.mean(wrap(delays - first, period))) / period * 360 % 360)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def pulsed_point(folder, name, edge, reference, vdd, stop):
    """One pulse on the free-running core: pulse time, charge, sample time and decisions.

    reference is a run with the same refclk edge and inj_en low, or None when only
    the sample and the decisions are wanted.
    """
    waves = run(folder, name, deck(name, 1, [edge], None, stop, vdd), stop)
    t = waves["time"]
    point = dict(waves=waves, edge=edge)
    if reference is not None:
        # the switch drain capacitance carries tail current in both runs: take the difference
        pulse = waves["isink"] - np.interp(t, reference["time"], reference["isink"])
        point["centre"], point["charge"] = centroid(t, pulse, edge, edge + 1e-9)
    sample = sqmeasure.crossings(t, waves["sclk"], vdd / 2, "rise")
    sample = sample[sample > edge]
    if sample.size == 0:
        raise BenchError(f"{name}: no sclk edge")
    point["sample"] = float(sample[0])
    for key in ("e_imq", "e_ipq", "e_i"):
        point[key] = decision(t, waves[key], point["sample"] + HOLD, vdd)
    return point


def held_lock(folder, name, vdd, first, ref_period, edge_to_centre, period, half):
    """Steady lock at one reference period: lock points, pulse against the tail peak, spur parts.

    The first pulse lands where the lock is expected, the run settles for the pulses
    ahead of the spur window, and the window is the last SPUR_PERIODS periods.
    """
    edges = first + np.arange(HOLD_PULSES) * ref_period
    window_to = edges[-1] + 0.6 * ref_period
    window_from = window_to - SPUR_PERIODS * ref_period
    stop = window_to + 0.5e-9
    waves = run(folder, name, deck(name, 1, edges, 0.5 * ref_period, stop, vdd), stop)
    t = waves["time"]
    core_i = waves["ip"] - waves["in"]
    tail = waves["ti"] - waves["tq"]
    out = waves["out_p"] - waves["out_n"]
    rising = sqmeasure.crossings(t, core_i, 0.0, "rise")
    centres = edges + edge_to_centre
    measured = centres[centres > window_from]

    # every reference period of the window holds RATIO core periods
    for start in measured[:-1]:
        count = np.count_nonzero((rising >= start) & (rising < start + ref_period))
        if count != RATIO:
            raise BenchError(f"{name}: {count} core periods in the reference period from "
                             f"{start * 1e9:.2f} ns, so the cores are not locked")

    taus = np.array([phase_before(rising, centre, period, 2e-9) for centre in centres])
    peaks = [nearest_peak(t, tail, centre, 1.5e-9, half) for centre in measured]
    to_peak = np.array([centre - peak for centre, (peak, _) in zip(measured, peaks)])
    carrier = 2 * RATIO / ref_period
    grid_tail, env_tail = complex_envelope(t, tail, carrier, window_from, window_to)
    grid_out, env_out = complex_envelope(t, out, carrier, window_from, window_to)
    tail_step = np.mean([amplitude_step(grid_tail, env_tail, c, 1e-9, 1.5e-9) for c in measured])
    out_step = np.mean([amplitude_step(grid_out, env_out, c, 1e-9, 1.5e-9) for c in measured])
    spur = sideband_parts(grid_out, env_out, 1 / ref_period, SPUR_PERIODS)
    spur_tail = sideband_parts(grid_tail, env_tail, 1 / ref_period, SPUR_PERIODS)
    samples = sqmeasure.crossings(t, waves["sclk"], vdd / 2, "rise")
    last_sample = samples[samples > edges[-1]]
    if last_sample.size == 0:
        raise BenchError(f"{name}: no sclk edge after the last pulse")
    return dict(waves=waves, edges=edges, taus=taus, to_peak=to_peak,
                peak_sign=peaks[-1][1], tail_step=float(tail_step), out_step=float(out_step),
                spur=spur, spur_tail=spur_tail, sample=float(last_sample[0]),
                out_vppd=2 * spur["carrier"])


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    SETUP["form"] = pulse_form()
    SETUP["outbuf"] = outbuf_netlist()
    SETUP_CODES["band"], SETUP_CODES["code"] = preset(env("SIGNOFF_CORNER"))

    # free run: core period, quadrature, sense and the phase at the pulse times
    stop_long = SETTLE + AFTER + 2e-9
    free = run(folder, "free", deck("free", 0, [], None, stop_long, vdd), stop_long)
    t = free["time"]
    core_i = free["ip"] - free["in"]
    core_q = free["qp"] - free["qn"]
    rises = sqmeasure.crossings(t, core_i, 0.0, "rise")
    late = rises[rises > SETTLE - 5e-9]
    if late.size < 10:
        raise BenchError("core I does not oscillate in the free run")
    period = float(np.mean(np.diff(late)))
    f0 = 1 / period
    anchor = float(late[np.argmin(np.abs(late - SETTLE))])
    q_rise = sqmeasure.crossings(t, core_q, 0.0, "rise")
    quadrature = quadrature_deg(late, q_rise[q_rise > SETTLE - 5e-9], period)
    if min(abs(quadrature - 90), abs(quadrature - 270)) > QUADRATURE_SPAN:
        raise BenchError(f"the cores are not in quadrature: Q rises {quadrature:.1f} degrees "
                         f"after I in the free run")
    q_lead = quadrature > 180
    selected = "e_imq" if q_lead else "e_ipq"
    q_sign = -1 if q_lead else 1
    half = period / 2

    # clocked free run: sq_bbd loads the tanks differently while sclk is high, so the
    # free-running frequency that the reference must match is taken with sclk running
    clock_edges = SETTLE + np.arange(4) * RATIO * period
    stop_clock = clock_edges[-1] + 0.5e-9
    clocked = run(folder, "clocked", deck("clocked", 0, clock_edges, 0.5 * RATIO * period, stop_clock, vdd),
                  stop_clock)
    clock_rise = sqmeasure.crossings(clocked["time"], clocked["ip"] - clocked["in"], 0.0, "rise")
    clock_rise = clock_rise[(clock_rise > clock_edges[1]) & (clock_rise < clock_edges[-1])]
    if clock_rise.size < RATIO:
        raise BenchError("too few core cycles in the clocked run")
    f0_clocked = (clock_rise.size - 1) / (clock_rise[-1] - clock_rise[0])
    fref = f0_clocked / RATIO
    ref_period = 1 / fref

    # sweep: one pulse per run over one 2 f0 period, each against a run without charge
    edges = anchor + np.arange(POINTS) * half / POINTS - EDGE_TO_CENTRE
    rows = []
    for k, edge in enumerate(edges):
        reference = run(folder, f"ref{k:02d}", deck(f"ref{k:02d}", 0, [edge], None, stop_long, vdd), stop_long)
        point = pulsed_point(folder, f"pul{k:02d}", edge, reference, vdd, stop_long)
        waves, centre = point["waves"], point["centre"]
        tr, tp = reference["time"], waves["time"]
        ir = reference["ip"] - reference["in"]
        ipl = waves["ip"] - waves["in"]
        ref_rise = sqmeasure.crossings(tr, ir, 0.0, "rise")
        pul_rise = sqmeasure.crossings(tp, ipl, 0.0, "rise")
        tau = phase_before(ref_rise, centre, period, 2e-9)
        delay = shift(ref_rise, pul_rise, centre + SHIFT_FROM, centre + SHIFT_TO)
        early = shift(ref_rise, pul_rise, centre + 2e-9, centre + 4e-9)
        dip = amplitude_dip(envelope(tr, ir, centre - 1e-9, centre + 5e-9, period),
                            envelope(tp, ipl, centre - 1e-9, centre + 5e-9, period))
        pull = sqmeasure.frequency(tr, ir, centre + 2e-9) - f0
        rows.append(dict(point=point, reference=reference, tau=tau % half, delay=delay, early=early,
                         dip=dip, pull=pull))
    rows.sort(key=lambda row: row["tau"])
    tau = np.array([row["tau"] for row in rows])
    delay = np.array([row["delay"] for row in rows])
    edge_to_centre = float(np.mean([row["point"]["centre"] - row["point"]["edge"] for row in rows]))
    charge = float(np.mean([row["point"]["charge"] for row in rows]))
    # core frequency after the pulse with sclk as the reference run clocks it, against the free run
    sclk_pull = float(np.mean([row["pull"] for row in rows]))

    zeros = stable_zeros(tau, delay, half)
    if len(zeros) != 1:
        raise BenchError(f"{len(zeros)} stable zeros over one 2 f0 period, expected one")
    tau0, beta = zeros[0]
    lockrange = lock_range_hz(delay, f0, fref) / 1e6
    lockrange_beta = lock_range_beta_hz(beta, fref) / 1e6

    # stable zero against the zero crossings of I, Q, I-Q, I+Q and TI-TQ, and the
    # TI-TQ peak (free run)
    tail_free = free["ti"] - free["tq"]
    signals = {"i": core_i, "q": core_q, "imq": core_i - core_q, "ipq": core_i + core_q,
               "tail": tail_free}
    offsets = {}
    for name, value in signals.items():
        crossing, sign = nearest_crossing(t, value, anchor + tau0)
        offsets[name] = ((crossing - anchor - tau0) * 1e12, sign)
    zero_peak, zero_peak_sign = nearest_peak(t, tail_free, anchor + tau0, 1.5e-9, half)
    zero_to_peak = anchor + tau0 - zero_peak

    # amplitude dip and direct disturbance at the pulse nearest the stable zero
    nearest_row = rows[int(np.argmin(np.abs(wrap(tau - tau0, half))))]
    dip = nearest_row["dip"]
    pulsed = nearest_row["point"]["waves"]
    reference = nearest_row["reference"]
    centre = nearest_row["point"]["centre"]
    tail_ref = reference["ti"] - reference["tq"]
    tail_pul = pulsed["ti"] - pulsed["tq"]
    tail_rise_ref = sqmeasure.crossings(reference["time"], tail_ref, 0.0, "rise")
    tail_rise_pul = sqmeasure.crossings(pulsed["time"], tail_pul, 0.0, "rise")
    tail_shift = shift(tail_rise_ref, tail_rise_pul, centre + SHIFT_FROM, centre + SHIFT_TO)
    grid = np.arange(centre - 0.5e-9, centre - 0.5e-9 + ref_period, STEP / 2)
    aligned = np.interp(grid - np.where(grid > centre, tail_shift, 0.0), reference["time"], tail_ref)
    error = np.interp(grid, pulsed["time"], tail_pul) - aligned
    window = (reference["time"] > centre - 3e-9) & (reference["time"] < centre)
    carrier = float(np.ptp(tail_ref[window])) / 2
    disturb = sideband_dbc(grid, error, carrier, grid[0], ref_period, 2 * f0)

    # flip of the selected pair nearest the stable zero, bisected in edge time; the
    # pair changes sign over half a core period, so the wrap inverts its decision
    decisions = np.array([row["point"][selected] for row in rows])
    before, after = flip_bracket(tau, decisions, half, tau0, inverts=True)
    low, high = rows[before], rows[after]
    wrapped = half if after == 0 else 0.0
    ends = [(low["point"]["edge"], low["point"], low["tau"]),
            (high["point"]["edge"] + wrapped, high["point"], high["tau"] + wrapped)]
    stop_short = ends[1][0] + edge_to_centre + HOLD + 0.5e-9
    for step in range(BISECTIONS):
        edge = (ends[0][0] + ends[1][0]) / 2
        point = pulsed_point(folder, f"bis{step}", edge, None, vdd, stop_short)
        point_tau = ends[0][2] + (edge - ends[0][0])
        slot = 0 if point[selected] == ends[0][1][selected] else 1
        ends[slot] = (edge, point, point_tau)
    tau_flip = float((ends[0][2] + ends[1][2]) / 2)
    apertures = []
    for _, point, _ in ends:
        waves = point["waves"]
        pair = (waves["ip"] - waves["in"]) + q_sign * (waves["qp"] - waves["qn"])
        crossing, _ = nearest_crossing(waves["time"], pair, point["sample"] + APERTURE_GUESS)
        apertures.append(crossing - point["sample"])
    aperture = float(np.mean(apertures))

    # early is asserted when the selected output equals e_i and must mean a core
    # ahead of the pulse, which is the larger pulse time
    early_low = int(ends[0][1][selected] == ends[0][1]["e_i"])
    early_high = int(ends[1][1][selected] == ends[1][1]["e_i"])
    polarity_ok = int(early_low == 0 and early_high == 1)
    null_offset = float(wrap(tau0 - tau_flip, half))
    null_detuning = detuning_hz(beta, null_offset, f0, fref)

    # steady lock at zero detuning, from the stable zero
    zero_lock = held_lock(folder, "lock_zero", vdd, anchor + tau0 - edge_to_centre, ref_period,
                          edge_to_centre, period, half)
    lock_tau = [float(tau0 + wrap(value - tau0, half)) for value in zero_lock["taus"]]
    lock_drift = lock_tau[-1] - lock_tau[-2]
    lock = zero_lock["waves"]
    lock_pair = (lock["ip"] - lock["in"]) + q_sign * (lock["qp"] - lock["qn"])
    lock_crossing, _ = nearest_crossing(lock["time"], lock_pair, zero_lock["sample"] + aperture)
    lock_offset = float(wrap(lock_tau[-1] - tau_flip, half))
    null_offset_aperture = zero_lock["sample"] + aperture - lock_crossing
    sclk_to_centre = zero_lock["sample"] - (zero_lock["edges"][-1] + edge_to_centre)

    # steady lock at the detuning that holds the pulse on the detector null, which is
    # where the tracking loop holds it
    hold_detuning = -null_detuning
    hold_period = RATIO / (f0_clocked - hold_detuning)
    null_lock = held_lock(folder, "lock_null", vdd, anchor + tau_flip - edge_to_centre, hold_period,
                          edge_to_centre, period, half)
    hold_tau = [float(tau_flip + wrap(value - tau_flip, half)) for value in null_lock["taus"]]

    # optional placements of the lock point against the stable zero, for choosing the
    # detector's null (INJECTION_PLACEMENTS_PS, a comma-separated list)
    placements = []
    for k, offset in enumerate(placement_offsets()):
        detuning = detuning_hz(beta, offset, f0, fref)
        place_period = RATIO / (f0_clocked - detuning)
        result = held_lock(folder, f"place{k}", vdd, anchor + tau0 + offset - edge_to_centre,
                           place_period, edge_to_centre, period, half)
        place_tau = float(tau0 + wrap(result["taus"][-1] - tau0, half))
        placements.append((offset, detuning, place_tau, result))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    def spur_lines(prefix, result):
        spur, tail_spur = result["spur"], result["spur_tail"]
        print(f"{prefix}_spur_dbc = {max(spur['lower'], spur['upper']):.1f}")
        print(f"{prefix}_spur_lower_dbc = {spur['lower']:.1f}")
        print(f"{prefix}_spur_upper_dbc = {spur['upper']:.1f}")
        print(f"{prefix}_spur_phase_dbc = {spur['phase']:.1f}")
        print(f"{prefix}_spur_amplitude_dbc = {spur['amplitude']:.1f}")
        print(f"{prefix}_tail_spur_phase_dbc = {tail_spur['phase']:.1f}")
        print(f"{prefix}_tail_spur_amplitude_dbc = {tail_spur['amplitude']:.1f}")
        print(f"{prefix}_freq_error_khz = {spur['freq_error'] / 1e3:.1f}")
        print(f"{prefix}_pulse_to_peak_ps = {float(np.mean(result['to_peak'])) * 1e12:.2f}")
        print(f"{prefix}_pulse_to_peak_deg = {float(np.mean(result['to_peak'])) * 2 * f0 * 360:.1f}")
        print(f"{prefix}_peak_sign = {result['peak_sign']}")
        print(f"{prefix}_tail_amp_step_pct = {result['tail_step']:.2f}")
        print(f"{prefix}_out_amp_step_pct = {result['out_step']:.2f}")
        print(f"{prefix}_out_vppd = {result['out_vppd'] * 1e3:.0f}")

    print(f"ideal_pulse = {int(SETUP['form'] == 'ideal')}")
    print(f"band = {SETUP_CODES['band']}")
    print(f"dac_code = {SETUP_CODES['code']}")
    if SETUP["outbuf"] is not None:
        print(f"note: sq_outbuf from {SETUP['outbuf']}, not a cell of this bench")
    print("phase-transfer curve (pulse centre after I rising, core I delay after one reference period)")
    print(f"{'tau_ps':>8} {'delay_ps':>9} {'delay_3ns_ps':>13} {'charge_pc':>10} {'dip_pct':>8} "
          f"{'e_imq':>6} {'e_ipq':>6} {'e_i':>4}")
    for row in rows:
        point = row["point"]
        print(f"{row['tau'] * 1e12:8.1f} {row['delay'] * 1e12:9.3f} {row['early'] * 1e12:13.3f} "
              f"{point['charge'] * 1e12:10.3f} {row['dip']:8.2f} "
              f"{point['e_imq']:6d} {point['e_ipq']:6d} {point['e_i']:4d}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"f0_clocked_ghz = {f0_clocked / 1e9:.5f}")
    print(f"sclk_high_pull_khz = {sclk_pull / 1e3:.1f}")
    print(f"fref_mhz = {fref / 1e6:.4f}")
    print(f"quadrature_deg = {quadrature:.1f}")
    print(f"q_leads_i = {int(q_lead)}")
    print(f"charge_pc = {charge * 1e12:.3f}")
    print(f"edge_to_centre_ps = {edge_to_centre * 1e12:.1f}")
    print(f"stable_zero_ps = {tau0 * 1e12:.1f}")
    for name in signals:
        value, sign = offsets[name]
        print(f"zero_to_{name}_ps = {value:.1f}")
        print(f"zero_{name}_edge = {sign}")
    print(f"zero_to_tail_peak_ps = {zero_to_peak * 1e12:.2f}")
    print(f"zero_to_tail_peak_deg = {zero_to_peak * 2 * f0 * 360:.1f}")
    print(f"zero_tail_peak_sign = {zero_peak_sign}")
    print(f"beta = {beta:.4f}")
    print(f"lockrange_mhz = {lockrange:.3f}")
    print(f"lockrange_beta_mhz = {lockrange_beta:.3f}")
    print(f"amp_dip_pct = {dip:.2f}")
    print(f"disturb_dbc = {disturb:.1f}")
    print(f"flip_tau_ps = {tau_flip * 1e12:.2f}")
    print(f"flip_resolution_ps = {abs(ends[1][2] - ends[0][2]) * 1e12:.2f}")
    print(f"sample_aperture_ps = {aperture * 1e12:.1f}")
    print(f"sclk_to_centre_ps = {sclk_to_centre * 1e12:.1f}")
    print(f"early_polarity_ok = {polarity_ok}")
    print(f"null_offset_ps = {null_offset * 1e12:.2f}")
    print(f"null_detuning_khz = {null_detuning / 1e3:.1f}")
    print(f"lock_tau_ps = {lock_tau[-1] * 1e12:.2f}")
    print(f"lock_drift_ps = {lock_drift * 1e12:.2f}")
    print(f"lock_offset_ps = {lock_offset * 1e12:.2f}")
    print(f"null_offset_aperture_ps = {null_offset_aperture * 1e12:.2f}")
    spur_lines("zero", zero_lock)
    print(f"hold_detuning_khz = {hold_detuning / 1e3:.1f}")
    print(f"hold_fref_mhz = {1 / hold_period / 1e6:.4f}")
    print(f"hold_tau_ps = {hold_tau[-1] * 1e12:.2f}")
    print(f"hold_drift_ps = {(hold_tau[-1] - hold_tau[-2]) * 1e12:.2f}")
    print(f"hold_offset_ps = {float(wrap(hold_tau[-1] - tau_flip, half)) * 1e12:.2f}")
    spur_lines("hold", null_lock)
    for k, (offset, detuning, place_tau, result) in enumerate(placements):
        print(f"place{k}_offset_ps = {offset * 1e12:.2f}")
        print(f"place{k}_detuning_khz = {detuning / 1e3:.1f}")
        print(f"place{k}_tau_ps = {place_tau * 1e12:.2f}")
        spur_lines(f"place{k}", result)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
