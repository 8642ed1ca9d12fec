import json
import shutil
from pathlib import Path

import pytest

from measure.flow import figures, main, parse_slack_report, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_tree(folder, corners=("slow", "fast")):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    for corner in corners:
        for delay in ("max", "min"):
            shutil.copy(CASES / f"flow_slack_{corner}_{delay}.rpt", reports / f"6_slack_{corner}_{delay}.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


def test_slack_report_known_answer():
    assert parse_slack_report(case("flow_slack_slow_max.rpt")) == {"asynchronous": 28.1984, "clk": 18.4686}


def test_worst_slack_in_both_orders():
    slow, fast = case("flow_slack_slow_max.rpt"), case("flow_slack_fast_max.rpt")
    assert worst_slack([slow, fast]) == pytest.approx(18.4686)
    assert worst_slack([fast, slow]) == pytest.approx(18.4686)


def test_negative_slack_wins_across_groups():
    slow, fast = case("flow_slack_slow_min.rpt"), case("flow_slack_fast_min.rpt")
    assert worst_slack([slow, fast]) == pytest.approx(-0.0150)
    assert worst_slack([fast, slow]) == pytest.approx(-0.0150)


def test_route_violations_add_up():
    assert route_violations(case("flow_route.json")) == 4


def test_figures_from_flow_tree(tmp_path, capsys):
    reports, logs = flow_tree(tmp_path)
    values = figures(reports, logs, ["slow", "fast"])
    assert values == {"setup_slack_ns": pytest.approx(18.4686), "hold_slack_ns": pytest.approx(-0.0150),
                      "route_violations": 4}
    assert main(["flow.py", str(reports), str(logs), "slow", "fast"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 18.4686", "hold_slack_ns = -0.0150", "route_violations = 4"]


def test_missing_corner_or_metrics_fails(tmp_path):
    reports, logs = flow_tree(tmp_path, corners=("slow",))
    with pytest.raises(ValueError):
        figures(reports, logs, ["slow", "fast"])
    assert main(["flow.py", str(reports), str(logs), "slow", "fast"]) == 1
    (logs / "5_2_route.json").unlink()
    with pytest.raises(ValueError):
        figures(reports, logs, ["slow"])
    with pytest.raises(ValueError):
        worst_slack([])


def test_garbled_slack_report_fails():
    with pytest.raises(ValueError):
        parse_slack_report(case("flow_slack_garbled.rpt"))
    with pytest.raises(ValueError):
        parse_slack_report("No paths found.\n")
    with pytest.raises(ValueError):
        parse_slack_report("Group Slack\n-----------\n")
    with pytest.raises(ValueError):
        parse_slack_report("")


def test_garbled_route_metrics_fail():
    metrics = json.loads(case("flow_route.json"))
    for broken in ({k: v for k, v in metrics.items() if k != "detailedroute__route__drc_errors"},
                   dict(metrics, detailedroute__route__drc_errors=-1),
                   dict(metrics, detailedroute__route__drc_errors=2.5),
                   dict(metrics, detailedroute__antenna__violating__nets="0")):
        with pytest.raises(ValueError):
            route_violations(json.dumps(broken))
    with pytest.raises(ValueError):
        route_violations('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(ValueError):
        route_violations("[0, 0]")
