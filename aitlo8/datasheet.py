"""Curves of the datasheet, drawn from a sign-off run and the model sweeps."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from . import band, decks, model, spectrum, tones, trim  # noqa: E402
from .sweeps import CORNERS, band_duty, law_harmonics  # noqa: E402
from .waveform import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
BAND_COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red"}
BANDS = (100, 200, 400, 800)
PROBE_LINE = re.compile(r"laws (\d+) MHz: code (\d+) \(S \d+, D \d+\) ([0-9.]+) %")


def say(message):
    print(f"datasheet: {message}", flush=True)


def probed_points(sweeps, corner):
    """Transistor duty of the codes that the laws bench probed at one corner."""
    log = sweeps / corner / "spec" / "laws" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"datasheet: {log} is missing; run make model-laws first")
    points = {100: [], 800: []}
    for line in log.read_text().splitlines():
        found = PROBE_LINE.search(line)
        if found:
            points[int(found.group(1))].append((int(found.group(2)), float(found.group(3))))
    if not points[100] or not points[800]:
        raise SystemExit(f"datasheet: {log} holds no probed codes")
    return points


def read_loads(sweeps):
    loads = {}
    for corner in CORNERS:
        log = sweeps / f"loads_{corner}" / "spec" / "loads" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"datasheet: {log} is missing; run make model-sweeps first")
        figures = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line
                       and not line.startswith("#"))
        for megahertz in BANDS:
            loads[corner, megahertz] = model.Load(float(figures[f"cap{megahertz}_pf"]) * 1e-12,
                                                  float(figures[f"conductance{megahertz}_ms"]) * 1e-3,
                                                  megahertz * 1e6)
    return loads


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} is missing")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            values[row["row"], row["where"]] = float(row["value"])
    return values


def duty_figure(sweeps, out):
    laws = model.read_laws()
    figure, axes = plot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, megahertz in zip(axes, (100, 800)):
        for corner in CORNERS:
            law, units = laws[corner, megahertz]
            duty = model.curve(law, units)
            codes = [c for c, value in enumerate(duty) if value is not None]
            axis.plot(codes, [duty[c] for c in codes], ",", color=COLOURS[corner], label=f"{corner}, model")
            points = probed_points(sweeps, corner)[megahertz]
            axis.plot([c for c, _ in points], [d for _, d in points], "o", mfc="none", color=COLOURS[corner],
                      label=f"{corner}, transistors")
        axis.axhline(trim.TARGET_PCT, color="grey", lw=0.8)
        axis.set_title(f"{megahertz} MHz LO")
        axis.set_xlabel("trim code 32 (31 - S) + D")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("LO duty (%)")
    axes[0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plot.close(figure)


def harmonics_figure(sweeps, run, out):
    laws = model.read_laws()
    loads = read_loads(sweeps)
    values = read_values(run)
    figure, axis = plot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        hd7, hd9 = [], []
        for megahertz in BANDS:
            low = model.curve(*laws[corner, 100])
            high = model.curve(*laws[corner, 800])
            duty = [band_duty(slow, fast, megahertz) for slow, fast in zip(low, high)]
            _, trimmed, _ = model.nearest_code(duty, step_limit=np.inf)
            seven, nine = law_harmonics(trimmed, loads[corner, megahertz], megahertz * 1e6)
            hd7.append(seven)
            hd9.append(nine)
        axis.plot(BANDS, hd7, "-", color=COLOURS[corner], label=f"HD7 {corner}, law, ideal edges")
        axis.plot(BANDS, hd9, "--", color=COLOURS[corner], label=f"HD9 {corner}, law, ideal edges")
        if ("hd7_200", corner) in values:
            axis.plot([200], [values["hd7_200", corner]], "o", color=COLOURS[corner])
            axis.plot([200], [values["hd9_200", corner]], "s", color=COLOURS[corner])
        if (f"model_hd7_{corner}", corner) in values:
            axis.plot([200], [values[f"model_hd7_{corner}", corner]], "x", color=COLOURS[corner], ms=8)
    # Mark the band runs between the bench LOs
    try:
        rows = band.read_results()
    except band.BandError as error:
        raise SystemExit(f"datasheet: {error}") from None
    for row in rows:
        if row["hd7_dbc"] is None:
            continue
        colour = BAND_COLOURS[row["condition"]]
        axis.plot([row["lo_mhz"]], [row["hd7_dbc"]], "o", color=colour, mec="black", mew=0.5)
        axis.plot([row["lo_mhz"]], [row["hd9_dbc"]], "s", color=colour, mec="black", mew=0.5)
    axis.plot([], [], "o", color=BAND_COLOURS["slow_hot"], mec="black", mew=0.5,
              label="transistors, ss, 1.08 V, 85 C")
    axis.axhline(-38, color="grey", lw=0.8)
    axis.set_xscale("log")
    ticks = sorted(set(BANDS) | set(band.LOS_MHZ))
    axis.set_xticks(ticks, [str(tick) for tick in ticks])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("LO (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title("Trimmed HD7 and HD9 (o, s: transistors; x: model with real edges)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plot.close(figure)


def spectrum_figure(run, out):
    folder = run / "spec" / "tx400" / "tt" / "tx400"
    waveform = folder / "out.txt"
    if not waveform.is_file():
        raise SystemExit(f"datasheet: {waveform} is missing")
    log = (run / "spec" / "tx400" / "tt" / "command.log").read_text()
    time_axis, columns = read_wrdata(waveform, ["outp", "outn", "supply", "arm_plus", "arm_minus"])
    f_lo = 400e6
    start = decks.settle_periods(f_lo) / f_lo
    window = decks.BASEBAND_RATIO / f_lo
    points = decks.BASEBAND_RATIO * 128
    peaks = tones.amplitudes(tones.resample(time_axis, columns["outp"] - columns["outn"], start, window, points))
    wanted = peaks[decks.BASEBAND_RATIO + 1]
    frequency = np.arange(len(peaks)) * f_lo / decks.BASEBAND_RATIO / 1e9
    level = 20 * np.log10(np.maximum(peaks, 1e-12) / wanted)
    figure, axis = plot.subplots(figsize=(6, 3.4))
    axis.vlines(frequency, -140, level, lw=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlim(0, 4)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBc")
    found = spectrum.figures(peaks, decks.BASEBAND_RATIO)
    code = re.search(r"code = (\d+)", log)
    axis.set_title(f"Output at 400 MHz LO, tt, code {code.group(1) if code else '?'}: "
                   f"{found['pout_dbm']:.1f} dBm", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plot.close(figure)


def limits():
    """Every row of the configurations with its bounds, unit and description."""
    rows = {}
    for name in ("signoff/aitlo8.limits.toml", "signoff/aitlo8.toml", "signoff/delay_array.toml"):
        with (ROOT / name).open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def bench_cells():
    with (ROOT / "signoff" / "aitlo8.toml").open("rb") as handle:
        return {bench["name"]: bench.get("cell", []) for bench in tomllib.load(handle).get("bench", [])}


def source(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model, from block runs at the corner"
    if bench == "sequencer":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed netlist"
    if bench == "spread":
        return "extracted layout"
    if "delay_array" in bench_cells().get(bench, []):
        return "transistors, array extracted"
    return "transistors, schematic"


def bound(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    if "max" in row:
        return f"<= {row['max']:g} {unit}"
    return "none (stretch)" if row.get("stretch") else "none"


def table(runs, out, label):
    """The datasheet's results table from one or more signoff out folders."""
    rows = limits()
    values, figures = {}, {}
    for run in runs:
        values.update(read_values(run))
        report = run / "report.json"
        if not report.is_file():
            raise SystemExit(f"datasheet: {report} is missing")
        figures.update(json.loads(report.read_text())["figures"])
    lines = [f".. Generated by python3 -m aitlo8.datasheet from {label}; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 22 14 10 10 10 14 20", "",
             "   * - Row", "     - Limit", "     - tt", "     - slow", "     - fast", "     - Samples, worst",
             "     - Source"]
    for name, row in rows.items():
        found = {where: value for (row_name, where), value in values.items() if row_name == name}
        if not found:
            continue
        samples = [value for where, value in found.items() if "sample" in where]
        worst = figures.get(f"spec.{name}")
        cells = []
        for corner in CORNERS:
            own = [(where, value) for where, value in found.items()
                   if where.split()[0] == corner and "sample" not in where]
            cells.append(", ".join(f"{value:.4g}" + (f" ({where[len(corner):].strip()})" if where != corner else "")
                                   for where, value in own))
        sample_text = f"{len(samples)}, {worst:.4g}" if samples and worst is not None else ""
        lines += [f"   * - {name}: {row.get('about', '')}", f"     - {bound(row)}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {sample_text}", f"     - {source(row)}"]
    errors = [figures.get(f"model_hd7_error_{corner}_db") for corner in CORNERS]
    if any(value is not None for value in errors):
        lines += ["   * - model_hd7_error: model against transistors, HD7 at 200 MHz, in dB", "     - <= 2 dB"]
        lines += [f"     - {value:.3g}" if value is not None else "     -" for value in errors]
        lines += ["     -", "     - model and transistors"]
    out.write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.datasheet", description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="out folder of a signoff run of aitlo8")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "build" / "sweeps")
    parser.add_argument("--array", type=Path, help="out folder of a signoff run of the delay array")
    parser.add_argument("--label", required=True, help="the run, as the table names it")
    options = parser.parse_args(arguments)
    doc = ROOT / "doc"
    say("results table")
    table([options.run] + ([options.array] if options.array else []), doc / "datasheet_table.rst", options.label)
    say("duty against code")
    duty_figure(options.sweeps, doc / "datasheet_duty.png")
    say("harmonics against LO")
    harmonics_figure(options.sweeps, options.run, doc / "datasheet_harmonics.png")
    say("output spectrum at 400 MHz")
    spectrum_figure(options.run, doc / "datasheet_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
