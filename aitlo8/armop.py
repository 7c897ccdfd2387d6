"""Mixer arm under a gate swing, from the operating-point deck's sweep."""

import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_wrdata

GATE_SWING_V = 0.24
ANGLES = 64


def fundamental(swing, current, amplitude=GATE_SWING_V, angles=ANGLES):
    """Fundamental of the current when the gate follows amplitude cos(theta).

    The swept current is read at midpoint angles of half a period, which is
    the full-period rectangle rule for an even waveform.
    """
    swing, current = np.asarray(swing, dtype=float), np.asarray(current, dtype=float)
    if swing.shape != current.shape or swing.size < 3:
        raise WaveformError("the sweep needs matching swing and current samples")
    if np.any(np.diff(swing) <= 0):
        raise WaveformError("the swing does not rise monotonically")
    if swing[0] > -amplitude or swing[-1] < amplitude:
        raise WaveformError(f"the sweep does not cover +-{amplitude} V")
    theta = (np.arange(angles) + 0.5) * np.pi / angles
    level = np.interp(amplitude * np.cos(theta), swing, current)
    return float(2 / angles * np.sum(level * np.cos(theta)))


def slope(swing, current):
    """Small-signal transconductance at zero swing."""
    swing, current = np.asarray(swing, dtype=float), np.asarray(current, dtype=float)
    return float(np.gradient(current, swing)[np.argmin(np.abs(swing))])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    swing, columns = read_wrdata(folder / "arm_sweep.txt", ["current"])
    current = columns["current"]
    figures = {
        "arm_fundamental_ma": 1e3 * fundamental(swing, current),
        "arm_gm_ms": 1e3 * slope(swing, current),
        "arm_trough_dc_ma": 1e3 * float(np.interp(-GATE_SWING_V, swing, current)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
