"""Decoder flow figure tests"""

import shutil
from pathlib import Path

import pytest

from tauquad import flow

CASES = Path(__file__).parent / "cases"


def make_work(root, slack="flow_slack.rpt", finish="flow_finish.json"):
    """Lay out the case files as a flow work folder."""
    logs = root / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = root / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    if finish:
        shutil.copy(CASES / finish, logs / "6_report.json")
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    return root


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def test_known_slack_and_both_orders():
    print("flow test: setup worst at slow, hold worst at fast, worst group second then first")
    sections = flow.corner_slack((CASES / "flow_slack.rpt").read_text())
    assert flow.worst_slack(sections, "slow") == pytest.approx(0.2791)
    assert flow.worst_slack(sections, "fast") == pytest.approx(0.1064)


def test_violated_slack_keeps_its_sign():
    print("flow test: corners in the other order, a hold miss of 42 ps at fast")
    sections = flow.corner_slack((CASES / "flow_slack_violated.rpt").read_text())
    assert flow.worst_slack(sections, "fast") == pytest.approx(-0.0420)
    assert flow.worst_slack(sections, "slow") == pytest.approx(0.6000)


def test_known_violation_count(tmp_path, capsys):
    print("flow test: 2 routing, 1 antenna, 3 capacitance and 4 KLayout violations")
    work = make_work(tmp_path)
    assert flow.main([str(work)]) == 0
    output = capsys.readouterr().out
    assert figure_lines(output) == ["slack_slow_ns = 0.2791", "slack_fast_ns = 0.1064", "violations = 10"]
    assert "flow figures: KLayout rule M2.b 3" in output


@pytest.mark.parametrize("slack, finish, message", [
    (None, "flow_finish.json", "missing"),
    ("flow_slack_empty.rpt", "flow_finish.json", "empty"),
    ("flow_slack_garbled.rpt", "flow_finish.json", "not understood"),
    ("flow_slack_short.rpt", "flow_finish.json", "corner fast"),
    ("flow_slack.rpt", "flow_finish_garbled.json", "not JSON"),
    ("flow_slack.rpt", None, "missing"),
])
def test_bad_report_prints_no_figure(tmp_path, capsys, slack, finish, message):
    print(f"flow test: slack report {slack}, metrics {finish}")
    work = make_work(tmp_path, slack, finish)
    assert flow.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert figure_lines(captured.out) == []
    assert message in captured.err


def test_missing_metric_is_refused(tmp_path):
    print("flow test: metrics without the antenna count")
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0}\n')
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.metric_counts(path, flow.ROUTE_METRICS)
