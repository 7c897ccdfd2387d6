"""Time-step runs of the whole circuit."""

import argparse
import sys
from pathlib import Path

from . import decks

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aitlo8.toml"
FOLDER = Path("build/converge")

# Codes by LO in MHz and corner: the model's comparison at 200 MHz, and the
# search seeds at 400 and 800 MHz for the cost of a finer step there
CODES = {("200", "tt"): 810, ("200", "slow"): 628, ("200", "fast"): 875, ("400", "tt"): 572, ("800", "tt"): 357}

# Step and reltol of each variant, beside the bare bench as CI runs it
VARIANTS = {
    "": [],
    "_k128": ["--steps-per-lo", "128"],
    "_k256": ["--steps-per-lo", "256"],
    "_k512": ["--steps-per-lo", "512"],
    "_k1024": ["--steps-per-lo", "1024"],
    "_k2048": ["--steps-per-lo", "2048"],
    "_reltol": ["--reltol", "1e-4"],
    "_k512_reltol": ["--steps-per-lo", "512", "--reltol", "1e-4"],
}


def bench_name(lo_mhz, code, variant):
    return f"tx{lo_mhz}_{code}{variant}"


def config_text():
    """A configuration that adds one fixed-code bench a code and variant to the locked one."""
    lines = ["# Written by aitlo8/converge.py for the runs outside CI", f'include = "{CONFIG}"']
    for lo_mhz, code in sorted(set((lo_mhz, code) for (lo_mhz, _), code in CODES.items())):
        for variant, words in VARIANTS.items():
            command = " ".join(["python3 -m aitlo8 tx", lo_mhz, "--code", str(code), *words])
            lines += ["", "[[bench]]", f'name = "{bench_name(lo_mhz, code, variant)}"', f'command = "{command}"',
                      f"cell = {decks.cell_list()}", "minutes = 240"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.converge", description=__doc__)
    parser.parse_args(arguments)

    # Write the configuration under build, never in signoff, because CI runs every file there
    config = ROOT / FOLDER / "aitlo8_converge.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text())
    print(f"converge: configuration written to {config.relative_to(ROOT)}", flush=True)
    for (lo_mhz, corner), code in CODES.items():
        names = " ".join(bench_name(lo_mhz, code, variant) for variant in VARIANTS)
        print(f"converge: {lo_mhz} MHz at {corner}, code {code}: {names}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
