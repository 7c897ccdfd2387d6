"""Block benches at the crossed corners."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .offline import make_target_environment

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aitlo8.toml"
FOLDER = Path("build/crossed")

# Shortest bench of each block, then the whole circuit
BENCHES = {
    "divider": ["divider"],
    "replica": ["loop", "startup"],
    "mixer": ["noise", "arm_op"],
    "filter": ["filter"],
    "delay_array and dac": ["trim100", "trim800"],
    "servo": ["servo_loop"],
    "whole circuit": ["tx200", "tx400", "tx800"],
}

# Each condition is a corner with its supply and temperature
# Both are always given, because a row's own temperature would otherwise add a run of its own.
CONDITIONS = {
    "slow_hot": ("ss, 1.08 V, 85 C, res and cap wcs", "slow", 85, 1.08),
    "fast_cold": ("ff, 1.32 V, -20 C, res and cap bcs", "fast", -20, 1.32),
    "fast_low": ("ff, 1.08 V, 85 C, res and cap bcs", "fast_low", 85, 1.08),
    "slow_bcs": ("ss, 1.08 V, -20 C, res and cap bcs", "slow_bcs", -20, 1.08),
    "fast_wcs": ("ff, 1.32 V, 85 C, res and cap wcs", "fast_wcs", 85, 1.32),
}

# Passive corners crossed against the transistors, which no locked corner combines.
# fast_low differs from fast only in its supply, and gets a name of its own because
# the trim seeds are keyed by corner and temperature, not by supply.
CROSSED_CONFIG = f'''# Written by aitlo8/crossed.py for the runs outside CI
include = "{CONFIG}"

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
'''


def say(message):
    print(f"crossed: {message}", flush=True)


def command(config, benches, condition, jobs):
    _, corner, temp, vdd = CONDITIONS[condition]
    return ["signoff", "sim", str(config), *benches, "--corner", corner, "--at", f"temp={temp}",
            "--at", f"vdd={vdd}", "--samples", "0", "-j", str(jobs), "--out", str(FOLDER / condition)]


def run(config, benches, condition, jobs):
    """One signoff sim at one condition; its output is kept in a log beside the results."""
    words = command(config, benches, condition, jobs)
    say(f"{condition} ({CONDITIONS[condition][0]}): {' '.join(words)}")
    log = ROOT / FOLDER / f"{condition}.log"
    with log.open("w") as stream:
        process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=make_target_environment())
        for line in process.stdout:
            print(f"{condition}: {line}", end="", flush=True)
            stream.write(line)
        status = process.wait()
    say(f"{condition}: signoff sim exited {status}")
    return status


def collect(results):
    """Gather each condition's table from signoff into one file."""
    lines = ["# Block benches at the crossed corners", ""]
    for condition, status in results.items():
        where = CONDITIONS[condition][0]
        lines += [f"## {condition}: {where}", "", f"signoff sim exited {status}.", ""]
        table = ROOT / FOLDER / condition / "spec" / "table.md"
        if table.exists():
            lines += table.read_text().rstrip().splitlines()
        else:
            lines.append("No table was written.")
        lines.append("")
    summary = ROOT / FOLDER / "summary.md"
    summary.write_text("\n".join(lines))
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.crossed", description=__doc__)
    names = [bench for benches in BENCHES.values() for bench in benches]
    parser.add_argument("--bench", nargs="+", choices=names, default=names)
    parser.add_argument("--condition", nargs="+", choices=list(CONDITIONS), default=list(CONDITIONS))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    # Write the configuration under build, never in signoff, because CI runs every file there
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    config = FOLDER / "aitlo8_crossed.toml"
    (ROOT / config).write_text(CROSSED_CONFIG)

    # Run the conditions side by side, each with its benches in parallel
    per_run = max(1, min(options.jobs, len(options.bench)))
    at_once = max(1, options.jobs // per_run)
    with ThreadPoolExecutor(at_once) as pool:
        statuses = pool.map(lambda condition: run(config, options.bench, condition, per_run), options.condition)
        results = dict(zip(options.condition, statuses))

    # Report the collated tables
    summary = collect(results)
    say(f"tables collected in {summary.relative_to(ROOT)}")
    failed = [condition for condition, status in results.items() if status != 0]
    if failed:
        say("missed or failed at " + ", ".join(failed))
        return 1
    say("signoff sim passed at every condition run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
