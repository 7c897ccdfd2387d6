"""Delay-stage probe and the trim search that drives it."""

import os
import threading
from pathlib import Path

from . import codes, decks, duty, ngspice, trim
from .environment import say
from .waveform import read_wrdata


class DelayStageProbe:
    """Runs batches of trim codes on the delay-stage deck and returns their duty."""

    def __init__(self, environment, f_lo, label):
        self.environment = environment
        self.f_lo = f_lo
        self.folder = Path(environment["SIGNOFF_DIR"]) / label
        self.folder.mkdir(parents=True, exist_ok=True)
        self.batches = 0
        self.cpu_s = 0.0
        self.vdac = {}
        self.lock = threading.Lock()

    def __call__(self, batch):
        # Number the run under a lock, because several threads may share one probe
        with self.lock:
            self.batches += 1
            number = self.batches
        deck, settle, period = decks.delay_stage_deck(
            self.environment["SIGNOFF_HEADER"], self.environment["SIGNOFF_NETLIST"],
            float(self.environment["SIGNOFF_VDD"]), self.f_lo, batch, self.folder)
        deck_path = self.folder / f"probe_{number}.sp"
        deck_path.write_text(deck)
        say(f"{self.folder.name}: probing codes {', '.join(map(str, batch))}")
        _, cpu_s = ngspice.run(deck_path, deck_path.with_suffix(".log"))
        with self.lock:
            self.cpu_s += cpu_s
        found = {}
        names = [f"arm{k}" for k in range(8)] + ["vdac"]
        for trim_code in batch:
            time_axis, columns = read_wrdata(self.folder / f"arm_{trim_code}.txt", names)
            self.vdac[trim_code] = float(columns["vdac"][0])
            try:
                mean, _ = duty.code_duty(time_axis, [columns[f"arm{k}"] for k in range(8)],
                                         settle, period, decks.PROBE_MEASURED_PERIODS)
            except duty.PulseError as error:
                say(f"code {trim_code}: no valid duty ({error})")
                mean = None
            found[trim_code] = mean
        return found


# Most codes simulated by one trim search
PROBE_CAPS = {100e6: 8, 200e6: 5, 400e6: 5, 800e6: 5}
BAND_PROBE_CAP = 5

# Runs outside CI seed their searches from fewer searches, so their cap holds two bank words.
# They pass it to the bench in AITLO8_PROBE_CAP; CI leaves it unset.
MAKE_TARGET_PROBE_CAP = 10


def probe_cap(f_lo):
    """Most codes of one search: AITLO8_PROBE_CAP where a run outside CI sets it, else the LO's own cap."""
    text = os.environ.get("AITLO8_PROBE_CAP", "")
    if not text:
        return PROBE_CAPS.get(f_lo, BAND_PROBE_CAP)
    if not text.isdigit() or int(text) < 3:
        raise ValueError(f"AITLO8_PROBE_CAP must be a whole number of at least 3, not {text!r}")
    return int(text)


def search(environment, f_lo, label, start=None):
    """Trim search from the expected code of the corner and LO, or from the given seed."""
    probe = DelayStageProbe(environment, f_lo, label)
    if start is None:
        start = codes.seed(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_TEMP"]), f_lo)
    cap = probe_cap(f_lo)
    say(f"{label}: seed S {start.word}, D {start.dac}, {start.fall_pct:g} % a DAC step, "
        f"{start.word_steps:g} DAC steps a bank word, at most {cap} probes")
    result = trim.Search(probe, cap).run(start)
    say(f"{label}: code {result.code} (S {result.word}, D {result.dac}) gives {result.duty:.3f} %, "
        f"step {result.step:.4f} %, after {len(result.probes)} probes in {probe.batches} runs")
    return result, probe
