import numpy as np
import pytest

from aitlo8 import arm
from aitlo8.waveform import WaveformError


def modulated(trough, peak, periods=32, per_period=64, duty=0.4):
    """Arm current: on for a share of each LO period, its level following a cosine."""
    level = (peak + trough) / 2 + (peak - trough) / 2 * np.cos(2 * np.pi * np.arange(periods) / periods)
    on = (np.arange(per_period) < duty * per_period).astype(float)
    return (level[:, None] * on[None, :]).ravel()


def test_trough_and_mean_of_a_modulated_arm():
    samples = modulated(0.7e-3, 4.7e-3)
    assert arm.trough_current(samples, 64) == pytest.approx(0.7e-3, rel=0.02)
    assert arm.mean_on_current(samples, 64) == pytest.approx(2.7e-3, rel=0.01)


def test_an_arm_that_cuts_off_has_a_zero_trough():
    samples = modulated(-1.0e-3, 5.0e-3).clip(min=0)
    assert arm.trough_current(samples, 64) == 0.0


def test_partial_periods_and_dead_arms_fail():
    with pytest.raises(WaveformError):
        arm.trough_current(np.ones(100), 64)
    with pytest.raises(WaveformError):
        arm.mean_on_current(np.zeros(128), 64)


def test_a_ten_to_one_envelope_keeps_its_trough():
    samples = modulated(0.545e-3, 5.57e-3)
    assert arm.trough_current(samples, 64) == pytest.approx(0.545e-3, rel=0.02)
    assert arm.mean_on_current(samples, 64) == pytest.approx((0.545e-3 + 5.57e-3) / 2, rel=0.01)


def test_each_period_is_judged_against_its_own_peak_under_edge_spikes():
    samples = modulated(0.545e-3, 5.57e-3).reshape(32, 64)
    # Charge injection at each switch edge doubles the level for one sample
    samples[:, 0] *= 2
    samples[:, 25] = 2 * samples[:, 24]
    assert arm.trough_current(samples.ravel(), 64) == pytest.approx(0.545e-3, rel=0.02)
