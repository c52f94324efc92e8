import numpy as np
import pytest

from hagmix import figures
from hagmix.measure import MeasureError

from raw_files import write_raw

QUAD = [f"@q.xdut.xcore.xquad_{device}.qnpn13g2[ie]" for device in ("xqa1", "xqa2", "xqb1", "xqb2")]
BRANCH = [f"@q.xdut.xcore.xrf_{device}{unit}.qnpn13g2[ic]" for device in ("xq1", "xq4") for unit in "abcd"]
REFERENCES = list(figures.REFERENCES.values())


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(columns[name], np.shape(columns["time"])) for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def record(path, time, scale, vqb=2.7, drop=0.48, supply=-0.03):
    """A record in the wakeup bench's columns: each pair carries 1.5 mA times scale, each RF branch
    3 mA times scale (so each bleed 1.5 mA), each reference 100 uA times scale."""
    columns = {"time": time, "i(vcc)": supply, "v(vcc)": 3.3, "v(xdut.vqb)": vqb,
               "v(xdut.if_p)": 3.3 - drop, "v(xdut.if_n)": 3.3 - drop}
    columns |= {name: -0.75e-3 * scale for name in QUAD}
    columns |= {name: 0.75e-3 * scale for name in BRANCH}
    columns |= {name: -100e-6 * scale for name in REFERENCES}
    write(path, columns)


def wake_case(folder, settled=1.0, vqb=2.7, drop=0.48, supply_after=-2e-6):
    time = np.linspace(0, 4.4e-6, 441)
    scale = np.where(time < figures.WAKE_EDGE, 0.0, settled)
    supply = np.where(time < figures.SHUT_EDGE, -0.03, supply_after)
    record(folder / "wake_record", time, scale, vqb=vqb, drop=drop, supply=supply)
    record(folder / "wake_final", np.linspace(0, 4e-9, 5), 1.0)


def test_wakeup_against_the_mixing_point(tmp_path):
    wake_case(tmp_path, settled=1.04, vqb=2.712, drop=0.456)
    found = figures.wakeup(tmp_path)
    assert found["wake_quad_a_error_pct"] == pytest.approx(4.0)
    assert found["wake_bleed_b_error_pct"] == pytest.approx(4.0)
    assert found["wake_current_error_pct"] == pytest.approx(4.0)
    assert found["wake_vqb_error_mv"] == pytest.approx(12.0)
    assert found["wake_drop_error_pct"] == pytest.approx(5.0)
    assert found["final_quad_ma"] == pytest.approx(3.0)
    assert found["final_bleed_ma"] == pytest.approx(3.0)
    assert found["shut_supply_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("settled", [0.5, 1.5])
def test_wakeup_error_both_ways(tmp_path, settled):
    wake_case(tmp_path, settled=settled)
    assert figures.wakeup(tmp_path)["wake_current_error_pct"] == pytest.approx(50.0)


def test_wakeup_missing_or_garbled_records_fail(tmp_path):
    wake_case(tmp_path)
    (tmp_path / "wake_record").unlink()
    found = figures.wakeup(tmp_path)
    assert isinstance(found["wake_current_error_pct"], MeasureError)
    assert isinstance(found["shut_supply_ua"], MeasureError)

    wake_case(tmp_path)
    text = (tmp_path / "wake_final").read_text().replace(QUAD[0], "@q.other[ie]")
    (tmp_path / "wake_final").write_text(text)
    found = figures.wakeup(tmp_path)
    assert isinstance(found["wake_vqb_error_mv"], MeasureError)

    wake_case(tmp_path)
    (tmp_path / "wake_record").write_text("time i(vcc)\n0 oops\n1e-9 0\n2e-9 0\n")
    found = figures.wakeup(tmp_path)
    assert all(isinstance(value, MeasureError) for value in found.values())


def test_wake_table_is_taken_from_the_en_edge(tmp_path):
    wake_case(tmp_path)
    rows = figures.wake_table(tmp_path, points=13)
    assert rows[0]["time_ns"] == pytest.approx(-100.0)
    assert rows[0]["quad_ma"] == pytest.approx(0.0)
    assert rows[-1]["time_ns"] == pytest.approx(1100.0)
    assert rows[-1]["quad_ma"] == pytest.approx(3.0) and rows[-1]["ib_if_ua"] == pytest.approx(100.0)


def sweep(path, columns):
    supply = np.linspace(0.1, 3.3, 5)
    table = {"v-sweep": supply} | {name: value * supply / 3.3 for name, value in columns.items()}
    lines = [" ".join(table)] + [" ".join(f"{table[name][index]:.12e}" for name in table) for index in range(supply.size)]
    path.write_text("\n".join(lines) + "\n")


SHARES = {"i(vcc_core)": 1e-6, "i(vcc_lo)": 0.5e-6, "i(vcc_if)": 2e-6, "i(vcc_bias)": 1e-6, "i(vcc_enable)": 0.5e-6}


def test_powerdown_currents_and_shares_at_the_sweeps_end(tmp_path):
    sweep(tmp_path / "pd_current", {"i(vcc)": -5.5e-6})
    sweep(tmp_path / "pd_share", SHARES)
    found = figures.powerdown(tmp_path)
    assert found["pd_current_ua"] == pytest.approx(5.5)
    assert found["pd_if_buffer_ua"] == pytest.approx(2.0) and found["pd_enable_ua"] == pytest.approx(0.5)
    assert found["pd_shares_ua"] == pytest.approx(5.0)


def test_powerdown_missing_share_or_file_fails(tmp_path):
    sweep(tmp_path / "pd_current", {"i(vcc)": -5.5e-6})
    sweep(tmp_path / "pd_share", {"i(vcc_core)": 1e-6})
    assert isinstance(figures.powerdown(tmp_path)["pd_enable_ua"], MeasureError)
    (tmp_path / "pd_current").unlink()
    assert isinstance(figures.powerdown(tmp_path)["pd_current_ua"], MeasureError)


def test_powerdown_with_the_lo_is_a_mean_over_whole_periods(tmp_path):
    time = np.concatenate([np.linspace(0, figures.LO_START, 50)[:-1], figures.LO_START + np.arange(0, 1.31e-9, 0.37e-12)])
    current = -3e-6 + 2e-4 * np.sin(2 * np.pi * 77e9 * (time - figures.LO_START)) * (time >= figures.LO_START)
    write_raw(tmp_path / "pd_lo.raw", {"time": time, "i(vcc)": current})
    assert figures.powerdown_lo(tmp_path)["pd_current_lo_ua"] == pytest.approx(3.0, abs=0.05)
    short = time < figures.LO_START + 1e-9
    write_raw(tmp_path / "pd_lo.raw", {"time": time[short], "i(vcc)": current[short]})
    assert isinstance(figures.powerdown_lo(tmp_path)["pd_current_lo_ua"], MeasureError)
    write_raw(tmp_path / "pd_lo.raw", {"time": time, "v(vcc)": 3.3})
    assert "no supply current" in str(figures.powerdown_lo(tmp_path)["pd_current_lo_ua"])


def test_tone_pwl_has_rising_times_and_the_tone():
    lines = figures.tone_pwl().splitlines()
    pairs = [float(word) for line in lines for word in line.removeprefix("+ ").split()]
    times, values = np.array(pairs[0::2]), np.array(pairs[1::2])
    assert times[0] == 0 and values[0] == 0
    assert np.all(np.diff(times) > 0)
    assert np.diff(times[1:]).max() == pytest.approx(figures.PORT_STEP, rel=1e-3)
    assert np.abs(values).max() == pytest.approx(figures.PORT_TONE_V, rel=1e-3)
