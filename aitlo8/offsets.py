"""Differential offset of each mixer cell's gate pair, separated from the baseband."""

import numpy as np

from .waveform import WaveformError


def period_means(time, values, period, count, first=0):
    """Mean of a waveform over each of count periods from period first on.

    The waveform is taken as piecewise linear between its samples and
    integrated exactly between the period boundaries, because a sum over
    the samples inside each period leaves a bias of the LO ripple times
    the share of a step that it misses at either end.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise WaveformError("the waveform is garbled: its time and values differ in length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise WaveformError("the waveform is garbled: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the waveform's time does not rise monotonically")
    boundaries = np.arange(first, first + count + 1) * period
    for number in range(first, first + count):
        begin, end = number * period, (number + 1) * period
        if begin < time[0] or end > time[-1] or np.count_nonzero((time > begin) & (time < end)) < 2:
            raise WaveformError(f"period {number} is not covered by the waveform")

    # Integrate from the first sample to each boundary
    areas = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, boundaries, side="right") - 1, 0, len(time) - 2)
    into = boundaries - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    integral = areas[index] + into * (values[index] + slope * into / 2)
    return np.diff(integral) / period


def gate_offset(time, differential, f_lo, f_bb, first, count, time_constant):
    """Offset of a gate pair's difference at t = 0, where the start removes it.

    The offset decays through the gate network with its time constant, so
    the fit takes that decay plus a baseband sine, by least squares on the
    means of count LO periods from period first on. The means remove the
    LO ripple. Over half a baseband period or more the offset and the sine
    are well apart, while a shorter span lets the sine's error pass into the
    offset many times over.
    """
    if count * f_bb < 0.5 * f_lo * (1 - 1e-9):
        raise WaveformError(f"{count} LO periods are less than half a baseband period")
    if not np.isfinite(time_constant) or time_constant <= 0:
        raise WaveformError(f"the gate network's time constant {time_constant} s is not a positive number")
    period = 1 / f_lo
    means = period_means(time, differential, period, count, first)
    centres = (np.arange(first, first + count) + 0.5) * period
    phase = 2 * np.pi * f_bb * centres
    basis = np.column_stack([np.exp(-centres / time_constant), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(solution[0])


def choke_excess(time, plus, minus, f_lo, last, count):
    """Common current by which the chokes start above their running mean, in A.

    The operating point holds the LO still, with the cells of t = 0 on for
    good, so each choke starts with their current, while the LO running
    gives the chokes the mean over the period. That difference decays with
    the chokes' L/R. It is read from a run of the same start: the two choke
    currents at t = 0 against their means over count LO periods ending at
    period last, where under 2 % of the start is left at 800 MHz and less
    at lower LOs. Only the common part is
    taken, because the difference of the two sides follows the baseband.
    """
    time = np.asarray(time, dtype=float)
    means = [float(np.mean(period_means(time, side, 1 / f_lo, count, last - count))) for side in (plus, minus)]
    return float((plus[0] + minus[0]) / 2 - (means[0] + means[1]) / 2)
