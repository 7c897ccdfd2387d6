"""Expected trim codes and the local duty law, the seed of every trim search."""

from .trim import Seed

# One row a corner and LO: corner, temperature in C (None for the corner's own),
# LO in MHz, bank word S, DAC word D expected nearest 43.65 %, duty fall per
# DAC step there in %, and the DAC steps that one bank word is worth there
SEEDS = [
    ("tt", None, 100, 1, 22, 0.05, 27),
    ("tt", None, 200, 6, 26, 0.046, 16),
    ("tt", None, 400, 12, 10, 0.054, 12),
    ("tt", None, 800, 21, 7, 0.06, 10),
    ("slow", None, 100, 3, 18, 0.046, 19),
    ("slow", None, 200, 9, 10, 0.046, 11),
    ("slow", None, 400, 19, 10, 0.053, 6),
    ("slow", None, 800, 28, 3, 0.084, 7),
    ("slow", 85, 200, 11, 20, 0.042, 11),
    ("slow", 85, 400, 24, 25, 0.046, 7),
    ("slow", 85, 800, 31, 0, 0.089, 7),
    ("fast", None, 100, 0, 4, 0.054, 28),
    ("fast", -20, 100, 0, 31, 0.049, 28),
    ("fast", None, 200, 4, 11, 0.05, 17),
    ("fast", None, 400, 10, 14, 0.054, 13),
    ("fast", None, 800, 17, 2, 0.065, 8),
    ("fast", -20, 200, 3, 28, 0.05, 21),
    ("fast", -20, 400, 7, 16, 0.054, 16),
    ("fast", -20, 800, 15, 30, 0.055, 5),
    ("slow_bcs", None, 100, 3, 18, 0.046, 19),
    ("slow_bcs", None, 200, 9, 10, 0.046, 11),
    ("slow_bcs", None, 400, 19, 12, 0.052, 6),
    ("slow_bcs", None, 800, 28, 3, 0.084, 7),
    ("fast_wcs", None, 100, 0, 4, 0.054, 28),
    ("fast_wcs", None, 200, 4, 11, 0.05, 17),
    ("fast_wcs", None, 400, 10, 16, 0.053, 13),
    ("fast_wcs", None, 800, 17, 2, 0.065, 8),
    ("fast_low", None, 100, 1, 6, 0.053, 34),
    ("fast_low", None, 200, 7, 28, 0.047, 14),
    ("fast_low", None, 400, 14, 14, 0.052, 10),
    ("fast_low", None, 800, 25, 12, 0.061, 9),
]


def seed(corner, temperature, f_lo):
    """The row for this corner, temperature and LO; a row at the corner's own temperature otherwise."""
    megahertz = round(f_lo / 1e6)
    rows = {(row[0], row[1], row[2]): Seed(*row[3:]) for row in SEEDS}
    for key in ((corner, temperature, megahertz), (corner, None, megahertz)):
        if key in rows:
            return rows[key]
    raise KeyError(f"no expected trim code for corner {corner} at {temperature:g} C and {megahertz} MHz")
