"""ngspice decks written by the command benches."""

import cmath
import math
from pathlib import Path

from . import trim

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "design" / "aitlo8.sp"

CLOCK_EDGE_S = 40e-12
SOURCE_OHM = 50.0
BASEBAND_OHM = 1e3
BIAS_CURRENT_A = 100e-6
CHOKE_H = 470e-9
# The start source across each choke stops within this time after t = 0
CHOKE_START_STEP_S = 1e-12
# Choke currents, which the gate probe run also records for the chokes' start
CHOKE_PROBES = ["i(lchokep)", "i(lchoken)"]
# LO periods at the end of the gate probe run over which the chokes' running mean is read
CHOKE_MEAN_PERIODS = 4
CHOKE_Q = 20.0
LOAD_OHM = 50.0
BASEBAND_RATIO = 32
BASEBAND_VOLTS = 0.25
LO_WIRE_F = 20e-15
VDAC_WIRE_F = 50e-15

# Delay-stage probe: the arm currents settle within 2.5 ns of the start, and
# one LO period after that holds the duty to 0.001 %
PROBE_SETTLE_S = 2.5e-9
PROBE_MEASURED_PERIODS = 1

# Largest time step of the probe. A step of 1/64 of the LO period read the duty
# 0.06 % to 0.19 % high against a run at reltol = 1e-5; 2.44 ps from 200 MHz up and
# 4.88 ps at 100 MHz hold it within 0.006 %. Below 200 MHz the step grows with the
# period, so the edge-time error stays the same share of it.
PROBE_STEP_S = 2.44e-12
PROBE_STEP_LO = 200e6


def probe_max_step_s(f_lo):
    return PROBE_STEP_S * max(1.0, PROBE_STEP_LO / f_lo)


def probe_settle_periods(f_lo):
    return max(1, math.ceil(PROBE_SETTLE_S * f_lo - 1e-9))


def probe_clock_cycles(f_lo):
    """Clock cycles of one probed code: settling, the measured periods and a quarter to spare."""
    return 4 * (probe_settle_periods(f_lo) + PROBE_MEASURED_PERIODS + 0.25)


# Whole circuit: settling ahead of the one baseband period measured. The start
# transient decays with the chokes' L/R of 9.4 ns, so the settling is a time.
SETTLE_S = 20e-9


def settle_periods(f_lo):
    return max(2, math.ceil(SETTLE_S * f_lo - 1e-9))


# The gate probe run settles as the whole circuit does, then spans the half
# baseband period over which each gate pair's offset is fitted
GATE_FIT_PERIODS = BASEBAND_RATIO // 2


def gate_probe_periods(f_lo):
    return settle_periods(f_lo) + GATE_FIT_PERIODS


# The coupling deck reads each gate network's time constant far below the
# baseband, where the baseband source resistance plays no part
GATE_NETWORK_HZ = 300e3

# Largest time step of the whole circuit, a share of the LO period. At 128 steps
# HD7 at 200 MHz read 0.95 dB below the 2048-step answer at slow and 0.6 dB at
# 256 steps, while 512 steps hold HD7 and HD9 within 0.2 dB at slow and 0.3 dB
# at fast. Up to 200 MHz, where HD7 and HD9 are held to their limit and to the
# model, the step is 1/512 of the period; above, where no row reads them, 1/128
# keeps the cost of the 400 and 800 MHz runs.
TRANSMITTER_STEPS_PER_LO = 512
COARSE_STEPS_PER_LO = 128
FINE_STEP_LO = 200e6


def transmitter_steps_per_lo(f_lo):
    return TRANSMITTER_STEPS_PER_LO if f_lo <= FINE_STEP_LO * (1 + 1e-9) else COARSE_STEPS_PER_LO


def transmitter_clock_cycles(f_lo):
    """Clock cycles of the gate probe run and the whole-circuit run together."""
    return 4 * (gate_probe_periods(f_lo) + 0.25 + settle_periods(f_lo) + BASEBAND_RATIO + 0.25)


# Filter codes of the bench LOs, which the filter rule of filters.py keeps at their LOs
FILTER_CODES = {100e6: 28, 200e6: 15, 400e6: 5, 800e6: 2}

# Blocks of the whole circuit, as the offline configurations list them for signoff
WHOLE_CIRCUIT_CELLS = ("divider", "delay_array", "dac", "servo", "mixer", "replica", "filter")


def cell_list():
    """The whole circuit's blocks as a TOML list."""
    return "[" + ", ".join(f'"{cell}"' for cell in WHOLE_CIRCUIT_CELLS) + "]"

OPTIONS = ".options method=gear"

# Drain currents of cell 0, for the trough and mean arm current
ARM_PROBES = ["@n.xtop.xmixer0.xmgp.nsg13_lv_nmos[ids]", "@n.xtop.xmixer0.xmgn.nsg13_lv_nmos[ids]"]

# Triode unit of the delay array, as drawn in delay_array.sp
TRIODE_UNIT = "sg13_lv_pmos w=0.88u l=0.7u"


def bits(value, width=5):
    return [(value >> index) & 1 for index in range(width)]


def pin_sources(prefix, value):
    """Static CMOS levels on a five-bit pin group, one parameter a bit."""
    lines = [f".param {prefix}bit{index}={bit}" for index, bit in enumerate(bits(value))]
    lines += [f"V{prefix}{index} {prefix}{index} 0 {{vdd*{prefix}bit{index}}}" for index in range(5)]
    return lines


def clock_sources(f_lo, delay_s=0.0):
    """Differential clock at 4 fLO, 0 V to vdd, 40 ps edges, from 50 Ohm."""
    period = 1 / (4 * f_lo)
    width = period / 2 - CLOCK_EDGE_S
    edge = CLOCK_EDGE_S
    return [
        f"Vckp ckp_source 0 pulse(0 {{vdd}} {delay_s:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})",
        f"Vckn ckn_source 0 pulse({{vdd}} 0 {delay_s:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})",
        f"Rckp ckp_source ckp {SOURCE_OHM:g}",
        f"Rckn ckn_source ckn {SOURCE_OHM:g}",
    ]


# A state on the ring's cycle with the clock low: masters follow, slaves hold
DIVIDER_STATE = {"master1": 1, "master1b": 0, "slave1": 0, "slave1b": 1,
                 "master2": 0, "master2b": 1, "slave2": 0, "slave2b": 1}


# Latch output that drives each phase, ph0 to ph7
PHASE_LATCHES = ["slave1", "master2", "slave2", "master1b", "slave1b", "master2b", "slave2b", "master1"]


def conducting_at_start():
    """Cells whose LO is high in the divider's start state."""
    return [k for k, latch in enumerate(PHASE_LATCHES) if DIVIDER_STATE[latch]]


def divider_start(prefix, vdd, card=".ic"):
    """Initial state of the latch ring, so that no latch starts metastable."""
    return [card + " " + " ".join(f"v({prefix}.{node})={level * vdd:g}" for node, level in DIVIDER_STATE.items())]


def header(header_path, netlist_path):
    return [f".include {header_path}", f".include {netlist_path}", OPTIONS]


def delay_stage_deck(header_path, netlist_path, vdd, f_lo, codes, out_dir, gate_start=None, drain_tone=None,
                     tag="arm"):
    """Divider, delay array, DAC and mixer cells as the load, one transient a code.

    Each plus-arm drain returns to vdd through its own source, so its current
    is the arm current whose duty is measured. The source is 0 V unless
    drain_tone, a pair of volts and phase in degrees, swings every plus drain
    by volts sin(wLO t + phase) and every minus drain by the opposite, as the
    wanted tone does. gate_start maps each mixer gate to its start voltage;
    the gate networks hold it for the whole run, because their time constant
    is 0.5 us.
    """
    period = 1 / f_lo
    settle = probe_settle_periods(f_lo) * period
    stop = probe_clock_cycles(f_lo) / 4 * period
    step = probe_max_step_s(f_lo)
    lines = ["* aitlo8 delay-stage probe", *header(header_path, netlist_path)]
    word, dac = trim.split(codes[0])
    lines += pin_sources("s", word) + pin_sources("d", dac)
    lines += ["Vdd vdd 0 {vdd}", f"Ibias 0 ibias {BIAS_CURRENT_A:g}"]
    lines += clock_sources(f_lo)
    lines += ["Xdivider ckp ckn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 divider",
              "Xdelay ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd 0 delay_array",
              "Xdac d0 d1 d2 d3 d4 vdac vservo vdd 0 dac", "Xservo vservo vservo vdd 0 servo",
              f"XCwvdac vdac 0 cparasitic c={VDAC_WIRE_F:g}",
              "Xreplica ibias vgate vgate vbias vdd 0 replica",
              "Vbbmean bbmean 0 {vdd/2}"]
    for k in range(8):
        lines += [f"Rbb{k} bbmean bb{k} {BASEBAND_OHM:g}", f"XCwlo{k} lo{k} 0 cparasitic c={LO_WIRE_F:g}"]
        if drain_tone is None:
            lines += [f"Xmixer{k} lo{k} bb{k} bb{(k + 4) % 8} arm{k} vdd vbias 0 mixer", f"Varm{k} vdd arm{k} 0"]
            continue

        # Swing both drains of the cell in opposite phase, because the two gates share their baseband nodes
        volts, phase = drain_tone
        lines += [f"Xmixer{k} lo{k} bb{k} bb{(k + 4) % 8} arm{k} armn{k} vbias 0 mixer",
                  f"Varm{k} vdd arm{k} sin(0 {-volts:.6g} {f_lo:.9g} 0 0 {phase:g})",
                  f"Varmn{k} vdd armn{k} sin(0 {volts:.6g} {f_lo:.9g} 0 0 {phase:g})"]
    lines += divider_start("xdivider", vdd)
    if gate_start:
        lines += [".ic " + " ".join(f"v({node})={volts:.9g}" for node, volts in gate_start.items())]
    arms = " ".join(f"i(varm{k})" for k in range(8))
    lines += [".control", "set num_threads=1", f"save {arms} v(vdac)"]
    for trim_code in codes:
        word, dac = trim.split(trim_code)
        for index, bit in enumerate(bits(word)):
            lines.append(f"alterparam sbit{index}={bit}")
        for index, bit in enumerate(bits(dac)):
            lines.append(f"alterparam dbit{index}={bit}")
        lines += ["reset", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                  f"wrdata {Path(out_dir) / f'{tag}_{trim_code}.txt'} {arms} v(vdac)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", settle, period


GATES = [f"xtop.xmixer{k}.g{arm}" for k in range(8) for arm in ("p", "n")]


def transmitter_netlist(header_path, netlist_path, f_lo, trim_code, filter_code, vbb, theta, choke_start_a=0.0):
    """The whole circuit with its sources and load, the LO running from t = 0.

    Baseband k is vbb * cos(2 pi fbb t + k pi / 4 + theta), continuous from
    t = 0, with the same phasor for the AC analysis. choke_start_a is the
    current by which each choke's operating point exceeds its mean while the
    LO runs; a source across the choke carries it until t = 0 and then stops,
    so the chokes start at their running mean.
    """
    f_bb = f_lo / BASEBAND_RATIO
    word, dac = trim.split(trim_code)
    lines = ["* aitlo8 whole circuit", *header(header_path, netlist_path), f".include {TOP_CELL}"]
    lines += pin_sources("s", word) + pin_sources("d", dac) + pin_sources("f", filter_code)
    lines += ["Vdd vdd 0 {vdd}", f"Ibias 0 ibias {BIAS_CURRENT_A:g}"]
    lines += clock_sources(f_lo)
    for k in range(8):
        degrees = math.degrees(k * math.pi / 4 + theta)
        lines += [f"Vbb{k} bb_source{k} 0 dc {{vdd/2}} ac {vbb:g} {degrees:.9f} "
                  f"sin({{vdd/2}} {vbb:g} {f_bb:.9g} 0 0 {degrees + 90:.9f})",
                  f"Rbb{k} bb_source{k} bb{k} {BASEBAND_OHM:g}"]
    choke_loss = CHOKE_Q * 2 * math.pi * f_lo * CHOKE_H
    for side in ("p", "n"):
        lines += [f"Rload{side} vdd out{side} {LOAD_OHM:g}",
                  f"Lchoke{side} vdd out{side} {CHOKE_H:g}",
                  f"Rchoke{side} vdd out{side} {choke_loss:.6g}"]
        if choke_start_a:
            lines.append(f"Ichoke{side} vdd out{side} pwl(0 {choke_start_a:.9g} {CHOKE_START_STEP_S:g} 0)")
    lines += ["Xtop bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ckp ckn ibias s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 "
              "f0 f1 f2 f3 f4 outp outn vdd 0 aitlo8"]
    return lines


def coupling_deck(header_path, netlist_path, vdd, f_lo, trim_code, filter_code, vbb):
    """Operating point, baseband response and gate network response of every mixer gate, with the clock held."""
    f_bb = f_lo / BASEBAND_RATIO
    lines = transmitter_netlist(header_path, netlist_path, f_lo, trim_code, filter_code, vbb, 0.0)
    lines += [".control", "set num_threads=1", "op"]
    for index, node in enumerate(GATES):
        lines += [f"let gate_dc_{index} = v({node})", f'echo "gate_dc {node} $&gate_dc_{index}"']
    for label, frequency in (("gate_ac", f_bb), ("gate_network", GATE_NETWORK_HZ)):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}"]
        for index, node in enumerate(GATES):
            lines += [f"let gate_re_{index} = real(v({node}))", f"let gate_im_{index} = imag(v({node}))",
                      f'echo "{label} {node} $&gate_re_{index} $&gate_im_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_time_constants(log_text):
    """Time constant of each cell's differential gate offset, from the coupling deck's log.

    Through the coupling capacitor and the gate resistor the differential
    gate follows the difference of its two baseband sources, 2 vbb at
    k pi / 4, as j w a / (1 + j w tau), whose real and imaginary parts
    stand in the ratio w tau.
    """
    phasors = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "gate_network":
            phasors[fields[1]] = complex(float(fields[2]), float(fields[3]))
    if set(phasors) != set(GATES):
        raise ValueError("the coupling deck did not report every gate's network response")
    omega = 2 * math.pi * GATE_NETWORK_HZ
    constants = []
    for k in range(8):
        difference = phasors[f"xtop.xmixer{k}.gp"] - phasors[f"xtop.xmixer{k}.gn"]
        response = difference * cmath.exp(-1j * k * math.pi / 4)
        if not response.imag > 0 or not response.real > 0:
            raise ValueError(f"cell {k}'s gate network responds as no high-pass: {response:.4g}")
        constants.append(response.real / (omega * response.imag))
    return constants


def start_state(log_text, conducting):
    """Baseband phase and gate voltages that start the whole circuit in steady state.

    Each coupling capacitor must start with the charge it carries in steady
    state, so each gate starts at its operating point plus the real part of
    its AC phasor. The baseband phase is then turned until the differential
    current of the cells that conduct at t = 0 is zero, so the chokes start
    with no current to lose.
    """
    dc, ac = {}, {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "gate_dc":
            dc[fields[1]] = float(fields[2])
        elif len(fields) == 4 and fields[0] == "gate_ac":
            ac[fields[1]] = complex(float(fields[2]), float(fields[3]))
    if set(dc) != set(GATES) or set(ac) != set(GATES):
        raise ValueError("the coupling deck did not report every gate")
    gates = {node: (dc[node], ac[node]) for node in GATES}
    total = sum(gates[f"xtop.xmixer{k}.gp"][1] - gates[f"xtop.xmixer{k}.gn"][1] for k in conducting)
    theta = math.pi / 2 - cmath.phase(total) if abs(total) > 0 else 0.0
    rotation = cmath.exp(1j * theta)
    start = {node: dc + (phasor * rotation).real for node, (dc, phasor) in gates.items()}
    return theta, start


def transmitter_deck(header_path, netlist_path, vdd, f_lo, trim_code, filter_code, vbb, theta, gate_start,
                     out_path, settle=None, probe_gates=False, steps_per_lo=None, reltol=None, choke_start_a=0.0):
    """The whole circuit over one baseband period after the LO has settled.

    With probe_gates, the run stops half a baseband period after the settling
    and records the sixteen mixer gates and the two choke currents instead of
    the output. steps_per_lo and reltol override the step limit and ngspice's
    default reltol; choke_start_a starts the chokes at their running mean.
    """
    f_bb = f_lo / BASEBAND_RATIO
    window_start = (settle_periods(f_lo) if settle is None else settle) / f_lo
    stop = window_start + 1 / f_bb + 0.25 / f_lo
    if probe_gates:
        stop = (gate_probe_periods(f_lo) + 0.25) / f_lo
    step = 1 / ((steps_per_lo or transmitter_steps_per_lo(f_lo)) * f_lo)
    lines = transmitter_netlist(header_path, netlist_path, f_lo, trim_code, filter_code, vbb, theta, choke_start_a)
    if reltol is not None:
        lines.append(f".options reltol={reltol:g}")
    lines += divider_start("xtop.xdivider", vdd)
    lines += [".ic " + " ".join(f"v({node})={volts:.9g}" for node, volts in gate_start.items())]
    probes = "v(outp) v(outn) i(vdd) " + " ".join(ARM_PROBES)
    if probe_gates:
        probes = " ".join([f"v({node})" for node in GATES] + CHOKE_PROBES)
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"wrdata {out_path} {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", window_start, 1 / f_bb


def triode_deck(header_path, netlist_path, voltages):
    """One triode unit at each gate voltage, 50 mV across it, reporting its resistance."""
    lines = ["* aitlo8 triode unit resistance", *header(header_path, netlist_path), "Vdd vdd 0 {vdd}"]
    for dac, volts in voltages.items():
        lines += [f"Vgate{dac} gate{dac} 0 {volts:.9g}",
                  f"Vdrain{dac} drain{dac} 0 {{vdd-0.05}}",
                  f"Xunit{dac} drain{dac} gate{dac} vdd vdd {TRIODE_UNIT}"]
    lines += [".control", "set num_threads=1", "op"]
    for dac in voltages:
        lines += [f"let triode_r_{dac} = 0.05/abs(i(vdrain{dac}))", f'echo "triode_r_{dac} = $&triode_r_{dac}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
