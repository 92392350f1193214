"""Tests of layout/merge_parallel.py: parallel fingers of Magic's extraction merged into one device."""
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


def test_three_fingers_one_device():
    merged, n_in, n_out, dropped = mp.merge(CASE.read_text())
    assert (n_in, n_out, dropped) == (8, 4, 3)
    d = devices(merged)
    x1 = d["X1"]
    # three fingers of 3.2 um on OUT/VSS, one of them written source first: W and NG add up
    assert param(x1, "w") == pytest.approx(9.6e-6)
    assert param(x1, "ng") == 3
    assert param(x1, "l") == pytest.approx(3e-6)
    # drain areas: 1p + 1p + 2p (X3 has its drain on VSS, so its as counts as ad)
    assert param(x1, "ad") == pytest.approx(4e-12)
    assert param(x1, "as") == pytest.approx(3e-12 + 3e-12 + 0.5e-12)
    # the finger of another length stays apart, as does the PMOS
    assert param(d["X4"], "w") == pytest.approx(3.2e-6)
    assert "X5" in d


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


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mp.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
