import math
from pathlib import Path

import numpy as np
import pytest

from hagmix import figures
from hagmix.measure import MeasureError, average, imbalance, read_raw, read_waveforms, tone, worst
from hagmix.netlist import hbts, read_deck

STEP = 0.5e-12
WINDOW = (15e-9, 17e-9)


def grid(start=14e-9, stop=17e-9):
    return np.arange(round(start / STEP), round(stop / STEP) + 1) * STEP


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_tone_amplitude_and_phase():
    time = grid()
    for phase in (40.0, -40.0, 170.0):
        signal = 0.37 * np.cos(2 * math.pi * 77.5e9 * (time - WINDOW[0]) + math.radians(phase))
        signal += 0.2 * np.cos(2 * math.pi * 77.0e9 * (time - WINDOW[0]))
        found = tone(time, signal, 77.5e9, *WINDOW, also=(77.0e9,))
        assert abs(found) == pytest.approx(0.37, rel=1e-6)
        assert math.degrees(np.angle(found)) == pytest.approx(phase, abs=1e-4)
        assert abs(tone(time, signal, 77.5e9, *WINDOW)) == pytest.approx(0.37, rel=1e-3)


def test_tone_phase_is_taken_at_the_window_start():
    time = grid()
    signal = np.sin(2 * math.pi * 0.5e9 * (time - WINDOW[0]))
    assert math.degrees(np.angle(tone(time, signal, 0.5e9, *WINDOW))) == pytest.approx(-90.0, abs=1e-4)


def test_tone_on_a_ramp():
    time = grid()
    ramp = 0.84e-3 * (time - WINDOW[0]) / 2e-9 + 0.3
    signal = 1e-3 * np.cos(2 * math.pi * 0.5e9 * (time - WINDOW[0])) + ramp
    assert abs(tone(time, signal, 0.5e9, *WINDOW)) == pytest.approx(1e-3, rel=1e-4)
    inside = (time >= WINDOW[0]) & (time < WINDOW[1])
    plain = 2 * np.mean(signal[inside] * np.exp(-2j * math.pi * 0.5e9 * (time[inside] - WINDOW[0])))
    assert abs(abs(plain) - 1e-3) > 1e-5 * 3


def test_tone_refuses_a_fractional_period_or_a_short_record():
    time = grid()
    with pytest.raises(MeasureError):
        tone(time, np.zeros_like(time), 0.7e9, *WINDOW)
    with pytest.raises(MeasureError):
        tone(time, np.zeros_like(time), 0.5e9, WINDOW[1], WINDOW[0])
    with pytest.raises(MeasureError):
        tone(time[time < 16e-9], np.zeros(np.sum(time < 16e-9)), 0.5e9, *WINDOW)


def test_imbalance_sign_and_order():
    current_a, current_b = 1.1 * np.exp(1j * math.radians(-172.0)), 1.0
    amplitude, phase = imbalance(current_a, current_b)
    assert amplitude == pytest.approx(20 * math.log10(1.1))
    assert phase == pytest.approx(8.0)
    amplitude, phase = imbalance(current_b, current_a)
    assert amplitude == pytest.approx(-20 * math.log10(1.1))
    assert phase == pytest.approx(-8.0)


def test_worst_in_both_orders():
    assert worst([0.2, -0.7]) == -0.7
    assert worst([-0.7, 0.2]) == -0.7
    assert worst([3.0, 5.0], key=lambda value: value) == 5.0
    assert worst([5.0, 3.0], key=lambda value: value) == 5.0
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        read_waveforms(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(out_p)\n0 1\n1e-12 oops\n2e-12 3\n")
    with pytest.raises(MeasureError, match="unreadable row"):
        read_waveforms(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(out_p) v(out_n)\n0 1\n1e-12 2\n2e-12 3\n")
    with pytest.raises(MeasureError):
        read_waveforms(short)
    raw = tmp_path / "vce.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(MeasureError, match="announced"):
        read_raw(raw)


def mixer_files(folder, gain_db=8.0, missing=()):
    time = grid()
    source = 0.02
    if_peak = math.sqrt(10 ** ((gain_db + 10 * math.log10(source ** 2 / 400 / 1e-3)) / 10) * 1e-3 * 200)
    phase = 2 * math.pi * (time - WINDOW[0])
    files = {
        "out.dat": {"time": time, "v(out_p)": 1.9 + if_peak / 2 * np.cos(0.5e9 * phase), "v(out_n)": 1.9 - if_peak / 2 * np.cos(0.5e9 * phase)},
        "port.dat": {"time": time, "v(rf_in)": source / 2 * np.cos(77.5e9 * phase) + 1e-3 * np.cos(77.0e9 * phase),
                     "v(rf_src)": source * np.cos(77.5e9 * phase)},
        "quad.dat": {"time": time, **{f"@q.xdut.xcore.xquad_{name}.qnpn13g2[ie]": sign * 1e-3 * np.cos(77.5e9 * phase) / 2
                                      for name, sign in (("xqa1", 1), ("xqa2", 1), ("xqb1", -1), ("xqb2", -1))}},
        "supply.dat": {"time": time, "i(vcc)": np.full_like(time, -0.04)},
        "if_nodes.dat": {"time": time, "v(xdut.if_p)": 2.74 + 0.01 * np.cos(0.5e9 * phase) + 0.02 * np.cos(77.0e9 * phase),
                         "v(xdut.if_n)": 2.76 - 0.01 * np.cos(0.5e9 * phase) + 0.02 * np.cos(77.0e9 * phase)},
    }
    for name, columns in files.items():
        if name not in missing:
            write(folder / name, columns)


def test_mixer_figures(tmp_path):
    mixer_files(tmp_path, gain_db=8.0)
    found = figures.mixer(tmp_path, 3.3)
    assert found["gain_db"] == pytest.approx(8.0, abs=1e-4)
    assert found["imbalance_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["imbalance_deg"] == pytest.approx(0.0, abs=1e-4)
    assert found["isolation_db"] == pytest.approx(-10 * math.log10(1e-6 / 100 / 1e-3), abs=1e-4)
    assert found["power_mw"] == pytest.approx(132.0, rel=1e-6)
    assert found["if_cm_v"] == pytest.approx(2.75, abs=1e-6)


def test_if_common_mode_without_its_record(tmp_path):
    mixer_files(tmp_path, missing=("if_nodes.dat",))
    found = figures.mixer(tmp_path, 3.3)
    assert isinstance(found["if_cm_v"], MeasureError)
    assert found["gain_db"] == pytest.approx(8.0, abs=1e-4)
    (tmp_path / "if_nodes.dat").write_text("time v(xdut.if_p)\n0 2.7\n1e-12 2.7\n2e-12 2.7\n")
    assert isinstance(figures.mixer(tmp_path, 3.3)["if_cm_v"], MeasureError)


def test_average_over_whole_periods():
    time = grid()
    signal = 1.3 + 0.4 * np.sin(2 * math.pi * 0.5e9 * (time - WINDOW[0])) + 0.1 * np.cos(2 * math.pi * 77.0e9 * time)
    assert average(time, signal, *WINDOW) == pytest.approx(1.3, abs=1e-9)
    assert average(time, -signal, *WINDOW) == pytest.approx(-1.3, abs=1e-9)
    with pytest.raises(MeasureError):
        average(time[time < 16e-9], signal[time < 16e-9], *WINDOW)
    with pytest.raises(MeasureError):
        average(time, signal, WINDOW[1], WINDOW[0])
    uneven = np.concatenate([time[time < 16e-9], time[time >= 16e-9][::2]])
    with pytest.raises(MeasureError, match="evenly"):
        average(uneven, np.ones_like(uneven), *WINDOW)


def test_a_missing_probe_voids_only_its_figures(tmp_path, capsys):
    mixer_files(tmp_path, missing=("quad.dat",))
    found = figures.mixer(tmp_path, 3.3)
    assert isinstance(found["imbalance_db"], MeasureError)
    assert isinstance(found["imbalance_deg"], MeasureError)
    assert found["gain_db"] == pytest.approx(8.0, abs=1e-4)
    assert figures.report(found) == 0
    printed = capsys.readouterr().out
    assert "imbalance_db =" not in printed and "gain_db = 8" in printed
    assert figures.report({"gain_db": MeasureError("gone")}) == 1


def test_hbts_of_a_two_level_netlist():
    found = hbts(read_deck("tests/cases/two_level.sp"))
    assert found == [("xdut.xa.xq1", "vcc", "xdut.xa.e"), ("xdut.xq2", "xdut.mid", "0")]


def write_raw(path, columns):
    names = list(columns)
    header = "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(columns[names[0]])}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(header.encode() + np.column_stack([columns[name] for name in names]).astype("<f8").tobytes())


@pytest.mark.parametrize("order", [(1.2, 1.45), (1.45, 1.2)])
def test_vce_peaks_pick_the_highest_device(tmp_path, order):
    (tmp_path / "vce.sp").write_text(Path("tests/cases/two_level.sp").read_text())
    time = np.linspace(0, 1e-9, 50)
    inner, outer = order
    write_raw(tmp_path / "vce.raw", {
        "time": time,
        "v(vcc)": np.full_like(time, 3.3),
        "v(xdut.xa.e)": 3.3 - inner + 0.05 - 0.05 * np.sin(2e10 * time),
        "v(xdut.mid)": outer + 0.05 * np.sin(2e10 * time),
    })
    peaks, highest = figures.vce_peaks(tmp_path)
    assert peaks["xdut.xa.xq1"] == pytest.approx(inner, abs=2e-3)
    assert peaks["xdut.xq2"] == pytest.approx(outer + 0.05, abs=2e-3)
    assert highest == pytest.approx(max(inner, outer + 0.05), abs=2e-3)


def test_vce_peaks_fail_on_a_missing_node(tmp_path):
    (tmp_path / "vce.sp").write_text(Path("tests/cases/two_level.sp").read_text())
    time = np.linspace(0, 1e-9, 50)
    write_raw(tmp_path / "vce.raw", {"time": time, "v(vcc)": np.full_like(time, 3.3)})
    with pytest.raises(MeasureError, match="no voltage for node"):
        figures.vce_peaks(tmp_path)


def test_crest_between_samples():
    time = np.arange(0, 200) * STEP
    swing = 0.5 * np.cos(2 * math.pi * 77.0e9 * time - 2 * math.pi * 77.0e9 * 1.25e-12) + 1.1
    assert 1.6 - swing.max() > 1e-3
    assert figures.crest(time, swing) == pytest.approx(1.6, abs=5e-5)


def test_crest_at_the_record_ends_and_on_a_plateau():
    time = np.arange(0, 20) * STEP
    assert figures.crest(time, np.linspace(1.0, 1.4, 20)) == pytest.approx(1.4)
    assert figures.crest(time, np.linspace(1.4, 1.0, 20)) == pytest.approx(1.4)
    assert figures.crest(time, np.full(20, 1.3)) == pytest.approx(1.3)
    assert figures.crest(time, 0.0) == 0.0


def test_vce_peaks_include_the_start_of_the_record(tmp_path):
    (tmp_path / "vce.sp").write_text(Path("tests/cases/two_level.sp").read_text())
    time = np.arange(0, 400) * STEP
    turn_on = 0.1 * np.exp(-time / 20e-12)
    write_raw(tmp_path / "vce.raw", {
        "time": time,
        "v(vcc)": np.full_like(time, 3.3),
        "v(xdut.xa.e)": np.full_like(time, 2.1),
        "v(xdut.mid)": 1.3 + turn_on,
    })
    peaks, highest = figures.vce_peaks(tmp_path)
    assert peaks["xdut.xq2"] == pytest.approx(1.4)
    assert highest == pytest.approx(1.4)


def test_post_prints_the_mixer_figures(tmp_path, monkeypatch, capsys):
    from hagmix import post
    mixer_files(tmp_path, gain_db=7.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main("mixer") == 0
    printed = capsys.readouterr().out
    assert "gain_db = 7" in printed and "power_mw = 132" in printed
    assert post.main("nobench") == 1


@pytest.mark.parametrize("ratio_db, lag_deg", [(0.6, 7.0), (-0.6, -7.0)])
def test_rf_ac_branch_balance(tmp_path, ratio_db, lag_deg):
    time = grid(0.0, 1.2e-9)
    phase = 2 * math.pi * 77.5e9 * (time - figures.RF_AC_WINDOW[0])
    size_a = 1e-3 * 10 ** (ratio_db / 20) / 2
    columns = {"time": time}
    for name in ("xqa1", "xqa2"):
        columns[f"@q.xdut.xcore.xquad_{name}.qnpn13g2[ie]"] = -1.8e-3 + size_a * np.cos(phase + math.radians(lag_deg))
    for name in ("xqb1", "xqb2"):
        columns[f"@q.xdut.xcore.xquad_{name}.qnpn13g2[ie]"] = -1.8e-3 - 0.5e-3 * np.cos(phase)
    write(tmp_path / "quad.dat", columns)
    found = figures.rf_ac(tmp_path)
    assert found["rf_branch_db"] == pytest.approx(ratio_db, abs=1e-6)
    assert found["rf_branch_deg"] == pytest.approx(lag_deg, abs=1e-4)


def test_rf_ac_without_its_record(tmp_path):
    found = figures.rf_ac(tmp_path)
    assert isinstance(found["rf_branch_db"], MeasureError) and isinstance(found["rf_branch_deg"], MeasureError)


def sample_runs(folder, values):
    for index, (amplitude, phase) in enumerate(values, start=1):
        run = folder / "spec" / "mixer" / f"slow_hot_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_db = 8\nimbalance_db = {amplitude}\nimbalance_deg = {phase}\npower_mw = 100\n"
                                      f"if_cm_v = {2.5 + 0.01 * index}\n")


def test_sampling_statistics(tmp_path):
    from hagmix import sampling
    sample_runs(tmp_path, [(0.1, 2.0), (0.3, -2.0), (0.2, 0.0)])
    found = sampling.samples(tmp_path)
    mean, sigma = sampling.statistics(found["slow_hot"]["imbalance_db"])
    assert mean == pytest.approx(0.2) and sigma == pytest.approx(0.1)
    mean, sigma = sampling.statistics(found["slow_hot"]["imbalance_deg"])
    assert mean == pytest.approx(0.0) and sigma == pytest.approx(2.0)
    mean, sigma = sampling.statistics(found["slow_hot"]["if_cm_v"])
    assert mean == pytest.approx(2.52) and sigma == pytest.approx(0.01)


def test_sampling_lists_each_sample_in_order(tmp_path):
    from hagmix import sampling
    sample_runs(tmp_path, [(0.1 * index, 0.0) for index in range(1, 12)])
    found = sampling.samples(tmp_path)
    assert found["slow_hot"]["imbalance_db"][9] == pytest.approx(1.0)
    rows = sampling.sample_table(found, "slow_hot").splitlines()
    assert "   * - 10" in rows and rows[rows.index("   * - 10") + 1] == "     - 1.000"


def test_sampling_fails_on_a_missing_or_garbled_run(tmp_path):
    from hagmix import sampling
    with pytest.raises(MeasureError):
        sampling.samples(tmp_path)
    sample_runs(tmp_path, [(0.1, 2.0), (0.3, -2.0)])
    (tmp_path / "spec" / "mixer" / "slow_hot_sample_2" / "post.log").write_text("imbalance_db = nan\n")
    with pytest.raises(MeasureError):
        sampling.samples(tmp_path)
    with pytest.raises(MeasureError):
        sampling.statistics([0.1])


def test_rf_stage_of_the_extracted_and_the_schematic_core():
    from hagmix.netlist import core_rf_stage
    extracted = core_rf_stage(read_deck(Path(__file__).parent / "cases" / "core_extracted.sp"))
    assert extracted == {"xrf_xq1a", "x23", "cw0"}
    schematic = core_rf_stage(["xbench a b core", ".subckt core rf a b lo_p if_p vqb", "xrf rf a b rf_stage",
                               "xquad a b lo_p if_p vqb quad", ".ends"])
    assert schematic == {"xrf"}
    assert figures._in_rf_stage("q.xcore.xrf_xq1a.qnpn13g2", extracted)
    assert not figures._in_rf_stage("q.xcore.xquad_xqa1.qnpn13g2", extracted)
    assert not figures._in_rf_stage("n.xcore.x40.nr1", extracted)
    assert figures._in_rf_stage("n.xport.xlm.rs", extracted)
    with pytest.raises(MeasureError):
        core_rf_stage(["xbench a b quad"])
