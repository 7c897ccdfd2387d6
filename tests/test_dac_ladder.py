import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "design" / "dac_ladder.py"
spec = importlib.util.spec_from_file_location("dac_ladder", SCRIPT)
dac_ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_ladder)


def test_lower_taps_step_by_the_fine_ratio_and_upper_taps_by_the_larger_one():
    targets = dac_ladder.delay_targets(100.0)
    assert len(targets) == dac_ladder.TAPS
    assert targets[0] == pytest.approx(100.0)
    assert targets[16] == pytest.approx(100.0 * 1.008 ** 16)
    assert targets[17] / targets[16] == pytest.approx(1.011)
    assert targets[31] == pytest.approx(100.0 * 1.008 ** 16 * 1.011 ** 15)


def test_the_span_covers_the_weakest_word_step():
    # Words 1 and 0 differ by (P + 1) / P in units, so the delay span of D must exceed it
    targets = dac_ladder.delay_targets(1.0)
    ratio = (dac_ladder.PERMANENT_UNITS + 1) / dac_ladder.PERMANENT_UNITS
    assert targets[-1] > ratio
    assert all(later > earlier for earlier, later in zip(targets, targets[1:]))
