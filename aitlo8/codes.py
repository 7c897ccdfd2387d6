"""Expected trim codes and the local duty law, the seed of every trim search."""

from .trim import Seed

# One row a corner and LO: corner, temperature in C (None for the corner's own),
# LO in MHz, bank word S, DAC word D expected nearest 43.65 %, duty fall per
# DAC step there in %, and the DAC steps that one bank word is worth there
SEEDS = [
    # Codes found by the searches of CI's conditions on the 100 um by 0.2 um gm device
    ("tt", None, 100, 2, 18, 0.054, 17),
    ("tt", None, 200, 6, 12, 0.055, 13),
    # tt at 400 MHz: the answer S 13, D 25 moved to the same duty in the next word, eight DAC steps a
    # word, so the eight mismatch samples, which spread over about ten DAC steps either way, stay in one word
    ("tt", None, 400, 12, 17, 0.062, 8),
    ("tt", None, 800, 20, 7, 0.071, 6),
    ("slow", None, 100, 4, 3, 0.057, 9),
    ("slow", None, 200, 12, 21, 0.054, 5),
    ("slow", None, 400, 22, 29, 0.063, 5),
    ("slow", None, 800, 28, 4, 0.082, 4),
    ("slow", 85, 400, 17, 13, 0.043, 5),
    ("slow", 85, 800, 27, 11, 0.056, 8),
    ("fast", None, 100, 1, 27, 0.059, 30),
    ("fast", -20, 100, 1, 13, 0.055, 30),
    ("fast", None, 200, 4, 13, 0.057, 15),
    ("fast", None, 400, 9, 20, 0.06, 14),
    ("fast", None, 800, 15, 11, 0.063, 10),
    ("fast", -20, 800, 16, 12, 0.08, 8),

    # Crossed conditions outside CI: the codes that the searches of make crossed found on the 100 um by
    # 0.2 um gm device (crossed record, Whole circuit on the final design), with the step they read
    ("slow", 85, 100, 3, 21, 0.044, 26),
    ("slow_bcs", None, 100, 2, 3, 0.05, 20),
    ("slow_bcs", None, 800, 22, 2, 0.073, 5),
    ("fast_wcs", None, 100, 2, 6, 0.06, 25),
    ("fast_wcs", None, 800, 19, 7, 0.08, 7),
    ("fast_low", None, 100, 1, 29, 0.054, 30),
    ("fast_low", None, 800, 19, 26, 0.06, 7),
    ("slow", 85, 200, 8, 4, 0.047, 9),
    ("fast", -20, 200, 5, 22, 0.063, 16),
    ("fast", -20, 400, 10, 20, 0.07, 12),
    ("fast_low", None, 200, 4, 8, 0.048, 15),
    ("fast_low", None, 400, 10, 17, 0.05, 12),
    ("slow_bcs", None, 200, 9, 31, 0.058, 8),
    ("slow_bcs", None, 400, 17, 30, 0.061, 5),
    ("fast_wcs", None, 200, 7, 26, 0.063, 13),
    ("fast_wcs", None, 400, 13, 25, 0.068, 10),
]


def seed(corner, temperature, f_lo):
    """The row for this corner, temperature and LO; a row at the corner's own temperature otherwise."""
    megahertz = round(f_lo / 1e6)
    rows = {(row[0], row[1], row[2]): Seed(*row[3:]) for row in SEEDS}
    for key in ((corner, temperature, megahertz), (corner, None, megahertz)):
        if key in rows:
            return rows[key]
    at = "its own temperature" if temperature is None else f"{temperature:g} C"
    raise KeyError(f"no expected trim code for corner {corner} at {at} and {megahertz} MHz")
