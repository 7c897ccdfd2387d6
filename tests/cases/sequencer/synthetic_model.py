"""Synthetic trim curves with the model's interface."""

import math

WORDS = 32
DAC_CODES = 32
DEAD_BELOW_PCT = 40.0
TARGET_PCT = 43.65

# Filter pole over fLO for each LO band's filter code
POLES = {100e6: 1.7, 200e6: 1.55, 400e6: 1.95, 800e6: 1.8}

# Ladder span against the typical one, which moves each corner's overlap by a code or so
LADDER_SCALES = {"tt": 1.0, "slow": 1.04, "fast": 0.96}

# Duty of code 0, the target's bank word and DAC word, and the duty fall per DAC step there
LAWS = {
    ("tt", 100e6): (50.0, 1, 22, 0.050),
    ("tt", 200e6): (49.5, 6, 26, 0.046),
    ("tt", 400e6): (48.5, 12, 10, 0.054),
    ("tt", 800e6): (47.3, 21, 7, 0.060),
    ("slow", 100e6): (50.0, 3, 18, 0.046),
    ("slow", 200e6): (49.0, 9, 10, 0.046),
    ("slow", 400e6): (47.5, 19, 10, 0.053),
    ("slow", 800e6): (45.2, 28, 3, 0.084),
    ("fast", 100e6): (50.0, 0, 4, 0.054),
    ("fast", 200e6): (49.8, 4, 11, 0.050),
    ("fast", 400e6): (48.8, 10, 14, 0.054),
    ("fast", 800e6): (48.3, 17, 2, 0.065),
}


def word_steps(word):
    """DAC steps that one bank word is worth: 27 at the weakest word, 7 at the strongest."""
    return 27.0 - 20.0 * word / (WORDS - 1)


def position(corner, word, dac):
    """Distance from code 0 along the conductance axis, in typical DAC steps."""
    start = sum(word_steps(stronger) for stronger in range(word + 1, WORDS))
    return start + dac * LADDER_SCALES[corner]


def trim_curve(corner, f_lo):
    top, word, dac, fall = LAWS[(corner, f_lo)]
    span = top - TARGET_PCT
    rate = fall / LADDER_SCALES[corner] / span
    scale = span * math.exp(-rate * position(corner, word, dac))
    curve = []
    for trim_code in range(WORDS * DAC_CODES):
        bank, ladder = WORDS - 1 - trim_code // DAC_CODES, trim_code % DAC_CODES
        duty = top - scale * math.exp(rate * position(corner, bank, ladder))
        curve.append(duty if duty >= DEAD_BELOW_PCT else None)
    return curve


def harmonic_power_dbc(duty_pct, f_lo_hz):
    duty = duty_pct / 100.0
    pole = POLES[f_lo_hz]
    total = 0.0
    for order in (7, 9):
        amplitude = math.sin(order * math.pi * duty) / (order * math.sin(math.pi * duty))
        filter_gain = (1 + 1 / pole ** 2) / (1 + (order / pole) ** 2)
        total += amplitude ** 2 * filter_gain
    return 10 * math.log10(total)


def cut_points(curve):
    def duty(word, dac):
        return curve[DAC_CODES * (WORDS - 1 - word) + dac]

    cuts = []
    for word in range(WORDS):
        valid = [dac for dac in range(DAC_CODES) if duty(word, dac) is not None]
        last = max(valid, default=0)
        if word == 0 or duty(word - 1, 0) is None:
            cuts.append(last)
            continue
        above = [dac for dac in valid if duty(word, dac) > duty(word - 1, 0)]
        cuts.append(max(above, default=0))
    return cuts
