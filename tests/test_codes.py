import pytest

from aitlo8 import codes, trim


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("f_lo", [100e6, 200e6, 400e6, 800e6])
def test_every_corner_and_lo_has_a_seed(corner, f_lo):
    assert isinstance(codes.seed(corner, 27.0, f_lo), trim.Seed)


def test_a_row_at_a_crossed_temperature_overrides_the_corner_row():
    rows = {(row[0], row[1], row[2]): row for row in codes.SEEDS}
    assert ("slow", 85, 800) in rows and ("fast", -20, 100) in rows
    assert codes.seed("slow", 85.0, 800e6) == trim.Seed(*rows[("slow", 85, 800)][3:])
    assert codes.seed("slow", -20.0, 800e6) == trim.Seed(*rows[("slow", None, 800)][3:])


def test_every_row_is_unique():
    keys = [(row[0], row[1], row[2]) for row in codes.SEEDS]
    assert len(keys) == len(set(keys))


def test_an_unknown_corner_or_lo_fails():
    with pytest.raises(KeyError):
        codes.seed("nokit", 27.0, 400e6)
    with pytest.raises(KeyError):
        codes.seed("tt", 27.0, 300e6)


def test_missing_seed_names_the_corner():
    with pytest.raises(KeyError, match="nocorner at its own temperature and 100 MHz"):
        codes.seed("nocorner", None, 100e6)
    with pytest.raises(KeyError, match="at 40 C"):
        codes.seed("nocorner", 40, 100e6)
