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


# Finding a word's cut on the transistors

def falling_word(start=44.0, fall=0.08):
    return [start - fall * dac for dac in range(trim.DAC_CODES)]


def reader(duty, calls):
    def run(batch):
        calls.append(list(batch))
        return {dac: duty[dac] for dac in batch}
    return run


@pytest.mark.parametrize("guess", [0, 5, 9, 10, 20, 31])
@pytest.mark.parametrize("limit", [43.25, 43.21, 41.0, 43.999])
def test_the_cut_is_the_last_d_above_the_next_start_from_any_guess(guess, limit):
    duty = falling_word()
    calls = []
    cut, known = cuts.find_cut(reader(duty, calls), duty[0], limit, guess)
    expected = max(dac for dac in range(trim.DAC_CODES) if duty[dac] > limit)
    assert cut == expected
    assert known[cut] > limit
    if cut < trim.LAST:
        assert known[cut + 1] <= limit


def test_a_right_guess_reads_two_codes():
    duty = falling_word()
    calls = []
    cut, _ = cuts.find_cut(reader(duty, calls), duty[0], 43.25, 9)
    assert cut == 9 and calls == [[9, 10]]


def test_a_next_start_above_d_zero_cuts_at_zero_without_a_read():
    duty = falling_word()
    calls = []
    assert cuts.find_cut(reader(duty, calls), duty[0], 44.1, 5) == (0, {0: 44.0})
    assert calls == []


def test_a_word_above_the_next_start_to_its_end_cuts_at_its_last_d():
    duty = falling_word(fall=0.01)
    cut, known = cuts.find_cut(reader(duty, []), duty[0], 43.0, 3)
    assert cut == trim.LAST


def test_a_lost_pulse_ends_the_word():
    duty = falling_word()[:7] + [None] * (trim.DAC_CODES - 7)
    cut, _ = cuts.find_cut(reader(duty, []), duty[0], 43.25, 9)
    assert cut == 6


def test_a_higher_d_that_reads_above_after_a_lower_one_did_not_takes_the_larger_cut():
    duty = falling_word(fall=0.004)
    limit = 43.97
    duty[9] = 43.975
    cut, known = cuts.find_cut(reader(duty, []), duty[0], limit, 8)
    assert cut == 9
    assert known[8] <= limit and known[10] <= limit


def test_a_probe_that_drops_a_code_fails():
    with pytest.raises(BenchError, match="returned"):
        cuts.find_cut(lambda batch: {}, 44.0, 43.25, 9)


def test_the_law_guess_lays_the_law_on_the_measured_start():
    curve = [None] * (trim.WORDS * trim.DAC_CODES)
    for dac in range(trim.DAC_CODES):
        curve[trim.code(19, dac)] = 45.0 - 0.1 * dac
    # Measured start 0.5 % below the law's, so the crossing comes five codes earlier
    assert cuts.law_guess(curve, 19, 44.5, 43.55) == 9
    assert cuts.law_guess(curve, 19, 45.0, 43.55) == 14


# The cut record and the table written from it

def record_text(rows):
    lines = [",".join(cuts.RECORD_FIELDS)]
    lines += [",".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def full_rows(cut_of=lambda corner, megahertz, word: 6):
    rows = []
    for corner in cuts.RECORD_CORNERS:
        for megahertz in cuts.RECORD_LOS:
            for word in range(1, trim.WORDS):
                rows.append([corner, megahertz, word, cut_of(corner, megahertz, word), 43.3, 43.2, 43.25])
    return rows


def test_the_table_takes_the_largest_cut_of_any_condition(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text("# comment\n" + record_text(full_rows(
        lambda corner, megahertz, word: 9 if (corner, megahertz) == ("slow", 800) and word == 19 else 6)))
    table = cuts.record_table(cuts.read_record(path))
    assert table[0] == trim.LAST
    assert table[19] == 9
    assert table[1:19] == [6] * 18


def test_the_committed_table_is_what_the_committed_record_gives():
    assert cuts.record_table(cuts.read_record()) == cuts.read_table()


def test_a_record_without_a_condition_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(record_text([row for row in full_rows() if row[:2] != ["fast", 100]]))
    with pytest.raises(BenchError, match="fast at 100 MHz"):
        cuts.record_table(cuts.read_record(path))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "no cut for bank words \\[31\\]"),
    (lambda rows: rows + [rows[0]], "twice"),
    (lambda rows: [rows[0][:6]] + rows[1:], "fields"),
    (lambda rows: [rows[0][:4] + ["high"] + rows[0][5:]] + rows[1:], "garbled"),
    (lambda rows: [rows[0][:3] + [32] + rows[0][4:]] + rows[1:], "the cut 32"),
    (lambda rows: [rows[0][:5] + [43.26] + rows[0][6:]] + rows[1:], "still lies above"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "record.csv"
    path.write_text(record_text(change(full_rows())))
    with pytest.raises(BenchError, match=message):
        cuts.read_record(path)


def test_a_record_with_another_header_or_none_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(record_text(full_rows()).replace("next_pct", "next"))
    with pytest.raises(BenchError, match="header"):
        cuts.read_record(path)
    with pytest.raises(BenchError, match="no cut record"):
        cuts.read_record(tmp_path / "missing.csv")


def test_words_above_a_lost_start_have_a_cut_and_the_rest_none():
    start = {word: 40.0 + 0.2 * word for word in range(trim.WORDS)}
    assert cuts.defined_words(start) == list(range(31, 0, -1))
    start[0] = start[1] = None
    assert cuts.defined_words(start) == list(range(31, 2, -1))


def test_the_first_lost_start_from_the_top_ends_the_words_with_a_cut():
    start = {word: 40.0 + 0.2 * word for word in range(trim.WORDS)}
    start[12] = None
    start[0] = None
    assert cuts.defined_words(start) == list(range(31, 13, -1))


@pytest.mark.parametrize("lost", [30, 31])
def test_a_lost_start_of_the_strongest_words_fails(lost):
    start = {word: 40.0 + 0.2 * word for word in range(trim.WORDS)}
    start[lost] = None
    with pytest.raises(BenchError, match="no valid duty"):
        cuts.defined_words(start)


def test_a_condition_without_its_weakest_words_leaves_them_to_the_others(tmp_path):
    rows = [row for row in full_rows(lambda corner, megahertz, word: 7 if megahertz == 100 else 9)
            if not (row[1] == 800 and row[2] < 3)]
    path = tmp_path / "record.csv"
    path.write_text(record_text(rows))
    table = cuts.record_table(cuts.read_record(path))
    assert table[1:3] == [7, 7] and table[3:] == [9] * 29


def test_a_word_that_no_condition_gives_a_cut_fails(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(record_text([row for row in full_rows() if row[2] != 1]))
    with pytest.raises(BenchError, match="bank word 1 a cut"):
        cuts.record_table(cuts.read_record(path))


def test_a_lost_code_after_the_cut_is_read_and_an_empty_one_needs_the_last_d(tmp_path):
    rows = full_rows()
    rows[0] = rows[0][:5] + ["lost"] + rows[0][6:]
    path = tmp_path / "record.csv"
    path.write_text(record_text(rows))
    assert cuts.read_record(path)[("tt", 100)][1] == (6, 43.3, None, 43.25)
    rows[0] = rows[0][:5] + [""] + rows[0][6:]
    path.write_text(record_text(rows))
    with pytest.raises(BenchError, match="empty exactly where"):
        cuts.read_record(path)
