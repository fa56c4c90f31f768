import json

import pytest

from xo32k.flow import FlowError, read_slacks, route_violations

PATH = """Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: sync[1]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
                                 0.1042   slack (MET)

"""

VIOLATION = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.4, 30.3 ) on Layer met1
"""


def timing_report(tmp_path, text):
    path = tmp_path / "7_timing_fast.rpt"
    path.write_text(text)
    return path


def route_reports(tmp_path, report, count):
    (tmp_path / "5_route_drc.rpt").write_text(report)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    return tmp_path, tmp_path


def test_slacks_of_a_known_report(tmp_path):
    path = timing_report(tmp_path, PATH + "setup_slack_ns = 9154.4755\nhold_slack_ns = 0.1042\n")
    assert read_slacks(path) == {"setup": 9154.4755, "hold": 0.1042}


def test_negative_slack_is_kept(tmp_path):
    path = timing_report(tmp_path, "setup_slack_ns = 12.5000\nhold_slack_ns = -0.0310\n")
    assert read_slacks(path)["hold"] == -0.031


def test_missing_timing_report(tmp_path):
    with pytest.raises(FlowError):
        read_slacks(tmp_path / "7_timing_slow.rpt")


def test_report_cut_short(tmp_path):
    with pytest.raises(FlowError):
        read_slacks(timing_report(tmp_path, PATH + "setup_slack_ns = 9154.4755\n"))


@pytest.mark.parametrize("line", ["hold_slack_ns = INF", "hold_slack_ns = 0.1O42", "hold_slack_ns =", "hold_slack_ns = nan"])
def test_garbled_slack(tmp_path, line):
    with pytest.raises(FlowError):
        read_slacks(timing_report(tmp_path, f"setup_slack_ns = 1.0000\n{line}\n"))


def test_untimed_corner(tmp_path):
    # OpenSTA gives 1e30 where no path ends
    path = timing_report(tmp_path, "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n")
    with pytest.raises(FlowError):
        read_slacks(path)


def test_clean_route(tmp_path):
    assert route_violations(*route_reports(tmp_path, "", 0)) == 0


def test_route_violations_counted(tmp_path):
    assert route_violations(*route_reports(tmp_path, VIOLATION * 3, 3)) == 3


def test_route_report_and_metric_disagree(tmp_path):
    with pytest.raises(FlowError):
        route_violations(*route_reports(tmp_path, VIOLATION, 0))


def test_missing_route_report(tmp_path):
    route_reports(tmp_path, "", 0)
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError):
        route_violations(tmp_path, tmp_path)


@pytest.mark.parametrize("count", ["0", None, 1.5, -1])
def test_garbled_route_metric(tmp_path, count):
    with pytest.raises(FlowError):
        route_violations(*route_reports(tmp_path, "", count))
