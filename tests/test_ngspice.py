import contextlib
import os

import pytest

from aitlo8 import ngspice


def test_slots_run_out_and_come_back(tmp_path):
    first = ngspice.take_slot(tmp_path, 2)
    second = ngspice.take_slot(tmp_path, 2)
    assert first is not None and second is not None
    assert ngspice.take_slot(tmp_path, 2) is None
    second.close()
    third = ngspice.take_slot(tmp_path, 2)
    assert third is not None
    first.close()
    third.close()


def test_slot_is_released_after_use(tmp_path):
    with ngspice.slot(tmp_path, 1):
        assert ngspice.take_slot(tmp_path, 1) is None
    again = ngspice.take_slot(tmp_path, 1)
    assert again is not None
    again.close()


def test_slot_count_from_environment(monkeypatch):
    monkeypatch.setenv("AITLO8_NGSPICE_SLOTS", "3")
    assert ngspice.slot_count() == 3
    monkeypatch.delenv("AITLO8_NGSPICE_SLOTS")
    assert ngspice.slot_count() >= 1


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_garbled_slot_count_fails(monkeypatch, text):
    monkeypatch.setenv("AITLO8_NGSPICE_SLOTS", text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.slot_count()


def fake_ngspice(folder, script):
    """An ngspice stand-in that prints as the script says."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return program.parent


def test_a_note_between_flushes_leaves_the_printed_lines_whole(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, "printf 'gate_dc xtop.x'\necho 'Note: Starting dynamic gmin stepping' >&2\n"
                                    "printf 'mixer4.gp 0.68\\n'\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "slot", contextlib.nullcontext)
    (tmp_path / "deck.sp").write_text("title\n")
    text, _ = ngspice.run(tmp_path / "deck.sp", tmp_path / "deck.log")
    assert text.splitlines() == ["gate_dc xtop.xmixer4.gp 0.68"]


def test_an_error_among_the_messages_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, "echo 'value = 1'\necho 'Error: timestep too small' >&2\n")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "slot", contextlib.nullcontext)
    (tmp_path / "deck.sp").write_text("title\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path / "deck.sp", tmp_path / "deck.log")


def test_search_cap_of_the_make_targets(monkeypatch):
    from aitlo8 import offline, probe
    monkeypatch.delenv("AITLO8_PROBE_CAP", raising=False)
    assert probe.probe_cap(400e6) == 5 and probe.probe_cap(100e6) == 8 and probe.probe_cap(300e6) == 5
    assert offline.make_target_environment()["AITLO8_PROBE_CAP"] == str(probe.MAKE_TARGET_PROBE_CAP)
    monkeypatch.setenv("AITLO8_PROBE_CAP", "12")
    assert probe.probe_cap(400e6) == 12
    for bad in ("2", "ten", "-4"):
        monkeypatch.setenv("AITLO8_PROBE_CAP", bad)
        with pytest.raises(ValueError):
            probe.probe_cap(400e6)
