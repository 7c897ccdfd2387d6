"""Sequencer command bench."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import stimulus  # noqa: E402

RTL = ROOT / "rtl" / "trim_sequencer.sv"
BENCHES = {
    "failures": ROOT / "tb" / "trim_sequencer_tb.sv",
    "unknown_outputs": ROOT / "tb" / "reset_tb.sv",
}


class BenchError(RuntimeError):
    """A tool, compile, simulation or result line that failed."""


def parse_figure(output, name):
    """The count on the simulation's last line, which must read 'name = N'."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the simulation printed nothing, so {name} is unknown")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the simulation ended without its line '{name} = N' (last line: {lines[-1]!r})")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log):
    print("running " + " ".join(str(part) for part in command), file=log)
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", file=log)
    return result


def simulate(name, bench, folder, plusargs, log):
    """Compile one bench with the RTL, run it, and return its count."""
    binary = folder / f"{bench.stem}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", ROOT / "rtl",
                    "-o", binary, bench, RTL], log)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name}")
    result = run([tool("vvp"), "-n", binary] + plusargs, log)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {bench.name} with exit code {result.returncode}")
    return parse_figure(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer bench and its reset test.")
    parser.add_argument("--model", default=stimulus.DEFAULT_MODEL, help="module name, or a .py file with the same functions")
    args = parser.parse_args(argv)
    log = sys.stderr

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tool("iverilog")
    tool("vvp")

    # Write the stimulus from the model
    print(f"writing the stimulus into {folder / 'stimulus'}", file=log)
    stimulus.write_stimulus(folder / "stimulus", stimulus.load_model(args.model), log)

    # Simulate the bench and the reset test
    failures = simulate("failures", BENCHES["failures"], folder, [f"+stimulus={folder / 'stimulus'}"], log)
    unknown = simulate("unknown_outputs", BENCHES["unknown_outputs"], folder, [], log)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.1f} s", file=log)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, ImportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
