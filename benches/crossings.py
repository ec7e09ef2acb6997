# ------------------------------------------------------------------------------
# crossings.py: block benches at conditions between the sign-off corners
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sqrun import BenchError, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined"
STANDARD_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUTPUT = ROOT / "build/crossings"

PROJECT_CELLS = ("sq_bias", "sq_refbuf", "sq_pulser", "sq_qvco_core", "sq_outbuf", "sq_div2",
                 "sq_div10", "sq_bbd", "sq_dac", "sq_peakdet", "sq_quadflop")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1")

# signoff's own .spiceinit; the sourcepath line is added per run
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def matches(self, other):
        return ((self.process == other.process) + (self.temp == other.temp)
                + (self.vdd == other.vdd) + ((self.res, self.cap) == (other.res, other.cap)))


LIMITS = ROOT / "signoff/soar_quad.limits.toml"


def signoff_corners(path=LIMITS):
    """Conditions and (fref, coil_q) of the sign-off corners, read from the locked limits."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    conditions = {entry["name"]: Condition(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                           entry.get("res", "typical"), entry.get("cap", "typical"))
                  for entry in corners}
    params = {entry["name"]: {"fref": entry["params"]["fref"], "coil_q": entry["params"]["coil_q"]}
              for entry in corners}
    return conditions, params


SIGNOFF_CORNERS, CORNER_PARAMS = signoff_corners()

CROSSINGS = {
    "ss_cold": Condition("ss_cold", "ss", 1.71, -40),
    "ff_hot_low": Condition("ff_hot_low", "ff", 1.71, 125),
    "ss_rc_low": Condition("ss_rc_low", "ss", 1.8, 25, "low", "low"),
    "ff_rc_high": Condition("ff_rc_high", "ff", 1.8, 25, "high", "high"),
}

CONDITIONS = {**SIGNOFF_CORNERS, **CROSSINGS}

PARAMETER_FILE = {"typical": "nom", "high": "high", "low": "low"}


def nearest_corner(condition):
    """The sign-off extreme that shares most of process, temperature, supply and passives.

    A tie goes to the extreme with the same transistor corner. A sign-off corner is its own.
    """
    if condition.name in SIGNOFF_CORNERS:
        return condition.name
    extremes = ("ss_hot", "ff_cold")
    return max(extremes, key=lambda name: (condition.matches(SIGNOFF_CORNERS[name]),
                                           SIGNOFF_CORNERS[name].process == condition.process))


def params(condition):
    return CORNER_PARAMS[nearest_corner(condition)]


def _format_number(value):
    return f"{value:g}" if value != int(value) else f"{int(value)}"


def header(condition):
    """Corner header in the form that signoff sim writes ahead of a deck."""
    title = f"* run at {condition.process}, {_format_number(condition.vdd)} V, {_format_number(condition.temp)} C"
    if (condition.res, condition.cap) != ("typical", "typical"):
        title += f", res {condition.res}, cap {condition.cap}"
    rescap = f"res_{condition.res}__cap_{condition.cap}"
    continuous = MODELS / "continuous"
    lines = [
        title,
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{condition.process}.spice",
        f".include {continuous}/parameters_res_{PARAMETER_FILE[condition.res]}.spice",
        f".include {continuous}/parameters_cap_{PARAMETER_FILE[condition.cap]}.spice",
    ]
    lines += [f".include {continuous}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {MODELS}/corners/{condition.process}.spice",
        f".include {MODELS}/corners/{condition.process}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rescap}.spice",
        f".include {MODELS}/rescap/{rescap}__lin.spice",
        ".option seed=1 ",
        f".temp {_format_number(condition.temp)}",
    ]
    lines += parameter_lines(condition)
    return "\n".join(lines) + "\n"


def parameter_lines(condition):
    values = params(condition)
    return [f".param vdd={condition.vdd}", f".param fref={float(values['fref'])}",
            f".param coil_q={values['coil_q']}"]


# ------------------------------------------------------------------------------
# Cells netlist
# ------------------------------------------------------------------------------

def kit_subcircuit(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in {STANDARD_CELLS}")
    return match.group(0)


def cells_netlist():
    parts = ["* cells of the crossing runs"]
    kit_text = STANDARD_CELLS.read_text()
    for name in KIT_CELLS:
        parts.append(kit_subcircuit(kit_text, name))
    for name in PROJECT_CELLS:
        path = ROOT / "build/xschem" / f"{name}.spice"
        if not path.exists():
            raise BenchError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Benches and their figures
# ------------------------------------------------------------------------------

DIV2_TAGS = ("1g8", "2g05", "2g3")
DIV10_TAGS = ("0g9", "1g025", "1g15")
QUADFLOP_CASES = ("lead_2g05", "lag_2g05", "lead_1g90", "lag_1g90", "lead_2g21", "lag_2g21",
                  "lead_2g21_low", "lag_2g21_low")
BBD_NULLS = ("imq", "ipq", "i")


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    figures: tuple
    deck: str = ""
    command: str = ""


BENCHES = {
    "refbuf": Bench("refbuf", "sq_refbuf", deck="benches/blocks/refbuf.sp", figures=(
        "delay_ps_1v71", "delay_ps_1v80", "delay_ps_1v89", "delay_fs_per_mv", "delay_swing_ps",
        "clk_logic_period_ns", "clk_logic_duty_pct", "supply_ma")),
    "div2": Bench("div2", "sq_div2", deck="benches/blocks/div2.sp", figures=(
        *[f"div2_{kind}_{tag}" for tag in DIV2_TAGS
          for kind in ("ratio", "d2s_ratio", "swing_vppd", "ok", "ma", "min_vpk")],
        "div2_ratio_1v0", "div2_clock_vg_max_1v0", "div2_ma", "div2_failures")),
    "div10": Bench("div10", "sq_div10", deck="benches/blocks/div10.sp", figures=(
        *[f"div10_{kind}_{tag}" for tag in DIV10_TAGS
          for kind in ("ratio", "state_errors", "l2_skew_periods", "ok", "ma")],
        "div10_ratio", "div10_ma", "div10_recovered", "div10_recovery_runs", "div10_failures")),
    "peakdet": Bench("peakdet", "sq_peakdet", deck="benches/blocks/peakdet.sp", figures=(
        "clear_ok", "resolve_pct", "sens_mv_per_pct")),
    "quadflop": Bench("quadflop", "sq_quadflop", deck="benches/blocks/quadflop.sp", figures=(
        *[f"sense_{case}" for case in QUADFLOP_CASES], "sense_ok", "i_quadflop_ua")),
    "dac": Bench("dac", "sq_dac", deck="benches/blocks/dac.sp", figures=(
        "lsb_mv", "dnl_max_lsb", "inl_max_lsb", "monotonic", "gain_err_pct", "zero_mv",
        "idd_max_ua", "settle_ns", "settle_lsb_ns", "glitch_mv", "ripple_mv")),
    "bias": Bench("bias", "sq_bias", deck="benches/blocks/bias.sp", figures=(
        "vbp_v", "vbn_v", "ip_ua", "in_ua", "core_ua", "supply_pct", "start_ok")),
    "pulser": Bench("pulser", "sq_pulser", deck="benches/blocks/pulser.sp", figures=(
        "pulse_ps", "charge_pc", "charge_tq_pc", "sink_source_skew_ps", "sclk_delay_ps",
        "refclk_to_centre_ps", "charge_off_fc")),
    "bbd": Bench("bbd", "sq_bbd", deck="benches/blocks/bbd.sp", figures=(
        "bbd_signs_ok", "aperture_ps", "null_resolution_ps",
        *[f"null_{name}_ps" for name in BBD_NULLS], "i_bbd_ua", "c_tank_i_ff", "c_tank_q_ff")),
    "outbuf": Bench("outbuf", "sq_outbuf", deck="benches/blocks/outbuf.sp", figures=(
        "swing_mvppd_4g0", "swing_mvppd_4g2", "outbuf_ma")),
    "startup": Bench("startup", "sq_qvco_core", command="python3 benches/startup.py", figures=(
        "quad_starts_band0", "quad_starts_band16", "quad_starts_band31", "quad_starts")),
}

ROOM = ("refbuf", "div2", "div10", "peakdet", "quadflop", "outbuf")
PRE_MERGE = ("dac", "bias", "pulser", "bbd", "startup")


# ------------------------------------------------------------------------------
# First-cut targets
# ------------------------------------------------------------------------------

def _within(value, low, high):
    return low <= value <= high


def judge(bench, figures):
    """(figure, target, met) rows of a bench's first-cut targets from its figures."""
    f = figures
    if bench == "refbuf":
        return [(f"{f['delay_fs_per_mv']:.1f} fs/mV", "under 50 fs/mV",
                 abs(f["delay_fs_per_mv"]) < 50)]
    if bench == "div2":
        lowest = max(f[f"div2_min_vpk_{tag}"] for tag in DIV2_TAGS)
        return [(f"{f['div2_failures']:.0f} failed of 4 (1.8, 2.05, 2.3 GHz, 1 V peak), "
                 f"divides down to {lowest:g} V peak", "divides by 2 from 1.8 to 2.3 GHz",
                 f["div2_failures"] == 0)]
    if bench == "div10":
        return [(f"{f['div10_failures']:.0f} failed of 3 (0.9, 1.025, 1.15 GHz), "
                 f"{f['div10_recovered']:.0f} of {f['div10_recovery_runs']:.0f} illegal starts recovered",
                 "divides by 10 from 0.9 to 1.15 GHz, latched states legal",
                 f["div10_failures"] == 0 and f["div10_recovered"] == f["div10_recovery_runs"])]
    if bench == "peakdet":
        return [(f"{f['resolve_pct']:g} %, clear {f['clear_ok']:.0f}", "3 % swing change",
                 f["resolve_pct"] <= 3 and f["clear_ok"] == 1)]
    if bench == "quadflop":
        right = sum(f[f"sense_{case}"] == (1 if case.startswith("lead") else 0) for case in QUADFLOP_CASES)
        return [(f"{right} of {len(QUADFLOP_CASES)} correct", "every sense correct",
                 right == len(QUADFLOP_CASES) and f["sense_ok"] == 1)]
    if bench == "dac":
        return [(f"monotonic {f['monotonic']:.0f}, largest DNL {f['dnl_max_lsb']:.3f} LSB", "monotonic",
                 f["monotonic"] == 1),
                (f"{f['settle_ns']:.1f} ns (63 to 64), {f['settle_lsb_ns']:.1f} ns (64 to 65)",
                 "settles in 20 ns", max(f["settle_ns"], f["settle_lsb_ns"]) <= 20)]
    if bench == "bias":
        return [(f"{f['ip_ua']:.1f} and {f['in_ua']:.1f} uA, start {f['start_ok']:.0f}",
                 "50 uA within 10 %",
                 _within(f["ip_ua"], 45, 55) and _within(f["in_ua"], 45, 55) and f["start_ok"] == 1),
                (f"{f['supply_pct']:.1f} % over 1.71 to 1.89 V", "within 10 %", f["supply_pct"] <= 10)]
    if bench == "pulser":
        mismatch = 200 * abs(f["charge_pc"] - f["charge_tq_pc"]) / (f["charge_pc"] + f["charge_tq_pc"])
        return [(f"{f['pulse_ps']:.1f} ps", "40 to 80 ps", _within(f["pulse_ps"], 40, 80)),
                (f"{mismatch:.2f} %, centroids {f['sink_source_skew_ps']:.2f} ps apart",
                 "source and sink within 3 % and 3 ps",
                 mismatch <= 3 and abs(f["sink_source_skew_ps"]) <= 3)]
    if bench == "bbd":
        worst = max(abs(f[f"null_{name}_ps"]) for name in BBD_NULLS)
        return [(f"{worst:.2f} ps, signs {f['bbd_signs_ok']:.0f} (no mismatch)", "null within 1.4 ps",
                 worst <= 1.4 and f["bbd_signs_ok"] == 1)]
    if bench == "outbuf":
        swing = min(f["swing_mvppd_4g0"], f["swing_mvppd_4g2"])
        return [(f"{f['swing_mvppd_4g0']:.0f} and {f['swing_mvppd_4g2']:.0f} mVppd at 4.0 and 4.2 GHz",
                 "400 mVppd", swing >= 400)]
    if bench == "startup":
        return [(f"{f['quad_starts_band0']:.0f}, {f['quad_starts_band16']:.0f}, "
                 f"{f['quad_starts_band31']:.0f} of 8 (bands 0, 16, 31)", "every start in quadrature",
                 f["quad_starts"] == 8)]
    raise KeyError(bench)


# ------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
# ngspice's messages for a run that failed, a measure that found nothing among them
FAILURE_TEXT = re.compile(r"^[ \t]*Error|simulation interrupted|Timestep too small|"
                          r"meas\w*\s.*failed|out of interval|no such vector|unknown subckt",
                          flags=re.M | re.I)


class ResultError(BenchError):
    pass


def parse_figures(text, expected):
    """The figures named in expected, from a run's output of "name = number" lines.

    A missing figure, a figure printed twice, or one whose value is not a finite number
    raises ResultError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ResultError(f"figure {name}: cannot read '{value}'") from None
        if not math.isfinite(number):
            raise ResultError(f"figure {name}: {value} is not a finite number")
        if name in found:
            raise ResultError(f"figure {name} is printed twice")
        found[name] = number
    missing = [name for name in expected if name not in found]
    if missing:
        raise ResultError(f"figures missing: {', '.join(missing)}")
    return {name: found[name] for name in expected}


def check_log(text, source):
    match = FAILURE_TEXT.search(text)
    if match:
        line = text[:match.start()].count("\n") + 1
        raise ResultError(f"{source}, line {line}: {text.splitlines()[line - 1].strip()}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck_text(condition, bench):
    """Header, cells, the deck without its title and .end, then the corner parameters."""
    body = (ROOT / bench.deck).read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"{bench.deck} does not end in .end")
    lines = [header(condition).rstrip("\n"), ".include cells.spice", *body[:-1],
             *parameter_lines(condition), ".end"]
    return "\n".join(lines) + "\n"


def prepare(condition, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(condition))
    (folder / "cells.spice").write_text(cells_netlist())


def run_deck(condition, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((folder.parent / "cells.spice").read_text())
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text(condition, bench))
    try:
        cpu = run_ngspice(deck, folder / "run.log")
    except BenchError:
        check_log((folder / "run.log").read_text(errors="replace"), folder / "run.log")
        raise
    text = (folder / "run.log").read_text(errors="replace")
    check_log(text, folder / "run.log")
    return parse_figures(text, bench.figures), cpu


def run_command(condition, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    values = params(condition)
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(folder.parent / "header.spice"),
                       SIGNOFF_NETLIST=str(folder.parent / "cells.spice"),
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=condition.name,
                       SIGNOFF_PROCESS=condition.process,
                       SIGNOFF_VDD=str(condition.vdd),
                       SIGNOFF_TEMP=str(condition.temp),
                       SIGNOFF_SEED="1",
                       SIGNOFF_FREF=str(float(values["fref"])),
                       SIGNOFF_COIL_Q=str(values["coil_q"]))
    before = os.times()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(bench.command.split(), cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise ResultError(f"{bench.command} exited {status}; see {folder / 'run.log'}")
    for log in sorted(folder.glob("*.log")):
        if log.name != "run.log":
            check_log(log.read_text(errors="replace"), log)
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return parse_figures(text, bench.figures), cpu


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def table(records):
    """Markdown rows of every record against its targets, in bench then condition order."""
    order = {name: index for index, name in enumerate(BENCHES)}
    places = {name: index for index, name in enumerate(CONDITIONS)}
    rows = ["| Block | Condition | Figure | Target | Status | Run |", "|---|---|---|---|---|---|"]
    for record in sorted(records, key=lambda r: (order[r["bench"]], places[r["condition"]])):
        block = record["cell"] + (" (pre-merge)" if record["pre_merge"] else "")
        if "failed" in record:
            rows.append(f"| {block} | {record['condition']} | run failed: {record['failed']} | | unmet | "
                        f"{record['bench']}, {record['commit']} |")
            continue
        for figure, target, met in judge(record["bench"], record["figures"]):
            rows.append(f"| {block} | {record['condition']} | {figure} | {target} | "
                        f"{'met' if met else 'unmet'} | {record['bench']}, {record['commit']} |")
    return rows


def first_line(error):
    """The cause of a failed run, without the folder it ran in."""
    return str(error).splitlines()[0].replace(str(OUTPUT) + "/", "")


def read_records(folder=OUTPUT):
    return [json.loads(path.read_text()) for path in sorted(folder.glob("*/*/measures.json"))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--conditions", nargs="+", default=list(CROSSINGS), choices=list(CONDITIONS))
    parser.add_argument("--benches", nargs="+", default=list(ROOM + PRE_MERGE), choices=list(BENCHES))
    parser.add_argument("--table", action="store_true",
                        help="print the table of the stored results against the targets and run nothing")
    arguments = parser.parse_args(argv)
    if arguments.table:
        print("\n".join(table(read_records())))
        return 0

    revision = commit()
    failures = []
    for condition_name in arguments.conditions:
        condition = CONDITIONS[condition_name]
        base = OUTPUT / condition_name
        prepare(condition, base)
        for bench_name in arguments.benches:
            bench = BENCHES[bench_name]
            folder = base / bench_name
            runner = run_command if bench.command else run_deck
            try:
                figures, cpu = runner(condition, bench, folder)
            except BenchError as error:
                failures.append(f"{bench_name} {condition_name}: {error}")
                print(f"{bench_name} {condition_name}: FAILED: {error}", flush=True)
                (folder / "measures.json").write_text(json.dumps(
                    {"bench": bench_name, "cell": bench.cell, "condition": condition_name,
                     "commit": revision, "pre_merge": bench_name in PRE_MERGE,
                     "failed": first_line(error)}, indent=1) + "\n")
                continue
            record = {"bench": bench_name, "cell": bench.cell, "condition": condition_name,
                      "commit": revision, "fref": params(condition)["fref"],
                      "coil_q": params(condition)["coil_q"], "cpu_s": round(cpu, 1),
                      "pre_merge": bench_name in PRE_MERGE, "figures": figures}
            (folder / "measures.json").write_text(json.dumps(record, indent=1) + "\n")
            summary = ", ".join(f"{name}={value:g}" for name, value in figures.items())
            print(f"{bench_name} {condition_name} ({cpu:.0f} s): {summary}", flush=True)
            for figure, target, met in judge(bench_name, figures):
                print(f"  {figure} against {target}: {'met' if met else 'unmet'}", flush=True)
    if failures:
        print("\n".join(["crossings failed:", *failures]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
