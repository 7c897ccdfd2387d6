"""Expected trim codes and the local duty law, the seed of every trim search."""

from .trim import Seed

# One row a corner and LO: corner, temperature in C (None for the corner's own),
# LO in MHz, bank word S, DAC word D expected nearest 43.65 %, duty fall per
# DAC step there in %, and the DAC steps that one bank word is worth there
SEEDS = [
    ("tt", None, 100, 2, 22, 0.105, 16.7),
    ("tt", None, 200, 6, 15, 0.092, 9.6),
    ("tt", None, 400, 12, 5, 0.099, 5.9),
    ("tt", None, 800, 24, 1, 0.057, 3.3),
    ("slow", None, 100, 3, 16, 0.09, 14),
    ("slow", None, 200, 7, 16, 0.08, 9),
    ("slow", None, 400, 14, 16, 0.07, 5),
    ("slow", None, 800, 31, 0, 0.06, 2.8),
    ("slow", 85, 800, 31, 0, 0.06, 2.8),
    ("fast", None, 100, 2, 16, 0.1, 17),
    ("fast", -20, 100, 2, 16, 0.1, 17),
    ("fast", None, 200, 5, 16, 0.08, 11),
    ("fast", None, 400, 10, 16, 0.07, 7),
    ("fast", None, 800, 20, 16, 0.06, 4),
]


def seed(corner, temperature, f_lo):
    """The row for this corner, temperature and LO; a row at the corner's own temperature otherwise."""
    megahertz = round(f_lo / 1e6)
    rows = {(row[0], row[1], row[2]): Seed(*row[3:]) for row in SEEDS}
    for key in ((corner, temperature, megahertz), (corner, None, megahertz)):
        if key in rows:
            return rows[key]
    raise KeyError(f"no expected trim code for corner {corner} at {temperature:g} C and {megahertz} MHz")
