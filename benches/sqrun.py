# ------------------------------------------------------------------------------
# sqrun.py: batch ngspice runs of the benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def run_ngspice(deck_path, log_path, stop_when=False):
    """Runs one deck in its own folder and returns its CPU time in s.

    With stop_when the deck may end its transient at a stop condition, which ngspice reports
    as an interrupted simulation right after the condition.
    """
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log,
                                   stderr=subprocess.STDOUT, cwd=deck_path.parent)
        _, status, usage = os.wait4(process.pid, 0)
    text = Path(log_path).read_text(errors="replace")
    if stop_when:
        text = re.sub(r"condition met: stop\s+when.*?simulation interrupted", "", text,
                      flags=re.S | re.I)
    if status != 0 or re.search(r"^\s*Error|simulation interrupted|Timestep too small",
                                text, flags=re.M | re.I):
        raise BenchError(f"ngspice failed on {deck_path.name}; see {log_path}")
    return usage.ru_utime + usage.ru_stime
