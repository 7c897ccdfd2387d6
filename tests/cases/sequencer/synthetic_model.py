"""Synthetic duty laws through the model's own curve and harmonic functions."""

from aitlo8 import model, trim

# Unit resistance of the triode bank at D = 0 and the ladder's span to D = 31 at each corner
UNIT_OHM = 19500.0
LADDER_SPANS = {"tt": 1.262, "slow": 1.270, "fast": 1.255}

# Slope of the law, the code expected nearest 43.65 %, and a second code with its duty:
# the weakest code at 100 MHz and code 0 at 800 MHz
LAWS = {
    ("tt", 100e6): (1.3, (1, 22), (0, 31), 41.26),
    ("slow", 100e6): (1.5, (3, 18), (0, 31), 37.65),
    ("fast", 100e6): (1.2, (0, 4), (0, 31), 42.09),
    ("tt", 800e6): (0.9, (21, 7), (31, 0), 47.32),
    ("slow", 800e6): (0.9, (28, 3), (31, 0), 45.16),
    ("fast", 800e6): (0.9, (17, 2), (31, 0), 48.33),
}

# Duty below which the pulse is lost at 800 MHz
FLOOR_800_PCT = 36.0

harmonic_power_dbc = model.harmonic_power_dbc


def unit_ohm(corner):
    ratio = LADDER_SPANS[corner] ** (1 / (trim.DAC_CODES - 1))
    return [UNIT_OHM * ratio ** dac for dac in range(trim.DAC_CODES)]


def law(corner, f_lo):
    """The law through the target code at 43.65 % and the second code at its duty."""
    slope, target, other, other_pct = LAWS[(corner, f_lo)]
    units = unit_ohm(corner)
    unit_law = model.DutyLaw(0.0, -1.0, slope, slope)
    target_r = unit_law.code_duty(units, trim.code(*target))
    other_r = unit_law.code_duty(units, trim.code(*other))
    scale = (trim.TARGET_PCT - other_pct) / (other_r - target_r)
    floor = FLOOR_800_PCT if f_lo == 800e6 else model.DutyLaw.floor
    return model.DutyLaw(trim.TARGET_PCT + scale * target_r, scale, slope, slope, floor)


def trim_curve(corner, f_lo):
    return model.curve(law(corner, f_lo), unit_ohm(corner))
