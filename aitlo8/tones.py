"""Tone amplitudes read in exact FFT bins."""

import math

import numpy as np

from .waveform import WaveformError


def resample(time, values, start, length, points):
    """Sample a waveform uniformly over [start, start + length) by linear interpolation."""
    if points < 2:
        raise WaveformError("resample needs at least two points")
    if start < time[0] or start + length > time[-1]:
        raise WaveformError(
            f"window {start:.4g} s to {start + length:.4g} s lies outside the waveform "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    grid = start + length * np.arange(points) / points
    return np.interp(grid, time, values)


def amplitudes(samples):
    """Peak amplitude of every bin of one whole window (bin k is k / window)."""
    count = len(samples)
    spectrum = np.fft.rfft(samples) / count
    peaks = 2 * np.abs(spectrum)
    peaks[0] /= 2
    if count % 2 == 0:
        peaks[-1] /= 2
    return peaks


def tone(peaks, bin_index):
    """Amplitude in one bin; a bin outside the spectrum is an error."""
    if not 0 <= bin_index < len(peaks):
        raise WaveformError(f"bin {bin_index} lies outside a spectrum of {len(peaks)} bins")
    return float(peaks[bin_index])


def dbc(amplitude, carrier):
    """Ratio of two amplitudes in dB."""
    if carrier <= 0:
        raise WaveformError("the carrier amplitude is zero")
    if amplitude <= 0:
        return -400.0
    return 20 * math.log10(amplitude / carrier)


def dbm(amplitude, load_ohm):
    """Power of a sine of this peak voltage into a load, in dBm."""
    if amplitude <= 0:
        raise WaveformError("the tone amplitude is zero")
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohm) / 1e-3)
