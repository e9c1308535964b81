# ============================================================================
# test_flow_report.py  flow report reading against known answers
# ============================================================================
import shutil

import pytest

from indigo_vane import flow_report
from indigo_vane.sdata import MeasurementError


def slack_report(blocks):
    """A corner slack report in corner_slack.tcl's layout, one clk group a block."""
    lines = []
    for corner, delay, slack in blocks:
        lines += [f"corner {corner} {delay}",
                  "Group                                    Slack",
                  "----------------------------------------------",
                  f"clk                                    {slack:8.4f}", ""]
    return "\n".join(lines)


def test_known_report(cases):
    slack = flow_report.read_corner_slack(cases / "flow_slack_known.rpt")
    assert slack[("slow", "max")] == pytest.approx(11.6165)
    assert slack[("fast", "min")] == pytest.approx(0.1613)
    setup, hold = flow_report.worst_slack(slack)
    assert setup == pytest.approx(11.6165)
    assert hold == pytest.approx(0.1613)


@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("setup_pair, hold_pair", [((2.5, 7.0), (0.30, 0.12)),
                                                    ((7.0, 2.5), (0.12, 0.30))])
def test_worse_corner_wins(tmp_path, slow_first, setup_pair, hold_pair):
    slow = [("slow", "max", setup_pair[0]), ("slow", "min", hold_pair[0])]
    fast = [("fast", "max", setup_pair[1]), ("fast", "min", hold_pair[1])]
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report(slow + fast if slow_first else fast + slow))
    setup, hold = flow_report.worst_slack(flow_report.read_corner_slack(path))
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(0.12)


def test_negative_slack_is_kept(tmp_path):
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report([("slow", "max", -0.75), ("slow", "min", 0.2),
                                  ("fast", "max", 3.0), ("fast", "min", -0.05)]))
    setup, hold = flow_report.worst_slack(flow_report.read_corner_slack(path))
    assert setup == pytest.approx(-0.75)
    assert hold == pytest.approx(-0.05)


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_garbled.rpt",
                                  "flow_slack_empty_group.rpt", "absent.rpt"])
def test_bad_slack_report_fails(cases, name):
    with pytest.raises(MeasurementError):
        flow_report.read_corner_slack(cases / name)


def test_route_counts(cases):
    clean = flow_report.route_violations(cases / "flow_route_clean.json",
                                         cases / "flow_drc_clean.rpt")
    assert clean == 0
    # 3 DRC faults and the last antenna check's 2 nets
    faults = flow_report.route_violations(cases / "flow_route_faults.json",
                                          cases / "flow_drc_three.rpt")
    assert faults == 5


def test_drc_report_counts_when_metrics_do_not(cases):
    assert flow_report.route_violations(cases / "flow_route_clean.json",
                                        cases / "flow_drc_three.rpt") == 3


@pytest.mark.parametrize("metrics, drc", [("flow_route_garbled.json", "flow_drc_clean.rpt"),
                                          ("absent.json", "flow_drc_clean.rpt"),
                                          ("flow_route_clean.json", "absent.rpt"),
                                          ("flow_slack_known.rpt", "flow_drc_clean.rpt")])
def test_bad_route_report_fails(cases, metrics, drc):
    with pytest.raises(MeasurementError):
        flow_report.route_violations(cases / metrics, cases / drc)


def flow_folder(root, cases):
    reports = root / "reports" / flow_report.DESIGN_PATH
    logs = root / "logs" / flow_report.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(cases / "flow_slack_known.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(cases / "flow_drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(cases / "flow_route_clean.json", logs / "5_2_route.json")
    return reports


def test_main_prints_figures(tmp_path, cases, capsys):
    flow_folder(tmp_path, cases)
    assert flow_report.main(["flow_report", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 11.617", "hold_slack_ns = 0.1613", "route_violations = 0"]


def test_main_prints_nothing_on_a_missing_report(tmp_path, cases, capsys):
    reports = flow_folder(tmp_path, cases)
    (reports / "5_route_drc.rpt").unlink()
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
