# ------------------------------------------------------------------------------
# bbd_mismatch.py: detector null spread over seeded mismatch samples
# ------------------------------------------------------------------------------
#
# Run after `signoff sim signoff/soar_quad.toml bbd --corner C`, from the project root:
#   python3 benches/blocks/bbd_mismatch.py C [samples]
# Each sample is the bbd bench's own deck with device mismatch on and its own seed,
# run one after another in build/bbd_mismatch/C.

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
SEEDS = 7                     # seeds 1 to SEEDS, the count of the earlier round
PAIR_NULLS = ["imq_lag_fall", "ipq_lag_fall", "imq_lag_rise", "ipq_lag_rise",
              "ipq_lead_fall", "imq_lead_fall", "ipq_lead_rise", "imq_lead_rise"]


class MismatchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck and runs
# ------------------------------------------------------------------------------

def sample_deck(text, seed):
    """The bench deck with mismatch on and the given seed; both settings must be present."""
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1",
                              text, flags=re.M)
    if count != 1:
        raise MismatchError("the deck has no single '.param MC_MM_SWITCH=0' line")
    seeded, count = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}",
                            switched, flags=re.M)
    if count != 1:
        raise MismatchError("the deck has no single '.option seed=N' line")
    return seeded


def read_nulls(log_text):
    """The pair nulls of one sample in ps; a missing or unparsed line is an error."""
    if not re.search(r"^bbd_signs_ok = 1\s*$", log_text, flags=re.M):
        raise MismatchError("the sample has no 'bbd_signs_ok = 1' line")
    nulls = {}
    for name in PAIR_NULLS:
        match = re.search(rf"^null_{name}_ps = (\S+)\s*$", log_text, flags=re.M)
        if match is None:
            raise MismatchError(f"no null_{name}_ps line")
        try:
            value = float(match.group(1))
        except ValueError as error:
            raise MismatchError(f"null_{name}_ps is not a number: {match.group(1)!r}") from error
        if not np.isfinite(value):
            raise MismatchError(f"null_{name}_ps is not finite")
        nulls[name] = value
    return nulls


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def pooled_sigma(table):
    """Pooled standard deviation of every column about its own mean.

    table is samples by crossings. Each crossing has its own systematic null, so only
    its spread over the samples counts, with samples - 1 degrees of freedom each.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1:
        raise MismatchError("at least two samples of at least one crossing are needed")
    if not np.all(np.isfinite(table)):
        raise MismatchError("a null that is not a finite number")
    residual = table - table.mean(axis=0)
    freedom = (table.shape[0] - 1) * table.shape[1]
    return float(np.sqrt(np.sum(residual ** 2) / freedom)), freedom


def main(argv):
    if len(argv) not in (2, 3):
        raise MismatchError("usage: bbd_mismatch.py CORNER [SAMPLES]")
    corner = argv[1]
    samples = int(argv[2]) if len(argv) == 3 else SEEDS
    source = ROOT / "build" / "signoff" / "soar_quad.sim.bbd"
    deck = source / "spec" / "bbd" / corner / "run.sp"
    spiceinit = source / "spice" / ".spiceinit"
    if not deck.is_file() or not spiceinit.is_file():
        raise MismatchError(f"no bbd run at {corner}: run signoff sim for bench bbd first")
    folder = ROOT / "build" / "bbd_mismatch" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    for name in ("cells.spice",):
        if (deck.parent / name).is_file():
            (folder / name).write_text((deck.parent / name).read_text())
    text = deck.read_text()

    rows = []
    for seed in range(1, samples + 1):
        path = folder / f"seed{seed}.sp"
        path.write_text(sample_deck(text, seed))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        (folder / f"seed{seed}.log").write_text(log)
        if result.returncode != 0:
            raise MismatchError(f"seed {seed}: ngspice failed; see {folder / f'seed{seed}.log'}")
        nulls = read_nulls(log)
        rows.append([nulls[name] for name in PAIR_NULLS])
        print(f"seed {seed}: " + " ".join(f"{value:.2f}" for value in rows[-1]))

    sigma, freedom = pooled_sigma(rows)
    worst = float(np.max(np.abs(np.asarray(rows) - np.mean(rows, axis=0))))
    print(f"samples = {samples}")
    print(f"degrees_of_freedom = {freedom}")
    print(f"null_sigma_ps = {sigma:.3f}")
    print(f"null_3sigma_ps = {3 * sigma:.2f}")
    print(f"worst_null_from_mean_ps = {worst:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MismatchError as error:
        print(f"bbd_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
