# ------------------------------------------------------------------------------
# injection.py: phase-transfer curve of one charge pulse on the QVCO
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12            # fixed trap step of every oscillator bench
SETTLE = 30e-9           # free run before the pulse
AFTER = 10.5e-9          # run after the pulse
SHIFT_FROM = 7e-9        # shift window after the pulse, about one reference period
SHIFT_TO = 10e-9
POINTS = 24              # pulse times over one core period (12 per 2 f0 period)
EDGE_TO_CENTRE = 302e-12 # refclk edge to pulse centre, pulser bench at tt
APERTURE = 30e-12        # assumed sq_bbd aperture delay
BAND = (0, 0, 1, 0, 1)   # b0..b4, 20 units
VTUNE = 1.2
TRIM = (1, 0)            # t0, t1
KICK = ".ic v(ip)=1.9 v(in)=1.7 v(qp)=1.85 v(qn)=1.75"

NAMES = ["ip", "in", "qp", "qn", "ti", "tq", "isink", "isource"]


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(name, enable, edge, vdd, fref):
    """QVCO with the pulser on its tail; one refclk edge at time edge (none if edge is None)."""
    bits = "\n".join(f"vb{k} b{k} 0 {vdd * bit}" for k, bit in enumerate(BAND))
    trims = "\n".join(f"vt{k} t{k} 0 {vdd * bit}" for k, bit in enumerate(TRIM))
    if edge is None:
        drive = f"vdrv drv 0 {vdd}"
    else:
        drive = f"vdrv drv 0 pwl(0 {vdd} {edge:.6e} {vdd} {edge + 60e-12:.6e} 0)"
    stop = SETTLE + AFTER + 2e-9
    return f"""injection bench {name}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice

* ---- supply, bias, codes --------------------------------------------------------
vsup vdd 0 dc {vdd}
xbias vdd 0 vbn vbp sq_bias
{bits}
{trims}
vtune vtune 0 {VTUNE}

* ---- oscillator ----------------------------------------------------------------
xvco vdd 0 vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco

* ---- pulser, refclk from a kit inverter, probes on the tail --------------------
{drive}
xdrv drv 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_2
venb enb 0 {vdd * enable}
xen  enb 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
xpul vdd 0 refclk inj_en pti ptq sclk sq_pulser
vpti ti pti 0
vptq ptq tq 0
csclk sclk 0 30f

{KICK}
.options method=trap
.control
set num_threads=1
option klu=0
tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}
let isink = i(vpti)
let isource = i(vptq)
wrdata {name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) isink isource
.endc
.end
"""


def run(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], stdout=log,
                                stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    waves = sqmeasure.read_wrdata(folder / f"{name}.txt", NAMES)
    if waves["time"][-1] < SETTLE + AFTER:
        raise BenchError(f"{name} stopped at {waves['time'][-1]:.3e} s")
    return waves


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def zero_crossings(time, value):
    """Every zero crossing as (time, +1 rising or -1 falling), in time order."""
    rise = sqmeasure.crossings(time, value, 0.0, "rise")
    fall = sqmeasure.crossings(time, value, 0.0, "fall")
    times = np.concatenate([rise, fall])
    signs = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times)
    return times[order], signs[order]


def shift(reference, pulsed, t_from, t_to):
    """Mean delay of the pulsed run's rising crossings against the reference run's."""
    ref = reference[(reference > t_from) & (reference < t_to)]
    if ref.size < 3:
        raise BenchError("too few crossings in the shift window")
    nearest = np.array([pulsed[np.argmin(np.abs(pulsed - t))] for t in ref])
    return float(np.mean(nearest - ref))


def centroid(time, current, t_from, t_to):
    mask = (time > t_from) & (time < t_to)
    charge = np.trapezoid(current[mask], time[mask])
    if charge <= 0:
        raise BenchError("no charge pulse found")
    return float(np.trapezoid(current[mask] * time[mask], time[mask]) / charge), float(charge)


def envelope(time, value, t_from, t_to, period):
    """Peak-to-peak of value in each period between t_from and t_to."""
    starts = np.arange(t_from, t_to - period, period)
    return np.array([np.ptp(value[(time >= s) & (time < s + period)]) for s in starts])


def sideband_dbc(time, error, carrier, t_from, period_ref, f_carrier):
    """Sideband of a disturbance repeated every reference period, against the carrier."""
    mask = (time >= t_from) & (time < t_from + period_ref)
    t, e = time[mask], error[mask]
    levels = []
    for f in (f_carrier - 1 / period_ref, f_carrier + 1 / period_ref):
        c = np.trapezoid(e * np.exp(-2j * np.pi * f * t), t) / period_ref
        levels.append(20 * np.log10(abs(c) / (carrier / 2)))
    return max(levels)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = Path(env("SIGNOFF_DIR"))
    fref = float(env("SIGNOFF_FREF"))
    vdd = float(env("SIGNOFF_VDD"))

    # free run, for the core phase at the pulse times
    free = run(folder, "free", deck("free", 0, None, vdd, fref))
    t = free["time"]
    core_i = free["ip"] - free["in"]
    rises = sqmeasure.crossings(t, core_i, 0.0, "rise")
    late = rises[rises > SETTLE - 5e-9]
    period = float(np.mean(np.diff(late)))
    f0 = 1 / period
    anchor = late[np.argmin(np.abs(late - SETTLE))]
    targets = anchor + np.arange(POINTS) * period / POINTS
    edges = targets - EDGE_TO_CENTRE

    # reference and pulsed runs, one pulse each, same start
    points = []
    for k, edge in enumerate(edges):
        reference = run(folder, f"ref{k:02d}", deck(f"ref{k:02d}", 0, edge, vdd, fref))
        pulsed = run(folder, f"pul{k:02d}", deck(f"pul{k:02d}", 1, edge, vdd, fref))
        points.append((reference, pulsed))

    rows = []
    for k, (reference, pulsed) in enumerate(points):
        tr, tp = reference["time"], pulsed["time"]
        # the switch drain capacitance carries tail current in both runs: take the difference
        pulse = pulsed["isink"] - np.interp(tp, tr, reference["isink"])
        centre, charge = centroid(tp, pulse, edges[k], edges[k] + 1e-9)
        ir = reference["ip"] - reference["in"]
        ipl = pulsed["ip"] - pulsed["in"]
        ref_rise = sqmeasure.crossings(tr, ir, 0.0, "rise")
        pul_rise = sqmeasure.crossings(tp, ipl, 0.0, "rise")
        before = ref_rise[ref_rise <= centre][-1]
        tau = centre - before
        delay = shift(ref_rise, pul_rise, centre + SHIFT_FROM, centre + SHIFT_TO)
        early = shift(ref_rise, pul_rise, centre + 2e-9, centre + 4e-9)
        swing_ref = envelope(tr, ir, centre - 1e-9, centre + 5e-9, period)
        swing_pul = envelope(tp, ipl, centre - 1e-9, centre + 5e-9, period)
        size = min(swing_ref.size, swing_pul.size)
        dip = float(np.max(1 - swing_pul[:size] / swing_ref[:size])) * 100
        rows.append(dict(k=k, tau=tau, delay=delay, early=early, charge=charge, dip=dip, centre=centre))

    order = np.argsort([row["tau"] for row in rows])
    rows = [rows[i] for i in order]
    tau = np.array([row["tau"] for row in rows])
    delay = np.array([row["delay"] for row in rows])

    # stable zeros: delay crosses zero upwards against pulse time (a late core is pulled in)
    wrap_tau = np.append(tau, tau[0] + period)
    wrap_delay = np.append(delay, delay[0])
    zeros = []
    for j in range(POINTS):
        a, b = wrap_delay[j], wrap_delay[j + 1]
        if a < 0 <= b:
            share = -a / (b - a)
            zero = wrap_tau[j] + share * (wrap_tau[j + 1] - wrap_tau[j])
            slope = (b - a) / (wrap_tau[j + 1] - wrap_tau[j])
            zeros.append((zero % period, slope))
    if not zeros:
        raise BenchError("no stable zero on the phase-transfer curve")
    beta = float(np.mean([slope for _, slope in zeros]))
    peak = min(float(np.max(delay)), float(-np.min(delay)))
    lockrange = peak * f0 * fref / 1e6
    lockrange_beta = beta * (period / 8) * f0 * fref / 1e6

    # stable zero against the zero crossings of I, Q, I-Q, I+Q and TI-TQ (reference run)
    reference = points[0][0]
    tr = reference["time"]
    signals = {
        "i": reference["ip"] - reference["in"],
        "q": reference["qp"] - reference["qn"],
        "imq": (reference["ip"] - reference["in"]) - (reference["qp"] - reference["qn"]),
        "ipq": (reference["ip"] - reference["in"]) + (reference["qp"] - reference["qn"]),
        "tail": reference["ti"] - reference["tq"],
    }
    ref_rise = sqmeasure.crossings(tr, signals["i"], 0.0, "rise")
    base = ref_rise[np.argmin(np.abs(ref_rise - SETTLE))]
    q_rise = sqmeasure.crossings(tr, signals["q"], 0.0, "rise")
    q_lead = ((base - q_rise[q_rise < base][-1]) / period) % 1 < 0.5
    offsets = {}
    for index, (zero, _) in enumerate(zeros):
        lock = base + zero
        for name, value in signals.items():
            times, signs = zero_crossings(tr, value)
            nearest = np.argmin(np.abs(times - lock))
            offsets[(index, name)] = ((times[nearest] - lock) * 1e12, int(signs[nearest]))

    # amplitude dip and direct disturbance at the pulse nearest the first stable zero
    nearest_row = int(np.argmin(np.abs(tau - zeros[0][0])))
    dip = rows[nearest_row]["dip"]
    reference, pulsed = points[rows[nearest_row]["k"]]
    centre = rows[nearest_row]["centre"]
    tail_ref = reference["ti"] - reference["tq"]
    tail_pul = pulsed["ti"] - pulsed["tq"]
    tail_rise_ref = sqmeasure.crossings(reference["time"], tail_ref, 0.0, "rise")
    tail_rise_pul = sqmeasure.crossings(pulsed["time"], tail_pul, 0.0, "rise")
    tail_shift = shift(tail_rise_ref, tail_rise_pul, centre + SHIFT_FROM, centre + SHIFT_TO)
    grid = np.arange(centre - 0.5e-9, centre - 0.5e-9 + 1 / fref, STEP / 2)
    aligned = np.interp(grid - np.where(grid > centre, tail_shift, 0.0), reference["time"], tail_ref)
    error = np.interp(grid, pulsed["time"], tail_pul) - aligned
    carrier = float(np.ptp(tail_ref[(reference["time"] > centre - 3e-9) & (reference["time"] < centre)])) / 2
    disturb = sideband_dbc(grid, error, carrier, grid[0], 1 / fref, 2 * f0)

    # sample clock: nearest I-Q or I+Q crossing after the stable zero, less the aperture
    usable = [(offsets[(0, name)][0], name) for name in ("imq", "ipq", "i")]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print("phase-transfer curve (pulse centre after I rising, core I delay after one reference period)")
    print(f"{'tau_ps':>8} {'delay_ps':>9} {'delay_3ns_ps':>13} {'charge_pc':>10} {'dip_pct':>8}")
    for row in rows:
        print(f"{row['tau'] * 1e12:8.1f} {row['delay'] * 1e12:9.3f} {row['early'] * 1e12:13.3f} "
              f"{row['charge'] * 1e12:10.3f} {row['dip']:8.2f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"q_leads_i = {int(q_lead)}")
    for index, (zero, slope) in enumerate(zeros):
        print(f"stable_zero{index}_ps = {zero * 1e12:.1f}")
        for name in signals:
            value, sign = offsets[(index, name)]
            print(f"zero{index}_to_{name}_ps = {value:.1f}")
            print(f"zero{index}_{name}_edge = {sign}")
    print(f"beta = {beta:.4f}")
    print(f"lockrange_mhz = {lockrange:.3f}")
    print(f"lockrange_beta_mhz = {lockrange_beta:.3f}")
    print(f"amp_dip_pct = {dip:.2f}")
    print(f"disturb_dbc = {disturb:.1f}")
    for value, name in usable:
        print(f"sclk_for_{name}_ps = {value - APERTURE * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
