# ------------------------------------------------------------------------------
# tuning.py: QVCO band coverage, overlap, DAC gain and device voltages
# ------------------------------------------------------------------------------

import re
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
FIRST = 24e-9             # first band, from the start-up kick
DWELL = 6e-9              # each later band
LONG_DWELL = 18e-9        # a band entered by flipping b3 or b4
WINDOW = 3e-9             # frequency window before each band change
VOLTAGE_FROM = 5e-9       # device voltages after the start-up kick
BANDS = [index ^ (index >> 1) for index in range(32)]   # Gray order, one bit changes a step
TRIM = (1, 0)             # t0, t1: the reset code
GAIN_BAND = 16
GAIN_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
GAIN_FIRST = 32e-9        # first code, from the start-up kick
# Each vtune step moves the core's bias ladder through the varactors, and the ladder settles
# in tens of ns, so a 6 ns dwell read 252.4 kHz per LSB at tt where 30 ns reads 246.0.
GAIN_DWELL = 30e-9        # each later code; frequency over its last half
EDGE = 50e-12             # band bit edges
LOAD = "57f"              # div2, bbd and quadflop inputs on each tank node
MIN_SWING = 0.4           # Vppd, below which a run is taken as not oscillating
BAND_LOW, BAND_HIGH = 2.00e9, 2.10e9
QUADRATURE_TOLERANCE = 20.0




# ------------------------------------------------------------------------------
# Core devices, read from the netlist
# ------------------------------------------------------------------------------

def core_devices(netlist):
    """(name, drain, gate, source) of every MOSFET in sq_qvco_core, and its ports."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+sq_qvco_core\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit sq_qvco_core in {netlist}")
    ports = match.group(1).split()
    body = re.sub(r"\n\+", " ", match.group(2))
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and re.search(r"__[np]fet_01v8$", fields[5]):
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise BenchError("no MOSFET found in sq_qvco_core")
    return devices, ports


def probe(node, ports):
    return f"v({node})" if node in ports else f"v(xvco.xcore.{node})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def band_ends():
    """End of each band's dwell in a band sweep."""
    ends = [FIRST]
    for before, after in zip(BANDS, BANDS[1:]):
        flipped = (before ^ after).bit_length() - 1
        ends.append(ends[-1] + (LONG_DWELL if flipped >= 3 else DWELL))
    return ends


def bit_source(k, vdd, bands, ends):
    """PWL of band bit k over a sweep that changes band at each end."""
    level = [vdd * ((band >> k) & 1) for band in bands]
    points = [f"0 {level[0]:g}"]
    for end, before, after in zip(ends, level, level[1:]):
        if after != before:
            points += [f"{end:.4e} {before:g}", f"{end + EDGE:.4e} {after:g}"]
    return " ".join(points)


def deck(folder, name, vdd, bands, stop, probes, vtune_source, source_resistance):
    """One run with the band bits stepped at each band end and vtune from vtune_source."""
    ends = band_ends()
    lines = [f"""tuning bench
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice

* ---- supply, bias --------------------------------------------------------------
vsup vdd 0 dc {vdd}
xbias vdd 0 vbn vbp sq_bias

* ---- codes through 500 ohm, vtune through the DAC's resistance ----------------"""]
    for k in range(5):
        lines.append(f"vb{k} bs{k} 0 pwl({bit_source(k, vdd, bands, ends)})\nrb{k} bs{k} b{k} 500")
    for k, bit in enumerate(TRIM):
        lines.append(f"vt{k} ts{k} 0 dc {vdd * bit}\nrt{k} ts{k} t{k} 500")
    lines.append(f"vtune vs 0 pwl({vtune_source})\nrtune vs vtune {source_resistance}")
    lines.append(f"""
* ---- oscillator and reader loads ------------------------------------------------
vgnd vss 0 dc 0
xvco vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
cip ip 0 {LOAD}
cin in 0 {LOAD}
cqp qp 0 {LOAD}
cqn qn 0 {LOAD}

* Core I starts from an offset and core Q from a short current pulse, a quarter
* period apart and of about the same size, so the run opens near quadrature.
.ic v(ip)={vdd + 0.05:.4f} v(in)={vdd - 0.05:.4f} v(ti)=0.95 v(tq)=0.85
ikick qn qp pulse(0 6m 0 20p 20p 60p 1)

.options method=trap
.control
set num_threads=1
tran {STEP:g} {stop:.4e} 0 {STEP:g}
wrdata {folder}/{name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) {" ".join(probes)}
.endc
.end
""")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read(path, names):
    columns = sqmeasure.read_wrdata(path, names)
    if columns["time"].size < 100:
        raise BenchError(f"{path}: run too short")
    return columns["time"], columns


def window(time, columns, start, stop):
    """Frequency of core I, I-Q phase (Q leading positive) and the smaller tank swing."""
    mask = (time >= start) & (time <= stop)
    core_i = columns["ip"] - columns["in"]
    core_q = columns["qp"] - columns["qn"]
    frequency = sqmeasure.frequency(time[mask], core_i[mask])
    edges_i = sqmeasure.crossings(time[mask], core_i[mask])
    edges_q = sqmeasure.crossings(time[mask], core_q[mask])
    edges_q = edges_q[edges_q <= edges_i[-1]]
    if edges_q.size == 0:
        raise sqmeasure.MeasureError("no rising edge of core Q in the window")
    phase = ((edges_i[-1] - edges_q[-1]) * frequency * 360 + 180) % 360 - 180
    swing = min(np.ptp(core_i[mask]), np.ptp(core_q[mask]))
    return frequency, phase, swing


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    devices, ports = core_devices(env("SIGNOFF_NETLIST"))
    nodes = sorted({node for _, d, g, s in devices for node in (d, g, s)})
    probes = [probe(node, ports) for node in nodes]
    names = ["ip", "in", "qp", "qn", "ti", "tq"] + nodes

    high = vdd * 127 / 128
    ends = band_ends()
    stops = GAIN_FIRST + GAIN_DWELL * np.arange(len(GAIN_CODES))
    steps = []
    for code, stop in zip(GAIN_CODES, stops):
        level = vdd * code / 128
        steps += [f"{stop - GAIN_DWELL + 1e-12:.4e} {level:.6f}", f"{stop:.4e} {level:.6f}"]
    staircase = "0 0 " + " ".join(steps[1:])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The staircase drives vtune stiffly: through 5 kohm the core's own vtune
    # capacitance gives a time constant near 10 ns, longer than a step.
    runs = (("low", list(BANDS), ends[-1], f"0 0 {ends[-1]:.4e} 0", "5k"),
            ("high", list(BANDS), ends[-1], f"0 {high:.6f} {ends[-1]:.4e} {high:.6f}", "5k"),
            ("gain", [GAIN_BAND] * len(BANDS), stops[-1], staircase, "50"))
    for name, bands, stop, source, resistance in runs:
        (folder / f"{name}.sp").write_text(deck(folder, name, vdd, bands, stop, probes, source, resistance))
        result = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            raise BenchError(f"ngspice failed, see {folder / name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # band table
    table = []
    vgs = vds = vgd = 0.0
    swings = []
    off_mode = 0
    for name, vtune in (("low", 0.0), ("high", high)):
        time, columns = read(folder / f"{name}.txt", names)
        for band, end in zip(BANDS, ends):
            frequency, phase, swing = window(time, columns, end - WINDOW, end)
            table.append((band, vtune, frequency, phase, swing))
            swings.append(swing)
            if abs(abs(phase) - 90) > QUADRATURE_TOLERANCE:
                off_mode += 1
        mask = time >= VOLTAGE_FROM
        voltage = {node: columns[node][mask] for node in nodes}
        for _, d, g, s in devices:
            vgs = max(vgs, np.max(np.abs(voltage[g] - voltage[s])))
            vds = max(vds, np.max(np.abs(voltage[d] - voltage[s])))
            vgd = max(vgd, np.max(np.abs(voltage[g] - voltage[d])))
    table.sort(key=lambda row: (row[0], row[1]))

    # DAC gain at one band
    time, columns = read(folder / "gain.txt", names)
    gain = []
    for code, stop in zip(GAIN_CODES, stops):
        frequency, _, _ = window(time, columns, stop - GAIN_DWELL / 2, stop)
        gain.append((code, frequency))
    slopes = [(f2 - f1) / (c2 - c1) for (c1, f1), (c2, f2) in zip(gain, gain[1:])]
    khz_per_lsb = max(abs(slope) for slope in slopes) / 1e3

    # overlap of adjacent bands that reach into the target range
    low = {band: f for band, v, f, _, _ in table if v == 0.0}
    top = {band: f for band, v, f, _, _ in table if v != 0.0}
    overlaps = []
    for band in range(len(BANDS) - 1):
        upper, lower = band, band + 1
        reach = any(low[b] <= BAND_HIGH and top[b] >= BAND_LOW for b in (upper, lower))
        if reach:
            overlaps.append(top[lower] - low[upper])
    if not overlaps:
        raise BenchError("no band reaches into 2.00-2.10 GHz")

    # fine range over the step to the next band
    fine_to_step = min((top[band] - low[band]) / (low[band] - low[band + 1]) for band in range(len(BANDS) - 1))

    with open(folder / "tuning.csv", "w") as out:
        out.write("band,vtune_v,f0_ghz,phase_deg,swing_vppd\n")
        for band, vtune, frequency, phase, swing in table:
            out.write(f"{band},{vtune:.4f},{frequency / 1e9:.6f},{phase:.1f},{swing:.3f}\n")
        for code, frequency in gain:
            out.write(f"{GAIN_BAND},{vdd * code / 128:.4f},{frequency / 1e9:.6f},,\n")

    # A run that left quadrature or barely swings has no frequency of the quadrature mode.
    if off_mode:
        raise BenchError(f"{off_mode} of {len(table)} runs ended off quadrature; see tuning.csv")
    if min(swings) < MIN_SWING:
        raise BenchError(f"smallest swing {min(swings):.3f} Vppd is under {MIN_SWING} Vppd")

    frequencies = [f for _, _, f, _, _ in table]
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"fmin_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"fmax_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_mhz = {min(overlaps) / 1e6:.2f}")
    print(f"khz_per_lsb = {khz_per_lsb:.1f}")
    print(f"khz_per_lsb_min = {min(slopes) / 1e3:.1f}")
    print(f"fine_to_step = {fine_to_step:.2f}")
    print(f"vgs_max_v = {vgs:.3f}")
    print(f"vds_max_v = {vds:.3f}")
    print(f"vgd_max_v = {vgd:.3f}")
    print(f"swing_vppd = {min(swings):.3f}")
    print(f"swing_max_vppd = {max(swings):.3f}")
    print(f"off_quadrature_runs = {off_mode}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
