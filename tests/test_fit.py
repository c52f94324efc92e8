import math

import numpy as np
import pytest

from hagmix import fit, model
from hagmix.decks import prepare, simulate
from hagmix.measure import MeasureError

FREQUENCY = np.linspace(10e6, 1e9, 991)


def test_one_pole_known_answer():
    response = 940.0 / (1 + 1j * FREQUENCY / 2.3e9)
    h0, pole = fit.one_pole(FREQUENCY, response)
    assert h0 == pytest.approx(940.0, rel=1e-6)
    assert pole == pytest.approx(2.3e9, rel=1e-6)
    # a probe the other way round keeps the pole
    h0, pole = fit.one_pole(FREQUENCY, -response)
    assert (h0, pole) == pytest.approx((-940.0, 2.3e9), rel=1e-6)


def test_one_pole_rejects_a_rising_phase():
    with pytest.raises(MeasureError):
        fit.one_pole(FREQUENCY, 940.0 / (1 - 1j * FREQUENCY / 2.3e9))
    with pytest.raises(MeasureError):
        fit.one_pole(FREQUENCY, -940.0 / (1 - 1j * FREQUENCY / 2.3e9))


def test_one_pole_rejects_a_garbled_run():
    response = 940.0 / (1 + 1j * FREQUENCY / 2.3e9)
    response[5] = np.nan
    with pytest.raises(MeasureError):
        fit.one_pole(FREQUENCY, response)
    with pytest.raises(MeasureError):
        fit.one_pole(FREQUENCY[:-1], response[:-1] * 0 + 940.0 / (1 + 1j * FREQUENCY[1:] / 2.3e9))
    with pytest.raises(MeasureError):
        fit.one_pole(FREQUENCY[:1], np.array([940.0 + 0j]))


def test_fundamental_small_and_large():
    assert fit.fundamental(fit.knee, 1e-4, 1.0, 4.0) == pytest.approx(1e-4, rel=1e-6)
    # a sharp knee clips a large sine to a square wave of height L, whose fundamental is 4 L / pi
    assert fit.fundamental(fit.knee, 1e4, 1.0, 30.0) == pytest.approx(4 / math.pi, rel=1e-3)
    # tanh through the same sum
    assert fit.fundamental(lambda x: np.tanh(x), 1e4) == pytest.approx(4 / math.pi, rel=1e-3)


def test_knee_shape():
    x = np.array([-100.0, -1.0, 0.0, 1e-6, 1.0, 100.0])
    y = fit.knee(x, 0.5, 4.0)
    assert y[2] == 0 and y[3] == pytest.approx(1e-6, rel=1e-9)
    # at x = 2 L the output is 2 L / (1 + 2^n)^(1/n); far above it, L
    assert y[4] == pytest.approx(1.0 / 17 ** 0.25, rel=1e-12)
    assert y[5] == pytest.approx(0.5, rel=1e-6)
    assert np.array_equal(y[:2], -y[[5, 4]])
    # the falling node of rise_held moves freely, so the swing tends to x / 2 + L
    assert fit.rise_held(100.0, 0.5, 4.0) == pytest.approx(50.5, rel=1e-6)
    assert fit.rise_held(1e-6, 0.5, 4.0) == pytest.approx(1e-6, rel=1e-9)
    assert fit.rise_held(-3.0, 0.5, 4.0) == pytest.approx(-fit.rise_held(3.0, 0.5, 4.0))


LINEAR = np.array([0.02, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0])


@pytest.mark.parametrize("shape", [fit.knee, fit.rise_held])
@pytest.mark.parametrize("limit, sharpness", [(0.3, 6.0), (0.5, 2.0), (0.4, 1.3)])
def test_limit_fit_known_compression_curve(shape, limit, sharpness):
    measured = fit.fundamental(shape, LINEAR, limit, sharpness)
    assert fit.limit_fit(LINEAR, measured, shape) == pytest.approx((limit, sharpness), rel=1e-3)
    # in either order, and shuffled
    assert fit.limit_fit(LINEAR[::-1], measured[::-1], shape) == pytest.approx((limit, sharpness), rel=1e-3)
    order = np.random.default_rng(3).permutation(LINEAR.size)
    assert fit.limit_fit(LINEAR[order], measured[order], shape) == pytest.approx((limit, sharpness), rel=1e-3)


def test_limit_fit_tells_a_sharp_knee_from_tanh():
    # the transistors' knee: a tanh of the same limit does not fit a sharp one
    sharp = fit.fundamental(fit.knee, LINEAR, 0.4, 8.0)
    soft = fit.fundamental(lambda x: 0.4 * np.tanh(x / 0.4), LINEAR)
    assert fit.limit_fit(LINEAR, sharp)[1] == pytest.approx(8.0, rel=1e-3)
    assert fit.limit_fit(LINEAR, soft)[1] < 3


def test_limit_fit_needs_compression():
    with pytest.raises(MeasureError):
        fit.limit_fit(LINEAR, LINEAR)
    # one compressed point cannot give two parameters
    with pytest.raises(MeasureError):
        few = np.array([0.02, 0.04, 0.3])
        fit.limit_fit(few, fit.fundamental(fit.knee, few, 0.3, 6.0))
    # no limit inside the range: the run compresses far below its smallest amplitude
    with pytest.raises(MeasureError):
        fit.limit_fit(LINEAR, np.full(LINEAR.size, 1e-5))


def test_a_run_that_does_not_compress_gets_no_knee():
    assert fit.limit_or_none(LINEAR, LINEAR) is None
    few = np.array([0.02, 0.04, 0.3])
    assert fit.limit_or_none(few, fit.fundamental(fit.knee, few, 0.3, 6.0)) is None
    # an expanding run, as followers starved of sink current give, is no knee either
    assert fit.limit_or_none(LINEAR, LINEAR * 1.02) is None
    assert fit.limit_or_none(LINEAR, fit.fundamental(fit.knee, LINEAR, 0.3, 6.0)) == pytest.approx((0.3, 6.0), rel=1e-3)
    with pytest.raises(MeasureError):
        fit.limit_or_none(LINEAR, np.where(LINEAR > 0.5, np.nan, LINEAR))
    with pytest.raises(MeasureError):
        fit.limit_or_none(LINEAR, np.full(LINEAR.size, 1e-5))


def test_limit_fit_rejects_garbled_and_missing_input():
    measured = fit.fundamental(fit.knee, LINEAR, 0.3, 6.0)
    for bad in (np.where(LINEAR > 0.5, np.nan, measured), np.where(LINEAR > 0.5, -measured, measured), measured[:-1],
                np.array([])):
        with pytest.raises(MeasureError):
            fit.limit_fit(LINEAR, bad)
    with pytest.raises(MeasureError):
        fit.limit_fit(LINEAR[:2], measured[:2])
    with pytest.raises(MeasureError):
        fit.limit_fit(np.where(LINEAR > 0.5, 0.0, LINEAR), measured)


def test_branch_currents_recover_ratio_and_cancel_the_if_sides():
    ia, ib = 3.4e-3 * np.exp(1j * 0.3), -3.2e-3 * np.exp(1j * (0.3 + math.radians(4)))
    differential, ratio_db, ratio_deg = fit.branch_currents(
        {"high_p": ia, "high_n": ib, "low_p": ib, "low_n": ia})
    assert ratio_db == pytest.approx(20 * math.log10(3.4 / 3.2), abs=1e-9)
    assert ratio_deg == pytest.approx(-4.0, abs=1e-9)
    assert differential == pytest.approx(abs(ia - ib), rel=1e-9)

    # a gain on the if_p side in both states drops out
    _, sided_db, sided_deg = fit.branch_currents(
        {"high_p": 1.05 * ia, "high_n": ib, "low_p": 1.05 * ib, "low_n": ia})
    assert (sided_db, sided_deg) == pytest.approx((ratio_db, ratio_deg), abs=1e-9)

    # the quad's own devices stay in: pair a at 0.97 and 0.98, pair b at 0.95 and 0.96
    _, skewed_db, skewed_deg = fit.branch_currents(
        {"high_p": 0.97 * ia, "high_n": 0.95 * ib, "low_p": 0.96 * ib, "low_n": 0.98 * ia})
    assert skewed_db == pytest.approx(ratio_db + 10 * math.log10(0.97 * 0.98 / (0.95 * 0.96)), abs=1e-9)
    assert skewed_deg == pytest.approx(-4.0, abs=1e-9)


def test_branch_currents_sign_of_the_ratio():
    # branch a larger gives a positive ratio; swapping the branches flips it
    ia, ib = 3.6e-3, -3.0e-3
    _, forward, _ = fit.branch_currents({"high_p": ia, "high_n": ib, "low_p": ib, "low_n": ia})
    _, backward, _ = fit.branch_currents({"high_p": ib, "high_n": ia, "low_p": ia, "low_n": ib})
    assert forward == pytest.approx(20 * math.log10(1.2), abs=1e-9)
    assert backward == pytest.approx(-forward, abs=1e-9)


def test_branch_currents_missing_state():
    with pytest.raises(MeasureError):
        fit.branch_currents({"high_p": 1e-3, "high_n": -1e-3, "low_p": -1e-3})


def test_efficiency_known_answer():
    rf = 1.38e-4 * np.exp(0.4j)
    if_current = 0.8 * 2 / math.pi * abs(rf) * np.exp(0.7j)
    assert fit.efficiency(if_current, rf) == pytest.approx(0.8, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.efficiency(if_current, 0)
    with pytest.raises(MeasureError):
        fit.efficiency(complex(np.nan, 0), rf)


def test_flatness_either_order():
    curve = np.array([9.1, 9.3, 9.0, 8.7])
    assert fit.flatness(curve) == pytest.approx(0.6)
    assert fit.flatness(curve[::-1]) == pytest.approx(0.6)


def test_input_p1db_known_curve_either_order():
    power = np.arange(-30.0, 11.0)
    gain = 9.0 - np.clip(power + 12.0, 0, None) * 0.5
    # falls 1 dB at -10 dBm
    assert fit.input_p1db(power, gain) == pytest.approx(-10.0)
    assert fit.input_p1db(power[::-1], gain[::-1]) == pytest.approx(-10.0)
    shuffled = np.random.default_rng(7).permutation(power.size)
    assert fit.input_p1db(power[shuffled], gain[shuffled]) == pytest.approx(-10.0)


def test_input_p1db_takes_the_first_fall():
    power = np.array([-30.0, -20.0, -10.0, 0.0])
    gain = np.array([9.0, 7.5, 9.0, 6.0])
    assert fit.input_p1db(power, gain) == pytest.approx(-30 + 10 / 1.5)


def test_input_p1db_not_reached_fails():
    power = np.arange(-30.0, 11.0)
    with pytest.raises(MeasureError):
        fit.input_p1db(power, 9.0 - 0.01 * (power + 30))
    with pytest.raises(MeasureError):
        fit.input_p1db(power, np.where(power > 0, np.nan, 9.0))


def test_read_pairs_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("if_p_dc 2.75\nhigh_p -8e-4 -3.3e-3\n")
    assert model.read_pairs(good) == {"if_p_dc": 2.75, "high_p": complex(-8e-4, -3.3e-3)}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("if_p_dc 2.75\nhigh_p -8e-4 nonsense\n")
    with pytest.raises(MeasureError):
        model.read_pairs(garbled)
    with pytest.raises(MeasureError):
        model.read_pairs(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        model.core_ac(tmp_path)


def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.core_eta(tmp_path, 6.9e-3)
    with pytest.raises(MeasureError):
        model.model_gains(tmp_path)
    with pytest.raises(MeasureError):
        model.if_path_large(tmp_path)
    with pytest.raises(MeasureError):
        model.if_buffer_large(tmp_path)


def test_failed_simulation_fails(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nr1 a 0 $VALUE\nxmissing a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(MeasureError):
        simulate(decks / "broken.sp", tmp_path, {"VALUE": "1k"})
    with pytest.raises(MeasureError):
        prepare(decks / "broken.sp", tmp_path, {})


def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() != 0
    assert "note: model bench stopped" in capsys.readouterr().out


def test_sweep_windows_hold_whole_periods():
    from hagmix import sweeps
    for if_hz in (10e6, 50e6, 100e6, 250e6, 500e6, 1e9):
        start, stop = sweeps.window_for(if_hz)
        assert stop - start >= 2e-9 - 1e-18
        for frequency in (if_hz, sweeps.LO_HZ, sweeps.LO_HZ + if_hz, 2 * sweeps.LO_HZ, 2 * sweeps.LO_HZ + if_hz):
            periods = frequency * (stop - start)
            assert abs(periods - round(periods)) < 1e-6 * periods


def test_sweep_record_needs_its_run(tmp_path):
    from hagmix import sweeps
    assert sweeps.record("rf_band", tmp_path, tmp_path / "out.csv") != 0
    assert not (tmp_path / "out.csv").exists()


def test_curve_agreement_known_answer_either_sign_and_order():
    power = np.array([-30.0, -20.0, -15.0, -10.0, -8.0, -6.0, -4.0])
    gain = np.array([9.0, 9.0, 8.9, 8.6, 8.2, 7.6, 6.0])
    # 1 dB down (8.0 dB) a third of the way from -8 to -6 dBm
    model_power = np.arange(-40.0, 11.0)
    for worst, sign in ((-10.0, 1), (-15.0, -1)):
        model_gain = np.interp(model_power, power, gain) + np.where(model_power == worst, sign * 0.4, 0.0)
        model_gain += np.where(model_power == -20.0, -0.2 * sign, 0.0)
        p1db, difference, where = fit.curve_agreement(power, gain, model_power, model_gain)
        assert p1db == pytest.approx(-8 + 2 / 3)
        assert (difference, where) == pytest.approx((sign * 0.4, worst))
        # in either order
        assert fit.curve_agreement(power[::-1], gain[::-1], model_power[::-1], model_gain[::-1]) == pytest.approx(
            (p1db, difference, where))


def test_curve_agreement_stops_at_the_1db_point():
    power = np.array([-30.0, -20.0, -10.0, -5.0, 0.0])
    gain = np.array([9.0, 9.0, 8.6, 8.0, 4.0])
    model_power = np.arange(-40.0, 11.0)
    # a model far off above the transistors' 1 dB point (-5 dBm) and 0.1 dB off up to it
    model_gain = np.interp(model_power, power, gain) + np.where(model_power > -5, -3.0, 0.1)
    p1db, difference, where = fit.curve_agreement(power, gain, model_power, model_gain)
    assert p1db == pytest.approx(-5.0)
    assert difference == pytest.approx(0.1)
    # the 1 dB point itself is compared
    model_gain = np.interp(model_power, power, gain) + np.where(model_power >= -5, -0.6, 0.0)
    assert fit.curve_agreement(power, gain, model_power, model_gain)[1:] == pytest.approx((-0.6, -5.0))


def test_curve_agreement_rejects_garbled_and_missing_input():
    power = np.array([-30.0, -20.0, -10.0, -5.0, 0.0])
    gain = np.array([9.0, 9.0, 8.6, 8.0, 4.0])
    model_power = np.arange(-40.0, 11.0)
    model_gain = np.interp(model_power, power, gain)
    with pytest.raises(MeasureError):
        fit.curve_agreement(power, np.where(power == -10, np.nan, gain), model_power, model_gain)
    with pytest.raises(MeasureError):
        fit.curve_agreement(power, gain, model_power, np.where(model_power == 0, np.nan, model_gain))
    with pytest.raises(MeasureError):
        fit.curve_agreement(power, gain, model_power[:-1], model_gain)
    with pytest.raises(MeasureError):
        fit.curve_agreement(power, gain, model_power[30:], model_gain[30:])
    with pytest.raises(MeasureError):
        fit.curve_agreement(power, gain, np.array([]), np.array([]))
    with pytest.raises(MeasureError):
        fit.curve_agreement(power[:2], gain[:2], model_power, model_gain)


def write_tables(folder, gain, model_gain, corners=("tt", "tt")):
    power = [-30, -20, -15, -10, -8, -6, -4]
    transistors = folder / "compression.csv"
    transistors.write_text(f"# written by make sweeps from 'signoff sim benches/sweeps.toml compression_sweep --corner {corners[0]}'"
                           " of a test; transistors, extracted core\nprf_dbm,gain_db\n"
                           + "".join(f"{p},{g}\n" for p, g in zip(power, gain)))
    model_table = folder / "model.csv"
    model_table.write_text(f"# written by make sweeps from 'signoff sim signoff/hagmix.toml model --corner {corners[1]}' of a test\n"
                           "curve,x,value\nparam,k,0.7\n"
                           + "".join(f"compression,{p - 0.01},{g}\n" for p, g in zip(range(-40, 11), model_gain)))
    return transistors, model_table


def test_sweep_compare_known_tables(tmp_path, capsys):
    from hagmix import sweeps
    gain = [9.0, 9.0, 8.9, 8.6, 8.2, 7.6, 6.0]
    power = np.arange(-40.0, 11.0) - 0.01
    model_gain = np.interp(power, [-30, -20, -15, -10, -8, -6, -4], gain) - np.where(power > -11, 0.3, 0.0)
    assert sweeps.compare(*write_tables(tmp_path, gain, model_gain)) == 0
    printed = capsys.readouterr().out
    assert "1 dB down at -7.33 dBm" in printed and "there -0.30" in printed and "dB at -10.00 dBm" in printed
    # the tables of two corners are not compared
    assert sweeps.compare(*write_tables(tmp_path, gain, model_gain, ("tt", "slow_cold"))) != 0


def test_sweep_compare_garbled_or_missing_tables(tmp_path):
    from hagmix import sweeps
    gain = [9.0, 9.0, 8.9, 8.6, 8.2, 7.6, 6.0]
    model_gain = np.full(51, 9.0)
    assert sweeps.compare(tmp_path / "none.csv", tmp_path / "none.csv") != 0
    transistors, model_table = write_tables(tmp_path, [9.0, 9.0, "failed", 8.6, 8.2, 7.6, 6.0], model_gain)
    assert sweeps.compare(transistors, model_table) != 0
    transistors, model_table = write_tables(tmp_path, gain, model_gain)
    model_table.write_text(model_table.read_text().replace("compression,-10.01,9.0", "compression,-10.01,nine"))
    assert sweeps.compare(transistors, model_table) != 0
