"""Waveform files written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, garbled or too short for the measurement."""


def read_wrdata(path, names):
    """Return the time axis and one array per name from a wrdata file.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns, and every time column must equal the first.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)} for {', '.join(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: a field is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise monotonically")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
