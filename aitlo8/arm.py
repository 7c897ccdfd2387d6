"""Mixer arm current: its mean while on, and its envelope over the baseband period."""

import numpy as np

from .waveform import WaveformError

# Share of a period's own peak above which a sample counts as on
ON_SHARE = 0.1


def on_pulses(samples, per_period):
    """Median current of the on-part of every LO period of a uniformly sampled window.

    Each period is judged against its own peak, because the baseband moves
    the arm's level by up to 10:1 over the window.
    """
    if per_period < 4 or len(samples) % per_period:
        raise WaveformError("the window must hold whole LO periods of at least four samples")
    if float(np.max(samples)) <= 0:
        raise WaveformError("the arm never conducts")
    medians = []
    for period in samples.reshape(-1, per_period):
        peak = float(np.max(period))
        on = period[period > ON_SHARE * peak] if peak > 0 else period[:0]
        medians.append(float(np.median(on)) if len(on) else 0.0)
    return np.array(medians)


def mean_on_current(samples, per_period):
    """Mean of the on-current over the window."""
    return float(np.mean(on_pulses(samples, per_period)))


def trough_current(samples, per_period):
    """Least on-current over the window, which is zero where the arm cuts off."""
    return float(np.min(on_pulses(samples, per_period)))
