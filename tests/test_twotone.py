import cmath
import math

import numpy as np
import pytest

from aitlo8 import decks, tones, twotone
from aitlo8.environment import BenchError
from aitlo8.waveform import WaveformError
from test_start import polyphase

POINTS = twotone.WINDOW_PERIODS * 16


def window(components, points=POINTS):
    """One window of 64 LO periods sampled uniformly; components map bin to peak volts."""
    phase = 2 * math.pi * np.arange(points) / points
    return sum(amplitude * np.cos(index * phase + 0.3 * index) for index, amplitude in components.items())


def spectrum(im3_low, im3_high, tone1=0.2, tone2=0.2, lo=0.0):
    peaks = tones.amplitudes(window({64: lo, 66: tone1, 67: tone2, 65: im3_low, 68: im3_high}))
    return twotone.two_tone_figures(peaks, 64, 2, 3)


# Spectrum

def test_products_land_next_to_the_tones():
    assert twotone.intermodulation_bins(64, 2, 3) == {"tone1": 66, "tone2": 67, "im3_low": 65, "im3_high": 68}
    assert [round(frequency) for frequency in twotone.tone_frequencies()] == [3125000, 4687500]


def test_known_two_tone_spectrum():
    found = spectrum(0.2 * 10 ** (-40 / 20), 0.2 * 10 ** (-52 / 20), lo=0.2e-3)
    tone_dbm = 10 * math.log10(0.2 ** 2 / (2 * 100) / 1e-3)
    assert found["tone1_dbm"] == pytest.approx(tone_dbm, abs=1e-9)
    assert found["tone2_dbm"] == pytest.approx(tone_dbm, abs=1e-9)
    assert found["im3_low_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert found["im3_high_dbc"] == pytest.approx(-52.0, abs=1e-6)
    assert found["lo_leak_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert found["oip3_dbm"] == pytest.approx(tone_dbm + 20.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(-38.0, -47.0), (-47.0, -38.0)])
def test_oip3_takes_the_worse_side_in_either_order(low, high):
    found = spectrum(0.2 * 10 ** (low / 20), 0.2 * 10 ** (high / 20))
    assert found["oip3_dbm"] == pytest.approx(found["tone1_dbm"] + 19.0, abs=1e-6)


def test_unequal_tones_keep_their_own_bins_and_a_mean_reference():
    found = spectrum(0.005, 0.001, tone1=0.4, tone2=0.1)
    assert found["tone1_dbm"] == pytest.approx(tones.dbm(0.4, 100), abs=1e-9)
    assert found["tone2_dbm"] == pytest.approx(tones.dbm(0.1, 100), abs=1e-9)
    assert found["im3_low_dbc"] == pytest.approx(20 * math.log10(0.005 / 0.2), abs=1e-6)
    assert found["oip3_dbm"] == pytest.approx(
        (tones.dbm(0.4, 100) + tones.dbm(0.1, 100)) / 2 - 20 * math.log10(0.005 / 0.2) / 2, abs=1e-6)


def test_missing_tone_short_spectrum_and_bad_bins_fail():
    with pytest.raises(WaveformError):
        spectrum(0.001, 0.001, tone2=0.0)
    short = tones.amplitudes(window({30: 0.1}, points=128))
    with pytest.raises(WaveformError):
        twotone.two_tone_figures(short, 64, 2, 3)
    with pytest.raises(ValueError):
        twotone.intermodulation_bins(64, 2, 4)
    with pytest.raises(ValueError):
        twotone.intermodulation_bins(64, 3, 2)


# Start state

def coupling_log(dc, phasors):
    lines = ["Circuit: aitlo8 whole circuit", "Doing analysis at TEMP = 27.000000"]
    lines += [f"gate_dc {node} {dc}" for node in decks.GATES]
    lines += [f"gate_ac {node} {phasors[node].real} {phasors[node].imag}" for node in decks.GATES]
    return "\n".join(lines)


def test_gate_phasors_are_read_back():
    phasors = polyphase(0.12, 0.05)
    dc, ac = twotone.gate_phasors(coupling_log(0.74, phasors))
    assert dc["xtop.xmixer5.gn"] == pytest.approx(0.74)
    assert ac["xtop.xmixer5.gn"] == pytest.approx(phasors["xtop.xmixer5.gn"])


def test_a_missing_or_garbled_gate_fails():
    text = coupling_log(0.74, polyphase(0.12, 0.0))
    missing = "\n".join(line for line in text.splitlines() if "xmixer3.gn" not in line)
    with pytest.raises(ValueError):
        twotone.gate_phasors(missing)
    with pytest.raises(ValueError):
        twotone.gate_phasors(text.replace("gate_dc xtop.xmixer2.gp 0.74", "gate_dc xtop.xmixer2.gp 0.7.4"))
    with pytest.raises(ValueError):
        twotone.gate_phasors(text.replace("gate_dc xtop.xmixer2.gp 0.74", "gate_dc xtop.xmixer2.gp nan"))
    with pytest.raises(ValueError):
        twotone.gate_phasors("")


def test_start_empties_the_conducting_cells_for_each_tone():
    first, second = polyphase(0.12, 0.03), polyphase(0.11, -0.4)
    dc = {node: 0.74 for node in decks.GATES}
    conducting = [4, 5, 6, 7]
    thetas, start = twotone.two_tone_start(dc, [first, second], conducting)
    for phasors, theta in zip([first, second], thetas):
        total = sum(twotone.cell_differential(phasors, k) for k in conducting) * cmath.exp(1j * theta)
        assert total.real == pytest.approx(0.0, abs=1e-12)
    node = "xtop.xmixer0.gp"
    expected = 0.74 + 0.12 * math.cos(thetas[0] + 0.03) + 0.11 * math.cos(thetas[1] - 0.4)
    assert start[node] == pytest.approx(expected, abs=1e-12)
    assert dc[node] == 0.74


def test_start_of_one_tone_matches_the_single_tone_bench():
    phasors = polyphase(0.2, 0.02)
    silent = {node: 0j for node in decks.GATES}
    dc = {node: 0.74 for node in decks.GATES}
    thetas, start = twotone.two_tone_start(dc, [phasors, silent], [4, 5, 6, 7])
    theta, single = decks.start_state(coupling_log(0.74, phasors), [4, 5, 6, 7])
    assert thetas[0] == pytest.approx(theta)
    for node in decks.GATES:
        assert start[node] == pytest.approx(single[node], abs=1e-12)


# Gate offset

F_LO = twotone.F_LO


def gate_pair(offset, gain, count=8, per_period=256):
    """Differential of one gate pair: offset, both tones through a gain error, and LO ripple."""
    frequencies = twotone.tone_frequencies()
    expected = {frequencies[0]: 0.2 * cmath.exp(0.7j), frequencies[1]: 0.2 * cmath.exp(-1.1j)}
    time = np.linspace(0, (count + 1) / F_LO, (count + 1) * per_period + 1)
    wave = offset + sum((gain * phasor * np.exp(2j * np.pi * frequency * time)).real
                        for frequency, phasor in expected.items())
    wave += 0.14 * np.sign(np.sin(2 * np.pi * F_LO * time))
    return time, wave, expected


@pytest.mark.parametrize("offset", [-6e-3, 0.0, 2e-3])
@pytest.mark.parametrize("gain", [1.0, 0.95 * cmath.exp(0.08j)])
def test_offset_is_found_under_two_tones_and_lo_ripple(offset, gain):
    time, wave, expected = gate_pair(offset, gain)
    found = twotone.gate_offset(time, wave, F_LO, expected, 8)
    assert found == pytest.approx(offset, abs=2e-4)


def test_a_short_gate_waveform_fails():
    time, wave, expected = gate_pair(1e-3, 1.0, count=4)
    with pytest.raises(WaveformError):
        twotone.gate_offset(time, wave, F_LO, expected, 8)


# Decks

def whole_circuit_lines():
    return decks.transmitter_netlist("header.spice", "cells.spice", F_LO, 982, 28, 0.125, 0.0)


def test_each_phase_gets_two_tones_in_series():
    lines = twotone.two_tone_sources(whole_circuit_lines(), 0.125, twotone.tone_frequencies(), [0.0, math.pi / 2])
    first = [line for line in lines if line.startswith("Vbb3 ")]
    second = [line for line in lines if line.startswith("Vbbsecond3 ")]
    assert first == ["Vbb3 bb_tone3 0 dc {vdd/2} sin({vdd/2} 0.125 3125000 0 0 225.000000000)"]
    assert second == ["Vbbsecond3 bb_source3 bb_tone3 dc 0 sin(0 0.125 4687500 0 0 315.000000000)"]
    assert sum(line.startswith("Rbb") for line in lines) == 8


def test_a_netlist_without_its_baseband_sources_fails():
    lines = [line for line in whole_circuit_lines() if not line.startswith("Vbb6 ")]
    with pytest.raises(BenchError):
        twotone.two_tone_sources(lines, 0.125, twotone.tone_frequencies(), [0.0, 0.0])


def test_coupling_deck_is_retuned_to_the_second_tone_only_once():
    deck = decks.coupling_deck("header.spice", "cells.spice", 1.2, F_LO, 982, 28, 0.125)
    retuned = twotone.retune(deck, F_LO / decks.BASEBAND_RATIO, 4687500.0)
    assert "ac lin 1 4687500 4687500" in retuned and "ac lin 1 3125000" not in retuned
    with pytest.raises(BenchError):
        twotone.retune(deck, 1e6, 4687500.0)


def test_an_overdriven_spectrum_fails():
    with pytest.raises(WaveformError):
        spectrum(0.05, 0.001)
