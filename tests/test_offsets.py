import numpy as np
import pytest

from aitlo8 import decks, offsets
from aitlo8.waveform import WaveformError

F_LO = 800e6
F_BB = F_LO / decks.BASEBAND_RATIO
FIRST = decks.settle_periods(F_LO)
COUNT = decks.GATE_FIT_PERIODS
TAU = 650e-9


def differential(offset, amplitude=0.43, phase=0.7, ripple=0.14, periods=None, per_period=128):
    """Gate pair difference: a start transient, the decaying offset, the baseband and an LO ripple.

    The samples are spread unevenly, as a simulator's steps are, so no
    period boundary falls on a sample.
    """
    periods = decks.gate_probe_periods(F_LO) + 0.25 if periods is None else periods
    points = int(periods * per_period)
    spread = np.random.default_rng(7).uniform(0.2, 1.8, points)
    time = np.concatenate([[0.0], np.cumsum(spread)]) * periods / F_LO / spread.sum()
    wave = offset * np.exp(-time / TAU) + amplitude * np.cos(2 * np.pi * F_BB * time + phase)
    wave += ripple * (np.sin(2 * np.pi * F_LO * time) + 0.5 * np.cos(4 * np.pi * F_LO * time + 0.3))
    wave += 0.05 * np.exp(-time / 1.5e-9)
    return time, wave


def test_the_fit_spans_half_a_baseband_period_after_the_settling():
    print(f"fit over LO periods {FIRST} to {FIRST + COUNT} at 800 MHz")
    assert COUNT == decks.BASEBAND_RATIO // 2
    assert FIRST / F_LO >= decks.SETTLE_S
    assert decks.gate_probe_periods(F_LO) == FIRST + COUNT


@pytest.mark.parametrize("offset", [-6e-3, 0.0, 2e-3])
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
def test_offset_is_found_under_a_baseband_tone_and_lo_ripple(offset, phase):
    time, wave = differential(offset, phase=phase)
    found = offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, TAU)
    print(f"offset {offset * 1e3:+.1f} mV at phase {phase}: found {found * 1e3:+.4f} mV")
    assert found == pytest.approx(offset, abs=2e-5)


def test_the_offset_is_carried_back_to_the_start():
    time, wave = differential(4e-3)
    found = offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, TAU)
    held = offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, 1e3)
    centre = (FIRST + COUNT / 2) / F_LO
    print(f"4 mV at the start: found {found * 1e3:.4f} mV, {held * 1e3:.4f} mV without the decay")
    assert found == pytest.approx(4e-3, abs=2e-5)
    assert held == pytest.approx(4e-3 * np.exp(-centre / TAU), abs=2e-5)


@pytest.mark.parametrize("time_constant", [0.0, -TAU, np.nan])
def test_a_time_constant_that_is_no_decay_fails(time_constant):
    time, wave = differential(1e-3)
    with pytest.raises(WaveformError):
        offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, time_constant)


def test_the_start_transient_is_left_out():
    time, wave = differential(1e-3)
    early = offsets.gate_offset(time, wave, F_LO, F_BB, 0, COUNT, TAU)
    late = offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, TAU)
    print(f"from period 0: {early * 1e3:.3f} mV, after the settling: {late * 1e3:.3f} mV")
    assert abs(early - 1e-3) > 1e-4
    assert late == pytest.approx(1e-3, abs=2e-5)


def test_a_span_shorter_than_half_a_baseband_period_fails():
    time, wave = differential(1e-3)
    with pytest.raises(WaveformError):
        offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT - 1, TAU)


def test_a_waveform_that_ends_inside_the_span_fails():
    time, wave = differential(1e-3, periods=FIRST + COUNT - 0.5)
    with pytest.raises(WaveformError):
        offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, TAU)


def test_a_waveform_that_starts_late_fails():
    time, wave = differential(1e-3)
    keep = time > (FIRST + 1) / F_LO
    with pytest.raises(WaveformError):
        offsets.gate_offset(time[keep], wave[keep], F_LO, F_BB, FIRST, COUNT, TAU)


def test_a_garbled_waveform_fails():
    time, wave = differential(1e-3)
    wave[len(wave) * 3 // 4] = np.nan
    with pytest.raises(WaveformError):
        offsets.gate_offset(time, wave, F_LO, F_BB, FIRST, COUNT, TAU)
    time, wave = differential(1e-3)
    with pytest.raises(WaveformError):
        offsets.gate_offset(time[::-1], wave, F_LO, F_BB, FIRST, COUNT, TAU)
    with pytest.raises(WaveformError):
        offsets.gate_offset(time, wave[:-5], F_LO, F_BB, FIRST, COUNT, TAU)


@pytest.mark.parametrize("f_lo", [200e6, 400e6, 800e6])
def test_the_gate_deck_runs_through_the_fit_span(f_lo):
    deck, _, _ = decks.transmitter_deck("header.spice", "cells.spice", 1.2, f_lo, 500, 5, 0.25, 0.0,
                                        {node: 0.7 for node in decks.GATES}, "gates.txt", probe_gates=True)
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    fit_end = (decks.settle_periods(f_lo) + decks.GATE_FIT_PERIODS) / f_lo
    print(f"{f_lo / 1e6:g} MHz: gate run to {stop * 1e9:.3f} ns, fit ends at {fit_end * 1e9:.3f} ns")
    assert fit_end < stop < fit_end + 0.5 / f_lo


def test_the_cycle_count_holds_both_runs():
    assert decks.transmitter_clock_cycles(800e6) == 4 * ((16 + 16 + 0.25) + (16 + 32 + 0.25))
    assert decks.transmitter_clock_cycles(200e6) == 4 * ((4 + 16 + 0.25) + (4 + 32 + 0.25))


def chokes(excess, mean=2.9e-3, baseband=0.2e-3, periods=None, per_period=64):
    """Two choke currents: a common mean, a start excess decaying with L/R, a baseband difference and LO ripple."""
    periods = decks.gate_probe_periods(F_LO) + 0.25 if periods is None else periods
    points = int(periods * per_period)
    spread = np.random.default_rng(3).uniform(0.2, 1.8, points)
    time = np.concatenate([[0.0], np.cumsum(spread)]) * periods / F_LO / spread.sum()
    common = mean + excess * np.exp(-time * decks.LOAD_OHM / decks.CHOKE_H)
    swing = baseband * np.sin(2 * np.pi * F_BB * time + 0.4)
    ripple = 20e-6 * np.sin(2 * np.pi * F_LO * time)
    return time, common + swing + ripple, common - swing - ripple


@pytest.mark.parametrize("excess", [0.0, 1.4e-3, -0.6e-3])
def test_the_chokes_start_excess_is_read_against_the_running_mean(excess):
    time, plus, minus = chokes(excess)
    found = offsets.choke_excess(time, plus, minus, F_LO, decks.gate_probe_periods(F_LO), decks.CHOKE_MEAN_PERIODS)
    # At 800 MHz the run ends 40 ns after the start, where e^(-37.5 ns / 9.4 ns), under 2 %, of the excess
    # is left in the means, so the start removes all but that share
    assert found == pytest.approx(excess, abs=0.02 * abs(excess) + 1e-6)


def test_the_choke_start_source_stops_after_t_zero():
    lines = decks.transmitter_netlist("header.spice", "cells.spice", 400e6, 500, 5, 0.25, 0.0, choke_start_a=1.25e-3)
    sources = [line for line in lines if line.startswith("Ichoke")]
    assert sources == [f"Ichoke{side} vdd out{side} pwl(0 0.00125 1e-12 0)" for side in ("p", "n")]
    plain = decks.transmitter_netlist("header.spice", "cells.spice", 400e6, 500, 5, 0.25, 0.0)
    assert not [line for line in plain if line.startswith("Ichoke")]


def test_a_choke_run_that_ends_early_fails():
    time, plus, minus = chokes(1e-3, periods=decks.gate_probe_periods(F_LO) - 2)
    with pytest.raises(WaveformError):
        offsets.choke_excess(time, plus, minus, F_LO, decks.gate_probe_periods(F_LO), decks.CHOKE_MEAN_PERIODS)
