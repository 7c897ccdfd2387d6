import cmath
import math

import pytest

from aitlo8 import decks


def log(dc, phasors):
    lines = [f"gate_dc {node} {dc}" for node in decks.GATES]
    lines += [f"gate_ac {node} {phasors[node].real} {phasors[node].imag}" for node in decks.GATES]
    return "\n".join(lines)


def polyphase(amplitude, lead):
    phasors = {}
    for k in range(8):
        phasors[f"xtop.xmixer{k}.gp"] = amplitude * cmath.exp(1j * (k * math.pi / 4 + lead))
        phasors[f"xtop.xmixer{k}.gn"] = amplitude * cmath.exp(1j * ((k + 4) * math.pi / 4 + lead))
    return phasors


@pytest.mark.parametrize("conducting", [[4, 5, 6, 7], [0, 1, 2, 3]])
def test_start_leaves_no_differential_current_in_the_conducting_cells(conducting):
    phasors = polyphase(0.2, 0.02)
    theta, start = decks.start_state(log(0.74, phasors), conducting)
    differential = sum(start[f"xtop.xmixer{k}.gp"] - start[f"xtop.xmixer{k}.gn"] for k in conducting)
    assert differential == pytest.approx(0.0, abs=1e-12)
    assert start["xtop.xmixer0.gp"] == pytest.approx(0.74 + 0.2 * math.cos(theta + 0.02), abs=1e-12)
    assert start["xtop.xmixer0.gp"] - 0.74 == pytest.approx(-(start["xtop.xmixer0.gn"] - 0.74), abs=1e-12)


def test_start_uses_the_real_part_with_its_sign():
    phasors = polyphase(0.2, 0.0)
    _, start = decks.start_state(log(0.5, phasors), [4, 5, 6, 7])
    values = sorted(volts - 0.5 for volts in start.values())
    assert values[0] < -0.1 and values[-1] > 0.1


def test_a_missing_gate_fails():
    text = log(0.74, polyphase(0.2, 0.0))
    text = "\n".join(line for line in text.splitlines() if "xmixer3.gn" not in line)
    with pytest.raises(ValueError):
        decks.start_state(text, [4, 5, 6, 7])


def test_the_start_state_of_the_divider_has_the_upper_four_phases_high():
    assert decks.conducting_at_start() == [4, 5, 6, 7]
