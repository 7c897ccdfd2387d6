import pytest

from aitlo8 import band, model, trim


def stepped_curve(fall=0.05, word_steps=10.0, target_code=None):
    """Duty of every code: falls by fall a DAC step, rises by word_steps steps a bank word."""
    curve = []
    for trim_code in range(trim.WORDS * trim.DAC_CODES):
        word, dac = trim.split(trim_code)
        curve.append(30.0 + fall * (word * word_steps - dac))
    return curve


def test_interpolation_is_linear_in_log_frequency():
    points = [(100, 0.0), (200, 1.0), (800, 2.0)]
    assert band.interpolate(points, 150) == pytest.approx(0.5849625, abs=1e-6)
    assert band.interpolate(points, 400) == pytest.approx(1.5)
    assert band.interpolate(points, 50) == 0.0
    assert band.interpolate(points, 1000) == 2.0


def test_scaled_law_meets_the_trim_it_is_scaled_to():
    law = model.DutyLaw(50.6, 36.2, 1.13, 0.91)
    units = [20000.0 * (1 + 0.007 * dac) for dac in range(32)]
    original = law.code_duty(units, 903)
    moved = band.scaled(law, units, 903, 43.646)
    print(f"code 903: {original:.3f} % before, {moved.code_duty(units, 903):.3f} % after")
    assert moved.code_duty(units, 903) == pytest.approx(43.646, abs=1e-9)
    assert moved.fixed == law.fixed and moved.scale > law.scale
    with pytest.raises(band.BandError):
        band.scaled(law, units, 903, 51.0)


def test_seed_takes_the_word_where_the_target_lies_farthest_from_an_end():
    # 30 + 0.05 (10 S - D) = 43.65 where 10 S - D = 273: S 28 with D 7, S 29 with D 17, S 30 with D 27
    curve = stepped_curve()
    seed = band.seed_from_curve(curve)
    print(seed)
    assert (seed.word, seed.dac) == (29, 17)
    assert seed.fall_pct == pytest.approx(0.05)
    assert seed.word_steps == pytest.approx(10.0)


def test_seed_fails_where_no_code_reaches_the_target():
    curve = [value - 20 for value in stepped_curve()]
    with pytest.raises(band.BandError, match="no code"):
        band.seed_from_curve(curve)


def test_seed_takes_a_coarse_code_only_where_no_fine_one_reaches_the_target():
    curve = stepped_curve(fall=0.15, word_steps=3.0)
    seed = band.seed_from_curve(curve)
    assert seed.fall_pct == pytest.approx(0.15)


def test_seed_prefers_a_fine_code_to_more_room():
    # Word 5 steps 0.15 % and holds the target at D = 15, word 10 steps 0.05 % and holds it at D = 5
    curve = [10.0] * (trim.WORDS * trim.DAC_CODES)
    for word, fall, dac_at_target in ((5, 0.15, 15), (10, 0.05, 5)):
        for dac in range(trim.DAC_CODES):
            curve[trim.code(word, dac)] = trim.TARGET_PCT + fall * (dac_at_target - dac)
    seed = band.seed_from_curve(curve)
    assert (seed.word, seed.dac) == (10, 5)
    assert seed.fall_pct == pytest.approx(0.05)


def test_committed_laws_give_a_seed_at_every_band_lo_and_condition():
    for condition, (_, corner, temperature, _) in band.CONDITIONS.items():
        for megahertz in band.LOS_MHZ:
            seed = band.seed(corner, temperature, megahertz * 1e6)
            print(f"{condition} {megahertz} MHz: {seed}")
            assert 0 < seed.fall_pct <= trim.STEP_LIMIT_PCT


def test_calibrated_condition_meets_its_trims_at_the_band_ends():
    for megahertz, (trim_code, duty) in band.CALIBRATION["slow", 85].items():
        curve = band.duty_curve("slow", 85, megahertz)
        assert curve[trim_code] == pytest.approx(duty, abs=1e-6)


def test_a_run_without_figures_is_listed_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(band.offline, "ROOT", tmp_path)
    rows = band.collect("tt", band.LOS_MHZ, 1)
    assert [row["result"].split(",")[0] for row in rows] == ["failed"] * len(band.LOS_MHZ)


def test_results_are_judged_against_the_aims(tmp_path, monkeypatch):
    monkeypatch.setattr(band.offline, "ROOT", tmp_path)
    figures = {"pout_dbm": 0.5, "hd7_dbc": -45.0, "hd9_dbc": -37.5, "code": 100}
    for megahertz, power in zip(band.LOS_MHZ, (0.5, -0.2, 1.0)):
        folder = tmp_path / band.FOLDER / "tt" / "spec" / f"band{megahertz}" / "tt"
        folder.mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in (figures | {"pout_dbm": power}).items()]
        (folder / "command.log").write_text("\n".join(["# a progress line"] + lines) + "\n")
    rows = band.collect("tt", band.LOS_MHZ, 1)
    results = [row["result"] for row in rows]
    print(results)
    assert results[0] == "missed: HD9 above -38 dBc"
    assert results[1] == "missed: output power under 0 dBm, HD9 above -38 dBc"


def test_results_file_round_trips_and_garbled_rows_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(band, "RESULTS", tmp_path / "band_results.csv")
    monkeypatch.setattr(band.offline, "ROOT", tmp_path)
    rows = [{"condition": "tt", "lo_mhz": 150, "code": 893, "pout_dbm": 1.5, "hd7_dbc": -47.0, "hd9_dbc": -44.0,
             "result": "met"},
            {"condition": "slow_hot", "lo_mhz": 600, "result": "failed, no figures (signoff sim exited 1)"}]
    band.write_results(rows, [["signoff", "sim", "band150", "--out", "build/band/tt"],
                              ["signoff", "sim", "band600", "--out", "build/band/slow_hot"]], "abc1234")
    text = band.RESULTS.read_text()
    assert "#   commit abc1234: signoff sim band150 --out build/band/tt" in text
    found = band.read_results()
    assert found[0]["hd7_dbc"] == -47.0 and found[0]["code"] == 893
    assert found[1]["pout_dbm"] is None and found[1]["result"].startswith("failed")
    band.RESULTS.write_text(text.replace("-47", "minus47"))
    with pytest.raises(band.BandError, match="not a number"):
        band.read_results()
    with pytest.raises(band.BandError, match="no band results"):
        band.read_results(tmp_path / "absent.csv")


def test_a_partial_rerun_keeps_the_other_rows_and_their_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(band, "RESULTS", tmp_path / "band_results.csv")
    first = [{"condition": "tt", "lo_mhz": 150, "pout_dbm": 1.5, "result": "met"},
             {"condition": "slow_hot", "lo_mhz": 300, "result": "failed, no figures"}]
    band.write_results(first, [["signoff", "sim", "band150", "--out", "build/band/tt"],
                               ["signoff", "sim", "band300", "--out", "build/band/slow_hot"]], "aaa1111")
    again = [{"condition": "slow_hot", "lo_mhz": 300, "pout_dbm": 0.4, "result": "met"}]
    band.write_results(again, [["signoff", "sim", "band300", "--out", "build/band/slow_hot"]], "bbb2222")
    text = band.RESULTS.read_text()
    print(text)
    assert "commit aaa1111: signoff sim band150 --out build/band/tt" in text
    assert "commit aaa1111: signoff sim band300" not in text
    assert "commit bbb2222: signoff sim band300 --out build/band/slow_hot" in text
    rows = band.read_results()
    assert [(row["condition"], row["lo_mhz"], row["result"]) for row in rows] == [
        ("tt", 150.0, "met"), ("slow_hot", 300.0, "met")]
