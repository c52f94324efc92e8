import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "Xx"}


def test_parallel_fingers_merge_with_their_orientation():
    merged = devices(merge_fingers.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text()))
    assert set(merged) == {"X0", "X2", "X3", "X5"}
    words = dict(word.split("=") for word in merged["X0"][6:])
    assert merged["X0"][1:5] == ["vcc", "g", "a", "vcc"]
    assert float(words["w"]) == pytest.approx(10e-6)
    assert words["ng"] == "2"
    assert float(words["ad"]) == pytest.approx(3e-12) and float(words["as"]) == pytest.approx(3e-12)
    assert float(words["pd"]) == pytest.approx(16e-6)
    assert dict(word.split("=") for word in merged["X2"][6:])["ng"] == "1"


def test_capacitors_and_ports_are_kept():
    text = merge_fingers.merge((ROOT / "tests" / "cases" / "fingers.spice").read_text())
    assert "Cw0 a b 1.5e-15" in text and ".subckt core a b g vcc vss" in text and ".ends core" in text


def test_a_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g b vcc sg13_hv_pmos w=5q l=1u\nX1 b g a vcc sg13_hv_pmos w=5u l=1u\n")
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a sg13_hv_pmos\n")
