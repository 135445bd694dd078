import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corner_slack.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
FIRST_ITERATION_LOG = (CASES / "flow_route_iter0.log").read_text()
FIRST_ITERATION_DRC = (CASES / "flow_route_drc_iter0.rpt").read_text()


def test_slacks_of_a_routed_run():
    assert flow_bench.worst_slack(CORNERS, "setup slow", "slow", "max") == pytest.approx(0.6029)
    assert flow_bench.worst_slack(CORNERS, "hold fast", "fast", "min") == pytest.approx(0.0738)


def test_violated_slack_is_negative():
    text = CORNERS.replace("0.6029   slack (MET)", "-0.2500   slack (VIOLATED)")
    assert flow_bench.worst_slack(text, "setup slow", "slow", "max") == pytest.approx(-0.25)


def test_swapped_sign_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS.replace("0.6029   slack (MET)", "-0.6029   slack (MET)"),
                               "setup slow", "slow", "max")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS.replace("0.0738   slack (MET)", "0.0738   slack (VIOLATED)"),
                               "hold fast", "fast", "min")


def test_missing_section_or_wrong_corner_fails():
    setup_only = CORNERS.split("hold fast")[0]
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(setup_only, "hold fast", "fast", "min")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS.replace("Corner: slow", "Corner: fast"), "setup slow", "slow", "max")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS, "setup slow", "slow", "min")


def test_garbled_or_missing_slack_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS.replace("0.6029   slack", "0.60x9   slack"), "setup slow", "slow", "max")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(CORNERS.replace("0.6029   slack (MET)", "No paths found."), "setup slow", "slow", "max")


def test_violations_take_the_last_iteration():
    assert flow_bench.violations(ROUTE_LOG, "") == 0
    assert flow_bench.violations(FIRST_ITERATION_LOG, FIRST_ITERATION_DRC) == 30
    assert flow_bench.violations(FIRST_ITERATION_LOG + ROUTE_LOG, "") == 0
    assert flow_bench.violations(ROUTE_LOG + FIRST_ITERATION_LOG, FIRST_ITERATION_DRC) == 30


def test_violations_disagreeing_with_the_drc_report_fail():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.violations(ROUTE_LOG, FIRST_ITERATION_DRC)
    with pytest.raises(flow_bench.ReportError):
        flow_bench.violations(FIRST_ITERATION_LOG, "")


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read(tmp_path / "6_corner_slack.rpt")
