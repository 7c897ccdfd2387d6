import pytest

from aitlo8 import benches, converge, decks
from aitlo8.environment import BenchError


def deck(**options):
    text, _, _ = decks.transmitter_deck("header.lib", "netlist.sp", 1.2, 200e6, 628, 15, 0.25, 0.0,
                                        {"xtop.xmixer0.gp": 0.7}, "out.txt", **options)
    return text


def tran_step(text):
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return float(lines[0].split()[1])


def test_bare_options_run_as_ci_does():
    options = benches.transmitter_options(["200"])
    assert (options.lo_mhz, options.code, options.steps_per_lo, options.reltol) == ("200", None, None, None)


def test_every_option_is_read():
    options = benches.transmitter_options(["800", "--code", "628", "--steps-per-lo", "512", "--reltol", "1e-4"])
    assert (options.lo_mhz, options.code, options.steps_per_lo, options.reltol) == ("800", 628, 512, 1e-4)


def test_the_ends_of_the_code_range_are_accepted():
    assert benches.transmitter_options(["200", "--code", "0"]).code == 0
    assert benches.transmitter_options(["200", "--code", "1023"]).code == 1023
    assert benches.transmitter_options(["200", "--steps-per-lo", "16"]).steps_per_lo == 16


@pytest.mark.parametrize("argv, message", [
    (["200", "--code", "1024"], "from 0 to 1023, not 1024"),
    (["200", "--code", "-1"], "from 0 to 1023, not -1"),
    (["200", "--code", "abc"], "whole number, not 'abc'"),
    (["200", "--code", "6.5"], "whole number, not '6.5'"),
    (["200", "--steps-per-lo", "15"], "at least 16, not 15"),
    (["200", "--steps-per-lo", "many"], "whole number, not 'many'"),
    (["200", "--reltol", "tight"], "a number, not 'tight'"),
    (["200", "--reltol", "0"], "between 0 and 1"),
    (["200", "--reltol", "nan"], "between 0 and 1"),
    (["300"], "invalid choice"),
    (["200", "--code"], "expected one argument"),
])
def test_bad_input_fails_with_its_reason(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        benches.main(["tx", *argv])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_the_bare_deck_keeps_its_step_and_reltol():
    text = deck()
    assert tran_step(text) == pytest.approx(1 / (512 * 200e6), rel=1e-5)
    assert "reltol" not in text


def test_the_step_is_fine_up_to_200_mhz_and_coarse_above():
    assert decks.transmitter_steps_per_lo(100e6) == 512
    assert decks.transmitter_steps_per_lo(200e6) == 512
    assert decks.transmitter_steps_per_lo(400e6) == 128
    assert decks.transmitter_steps_per_lo(800e6) == 128


def test_the_options_set_the_step_and_reltol():
    text = deck(steps_per_lo=128, reltol=1e-4)
    assert tran_step(text) == pytest.approx(1 / (128 * 200e6), rel=1e-5)
    assert ".options reltol=0.0001" in text.splitlines()
    assert text.index(".options reltol") < text.index(".control")


class FakeProbe:
    duty = 43.7

    def __init__(self, environment, f_lo, label):
        self.calls = []

    def __call__(self, batch):
        self.calls.append(list(batch))
        return {code: self.duty for code in batch}


def test_a_fixed_code_is_probed_once(monkeypatch):
    monkeypatch.setattr(benches, "DelayStageProbe", FakeProbe)
    result, probe = benches.fixed_code({}, 200e6, "200", 628)
    assert probe.calls == [[628]]
    assert (result.code, result.duty, result.step, len(result.probes)) == (628, 43.7, None, 1)


def test_a_fixed_code_without_a_duty_fails(monkeypatch):
    monkeypatch.setattr(FakeProbe, "duty", None)
    monkeypatch.setattr(benches, "DelayStageProbe", FakeProbe)
    with pytest.raises(BenchError):
        benches.fixed_code({}, 200e6, "200", 628)


def test_the_configuration_holds_each_code_and_variant():
    text = converge.config_text()
    assert text.count("[[bench]]") == len(converge.CODES) * len(converge.VARIANTS)
    assert 'command = "python3 -m aitlo8 tx 200 --code 628 --steps-per-lo 512"' in text
    assert 'command = "python3 -m aitlo8 tx 200 --code 810 --reltol 1e-4"' in text
    assert 'command = "python3 -m aitlo8 tx 800 --code 357 --steps-per-lo 512"' in text
    for (lo_mhz, _), code in converge.CODES.items():
        options = benches.transmitter_options([lo_mhz, "--code", str(code), "--steps-per-lo", "256"])
        assert (options.lo_mhz, options.code) == (lo_mhz, code)
