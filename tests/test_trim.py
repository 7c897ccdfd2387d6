import math

import pytest

from aitlo8 import trim

PERMANENT_UNITS = 3
DAC_RATIO = 1.011


def law(word, dac, slope, dead_below=None):
    """A duty law whose target sits exactly at (word, dac): a triode bank of (3 + S) units,
    1.1 % DAC steps and a slope of log delay against log resistance."""
    scale = 6.35 / (DAC_RATIO ** dac / (PERMANENT_UNITS + word)) ** slope

    def duty(s, d):
        value = 50.0 - scale * (DAC_RATIO ** d / (PERMANENT_UNITS + s)) ** slope
        if dead_below is not None and value < dead_below:
            return None
        return value
    return duty


def seed_for(word, dac, slope, fall_error=1.0, words_error=1.0):
    """The seed that a measured law would give at (word, dac), scaled by the errors given."""
    fall = 6.35 * slope * math.log(DAC_RATIO) * fall_error
    steps = math.log((PERMANENT_UNITS + word + 1) / (PERMANENT_UNITS + word)) / math.log(DAC_RATIO)
    return trim.Seed(word, dac, fall, steps * words_error)


# 100 MHz: deep triode, coarse steps, about 17 DAC steps a word
LOW_BAND = dict(word=2, dac=22, slope=1.3)
# 800 MHz: fine steps, three DAC steps a word
HIGH_BAND = dict(word=24, dac=9, slope=0.9)
CAPS = {"low": 8, "high": 5}


class Probe:
    def __init__(self, duty):
        self.duty = duty
        self.codes = []
        self.batches = 0

    def __call__(self, batch):
        self.batches += 1
        self.codes += batch
        return {code: self.duty(*trim.split(code)) for code in batch}


def step_of(duty, word, dac):
    neighbours = [duty(word, d) for d in (dac - 1, dac + 1) if 0 <= d < 32]
    if duty(word, dac) is None or any(n is None for n in neighbours):
        return None
    return max(abs(n - duty(word, dac)) for n in neighbours)


def nearest_good(duty, words=range(32), target=trim.TARGET_PCT, limit=trim.STEP_LIMIT_PCT):
    """Sweep of every code: the nearest to the target whose step meets the limit."""
    rated = []
    for word in words:
        for dac in range(32):
            step = step_of(duty, word, dac)
            if step is not None and step <= limit:
                rated.append((abs(duty(word, dac) - target), trim.code(word, dac), word, dac))
    return min(rated)


def check(duty, seed, cap):
    """Run a search and hold it to the rules: the cap, the step, and the nearest code of its word."""
    probe = Probe(duty)
    result = trim.Search(probe, cap).run(seed)
    print(f"seed ({seed.word}, {seed.dac}): code {result.code} at {result.duty:.4f} %, "
          f"step {result.step:.4f} %, {len(probe.codes)} probes in {probe.batches} batches")
    assert len(probe.codes) == len(set(probe.codes)) <= cap
    assert result.duty == pytest.approx(duty(result.word, result.dac))
    assert result.step == pytest.approx(step_of(duty, result.word, result.dac))
    assert result.step <= trim.STEP_LIMIT_PCT
    distance, _, _, _ = nearest_good(duty, words=[result.word])
    assert abs(result.duty - trim.TARGET_PCT) == pytest.approx(distance, abs=1e-12)
    if abs(result.duty - trim.TARGET_PCT) > trim.TOLERANCE_PCT:
        overall, _, _, _ = nearest_good(duty)
        assert abs(result.duty - trim.TARGET_PCT) == pytest.approx(overall, abs=1e-12)
    return result, probe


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


def test_a_seed_needs_a_valid_code_and_a_falling_law():
    with pytest.raises(ValueError):
        trim.Seed(2, 32, 0.09, 17)
    with pytest.raises(ValueError):
        trim.Seed(2, 22, -0.09, 17)
    with pytest.raises(ValueError):
        trim.Seed(2, 22, 0.09, 0)


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("shift", [0.0, 0.3, 0.5, 0.8])
def test_an_exact_seed_takes_three_or_four_probes(band, shift):
    place = LOW_BAND if band == "low" else HIGH_BAND
    # Move the target between two codes by a share of a step
    duty = law(place["word"], place["dac"] + shift, place["slope"])
    _, probe = check(duty, seed_for(place["word"], place["dac"], place["slope"]), CAPS[band])
    assert len(probe.codes) <= 4


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("offset", [-3, -2, 2, 3])
def test_a_seed_off_by_a_few_codes_keeps_the_cap(band, offset):
    place = LOW_BAND if band == "low" else HIGH_BAND
    duty = law(place["word"], place["dac"] + 0.4, place["slope"])
    check(duty, seed_for(place["word"], place["dac"] + offset, place["slope"], fall_error=1.3), CAPS[band])


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("offset", [-1, 1])
def test_a_seed_off_by_a_word_keeps_the_cap(band, offset):
    place = LOW_BAND if band == "low" else HIGH_BAND
    duty = law(place["word"], place["dac"] + 0.4, place["slope"])
    check(duty, seed_for(place["word"] + offset, place["dac"], place["slope"], words_error=0.8), CAPS[band])


@pytest.mark.parametrize("band", ["low", "high"])
@pytest.mark.parametrize("fall_error", [0.6, 1.6])
def test_a_wrong_fall_per_step_in_the_seed_keeps_the_cap(band, fall_error):
    place = LOW_BAND if band == "low" else HIGH_BAND
    duty = law(place["word"], place["dac"] + 0.6, place["slope"])
    check(duty, seed_for(place["word"], place["dac"] - 2, place["slope"], fall_error=fall_error), CAPS[band])


def test_a_target_near_the_end_of_a_word_is_found_across_the_word_boundary():
    duty = law(2, 30.7, 1.3)
    check(duty, seed_for(3, 12, 1.3), 8)


def test_dead_codes_count_as_low_and_a_code_beside_one_is_never_returned():
    place = HIGH_BAND
    # Every code below 43.64 % loses its pulse, so the code just past the target is dead
    dying = law(place["word"], place["dac"] + 0.5, place["slope"], dead_below=43.64)
    living = law(place["word"], place["dac"] + 0.5, place["slope"])

    def duty(word, dac):
        return (dying if word == place["word"] else living)(word, dac)
    result, probe = check(duty, seed_for(place["word"], place["dac"], place["slope"]), 8)
    assert all(duty(result.word, dac) is not None for dac in (result.dac - 1, result.dac, result.dac + 1))
    assert any(duty(*trim.split(code)) is None for code in probe.codes)


def test_a_seed_among_dead_codes_finds_the_live_ones():
    place = HIGH_BAND
    duty = law(place["word"], place["dac"], place["slope"], dead_below=43.0)
    _, probe = check(duty, seed_for(place["word"], place["dac"] + 16, place["slope"]), 5)
    assert duty(*trim.split(probe.codes[0])) is None


def test_a_dead_strongest_code_ends_the_walk_toward_weaker_words():
    # Word 9 and weaker words are dead; word 10's weakest code is still above the target
    def duty(word, dac):
        if word <= 9:
            return None
        return 44.0 + 0.3 * (word - 10) + 0.2 * (31 - dac) / 31

    probe = Probe(duty)
    result = trim.Search(probe, 8).run(trim.Seed(10, 25, 0.01, 30))
    assert (result.word, result.dac) == (10, 31)
    dead = [index for index, code in enumerate(probe.codes) if trim.split(code)[1] == 0 and duty(*trim.split(code)) is None]
    assert dead
    floor = trim.split(probe.codes[dead[0]])[0]
    assert all(trim.split(code)[0] > floor for code in probe.codes[dead[0] + 1:])


@pytest.mark.parametrize("coarse_first", [True, False])
def test_unequal_neighbours_reject_the_nearest_code_in_either_order(coarse_first):
    # Code D = 10 is nearest the target, but one of its two steps is 0.12 %
    steps = [0.04] * 31
    steps[9 if coarse_first else 10] = 0.12

    def duty(word, dac):
        if word != 20:
            return law(20, 10, 1.0)(word, dac)
        return 43.655 + sum(steps[:10]) - sum(steps[:dac])

    result, probe = check(duty, trim.Seed(20, 10, 0.05, 4), 5)
    assert result.dac == (11 if coarse_first else 9)
    assert len(probe.codes) <= 5


def test_a_word_without_a_fine_code_near_the_target_searches_the_overlapping_words():
    def duty(word, dac):
        # Word 9 steps coarsely past the target, word 10 finely and brackets it too
        if word == 9:
            return 47.5 - 0.3 * dac
        if word == 10:
            return 44.2 - 0.03 * dac
        return law(9, 12.8, 1.0)(word, dac)

    result, _ = check(duty, trim.Seed(9, 12, 0.3, 5.0), 8)
    assert result.word == 10


def test_a_target_out_of_reach_returns_the_end_code_in_either_direction():
    low = law(31, -10, 1.0)
    result, _ = check(low, seed_for(30, 2, 1.0), 5)
    assert (result.word, result.dac) == (31, 0)
    high = law(0, 45, 1.3)
    result, _ = check(high, seed_for(0, 28, 1.3), 8)
    assert (result.word, result.dac) == (0, 31)


@pytest.mark.parametrize("band", ["low", "high"])
def test_a_search_that_needs_more_than_its_cap_fails(band):
    place = LOW_BAND if band == "low" else HIGH_BAND
    duty = law(place["word"], place["dac"], place["slope"])
    seed = seed_for(place["word"] + 6, 5, place["slope"], fall_error=3.0, words_error=0.3)
    with pytest.raises(trim.TrimError, match="cap"):
        trim.Search(Probe(duty), CAPS[band]).run(seed)


def test_no_code_within_the_step_limit_fails_rather_than_guessing():
    def duty(word, dac):
        return 47.0 + 0.2 * word - 0.3 * dac
    with pytest.raises(trim.TrimError):
        trim.Search(Probe(duty), 8).run(trim.Seed(10, 17, 0.3, 1))


def test_a_probe_that_drops_a_code_fails():
    def probe(batch):
        return {code: 45.0 for code in batch[1:]}
    with pytest.raises(trim.TrimError):
        trim.Search(probe, 8).run(trim.Seed(10, 5, 0.1, 5))


def test_a_duty_that_rises_with_the_dac_word_fails():
    def duty(word, dac):
        return 43.0 + 0.1 * dac
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.Search(Probe(duty), 8).run(trim.Seed(10, 5, 0.1, 5))
