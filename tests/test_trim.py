import pytest

from aitlo8 import trim


def law(scale, dead_below=None):
    """Duty of a code from a triode bank of (3 + S) units and 1.1 % DAC steps."""
    def duty(word, dac):
        resistance = 1.011 ** dac / (3 + word)
        value = 50.0 - scale * resistance
        if dead_below is not None and value < dead_below:
            return None
        return value
    return duty


class Probe:
    def __init__(self, duty):
        self.duty = duty
        self.codes = []

    def __call__(self, batch):
        self.codes += batch
        return {code: self.duty(*trim.split(code)) for code in batch}


def best_by_sweep(duty, target=trim.TARGET_PCT, limit=trim.STEP_LIMIT_PCT):
    rated = []
    for word in range(32):
        for dac in range(32):
            value = duty(word, dac)
            if value is None:
                continue
            neighbours = [duty(word, d) for d in (dac - 1, dac + 1) if 0 <= d < 32]
            if any(n is None for n in neighbours):
                continue
            if max(abs(n - value) for n in neighbours) <= limit:
                rated.append((abs(value - target), word, dac))
    return min(rated)


def test_code_and_split_round_trip():
    assert trim.code(31, 0) == 0
    assert trim.code(0, 31) == 1023
    assert trim.split(32 * 5 + 7) == (26, 7)
    for value in (0, 1, 31, 32, 500, 1023):
        assert trim.code(*trim.split(value)) == value
    with pytest.raises(ValueError):
        trim.split(1024)
    with pytest.raises(ValueError):
        trim.code(32, 0)


@pytest.mark.parametrize("scale, seed", [(40.0, 3), (40.0, 20), (25.0, 10), (25.0, 0), (60.0, 20)])
def test_search_lands_within_tolerance_with_a_valid_step(scale, seed):
    duty = law(scale)
    result = trim.Search(Probe(duty)).run(seed)
    assert abs(result.duty - trim.TARGET_PCT) <= trim.TOLERANCE_PCT
    assert result.step <= trim.STEP_LIMIT_PCT
    assert result.duty == pytest.approx(duty(result.word, result.dac))
    in_word = [abs(duty(result.word, dac) - trim.TARGET_PCT) for dac in range(32)]
    assert abs(result.duty - trim.TARGET_PCT) == pytest.approx(min(in_word), abs=1e-12)


def test_search_takes_the_nearest_over_words_when_the_first_misses_the_tolerance():
    duty = law(40.0)
    result = trim.Search(Probe(duty), tolerance=0.0).run(3)
    distance, _, _ = best_by_sweep(duty)
    assert abs(result.duty - trim.TARGET_PCT) == pytest.approx(distance, abs=1e-9)


def test_a_target_out_of_reach_returns_the_nearest_end_in_either_direction():
    assert trim.split(trim.Search(Probe(law(12.0))).run(10).code) == (0, 31)
    assert trim.split(trim.Search(Probe(law(400.0))).run(10).code) == (31, 0)


def test_search_probes_far_fewer_codes_than_a_sweep():
    probe = Probe(law(40.0))
    trim.Search(probe).run(5)
    assert len(set(probe.codes)) <= 12


def test_coarse_steps_are_rejected_for_a_finer_code_in_either_word_order():
    def duty(word, dac):
        base = law(40.0)(word, dac)
        # Word 9 is coarse, word 10 fine, and both bracket the target
        if word == 9:
            return 47.5 - 0.3 * dac
        if word == 10:
            return 44.2 - 0.03 * dac
        return base
    for seed in (9, 10):
        result = trim.Search(Probe(duty)).run(seed)
        assert result.step <= trim.STEP_LIMIT_PCT
        assert result.word == 10


def test_dead_codes_stop_the_walk_and_count_as_low():
    duty = law(40.0, dead_below=43.0)
    result = trim.Search(Probe(duty)).run(0)
    assert result.duty is not None
    assert abs(result.duty - trim.TARGET_PCT) < 0.1


def test_a_probe_that_drops_a_code_fails():
    def probe(batch):
        return {code: 45.0 for code in batch[1:]}
    with pytest.raises(trim.TrimError):
        trim.Search(probe).run(10)


def test_probe_budget_is_enforced():
    with pytest.raises(trim.TrimError):
        trim.Search(Probe(law(40.0)), budget=3).run(0)


def test_the_budget_ends_the_search_of_extra_words_but_keeps_the_codes_found():
    def duty(word, dac):
        # Every word brackets the target with coarse steps, so no step meets the limit
        return 47.0 + 0.2 * word - 0.3 * dac
    result = trim.Search(Probe(duty), budget=20).run(10)
    assert result.step > trim.STEP_LIMIT_PCT
    assert abs(result.duty - trim.TARGET_PCT) <= 0.15
