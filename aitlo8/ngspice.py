"""Running ngspice from the command benches."""

import fcntl
import os
import subprocess
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path


class SimulationError(RuntimeError):
    """ngspice failed, or left no result behind."""


ERROR_MARKERS = ("error", "fatal", "timestep too small", "aborted", "iteration limit")

# Shared by every bench process of this user, so that sign-off's parallel jobs, each with its own
# pool of runs, never start more ngspice processes than the machine has cores
SLOTS_FOLDER = Path(tempfile.gettempdir()) / f"aitlo8-ngspice-slots-{os.getuid()}"
SLOT_POLL_S = 0.2


def slot_count():
    """Processes allowed at once: AITLO8_NGSPICE_SLOTS, or the machine's cores."""
    text = os.environ.get("AITLO8_NGSPICE_SLOTS", "")
    if not text:
        return os.cpu_count() or 1
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"AITLO8_NGSPICE_SLOTS must be a whole number of at least 1, not {text!r}")
    return int(text)


def take_slot(folder, count):
    """Lock the first free slot file and return its open handle, or None when every slot is held."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = (folder / f"slot{index}").open("a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def slot(folder=SLOTS_FOLDER, count=None):
    """Hold one of the machine's simulation slots; wait while every slot is held."""
    count = slot_count() if count is None else count
    handle = take_slot(folder, count)
    while handle is None:
        time.sleep(SLOT_POLL_S)
        handle = take_slot(folder, count)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def messages_path(log_path):
    return log_path.with_name(log_path.name + ".err")


def run(deck_path, log_path):
    """Run one deck in batch mode on one thread; any error in the log or its messages fails.

    Returns the log text and the CPU seconds of that ngspice process alone,
    so that runs in parallel threads are counted apart.
    """
    deck_path, log_path = Path(deck_path), Path(log_path)
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    environment["OMP_NUM_THREADS"] = "1"

    # Keep the messages apart, because ngspice buffers its printed lines and a note
    # written between two flushes would otherwise split a line that a bench parses
    with slot(), log_path.open("w") as log, messages_path(log_path).open("w") as messages:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                   stderr=messages, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {process.returncode}; see {log_path}")
    for path in (log_path, messages_path(log_path)):
        for line in path.read_text(errors="replace").splitlines():
            lowered = line.lower()
            if any(marker in lowered for marker in ERROR_MARKERS) and "no error" not in lowered:
                raise SimulationError(f"{deck_path}: {line.strip()}; see {path}")
    return text, cpu_s
