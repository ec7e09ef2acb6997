# ------------------------------------------------------------------------------
# loop.py: closed loop of the whole transistor IP from a warm start
# ------------------------------------------------------------------------------

import os
import resource
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One BLAS thread: OpenBLAS's idle threads spin after every fit and took several CPU minutes a
# corner on top of the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injection  # noqa: E402
import sqmeasure  # noqa: E402
from sqrun import BenchError, env, run_ngspice  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12            # fixed trap step of every oscillator bench
BAND_STEP = 10e6         # first guess of a band step
BAND_16_GUESS = 2.058e9  # first guess of band 16 at code 64
# Where the search starts at each corner: the injection bench's free-running survey on the core
# of 893f546. A start that has gone stale costs rounds, not the result.
SEARCH_START = {"tt": (12, 68), "ss_hot": (0, 70), "ff_cold": (28, 61)}
DAC_GAIN = 110e3         # first guess of the DAC gain a code (about 105 kHz at tt)
MAX_SEARCH_ROUNDS = 6    # rounds of the preset search, each run side by side
STOP = 1.6e-6            # run length
PHASE_STEP = 20e-12      # reference phase step
STEP_AT = 1.2e-6         # time of the phase step
EDGE = 200e-12           # reference edge time
REF_VPPD = 0.8           # reference swing, inside 0.4 to 1.2 Vppd
REF_CM = 0.9             # reference common mode
RADIO_LOAD = "75f"       # on each tank node
RADIO_COUPLING = "10f"   # between the I and Q tanks
RESET_TIME = 2e-9        # rst_n low at the start
HOLD_AFTER_RESET = 1e-9  # code pins held at the preset this long after reset
SEARCH_STOP = 50e-9      # free-running run of the preset search
SEARCH_FROM = 30e-9      # start of the frequency window, after the swing settles
KICK = 12e-3             # start kick, about 1 pC into each tank
KICK_WIDTH = 80e-12
QUADRATURE_TOLERANCE = 20.0   # degrees from 90 in the free-running runs
MIN_SWING = 0.4          # Vppd, below which a core is taken as not oscillating
# The settling run's quadrature sense (1: core Q leads core I) alternates over the corners;
# LOOP_SENSE overrides it while designing.
SENSE_AT = {"tt": 1, "ss_hot": 0, "ff_cold": 1}
SENSE = int(os.environ.get("LOOP_SENSE", "1"))
ERROR_DEG = 135.0        # starting 2 f0 phase error from the lock point
LOCK_POINT = float(os.environ.get("LOOP_LOCK_POINT_PS", "0")) * 1e-12   # full form, extra delay

# The whole transistor IP needs about 90 min of CPU for 1.6 us at tt, so the bench runs the
# two-run form unless LOOP_FORM=full: a settling run with the QVCO and the dividers on their
# behavioural views, the QVCO fitted to the bench's own transistor runs at the corner, and ten
# reference cycles of the whole transistor IP in lock.
FORM = os.environ.get("LOOP_FORM", "two")
FIRST_DELAY = 5e-9       # reference delay of the kick, pulse and settling runs
KICK_PULSES = 9          # pulses of the kick run; the first sets the phase, the others are read
# The pulses' own shifts add to the sweep, so it is made a quarter longer than one 2 f0 period
# to leave no gap near the lock point.
KICK_SPAN = 1.25         # 2 f0 periods swept by the read pulses
KICK_SETTLE = 2.5e-9     # core crossings this long after an edge still carry the pulse's ringing
# The detector's clock pulls the cores about 2 MHz low while it is high, so the crossings
# wander about 1 ps rms about a steady phase within each reference period.
KICK_RESIDUAL = 2e-12    # rms misfit of the kick run's crossings, above which the run fails
# The cores' biases settle over the first 200 ns after the start from the operating point: on
# the core of 893f546 at tt the tail gates' replica fell 130 mV with a time constant of about
# 50 ns and core I rose 0.6 ps a reference cycle from cycle 8 to 30 (design note "Loop bench:
# runs in lock need a lead-in"). The measured cycles must still end before the warm start's first
# acquire update at the eighth clk_logic edge, about 315 ns at tt.
TEN_LEAD = 20            # reference cycles after the first edge, not measured
# The sweep runs read only where the detector's call flips, which the cores' slow settling does
# not move, so they take a shorter lead-in.
SWEEP_LEAD = 10
TEN_CYCLES = 10          # measured reference cycles
TEN_STEP_AFTER = 4       # measured cycles before the step of the stepped run
TEN_PK_PK = 5e-12        # plain run in lock: core I offsets within this
# The plain run starts this much early of the lock point and the stepped run this much late, so
# that the injection pulls core I through the detector's null from both sides in the lead-in.
TEN_START = 10e-12
DETUNING_MAX = 100e3     # held detuning that a null bracket may imply, either sign
BETA_MIN = 0.075         # lowest beta of the injection path, which sets the followed share's bound
SETTLING_VIEWS = ["sq_qvco", "sq_div2", "sq_div10"]
# The settling run passes through a null lock of 64 reference cycles, which brings a start
# 135 degrees of 2 f0 off within 1 ps at beta 0.075, and a null trim from bit 4 at 4 updates a
# bit (41 updates with the balance check). It ends when the shim has seen early and late within
# 4 of each other over the 32 decisions since the balance check began, about 3.2 us at 100 MHz,
# and carries no reference step, since the ten-cycle runs take the step on transistors.
SETTLING_CAP = 4.0e-6
NULL_TRIM = {"nulllock": 16, "bitcount": 4, "flush": 2, "firstbit": 4, "balance": 8}
# Sample delay of every run before the trim. The pulser's sample clock rises about 406 to 487 ps
# after refclk at tt, so the detector samples half a core period after the crossing it aligns,
# where every comparator's input is inverted and the early decode is unchanged. The nulls near
# 200 ps then fall near code 32 at tt. The sweep runs move the code by SD_HOP when every cycle
# falls on one side of the null.
SD_NOMINAL = 32
SD_HOP = 20
SD_ROUNDS = 3
SD_START = 8             # trim steps between the settling run's start and the code on the lock
SD_STEP_CODES = (16, 48) # codes of the sample-delay run, which gives ps a code at the corner
SD_STEP_MIN = 0.5e-12    # smallest step a code with which the null trim can run
# The view check sweeps the view's core I through the detector's null, its pulse step off.
# The first sweep is wide, since the view's null fell 10 ps and more from the transistor one
# (loop bench at tt on branch loop-null at 398f0de, the view's calls all late from 197 to
# 220 ps against a transistor null at 207 ps); the recheck is fine.
VIEW_LEAD = 6            # reference cycles before the sweep is read
VIEW_SWEEPS = {"view_check": (2e-12, 64e-12), "view_recheck": (1e-12, 24e-12)}
VIEW_TOLERANCE = 2e-12   # view's null from the transistor bracket
PULSE_CYCLES = TEN_LEAD + TEN_CYCLES + 0.6   # reference cycles of the pulse run
LOCK_MEAN = 4            # last cycles of the pulse run that give the pulse's content

# Blocks that a run takes from spice/behavioural/ (LOOP_VIEWS="sq_bbd sq_dac"),
# used while swapping the blocks to transistors one at a time.
BEHAVIOURAL = os.environ.get("LOOP_VIEWS", "").split()

CELLS = ["sq_bias", "sq_refbuf", "sq_pulser", "sq_qvco", "sq_outbuf", "sq_div2", "sq_div10",
         "sq_bbd", "sq_quadflop", "sq_peakdet", "sq_dac"]



def simulate(deck_path, log_path, stop_when=False):
    """One ngspice run, with a line as it starts and ends so that make loop shows progress."""
    print(f"run {deck_path.stem}: started", flush=True)
    cpu = run_ngspice(deck_path, log_path, stop_when)
    print(f"run {deck_path.stem}: ended, CPU {cpu / 60:.1f} min", flush=True)
    return cpu


class QuadratureError(BenchError):
    """The cores of a free-running run are not in quadrature."""



# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def top_netlist(views=None, core=None):
    """sq_top with the blocks in views (default LOOP_VIEWS) taken from their behavioural views.

    core holds parameters of the behavioural QVCO, written on its instance.
    """
    views = BEHAVIOURAL if views is None else views
    text = (ROOT / "spice" / "sq_top.spice").read_text()
    includes = []
    for cell in views:
        if cell not in CELLS:
            raise BenchError(f"unknown block {cell} in LOOP_VIEWS")
        text = re.sub(rf"\b{cell}\s*$", f"{cell}_bhv", text, flags=re.M)
        includes.append(f".include {ROOT}/spice/behavioural/{cell}.spice")
    if "sq_qvco" in views:
        # the tail's readers move to the view's unsensed taps, so only the pulser injects
        text = re.sub(r"^(xvco\s.*\bt0 t1)(\s+sq_qvco_bhv)", r"\1 tir tqr ipb inb qpb qnb\2", text,
                      flags=re.M)
        text = re.sub(r"^(x(?:out|pd)\s+vdd vss vbp) ti tq ", r"\1 tir tqr ", text, flags=re.M)
        # the detector reads the view's own copies of the tanks, which carry any fitted null offset
        text = re.sub(r"^(xbbd\s+vdd vss vbp) ip in qp qn ", r"\1 ipb inb qpb qnb ", text, flags=re.M)
        includes.append(f".include {ROOT}/spice/behavioural/sq_qvco_core.spice")
        if core:
            values = " ".join(f"{name}={value:.6g}" for name, value in core.items())
            text = re.sub(r"\bsq_qvco_bhv\s*$", f"sq_qvco_bhv {values}", text, flags=re.M)
    elif core:
        raise BenchError("core parameters need the behavioural QVCO")
    return "\n".join(includes) + "\n" + text


def reference_from_starts(starts, period):
    """Differential reference (ref_p - ref_n) rising at each start and falling half a period later.

    The reference sits at zero through the operating point and falls half a period before
    the first rising edge. The receiver is AC-coupled through 50 ns, so a start at either rail
    left its coupling capacitors half a swing off the square wave's mean, and the reference
    path's delay settled over the first 100 to 200 ns of every run.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or np.any(np.diff(starts) <= period / 2 + 2 * EDGE):
        raise BenchError("reference edges must be increasing and more than half a period apart")
    fall = max(starts[0] - period / 2, 2 * EDGE)
    points = [(0.0, 0.0), (fall - EDGE, 0.0), (fall, -1.0)]
    for start in starts:
        points += [(start, -1.0), (start + EDGE, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + EDGE, -1.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return text, starts + EDGE / 2


def reference_pwl(fref, delay, stop, step_at=STEP_AT, step=PHASE_STEP):
    """Reference edges one period apart from delay to stop, those from step_at on step late."""
    period = 1.0 / fref
    starts = []
    k = 0
    while delay + k * period <= stop:
        starts.append(delay + k * period + (step if delay + k * period >= step_at else 0.0))
        k += 1
    return reference_from_starts(starts, period)


def common_deck(title, fref, vdd, delay, stop, views=None, core=None, step_at=STEP_AT,
                starts=None, step=PHASE_STEP):
    if starts is None:
        pwl, edges = reference_pwl(fref, delay, stop, step_at, step)
    else:
        pwl, edges = reference_from_starts(starts, 1.0 / fref)
    half = REF_VPPD / 4
    deck = f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice
.include {ROOT}/benches/sq_injload.spice
{top_netlist(views, core)}

* ---- supplies ----------------------------------------------------------------
vdd   vdd   0 {vdd}
vload vload 0 {vdd}

* ---- reference from 50 ohm, 200 ps edges ---------------------------------------
vsig  refd 0 pwl({pwl})
eref_p ref_ps 0 vol = '{REF_CM} + {half} * v(refd)'
eref_n ref_ns 0 vol = '{REF_CM} - {half} * v(refd)'
rref_p ref_ps ref_p 50
rref_n ref_ns ref_n 50

* ---- the IP and the injection-stage load ---------------------------------------
xip vdd 0 ref_p ref_n out_p out_n ip in qp qn
+ clk_logic div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger
+ lg_b0 lg_b1 lg_b2 lg_b3 lg_b4 lg_d0 lg_d1 lg_d2 lg_d3 lg_d4 lg_d5 lg_d6
+ lg_t0 lg_t1 lg_inj lg_pdc lg_pdl lg_s0 lg_s1 lg_s2 lg_s3 lg_s4 lg_s5 sq_top
xload out_p out_n vload 0 sq_injload

* ---- the radio's load on the tanks ---------------------------------------------
cip ip 0 {RADIO_LOAD}
cin in 0 {RADIO_LOAD}
cqp qp 0 {RADIO_LOAD}
cqn qn 0 {RADIO_LOAD}
ciq ip qp {RADIO_COUPLING}
"""
    return deck, edges


def initial_conditions(fref, views=None, sense=None):
    """Start kick: a short charge into each tank, core Q a quarter period after core I.

    An .ic on the tank nodes does not hold against the coils during the operating point, so the
    cores would start from noise and take about 40 ns to grow.
    """
    if "sq_qvco" in (BEHAVIOURAL if views is None else views):
        return ""
    quarter = 1.0 / (20 * fref) / 4
    delay_q = 3 * quarter if (SENSE if sense is None else sense) else quarter
    return (f"ikick_i in ip pulse(0 {KICK} 0 20p 20p {KICK_WIDTH} 1)\n"
            f"ikick_q qn qp pulse(0 {KICK} {delay_q:.4e} 20p 20p {KICK_WIDTH} 1)\n")



def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Preset search: free-running f0 of the whole IP at the loop's own step
# ------------------------------------------------------------------------------

FREE_COLUMNS = ["i", "q", "ti", "tq", "vtune", "icm", "qcm"]


def free_running(folder, fref, vdd, band, code, trim):
    """Free-running f0 of the whole IP at a band and code, with the logic idle in d_cosim.

    The logic's events cut the trap step as they do in the runs in lock, and the cores' f0 at
    the 10 ps step moves with the step (design note "Loop bench: kick and free runs without
    the logic's events"), so every run of the bench carries the logic.
    """
    deck, _ = common_deck(f"free-running f0, band {band}, code {code}", fref, vdd, 5e-9,
                          SEARCH_STOP)
    data = folder / f"free_{band}_{code}.dat"
    deck += cosim_lines(band, code, trim, SD_NOMINAL, warm=False)
    deck += f"""
{initial_conditions(fref)}.options method=trap noopalter=1
.control
set num_threads=1
tran {STEP} {SEARCH_STOP} 0 {STEP}
wrdata {data} v(ip)-v(in) v(qp)-v(qn) v(xip.ti) v(xip.tq) v(xip.vtune) v(ip)+v(in) v(qp)+v(qn)
.endc
.end
"""
    path = folder / f"free_{band}_{code}.sp"
    path.write_text(deck)
    simulate(path, folder / f"free_{band}_{code}.log")
    wave = sqmeasure.read_wrdata(data, FREE_COLUMNS)
    frequency = sqmeasure.frequency(wave["time"], wave["i"], SEARCH_FROM)

    # The loop needs the quadrature mode: an in-phase or antiphase core has no lock point.
    late = wave["time"] >= SEARCH_FROM
    edges_i = sqmeasure.crossings(wave["time"][late], wave["i"][late])
    edges_q = sqmeasure.crossings(wave["time"][late], wave["q"][late])
    edges_q = edges_q[edges_q <= edges_i[-1]]
    if edges_q.size == 0:
        raise QuadratureError(f"core Q does not oscillate in band {band}, code {code}")
    phase = ((edges_i[-1] - edges_q[-1]) * frequency * 360 + 180) % 360 - 180
    swing = min(np.ptp(wave["i"][late]), np.ptp(wave["q"][late]))
    if abs(abs(phase) - 90) > QUADRATURE_TOLERANCE or swing < MIN_SWING:
        raise QuadratureError(f"cores not in quadrature in band {band}, code {code}: I-Q phase "
                         f"{phase:.0f} deg, swing {swing:.2f} Vppd")
    return frequency


def run_points(folder, fref, vdd, trim, points):
    """Free-running f0 at each (band, code), run side by side, one ngspice thread each.

    A point whose cores do not reach quadrature gives None; any other failure stops the bench.
    """
    def one(point):
        try:
            return free_running(folder, fref, vdd, point[0], point[1], trim)
        except QuadratureError as error:
            print(f"preset search: {error}")
            return None
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        return dict(zip(points, pool.map(one, points)))


def local_gain(runs, band, target):
    """DAC gain near the target in one band, from the runs that bracket it, else the nearest two.

    The varactor flattens towards the top codes, so a gain taken across the whole range would
    overshoot near the target.
    """
    points = sorted((c, f) for (b, c), f in runs.items() if b == band and f is not None)
    below = [point for point in points if point[1] < target]
    above = [point for point in points if point[1] >= target]
    if below and above:
        pair = [max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])]
    else:
        pair = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if len(pair) == 2 and pair[0][0] != pair[1][0]:
        gain = (pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0])
        if gain > 0:
            return gain
    return None


def band_steps(good):
    """Steps between neighbouring bands run at the same code."""
    return [f - good[b + 1, c] for (b, c), f in good.items() if (b + 1, c) in good]


def measured_band_step(good, default):
    """Mean step between neighbouring bands run at the same code, or default if none ran."""
    steps = band_steps(good)
    return float(np.mean(steps)) if steps and np.mean(steps) > 0 else default


def preset_search(folder, fref, vdd, trim, measure=run_points, start=None):
    """Band and DAC code that put the free-running f0 on 20 fref.

    Without a start, round 1 runs the guessed band and its two neighbours at code 64, and the
    guessed band at code 80 for the DAC gain. With a start (band, code), round 1 runs it, the
    code 8 towards the middle of the DAC for the gain, and the neighbouring band towards the
    middle at the same code for the band step. Round 2 runs the code that the gain asks for in
    the band nearest the target, with a code either side unless the search started at a
    start, and later rounds one code each. The search ends when the nearest run is within one
    code's gain of the target or its neighbour code on the other side of the target has run,
    after at most MAX_SEARCH_ROUNDS rounds.
    """
    target = 20 * fref
    guess = min(30, max(1, int(round(16 + (BAND_16_GUESS - target) / BAND_STEP))))
    if start is None:
        runs = measure(folder, fref, vdd, trim,
                       [(guess - 1, 64), (guess, 64), (guess + 1, 64), (guess, 80)])
    else:
        guess, first = start
        runs = measure(folder, fref, vdd, trim,
                       [(guess, first), (guess, first + (8 if first < 64 else -8)),
                        (guess + (1 if guess < 16 else -1), first)])

    for round_number in range(2, MAX_SEARCH_ROUNDS + 2):
        good = {(b, c): f for (b, c), f in runs.items() if f is not None}
        if not good:
            raise BenchError(f"no run of the preset search reached quadrature: {sorted(runs)}")
        band, code = min(good, key=lambda point: abs(good[point] - target))
        error = good[band, code] - target
        gain = local_gain(runs, band, target) or local_gain(runs, guess, target) or DAC_GAIN
        other_side = good.get((band, code + (1 if error < 0 else -1)))
        if abs(error) < gain or (other_side is not None and (other_side - target) * error <= 0):
            return band, code, good[band, code], gain, runs
        if round_number > MAX_SEARCH_ROUNDS:
            break

        wanted = int(round(code - error / gain))
        if wanted < 0 or wanted > 127:
            # beyond the DAC: the band that the band step asks for, at the middle of its range,
            # or the next one not yet run; a 1 in the band adds capacitance and lowers f0
            at_middle = good[band, code] - (code - 64) * gain
            band_step = measured_band_step(good, BAND_STEP)
            shift = int(round((at_middle - target) / band_step)) or (1 if wanted < 0 else -1)
            step = 1 if shift > 0 else -1
            # a step past the last band tries the last band itself
            start = band
            band = min(31, max(0, band + shift))
            while any(b == band for b, _ in runs):
                band += step
            if not 0 <= band <= 31:
                break
            # the code that the gains predict in the new band, with a code either side
            middle = at_middle - (band - start) * band_step
            centre = min(126, max(1, int(round(64 + (target - middle) / gain))))
            points = [(band, centre - 1), (band, centre), (band, centre + 1)]
        else:
            # at least one code towards the target, and short of a run already past it
            toward = 1 if error < 0 else -1
            wanted = code + toward * max(1, abs(wanted - code))
            past = [c for (b, c), f in good.items()
                    if b == band and (f - target) * error < 0 and (c - code) * toward > 0]
            if past:
                nearest_past = min(past, key=lambda c: abs(c - code))
                wanted = code + toward * min(abs(wanted - code), abs(nearest_past - code) - 1)
            wanted = min(127, max(0, wanted))
            points = [(band, wanted)]
            if round_number == 2 and start is None:
                points = [(band, max(0, wanted - 1))] + points + [(band, min(127, wanted + 1))]
        points = [point for point in dict.fromkeys(points) if point not in runs]
        if not points:
            break
        runs.update(measure(folder, fref, vdd, trim, points))
    found = {point: f"{f / 1e9:.6f} GHz" if f else "no quadrature" for point, f in runs.items()}
    raise BenchError(f"no band and code reach 20 fref within one code: runs {found}")


# ------------------------------------------------------------------------------
# Closed-loop run
# ------------------------------------------------------------------------------

def logic_image(root):
    """The logic's compiled image for d_cosim, which must be newer than every source.

    A run on an image older than the shim once read the DAC at 48 where the preset was 63.
    """
    vvp = root / "build" / "rtl" / "sq_logic_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make rtl")
    sources = sorted((root / "rtl").glob("*.sv")) + [root / "tb" / "cosim" / "sq_logic_cosim.sv"]
    built = vvp.stat().st_mtime
    stale = [source.name for source in sources if source.exists() and source.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{vvp} is older than {', '.join(stale)}: run make rtl")
    return vvp


def cosim_lines(band, code, trim, sd, warm=True, fraction=0, null_trim=False, trace=None):
    """The logic in d_cosim with its presets, and the code pins held until it drives them.

    Without warm the logic stays idle: the presets on the code pins and the injection off. With
    null_trim the warm start passes through the null lock and the null trim, at the bench's
    trim settings, and the shim raises balanced once early and late have balanced after it.
    """
    vvp = logic_image(ROOT)
    if not 0 <= sd <= 63 or not 0 <= fraction <= 63:
        raise BenchError(f"sample delay {sd} or DAC fraction {fraction} outside 0 to 63")
    extra = " ".join(f'"{arg}"' for arg in os.environ.get("LOOP_PLUSARGS", "").split())
    plusargs = [f"+band={band}", f"+dac={code}", f"+frac={fraction}", f"+trim={trim}",
                f"+sd={sd}"]
    if trace is not None:
        # no equals sign before a path, which ngspice reads as a parameter expression
        plusargs.append(f"+tracefile{trace}")
    if warm:
        plusargs.append("+warm")
    if null_trim:
        plusargs += ["+nulltrim"] + [f"+{name}={value}" for name, value in NULL_TRIM.items()]
    # The operating point is solved without event-driven passes (noopalter), so the bridges
    # give 0 there. Each code pin is held at the preset until the logic drives the same value
    # from its reset release, so the DAC, the band switches and the sample delay start settled.
    held = {f"lg_b{k}": bit for k, bit in enumerate(bits(band, 5))}
    held.update({f"lg_d{k}": bit for k, bit in enumerate(bits(code, 7))})
    held.update({f"lg_t{k}": bit for k, bit in enumerate(bits(trim, 2))})
    held.update({f"lg_s{k}": bit for k, bit in enumerate(bits(sd, 6))})
    release = RESET_TIME + HOLD_AFTER_RESET
    # Each hold drives its pin through 100 ohm: the ideal source straight onto the driver's
    # gate stopped a settling run with a time step too small on it (ss_hot, clean-clone CI
    # run at 9923b7c).
    holds = "\n".join(f"b{pin} hold_{pin} 0 v = time < {release:.3e} ? {{vdd}} * {bit} : "
                      f"v(raw_{pin})\nr{pin} hold_{pin} {pin} 100"
                      for pin, bit in held.items())
    pins = (["balanced"] + [f"lg_s{k}" for k in range(5, -1, -1)]
            + ["cal_fail", "lost", "locked", "lg_pdl", "lg_pdc", "lg_inj", "lg_t1", "lg_t0"]
            + [f"lg_d{k}" for k in range(6, -1, -1)] + [f"lg_b{k}" for k in range(4, -1, -1)])
    outputs = " ".join(f"raw_{pin}" if pin in held else pin for pin in pins)
    digital = " ".join(f"dq{k}" for k in range(len(pins)))
    args = " ".join(f'"{arg}"' for arg in plusargs)
    # ivlng maps the first node of a vector to its highest bit, so both lists run from the top bit.
    return f"""
* ---- logic through d_cosim -------------------------------------------------------
vrst rst_a 0 pwl(0 0 {RESET_TIME} 0 {RESET_TIME + 100e-12} {{vdd}})
aadc [clk_logic rst_a div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger]
+    [dclk drst ddiv dj0 dj1 dj2 dj3 dj4 dl2 dimq dipq di dsense dbigger] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
alogic [dbigger dsense di dipq dimq dl2 dj4 dj3 dj2 dj1 dj0 ddiv drst dclk]
+      [{digital}]
+      sq_logic
.model sq_logic d_cosim(simulation="ivlng" delay=300p
+      sim_args=["{vvp}" {args} {extra}])
adac [{digital}]
+    [{outputs}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
{holds}
"""


def closed_loop(folder, name, fref, vdd, band, code, trim, delay, stop, views=None, core=None,
                step_at=STEP_AT, extra=None, sense=None, sd=None, step=PHASE_STEP, logic=None):
    """One closed-loop run from a warm start; returns its waves, reference edges and CPU in s.

    extra maps more column names to the vectors that wrdata writes for them. logic holds more
    keyword arguments of cosim_lines (fraction, null_trim, warm); with null_trim the run stops
    when the shim's balanced rises, or at stop.
    """
    extra = extra or {}
    logic = logic or {}
    sd = SD_NOMINAL if sd is None else sd
    deck, edges = common_deck(f"soar-quad closed loop from a warm start ({name})", fref, vdd,
                              delay, stop, views, core, step_at, step=step)
    data = folder / f"{name}.dat"
    dac_bits = " ".join(f"v(lg_d{i})" for i in range(7))
    sd_bits = " ".join(f"v(lg_s{i})" for i in range(6))
    deck += cosim_lines(band, code, trim, sd, trace=folder / f"{name}.trace", **logic)
    until = f"stop when v(balanced) > {vdd / 2:.4f}\n" if logic.get("null_trim") else ""
    deck += f"""
{initial_conditions(fref, views, sense)}* noopalter: no analog and event-driven alternations in the operating point, each of which
* solves the whole IP's analog operating point again (design note "Loop bench: the whole
* transistor IP stops at its operating point")
.options method=trap noopalter=1
.control
set num_threads=1
{until}tran {STEP} {stop} 0 {STEP}
wrdata {data} v(ip)-v(in) i(vdd) v(locked) v(lost) {dac_bits} v(lg_inj) v(div20) {sd_bits} v(balanced) v(cal_fail) {" ".join(extra.values())}
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    cpu = simulate(path, folder / f"{name}.log", stop_when=bool(until))
    names = (["i", "idd", "locked", "lost"] + [f"d{i}" for i in range(7)] + ["inj", "div20"]
             + [f"s{i}" for i in range(6)] + ["balanced", "cal_fail"] + list(extra))
    wave = sqmeasure.read_wrdata(data, names)
    edges = edges[edges <= wave["time"][-1]]
    return wave, edges, cpu


def dac_levels(folder, runs):
    """Mean vtune of each code's free-running runs, from their records after SEARCH_FROM."""
    levels = {}
    for band, code in runs:
        wave = sqmeasure.read_wrdata(folder / f"free_{band}_{code}.dat", FREE_COLUMNS)
        levels.setdefault(code, []).append(float(np.mean(wave["vtune"][wave["time"] >= SEARCH_FROM])))
    return {code: float(np.mean(values)) for code, values in levels.items()}


def fit_core(runs, band, code, gain, fref, vdd, levels=None):
    """Behavioural QVCO parameters through the search's free-running f0 at the preset.

    The band step is the mean of the steps between neighbouring bands run at the same code, and the
    DAC gain is the search's own gain near the target. The view is linear in band and vtune.
    levels (code to vtune) gives the DAC's own volts a code and its level at the preset, so the
    view meets the transistor f0 at the preset and moves with the measured gains near it;
    without them vtune is taken as vdd code / 128.
    """
    good = {(b, c): f for (b, c), f in runs.items() if f is not None}
    if (band, code) not in good:
        raise BenchError(f"no free-running run at band {band}, code {code} to fit the core to")
    steps = band_steps(good)
    if not steps:
        raise BenchError("the search ran no two neighbouring bands at the same code")
    if gain is None or not gain > 0:
        raise BenchError(f"DAC gain {gain} is not positive")
    band_step = float(np.mean(steps))
    if band_step <= 0:
        raise BenchError(f"band step {band_step:g} Hz is not positive")
    if levels is None:
        volts_per_code, vmid = vdd / 128, vdd / 2
        base = good[band, code] - (31 - band) * band_step - gain * (code - 64)
    else:
        codes = np.array(sorted(levels), dtype=float)
        if codes.size < 2 or code not in levels:
            raise BenchError(f"DAC levels at codes {sorted(levels)} cannot give volts a code "
                             f"at code {code}")
        volts_per_code = float(np.polyfit(codes, [levels[c] for c in sorted(levels)], 1)[0])
        if not volts_per_code > 0:
            raise BenchError(f"the DAC's vtune falls with its code ({volts_per_code:g} V a code)")
        vmid = levels[code]
        base = good[band, code] - (31 - band) * band_step
    return {"fnom": 20 * fref, "fbase": base, "fstep": band_step, "kv": gain / volts_per_code,
            "vmid": vmid}


# ------------------------------------------------------------------------------
# Fits of the behavioural QVCO to the bench's own transistor runs
# ------------------------------------------------------------------------------

def core_phase(time, i_diff):
    """Phase of core I, -pi/2 at each rising crossing of ip - in and linear between them.

    Returns the samples from the first to the last crossing (whole cycles) and their phase.
    """
    time = np.asarray(time, dtype=float)
    edges = sqmeasure.crossings(time, i_diff)
    if edges.size < 3:
        raise sqmeasure.MeasureError(f"{edges.size} rising crossings of core I, 3 needed")
    inside = (time >= edges[0]) & (time <= edges[-1])
    phase = -np.pi / 2 + 2 * np.pi * np.interp(time[inside], edges, np.arange(edges.size))
    return inside, phase


def project(time, signal, phase, harmonic):
    """Complex amplitude of signal at a harmonic of phase: a cos(h phase + p) gives a e^jp / 2."""
    weights = np.gradient(time)
    return np.sum(signal * weights * np.exp(-1j * harmonic * phase)) / np.sum(weights)


def tank_fit(wave, t_from):
    """Behavioural QVCO levels from a free-running transistor run after t_from.

    ip - in = 2 amp cos(phase) and ti - tq = 2 atail cos(2 phase + ptail) in the view, and
    qp - qn leads ip - in by 90 degrees when qsense is 1, with qgain times its amplitude. Each
    tank's common mode swings at 2 f0: ip + in - 2 vdd = 2 acm cos(2 phase + pcm), and
    qp + qn the same in antiphase, so acm and pcm are fitted to the difference of the two.
    """
    late = wave["time"] >= t_from
    time = wave["time"][late]
    inside, phase = core_phase(time, wave["i"][late])
    time = time[inside]
    values = {name: wave[name][late][inside] for name in ("i", "q", "ti", "tq", "icm", "qcm")}
    first = project(time, values["i"], phase, 1)
    quadrature = project(time, values["q"], phase, 1)
    tail = project(time, values["ti"] - values["tq"], phase, 2)
    common = project(time, (values["icm"] - values["qcm"]) / 2, phase, 2)
    lead = np.degrees(np.angle(quadrature / first))
    if abs(abs(lead) - 90) > QUADRATURE_TOLERANCE:
        raise sqmeasure.MeasureError(f"core Q is {lead:.0f} degrees from core I, not in quadrature")
    return {"amp": float(abs(first)), "qsense": int(lead > 0),
            "vtail": float(np.mean((values["ti"] + values["tq"]) / 2)),
            "atail": float(abs(tail)), "ptail": float(np.angle(tail) % (2 * np.pi)),
            "qgain": float(abs(quadrature) / abs(first)), "acm": float(abs(common)),
            "pcm": float((np.angle(common) - 2 * np.angle(first)) % (2 * np.pi))}


def idle_fit(time, current, tail, windows):
    """Steady current that a pulser draws from the tail: current = i0 + g v + c dv/dt.

    Fitted by least squares over the (start, end) windows, which hold no pulse.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    tail = np.asarray(tail, dtype=float)
    slope = np.gradient(tail, time)
    mask = np.zeros(time.shape, dtype=bool)
    for start, end in windows:
        mask |= (time >= start) & (time <= end)
    if mask.sum() < 10:
        raise sqmeasure.MeasureError(f"{mask.sum()} samples in the idle windows, 10 needed")
    design = np.column_stack([np.ones(mask.sum()), tail[mask], slope[mask]])
    (i0, g, c), *_ = np.linalg.lstsq(design, current[mask], rcond=None)
    return float(i0), float(g), float(c)


def pulse_harmonic(time, current, edges, window, frequency):
    """Mean over the reference edges of the integral of current e^(j 2 pi f (t - edge)).

    Each integral runs from an edge over window, which should hold a whole number of cycles
    of f so that a steady current drops out. Every window must lie inside the record.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    values = []
    for edge in np.asarray(edges, dtype=float):
        if edge < time[0] or edge + window > time[-1]:
            raise sqmeasure.MeasureError(f"the window after the edge at {edge:g} s leaves the "
                                         f"record")
        inside = (time > edge) & (time < edge + window)
        if inside.sum() < 10:
            raise sqmeasure.MeasureError(f"{inside.sum()} samples after the edge at {edge:g} s")
        # window ends interpolated, so a steady current drops out whatever the sampling
        t = np.concatenate(([edge], time[inside], [edge + window]))
        y = np.interp(t, time, current) * np.exp(2j * np.pi * frequency * (t - edge))
        values.append(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))
    if not values:
        raise sqmeasure.MeasureError("no reference edge to read the pulse on")
    return complex(np.mean(values))


def fit_beta(shares):
    """Realignment factor from the share of a step followed at each stepped edge.

    The first stepped edge meets the core before any pulse has acted on the step, so the
    share after k edges is 1 - (1 - beta)^(k - 1). Least squares over beta in 0.001 to 0.5.
    """
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or shares.size < 3 or not np.all(np.isfinite(shares)):
        raise sqmeasure.MeasureError("three or more finite shares are needed to fit beta")
    pulses = np.arange(shares.size)
    grid = np.linspace(0.001, 0.5, 4991)
    model = 1 - (1 - grid[:, None]) ** pulses[None, :]
    error = np.sum((model - shares[None, :]) ** 2, axis=1)
    best = int(np.argmin(error))
    if best in (0, grid.size - 1):
        raise sqmeasure.MeasureError(f"beta fit ends on its bound ({grid[best]:.3f}): shares "
                                     + " ".join(f"{share:.3f}" for share in shares))
    return float(grid[best])


def fit_injection(harmonic, lock_offset, beta, fref):
    """View parameters that give beta and put core I's lock crossing lock_offset after the edge.

    With the pulse's 2 f0 harmonic J (from its reference edge), the view locks where
    2 a - theta_lock + arg J = 0 at each edge, a being core I's phase there, and core I rises
    where its phase is -pi/2. kshape is 1 because J already carries the pulse's shape.
    """
    omega = 2 * np.pi * 20 * fref
    if not abs(harmonic) > 0:
        raise sqmeasure.MeasureError("the pulse has no 2 f0 content")
    theta = (np.angle(harmonic) - np.pi - 2 * omega * lock_offset + np.pi) % (2 * np.pi) - np.pi
    return {"beta": beta, "qref": abs(harmonic), "kshape": 1.0, "theta_lock": float(theta)}


def start_phase(harmonic, theta_lock, first_edge, error_deg, fref):
    """phase0 that starts core I error_deg of 2 f0 after a lock point at the first edge."""
    omega = 2 * np.pi * 20 * fref
    lock = (theta_lock - np.angle(harmonic)) / 2 - omega * first_edge
    return float((lock + np.radians(error_deg) / 2) % (2 * np.pi))


# ------------------------------------------------------------------------------
# Ten cycles on transistors
# ------------------------------------------------------------------------------

def cycles_per_interval(times, edges):
    """Number of times in each interval between neighbouring edges, [edge k, edge k+1)."""
    times = np.sort(np.asarray(times, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise sqmeasure.MeasureError("edges must be two or more increasing times")
    if not np.all(np.isfinite(times)):
        raise sqmeasure.MeasureError("times must be finite")
    return np.diff(np.searchsorted(times, edges, side="left"))


def counts_per_reference(times, edges, period):
    """Times in each reference interval, the intervals moved half a period away from the times.

    The count between the reference edges themselves would read 19 and 21 whenever a drift of a
    few ps carried a crossing that sits next to an edge across it, so each boundary is moved
    to half a period (of the counted signal) from the circular mean of the crossings.
    """
    times = np.sort(np.asarray(times, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if not period > 0:
        raise sqmeasure.MeasureError(f"period {period} is not positive")
    if times.size == 0:
        raise sqmeasure.MeasureError("no crossings to count")
    index = np.searchsorted(times, edges, side="left")
    inside = index < times.size
    if not np.any(inside):
        raise sqmeasure.MeasureError("no crossing after any reference edge")
    angle = 2 * np.pi * (times[index[inside]] - edges[inside]) / period
    mean = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period
    shift = (mean + period / 2) % period
    return cycles_per_interval(times, edges + shift)


def followed_share(plain, stepped, step_index, step):
    """Share of a reference step that core I followed, from a plain and a stepped run.

    Both are offsets of core I from their own reference edges. The stepped run's edges from
    step_index on come step later, so a core that keeps its phase reads step less than the
    plain run there, and one that follows the whole step reads the same. The mean difference
    before the step is taken out.
    """
    plain = np.asarray(plain, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if plain.shape != stepped.shape or plain.ndim != 1:
        raise sqmeasure.MeasureError("plain and stepped offsets must be equal arrays")
    if not np.all(np.isfinite(plain)) or not np.all(np.isfinite(stepped)):
        raise sqmeasure.MeasureError("offsets must be finite")
    difference = stepped - plain
    return sqmeasure.step_response(difference + np.where(np.arange(plain.size) >= step_index,
                                                         step, 0.0), step_index, step)


def kick_run(folder, name, fref, vdd, band, code, trim, sense, f0):
    """The whole transistor IP free-running at the preset, kicked by KICK_PULSES pulses.

    The logic in d_cosim holds the presets, as its first update comes after the run, and puts
    the injection on at its reset release, as in the runs in lock. The edges come 20 core periods and KICK_SPAN 2 f0 periods over the
    read pulses apart, so the pulses meet the cores across more than one 2 f0 period. Returns the wave, the edges and
    the CPU time.
    """
    period = 1.0 / fref
    spacing = 20 / f0 + KICK_SPAN / (2 * f0) / (KICK_PULSES - 1)
    starts = FIRST_DELAY + spacing * np.arange(KICK_PULSES)
    stop = starts[-1] + period
    deck, edges = common_deck(f"kick run, band {band}, code {code}, sense {sense}", fref, vdd,
                              FIRST_DELAY, stop, starts=starts)
    data = folder / f"{name}.dat"
    deck += cosim_lines(band, code, trim, SD_NOMINAL)
    deck += f"""
{initial_conditions(fref, [], sense)}.options method=trap noopalter=1
.control
set num_threads=1
tran {STEP} {stop} 0 {STEP}
wrdata {data} v(ip)-v(in) v(sense)
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    cpu = simulate(path, folder / f"{name}.log")
    return sqmeasure.read_wrdata(data, ["i", "sense"]), edges, cpu


def kick_fit(crossings, pulses, settle=KICK_SETTLE):
    """Phase and each later pulse's shift from core I's rising crossings after the first pulse.

    The crossings are c_j = a + j T plus the shifts of the pulses after the first. Crossings
    from just before a pulse to settle after it are left out, because the tail still rings
    there, and so is every crossing before the first pulse, where the detector's clock has not
    yet started and the cores run faster. Returns a, T, the shifts of pulses 1 on, the offset
    from each of those pulses to the crossing that core I would have made after it without it,
    and the rms misfit.
    """
    crossings = np.asarray(crossings, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size < 3 or np.any(np.diff(pulses) <= 0) or crossings.size < 3:
        raise sqmeasure.MeasureError("the kick fit needs three or more increasing pulses and "
                                     "crossings")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise sqmeasure.MeasureError("the kick run's crossings must be finite and increasing")
    index = np.arange(crossings.size)
    keep = crossings > pulses[0] + settle
    for pulse in pulses:
        keep &= ~((crossings > pulse - 50e-12) & (crossings <= pulse + settle))
    after = crossings[:, None] > pulses[None, 1:] + settle
    between = np.histogram(crossings[keep], np.append(pulses, np.inf))[0]
    if np.any(between < 2):
        raise sqmeasure.MeasureError("fewer than two settled crossings after a pulse")
    design = np.column_stack([np.ones(crossings.size), index, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(design, crossings[keep], rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - crossings[keep]) ** 2)))
    a, period, shifts = solution[0], solution[1], solution[2:]
    before = a + np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    offsets = (before - pulses[1:]) % period
    return a, period, shifts, offsets, residual


def free_phase(crossings, first_pulse):
    """Last rising crossing of core I before the first pulse and the period just before it."""
    crossings = np.asarray(crossings, dtype=float)
    early = crossings[crossings < first_pulse - 50e-12]
    if early.size < 3:
        raise sqmeasure.MeasureError("fewer than three crossings before the first pulse")
    return float(early[-1]), float(early[-1] - early[-2])


def kick_lock_point(offsets, shifts, half, slip=0.0):
    """Lock offset of core I after the edge and beta, from the shifts of the kick run.

    The shift against the offset is fitted with a mean and two harmonics over one 2 f0 period
    (half a core period). In lock each pulse must make up slip, the reference period less 20
    free-running core periods, so the lock point is where the shift falls through slip as the
    offset grows, and beta is minus the slope there.
    """
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if offsets.shape != shifts.shape or offsets.size < 7:
        raise sqmeasure.MeasureError("seven or more kicks are needed for the lock point")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(shifts)):
        raise sqmeasure.MeasureError("kick offsets and shifts must be finite")
    phase = 2 * np.pi * (offsets % half) / half
    gaps = np.diff(np.sort(np.append(phase, phase.min() + 2 * np.pi)))
    if gaps.max() > np.pi / 2:
        raise sqmeasure.MeasureError(f"the kicks leave {np.degrees(gaps.max()):.0f} degrees of "
                                     f"the 2 f0 period unsampled")

    def basis(angle):
        return np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle),
                                np.cos(2 * angle), np.sin(2 * angle)])
    coefficients, *_ = np.linalg.lstsq(basis(phase), shifts, rcond=None)
    grid = np.linspace(0, 2 * np.pi, 3601)
    curve = basis(grid) @ coefficients - slip
    falling = np.nonzero((curve[:-1] > 0) & (curve[1:] <= 0))[0]
    if falling.size == 0:
        raise sqmeasure.MeasureError(f"the kick run's shift never falls through "
                                     f"{slip * 1e12:.2f} ps: no lock point")
    slopes = np.diff(curve)[falling] / (grid[1] - grid[0]) * 2 * np.pi / half
    best = int(np.argmin(slopes))
    k = falling[best]
    zero = grid[k] + (grid[k + 1] - grid[k]) * curve[k] / (curve[k] - curve[k + 1])
    return float(zero / (2 * np.pi) * half), float(-slopes[best]), falling.size


def in_lock_delay(a, period, lock_offset, first_edge):
    """Reference delay whose first edge meets core I at the kick run's lock point, nearest
    first_edge.

    Core I rises at a + j T before any pulse. The edge keeps the kick run's half of the core
    period: the lock point half a period on is not taken to be the same, because at ff_cold
    the ten-cycle runs started there moved 37 ps in ten cycles (clean-clone CI run at
    2e8966b), and the kick runs measure only the half they cover.
    """
    edge = a - lock_offset + period * np.round((first_edge - (a - lock_offset)) / period)
    return float(edge - EDGE / 2)


def early_decisions(wave, edges, vdd, period):
    """Detector decisions latched after each edge, read just before the next, and early.

    Early is the logic's rule for pair_swap and polarity 0: the pair that the sense selects
    (I-Q for sense 1, I+Q for sense 0) against e_i.
    """
    rows = []
    for edge in edges:
        k = int(np.searchsorted(wave["time"], edge + 0.9 * period))
        if k >= wave["time"].size:
            raise sqmeasure.MeasureError(f"no record 0.9 reference periods after {edge:g} s")
        imq, ipq, e_i, sense = (int(wave[name][k] > vdd / 2)
                                for name in ("imq", "ipq", "ei", "sense"))
        pair = imq if sense else ipq
        rows.append((imq, ipq, e_i, sense, int(not (pair ^ e_i))))
    return rows


def share_bound(count):
    """Least share of a step that core I must follow by the count-th stepped edge."""
    return 1 - (1 - BETA_MIN) ** (count - 1)


def ten_cycle_failures(measured, shares, kick_senses):
    """What the ten-cycle runs of each sense miss: lock at the start, counts, share, sign, sense."""
    failures = []
    for sense, share in shares.items():
        plain, stepped = measured[f"ten_plain_{sense}"], measured[f"ten_step_{sense}"]
        spread = float(np.ptp(plain["offsets"]))
        if not spread <= TEN_PK_PK:
            failures.append(f"sense {sense}: the plain run moved {spread * 1e12:.2f} ps pk-pk, "
                            f"so it did not start in lock")
        if not share[-1] >= share_bound(len(share)):
            failures.append(f"sense {sense}: core I followed {share[-1]:.3f} of the step, under "
                            f"{share_bound(len(share)):.3f}")
        if stepped["decisions"][TEN_STEP_AFTER][4] != 1:
            failures.append(f"sense {sense}: the detector did not call the cores early after "
                            f"the step")
        if not plain["sense"] == stepped["sense"] == kick_senses[sense] == sense:
            failures.append(f"sense {sense}: the quadrature flop read {plain['sense']} and "
                            f"{stepped['sense']}, the kick run {kick_senses[sense]}")
        for name, run in (("plain", plain), ("stepped", stepped)):
            if run["core"].min() != 20 or run["core"].max() != 20:
                failures.append(f"sense {sense}, {name} run: core I made {run['core'].min()} to "
                                f"{run['core'].max()} cycles a reference cycle")
            if run["div20"].min() != 1 or run["div20"].max() != 1:
                failures.append(f"sense {sense}, {name} run: div20 rose {run['div20'].min()} to "
                                f"{run['div20'].max()} times a reference cycle")
    return failures


def around(offsets, centre, period):
    """Offsets moved by whole periods into the period centred on centre."""
    offsets = np.asarray(offsets, dtype=float)
    return centre + (offsets - centre + period / 2) % period - period / 2


def null_bracket(offsets, early):
    """Core I offsets after the edge that bracket the detector's null, as (low, high).

    The detector calls the cores early while core I crosses before the null, so the bracket runs
    from the latest early call to the earliest late one. Where the calls mix, it is the mixed
    zone, from the earliest late call to the latest early one.
    """
    offsets = sqmeasure._samples("offsets", offsets, 2)
    early = np.asarray(early)
    if early.shape != offsets.shape or not np.all((early == 0) | (early == 1)):
        raise sqmeasure.MeasureError("early must be 0 or 1 for every offset")
    called_early, called_late = offsets[early == 1], offsets[early == 0]
    if called_early.size == 0 or called_late.size == 0:
        called = "late" if called_early.size == 0 else "early"
        raise sqmeasure.MeasureError(f"every cycle from {offsets.min() * 1e12:.1f} to "
                                     f"{offsets.max() * 1e12:.1f} ps was called {called}, so the "
                                     f"null is not bracketed")
    if called_early.min() > called_late.max():
        raise sqmeasure.MeasureError("every early call lies after every late call: the "
                                     "detector's sign is reversed")
    if called_early.max() < called_late.min():
        return float(called_early.max()), float(called_late.min())
    return float(called_late.min()), float(called_early.max())


def sample_delay_code(nominal, null, zero, step, half):
    """Sample-delay code that puts the null on the stable zero, from the null at a nominal code.

    A later sample moves the null later by the step a code, so a null after the zero needs a
    lower code. Returns the code, limited to 0 to 63, and whether the limit cut it.
    """
    step = sqmeasure._number("step", step)
    if not step > 0:
        raise sqmeasure.MeasureError(f"sample-delay step {step:g} s is not positive")
    wanted = nominal - injection.null_offset(zero, null, half) / step
    code = int(np.clip(round(wanted), 0, 63))
    return code, not 0 <= round(wanted) <= 63


def trim_start(code, distance=SD_START):
    """Sample delay distance codes from code, on the side that keeps bit 5 of the code.

    The settling run's trim starts at bit 4, so bit 5 stays at the preset.
    """
    if not 0 <= code <= 63:
        raise BenchError(f"sample-delay code {code} outside 0 to 63")
    below = code - distance
    return below if below >= 0 and below // 32 == code // 32 else code + distance


def read_trace(path):
    """The logic's sq_trace lines of a run log, one dict a clk_logic cycle."""
    pattern = re.compile(r"^sq_trace t=(\d+) state=(\S+) sd=(\d+) early=([01]) acc=(\d+) "
                         r"locked=([01]) cal_fail=([01])\s*$")
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("sq_trace"):
            match = pattern.match(line)
            if not match:
                raise sqmeasure.MeasureError(f"{path}: unparsed trace line {line!r}")
            t, state, sd, early, acc, locked, cal_fail = match.groups()
            rows.append({"time": int(t) * 1e-12, "state": state, "sd": int(sd),
                         "early": int(early), "acc": int(acc), "locked": int(locked),
                         "cal_fail": int(cal_fail)})
    if not rows:
        raise sqmeasure.MeasureError(f"{path}: no sq_trace line")
    return rows


def ten_cycles(folder, fref, vdd, band, code, trim, plans, lead=TEN_LEAD):
    """Runs of the whole transistor IP in lock, named in plans.

    plans maps a name to (sense, delay, sd, start, stepped): delay meets the kick run's lock point
    at the first edge, start moves core I's first crossing after the edge that much later, and a
    stepped run takes a PHASE_STEP reference step after TEN_STEP_AFTER measured cycles. lead
    reference cycles come before the measured ones.
    """
    period = 1.0 / fref
    jobs = {}
    for name, (sense, delay, sd, start, stepped) in plans.items():
        first = delay - start
        stop = first + EDGE / 2 + (lead + TEN_CYCLES) * period + period
        step_at = first + (lead + TEN_STEP_AFTER - 0.5) * period if stepped else np.inf
        jobs[name] = (sense, first, stop, step_at, sd)
    extra = {"imq": "v(e_imq)", "ipq": "v(e_ipq)", "ei": "v(e_i)", "sense": "v(sense)"}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(closed_loop, folder, name, fref, vdd, band, code, trim,
                                     first, stop, [], None, at, extra, sense, sd)
                   for name, (sense, first, stop, at, sd) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    t0 = 1.0 / (20 * fref)
    measured = {}
    for name, (wave, edges, cpu) in results.items():
        edges = edges[:lead + TEN_CYCLES + 1]
        if edges.size != lead + TEN_CYCLES + 1:
            raise BenchError(f"{name} has {edges.size} reference edges, not "
                             f"{lead + TEN_CYCLES + 1}")
        every = sqmeasure.phase_at_edges(wave["time"], wave["i"], edges, t0)
        calls = early_decisions(wave, edges[:-1], vdd, period)
        measured_edges = edges[lead:]
        core = sqmeasure.crossings(wave["time"], wave["i"])
        div20 = sqmeasure.crossings(wave["time"], wave["div20"], vdd / 2)
        measured[name] = {
            "core": counts_per_reference(core, measured_edges, t0),
            "div20": counts_per_reference(div20, measured_edges, 1.0 / fref),
            "offsets": every[lead:],
            "lead": every[:lead],
            "every": every[:-1],
            "early": np.array([row[4] for row in calls]),
            "decisions": calls[lead:],
            "sense": int(wave["sense"][-1] > vdd / 2),
            "sd": sum(int(wave[f"s{i}"][-1] > vdd / 2) << i for i in range(6)),
            "power": sqmeasure.mean_power(wave["time"], wave["idd"], vdd, measured_edges[0],
                                          measured_edges[TEN_STEP_AFTER]),
            "codes": sorted({sum(int(value > vdd / 2) << i for i, value in
                                 enumerate(wave[f"d{i}"][k] for i in range(7)))
                             for k in range(0, wave["time"].size, 100)}),
            "cpu": cpu,
        }
    return measured


def sense_bracket(measured, names, zero, t0):
    """Null bracket of one sense from the named runs, every offset taken near zero."""
    offsets = np.concatenate([around(measured[name]["every"], zero, t0) for name in names])
    early = np.concatenate([measured[name]["early"] for name in names])
    return null_bracket(offsets, early)


def print_run(name, run):
    print(f"core I crossing after each reference edge and the detector's call (1 early), {name}, "
          f"sample delay {run['sd']}: "
          + " ".join(f"{offset * 1e12:.1f}:{call}" for offset, call in
                     zip(run["every"], run["early"])) + " ps")


# ------------------------------------------------------------------------------
# Run forms
# ------------------------------------------------------------------------------

def report_settling(wave, edges, fref, vdd, code, step_at, with_power):
    """Drift, flags and any step response of a closed-loop run; returns the printed lines."""
    t0 = 1.0 / (20 * fref)
    t = wave["time"]
    offsets = sqmeasure.phase_at_edges(t, wave["i"], edges, t0)
    before = np.nonzero(edges < step_at)[0]
    drift = sqmeasure.drift(offsets[before], 20)
    final = sum(int(wave[f"d{i}"][-1] > vdd / 2) << i for i in range(7))
    settled = offsets[before[-20:]].mean()
    error_deg = ((offsets[0] - settled) / (t0 / 2) * 360 + 180) % 360 - 180
    # Against the unstepped reference grid the core moves from 0 to the whole step, taken from
    # the mean of the last 20 cycles before it, so that the start does not bias the response.
    core = offsets.copy()
    core[int(before[-1]) + 1:] += PHASE_STEP
    step = []
    if before.size < offsets.size:
        step = sqmeasure.step_response(core[before[-20]:], 20, PHASE_STEP)

    lines = [f"core I crossing after the reference edge: {offsets[0] * 1e12:.1f} ps at the first "
             f"edge, {settled * 1e12:.1f} ps settled",
             f"initial_error_deg = {abs(error_deg):.1f}",
             f"phase_drift_ps = {drift * 1e12:.3f}"]
    if with_power:
        power = sqmeasure.mean_power(t, wave["idd"], vdd, edges[before[-20]], edges[before[-1]])
        lines.append(f"power_mw = {power * 1e3:.3f}")
    lines += [f"locked = {int(wave['locked'][-1] > vdd / 2)}",
              f"lost = {int(wave['lost'][-1] > vdd / 2)}",
              f"dac_code_end = {final}",
              f"dac_code_start = {code}"]
    lines += [f"step response cycle {index + 1}: {share:.3f} of the step"
              for index, share in enumerate(step[:12])]
    return lines, offsets


def full_form(folder, fref, vdd, band, code, trim, f0):
    """1.6 us of the whole transistor IP (LOOP_FORM=full), from the kick run's lock point."""
    kicks = kick_lock(folder, fref, vdd, band, code, trim, f0)
    t0 = 1.0 / (20 * fref)
    # edges ERROR_DEG of 2 f0 early, so core I first crosses that much after its lock point
    delay = kicks[SENSE]["delay"] - ERROR_DEG / 360 * t0 / 2 + LOCK_POINT
    wave, edges, cpu = closed_loop(folder, "loop", fref, vdd, band, code, trim, delay, STOP)
    np.savetxt(folder / "edges.txt", edges)
    lines, _ = report_settling(wave, edges, fref, vdd, code, STEP_AT, with_power=True)
    print("\n".join(lines))
    print(f"CPU time of the closed-loop run: {cpu / 60:.1f} min")


def pulse_run(folder, fref, vdd, band, code, trim, delay, core, lock_offset):
    """The transistor pulser into the fitted view over a few reference cycles.

    The view's core I crosses lock_offset after each reference edge and takes no phase from
    the pulses, so the pulser meets the tail as it will in lock: its charge follows the tail.
    Returns the pulser's steady tail current (i0, g, c), the 2 f0 harmonic of its pulse after
    that current is taken out, and the CPU time.
    """
    first_edge = reference_pwl(fref, delay, delay + 1e-9)[1][0]
    held = dict(core, beta=0.0,
                phase0=(-np.pi / 2 - 2 * np.pi * 20 * fref * (first_edge + lock_offset))
                % (2 * np.pi))
    extra = {"iinj": "v(xip.xvco.xcore.iinj)", "tail": "v(xip.ti)-v(xip.tq)"}
    stop = delay + PULSE_CYCLES / fref
    wave, edges, cpu = closed_loop(folder, "pulses", fref, vdd, band, code, trim, delay, stop,
                                   SETTLING_VIEWS, held, extra=extra)
    period = 1.0 / fref
    # the logic enables the injection at its first clock, a few reference cycles in
    enabled = [edge for edge in edges
               if np.all(wave["inj"][(wave["time"] >= edge - period)
                                     & (wave["time"] <= edge + period)] > vdd / 2)]
    if len(enabled) < 2:
        raise BenchError(f"the pulse run has {len(enabled)} reference cycles with the injection "
                         f"on, 2 needed")
    # the pulse is read on the edges whose core crossings give the lock point in the plain
    # ten-cycle run
    last = TEN_LEAD + TEN_CYCLES
    lock_edges = edges[last + 1 - LOCK_MEAN:last + 1]
    if lock_edges.size != LOCK_MEAN or not all(edge in enabled for edge in lock_edges):
        raise BenchError("the pulse run does not reach the lock-point edges with the injection on")
    edges = np.array(enabled)
    current = wave["iinj"] * 1e-3
    windows = [(edge + start * period, edge + end * period)
               for edge in edges for start, end in ((0.15, 0.45), (0.65, 0.95))]
    idle = idle_fit(wave["time"], current, wave["tail"], windows)
    slope = np.gradient(wave["tail"], wave["time"])
    pulse = current - (idle[0] + idle[1] * wave["tail"] + idle[2] * slope)
    harmonic = pulse_harmonic(wave["time"], pulse, lock_edges, period / 2, 40 * fref)
    return idle, harmonic, cpu


def kick_lock(folder, fref, vdd, band, code, trim, f0):
    """Lock point, stable zero, beta and in-lock delay in each quadrature sense, from two kick
    runs."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {sense: pool.submit(kick_run, folder, f"kick_{sense}", fref, vdd, band, code,
                                      trim, sense, f0)
                   for sense in (1, 0)}
        runs = {sense: future.result() for sense, future in futures.items()}
    found = {}
    for sense, (wave, edges, cpu) in runs.items():
        crossings = sqmeasure.crossings(wave["time"], wave["i"])
        _, period, shifts, offsets, residual = kick_fit(crossings, edges)
        if residual > KICK_RESIDUAL:
            raise BenchError(f"kick run, sense {sense}: the crossings miss a core with one "
                             f"shift a pulse by {residual * 1e12:.2f} ps rms")
        slip = 1 / fref - 20 * period
        lock, beta, zeros = kick_lock_point(offsets, shifts, period / 2, slip)
        zero, _, _ = kick_lock_point(offsets, shifts, period / 2, 0.0)
        last, local = free_phase(crossings, edges[0])
        delay = in_lock_delay(last, local, lock, FIRST_DELAY + EDGE / 2)
        found[sense] = {"lock": lock, "zero": zero, "beta": beta, "zeros": zeros,
                        "delay": delay, "period": period,
                        "sense": int(wave["sense"][-1] > vdd / 2), "cpu": cpu,
                        "residual": residual}
        print(f"kick run, sense {sense}: {KICK_PULSES} pulses across {KICK_SPAN} 2 f0 periods, CPU "
              f"{cpu / 60:.1f} min; f0 {1 / period / 1e9:.6f} GHz, misfit "
              f"{residual * 1e12:.3f} ps rms; shift of each pulse against core I's offset after "
              f"its edge: "
              + " ".join(f"{o * 1e12:.1f}:{d * 1e12:+.2f}" for o, d in zip(offsets, shifts))
              + " ps")
        print(f"kick run, sense {sense}: lock point {lock * 1e12:.1f} ps after the edge, where "
              f"a pulse makes up the {slip * 1e12:.2f} ps that 20 free-running core periods "
              f"fall short of the reference period ({zeros} such points); stable zero "
              f"{zero * 1e12:.1f} ps, where a pulse moves nothing; beta {beta:.4f}, "
              f"quadrature flop reads {found[sense]['sense']}")
    return found


def sample_delay_run(folder, fref, vdd, sd):
    """Delay from refclk to sclk at one sample-delay code: bias, reference path and pulser.

    The pulser drives the detector's clock input with the tanks idle, and the injection is off.
    Returns the delay at the last reference edge and the CPU time.
    """
    period = 1.0 / fref
    stop = FIRST_DELAY + 3.5 * period
    pwl, _ = reference_pwl(fref, FIRST_DELAY, stop, np.inf)
    half = REF_VPPD / 4
    codes = "\n".join(f"vsd{k} sd{k} 0 {vdd * bit}" for k, bit in enumerate(bits(sd, 6)))
    name = f"sample_delay_{sd}"
    data = folder / f"{name}.dat"
    deck = f"""* sample delay of sq_pulser at code {sd}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}

vdd   vdd   0 {vdd}
vsig  refd 0 pwl({pwl})
eref_p ref_ps 0 vol = '{REF_CM} + {half} * v(refd)'
eref_n ref_ns 0 vol = '{REF_CM} - {half} * v(refd)'
rref_p ref_ps ref_p 50
rref_n ref_ns ref_n 50

xbias vdd 0 vbn vbp sq_bias
xref  vdd 0 ref_p ref_n refclk clk_logic sq_refbuf
vinj  inj 0 0
{codes}
xpul  vdd 0 vbp refclk inj sd0 sd1 sd2 sd3 sd4 sd5 ti tq sclk sq_pulser
xbbd  vdd 0 vbp vdd vdd vdd vdd sclk e_imq e_ipq e_i sq_bbd

* ---- tail stand-in: 1 pF a side, Lt across, DC path to 0.9 V ----------------
cti ti 0 1p
ctq tq 0 1p
rti ti vt 1k
rtq tq vt 1k
vt  vt 0 0.9
lt  ti lm 1.5n
rlt lm tq 4

.options method=trap
.control
set num_threads=1
tran 1p {stop} 0 1p
wrdata {data} v(refclk) v(sclk)
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    cpu = simulate(path, folder / f"{name}.log")
    wave = sqmeasure.read_wrdata(data, ["refclk", "sclk"])
    refclk = sqmeasure.crossings(wave["time"], wave["refclk"], vdd / 2)
    sclk = sqmeasure.crossings(wave["time"], wave["sclk"], vdd / 2)
    if refclk.size < 2 or sclk.size < 2:
        raise BenchError(f"{name}: {refclk.size} refclk and {sclk.size} sclk edges, 2 needed")
    last = refclk[-1]
    after = sclk[sclk > last]
    if after.size == 0 or after[0] - last > period / 2:
        raise BenchError(f"{name}: no sclk edge within half a period of the last refclk edge")
    return float(after[0] - last), cpu


def view_null(folder, fref, vdd, band, code, trim, sd, core, centre, name):
    """The detector's null on the fitted view, its pulse step off, swept through centre.

    The view runs fast by the sweep of VIEW_SWEEPS[name] a reference cycle, so core I crosses
    that much earlier after each edge, from half the span after centre to as much before it.
    The logic stays idle, so the presets hold the DAC and the sample delay. Returns the bracket
    and the run's measures, or None for the bracket when the sweep misses the null.
    """
    sweep, span = VIEW_SWEEPS[name]
    period = 1.0 / fref
    t0 = 1.0 / (20 * fref)
    cycles = VIEW_LEAD + int(round(span / sweep)) + 1
    stop = FIRST_DELAY + (cycles + 1) * period
    first_edge = reference_pwl(fref, FIRST_DELAY, FIRST_DELAY + 1e-9)[1][0]
    detuning = sweep * fref / t0
    preset = core["fbase"] + (31 - band) * core["fstep"]
    start = centre + span / 2 + VIEW_LEAD * sweep
    swept = dict(core, beta=0.0, fshift=core.get("fshift", 0.0) + 20 * fref + detuning - preset,
                 phase0=(-np.pi / 2 - 2 * np.pi * (20 * fref + detuning) * (first_edge + start))
                 % (2 * np.pi))
    extra = {"imq": "v(e_imq)", "ipq": "v(e_ipq)", "ei": "v(e_i)", "sense": "v(sense)"}
    wave, edges, cpu = closed_loop(folder, name, fref, vdd, band, code, trim, FIRST_DELAY, stop,
                                   SETTLING_VIEWS, swept, extra=extra, sd=sd,
                                   logic={"warm": False})
    edges = edges[:cycles + 1]
    if edges.size != cycles + 1:
        raise BenchError(f"{name} has {edges.size} reference edges, not {cycles + 1}")
    every = around(sqmeasure.phase_at_edges(wave["time"], wave["i"], edges, t0), centre, t0)
    calls = early_decisions(wave, edges[:-1], vdd, period)
    early = np.array([row[4] for row in calls])
    run = {"every": every[:-1], "early": early, "sd": sd, "cpu": cpu,
           "sense": int(wave["sense"][-1] > vdd / 2)}
    try:
        bracket = null_bracket(every[VIEW_LEAD:-1], early[VIEW_LEAD:])
    except sqmeasure.MeasureError as error:
        print(f"{name}: {error}")
        bracket = None
    return bracket, run


def view_error(view, transistor):
    """Distance of the view's null (its bracket's middle) from the transistor bracket, 0 inside."""
    middle = sum(view) / 2
    low, high = transistor
    return max(low - middle, middle - high, 0.0)


def two_run_form(folder, fref, vdd, band, code, trim, runs, gain, corner):
    """Kick runs, ten cycles on transistors, the view check and the settling run with its trim.

    The kick runs find the lock point and the stable zero in each quadrature sense and the
    zero-detuning code. Sweep runs of the whole transistor IP at the nominal sample delay
    bracket the detector's null in each sense, which gives the code that puts it on the stable
    zero. The settling run takes the QVCO and the dividers behavioural and every other block on
    transistors, starts at the zero-detuning code with the sample delay SD_START codes off, and
    lets the logic's null lock and null trim run. Plain and stepped ten-cycle runs then bracket
    the null in each sense at the trimmed code.
    """
    t0 = 1.0 / (20 * fref)
    half = t0 / 2
    failures = []
    core = fit_core(runs, band, code, gain, fref, vdd, dac_levels(folder, runs))
    free = sqmeasure.read_wrdata(folder / f"free_{band}_{code}.dat", FREE_COLUMNS)
    core.update(tank_fit(free, SEARCH_FROM))
    if core["qsense"] != SENSE:
        raise BenchError(f"the preset's free-running run settled in sense {core['qsense']}, not "
                         f"the kicked sense {SENSE}")
    kicks = kick_lock(folder, fref, vdd, band, code, trim, runs[band, code])

    # zero-detuning code from the kick runs, which the view then meets at the preset
    f_kick = float(np.mean([1.0 / kick["period"] for kick in kicks.values()]))
    zero_code = code + (20 * fref - f_kick) / gain
    core["fbase"] += f_kick - runs[band, code]
    print(f"zero-detuning code {zero_code:.3f}: the kick runs' f0 {f_kick / 1e9:.6f} GHz at code "
          f"{code} (free-running run {runs[band, code] / 1e9:.6f} GHz), {gain / 1e3:.1f} kHz a "
          f"code")
    if not 0 <= zero_code < 127:
        raise BenchError(f"the zero-detuning code {zero_code:.2f} is outside the DAC")

    # the sample delay's step at the corner, then sweeps through the null at the nominal code
    # beside the pulse run
    with ThreadPoolExecutor(max_workers=len(SD_STEP_CODES)) as pool:
        delays = dict(zip(SD_STEP_CODES, pool.map(
            lambda sd: sample_delay_run(folder, fref, vdd, sd), SD_STEP_CODES)))
    low, high = SD_STEP_CODES
    sd_step = (delays[high][0] - delays[low][0]) / (high - low)
    print(f"sample delay: refclk to sclk {delays[low][0] * 1e12:.2f} ps at code {low} and "
          f"{delays[high][0] * 1e12:.2f} ps at code {high}, {sd_step * 1e12:.3f} ps a code")
    print(f"sd_step_ps = {sd_step * 1e12:.3f}")
    if not sd_step >= SD_STEP_MIN:
        raise BenchError(f"the sample delay moves {sd_step * 1e12:.3f} ps a code, under "
                         f"{SD_STEP_MIN * 1e12:.1f}: sq_pulser's trim does not act, so the null "
                         f"trim cannot run")
    sweeps = {f"ten_sweep_{sense}": (sense, kick["delay"], SD_NOMINAL, TEN_START, True)
              for sense, kick in kicks.items()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulses = pool.submit(pulse_run, folder, fref, vdd, band, code, trim, FIRST_DELAY, core,
                             kicks[SENSE]["zero"])
        nominal = pool.submit(ten_cycles, folder, fref, vdd, band, code, trim, sweeps,
                              SWEEP_LEAD)
        (idle, harmonic, pulse_cpu), swept = pulses.result(), nominal.result()

    # a sweep that leaves every cycle on one side of the null runs again SD_HOP codes towards it
    codes, nominal_brackets, swept_at = {}, {}, {}
    pending = {sense: SD_NOMINAL for sense in kicks}
    for _ in range(SD_ROUNDS):
        for sense, sd in pending.items():
            name = f"ten_sweep_{sense}"
            print_run(name, swept[name])
            early = swept[name]["early"]
            try:
                nominal_brackets[sense] = sense_bracket(swept, [name], kicks[sense]["zero"], t0)
                swept_at[sense] = sd
            except sqmeasure.MeasureError as error:
                print(f"{name} at sample delay {sd}: {error}")
                if not np.all(early == early[0]):
                    raise BenchError(f"{name}: {error}") from error
                # all early: the null lies after every offset, so the sample must come earlier
                hop = -SD_HOP if early[0] == 1 else SD_HOP
                if not 0 <= sd + hop <= 63 and sd in (0, 63):
                    raise BenchError(f"{name}: the null lies beyond the trim's range") from error
                pending[sense] = int(np.clip(sd + hop, 0, 63))
                continue
        pending = {sense: sd for sense, sd in pending.items() if sense not in nominal_brackets}
        if not pending:
            break
        swept = ten_cycles(folder, fref, vdd, band, code, trim,
                           {f"ten_sweep_{sense}": (sense, kicks[sense]["delay"], sd, TEN_START,
                                                   True)
                            for sense, sd in pending.items()}, SWEEP_LEAD)
    if pending:
        raise BenchError(f"no sweep bracketed the null in sense {sorted(pending)} within "
                         f"{SD_ROUNDS} rounds")

    for sense, kick in kicks.items():
        bracket, at = nominal_brackets[sense], swept_at[sense]
        middle = sum(bracket) / 2
        codes[sense], limited = sample_delay_code(at, middle, kick["zero"], sd_step, half)
        offset = injection.null_offset(kick["zero"], middle, half)
        print(f"null at sample delay {at}, sense {sense}: {bracket[0] * 1e12:.1f} to "
              f"{bracket[1] * 1e12:.1f} ps after the edge, {offset * 1e12:+.1f} ps from the stable "
              f"zero ({injection.detuning_hz(kick['beta'], offset, f_kick, fref) / 1e3:+.0f} kHz "
              f"held, positive slow); code on the zero {codes[sense]}"
              + (" (at the trim's limit)" if limited else ""))
        if limited:
            failures.append(f"sense {sense}: the null needs a sample delay past the trim's range")

    # QVCO view fitted to the transistor runs, locking on the kick runs' stable zero
    beta = kicks[SENSE]["beta"]
    core.update(fit_injection(harmonic, kicks[SENSE]["zero"], beta, fref))
    core.update({"iidle": idle[0], "gidle": idle[1], "cidle": idle[2]})
    first_edge = reference_pwl(fref, FIRST_DELAY, FIRST_DELAY + 1e-9)[1][0]
    core["phase0"] = start_phase(harmonic, core["theta_lock"], first_edge, ERROR_DEG, fref)
    print(f"pulse run: transistor pulser into the fitted view, CPU {pulse_cpu / 60:.1f} min; "
          f"2 f0 content of a pulse {abs(harmonic) * 1e15:.1f} fC at "
          f"{np.degrees(np.angle(harmonic)):.1f} degrees of 2 f0 from the reference edge; "
          f"steady tail current {idle[0] * 1e6:.2f} uA, {idle[1] * 1e6:.2f} uS, "
          f"{idle[2] * 1e15:.2f} fF")

    # view check at the nominal sample delay, and the fitted null offset if it misses
    target, view_sd = nominal_brackets[SENSE], swept_at[SENSE]
    bracket, run = view_null(folder, fref, vdd, band, code, trim, view_sd, core,
                             sum(target) / 2, "view_check")
    print_run("view check", run)
    if bracket is None:
        raise BenchError(f"the view check's sweep of {VIEW_SWEEPS['view_check'][1] * 1e12:.0f} ps "
                         f"missed the view's null")
    error = view_error(bracket, target)
    print(f"view check, sense {SENSE}, sample delay {view_sd}: the view's null "
          f"{bracket[0] * 1e12:.1f} to {bracket[1] * 1e12:.1f} ps against the transistor bracket "
          f"{target[0] * 1e12:.1f} to {target[1] * 1e12:.1f} ps, {error * 1e12:.2f} ps outside it; "
          f"CPU {run['cpu'] / 60:.1f} min")
    if error > VIEW_TOLERANCE:
        core["tnull"] = sum(bracket) / 2 - sum(target) / 2
        bracket, run = view_null(folder, fref, vdd, band, code, trim, view_sd, core,
                                 sum(target) / 2, "view_recheck")
        print_run("view recheck", run)
        if bracket is None:
            raise BenchError("the view recheck's sweep missed the view's null")
        error = view_error(bracket, target)
        print(f"view recheck with a fitted null offset of {core['tnull'] * 1e12:.2f} ps at the "
              f"detector's inputs: the view's null {bracket[0] * 1e12:.1f} to "
              f"{bracket[1] * 1e12:.1f} ps, {error * 1e12:.2f} ps outside the transistor bracket")
    print(f"view_null_error_ps = {error * 1e12:.2f}")
    if error > VIEW_TOLERANCE:
        failures.append(f"the view places the null {error * 1e12:.2f} ps outside the transistor "
                        f"bracket, over {VIEW_TOLERANCE * 1e12:.0f} ps")

    print(f"settling run: QVCO, div2 and div10 behavioural, every other block on transistors; "
          f"QVCO fitted at {corner}: fbase {core['fbase'] / 1e9:.6f} GHz, band step "
          f"{core['fstep'] / 1e6:.3f} MHz, kv {core['kv'] / 1e6:.3f} MHz/V at "
          f"{core['vmid']:.4f} V, tank {4 * core['amp']:.3f} Vppd (core Q {core['qgain']:.3f} of "
          f"it) with {2 * core['acm']:.3f} Vpp of 2 f0 common mode at "
          f"{np.degrees(core['pcm']):.1f} degrees, tail {core['vtail']:.3f} V "
          f"and {4 * core['atail']:.3f} Vppd at {np.degrees(core['ptail']):.1f} degrees, qsense "
          f"{core['qsense']}, beta {beta:.4f} (kick run, sense {SENSE}), stable zero "
          f"{kicks[SENSE]['zero'] * 1e12:.1f} ps (kick run), theta_lock "
          f"{np.degrees(core['theta_lock']):.1f} degrees")
    print("settling run parameters: "
          + " ".join(f"{name}:{value:.9g}" for name, value in core.items()))

    # The settling run trims the sense of the corner, and the other sense's ten-cycle runs go
    # beside it at the code that the sweep run's bracket gives. Ten cycles on transistors at
    # the trimmed code follow.
    def plans(sense, sd):
        delay = kicks[sense]["delay"]
        return {f"ten_plain_{sense}": (sense, delay, sd, -TEN_START, False),
                f"ten_step_{sense}": (sense, delay, sd, TEN_START, True)}
    other = 1 - SENSE
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, fref, vdd, band, zero_code, trim,
                               trim_start(codes[SENSE]), core, SETTLING_VIEWS, gain)
        beside = pool.submit(ten_cycles, folder, fref, vdd, band, code, trim,
                             plans(other, codes[other]))
        trimmed, settling_failures = settling.result()
        measured = beside.result()
    failures += settling_failures
    measured.update(ten_cycles(folder, fref, vdd, band, code, trim, plans(SENSE, trimmed)))
    delays_in = {SENSE: trimmed, other: codes[other]}
    shares = {sense: followed_share(measured[f"ten_plain_{sense}"]["offsets"],
                                    measured[f"ten_step_{sense}"]["offsets"],
                                    TEN_STEP_AFTER, PHASE_STEP)
              for sense in kicks}
    failures += report_ten_cycles(measured, shares, kicks, delays_in, band, code, f_kick, fref,
                                  t0)
    if failures:
        raise BenchError("; ".join(failures))


def report_ten_cycles(measured, shares, kicks, delays_in, band, code, f0, fref, t0):
    """Prints the ten-cycle runs at the trimmed sample delay; returns their failures."""
    failures = []
    for sense in (1, 0):
        plain, stepped = measured[f"ten_plain_{sense}"], measured[f"ten_step_{sense}"]
        share = shares[sense]
        how = "trimmed by the logic in the settling run" if sense == SENSE else \
            "placed from the sweep run's bracket"
        print(f"ten-cycle runs, sense {sense}: whole transistor IP from band {band}, code {code}, "
              f"sample delay {delays_in[sense]} ({how}), plain from {TEN_START * 1e12:.0f} ps "
              f"before the kick run's lock point and stepped from as much after it with a "
              f"+{PHASE_STEP * 1e12:.0f} ps reference step after {TEN_STEP_AFTER} measured "
              f"cycles; CPU {plain['cpu'] / 60:.1f} and {stepped['cpu'] / 60:.1f} min; DAC codes "
              f"{plain['codes']} and {stepped['codes']}")
        print_run(f"plain run, sense {sense}", plain)
        print_run(f"stepped run, sense {sense}", stepped)
        print(f"ten_pk_pk_ps_{sense} = {np.ptp(plain['offsets']) * 1e12:.3f}")
        for index, value in enumerate(share):
            print(f"step followed, sense {sense}, cycle {index + 1}: {value:.3f} of the step "
                  f"(at least {share_bound(index + 1):.3f})")
        print(f"step_followed_share_{sense} = {share[-1]:.3f}")
        print(f"early_after_step_{sense} = {stepped['decisions'][TEN_STEP_AFTER][4]}")
        print(f"sense_read_{sense} = {plain['sense']} (kick run {kicks[sense]['sense']})")
        try:
            low, high = sense_bracket(measured, [f"ten_plain_{sense}", f"ten_step_{sense}"],
                                      kicks[sense]["zero"], t0)
        except sqmeasure.MeasureError as error:
            failures.append(f"sense {sense} at sample delay {delays_in[sense]}: {error}")
            continue
        offset = injection.null_offset(kicks[sense]["zero"], (low + high) / 2, t0 / 2)
        held = injection.detuning_hz(kicks[sense]["beta"], offset, f0, fref)
        edge = max(abs(injection.detuning_hz(kicks[sense]["beta"],
                                             injection.null_offset(kicks[sense]["zero"], value,
                                                                   t0 / 2), f0, fref))
                   for value in (low, high))
        print(f"null bracket, sense {sense}, sample delay {delays_in[sense]}: {low * 1e12:.1f} to "
              f"{high * 1e12:.1f} ps after the edge, its middle {offset * 1e12:+.2f} ps from the "
              f"stable zero {kicks[sense]['zero'] * 1e12:.1f} ps; held detuning "
              f"{held / 1e3:+.1f} kHz (positive slow), {edge / 1e3:.1f} kHz at the bracket's "
              f"farther end")
        print(f"null_detuning_khz_{sense} = {held / 1e3:.1f}")
        if abs(held) > DETUNING_MAX:
            failures.append(f"sense {sense}: the null at sample delay {delays_in[sense]} holds "
                            f"{held / 1e3:+.1f} kHz, over {DETUNING_MAX / 1e3:.0f}")
    counts = np.concatenate([run["core"] for run in measured.values()])
    divided = np.concatenate([run["div20"] for run in measured.values()])
    print(f"core_cycles_min = {counts.min()}")
    print(f"core_cycles_max = {counts.max()}")
    print(f"div20_edges_min = {divided.min()}")
    print(f"div20_edges_max = {divided.max()}")
    print(f"power_mw = {measured[f'ten_plain_{SENSE}']['power'] * 1e3:.3f}")
    for failure in ten_cycle_failures(measured, shares, {s: k["sense"] for s, k in kicks.items()}):
        failures.append(f"ten-cycle runs: {failure}")
    return failures


def settling_run(folder, fref, vdd, band, zero_code, trim, start_sd, core, views, gain):
    """The settling run through the null lock and null trim, and its report.

    It starts at the zero-detuning code and fraction and ends when the shim sees early and late
    balanced, or at SETTLING_CAP. Returns the trimmed sample delay and the failures.
    """
    code = int(np.floor(zero_code))
    fraction = int(round((zero_code - code) * 64))
    if fraction == 64:
        code, fraction = code + 1, 0
    t0 = 1.0 / (20 * fref)
    period = 1.0 / fref
    print(f"settling run: from code {code} and {fraction}/64, sample delay {start_sd}, sense "
          f"{SENSE}, the logic's null lock and null trim at "
          + " ".join(f"{name} {value}" for name, value in NULL_TRIM.items()))
    wave, edges, cpu = closed_loop(folder, "settling", fref, vdd, band, code, trim, FIRST_DELAY,
                                   SETTLING_CAP, views, core, step_at=np.inf, sd=start_sd,
                                   extra={"sense": "v(sense)"},
                                   logic={"fraction": fraction, "null_trim": True})
    np.savetxt(folder / "edges.txt", edges)
    trace = read_trace(folder / "settling.trace")
    end = wave["time"][-1]
    balanced = bool(wave["balanced"][-1] > vdd / 2)
    print(f"settling run: CPU {cpu / 60:.1f} min, ended at {end * 1e6:.3f} us "
          + ("when early and late balanced" if balanced else "at its cap, unbalanced"))
    states = []
    for row in trace:
        if not states or states[-1][1] != row["state"]:
            states.append((row["time"], row["state"]))
    print("settling run, logic states: "
          + ", ".join(f"{state} from {time * 1e6:.3f} us" for time, state in states))
    trims = []
    for row in trace:
        if row["state"].lower().find("trim") >= 0 and (not trims or trims[-1] != row["sd"]):
            trims.append(row["sd"])
    print("settling run, sample delay through the trim: " + " ".join(str(sd) for sd in trims))

    failures = []
    # the drift window is the last 20 reference cycles whose core crossing lies in the record
    usable = edges[edges < end - t0]
    if usable.size < 21:
        raise BenchError(f"the settling run ended after {usable.size} reference cycles, 21 needed")
    window = usable[-21:]
    offsets = sqmeasure.phase_at_edges(wave["time"], wave["i"], usable, t0)
    drift = sqmeasure.drift(offsets, 20)
    settled = counts_per_reference(sqmeasure.crossings(wave["time"], wave["i"]), window, t0)
    last = trace[-1]
    final = last["acc"] / 64
    residual = (zero_code - final) * gain
    first = offsets[0]
    error_deg = ((first - offsets[-20:].mean()) / (t0 / 2) * 360 + 180) % 360 - 180
    print(f"core I crossing after the reference edge: {first * 1e12:.1f} ps at the first edge, "
          f"{offsets[-20:].mean() * 1e12:.1f} ps over the last 20 cycles")
    print(f"initial_error_deg = {abs(error_deg):.1f}")
    print(f"phase_drift_ps = {drift * 1e12:.3f}")
    print(f"settling run, core cycles a reference cycle over the drift window: "
          f"{settled.min()} to {settled.max()}")
    print(f"dac_code_start = {code + fraction / 64:.4f}")
    print(f"dac_code_end = {final:.4f}")
    print(f"residual_detuning_khz = {residual / 1e3:.1f}")
    print(f"sd_trim_code = {last['sd']}")
    print(f"sense = {SENSE} (quadrature flop {int(wave['sense'][-1] > vdd / 2)})")
    print(f"locked = {int(wave['locked'][-1] > vdd / 2)}")
    print(f"lost = {int(wave['lost'][-1] > vdd / 2)}")
    print(f"cal_fail = {last['cal_fail']}")
    if not balanced:
        failures.append(f"settling run: early and late had not balanced by "
                        f"{SETTLING_CAP * 1e6:.1f} us")
    if last["cal_fail"]:
        failures.append("settling run: the logic failed calibration")
    if settled.min() != 20 or settled.max() != 20:
        failures.append(f"settling run: core I made {settled.min()} to {settled.max()} cycles a "
                        f"reference cycle in the drift window")
    if abs(error_deg) < 90:
        failures.append(f"settling run: started {abs(error_deg):.1f} degrees of 2 f0 from where it "
                        f"settled, under 90")
    return last["sd"], failures


def settling_form(folder, fref, vdd, band, code, trim, corner):
    """The settling run alone (LOOP_FORM=settling), for swapping blocks while designing.

    LOOP_CORE gives the QVCO view's parameters, as the two-run form prints them, LOOP_VIEWS the
    blocks taken behavioural (default: the QVCO and the dividers), LOOP_ZERO the zero-detuning
    code, LOOP_GAIN the DAC gain in Hz a code and LOOP_SD the sample delay at the start.
    """
    core = {}
    for word in os.environ.get("LOOP_CORE", "").split():
        name, _, value = word.partition(":")
        try:
            core[name] = float(value)
        except ValueError as error:
            raise BenchError(f"LOOP_CORE: {word!r} is not name:number") from error
    if not core:
        raise BenchError("LOOP_FORM=settling needs LOOP_CORE, as the two-run form prints it")
    views = BEHAVIOURAL or SETTLING_VIEWS
    if "sq_qvco" not in views:
        raise BenchError("the settling run needs the behavioural QVCO in LOOP_VIEWS")
    try:
        zero = float(os.environ.get("LOOP_ZERO", code))
        gain = float(os.environ["LOOP_GAIN"])
        start_sd = int(os.environ.get("LOOP_SD", SD_NOMINAL))
    except (KeyError, ValueError) as error:
        raise BenchError(f"LOOP_FORM=settling needs LOOP_GAIN and numbers in LOOP_ZERO and "
                         f"LOOP_SD ({error})") from error
    print(f"settling run alone: behavioural {' '.join(views)}, from code {zero:.3f}")
    _, failures = settling_run(folder, fref, vdd, band, zero, trim, start_sd, core, views, gain)
    if failures:
        raise BenchError("; ".join(failures))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(env("SIGNOFF_DIR"))
    fref = float(env("SIGNOFF_FREF"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    trim = int(os.environ.get("LOOP_TRIM", "1"))
    global SENSE
    if "LOOP_SENSE" not in os.environ:
        if corner not in SENSE_AT:
            raise BenchError(f"no quadrature sense is set for corner {corner}")
        SENSE = SENSE_AT[corner]
    print(f"quadrature sense of the settling run: {SENSE}")
    if FORM not in ("two", "full", "settling"):
        raise BenchError(f"LOOP_FORM must be two, full or settling, not {FORM}")

    # LOOP_PRESET="BAND CODE" skips the search while designing (full and settling forms).
    if os.environ.get("LOOP_PRESET"):
        if FORM == "two":
            raise BenchError("LOOP_PRESET needs LOOP_FORM=full or settling: the two-run form "
                             "is fitted to the search's runs")
        band, code = (int(word) for word in os.environ["LOOP_PRESET"].split())
        f_code, slope = float("nan"), float("nan")
        runs = {}
    else:
        band, code, f_code, slope, runs = preset_search(folder, fref, vdd, trim,
                                                        start=SEARCH_START.get(corner))
    print(f"preset band {band}, code {code}; nearest run {f_code / 1e9:.6f} GHz, "
          f"{slope / 1e3:.1f} kHz per code")

    if FORM == "full":
        # with LOOP_PRESET the kick runs space their edges from 20 fref
        full_form(folder, fref, vdd, band, code, trim, f_code if runs else 20 * fref)
    elif FORM == "settling":
        if not os.environ.get("LOOP_PRESET"):
            raise BenchError("LOOP_FORM=settling needs LOOP_PRESET, the preset of its LOOP_CORE")
        settling_form(folder, fref, vdd, band, code, trim, corner)
    else:
        two_run_form(folder, fref, vdd, band, code, trim, runs, slope, corner)


def print_cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"CPU time of the bench: {(children.ru_utime + children.ru_stime) / 60:.1f} min in "
          f"its simulations, {(own.ru_utime + own.ru_stime) / 60:.1f} min in its own process")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
    finally:
        print_cpu()
