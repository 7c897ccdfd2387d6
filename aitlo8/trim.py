"""Duty-cycle trim search over the bank word S and the DAC word D."""

from dataclasses import dataclass

TARGET_PCT = 43.65
STEP_LIMIT_PCT = 0.1
TOLERANCE_PCT = 0.05
REACH_PCT = 2 * STEP_LIMIT_PCT
WORDS = 32
DAC_CODES = 32
LAST = DAC_CODES - 1


class TrimError(RuntimeError):
    """The search could not finish (probe failure, a non-monotonic word or the probe cap)."""


@dataclass(frozen=True)
class Seed:
    """Expected code and the local duty law around it."""
    word: int
    dac: int
    fall_pct: float
    word_steps: float

    def __post_init__(self):
        code(self.word, self.dac)
        if not self.fall_pct > 0 or not self.word_steps > 0:
            raise ValueError("the duty fall per DAC step and the DAC steps per bank word must be positive")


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


@dataclass
class Crossing:
    """Where the target lies in one word: between D codes high and low.

    high is the last D at or above the target and low the first D below it
    or dead; None means the target lies beyond that end of the word.
    """
    word: int
    high: int | None
    low: int | None


class Search:
    """Search from the expected code along the local duty law, within a cap of probed codes.

    Within one bank word the duty falls as D rises, and a stronger word
    (higher S) gives a higher duty. A probe returns a code's mean duty, or
    None where a phase lost its pulse, and such a code counts as lower than
    every valid one. The search returns the code nearest the target among
    the probed codes whose step to each D neighbour in the same word meets
    the limit. It searches the other words that bracket the target only
    where the first word's code misses the target by more than the tolerance.
    """

    def __init__(self, probe, cap, target=TARGET_PCT, step_limit=STEP_LIMIT_PCT, tolerance=TOLERANCE_PCT,
                 reach=REACH_PCT):
        self.probe = probe
        self.reach = reach
        self.cap = cap
        self.target = target
        self.step_limit = step_limit
        self.tolerance = tolerance
        self.duties = {}
        self.floor = 0

    # Probing

    def measure(self, pairs):
        """Probe the (word, dac) pairs not yet known, in one batch; the cap is never exceeded."""
        wanted = sorted({pair for pair in pairs if pair not in self.duties})
        if not wanted:
            return
        if len(self.duties) + len(wanted) > self.cap:
            probed = ", ".join(str(code(*pair)) for pair in sorted(self.duties))
            needed = ", ".join(str(code(*pair)) for pair in wanted)
            raise TrimError(f"the search needs more than its cap of {self.cap} probes "
                            f"(probed {probed}; still needed {needed})")
        found = self.probe([code(*pair) for pair in wanted])
        for pair in wanted:
            trim_code = code(*pair)
            if trim_code not in found:
                raise TrimError(f"the probe returned nothing for code {trim_code}")
            self.duties[pair] = found[trim_code]
            # A dead D = 0 ends the walk toward weaker words
            if pair[1] == 0 and found[trim_code] is None:
                self.floor = max(self.floor, pair[0] + 1)

    def known(self, word):
        return {dac: duty for (other, dac), duty in self.duties.items() if other == word}

    def is_high(self, duty):
        return duty is not None and duty >= self.target

    def distance(self, pair):
        return abs(self.duties[pair] - self.target)

    # Locating the target within a word

    def bracket(self, word):
        """Last probed D at or above the target and first probed D below it, checked for order."""
        known = self.known(word)
        high = max((dac for dac, duty in known.items() if self.is_high(duty)), default=None)
        low = min((dac for dac, duty in known.items() if not self.is_high(duty)), default=None)
        valid = sorted((dac, duty) for dac, duty in known.items() if duty is not None)
        rising = any(later[1] > earlier[1] for earlier, later in zip(valid, valid[1:]))
        if rising or (high is not None and low is not None and high > low):
            raise TrimError(f"bank word {word}: the duty does not fall monotonically with D")
        return high, low

    def position(self, word, fall_pct):
        """Continuous D at which the word meets the target, or None without a valid code.

        The law is the secant through the two valid codes nearest the target,
        else the seed's fall per step through the nearest one.
        """
        valid = sorted(((dac, duty) for dac, duty in self.known(word).items() if duty is not None),
                       key=lambda item: abs(item[1] - self.target))
        if not valid:
            return None
        dac, duty = valid[0]
        slope = fall_pct
        if len(valid) > 1:
            other, other_duty = valid[1]
            if (duty - other_duty) / (other - dac) > 0:
                slope = (duty - other_duty) / (other - dac)
        return dac + (duty - self.target) / slope

    def locate(self, word, estimate, seed, walk=True):
        """Probe one word around the estimated D until adjacent codes bracket the target.

        Each round probes the code nearest the estimate and its two
        neighbours. With walk, a target beyond either end of the word moves
        the search to the word that the law points to. Returns Crossing, or
        None where walk is off and the target lies outside the word.
        """
        while True:
            high, low = self.bracket(word)
            if high is not None and low == high + 1:
                return Crossing(word, high, low)

            # Target above the strongest code of the word
            if low == 0:
                if not walk:
                    return None
                if word == WORDS - 1 or self.bracket(word + 1)[0] == LAST:
                    return Crossing(word, None, 0)
                if word < self.floor:
                    # A dead word: the target lies in a stronger word, nearest its weak end
                    word, estimate = word + 1, float(LAST)
                    continue
                word, estimate = self.next_word(word, self.position(word, seed.fall_pct), seed, +1)
                continue

            # Target below the weakest code of the word
            if high == LAST:
                if not walk:
                    return None
                if word == self.floor or self.bracket(word - 1)[1] == 0:
                    return Crossing(word, LAST, None)
                word, estimate = self.next_word(word, self.position(word, seed.fall_pct), seed, -1)
                continue

            if estimate is None:
                estimate = self.position(word, seed.fall_pct)
            if estimate is None:
                # No valid code yet: the strongest code shows whether the word lives
                self.measure([(word, 0)])
                continue
            if walk and (estimate < -1 or estimate > DAC_CODES):
                direction = 1 if estimate < 0 else -1
                if (direction < 0 and word > self.floor) or (direction > 0 and word < WORDS - 1):
                    word, estimate = self.next_word(word, estimate, seed, direction)
                    continue
            nearest = min(max(round(estimate), 0 if high is None else high), LAST if low is None else low)
            wanted = [(word, dac) for dac in (nearest - 1, nearest, nearest + 1) if 0 <= dac < DAC_CODES]
            if all(duty is None for duty in self.known(word).values()):
                # A jump into a new word lands by a rough law, so one code first
                wanted = [(word, nearest)]
            if all(pair in self.duties for pair in wanted):
                # The estimate sits on probed codes, so probe the gap beside them
                wanted = [(word, high + 1 if high is not None else low - 1)]
            self.measure(wanted)
            estimate = None

    def next_word(self, word, estimate, seed, direction):
        """Word and estimated D where the law puts the target, passing over unprobed words."""
        ahead = estimate if estimate is not None else (-1.0 if direction > 0 else float(DAC_CODES))
        while True:
            word += direction
            ahead += direction * seed.word_steps
            if 0 <= ahead <= LAST or self.known(word) or word in (self.floor, WORDS - 1):
                return word, min(max(ahead, 0.0), float(LAST))

    # The nearest code with a valid step

    def step(self, pair):
        """Larger duty change to the D neighbours of the same word, None where one is dead."""
        word, dac = pair
        neighbours = [(word, other) for other in (dac - 1, dac + 1) if 0 <= other < DAC_CODES]
        self.measure(neighbours + [pair])
        if self.duties[pair] is None or any(self.duties[other] is None for other in neighbours):
            return None
        return max(abs(self.duties[other] - self.duties[pair]) for other in neighbours)

    def nearest_in_word(self, crossing):
        """Nearest code to the target in the word whose step meets the limit, or None.

        Codes are taken in order of their distance from the target, outward
        from the crossing on both sides, so the first that passes is the
        nearest of the word. Past the two codes beside the crossing only codes
        within the reach are taken, because a farther code fails the duty row
        anyway and would cost the rest of the word in probes.
        """
        word = crossing.word
        beside = {"above": crossing.high, "below": crossing.low}
        sides = dict(beside)
        while True:
            live = {side: dac for side, dac in sides.items()
                    if dac is not None and self.duties[(word, dac)] is not None
                    and (dac == beside[side] or self.distance((word, dac)) <= self.reach)}
            if not live:
                return None
            side = min(live, key=lambda name: (self.distance((word, live[name])), name))
            pair = (word, live[side])
            step = self.step(pair)
            if step is not None and step <= self.step_limit:
                return pair, step
            following = pair[1] - 1 if side == "above" else pair[1] + 1
            sides[side] = following if 0 <= following < DAC_CODES else None

    # The search

    def run(self, seed):
        self.measure([(seed.word, seed.dac)])
        crossing = self.locate(seed.word, None, seed)
        found = {}
        for each in [crossing] + self.partner(crossing):
            best = self.nearest_in_word(each)
            if best:
                found[best[0]] = best[1]

        # Overlapping words, only where the first word's code misses the target
        if crossing.high is not None and crossing.low is not None:
            centre = self.position(crossing.word, seed.fall_pct)
            for direction in (1, -1):
                word, estimate = crossing.word, centre
                while not self.within_tolerance(found):
                    word, estimate = word + direction, estimate + direction * seed.word_steps
                    if not (self.floor <= word < WORDS and 0 <= estimate <= LAST):
                        break
                    other = self.locate(word, estimate, seed, walk=False)
                    if other is None:
                        break
                    best = self.nearest_in_word(other)
                    if best:
                        found[best[0]] = best[1]

        if not found:
            raise TrimError(f"no probed code near the target has a step within {self.step_limit} % "
                            f"({len(self.duties)} codes probed)")
        pair = min(found, key=lambda item: (self.distance(item), code(*item)))
        return Result(pair[0], pair[1], self.duties[pair], found[pair], dict(self.duties))

    def partner(self, crossing):
        """The word beyond a gap between two words that do not overlap, if the walk found one."""
        if crossing.high is None and crossing.word < WORDS - 1 \
                and self.bracket(crossing.word + 1)[0] == LAST:
            return [Crossing(crossing.word + 1, LAST, None)]
        if crossing.low is None and crossing.word > 0 and self.bracket(crossing.word - 1)[1] == 0 \
                and self.duties.get((crossing.word - 1, 0)) is not None:
            return [Crossing(crossing.word - 1, None, 0)]
        return []

    def within_tolerance(self, found):
        return any(self.distance(pair) <= self.tolerance for pair in found)
