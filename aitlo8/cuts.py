"""Cuts of the trim walk on the transistors.

The sequencer walks bank word S from D = 0 up to its cut, then enters word
S - 1 at D = 0. The jump at the cut of word S is the duty of code (S, cut)
less the duty of code (S - 1, 0). Where it is larger than a DAC step, the walk
drops over duty that no code it walks covers.
"""

import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, decks, trim
from .environment import BenchError, figure, say, signoff_environment
from .probe import DelayStageProbe

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "cut_points.svh"

# Bank words either side of the corner's trimmed word at the LO whose cuts the jump bench reads by
# default. A skip moves the latched code only where it falls near the harmonic minimum, and the nine
# cuts around the trimmed word span about 2.5 % of duty at 800 MHz.
WINDOW_WORDS = 4

ENTRY = re.compile(r"\s*5'd(\d+): cut_point = 5'd(\d+);\s*")


def read_table(path=TABLE):
    """The cut of each bank word, as the sequencer's generated function holds it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no cut table")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = ENTRY.fullmatch(line)
        if match is None:
            if "cut_point =" in line:
                raise BenchError(f"{path} line {number}: not a cut of a bank word: {line.strip()!r}")
            continue
        word, cut = (int(text) for text in match.groups())
        if word >= trim.WORDS or cut > trim.LAST:
            raise BenchError(f"{path} line {number}: bank word {word} with cut {cut} lies outside the code range")
        if word in table:
            raise BenchError(f"{path} line {number}: bank word {word} is given twice")
        table[word] = cut
    missing = [word for word in range(trim.WORDS) if word not in table]
    if missing:
        raise BenchError(f"{path}: no cut for bank words {missing}")
    return [table[word] for word in range(trim.WORDS)]


def window(word, width=WINDOW_WORDS):
    """Bank words within width of the given word whose cut leads to another word, in order."""
    return tuple(range(max(1, word - width), min(trim.WORDS - 1, word + width) + 1))


def jump_codes(table, words):
    """The cut code of each word and D = 0 of the next weaker word, in code order."""
    return sorted({trim.code(word, table[word]) for word in words} | {trim.code(word - 1, 0) for word in words})


def jumps(duty_pct, table, words):
    """Jump at the cut of each word: duty of its cut code less the duty of the next word's D = 0."""
    if not words:
        raise BenchError("no bank word to read the cut of")
    found = {}
    for word in words:
        if word < 1:
            raise BenchError("bank word 0 ends the walk, so it has no cut to another word")
        needed = [trim.code(word, table[word]), trim.code(word - 1, 0)]
        missing = [trim_code for trim_code in needed if duty_pct.get(trim_code) is None]
        if missing:
            raise BenchError(f"codes {missing} have no valid duty for the cut of bank word {word}")
        found[word] = duty_pct[needed[0]] - duty_pct[needed[1]]
    return found


def largest_jump(found):
    """The word with the largest jump, and the jump."""
    word = max(found, key=lambda key: (found[key], -key))
    return word, found[word]


def probe_codes(environment, f_lo, label, batch):
    """Duty of each code, each in its own run."""
    probe = DelayStageProbe(environment, f_lo, label)
    with ThreadPoolExecutor(len(batch)) as pool:
        runs = list(pool.map(lambda trim_code: probe([trim_code]), batch))
    return {trim_code: value for run in runs for trim_code, value in run.items()}, probe


def cut_jumps(environment, f_lo, tag, words=None, table_path=TABLE):
    """Jumps at the committed cuts of the given words, or of the words around the corner's trimmed word."""
    table = read_table(table_path)
    if words is None:
        seed = codes.seed(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]), float(tag) * 1e6)
        words = window(seed.word)
        say(f"cuts{tag}: bank words {words[0]} to {words[-1]}, within {WINDOW_WORDS} of the seed's word {seed.word}")
    batch = jump_codes(table, words)
    duty_pct, probe = probe_codes(environment, f_lo, f"cuts{tag}", batch)
    found = jumps(duty_pct, table, words)
    results = {}
    for word in words:
        cut_code, next_code = trim.code(word, table[word]), trim.code(word - 1, 0)
        say(f"cuts{tag}: word {word} left at D = {table[word]} ({duty_pct[cut_code]:.3f} %), word {word - 1} "
            f"entered at {duty_pct[next_code]:.3f} %, jump {found[word]:.3f} %")
        results[f"cut_jump{tag}_word{word}_pct"] = found[word]
    word, largest = largest_jump(found)
    cycles = len(batch) * decks.probe_clock_cycles(f_lo)
    return results | {f"cut_jump{tag}_pct": largest, f"cut_jump{tag}_word": word,
                      f"cut_jump{tag}_words": len(words), f"cut_jump{tag}_cpu_s": probe.cpu_s,
                      f"cut_jump{tag}_cpu_per_cycle_ms": 1e3 * probe.cpu_s / cycles}


def given_words(text):
    if text == "all":
        return tuple(range(1, trim.WORDS))
    words = []
    for part in text.split(","):
        try:
            word = int(part)
        except ValueError:
            raise argparse.ArgumentTypeError(f"a bank word must be a whole number, not {part!r}") from None
        if not 1 <= word <= trim.WORDS - 1:
            raise argparse.ArgumentTypeError(f"a bank word with a cut lies from 1 to {trim.WORDS - 1}, not {word}")
        words.append(word)
    if len(set(words)) != len(words):
        raise argparse.ArgumentTypeError(f"a bank word is given twice in {text!r}")
    return tuple(words)


def jump_options(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8 cuts",
                                     description="Jumps at the cuts of the trim walk on the delay-stage deck.")
    parser.add_argument("lo_mhz", choices=["100", "800"])
    parser.add_argument("--words", type=given_words,
                        help=f"bank words S, comma-separated, each read against S - 1, or 'all' (default: the "
                             f"words within {WINDOW_WORDS} of the seed's word at the corner and LO)")
    return parser.parse_args(argv)


def jump_bench(argv):
    options = jump_options(argv)
    environment = signoff_environment()
    found = cut_jumps(environment, float(options.lo_mhz) * 1e6, options.lo_mhz, options.words)
    for name, value in found.items():
        figure(name, value)
    return 0


# Cut record: the transistor duties at both ends of each word's cut, at the locked corners and both bench LOs,
# from which tb/cut_points.py writes the sequencer's table
RECORD = Path(__file__).resolve().parent / "cut_duties.csv"
RECORD_FIELDS = ["corner", "lo_mhz", "word", "cut", "cut_pct", "after_pct", "next_pct"]
RECORD_CORNERS = ("tt", "slow", "fast")
RECORD_LOS = (100, 800)
RECORD_HEADER = ("# Generated by python3 -m aitlo8.cuts record (make cut-record) from the cutfind bench on the\n"
                 "# delay-stage deck at each corner; do not edit by hand. cut is the last D of the word whose duty\n"
                 "# lies above next_pct, the duty of D = 0 of the next weaker word; after_pct is the duty of D = cut + 1\n"
                 "# (lost where its pulse is lost, empty where the cut is D = 31).\n"
                 "# A word whose next weaker word loses its pulse at D = 0 has no row at that corner and LO.\n")


def above(duty_pct, limit_pct):
    """A code counts as above the next word's start only with a valid duty; a lost pulse ends the word."""
    return duty_pct is not None and duty_pct > limit_pct


def next_guess(known, low, limit_pct, fallback):
    """Expected cut from the duty at the highest D above the limit and the fall per D read so far."""
    points = sorted((dac, duty) for dac, duty in known.items() if duty is not None)
    falls = [(first[1] - second[1]) / (second[0] - first[0]) for first, second in zip(points, points[1:])]
    falls = [fall for fall in falls if fall > 0]
    if not falls:
        return fallback
    fall = falls[-1] if len(falls) == 1 else sorted(falls)[len(falls) // 2]
    return low + int((known[low] - limit_pct) // fall)


def find_cut(run, start_pct, limit_pct, guess):
    """Last D of a word whose duty lies above limit_pct, with the duty falling as D rises.

    Of readings that do not fall, the highest D above the limit counts.
    run takes a list of D and returns their duties (None for a lost pulse).
    start_pct is the duty of D = 0 and guess the expected cut. Returns the
    cut and every duty read, by D.
    """
    known = {0: start_pct}
    if not above(start_pct, limit_pct):
        return 0, known
    low, high = 0, trim.DAC_CODES
    while high - low > 1:
        if high - low <= 3:
            batch = list(range(low + 1, high))
        else:
            first = min(max(guess, low + 1), high - 2)
            batch = [first, first + 1]
        read = run(batch)
        if set(read) != set(batch):
            raise BenchError(f"the probe returned D {sorted(read)} for D {batch}")
        known.update(read)
        # Where a step lies below the probe's resolution (near code 0 at 100 MHz a step is a few
        # thousandths of a percent), a higher D can read above the limit after a lower one did not.
        # The larger cut wins, so the walk goes on rather than skip.
        for dac in sorted(batch):
            if above(read[dac], limit_pct):
                low = max(low, dac)
        beyond = [dac for dac, duty in known.items() if dac > low and not above(duty, limit_pct)]
        high = min(beyond) if beyond else trim.DAC_CODES
        guess = next_guess(known, low, limit_pct, low + 1)
    return low, known


def law_guess(curve, word, start_pct, limit_pct):
    """Cut that the duty law expects, with the law's fall within the word laid on the measured D = 0."""
    base = curve[trim.code(word, 0)]
    guess = 0
    for dac in range(1, trim.DAC_CODES):
        duty = curve[trim.code(word, dac)]
        if duty is None or base is None or start_pct + duty - base <= limit_pct:
            break
        guess = dac
    return guess


def find_cuts(environment, f_lo, tag, curve):
    """Every word's cut at one LO: D = 0 of each word, then the cut of words 31 to 1 each in its own thread."""
    starts, probe = probe_codes(environment, f_lo, f"cutfind{tag}", [trim.code(word, 0) for word in range(trim.WORDS)])
    start = {word: starts[trim.code(word, 0)] for word in range(trim.WORDS)}
    words = defined_words(start)
    if len(words) < trim.WORDS - 1:
        say(f"cutfind{tag}: D = 0 of bank words {[word for word, duty in start.items() if duty is None]} has no "
            f"valid duty, so words {words[-1]} to {words[0]} have a cut here")

    def one(word):
        def run(batch):
            read = probe([trim.code(word, dac) for dac in batch])
            return {dac: read[trim.code(word, dac)] for dac in batch}
        limit = start[word - 1]
        cut, known = find_cut(run, start[word], limit, law_guess(curve, word, start[word], limit))
        say(f"cutfind{tag}: word {word} cut D = {cut} ({known[cut]:.3f} %), next word starts at {limit:.3f} %, "
            f"read D {sorted(known)}")
        after = known.get(cut + 1) if cut < trim.LAST else None
        if cut < trim.LAST and above(known[cut], limit) and (cut + 1) not in known:
            raise BenchError(f"word {word}: D = {cut + 1} was not read, so the cut is not bounded")
        return [word, cut, known[cut], after, limit]

    with ThreadPoolExecutor(len(words)) as pool:
        rows = list(pool.map(one, words))
    return rows, probe


def defined_words(start):
    """Words from 31 down to the weakest whose own D = 0 and the next weaker word's D = 0 have a valid duty.

    As in the model's cut rule, the first word from the top whose D = 0 loses
    its pulse ends the walk, so it and every weaker word have no cut at this
    condition and take their cut from the conditions where they live. At the
    top of the band the walk has stopped long before those words.
    """
    if start[trim.WORDS - 1] is None or start[trim.WORDS - 2] is None:
        raise BenchError("D = 0 of bank word 31 or 30 has no valid duty, so no word has a cut")
    words = []
    for word in range(trim.WORDS - 1, 0, -1):
        if start[word] is None or start[word - 1] is None:
            break
        words.append(word)
    return words


def cutfind():
    """The cut bench outside CI: every word's cut at the corner at both bench LOs, into cuts.csv."""
    from . import model
    environment = signoff_environment()
    corner = environment["SIGNOFF_CORNER"]
    tasks = [(megahertz, model.trim_curve(corner, megahertz * 1e6)) for megahertz in RECORD_LOS]
    with ThreadPoolExecutor(len(tasks)) as pool:
        found = list(pool.map(lambda task: (task[0], *find_cuts(environment, task[0] * 1e6, str(task[0]), task[1])),
                              tasks))
    lines = [",".join(RECORD_FIELDS)]
    for megahertz, rows, probe in found:
        for word, cut, cut_pct, after, limit in sorted(rows):
            after_text = "" if cut == trim.LAST else "lost" if after is None else f"{after:.4f}"
            lines.append(f"{corner},{megahertz},{word},{cut},{cut_pct:.4f},{after_text},{limit:.4f}")
        figure(f"cutfind{megahertz}_runs", probe.batches)
        figure(f"cutfind{megahertz}_cpu_s", probe.cpu_s)
    (Path(environment["SIGNOFF_DIR"]) / "cuts.csv").write_text("\n".join(lines) + "\n")
    return 0


def read_record(path=RECORD):
    """The committed cut record: (corner, LO in MHz) to a row a word, from word 31 down without a gap."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no cut record")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != RECORD_FIELDS:
        raise BenchError(f"{path}: the header is not {','.join(RECORD_FIELDS)}")
    record = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(RECORD_FIELDS):
            raise BenchError(f"{path}: row {number} has {len(fields)} fields, not {len(RECORD_FIELDS)}")
        try:
            corner, megahertz, word, cut = fields[0], int(fields[1]), int(fields[2]), int(fields[3])
            cut_pct, next_pct = float(fields[4]), float(fields[6])
            after_pct = None if fields[5] in ("", "lost") else float(fields[5])
        except ValueError:
            raise BenchError(f"{path}: row {number} is garbled: {line!r}") from None
        if not 1 <= word < trim.WORDS or not 0 <= cut <= trim.LAST:
            raise BenchError(f"{path}: row {number} gives bank word {word} the cut {cut}")
        if (fields[5] == "") != (cut == trim.LAST):
            raise BenchError(f"{path}: row {number}: the duty after the cut is empty exactly where the cut is D = 31")
        if cut_pct > next_pct and after_pct is not None and after_pct > next_pct:
            raise BenchError(f"{path}: row {number}: D = {cut + 1} still lies above the next word's start")
        rows = record.setdefault((corner, megahertz), {})
        if word in rows:
            raise BenchError(f"{path}: bank word {word} is given twice at {corner}, {megahertz} MHz")
        rows[word] = (cut, cut_pct, after_pct, next_pct)
    for (corner, megahertz), rows in record.items():
        missing = [word for word in range(min(rows), trim.WORDS) if word not in rows]
        if missing:
            raise BenchError(f"{path}: no cut for bank words {missing} at {corner}, {megahertz} MHz")
    return record


def record_table(record):
    """The largest cut of each word over every condition of the record; word 0 ends at its last D."""
    wanted = {(corner, megahertz) for corner in RECORD_CORNERS for megahertz in RECORD_LOS}
    missing = sorted(wanted - set(record))
    if missing:
        raise BenchError(f"the cut record lacks {', '.join(f'{corner} at {mhz} MHz' for corner, mhz in missing)}")
    table = [trim.LAST]
    for word in range(1, trim.WORDS):
        found = [rows[word][0] for rows in record.values() if word in rows]
        if not found:
            raise BenchError(f"no condition of the cut record gives bank word {word} a cut")
        table.append(max(found))
    return table


RECORD_CONFIG = '''# Written by aitlo8/cuts.py for the cut record outside CI
include = "signoff/aitlo8.toml"

[[bench]]
name = "cutfind"
command = "python3 -m aitlo8 cutfind"
cell = ["divider", "delay_array", "dac", "servo", "mixer", "replica"]
minutes = 240
'''
RECORD_FOLDER = Path("build/cuts")


def run_record(corner):
    import subprocess
    out = RECORD_FOLDER / corner
    words = ["signoff", "sim", str(RECORD_FOLDER / "cuts.toml"), "cutfind", "--corner", corner, "--samples", "0",
             "--out", str(out)]
    print(f"cuts: {' '.join(words)}", flush=True)
    log = ROOT / RECORD_FOLDER / f"cutfind_{corner}.log"
    with log.open("w") as stream:
        status = subprocess.run(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    found = list((ROOT / out).glob(f"spec/cutfind/{corner}/cuts.csv"))
    if status != 0 or len(found) != 1:
        raise SystemExit(f"cuts: the cutfind bench at {corner} failed; see {log}")
    return found[0]


def earlier_record(corner):
    """The cuts.csv of an earlier run of the cutfind bench at a corner, in the record's run folder."""
    found = list((ROOT / RECORD_FOLDER / corner).glob(f"spec/cutfind/{corner}/cuts.csv"))
    if len(found) != 1:
        raise SystemExit(f"cuts: no earlier cutfind run at {corner} in {RECORD_FOLDER / corner}")
    print(f"cuts: {corner} taken from the earlier run {found[0].relative_to(ROOT)}", flush=True)
    return found[0]


def record(jobs, corners=RECORD_CORNERS):
    """Run the cutfind bench at the given locked corners, take the others from their earlier runs, and write the record."""
    (ROOT / RECORD_FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / RECORD_FOLDER / "cuts.toml").write_text(RECORD_CONFIG)
    earlier = {corner: earlier_record(corner) for corner in RECORD_CORNERS if corner not in corners}
    with ThreadPoolExecutor(jobs) as pool:
        ran = dict(zip(corners, pool.map(run_record, corners)))
    tables = [ran.get(corner) or earlier[corner] for corner in RECORD_CORNERS]
    rows = []
    for table in tables:
        lines = table.read_text().splitlines()
        if not lines or lines[0] != ",".join(RECORD_FIELDS):
            raise SystemExit(f"cuts: {table} has another header")
        rows += lines[1:]
    RECORD.write_text(RECORD_HEADER + ",".join(RECORD_FIELDS) + "\n" + "\n".join(rows) + "\n")
    record_table(read_record())
    print(f"cuts: wrote {RECORD.relative_to(ROOT)} with {len(rows)} rows", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitlo8.cuts",
                                     description="Write the cut record from the cutfind bench at each locked corner.")
    parser.add_argument("action", choices=["record"])
    parser.add_argument("--jobs", type=int, default=len(RECORD_CORNERS), help="corners run at once")
    parser.add_argument("--corners", default=",".join(RECORD_CORNERS),
                        help="corners to run, comma-separated; the others are taken from their earlier runs in "
                             f"{RECORD_FOLDER} (default: all)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = tuple(args.corners.split(","))
    if any(corner not in RECORD_CORNERS for corner in corners) or len(set(corners)) != len(corners):
        parser.error(f"--corners takes distinct corners of {', '.join(RECORD_CORNERS)}, not {args.corners!r}")
    record(args.jobs, corners)
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
