from pathlib import Path

import pytest

from hagmix import decks, mixing
from hagmix.measure import MeasureError


def whole_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\n.ends\n" for name in ("core",) + decks.BLOCKS))
    return path


def test_command_deck_takes_signoff_includes_and_leaves_the_solver_open(tmp_path):
    path = mixing.command_deck("mixer", tmp_path, whole_netlist(tmp_path))
    text = path.read_text()
    assert path == tmp_path / "templates" / "mixer.sp"
    assert "../spice/hagmix.spice" not in text
    assert ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n" in text
    assert ".option klu" not in text.lower()
    assert ".option $SOLVER\n\n.control\n$OPTRAN\n" in text
    assert text.count(".control") == 1


@pytest.mark.parametrize("bench", ["mixer", "compression", "rf_ac", "vqb_loop", "vce", "if_cm"])
def test_every_mixing_bench_has_a_deck_to_convert(tmp_path, bench):
    assert "$OPTRAN" in mixing.command_deck(bench, tmp_path, whole_netlist(tmp_path)).read_text()


def test_blocks_missing_from_the_netlist_come_from_their_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT core rf a b\n.ends\n.subckt bias_ptat x\n.ends\n")
    text = mixing.command_deck("rf_ac", tmp_path, netlist).read_text()
    assert ".include $ROOT/spice/lo_balun.spice\n" in text and ".include $ROOT/spice/sequencer.spice\n" in text
    assert "bias_ptat.spice" not in text
    assert text.index("$SIGNOFF_NETLIST") < text.index("lo_balun.spice") < text.index("hagmix_top.spice")
    assert "lo_balun.spice" not in mixing.command_deck("rf_ac", tmp_path, whole_netlist(tmp_path)).read_text()


def test_a_deck_without_the_macro_include_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "odd.sp").write_text("title\n.control\n.endc\n.end\n")
    monkeypatch.setattr(mixing, "DECKS", tmp_path / "benches")
    with pytest.raises(MeasureError, match="no include of the macro"):
        mixing.command_deck("odd", tmp_path, whole_netlist(tmp_path))


def test_deck_figures_reads_name_value_lines_only(tmp_path):
    (tmp_path / "vqb_loop.log").write_text(
        "v(xdut.vqb) = 2.6\nvqb_loop_gain_db = 41.5\nunity_hz            =  1.2e+07\nvqb_phase_margin_deg = nan\n")
    found = mixing.deck_figures("vqb_loop", tmp_path)
    assert found["vqb_loop_gain_db"] == 41.5
    assert "unity_hz" not in found
    assert found["vqb_phase_margin_deg"] != found["vqb_phase_margin_deg"]


def test_a_bench_that_converges_with_no_option_set_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(whole_netlist(tmp_path)))
    monkeypatch.setattr(decks, "simulate", lambda deck, folder, values: (_ for _ in ()).throw(MeasureError("no")))
    assert mixing.main("vqb_loop") == 1
    printed = capsys.readouterr().out
    assert "converged with no solver option set" in printed
    assert "vqb_phase_margin_deg =" not in printed


def test_the_option_sets_hold_the_plain_decks_solver_once_each():
    assert "klu" in mixing.SOLVERS
    assert len(set(mixing.SOLVERS)) == len(mixing.SOLVERS)


def test_prepared_decks_run_on_one_thread(tmp_path):
    deck = tmp_path / "source" / "a.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include $ROOT/x\n.control\nop\n.endc\n.control\n.endc\n.end\n")
    text = decks.prepare(deck, tmp_path, {"ROOT": "/r"}).read_text()
    assert text == "title\n.include /r/x\n.control\nset num_threads=1\nop\n.endc\n.control\n.endc\n.end\n"


def fake_warm_run(runs, text):
    def simulate(deck, folder, values):
        runs.append((Path(deck).name, values.get("BLOCKS")))
        if text is not None:
            (Path(folder) / "warm_nodes.txt").write_text(text)
    return simulate


WARM_NODES = ("* Intermediate Transient Solution\n.ic v(vcc) = 3.3\n.ic v(xdut.vqb) = 2.8\n"
              ".ic v(xdut.xbias.v2) = 2.25\n.ic v(en_src) = 1.2\n")


def test_a_deck_with_warm_gets_the_macros_nodesets_once(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(decks, "simulate", fake_warm_run(runs, WARM_NODES))
    deck = tmp_path / "a.sp"
    deck.write_text("title\n.include $SIGNOFF_NETLIST\n$WARM\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a\n.ends\n")
    values = {"SIGNOFF_NETLIST": netlist, "ROOT": "/r"}
    text = decks.prepare(deck, tmp_path, values).read_text()
    nodes = tmp_path / "warm_nodes.spice"
    assert f".include {nodes.resolve()}\n" in text
    assert nodes.read_text() == ("* from warm.sp with .option reltol=1e-4\n"
                                 ".nodeset v(xdut.vqb) = 2.8\n.nodeset v(xdut.xbias.v2) = 2.25\n")
    assert runs[0][0] == "warm.sp" and ".include $ROOT/spice/lo_balun.spice" in runs[0][1]
    decks.prepare(deck, tmp_path, values)
    assert len(runs) == 1


@pytest.mark.parametrize("written, message", [(None, "wrote no node voltages"), (".ic v(vcc) = 3.3\n", "no node of the macro")])
def test_a_warm_start_without_the_macros_nodes_fails(tmp_path, monkeypatch, written, message):
    monkeypatch.setattr(decks, "simulate", fake_warm_run([], written))
    deck = tmp_path / "a.sp"
    deck.write_text("title\n$WARM\n.end\n")
    with pytest.raises(MeasureError, match=message):
        decks.prepare(deck, tmp_path, {})
    assert not (tmp_path / "warm_nodes.spice").exists()


def test_the_mixing_decks_take_the_warm_start_after_the_macro(tmp_path):
    text = mixing.command_deck("vce", tmp_path, whole_netlist(tmp_path)).read_text()
    assert ".include $ROOT/spice/hagmix_top.spice\n$WARM\n" in text


COPY_LOG = ("copy_final_rf = 0.0001001516\ncopy_final_lo = 0.000100545\ncopy_final_if = 0.0001001517\n"
            "copy_final_cm = 2.817038\ncopy_final_drop = 0.4829618\ncopy_celsius = 27\n")


HELD_LOG = "held_rf = 0.0001\nheld_lo = 0.0001\nheld_if = 0.0001\nheld_cm = 2.8\nheld_drop = 0.48\n"


def fake_startup_runs(runs, copy_log, held_log=HELD_LOG):
    """ngspice in place: each deck's values are kept, the copy deck writes copy_log, the held deck
    held_log and the ramped deck one figure."""
    def simulate(deck, folder, values):
        runs.append((Path(deck).name, values))
        log = {"startup.sp": "error_ramp_pct = 0.1\n", "startup_copy.sp": copy_log, "startup_held.sp": held_log}[Path(deck).name]
        (Path(folder) / Path(deck).with_suffix(".log").name).write_text(log)
    return simulate


def test_the_startup_decks_take_no_warm_start_and_the_ramp_takes_the_others_figures(tmp_path):
    texts = [mixing.command_deck(deck, tmp_path, whole_netlist(tmp_path), "").read_text()
             for deck in ("startup_copy", "startup_held", "startup")]
    assert not any("$WARM" in text for text in texts)
    assert all(f"${name.upper()}" in texts[2] for name in mixing.COPY_FIGURES + mixing.HELD_FIGURES)


def test_the_startup_bench_gives_the_copys_figures_to_the_released_cases(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(decks, "simulate", fake_startup_runs(runs, COPY_LOG))
    values = {"SIGNOFF_NETLIST": whole_netlist(tmp_path), "WARM": "* warm"}
    found, lines = mixing.startup(tmp_path, values)
    assert [name for name, _ in runs] == ["startup_copy.sp", "startup_held.sp", "startup.sp"]
    assert runs[2][1]["COPY_FINAL_LO"] == 0.000100545 and runs[2][1]["COPY_CELSIUS"] == 27.0
    assert runs[2][1]["HELD_DROP"] == 0.48 and "COPY_FINAL_LO" not in runs[1][1]
    assert found == {"error_ramp_pct": 0.1}
    assert lines == [f"{deck}.sp converged with .option reltol=1e-4" for deck in ("startup_copy", "startup_held", "startup")]


def test_a_held_case_without_every_figure_stops_the_bench(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(decks, "simulate", fake_startup_runs(runs, COPY_LOG, HELD_LOG.replace("held_if = 0.0001\n", "")))
    with pytest.raises(MeasureError, match="startup_held.sp gave no value for held_if"):
        mixing.startup(tmp_path, {"SIGNOFF_NETLIST": whole_netlist(tmp_path), "WARM": "* warm"})
    assert [name for name, _ in runs] == ["startup_copy.sp", "startup_held.sp"]


def test_the_startup_decks_set_no_shunt_that_could_start_the_core():
    assert not any("rshunt" in solver for solver in mixing.STARTUP_SOLVERS)
    for deck in ("startup", "startup_held", "startup_copy"):
        assert ".option reltol=1e-4 rshunt=1e12\n" in (mixing.DECKS / f"{deck}.sp").read_text()


@pytest.mark.parametrize("copy_log", ["", COPY_LOG.replace("copy_final_drop = 0.4829618\n", ""),
                                      COPY_LOG.replace("copy_celsius = 27", "copy_celsius = nan")])
def test_a_startup_copy_without_every_figure_stops_the_bench(tmp_path, monkeypatch, copy_log):
    runs = []
    monkeypatch.setattr(decks, "simulate", fake_startup_runs(runs, copy_log))
    with pytest.raises(MeasureError, match="startup_copy.sp gave no value"):
        mixing.startup(tmp_path, {"SIGNOFF_NETLIST": whole_netlist(tmp_path), "WARM": "* warm"})
    assert [name for name, _ in runs] == ["startup_copy.sp"]
