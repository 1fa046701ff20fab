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


def power_report(total="4.796320e-06", unannotated=0):
    return f"""Annotated 653 pin activities.
vcd           653
unannotated     {unannotated}
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.911614e-06 1.317910e-07 1.608207e-08 3.059487e-06  63.8%
Combinational        2.303711e-07 3.083875e-07 2.086808e-08 5.596267e-07  11.7%
Clock                5.659584e-07 6.068446e-07 4.404064e-09 1.177207e-06  24.5%
------------------------------------------------------------------------
Total                3.707943e-06 1.047023e-06 4.135422e-08 {total} 100.0%
                            77.3%        21.8%         0.9%
"""


def run_power(tmp_path, capsys, power_text):
    power = tmp_path / "power.rpt"
    power.write_text(power_text)
    slack = tmp_path / "6_corner_slack.rpt"
    route = tmp_path / "5_2_route.log"
    slack.write_text(REPORT)
    route.write_text(ROUTE_LOG)
    status = flow_figures.main(["--slack", str(slack), "--route-log", str(route), "--power", str(power)])
    return status, capsys.readouterr()


def test_power_in_microwatts_and_current_at_typical(tmp_path, capsys):
    status, out = run_power(tmp_path, capsys, power_report())
    assert status == 0
    values = figures(out.out)
    assert float(values["logic_power_uw"]) == pytest.approx(4.796, abs=0.001)
    assert float(values["logic_current_ua"]) == pytest.approx(4.796 / 1.2, abs=0.001)


@pytest.mark.parametrize("text", [
    power_report(unannotated=12),
    power_report(total="9.6e-06"),
    power_report().replace("Total  ", "Sum    "),
    power_report().replace("unannotated     0\n", ""),
    power_report() + power_report(),
    "",
])
def test_unannotated_or_garbled_power_report_fails(tmp_path, capsys, text):
    status, out = run_power(tmp_path, capsys, text)
    assert status == 1 and "logic_power_uw" not in out.out


def test_missing_power_report_fails(tmp_path, capsys):
    slack = tmp_path / "6_corner_slack.rpt"
    route = tmp_path / "5_2_route.log"
    slack.write_text(REPORT)
    route.write_text(ROUTE_LOG)
    assert flow_figures.main(["--slack", str(slack), "--route-log", str(route),
                              "--power", str(tmp_path / "absent.rpt")]) == 1
