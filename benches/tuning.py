# ------------------------------------------------------------------------------
# tuning.py: QVCO band coverage, tail trim, DAC step and switch resistance
# ------------------------------------------------------------------------------

import csv
import multiprocessing
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402
from sqmeasure import MeasureError  # noqa: E402
from sqrun import BenchError, env, run_ngspice  # noqa: E402

ROOT = Path.cwd()

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEP = 10e-12              # fixed trap step of every oscillator bench
SETTLE = 28e-9             # kick to the first reading
LONG_SETTLE = 64e-9        # rerun of a band that had not settled
TRIM_DWELL = 12e-9         # each later trim code
LONG_TRIM_DWELL = 16e-9
WINDOW = 2.5e-9            # reading window, at least four core periods above 1.6 GHz
TRIM_CODES = (0, 1, 2, 3)  # t0 is the LSB
CODE_LOW, CODE_HIGH = 0, 127
CURVE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
# The varactor bias keeps drifting by tens of kHz for about 60 ns after the kick, which is
# a sizeable share of a 1-LSB step, so the staircase starts late.
STAIR_SETTLE = 60e-9
STAIR_DWELL = 20e-9        # sq_dac settles a 1-LSB step in about 12 ns
STAIR_WINDOW = 6e-9
VOLTAGE_FROM = 5e-9        # device voltages after the kick itself
EDGE = 50e-12              # bit edges
SOURCE = 500               # ohm, logic drivers of the band, trim and code bits
RADIO_LOAD = "75f"         # on each tank node
RADIO_COUPLING = "10f"     # between the I and Q tanks
MIN_SWING = 0.4            # Vppd, below which a core is taken as not oscillating
BAND_LOW, BAND_HIGH = 2.00e9, 2.10e9
QUADRATURE_TOLERANCE = 10.0
SETTLED_FREQUENCY = 150e3  # Hz between the last two windows
SETTLED_SWING = 0.02       # share of the swing
SETTLED_PHASE = 1.5        # degrees
# A band that far under 2.00 GHz at code 0 cannot reach the range, so its code-127 run is
# skipped. 127 codes at the DAC's 250 kHz limit span 32 MHz.
REACH = 40e6
FMAX_BANDS = 3             # highest bands at code 0 that also get a code-127 run
BANDS = 32
POOL = min(os.cpu_count() or 1, 4)
SWITCH = re.compile(r"^XM(IS|QS|KS|TT)\d+$", re.I)
CELLS = "sq_injload.spice"
# A band row holds code 0 in f0_ghz and code 127 in f0_top_ghz, and its smallest and largest
# swing in the two swing columns.
COLUMNS = ["run", "band", "code", "trim", "vtune_v", "f0_ghz", "phase_deg", "swing_i_vppd", "swing_q_vppd",
           "tail_2f0_v", "tail_phase_deg", "settled", "chosen", "f0_top_ghz", "status"]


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


def switches(devices):
    """Bank and trim switches of the core, named XMIS<k>, XMQS<k>, XMKS<k> and XMTT<k>."""
    found = [device for device in devices if SWITCH.match(device[0])]
    if not found:
        raise BenchError("no bank or trim switch (XMIS, XMQS, XMKS, XMTT) in sq_qvco_core")
    return found


def probe(node, ports):
    return f"v({node})" if node in ports else f"v(xvco.xcore.{node})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bit_source(values, k, vdd, ends):
    """PWL of bit k of values[i], which changes at ends[i]."""
    level = [vdd * ((value >> k) & 1) for value in values]
    points = [f"0 {level[0]:g}"]
    for end, before, after in zip(ends, level, level[1:]):
        if after != before:
            points += [f"{end:.4e} {before:g}", f"{end + EDGE:.4e} {after:g}"]
    return " ".join(points)


def circuit(vdd, band, codes, trims, ends):
    """Bench circuit with the band fixed and the DAC and trim codes stepped at ends."""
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
        lines.append(f"vb{k} bs{k} 0 dc {vdd * ((band >> k) & 1):g}\nrb{k} bs{k} b{k} {SOURCE}")
    for k in range(2):
        lines.append(f"vt{k} ts{k} 0 pwl({bit_source(trims, k, vdd, ends)})\nrt{k} ts{k} t{k} {SOURCE}")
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
""")
    return "\n".join(lines)


def deck(folder, name, vdd, band, codes, trims, ends, probes):
    """Transient from the start-up kick, codes[i] and trims[i] held until ends[i]."""
    return circuit(vdd, band, codes, trims, ends) + f"""
* Core I starts from an offset and core Q from a short current pulse, a quarter
* period apart and of about the same size, so the run opens near quadrature.
.ic v(ip)={vdd + 0.05:.4f} v(in)={vdd - 0.05:.4f} v(ti)=0.95 v(tq)=0.85
ikick qn qp pulse(0 6m 0 20p 20p 60p 1)

.options method=trap
.control
set num_threads=1
tran {STEP:g} {ends[-1]:.4e} 0 {STEP:g}
wrdata {folder}/{name}.txt v(ip) v(in) v(qp) v(qn) v(ti) v(tq) v(vtune) {" ".join(probes)}
.endc
.end
"""


def switch_deck(folder, name, vdd, names, ports):
    """Operating points at every band code, all bank and trim bits on first, with each switch's gds and gate."""
    bands = [BANDS - 1] + list(range(BANDS - 2, -1, -1))
    instances = [f"xvco.xcore.{device.lower()}" for device, _, _, _ in names]
    gates = [probe(gate, ports) for _, _, gate, _ in names]
    lines = [circuit(vdd, BANDS - 1, [CODE_LOW], [TRIM_CODES[-1]], [1e-9]), ".control", "set num_threads=1",
             f"echo \"switches {' '.join(device for device, _, _, _ in names)}\" > {folder}/{name}.txt"]
    for band in bands:
        for k in range(5):
            lines.append(f"alter vb{k} dc={vdd * ((band >> k) & 1):g}")
        lines.append("op")
        values = " ".join(f"@m.{instance}.msky130_fd_pr__nfet_01v8[gds]" for instance in instances)
        lines.append(f"echo \"band {band}\" >> {folder}/{name}.txt")
        lines.append(f"print {values} >> {folder}/{name}.txt")
        lines.append(f"print {' '.join(gates)} >> {folder}/{name}.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Window measurements
# ------------------------------------------------------------------------------

@dataclass
class Reading:
    """Core frequency, Q's phase against I, swings and the tail's 2 f0 over one window."""
    oscillating: bool
    frequency: float = float("nan")
    phase: float = float("nan")
    swing_i: float = 0.0
    swing_q: float = 0.0
    tail: float = 0.0
    tail_phase: float = float("nan")
    vtune: float = float("nan")

    @property
    def swing(self):
        return min(self.swing_i, self.swing_q)

    @property
    def quadrature(self):
        return self.oscillating and abs(abs(self.phase) - 90.0) <= QUADRATURE_TOLERANCE


def read_columns(path, names):
    """Columns of a wrdata file; a fast reader for the wide files of this bench."""
    width = 2 * len(names)
    try:
        lines = Path(path).read_text().splitlines()
        if any(len(line.split()) != width for line in lines):
            raise MeasureError(f"{path}: a row without {width} columns")
        data = np.array(" ".join(lines).split(), dtype=float).reshape(-1, width)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not a number")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def reading(time, columns, start, stop):
    """Reading over [start, stop].

    Phase is Q's rising crossing against I's, positive when Q leads. The tail's 2 f0 is
    taken from v(ti) - v(tq), and its phase is stated against the cores' push-push drive,
    the 2 f0 part of (v(ip) - v(in))^2 - (v(qp) - v(qn))^2: a pair's common source follows
    its core's magnitude, so this is the drive that the two pairs put across the tail, and
    it is the same in both quadrature senses. Positive means that TI-TQ leads the drive.
    """
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 10:
        raise MeasureError(f"window {start:g} to {stop:g} s holds too few samples")
    core_i = columns["ip"] - columns["in"]
    core_q = columns["qp"] - columns["qn"]
    swing_i = float(np.ptp(core_i[mask]))
    swing_q = float(np.ptp(core_q[mask]))
    edges_i = sqmeasure.crossings(time[mask], core_i[mask])
    edges_q = sqmeasure.crossings(time[mask], core_q[mask])
    if min(swing_i, swing_q) < MIN_SWING:
        return Reading(False, swing_i=swing_i, swing_q=swing_q)
    if edges_i.size < 3 or edges_q.size < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds under two periods of a swinging core")

    # whole core periods, from I's first rising crossing to its last
    first, last = edges_i[0], edges_i[-1]
    frequency = (edges_i.size - 1) / (last - first)
    later = np.searchsorted(edges_q, edges_i[1:], side="right") - 1
    valid = later >= 0
    delays = edges_i[1:][valid] - edges_q[later[valid]]
    angles = np.exp(1j * 2 * np.pi * delays * frequency)
    phase = float(np.degrees(np.angle(np.mean(angles))))

    tail = sqmeasure.harmonic(time, columns["ti"] - columns["tq"], first, last, 2 * frequency)
    drive = sqmeasure.harmonic(time, core_i ** 2 - core_q ** 2, first, last, 2 * frequency)
    tail_phase = float(np.degrees(np.angle(tail / drive))) if abs(drive) > 0 else float("nan")
    vtune = float(np.mean(columns["vtune"][mask]))
    return Reading(True, float(frequency), phase, swing_i, swing_q, abs(tail), tail_phase, vtune)


def settled(before, after):
    """Whether two successive readings agree within the settling limits."""
    if not (before.oscillating and after.oscillating):
        return before.oscillating == after.oscillating
    phase_step = abs((after.phase - before.phase + 180.0) % 360.0 - 180.0)
    return (abs(after.frequency - before.frequency) <= SETTLED_FREQUENCY
            and abs(after.swing_i - before.swing_i) <= SETTLED_SWING * after.swing_i
            and abs(after.swing_q - before.swing_q) <= SETTLED_SWING * after.swing_q
            and phase_step <= SETTLED_PHASE)


def segment(time, columns, end, width=WINDOW):
    """Reading over the last window before end, and whether it agrees with the window before."""
    last = reading(time, columns, end - width, end)
    before = reading(time, columns, end - 2 * width, end - width)
    return last, settled(before, last)


def choose_trim(readings):
    """Index of the trim code with the largest tail 2 f0, as the peak detector picks it.

    Only codes that keep the cores in quadrature count, as the logic checks the mode after each
    code. Where none does, the largest of the codes that oscillate is returned, so that the band
    still shows where it runs.
    """
    if not readings:
        raise MeasureError("no trim reading")
    for eligible in (lambda r: r.quadrature, lambda r: r.oscillating):
        amplitudes = [r.tail if eligible(r) else -1.0 for r in readings]
        if max(amplitudes) >= 0:
            return int(np.argmax(amplitudes))
    return None


# ------------------------------------------------------------------------------
# Bands, coverage and overlap
# ------------------------------------------------------------------------------

@dataclass
class Band:
    """One band's state: good only if in quadrature and settled at both ends that were run."""
    good: bool
    low: float = float("nan")       # code 0
    top: float = float("nan")       # code 127, nan where it was not run
    frequency: float = float("nan")  # code 0 of whatever mode it runs in
    status: str = ""
    trim: int = -1
    readings: dict = field(default_factory=dict)

    @property
    def upper(self):
        return self.low if np.isnan(self.top) else self.top


def reaches(band):
    return band.good and band.low <= BAND_HIGH and band.upper >= BAND_LOW


def band_step(bands):
    """Median step between adjacent good bands, for a gap where a neighbour is missing."""
    order = sorted(bands)
    steps = [bands[k].low - bands[k + 1].low for k in order
             if k + 1 in bands and bands[k].good and bands[k + 1].good]
    steps = [step for step in steps if step > 0]
    return float(np.median(steps)) if steps else BAND_HIGH - BAND_LOW


def gap_inside(bands, index):
    """Whether a bad band leaves a hole in 2.00-2.10 GHz.

    It does when its own frequency lies in the range, or when the span between its good
    neighbours, which it should have covered, meets the range.
    """
    band = bands[index]
    if not np.isnan(band.frequency) and BAND_LOW <= band.frequency <= BAND_HIGH:
        return True
    above = [k for k in bands if k < index and bands[k].good]
    below = [k for k in bands if k > index and bands[k].good]
    upper = bands[max(above)].low if above else np.inf
    lower = bands[min(below)].upper if below else -np.inf
    lower, upper = min(lower, upper), max(lower, upper)
    return lower <= BAND_HIGH and upper >= BAND_LOW


def overlaps(bands):
    """Overlap in Hz of each adjacent pair (k, k + 1) that reaches into 2.00-2.10 GHz.

    A higher band is lower in frequency, so two good bands overlap by the top of k + 1
    less the bottom of k. A pair out of that order gets the bottom of k less the bottom
    of k + 1, which is not positive. A bad band inside the range covers nothing, so each
    pair it belongs to gets minus one band step. Where no band reaches the range, the
    whole range is a gap.
    """
    if not bands:
        raise MeasureError("no band")
    step = band_step(bands)
    result = {}
    for k in sorted(bands):
        if k + 1 not in bands:
            continue
        first, second = bands[k], bands[k + 1]
        if first.good and second.good:
            if not (reaches(first) or reaches(second)):
                continue
            if second.low >= first.low:
                result[k] = first.low - second.low
            else:
                result[k] = second.upper - first.low
        elif (not first.good and gap_inside(bands, k)) or (not second.good and gap_inside(bands, k + 1)):
            result[k] = -step
    if not result:
        return {-1: -(BAND_HIGH - BAND_LOW)}
    return result


def out_of_order(bands):
    """Adjacent good pairs where band k + 1 is not below band k."""
    return [k for k in sorted(bands) if k + 1 in bands and bands[k].good and bands[k + 1].good
            and bands[k + 1].low >= bands[k].low]


def fine_to_step(bands):
    """Smallest fine range over the step to the next band, over good pairs reaching the range."""
    ratios = []
    for k in sorted(bands):
        if k + 1 not in bands:
            continue
        first, second = bands[k], bands[k + 1]
        if not (first.good and second.good) or np.isnan(first.top):
            continue
        if not (reaches(first) or reaches(second)):
            continue
        step = first.low - second.low
        if step > 0:
            ratios.append((first.top - first.low) / step)
    return min(ratios) if ratios else float("nan")


def code_high_bands(bands):
    """Bands that get a code-127 run: those that may reach the range, and the highest few."""
    good = [k for k in sorted(bands) if bands[k].good]
    chosen = {k for k in good if BAND_LOW - REACH <= bands[k].low <= BAND_HIGH}
    chosen |= set(sorted(good, key=lambda k: -bands[k].low)[:FMAX_BANDS])
    return sorted(chosen)


def curve_band(bands):
    """Band of the DAC curve: the highest good band whose code-0 frequency is in the range or under it.

    The highest band inside the range has the least capacitance, so the largest step per LSB.
    """
    candidates = [k for k in bands if bands[k].good and BAND_LOW - REACH <= bands[k].low <= BAND_HIGH]
    if not candidates:
        candidates = [k for k in bands if bands[k].good]
    if not candidates:
        return None
    return max(candidates, key=lambda k: bands[k].low)


# ------------------------------------------------------------------------------
# DAC step
# ------------------------------------------------------------------------------

def steepest_chord(codes, frequencies):
    """(first code, last code, Hz per LSB) of the steepest chord of a coarse DAC curve."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a curve needs at least two codes, each with a frequency")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must rise")
    slopes = np.diff(frequencies) / np.diff(codes)
    index = int(np.argmax(np.abs(slopes)))
    return int(codes[index]), int(codes[index + 1]), float(slopes[index])


def staircase_steps(codes, frequencies, average):
    """Largest and smallest 1-LSB step of a staircase, and the largest over the average step."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a staircase needs at least two codes, each with a frequency")
    if np.any(np.diff(codes) != 1):
        raise MeasureError("a staircase steps by one code")
    if not np.isfinite(average) or average <= 0:
        raise MeasureError(f"average step {average:g} Hz does not rise")
    steps = np.diff(frequencies)
    peak = float(np.max(np.abs(steps)))
    return peak, float(np.min(steps)), peak / average


def switch_resistance(text, vdd):
    """{switch: on-resistance in ohm} from the switch deck's output.

    Each switch is read at the first operating point that drives its gate above vdd / 2,
    all bits on first; a switch that no band code turns on is left out.
    """
    header = re.search(r"^switches\s+(.*)$", text, re.M)
    if not header:
        raise MeasureError("switch run: no list of switches")
    names = header.group(1).split()
    blocks = re.split(r"^band\s+\d+\s*$", text, flags=re.M)[1:]
    if not blocks:
        raise MeasureError("switch run: no operating point")
    result = {}
    for block in blocks:
        values = [float(v) for v in re.findall(r"=\s*([-+0-9.eE]+)", block)]
        if len(values) != 2 * len(names):
            raise MeasureError(f"switch run: {len(values)} values, expected {2 * len(names)}")
        for name, gds, gate in zip(names, values[:len(names)], values[len(names):]):
            if name not in result and gate > vdd / 2:
                if gds <= 0:
                    raise MeasureError(f"switch run: {name} has gds {gds:g} S while on")
                result[name] = 1.0 / gds
    if not result:
        raise MeasureError("switch run: no switch is on at any band code")
    return result


# ------------------------------------------------------------------------------
# Runs, in worker processes
# ------------------------------------------------------------------------------

def simulate(job):
    """One transient in its own folder: readings at each segment end, and device voltages."""
    folder = Path(env("SIGNOFF_DIR")) / job["name"]
    folder.mkdir(parents=True, exist_ok=True)
    name = job["name"]
    text = deck(folder, name, job["vdd"], job["band"], job["codes"], job["trims"], job["ends"], job["probes"])
    (folder / f"{name}.sp").write_text(text)
    result = {"job": job, "error": None}
    try:
        result["cpu"] = run_ngspice(folder / f"{name}.sp", folder / f"{name}.log")
        columns = read_columns(folder / f"{name}.txt", job["names"])
        time = columns["time"]
        result["segments"] = [segment(time, columns, end, job["window"]) for end in job["ends"]]
        mask = time >= VOLTAGE_FROM
        voltage = {node: columns[node][mask] for node in job["nodes"]}
        worst = [0.0, 0.0, 0.0]
        for _, d, g, s in job["devices"]:
            worst[0] = max(worst[0], float(np.max(np.abs(voltage[g] - voltage[s]))))
            worst[1] = max(worst[1], float(np.max(np.abs(voltage[d] - voltage[s]))))
            worst[2] = max(worst[2], float(np.max(np.abs(voltage[g] - voltage[d]))))
        result["voltages"] = worst
        (folder / f"{name}.txt").unlink()
    except (BenchError, MeasureError) as error:
        result["error"] = str(error)
    return result


def run_switches(job):
    folder = Path(env("SIGNOFF_DIR")) / "switches"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "switches.sp").write_text(switch_deck(folder, "switches", job["vdd"], job["switches"], job["ports"]))
    run_ngspice(folder / "switches.sp", folder / "switches.log")
    return switch_resistance((folder / "switches.txt").read_text(), job["vdd"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, pool):
        self.pool = pool
        self.vdd = float(env("SIGNOFF_VDD"))
        self.devices, self.ports = core_devices(env("SIGNOFF_NETLIST"))
        self.nodes = sorted({node for _, d, g, s in self.devices for node in (d, g, s)})
        self.probes = [probe(node, self.ports) for node in self.nodes]
        self.names = ["ip", "in", "qp", "qn", "ti", "tq", "vtune"] + self.nodes
        self.voltages = [0.0, 0.0, 0.0]
        self.rows = []
        self.cpu = {}

    def job(self, kind, name, band, codes, trims, ends, window=WINDOW):
        return {"kind": kind, "name": name, "band": band, "codes": list(codes), "trims": list(trims), "ends": list(ends),
                "window": window, "vdd": self.vdd, "probes": self.probes, "names": self.names,
                "nodes": self.nodes, "devices": self.devices}

    def trim_job(self, band, long=False):
        settle, dwell = (LONG_SETTLE, LONG_TRIM_DWELL) if long else (SETTLE, TRIM_DWELL)
        ends = [settle + dwell * index for index in range(len(TRIM_CODES))]
        name = f"band{band:02d}_trim" + ("_long" if long else "")
        return self.job("trim" + (" long" if long else ""), name, band, [CODE_LOW] * len(ends), TRIM_CODES, ends)

    def end_job(self, band, trim, code, long=False):
        name = f"band{band:02d}_code{code:03d}" + ("_long" if long else "")
        kind = ("code 127" if code == CODE_HIGH else "curve") + (" long" if long else "")
        return self.job(kind, name, band, [code], [trim], [LONG_SETTLE if long else SETTLE])

    def run(self, jobs):
        results = self.pool.map(simulate, jobs)
        for result in results:
            kind = result["job"]["kind"]
            self.cpu[kind] = self.cpu.get(kind, 0.0) + result.get("cpu", 0.0)
            if result["error"] is None:
                self.voltages = [max(a, b) for a, b in zip(self.voltages, result["voltages"])]
        return results

    def rerun(self, results, unsettled, remake):
        """Runs again, once and longer, each run that unsettled picks out."""
        again = [index for index, result in enumerate(results) if result["error"] is None and unsettled(result)]
        if again:
            longer = self.run([remake(results[index]["job"]) for index in again])
            for index, result in zip(again, longer):
                results[index] = result
        return results

    def record(self, kind, band, code, trim, reading, ok, chosen=""):
        self.rows.append([kind, band, code, trim,
                          f"{reading.vtune:.4f}" if reading.oscillating else "",
                          f"{reading.frequency / 1e9:.6f}" if reading.oscillating else "",
                          f"{reading.phase:.1f}" if reading.oscillating else "",
                          f"{reading.swing_i:.3f}", f"{reading.swing_q:.3f}",
                          f"{reading.tail:.4f}" if reading.oscillating else "",
                          f"{reading.tail_phase:.1f}" if reading.oscillating else "",
                          int(ok), chosen, "", ""])

    def trims(self):
        """Every band from its own kick at code 0, trim codes stepped in order."""
        # A code that does not settle within its dwell only disqualifies the band when it is chosen.
        def unsettled(result):
            segments = result["segments"]
            chosen = choose_trim([r for r, _ in segments])
            return not segments[0][1] or (chosen is not None and not segments[chosen][1])

        results = self.run([self.trim_job(band) for band in range(BANDS)])
        results = self.rerun(results, unsettled, lambda job: self.trim_job(job["band"], long=True))
        bands = {}
        for band, result in enumerate(results):
            if result["error"] is not None:
                bands[band] = Band(False, status=f"run failed: {result['error']}")
                continue
            readings = [r for r, _ in result["segments"]]
            chosen = choose_trim(readings)
            for trim, (r, ok) in zip(TRIM_CODES, result["segments"]):
                self.record("trim", band, CODE_LOW, trim, r, ok, "*" if trim == chosen else "")
            if chosen is None:
                bands[band] = Band(False, status="not oscillating")
                continue
            r, ok = result["segments"][chosen]
            status = "quadrature" if r.quadrature else "off quadrature"
            if not ok:
                status = "not settled"
            bands[band] = Band(status == "quadrature", low=r.frequency, frequency=r.frequency, status=status,
                               trim=TRIM_CODES[chosen], readings={CODE_LOW: r})
        return bands

    def ends(self, bands, extra):
        """Code-127 runs at the chosen trim, and the extra jobs (the coarse DAC curve) beside them."""
        wanted = code_high_bands(bands)
        jobs = [self.end_job(k, bands[k].trim, CODE_HIGH) for k in wanted] + extra
        results = self.run(jobs)
        results = self.rerun(results, lambda result: not result["segments"][0][1],
                             lambda job: self.end_job(job["band"], job["trims"][0], job["codes"][0], long=True))
        for k, result in zip(wanted, results):
            band = bands[k]
            if result["error"] is not None:
                band.good, band.status = False, f"code 127 run failed: {result['error']}"
                continue
            r, ok = result["segments"][0]
            self.record("end", k, CODE_HIGH, band.trim, r, ok, "*")
            band.readings[CODE_HIGH] = r
            if not r.oscillating:
                band.good, band.status = False, "not oscillating at code 127"
            elif not ok:
                band.good, band.status = False, "not settled at code 127"
            elif not r.quadrature:
                band.good, band.status = False, "off quadrature at code 127"
            else:
                band.top = r.frequency
        return results[len(wanted):]

    def staircase(self, band, trim, first, last):
        codes = list(range(first, last + 1)) + [last]
        ends = [STAIR_SETTLE + STAIR_DWELL * index for index in range(len(codes))]
        result = self.run([self.job("staircase", f"band{band:02d}_stair", band, codes, [trim] * len(codes), ends,
                                    STAIR_WINDOW)])[0]
        if result["error"] is not None:
            raise BenchError(f"staircase run: {result['error']}")
        readings = [r for r, _ in result["segments"]]
        for code, (r, ok) in zip(codes, result["segments"]):
            self.record("stair", band, code, trim, r, ok)
        if not all(r.quadrature for r in readings):
            raise MeasureError(f"staircase in band {band} left quadrature")
        return codes[:-1], [r.frequency for r in readings[:-1]], readings[-1].frequency - readings[-2].frequency


def dac_step(bench, band, index, curve_results):
    """(first, last, peak, smallest, ratio, average, drift) from the coarse curve and the staircase."""
    points = [(CODE_LOW, band.low)]
    for code, result in zip(CURVE_CODES[1:-1], curve_results):
        if result["error"] is not None:
            raise BenchError(f"curve run at code {code}: {result['error']}")
        r, ok = result["segments"][0]
        bench.record("curve", index, code, band.trim, r, ok)
        if not r.quadrature:
            raise MeasureError(f"curve of band {index} off quadrature at code {code}")
        points.append((code, r.frequency))
    points.append((CODE_HIGH, band.top))
    bench.record("curve", index, CODE_LOW, band.trim, band.readings[CODE_LOW], True)
    bench.record("curve", index, CODE_HIGH, band.trim, band.readings[CODE_HIGH], True)
    first, last, _ = steepest_chord([p[0] for p in points], [p[1] for p in points])
    codes, frequencies, drift = bench.staircase(index, band.trim, first, last)
    average = (band.top - band.low) / (CODE_HIGH - CODE_LOW)
    return (first, last) + staircase_steps(codes, frequencies, average) + (average, drift)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    pool = multiprocessing.get_context("fork").Pool(POOL)
    try:
        bench = Bench(pool)
        # A drawn core renumbers its devices, so the switches may not be found by name; the
        # band figures must not depend on that.
        try:
            switch_job = pool.apply_async(run_switches, ({"vdd": bench.vdd, "switches": switches(bench.devices),
                                                          "ports": bench.ports},))
        except BenchError as error:
            switch_job, ron = None, str(error)

        # every band at code 0, trim chosen
        bands = bench.trims()

        # code 127 where it counts, and the coarse DAC curve of one band beside it
        dac_band = curve_band(bands)
        curve_jobs = []
        if dac_band is not None:
            curve_jobs = [bench.end_job(dac_band, bands[dac_band].trim, code) for code in CURVE_CODES[1:-1]]
        curve_results = bench.ends(bands, curve_jobs)

        # 1-LSB staircase across the steepest chord
        # The DAC step is no row, so a failure there is printed and the band figures still stand.
        dac = "no band in quadrature"
        if dac_band is not None and bands[dac_band].good:
            try:
                dac = dac_step(bench, bands[dac_band], dac_band, curve_results)
            except (BenchError, MeasureError) as error:
                dac = str(error)
        if switch_job is not None:
            try:
                ron = switch_job.get()
            except (BenchError, MeasureError) as error:
                ron = str(error)
    finally:
        pool.close()
        pool.join()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # table of every reading, then one row a band
    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        writer.writerows(bench.rows)
        for k in sorted(bands):
            band = bands[k]
            low = band.readings.get(CODE_LOW)
            swings = [v for r in band.readings.values() for v in (r.swing_i, r.swing_q)]
            writer.writerow(["band", k, "", band.trim if band.trim >= 0 else "", "",
                             "" if np.isnan(band.low) else f"{band.low / 1e9:.6f}",
                             f"{low.phase:.1f}" if low and low.oscillating else "",
                             f"{min(swings):.3f}" if swings else "", f"{max(swings):.3f}" if swings else "",
                             f"{low.tail:.4f}" if low and low.oscillating else "",
                             f"{low.tail_phase:.1f}" if low and low.oscillating else "", "", "",
                             "" if np.isnan(band.top) else f"{band.top / 1e9:.6f}", band.status])

    # per band
    print("band  status              trim  code 0 GHz  code 127 GHz  I-Q deg  TI-TQ vs drive deg  swing Vppd")
    for k in sorted(bands):
        band = bands[k]
        low = band.readings.get(CODE_LOW)
        low_text = "-" if np.isnan(band.low) else f"{band.low / 1e9:.4f}"
        top_text = "-" if np.isnan(band.top) else f"{band.top / 1e9:.4f}"
        print(f"{k:4d}  {band.status[:18]:18s}  {band.trim if band.trim >= 0 else '-':>4}  "
              f"{low_text:>10s}  {top_text:>12s}  "
              f"{low.phase if low else float('nan'):7.1f}  {low.tail_phase if low else float('nan'):18.1f}  "
              f"{min(low.swing_i, low.swing_q) if low else 0:.3f}")

    good = [band for band in bands.values() if band.good]
    pairs = overlaps(bands)
    worst_pair = min(pairs, key=pairs.get)
    print(f"smallest overlap between bands {worst_pair} and {worst_pair + 1}" if worst_pair >= 0
          else "no band in quadrature reaches 2.00-2.10 GHz")
    if good:
        fmin = min(band.low for band in good)
        fmax = max(band.upper for band in good)
        print(f"fmin_ghz = {fmin / 1e9:.4f}")
        print(f"fmax_ghz = {fmax / 1e9:.4f}")
        print(f"band_low_margin_mhz = {(BAND_LOW - fmin) / 1e6:.2f}")
        print(f"band_high_margin_mhz = {(fmax - BAND_HIGH) / 1e6:.2f}")
    print(f"overlap_mhz = {pairs[worst_pair] / 1e6:.2f}")
    print(f"bands_in_quadrature = {len(good)}")
    print(f"bands_off_quadrature = {sum('off quadrature' in b.status for b in bands.values())}")
    print(f"bands_not_oscillating = {sum('not oscillating' in b.status for b in bands.values())}")
    print(f"bands_not_settled = {sum('not settled' in b.status for b in bands.values())}")
    print(f"bands_out_of_order = {len(out_of_order(bands))}")
    print(f"bands_reaching_range = {sum(reaches(b) for b in bands.values())}")
    print(f"fine_to_step = {fine_to_step(bands):.2f}")
    if isinstance(dac, tuple):
        first, last, peak, smallest, ratio, average, drift = dac
        print(f"DAC in band {dac_band} at trim {bands[dac_band].trim}, staircase over codes {first} to {last}")
        print(f"khz_per_lsb = {peak / 1e3:.1f}")
        print(f"khz_per_lsb_min = {smallest / 1e3:.1f}")
        print(f"khz_per_lsb_average = {average / 1e3:.1f}")
        print(f"dac_peak_to_average = {ratio:.2f}")
        print(f"dac_drift_khz = {drift / 1e3:.1f}")
    else:
        print(f"DAC step not measured: {dac}")
    if isinstance(ron, dict):
        largest = max(ron, key=ron.get)
        smallest_switch = min(ron, key=ron.get)
        print(f"largest switch on-resistance {largest}, smallest {smallest_switch}")
        print(f"switch_ron_max_ohm = {ron[largest]:.1f}")
        print(f"switch_ron_min_ohm = {ron[smallest_switch]:.1f}")
    else:
        print(f"switch on-resistance not measured: {ron}")
    print(f"vgs_max_v = {bench.voltages[0]:.3f}")
    print(f"vds_max_v = {bench.voltages[1]:.3f}")
    print(f"vgd_max_v = {bench.voltages[2]:.3f}")
    swings = [v for band in good for r in band.readings.values() for v in (r.swing_i, r.swing_q)]
    if swings:
        print(f"swing_vppd = {min(swings):.3f}")
        print(f"swing_max_vppd = {max(swings):.3f}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print("ngspice CPU by run kind: " + ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in sorted(bench.cpu.items())))
    print(f"cpu_s = {cpu:.0f}")
    if not good:
        raise BenchError("no band in quadrature")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
