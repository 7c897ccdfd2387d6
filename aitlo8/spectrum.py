"""Transmitter figures from the output spectrum.

The window is one baseband period, so bin k lies at k * fbb and the LO sits
in bin ratio = fLO / fbb. The wanted tone is fLO + fbb and the image fLO - fbb.
"""

from .tones import dbc, dbm, tone


def harmonic_dbc(peaks, order, ratio):
    """The larger of the two tones at order * fLO -/+ fbb, against the wanted tone."""
    wanted = tone(peaks, ratio + 1)
    lower = tone(peaks, order * ratio - 1)
    upper = tone(peaks, order * ratio + 1)
    return dbc(max(lower, upper), wanted)


def figures(peaks, ratio, load_ohm=100.0, orders=(3, 5, 7, 9)):
    """Wanted power, image, LO leakage and harmonics of a differential output spectrum."""
    wanted = tone(peaks, ratio + 1)
    result = {
        "pout_dbm": dbm(wanted, load_ohm),
        "image_dbc": dbc(tone(peaks, ratio - 1), wanted),
        "lo_leak_dbc": dbc(tone(peaks, ratio), wanted),
    }
    for order in orders:
        result[f"hd{order}_dbc"] = harmonic_dbc(peaks, order, ratio)
    return result
