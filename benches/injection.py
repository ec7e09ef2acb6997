# ------------------------------------------------------------------------------
# injection.py: phase-transfer curve and detector null of the injection
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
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
SETTLE = 16e-9           # free run before the first pulse, at least
SETTLE_TOLERANCE = 0.5e-12   # of the tail's crossing after core I's, for a settled run
FREE_STOP = 36e-9        # free runs, long enough for a tail that settles by 25 ns
CLOCKED_FROM = 18e-9     # first sample clock edge of the clocked run, which has three
SAVE_FROM = SETTLE - 4e-9
RATIO = 20               # core periods per reference period
KICK = 12e-3             # start kick, about 1 pC into each tank
KICK_WIDTH = 80e-12
RADIO_LOAD = "75f"       # on each tank node
RADIO_COUPLING = "10f"   # between the I and Q tanks
QUADRATURE_SPAN = 25.0   # degrees from 90 or 270 that still count as quadrature
EDGE_TO_CENTRE = 370e-12 # refclk edge to pulse centre, first guess until a run measures it

# Phase-transfer runs: one pulse a run, read against the free run of the same trim code
# from the cores' crossings just before the pulse and about one reference period after it.
# Several pulses in one run were tried and given up, because at some trim codes a pulse
# leaves the I-Q phase relaxing for longer than the spacing, which moved the next
# pulse's delay by up to 0.6 ps.
SHIFT_BEFORE = (-1.0e-9, -0.15e-9)
SHIFT_AFTER = (7.0e-9, 9.0e-9)
PROBE_WIDTH = 3e-9       # refclk high time
# The curve repeats every half core period within 0.01 ps (a pulse sees the tail at 2 f0), so
# the coarse pulses cover half a period and the fit takes harmonics of 2 f0.
COARSE = 6               # pulses over half a core period at the preset trim code
HARMONICS = 2            # of 2 f0, in the fit of the coarse curve
NEAR_PROBE = 1.5e-12     # probes either side of an estimate inside a bracket
FAR_PROBE = 2.5e-12      # probes either side of an estimate outside any bracket
WIDE_PROBE = 4.5e-12     # first probes either side of the coarse fit's estimate
RESOLUTION = 10e-12      # widest bracket read as a zero
ROUNDS = 4               # bracket rounds at most
TRIM_CODES = (0, 1, 2, 3)
TRIM_PRESET = 1          # the logic's reset code, which the loop presets

# Detector null: one pulse with the sample clock every reference period, refclk high for
# half of it as in the loop, decisions read HOLD after sclk rises; LEAD_IN edges with inj_en
# low come first. The sample-delay trim misfires on refclk's falling edge when refclk is high
# for 2 to 5 ns or its edges come 4 to 8 ns apart, and its sclk delay settles over about five
# edges, so the scans keep the loop's edge rate and start after a lead-in.
LEAD_IN = 2

# The first scan of each sense runs at code 0, where the sample comes earliest, over null
# offsets of FIRST_SHIFT +- FIRST_HALF at both lock points
FIRST_CODE = 0
FIRST_SLOTS = 10
FIRST_SHIFT = 0.0
FIRST_HALF = 45e-12
HOLD = 1e-9
APERTURE_GUESS = 110e-12 # sclk to effective sample, only to pick the crossing

HOLD_PULSES = 8          # pulses of the steady lock
SPUR_PERIODS = 5         # reference periods of the spur window, at the end of that run

# Sample-delay trim: every run at SD_BASE but the null's scans, each a run of SCAN_SLOTS
# pulses over the predicted null +- SCAN_HALF, widened once when it holds no flip
SD_BASE = 32
SD_TOP = 63
SD_STEP_GUESS = 1.4e-12  # sclk delay a code, only to place the scans
SD_SPAN = 12             # spread of the two fine scans in each sense
SCAN_SLOTS = 10
SCAN_HALF = 9e-12
SCAN_WIDEN = 2
WIDE_HALF = 22.5e-12
SLIP = 20e-12            # a slot this far from the scan's median miss is left out of its line
HOLD_REACH = 0.8         # share of the lock range that the steady lock may be held at

# Null against temperature at tt: the null at the trimmed code and the lock point again with
# .temp changed, against the corner's own runs
TEMPERATURES = {"tt": 85.0}
WORKERS = min(os.cpu_count() or 1, 4)
CPU_BUDGET = 600.0       # s a corner, the injection row of the CPU table

# Ideal pulse for the diagnostic form (INJECTION_PULSE=ideal): a balanced trapezoid
# drawn from TI into TQ by a bench source, while the pulser works into copies of the
# tail voltages, so that its sample clock and timing stay as they are.
IDEAL_CHARGE = 0.2e-12
IDEAL_RISE = 20e-12
IDEAL_FLAT = 40e-12

# Band and DAC code at each corner: the loop bench's presets, which its search reaches from
# SEARCH_START (clean-clone CI run at 9923b7c, trim code 1); the transistor sq_dac drives vtune
PRESETS = {
    "tt":      (12, 63),
    "ss_hot":  (0,  66),
    "ff_cold": (28, 49),
}
SETUP = {"form": "pulser", "outbuf": None, "band": None, "code": None, "temp": None}

NAMES = ["ip", "in", "qp", "qn", "ti", "tq", "isink", "sclk", "e_imq", "e_ipq", "e_i",
         "out_p", "out_n"]


def pulse_form():
    form = os.environ.get("INJECTION_PULSE", "pulser")
    if form not in ("pulser", "ideal"):
        raise BenchError(f"INJECTION_PULSE={form!r}: expected pulser or ideal")
    return form


def placement_offsets():
    """Held offsets from the stable zero in s, from INJECTION_PLACEMENTS_PS.

    An offset is read as a null offset, positive when it holds the cores slow.
    """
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


def survey_points():
    """Band and DAC code pairs of a free-running survey, from INJECTION_SURVEY ("14:39,15:64")."""
    text = os.environ.get("INJECTION_SURVEY", "").strip()
    if not text:
        return []
    points = []
    for word in text.split(","):
        try:
            band, code = (int(part) for part in word.split(":"))
        except ValueError as error:
            raise BenchError(f"INJECTION_SURVEY={text!r}: expected band:code pairs") from error
        band_bits(band)
        if not 0 <= code <= 127:
            raise BenchError(f"INJECTION_SURVEY={text!r}: DAC code {code} is not a 7-bit code")
        points.append((band, code))
    return points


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


def trim_bits(trim):
    """Tail trim levels t0 (LSB) and t1."""
    if not isinstance(trim, int) or not 0 <= trim <= 3:
        raise BenchError(f"trim {trim!r} is not a 2-bit code")
    return [trim & 1, trim >> 1]


def header_temperature(text):
    """Temperature in C of the corner's header, from its last .temp line."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, flags=re.M | re.I)
    if not found:
        raise BenchError("the corner's header sets no temperature")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise BenchError(f"the header's temperature {found[-1]!r} is not a number") from error
    if not -60 <= value <= 175:
        raise BenchError(f"the header's temperature {value:g} C is out of range")
    return value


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


def kick_lines(fref, mirrored=False):
    """Start kick: a short charge into each tank, core Q a quarter period after core I, or
    three quarters after it when mirrored, which starts the cores in the other sense.

    An .ic on the tank nodes fights the coils in the operating point, which at ff_cold then
    fell back to a transient operating point of more than five CPU minutes a run.
    """
    quarter = 1 / (RATIO * fref) / 4
    delay = 3 * quarter if mirrored else quarter
    return (f"ikick_i in ip pulse(0 {KICK} 0 20p 20p {KICK_WIDTH} 1)\n"
            f"ikick_q qn qp pulse(0 {KICK} {delay:.4e} 20p 20p {KICK_WIDTH} 1)")


def sd_bits(code):
    """Sample-delay levels sd0 (LSB) to sd5."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= SD_TOP:
        raise BenchError(f"sample-delay code {code!r} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(6)]


def deck(name, trim, enable, edges, width, stop, vdd, clocked=True, sd=SD_BASE, mirrored=False,
         temp=None, enable_from=None):
    """QVCO with the pulser on its tail, sq_bbd on its tanks and sq_outbuf into its load.

    Without clocked, sq_bbd's clock pin is held low, so the comparators load the tanks
    alike in every run and a pulsed run can be read against the free run. temp, when given,
    replaces the corner's temperature, and enable_from, when given, holds inj_en low until
    then.
    """
    form, outbuf = SETUP["form"], SETUP["outbuf"]
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(band_bits(SETUP["band"])))
    trims = "\n".join(f"vt{k} t{k} 0 {vdd * bit}" for k, bit in enumerate(trim_bits(trim)))
    codes = "\n".join(f"vd{k} d{k} 0 {vdd * ((SETUP['code'] >> k) & 1)}" for k in range(7))
    delays = "\n".join(f"vsd{k} sdr{k} 0 {vdd * bit}\nxsd{k} sdr{k} 0 0 vdd vdd sd{k} "
                       f"sky130_fd_sc_hd__buf_2" for k, bit in enumerate(sd_bits(sd)))
    outbuf_line = f".include {outbuf}" if outbuf else ""
    clock = "sclk" if clocked else "0"
    # a second .temp after the header's overrides it
    temp_line = f".temp {temp:g}" if temp is not None else ""
    if enable_from is None:
        enable_line = f"venb enb 0 {vdd * enable}"
    else:
        enable_line = (f"venb enb 0 pwl(0 0 {enable_from:.6e} 0 {enable_from + 60e-12:.6e} "
                       f"{vdd * enable})")
    return f"""injection bench {name}
.include {env('SIGNOFF_HEADER')}
{temp_line}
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
{enable_line}
xen  enb 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
{delays}
xpul vdd 0 vbp refclk inj_en sd0 sd1 sd2 sd3 sd4 sd5 pti ptq sclk sq_pulser
{tail_hookup(form, enable, edges)}

* ---- detector on the tanks, its outputs into logic inputs ----------------------
xbbd vdd 0 vbp ip in qp qn {clock} e_imq e_ipq e_i sq_bbd
xl1  e_imq 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_2
xl2  e_ipq 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_2
xl3  e_i   0 0 vdd vdd l3 sky130_fd_sc_hd__buf_2

{kick_lines(float(env('SIGNOFF_FREF')), mirrored)}
* noopiter: the kit's res_xhigh_po body source overflows in the operating point's first
* Newton step at some sample-delay codes, which gmin stepping alone never meets
.options method=trap noopiter
.control
set num_threads=1
option klu=0
tran {STEP:.0e} {stop:.6e} {SAVE_FROM:.6e} {STEP:.0e}
let isink = i(vpti)
wrdata {name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) isink v(sclk) v(e_imq) v(e_ipq) v(e_i) v(out_p) v(out_n)
.endc
.end
"""


def run_failed(log, status, stop):
    """Whether an ngspice run failed, from its log and exit status.

    ngspice can give up on the very last step of a run (at ff_cold: time = stop, step
    1e-23), after which its data is whole, so such a run is not a failure.
    """
    last = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    ended = last is not None and float(last.group(1)) >= stop - STEP
    if re.search(r"simulation interrupted", log, flags=re.I) or (last is not None and not ended):
        return True
    return not ended and (status != 0 or re.search(r"^\s*Error", log, flags=re.M) is not None)


def simulate(folder, name, text, stop):
    """One ngspice run in a folder of its own; returns its waves and CPU seconds."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    deck_path = place / f"{name}.sp"
    deck_path.write_text(text)
    log_path = place / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], stdout=log,
                                   stderr=subprocess.STDOUT, cwd=place)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    if run_failed(log_path.read_text(errors="replace"), status, stop):
        raise BenchError(f"ngspice failed on {deck_path.name}; see {log_path}")
    waves = sqmeasure.read_wrdata(place / f"{name}.txt", NAMES)
    if waves["time"][-1] < stop - 2 * STEP:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.3e} s")
    return waves, cpu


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


# ------------------------------------------------------------------------------
# Lock points and trim steps
# ------------------------------------------------------------------------------

def crossing_differences(reference, pulsed):
    """Reference crossings inside the pulsed run, each with the nearest pulsed crossing less it.

    Both hold crossings of one kind (one signal, one direction). A difference beyond a
    quarter of the crossings' spacing means that the runs have lost track of each other.
    """
    reference = sqmeasure._samples("reference", reference, 2)
    pulsed = sqmeasure._samples("pulsed", pulsed, 2)
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(pulsed) <= 0):
        raise MeasureError("crossings must increase")
    spacing = float(np.median(np.diff(reference)))
    reference = reference[(reference > pulsed[0] - spacing / 4) & (reference < pulsed[-1] + spacing / 4)]
    if reference.size < 2:
        raise MeasureError("the runs share fewer than two crossings")
    index = np.clip(np.searchsorted(pulsed, reference), 1, pulsed.size - 1)
    left, right = pulsed[index - 1], pulsed[index]
    nearest = np.where(reference - left < right - reference, left, right)
    difference = nearest - reference
    if np.any(np.abs(difference) > spacing / 4):
        raise MeasureError("a pulsed crossing lies more than a quarter period from its reference")
    return reference, difference


def slot_delays(times, differences, centres, before=SHIFT_BEFORE, after=SHIFT_AFTER):
    """Delay that each pulse adds to the cores, the mean difference after it less before it.

    times and differences come from crossing_differences, any number of kinds joined;
    before and after are windows relative to each pulse centre.
    """
    times = sqmeasure._samples("times", times, 2)
    differences = sqmeasure._samples("differences", differences, 2)
    if times.shape != differences.shape:
        raise MeasureError("times and differences must be equal arrays")
    centres = sqmeasure._samples("centres", centres, 1)
    delays = []
    for centre in centres:
        levels = []
        for start, stop in (before, after):
            inside = differences[(times >= centre + start) & (times < centre + stop)]
            if inside.size < 3:
                raise MeasureError(f"{inside.size} crossings from {start * 1e9:g} to "
                                   f"{stop * 1e9:g} ns around the pulse at {centre:g} s")
            levels.append(float(np.mean(inside)))
        delays.append(levels[1] - levels[0])
    return np.array(delays)


def _fourier_basis(tau, period, harmonics):
    angle = 2 * np.pi * np.asarray(tau, dtype=float) / period
    columns = [np.ones_like(angle)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    return np.column_stack(columns)


def fourier_fit(tau, delay, period, harmonics):
    """Mean and harmonics of 1 / period fitted to a curve over one period, least squares."""
    tau = sqmeasure._samples("tau", tau, 1)
    delay = sqmeasure._samples("delay", delay, 1)
    period = _period(period)
    if tau.shape != delay.shape:
        raise MeasureError("tau and delay must be equal arrays")
    if not isinstance(harmonics, int) or harmonics < 1:
        raise MeasureError(f"harmonics {harmonics!r} must be a positive integer")
    if tau.size < 2 * harmonics + 2:
        raise MeasureError(f"{tau.size} points cannot fit {harmonics} harmonics")
    phase = np.sort(2 * np.pi * (tau % period) / period)
    gaps = np.diff(np.append(phase, phase[0] + 2 * np.pi))
    if gaps.max() > 2 * np.pi / (harmonics + 1):
        raise MeasureError(f"the points leave {np.degrees(gaps.max()):.0f} degrees of the "
                           f"period unsampled")
    coefficients, *_ = np.linalg.lstsq(_fourier_basis(tau, period, harmonics), delay, rcond=None)
    return coefficients


def fourier_curve(coefficients, tau, period):
    """A curve from fourier_fit at tau."""
    coefficients = sqmeasure._samples("coefficients", coefficients, 3)
    harmonics = (coefficients.size - 1) // 2
    return _fourier_basis(tau, _period(period), harmonics) @ coefficients


def lock_points(tau, delay, period):
    """The two stable zeros of a curve over one core period, as (tau, slope) in tau order."""
    zeros = stable_zeros(tau, delay, period)
    if len(zeros) != 2:
        raise MeasureError(f"{len(zeros)} stable zeros over one core period, expected two")
    return sorted(zeros)


def bracket_step(tau, delay, estimate, slope, period, near=NEAR_PROBE, far=FAR_PROBE):
    """One step of the search for the stable zero near estimate.

    The points are taken within a fifth of the period of estimate. With a rising pair
    of neighbours around a zero, the zero is interpolated in the pair nearest estimate,
    its width is the pair's spacing and the probes lie near either side of it inside the
    pair. Without one, the zero is extrapolated from the point of smallest delay along
    slope, the width is None and the probes lie far either side. Returns
    (zero, width, probes), zero within [0, period).
    """
    tau = sqmeasure._samples("tau", tau, 1)
    delay = sqmeasure._samples("delay", delay, 1)
    if tau.shape != delay.shape:
        raise MeasureError("tau and delay must be equal arrays")
    period = _period(period)
    estimate = sqmeasure._number("estimate", estimate)
    slope = sqmeasure._number("slope", slope)
    if slope <= 0:
        raise MeasureError(f"slope {slope:g} of a stable zero must be positive")
    near_tau = estimate + wrap(tau - estimate, period)
    keep = np.abs(near_tau - estimate) < period / 5
    if not np.any(keep):
        raise MeasureError(f"no point within a fifth of the period of {estimate:g} s")
    order = np.argsort(near_tau[keep])
    u, d = near_tau[keep][order], delay[keep][order]
    best = None
    for j in range(u.size - 1):
        if d[j] < 0 <= d[j + 1] and u[j + 1] > u[j]:
            zero = u[j] + (u[j + 1] - u[j]) * -d[j] / (d[j + 1] - d[j])
            if best is None or abs(zero - estimate) < abs(best[0] - estimate):
                best = (zero, u[j], u[j + 1])
    if best is None:
        k = int(np.argmin(np.abs(d)))
        zero = u[k] - d[k] / slope
        return float(zero % period), None, [float(zero - far), float(zero + far)]
    zero, low, high = best
    probes = [max(zero - near, (low + zero) / 2), min(zero + near, (zero + high) / 2)]
    return float(zero % period), float(high - low), [float(p) for p in probes]


def largest_step(values):
    """Largest change between neighbouring trim codes, as (step, lower code)."""
    values = sqmeasure._samples("values", values, 2)
    steps = np.abs(np.diff(values))
    lower = int(np.argmax(steps))
    return float(steps[lower]), lower


def secant_slope(tau, delay, zero, period):
    """Slope of the curve between the pulses either side of zero."""
    tau = sqmeasure._samples("tau", tau, 2)
    delay = sqmeasure._samples("delay", delay, 2)
    if tau.shape != delay.shape:
        raise MeasureError("tau and delay must be equal arrays")
    zero = sqmeasure._number("zero", zero)
    near = zero + wrap(tau - zero, period)
    below, above = near <= zero, near > zero
    if not np.any(below) or not np.any(above):
        raise MeasureError(f"no pulse on each side of {zero:g} s")
    low = int(np.flatnonzero(below)[np.argmax(near[below])])
    high = int(np.flatnonzero(above)[np.argmin(near[above])])
    return float((delay[high] - delay[low]) / (near[high] - near[low]))


def settle_time(i_rising, tail_rising, period, start, stop, tolerance):
    """Start of the first window of four core periods from which the tail's rising
    crossing keeps within tolerance of its place after core I's in the run's last window."""
    i_rising = sqmeasure._samples("i_rising", i_rising, 2)
    tail_rising = sqmeasure._samples("tail_rising", tail_rising, 2)
    period = _period(period)
    window = 4 * period
    starts = np.arange(sqmeasure._number("start", start), sqmeasure._number("stop", stop) - window,
                       window)
    if starts.size < 2:
        raise MeasureError("the run holds fewer than two windows after its start")
    places = []
    for begin in starts:
        tails = tail_rising[(tail_rising >= begin) & (tail_rising < begin + window)]
        index = np.searchsorted(i_rising, tails) - 1
        if tails.size == 0 or np.any(index < 0):
            raise MeasureError(f"no tail crossing after a core I crossing from {begin:g} s")
        offsets = (tails - i_rising[index]) % (period / 2)
        places.append(offsets[0] + np.mean(wrap(offsets - offsets[0], period / 2)))
    away = np.abs(wrap(np.array(places) - places[-1], period / 2)) > sqmeasure._number(
        "tolerance", tolerance)
    if not np.any(away):
        return float(starts[0])
    return float(starts[np.flatnonzero(away)[-1] + 1])


def centre_at(tau, centres, zero, period):
    """Edge-to-centre delay at zero, interpolated between the pulses either side of it."""
    tau = sqmeasure._samples("tau", tau, 2)
    centres = sqmeasure._samples("centres", centres, 2)
    if tau.shape != centres.shape:
        raise MeasureError("tau and centres must be equal arrays")
    zero = sqmeasure._number("zero", zero)
    near = zero + wrap(tau - zero, period)
    order = np.argsort(near)
    if not near[order][0] <= zero <= near[order][-1]:
        raise MeasureError(f"no pulse on each side of {zero:g} s")
    return float(np.interp(zero, near[order], centres[order]))


def neighbours(codes):
    """Runs of consecutive codes, each of two or more."""
    runs, run = [], []
    for code in sorted(codes):
        if run and code != run[-1] + 1:
            runs.append(run)
            run = []
        run.append(code)
    runs.append(run)
    return [run for run in runs if len(run) > 1]


def after_edge(tau, edge_to_centre, period):
    """Core I's rising crossing after the reference edge, for a pulse centre tau after it."""
    tau = sqmeasure._number("tau", tau)
    edge_to_centre = sqmeasure._number("edge_to_centre", edge_to_centre)
    return float((edge_to_centre - tau) % _period(period))


def null_offset(lock, null, period):
    """Null less lock point, both as core I's rising crossing after the reference edge.

    Held on the null, core I crosses later after the edge than at the lock point when
    the offset is positive, so the pulses must advance the cores, which are then slow
    (below 20 fref). period is the range over which the two are compared.
    """
    lock = sqmeasure._number("lock", lock)
    null = sqmeasure._number("null", null)
    return float(wrap(null - lock, period))


# ------------------------------------------------------------------------------
# Null against the sample delay and the temperature
# ------------------------------------------------------------------------------

def scan_frames(centre, half_width, count, period):
    """Frames of a null scan, evenly over centre +- half_width, folded into [0, period)."""
    centre = sqmeasure._number("centre", centre)
    half_width = sqmeasure._number("half_width", half_width)
    period = _period(period)
    if half_width <= 0 or not isinstance(count, int) or count < 2:
        raise MeasureError("a scan needs a positive width and at least two slots")
    return np.linspace(centre - half_width, centre + half_width, count) % period


def window_flip(frames, decisions, period, target):
    """The change of decision nearest target among frames of one window, which never wraps.

    Returns (null, width, low, high): the middle of the two neighbouring frames that differ,
    folded into [0, period), their spacing, and their indices in frames.
    """
    frames = sqmeasure._samples("frames", frames, 2)
    decisions = sqmeasure._samples("decisions", decisions, 2)
    period = _period(period)
    target = sqmeasure._number("target", target)
    if frames.shape != decisions.shape:
        raise MeasureError("frames and decisions must be equal arrays")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    near = target + wrap(frames - target, period)
    order = np.argsort(near)
    near, decisions = near[order], decisions[order]
    if np.any(np.diff(near) <= 0):
        raise MeasureError("two slots of the scan share a frame")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 0:
        raise MeasureError("the decision never changes over the scan")
    middles = (near[changes] + near[changes + 1]) / 2
    k = int(changes[np.argmin(np.abs(middles - target))])
    return (float(((near[k] + near[k + 1]) / 2) % period), float(near[k + 1] - near[k]),
            int(order[k]), int(order[k + 1]))


def null_line(codes, offsets):
    """Least-squares line of the null offset against the sample-delay code.

    Returns (slope a code, offset at code 0).
    """
    codes = sqmeasure._samples("codes", codes, 2)
    offsets = sqmeasure._samples("offsets", offsets, 2)
    if codes.shape != offsets.shape:
        raise MeasureError("codes and offsets must be equal arrays")
    if np.unique(codes).size < 2:
        raise MeasureError("the null needs two different codes")
    slope, intercept = np.polyfit(codes, offsets, 1)
    if abs(slope) < 1e-15:
        raise MeasureError("the null moves under 0.001 ps a code")
    return float(slope), float(intercept)


def trim_code(codes, offsets, top=SD_TOP):
    """Sample-delay code nearest the one that puts the null on the lock point.

    The offset left at that code is carried along the line's slope from the measured code
    nearest it. Returns (code, offset left, whether the line's zero lies within the codes).
    """
    slope, intercept = null_line(codes, offsets)
    codes = np.asarray(codes, dtype=float)
    ideal = -intercept / slope
    code = int(np.clip(np.round(ideal), 0, top))
    nearest = int(np.argmin(np.abs(codes - code)))
    left = float(offsets[nearest] + slope * (code - codes[nearest]))
    return code, left, bool(-0.5 <= ideal <= top + 0.5)


def temperature_slope(temperatures, values):
    """Change of a figure from the colder to the hotter of two temperatures, and per degree."""
    temperatures = sqmeasure._samples("temperatures", temperatures, 2)
    values = sqmeasure._samples("values", values, 2)
    if temperatures.size != 2 or values.size != 2:
        raise MeasureError("exactly two temperatures and two values are needed")
    if temperatures[0] == temperatures[1]:
        raise MeasureError("the two temperatures must differ")
    order = np.argsort(temperatures)
    move = float(values[order[1]] - values[order[0]])
    return move, move / float(temperatures[order[1]] - temperatures[order[0]])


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

RUNS = {"count": 0, "cpu": 0.0}


def run_all(pool, folder, jobs):
    """Runs {name: (deck text, stop)} side by side, longest first; returns {name: waves}."""
    order = sorted(jobs, key=lambda name: -jobs[name][1])
    futures = {name: pool.submit(simulate, str(folder), name, *jobs[name]) for name in order}
    results = {}
    for name, future in futures.items():
        results[name], cpu = future.result()
        RUNS["count"] += 1
        RUNS["cpu"] += cpu
    return results


def core_crossings(waves):
    """Zero crossings of core I and core Q by kind."""
    t = waves["time"]
    kinds = {}
    for core, value in (("i", waves["ip"] - waves["in"]), ("q", waves["qp"] - waves["qn"])):
        for edge in ("rise", "fall"):
            kinds[f"{core}_{edge}"] = sqmeasure.crossings(t, value, 0.0, edge)
    return kinds


def free_core(waves, label):
    """Settling time, period, quadrature and crossings of the cores running free in one
    setting. A pulse must come no earlier than the settling time, and its run must end
    before the free run does."""
    kinds = core_crossings(waves)
    rising = kinds["i_rise"]
    if rising[rising > SETTLE].size < 10:
        raise BenchError(f"core I does not oscillate in the free run {label}")
    period = float(np.mean(np.diff(rising[rising > SETTLE])))
    tail = sqmeasure.crossings(waves["time"], waves["ti"] - waves["tq"], 0.0, "rise")
    settle = settle_time(rising, tail, period, SETTLE, waves["time"][-1], SETTLE_TOLERANCE)
    latest = FREE_STOP - 1e-9 - SHIFT_AFTER[1] - 0.5e-9
    if settle > latest:
        raise BenchError(f"the tail in the free run {label} has not settled by {latest * 1e9:.1f} ns")
    late = rising[rising > settle]
    period = float(np.mean(np.diff(late)))
    quadrature = quadrature_deg(late, kinds["q_rise"][kinds["q_rise"] > settle], period)
    if min(abs(quadrature - 90), abs(quadrature - 270)) > QUADRATURE_SPAN:
        raise BenchError(f"the cores are not in quadrature in the free run {label}: Q rises "
                         f"{quadrature:.1f} degrees after I in the free run")
    return dict(waves=waves, kinds=kinds, rising=rising, period=period, quadrature=quadrature,
                settle=settle, anchor=float(late[0]))


def probe_edge(rising, target, edge_to_centre, start):
    """refclk edge that puts a pulse target after core I's rising crossing, just after start."""
    crossing = rising[rising + target > start][0]
    return float(crossing + target - edge_to_centre)


def setting(trim=TRIM_PRESET, mirrored=False, temp=None):
    """Trim code, kick and temperature of a free run and of every run read against it."""
    return dict(trim=trim, mirrored=mirrored, temp=temp)


def setting_deck(name, where, enable, edges, width, stop, vdd, clocked=True, sd=SD_BASE,
                 enable_from=None):
    return deck(name, where["trim"], enable, edges, width, stop, vdd, clocked=clocked, sd=sd,
                mirrored=where["mirrored"], temp=where["temp"], enable_from=enable_from)


def probe_job(name, where, edge, edge_to_centre, vdd):
    """Deck and stop of a run with one pulse, read against the free run of its setting."""
    stop = edge + edge_to_centre + SHIFT_AFTER[1] + 0.3e-9
    return setting_deck(name, where, 1, [edge], PROBE_WIDTH, stop, vdd, clocked=False), stop


def null_edges(rising, period, frames, spacing, edge_to_centre, start, predict=None):
    """refclk edges that core I's rising crossing follows by frames[k].

    Pulse k sits near start + k spacing on the free run's crossing there, carried on by
    whole periods past the end of that run; predict, when given, is the delay that a
    pulse at a given frame adds, which moves the later ones.
    """
    edges, added = [], 0.0
    for k, frame in enumerate(frames):
        slot = start + k * spacing
        wanted = slot + frame - edge_to_centre
        nearest = rising[np.argmin(np.abs(rising - wanted))]
        crossing = nearest + period * np.round((wanted - nearest) / period)
        edges.append(crossing + added - frame)
        if predict is not None:
            added += predict(frame)
    return np.array(edges)


def null_slots(waves, edges, edge_to_centre, period, vdd, slot):
    """Core I's crossing after each edge, from the crossings just before its pulse, and
    the detector's decisions on its sample clock."""
    t = waves["time"]
    rising = sqmeasure.crossings(t, waves["ip"] - waves["in"], 0.0, "rise")
    samples = sqmeasure.crossings(t, waves["sclk"], vdd / 2, "rise")
    rows = []
    for edge in edges:
        tau = phase_before(rising, edge + edge_to_centre, period, 1.2e-9)
        after = samples[samples > edge]
        if after.size == 0 or after[0] > edge + slot / 2:
            raise BenchError(f"no sclk edge after the refclk edge at {edge:g} s")
        row = dict(frame=after_edge(tau, edge_to_centre, period), sample=float(after[0]))
        for key in ("e_imq", "e_ipq", "e_i"):
            row[key] = decision(t, waves[key], row["sample"] + HOLD, vdd)
        rows.append(row)
    return rows


def read_probe(free, waves, edge):
    """Pulse centre after the edge, charge, time after core I's rising crossing, and the
    delay that the pulse adds against the free run."""
    t = waves["time"]
    pulse = waves["isink"] - np.interp(t, free["waves"]["time"], free["waves"]["isink"])
    baseline = float(np.mean(pulse[(t >= edge - 0.5e-9) & (t < edge)]))
    centre, charge = centroid(t, pulse - baseline, edge, edge + 1e-9)
    kinds = core_crossings(waves)
    tau = phase_before(kinds["i_rise"], centre, free["period"], 1.2e-9) % free["period"]
    pairs = [crossing_differences(free["kinds"][kind], kinds[kind]) for kind in kinds]
    delay = slot_delays(np.concatenate([pair[0] for pair in pairs]),
                        np.concatenate([pair[1] for pair in pairs]), [centre])[0]
    return dict(tau=float(tau), delay=float(delay), centre=float(centre - edge), at=float(centre),
                charge=float(charge), waves=waves)


def centre_near(search, target, coarse_taus, coarse_centres, period):
    """Edge-to-centre delay expected for a pulse at target: that of the search's nearest
    pulse, or the coarse curve's at target before the search has one."""
    if search["taus"]:
        distance = np.abs(wrap(np.array(search["taus"]) - target, period))
        return float(search["centres"][int(np.argmin(distance))])
    return float(np.interp(target, coarse_taus, coarse_centres, period=period))


def null_job(name, edges, edge_to_centre, vdd, where, slot, sd=SD_BASE):
    """Deck and stop of a run of the detector null, sq_bbd on the sample clock, LEAD_IN
    edges without injection ahead of the measured ones."""
    stop = edges[-1] + edge_to_centre + HOLD + 1e-9
    lead = edges[0] - slot * np.arange(LEAD_IN, 0, -1)
    return setting_deck(name, where, 1, np.concatenate([lead, edges]), slot / 2, stop, vdd,
                        sd=sd, enable_from=edges[0] - slot / 2), stop


def held_lock_job(name, vdd, first, ref_period, sd=SD_BASE):
    """Deck of a steady lock at one reference period, its stop and its edges."""
    edges = first + np.arange(HOLD_PULSES) * ref_period
    stop = edges[-1] + 0.6 * ref_period + 0.5e-9
    return (deck(name, TRIM_PRESET, 1, edges, 0.5 * ref_period, stop, vdd, sd=sd), stop), edges


def held_lock(name, waves, edges, ref_period, edge_to_centre, period, half, vdd):
    """Lock points, pulse against the tail peak and spur parts of a steady lock.

    The first pulse lands where the lock is expected, the run settles for the pulses
    ahead of the spur window, and the window is the last SPUR_PERIODS periods.
    """
    window_to = edges[-1] + 0.6 * ref_period
    window_from = window_to - SPUR_PERIODS * ref_period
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


def direct_disturbance(free, probe, ref_period, f0):
    """Amplitude dip of core I and sidebands of the tail's disturbance by one pulse.

    The tail of the free run is shifted by the cores' delay before and after the pulse,
    and the difference is taken as zero from the end of the pulse's shift window on.
    """
    period = free["period"]
    waves, centre = probe["waves"], probe["at"]
    tf, tp = free["waves"]["time"], waves["time"]
    tail_free = free["waves"]["ti"] - free["waves"]["tq"]
    tail_pulsed = waves["ti"] - waves["tq"]
    free_i = free["waves"]["ip"] - free["waves"]["in"]
    pulsed_i = waves["ip"] - waves["in"]
    dip = amplitude_dip(envelope(tf, free_i, centre - 1e-9, centre + 5e-9, period),
                        envelope(tp, pulsed_i, centre - 1e-9, centre + 5e-9, period))
    tail_free_rise = sqmeasure.crossings(tf, tail_free, 0.0, "rise")
    tail_pulsed_rise = sqmeasure.crossings(tp, tail_pulsed, 0.0, "rise")
    times, differences = crossing_differences(tail_free_rise, tail_pulsed_rise)
    before = differences[(times >= centre + SHIFT_BEFORE[0]) & (times < centre + SHIFT_BEFORE[1])]
    after = differences[(times >= centre + SHIFT_AFTER[0]) & (times < centre + SHIFT_AFTER[1])]
    if before.size == 0 or after.size == 0:
        raise BenchError("no tail crossing in a shift window of the direct disturbance")
    grid = np.arange(centre - 0.5e-9, centre - 0.5e-9 + ref_period, STEP / 2)
    shifted = np.where(grid < centre, np.mean(before), np.mean(after))
    error = np.interp(grid, tp, tail_pulsed) - np.interp(grid - shifted, tf, tail_free)
    error[grid > centre + SHIFT_AFTER[1]] = 0.0
    window = (tf > centre - 3e-9) & (tf < centre)
    carrier = float(np.ptp(tail_free[window])) / 2
    return dip, sideband_dbc(grid, error, carrier, grid[0], ref_period, 2 * f0)


def lock_row(free, search, edge_to_centre):
    """Lock point of a search as core I's crossing after the edge, its distance from the
    TI-TQ peak of the free run and its slope; the edge-to-centre delay is that of the pulses
    either side of the zero, or of the search's own pulses while it has no bracket."""
    period = free["period"]
    try:
        centre = centre_at(search["taus"], search["centres"], search["zero"], period)
    except MeasureError:
        centre = float(np.mean(search["centres"])) if search["centres"] else edge_to_centre
    tail = free["waves"]["ti"] - free["waves"]["tq"]
    instant = free["anchor"] + 10 * period + search["zero"]
    peak, sign = nearest_peak(free["waves"]["time"], tail, instant, 1.5e-9, period / 2)
    try:
        beta = secant_slope(search["taus"], search["delays"], search["zero"], period)
    except MeasureError:
        beta = search["slope"]
    return dict(tau=search["zero"], width=search["width"], centre=centre,
                lock=after_edge(search["zero"], centre, period), to_peak=instant - peak,
                peak_sign=sign, f0=1 / period, settle=free["settle"], beta=beta)


def measure(pool, folder, vdd, hot):
    """Every run of the bench; returns the figures for printing."""
    fref_guess = float(env("SIGNOFF_FREF"))

    # ------------------------------------------------------------------------------
    # free runs and the reference frequency
    # ------------------------------------------------------------------------------

    # every trim code in the sense that the kick gives, the preset trim code with the mirrored
    # kick and at the hot temperature, and a clocked run for the reference frequency
    settings = {f"k{trim}": setting(trim) for trim in TRIM_CODES}
    settings["o1"] = setting(mirrored=True)
    if hot is not None:
        settings["hot"] = setting(temp=hot)
    jobs = {f"free_{key}": (setting_deck(f"free_{key}", where, 0, [], None, FREE_STOP, vdd,
                                         clocked=False), FREE_STOP)
            for key, where in settings.items()}
    clock_edges = CLOCKED_FROM + np.arange(3) / fref_guess
    stop = clock_edges[-1] + 0.5e-9
    jobs["clocked"] = (deck("clocked", TRIM_PRESET, 0, clock_edges, 0.5 / fref_guess, stop, vdd),
                       stop)
    results = run_all(pool, folder, jobs)
    free, lost = {}, {}
    for key, where in settings.items():
        try:
            free[key] = free_core(results[f"free_{key}"], key)
        except BenchError as error:
            if not key.startswith("k") or key == "k1":
                raise
            lost[where["trim"]] = str(error)
    codes = [trim for trim in TRIM_CODES if f"k{trim}" in free]
    base = free["k1"]
    period = base["period"]
    half = period / 2
    f0 = 1 / period

    # quadrature senses: 1 when Q leads I, which selects I-Q
    sense = int(base["quadrature"] > 180)
    senses = {sense: "k1", 1 - sense: "o1"}
    for key in [key for key in ("o1", "hot") if key in free]:
        wanted = 1 - sense if key == "o1" else sense
        if int(free[key]["quadrature"] > 180) != wanted:
            raise BenchError(f"the free run {key} started the cores in sense "
                             f"{1 - wanted}, not {wanted}")
    selected = {1: "e_imq", 0: "e_ipq"}
    pair_sign = {1: -1, 0: 1}

    def clocked_f0(clocked):
        """Core frequency between the second and last edges of a clocked run."""
        rise = sqmeasure.crossings(clocked["time"], clocked["ip"] - clocked["in"], 0.0, "rise")
        rise = rise[(rise > clock_edges[1]) & (rise < clock_edges[-1])]
        if rise.size < RATIO:
            raise BenchError("too few core cycles in a clocked run")
        return (rise.size - 1) / (rise[-1] - rise[0])

    f0_clocked = clocked_f0(results["clocked"])
    fref = f0_clocked / RATIO
    ref_period = 1 / fref
    # delay that one sample clock adds to the cores, from the clocked run's frequency
    sclk_step = RATIO * (1 / f0_clocked - 1 / f0)

    # ------------------------------------------------------------------------------
    # coarse curve over half a core period
    # ------------------------------------------------------------------------------

    targets = (np.arange(COARSE) + 0.5) * half / COARSE
    jobs, coarse_edges = {}, []
    for k, target in enumerate(targets):
        edge = probe_edge(base["rising"], target, EDGE_TO_CENTRE, base["settle"])
        jobs[f"coarse{k}"] = probe_job(f"coarse{k}", settings["k1"], edge, EDGE_TO_CENTRE, vdd)
        coarse_edges.append(edge)
    results = run_all(pool, folder, jobs)
    coarse = [read_probe(base, results[f"coarse{k}"], edge) for k, edge in enumerate(coarse_edges)]
    coarse_taus = np.array([probe["tau"] for probe in coarse])
    coarse_delays = np.array([probe["delay"] for probe in coarse])
    coarse_centres = [probe["centre"] for probe in coarse]
    centre_preset = float(np.mean(coarse_centres))
    fit = fourier_fit(coarse_taus % half, coarse_delays, half, HARMONICS)
    grid = np.arange(1024) * period / 1024
    curve = fourier_curve(fit, grid, half)
    fitted = lock_points(grid, curve, period)
    lockrange = lock_range_hz(curve, f0, fref) / 1e6

    def predict(frame):
        """Delay that a pulse at a frame adds to the cores, sample clock included."""
        return float(fourier_curve(fit, [centre_preset - frame], half)[0]) + sclk_step

    # ------------------------------------------------------------------------------
    # stable zeros, bracketed and narrowed
    # ------------------------------------------------------------------------------

    searches = {}

    def start_search(key, index, estimate, slope, spread):
        searches[(key, index)] = dict(taus=[], delays=[], centres=[], estimate=estimate,
                                      slope=slope, zero=estimate, width=None, rounds=0,
                                      probes=[estimate - spread, estimate + spread])

    def done(search):
        return search["width"] is not None and search["width"] <= RESOLUTION

    def search_jobs(tag):
        jobs, plans = {}, {}
        for (key, index), search in searches.items():
            if done(search) or search["rounds"] >= ROUNDS:
                continue
            core = free[key]
            for j, probe in enumerate(search["probes"]):
                target = float(probe % core["period"])
                centre = centre_near(search, target, coarse_taus, coarse_centres, core["period"])
                edge = probe_edge(core["rising"], target, centre, core["settle"])
                name = f"probe_{key}{'ab'[index]}_{tag}_{j}"
                jobs[name] = probe_job(name, settings[key], edge, centre, vdd)
                plans[name] = ((key, index), edge)
            search["rounds"] += 1
        return jobs, plans

    def search_update(results, plans):
        for name, ((key, index), edge) in plans.items():
            probe = read_probe(free[key], results[name], edge)
            search = searches[(key, index)]
            search["taus"].append(probe["tau"])
            search["delays"].append(probe["delay"])
            search["centres"].append(probe["centre"])
        for key, index in {plan[0] for plan in plans.values()}:
            search = searches[(key, index)]
            zero, width, probes = bracket_step(search["taus"], search["delays"],
                                               search["estimate"], search["slope"],
                                               free[key]["period"])
            search.update(zero=zero, width=width, probes=probes, estimate=zero)

    def row_of(key, index):
        return lock_row(free[key], searches[(key, index)], centre_preset)

    # ------------------------------------------------------------------------------
    # detector null scans: pulses placed by core I's crossing after the edge
    # ------------------------------------------------------------------------------

    pending = {}
    slot = ref_period
    # each scan's pulses land off their frames by a line in the slot index that the curve and
    # sclk_step miss (13 to 32 ps over 16 slots at tt at code 0), so every scan corrects the
    # next of its free run by the line that it measured
    drift = {}

    def scan_job(name, key, side, code, centres, width, slots, corrected=True):
        """A run of the null in one sense at one code, slots pulses around each centre."""
        core = free[key]
        frames = np.concatenate([scan_frames(centre, width, slots, core["period"])
                                 for centre in centres])
        line = drift.get(key, drift.get(senses[side], (0.0, 0.0))) if corrected else (0.0, 0.0)
        placed = frames - (line[0] + line[1] * np.arange(frames.size))
        start = max(core["settle"], LEAD_IN * slot + 1e-9)
        edges = null_edges(core["rising"], core["period"], placed, slot, centre_preset, start,
                           predict)
        pending[name] = dict(key=key, side=side, code=code, centres=list(centres), width=width,
                             slots=slots, edges=edges, frames=frames, line=line)
        return null_job(name, edges, centre_preset, vdd, settings[key], slot, sd=code)

    def read_scan(name, waves):
        """The flip nearest each centre of a scan, or the plan when one holds none."""
        plan = pending.pop(name)
        core_period = free[plan["key"]]["period"]
        rows = null_slots(waves, plan["edges"], centre_preset, core_period, vdd, slot)
        # a slot that slipped far (170 ps at ss_hot) would bend the line, so it is left out
        misses = wrap(np.array([row["frame"] for row in rows]) - plan["frames"], core_period)
        index = np.arange(misses.size)
        keep = np.abs(misses - np.median(misses)) < SLIP
        if np.count_nonzero(keep) >= 3:
            slope, offset = np.polyfit(index[keep], misses[keep], 1)
            drift[plan["key"]] = (plan["line"][0] + offset, plan["line"][1] + slope)
        found = []
        for k, centre in enumerate(plan["centres"]):
            group = rows[k * plan["slots"]:(k + 1) * plan["slots"]]
            frames = np.array([row["frame"] for row in group])
            decisions = np.array([row[selected[plan["side"]]] for row in group])
            try:
                null, width, low, high = window_flip(frames, decisions, core_period, centre)
            except MeasureError:
                return plan
            if width > 3 * 2 * plan["width"] / (plan["slots"] - 1):
                return plan
            for row in group:
                row["waves"] = waves
            found.append(dict(null=null, width=width, low=group[low], high=group[high], run=name))
        return dict(plan, found=found)

    # first round: both lock points bracketed and the first scan of each sense
    for index, (zero, slope) in enumerate(fitted):
        start_search("k1", index, zero, slope, WIDE_PROBE)
    jobs, plans = search_jobs("r0")
    first_frames = [after_edge(zero, centre_preset, period) + FIRST_SHIFT for zero, _ in fitted]
    for side, key in senses.items():
        name = f"scan{side}_sd{FIRST_CODE}"
        jobs[name] = scan_job(name, key, side, FIRST_CODE, first_frames, FIRST_HALF, FIRST_SLOTS)
    results = run_all(pool, folder, jobs)
    search_update(results, plans)
    first, again = {}, []
    for side in senses:
        found = read_scan(f"scan{side}_sd{FIRST_CODE}", results[f"scan{side}_sd{FIRST_CODE}"])
        if "found" in found:
            first[side] = found["found"]
        else:
            again.append(side)

    # the worse lock point of the preset is the one of the other sense, the hot run, the
    # null's trim and the steady lock
    worse = max((0, 1), key=lambda index: abs(row_of("k1", index)["to_peak"]))
    preset_zero = searches[("k1", worse)]
    scans = {side: {} for side in senses}
    for trim in codes:
        if trim != TRIM_PRESET:
            start_search(f"k{trim}", 0, searches[("k1", 0)]["zero"],
                         searches[("k1", 0)]["slope"], FAR_PROBE)
    start_search("o1", worse, preset_zero["zero"], preset_zero["slope"], FAR_PROBE)
    if hot is not None:
        start_search("hot", worse, preset_zero["zero"], preset_zero["slope"], WIDE_PROBE)

    def scan_codes(side, lock):
        """The code that the first scan predicts for the lock point, and a second one at
        least SD_SPAN from it."""
        offset = null_offset(lock, first[side][worse]["null"], period)
        target = int(np.clip(np.round(FIRST_CODE - offset / SD_STEP_GUESS), 0, SD_TOP))
        spread = target - SD_SPAN if target >= SD_SPAN else target + SD_SPAN
        return target, spread

    def guess(side, code):
        return first[side][worse]["null"] + SD_STEP_GUESS * (code - FIRST_CODE)

    def plan_scans(side, key, lock):
        jobs = {}
        for code in scan_codes(side, lock):
            name = f"fine{side}_sd{code}"
            jobs[name] = scan_job(name, key, side, code, [guess(side, code)], SCAN_HALF,
                                  SCAN_SLOTS)
        return jobs

    def keep_scans(results):
        missed = []
        for name in [name for name in results if name in pending]:
            found = read_scan(name, results[name])
            if "found" not in found:
                missed.append(found)
            elif found["key"] == "hot":
                hot_scan.update(found["found"][0], code=found["code"])
            else:
                scans[found["side"]][found["code"]] = found["found"][0]
        return missed

    # second round: the trim codes, the other sense and the hot run bracketed, and a first
    # scan that missed run again on its own drift
    hot_scan = {}
    jobs, plans = search_jobs("r1")
    for side in again:
        name = f"again{side}_sd{FIRST_CODE}"
        jobs[name] = scan_job(name, senses[side], side, FIRST_CODE, first_frames, FIRST_HALF,
                              FIRST_SLOTS)
    results = run_all(pool, folder, jobs)
    search_update(results, plans)
    for side in again:
        found = read_scan(f"again{side}_sd{FIRST_CODE}", results[f"again{side}_sd{FIRST_CODE}"])
        if "found" not in found:
            raise BenchError(f"sense {side}: no flip of the detector at code {FIRST_CODE} within "
                             f"{(FIRST_SHIFT - FIRST_HALF) * 1e12:.1f} to "
                             f"{(FIRST_SHIFT + FIRST_HALF) * 1e12:.1f} ps of a lock point")
        first[side] = found["found"]

    # third round: each sense scanned at two more codes from its own lock point, and the hot
    # run at the first code of the kicked sense
    jobs, plans = search_jobs("r2")
    kicked_codes = scan_codes(sense, row_of("k1", worse)["lock"])
    jobs.update(plan_scans(sense, "k1", row_of("k1", worse)["lock"]))
    jobs.update(plan_scans(1 - sense, "o1", row_of("o1", worse)["lock"]))
    if hot is not None:
        jobs["scan_hot"] = scan_job("scan_hot", "hot", sense, kicked_codes[0],
                                    [guess(sense, kicked_codes[0])], SCAN_HALF, SCAN_SLOTS)
    results = run_all(pool, folder, jobs)
    search_update(results, plans)
    missed = keep_scans(results)

    # a scan that holds no flip runs again, wider, without the drift line, which misplaced the
    # fine scans at ss_hot by about 14 ps
    jobs, plans = search_jobs("r3")
    for plan in missed:
        name = f"wide{plan['side']}_{plan['key']}_sd{plan['code']}"
        jobs[name] = scan_job(name, plan["key"], plan["side"], plan["code"], plan["centres"],
                              WIDE_HALF, SCAN_WIDEN * SCAN_SLOTS, corrected=False)
    if jobs:
        results = run_all(pool, folder, jobs)
        search_update(results, plans)
        for plan in keep_scans(results):
            raise BenchError(f"sense {plan['side']}, code {plan['code']}: no flip of the detector "
                             f"within {plan['width'] * 1e12:.1f} ps of "
                             f"{plan['centres'][0] * 1e12:.1f} ps")
    for round_index in range(4, ROUNDS + 2):
        jobs, plans = search_jobs(f"r{round_index}")
        if not jobs:
            break
        results = run_all(pool, folder, jobs)
        search_update(results, plans)
    for (key, index), search in searches.items():
        if not done(search):
            raise BenchError(f"no bracket around lock point {'ab'[index]} in the free run {key} "
                             f"after {ROUNDS} rounds; last estimate {search['zero'] * 1e12:.1f} ps")

    # ------------------------------------------------------------------------------
    # figures
    # ------------------------------------------------------------------------------

    # lock points against the TI-TQ peak, each as core I's crossing after the edge
    table = {(key, index): row_of(key, index) for key, index in searches}
    steps = []
    for run in neighbours(codes):
        step, lower = largest_step([table[(f"k{trim}", 0)]["to_peak"] for trim in run])
        steps.append((step, run[lower]))
    if not steps:
        raise BenchError(f"no two neighbouring trim codes hold quadrature: {lost}")
    trim_step = max(steps)

    # the null's trim in each sense from the two fine scans: offsets against the lock point of
    # that sense
    trims = {}
    for side, key in senses.items():
        row = table[(key, worse)]
        measured = sorted(scans[side])
        offsets = [null_offset(row["lock"], scans[side][code]["null"], period) for code in measured]
        slope, _ = null_line(measured, offsets)
        code, left, reached = trim_code(measured, offsets)
        trims[side] = dict(key=key, lock=row["lock"], beta=row["beta"], codes=measured,
                           offsets=offsets, slope=slope, code=code, left=left, reached=reached,
                           detuning=detuning_hz(row["beta"], left, f0, fref),
                           first=null_offset(row["lock"], first[side][worse]["null"], period))

    # null against temperature at the first code scanned in the kicked sense
    temperature = []
    if hot is not None:
        if "null" not in hot_scan:
            raise BenchError(f"no null found at {hot:g} C")
        code = hot_scan["code"]
        for temp, key, null in ((SETUP["temp"], "k1", scans[sense][code]["null"]),
                                (hot, "hot", hot_scan["null"])):
            row = table[(key, worse)]
            offset = null_offset(row["lock"], null, period)
            temperature.append(dict(temp=temp, code=code, f0=row["f0"], lock=row["lock"],
                                    null=null, offset=offset, beta=row["beta"],
                                    detuning=detuning_hz(row["beta"], offset, row["f0"], fref)))

    # both lock points at the preset trim code, kicked sense, with the first scan's nulls
    signals = {"i": base["waves"]["ip"] - base["waves"]["in"],
               "q": base["waves"]["qp"] - base["waves"]["qn"]}
    signals.update(imq=signals["i"] - signals["q"], ipq=signals["i"] + signals["q"],
                   tail=base["waves"]["ti"] - base["waves"]["tq"])
    points = []
    for index in (0, 1):
        row = table[("k1", index)]
        instant = base["anchor"] + 10 * period + row["tau"]
        offsets = {name: nearest_crossing(base["waves"]["time"], value, instant)
                   for name, value in signals.items()}
        found = first[sense][index]
        # early means the core ahead of the pulse, which is the earlier crossing after the edge
        ends = (found["low"], found["high"])
        early_low = int(ends[0][selected[sense]] == ends[0]["e_i"])
        early_high = int(ends[1][selected[sense]] == ends[1]["e_i"])
        apertures = []
        for end in ends:
            waves = end["waves"]
            pair = (waves["ip"] - waves["in"]) + pair_sign[sense] * (waves["qp"] - waves["qn"])
            crossing, _ = nearest_crossing(waves["time"], pair, end["sample"] + APERTURE_GUESS)
            apertures.append(crossing - end["sample"])
        offset = null_offset(row["lock"], found["null"], period)
        points.append(dict(zero=row["tau"], beta=row["beta"], lock=row["lock"],
                           null=found["null"], offset=offset, to_peak=row["to_peak"],
                           peak_sign=row["peak_sign"],
                           crossings={name: (time - instant, sign)
                                      for name, (time, sign) in offsets.items()},
                           null_width=found["width"], aperture=float(np.mean(apertures)),
                           polarity_ok=int(early_low == 1 and early_high == 0),
                           detuning=detuning_hz(row["beta"], offset, f0, fref)))
    chosen = points[worse]
    nearest = int(np.argmin(np.abs(wrap(coarse_taus - chosen["zero"], half))))
    dip, disturb = direct_disturbance(base, coarse[nearest], ref_period, f0)

    # steady lock on the null at the trimmed code of the kicked sense, at the detuning left
    # there; core I crosses frame after an edge that comes frame before base's anchor
    # when the trim cannot reach the lock point and what it leaves is beyond HOLD_REACH of the
    # lock range, the lock is held at zero detuning instead, where the cores sit on the lock
    # point whatever the sample delay
    held = trims[sense]
    hold_reach = HOLD_REACH * lock_range_beta_hz(chosen["beta"], fref)
    held_on_null = held["reached"] or abs(held["detuning"]) <= hold_reach
    hold_null = chosen["lock"] + (held["left"] if held_on_null else 0.0)
    hold_detuning = held["detuning"] if held_on_null else 0.0
    # the sample clock's load on the tanks changes with the code, so the held period comes from
    # a clocked run at the held code
    name = f"clocked_sd{held['code']}"
    run = {name: (deck(name, TRIM_PRESET, 0, clock_edges, 0.5 / fref_guess, clock_edges[-1] + 0.5e-9,
                       vdd, sd=held["code"]), clock_edges[-1] + 0.5e-9)}
    f0_held = clocked_f0(run_all(pool, folder, run)[name])
    hold_period = RATIO / (f0_held + hold_detuning)
    anchor = base["anchor"]
    jobs, edges_of = {}, {}
    jobs["lock_null"], edges_of["lock_null"] = held_lock_job("lock_null", vdd, anchor - hold_null,
                                                             hold_period, sd=held["code"])
    placements = []
    for k, offset in enumerate(placement_offsets()):
        detuning = detuning_hz(chosen["beta"], offset, f0, fref)
        place_period = RATIO / (f0_clocked + detuning)
        name = f"place{k}"
        jobs[name], edges_of[name] = held_lock_job(name, vdd, anchor - chosen["lock"] - offset,
                                                   place_period)
        placements.append((name, offset, detuning, place_period))
    results = run_all(pool, folder, jobs)
    null_lock = held_lock("lock_null", results["lock_null"], edges_of["lock_null"], hold_period,
                          centre_preset, period, half, vdd)

    def frames_of(result, start):
        """Core I's crossing after each edge of a steady lock, unwrapped near start."""
        values = [after_edge(tau, centre_preset, period) for tau in result["taus"]]
        return [float(start + wrap(value - start, half)) for value in values]

    placed = []
    for name, offset, detuning, place_period in placements:
        result = held_lock(name, results[name], edges_of[name], place_period, centre_preset,
                           period, half, vdd)
        placed.append((offset, detuning, frames_of(result, chosen["lock"] + offset)[-1], result))
    lock = null_lock["waves"]
    lock_pair = (lock["ip"] - lock["in"]) + pair_sign[sense] * (lock["qp"] - lock["qn"])
    lock_crossing, _ = nearest_crossing(lock["time"], lock_pair, null_lock["sample"] + chosen["aperture"])
    table_k = {(int(key[1:]), index): row for (key, index), row in table.items()
               if key.startswith("k")}
    return dict(coarse=coarse, fit_zeros=fitted, points=points, worse=worse,
                table=table_k, trim_step=trim_step, codes=codes, lost=lost,
                f0=f0, f0_clocked=f0_clocked, fref=fref, sclk_step=sclk_step,
                quadrature=base["quadrature"], other_quadrature=free["o1"]["quadrature"],
                sense=sense, q_lead=bool(sense), lockrange=lockrange,
                edge_to_centre=centre_preset, dip=dip, disturb=disturb,
                hold_frames=frames_of(null_lock, hold_null), hold_null=hold_null,
                aperture_lock=null_offset(lock_crossing, null_lock["sample"] + chosen["aperture"],
                                          half),
                sclk_to_centre=null_lock["sample"] - (null_lock["edges"][-1] + centre_preset),
                null_lock=null_lock, hold_detuning=hold_detuning, held_on_null=held_on_null,
                f0_held=f0_held,
                hold_reach=hold_reach,
                hold_period=hold_period, placed=placed, period=period, scans=scans,
                first=first, trims=trims, temperature=temperature)


def spur_lines(prefix, result, f0):
    spur, tail_spur = result["spur"], result["spur_tail"]
    return [f"{prefix}_spur_dbc = {max(spur['lower'], spur['upper']):.1f}",
            f"{prefix}_spur_lower_dbc = {spur['lower']:.1f}",
            f"{prefix}_spur_upper_dbc = {spur['upper']:.1f}",
            f"{prefix}_spur_phase_dbc = {spur['phase']:.1f}",
            f"{prefix}_spur_amplitude_dbc = {spur['amplitude']:.1f}",
            f"{prefix}_tail_spur_phase_dbc = {tail_spur['phase']:.1f}",
            f"{prefix}_tail_spur_amplitude_dbc = {tail_spur['amplitude']:.1f}",
            f"{prefix}_freq_error_khz = {spur['freq_error'] / 1e3:.1f}",
            f"{prefix}_pulse_to_peak_ps = {float(np.mean(result['to_peak'])) * 1e12:.2f}",
            f"{prefix}_pulse_to_peak_deg = {float(np.mean(result['to_peak'])) * 2 * f0 * 360:.1f}",
            f"{prefix}_peak_sign = {result['peak_sign']}",
            f"{prefix}_tail_amp_step_pct = {result['tail_step']:.2f}",
            f"{prefix}_out_amp_step_pct = {result['out_step']:.2f}",
            f"{prefix}_out_vppd = {result['out_vppd'] * 1e3:.0f}"]


def sd_lines(f):
    """The null against the sample-delay code in each sense, and the code of the lock point."""
    f0, fref = f["f0"], f["fref"]
    lines = []
    for side in (f["sense"], 1 - f["sense"]):
        trim = f["trims"][side]
        start = "kick" if side == f["sense"] else "mirrored kick"
        lines += [f"null against the sample-delay code, sense {side} ({start}), lock point "
                  f"{'ab'[f['worse']]} at {trim['lock'] * 1e12:.2f} ps; the line from the two "
                  f"fine scans, not the first",
                  f"{'sd':>4} {'null_ps':>9} {'width_ps':>9} {'offset_ps':>10} {'detuning_khz':>13} "
                  f"{'run':>12}"]
        start_scan = f["first"][side][f["worse"]]
        lines.append(f"{FIRST_CODE:4d} {start_scan['null'] * 1e12:9.2f} {start_scan['width'] * 1e12:9.2f} "
                     f"{trim['first'] * 1e12:10.2f} "
                     f"{detuning_hz(trim['beta'], trim['first'], f0, fref) / 1e3:13.1f} "
                     f"{start_scan['run']:>12}")
        for code, offset in zip(trim["codes"], trim["offsets"]):
            scan = f["scans"][side][code]
            lines.append(f"{code:4d} {scan['null'] * 1e12:9.2f} {scan['width'] * 1e12:9.2f} "
                         f"{offset * 1e12:10.2f} {detuning_hz(trim['beta'], offset, f0, fref) / 1e3:13.1f} "
                         f"{scan['run']:>12}")
        lines += [f"sd_slope_{side}_ps = {trim['slope'] * 1e12:.3f}",
                  f"sd_code_{side} = {trim['code']}",
                  f"sd_code_{side}_in_range = {int(trim['reached'])}",
                  f"sd_offset_{side}_ps = {trim['left'] * 1e12:.2f}",
                  f"sd_detuning_{side}_khz = {trim['detuning'] / 1e3:.1f}",
                  f"lock_{side}_ps = {trim['lock'] * 1e12:.2f}",
                  f"beta_{side} = {trim['beta']:.4f}"]
    lines.append(f"sd_code_senses_apart = {f['trims'][1]['code'] - f['trims'][0]['code']}")
    return lines


def temperature_lines(f):
    """The null and the lock point at two temperatures, the corner's own settings otherwise."""
    rows = f["temperature"]
    if not rows:
        return []
    lines = [f"null against temperature, sense {f['sense']}, sample-delay code {rows[0]['code']}, "
             f"lock point {'ab'[f['worse']]}: the first row from the corner's own runs, the "
             f"second from runs with .temp changed",
             f"{'temp_c':>6} {'f0_ghz':>8} {'lock_ps':>8} {'null_ps':>8} {'offset_ps':>9} "
             f"{'beta':>7} {'detuning_khz':>12}"]
    for row in rows:
        lines.append(f"{row['temp']:6.1f} {row['f0'] / 1e9:8.5f} {row['lock'] * 1e12:8.2f} "
                     f"{row['null'] * 1e12:8.2f} {row['offset'] * 1e12:9.2f} {row['beta']:7.4f} "
                     f"{row['detuning'] / 1e3:12.1f}")
    temps = [row["temp"] for row in rows]
    period = f["period"]
    null_move = wrap(rows[1]["null"] - rows[0]["null"], period)
    lock_move = wrap(rows[1]["lock"] - rows[0]["lock"], period)
    null_move, _ = temperature_slope(temps, [0.0, null_move])
    lock_move, _ = temperature_slope(temps, [0.0, lock_move])
    move, per_degree = temperature_slope(temps, [row["offset"] for row in rows])
    _, detuning_per_degree = temperature_slope(temps, [row["detuning"] for row in rows])
    lines += [f"temperature_null_move_ps = {null_move * 1e12:.2f}",
              f"temperature_lock_move_ps = {lock_move * 1e12:.2f}",
              f"temperature_offset_move_ps = {move * 1e12:.2f}",
              f"temperature_offset_ps_per_c = {per_degree * 1e12:.4f}",
              f"temperature_detuning_khz_per_c = {detuning_per_degree / 1e3:.3f}"]
    return lines


def report(figures):
    """Printed figures. Lock points and nulls are core I's rising crossing after the
    reference edge; a distance to the TI-TQ peak is positive when the pulse at the lock
    point comes after the peak; a null offset is positive when it holds the cores slow."""
    f = figures
    f0, period = f["f0"], f["period"]
    lines = [f"ideal_pulse = {int(SETUP['form'] == 'ideal')}",
             f"temp_c = {SETUP['temp']:g}",
             f"band = {SETUP['band']}",
             f"dac_code = {SETUP['code']}",
             f"trim_preset = {TRIM_PRESET}"]
    if SETUP["outbuf"] is not None:
        lines.append(f"note: sq_outbuf from {SETUP['outbuf']}, not a cell of this bench")
    lines += ["phase-transfer curve at the preset trim (pulse centre after core I rising, "
              "delay of cores I and Q 7 to 9 ns after the pulse)",
              f"{'tau_ps':>8} {'delay_ps':>9} {'charge_pc':>10}"]
    for probe in sorted(f["coarse"], key=lambda probe: probe["tau"]):
        lines.append(f"{probe['tau'] * 1e12:8.1f} {probe['delay'] * 1e12:9.3f} "
                     f"{probe['charge'] * 1e12:10.3f}")
    lines += [f"f0_ghz = {f0 / 1e9:.5f}",
              f"f0_clocked_ghz = {f['f0_clocked'] / 1e9:.5f}",
              f"sclk_pull_khz = {(f['f0_clocked'] - f0) / 1e3:.1f}",
              f"sclk_step_ps = {f['sclk_step'] * 1e12:.3f}",
              f"fref_mhz = {f['fref'] / 1e6:.4f}",
              f"quadrature_deg = {f['quadrature']:.1f}",
              f"q_leads_i = {int(f['q_lead'])}",
              f"sense = {f['sense']}",
              f"other_sense_quadrature_deg = {f['other_quadrature']:.1f}",
              f"sd_base = {SD_BASE}",
              f"charge_pc = {float(np.mean([probe['charge'] for probe in f['coarse']])) * 1e12:.3f}",
              f"edge_to_centre_ps = {f['edge_to_centre'] * 1e12:.1f}"]
    for index, point in enumerate(f["points"]):
        name = "ab"[index]
        lines += [f"lock_{name}_ps = {point['lock'] * 1e12:.2f}",
                  f"lock_{name}_to_tail_peak_ps = {point['to_peak'] * 1e12:.2f}",
                  f"lock_{name}_tail_peak_sign = {point['peak_sign']}",
                  f"lock_{name}_bracket_ps = {f['table'][(TRIM_PRESET, index)]['width'] * 1e12:.2f}",
                  f"lock_{name}_fit_ps = {after_edge(f['fit_zeros'][index][0], f['table'][(TRIM_PRESET, index)]['centre'], period) * 1e12:.2f}",
                  f"beta_{name} = {point['beta']:.4f}"]
        for signal, (offset, sign) in point["crossings"].items():
            lines += [f"lock_{name}_to_{signal}_ps = {offset * 1e12:.1f}",
                      f"lock_{name}_{signal}_edge = {sign}"]
    a, b = f["points"]
    beta = (a["beta"] + b["beta"]) / 2
    lines += [f"lock_points_apart_ps = {float(wrap(b['lock'] - a['lock'] - period / 2, period)) * 1e12:.2f}",
              f"lock_to_peak_difference_ps = {(b['to_peak'] - a['to_peak']) * 1e12:.2f}",
              f"lock_worse = {'ab'[f['worse']]}",
              f"beta = {beta:.4f}",
              f"lockrange_mhz = {f['lockrange']:.3f}",
              f"lockrange_beta_mhz = {lock_range_beta_hz(min(a['beta'], b['beta']), f['fref']) / 1e6:.3f}",
              f"amp_dip_pct = {f['dip']:.2f}",
              f"disturb_dbc = {f['disturb']:.1f}",
              "lock point a against tail trim code (core I after the reference edge, distance "
              "to the TI-TQ peak)",
              f"{'trim':>4} {'f0_ghz':>8} {'settle_ns':>9} {'lock_a_ps':>10} {'a_peak_ps':>10} "
              f"{'bracket_ps':>10} {'beta':>7}"]
    for trim, reason in f["lost"].items():
        lines.append(f"{trim:4d} not measured: {reason}")
    for trim in f["codes"]:
        row = f["table"][(trim, 0)]
        lines.append(f"{trim:4d} {row['f0'] / 1e9:8.5f} {row['settle'] * 1e9:9.1f} "
                     f"{row['lock'] * 1e12:10.2f} {row['to_peak'] * 1e12:10.2f} "
                     f"{row['width'] * 1e12:10.2f} {row['beta']:7.4f}")
    step, lower = f["trim_step"]
    lines += [f"trim_step_max_ps = {step * 1e12:.2f}",
              f"trim_step_max_codes = {lower} to {lower + 1}"]
    for index, point in enumerate(f["points"]):
        name = "ab"[index]
        lines += [f"null_{name}_ps = {point['null'] * 1e12:.2f}",
                  f"null_{name}_resolution_ps = {point['null_width'] * 1e12:.2f}",
                  f"null_offset_{name}_ps = {point['offset'] * 1e12:.2f}",
                  f"null_detuning_{name}_khz = {point['detuning'] / 1e3:.1f}",
                  f"sample_aperture_{name}_ps = {point['aperture'] * 1e12:.1f}",
                  f"early_polarity_{name}_ok = {point['polarity_ok']}"]
    chosen = f["points"][f["worse"]]
    lines += [f"null_offset_ps = {chosen['offset'] * 1e12:.2f}",
              f"null_detuning_khz = {chosen['detuning'] / 1e3:.1f}",
              f"sclk_to_centre_ps = {f['sclk_to_centre'] * 1e12:.1f}",
              f"null_offset_aperture_ps = {f['aperture_lock'] * 1e12:.2f}"]
    lines += sd_lines(f)
    lines += temperature_lines(f)
    held = f["trims"][f["sense"]]
    if f["held_on_null"]:
        kind = "on the null at the detuning that the code leaves"
    else:
        kind = (f"at zero detuning, on the lock point, because the code leaves "
                f"{held['detuning'] / 1e3:.1f} kHz, beyond {f['hold_reach'] / 1e3:.0f} kHz")
    lines += [f"steady lock at sample-delay code {held['code']}, sense {f['sense']}, {kind} "
              f"(replaces the locks at zero detuning and on the null of one fixed placement)",
              f"hold_on_null = {int(f['held_on_null'])}",
              f"hold_sd_code = {held['code']}",
              f"hold_f0_clocked_ghz = {f['f0_held'] / 1e9:.5f}",
              f"hold_detuning_khz = {f['hold_detuning'] / 1e3:.1f}",
              f"hold_fref_mhz = {1 / f['hold_period'] / 1e6:.4f}",
              f"hold_null_ps = {f['hold_null'] * 1e12:.2f}",
              f"hold_ps = {f['hold_frames'][-1] * 1e12:.2f}",
              f"hold_drift_ps = {(f['hold_frames'][-1] - f['hold_frames'][-2]) * 1e12:.2f}",
              f"hold_less_null_ps = {null_offset(f['hold_null'], f['hold_frames'][-1], period / 2) * 1e12:.2f}"]
    lines += spur_lines("hold", f["null_lock"], f0)
    for k, (offset, detuning, place_frame, result) in enumerate(f["placed"]):
        lines += [f"place{k}_offset_ps = {offset * 1e12:.2f}",
                  f"place{k}_detuning_khz = {detuning / 1e3:.1f}",
                  f"place{k}_ps = {place_frame * 1e12:.2f}"]
        lines += spur_lines(f"place{k}", result, f0)
    return lines


def survey(pool, folder, vdd, points):
    """Free-running f0 at the preset trim code for each band and DAC code; returns lines."""
    jobs = {}
    for band, code in points:
        SETUP["band"], SETUP["code"] = band, code
        name = f"survey_b{band}_c{code}"
        jobs[name] = (deck(name, TRIM_PRESET, 0, [], None, FREE_STOP, vdd, clocked=False), FREE_STOP)
    results = run_all(pool, folder, jobs)
    lines = [f"target_f0_ghz = {RATIO * float(env('SIGNOFF_FREF')) / 1e9:.5f}",
             f"{'band':>4} {'code':>4} {'f0_ghz':>8} {'settle_ns':>9} {'quadrature_deg':>14}"]
    for (band, code), name in zip(points, jobs):
        try:
            core = free_core(results[name], TRIM_PRESET)
        except BenchError as error:
            lines.append(f"{band:4d} {code:4d} {error}")
            continue
        lines.append(f"{band:4d} {code:4d} {1 / core['period'] / 1e9:8.5f} {core['settle'] * 1e9:9.1f} "
                     f"{core['quadrature']:14.1f}")
    return lines


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    SETUP["form"] = pulse_form()
    SETUP["outbuf"] = outbuf_netlist()
    points = survey_points()
    if points:
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            lines = survey(pool, folder, vdd, points)
        print("\n".join(lines))
        print(f"cpu_s = {RUNS['cpu']:.1f}")
        return
    corner = env("SIGNOFF_CORNER")
    SETUP["band"], SETUP["code"] = preset(corner)
    SETUP["temp"] = header_temperature(Path(env("SIGNOFF_HEADER")).read_text(errors="replace"))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        figures = measure(pool, folder, vdd, TEMPERATURES.get(corner))
    cpu = sum(usage.ru_utime + usage.ru_stime
              for usage in (resource.getrusage(resource.RUSAGE_SELF),
                            resource.getrusage(resource.RUSAGE_CHILDREN)))
    print("\n".join(report(figures)))
    print(f"workers = {WORKERS}")
    print(f"runs = {RUNS['count']}")
    print(f"ngspice_cpu_s = {RUNS['cpu']:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_over_budget_s = {cpu - CPU_BUDGET:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
