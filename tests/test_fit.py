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


def test_tanh_fundamental_small_and_large():
    assert fit.tanh_fundamental(1e-4, 1.0) == pytest.approx(1e-4, rel=1e-6)
    # a square wave of height L has a fundamental of 4 L / pi
    assert fit.tanh_fundamental(1e4, 1.0) == pytest.approx(4 / math.pi, rel=1e-2)


def test_tanh_limit_known_compression_curve():
    linear = np.array([0.02, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0])
    for limit in (0.25, 0.5):
        measured = fit.tanh_fundamental(linear, limit)
        assert fit.tanh_limit(linear, measured) == pytest.approx(limit, rel=1e-3)
        # in either order
        assert fit.tanh_limit(linear[::-1], measured[::-1]) == pytest.approx(limit, rel=1e-3)


def test_tanh_limit_needs_compression():
    linear = np.array([0.02, 0.04, 0.06])
    with pytest.raises(MeasureError):
        fit.tanh_limit(linear, linear)
    with pytest.raises(MeasureError):
        fit.tanh_limit(linear, np.array([0.02, -0.01, 0.05]))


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
