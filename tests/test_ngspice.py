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
