"""Running ngspice from the command benches."""

import os
import resource
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, or left no result behind."""


ERROR_MARKERS = ("error", "fatal", "timestep too small", "aborted", "iteration limit")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_path, log_path):
    """Run one deck in batch mode on one thread; any error in the log fails.

    Returns the log text and the CPU seconds that ngspice used.
    """
    deck_path, log_path = Path(deck_path), Path(log_path)
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    environment["OMP_NUM_THREADS"] = "1"
    started = child_cpu_seconds()
    with log_path.open("w") as log:
        completed = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
            stderr=subprocess.STDOUT, env=environment, check=False)
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {completed.returncode}; see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in ERROR_MARKERS) and "no error" not in lowered:
            raise SimulationError(f"{deck_path}: {line.strip()}; see {log_path}")
    return text, child_cpu_seconds() - started
