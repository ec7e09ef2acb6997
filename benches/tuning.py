# ------------------------------------------------------------------------------
# tuning.py: QVCO band coverage, overlap, DAC gain and device voltages
# ------------------------------------------------------------------------------

import csv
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
# The cores of the 300 um tail sources take up to 60 ns to pull from the kick into quadrature,
# and a band sweep that starts off quadrature stays there through the 6 ns dwells.
FIRST = 80e-9             # first band, from the start-up kick
DWELL = 6e-9              # each later band
LONG_DWELL = 18e-9        # a band entered by flipping b3 or b4
WINDOW = 3e-9             # frequency window before each band change
VOLTAGE_FROM = 5e-9       # device voltages after the start-up kick
BANDS = [index ^ (index >> 1) for index in range(32)]   # Gray order, one bit changes a step
TRIM = (1, 0)             # t0, t1: the reset code
CURVE_BANDS = (0, 16, 31)
CURVE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
CURVE_FIRST = 80e-9       # first code, from the start-up kick
# The DAC's output filter and the core's bias taps settle in tens of ns after a code step.
CURVE_DWELL = 40e-9       # each later code; frequency over its last half
EDGE = 50e-12             # band bit and code bit edges
SOURCE = 500              # ohm, logic drivers of the band, trim and code bits
RADIO_LOAD = "75f"        # on each tank node
RADIO_COUPLING = "10f"    # between the I and Q tanks
MIN_SWING = 0.4           # Vppd, below which a run is taken as not oscillating
BAND_LOW, BAND_HIGH = 2.00e9, 2.10e9
QUADRATURE_TOLERANCE = 20.0
CELLS = "sq_injload.spice"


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


def curve_ends():
    """End of each code's dwell in a DAC curve."""
    return [CURVE_FIRST + CURVE_DWELL * index for index in range(len(CURVE_CODES))]


def bit_source(values, k, vdd, ends):
    """PWL of bit k of values[i], which changes at ends[i]."""
    level = [vdd * ((value >> k) & 1) for value in values]
    points = [f"0 {level[0]:g}"]
    for end, before, after in zip(ends, level, level[1:]):
        if after != before:
            points += [f"{end:.4e} {before:g}", f"{end + EDGE:.4e} {after:g}"]
    return " ".join(points)


def deck(folder, name, vdd, bands, codes, ends, stop, probes):
    """One run with the band and code bits stepped at ends."""
    lines = [f"""tuning bench
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/sq_coil.spice
.include {ROOT}/spice/sq_qvco.spice
.include {ROOT}/benches/{CELLS}

* ---- supply, bias --------------------------------------------------------------
vsup vdd 0 dc {vdd}
vgnd vss 0 dc 0
xbias vdd vss vbn vbp sq_bias

* ---- band, trim and DAC code bits through the logic's source resistance -------"""]
    for k in range(5):
        lines.append(f"vb{k} bs{k} 0 pwl({bit_source(bands, k, vdd, ends)})\nrb{k} bs{k} b{k} {SOURCE}")
    for k, bit in enumerate(TRIM):
        lines.append(f"vt{k} ts{k} 0 dc {vdd * bit}\nrt{k} ts{k} t{k} {SOURCE}")
    for k in range(7):
        lines.append(f"vd{k} ds{k} 0 pwl({bit_source(codes, k, vdd, ends)})\nrd{k} ds{k} d{k} {SOURCE}")
    lines.append(f"""xdac vdd vss vbp d0 d1 d2 d3 d4 d5 d6 vtune sq_dac

* ---- oscillator, its readers as in sq_top, and the radio's load ------------------
xvco vdd vss vbp ip in qp qn ti tq vtune b0 b1 b2 b3 b4 t0 t1 sq_qvco
xd2  vdd vss vbp ip in qp qn d2p d2n d2s sq_div2
xbbd vdd vss vbp ip in qp qn sclk e_imq e_ipq e_i sq_bbd
xqf  vdd vss vbp ip in qp qn sense sq_quadflop
xpd  vdd vss vbp ti tq clk pd_clear pd_load bigger sq_peakdet
xout vdd vss vbp ti tq out_p out_n sq_outbuf
xinj out_p out_n vdd vss sq_injload
* The detector's sample clock, the peak detector's clock and its controls rest low.
vsclk sclk 0 dc 0
vclk clk 0 dc 0
vpdc pd_clear 0 dc 0
vpdl pd_load 0 dc 0
cip ip 0 {RADIO_LOAD}
cin in 0 {RADIO_LOAD}
cqp qp 0 {RADIO_LOAD}
cqn qn 0 {RADIO_LOAD}
ciq ip qp {RADIO_COUPLING}

* Core I starts from an offset and core Q from a short current pulse, a quarter
* period apart and of about the same size, so the run opens near quadrature.
.ic v(ip)={vdd + 0.05:.4f} v(in)={vdd - 0.05:.4f} v(ti)=0.95 v(tq)=0.85
ikick qn qp pulse(0 6m 0 20p 20p 60p 1)

.options method=trap
.control
set num_threads=1
tran {STEP:g} {stop:.4e} 0 {STEP:g}
wrdata {folder}/{name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) v(vtune) {" ".join(probes)}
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


def reaching(low, top):
    """Bands whose range, low[band] (code 0) to top[band] (code 127), reaches into 2.00-2.10 GHz."""
    return sorted(band for band in low if low[band] <= BAND_HIGH and top[band] >= BAND_LOW)


def overlaps(low, top):
    """Overlap of each pair of adjacent bands, band and band + 1, of which one reaches into the range.

    A higher band is lower in frequency, so the pair overlaps by the top of band + 1 less the
    bottom of band.
    """
    inside = set(reaching(low, top))
    pairs = [band for band in sorted(low) if band + 1 in low and (band in inside or band + 1 in inside)]
    if not pairs:
        raise sqmeasure.MeasureError("no band reaches into 2.00-2.10 GHz")
    return {band: top[band + 1] - low[band] for band in pairs}


def fine_to_step(low, top):
    """Smallest fine range over the step to the next band, and the bands that do not fall.

    A band whose successor is not below it has no step; it is counted, not measured, so that
    a bank out of order still gives its overlaps.
    """
    ratios = []
    unordered = []
    for band in sorted(low):
        if band + 1 not in low:
            continue
        step = low[band] - low[band + 1]
        if step <= 0:
            unordered.append(band)
            continue
        ratios.append((top[band] - low[band]) / step)
    if not ratios:
        raise sqmeasure.MeasureError("no band falls below the one before it")
    return min(ratios), unordered


def dac_steps(codes, frequencies):
    """Peak and average frequency step per LSB over a code staircase, and their ratio."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.shape != frequencies.shape:
        raise sqmeasure.MeasureError("a curve needs at least three codes, each with a frequency")
    if np.any(np.diff(codes) <= 0):
        raise sqmeasure.MeasureError("codes must rise")
    slopes = np.diff(frequencies) / np.diff(codes)
    average = (frequencies[-1] - frequencies[0]) / (codes[-1] - codes[0])
    if average <= 0:
        raise sqmeasure.MeasureError("the curve does not rise from the first code to the last")
    peak = float(np.max(np.abs(slopes)))
    return peak, float(average), peak / average, float(np.min(slopes))


def curve_bands(low, top):
    """Bands of the DAC curves: those of CURVE_BANDS that reach into 2.00-2.10 GHz.

    Where none of them reaches the range (ss_hot puts it between bands 0 and 16), the band
    nearest its middle is taken instead.
    """
    inside = set(reaching(low, top))
    chosen = [band for band in CURVE_BANDS if band in inside]
    return chosen or [judged_band(low, top)]


def judged_band(low, top):
    """Band of the DAC judgement: the one that reaches into 2.00-2.10 GHz nearest its middle."""
    inside = reaching(low, top)
    if not inside:
        raise sqmeasure.MeasureError("no band reaches into 2.00-2.10 GHz")
    middle = (BAND_LOW + BAND_HIGH) / 2
    return min(inside, key=lambda band: abs((low[band] + top[band]) / 2 - middle))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|Timestep too small", result.stdout + result.stderr,
                                           flags=re.M | re.I):
        raise BenchError(f"ngspice failed, see {folder / name}.log")


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    devices, ports = core_devices(env("SIGNOFF_NETLIST"))
    nodes = sorted({node for _, d, g, s in devices for node in (d, g, s)})
    probes = [probe(node, ports) for node in nodes]
    names = ["ip", "in", "qp", "qn", "ti", "tq", "vtune"] + nodes
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # band sweeps at the lowest and highest code
    ends = band_ends()
    table = []
    vgs = vds = vgd = 0.0
    swings = []
    off_mode = 0
    for name, code in (("low", 0), ("high", 127)):
        run(folder, name, deck(folder, name, vdd, BANDS, [code] * len(BANDS), ends, ends[-1], probes))
        time, columns = read(folder / f"{name}.txt", names)
        for band, end in zip(BANDS, ends):
            frequency, phase, swing = window(time, columns, end - WINDOW, end)
            table.append((band, code, frequency, phase, swing))
            swings.append(swing)
            if abs(abs(phase) - 90) > QUADRATURE_TOLERANCE:
                off_mode += 1
        mask = time >= VOLTAGE_FROM
        voltage = {node: columns[node][mask] for node in nodes}
        for _, d, g, s in devices:
            vgs = max(vgs, np.max(np.abs(voltage[g] - voltage[s])))
            vds = max(vds, np.max(np.abs(voltage[d] - voltage[s])))
            vgd = max(vgd, np.max(np.abs(voltage[g] - voltage[d])))
    low = {band: f for band, code, f, _, _ in table if code == 0}
    top = {band: f for band, code, f, _, _ in table if code == 127}

    # DAC curves in the range
    # A curve of a band outside the range enters no figure, so it is not run.
    stops = curve_ends()
    curves = {}
    for band in curve_bands(low, top):
        name = f"curve{band:02d}"
        run(folder, name, deck(folder, name, vdd, [band] * len(CURVE_CODES), list(CURVE_CODES), stops,
                               stops[-1], probes))
        time, columns = read(folder / f"{name}.txt", names)
        rows = []
        for code, stop in zip(CURVE_CODES, stops):
            frequency, phase, swing = window(time, columns, stop - CURVE_DWELL / 2, stop)
            mask = (time >= stop - CURVE_DWELL / 2) & (time <= stop)
            rows.append((code, float(np.mean(columns["vtune"][mask])), frequency, phase, swing))
        curves[band] = rows
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["run", "band", "code", "vtune_v", "f0_ghz", "phase_deg", "swing_vppd"])
        for band, code, frequency, phase, swing in sorted(table):
            writer.writerow(["sweep", band, code, "", f"{frequency / 1e9:.6f}", f"{phase:.1f}", f"{swing:.3f}"])
        for band, rows in curves.items():
            for code, vtune, frequency, phase, swing in rows:
                writer.writerow(["curve", band, code, f"{vtune:.4f}", f"{frequency / 1e9:.6f}", f"{phase:.1f}",
                                 f"{swing:.3f}"])

    # A run that left quadrature or barely swings has no frequency of the quadrature mode.
    if off_mode:
        raise BenchError(f"{off_mode} of {len(table)} band runs ended off quadrature; see tuning.csv")
    if min(swings) < MIN_SWING:
        raise BenchError(f"smallest swing {min(swings):.3f} Vppd is under {MIN_SWING} Vppd")

    pairs = overlaps(low, top)
    inside = set(reaching(low, top))
    steps = {band: dac_steps([r[0] for r in rows], [r[2] for r in rows]) for band, rows in curves.items()}
    judged_steps = list(steps.values())
    peak = max(s[0] for s in judged_steps)
    ratio = max(s[2] for s in judged_steps)
    frequencies = [f for _, _, f, _, _ in table]
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"bands reaching 2.00-2.10 GHz: {min(inside)} to {max(inside)}; DAC judged in bands "
          f"{', '.join(str(b) for b in sorted(steps))}")
    for band in sorted(curves):
        middle = dict((r[0], r[2]) for r in curves[band])[64]
        print(f"band {band:2d}: code 0 {curves[band][0][2] / 1e9:.4f} GHz, code 64 {middle / 1e9:.4f} GHz, "
              f"code 127 {curves[band][-1][2] / 1e9:.4f} GHz, peak {steps[band][0] / 1e3:.1f} kHz/LSB, "
              f"peak/average {steps[band][2]:.2f}")
    print(f"fmin_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"fmax_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_mhz = {min(pairs.values()) / 1e6:.2f}")
    print(f"khz_per_lsb = {peak / 1e3:.1f}")
    print(f"khz_per_lsb_min = {min(s[3] for s in judged_steps) / 1e3:.1f}")
    print(f"dac_peak_to_average = {ratio:.2f}")
    ratio_fine, unordered = fine_to_step(low, top)
    print(f"fine_to_step = {ratio_fine:.2f}")
    print(f"bands_out_of_order = {len(unordered)}")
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
