"""Tests of flow/flow.py's readers: the flow's metrics and the kit's DRC report."""

import json
from pathlib import Path

import pytest

from flow import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_drc_items_are_counted_by_category():
    assert flow.drc_items(CASES / "drc_three_items.lyrdb") == {"M1.b": 2, "V1.a": 1}


def test_a_report_with_no_item_counts_none(tmp_path):
    text = (CASES / "drc_three_items.lyrdb").read_text()
    empty = tmp_path / "empty.lyrdb"
    empty.write_text(text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n")
    assert flow.drc_items(empty) == {}


def test_a_file_that_is_no_report_fails(tmp_path):
    garbled = tmp_path / "drc.lyrdb"
    garbled.write_text("DRC not supported on this platform\n")
    with pytest.raises(flow.FlowError):
        flow.drc_items(garbled)
    with pytest.raises(flow.FlowError):
        flow.drc_items(tmp_path / "missing.lyrdb")


def test_metrics_are_read_and_a_missing_or_odd_one_fails(tmp_path):
    report = tmp_path / "6_report.json"
    report.write_text(json.dumps({"finish__timing__setup__ws": 7.41, "finish__timing__hold__ws": -0.02,
                                  "finish__timing__fmax": "N/A"}))
    assert flow.metric(report, "finish__timing__setup__ws") == 7.41
    assert flow.metric(report, "finish__timing__hold__ws") == -0.02
    with pytest.raises(flow.FlowError):
        flow.metric(report, "detailedroute__route__drc_errors")
    with pytest.raises(flow.FlowError):
        flow.metric(report, "finish__timing__fmax")
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")
    report.write_text("{ not json")
    with pytest.raises(flow.FlowError):
        flow.metric(report, "finish__timing__setup__ws")
