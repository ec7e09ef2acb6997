# ------------------------------------------------------------------------------
# startup.py: QVCO start from rest, mode reached over eight kicks
# ------------------------------------------------------------------------------

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402
from sqrun import BenchError, env  # noqa: E402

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
VTUNE = 0.45              # V, DAC code 64 of its 0.9 V full scale at tt
LOAD = "30f"              # reader load on each tank node
RADIO_LOAD = "75f"        # on each tank node
RADIO_COUPLING = "10f"    # between the I and Q tanks
QUADRATURE_TOLERANCE = 10.0
SWING_RATIO = 0.5         # smaller over larger core swing of a quadrature start




# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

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


def deck(folder, vdd, band, index):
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
vtune vs 0 dc {VTUNE:.6f}
rtune vs vtune 5k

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
wrdata {folder}/startup_{band:02d}_{index}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def final_state(path):
    """I-Q phase (Q leading positive), ti-tq pk-pk, both core swings and f0 at the end."""
    columns = sqmeasure.read_wrdata(path, ["ip", "in", "qp", "qn", "ti", "tq"])
    time = columns["time"]
    if time.size < 100:
        raise BenchError(f"{path}: run too short")
    core_i = columns["ip"] - columns["in"]
    core_q = columns["qp"] - columns["qn"]
    tail = columns["ti"] - columns["tq"]
    mask = time >= time[-1] - WINDOW
    frequency = sqmeasure.frequency(time[mask], core_i[mask])
    edges_i = sqmeasure.crossings(time[mask], core_i[mask])
    edges_q = sqmeasure.crossings(time[mask], core_q[mask])
    edges_q = edges_q[edges_q <= edges_i[-1]]
    if edges_q.size == 0:
        raise sqmeasure.MeasureError(f"{path}: core Q has no rising edge at the end")
    phase = ((edges_i[-1] - edges_q[-1]) * frequency * 360 + 180) % 360 - 180
    swings = sorted((np.ptp(core_i[mask]), np.ptp(core_q[mask])))
    return phase, np.ptp(tail[mask]), swings, frequency


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = {}
    print(f"{'band':>4} {'kick':>4} {'phase_deg':>10} {'tail_mvpp':>10} {'swing_min':>11} {'swing_max':>11} {'f0_ghz':>8}")
    for band in BANDS:
        counts[band] = 0
        for index in range(KICKS):
            name = f"startup_{band:02d}_{index}"
            (folder / f"{name}.sp").write_text(deck(folder, vdd, band, index))
            result = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
            (folder / f"{name}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise BenchError(f"ngspice failed, see {folder}/{name}.log")
            phase, tail, (smaller, larger), frequency = final_state(folder / f"{name}.txt")
            if abs(abs(phase) - 90) <= QUADRATURE_TOLERANCE and smaller >= SWING_RATIO * larger:
                counts[band] += 1
            print(f"{band:>4} {index:>4} {phase:>10.1f} {tail * 1e3:>10.0f} {smaller:>11.3f} {larger:>11.3f} "
                  f"{frequency / 1e9:>8.4f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for band in BANDS:
        print(f"quad_starts_band{band} = {counts[band]}")
    print(f"quad_starts = {min(counts.values())}")
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
