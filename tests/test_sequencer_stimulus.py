import math
from pathlib import Path

import numpy as np
import pytest

from aitlo8 import model
from tb import cut_points, run, stimulus

SYNTHETIC = Path(__file__).parent / "cases" / "sequencer" / "synthetic_model.py"

DAC_FALL = 0.05


def staircase(cut=9, dead_words=0):
    """Duty falls DAC_FALL a DAC step, and each weaker word starts cut + 0.5 steps lower, so every word
    above word 0 has the given cut. Words below dead_words lose their pulse."""
    word_drop = DAC_FALL * (cut + 0.5)
    curve = []
    for trim_code in range(stimulus.CODES):
        word, dac = stimulus.split(trim_code)
        duty = 50.0 - word_drop * (31 - word) - DAC_FALL * dac
        curve.append(None if word < dead_words else duty)
    return curve


class FakeModel:
    """Curves by corner and LO, and a parabola of power around 43.65 %."""

    def __init__(self, curves):
        self.curves = curves

    def trim_curve(self, corner, f_lo):
        return self.curves[(corner, f_lo)]

    def harmonic_power_dbc(self, duty_pct, f_lo_hz):
        return -41.0 + 6.0 * (duty_pct - 43.65) ** 2


def model_of(curves_by_corner):
    return FakeModel({(corner, f_lo): curve for corner, curve in curves_by_corner.items()
                      for f_lo in stimulus.LOS})


# Codes

def test_code_and_split_follow_the_trim_code_definition():
    assert stimulus.code(31, 0) == 0
    assert stimulus.code(0, 31) == 1023
    assert stimulus.code(30, 5) == 37
    assert stimulus.split(37) == (30, 5)
    with pytest.raises(stimulus.StimulusError):
        stimulus.code(32, 0)
    with pytest.raises(stimulus.StimulusError):
        stimulus.split(1024)


# Cut table

def test_a_known_staircase_gives_its_cut_points():
    curve = staircase(cut=9)
    cuts = model.cut_points(curve)
    assert cuts[0] == 31
    assert cuts[1:] == [9] * 31


def test_the_committed_table_is_the_sequencers(tmp_path):
    table = stimulus.committed_table()
    assert table[0] == 31 and len(table) == 32
    with pytest.raises(stimulus.StimulusError, match="no cut table"):
        stimulus.committed_table(tmp_path / "missing.svh")


def test_the_stimulus_carries_the_table_it_is_given(tmp_path):
    model = stimulus.load_model(str(SYNTHETIC))
    table = [31] + [9] * 31
    stimulus.write_stimulus(tmp_path, model, log=open("/dev/null", "w"), table=table)
    assert (tmp_path / "cuts.txt").read_text().split() == [str(cut) for cut in table]
    with pytest.raises(stimulus.StimulusError, match="not a DAC word"):
        stimulus.write_stimulus(tmp_path, model, log=open("/dev/null", "w"), table=[31] + [-1] * 31)


# Power words and minimum

def test_power_word_steps_and_saturates():
    floor = stimulus.POWER_FLOOR_DBC
    assert stimulus.power_word(floor) == 0
    assert stimulus.power_word(floor + 10.0) == 100
    assert stimulus.power_word(floor + 0.14) == 1
    assert stimulus.power_word(floor - 3.0) == 0
    assert stimulus.power_word(-10.0) == 255
    assert stimulus.power_word(floor + 10.0) < stimulus.power_word(floor + 10.2)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "-41", True])
def test_a_power_that_is_not_a_number_fails(bad):
    with pytest.raises(stimulus.StimulusError):
        stimulus.power_word(bad)


def test_least_code_in_either_order_and_the_first_of_equal_ones():
    assert stimulus.least_code([-40.0, -41.0, None, -39.0]) == 1
    assert stimulus.least_code([-39.0, None, -41.0, -40.0]) == 2
    assert stimulus.least_code([-40.0, -41.0, -41.0]) == 1
    assert stimulus.least_code([None, -41.0, -40.0]) == 1
    with pytest.raises(stimulus.StimulusError):
        stimulus.least_code([None, None])


def test_a_run_finds_the_known_minimum_and_writes_every_code(tmp_path):
    curve = staircase(cut=9)
    model = model_of({"tt": curve})
    target = min(range(stimulus.CODES), key=lambda trim_code: abs(curve[trim_code] - 43.65))
    built = stimulus.model_run(model, "tt", 100e6)
    assert built.least == target
    assert built.words[target] == round((-41.0 - stimulus.POWER_FLOOR_DBC) / stimulus.POWER_STEP_DB)

    built.write(tmp_path / "run.txt")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    assert lines[0] == f"tt_100MHz {target}"
    assert len(lines) == stimulus.CODES + 1
    valid, duty, word = (int(field) for field in lines[1 + target].split())
    assert valid == 1 and duty == round(curve[target] * stimulus.DUTY_UNITS) and word == built.words[target]


def test_a_dead_code_reads_full_scale(tmp_path):
    curve = staircase(cut=9, dead_words=1)
    built = stimulus.Run("dead", curve, [None if duty is None else -41.0 for duty in curve])
    assert built.words[stimulus.code(0, 5)] == stimulus.POWER_FULL
    built.write(tmp_path / "run.txt")
    assert (tmp_path / "run.txt").read_text().splitlines()[1 + stimulus.code(0, 5)] == "0 0 255"


def test_a_minimum_outside_the_power_words_range_fails():
    curve = staircase(cut=9)
    with pytest.raises(stimulus.StimulusError, match="outside"):
        stimulus.Run("low", curve, [-50.0 for _ in curve])
    with pytest.raises(stimulus.StimulusError, match="outside"):
        stimulus.Run("high", curve, [-15.0 for _ in curve])


def test_the_directed_run_puts_its_minimum_two_codes_before_a_cut():
    model = stimulus.load_model(str(SYNTHETIC))
    table = stimulus.committed_table()
    base = stimulus.model_run(model, "tt", 100e6)
    before, past = stimulus.directed_runs(model, table)
    word = stimulus.split(base.least)[0] + 1
    assert before.least == stimulus.code(word, table[word] - 2)
    weakest = min(range(stimulus.CODES), key=lambda trim_code: past.curve[trim_code])
    assert past.least == weakest


# Garbled input

def test_a_short_or_garbled_curve_fails():
    curve = staircase()
    with pytest.raises(stimulus.StimulusError, match="1023 entries"):
        stimulus.checked_curve(curve[:-1], "short")
    with pytest.raises(stimulus.StimulusError, match="percentage"):
        stimulus.checked_curve(curve[:5] + ["43.6"] + curve[6:], "text")
    with pytest.raises(stimulus.StimulusError, match="percentage"):
        stimulus.checked_curve(curve[:5] + [143.6] + curve[6:], "range")
    with pytest.raises(stimulus.StimulusError, match="no valid code"):
        stimulus.checked_curve([None] * stimulus.CODES, "dead")


def test_numpy_numbers_are_taken_as_plain_ones():
    curve = stimulus.checked_curve([np.float32(43.5)] * stimulus.CODES, "numpy")
    assert type(curve[0]) is float and abs(curve[0] - 43.5) < 1e-6
    assert stimulus.checked_cuts([np.int64(7)] * 32, "numpy") == [7] * 32
    with pytest.raises(stimulus.StimulusError, match="percentage"):
        stimulus.checked_curve([np.nan] * stimulus.CODES, "nan")


def test_a_garbled_cut_list_fails():
    with pytest.raises(stimulus.StimulusError, match="31 entries"):
        stimulus.checked_cuts([3] * 31, "short")
    with pytest.raises(stimulus.StimulusError, match="not a DAC word"):
        stimulus.checked_cuts([3] * 31 + [32], "range")
    with pytest.raises(stimulus.StimulusError, match="not a DAC word"):
        stimulus.checked_cuts([3] * 31 + [-1], "negative")
    with pytest.raises(stimulus.StimulusError, match="not a DAC word"):
        stimulus.checked_cuts([3] * 31 + [2.0], "float")


def test_a_model_without_its_functions_fails(tmp_path):
    stand_in = tmp_path / "empty_model.py"
    stand_in.write_text("def trim_curve(corner, f_lo):\n    return []\n")
    with pytest.raises(stimulus.StimulusError, match="has no function"):
        stimulus.load_model(str(stand_in))
    with pytest.raises(stimulus.StimulusError, match="no model file"):
        stimulus.load_model(str(tmp_path / "missing.py"))


# Generated table

def test_the_generated_table_names_its_generator_and_every_word():
    text = cut_points.render(list(range(32)))
    assert "Generated by tb/cut_points.py from the transistor duties of the cut record" in text
    assert "Do not edit." in text
    for word in range(32):
        assert f"5'd{word}: cut_point = 5'd{word};" in text


# Simulation result lines

def test_the_last_line_gives_the_figure():
    assert run.parse_figure("run tt_100MHz: 559 codes\nfailures = 3\n", "failures") == 3
    assert run.parse_figure("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("output", [
    "",
    "run tt_100MHz: 559 codes\n",
    "failures = 0\nerror: cannot open runs.txt\n",
    "failures = none\n",
    "failures = -1\n",
    "unknown_outputs = 0\n",
])
def test_a_missing_or_garbled_result_line_fails(output):
    with pytest.raises(run.BenchError):
        run.parse_figure(output, "failures")
