"""Duty cycle of an LO phase, read from its mixer arm current."""

import numpy as np

from .waveform import WaveformError


class PulseError(WaveformError):
    """A phase lost its pulse: no switching, or not one rise and one fall a period."""


def crossings(time, values, level):
    """Interpolated times of rising and falling crossings through a level."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rises if v1 > v0 else falls).append(moment)
    return np.array(rises), np.array(falls)


def phase_duty(time, current, start, period, cycles):
    """Share of each LO period in which the arm current exceeds half its on-value.

    The on-value is the median of the samples above the midpoint of the
    window's range. Every period of the window must hold exactly one rise and
    one fall through the threshold, or the phase has no valid duty.
    """
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    window = current[inside]
    low, high = float(window.min()), float(window.max())
    if high <= 0 or high - low < 0.5 * abs(high):
        raise PulseError("the arm current does not switch")
    on_value = float(np.median(window[window > (low + high) / 2]))
    threshold = on_value / 2
    rises, falls = crossings(time, current, threshold)

    high_time = 0.0
    for number in range(cycles):
        begin = start + number * period
        end = begin + period
        rise = rises[(rises >= begin) & (rises < end)]
        fall = falls[(falls >= begin) & (falls < end)]
        if len(rise) != 1 or len(fall) != 1:
            raise PulseError(
                f"period {number} holds {len(rise)} rises and {len(fall)} falls, not one of each")
        if fall[0] > rise[0]:
            high_time += fall[0] - rise[0]
        else:
            high_time += period - (rise[0] - fall[0])
    return 100.0 * high_time / (cycles * period)


def code_duty(time, currents, start, period, cycles):
    """Mean duty of the eight phases, in percent, and each phase's duty."""
    phases = [phase_duty(time, current, start, period, cycles) for current in currents]
    return float(np.mean(phases)), phases
