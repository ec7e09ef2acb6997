# ------------------------------------------------------------------------------
# trapstep.py: QVCO frequency shift of the trap step
# ------------------------------------------------------------------------------

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sqmeasure  # noqa: E402
import tuning  # noqa: E402
from tuning import BenchError, env  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

STEPS = (10e-12, 2e-12)   # compared trap steps, the bench step first
STOP = 70e-9              # f0 within 10 kHz of its 150 ns value from 55 ns on
WINDOW = 15e-9            # frequency and phase over the last WINDOW of each run
BAND = 16
CODE = 64                 # vtune = vdd * CODE / 128
RESISTANCE = "5k"         # DAC output resistance, as in the tuning bench


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(folder, name, vdd, step):
    """The tuning bench's deck at one band and code, run at a fixed trap step."""
    level = vdd * CODE / 128
    text = tuning.deck(folder, name, vdd, [BAND] * len(tuning.BANDS), STOP, [],
                       f"0 {level:.6f} {STOP:.4e} {level:.6f}", RESISTANCE)

    # The tuning deck fixes its step in the tran line, so that line is rewritten here.
    text, count = re.subn(r"^tran \S+ (\S+) 0 \S+$", rf"tran {step:g} \1 0 {step:g}", text, flags=re.M)
    if count != 1:
        raise BenchError(f"expected one tran line in the tuning deck, found {count}")
    return text.replace("tuning bench", "trapstep bench", 1)


def predicted(frequency, step):
    """Trap's frequency error on a lossless resonator, -(w h)^2 / 12 of f."""
    return -(2 * math.pi * frequency * step) ** 2 / 12 * frequency


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    names = ["ip", "in", "qp", "qn", "ti", "tq"]

    results = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for step in STEPS:
        name = f"trap_{step * 1e12:.0f}ps"
        (folder / f"{name}.sp").write_text(deck(folder, name, vdd, step))
        result = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            raise BenchError(f"ngspice failed, see {folder / name}.log")

        time, columns = tuning.read(folder / f"{name}.txt", names)
        if time[-1] < STOP * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:g} s")
        frequency, phase, swing = tuning.window(time, columns, STOP - WINDOW, STOP)
        earlier, _, earlier_swing = tuning.window(time, columns, STOP - 2 * WINDOW, STOP - WINDOW)
        if abs(abs(phase) - 90) > tuning.QUADRATURE_TOLERANCE:
            raise BenchError(f"{name}: I-Q phase {phase:.1f} deg, not in quadrature")
        if swing < tuning.MIN_SWING:
            raise BenchError(f"{name}: swing {swing:.3f} Vppd is under {tuning.MIN_SWING} Vppd")
        results[step] = dict(frequency=frequency, phase=phase, swing=swing,
                             drift=frequency - earlier, swing_drift=swing - earlier_swing,
                             points=time.size, median_step=float(np.median(np.diff(time))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # shift against the short step, predicted from the short step's frequency
    coarse, fine = (results[step] for step in STEPS)
    shift = coarse["frequency"] - fine["frequency"]
    expected = predicted(fine["frequency"], STEPS[0]) - predicted(fine["frequency"], STEPS[1])

    with open(folder / "trapstep.csv", "w") as out:
        out.write("step_ps,f0_ghz,phase_deg,swing_vppd,drift_mhz,swing_drift_v,points,median_step_ps\n")
        for step in STEPS:
            row = results[step]
            out.write(f"{step * 1e12:g},{row['frequency'] / 1e9:.6f},{row['phase']:.1f},{row['swing']:.3f},"
                      f"{row['drift'] / 1e6:.3f},{row['swing_drift']:.4f},{row['points']},"
                      f"{row['median_step'] * 1e12:.3f}\n")

    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"f0_10ps_ghz = {coarse['frequency'] / 1e9:.6f}")
    print(f"f0_2ps_ghz = {fine['frequency'] / 1e9:.6f}")
    print(f"shift_mhz = {shift / 1e6:.3f}")
    print(f"shift_predicted_mhz = {expected / 1e6:.3f}")
    print(f"phase_10ps_deg = {coarse['phase']:.1f}")
    print(f"phase_2ps_deg = {fine['phase']:.1f}")
    print(f"drift_10ps_mhz = {coarse['drift'] / 1e6:.3f}")
    print(f"drift_2ps_mhz = {fine['drift'] / 1e6:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sqmeasure.MeasureError) as error:
        print(f"trapstep: {error}", file=sys.stderr)
        sys.exit(1)
