"""Mixer arm current: its mean while on, and its envelope over the baseband period."""

import numpy as np

from .waveform import WaveformError


def on_pulses(samples, per_period):
    """Median current of the on-part of every LO period of a uniformly sampled window."""
    if per_period < 4 or len(samples) % per_period:
        raise WaveformError("the window must hold whole LO periods of at least four samples")
    peak = float(np.max(samples))
    if peak <= 0:
        raise WaveformError("the arm never conducts")
    periods = samples.reshape(-1, per_period)
    medians = []
    for period in periods:
        on = period[period > 0.1 * peak]
        medians.append(float(np.median(on)) if len(on) else 0.0)
    return np.array(medians)


def mean_on_current(samples, per_period):
    """Mean of the on-current over the window."""
    return float(np.mean(on_pulses(samples, per_period)))


def trough_current(samples, per_period):
    """Least on-current over the window, which is zero where the arm cuts off."""
    return float(np.min(on_pulses(samples, per_period)))
