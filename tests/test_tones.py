import math

import numpy as np
import pytest

from aitlo8 import spectrum, tones
from aitlo8.waveform import WaveformError


def window(components, points=4096):
    """One baseband period sampled uniformly; components map bin to (amplitude, phase)."""
    phase = 2 * math.pi * np.arange(points) / points
    return sum(amplitude * np.cos(index * phase + offset) for index, (amplitude, offset) in components.items())


def test_tone_amplitude_is_peak_volts():
    peaks = tones.amplitudes(window({33: (0.3, 0.4), 31: (0.003, 1.0)}))
    assert tones.tone(peaks, 33) == pytest.approx(0.3, rel=1e-9)
    assert tones.tone(peaks, 31) == pytest.approx(0.003, rel=1e-9)
    assert tones.tone(peaks, 32) == pytest.approx(0.0, abs=1e-12)


def test_power_of_a_316_mv_tone_into_100_ohm_is_minus_3_dbm():
    assert tones.dbm(math.sqrt(2 * 100 * 0.5e-3), 100) == pytest.approx(-3.0103, abs=1e-3)
    assert tones.dbm(math.sqrt(2 * 100 * 1e-3), 100) == pytest.approx(0.0, abs=1e-9)


def test_transmitter_figures_read_exact_bins():
    peaks = tones.amplitudes(window({
        33: (0.4, 0.0), 31: (0.004, 0.0), 32: (0.0004, 0.0),
        95: (0.002, 0.0), 97: (0.001, 0.0), 223: (0.004, 0.0), 289: (0.0008, 0.0)}))
    found = spectrum.figures(peaks, 32)
    assert found["pout_dbm"] == pytest.approx(tones.dbm(0.4, 100), abs=1e-9)
    assert found["image_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert found["lo_leak_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(0.002 / 0.4), abs=1e-6)
    assert found["hd7_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert found["hd9_dbc"] == pytest.approx(20 * math.log10(0.0008 / 0.4), abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(0.004, 0.001), (0.001, 0.004)])
def test_harmonic_takes_the_larger_tone_in_either_order(lower, upper):
    peaks = tones.amplitudes(window({33: (0.4, 0.0), 223: (lower, 0.0), 225: (upper, 0.0)}))
    assert spectrum.harmonic_dbc(peaks, 7, 32) == pytest.approx(-40.0, abs=1e-6)


def test_wanted_tone_is_above_the_lo_not_below():
    peaks = tones.amplitudes(window({31: (0.4, 0.0), 33: (0.004, 0.0)}))
    found = spectrum.figures(peaks, 32)
    assert found["image_dbc"] == pytest.approx(40.0, abs=1e-6)


def test_resample_recovers_a_ramp_and_refuses_a_short_waveform():
    time = np.linspace(0, 1e-6, 1001)
    samples = tones.resample(time, 2 * time, 0.2e-6, 0.5e-6, 5)
    assert samples == pytest.approx(2 * (0.2e-6 + 0.1e-6 * np.arange(5)))
    with pytest.raises(WaveformError):
        tones.resample(time, time, 0.8e-6, 0.5e-6, 8)


def test_zero_carrier_and_bin_outside_fail():
    peaks = tones.amplitudes(window({33: (0.0, 0.0)}, points=512))
    with pytest.raises(WaveformError):
        spectrum.figures(peaks, 32)
    with pytest.raises(WaveformError):
        tones.tone(peaks, 400)
