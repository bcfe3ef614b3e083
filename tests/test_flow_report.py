"""Figures of the logic's run through the stock flow"""

import pathlib
import shutil

import pytest

from doorail import flow_report

CASES = pathlib.Path(__file__).parent / "cases"


def reports(folder, figures="flow_figures.rpt", drc="flow_drc.rpt", power="flow_power.rpt"):
    """Copy the figures, DRC and power reports into FOLDER under the flow's names."""
    for case, name in ((figures, "figures.rpt"), (drc, "5_route_drc.rpt"), (power, "power.rpt")):
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_known_answer(tmp_path):
    figures = flow_report.figures(reports(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(4.812)
    assert figures["hold_slack_ns"] == pytest.approx(0.0836)
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["unrouted_nets"] == 0
    assert figures["violations"] == 3
    assert figures["area_um2"] == pytest.approx(218004.5)
    assert figures["power_mw"] == pytest.approx(3.9021)
    assert figures["leakage_mw"] == pytest.approx(0.0039)
    assert figures["setup_slack_fast_ns"] == pytest.approx(17.2046)
    assert list(figures)[:3] == ["setup_slack_ns", "hold_slack_ns", "violations"]


def test_worst_corner_in_both_orders(tmp_path):
    # swap the corners, so each figure's worst comes from the other corner
    text = (CASES / "flow_figures.rpt").read_text()
    swapped = text.replace(" slow ", " corner ").replace(" fast ", " slow ").replace(" corner ", " fast ")
    by_corner, _ = flow_report.parse_figures(text)
    swapped_by_corner, _ = flow_report.parse_figures(swapped)
    assert by_corner["setup_slack_ns"]["slow"] == swapped_by_corner["setup_slack_ns"]["fast"]
    reports(tmp_path, figures=None)
    (tmp_path / "figures.rpt").write_text(swapped)
    figures = flow_report.figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(4.812)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.812)
    assert figures["hold_slack_ns"] == pytest.approx(0.0836)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0836)


def test_clean_route_counts_nothing():
    assert flow_report.count_drc("") == 0
    assert flow_report.count_drc((CASES / "flow_drc.rpt").read_text()) == 2


def test_missing_report_fails(tmp_path):
    for left_out, name in (("figures", "figures.rpt"), ("drc", "5_route_drc.rpt"), ("power", "power.rpt")):
        folder = tmp_path / left_out
        folder.mkdir()
        with pytest.raises(flow_report.ReportError, match=f"{name} is missing"):
            flow_report.figures(reports(folder, **{left_out: None}))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(flow_report.ReportError, match="line 3 does not parse"):
        flow_report.figures(reports(tmp_path, figures="flow_figures_garbled.rpt"))
    with pytest.raises(flow_report.ReportError, match="line 2 does not parse"):
        flow_report.parse_power("power_mw typical 3.9\ninternal_mw typical 2.7 mW\n")
    with pytest.raises(flow_report.ReportError, match="does not parse"):
        flow_report.count_drc("violation type: Short\nMetal2 spacing 0.21\n")


def test_missing_corner_fails():
    text = (CASES / "flow_figures.rpt").read_text()
    without_fast_hold = "\n".join(line for line in text.splitlines() if not line.startswith("hold_slack_ns fast"))
    with pytest.raises(flow_report.ReportError, match="no hold_slack_ns at fast"):
        flow_report.parse_figures(without_fast_hold)


def test_missing_power_part_fails():
    text = (CASES / "flow_power.rpt").read_text()
    with pytest.raises(flow_report.ReportError, match="no leakage_mw"):
        flow_report.parse_power("\n".join(line for line in text.splitlines() if "leakage" not in line))
