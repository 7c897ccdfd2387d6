"""Output filter code for any LO."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, model, offline

BANK = Path(__file__).resolve().parent / "filter_bank.csv"
BITS = 5
CODES = 2 ** BITS
CORNERS = ("tt", "slow", "fast")
READ_LO = 400e6

# Window of the pole with 50 Ohm at typical capacitance, in units of fLO
POLE_LOW = 1.5
POLE_HIGH = 2.0

# Largest misfit of the bank law to any simulated code
FIT_TOLERANCE_PF = 0.02


class FilterError(ValueError):
    """The bank law is missing or garbled, or the LO lies outside the band."""


@dataclass(frozen=True)
class Bank:
    """Capacitance of one output side: every switch off, plus each enabled bit's increment."""
    base_pf: float
    steps_pf: tuple

    def capacitance_pf(self, code):
        if not 0 <= code < CODES:
            raise FilterError(f"filter code {code} lies outside 0 to {CODES - 1}")
        return self.base_pf + sum(step for step, bit in zip(self.steps_pf, decks.bits(code, BITS)) if bit)

    def pole_ratio(self, code, f_lo):
        """Pole of the side with the 50 Ohm load, in units of fLO."""
        return 1 / (2 * math.pi * decks.LOAD_OHM * self.capacitance_pf(code) * 1e-12 * f_lo)


def fit_bank(capacitances_pf):
    """Bank law through the capacitance of every code; each branch adds the same whatever the others do."""
    if sorted(capacitances_pf) != list(range(CODES)):
        raise FilterError(f"the bank law needs all {CODES} codes, got {len(capacitances_pf)}")
    basis = np.array([[1.0] + [float(bit) for bit in decks.bits(code, BITS)] for code in range(CODES)])
    measured = np.array([capacitances_pf[code] for code in range(CODES)], dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise FilterError("a code reads no positive capacitance")
    solution, *_ = np.linalg.lstsq(basis, measured, rcond=None)
    misfit = float(np.max(np.abs(basis @ solution - measured)))
    if misfit > FIT_TOLERANCE_PF:
        raise FilterError(f"the bank law misses a code by {misfit:.3f} pF")
    return Bank(float(solution[0]), tuple(float(value) for value in solution[1:])), misfit


# Bank law, committed

BANK_FIELDS = ["corner", "base_pf"] + [f"bit{bit}_pf" for bit in range(BITS)] + ["misfit_pf"]


def read_banks(path=BANK):
    """The committed bank law of each corner."""
    path = Path(path)
    if not path.is_file():
        raise FilterError(f"{path}: no bank law; run make filter-bank")
    rows = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != BANK_FIELDS:
        raise FilterError(f"{path}: the header is not {','.join(BANK_FIELDS)}")
    banks = {}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split(",")
        if len(fields) != len(BANK_FIELDS):
            raise FilterError(f"{path}: row {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields[1:-1]]
        except ValueError:
            raise FilterError(f"{path}: row {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise FilterError(f"{path}: row {number} holds a capacitance that is not positive")
        banks[fields[0]] = Bank(values[0], tuple(values[1:]))
    if set(banks) != set(CORNERS):
        raise FilterError(f"{path}: corners {sorted(banks)}, expected {sorted(CORNERS)}")
    return banks


# The rule

BAND_LOW = 100e6
BAND_HIGH = 800e6


def interpolate(points, f_lo):
    """Piecewise linear in log fLO through (fLO, value) points."""
    points = sorted(points)
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if low <= f_lo <= high:
            share = math.log(f_lo / low) / math.log(high / low)
            return low_value + share * (high_value - low_value)
    raise FilterError(f"{f_lo / 1e6:g} MHz lies outside the points from {points[0][0] / 1e6:g} "
                      f"to {points[-1][0] / 1e6:g} MHz")


def target_ratio(f_lo, bank):
    """Pole to aim at, in units of fLO: the typical pole of each bench LO's code, joined in log fLO."""
    return interpolate([(band, bank.pole_ratio(code, band)) for band, code in decks.FILTER_CODES.items()], f_lo)


def code(f_lo, banks=None):
    """Filter code for a LO: of the codes whose typical pole lies in the window, the nearest the target, by ratio."""
    if not BAND_LOW * (1 - 1e-9) <= f_lo <= BAND_HIGH * (1 + 1e-9):
        raise FilterError(f"LO {f_lo / 1e6:g} MHz lies outside the band of 100 to 800 MHz")
    bank = (read_banks() if banks is None else banks)["tt"]
    target = target_ratio(min(max(f_lo, BAND_LOW), BAND_HIGH), bank)
    inside = [candidate for candidate in range(CODES) if POLE_LOW <= bank.pole_ratio(candidate, f_lo) <= POLE_HIGH]
    if not inside:
        raise FilterError(f"no filter code puts the typical pole between {POLE_LOW} and {POLE_HIGH} fLO "
                          f"at {f_lo / 1e6:g} MHz")
    return min(inside, key=lambda candidate: abs(math.log(bank.pole_ratio(candidate, f_lo) / target)))


def ranges(banks=None, step_mhz=0.5):
    """LO ranges that share one code, with the pole's ratio at each corner at both ends of the range."""
    banks = read_banks() if banks is None else banks
    los = [BAND_LOW + step * step_mhz * 1e6 for step in range(int((BAND_HIGH - BAND_LOW) / (step_mhz * 1e6)) + 1)]
    found = []
    for f_lo in los:
        chosen = code(f_lo, banks)
        if found and found[-1][2] == chosen:
            found[-1][1] = f_lo
        else:
            found.append([f_lo, f_lo, chosen])
    rows = []
    for low, high, chosen in found:
        ratios = {corner: (banks[corner].pole_ratio(chosen, low), banks[corner].pole_ratio(chosen, high))
                  for corner in CORNERS}
        rows.append((low, high, chosen, ratios))
    return rows


# Bank bench and its runs outside CI

def bank_bench():
    """Capacitance and conductance of one output side at every filter code, read at 400 MHz."""
    from .environment import BenchError, figure, signoff_environment
    from .modelbench import load_deck, records, run

    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"]) / "bank"
    folder.mkdir(parents=True, exist_ok=True)
    pairs = [(READ_LO, code) for code in range(CODES)]
    log, _ = run(folder, "bank", load_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                           float(environment["SIGNOFF_VDD"]), pairs))
    if "cells_on 4" not in log:
        raise BenchError("the load deck did not hold four cells on")
    rows = records(log, "load", 4)
    if len(rows) != CODES:
        raise BenchError(f"the load deck reported {len(rows)} codes, not {CODES}")
    for code, (band, _, real, imaginary) in enumerate(rows):
        load = model.fit_load(band, complex(real, imaginary))
        figure(f"cap{code}_pf", 1e12 * load.capacitance)
        figure(f"conductance{code}_ms", 1e3 * load.conductance)
    return 0


FOLDER = Path("build/filter")
BANK_CONFIG = f'''# Written by aitlo8/filters.py for the bank runs outside CI
include = "signoff/aitlo8.toml"

[[bench]]
name = "bank"
command = "python3 -m aitlo8.filters bench"
cell = {decks.cell_list()}
'''


def say(message):
    print(f"filters: {message}", flush=True)


def measure():
    """Run the bank bench at every corner and write the committed bank law."""
    commit = offline.commit()
    (offline.ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    config = FOLDER / "filter.toml"
    (offline.ROOT / config).write_text(BANK_CONFIG)
    lines = []
    for corner in CORNERS:
        out = FOLDER / corner
        command = offline.words(config, ["bank"], corner, {}, out)
        say(" ".join(command))
        status = offline.run(command, FOLDER / f"{corner}.log")
        runs = offline.bench_figures(out, "bank")
        if status != 0 or len(runs) != 1:
            raise FilterError(f"the bank bench failed at {corner}; see {FOLDER / f'{corner}.log'}")
        figures = next(iter(runs.values()))
        bank, misfit = fit_bank({code: figures[f"cap{code}_pf"] for code in range(CODES)})
        say(f"{corner}: base {bank.base_pf:.3f} pF, bits " + ", ".join(f"{step:.3f}" for step in bank.steps_pf)
            + f" pF, misfit {misfit:.4f} pF")
        lines.append(",".join([corner, f"{bank.base_pf:.4f}"] + [f"{step:.4f}" for step in bank.steps_pf]
                              + [f"{misfit:.4f}"]))
    text = [f"# Generated by python3 -m aitlo8.filters measure (make filter-bank) on commit {commit},",
            "# from the model bench's load deck at every filter code, read at 400 MHz with mismatch off.",
            "# Capacitance of one output side in pF; do not edit by hand.",
            ",".join(BANK_FIELDS)] + lines
    BANK.write_text("\n".join(text) + "\n")
    read_banks()
    say(f"wrote {BANK.relative_to(offline.ROOT)}")


RULE_TABLE = offline.ROOT / "doc" / "filter_rule.rst"


def write_table(step_mhz=0.1):
    """The rule as LO ranges, written for the datasheet."""
    banks = read_banks()
    lines = [".. Generated by python3 -m aitlo8.filters table (make filter-bank) from aitlo8/filter_bank.csv;",
             "   do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - LO (MHz)", "     - Code f", "     - f4 to f0", "     - C at tt (pF)",
             "     - Pole / fLO, slow (cap wcs)", "     - Pole / fLO, tt", "     - Pole / fLO, fast (cap bcs)"]
    for low, high, chosen, ratios in ranges(banks, step_mhz):
        span = f"{low / 1e6:.1f} to {high / 1e6:.1f}" if high > low else f"{low / 1e6:.1f}"
        bits = "".join(str(bit) for bit in reversed(decks.bits(chosen, BITS)))
        lines += [f"   * - {span}", f"     - {chosen}", f"     - {bits}",
                  f"     - {banks['tt'].capacitance_pf(chosen):.2f}"]
        for corner in ("slow", "tt", "fast"):
            first, last = ratios[corner]
            lines.append(f"     - {last:.2f} to {first:.2f}" if high > low else f"     - {first:.2f}")
    RULE_TABLE.write_text("\n".join(lines) + "\n")
    say(f"wrote {RULE_TABLE.relative_to(offline.ROOT)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.filters", description=__doc__)
    parser.add_argument("step", choices=["bench", "measure", "table"])
    options = parser.parse_args(arguments)
    if options.step == "bench":
        return bank_bench()
    if options.step == "measure":
        measure()
    write_table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
