import numpy as np
import pytest

from aitlo8 import duty
from aitlo8.waveform import WaveformError

PERIOD = 1.25e-9


def pulses(duties, delay=0.3e-9, on=2.7e-3, points=400, edge=20e-12, drop=None):
    """Arm current of several LO periods with the given duty in each, trapezoidal edges."""
    time = np.linspace(0, PERIOD * (len(duties) + 1), points * (len(duties) + 1) + 1)
    current = np.zeros_like(time)
    for number, share in enumerate(duties + [duties[-1]]):
        if number == drop:
            continue
        rise = delay + number * PERIOD
        fall = rise + share * PERIOD
        current += on * np.clip(np.minimum((time - rise + edge / 2) / edge, (fall + edge / 2 - time) / edge), 0, 1)
    return time, current


def test_duty_of_a_known_pulse():
    time, current = pulses([0.4365] * 4)
    assert duty.phase_duty(time, current, 0.1e-9, PERIOD, 3) == pytest.approx(43.65, abs=0.02)


def test_duty_is_high_time_not_low_time():
    time, current = pulses([0.30] * 4)
    assert duty.phase_duty(time, current, 0.1e-9, PERIOD, 3) == pytest.approx(30.0, abs=0.05)


def test_threshold_is_half_the_on_value_not_half_the_swing():
    time, current = pulses([0.4365] * 4, edge=200e-12)
    shifted = current + 1.0e-3 * (current > 0)
    assert duty.phase_duty(time, current, 0.1e-9, PERIOD, 3) == pytest.approx(43.65, abs=0.05)
    assert duty.phase_duty(time, shifted, 0.1e-9, PERIOD, 3) > 43.65 + 0.5


def test_missing_pulse_fails():
    time, current = pulses([0.4365] * 4, drop=2)
    with pytest.raises(duty.PulseError):
        duty.phase_duty(time, current, 0.1e-9, PERIOD, 3)


def test_flat_current_fails():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(duty.PulseError):
        duty.phase_duty(time, np.full_like(time, 1e-3), 0.1e-9, PERIOD, 3)


def test_window_outside_waveform_fails():
    time, current = pulses([0.4365] * 2)
    with pytest.raises(WaveformError):
        duty.phase_duty(time, current, 0.1e-9, PERIOD, 5)


def test_code_duty_is_the_mean_of_the_phases_in_either_order():
    time, first = pulses([0.43] * 4)
    _, second = pulses([0.44] * 4)
    mean, phases = duty.code_duty(time, [first, second], 0.1e-9, PERIOD, 3)
    assert mean == pytest.approx(43.5, abs=0.03)
    swapped, _ = duty.code_duty(time, [second, first], 0.1e-9, PERIOD, 3)
    assert swapped == pytest.approx(mean, abs=1e-12)
    assert phases[0] < phases[1]
