"""Whole circuit at LOs between the bench frequencies, outside CI."""

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, decks, filters, model, offline, trim
from .sweeps import band_duty

LOS_MHZ = (150, 300, 600)
ENDS_MHZ = (100, 800)
BENCH_LOS_MHZ = (100, 200, 400, 800)

# Each condition is a corner with its supply and temperature
CONDITIONS = {
    "tt": ("tt, 1.2 V, 27 C", "tt", 27, 1.2),
    "slow_hot": ("ss, 1.08 V, 85 C, res and cap wcs", "slow", 85, 1.08),
}

# Trims found at conditions that have no duty law of their own: corner and temperature, then the
# LO with the code found and its duty. These are the slow_hot searches of the crossed-corner record
# (Trim searches).
CALIBRATION = {
    ("slow", 85): {100: (921, 43.664), 800: (142, 43.641)},
}

RESULTS = offline.ROOT / "doc" / "band_results.csv"


class BandError(ValueError):
    """No seed could be derived, or a run left no figures."""


# Duty law at any LO and condition

def scaled(law, units, trim_code, duty_pct):
    """The law with its resistance term scaled so that it gives duty_pct at trim_code."""
    word, dac = trim.split(trim_code)
    term = (units[dac] / units[0]) ** law.dac_slope / (model.PERMANENT_UNITS + word) ** law.word_slope
    scale = (law.fixed - duty_pct) / term
    if not scale > 0:
        raise BandError(f"code {trim_code} at {duty_pct} % leaves the law no resistance term")
    return dataclasses.replace(law, scale=scale)


def log_position(megahertz):
    return math.log(megahertz / ENDS_MHZ[0]) / math.log(ENDS_MHZ[1] / ENDS_MHZ[0])


def interpolate(points, megahertz):
    """Piecewise linear in log fLO through (MHz, value) points, held beyond the ends."""
    points = sorted(points)
    if megahertz <= points[0][0]:
        return points[0][1]
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if megahertz <= high:
            share = math.log(megahertz / low) / math.log(high / low)
            return low_value + share * (high_value - low_value)
    return points[-1][1]


def seed_errors(corner, curves):
    """Duty that the law misses at the committed seed code of each bench LO, at the corner's own temperature."""
    errors = []
    for megahertz in BENCH_LOS_MHZ:
        row = [item for item in codes.SEEDS if item[0] == corner and item[1] is None and item[2] == megahertz]
        if len(row) != 1:
            continue
        _, _, _, word, dac, _, _ = row[0]
        duty = band_duty(curves[ENDS_MHZ[0]][trim.code(word, dac)], curves[ENDS_MHZ[1]][trim.code(word, dac)],
                         megahertz)
        if duty is not None:
            errors.append((megahertz, trim.TARGET_PCT - duty))
    if len(errors) < 2:
        raise BandError(f"the corner {corner} has fewer than two seed codes with a duty in its law")
    return errors


def duty_curve(corner, temperature, megahertz, laws=None):
    """Expected duty of every code at one LO and condition.

    The corner's laws at 100 and 800 MHz are joined in log fLO, as the model's band
    sweep does. At a condition with trims of its own, each end law's resistance term
    is scaled to meet that trim. The duty the law misses at the committed seed codes
    of the bench LOs is then added back, less what the scaling at the ends already
    takes up.
    """
    laws = model.read_laws() if laws is None else laws
    calibration = CALIBRATION.get((corner, round(temperature)))
    curves = {}
    for end in ENDS_MHZ:
        if (corner, end) not in laws:
            raise BandError(f"no duty law for corner {corner} at {end} MHz")
        law, units = laws[corner, end]
        curves[end] = model.curve(law, units)
        if calibration:
            law = scaled(law, units, *calibration[end])
        curves[end, "condition"] = model.curve(law, units)
    errors = seed_errors(corner, curves)
    error = interpolate(errors, megahertz)
    if calibration:
        low, high = interpolate(errors, ENDS_MHZ[0]), interpolate(errors, ENDS_MHZ[1])
        error -= low + log_position(megahertz) * (high - low)
    curve = []
    for slow_duty, fast_duty in zip(curves[ENDS_MHZ[0], "condition"], curves[ENDS_MHZ[1], "condition"]):
        duty = band_duty(slow_duty, fast_duty, megahertz)
        curve.append(None if duty is None else duty + error)
    return curve


def seed_from_curve(curve):
    """Search seed: of the words that reach the target, the one where it lies farthest from an end of D.

    A law off by a few DAC steps then still puts the target inside the seed's word,
    where the search brackets it in one round of three probes. Codes whose step in the
    law meets the limit are preferred. Where none does, the coarser codes are taken,
    because the law of the servo design overstates the step at the top of the band by
    up to two times and the search judges the step on the transistors.
    """
    candidates = {True: None, False: None}
    for word in range(trim.WORDS):
        duties = [curve[trim.code(word, dac)] for dac in range(trim.DAC_CODES)]
        for dac in range(1, trim.DAC_CODES - 1):
            above, here, below = duties[dac - 1], duties[dac], duties[dac + 1]
            if None in (above, here, below) or not above > here > below:
                continue
            fall = (above - below) / 2
            if abs(here - trim.TARGET_PCT) > fall / 2:
                continue
            fine = fall <= trim.STEP_LIMIT_PCT
            room = min(dac, trim.LAST - dac)
            if candidates[fine] is None or room > candidates[fine][0]:
                candidates[fine] = (room, word, dac, fall)
    best = candidates[True] or candidates[False]
    if best is None:
        raise BandError("no code of the law reaches the target")
    _, word, dac, fall = best
    neighbour = word + 1 if word + 1 < trim.WORDS else word - 1
    other = curve[trim.code(neighbour, dac)]
    if other is None:
        raise BandError(f"bank word {neighbour} has no duty at D = {dac} in the law")
    return trim.Seed(word, dac, round(fall, 4), round(abs(other - curve[trim.code(word, dac)]) / fall, 1))


def table_fall(corner, megahertz):
    """Duty fall per DAC step at the committed seeds of the corner's own temperature, joined in log fLO."""
    points = [(row[2], row[5]) for row in codes.SEEDS if row[0] == corner and row[1] is None]
    if len(points) < 2:
        raise BandError(f"the corner {corner} has fewer than two seed rows")
    return interpolate(points, megahertz)


def seed(corner, temperature, f_lo, laws=None):
    """Code from the duty law, fall per DAC step from the seed rows.

    The laws' own fall read 30 % to 80 % high at ss, 1.08 V, 85 C between the
    bench LOs, where the searches measured 0.043 % to 0.054 % a step, so the
    first estimate of the search takes the fall measured at the bench LOs.
    """
    megahertz = round(f_lo / 1e6)
    found = seed_from_curve(duty_curve(corner, temperature, megahertz, laws))
    return dataclasses.replace(found, fall_pct=round(table_fall(corner, megahertz), 4))


# Band bench, run by signoff at one corner

def bench(megahertz):
    from . import benches
    from .environment import figure, signoff_environment

    environment = signoff_environment()
    f_lo = megahertz * 1e6
    start = seed(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]), f_lo)
    status = benches.transmitter(f_lo, f"band{megahertz}", start=start)
    figure("seed_code", trim.code(start.word, start.dac))
    figure("filter_code", filters.code(f_lo))
    return status


# The make target

FOLDER = Path("build/band")


def config_text():
    lines = ["# Written by aitlo8/band.py for the band runs outside CI", 'include = "signoff/aitlo8.toml"']
    for megahertz in LOS_MHZ:
        lines += ["", "[[bench]]", f'name = "band{megahertz}"', f'command = "python3 -m aitlo8.band bench {megahertz}"',
                  f"cell = {decks.cell_list()}", "minutes = 120"]
    return "\n".join(lines) + "\n"


FIELDS = ["condition", "lo_mhz", "filter_code", "seed_code", "code", "duty_pct", "step_pct", "probes", "pout_dbm",
          "hd7_dbc", "hd9_dbc", "hd3_dbc", "hd5_dbc", "image_dbc", "lo_leak_dbc", "power_mw", "trim_cpu_s",
          "whole_cpu_s", "result"]


def say(message):
    print(f"band: {message}", flush=True)


def run_condition(config, condition, los, jobs):
    _, corner, temperature, vdd = CONDITIONS[condition]
    out = FOLDER / condition
    command = offline.words(config, [f"band{megahertz}" for megahertz in los], corner,
                            {"vdd": vdd, "temp": temperature}, out, jobs)
    say(f"{condition}: {' '.join(command)}")
    status = offline.run(command, FOLDER / f"{condition}.log", echo=lambda line: print(f"{condition}: {line}"))
    say(f"{condition}: signoff sim exited {status}")
    return command, status


SEARCH_LINE = re.compile(r"trimband\d+: code \d+ .* step ([0-9.]+) %, after (\d+) probes")


def search_line(out, megahertz):
    """Step and probe count from the search's progress line, empty where it is missing."""
    for command_log in (offline.ROOT / out).glob(f"spec/band{megahertz}/*/command.log"):
        found = SEARCH_LINE.search(command_log.read_text())
        if found:
            return {"step_pct": float(found.group(1)), "probes": int(found.group(2))}
    return {}


def collect(condition, los, status):
    """One row a LO from the bench's figures; a run without figures is listed with its reason."""
    rows = []
    for megahertz in los:
        runs = offline.bench_figures(FOLDER / condition, f"band{megahertz}")
        figures = next(iter(runs.values())) if len(runs) == 1 else {}
        row = {"condition": condition, "lo_mhz": megahertz}
        if "pout_dbm" not in figures:
            row["result"] = f"failed, no figures (signoff sim exited {status}; see {FOLDER / condition})"
            rows.append(row)
            continue
        row |= {name: figures[name] for name in FIELDS if name in figures}
        row["code"] = round(figures["code"])
        row |= search_line(FOLDER / condition, megahertz)
        misses = []
        if figures["pout_dbm"] < 0:
            misses.append("output power under 0 dBm")
        for name in ("hd7_dbc", "hd9_dbc"):
            if figures[name] > -38:
                misses.append(f"{name[:3].upper()} above -38 dBc")
        row["result"] = "met" if not misses else "missed: " + ", ".join(misses)
        rows.append(row)
    return rows


RUN_LINE = "#   commit "


def run_lines(path):
    """Run lines of an earlier results file, each with its commit and the condition and LOs it ran."""
    if not Path(path).is_file():
        return []
    text = Path(path).read_text().splitlines()
    first = re.search(r"on commit (\S+?)[;,]", text[0]) if text else None
    found = []
    for line in text:
        if not line.startswith("#   "):
            continue
        if not line.startswith(RUN_LINE):
            if first is None:
                raise BandError(f"{path}: a run line names no commit")
            line = f"{RUN_LINE}{first.group(1)}: {line[4:]}"
        condition = Path(line.split("--out ")[-1].split()[0]).name
        los = {int(word[4:]) for word in line.split() if re.fullmatch(r"band\d+", word)}
        found.append((line, condition, los))
    return found


def write_results(rows, commands, commit, path=None):
    """Write the rows of this run, keeping the earlier rows that it did not repeat, with their runs."""
    path = Path(RESULTS if path is None else path)
    done = {(row["condition"], round(row["lo_mhz"])) for row in rows}
    kept = [row for row in (read_results(path) if path.is_file() else [])
            if (row["condition"], round(row["lo_mhz"])) not in done]
    kept_keys = {(row["condition"], round(row["lo_mhz"])) for row in kept}
    earlier = [line for line, condition, los in run_lines(path)
               if any((condition, megahertz) in kept_keys for megahertz in los)]
    lines = ["# Generated by python3 -m aitlo8.band run (make band); do not edit by hand.",
             "# Whole circuit, transistors with the delay array extracted, mismatch off. Each row comes from",
             "# the run of its condition and LO among these:"]
    lines += earlier + [f"{RUN_LINE}{commit}: {' '.join(command)}" for command in commands]
    lines.append(",".join(FIELDS))
    order = {condition: index for index, condition in enumerate(CONDITIONS)}
    for row in sorted(kept + rows, key=lambda item: (order[item["condition"]], item["lo_mhz"])):
        cells = []
        for name in FIELDS:
            value = row.get(name)
            if value is None:
                cells.append("")
            elif isinstance(value, float):
                cells.append(f"{value:.6g}")
            else:
                cells.append(str(value))
        lines.append(",".join(cells))
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


def read_results(path=None):
    """Rows of the committed results, with every figure as a number and None where a run failed."""
    path = Path(RESULTS if path is None else path)
    if not path.is_file():
        raise BandError(f"{path}: no band results; run make band")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != FIELDS:
        raise BandError(f"{path}: the header is not {','.join(FIELDS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",", len(FIELDS) - 1)
        if len(cells) != len(FIELDS):
            raise BandError(f"{path}: row {number} has {len(cells)} fields")
        row = dict(zip(FIELDS, cells))
        for name in FIELDS[1:-1]:
            try:
                row[name] = float(row[name]) if row[name] else None
            except ValueError:
                raise BandError(f"{path}: row {number} holds {name} = {row[name]!r}, not a number") from None
        if row["lo_mhz"] is None or row["condition"] not in CONDITIONS:
            raise BandError(f"{path}: row {number} names no known condition and LO")
        rows.append(row)
    return rows


def run(conditions, los, jobs):
    commit = offline.commit()
    (offline.ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    config = FOLDER / "aitlo8_band.toml"
    (offline.ROOT / config).write_text(config_text())

    # Report the seeds before any run
    for condition in conditions:
        _, corner, temperature, _ = CONDITIONS[condition]
        for megahertz in los:
            found = seed(corner, temperature, megahertz * 1e6)
            say(f"{condition} {megahertz} MHz: seed S {found.word}, D {found.dac} "
                f"(code {trim.code(found.word, found.dac)}), {found.fall_pct:g} % a step, "
                f"filter code {filters.code(megahertz * 1e6)}")

    # Run the conditions side by side; the slot locks hold ngspice to AITLO8_NGSPICE_SLOTS
    with ThreadPoolExecutor(len(conditions)) as pool:
        done = list(pool.map(lambda condition: run_condition(config, condition, los, jobs), conditions))
    rows = []
    for condition, (_, status) in zip(conditions, done):
        rows += collect(condition, los, status)
    write_results(rows, [command for command, _ in done], commit)
    failed = [f"{row['condition']} {row['lo_mhz']} MHz" for row in rows if row["result"] != "met"]
    if failed:
        say("missed or failed at " + ", ".join(failed))
        return 1
    say("every run met 0 dBm and -38 dBc")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.band", description=__doc__)
    parser.add_argument("step", choices=["bench", "run", "seeds"])
    parser.add_argument("megahertz", nargs="?", type=int, choices=LOS_MHZ)
    parser.add_argument("--condition", nargs="+", choices=list(CONDITIONS), default=list(CONDITIONS))
    parser.add_argument("--lo", nargs="+", type=int, choices=LOS_MHZ, default=list(LOS_MHZ),
                        help="LOs in MHz; rows of the other LOs stay as the results file holds them")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.step == "bench":
        if options.megahertz is None:
            parser.error("bench needs a LO in MHz")
        from .duty import PulseError
        from .environment import BenchError
        from .ngspice import SimulationError
        from .waveform import WaveformError
        try:
            return bench(options.megahertz)
        except (BandError, BenchError, SimulationError, trim.TrimError, WaveformError, PulseError,
                filters.FilterError, model.ModelError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    if options.step == "seeds":
        for condition in options.condition:
            _, corner, temperature, _ = CONDITIONS[condition]
            for megahertz in LOS_MHZ:
                found = seed(corner, temperature, megahertz * 1e6)
                print(f"{condition} {megahertz} MHz: {found}")
        return 0
    return run(options.condition, options.lo, options.jobs)


if __name__ == "__main__":
    sys.exit(main())
