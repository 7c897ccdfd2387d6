"""signoff sim runs outside CI."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class OfflineError(RuntimeError):
    """A run outside CI left no figures, or garbled ones."""


def commit():
    """Short commit of the worktree, marked where tracked files differ from it."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    if found.returncode != 0:
        raise OfflineError("git found no commit")
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def read_figures(command_log):
    """The "name = number" lines that a command bench printed."""
    figures = {}
    for line in Path(command_log).read_text().splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and " " not in fields[0] and not fields[0].startswith("#"):
            try:
                figures[fields[0]] = float(fields[1])
            except ValueError:
                raise OfflineError(f"garbled figure in {command_log}: {line}") from None
    return figures


def words(config, benches, corner, at, out, jobs=1):
    """The signoff sim command of some benches at one corner, with mismatch off."""
    found = ["signoff", "sim", str(config), *benches, "--corner", corner]
    for name, value in at.items():
        found += ["--at", f"{name}={value:g}"]
    return found + ["--samples", "0", "-j", str(jobs), "--out", str(out)]


def make_target_environment():
    """The environment of a run outside CI, with the search cap of the make targets."""
    from .probe import MAKE_TARGET_PROBE_CAP
    return dict(os.environ, AITLO8_PROBE_CAP=os.environ.get("AITLO8_PROBE_CAP", str(MAKE_TARGET_PROBE_CAP)))


def run(command, log, echo=None):
    """Run one signoff sim from the project root, its output kept in a log; returns its exit status."""
    log = ROOT / log
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=make_target_environment())
        for line in process.stdout:
            stream.write(line)
            if echo:
                echo(line.rstrip())
        return process.wait()


def bench_figures(out, bench):
    """Figures of each run of one bench under a signoff out folder, by the run's folder name."""
    runs = {}
    for command_log in sorted((ROOT / out).glob(f"spec/{bench}/*/command.log")):
        runs[command_log.parent.name] = read_figures(command_log)
    return runs
