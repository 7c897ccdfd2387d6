import numpy as np
import pytest

from aitlo8 import offsets
from aitlo8.waveform import WaveformError

F_LO = 800e6
F_BB = F_LO / 32


def differential(offset, amplitude=0.43, phase=0.7, ripple=0.14, points=64 * 17):
    time = np.linspace(0, 17 / F_LO, points + 1)
    wave = offset + amplitude * np.cos(2 * np.pi * F_BB * time + phase)
    wave += ripple * np.sign(np.sin(2 * np.pi * F_LO * time))
    return time, wave


@pytest.mark.parametrize("offset", [-6e-3, 0.0, 2e-3])
@pytest.mark.parametrize("count", [8, 16])
def test_offset_is_found_under_a_baseband_tone_and_lo_ripple(offset, count):
    time, wave = differential(offset)
    assert offsets.gate_offset(time, wave, F_LO, F_BB, count=count) == pytest.approx(offset, abs=2e-4)


def test_a_short_waveform_fails():
    time, wave = differential(1e-3)
    keep = time < 8 / F_LO
    with pytest.raises(WaveformError):
        offsets.gate_offset(time[keep], wave[keep], F_LO, F_BB)
