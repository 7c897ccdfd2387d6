import pytest

from aitlo8 import cuts, trim
from aitlo8.environment import BenchError

TABLE = [31, 23, 28, 24, 22, 20, 18, 17, 16, 14, 13, 12, 11, 11, 10, 9,
         9, 8, 8, 8, 7, 7, 7, 6, 6, 6, 6, 6, 5, 5, 5, 5]


def duties(rows):
    return {trim.code(word, dac): value for (word, dac), value in rows.items()}


# Word 19 left at its cut and word 18 entered at tt and 800 MHz, on the table before the repair
SKIP = {(19, 8): 43.384, (18, 0): 43.257}


def render(table):
    lines = ["function automatic logic [4:0] cut_point(input logic [4:0] word);", "  case (word)"]
    lines += [f"    5'd{word}: cut_point = 5'd{cut};" for word, cut in enumerate(table)]
    return "\n".join(lines + ["  endcase", "endfunction"]) + "\n"


# Jumps at the committed cuts

def test_a_next_word_that_starts_below_the_cut_gives_a_positive_jump():
    found = cuts.jumps(duties(SKIP), TABLE, [19])
    assert found[19] == pytest.approx(0.127)


def test_a_next_word_that_starts_above_the_cut_gives_a_negative_jump():
    rows = {(20, 7): 43.916, (19, 0): 43.976}
    assert cuts.jumps(duties(rows), TABLE, [20])[20] == pytest.approx(-0.060)


def test_the_largest_jump_is_picked():
    rows = dict(SKIP) | {(20, 7): 43.916, (19, 0): 43.976, (17, 8): 42.9, (16, 0): 42.6}
    found = cuts.jumps(duties(rows), TABLE, [17, 19, 20])
    assert cuts.largest_jump(found) == (17, pytest.approx(0.3))


@pytest.mark.parametrize("lost", [(19, 8), (18, 0)])
def test_a_code_without_duty_fails(lost):
    rows = duties(SKIP)
    rows[trim.code(*lost)] = None
    with pytest.raises(BenchError, match="no valid duty"):
        cuts.jumps(rows, TABLE, [19])
    del rows[trim.code(*lost)]
    with pytest.raises(BenchError, match="no valid duty"):
        cuts.jumps(rows, TABLE, [19])


def test_no_word_or_word_zero_fails():
    with pytest.raises(BenchError, match="no bank word"):
        cuts.jumps(duties(SKIP), TABLE, [])
    with pytest.raises(BenchError, match="ends the walk"):
        cuts.jumps(duties(SKIP), TABLE, [0])


def test_the_codes_probed_are_the_cut_and_the_next_start_of_each_word():
    assert cuts.jump_codes(TABLE, [19]) == sorted([trim.code(19, 8), trim.code(18, 0)])
    assert len(cuts.jump_codes(TABLE, cuts.window(20))) == 18


def test_the_window_stays_inside_the_words_with_a_cut():
    assert cuts.window(20) == tuple(range(16, 25))
    assert cuts.window(28) == tuple(range(24, 32))
    assert cuts.window(1) == tuple(range(1, 6))


# The committed table as the sequencer holds it

def test_the_committed_table_is_read():
    table = cuts.read_table()
    assert len(table) == trim.WORDS and table[0] == trim.LAST


def test_a_table_is_read_back(tmp_path):
    path = tmp_path / "cuts.svh"
    path.write_text(render(TABLE))
    assert cuts.read_table(path) == TABLE


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("    5'd7: cut_point = 5'd17;\n", ""), "no cut for bank words \\[7\\]"),
    (lambda text: text.replace("5'd7: cut_point = 5'd17;", "5'd7: cut_point = 5'd17; 5'd7"), "not a cut"),
    (lambda text: text.replace("5'd7: cut_point = 5'd17;", "5'd7: cut_point = 5'd33;"), "outside"),
    (lambda text: text.replace("5'd7: cut_point = 5'd17;", "5'd8: cut_point = 5'd17;"), "twice"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "cuts.svh"
    path.write_text(change(render(TABLE)))
    with pytest.raises(BenchError, match=message):
        cuts.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no cut table"):
        cuts.read_table(tmp_path / "missing.svh")


# Options

def test_jump_options():
    assert cuts.jump_options(["800"]).words is None
    assert cuts.jump_options(["800", "--words", "19,3"]).words == (19, 3)
    assert cuts.jump_options(["800", "--words", "all"]).words == tuple(range(1, 32))


@pytest.mark.parametrize("text", ["0", "32", "1,1", "a", "1,,2", "1.5"])
def test_bad_words_are_refused(text):
    with pytest.raises(SystemExit):
        cuts.jump_options(["800", "--words", text])
