# ------------------------------------------------------------------------------
# core.py: free-running tank swing of the QVCO core
# ------------------------------------------------------------------------------

import sys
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
STOP = 60e-9
SETTLED = 40e-9           # start of the measured window, after the kick has settled
BANDS = (31, 0)           # lowest and highest band
TRIM = (1, 0)             # t0, t1: the reset code
VTUNE = 0.45              # V, DAC code 64 of its 0.9 V full scale at tt
RADIO_LOAD = "75f"        # on each tank node
RADIO_COUPLING = "10f"    # between the I and Q tanks
MIN_SAMPLES = 100         # in a measured window
TANKS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
NAMES = ["ip", "in", "qp", "qn", "ti", "tq"]




# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(folder, name, vdd, band):
    bits = "\n".join(f"vb{k} bs{k} 0 dc {vdd * ((band >> k) & 1)}\nrb{k} bs{k} b{k} 500" for k in range(5))
    trims = "\n".join(f"vt{k} ts{k} 0 dc {vdd * bit}\nrt{k} ts{k} t{k} 500" for k, bit in enumerate(TRIM))
    return f"""core bench, band {band}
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

* ---- core with its coils and the radio's load ----------------------------------
xvco vdd 0 vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
cip ip 0 {RADIO_LOAD}
cin in 0 {RADIO_LOAD}
cqp qp 0 {RADIO_LOAD}
cqn qn 0 {RADIO_LOAD}
ciq ip qp {RADIO_COUPLING}

* Core I starts from an offset and core Q from a short current pulse, so the run
* opens near quadrature.
.ic v(ip)={vdd + 0.05:.4f} v(in)={vdd - 0.05:.4f} v(ti)=0.95 v(tq)=0.85
ikick qn qp pulse(0 6m 0 20p 20p 60p 1)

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

def read_run(path, stop):
    """Columns of one run, which must reach stop."""
    columns = sqmeasure.read_wrdata(path, NAMES)
    if columns["time"][-1] < stop - STEP / 2:
        raise MeasureError(f"{path}: run ends at {columns['time'][-1]:g} s, before {stop:g} s")
    return columns


def swing(time, value, start, stop):
    """Peak-to-peak of value over start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < MIN_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(mask)} samples in {start:g} to {stop:g} s, "
                           f"at least {MIN_SAMPLES} needed")
    window = value[mask]
    if not np.all(np.isfinite(window)):
        raise MeasureError("a value in the window that is not a finite number")
    return float(np.ptp(window))


def tank_state(columns, start, stop):
    """Frequency, differential swing and swing change over the window, per tank, and the I-Q phase.

    The change is the swing over the window's second half less that over its first, as a share
    of the whole, and the phase is positive with Q leading.
    """
    try:
        time = columns["time"]
        tanks = {tank: columns[p] - columns[n] for tank, (p, n) in TANKS.items()}
    except KeyError as error:
        raise MeasureError(f"no column {error}") from error
    time = np.asarray(time, dtype=float)
    mask = (time >= start) & (time <= stop)
    middle = (start + stop) / 2
    state = {}
    for tank, value in tanks.items():
        whole = swing(time, value, start, stop)
        if whole <= 0:
            raise MeasureError(f"tank {tank} does not move in the window")
        change = (swing(time, value, middle, stop) - swing(time, value, start, middle)) / whole
        state[tank] = (sqmeasure.frequency(time[mask], value[mask]), whole, change)

    edges_i = sqmeasure.crossings(time[mask], tanks["I"][mask])
    edges_q = sqmeasure.crossings(time[mask], tanks["Q"][mask])
    if edges_i.size == 0:
        raise MeasureError("no rising edge of core I in the window")
    edges_q = edges_q[edges_q <= edges_i[-1]]
    if edges_q.size == 0:
        raise MeasureError("no rising edge of core Q before the last of core I")
    phase = ((edges_i[-1] - edges_q[-1]) * state["I"][0] * 360 + 180) % 360 - 180
    return state, float(phase)


def smallest_swing(states):
    """(swing, band, tank) of the smallest tank swing in {band: {tank: (f0, swing, change)}}."""
    rows = [(values[1], band, tank) for band, tanks in states.items() for tank, values in tanks.items()]
    if not rows:
        raise MeasureError("no tank swing to compare")
    for value, band, tank in rows:
        if not np.isfinite(value):
            raise MeasureError(f"band {band}, tank {tank}: swing is not a finite number")
    return min(rows)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    names = {band: f"band{band:02d}" for band in BANDS}
    for band, name in names.items():
        (folder / f"{name}.sp").write_text(deck(folder, name, vdd, band))
    # one run at a time, so the bench holds one core
    cpu = {band: run_ngspice(folder / f"{name}.sp", folder / f"{name}.log") for band, name in names.items()}

    states = {}
    print(f"{'band':>4} {'tank':>4} {'f0_ghz':>9} {'swing_vppd':>10} {'change':>7} {'phase_deg':>9} "
          f"{'tail_mvpp':>9}")
    for band, name in names.items():
        columns = read_run(folder / f"{name}.txt", STOP)
        states[band], phase = tank_state(columns, SETTLED, STOP)
        tail = swing(columns["time"], columns["ti"] - columns["tq"], SETTLED, STOP)
        for tank, (frequency, value, change) in states[band].items():
            print(f"{band:>4} {tank:>4} {frequency / 1e9:>9.4f} {value:>10.3f} {change:>+7.1%} "
                  f"{phase:>9.1f} {tail * 1e3:>9.0f}")

    value, band, tank = smallest_swing(states)
    print(f"smallest swing in band {band}, tank {tank}, over {SETTLED * 1e9:.0f} to {STOP * 1e9:.0f} ns")
    print("CPU time: " + ", ".join(f"band {band} {seconds:.0f} s" for band, seconds in cpu.items())
          + f", {sum(cpu.values()):.0f} s in all")
    print(f"swing_vppd = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
