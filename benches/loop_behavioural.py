# ------------------------------------------------------------------------------
# loop_behavioural.py: closed loop on the behavioural views
# ------------------------------------------------------------------------------

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "spice" / "behavioural"
LEAVES = ["sq_bias", "sq_refbuf", "sq_pulser", "sq_qvco_core", "sq_qvco", "sq_outbuf", "sq_div2",
          "sq_div10", "sq_bbd", "sq_quadflop", "sq_peakdet", "sq_dac", "sq_top_bhv"]
COSIM = ROOT / "build" / "rtl" / "sq_logic_cosim.vvp"
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

STOP = 1.6e-6
STEP_TIME = 1.2e-6
STEP = 20e-12
STEP_TRAN = 10e-12

DRIFT_CYCLES = 20

# The core phase is held until the logic's codes have reached the views.
START = 2e-9

# Lock point of the behavioural QVCO with the behavioural pulser: the injection's
# stable zero falls 40 ps after the reference crossing, where 2 phi = theta_lock.
LOCK_DELAY = 40e-12
THETA_LOCK = -math.pi / 2

# Sample-delay code held on sd[5:0], with the code-0 delay that keeps the
# sample 36 ps after the reference crossing, as before the trim pins
SAMPLE_CODE = 26
SAMPLE_DELAY = 3.25e-12

# name: quadrature sense (1 = Q leads), warm DAC code, initial 2 f0 error in degrees
CASES = {
    "lead":       (1, 64, 120.0),
    "lag":        (0, 64, 120.0),
    "lead_fast":  (1, 66, -100.0),
    "lead_slow":  (1, 62, -100.0),
    "lag_fast":   (0, 66, -100.0),
    "lag_slow":   (0, 62, -100.0),
}
GROUPS = {"main": ["lead", "lag"], "pull": ["lead_fast", "lead_slow", "lag_fast", "lag_slow"]}
GROUPS["all"] = GROUPS["main"] + GROUPS["pull"]

WARM_BAND = 16
WARM_TRIM = 1

# logic outputs that reach analog views, through dac_bridge and buf_2
DRIVEN = ["b0", "b1", "b2", "b3", "b4", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "t0", "t1",
          "inj_en", "pd_clear", "pd_load"]

PROBES = [("ref", "v(ref_p,ref_n)"), ("core_i", "v(i_p,i_n)"), ("code", "v(code)"),
          ("locked", "v(locked)"), ("lost", "v(lost)"), ("sense", "v(sense)"),
          ("inj_en", "v(inj_en)")]

# free-running detuning in MHz, only while the QVCO is the behavioural view
if "sq_qvco_bhv" in (BEHAVIOURAL / "sq_top_bhv.spice").read_text():
    PROBES.append(("detuning", "v(xtop.xqvco.xcore.dfreq)"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def reference_source(fref):
    """ref_p, ref_n as PWL from 50 ohm, 200 ps edges, 0.8 Vppd, +STEP after STEP_TIME."""
    period = 1.0 / fref
    edge = 200e-12
    high, low = 1.1, 0.7
    points_p = [(0.0, low)]
    cycle = 0
    while True:
        start = cycle * period + (STEP if cycle * period >= STEP_TIME else 0.0)
        if start > STOP:
            break
        fall = start + period / 2
        points_p += [(start, low), (start + edge, high), (fall, high), (fall + edge, low)]
        cycle += 1
    points_p = sorted(dict(points_p).items())
    lines = []
    for name, flip in (("p", False), ("n", True)):
        values = [f"{t:.6e} {(low + high - v) if flip else v:.3f}" for t, v in points_p]
        lines.append(f"vref{name} src_{name} 0 pwl(")
        for index in range(0, len(values), 6):
            lines.append("+ " + " ".join(values[index:index + 6]))
        lines.append("+ )")
        lines.append(f"rref{name} src_{name} ref_{name} 50")
    return "\n".join(lines)


def logic_block(kind, dac0, buffers):
    """The tracking logic: the real SystemVerilog through d_cosim, or an analog stand-in."""
    if kind == "standin":
        # Stand-in: the early decision of sq_pkg::sq_early integrated at 1/16 LSB per
        # clk_logic period, rounded to a code. No lock or loss detection.
        rate = "{fref/64}"
        bits = "\n".join(
            f"bd{k} d{k} 0 v={{vdd}}*(floor(v(round)/{2 ** k})-2*floor(v(round)/{2 ** (k + 1)}))"
            for k in range(7))
        fixed = "\n".join(
            f"vb{k} b{k} 0 {{{'vdd' if (WARM_BAND >> k) & 1 else 0}}}" for k in range(5))
        return f"""
bpair  pair  0 v = v(sense) > {{vdd/2}} ? (v(e_imq) > {{vdd/2}}) : (v(e_ipq) > {{vdd/2}})
bearly early 0 v = 1 - abs(v(pair) - (v(e_i) > {{vdd/2}}))
bint   0 integ i = 1e-12*{rate}*(1-2*v(early))*(time > 0)
cint   integ 0 1p
rint   integ 0 1e15
bround round 0 v = max(0, min(127, floor({dac0}+v(integ)+0.5)))
{bits}
{fixed}
vt0 t0 0 {{{'vdd' if WARM_TRIM & 1 else 0}}}
vt1 t1 0 {{{'vdd' if WARM_TRIM & 2 else 0}}}
vinj inj_en 0 {{vdd}}
vpdc pd_clear 0 0
vpdl pd_load 0 0
vlocked locked 0 0
vlost lost 0 0
"""
    inputs = "clk_logic rst_n div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger".split()
    outputs = ["b0", "b1", "b2", "b3", "b4", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "t0", "t1",
               "inj_en", "pd_clear", "pd_load", "locked", "lost", "cal_fail",
               "logic_sd0", "logic_sd1", "logic_sd2", "logic_sd3", "logic_sd4", "logic_sd5",
               "balanced"]
    digital_in = " ".join(f"l_{name}" for name in inputs)
    # ivlng maps the first node of a vector to its highest bit, hence the reversed order
    logic_in = " ".join(f"l_{name}" for name in reversed(inputs))
    logic_out = " ".join(f"l_{name}" for name in reversed(outputs))
    kit = buffers == "kit"
    bridged = " ".join(f"{name}_logic" if kit and name in DRIVEN else name for name in reversed(outputs))
    cells = "\n".join(f"xbuf_{name} {name}_logic 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"
                      for name in DRIVEN) if kit else "* none: dac_bridge drives the views"
    return f"""
vrst rst_n 0 pwl(0 0 5n 0 5.1n {{vdd}})
aadc [{" ".join(inputs)}] [{digital_in}] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
alogic [{logic_in}]
+      [{logic_out}]
+      sq_logic
.model sq_logic d_cosim(simulation="ivlng" delay=300p
+      sim_args=["{COSIM}" "+warm" "+band={WARM_BAND}" "+dac={dac0}" "+trim={WARM_TRIM}"])
adac [{logic_out}]
+    [{bridged}]
+    from_logic
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)

* kit buffers between the logic and the analog views
{cells}
"""


def deck(case, logic, buffers, signoff, folder):
    qsense, dac0, error_deg = CASES[case]
    fref = float(os.environ.get("SIGNOFF_FREF", "102.5e6"))
    fnom = 20 * fref
    first_lock = 100e-12 + LOCK_DELAY
    phase0 = THETA_LOCK / 2 - 2 * math.pi * fnom * first_lock + math.radians(error_deg) / 2
    phase0 = math.remainder(phase0, 2 * math.pi)

    if signoff:
        models = ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST"
    elif logic == "rtl" and buffers == "kit":
        models = (f".param vdd=1.8 fref={fref:g}\n.lib {os.path.expandvars(KIT_LIB)} tt\n"
                  f".include {os.path.expandvars(KIT_CELLS)}")
    else:
        models = f".param vdd=1.8 fref={fref:g}"
    views = "\n".join(f".include {BEHAVIOURAL / (leaf + '.spice')}" for leaf in LEAVES)
    code = "+".join(f"{2 ** k}*(v(d{k}) > {{vdd/2}})" for k in range(7))
    vectors = " ".join(expression for _, expression in PROBES)
    data = folder / f"{case}.dat"
    sample_bits = "\n".join(
        f"vsd{k} sd{k} 0 {{{'vdd' if (SAMPLE_CODE >> k) & 1 else 0}}}" for k in range(6))

    return f"""soar-quad behavioural loop, {case}, {logic} logic
* ------------------------------------------------------------------------------
* {case}.sp: written by benches/loop_behavioural.py
* ------------------------------------------------------------------------------

{models}
{views}

* ------------------------------------------------------------------------------
* Supply, reference and IP
* ------------------------------------------------------------------------------

vdd vdd 0 {{vdd}}
{reference_source(fref)}

xtop vdd 0 ref_p ref_n out_p out_n i_p i_n q_p q_n
+ b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 t0 t1 inj_en sd0 sd1 sd2 sd3 sd4 sd5 pd_clear pd_load
+ clk_logic div20 j0 j1 j2 j3 j4 l2 e_imq e_ipq e_i sense bigger
+ sq_top_bhv qsense={qsense} phase0={phase0:.6f} fnom={{20*fref}} tstart={START:g}
+ sample_delay={SAMPLE_DELAY:g}
{sample_bits}

* injection-stage load, 60 fF of wire each side
cout_p out_p 0 60f
cout_n out_n 0 60f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
{logic_block(logic, dac0, buffers)}
bcode code 0 v = {code}

* The DAC's RC filter starts charged, because the logic's outputs are still
* low at the operating point.
.ic v(xtop.vtune)={{vdd*{dac0}/128}}

.options method=trap
.control
set num_threads=1
tran {STEP_TRAN:g} {STOP:g} 0 {STEP_TRAN:g}
wrdata {data} {vectors}
.endc

.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(case, folder, fref):
    columns = sqmeasure.read_wrdata(folder / f"{case}.dat", [name for name, _ in PROBES])
    time = columns["time"]
    period_core = 1.0 / (20 * fref)
    edges = sqmeasure.crossings(time, columns["ref"], 0.0, "rise")
    edges = edges[edges < STOP - 2 * period_core]
    offsets = sqmeasure.phase_at_edges(time, columns["core_i"], edges, period_core)
    step_index = int(np.searchsorted(edges, STEP_TIME))
    before = offsets[step_index - DRIFT_CYCLES:step_index]
    lock_offset = before.mean()
    enabled = time[np.nonzero(columns["inj_en"] > 0.9)[0]]
    if enabled.size == 0:
        raise sqmeasure.MeasureError("inj_en never rose")
    first = int(np.searchsorted(edges, enabled[0]))

    def at(name, moment):
        return float(np.interp(moment, time, columns[name]))

    def mean(name, start, stop):
        window = (time >= start) & (time <= stop)
        return float(columns[name][window].mean())

    result = {
        "offsets": offsets,
        "edges": edges,
        "drift": sqmeasure.drift(before, DRIFT_CYCLES),
        "initial_error_deg": math.remainder((lock_offset - offsets[first]) * 2 * 20 * fref * 360, 360),
        "response": sqmeasure.step_response(offsets[step_index - DRIFT_CYCLES:], DRIFT_CYCLES, STEP),
        "locked": 1.0 if at("locked", time[-1]) > 0.9 else 0.0,
        "lost": 1.0 if at("lost", time[-1]) > 0.9 else 0.0,
        "sense": 1 if at("sense", time[-1]) > 0.9 else 0,
        "codes": [(moment, mean("code", moment - 40e-9, moment)) for moment in
                  np.arange(0.1e-6, STOP + 1e-12, 0.1e-6)],
        "detuning_khz": (1e3 * mean("detuning", STEP_TIME - 200e-9, STEP_TIME)
                         if "detuning" in columns else None),
        "lock_time": None,
    }
    high = np.nonzero(columns["locked"] > 0.9)[0]
    if high.size:
        result["lock_time"] = float(time[high[0]])
    return result


def report(case, logic, result, cpu):
    qsense, dac0, error_deg = CASES[case]
    print(f"# case {case}: sense {qsense} (read {result['sense']}), warm DAC {dac0}, "
          f"2 f0 error at the first pulse {result['initial_error_deg']:.0f} deg, {logic} logic, "
          f"CPU {cpu:.0f} s")
    print("#   DAC code, mean over the 40 ns before each time:")
    print("#   " + "  ".join(f"{moment * 1e6:.1f}us:{code:6.2f}" for moment, code in result["codes"]))
    if result["detuning_khz"] is not None:
        print(f"#   free-running detuning before the step {result['detuning_khz']:.0f} kHz")
    lock_time = result["lock_time"]
    print(f"#   locked at {lock_time * 1e6:.3f} us" if lock_time else "#   locked never asserted")
    print(f"#   drift over the {DRIFT_CYCLES} cycles before the step "
          f"{result['drift'] * 1e12:.2f} ps pk-pk")
    print("#   step response (cycle, offset change in ps, share of the step taken up by core I):")
    for cycle, share in enumerate(result["response"][:30]):
        print(f"#   {cycle:3d} {share * STEP * 1e12:8.2f} {1 + share:7.3f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="closed loop on the behavioural views")
    parser.add_argument("--cases", default="main", help="main, pull, all or case names, comma separated")
    parser.add_argument("--logic", choices=["rtl", "standin"], default="rtl")
    parser.add_argument("--buffers", choices=["kit", "bridge"], default="kit",
                        help="kit buf_2 after the dac_bridges, or the bridges alone (no kit models)")
    arguments = parser.parse_args()

    signoff = "SIGNOFF_HEADER" in os.environ
    folder = Path(os.environ["SIGNOFF_DIR"]) if signoff else ROOT / "build" / "loop_behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for item in arguments.cases.split(","):
        names += GROUPS.get(item, [item])
    if arguments.logic == "rtl" and not COSIM.exists():
        print(f"no {COSIM}: run make rtl first", file=sys.stderr)
        return 1

    fref = float(os.environ.get("SIGNOFF_FREF", "102.5e6"))
    results = {}
    for case in names:
        path = folder / f"{case}.sp"
        path.write_text(deck(case, arguments.logic, arguments.buffers, signoff, folder))
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
        stop = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / f"{case}.log").write_text(run.stdout + run.stderr)
        cpu = (stop.ru_utime - start.ru_utime) + (stop.ru_stime - start.ru_stime)
        failed = [line for line in (run.stdout + run.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line]
        if run.returncode != 0 or failed or not (folder / f"{case}.dat").exists():
            print(f"ngspice failed on {case}, see {folder / (case + '.log')}", file=sys.stderr)
            return 1
        try:
            results[case] = measure(case, folder, fref)
        except sqmeasure.MeasureError as error:
            print(f"{case}: {error}", file=sys.stderr)
            return 1
        results[case]["cpu"] = cpu
        report(case, arguments.logic, results[case], cpu)

    # figures
    main_cases = [case for case in GROUPS["main"] if case in results] or list(results)
    print(f"phase_drift_ps = {max(results[c]['drift'] for c in main_cases) * 1e12:.3f}")
    for case in results:
        print(f"phase_drift_{case}_ps = {results[case]['drift'] * 1e12:.3f}")
    if arguments.logic == "rtl":
        print(f"locked = {min(results[c]['locked'] for c in results):.0f}")
        print(f"lost = {max(results[c]['lost'] for c in results):.0f}")
    print(f"cpu_s = {sum(results[c]['cpu'] for c in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
