"""Command benches: the trim search on the delay-stage deck, and the whole circuit."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import arm, cuts, decks, filters, modelbench, ngspice, offsets, spectrum, tones, trim
from .environment import BenchError, figure, say, signoff_environment
from .probe import DelayStageProbe, search
from .waveform import read_wrdata


def resistance_step(environment, probe, result):
    """Largest change of one triode unit's resistance to the neighbouring DAC codes, in percent."""
    word, dac = result.word, result.dac
    voltages = {}
    for neighbour in (dac - 1, dac, dac + 1):
        if 0 <= neighbour < trim.DAC_CODES:
            trim_code = trim.code(word, neighbour)
            if trim_code not in probe.vdac:
                raise BenchError(f"vdac of code {trim_code} was not probed")
            voltages[neighbour] = probe.vdac[trim_code]
    folder = probe.folder
    deck = decks.triode_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], voltages)
    deck_path = folder / "triode.sp"
    deck_path.write_text(deck)
    log, _ = ngspice.run(deck_path, folder / "triode.log")
    resistance = {}
    for line in log.splitlines():
        if line.startswith("triode_r_"):
            name, value = line.split("=")
            resistance[int(name.strip().split("_")[-1])] = float(value)
    if set(resistance) != set(voltages):
        raise BenchError("the triode deck did not report every code")
    centre = resistance[dac]
    return max(abs(resistance[other] / centre - 1) * 100 for other in resistance if other != dac)


# Ends of the trim range: code 0 at the top of the band, the weakest code at the bottom
RANGE_CODES = {"800": ("code0_duty800_pct", trim.code(trim.WORDS - 1, 0)),
               "100": ("weakest_duty100_pct", trim.code(0, trim.DAC_CODES - 1))}


def trim_figures(environment, f_lo, tag, range_end=False):
    """Trim search at one LO, with the figures that the dutytrim rows read."""
    result, probe = search(environment, f_lo, f"trim{tag}")
    if result.step is None:
        raise BenchError(f"the code found at {tag} MHz has a neighbour without a valid duty")
    probed = len(result.probes)
    found = {}

    # Probe the end of the range once, outside the search
    if range_end:
        name, end_code = RANGE_CODES[tag]
        if trim.split(end_code) in result.probes:
            duty_pct = result.probes[trim.split(end_code)]
        else:
            duty_pct = probe([end_code])[end_code]
            probed += 1
        if duty_pct is None:
            raise BenchError(f"code {end_code} lost its pulse at {tag} MHz")
        found[name] = duty_pct
    cycles = probed * decks.probe_clock_cycles(f_lo)
    return found | {
        f"duty{tag}_pct": result.duty,
        f"step{tag}_pct": result.step,
        f"code{tag}": result.code,
        f"resistance_step{tag}_pct": resistance_step(environment, probe, result),
        f"probes{tag}": len(result.probes),
        f"cpu{tag}_s": probe.cpu_s,
        f"cpu{tag}_per_cycle_ms": 1e3 * probe.cpu_s / cycles,
    }


def dutytrim(tags=("100", "800"), range_end=True):
    """Both searches run at once, each in its own ngspice process on one thread."""
    environment = signoff_environment()
    with ThreadPoolExecutor(len(tags)) as pool:
        found = list(pool.map(lambda tag: trim_figures(environment, float(tag) * 1e6, tag, range_end), tags))
    for figures in found:
        for name, value in figures.items():
            figure(name, value)
    return 0


# Bank words whose overlap with the next weaker word the overlap bench reads by default. Word 1 to
# word 0 drops one unit of five and a half, the largest ratio in the bank.
OVERLAP_WORDS = (1,)


def pair_overlap(duty_pct, word):
    """Overlap of bank word S with S - 1 from D = 30 and 31 of S and D = 0 of S - 1.

    The overlap is how far the strongest code of the weaker word lies above
    the weakest code of the stronger one, and the step is the last DAC step of
    the stronger word. Both are in percent of duty.
    """
    needed = [trim.code(word, trim.LAST - 1), trim.code(word, trim.LAST), trim.code(word - 1, 0)]
    missing = [trim_code for trim_code in needed if duty_pct.get(trim_code) is None]
    if missing:
        raise BenchError(f"codes {missing} have no valid duty for the overlap of bank word {word}")
    next_weakest, weakest, strongest_below = (duty_pct[trim_code] for trim_code in needed)
    step = next_weakest - weakest
    if step <= 0:
        raise BenchError(f"bank word {word} does not fall from D = {trim.LAST - 1} to D = {trim.LAST}")
    return strongest_below - weakest, step


def least_overlap(duty_pct, words):
    """The pair of the given words with the least overlap in steps: steps, overlap, step and word."""
    if not words:
        raise BenchError("no bank word to read the overlap of")
    pairs = [(overlap / step, overlap, step, word) for word in words for overlap, step in [pair_overlap(duty_pct, word)]]
    return min(pairs)


def overlap_codes(words):
    """Codes that the overlap of the given words needs, in code order."""
    return sorted({trim.code(word, dac) for word in words for dac in (trim.LAST - 1, trim.LAST)}
                  | {trim.code(word - 1, 0) for word in words})


def word_overlap(environment, f_lo, tag, words):
    """Overlap of each given bank word with the next weaker one, each code in its own run."""
    probe = DelayStageProbe(environment, f_lo, f"overlap{tag}")
    batch = overlap_codes(words)
    with ThreadPoolExecutor(len(batch)) as pool:
        runs = list(pool.map(lambda trim_code: probe([trim_code]), batch))
    duty_pct = {trim_code: value for run in runs for trim_code, value in run.items()}
    found = {}
    for word in words:
        overlap, step = pair_overlap(duty_pct, word)
        say(f"overlap{tag}: word {word} ends at {duty_pct[trim.code(word, trim.LAST)]:.3f} %, word {word - 1} "
            f"starts at {duty_pct[trim.code(word - 1, 0)]:.3f} %, overlap {overlap:.3f} % in steps of {step:.3f} %")
        found[f"overlap{tag}_word{word}_steps"] = overlap / step
    steps, overlap, step, word = least_overlap(duty_pct, words)
    cycles = len(batch) * decks.probe_clock_cycles(f_lo)
    return found | {f"overlap{tag}_steps": steps, f"overlap{tag}_pct": overlap, f"overlap{tag}_step_pct": step,
                    f"overlap{tag}_word": word, f"overlap{tag}_cpu_s": probe.cpu_s,
                    f"overlap{tag}_cpu_per_cycle_ms": 1e3 * probe.cpu_s / cycles}


def overlap_words(text):
    words = [whole_number(part, 1, trim.WORDS - 1, "a bank word") for part in text.split(",")]
    if len(set(words)) != len(words):
        raise argparse.ArgumentTypeError(f"a bank word is given twice in {text!r}")
    return tuple(words)


def overlap_options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8 overlap",
                                     description="Overlap of adjacent bank words on the delay-stage deck.")
    parser.add_argument("lo_mhz", choices=["100", "200", "400", "800"])
    parser.add_argument("--words", type=overlap_words, default=OVERLAP_WORDS,
                        help="bank words S, comma-separated, each read against S - 1 (default "
                             f"{','.join(map(str, OVERLAP_WORDS))})")
    return parser.parse_args(argv)


def overlap(argv):
    options = overlap_options(argv)
    environment = signoff_environment()
    found = word_overlap(environment, float(options.lo_mhz) * 1e6, options.lo_mhz, options.words)
    for name, value in found.items():
        figure(name, value)
    return 0


# Replica scaling: arm on-current is M * K * ibias
REPLICA_M = 20
REPLICA_K = 1.35
SAMPLES_PER_LO = 128


def fixed_code(environment, f_lo, tag, trim_code):
    """Duty of one given code from a single probe, in place of the search."""
    probe = DelayStageProbe(environment, f_lo, f"trim{tag}")
    say(f"trim{tag}: code {trim_code} given, probed once without a search")
    duty_pct = probe([trim_code])[trim_code]
    if duty_pct is None:
        raise BenchError(f"code {trim_code} has no valid duty at {tag} MHz")
    word, dac = trim.split(trim_code)
    return trim.Result(word, dac, duty_pct, None, {(word, dac): duty_pct}), probe


def transmitter(f_lo, tag, start=None, trim_code=None, steps_per_lo=None, reltol=None):
    environment = signoff_environment()
    if trim_code is None:
        result, probe = search(environment, f_lo, f"trim{tag}", start=start)
        if result.step is None or result.duty is None:
            raise BenchError(f"the trim at {tag} MHz found no code with a valid duty")
    else:
        result, probe = fixed_code(environment, f_lo, tag, trim_code)
    if steps_per_lo is not None or reltol is not None:
        say(f"tx{tag}: step limit 1/{steps_per_lo or decks.transmitter_steps_per_lo(f_lo)} of the LO period, "
            f"reltol {'default' if reltol is None else f'{reltol:g}'}")
    deck_options = {"steps_per_lo": steps_per_lo, "reltol": reltol}
    folder = Path(environment["SIGNOFF_DIR"]) / f"tx{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    filter_code = filters.code(f_lo)

    # Steady-state charge of the coupling capacitors
    coupling = folder / "coupling.sp"
    coupling.write_text(decks.coupling_deck(header, netlist, vdd, f_lo, result.code, filter_code, decks.BASEBAND_VOLTS))
    say(f"tx{tag}: gate operating point and baseband response")
    log, start_cpu_s = ngspice.run(coupling, folder / "coupling.log")
    conducting = decks.conducting_at_start()
    theta, gate_start = decks.start_state(log, conducting)
    time_constants = decks.gate_time_constants(log)
    say(f"tx{tag}: cells {conducting} conduct at t = 0, baseband phase {theta:.4f} rad")

    # Remove the gate offsets that the first LO edges leave
    probe_path = folder / "gates.txt"
    deck, _, _ = decks.transmitter_deck(header, netlist, vdd, f_lo, result.code, filter_code, decks.BASEBAND_VOLTS,
                                        theta, gate_start, probe_path, probe_gates=True, **deck_options)
    (folder / "gates.sp").write_text(deck)
    say(f"tx{tag}: gate offsets after the LO starts")
    _, probe_cpu_s = ngspice.run(folder / "gates.sp", folder / "gates.log")
    start_cpu_s += probe_cpu_s
    time_axis, gates = read_wrdata(probe_path, decks.GATES + decks.CHOKE_PROBES)
    for k in range(8):
        plus, minus = f"xtop.xmixer{k}.gp", f"xtop.xmixer{k}.gn"
        offset = offsets.gate_offset(time_axis, gates[plus] - gates[minus], f_lo, f_lo / decks.BASEBAND_RATIO,
                                     decks.settle_periods(f_lo), decks.GATE_FIT_PERIODS, time_constants[k])
        say(f"tx{tag}: cell {k} gate offset {offset * 1e3:.2f} mV at the start, "
            f"time constant {time_constants[k] * 1e9:.0f} ns")
        gate_start[plus] -= offset / 2
        gate_start[minus] += offset / 2
    choke_start_a = offsets.choke_excess(time_axis, *(gates[name] for name in decks.CHOKE_PROBES), f_lo,
                                         decks.gate_probe_periods(f_lo), decks.CHOKE_MEAN_PERIODS)
    say(f"tx{tag}: chokes start {choke_start_a * 1e3:.3f} mA above their running mean")

    # Whole circuit
    waveform = folder / "out.txt"
    deck, start, window = decks.transmitter_deck(
        header, netlist, vdd, f_lo, result.code, filter_code, decks.BASEBAND_VOLTS, theta, gate_start, waveform,
        choke_start_a=choke_start_a, **deck_options)
    deck_path = folder / "tx.sp"
    deck_path.write_text(deck)
    say(f"tx{tag}: whole circuit at code {result.code}, filter code {filter_code}")
    _, cpu_s = ngspice.run(deck_path, folder / "tx.log")
    cpu_s += start_cpu_s

    names = ["outp", "outn", "supply", "arm_plus", "arm_minus"]
    time_axis, columns = read_wrdata(waveform, names)
    points = decks.BASEBAND_RATIO * SAMPLES_PER_LO
    output = tones.resample(time_axis, columns["outp"] - columns["outn"], start, window, points)
    found = spectrum.figures(tones.amplitudes(output), decks.BASEBAND_RATIO)
    supply = tones.resample(time_axis, columns["supply"], start, window, points)
    vdd = float(environment["SIGNOFF_VDD"])
    found["power_mw"] = -vdd * float(np.mean(supply)) * 1e3
    plus = tones.resample(time_axis, columns["arm_plus"], start, window, points)
    minus = tones.resample(time_axis, columns["arm_minus"], start, window, points)
    found["arm_trough_ma"] = 1e3 * min(arm.trough_current(plus, SAMPLES_PER_LO),
                                       arm.trough_current(minus, SAMPLES_PER_LO))
    found["arm_mean_ma"] = 1e3 * (arm.mean_on_current(plus, SAMPLES_PER_LO)
                                  + arm.mean_on_current(minus, SAMPLES_PER_LO)) / 2
    found["arm_target_ma"] = 1e3 * REPLICA_M * REPLICA_K * decks.BIAS_CURRENT_A
    found["duty_pct"] = result.duty
    found["code"] = result.code
    found["trim_cpu_s"] = probe.cpu_s
    found["whole_cpu_s"] = cpu_s
    found["whole_cpu_per_cycle_ms"] = 1e3 * cpu_s / decks.transmitter_clock_cycles(f_lo)
    found["trim_cpu_per_cycle_ms"] = 1e3 * probe.cpu_s / (len(result.probes) * decks.probe_clock_cycles(f_lo))
    if not environment["SIGNOFF_SEED"]:
        # Mismatch is off, so any LO leakage is systematic
        found["lo_leak_nominal_dbc"] = found["lo_leak_dbc"]
    for name in sorted(found):
        figure(name, found[name])
    return 0


# Fewest whole-circuit steps an LO period that the bench accepts
LEAST_STEPS_PER_LO = 16


def whole_number(text, least, most, what):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} must be a whole number, not {text!r}") from None
    if value < least or (most is not None and value > most):
        span = f"from {least} to {most}" if most is not None else f"at least {least}"
        raise argparse.ArgumentTypeError(f"{what} must be {span}, not {value}")
    return value


def given_code(text):
    return whole_number(text, 0, trim.WORDS * trim.DAC_CODES - 1, "the trim code")


def given_steps(text):
    return whole_number(text, LEAST_STEPS_PER_LO, None, "the steps an LO period")


def given_reltol(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"reltol must be a number, not {text!r}") from None
    if not (math.isfinite(value) and 0 < value < 1):
        raise argparse.ArgumentTypeError(f"reltol must lie between 0 and 1, not {text}")
    return value


def transmitter_options(argv):
    """Options of the whole-circuit bench. Without them it trims and runs as CI does."""
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8 tx",
                                     description="Whole circuit at one LO, trimmed or at a given code.")
    parser.add_argument("lo_mhz", choices=["200", "400", "800"])
    parser.add_argument("--code", type=given_code, help="trim code to run, its duty probed once, no search")
    parser.add_argument("--steps-per-lo", type=given_steps,
                        help=f"largest whole-circuit step as a share of the LO period "
                             f"(default {decks.TRANSMITTER_STEPS_PER_LO} up to 200 MHz, {decks.COARSE_STEPS_PER_LO} above)")
    parser.add_argument("--reltol", type=given_reltol, help="reltol of the whole-circuit decks (default ngspice's)")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["dutytrim"]:
        return dutytrim()
    if len(argv) == 2 and argv[0] == "trim" and argv[1] in ("100", "800"):
        return dutytrim((argv[1],), range_end=True)
    if argv[:1] == ["tx"]:
        options = transmitter_options(argv[1:])
        return transmitter(float(options.lo_mhz) * 1e6, options.lo_mhz, trim_code=options.code,
                           steps_per_lo=options.steps_per_lo, reltol=options.reltol)
    if argv[:1] == ["overlap"]:
        return overlap(argv[1:])
    if argv[:1] == ["cuts"]:
        return cuts.jump_bench(argv[1:])
    if argv == ["cutfind"]:
        return cuts.cutfind()
    if argv in (["model"], ["laws"], ["loads"], ["spreads"]):
        return {"model": modelbench.main, "laws": modelbench.laws, "loads": modelbench.loads,
                "spreads": modelbench.spreads}[argv[0]]()
    raise SystemExit("usage: python3 -m aitlo8 dutytrim | trim 100|800 | tx 200|400|800 [--code N] "
                     "[--steps-per-lo K] [--reltol X] | overlap 100|200|400|800 [--words S,...] "
                     "| cuts 100|800 [--words S,...|all] | cutfind | model | laws | loads | spreads")
