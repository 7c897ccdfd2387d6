"""Sequencer stimulus from the model."""

import argparse
import importlib
import importlib.util
import math
import numbers
import sys
from pathlib import Path

from aitlo8 import cuts, trim
from aitlo8.environment import BenchError

WORDS = trim.WORDS
DAC_CODES = trim.DAC_CODES
CODES = WORDS * DAC_CODES
LAST_DAC = DAC_CODES - 1

CORNERS = ("tt", "slow", "fast")
LOS = (100e6, 800e6)

# The power word counts 0.1 dB steps of the larger of HD7 and HD9 above -45 dBc and
# saturates at 255. One DAC step near the minimum moves it by about 0.5 dB.
POWER_FLOOR_DBC = -45.0
POWER_STEP_DB = 0.1
POWER_FULL = 255

# The run's minimum must lie this far inside the power word's range
WINDOW_MARGIN_DB = 0.3

# Duty in the stimulus files, in units of 1e-4 %
DUTY_UNITS = 10000

DEFAULT_MODEL = "aitlo8.model"


class StimulusError(ValueError):
    """A curve, cut list or power figure that the bench cannot use."""


def code(word, dac):
    try:
        return trim.code(word, dac)
    except ValueError as error:
        raise StimulusError(str(error)) from None


def split(trim_code):
    try:
        return trim.split(trim_code)
    except ValueError as error:
        raise StimulusError(str(error)) from None


def load_model(name=DEFAULT_MODEL):
    """The model module by import name, or a stand-in with the same functions from a .py file."""
    if name.endswith(".py"):
        path = Path(name)
        if not path.is_file():
            raise StimulusError(f"no model file {name}")
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    else:
        module = importlib.import_module(name)
    for function in ("trim_curve", "harmonic_power_dbc"):
        if not callable(getattr(module, function, None)):
            raise StimulusError(f"the model {name} has no function {function}")
    return module


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def checked_curve(curve, label):
    """The curve as a list of 1024 duties in %, None for a lost pulse."""
    curve = list(curve)
    if len(curve) != CODES:
        raise StimulusError(f"{label}: the trim curve has {len(curve)} entries, not {CODES}")
    for trim_code, duty in enumerate(curve):
        if duty is None:
            continue
        if not is_number(duty) or not 0 < duty < 100:
            raise StimulusError(f"{label}: code {trim_code} has duty {duty!r}, not a percentage")
        curve[trim_code] = float(duty)
    if all(duty is None for duty in curve):
        raise StimulusError(f"{label}: the trim curve has no valid code")
    return curve


def checked_cuts(table, label):
    table = list(table)
    if len(table) != WORDS:
        raise StimulusError(f"{label}: the cut list has {len(table)} entries, not {WORDS}")
    for word, cut in enumerate(table):
        if isinstance(cut, bool) or not isinstance(cut, numbers.Integral) or not 0 <= cut <= LAST_DAC:
            raise StimulusError(f"{label}: the cut of bank word {word} is {cut!r}, not a DAC word")
    return [int(cut) for cut in table]


def committed_table(path=None):
    """The cut of each bank word as the sequencer's generated function holds it."""
    try:
        table = cuts.read_table(path or cuts.TABLE)
    except BenchError as error:
        raise StimulusError(str(error)) from None
    return checked_cuts(table, "the committed cut table")


def power_word(power_dbc):
    """The tester's power word for a harmonic power in dBc."""
    if not is_number(power_dbc):
        raise StimulusError(f"harmonic power {power_dbc!r} is not a number of dBc")
    steps = round((power_dbc - POWER_FLOOR_DBC) / POWER_STEP_DB)
    return min(max(steps, 0), POWER_FULL)


def least_code(powers):
    """The code of least power over valid codes (None is dead); the first of equal ones."""
    best = None
    for trim_code, value in enumerate(powers):
        if value is not None and (best is None or value < powers[best]):
            best = trim_code
    if best is None:
        raise StimulusError("no valid code to take a minimum over")
    return best


class Run:
    """One trim: the curve, the model's power at every valid code, and the tester's words."""

    def __init__(self, name, curve, powers):
        self.name = name
        self.curve = checked_curve(curve, name)
        if len(powers) != CODES:
            raise StimulusError(f"{name}: {len(powers)} power figures, not {CODES}")
        self.powers = list(powers)
        self.words = [POWER_FULL if duty is None else power_word(value)
                      for duty, value in zip(self.curve, self.powers)]
        self.least = least_code(self.powers)
        floor = POWER_FLOOR_DBC + WINDOW_MARGIN_DB
        ceiling = POWER_FLOOR_DBC + POWER_STEP_DB * POWER_FULL - WINDOW_MARGIN_DB
        if not floor <= self.powers[self.least] <= ceiling:
            raise StimulusError(f"{name}: the least harmonic power, {self.powers[self.least]:.2f} dBc, "
                                f"lies outside {floor:.2f} to {ceiling:.2f} dBc, where the power word resolves it")

    def write(self, path):
        lines = [f"{self.name} {self.least}"]
        for duty, word in zip(self.curve, self.words):
            if duty is None:
                lines.append(f"0 0 {word}")
            else:
                lines.append(f"1 {round(duty * DUTY_UNITS)} {word}")
        path.write_text("\n".join(lines) + "\n")


def model_run(model, corner, f_lo, shift_pct=0.0, name=None):
    """A run on the model's curve, with the power law moved along the duty axis by shift_pct."""
    name = name or f"{corner}_{f_lo / 1e6:g}MHz"
    curve = checked_curve(model.trim_curve(corner, f_lo), name)
    powers = [None if duty is None else model.harmonic_power_dbc(duty + shift_pct, f_lo) for duty in curve]
    return Run(name, curve, powers)


def directed_runs(model, table, corner="tt", f_lo=100e6):
    """Runs whose minimum sits where the walk is hardest: just before a bank change, and past its end."""
    base = model_run(model, corner, f_lo)
    optimum = base.curve[base.least]
    runs = []

    # Place the minimum two codes before the cut of the word next to the model's own minimum, where the
    # duty steps are as coarse as at the trimmed code
    word = min(split(base.least)[0] + 1, WORDS - 1)
    target = code(word, max(table[word] - 2, 0))
    runs.append(model_run(model, corner, f_lo, optimum - base.curve[target],
                          f"{base.name}_minimum_before_bank_change"))

    # Place the minimum 0.2 % below the weakest valid code, so the walk runs to its last code
    # The power law is symmetric about 50 % duty, so a curve moved by much more than its distance from
    # 50 % starts on the far side and its power rises from code 0. The run takes the corner whose range
    # of duty is narrowest.
    def duty_range(run):
        valid = [duty for duty in run.curve if duty is not None]
        return max(valid) - min(valid)

    narrowest = min((model_run(model, name, f_lo) for name in CORNERS), key=duty_range)
    optimum = narrowest.curve[narrowest.least]
    weakest = min(duty for duty in narrowest.curve if duty is not None)
    runs.append(model_run(model, narrowest.name.split("_")[0], f_lo, optimum - weakest + 0.2,
                          f"{narrowest.name}_minimum_past_last_code"))
    return runs


def write_stimulus(folder, model, log=sys.stderr, table=None):
    """Write the cut table, one file a run and the list of runs; returns the runs.

    The table is the sequencer's committed one unless another is given, so the
    bench's reference walk leaves each word where the RTL does.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = committed_table() if table is None else checked_cuts(table, "the given cut table")
    (folder / "cuts.txt").write_text(" ".join(str(cut) for cut in table) + "\n")
    runs = [model_run(model, corner, f_lo) for corner in CORNERS for f_lo in LOS]
    runs += directed_runs(model, table)
    for run in runs:
        run.write(folder / f"{run.name}.txt")
        word, dac = split(run.least)
        print(f"stimulus {run.name}: minimum {run.powers[run.least]:.3f} dBc at code {run.least} "
              f"(S = {word}, D = {dac}, duty {run.curve[run.least]:.3f} %)", file=log)
    (folder / "runs.txt").write_text(f"{len(runs)}\n" + "".join(f"{run.name}.txt\n" for run in runs))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the sequencer bench's stimulus from the model.")
    parser.add_argument("folder")
    parser.add_argument("--model", default=DEFAULT_MODEL, help="module name, or a .py file with the same functions")
    args = parser.parse_args(argv)
    write_stimulus(args.folder, load_model(args.model))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
