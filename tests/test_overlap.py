import pytest

from aitlo8 import benches, trim
from aitlo8.environment import BenchError


def duties(rows):
    return {trim.code(word, dac): value for (word, dac), value in rows.items()}


# Word 1 against word 0 at tt and 100 MHz on the array before the repair
APART = {(1, 30): 41.675, (1, 31): 41.597, (0, 0): 41.523}


def test_words_that_do_not_meet_give_a_negative_overlap():
    overlap, step = benches.pair_overlap(duties(APART), 1)
    assert overlap == pytest.approx(-0.074)
    assert step == pytest.approx(0.078)
    assert benches.least_overlap(duties(APART), [1])[0] == pytest.approx(-0.074 / 0.078)


def test_overlap_is_counted_in_steps_of_the_stronger_word():
    rows = {(5, 30): 43.30, (5, 31): 43.25, (4, 0): 43.45, (4, 1): 43.38}
    overlap, step = benches.pair_overlap(duties(rows), 5)
    assert overlap == pytest.approx(0.20)
    assert step == pytest.approx(0.05)
    assert benches.least_overlap(duties(rows), [5])[0] == pytest.approx(4.0)


@pytest.mark.parametrize("words", [(1, 2), (2, 1)])
def test_the_least_overlap_is_picked_in_either_order(words):
    rows = {(2, 30): 42.00, (2, 31): 41.95, (1, 0): 42.30,
            (1, 30): 41.675, (1, 31): 41.597, (0, 0): 41.723}
    steps, overlap, step, word = benches.least_overlap(duties(rows), words)
    assert word == 1
    assert overlap == pytest.approx(0.126)
    assert steps == pytest.approx(0.126 / 0.078)


def test_the_codes_probed_are_those_of_each_pair():
    assert benches.overlap_codes([1]) == sorted([trim.code(1, 30), trim.code(1, 31), trim.code(0, 0)])
    assert len(benches.overlap_codes([1, 2])) == 6


def test_a_word_that_rises_at_its_end_fails():
    rows = dict(APART)
    rows[1, 31] = 41.70
    with pytest.raises(BenchError, match="does not fall"):
        benches.pair_overlap(duties(rows), 1)


@pytest.mark.parametrize("lost", [(1, 30), (1, 31), (0, 0)])
def test_a_code_without_duty_fails(lost):
    rows = duties(APART)
    rows[trim.code(*lost)] = None
    with pytest.raises(BenchError, match="no valid duty"):
        benches.pair_overlap(rows, 1)
    del rows[trim.code(*lost)]
    with pytest.raises(BenchError, match="no valid duty"):
        benches.pair_overlap(rows, 1)


def test_no_word_fails():
    with pytest.raises(BenchError, match="no bank word"):
        benches.least_overlap(duties(APART), [])


def test_overlap_options():
    assert benches.overlap_options(["100"]).words == benches.OVERLAP_WORDS
    assert benches.overlap_options(["100", "--words", "1,2,31"]).words == (1, 2, 31)


@pytest.mark.parametrize("text", ["0", "32", "1,1", "a", "1,,2", "1.5"])
def test_bad_words_are_refused(text):
    with pytest.raises(SystemExit):
        benches.overlap_options(["100", "--words", text])
