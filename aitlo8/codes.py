"""Expected trim codes, the seed of every trim search."""

from . import trim

# Bank word S expected to bracket 43.65 % at each corner and LO
EXPECTED_WORD = {
    ("tt", 100e6): 2, ("tt", 200e6): 6, ("tt", 400e6): 12, ("tt", 800e6): 24,
    ("slow", 100e6): 3, ("slow", 200e6): 7, ("slow", 400e6): 14, ("slow", 800e6): 31,
    ("fast", 100e6): 2, ("fast", 200e6): 5, ("fast", 400e6): 10, ("fast", 800e6): 20,
}


def expected_word(corner, f_lo):
    try:
        return EXPECTED_WORD[(corner, f_lo)]
    except KeyError:
        raise KeyError(f"no expected trim code for corner {corner} at {f_lo / 1e6:g} MHz") from None


def expected_code(corner, f_lo):
    return trim.code(expected_word(corner, f_lo), 0)
