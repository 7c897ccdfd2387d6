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


def network_log(time_constant, scale=0.9):
    """Gate network response of a high-pass with the given time constant to the polyphase sources."""
    omega = 2 * math.pi * decks.GATE_NETWORK_HZ
    response = 1j * omega * scale * time_constant / (1 + 1j * omega * time_constant)
    lines = []
    for k in range(8):
        source = 0.25 * cmath.exp(1j * k * math.pi / 4)
        for node, sign in ((f"xtop.xmixer{k}.gp", 1), (f"xtop.xmixer{k}.gn", -1)):
            phasor = sign * source * response
            lines.append(f"gate_network {node} {phasor.real} {phasor.imag}")
    return "\n".join(lines)


@pytest.mark.parametrize("time_constant", [200e-9, 650e-9, 2e-6])
def test_the_gate_time_constant_is_read_from_the_network_response(time_constant):
    found = decks.gate_time_constants(network_log(time_constant))
    print(f"{time_constant * 1e9:.0f} ns: read {found[0] * 1e9:.1f} to {found[-1] * 1e9:.1f} ns")
    assert found == pytest.approx([time_constant] * 8, rel=1e-9)


def test_a_missing_or_reversed_network_response_fails():
    text = network_log(650e-9)
    with pytest.raises(ValueError):
        decks.gate_time_constants("\n".join(line for line in text.splitlines() if "xmixer5.gp" not in line))
    reversed_pairs = text.replace(".gp ", ".tmp ").replace(".gn ", ".gp ").replace(".tmp ", ".gn ")
    with pytest.raises(ValueError):
        decks.gate_time_constants(reversed_pairs)


def test_the_coupling_deck_reads_the_network_below_the_baseband():
    deck = decks.coupling_deck("header.spice", "cells.spice", 1.2, 800e6, 357, 2, 0.25)
    assert f"ac lin 1 {decks.GATE_NETWORK_HZ:.9g} {decks.GATE_NETWORK_HZ:.9g}" in deck
    assert deck.count('echo "gate_network ') == 16
    assert decks.GATE_NETWORK_HZ < 800e6 / decks.BASEBAND_RATIO / 50
