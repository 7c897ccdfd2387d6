"""Upconverter model: duty law, Fourier harmonics, eight paths, filter, noise and third order."""

import cmath
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trim

PATHS = 8
BOLTZMANN = 1.380649e-23
PERMANENT_UNITS = 4.5
LOAD_OHM = 50.0
CHOKE_H = 470e-9
CHOKE_Q = 20.0
BASEBAND_RATIO = 32
LAWS = Path(__file__).resolve().parent / "duty_laws.csv"


class ModelError(ValueError):
    """A model input is missing, garbled or out of its range."""


# Pulse harmonics

def rectangle_harmonic(order, duty):
    """Two-sided Fourier coefficient of a unit pulse high from 0 to duty of the period.

    Its magnitude is sin(pi n D) / (pi n), the law that sets HD7 = HD9 at 43.65 %.
    """
    if not 0 < duty < 1:
        raise ModelError(f"duty {duty} lies outside 0 to 1")
    if order == 0:
        return complex(duty)
    return (1 - cmath.exp(-2j * math.pi * order * duty)) / (2j * math.pi * order)


@dataclass(frozen=True)
class Edges:
    """Spectra of a unit pulse's rising and falling edge, each taken about its half-height crossing.

    Index n holds order n. Ideal edges are 1 at every order, and a linear ramp
    of length t gives sinc(n pi t / T).
    """
    rise: tuple
    fall: tuple

    @classmethod
    def ideal(cls, orders=17):
        return cls((1.0,) * (orders + 1), (1.0,) * (orders + 1))


def pulse_harmonic(order, duty, edges=None, rise_cycles=0.0):
    """Two-sided Fourier coefficient of a unit pulse of a duty with real edges.

    X[n] = (R[n] exp(-j n theta_r) - F[n] exp(-j n theta_f)) / (j 2 pi n),
    with the rising crossing at theta_r and the falling one a duty later.
    """
    if not 0 < duty < 1:
        raise ModelError(f"duty {duty} lies outside 0 to 1")
    if order == 0:
        return complex(duty)
    edges = edges or Edges.ideal(abs(order))
    if abs(order) >= len(edges.rise):
        raise ModelError(f"the edges hold no order {order}")
    rise, fall = edges.rise[abs(order)], edges.fall[abs(order)]
    if order < 0:
        rise, fall = rise.conjugate(), fall.conjugate()
    theta_rise = 2 * math.pi * rise_cycles
    theta_fall = theta_rise + 2 * math.pi * duty
    return (rise * cmath.exp(-1j * order * theta_rise) - fall * cmath.exp(-1j * order * theta_fall)) / (
        2j * math.pi * order)


@dataclass(frozen=True)
class Pulse:
    """One measured pulse: on-value, duty, rising crossing and edge spectra."""
    height: float
    duty: float
    rise_cycles: float
    edges: Edges

    def harmonic(self, order, duty=None):
        return self.height * pulse_harmonic(order, self.duty if duty is None else duty, self.edges,
                                            self.rise_cycles)


def measure_pulse(samples, orders=17):
    """Pulse parameters from one period of a waveform sampled uniformly.

    The waveform must rise once and fall once through half its height. Each
    edge's spectrum is the transform of the waveform's differences over its
    own half of the period, about its crossing, so the pulse rebuilt from
    them has the waveform's harmonics exactly.
    """
    values = np.asarray(samples, dtype=float)
    count = len(values)
    if count < 8 * (orders + 1) or not np.all(np.isfinite(values)):
        raise ModelError("a pulse needs finite samples, at least eight an order")
    low, high = float(values.min()), float(values.max())
    middle = (low + high) / 2
    on = float(np.median(values[values > middle]))
    off = float(np.median(values[values <= middle]))
    if not on > off:
        raise ModelError("the waveform does not switch")
    unit = (values - off) / (on - off)
    above = unit > 0.5
    changes = np.nonzero(above != np.roll(above, 1))[0]
    rises = [index for index in changes if above[index]]
    falls = [index for index in changes if not above[index]]
    if len(rises) != 1 or len(falls) != 1:
        raise ModelError(f"the period holds {len(rises)} rises and {len(falls)} falls, not one of each")

    def crossing(index):
        before, after = unit[index - 1], unit[index]
        return (index - 1 + (0.5 - before) / (after - before)) / count

    rise_at, fall_at = crossing(rises[0]), crossing(falls[0])
    duty = (fall_at - rise_at) % 1.0
    steps = np.roll(unit, -1) - unit
    moments = (np.arange(count) + 0.5) / count

    # Split the period halfway between the crossings
    rise_half = ((moments - rise_at + (1 - duty) / 2) % 1.0) < 0.5
    rise_spectrum, fall_spectrum = [], []
    for order in range(orders + 1):
        # Correct the finite difference to the derivative's transform
        scale = 1.0 if order == 0 else (math.pi * order / count) / math.sin(math.pi * order / count)
        turn = np.exp(-2j * math.pi * order * (moments - rise_at))
        rise_spectrum.append(complex(scale * np.sum(steps[rise_half] * turn[rise_half])))
        turn = np.exp(-2j * math.pi * order * (moments - fall_at))
        fall_spectrum.append(complex(-scale * np.sum(steps[~rise_half] * turn[~rise_half])))
    return Pulse(on - off, duty, rise_at, Edges(tuple(rise_spectrum), tuple(fall_spectrum)))


# Eight paths

@dataclass(frozen=True)
class Cell:
    """One mixer cell: its pulse's extra delay in LO periods, and its baseband gain."""
    skew_cycles: float = 0.0
    gain: complex = 1.0
    offset_a: float = 0.0


NOMINAL = tuple(Cell() for _ in range(PATHS))


def sideband(order, upper, pulse, cells=NOMINAL, duty=None):
    """Two-sided current at n fLO + fbb (upper) or n fLO - fbb, per volt of baseband at the gates.

    Cell k switches k/8 of a period late and takes baseband phase k 45 degrees
    ahead, so sum_k exp(-j 2 pi k (n - 1) / 8) keeps only n = 8m + 1 in the
    upper sideband and n = 8m - 1 in the lower one.
    """
    total = 0j
    for index, cell in enumerate(cells):
        delay = index / PATHS + cell.skew_cycles
        phasor = cell.gain * cmath.exp(1j * math.pi * index / 4)
        total += (pulse.harmonic(order, duty) * cmath.exp(-2j * math.pi * order * delay)
                  * (phasor if upper else phasor.conjugate()) / 2)
    return total


def conductance_harmonic(order, conductance, cells=NOMINAL, duty=None):
    """Harmonic of the cells' summed output conductance on one side; eight paths keep orders 8m."""
    return sum(conductance.harmonic(order, duty) * cmath.exp(-2j * math.pi * order * (index / PATHS + cell.skew_cycles))
               for index, cell in enumerate(cells))


def offset_harmonic(order, current, cells=NOMINAL, duty=None):
    """Differential current at n fLO from the cells' on-current offsets between arms."""
    return sum(cell.offset_a * current.harmonic(order, duty) / current.height
               * cmath.exp(-2j * math.pi * order * (index / PATHS + cell.skew_cycles))
               for index, cell in enumerate(cells))


@dataclass(frozen=True)
class DrainConversion:
    """Current of the eight cells' drains at n fLO per volt of a drain tone at fLO, read with the LO running.

    upper[n] is the response at n fLO to exp(+j wLO t) and lower[n] to exp(-j wLO t). Read this way the
    conversion holds the switched drain capacitance and the gate that follows the drain through Cgd, which
    a conductance pulse from a DC drain step leaves out.
    """
    upper: tuple
    lower: tuple

    def current(self, order, upper, wanted_volts):
        if order >= len(self.upper):
            raise ModelError(f"the drain conversion holds no order {order}")
        if upper:
            return self.upper[order] * wanted_volts
        return self.lower[order] * wanted_volts.conjugate()


def drain_conversion(cosine, sine, volts, orders=17):
    """Conversion from the summed drain currents of two runs, one with a cosine and one with a sine on the drains.

    Each run is one LO period sampled uniformly, less the run with the drains at rest. Since
    cos = (e+ + e-) / 2 and sin = (e+ - e-) / 2j, the response to e+ is (cosine + j sine) / volts.
    """
    cosine, sine = np.asarray(cosine, dtype=float), np.asarray(sine, dtype=float)
    if cosine.shape != sine.shape or len(cosine) < 8 * (orders + 1) or not volts > 0:
        raise ModelError("the drain runs need equal periods of at least eight samples an order, and a drive")
    if not (np.all(np.isfinite(cosine)) and np.all(np.isfinite(sine))):
        raise ModelError("the drain runs hold samples that are not finite")
    c = np.fft.fft(cosine)[:orders + 1] / len(cosine)
    s = np.fft.fft(sine)[:orders + 1] / len(sine)
    return DrainConversion(tuple((c + 1j * s) / volts), tuple((c - 1j * s) / volts))


# Output network

@dataclass(frozen=True)
class Load:
    """One output side: load resistor, choke with its loss, and the capacitance and conductance of the core."""
    capacitance: float
    conductance: float = 0.0
    f_lo: float = 400e6

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        choke_loss = CHOKE_Q * 2 * math.pi * self.f_lo * CHOKE_H
        admittance = (1 / LOAD_OHM + 1 / choke_loss + 1 / (1j * omega * CHOKE_H) + self.conductance
                      + 1j * omega * self.capacitance)
        return 1 / admittance

    def pole(self):
        return 1 / (2 * math.pi * LOAD_OHM * self.capacitance)


def fit_load(f_lo, impedance):
    """Capacitance and conductance of one side from its impedance at fLO."""
    omega = 2 * math.pi * f_lo
    choke_loss = CHOKE_Q * omega * CHOKE_H
    rest = 1 / impedance - 1 / LOAD_OHM - 1 / choke_loss - 1 / (1j * omega * CHOKE_H)
    if rest.imag <= 0:
        raise ModelError("the output impedance shows no capacitance")
    return Load(rest.imag / omega, rest.real, f_lo)


@dataclass(frozen=True)
class MeasuredLoad:
    """One output side read at every frequency that the spectrum needs, with the lumped fit at fLO.

    The filter switches stay in series with the bank capacitors, so near 7 and 9 fLO the side's
    impedance falls below the lumped fit, most where the switches are weakest (ss and low supply).
    """
    lumped: Load
    points: tuple

    def impedance(self, frequency):
        for measured, value in self.points:
            if abs(measured - frequency) <= 1e-6 * frequency:
                return value
        raise ModelError(f"the load was not read at {frequency / 1e6:.6g} MHz")

    def pole(self):
        return self.lumped.pole()


def spectrum_frequencies(f_lo, orders=(3, 5, 7, 9)):
    """Every frequency at which spectrum() reads the load: fLO, and n fLO + fbb and n fLO - fbb."""
    f_bb = f_lo / BASEBAND_RATIO
    found = {f_lo}
    for order in (1, *orders):
        found |= {order * f_lo + f_bb, order * f_lo - f_bb}
    return sorted(found)


# Spectrum at the output

@dataclass(frozen=True)
class Circuit:
    """Everything the spectrum needs at one LO: the modulated pulse in A/V, the conductance pulse in S."""
    f_lo: float
    gain: Pulse
    conductance: Pulse
    current: Pulse
    load: Load
    drain: "DrainConversion" = None


def spectrum(circuit, duty_shift=0.0, cells=NOMINAL, vbb=1.0, orders=(3, 5, 7, 9)):
    """Wanted power and every tone relative to it, as an output voltage ratio in dB.

    The drains see v = -Z i on each side, and the cells' conductance pulse
    mixes the wanted voltage back: harmonic G_(n+1) into the lower sideband
    of order n and G_(n-1) into the upper one. With eight equal cells only
    G_8 survives, which moves HD7 and HD9.
    """
    f_lo, f_bb = circuit.f_lo, circuit.f_lo / BASEBAND_RATIO

    def duty_of(pulse):
        return None if duty_shift == 0 else pulse.duty + duty_shift

    gain, conductance = circuit.gain, circuit.conductance
    wanted = vbb * sideband(1, True, gain, cells, duty_of(gain))
    wanted_volts = -circuit.load.impedance(f_lo + f_bb) * wanted

    def tone(order, upper):
        current = vbb * sideband(order, upper, gain, cells, duty_of(gain))
        if circuit.drain is not None:
            current += circuit.drain.current(order, upper, wanted_volts)
        elif upper:
            current -= conductance_harmonic(order - 1, conductance, cells, duty_of(conductance)) * (-wanted_volts)
        else:
            current -= conductance_harmonic(order + 1, conductance, cells, duty_of(conductance)) * (
                -wanted_volts).conjugate()
        frequency = order * f_lo + (f_bb if upper else -f_bb)
        return abs(current * circuit.load.impedance(frequency))

    reference = abs(wanted_volts)
    result = {"image_db": 20 * math.log10(max(tone(1, False), 1e-30) / reference)}
    for order in orders:
        result[f"hd{order}_db"] = 20 * math.log10(max(tone(order, False), tone(order, True), 1e-30) / reference)
    leak = abs(offset_harmonic(1, circuit.current, cells, duty_of(circuit.current))
               * circuit.load.impedance(f_lo))
    result["lo_leak_db"] = 20 * math.log10(max(leak, 1e-30) / reference)
    side_amplitude = 2 * reference
    result["pout_dbm"] = 10 * math.log10((2 * side_amplitude) ** 2 / (2 * 2 * LOAD_OHM) / 1e-3)
    return result


# Duty law

@dataclass(frozen=True)
class DutyLaw:
    """Duty of a trim code in percent: fixed - scale * (R(D) / R(0))^dac_slope / (P + S)^word_slope.

    R(D) is the triode unit's resistance at the DAC word's vdac and P + S the
    units that the bank word enables. During a slow edge the triode devices
    leave the linear region, so the delay follows R(D) more steeply than its
    small-signal value, and dac_slope is fitted apart from word_slope. A
    fixed skew remains at every code. A code whose duty falls below floor
    has lost its pulse.
    """
    fixed: float
    scale: float
    dac_slope: float
    word_slope: float
    floor: float = 5.0

    def duty(self, unit_ratio, units):
        return self.fixed - self.scale * unit_ratio ** self.dac_slope / units ** self.word_slope

    def code_duty(self, unit_ohm, trim_code):
        word, dac = trim.split(trim_code)
        return self.duty(unit_ohm[dac] / unit_ohm[0], PERMANENT_UNITS + word)


def fit_law(points, unit_ohm, dac_slopes=np.arange(0.5, 3.0001, 0.01), word_slopes=np.arange(0.5, 2.0001, 0.01)):
    """Least-squares law through (trim code, duty) points.

    For given slopes the law is linear in fixed and scale, so the slopes are
    searched on a grid. With fewer than four points, or points in one bank
    word, both slopes stay at 1 and only the local law is fitted.
    """
    points = [(int(c), float(d)) for c, d in points]
    if len(points) < 2:
        raise ModelError("a duty law needs at least two codes")
    if len(unit_ohm) != trim.DAC_CODES or any(value <= 0 for value in unit_ohm):
        raise ModelError("the unit resistances are missing or not positive")
    ratio = np.array([unit_ohm[trim.split(c)[1]] / unit_ohm[0] for c, _ in points])
    units = np.array([PERMANENT_UNITS + trim.split(c)[0] for c, _ in points], dtype=float)
    duty = np.array([d for _, d in points])
    if len(points) < 4 or len(set(units)) == 1:
        dac_slopes, word_slopes = [1.0], [1.0]
    best = None
    for dac_slope in dac_slopes:
        for word_slope in word_slopes:
            basis = np.column_stack([np.ones_like(ratio), -(ratio ** dac_slope) / units ** word_slope])
            solution, *_ = np.linalg.lstsq(basis, duty, rcond=None)
            error = float(np.sum((basis @ solution - duty) ** 2))
            if best is None or error < best[0]:
                best = (error, solution, dac_slope, word_slope)
    _, (fixed, scale), dac_slope, word_slope = best
    if scale <= 0:
        raise ModelError("the duty does not fall as the bank weakens")
    return DutyLaw(float(fixed), float(scale), float(dac_slope), float(word_slope))


def curve(law, unit_ohm):
    """Duty of every trim code in code order, None where the pulse is lost."""
    if len(unit_ohm) != trim.DAC_CODES:
        raise ModelError(f"{len(unit_ohm)} unit resistances, expected {trim.DAC_CODES}")
    result = []
    for trim_code in range(trim.WORDS * trim.DAC_CODES):
        duty = law.code_duty(unit_ohm, trim_code)
        result.append(duty if duty > law.floor else None)
    return result


def nearest_code(duty_curve, target=trim.TARGET_PCT, step_limit=trim.STEP_LIMIT_PCT):
    """The code nearest the target whose steps to its D neighbours meet the limit, with its duty and step."""
    best = None
    for trim_code, duty in enumerate(duty_curve):
        if duty is None:
            continue
        word, dac = trim.split(trim_code)
        steps = []
        for neighbour in (dac - 1, dac + 1):
            if 0 <= neighbour < trim.DAC_CODES:
                other = duty_curve[trim.code(word, neighbour)]
                steps.append(math.inf if other is None else abs(other - duty))
        step = max(steps)
        if step > step_limit:
            continue
        if best is None or abs(duty - target) < abs(best[1] - target):
            best = (trim_code, duty, step)
    if best is None:
        raise ModelError("no code meets the step limit")
    return best


def cut_points(duty_curve):
    """Last D to visit in each word S: the last D still above word S - 1's D = 0 duty.

    Word 0 ends at its last valid D. A word whose D = 0 code is dead ends the
    walk, so its cut and every weaker word's cut is -1. The sequencer's table
    takes the same rule on the transistors' duties (aitlo8/cuts.py), because the
    laws miss inside a word by more than the margin a cut has.
    """
    if len(duty_curve) != trim.WORDS * trim.DAC_CODES:
        raise ModelError(f"a curve of {len(duty_curve)} codes, expected {trim.WORDS * trim.DAC_CODES}")
    cuts = [-1] * trim.WORDS
    for word in range(trim.WORDS - 1, -1, -1):
        first = duty_curve[trim.code(word, 0)]
        if first is None:
            break
        limit = None if word == 0 else duty_curve[trim.code(word - 1, 0)]
        last = 0
        for dac in range(1, trim.DAC_CODES):
            duty = duty_curve[trim.code(word, dac)]
            if duty is None or (limit is not None and duty <= limit):
                break
            last = dac
        cuts[word] = last
    return cuts


LAW_FIELDS = ["corner", "lo_mhz", "fixed_pct", "scale", "dac_slope", "word_slope", "floor_pct", "rms_pct"] + [
    f"unit_ohm_{dac}" for dac in range(trim.DAC_CODES)]


def read_laws(path=LAWS):
    """The committed duty laws: one row a corner and LO, with the 32 unit resistances."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no duty-law table")
    laws = {}
    with path.open() as handle:
        rows = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(rows)
    needed = set(LAW_FIELDS)
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise ModelError(f"{path}: the header lacks {sorted(needed - set(reader.fieldnames or []))}")
    for number, row in enumerate(reader, start=2):
        try:
            law = DutyLaw(float(row["fixed_pct"]), float(row["scale"]), float(row["dac_slope"]),
                          float(row["word_slope"]), float(row["floor_pct"]))
            units = [float(row[f"unit_ohm_{dac}"]) for dac in range(trim.DAC_CODES)]
            key = (row["corner"], int(row["lo_mhz"]))
        except (TypeError, ValueError):
            raise ModelError(f"{path}: row {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in units):
            raise ModelError(f"{path}: row {number} holds a unit resistance that is not positive")
        laws[key] = (law, units)
    if not laws:
        raise ModelError(f"{path}: no rows")
    return laws


def trim_curve(corner, f_lo, path=LAWS):
    """Duty of every code at a corner and LO, from the committed laws."""
    laws = read_laws(path)
    key = (corner, round(f_lo / 1e6))
    if key not in laws:
        raise ModelError(f"no duty law for corner {corner} at {key[1]} MHz")
    law, units = laws[key]
    return curve(law, units)


# Harmonic power that the tester reads

def harmonic_power_dbc(duty_pct, f_lo=None):
    """The larger of HD7 and HD9 for a duty, ideal edges, as read during the trim.

    The trim runs with the filter bank off (f = 0), so both harmonics reach
    the tester with the same weight, and the least of the larger one lies
    where they are equal, at 43.65 %. With the filter on, HD9 would be
    attenuated more and the least sum would move toward lower duty.
    """
    duty = duty_pct / 100
    wanted = abs(rectangle_harmonic(1, duty))
    return max(20 * math.log10(abs(rectangle_harmonic(order, duty)) / wanted) for order in (7, 9))


# Describing function of the arm

def describing_step(amplitude):
    """Gate offset whose odd difference gives the arm's transconductance under a cosine of this amplitude.

    Under A cos the first harmonic of a1 v + a3 v^3 is (a1 + 3/4 a3 A^2) A, and
    (i(d) - i(-d)) / 2d = a1 + a3 d^2 equals it at d = A sqrt(3) / 2. That is the
    three-point Gauss-Chebyshev rule of the describing-function integral, exact to
    third order.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"a baseband amplitude of {amplitude} V has no describing function")
    return amplitude * math.sqrt(3) / 2


# Third order

@dataclass(frozen=True)
class Arm:
    """Differential cell current against gate voltage: 2 (a1 v + a3 v^3), from the arm's sweep."""
    a1: float
    a3: float

    def describing_gain(self, amplitude):
        """Transconductance under a cosine of this amplitude, to third order."""
        return self.a1 + 0.75 * self.a3 * amplitude ** 2

    def input_ip3(self):
        """Gate amplitude at which the third-order tones would equal the wanted ones."""
        if self.a3 == 0:
            return math.inf
        return math.sqrt(4 / 3 * abs(self.a1 / self.a3))


def fit_arm(gate_volts, currents, span=0.1):
    """a1 and a3 of one arm from its current over a gate sweep about the bias, odd part only."""
    gate = np.asarray(gate_volts, dtype=float)
    current = np.asarray(currents, dtype=float)
    if len(gate) != len(current) or len(gate) < 7:
        raise ModelError("an arm sweep needs at least seven points")
    centre = float(np.median(gate))
    offset = gate - centre
    inside = np.abs(offset) <= span + 1e-12
    if inside.sum() < 7:
        raise ModelError("too few sweep points within the fit span")
    coefficients = np.polyfit(offset[inside], current[inside], 5)
    a5, a4, a3, a2, a1, a0 = coefficients
    return Arm(float(a1), float(a3))


def oip3_dbm(arm, pout_per_volt_dbm, coupling):
    """Output power of one tone at the input intercept, from the power per volt of baseband."""
    baseband_ip3 = arm.input_ip3() / coupling
    return pout_per_volt_dbm + 20 * math.log10(baseband_ip3)


# Noise

def noise_dbchz(parts, carrier_dbm):
    """Sum of noise parts in W/Hz into the load, relative to the carrier power."""
    total = sum(parts.values())
    if total <= 0:
        raise ModelError("the noise parts sum to nothing")
    return 10 * math.log10(total / 1e-3) - carrier_dbm
