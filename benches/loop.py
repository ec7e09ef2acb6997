# ------------------------------------------------------------------------------
# loop.py: closed loop of the whole transistor IP from a warm start
# ------------------------------------------------------------------------------

import os
import resource
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12            # fixed trap step of every oscillator bench
BAND_STEP = 10e6         # first guess of a band step
BAND_16_GUESS = 2.058e9  # first guess of band 16 at code 64
DAC_GAIN = 110e3         # first guess of the DAC gain a code (about 105 kHz at tt)
MAX_SEARCH_ROUNDS = 6    # rounds of the preset search, each run side by side
STOP = 1.6e-6            # run length
PHASE_STEP = 20e-12      # reference phase step
STEP_AT = 1.2e-6         # time of the phase step
EDGE = 200e-12           # reference edge time
REF_VPPD = 0.8           # reference swing, inside 0.4 to 1.2 Vppd
REF_CM = 0.9             # reference common mode
RESET_TIME = 2e-9        # rst_n low at the start
SEARCH_STOP = 50e-9      # free-running run of the preset search
SEARCH_FROM = 30e-9      # start of the frequency window, after the swing settles
KICK = 12e-3             # start kick, about 1 pC into each tank
KICK_WIDTH = 80e-12
QUADRATURE_TOLERANCE = 20.0   # degrees from 90 in the free-running runs
MIN_SWING = 0.4          # Vppd, below which a core is taken as not oscillating
SENSE = int(os.environ.get("LOOP_SENSE", "1"))   # 1: core Q leads core I
ERROR_DEG = 135.0        # starting 2 f0 phase error from the lock point
LOCK_POINT = float(os.environ.get("LOOP_LOCK_POINT_PS", "0")) * 1e-12

# Blocks that a run takes from spice/behavioural/ (LOOP_VIEWS="sq_bbd sq_dac"),
# used while swapping the blocks to transistors one at a time.
BEHAVIOURAL = os.environ.get("LOOP_VIEWS", "").split()

CELLS = ["sq_bias", "sq_refbuf", "sq_pulser", "sq_qvco", "sq_outbuf", "sq_div2", "sq_div10",
         "sq_bbd", "sq_quadflop", "sq_peakdet", "sq_dac"]


class BenchError(RuntimeError):
    pass


class QuadratureError(BenchError):
    """The cores of a free-running run are not in quadrature."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def top_netlist():
    """sq_top with the blocks named in LOOP_VIEWS taken from their behavioural views."""
    text = (ROOT / "spice" / "sq_top.spice").read_text()
    includes = []
    for cell in BEHAVIOURAL:
        if cell not in CELLS:
            raise BenchError(f"unknown block {cell} in LOOP_VIEWS")
        text = re.sub(rf"\b{cell}\s*$", f"{cell}_bhv", text, flags=re.M)
        includes.append(f".include {ROOT}/spice/behavioural/{cell}.spice")
    if "sq_qvco" in BEHAVIOURAL:
        includes.append(f".include {ROOT}/spice/behavioural/sq_qvco_core.spice")
    return "\n".join(includes) + "\n" + text


def reference_pwl(fref, delay, stop):
    """Differential reference edges (ref_p - ref_n) with the phase step at STEP_AT."""
    period = 1.0 / fref
    points = [(0.0, -1.0)]
    edge_times = []
    k = 0
    while True:
        start = delay + k * period + (PHASE_STEP if delay + k * period >= STEP_AT else 0.0)
        if start > stop:
            break
        edge_times.append(start + EDGE / 2)
        points += [(start, -1.0), (start + EDGE, 1.0),
                   (start + period / 2, 1.0), (start + period / 2 + EDGE, -1.0)]
        k += 1
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return text, np.array(edge_times)


def common_deck(title, fref, vdd, delay, stop):
    pwl, edges = reference_pwl(fref, delay, stop)
    half = REF_VPPD / 4
    deck = f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice
.include {ROOT}/benches/sq_injload.spice
{top_netlist()}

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
+ lg_t0 lg_t1 lg_inj lg_pdc lg_pdl sq_top
xload out_p out_n vload 0 sq_injload
"""
    return deck, edges


def initial_conditions(fref):
    """Start kick: a short charge into each tank, core Q a quarter period after core I.

    An .ic on the tank nodes does not hold against the coils during the operating point, so the
    cores would start from noise and take about 40 ns to grow.
    """
    if "sq_qvco" in BEHAVIOURAL:
        return ""
    quarter = 1.0 / (20 * fref) / 4
    delay_q = 3 * quarter if SENSE else quarter
    return (f"ikick_i in ip pulse(0 {KICK} 0 20p 20p {KICK_WIDTH} 1)\n"
            f"ikick_q qn qp pulse(0 {KICK} {delay_q:.4e} 20p 20p {KICK_WIDTH} 1)\n")


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|Timestep too small",
                                           text, flags=re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path.name}; see {log_path}")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Preset search: free-running f0 of the whole IP at the loop's own step
# ------------------------------------------------------------------------------

def free_running(folder, fref, vdd, band, code, trim):
    deck, _ = common_deck(f"free-running f0, band {band}, code {code}", fref, vdd, 5e-9,
                          SEARCH_STOP)
    levels = (bits(band, 5), bits(code, 7), bits(trim, 2))
    names = ([f"lg_b{i}" for i in range(5)] + [f"lg_d{i}" for i in range(7)]
             + [f"lg_t{i}" for i in range(2)])
    values = levels[0] + levels[1] + levels[2]
    drives = "\n".join(f"v{name} {name} 0 {vdd * value}" for name, value in zip(names, values))
    data = folder / f"free_{band}_{code}.dat"
    deck += f"""
* ---- codes held, injection off -------------------------------------------------
{drives}
vlg_inj lg_inj 0 0
vlg_pdc lg_pdc 0 0
vlg_pdl lg_pdl 0 0
{initial_conditions(fref)}.ic v(xip.vtune)={vdd * code / 128:.4f}
.options method=trap
.control
set num_threads=1
tran {STEP} {SEARCH_STOP} 0 {STEP}
wrdata {data} v(ip)-v(in) v(qp)-v(qn)
.endc
.end
"""
    path = folder / f"free_{band}_{code}.sp"
    path.write_text(deck)
    run_ngspice(path, folder / f"free_{band}_{code}.log")
    wave = sqmeasure.read_wrdata(data, ["i", "q"])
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


def preset_search(folder, fref, vdd, trim, measure=run_points):
    """Band and DAC code that put the free-running f0 on 20 fref.

    Round 1 runs the guessed band and its two neighbours at code 64, and the guessed band at code
    80 for the DAC gain. Round 2 runs the code that the gain asks for in the band nearest the
    target, with a code either side, and later rounds one code each. The search ends when the
    nearest run is within one code's gain of the target or its neighbour code on the other side
    of the target has run, after at most MAX_SEARCH_ROUNDS rounds.
    """
    target = 20 * fref
    guess = min(30, max(1, int(round(16 + (BAND_16_GUESS - target) / BAND_STEP))))
    runs = measure(folder, fref, vdd, trim,
                   [(guess - 1, 64), (guess, 64), (guess + 1, 64), (guess, 80)])

    for round_number in range(2, MAX_SEARCH_ROUNDS + 2):
        good = {(b, c): f for (b, c), f in runs.items() if f is not None}
        if not good:
            raise BenchError(f"no run of the preset search reached quadrature: {sorted(runs)}")
        band, code = min(good, key=lambda point: abs(good[point] - target))
        error = good[band, code] - target
        gain = local_gain(runs, band, target) or local_gain(runs, guess, target) or DAC_GAIN
        other_side = good.get((band, code + (1 if error < 0 else -1)))
        if abs(error) < gain or (other_side is not None and (other_side - target) * error <= 0):
            return band, code, good[band, code], gain
        if round_number > MAX_SEARCH_ROUNDS:
            break

        wanted = int(round(code - error / gain))
        if wanted < 0 or wanted > 127:
            # beyond the DAC: the band that the band step asks for, at the middle of its range,
            # or the next one not yet run; a 1 in the band adds capacitance and lowers f0
            at_middle = good[band, code] - (code - 64) * gain
            shift = int(round((at_middle - target) / BAND_STEP)) or (1 if wanted < 0 else -1)
            step = 1 if shift > 0 else -1
            band += shift
            while (band, 64) in runs:
                band += step
            if not 0 <= band <= 31:
                break
            points = [(band, 64)]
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
            if round_number == 2:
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

def cosim_lines(band, code, trim):
    vvp = ROOT / "build" / "rtl" / "sq_logic_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run make rtl")
    extra = " ".join(f'"{arg}"' for arg in os.environ.get("LOOP_PLUSARGS", "").split())
    # ivlng maps the first node of a vector to its highest bit, so both lists run from the top bit.
    return f"""
* ---- logic through d_cosim -------------------------------------------------------
vrst rst_a 0 pwl(0 0 {RESET_TIME} 0 {RESET_TIME + 100e-12} {{vdd}})
aadc [clk_logic rst_a div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger]
+    [dclk drst ddiv dj0 dj1 dj2 dj3 dj4 dl2 dimq dipq di dsense dbigger] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
alogic [dbigger dsense di dipq dimq dl2 dj4 dj3 dj2 dj1 dj0 ddiv drst dclk]
+      [dcal dlost dlocked dpdl dpdc dinj dt1 dt0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db4 db3 db2 db1 db0]
+      sq_logic
.model sq_logic d_cosim(simulation="ivlng" delay=300p
+      sim_args=["{vvp}" "+warm" "+band={band}" "+dac={code}" "+trim={trim}" {extra}])
adac [dcal dlost dlocked dpdl dpdc dinj dt1 dt0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 db4 db3 db2 db1 db0]
+    [cal_fail lost locked lg_pdl lg_pdc lg_inj lg_t1 lg_t0 lg_d6 lg_d5 lg_d4 lg_d3 lg_d2 lg_d1
+    lg_d0 lg_b4 lg_b3 lg_b2 lg_b1 lg_b0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
"""


def closed_loop(folder, fref, vdd, band, code, trim, delay):
    deck, edges = common_deck("soar-quad closed loop from a warm start", fref, vdd, delay, STOP)
    data = folder / "loop.dat"
    dac_bits = " ".join(f"v(lg_d{i})" for i in range(7))
    deck += cosim_lines(band, code, trim)
    # The .ic on vtune does not hold through the transient operating point, so the DAC filter
    # charges from code 0 over the first 20 ns (listed as loop_vtune_start).
    deck += f"""
{initial_conditions(fref)}.ic v(xip.vtune)={vdd * code / 128:.4f}
* noopalter: no analog and event-driven alternations in the operating point, each of which
* solves the whole IP's analog operating point again (design note "Loop bench: the whole
* transistor IP stops at its operating point")
.options method=trap noopalter=1
.control
set num_threads=1
tran {STEP} {STOP} 0 {STEP}
wrdata {data} v(ip)-v(in) i(vdd) v(locked) v(lost) {dac_bits} v(lg_inj)
.endc
.end
"""
    path = folder / "loop.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(path, folder / "loop.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    names = ["i", "idd", "locked", "lost"] + [f"d{i}" for i in range(7)] + ["inj"]
    wave = sqmeasure.read_wrdata(data, names)
    return wave, edges, cpu


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(env("SIGNOFF_DIR"))
    fref = float(env("SIGNOFF_FREF"))
    vdd = float(env("SIGNOFF_VDD"))
    trim = int(os.environ.get("LOOP_TRIM", "1"))

    # LOOP_PRESET="BAND CODE" skips the search while designing.
    if os.environ.get("LOOP_PRESET"):
        band, code = (int(word) for word in os.environ["LOOP_PRESET"].split())
        f_code, slope = float("nan"), float("nan")
    else:
        band, code, f_code, slope = preset_search(folder, fref, vdd, trim)
    print(f"preset band {band}, code {code}; nearest run {f_code / 1e9:.6f} GHz, "
          f"{slope / 1e3:.1f} kHz per code")

    # Reference delay placing the first reference edge ERROR_DEG of 2 f0 off the lock point.
    t0 = 1.0 / (20 * fref)
    delay = 5e-9 + LOCK_POINT + ERROR_DEG / 360 * t0 / 2
    wave, edges, cpu = closed_loop(folder, fref, vdd, band, code, trim, delay)

    np.savetxt(folder / "edges.txt", edges)
    t = wave["time"]
    offsets = sqmeasure.phase_at_edges(t, wave["i"], edges, t0)
    before = np.nonzero(edges < STEP_AT)[0]
    drift = sqmeasure.drift(offsets[before], 20)
    power = sqmeasure.mean_power(t, wave["idd"], vdd, edges[before[-20]], edges[before[-1]])
    locked = int(wave["locked"][-1] > vdd / 2)
    lost = int(wave["lost"][-1] > vdd / 2)
    final = sum(int(wave[f"d{i}"][-1] > vdd / 2) << i for i in range(7))
    settled = offsets[before[-20:]].mean()
    error_deg = ((offsets[0] - settled) / (t0 / 2) * 360 + 180) % 360 - 180
    # Against the unstepped reference grid the core moves from 0 to the whole step.
    core = offsets.copy()
    core[int(before[-1]) + 1:] += PHASE_STEP
    step = sqmeasure.step_response(core, int(before[-1]) + 1, PHASE_STEP)

    print(f"core I crossing after the reference edge: {offsets[0] * 1e12:.1f} ps at the first "
          f"edge, {settled * 1e12:.1f} ps settled")
    print(f"initial_error_deg = {abs(error_deg):.1f}")
    print(f"phase_drift_ps = {drift * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {locked}")
    print(f"lost = {lost}")
    print(f"dac_code_end = {final}")
    print(f"dac_code_start = {code}")
    for index, share in enumerate(step[:12]):
        print(f"step response cycle {index + 1}: {share:.3f} of the step")
    print(f"CPU time of the closed-loop run: {cpu / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
