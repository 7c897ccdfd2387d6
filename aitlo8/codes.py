"""Expected trim codes and the local duty law, the seed of every trim search."""

from .trim import Seed

# One row a corner and LO: corner, temperature in C (None for the corner's own),
# LO in MHz, bank word S, DAC word D expected nearest 43.65 %, duty fall per
# DAC step there in %, and the DAC steps that one bank word is worth there
SEEDS = [
    # Codes found by searches of CI's conditions on the array with four and a half permanent units
    ("tt", None, 100, 2, 24, 0.077, 17),
    ("tt", None, 200, 6, 18, 0.08, 12),
    # tt at 400 MHz: about eight DAC steps a word, so the eight mismatch samples, which spread over about ten
    # DAC steps either way, stay in one word
    ("tt", None, 400, 12, 15, 0.064, 8),
    ("tt", None, 800, 20, 11, 0.074, 7),
    ("slow", None, 100, 4, 10, 0.054, 15),
    ("slow", None, 200, 12, 23, 0.077, 5),
    ("slow", None, 400, 22, 28, 0.083, 5),
    ("slow", None, 800, 28, 7, 0.083, 5),
    ("slow", 85, 400, 17, 17, 0.063, 5),
    ("slow", 85, 800, 27, 14, 0.06, 8),
    ("fast", None, 100, 0, 8, 0.058, 24),
    ("fast", -20, 100, 1, 23, 0.078, 27),
    ("fast", None, 200, 4, 19, 0.084, 14),
    ("fast", None, 400, 9, 23, 0.084, 13),
    ("fast", None, 800, 15, 15, 0.073, 11),
    # ff, 1.32 V, -20 C at 800 MHz: the upper taps step by 0.11 % there, so the answer lies on the lower
    # taps of word 15 and not in word 16 or 17, where the target falls between upper taps
    ("fast", -20, 800, 15, 11, 0.084, 8),

    # Crossed conditions outside CI: the codes that the searches of make crossed found on the same array
    # (crossed record, Trim searches), with the step they read
    ("slow", 85, 100, 3, 25, 0.063, 24),
    ("slow_bcs", None, 100, 2, 13, 0.049, 18),
    ("slow_bcs", None, 800, 22, 6, 0.071, 5),
    ("fast_wcs", None, 100, 2, 15, 0.058, 23),
    ("fast_wcs", None, 800, 19, 10, 0.084, 7),
    ("fast_low", None, 100, 0, 9, 0.05, 26),
    ("fast_low", None, 800, 19, 26, 0.082, 7),
    ("slow", 85, 200, 8, 11, 0.046, 9),
    ("fast", -20, 200, 5, 26, 0.086, 15),
    ("fast", -20, 400, 10, 22, 0.091, 12),
    ("fast_low", None, 200, 4, 17, 0.07, 14),
    ("fast_low", None, 400, 10, 21, 0.072, 12),
    ("slow_bcs", None, 200, 8, 20, 0.07, 8),
    ("slow_bcs", None, 400, 17, 29, 0.076, 5),
    ("fast_wcs", None, 200, 7, 26, 0.086, 12),
    ("fast_wcs", None, 400, 13, 26, 0.089, 10),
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
