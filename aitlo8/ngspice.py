"""Running ngspice from the command benches."""

import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, or left no result behind."""


ERROR_MARKERS = ("error", "fatal", "timestep too small", "aborted", "iteration limit")


def run(deck_path, log_path):
    """Run one deck in batch mode on one thread; any error in the log fails.

    Returns the log text and the CPU seconds of that ngspice process alone,
    so that runs in parallel threads are counted apart.
    """
    deck_path, log_path = Path(deck_path), Path(log_path)
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    environment["OMP_NUM_THREADS"] = "1"
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {process.returncode}; see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in ERROR_MARKERS) and "no error" not in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()}; see {log_path}")
    return text, cpu_s
