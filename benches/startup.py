# ------------------------------------------------------------------------------
# startup.py: QVCO start from rest, mode reached over eight kicks
# ------------------------------------------------------------------------------

import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402
from sqrun import BenchError, env, run_ngspice  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12             # fixed trap step of every oscillator bench
STOP = 100e-9
WINDOW = 5e-9             # phase and 2 f0 amplitude before the end
KICKS = 8                 # start phases, 45 degrees apart
KICK_TANK = 0.05          # V on each tank side
KICK_TAIL = 0.02          # V on each tail side
BANDS = (0, 16, 31)
TRIM = (1, 0)             # t0, t1: the reset code
LOAD = "30f"              # reader load on each tank node
RADIO_LOAD = "75f"        # on each tank node
RADIO_COUPLING = "10f"    # between the I and Q tanks
TUNE_SOURCE = "5k"        # stands in for the DAC's output resistance
QUADRATURE_TOLERANCE = 10.0
SWING_RATIO = 0.5         # smaller over larger core swing of a quadrature start
MIN_SAMPLES = 100
WORKERS = min(os.cpu_count() or 1, 3)
NAMES = ["ip", "in", "qp", "qn", "ti", "tq"]

# The logic resets the DAC to code 64. sq_dac is no cell of this bench, so vtune comes from a
# source at the DAC's code 64 output of the dac bench at commit 9dadc02 at each corner (design
# note "sq_dac: settling after a code step", section 5).
RESET_VTUNE = {"tt": 0.4479, "ss_hot": 0.5684, "ff_cold": 0.3741}

# Bands that reach 2.10 GHz (lower number) and 2.00 GHz (higher number) at each corner, the
# ends of the bands that reach into 2.00-2.10 GHz, from the tuning bench on the core of commit
# b9f419f (design note "QVCO core: bank centred for band_low and band_high together", section 4).
END_BANDS = {
    "tt":      (8, 17),
    "ss_hot":  (0, 8),
    "ff_cold": (18, 29),
}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bands(corner):
    """Bands of the bench at a corner: BANDS and the corner's two end bands."""
    if corner not in END_BANDS or corner not in RESET_VTUNE:
        raise BenchError(f"no end bands or reset vtune for corner {corner}")
    return sorted(set(BANDS) | set(END_BANDS[corner]))


def kick(index, vdd):
    """Tank and tail offsets of one start.

    Node voltages alone start both cores in phase or in antiphase, at a ratio set by the
    start phase; the tail offset stands in for the noise that breaks the symmetry.
    """
    angle = 2 * math.pi * index / KICKS
    core_i = KICK_TANK * math.cos(angle)
    core_q = KICK_TANK * math.sin(angle)
    tail = KICK_TAIL * math.cos(2 * angle + math.pi / 6)
    return (f".ic v(ip)={vdd + core_i:.4f} v(in)={vdd - core_i:.4f} "
            f"v(qp)={vdd + core_q:.4f} v(qn)={vdd - core_q:.4f} "
            f"v(ti)={0.9 + tail:.4f} v(tq)={0.9 - tail:.4f}")


def deck(folder, name, vdd, vtune, band, index):
    bits = "\n".join(f"vb{k} bs{k} 0 dc {vdd * ((band >> k) & 1)}\nrb{k} bs{k} b{k} 500" for k in range(5))
    trims = "\n".join(f"vt{k} ts{k} 0 dc {vdd * bit}\nrt{k} ts{k} t{k} 500" for k, bit in enumerate(TRIM))
    return f"""startup bench, band {band}, kick {index}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice

* ---- supply, bias, codes --------------------------------------------------------
vsup vdd 0 dc {vdd}
xbias vdd 0 vbn vbp sq_bias
{bits}
{trims}
vtune vs 0 dc {vtune:.6f}
rtune vs vtune {TUNE_SOURCE}

* ---- oscillator, reader loads and the radio's load ------------------------------
xvco vdd 0 vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
cip ip 0 {LOAD}
cin in 0 {LOAD}
cqp qp 0 {LOAD}
cqn qn 0 {LOAD}
crip ip 0 {RADIO_LOAD}
crin in 0 {RADIO_LOAD}
crqp qp 0 {RADIO_LOAD}
crqn qn 0 {RADIO_LOAD}
ciq ip qp {RADIO_COUPLING}
{kick(index, vdd)}

.options method=trap
.control
set num_threads=1
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata {folder}/{name}.txt {" ".join(f"v({node})" for node in NAMES)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def final_state(columns):
    """I-Q phase (Q leading positive), TI-TQ pk-pk, both core swings and f0 over the last WINDOW."""
    try:
        time = np.asarray(columns["time"], dtype=float)
        core_i = columns["ip"] - columns["in"]
        core_q = columns["qp"] - columns["qn"]
        tail = columns["ti"] - columns["tq"]
    except KeyError as error:
        raise MeasureError(f"no column {error}") from error
    mask = time >= time[-1] - WINDOW
    if np.count_nonzero(mask) < MIN_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(mask)} samples in the last {WINDOW:g} s, "
                           f"at least {MIN_SAMPLES} needed")
    frequency = sqmeasure.frequency(time[mask], core_i[mask])
    edges_i = sqmeasure.crossings(time[mask], core_i[mask])
    edges_q = sqmeasure.crossings(time[mask], core_q[mask])
    edges_q = edges_q[edges_q <= edges_i[-1]]
    if edges_q.size == 0:
        raise MeasureError("core Q has no rising edge at the end")
    phase = ((edges_i[-1] - edges_q[-1]) * frequency * 360 + 180) % 360 - 180
    swings = sorted((float(np.ptp(core_i[mask])), float(np.ptp(core_q[mask]))))
    return float(phase), float(np.ptp(tail[mask])), swings, float(frequency)


def in_quadrature(phase, smaller, larger):
    """Within QUADRATURE_TOLERANCE of +-90 degrees, with neither core collapsed."""
    values = (phase, smaller, larger)
    if not all(np.isfinite(value) for value in values) or larger <= 0 or smaller < 0:
        raise MeasureError(f"phase {phase}, swings {smaller} and {larger} cannot be judged")
    return abs(abs(phase) - 90) <= QUADRATURE_TOLERANCE and smaller >= SWING_RATIO * larger


def tally(results):
    """(in quadrature, total, {band: in quadrature}) over {(band, kick): quadrature flag}."""
    if not results:
        raise MeasureError("no start to count")
    per_band = {}
    for (band, _), good in results.items():
        per_band[band] = per_band.get(band, 0) + bool(good)
    return sum(per_band.values()), len(results), per_band


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(folder, name):
    """One start's ngspice CPU and final state; runs in a worker."""
    cpu = run_ngspice(folder / f"{name}.sp", folder / f"{name}.log")
    columns = sqmeasure.read_wrdata(folder / f"{name}.txt", NAMES)
    if columns["time"][-1] < STOP - STEP / 2:
        raise MeasureError(f"{name}: run ends at {columns['time'][-1]:g} s, before {STOP:g} s")
    return cpu, final_state(columns)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    chosen = bands(corner)
    vtune = RESET_VTUNE[corner]

    cases = {}
    for band in chosen:
        for index in range(KICKS):
            name = f"startup_{band:02d}_{index}"
            (folder / name).mkdir(exist_ok=True)
            (folder / name / f"{name}.sp").write_text(deck(folder / name, name, vdd, vtune, band, index))
            cases[(band, index)] = name

    # side by side, each ngspice on one thread in its own folder
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(measure, folder / name, name) for key, name in cases.items()}
        results = {key: future.result() for key, future in futures.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"bands {', '.join(str(band) for band in chosen)} at vtune {vtune:.4f} V, trim code 1; "
          f"end bands {END_BANDS[corner][0]} and {END_BANDS[corner][1]}")
    print(f"{'band':>4} {'kick':>4} {'kick_deg':>8} {'phase_deg':>9} {'f0_ghz':>8} {'tail_mvpp':>9} "
          f"{'swing_min':>9} {'swing_max':>9} {'quad':>4}")
    flags = {}
    for (band, index), (_, (phase, tail, (smaller, larger), frequency)) in results.items():
        flags[(band, index)] = in_quadrature(phase, smaller, larger)
        print(f"{band:>4} {index:>4} {360 * index / KICKS:>8.0f} {phase:>9.1f} {frequency / 1e9:>8.4f} "
              f"{tail * 1e3:>9.0f} {smaller:>9.3f} {larger:>9.3f} {'yes' if flags[(band, index)] else 'no':>4}")

    good, total, per_band = tally(flags)
    for band in chosen:
        print(f"starts_in_quadrature_band{band} = {per_band[band]}")
    print(f"starts_in_quadrature = {good}")
    print(f"starts_total = {total}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if good < total:
        off = ", ".join(f"band {band} kick {index}" for (band, index), flag in flags.items() if not flag)
        raise BenchError(f"{total - good} of {total} starts end off quadrature: {off}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
