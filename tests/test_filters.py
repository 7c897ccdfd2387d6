import math

import pytest

from aitlo8 import decks, filters

STEPS = (0.5, 1.0, 2.0, 4.0, 8.0)


def additive(base=1.0, steps=STEPS):
    return {code: base + sum(step for step, bit in zip(steps, decks.bits(code)) if bit) for code in range(32)}


def test_bank_law_recovers_base_and_bit_weights():
    bank, misfit = filters.fit_bank(additive(1.2, (0.57, 1.14, 2.43, 5.02, 10.19)))
    print(f"base {bank.base_pf:.4f} pF, bits {bank.steps_pf}, misfit {misfit:.2e}")
    assert bank.base_pf == pytest.approx(1.2, abs=1e-9)
    assert bank.steps_pf == pytest.approx((0.57, 1.14, 2.43, 5.02, 10.19), abs=1e-9)
    assert bank.capacitance_pf(28) == pytest.approx(1.2 + 2.43 + 5.02 + 10.19)


def test_bank_law_rejects_a_code_that_does_not_add_up():
    measured = additive()
    measured[19] += 0.1
    with pytest.raises(filters.FilterError, match="misses a code"):
        filters.fit_bank(measured)


def test_bank_law_needs_every_code_and_positive_values():
    measured = additive()
    del measured[7]
    with pytest.raises(filters.FilterError, match="all 32 codes"):
        filters.fit_bank(measured)
    measured = additive()
    measured[0] = -1.0
    with pytest.raises(filters.FilterError, match="positive"):
        filters.fit_bank(measured)


def test_pole_ratio_of_ten_picofarads_at_200_mhz():
    bank = filters.Bank(10.0, (1.0,) * 5)
    ratio = bank.pole_ratio(0, 200e6)
    print(f"10 pF with 50 Ohm at 200 MHz: pole at {ratio:.4f} fLO")
    assert ratio == pytest.approx(1 / (2 * math.pi * 50 * 10e-12 * 200e6), rel=1e-12)
    assert ratio == pytest.approx(1.5915, abs=1e-4)
    assert bank.pole_ratio(3, 200e6) == pytest.approx(ratio * 10 / 12)


def test_interpolation_runs_in_log_frequency():
    points = [(100e6, 1.0), (800e6, 4.0)]
    assert filters.interpolate(points, 200e6) == pytest.approx(2.0)
    assert filters.interpolate(points, 400e6) == pytest.approx(3.0)
    with pytest.raises(filters.FilterError, match="outside"):
        filters.interpolate(points, 900e6)


def test_rule_keeps_the_bench_codes_at_their_los():
    for f_lo, expected in decks.FILTER_CODES.items():
        found = filters.code(f_lo)
        print(f"{f_lo / 1e6:g} MHz: code {found}, bench code {expected}")
        assert found == expected


def test_rule_falls_with_the_lo_and_stays_in_the_band():
    previous = 32
    for megahertz in range(100, 801, 5):
        found = filters.code(megahertz * 1e6)
        assert found <= previous
        previous = found
    for outside in (99e6, 801e6):
        with pytest.raises(filters.FilterError, match="outside the band"):
            filters.code(outside)


def test_rule_aims_near_the_target_between_bench_los():
    bank = filters.read_banks()["tt"]
    for megahertz in (150, 300, 600):
        f_lo = megahertz * 1e6
        found = filters.code(f_lo)
        target = filters.target_ratio(f_lo, bank)
        print(f"{megahertz} MHz: code {found}, pole {bank.pole_ratio(found, f_lo):.3f} fLO, target {target:.3f}")
        others = [abs(math.log(bank.pole_ratio(code, f_lo) / target)) for code in range(32) if code != found]
        assert abs(math.log(bank.pole_ratio(found, f_lo) / target)) <= min(others)


def test_missing_or_garbled_bank_law_fails(tmp_path):
    with pytest.raises(filters.FilterError, match="no bank law"):
        filters.read_banks(tmp_path / "absent.csv")
    garbled = tmp_path / "bank.csv"
    header = ",".join(filters.BANK_FIELDS)
    garbled.write_text(f"# test\n{header}\ntt,1.0,0.5,1,2,4,eight,0\nslow,1,1,1,1,1,1,0\nfast,1,1,1,1,1,1,0\n")
    with pytest.raises(filters.FilterError, match="not a number"):
        filters.read_banks(garbled)
    garbled.write_text(f"{header}\ntt,1.0,0.5,1,2,4,8,0\n")
    with pytest.raises(filters.FilterError, match="corners"):
        filters.read_banks(garbled)
