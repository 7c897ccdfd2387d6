"""Differential offset of each mixer cell's gate pair, separated from the baseband."""

import numpy as np

from .waveform import WaveformError


def period_means(time, values, period, count):
    """Mean of a waveform over each of the first count periods, by the trapezoid rule."""
    means = []
    for number in range(count):
        begin, end = number * period, (number + 1) * period
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 3 or end > time[-1]:
            raise WaveformError(f"period {number} is not covered by the waveform")
        means.append(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def gate_offset(time, differential, f_lo, f_bb, skip=1, count=16):
    """Offset of a gate pair's difference: a least-squares fit of offset plus a baseband sine.

    The LO-period means remove the LO ripple, and the first periods are
    skipped while the divider starts.
    """
    period = 1 / f_lo
    means = period_means(time, differential, period, count)[skip:]
    centres = (np.arange(skip, count) + 0.5) * period
    phase = 2 * np.pi * f_bb * centres
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(solution[0])
