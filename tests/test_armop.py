import numpy as np
import pytest

from aitlo8 import armop
from aitlo8.waveform import WaveformError

SWING = np.linspace(-0.25, 0.25, 251)


def test_a_linear_arm_gives_gm_times_the_swing():
    current = 2.7e-3 + 12e-3 * SWING
    assert armop.fundamental(SWING, current) == pytest.approx(12e-3 * 0.24, rel=1e-3)
    assert armop.slope(SWING, current) == pytest.approx(12e-3, rel=1e-6)


def test_a_falling_arm_gives_a_negative_fundamental():
    assert armop.fundamental(SWING, 2.7e-3 - 12e-3 * SWING) == pytest.approx(-12e-3 * 0.24, rel=1e-3)


def test_curvature_adds_the_cubic_term_alone():
    # A square term moves only the mean and the second harmonic; a cube adds 3/4 of c A^3
    current = 2.7e-3 + 10e-3 * SWING + 20e-3 * SWING**2 + 40e-3 * SWING**3
    expected = 10e-3 * 0.24 + 0.75 * 40e-3 * 0.24**3
    assert armop.fundamental(SWING, current) == pytest.approx(expected, rel=2e-3)


def test_a_clipped_arm_loses_fundamental():
    linear = armop.fundamental(SWING, 1e-3 + 12e-3 * SWING)
    clipped = armop.fundamental(SWING, np.clip(1e-3 + 12e-3 * SWING, 0, None))
    assert 0.5 * linear < clipped < 0.9 * linear


def test_a_short_or_garbled_sweep_fails():
    with pytest.raises(WaveformError):
        armop.fundamental(np.linspace(-0.1, 0.1, 21), np.ones(21))
    with pytest.raises(WaveformError):
        armop.fundamental(SWING[::-1], np.ones(251))
    with pytest.raises(WaveformError):
        armop.fundamental(SWING, np.ones(250))


def test_the_post_script_reads_the_deck_sweep(tmp_path, monkeypatch, capsys):
    rows = [f"{swing:.6e} {2.7e-3 + 12e-3 * swing:.6e}" for swing in SWING]
    (tmp_path / "arm_sweep.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert armop.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["arm_fundamental_ma"]) == pytest.approx(2.88, rel=1e-3)
    assert float(printed["arm_trough_dc_ma"]) == pytest.approx(2.7 - 12 * 0.24, abs=1e-3)


def test_a_missing_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        armop.main()
