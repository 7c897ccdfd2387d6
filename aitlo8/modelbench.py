"""Model bench: block simulations at the run's corner, then the model."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, decks, model, ngspice, tones, trim
from .environment import BenchError, figure, say, signoff_environment
from .probe import DelayStageProbe
from .waveform import read_wrdata

F_HD7 = 200e6
F_OIP3 = 100e6
F_NOISE = 400e6
NOISE_OFFSET = 35e6
GATE_STEP = 0.01
DRAIN_TONE_VOLTS = 0.02
ARM_SPAN = 0.15
SWEEP_STEP = 0.005
FOLDS = 17
POINTS = 4096
NOISE_BANDS = {F_NOISE: 5, F_HD7: 15, F_OIP3: 28}


def blocks_deck(header, netlist, f_values):
    """Replica bias, one arm's gate sweep, the gate network's transfer and noise, DAC taps and triode unit."""
    lines = ["* aitlo8 model blocks", *decks.header(header, netlist), "Vdd vdd 0 {vdd}",
             f"Ibias 0 ibias {decks.BIAS_CURRENT_A:g}",
             "Xreplica ibias vgate vgate vbias vdd 0 replica"]

    # Arm with its switch on, gate bias from a swept source
    lines += ["Vlo lo 0 {vdd}", "Vsweep sweep 0 0.7", "Vbbp bbp 0 {vdd/2}", "Vbbn bbn 0 {vdd/2}",
              "Xarm lo bbp bbn armp armn sweep 0 mixer", "Varmp vdd armp 0", "Varmn vdd armn 0"]

    # Cell as in the top: baseband through 1 kOhm, bias from the replica
    lines += ["Vbb bbsource 0 dc {vdd/2} ac 1", f"Rbb bbsource cellbb {decks.BASEBAND_OHM:g}",
              "Vbbmean bbmean 0 {vdd/2}", f"Rbbmean bbmean cellbbn {decks.BASEBAND_OHM:g}",
              "Xcell lo cellbb cellbbn cellp celln vbias 0 mixer", "Vcellp vdd cellp 0", "Vcelln vdd celln 0",
              "Hsense sense 0 Vcellp 1"]

    # DAC with a triode unit on vdac, 50 mV across it
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(5)]
    lines += ["Xdac d0 d1 d2 d3 d4 vdac vservo vdd 0 dac", "Xservo vservo vservo vdd 0 servo", "Vtriode triode 0 {vdd-0.05}",
              f"Xunit triode vdac vdd vdd {decks.TRIODE_UNIT}"]

    lines += [".control", "set num_threads=1", "op",
              "let bias = v(vbias)", 'echo "vbias = $&bias"',
              "alter Vsweep dc = $&bias",
              f"let low = bias - {ARM_SPAN}", f"let high = bias + {ARM_SPAN}",
              f"dc Vsweep $&low $&high {SWEEP_STEP}",
              "wrdata arm_sweep.txt i(varmp)"]
    for name, frequency in f_values.items():
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                  "let gate_re = real(v(xcell.gp))", "let gate_im = imag(v(xcell.gp))",
                  f'set coupling_{name} = "$&gate_re $&gate_im"']
    lines += ["op"]
    for dac in range(trim.DAC_CODES):
        for bit in range(5):
            lines += [f"let level = {decks.bits(dac)[bit]}*@Vdd[dc]", f"alter Vd{bit} dc = $&level"]
        lines += ["op", "let tap = v(vdac)", "let unit = 0.05/abs(i(vtriode))",
                  f'set unit_{dac} = "{dac} $&tap $&unit"']
    lines += [f'echo "unit_ohm $unit_{dac}"' for dac in range(trim.DAC_CODES)]
    lines += [f'echo "coupling_{name} $coupling_{name}"' for name in f_values]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, frequencies):
    """Drain noise of one arm with its switch on, from its gate network and devices, at each frequency."""
    lines = ["* aitlo8 model arm noise", *decks.header(header, netlist), "Vdd vdd 0 {vdd}",
             f"Ibias 0 ibias {decks.BIAS_CURRENT_A:g}",
             "Xreplica ibias vgate vgate vbias vdd 0 replica", "Vlo lo 0 {vdd}",
             "Vbb bbsource 0 dc {vdd/2} ac 1", f"Rbb bbsource cellbb {decks.BASEBAND_OHM:g}",
             "Vbbmean bbmean 0 {vdd/2}", f"Rbbmean bbmean cellbbn {decks.BASEBAND_OHM:g}",
             "Xcell lo cellbb cellbbn cellp celln vbias 0 mixer", "Vcellp vdd cellp 0", "Vcelln vdd celln 0",
             "Hsense sense 0 Vcellp 1", ".control", "set num_threads=1", "op"]
    # Echo after the last analysis, because ngspice's notes can land inside a line
    for index, frequency in enumerate(frequencies):
        lines += [f"noise v(sense) Vbb lin 1 {frequency:.9g} {frequency:.9g}",
                  "let density = onoise_spectrum^2", f'set density_{index} = "$&density"']
    lines += [f'echo "arm_noise {index} $density_{index}"' for index in range(len(frequencies))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(header, netlist, vdd, bands, frequencies=None):
    """Output impedance of one side with the clock held and each band's filter code.

    bands maps each LO to its filter code, or is a list of (LO, code) pairs
    where one LO reads several codes. Each band is read at its LO, and at the
    frequencies that frequencies maps it to.
    """
    pairs = list(bands.items()) if isinstance(bands, dict) else list(bands)
    lines = ["* aitlo8 model output load", *decks.header(header, netlist), f".include {decks.TOP_CELL}",
             "Vdd vdd 0 {vdd}", f"Ibias 0 ibias {decks.BIAS_CURRENT_A:g}",
             "Vckp ckp_source 0 0", "Vckn ckn_source 0 {vdd}",
             f"Rckp ckp_source ckp {decks.SOURCE_OHM:g}", f"Rckn ckn_source ckn {decks.SOURCE_OHM:g}",
             "Vbbmean bbmean 0 {vdd/2}"]
    lines += [f"Rbb{k} bbmean bb{k} {decks.BASEBAND_OHM:g}" for k in range(8)]
    lines += decks.pin_sources("s", 0) + decks.pin_sources("d", 0)
    lines += [f"Vf{bit} f{bit} 0 0" for bit in range(5)]
    for side in ("p", "n"):
        choke_loss = decks.CHOKE_Q * 2 * math.pi * 400e6 * decks.CHOKE_H
        lines += [f"Rload{side} vdd out{side} {decks.LOAD_OHM:g}", f"Lchoke{side} vdd out{side} {decks.CHOKE_H:g}",
                  f"Rchoke{side} vdd out{side} {choke_loss:.6g}"]
    lines += ["Itest outn outp dc 0 ac 1",
              "Xtop bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ckp ckn ibias s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 "
              "f0 f1 f2 f3 f4 outp outn vdd 0 aitlo8"]
    lines += [line.replace(".ic", ".nodeset") for line in decks.divider_start("xtop.xdivider", vdd)]
    lines += [".control", "set num_threads=1", "op",
              "let cells = " + " + ".join(f"(v(xtop.lo{k}) gt v(vdd)/2)" for k in range(8)),
              'echo "cells_on $&cells"']
    echoes = []
    for index, (band, filter_code) in enumerate(pairs):
        for bit in range(5):
            lines += [f"let level = {decks.bits(filter_code)[bit]}*@Vdd[dc]", f"alter Vf{bit} dc = $&level"]
        choke_loss = decks.CHOKE_Q * 2 * math.pi * band * decks.CHOKE_H
        lines += [f"alter Rchokep = {choke_loss:.6g}", f"alter Rchoken = {choke_loss:.6g}"]
        reads = sorted({band, *(frequencies or {}).get(band, ())})
        for point, frequency in enumerate(reads):
            lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}", "let side_re = real(v(outp,outn)/2)",
                      "let side_im = imag(v(outp,outn)/2)",
                      f'set load_{index}_{point} = "{band:.9g} {frequency:.9g} $&side_re $&side_im"']
            echoes.append(f'echo "load $load_{index}_{point}"')
    lines += echoes
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    say(f"model: running {name}")
    log, cpu_s = ngspice.run(path, folder / f"{name}.log")
    return log, cpu_s


def records(log, key, width):
    """Lines of a log that start with key and hold width numbers after it."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            if len(fields) != width + 1:
                raise BenchError(f"garbled line in the log: {line}")
            try:
                found.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"garbled line in the log: {line}") from None
    return found


def echoed(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise BenchError(f"the log holds no {name}")


def pulses(path, start, period):
    """Each plus arm's current over one period, uniformly sampled."""
    names = [f"arm{k}" for k in range(8)] + ["vdac"]
    time_axis, columns = read_wrdata(path, names)
    return [tones.resample(time_axis, columns[f"arm{k}"], start, period, POINTS) for k in range(8)]


def measured(samples_by_phase):
    """Mean pulse of the eight phases and each phase's skew from its place in the ring."""
    found = [model.measure_pulse(samples, orders=2 * FOLDS) for samples in samples_by_phase]
    first = found[0].rise_cycles
    cells = tuple(model.Cell(skew_cycles=((pulse.rise_cycles - first - k / 8 + 0.5) % 1.0) - 0.5)
                  for k, pulse in enumerate(found))
    return found[0], cells, float(np.mean([pulse.duty for pulse in found]))


class ModelRun:
    """Where and at what corner the model bench runs."""

    def __init__(self, environment):
        self.environment = environment
        self.folder = Path(environment["SIGNOFF_DIR"]) / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.corner, self.temperature = environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"])
        self.cpu = {}


FOLD_ORDERS = range(-FOLDS, FOLDS + 1)
BASEBANDS = {"hd7": F_HD7 / decks.BASEBAND_RATIO, "oip3": F_OIP3 / decks.BASEBAND_RATIO,
             "noise": F_NOISE / decks.BASEBAND_RATIO}


def noise_frequencies():
    """Arm noise frequencies that fold onto fLO + 35 MHz through each harmonic of the pulse."""
    return [abs(F_NOISE + NOISE_OFFSET - fold * F_NOISE) for fold in FOLD_ORDERS]


def block_runs(bench):
    """Block decks, output load and the trim's probes around the expected 200 MHz code, side by side."""
    seed = codes.seed(bench.corner, bench.temperature, F_HD7)
    probed = [trim.code(seed.word, dac) for dac in (seed.dac - 1, seed.dac, seed.dac + 1)
              if 0 <= dac < trim.DAC_CODES]
    bands = {band: code for band, code in decks.FILTER_CODES.items() if band in NOISE_BANDS}
    probe = DelayStageProbe(bench.environment, F_HD7, "model/trim200")
    jobs = {
        "blocks": lambda: run(bench.folder, "blocks", blocks_deck(bench.header, bench.netlist, BASEBANDS)),
        "noise": lambda: run(bench.folder, "noise", noise_deck(bench.header, bench.netlist, noise_frequencies())),
        "load": lambda: run(bench.folder, "load", load_deck(bench.header, bench.netlist, bench.vdd, bands,
                                                             load_frequencies())),
    }
    for trim_code in probed:
        jobs[f"probe{trim_code}"] = (lambda value: lambda: probe([value]))(trim_code)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name in ("blocks", "noise", "load"):
        bench.cpu[name] = results[name][1]
    bench.cpu["probes"] = probe.cpu_s
    duty_of = {}
    for trim_code in probed:
        duty_of.update(results[f"probe{trim_code}"])
    if any(duty is None for duty in duty_of.values()):
        raise BenchError(f"a probed code lost its pulse: {duty_of}")
    logs = {name: results[name][0] for name in ("blocks", "noise", "load")}
    return logs, seed, duty_of, bands


def triode_unit(blocks_log):
    """Resistance of one triode unit at every DAC code."""
    units = records(blocks_log, "unit_ohm", 3)
    if [int(row[0]) for row in units] != list(range(trim.DAC_CODES)):
        raise BenchError("the blocks deck did not report every DAC code")
    unit_ohm = [row[2] for row in units]
    if any(later <= earlier for earlier, later in zip(unit_ohm, unit_ohm[1:])):
        raise BenchError("the triode unit's resistance does not rise with D at every code")
    return unit_ohm


def modelled_trim(seed, duty_of, unit_ohm):
    """Local duty law through the probed codes, and the nearest code in the seed's word."""
    law = model.fit_law(list(duty_of.items()), unit_ohm)
    duty_curve = model.curve(law, unit_ohm)
    word_curve = [duty if trim.split(c)[0] == seed.word else None for c, duty in enumerate(duty_curve)]
    chosen, law_duty, law_step = model.nearest_code(word_curve)
    say(f"model: local law {law.fixed:.4f} - {law.scale:.4g} R(D)/R(0) %, code {chosen} at {law_duty:.3f} %, "
        f"step {law_step:.4f} %")
    return chosen, law_duty, law_step


def pulse_runs(bench, chosen, bias, gain_step):
    """Gain and current pulses of the cells at the chosen code, and the drains' conversion.

    The gain pulse is the odd difference of two runs with every gate pair
    offset by gain_step, and the drain conversion comes from two runs with a
    cosine and a sine on the drains.
    """
    gates = {}
    for sign, name in ((1, "up"), (-1, "down")):
        gates[name] = {f"xmixer{k}.g{arm}": bias + sign * (gain_step if arm == "p" else -gain_step)
                       for k in range(8) for arm in ("p", "n")}
    at_bias = {node: bias for node in gates["up"]}
    runs = {
        "up": dict(gate_start=gates["up"], tag="up"),
        "down": dict(gate_start=gates["down"], tag="down"),
        "cosine": dict(gate_start=at_bias, drain_tone=(DRAIN_TONE_VOLTS, 90.0), tag="cosine"),
        "sine": dict(gate_start=at_bias, drain_tone=(DRAIN_TONE_VOLTS, 0.0), tag="sine"),
        "rest": dict(gate_start=at_bias, tag="rest"),
    }
    period = 1 / F_HD7

    def pulse_run(name):
        deck, settle, _ = decks.delay_stage_deck(bench.header, bench.netlist, bench.vdd, F_HD7, [chosen],
                                                 bench.folder, **runs[name])
        _, cpu_s = run(bench.folder, f"pulse_{name}", deck)
        return pulses(bench.folder / f"{runs[name]['tag']}_{chosen}.txt", settle, period), cpu_s

    with ThreadPoolExecutor(len(runs)) as pool:
        waves = dict(zip(runs, pool.map(pulse_run, runs)))
    bench.cpu["pulses"] = sum(cpu_s for _, cpu_s in waves.values())
    up, down, cosine, sine, rest = (np.array(waves[name][0]) for name in ("up", "down", "cosine", "sine", "rest"))
    gain, cells, _ = measured((up - down) / (2 * gain_step))
    drain = model.drain_conversion((cosine - rest).sum(axis=0), (sine - rest).sum(axis=0), DRAIN_TONE_VOLTS,
                                   orders=FOLDS)
    current, _, current_duty = measured(rest)
    return gain, drain, current, current_duty, cells


def load_frequencies():
    """Frequencies at which each band's side is read: the spectrum's tones, and the noise offset at 400 MHz."""
    found = {band: model.spectrum_frequencies(band) for band in NOISE_BANDS}
    found[F_NOISE] = sorted({*found[F_NOISE], F_NOISE + NOISE_OFFSET})
    return found


def band_loads(load_log):
    """Each band's rows of the load deck: band, frequency and the complex impedance of one side."""
    found = {}
    for band, frequency, real, imaginary in records(load_log, "load", 4):
        found.setdefault(band, []).append((frequency, complex(real, imaginary)))
    return found


def output_loads(load_log, bands):
    """Each band's side as read, with its lumped fit at the band's LO."""
    loads = {}
    for band, points in band_loads(load_log).items():
        at_lo = [value for frequency, value in points if frequency == band]
        if len(at_lo) != 1:
            raise BenchError(f"the load deck did not read the {band / 1e6:g} MHz band at its LO")
        loads[band] = model.MeasuredLoad(model.fit_load(band, at_lo[0]), tuple(points))
    if set(loads) != set(bands):
        raise BenchError("the load deck did not report every band")
    return loads


def gate_coupling(blocks_log):
    """Baseband at the gates through 1 kOhm and the coupling capacitor, at each baseband frequency."""
    coupling = {}
    for name in BASEBANDS:
        rows = records(blocks_log, f"coupling_{name}", 2)
        if len(rows) != 1:
            raise BenchError(f"the blocks deck reported no coupling at {name}")
        coupling[name] = abs(complex(*rows[0]))
    return coupling


def noise_at_offset(bench, noise_log, gain, conductance, current, load, duty_shift, cells, coupling):
    """Noise at fLO + 35 MHz for a 400 MHz LO: the switched arm noise and the load's own, and the carrier."""
    densities = records(noise_log, "arm_noise", 2)
    if len(densities) != len(FOLD_ORDERS):
        raise BenchError("the noise deck did not report every fold")
    offset = F_NOISE + NOISE_OFFSET

    # The edges take twice the share of a 400 MHz period, so order n there is order 2n here
    gain_400 = model.Pulse(gain.height, gain.duty, gain.rise_cycles,
                           model.Edges(gain.edges.rise[::2], gain.edges.fall[::2]))
    unit = model.Pulse(1.0, gain.duty + duty_shift, 0.0, gain_400.edges)
    arm_density = sum(abs(unit.harmonic(fold)) ** 2 * density for fold, (_, density) in zip(FOLD_ORDERS, densities))
    side = abs(load.impedance(offset)) ** 2
    choke_loss = decks.CHOKE_Q * 2 * math.pi * F_NOISE * decks.CHOKE_H
    parts = {
        "arms": 2 * model.PATHS * arm_density * side / (2 * decks.LOAD_OHM),
        "load": 2 * 4 * model.BOLTZMANN * (273.15 + bench.temperature) * (1 / decks.LOAD_OHM + 1 / choke_loss)
        * side / (2 * decks.LOAD_OHM),
    }
    at_noise = model.Circuit(F_NOISE, gain_400, conductance, current, load)
    carrier = model.spectrum(at_noise, duty_shift=duty_shift, cells=cells,
                             vbb=decks.BASEBAND_VOLTS * coupling)["pout_dbm"]
    return parts, carrier


def main():
    bench = ModelRun(signoff_environment())
    logs, seed, duty_of, bands = block_runs(bench)
    unit_ohm = triode_unit(logs["blocks"])
    chosen, law_duty, law_step = modelled_trim(seed, duty_of, unit_ohm)
    coupling = gate_coupling(logs["blocks"])

    # Pulses at the chosen code under the baseband's own swing at the gates
    amplitude = decks.BASEBAND_VOLTS * coupling["hd7"]
    gain, drain, current, current_duty, cells = pulse_runs(bench, chosen, echoed(logs["blocks"], "vbias"),
                                                           model.describing_step(amplitude))
    no_drain = model.Pulse(0.0, gain.duty, gain.rise_cycles, gain.edges)

    # Harmonics at 200 MHz
    duty_shift = law_duty / 100 - current_duty
    loads = output_loads(logs["load"], bands)
    circuit = model.Circuit(F_HD7, gain, no_drain, current, loads[F_HD7], drain)
    found = model.spectrum(circuit, duty_shift=duty_shift, cells=cells)

    # Third order from the arm sweep, on the small-signal gain
    sweep_time, sweep = read_wrdata(bench.folder / "arm_sweep.txt", ["current"])
    arm = model.fit_arm(sweep_time, sweep["current"])
    small = arm.a1 / arm.describing_gain(amplitude)
    small_gain = model.Pulse(small * gain.height, gain.duty, gain.rise_cycles, gain.edges)
    at_oip3 = model.Circuit(F_OIP3, small_gain, no_drain, current, loads[F_OIP3])
    pout_per_volt = model.spectrum(at_oip3, duty_shift=duty_shift, cells=cells)["pout_dbm"]
    oip3 = model.oip3_dbm(arm, pout_per_volt, 1.0)

    noise_parts, carrier = noise_at_offset(bench, logs["noise"], gain, no_drain, current, loads[F_NOISE],
                                           duty_shift, cells, coupling["noise"])
    pout_200 = model.spectrum(circuit, duty_shift=duty_shift, cells=cells,
                              vbb=decks.BASEBAND_VOLTS * coupling["hd7"])["pout_dbm"]
    seventh = 7 * F_HD7 - F_HD7 / decks.BASEBAND_RATIO
    figures = {
        "hd7_dbc": found["hd7_db"],
        "hd9_dbc": found["hd9_db"],
        "oip3_dbm": oip3,
        "noise_dbchz": model.noise_dbchz(noise_parts, carrier),
        "noise_arms_dbchz": model.noise_dbchz({"arms": noise_parts["arms"]}, carrier),
        "noise_load_dbchz": model.noise_dbchz({"load": noise_parts["load"]}, carrier),
        "carrier_400_dbm": carrier,
        "pout_200_dbm": pout_200,
        "code": chosen,
        "law_duty_pct": law_duty,
        "law_step_pct": law_step,
        "pulse_duty_pct": 100 * current_duty,
        "gain_duty_pct": 100 * gain.duty,
        "gm_ms": 1e3 * gain.height,
        "gm_small_ms": 1e3 * small_gain.height,
        "drain8_ms": 1e3 * abs(drain.upper[8]),
        "a3_a1_per_v2": arm.a3 / arm.a1,
        "pole_200_ratio": loads[F_HD7].pole() / F_HD7,
        "load_error7_200_db": 20 * math.log10(abs(loads[F_HD7].impedance(seventh))
                                              / abs(loads[F_HD7].lumped.impedance(seventh))),
        "coupling_200": coupling["hd7"],
        "cpu_s": sum(bench.cpu.values()),
    }
    for name, value in figures.items():
        figure(name, value)
    return 0


# Codes of the law sweep: the ends of the range and words between, D = 0 where not given
LAW_CODES = {
    100e6: [(31, 0), (12, 0), (4, 0), (2, 0), (1, 0), (0, 0), (0, 31)],
    800e6: [(31, 0), (27, 0), (23, 0), (19, 0), (15, 0), (11, 0), (7, 0)],
}
LAW_JOBS = 3


def laws():
    """Duty law at 100 and 800 MHz over the whole range, for the committed table and the full sweeps."""
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"]) / "laws"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    corner, temperature = environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"])
    blocks_log, _ = run(folder, "blocks", blocks_deck(header, netlist, {}))
    unit_ohm = [row[2] for row in records(blocks_log, "unit_ohm", 3)]
    if len(unit_ohm) != trim.DAC_CODES:
        raise BenchError("the blocks deck did not report every DAC code")

    # Probe every code in its own run
    tasks = []
    for f_lo, pairs in LAW_CODES.items():
        seed = codes.seed(corner, temperature, f_lo)
        chosen = sorted({trim.code(word, dac) for word, dac in pairs} | {trim.code(seed.word, seed.dac)})
        probe = DelayStageProbe(environment, f_lo, f"laws/lo{round(f_lo / 1e6)}")
        tasks += [(f_lo, probe, trim_code) for trim_code in chosen]
    with ThreadPoolExecutor(LAW_JOBS) as pool:
        found = list(pool.map(lambda task: (task[0], task[2], task[1]([task[2]])[task[2]]), tasks))

    # Fit each LO and write its row
    rows = []
    for f_lo in LAW_CODES:
        points = [(trim_code, duty) for lo, trim_code, duty in found if lo == f_lo]
        alive = [(c, duty) for c, duty in points if duty is not None]
        law = model.fit_law(alive, unit_ohm)
        dead = [law.code_duty(unit_ohm, c) for c, duty in points if duty is None]
        floor = max(dead) if dead else model.DutyLaw.floor
        residual = math.sqrt(sum((law.code_duty(unit_ohm, c) - duty) ** 2 for c, duty in alive) / len(alive))
        megahertz = round(f_lo / 1e6)
        for trim_code, duty in points:
            word, dac = trim.split(trim_code)
            text = "lost" if duty is None else f"{duty:.3f} %"
            say(f"laws {megahertz} MHz: code {trim_code} (S {word}, D {dac}) {text}, law "
                f"{law.code_duty(unit_ohm, trim_code):.3f} %")
        figure(f"fixed{megahertz}_pct", law.fixed)
        figure(f"dac_slope{megahertz}", law.dac_slope)
        figure(f"word_slope{megahertz}", law.word_slope)
        figure(f"rms{megahertz}_pct", residual)
        figure(f"dead{megahertz}", len(dead))
        rows.append([corner, megahertz, f"{law.fixed:.6f}", f"{law.scale:.6g}", f"{law.dac_slope:.3f}", f"{law.word_slope:.3f}", f"{floor:.4f}",
                     f"{residual:.4f}"] + [f"{value:.6g}" for value in unit_ohm])
    with (Path(environment["SIGNOFF_DIR"]) / "laws.csv").open("w") as handle:
        handle.write(",".join(model.LAW_FIELDS) + "\n")
        for row in rows:
            handle.write(",".join(map(str, row)) + "\n")
    return 0


def loads():
    """Output load of one side at each band's filter code, for the band sweep."""
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"]) / "loads"
    folder.mkdir(parents=True, exist_ok=True)
    bands = dict(decks.FILTER_CODES)
    log, _ = run(folder, "load", load_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                           float(environment["SIGNOFF_VDD"]), bands))
    rows = records(log, "load", 4)
    if sorted(row[0] for row in rows) != sorted(bands):
        raise BenchError("the load deck did not report every band")
    for band, _, real, imaginary in rows:
        load = model.fit_load(band, complex(real, imaginary))
        megahertz = round(band / 1e6)
        figure(f"cap{megahertz}_pf", 1e12 * load.capacitance)
        figure(f"conductance{megahertz}_ms", 1e3 * load.conductance)
    return 0


SPREAD_LO = 400e6


def spreads_deck(header, netlist):
    """Sixteen arms with their switches on, each its own instance, about the replica's bias."""
    lines = ["* aitlo8 arm spreads", *decks.header(header, netlist), "Vdd vdd 0 {vdd}",
             f"Ibias 0 ibias {decks.BIAS_CURRENT_A:g}", "Xreplica ibias vgate vgate vbias vdd 0 replica",
             "Vlo lo 0 {vdd}", "Vsweep sweep vbias 0", "Vbb bb 0 {vdd/2}"]
    for k in range(8):
        lines += [f"Xcell{k} lo bb bb p{k} n{k} sweep 0 mixer", f"Vp{k} vdd p{k} 0", f"Vn{k} vdd n{k} 0"]
    arms = [f"i(vp{k})" for k in range(8)] + [f"i(vn{k})" for k in range(8)]
    lines += [".control", "set num_threads=1", "op"]
    for index, arm in enumerate(arms):
        lines += [f"let on_{index} = {arm}", f'set on_{index} = "$&on_{index}"']
    lines += [f"alter Vsweep dc = {GATE_STEP}", "op"]
    for index, arm in enumerate(arms):
        lines += [f"let up_{index} = {arm}", f'set up_{index} = "$&up_{index}"']
    lines += [f'echo "arm {index} $on_{index} $up_{index}"' for index in range(len(arms))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spreads():
    """One mismatch sample's arm currents, arm gains and phase skews, for the mismatch sweep."""
    environment = signoff_environment()
    folder = Path(environment["SIGNOFF_DIR"]) / "spreads"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    log, _ = run(folder, "arms", spreads_deck(header, netlist))
    rows = records(log, "arm", 3)
    if [int(row[0]) for row in rows] != list(range(16)):
        raise BenchError("the spreads deck did not report every arm")
    for index, on, up in rows:
        side = "p" if index < 8 else "n"
        figure(f"on_{side}{int(index) % 8}_ma", 1e3 * on)
        figure(f"gm_{side}{int(index) % 8}_ms", 1e3 * (up - on) / GATE_STEP)

    # Phase skews at the expected 400 MHz code
    seed = codes.seed(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]), SPREAD_LO)
    trim_code = trim.code(seed.word, seed.dac)
    deck, settle, period = decks.delay_stage_deck(header, netlist, float(environment["SIGNOFF_VDD"]), SPREAD_LO,
                                                  [trim_code], folder)
    run(folder, "phases", deck)
    samples = pulses(folder / f"arm_{trim_code}.txt", settle, period)
    found = [model.measure_pulse(wave) for wave in samples]
    for k, pulse in enumerate(found):
        skew = ((pulse.rise_cycles - found[0].rise_cycles - k / 8 + 0.5) % 1.0) - 0.5
        figure(f"skew{k}_ps", 1e12 * skew * period)
        figure(f"duty{k}_pct", 100 * pulse.duty)
    return 0
