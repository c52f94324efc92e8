import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from raw_files import write_operating_point, write_raw

from hagmix import decks, figures, modes, powerdown
from hagmix.measure import MeasureError, node_voltage, read_raw
from hagmix.netlist import flatten, read_deck

CASES = Path(__file__).parent / "cases"
VT_LN10_27C = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(10)


def structure_voltages(**changes):
    nodes = {node for element in flatten(read_deck(CASES / "pd_structure.sp")) for node in element.nodes}
    voltages = dict.fromkeys(nodes, 0.0)
    for node in ("vcc", "xdut.gup", "xdut.brails", "xdut.boff", "xdut.gon", "xdut.b"):
        voltages[node] = 3.3
    voltages["en"] = 1.2
    voltages.update({key.replace("__", "."): value for key, value in changes.items()})
    return voltages


def structure(**changes):
    elements = flatten(read_deck(CASES / "pd_structure.sp"))
    values = {f"v({node})": value for node, value in structure_voltages(**changes).items()}
    return powerdown.Structure(elements, values)


# flattening

def test_flatten_names_kinds_and_pins():
    elements = {element.path: element for element in flatten(read_deck(CASES / "pd_structure.sp"))}
    assert elements["xdut.xties.xqvss"].kind == "hbt"
    assert elements["xdut.xties.xqvss"].nodes == ("xdut.xties.cvss", "xdut.xties.bvss", "xdut.xties.evss", "0")
    assert elements["xdut.xties.xmon"].nodes == ("xdut.xties.bon", "xdut.gup", "xdut.xties.eon", "0")
    assert elements["xdut.xmon"].kind == "pmos" and elements["xdut.xmon"].nodes == ("xdut.gon", "xdut.gsw", "vcc", "vcc")
    assert elements["xdut.xrres"].kind == "resistor" and elements["xdut.xrres"].nodes == ("xdut.mid", "0")
    assert elements["xdut.xlres"].kind == "inductor" and elements["xdut.xlres"].nodes == ("xdut.gres", "xdut.mid")
    assert elements["xdut.xcgap"].kind == "capacitor" and elements["xdut.cgap"].kind == "capacitor"
    assert elements["xdut.lgap"].kind == "inductor" and elements["xdut.igap"].kind == "isource"
    assert elements["vcc"].kind == "vsource" and elements["vcc"].nodes == ("vcc", "0")
    assert "xdut.xlres.rs" not in elements


def test_flatten_refuses_a_garbled_netlist(tmp_path):
    deck = tmp_path / "run.sp"
    for body in ("xq1 c b npn13G2 Nx=1", "xq1 c b e 0 npn13G3", "xa a b inner", "e1 a 0 b 0 2", "r1 a"):
        deck.write_text(f"garbled\n.subckt inner a\nr1 a 0 1k\n.ends inner\n{body}\n.end\n")
        with pytest.raises(MeasureError):
            flatten(read_deck(deck))
    deck.write_text("garbled\n.subckt inner a\nr1 a 0 1k\nxa a 0 0 0 npn13G2\n.end\n")
    with pytest.raises(MeasureError, match="no .ends"):
        flatten(read_deck(deck))


def test_the_first_definition_of_a_subcircuit_is_kept():
    cards = ["xdut 1 0 cell", ".subckt cell a b", "r1 a b 1k", ".ends", ".subckt cell a b", "c1 a b 1f", ".ends"]
    assert [element.kind for element in flatten(cards)] == ["resistor"]


def test_flattened_names_match_an_ngspice_operating_point(tmp_path):
    deck = tmp_path / "names.sp"
    deck.write_text("names\n.subckt leg top bottom\nr1 top mid 1k\nr2 mid bottom 1k\n.ends leg\n"
                    ".subckt pair top\nxu top mid leg\nxd mid 0 leg\n.ends pair\nv1 vcc 0 2\nxdut vcc pair\n"
                    ".control\nset filetype=binary\nop\nwrite names_op.raw\ntran 1n 10n\nwrite names_tran.raw\n"
                    "dc v1 0 4 0.5\nwrite names_dc.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    values = powerdown.read_operating_point(tmp_path / "names_op.raw")
    nodes = {node for element in flatten(read_deck(deck)) for node in element.nodes} - {"0"}
    assert nodes == {"vcc", "xdut.mid", "xdut.xu.mid", "xdut.xd.mid"}
    assert node_voltage(values, "xdut.xu.mid", "test") == pytest.approx(1.5)
    assert node_voltage(values, "xdut.xd.mid", "test") == pytest.approx(0.5)
    assert read_raw(tmp_path / "names_tran.raw")["v(xdut.mid)"][-1] == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="not one operating point"):
        powerdown.read_operating_point(tmp_path / "names_tran.raw")
    # a supply sweep's last point, at 4 V
    swept = powerdown.read_operating_point(tmp_path / "names_dc.raw")
    assert node_voltage(swept, "xdut.xu.mid", "test") == pytest.approx(3.0)


# holding and ties

def test_floating_and_held_nodes():
    found = structure()
    assert set(found.floating) == {"xdut.gdio", "xdut.bdio", "xdut.goff"}
    assert found.floating["xdut.bdio"] == ["base of xdut.xqdio", "base of xdut.xquse"]
    for node in ("xdut.gres", "xdut.gon", "xdut.gsw", "en", "xdut.xties.bon", "xdut.xties.brails"):
        assert node in found.held


def test_a_diode_connected_mos_holds_its_gate_only_while_on():
    assert "xdut.gdio" not in structure(xdut__gdio=1.5).floating
    assert "xdut.gdio" in structure(xdut__gdio=0.9).floating
    assert "xdut.bdio" in structure(xdut__bdio=0.8, xdut__edio=0.0).floating


def test_ties():
    found = structure()
    assert found.ties["xdut.xties.xqvss"] == ["xdut.xties.xrbvss", "xdut.xties.xrevss"]
    assert found.ties["xdut.xties.xqon"] == ["xdut.xties.xmon"]
    assert found.ties["xdut.xties.xqrails"] is None
    assert found.ties["xdut.xties.xqoff"] is None
    assert found.ties["xdut.xqdio"] is None and found.ties["xdut.xquse"] is None


@pytest.mark.parametrize("gate, tied", [(1.05, True), (0.95, False)])
def test_a_switch_is_a_path_only_above_one_volt(gate, tied):
    found = structure(xdut__gup=gate)
    assert (found.ties["xdut.xties.xqon"] is not None) is tied


def test_a_switch_conducts_from_its_outer_terminal():
    assert "xdut.gon" in structure(xdut__gsw=2.4).floating
    assert "xdut.gon" not in structure(xdut__gsw=2.4, xdut__gon=3.5).floating
    assert structure(xdut__gup=1.05, xdut__xties__eon=0.1).ties["xdut.xties.xqon"] == ["xdut.xties.xmon"]
    assert structure(xdut__gup=1.05, xdut__xties__eon=0.1, xdut__xties__bon=0.1).ties["xdut.xties.xqon"] is None


def test_an_off_switch_leaves_its_gate_line_floating():
    assert "xdut.goff" in structure(xdut__gsw=0.0).floating
    assert "xdut.goff" not in structure(xdut__gsw=3.3, xdut__goff=0.0).floating


# power-down figures

def figure_case(folder, peaks=(1.2, 1.4), tied_vce=1.7, tied_vbe=0.2, op_peak=None):
    (folder / "run.sp").write_text((CASES / "pd_figures.sp").read_text())
    first, second = peaks
    op = {"vcc": 3.6, "xdut.b1": 3.6, "xdut.b2": 3.6, "xdut.e1": 1.0, "xdut.e2": 1.0, "xdut.c1": 1.0 + (op_peak or 0.9),
          "xdut.c2": 1.9, "xdut.b3": 0.0, "xdut.e3": 0.0, "xdut.c3": 1.0, "xdut.a": 0.12, "xdut.b": -0.03}
    write_operating_point(folder / "pd_op.raw", op)

    # one crest, halfway between two samples, where the samples read 3.7 mV low
    time = np.arange(30) * 0.5e-12
    swing = np.cos(2 * math.pi * 77e9 * (time - 3.25e-12))
    write_raw(folder / "pd_lo.raw", {
        "time": time, "v(vcc)": 3.6, "v(xdut.b1)": 3.6, "v(xdut.b2)": 3.6,
        "v(xdut.e1)": 1.0, "v(xdut.c1)": 1.0 + first - 0.5 + 0.5 * swing,
        "v(xdut.e2)": 1.0, "v(xdut.c2)": 1.0 + second - 0.5 + 0.5 * swing,
        "v(xdut.e3)": 0.0, "v(xdut.c3)": tied_vce - 0.2 + 0.2 * swing,
        "v(xdut.b3)": np.where(swing > 0, tied_vbe, math.copysign(0.5, tied_vbe)),
    })


@pytest.mark.parametrize("peaks, device", [((1.2, 1.4), "xdut.xq2"), ((1.4, 1.2), "xdut.xq1")])
def test_pd_figures_pick_the_worst_in_both_orders(tmp_path, peaks, device):
    figure_case(tmp_path, peaks)
    found, lines = powerdown.pd_stress(tmp_path)
    assert found["pd_vce_untied_max_v"] == pytest.approx(1.4, abs=2e-4)
    assert f"worst for pd_vce_untied_max_v: {device}, 1.4000 V" in "\n".join(lines)
    assert found["pd_vce_tied_max_v"] == pytest.approx(1.7, abs=2e-4)
    assert found["pd_vce_max_v"] == pytest.approx(1.7, abs=2e-4)
    assert "worst for pd_vce_max_v: xdut.xq3, 1.7000 V of VCE at 0.003 ns" in lines
    assert found["pd_tied_vbe_max_v"] == pytest.approx(0.2)
    assert found["pd_floating_nodes"] == 0
    assert found["pd_a_v"] == pytest.approx(0.12) and found["pd_b_v"] == pytest.approx(-0.03)
    assert "tied xdut.xq3: base xdut.b3 to emitter xdut.e3 through xdut.xrb3, xdut.xre3" in lines


def test_pd_figures_take_the_operating_point(tmp_path):
    figure_case(tmp_path, op_peak=2.9)
    found, lines = powerdown.pd_stress(tmp_path)
    assert found["pd_vce_untied_max_v"] == pytest.approx(2.9)
    assert found["pd_vce_max_v"] == pytest.approx(2.9)
    assert "worst for pd_vce_untied_max_v: xdut.xq1, 2.9000 V of VCE in the operating point" in lines


def test_pd_vce_counts_every_hbt_whatever_its_tie(tmp_path):
    figure_case(tmp_path, peaks=(1.2, 1.3), tied_vce=1.45)
    found, lines = powerdown.pd_stress(tmp_path)
    assert found["pd_vce_max_v"] == pytest.approx(1.45, abs=2e-4)
    figure_case(tmp_path, peaks=(1.2, 1.5), tied_vce=1.45)
    found, lines = powerdown.pd_stress(tmp_path)
    assert found["pd_vce_max_v"] == pytest.approx(1.5, abs=2e-4)
    assert "worst for pd_vce_max_v: xdut.xq2, 1.5000 V of VCE at 0.003 ns" in lines


def test_tied_vbe_counts_only_above_the_stress_line(tmp_path):
    figure_case(tmp_path, tied_vbe=-0.25)
    assert powerdown.pd_stress(tmp_path)[0]["pd_tied_vbe_max_v"] == pytest.approx(0.25)
    figure_case(tmp_path, tied_vce=1.4)
    found, lines = powerdown.pd_stress(tmp_path)
    assert found["pd_tied_vbe_max_v"] == 0.0
    assert any(line.startswith("no tied HBT stands above") for line in lines)


def test_pd_missing_inputs_fail(tmp_path):
    figure_case(tmp_path)
    (tmp_path / "pd_lo.raw").unlink()
    found, _ = powerdown.pd_stress(tmp_path)
    for name in ("pd_vce_max_v", "pd_vce_untied_max_v", "pd_vce_tied_max_v", "pd_tied_vbe_max_v"):
        assert isinstance(found[name], MeasureError)
    assert found["pd_floating_nodes"] == 0

    (tmp_path / "pd_op.raw").unlink()
    found, _ = powerdown.pd_stress(tmp_path)
    assert all(isinstance(value, MeasureError) for value in found.values())
    assert len(found) == 7


def test_pd_missing_node_fails(tmp_path):
    figure_case(tmp_path)
    write_operating_point(tmp_path / "pd_op.raw", {"vcc": 3.6, "xdut.c1": 1.0})
    found, _ = powerdown.pd_stress(tmp_path)
    assert isinstance(found["pd_vce_untied_max_v"], MeasureError)
    assert isinstance(found["pd_a_v"], MeasureError)
    assert "no voltage for node" in str(found["pd_vce_untied_max_v"])


def test_pd_garbled_netlist_fails(tmp_path):
    figure_case(tmp_path)
    (tmp_path / "run.sp").write_text("garbled\nxdut vcc 0 three\nvcc vcc 0 3.6\n.end\n")
    found, _ = powerdown.pd_stress(tmp_path)
    assert len(found) == 7 and all(isinstance(value, MeasureError) for value in found.values())


# stress through the changes

STRESS_RECORDS = ("supply", "fast", "wake", "shut", "lo")
# q1 stands for the LO balun's pair: the lift is added where it conducts
DRIVER = ("xdut.xq1",)


def stress_case(folder, records=STRESS_RECORDS, supply=(2.1, 1.3), lo_crest=(1.3, 1.0), edge=0.0, idle=(3.0, 2.8)):
    """q1 and q2 of the figures deck. In every record but the lo, q1 stands at supply[0] while it
    conducts and q2 at supply[1]; they stand at idle[0] and idle[1] earlier, while they do not. en
    falls after the active sample (the last for supply, fast and wake, the first for shut), and q3
    conducts there alone."""
    (folder / "run.sp").write_text((CASES / "pd_figures.sp").read_text())
    time = np.arange(100) * 10e-9
    base = {"time": time, "v(vcc)": 3.6, "v(xdut.b3)": 0.0, "v(xdut.e3)": 0.0, "v(xdut.c3)": 1.0}
    for name in records:
        if name == "lo":
            continue
        active = -1 if name != "shut" else 0
        columns = dict(base)
        index = np.arange(time.size)
        columns["v(en)"] = np.where(index <= index[active], 1.2, 0.0)
        # q3 conducts only at the active sample
        columns["v(xdut.b3)"] = np.where(index == index[active], 0.85, 0.5)
        for device, stand, waiting in (("1", supply[0], idle[0]), ("2", supply[1], idle[1])):
            vbe = np.full_like(time, 0.5)
            vbe[active] = 0.85
            vbe[40] = 0.85 - VT_LN10_27C - edge
            vce = np.full_like(time, waiting)
            vce[active] = 1.0
            vce[40] = stand
            columns |= {f"v(xdut.b{device})": vbe, f"v(xdut.e{device})": 0.0, f"v(xdut.c{device})": vce}
        write_raw(folder / f"stress_{name}.raw", columns)
    if "lo" in records:
        time = np.arange(200) * 0.2e-12
        swing = np.sin(2 * math.pi * 77e9 * time)
        columns = {"time": time, "v(vcc)": 3.6, "v(xdut.b3)": 0.0, "v(xdut.e3)": 0.0, "v(xdut.c3)": 1.0}
        for device, peak in (("1", lo_crest[0]), ("2", lo_crest[1])):
            columns |= {f"v(xdut.b{device})": 0.85 + 0.1 * swing, f"v(xdut.e{device})": 0.0,
                        f"v(xdut.c{device})": 1.0 + (peak - 1.0) * swing}
        write_raw(folder / "stress_lo.raw", columns)


def test_stress_adds_the_lo_crest_lift(tmp_path):
    stress_case(tmp_path)
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert found["stress_vce_max_v"] == pytest.approx(2.1 + 0.3, abs=2e-4)
    for name in ("supply", "fast", "wake", "shut"):
        assert found[f"stress_{name}_vce_max_v"] == pytest.approx(2.4, abs=2e-4)
        assert found[f"stress_{name}_vce_all_max_v"] == pytest.approx(3.0)
    assert found["stress_vce_all_max_v"] == pytest.approx(3.0)
    assert found["stress_lo_vce_max_v"] == pytest.approx(1.3, abs=0.01)
    assert lines[1] == "worst stress at any current: xdut.xq1 in the supply record at 0.000 ns"
    assert lines[2] == "stress at any current 1: xdut.xq1, supply at 0.000 ns, VCE 3.0000 V, lift 0.0000 V, stress 3.0000 V"
    assert lines[3] == "stress at any current 2: xdut.xq2, supply at 0.000 ns, VCE 2.8000 V, lift 0.0000 V, stress 2.8000 V"
    assert lines[5] == "worst stress while conducting: xdut.xq1 in the supply record at 400.000 ns"
    assert lines[6] == "stress while conducting 1: xdut.xq1, supply at 400.000 ns, VCE 2.1000 V, lift 0.3000 V, stress 2.4000 V"
    assert lines[7] == "stress while conducting 2: xdut.xq2, supply at 400.000 ns, VCE 1.3000 V, lift 0.0000 V, stress 1.3000 V"
    assert lines[8].startswith("stress while conducting 3: xdut.xq3") and len(lines) == 9


def test_stress_at_any_current_takes_the_lift_where_the_driver_conducts(tmp_path):
    # q1 conducts only at sample 40 and the active one, so its 2.1 V there carries the 0.3 V lift
    stress_case(tmp_path, idle=(1.0, 0.9))
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert found["stress_vce_all_max_v"] == pytest.approx(2.4, abs=2e-4)
    # q1 reads at most 1.0 V plus a lift of 0.2 V, and q2, with no lift, 1.3 V at sample 40
    stress_case(tmp_path, supply=(0.9, 1.3), idle=(1.0, 0.9), lo_crest=(1.2, 1.0))
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert found["stress_vce_all_max_v"] == pytest.approx(1.3)
    assert "worst stress at any current: xdut.xq2 in the supply record at 400.000 ns" in lines


@pytest.mark.parametrize("idle, device", [((3.0, 2.8), "xdut.xq1"), ((2.8, 3.0), "xdut.xq2")])
def test_stress_at_any_current_picks_the_worst_in_both_orders(tmp_path, idle, device):
    stress_case(tmp_path, records=("fast",), idle=idle)
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["fast"])
    assert found["stress_vce_all_max_v"] == pytest.approx(3.0)
    assert found["stress_vce_max_v"] == pytest.approx(2.1)
    assert f"worst stress at any current: {device} in the fast record at 0.000 ns" in lines


def test_stress_needs_en_high_somewhere(tmp_path):
    stress_case(tmp_path, records=("supply",))
    columns = {"time": np.arange(10) * 1e-9, "v(en)": 0.0, "v(vcc)": 3.6}
    for device in "123":
        columns |= {f"v(xdut.c{device})": 1.0, f"v(xdut.b{device})": 0.8, f"v(xdut.e{device})": 0.0}
    write_raw(tmp_path / "stress_supply.raw", columns)
    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["supply"])
    assert "en is never high" in str(found["stress_vce_max_v"])


def test_stress_adds_no_lift_while_the_lo_driver_is_off(tmp_path):
    stress_case(tmp_path)
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=("xdut.xq3",))
    assert found["stress_vce_max_v"] == pytest.approx(2.1, abs=2e-4)
    assert "stress while conducting 1: xdut.xq1, supply at 400.000 ns, VCE 2.1000 V, lift 0.0000 V, stress 2.1000 V" in lines

    found, _ = powerdown.stress(tmp_path, 27.0, drivers=("xdut.xq9",))
    assert isinstance(found["stress_vce_max_v"], MeasureError)
    assert "none of the LO drivers" in str(found["stress_supply_vce_max_v"])


@pytest.mark.parametrize("supply, device", [((2.1, 1.3), "xdut.xq1"), ((1.3, 2.1), "xdut.xq2")])
def test_stress_picks_the_worst_in_both_orders(tmp_path, supply, device):
    stress_case(tmp_path, records=("supply",), supply=supply)
    found, lines = powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["supply"])
    assert found["stress_vce_max_v"] == pytest.approx(2.1)
    assert f"worst stress while conducting: {device} in the supply record at 400.000 ns" in lines
    assert "no lo record, so the stress figures carry no LO crest lift" in lines


@pytest.mark.parametrize("edge, conducting", [(-1e-3, True), (1e-3, False)])
def test_conduction_at_the_vt_ln10_edge(tmp_path, edge, conducting):
    stress_case(tmp_path, records=("supply",), edge=edge)
    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["supply"])
    assert found["stress_vce_max_v"] == pytest.approx(2.1 if conducting else 1.0)
    found, _ = powerdown.stress(tmp_path, -40.0, drivers=DRIVER, records=["supply"])
    assert found["stress_vce_max_v"] == pytest.approx(1.0)


def test_stress_records_that_are_not_listed_may_be_absent(tmp_path):
    stress_case(tmp_path, records=("supply", "lo"))
    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["supply", "lo"])
    assert found["stress_vce_max_v"] == pytest.approx(2.4, abs=2e-4)
    assert "stress_wake_vce_max_v" not in found

    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert isinstance(found["stress_vce_max_v"], MeasureError)
    assert isinstance(found["stress_vce_all_max_v"], MeasureError)
    assert isinstance(found["stress_wake_vce_max_v"], MeasureError)
    assert isinstance(found["stress_fast_vce_all_max_v"], MeasureError)
    assert found["stress_supply_vce_max_v"] == pytest.approx(2.4, abs=2e-4)


def test_stress_missing_inputs_fail(tmp_path):
    stress_case(tmp_path)
    (tmp_path / "stress_lo.raw").unlink()
    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert all(isinstance(value, MeasureError) for value in found.values())

    stress_case(tmp_path)
    assert all(isinstance(value, MeasureError) for value in powerdown.stress(tmp_path, math.nan, drivers=DRIVER)[0].values())
    assert all(isinstance(value, MeasureError) for value in powerdown.stress(tmp_path, 27.0, drivers=DRIVER, records=["supply", "startup"])[0].values())

    columns = {"time": np.arange(10) * 1e-9, "v(en)": 1.2, "v(xdut.c1)": 1.0, "v(xdut.b1)": 0.8, "v(xdut.e1)": 0.0}
    write_raw(tmp_path / "stress_wake.raw", columns)
    found, _ = powerdown.stress(tmp_path, 27.0, drivers=DRIVER)
    assert "no voltage for node" in str(found["stress_wake_vce_max_v"])
    assert isinstance(found["stress_vce_max_v"], MeasureError)
    assert isinstance(found["stress_vce_all_max_v"], MeasureError)
    assert found["stress_shut_vce_max_v"] == pytest.approx(2.4, abs=2e-4)

    (tmp_path / "run.sp").write_text("garbled\nxdut vcc 0 three\n.end\n")
    assert all(isinstance(value, MeasureError) for value in powerdown.stress(tmp_path, 27.0, drivers=DRIVER)[0].values())


# post script

def printed_values(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}


def test_modes_prints_the_power_down_figures(tmp_path, monkeypatch, capsys):
    figure_case(tmp_path)
    (tmp_path / "pd_dc.sp").write_text((tmp_path / "run.sp").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decks, "signoff_values", lambda: {})
    monkeypatch.setattr(modes, "converge", lambda deck, folder, values: "reltol=1e-4")
    assert modes.main("powerdown") == 0
    printed = capsys.readouterr().out.splitlines()
    values = printed_values(printed)
    assert values["pd_floating_nodes"] == 0 and values["pd_vce_untied_max_v"] == pytest.approx(1.4, abs=2e-4)
    assert "tied xdut.xq3: base xdut.b3 to emitter xdut.e3 through xdut.xrb3, xdut.xre3" in printed
    assert "pd_dc.sp converged with .option reltol=1e-4" in printed
    assert "note: pd_current_ua not computed" in "\n".join(printed)

    (tmp_path / "pd_op.raw").unlink()
    modes.main("powerdown")
    printed = capsys.readouterr().out
    assert "note: pd_floating_nodes not computed" in printed and "pd_floating_nodes =" not in printed


def test_modes_tries_the_solvers_in_order(tmp_path, monkeypatch):
    tried = []

    def simulate(deck, folder, values):
        tried.append(values["SOLVER"])
        if len(tried) < 3:
            raise MeasureError("no convergence")

    monkeypatch.setattr(decks, "simulate", simulate)
    assert modes.converge("pd_dc.sp", tmp_path, {}) == modes.SOLVERS[2]
    assert tried == list(modes.SOLVERS[:3])

    assert decks.NEWTON_ONLY == "optran 1 1 1 0 1u 0"
    monkeypatch.setattr(decks, "simulate", lambda deck, folder, values: (_ for _ in ()).throw(MeasureError("never")))
    with pytest.raises(MeasureError, match="no solver option set"):
        modes.converge("pd_dc.sp", tmp_path, {})


def test_modes_prints_the_stress_figures(tmp_path, monkeypatch, capsys):
    stress_case(tmp_path, records=("supply", "fast", "wake", "lo"))
    (tmp_path / "stress_lo.sp").write_text((tmp_path / "run.sp").read_text())
    monkeypatch.setattr(powerdown, "LO_DRIVERS", DRIVER)
    monkeypatch.setattr(decks, "signoff_values", lambda: {})
    monkeypatch.setattr(modes, "converge", lambda deck, folder, values: "reltol=1e-4")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert modes.main("stress") == 0
    printed = capsys.readouterr().out.splitlines()
    values = printed_values(printed)
    assert values["stress_vce_max_v"] == pytest.approx(2.4, abs=2e-4) and "stress_wake_vce_max_v" in values
    assert values["stress_vce_all_max_v"] == pytest.approx(3.0)
    assert "stress_supply.sp converged with .option reltol=1e-4" in printed
    assert "stress_fast.sp converged with .option reltol=1e-4" in printed
    assert not any(" = " in line for line in printed if not line.startswith("stress_"))
    (tmp_path / "stress_wake.raw").unlink()
    modes.main("stress")
    printed = capsys.readouterr().out
    assert "note: stress_vce_max_v not computed" in printed and "stress_vce_max_v =" not in printed
    assert "note: stress_vce_all_max_v not computed" in printed


def test_lo_port_reads_the_mixing_figure_and_the_power_down_tone(tmp_path, monkeypatch):
    monkeypatch.setattr(modes, "converge", lambda deck, folder, values: "reltol=1e-4")
    (tmp_path / "lo_on.log").write_text("Circuit: x\nlo_return_loss_on_db = 15.25\n")
    time = figures.LO_START + np.arange(0, 0.6e-9 + 0.1e-12, 0.2e-12)
    source = 0.02 * np.sin(2 * math.pi * 77e9 * (time - figures.LO_START))
    # a port at 0.6 of the source, gamma 0.2 (14 dB)
    lines = ["time v(lo_in) v(lo_src)"] + [f"{t:.15e} {0.6 * v:.12e} {v:.12e}" for t, v in zip(time, source)]
    (tmp_path / "lo_off_port").write_text("\n".join(lines) + "\n")
    found, lines = modes.lo_port(tmp_path, {})
    assert found["lo_return_loss_on_db"] == 15.25
    assert found["lo_return_loss_off_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-3)
    assert lines == ["lo_on.sp converged with .option reltol=1e-4", "lo_off.sp converged with .option reltol=1e-4"]

    (tmp_path / "lo_on.log").write_text("lo_return_loss_on_db = nan(x)\n")
    (tmp_path / "lo_off_port").unlink()
    found, _ = modes.lo_port(tmp_path, {})
    assert isinstance(found["lo_return_loss_on_db"], MeasureError)
    assert isinstance(found["lo_return_loss_off_db"], MeasureError)
