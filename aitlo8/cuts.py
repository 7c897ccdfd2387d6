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

