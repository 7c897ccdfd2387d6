"""Duty-cycle trim search over the bank word S and the DAC word D.

The search returns the code nearest the target within the first bank word
that brackets it. Other bracketing words are searched only where that code
misses the target by more than the tolerance or its step exceeds the limit,
and only while the probe budget lasts.

The trim code is c = 32 * (31 - S) + D. Within one bank word the duty falls
monotonically as D rises, and a stronger bank word (higher S) gives a higher
duty. A probe returns the mean duty of a code, or None where a phase lost its
pulse; such a code counts as lower than every valid one.
"""

TARGET_PCT = 43.65
STEP_LIMIT_PCT = 0.1
TOLERANCE_PCT = 0.05
WORDS = 32
DAC_CODES = 32


class TrimError(RuntimeError):
    """The search could not run (probe failure or exhausted probe budget)."""


def code(word, dac):
    if not (0 <= word < WORDS and 0 <= dac < DAC_CODES):
        raise ValueError(f"no trim code for bank word {word}, DAC word {dac}")
    return DAC_CODES * (WORDS - 1 - word) + dac


def split(trim_code):
    if not 0 <= trim_code < WORDS * DAC_CODES:
        raise ValueError(f"trim code {trim_code} lies outside 0 to {WORDS * DAC_CODES - 1}")
    return WORDS - 1 - trim_code // DAC_CODES, trim_code % DAC_CODES


class Result:
    def __init__(self, word, dac, duty, step, probes):
        self.word, self.dac, self.duty, self.step, self.probes = word, dac, duty, step, probes

    @property
    def code(self):
        return code(self.word, self.dac)


class Search:
    def __init__(self, probe, target=TARGET_PCT, step_limit=STEP_LIMIT_PCT, tolerance=TOLERANCE_PCT, budget=48):
        self.probe = probe
        self.target = target
        self.tolerance = tolerance
        self.step_limit = step_limit
        self.budget = budget
        self.duties = {}

    def measure(self, pairs):
        """Probe the (word, dac) pairs not yet known, in one batch."""
        wanted = sorted({pair for pair in pairs if pair not in self.duties})
        if not wanted:
            return
        if len(self.duties) + len(wanted) > self.budget:
            raise TrimError(f"the search needs more than {self.budget} probes")
        found = self.probe([code(*pair) for pair in wanted])
        for pair in wanted:
            trim_code = code(*pair)
            if trim_code not in found:
                raise TrimError(f"the probe returned nothing for code {trim_code}")
            self.duties[pair] = found[trim_code]

    def step(self, word, dac):
        """Larger duty change to the two neighbouring DAC codes of the same word."""
        neighbours = [(word, d) for d in (dac - 1, dac + 1) if 0 <= d < DAC_CODES]
        self.measure(neighbours + [(word, dac)])
        centre = self.duties[(word, dac)]
        if centre is None or any(self.duties[pair] is None for pair in neighbours):
            return None
        return max(abs(self.duties[pair] - centre) for pair in neighbours)

    def value(self, pair):
        self.measure([pair])
        return self.duties[pair]

    def reaches(self, pair):
        """True where the code is valid and its duty is at or above the target."""
        duty = self.value(pair)
        return duty is not None and duty >= self.target

    def find_word(self, start_word):
        """Walk from the seed word to one whose DAC range brackets the target.

        Walking up probes only D = 0 of each word, walking down only D = 31.
        A dead D = 0 code ends the walk toward weaker words.
        """
        last = DAC_CODES - 1
        word = start_word
        self.measure([(word, 0), (word, last)])
        if not self.reaches((word, 0)):
            while word < WORDS - 1:
                word += 1
                if self.reaches((word, 0)):
                    return word
            return word
        while word > 0 and self.reaches((word, last)):
            word -= 1
        if self.reaches((word, last)) or self.reaches((word, 0)):
            return word
        return word + 1

    def crossing(self, word):
        """Last DAC code of a word whose duty is still at or above the target.

        Each round probes the secant estimate and its two neighbours in one batch.
        """
        low, high = 0, DAC_CODES - 1
        self.measure([(word, low), (word, high)])
        if not self.reaches((word, low)):
            return None
        if self.reaches((word, high)):
            return high
        while high - low > 1:
            first, last = self.duties[(word, low)], self.duties[(word, high)]
            if last is None:
                guess = (low + high) // 2
            else:
                guess = low + round((first - self.target) / (first - last) * (high - low))
            guess = min(max(guess, low + 1), high - 1)
            self.measure([(word, d) for d in (guess - 1, guess, guess + 1) if low < d < high])
            for dac in range(low + 1, high):
                if (word, dac) in self.duties:
                    if self.reaches((word, dac)):
                        low = max(low, dac)
                    else:
                        high = min(high, dac)
        return low

    def candidates(self, word):
        dac = self.crossing(word)
        if dac is None:
            return [(word, 0)]
        return [(word, d) for d in (dac, dac + 1) if d < DAC_CODES]

    def brackets(self, word):
        """True where the word's D = 0 reaches the target and its D = 31 does not."""
        if not 0 <= word < WORDS:
            return False
        return self.reaches((word, 0)) and not self.reaches((word, DAC_CODES - 1))

    def run(self, start_word):
        word = self.find_word(min(max(start_word, 0), WORDS - 1))
        pairs = self.candidates(word)
        best = self.choose(pairs)
        # Overlapping words can bracket the target too; search them only where this word falls short
        if best is None or best[2] is None or best[2] > self.step_limit \
                or abs(best[1] - self.target) > self.tolerance:
            try:
                for direction in (-1, 1):
                    other = word + direction
                    while self.brackets(other):
                        pairs += self.candidates(other)
                        other += direction
            except TrimError:
                # The probe budget ends the extra search; the codes found so far still stand
                pass
            best = self.choose(pairs)
        if best is None:
            raise TrimError("no probed code reaches the target duty")
        (found_word, found_dac), duty, step = best
        return Result(found_word, found_dac, duty, step, dict(self.duties))

    def choose(self, pairs):
        """Nearest code to the target among those whose step meets the limit,
        else the nearest valid code with its failing step."""
        rated = []
        for pair in pairs:
            duty = self.duties.get(pair)
            if duty is None:
                continue
            rated.append((pair, duty, self.step(*pair)))
        if not rated:
            return None
        good = [item for item in rated if item[2] is not None and item[2] <= self.step_limit]
        pool = good or rated
        return min(pool, key=lambda item: (abs(item[1] - self.target), item[0]))
