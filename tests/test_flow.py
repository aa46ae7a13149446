"""Known-answer tests of the flow bench's report parsing."""

from pathlib import Path

import pytest

from escli import flow
from escli.flow import ReportError

CASES = Path(__file__).parent / "cases"


def case(tmp_path, name, edit=None):
    """A case file without its header comment, optionally edited, as the flow would write it."""
    lines = [line for line in (CASES / name).read_text().splitlines(keepends=True)
             if not line.startswith("#")]
    text = "".join(lines)
    if edit:
        text = edit(text)
    path = tmp_path / name
    path.write_text(text)
    return path


def swap(first, second):
    return lambda text: text.replace(first, "@").replace(second, first).replace("@", second)


# routing

def test_drc_report_known_answer(tmp_path):
    assert flow.drc_markers(case(tmp_path, "flow_route_drc.rpt")) == 2


def test_clean_drc_report_is_empty(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert flow.drc_markers(path) == 0


def test_route_metrics_known_answer():
    assert flow.route_metrics(CASES / "flow_route_metrics.json") == (2, 1)


def test_violations_add_antenna_nets(tmp_path):
    assert flow.violations(case(tmp_path, "flow_route_drc.rpt"), CASES / "flow_route_metrics.json") == 3


def test_drc_report_must_agree_with_the_router(tmp_path):
    metrics = case(tmp_path, "flow_route_metrics.json",
                   lambda text: text.replace('"detailedroute__route__drc_errors": 2',
                                             '"detailedroute__route__drc_errors": 1'))
    with pytest.raises(ReportError, match="router counted 1"):
        flow.violations(case(tmp_path, "flow_route_drc.rpt"), metrics)


@pytest.mark.parametrize("edit", [
    lambda text: text.rsplit("    bbox", 1)[0],
    lambda text: text.replace("srcs:", "sources:", 1),
    lambda text: text + "  violation type: Short\n",
])
def test_garbled_drc_report_fails(tmp_path, edit):
    with pytest.raises(ReportError):
        flow.drc_markers(case(tmp_path, "flow_route_drc.rpt", edit))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('"detailedroute__antenna__violating__nets": 1,', ""),
    lambda text: text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": -1'),
    lambda text: text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
    lambda text: text.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": true'),
    lambda text: text.replace("{", "", 1),
    lambda text: "[]",
])
def test_bad_route_metrics_fail(tmp_path, edit):
    with pytest.raises(ReportError):
        flow.route_metrics(case(tmp_path, "flow_route_metrics.json", edit))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError, match="No such file"):
        flow.drc_markers(tmp_path / "5_route_drc.rpt")
    with pytest.raises(ReportError, match="No such file"):
        flow.route_metrics(tmp_path / "5_2_route.json")


# timing

def test_corner_slacks_known_answer(tmp_path):
    assert flow.corner_slacks(case(tmp_path, "flow_slack_slow.rpt"), "slow") == {
        "setup": 0.6185, "hold": 0.25, "clear_chain": 0.4238, "pulse_width": 1.5335}
    assert flow.corner_slacks(case(tmp_path, "flow_slack_fast.rpt"), "fast") == {
        "setup": -0.052, "hold": 0.2992, "clear_chain": 0.1539, "pulse_width": 0.5458}


def test_worst_slack_known_answer(tmp_path):
    assert flow.worst_slack(case(tmp_path, "flow_slack_slow.rpt"), "slow") == 0.25
    assert flow.worst_slack(case(tmp_path, "flow_slack_fast.rpt"), "fast") == -0.052


@pytest.mark.parametrize("name, edit, worst", [
    ("flow_slack_slow.rpt", swap("0.6185", "0.2500"), 0.25),
    ("flow_slack_fast.rpt", swap("-0.0520", "0.2992"), -0.052),
    ("flow_slack_slow.rpt", swap("0.4238", "0.2500"), 0.25),
    ("flow_slack_fast.rpt", lambda text: text.replace("0.5458 (MET)", "-0.1000 (VIOLATED)"), -0.1),
    ("flow_slack_slow.rpt", lambda text: text.replace("chain slack 0.4238", "chain slack 0.0100"), 0.01),
])
def test_worst_slack_in_either_place(tmp_path, name, edit, worst):
    corner = name.split("_")[-1].split(".")[0]
    assert flow.worst_slack(case(tmp_path, name, edit), corner) == worst


def test_corners_are_not_swapped(tmp_path):
    with pytest.raises(ReportError, match="fast corner"):
        flow.worst_slack(case(tmp_path, "flow_slack_slow.rpt"), "fast")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("worst slack min 0.2500\n", ""),
    lambda text: text + "worst slack max 0.6185\n",
    lambda text: text.replace("worst slack max 0.6185", "worst slack max INF"),
    lambda text: text.replace("worst slack max 0.6185", "worst slack max nan"),
    lambda text: text.replace("worst slack min 0.2500", "worst slack min 0.2500 ns"),
    lambda text: text.replace("clear chain slack 0.4238\n", ""),
    lambda text: text.replace("1.5335 (MET)", "1.5335"),
    lambda text: text.replace("fire$_DFF_NP0_/CLK_N (high)", "fire$_DFF_NP0_/CLK_N"),
    lambda text: text.replace("Pin                                      Width     Width     Slack\n", ""),
    lambda text: text.replace("fire$_DFF_NP0_/CLK_N (high)             0.5285    2.0621    1.5335 (MET)\n", ""),
    lambda text: text.replace("------------------------------------------------------------------\n", ""),
    lambda text: "",
])
def test_garbled_slack_report_fails(tmp_path, edit):
    with pytest.raises(ReportError):
        flow.worst_slack(case(tmp_path, "flow_slack_slow.rpt", edit), "slow")


# command line

def test_main_prints_three_figures(tmp_path, capsys):
    status = flow.main([
        "--drc", str(case(tmp_path, "flow_route_drc.rpt")),
        "--route-metrics", str(CASES / "flow_route_metrics.json"),
        "--slow", str(case(tmp_path, "flow_slack_slow.rpt")),
        "--fast", str(case(tmp_path, "flow_slack_fast.rpt")),
    ])
    assert status == 0
    assert capsys.readouterr().out == "violations = 3\nslack_slow_ns = 0.25\nslack_fast_ns = -0.052\n"


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    status = flow.main([
        "--drc", str(case(tmp_path, "flow_route_drc.rpt")),
        "--route-metrics", str(CASES / "flow_route_metrics.json"),
        "--slow", str(case(tmp_path, "flow_slack_slow.rpt")),
        "--fast", str(tmp_path / "slack_fast.rpt"),
    ])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert "slack_fast.rpt" in captured.err
