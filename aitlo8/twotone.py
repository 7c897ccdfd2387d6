"""Two-tone intermodulation of the whole circuit at 100 MHz."""

import argparse
import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decks, ngspice, offsets, tones
from .environment import BenchError, figure, say, signoff_environment
from .probe import search
from .duty import PulseError
from .ngspice import SimulationError
from .trim import TrimError
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/aitlo8.toml"
RUN_CONFIG = Path("build/aitlo8_twotone.toml")

F_LO = 100e6
TONE_VOLTS = 0.125

# The window holds 64 LO periods, so bin k lies at k fLO / 64 and the LO in bin 64
WINDOW_PERIODS = 64
TONE_BINS = (2, 3)
SAMPLES_PER_LO = 128
LOAD_OHM = 100.0

# Gate probe run of eight LO periods, fitted against the AC analysis's tone shape
GATE_PROBE_PERIODS = 8

# Least ratio of each tone to the larger product, 20 dB
PRODUCT_MARGIN = 10.0


def tone_frequencies(f_lo=F_LO):
    return [bin_index * f_lo / WINDOW_PERIODS for bin_index in TONE_BINS]


# Spectrum

def intermodulation_bins(lo_bin, low, high):
    """Bins of the two wanted tones and of the two third-order products at 2 f1 - f2 and 2 f2 - f1."""
    if not 0 < low < high:
        raise ValueError(f"tone bins {low} and {high} must rise from above the LO")
    if 2 * low - high <= 0:
        raise ValueError(f"the lower product of tone bins {low} and {high} falls on or below the LO")
    return {"tone1": lo_bin + low, "tone2": lo_bin + high,
            "im3_low": lo_bin + 2 * low - high, "im3_high": lo_bin + 2 * high - low}


def two_tone_figures(peaks, lo_bin, low, high, load_ohm=LOAD_OHM):
    """Tone powers, both third-order products against the mean tone, and OIP3 from the worse side.

    Each product is referred to the geometric mean of the two tone
    amplitudes, which is the mean of their powers in dB. With tones in bins
    2 and 3 the fifth-order product 3 f1 - 2 f2 falls in the LO bin too.
    """
    bins = intermodulation_bins(lo_bin, low, high)
    first = tones.tone(peaks, bins["tone1"])
    second = tones.tone(peaks, bins["tone2"])
    products = max(tones.tone(peaks, bins["im3_low"]), tones.tone(peaks, bins["im3_high"]))

    # OIP3 holds only in the weakly nonlinear range, where both tones stand well above their products
    if min(first, second) < PRODUCT_MARGIN * products:
        raise WaveformError("a wanted tone stands less than 20 dB above the third-order products")
    tone1_dbm = tones.dbm(first, load_ohm)
    tone2_dbm = tones.dbm(second, load_ohm)
    reference = math.sqrt(first * second)
    found = {
        "tone1_dbm": tone1_dbm,
        "tone2_dbm": tone2_dbm,
        "im3_low_dbc": tones.dbc(tones.tone(peaks, bins["im3_low"]), reference),
        "im3_high_dbc": tones.dbc(tones.tone(peaks, bins["im3_high"]), reference),
        "lo_leak_dbc": tones.dbc(tones.tone(peaks, lo_bin), reference),
    }
    worst = max(found["im3_low_dbc"], found["im3_high_dbc"])
    found["oip3_dbm"] = (tone1_dbm + tone2_dbm) / 2 - worst / 2
    return found


# Start state

def gate_phasors(log_text):
    """Operating point and AC phasor of every mixer gate, from a coupling deck's log."""
    dc, ac = {}, {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("gate_dc", "gate_ac"):
            continue
        try:
            if fields[0] == "gate_dc" and len(fields) == 3:
                dc[fields[1]] = float(fields[2])
            elif fields[0] == "gate_ac" and len(fields) == 4:
                ac[fields[1]] = complex(float(fields[2]), float(fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"garbled gate line in the coupling log: {line.strip()}") from None
    values = list(dc.values()) + [part for phasor in ac.values() for part in (phasor.real, phasor.imag)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a gate value in the coupling log is not finite")
    if set(dc) != set(decks.GATES) or set(ac) != set(decks.GATES):
        raise ValueError("the coupling log does not report every gate")
    return dc, ac


def cell_differential(phasors, k):
    return phasors[f"xtop.xmixer{k}.gp"] - phasors[f"xtop.xmixer{k}.gn"]


def two_tone_start(dc, tone_phasors, conducting):
    """Baseband phase of each tone and the gate voltages that start the circuit in steady state.

    Each tone is turned so that the cells conducting at t = 0 carry none of
    its differential current, and each gate starts at its operating point
    plus the real part of both tones' phasors.
    """
    thetas = []
    start = dict(dc)
    for phasors in tone_phasors:
        total = sum(cell_differential(phasors, k) for k in conducting)
        theta = math.pi / 2 - cmath.phase(total) if abs(total) > 0 else 0.0
        thetas.append(theta)
        rotation = cmath.exp(1j * theta)
        for node in start:
            start[node] += (phasors[node] * rotation).real
    return thetas, start


def gate_offset(time, differential, f_lo, expected, count, skip=1):
    """Offset of a gate pair under the two tones: least squares on the LO-period means.

    expected maps each tone frequency to the differential phasor that the AC
    analysis predicts. The fit takes an offset plus a scaled and turned copy
    of their sum, because the running cells load the gates a little
    differently from the held clock of the AC analysis.
    """
    period = 1 / f_lo
    means = offsets.period_means(time, differential, period, count)[skip:]
    centres = (np.arange(skip, count) + 0.5) * period
    shape = sum(phasor * np.exp(2j * np.pi * frequency * centres) for frequency, phasor in expected.items())
    basis = np.column_stack([np.ones_like(centres), shape.real, -shape.imag])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(solution[0])


# Decks

def retune(deck, old_hz, new_hz):
    """The coupling deck with its AC analysis moved to another baseband frequency."""
    old = f"ac lin 1 {old_hz:.9g} {old_hz:.9g}"
    if deck.count(old) != 1:
        raise BenchError(f"the coupling deck has no single AC line at {old_hz:.9g} Hz")
    return deck.replace(old, f"ac lin 1 {new_hz:.9g} {new_hz:.9g}")


def two_tone_sources(lines, volts, frequencies, thetas):
    """Replace each phase's single baseband source with two in series, one for each tone."""
    first, second = frequencies
    result = list(lines)
    for k in range(8):
        prefix = f"Vbb{k} bb_source{k} 0 "
        found = [index for index, line in enumerate(result) if line.startswith(prefix)]
        if len(found) != 1:
            raise BenchError(f"the whole-circuit netlist has no single baseband source for phase {k}")
        degrees = [math.degrees(k * math.pi / 4 + theta) for theta in thetas]
        result[found[0]:found[0] + 1] = [
            f"Vbb{k} bb_tone{k} 0 dc {{vdd/2}} sin({{vdd/2}} {volts:g} {first:.9g} 0 0 {degrees[0] + 90:.9f})",
            f"Vbbsecond{k} bb_source{k} bb_tone{k} dc 0 sin(0 {volts:g} {second:.9g} 0 0 {degrees[1] + 90:.9f})",
        ]
    return result


def two_tone_deck(environment, trim_code, volts, thetas, gate_start, out_path, periods, probe_gates=False):
    """The whole circuit with both tones, from the start state, for a number of LO periods."""
    vdd = float(environment["SIGNOFF_VDD"])
    lines = decks.transmitter_netlist(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], F_LO,
                                      trim_code, decks.FILTER_CODES[F_LO], volts, thetas[0])
    lines = two_tone_sources(lines, volts, tone_frequencies(), thetas)
    lines += decks.divider_start("xtop.xdivider", vdd)
    lines += [".ic " + " ".join(f"v({node})={start:.9g}" for node, start in gate_start.items())]
    probes = " ".join(f"v({node})" for node in decks.GATES) if probe_gates else "v(outp) v(outn)"
    step = 1 / (decks.transmitter_steps_per_lo(F_LO) * F_LO)
    stop = (periods + 0.25) / F_LO
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"wrdata {out_path} {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Bench

def summary(found, volts, frequencies):
    rows = [("Wanted tone at fLO + f1", "tone1_dbm", "dBm"), ("Wanted tone at fLO + f2", "tone2_dbm", "dBm"),
            ("IM3 at fLO + 2 f1 - f2", "im3_low_dbc", "dBc"), ("IM3 at fLO + 2 f2 - f1", "im3_high_dbc", "dBc"),
            ("OIP3, worse side", "oip3_dbm", "dBm"),
            ("LO bin, leakage and 3 f1 - 2 f2", "lo_leak_dbc", "dBc"),
            ("CPU time", "cpu_s", "s")]
    lines = ["# Two-tone test at 100 MHz", "",
             f"Whole circuit at tt with mismatch off, trim code {found['code']:.0f} "
             f"({found['duty_pct']:.3f} %), filter code {decks.FILTER_CODES[F_LO]}. Each baseband phase carries "
             f"two tones of {volts:g} V at {frequencies[0] / 1e6:g} MHz and {frequencies[1] / 1e6:g} MHz. "
             f"The FFT covers {WINDOW_PERIODS} LO periods after {decks.settle_periods(F_LO)} periods of "
             "settling, and each product is referred to the mean tone power.", "",
             "| Figure | Value | Unit |", "|---|---|---|"]
    lines += [f"| {label} | {found[name]:.2f} | {unit} |" for label, name, unit in rows]
    return "\n".join(lines) + "\n"


def bench(volts):
    environment = signoff_environment()
    if environment["SIGNOFF_SEED"]:
        raise BenchError("the two-tone test runs with mismatch off; run it with --samples 0")
    folder = Path(environment["SIGNOFF_DIR"]) / "twotone"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    frequencies = tone_frequencies()

    # Trim at 100 MHz
    result, probe = search(environment, F_LO, "trim100")
    if result.step is None or result.duty is None:
        raise BenchError("the trim at 100 MHz found no code with a valid duty")
    filter_code = decks.FILTER_CODES[F_LO]

    # Read the gate phasors of each tone
    deck = decks.coupling_deck(header, netlist, vdd, F_LO, result.code, filter_code, volts)
    whole_cpu_s = 0.0
    tone_phasors = []
    dc = None
    for number, frequency in enumerate(frequencies, start=1):
        path = folder / f"coupling{number}.sp"
        path.write_text(retune(deck, F_LO / decks.BASEBAND_RATIO, frequency))
        say(f"twotone: gate operating point and response at {frequency / 1e6:g} MHz")
        log, cpu_s = ngspice.run(path, path.with_suffix(".log"))
        whole_cpu_s += cpu_s
        operating, phasors = gate_phasors(log)
        if dc is not None and max(abs(operating[node] - dc[node]) for node in dc) > 1e-6:
            raise BenchError("the two coupling decks found different operating points")
        dc = operating
        tone_phasors.append(phasors)
    conducting = decks.conducting_at_start()
    thetas, gate_start = two_tone_start(dc, tone_phasors, conducting)
    say(f"twotone: cells {conducting} conduct at t = 0, tone phases {thetas[0]:.4f} and {thetas[1]:.4f} rad")

    # Remove the offset that the first LO edges leave on each gate pair
    probe_path = folder / "gates.txt"
    (folder / "gates.sp").write_text(two_tone_deck(environment, result.code, volts, thetas, gate_start,
                                                   probe_path, GATE_PROBE_PERIODS, probe_gates=True))
    say("twotone: gate offsets after the LO starts")
    _, cpu_s = ngspice.run(folder / "gates.sp", folder / "gates.log")
    whole_cpu_s += cpu_s
    time_axis, gates = read_wrdata(probe_path, decks.GATES)
    largest = 0.0
    for k in range(8):
        plus, minus = f"xtop.xmixer{k}.gp", f"xtop.xmixer{k}.gn"
        expected = {frequency: cell_differential(phasors, k) * cmath.exp(1j * theta)
                    for frequency, phasors, theta in zip(frequencies, tone_phasors, thetas)}
        offset = gate_offset(time_axis, gates[plus] - gates[minus], F_LO, expected, GATE_PROBE_PERIODS)
        say(f"twotone: cell {k} gate offset {offset * 1e3:.2f} mV")
        largest = max(largest, abs(offset))
        gate_start[plus] -= offset / 2
        gate_start[minus] += offset / 2

    # Run the whole circuit over the settling and the window
    settle = decks.settle_periods(F_LO)
    waveform = folder / "out.txt"
    (folder / "tx.sp").write_text(two_tone_deck(environment, result.code, volts, thetas, gate_start, waveform,
                                                settle + WINDOW_PERIODS))
    say(f"twotone: whole circuit at code {result.code}, filter code {filter_code}, "
        f"{settle + WINDOW_PERIODS} LO periods")
    _, cpu_s = ngspice.run(folder / "tx.sp", folder / "tx.log")
    whole_cpu_s += cpu_s

    # Read the spectrum over exactly the window
    time_axis, columns = read_wrdata(waveform, ["outp", "outn"])
    output = tones.resample(time_axis, columns["outp"] - columns["outn"], settle / F_LO, WINDOW_PERIODS / F_LO,
                            WINDOW_PERIODS * SAMPLES_PER_LO)
    found = two_tone_figures(tones.amplitudes(output), WINDOW_PERIODS, *TONE_BINS)
    cycles = 4 * (settle + WINDOW_PERIODS + 0.25 + GATE_PROBE_PERIODS + 0.25)
    found |= {
        "tone_volts": volts,
        "code": result.code,
        "duty_pct": result.duty,
        "gate_offset_max_mv": 1e3 * largest,
        "trim_cpu_s": probe.cpu_s,
        "whole_cpu_s": whole_cpu_s,
        "whole_cpu_per_cycle_ms": 1e3 * whole_cpu_s / cycles,
        "cpu_s": probe.cpu_s + whole_cpu_s,
    }
    (Path(environment["SIGNOFF_DIR"]) / "twotone_summary.md").write_text(summary(found, volts, frequencies))
    for name in sorted(found):
        figure(name, found[name])
    return 0


# Run through signoff, outside CI

def configuration(volts):
    return "\n".join([
        "# Written by aitlo8/twotone.py for the run outside CI",
        f'include = "{CONFIG}"',
        "",
        "[[bench]]",
        'name = "twotone"',
        f'command = "python3 -m aitlo8.twotone bench --volts {volts:g}"',
        f"cell = {decks.cell_list()}",
        "minutes = 60",
    ]) + "\n"


def run(volts, out):
    """One signoff sim of the two-tone bench at tt, mismatch off; the summary lands in the out folder."""
    config = ROOT / RUN_CONFIG
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration(volts))
    words = ["signoff", "sim", str(RUN_CONFIG), "twotone", "--corner", "tt", "--samples", "0", "--out", str(out)]
    print(f"twotone: {' '.join(words)}", flush=True)
    output = []
    process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print(line, end="", flush=True)
        output.append(line)
    status = process.wait()
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text("".join(output))
    print(f"twotone: signoff sim exited {status}", flush=True)

    # Copy the bench's summary to the top of the out folder
    found = sorted(folder.rglob("twotone_summary.md"))
    if len(found) != 1:
        print(f"twotone: expected one summary under {out}, found {len(found)}", flush=True)
        return 1
    shutil.copyfile(found[0], folder / "summary.md")
    print(f"twotone: summary in {Path(out) / 'summary.md'}", flush=True)
    return status


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.twotone", description=__doc__)
    parser.add_argument("mode", choices=["run", "bench"])
    parser.add_argument("--volts", type=float, default=TONE_VOLTS)
    parser.add_argument("--out", default="build/twotone")
    options = parser.parse_args(arguments)
    if not options.volts > 0:
        parser.error("--volts must be positive")
    if options.mode == "run":
        return run(options.volts, options.out)
    try:
        return bench(options.volts)
    except (BenchError, SimulationError, TrimError, WaveformError, PulseError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
