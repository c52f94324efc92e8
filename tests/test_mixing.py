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


def test_a_scaled_warm_start_multiplies_each_value_by_the_deck_parameter(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "simulate", fake_warm_run([], WARM_NODES))
    deck = tmp_path / "a.sp"
    deck.write_text("title\n$WARM_COPY\n$WARM\n.end\n")
    text = decks.prepare(deck, tmp_path, {}).read_text()
    scaled = tmp_path / "warm_nodes_copy.spice"
    assert text == f"title\n.include {scaled.resolve()}\n.include {(tmp_path / 'warm_nodes.spice').resolve()}\n.end\n"
    assert ".nodeset v(xdut.vqb) = {copy*2.8}\n.nodeset v(xdut.xbias.v2) = {copy*2.25}\n" in scaled.read_text()


def test_the_startup_deck_takes_the_scaled_warm_start(tmp_path):
    text = mixing.command_deck("startup", tmp_path, whole_netlist(tmp_path), "$WARM_COPY").read_text()
    assert ".include $ROOT/spice/hagmix_top.spice\n$WARM_COPY\n" in text and "\n$WARM\n" not in text
