import pytest

import flow_figures
from flow_figures import ReportError

REPORT = """slow setup worst slack 1.2639 ns
slow hold worst slack 0.3745 ns
fast setup worst slack 1.7687 ns
fast hold worst slack 0.0948 ns
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup worst slack {slow_setup} ns\nslow hold worst slack {slow_hold} ns\n"
            f"fast setup worst slack {fast_setup} ns\nfast hold worst slack {fast_hold} ns\n")


def run(tmp_path, capsys, slack_text, route_text=ROUTE_LOG):
    slack = tmp_path / "6_corner_slack.rpt"
    route = tmp_path / "5_2_route.log"
    slack.write_text(slack_text)
    route.write_text(route_text)
    status = flow_figures.main(["--slack", str(slack), "--route-log", str(route)])
    return status, capsys.readouterr().out


def figures(output):
    lines = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: value for name, value in lines}


def test_known_report_gives_its_slacks():
    slacks = flow_figures.corner_slacks(REPORT)
    assert slacks == {("slow", "setup"): 1.2639, ("slow", "hold"): 0.3745,
                      ("fast", "setup"): 1.7687, ("fast", "hold"): 0.0948}


def test_worst_is_taken_whichever_corner_holds_it():
    slow_worse = flow_figures.corner_slacks(report(0.5, 0.2, 1.5, 0.3))
    fast_worse = flow_figures.corner_slacks(report(1.5, 0.3, 0.5, 0.2))
    assert flow_figures.worst(slow_worse, "setup") == 0.5
    assert flow_figures.worst(fast_worse, "setup") == 0.5
    assert flow_figures.worst(slow_worse, "hold") == 0.2
    assert flow_figures.worst(fast_worse, "hold") == 0.2


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    status, output = run(tmp_path, capsys, report(2.0, -0.0312, -1.25, 0.4))
    assert status == 0
    assert figures(output) == {"setup_slack_ns": "-1.2500", "hold_slack_ns": "-0.0312",
                               "route_violations": "0"}


def test_bench_prints_the_three_figures(tmp_path, capsys):
    status, output = run(tmp_path, capsys, REPORT)
    assert status == 0
    assert figures(output) == {"setup_slack_ns": "1.2639", "hold_slack_ns": "0.0948",
                               "route_violations": "0"}


def test_last_violation_count_is_the_final_one():
    assert flow_figures.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3
    assert flow_figures.route_violations(ROUTE_LOG) == 0


def test_missing_slack_report_fails(tmp_path, capsys):
    route = tmp_path / "5_2_route.log"
    route.write_text(ROUTE_LOG)
    status = flow_figures.main(["--slack", str(tmp_path / "absent.rpt"), "--route-log", str(route)])
    output = capsys.readouterr()
    assert status != 0
    assert " = " not in output.out
    assert "cannot read" in output.err


def test_missing_route_log_fails(tmp_path, capsys):
    slack = tmp_path / "6_corner_slack.rpt"
    slack.write_text(REPORT)
    status = flow_figures.main(["--slack", str(slack), "--route-log", str(tmp_path / "absent.log")])
    assert status != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("fast hold worst slack 0.0948 ns\n", ""),
    REPORT.replace("0.3745", "abc"),
    REPORT + "garbled line\n",
    REPORT.replace("fast setup", "typical setup"),
    REPORT + "slow setup worst slack 0.5 ns\n",
    REPORT.replace("1.7687", "1e+30"),
    REPORT.replace("1.2639", "nan"),
])
def test_garbled_slack_report_fails(tmp_path, capsys, text):
    status, output = run(tmp_path, capsys, text)
    assert status != 0
    assert " = " not in output


@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("= 0.", "= many."),
])
def test_route_log_without_a_count_fails(tmp_path, capsys, text):
    status, output = run(tmp_path, capsys, REPORT, text)
    assert status != 0
    assert " = " not in output
