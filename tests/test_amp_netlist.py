"""Tests of measure/amp_netlist.py: the amplifier on the filter's netlist against Magic's extraction as written."""

import pytest

from measure import amp_netlist as an
from model.model_bench import BenchError

NETLIST = """* cells
.subckt sieve_bias VDD VSS VBN VBP
R1 VDD VBN 1k
.ends
.subckt sieve_amp_trim VDD VSS INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X1 OUTP INN tailn VSS sg13_lv_nmos w=52u l=0.3u ng=10
.ends
.subckt sieve_tg A B P PB VDD VSS
R1 A B 1
.ends
"""
MAGIC = """* sieve_amp_trim, extracted by Magic
.subckt sieve_amp_trim VDD VSS INP INN OUTP OUTN VBN VBP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X0 OUTP INN tailn VSS sg13_lv_nmos w=5.2u l=0.3u pre_layout=0
X1 OUTP INN tailn VSS sg13_lv_nmos w=5.2u l=0.3u pre_layout=0
.ends
"""


def test_cell_replaced_and_the_rest_kept():
    print("the filter's sieve_amp_trim is replaced by Magic's; the cells around it are kept in place")
    out = an.with_cell(NETLIST, MAGIC)
    assert "ng=10" not in out
    assert out.count("w=5.2u l=0.3u pre_layout=0") == 2
    assert out.index(".subckt sieve_bias") < out.index(".subckt sieve_amp_trim") < out.index(".subckt sieve_tg")
    assert out.count(".ends") == 3


@pytest.mark.parametrize("netlist, magic", [
    (NETLIST.replace("sieve_amp_trim", "sieve_amp"), MAGIC),      # the filter's netlist lacks the cell
    (NETLIST, MAGIC.replace("sieve_amp_trim", "sieve_amp")),      # Magic's file lacks it
    (NETLIST + NETLIST, MAGIC),                                  # two of them: which one runs is not known
    (NETLIST, MAGIC.replace(".ends", "")),                       # no .ends
])
def test_cell_missing_or_twice_fails(netlist, magic):
    print("a netlist without exactly one sieve_amp_trim is refused")
    with pytest.raises(BenchError):
        an.with_cell(netlist, magic)


def figures(cin, cout, rout):
    return {"cin_amp": cin, "cout_amp": cout, "rout_amp": rout}


def test_compare_known_answer_both_orders():
    print("93.3 fF against 118.0 fF reads -20.93 %; the other way round +26.47 %, so the sign says which is low")
    low = dict(an.compare(figures(93.3e-15, 176e-15, 720.0), figures(118.0e-15, 202e-15, 720.0)))
    assert low["cin_ff"] == pytest.approx(93.3)
    assert low["cin_magic_ff"] == pytest.approx(118.0)
    assert low["cin_diff_pct"] == pytest.approx(-20.932, abs=1e-3)
    assert low["cin_err_pct"] == pytest.approx(20.932, abs=1e-3)
    assert low["rout_diff_pct"] == pytest.approx(0.0)
    high = dict(an.compare(figures(118.0e-15, 202e-15, 720.0), figures(93.3e-15, 176e-15, 720.0)))
    assert high["cin_diff_pct"] == pytest.approx(26.474, abs=1e-3)
    assert high["cin_err_pct"] == pytest.approx(26.474, abs=1e-3)


def test_compare_catches_a_factor_of_two_and_passes_equal():
    print("a factor of 2 reads 100 %; equal figures read 0 %")
    assert dict(an.compare(figures(2e-13, 1e-13, 700), figures(1e-13, 1e-13, 700)))["cin_err_pct"] == pytest.approx(100)
    assert dict(an.compare(figures(1e-13, 1e-13, 700), figures(1e-13, 1e-13, 700)))["cin_err_pct"] == 0


@pytest.mark.parametrize("bad", [0.0, -1e-13])
def test_compare_refuses_a_figure_not_positive(bad):
    print("a capacitance that is zero or negative is refused, on either netlist")
    with pytest.raises(BenchError):
        an.compare(figures(bad, 1e-13, 700), figures(1e-13, 1e-13, 700))
    with pytest.raises(BenchError):
        an.compare(figures(1e-13, 1e-13, 700), figures(bad, 1e-13, 700))


def test_main_without_environment_fails(monkeypatch):
    print("the bench outside signoff (no SIGNOFF_HEADER, SIGNOFF_NETLIST) exits 1")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert an.main() == 1


def test_main_without_magic_extraction_fails(monkeypatch, tmp_path):
    print("no Magic extraction to compare with: exit 1, no figure")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(an, "MAGIC", tmp_path / "missing.spice")
    assert an.main() == 1
