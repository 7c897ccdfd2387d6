import cmath
import math

import numpy as np
import pytest

from aitlo8 import model, trim


def relative_db(order, duty):
    return 20 * math.log10(abs(model.rectangle_harmonic(order, duty)) / abs(model.rectangle_harmonic(1, duty)))


def trapezoid(duty, rise, fall, points=4096, start=0.1):
    """One period of a unit pulse with linear edges, each edge centred on its crossing."""
    moment = (np.arange(points)) / points
    up = np.clip((moment - start) / rise + 0.5, 0, 1) if rise else (moment >= start).astype(float)
    down_at = start + duty
    down = np.clip((down_at - moment) / fall + 0.5, 0, 1) if fall else (moment < down_at).astype(float)
    return np.minimum(up, down)


def test_hd7_and_hd9_meet_at_43_65_percent_at_minus_31_9_dbc():
    low, high = 0.43, 0.44
    for _ in range(60):
        middle = (low + high) / 2
        if relative_db(7, middle) > relative_db(9, middle):
            high = middle
        else:
            low = middle
    print(f"HD7 = HD9 at {100 * low:.4f} %, {relative_db(7, low):.2f} dBc")
    assert 100 * low == pytest.approx(43.65, abs=0.01)
    assert relative_db(7, low) == pytest.approx(-31.9, abs=0.05)


def test_half_duty_has_no_even_harmonics():
    for order in (2, 4, 6, 8):
        assert abs(model.rectangle_harmonic(order, 0.5)) < 1e-15
    assert abs(model.rectangle_harmonic(1, 0.5)) == pytest.approx(1 / math.pi, rel=1e-12)


def test_eight_paths_keep_only_8k_plus_minus_1():
    pulse = model.Pulse(1.0, 0.4365, 0.0, model.Edges.ideal())
    wanted = model.sideband(1, True, pulse)
    assert wanted == pytest.approx(4 * model.rectangle_harmonic(1, 0.4365), rel=1e-12)
    for order, upper in ((1, False), (3, True), (3, False), (5, True), (5, False), (7, True), (9, False)):
        assert abs(model.sideband(order, upper, pulse)) < 1e-12 * abs(wanted)
    assert abs(model.sideband(7, False, pulse)) == pytest.approx(4 * abs(model.rectangle_harmonic(7, 0.4365)))
    assert abs(model.sideband(9, True, pulse)) == pytest.approx(4 * abs(model.rectangle_harmonic(9, 0.4365)))


def test_measured_pulse_rebuilds_the_waveform_harmonics():
    samples = 2e-3 * trapezoid(0.43, 0.05, 0.012) + 1e-4
    pulse = model.measure_pulse(samples)
    spectrum = np.fft.fft(samples) / len(samples)
    assert 100 * pulse.duty == pytest.approx(43.0, abs=0.01)
    assert pulse.height == pytest.approx(2e-3, rel=1e-9)
    for order in range(1, 18):
        assert pulse.harmonic(order) == pytest.approx(complex(spectrum[order]), abs=1e-9 * pulse.height)


def test_linear_edges_give_the_sinc_law():
    rise, fall = 0.05, 0.02
    pulse = model.measure_pulse(trapezoid(0.4, rise, fall, points=8192))
    for order in (1, 3, 7):
        assert abs(pulse.edges.rise[order]) == pytest.approx(abs(np.sinc(order * rise)), abs=2e-3)
        assert abs(pulse.edges.fall[order]) == pytest.approx(abs(np.sinc(order * fall)), abs=2e-3)


def test_swapped_edges_read_as_the_complement():
    pulse = model.measure_pulse(1 - trapezoid(0.4, 0.0, 0.0))
    assert 100 * pulse.duty == pytest.approx(60.0, abs=0.05)


def test_pulse_with_two_rises_fails():
    samples = trapezoid(0.2, 0, 0) + np.roll(trapezoid(0.2, 0, 0), 2048)
    with pytest.raises(model.ModelError):
        model.measure_pulse(samples)


def test_garbled_pulse_fails():
    samples = trapezoid(0.4, 0, 0)
    samples[100] = math.nan
    with pytest.raises(model.ModelError):
        model.measure_pulse(samples)
    with pytest.raises(model.ModelError):
        model.measure_pulse(np.ones(4096))


def test_load_fit_recovers_capacitance_and_conductance():
    load = model.Load(10.3e-12, 1.4e-3, 200e6)
    fitted = model.fit_load(200e6, load.impedance(200e6))
    assert fitted.capacitance == pytest.approx(10.3e-12, rel=1e-9)
    assert fitted.conductance == pytest.approx(1.4e-3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_load(200e6, 50.0 + 10j)


def test_measured_load_reads_the_switch_resistance_that_the_lumped_fit_misses():
    f_lo, f_bb = 200e6, 200e6 / 32
    capacitance, switch_ohm = 10e-12, 2.2

    # Side with the bank behind its switch, read at every tone
    def side(frequency):
        omega = 2 * math.pi * frequency
        lumped = model.Load(0.0, 0.0, f_lo)
        branch = switch_ohm + 1 / (1j * omega * capacitance)
        return 1 / (1 / lumped.impedance(frequency) + 1 / branch)

    points = tuple((frequency, side(frequency)) for frequency in model.spectrum_frequencies(f_lo))
    load = model.MeasuredLoad(model.fit_load(f_lo, side(f_lo)), points)
    seventh = 7 * f_lo - f_bb
    assert load.impedance(seventh) == side(seventh)
    assert abs(load.impedance(seventh)) < abs(load.lumped.impedance(seventh)) * 0.99
    assert load.pole() == pytest.approx(1 / (2 * math.pi * 50 * capacitance), rel=0.01)

    # The spectrum reads every tone; a missing one fails
    gain = model.Pulse(1e-2, 0.4365, 0.0, model.Edges.ideal(20))
    empty = model.Pulse(0.0, 0.4365, 0.0, model.Edges.ideal(20))
    found = model.spectrum(model.Circuit(f_lo, gain, empty, gain, load))
    filter_db = 20 * math.log10(abs(side(seventh)) / abs(side(f_lo + f_bb)))
    assert found["hd7_db"] == pytest.approx(relative_db(7, 0.4365) + filter_db, abs=1e-9)
    short = model.MeasuredLoad(load.lumped, tuple(point for point in points if point[0] != seventh))
    with pytest.raises(model.ModelError):
        model.spectrum(model.Circuit(f_lo, gain, empty, gain, short))


def test_spectrum_frequencies_hold_both_sidebands_of_every_order():
    f_lo, f_bb = 400e6, 400e6 / 32
    found = model.spectrum_frequencies(f_lo)
    assert len(found) == 11
    assert f_lo in found and 7 * f_lo - f_bb in found and 9 * f_lo + f_bb in found
    assert 7 * f_lo + f_bb in found and f_lo - f_bb in found


def circuit(conductance_height, capacitance=10e-12):
    duty = 0.4365
    gain = model.Pulse(1e-2, duty, 0.0, model.Edges.ideal(20))
    current = model.Pulse(2.7e-3, duty, 0.0, model.Edges.ideal(20))
    conductance = model.Pulse(conductance_height, duty, 0.0, model.Edges.ideal(20))
    return model.Circuit(200e6, gain, conductance, current, model.Load(capacitance, 0.0, 200e6))


def test_hd7_without_feedback_is_the_law_behind_the_filter():
    found = model.spectrum(circuit(0.0))
    load = circuit(0.0).load
    f_lo, f_bb = 200e6, 200e6 / 32
    filter_db = 20 * math.log10(abs(load.impedance(7 * f_lo - f_bb)) / abs(load.impedance(f_lo + f_bb)))
    assert found["hd7_db"] == pytest.approx(relative_db(7, 0.4365) + filter_db, abs=1e-9)
    assert found["hd3_db"] < -200 and found["image_db"] < -200


def test_feedback_matches_a_time_domain_sum_of_the_cells():
    duty, f_lo = 0.4365, 200e6
    f_bb = f_lo / 32
    gain = model.Pulse(1e-2, duty, 0.0, model.Edges.ideal(48))
    conductance = model.Pulse(8e-4, 0.44, 0.03, model.Edges.ideal(48))
    load = model.Load(10e-12, 0.0, f_lo)
    found = model.spectrum(model.Circuit(f_lo, gain, conductance, gain, load))

    # Build every cell's current from its pulses over one baseband period
    points = 32 * 256
    moment = np.arange(points) / points * 32
    orders = range(-48, 49)

    def waveform(pulse, delay):
        return sum(pulse.harmonic(n) * np.exp(2j * math.pi * n * (moment - delay)) for n in orders).real

    wanted = model.sideband(1, True, gain)
    volts = -load.impedance(f_lo + f_bb) * wanted
    drain = 2 * (volts * np.exp(2j * math.pi * moment * (1 + 1 / 32))).real
    total = np.zeros(points)
    for k in range(8):
        baseband = np.cos(2 * math.pi * moment / 32 + k * math.pi / 4)
        total += waveform(gain, k / 8) * baseband + waveform(conductance, k / 8) * drain
    spectrum = np.fft.fft(total) / points
    hd7 = abs(spectrum[7 * 32 - 1]) * abs(load.impedance(7 * f_lo - f_bb))
    hd9 = abs(spectrum[9 * 32 + 1]) * abs(load.impedance(9 * f_lo + f_bb))
    reference = abs(wanted * load.impedance(f_lo + f_bb))
    assert found["hd7_db"] == pytest.approx(20 * math.log10(hd7 / reference), abs=0.01)
    assert found["hd9_db"] == pytest.approx(20 * math.log10(hd9 / reference), abs=0.01)

    # The drain feedback must move HD7, or the test proves nothing
    alone = model.spectrum(model.Circuit(f_lo, gain, model.Pulse(0.0, 0.44, 0.03, model.Edges.ideal(48)), gain, load))
    assert abs(alone["hd7_db"] - found["hd7_db"]) > 1


def test_image_from_gain_mismatch_follows_the_budget():
    pulse = model.Pulse(1.0, 0.4365, 0.0, model.Edges.ideal())
    cells = tuple(model.Cell(gain=1.02 if k == 0 else 1.0) for k in range(8))
    ratio = abs(model.sideband(1, False, pulse, cells)) / abs(model.sideband(1, True, pulse, cells))
    assert ratio == pytest.approx(0.02 / 8, rel=0.02)


def test_worst_sideband_is_picked_in_both_orders():
    base = circuit(0.0)
    f_lo, f_bb = 200e6, 200e6 / 32
    sides = []
    for skew in (0.002, -0.002):
        cells = tuple(model.Cell(gain=1.02 if k == 0 else 1.0, skew_cycles=skew if k == 1 else 0.0)
                      for k in range(8))
        wanted = abs(model.sideband(1, True, base.gain, cells) * base.load.impedance(f_lo + f_bb))
        lower = abs(model.sideband(3, False, base.gain, cells) * base.load.impedance(3 * f_lo - f_bb))
        upper = abs(model.sideband(3, True, base.gain, cells) * base.load.impedance(3 * f_lo + f_bb))
        found = model.spectrum(base, cells=cells)
        assert found["hd3_db"] == pytest.approx(20 * math.log10(max(lower, upper) / wanted), abs=1e-9)
        sides.append(lower > upper)
    assert sides == [True, False]


def test_law_fit_recovers_a_known_law_and_its_curve():
    law = model.DutyLaw(50.6, 40.0, 1.3, 0.9)
    units = [1500 + 15 * dac for dac in range(32)]
    codes = [trim.code(31, 0), trim.code(20, 5), trim.code(5, 10), trim.code(1, 30), trim.code(0, 31)]
    points = [(c, law.code_duty(units, c)) for c in codes]
    fitted = model.fit_law(points, units)
    assert fitted.dac_slope == pytest.approx(1.3, abs=0.006)
    assert fitted.word_slope == pytest.approx(0.9, abs=0.006)
    assert fitted.fixed == pytest.approx(50.6, abs=0.02)
    duty = model.curve(fitted, units)
    assert len(duty) == 1024
    assert duty[0] > duty[31] > duty[32 * 31 + 31]


def test_law_fit_refuses_a_rising_law_and_one_point():
    units = [1500 + 15 * dac for dac in range(32)]
    with pytest.raises(model.ModelError):
        model.fit_law([(trim.code(3, 0), 40.0), (trim.code(3, 9), 45.0)], units)
    with pytest.raises(model.ModelError):
        model.fit_law([(trim.code(3, 0), 40.0)], units)
    with pytest.raises(model.ModelError):
        model.fit_law([(trim.code(3, 0), 45.0), (trim.code(3, 9), 40.0)], units[:31])


def test_nearest_code_in_both_orders():
    duty = [None] * 1024
    duty[trim.code(3, 4)] = 43.70
    duty[trim.code(3, 5)] = 43.63
    duty[trim.code(3, 6)] = 43.56
    assert model.nearest_code(duty)[0] == trim.code(3, 5)
    duty[trim.code(3, 4)] = 43.64
    duty[trim.code(3, 5)] = 43.60
    duty[trim.code(3, 6)] = 43.55
    assert model.nearest_code(duty)[0] == trim.code(3, 5)
    duty[trim.code(3, 5)] = 43.40
    with pytest.raises(model.ModelError):
        model.nearest_code(duty)


def test_cut_points_keep_the_fine_codes_of_the_next_word():
    duty = []
    for trim_code in range(1024):
        word, dac = trim.split(trim_code)
        duty.append(40.0 + 0.3 * word - 0.05 * dac)
    cuts = model.cut_points(duty)
    # word S reaches word S - 1's D = 0 duty after six steps of 0.05 %
    assert cuts[31] == 5 and cuts[1] == 5
    assert cuts[0] == 31


def test_cut_points_end_at_a_dead_word():
    duty = [50.0 - 0.01 * c for c in range(1024)]
    for trim_code in range(trim.code(4, 0), 1024):
        duty[trim_code] = None
    cuts = model.cut_points(duty)
    assert cuts[4] == -1 and cuts[0] == -1 and cuts[5] >= 0


def test_laws_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_laws(tmp_path / "absent.csv")
    header = ",".join(model.LAW_FIELDS)
    good = "tt,100,50.6,40,1.3,0.9,5,0.01," + ",".join(str(1500 + 15 * d) for d in range(32))
    path = tmp_path / "laws.csv"
    path.write_text(header + "\n" + good + "\n")
    assert len(model.trim_curve("tt", 100e6, path)) == 1024
    with pytest.raises(model.ModelError):
        model.trim_curve("nokit", 100e6, path)
    path.write_text(header + "\n" + good.replace("50.6", "fifty", 1) + "\n")
    with pytest.raises(model.ModelError):
        model.read_laws(path)
    path.write_text("corner,lo_mhz\ntt,100\n")
    with pytest.raises(model.ModelError):
        model.read_laws(path)


def test_arm_fit_recovers_a_known_third_order():
    gate = np.linspace(0.6, 0.9, 61)
    offset = gate - 0.75
    current = 2.7e-3 + 0.011 * offset + 0.02 * offset ** 2 - 0.05 * offset ** 3
    arm = model.fit_arm(gate, current)
    assert arm.a1 == pytest.approx(0.011, rel=1e-6)
    assert arm.a3 == pytest.approx(-0.05, rel=1e-6)
    assert arm.input_ip3() == pytest.approx(math.sqrt(4 / 3 * 0.011 / 0.05), rel=1e-6)
    assert model.oip3_dbm(model.Arm(1.0, -1.0), 10.0, 1.0) == pytest.approx(10 + 20 * math.log10(math.sqrt(4 / 3)))
    with pytest.raises(model.ModelError):
        model.fit_arm(gate[:5], current[:5])


def test_harmonic_power_is_least_at_the_trim_target():
    duties = np.arange(42.0, 46.0, 0.001)
    powers = [model.harmonic_power_dbc(duty) for duty in duties]
    best = int(np.argmin(powers))
    assert duties[best] == pytest.approx(43.65, abs=0.005)
    assert powers[best] == pytest.approx(-31.9, abs=0.05)
    assert powers[best - 50] > powers[best] + 0.4 and powers[best + 50] > powers[best] + 0.4


def test_noise_sum_relative_to_carrier():
    assert model.noise_dbchz({"a": 1e-18, "b": 1e-18}, 0.0) == pytest.approx(10 * math.log10(2e-15))
    with pytest.raises(model.ModelError):
        model.noise_dbchz({"a": 0.0}, 0.0)


def test_bench_log_records_are_read_and_garbled_lines_fail():
    from aitlo8 import modelbench
    from aitlo8.environment import BenchError
    log = "note\nunit_ohm 0 0.1 20000\nunit_ohm 1 0.11 20300\nvbias = 0.7363\n"
    assert modelbench.records(log, "unit_ohm", 3) == [[0.0, 0.1, 20000.0], [1.0, 0.11, 20300.0]]
    assert modelbench.echoed(log, "vbias") == pytest.approx(0.7363)
    with pytest.raises(BenchError):
        modelbench.records("unit_ohm 0 0.1 2e4Note: gmin stepping\n", "unit_ohm", 3)
    with pytest.raises(BenchError):
        modelbench.records("unit_ohm 0 0.1\n", "unit_ohm", 3)
    with pytest.raises(BenchError):
        modelbench.echoed(log, "vdac")


def test_load_rows_build_each_band_and_a_band_without_its_lo_fails():
    from aitlo8 import modelbench
    from aitlo8.environment import BenchError
    side = model.Load(10e-12, 1e-3, 200e6)
    rows = [f"load 200e6 {frequency:.9g} {side.impedance(frequency).real:.9g} {side.impedance(frequency).imag:.9g}"
            for frequency in model.spectrum_frequencies(200e6)]
    loads = modelbench.output_loads("\n".join(rows), {200e6: 15})
    assert loads[200e6].lumped.capacitance == pytest.approx(10e-12, rel=1e-6)
    assert loads[200e6].impedance(1400e6 - 6.25e6) == pytest.approx(side.impedance(1400e6 - 6.25e6), rel=1e-6)
    without_lo = [row for row in rows if not row.startswith("load 200e6 200000000 ")]
    with pytest.raises(BenchError):
        modelbench.output_loads("\n".join(without_lo), {200e6: 15})
    with pytest.raises(BenchError):
        modelbench.output_loads("\n".join(rows), {200e6: 15, 400e6: 5})


def test_describing_step_gives_the_first_harmonic_of_a_cubic_arm():
    a1, a3, amplitude = 1.2e-2, -3.0e-2, 0.24
    step = model.describing_step(amplitude)
    odd = ((a1 * step + a3 * step ** 3) - (-a1 * step - a3 * step ** 3)) / (2 * step)

    # First harmonic of the current under A cos, by a fine sum
    phase = np.linspace(0, 2 * math.pi, 20000, endpoint=False)
    volts = amplitude * np.cos(phase)
    first = 2 * np.mean((a1 * volts + a3 * volts ** 3) * np.cos(phase)) / amplitude
    assert odd == pytest.approx(first, rel=1e-9)
    assert model.Arm(a1, a3).describing_gain(amplitude) == pytest.approx(first, rel=1e-9)
    assert abs(odd - a1) > 0.1 * abs(a1)
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(model.ModelError):
            model.describing_step(bad)


def test_drain_conversion_of_a_conductance_pulse_is_its_harmonics():
    duty, volts, points = 0.4365, 0.02, 4096
    conductance = model.Pulse(8e-4, 0.44, 0.03, model.Edges.ideal(40))
    moment = np.arange(points) / points

    # Drain current of the eight cells under a cosine and a sine on the drains
    def cells_current(phase):
        total = np.zeros(points)
        for k in range(8):
            pulse = sum(conductance.harmonic(n) * np.exp(2j * math.pi * n * (moment - k / 8)) for n in range(-40, 41)).real
            total += pulse * volts * np.sin(2 * math.pi * moment + phase)
        return total

    drain = model.drain_conversion(cells_current(math.pi / 2), cells_current(0.0), volts)
    for order in (7, 9):
        assert drain.lower[order] == pytest.approx(model.conductance_harmonic(order + 1, conductance), abs=1e-9)
        assert drain.upper[order] == pytest.approx(model.conductance_harmonic(order - 1, conductance), abs=1e-9)
    assert abs(drain.lower[7]) > 1e-5

    # The spectrum reads the same HD7 and HD9 either way
    gain = model.Pulse(1e-2, duty, 0.0, model.Edges.ideal(40))
    load = model.Load(10e-12, 0.0, 200e6)
    by_pulse = model.spectrum(model.Circuit(200e6, gain, conductance, gain, load))
    by_conversion = model.spectrum(model.Circuit(200e6, gain, model.Pulse(0.0, duty, 0.0, gain.edges), gain, load,
                                                 drain))
    for name in ("hd7_db", "hd9_db"):
        assert by_conversion[name] == pytest.approx(by_pulse[name], abs=1e-6)

    # Swapped runs turn the answer, and garbled runs fail
    swapped = model.drain_conversion(cells_current(0.0), cells_current(math.pi / 2), volts)
    assert abs(swapped.lower[7] - drain.lower[7]) > 0.5 * abs(drain.lower[7])
    with pytest.raises(model.ModelError):
        model.drain_conversion(np.ones(points), np.ones(points - 1), volts)
    with pytest.raises(model.ModelError):
        model.drain_conversion(np.full(points, np.nan), np.ones(points), volts)
    with pytest.raises(model.ModelError):
        drain.current(40, True, 1.0)
