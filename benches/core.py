# ------------------------------------------------------------------------------
# core.py: QVCO core swing, trim choice and device voltages
# ------------------------------------------------------------------------------

import os
import re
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
SETTLE = 80e-9            # kick to the first trim step, at the reset code
DWELL = 25e-9             # each trim code
MEASURE = 10e-9           # end of each dwell
VOLTAGE_FROM = 5e-9       # device voltages after the start-up kick
EDGE = 50e-12             # trim bit edges
SOURCE = 500              # ohm, logic drivers of the band and trim bits
BANDS = (0, 8, 16, 24, 31)
RESET_TRIM = 1
TRIM_CODES = (0, 1, 2, 3)  # in the logic's order; t0 is the LSB
RADIO_LOAD = "75f"        # on each tank node
RADIO_COUPLING = "10f"    # between the I and Q tanks
TUNE_SOURCE = "5k"        # stands in for the DAC's output resistance
MIN_SAMPLES = 100         # in a measured window
QUADRATURE_TOLERANCE = 10.0
DEVICE_LIMIT = 1.95       # V, gate-source, drain-source or gate-drain
LIMIT_CORNER = "ff_cold"
WORKERS = min(os.cpu_count() or 1, 3)
TANKS = {"I": ("ip", "in"), "Q": ("qp", "qn")}
NAMES = ["ip", "in", "qp", "qn", "ti", "tq"]

# sq_dac is no cell of this configuration, so vtune comes from a source at the DAC's code 0
# and code 127 outputs. The values are those of the dac bench at commit 9dadc02 at each
# corner (design note "sq_dac: settling after a code step", section 5).
DAC_ENDS = {
    "tt":      {0: 0.0000, 127: 0.8875},
    "ss_hot":  {0: 0.0000, 127: 1.1246},
    "ff_cold": {0: 0.0000, 127: 0.7478},
}


# ------------------------------------------------------------------------------
# Core devices, read from the netlist
# ------------------------------------------------------------------------------

def core_devices(text):
    """(name, drain, gate, source) of every MOSFET in sq_qvco_core, and the cell's ports."""
    match = re.search(r"^\.subckt\s+sq_qvco_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no subcircuit sq_qvco_core in the netlist")
    ports = match.group(1).split()
    body = re.sub(r"\n\+", " ", match.group(2))
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and re.search(r"__[np]fet_\w+$", fields[5]):
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise BenchError("no MOSFET found in sq_qvco_core")
    return devices, ports


def probe(node, ports):
    return f"v({node})" if node in ports else f"v(xvco.xcore.{node})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def trim_steps():
    """(code, start, end) of the reset code and each code of the trim sweep."""
    steps = [(RESET_TRIM, 0.0, SETTLE)]
    for index, code in enumerate(TRIM_CODES):
        start = SETTLE + index * DWELL
        steps.append((code, start, start + DWELL))
    return steps


def trim_source(k, vdd):
    """PWL of trim bit k over the reset code and the sweep."""
    steps = trim_steps()
    level = [vdd * ((code >> k) & 1) for code, _, _ in steps]
    points = [f"0 {level[0]:g}"]
    for (_, start, _), before, after in zip(steps[1:], level, level[1:]):
        if after != before:
            points += [f"{start:.4e} {before:g}", f"{start + EDGE:.4e} {after:g}"]
    return " ".join(points)


def deck(folder, name, vdd, band, vtune, probes):
    bits = "\n".join(f"vb{k} bs{k} 0 dc {vdd * ((band >> k) & 1)}\nrb{k} bs{k} b{k} {SOURCE}"
                     for k in range(5))
    trims = "\n".join(f"vt{k} ts{k} 0 pwl({trim_source(k, vdd)})\nrt{k} ts{k} t{k} {SOURCE}"
                      for k in range(2))
    stop = trim_steps()[-1][2]
    return f"""core bench, band {band}, vtune {vtune:.4f} V
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice

* ---- supply, bias, codes --------------------------------------------------------
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0
xbias vdd vss vbn vbp sq_bias
{bits}
{trims}
vtune vs 0 dc {vtune:.6f}
rtune vs vtune {TUNE_SOURCE}

* ---- core with its coils and the radio's load ----------------------------------
xvco vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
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
tran {STEP:g} {stop:.4e} 0 {STEP:g}
wrdata {folder}/{name}.txt {" ".join(probes)}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_run(path, stop, names=NAMES):
    """Columns of one run, which must reach stop."""
    columns = sqmeasure.read_wrdata(path, names)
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


def harmonic_amplitude(time, value, reference, start, stop, harmonic=2):
    """Amplitude of value at harmonic times the frequency of reference, over start to stop.

    The integral runs over whole periods of reference, from its first rising crossing in the
    window to its last, so the other harmonics of that frequency drop out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.shape != reference.shape:
        raise MeasureError("time, value and reference must be equal 1-D arrays")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < MIN_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(mask)} samples in {start:g} to {stop:g} s, "
                           f"at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(value[mask])):
        raise MeasureError("a value in the window that is not a finite number")
    edges = sqmeasure.crossings(time[mask], reference[mask])
    if edges.size < 5:
        raise MeasureError(f"only {edges.size} rising edges of the reference in the window")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])

    # whole periods, ends interpolated onto the edges
    inner = (time > edges[0]) & (time < edges[-1])
    span = np.concatenate(([edges[0]], time[inner], [edges[-1]]))
    samples = np.interp(span, time, value)
    rotation = np.exp(-2j * np.pi * harmonic * frequency * span)
    integral = np.trapezoid(samples * rotation, span)
    return float(2 * abs(integral) / (edges[-1] - edges[0]))


def trim_sweep(columns):
    """{code: (tail, f0, swing_i, swing_q, phase)} over the last MEASURE of each trim code's dwell.

    tail is the TI-TQ amplitude at twice core I's frequency, what the peak detector compares.
    """
    sweep = {}
    for code, _, end in trim_steps()[1:]:
        # one step short of the next code's edge
        end -= STEP
        start = end - MEASURE
        state, phase = tank_state(columns, start, end)
        tail = harmonic_amplitude(columns["time"], columns["ti"] - columns["tq"],
                                  columns["ip"] - columns["in"], start, end)
        sweep[code] = (tail, state["I"][0], state["I"][1], state["Q"][1], phase)
    return sweep


def chosen_trim(tails):
    """Code of the largest tail amplitude in {code: amplitude}, taken in the logic's order.

    The logic keeps a code only when it is bigger than the held peak, so a tie keeps the
    earlier code.
    """
    if set(tails) != set(TRIM_CODES):
        raise MeasureError(f"tail amplitudes for codes {sorted(tails)}, expected {list(TRIM_CODES)}")
    best = None
    for code in TRIM_CODES:
        value = tails[code]
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"trim code {code}: tail amplitude {value} is not a size")
        if best is None or value > tails[best]:
            best = code
    return best


def in_quadrature(phase):
    return abs(abs(phase) - 90) <= QUADRATURE_TOLERANCE


def device_voltages(columns, devices, start):
    """{kind: (volts, device)} of the largest gate-source, drain-source and gate-drain voltage."""
    time = np.asarray(columns["time"], dtype=float)
    mask = time >= start
    if np.count_nonzero(mask) < MIN_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(mask)} samples after {start:g} s, at least {MIN_SAMPLES} needed")
    largest = {}
    for name, drain, gate, source in devices:
        try:
            d, g, s = (np.asarray(columns[node], dtype=float)[mask] for node in (drain, gate, source))
        except KeyError as error:
            raise MeasureError(f"{name}: no column {error}") from error
        for kind, value in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            if not np.all(np.isfinite(value)):
                raise MeasureError(f"{name}: a {kind} that is not a finite number")
            peak = float(np.max(np.abs(value)))
            if kind not in largest or peak > largest[kind][0]:
                largest[kind] = (peak, name)
    if not largest:
        raise MeasureError("no device to read")
    return largest


def check_devices(corner, volts, where):
    """Fails at LIMIT_CORNER when a device voltage reaches DEVICE_LIMIT."""
    if not np.isfinite(volts):
        raise MeasureError(f"device voltage {volts} is not a finite number")
    if corner == LIMIT_CORNER and volts >= DEVICE_LIMIT:
        raise BenchError(f"{where} reaches {volts:.3f} V at {corner}, at or over {DEVICE_LIMIT} V")


def swing_range(runs):
    """(smallest, largest) tank swing over {(band, code): (trim, swing_i, swing_q, ...)}."""
    values = [value for row in runs.values() for value in row[1:3]]
    if not values:
        raise MeasureError("no tank swing to compare")
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a tank swing that is not a finite number")
    return min(values), max(values)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(folder, name, names, devices):
    """One run's ngspice CPU, its trim sweep and its device voltages; runs in a worker."""
    deck_path = folder / name / f"{name}.sp"
    cpu = run_ngspice(deck_path, folder / name / f"{name}.log")
    columns = read_run(folder / name / f"{name}.txt", trim_steps()[-1][2], names)
    return cpu, trim_sweep(columns), device_voltages(columns, devices, VOLTAGE_FROM)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in DAC_ENDS:
        raise BenchError(f"no DAC outputs for corner {corner}")
    devices, ports = core_devices(Path(env("SIGNOFF_NETLIST")).read_text())
    nodes = sorted({node for _, d, g, s in devices for node in (d, g, s)} - set(NAMES))
    names = NAMES + nodes
    probes = [probe(node, ports) for node in names]

    cases = {}
    for band in BANDS:
        for code, vtune in DAC_ENDS[corner].items():
            name = f"band{band:02d}_code{code:03d}"
            (folder / name).mkdir(exist_ok=True)
            (folder / name / f"{name}.sp").write_text(deck(folder / name, name, vdd, band, vtune, probes))
            cases[(band, code)] = name

    # side by side, each ngspice on one thread in its own folder
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(measure, folder, name, names, devices) for key, name in cases.items()}
        results = {key: future.result() for key, future in futures.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    runs = {}
    print(f"{'band':>4} {'code':>4} {'vtune_v':>7} {'trim':>4} "
          + " ".join(f"{f'tail{code}_mv':>9}" for code in TRIM_CODES)
          + f" {'f0_ghz':>7} {'swing_i':>7} {'swing_q':>7} {'phase':>6} {'quad':>4}")
    for (band, code), (_, sweep, _) in results.items():
        trim = chosen_trim({c: values[0] for c, values in sweep.items()})
        tail, frequency, swing_i, swing_q, phase = sweep[trim]
        runs[(band, code)] = (trim, swing_i, swing_q, phase)
        print(f"{band:>4} {code:>4} {DAC_ENDS[corner][code]:>7.4f} {trim:>4} "
              + " ".join(f"{sweep[c][0] * 1e3:>9.1f}" for c in TRIM_CODES)
              + f" {frequency / 1e9:>7.4f} {swing_i:>7.3f} {swing_q:>7.3f} {phase:>6.1f} "
              f"{'yes' if in_quadrature(phase) else 'no':>4}")

    largest = {}
    for key, (_, _, voltages) in results.items():
        for kind, (volts, device) in voltages.items():
            if kind not in largest or volts > largest[kind][0]:
                largest[kind] = (volts, device, key)
    kind, (volts, device, (band, code)) = max(largest.items(), key=lambda item: item[1][0])
    smallest, biggest = swing_range(runs)
    off = sum(not in_quadrature(row[3]) for row in runs.values())
    print(f"largest device voltage: {kind} of {device}, {volts:.3f} V, band {band} at code {code}, "
          f"after {VOLTAGE_FROM * 1e9:.0f} ns")
    print(f"runs off quadrature: {off} of {len(runs)}")
    print(f"CPU: {sum(r[0] for r in results.values()):.0f} s of ngspice in {len(runs)} runs, "
          f"{WORKERS} side by side")
    print(f"vgs_max_v = {largest['vgs'][0]:.3f}")
    print(f"vds_max_v = {largest['vds'][0]:.3f}")
    print(f"vgd_max_v = {largest['vgd'][0]:.3f}")
    print(f"device_max_v = {volts:.3f}")
    print(f"off_quadrature_runs = {off}")
    print(f"swing_max_vppd = {biggest:.3f}")
    print(f"swing_vppd = {smallest:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    check_devices(corner, volts, f"{kind} of {device} (band {band}, code {code})")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"core: {error}", file=sys.stderr)
        sys.exit(1)
