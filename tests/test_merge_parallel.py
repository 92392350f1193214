"""Tests of layout/merge_parallel.py: parallel fingers of Magic's extraction joined into one instance (m)."""
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_parallel", pathlib.Path(__file__).parents[1] / "layout" / "merge_parallel.py")
mp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mp)

CASE = pathlib.Path(__file__).parent / "cases" / "merge_fingers.spice"


def devices(text):
    return {l.split()[0]: l.split() for l in text.splitlines() if " sg13_lv_" in l}


def param(words, key):
    return mp.value([w for w in words if w.startswith(key + "=")][0].split("=", 1)[1])


def test_three_fingers_one_instance():
    print("three 3.2/3 um fingers on OUT/VSS, one written source first, become one instance with m=3")
    merged, n_in, n_out, dropped = mp.merge(CASE.read_text())
    assert (n_in, n_out, dropped) == (8, 4, 3)
    d = devices(merged)
    x1 = d["X1"]
    # W and L are one finger's, NG is not written (1), m counts the fingers
    assert param(x1, "w") == pytest.approx(3.2e-6)
    assert param(x1, "l") == pytest.approx(3e-6)
    assert param(x1, "m") == 3
    assert not any(w.startswith("ng=") for w in x1)
    # the junctions add up to the fingers' and are written as their mean: drain 1p + 1p + 2p (X3 has its drain on
    # VSS, so its as counts as ad), source 3p + 3p + 0.5p, perimeters 7u + 7u + 8u and 9u + 9u + 2u
    assert 3 * param(x1, "ad") == pytest.approx(4e-12)
    assert 3 * param(x1, "as") == pytest.approx(6.5e-12)
    assert 3 * param(x1, "pd") == pytest.approx(22e-6)
    assert 3 * param(x1, "ps") == pytest.approx(20e-6)
    assert "pre_layout=0" in x1
    # the finger of another length stays apart, as does the PMOS, each with m=1
    assert param(d["X4"], "w") == pytest.approx(3.2e-6) and param(d["X4"], "m") == 1
    assert "X5" in d


def test_fingers_with_ng_or_m_keep_them():
    print("an instance that already has ng=2 joins only its like and keeps ng; one with m=2 counts twice")
    text = CASE.read_text().replace("X2 OUT VBN VSS VSS sg13_lv_nmos ad=1p", "X2 OUT VBN VSS VSS sg13_lv_nmos ng=2 ad=1p")
    d = devices(mp.merge(text)[0])
    assert param(d["X1"], "m") == 2 and param(d["X2"], "ng") == 2 and param(d["X2"], "m") == 1
    text = CASE.read_text().replace("X2 OUT VBN VSS VSS sg13_lv_nmos ad=1p", "X2 OUT VBN VSS VSS sg13_lv_nmos m=2 ad=1p")
    x1 = devices(mp.merge(text)[0])["X1"]
    assert param(x1, "m") == 4
    assert 4 * param(x1, "ad") == pytest.approx(1e-12 + 2 * 1e-12 + 2e-12)


def test_other_lines_kept():
    merged, _, _, _ = mp.merge(CASE.read_text())
    assert "Cw0 OUT VSS 1.5e-15" in merged
    assert "X9 OUT VSS VSS rppd l=13u w=1u" in merged
    assert merged.splitlines()[-1].startswith(".ends")


def test_dummies_on_one_net_left_out():
    merged, _, _, _ = mp.merge(CASE.read_text())
    d = devices(merged)
    # the NMOS and PMOS dummies with all four terminals on one net, and the resistor with both ends on VSS, go;
    # a device with only drain and source on one net stays
    assert "X6" not in d and "X7" not in d and not any(l.startswith("X10 ") for l in merged.splitlines())
    assert "X8" in d


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        mp.merge(CASE.read_text().replace(" w=3.2u", "", 1))          # a finger without W
    with pytest.raises(ValueError):
        mp.merge(CASE.read_text().replace(".subckt", "* subckt"))      # no frame
    with pytest.raises(ValueError):
        mp.merge(CASE.read_text().replace("ad=1p", "ad=one"))          # a value that is no number
    with pytest.raises(ValueError):
        mp.merge(CASE.read_text().replace("l=3u pre", "l=3u junk pre", 1))
    with pytest.raises(ValueError):
        mp.merge(CASE.read_text().replace("l=3u pre", "l=3u m=1.5 pre", 1))  # half a device


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mp.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
