import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


def corner_report(lines):
    power = case("flow_corners.rpt").split(flow.POWER_HEADING)[1]
    return "\n".join([flow.SLACK_HEADING, *lines, flow.POWER_HEADING]) + power


def test_slacks_of_a_run():
    slacks = flow.parse_slacks(case("flow_corners.rpt"))
    assert slacks == {("slow", "setup"): 90.73, ("slow", "hold"): 50.741,
                      ("fast", "setup"): 478.592, ("fast", "hold"): 23.151}
    assert flow.worst_slack(slacks, "setup") == 90.73
    assert flow.worst_slack(slacks, "hold") == 23.151


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_either_order(order):
    values = {"slow": (-12.5, 4.0), "fast": (30.0, -2.25)}
    lines = [f"{corner} {check} {values[corner][index]}" for corner in order
             for index, check in enumerate(flow.CHECKS)]
    slacks = flow.parse_slacks(corner_report(lines))
    assert flow.worst_slack(slacks, "setup") == -12.5
    assert flow.worst_slack(slacks, "hold") == -2.25


def test_missing_slack_section():
    text = case("flow_corners.rpt").replace(flow.SLACK_HEADING, "worst slack")
    with pytest.raises(flow.FlowBenchError):
        flow.parse_slacks(text)


def test_missing_corner():
    with pytest.raises(flow.FlowBenchError):
        flow.parse_slacks(corner_report(["slow setup 1.0", "slow hold 2.0", "fast setup 3.0"]))


@pytest.mark.parametrize("line", ["fast hold 2.0e", "fast hold", "fast hold nan", "typical hold 2.0",
                                  "fast hold 2.0 ps", "slow setup 1.0"])
def test_garbled_or_repeated_slack(line):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_slacks(corner_report(["slow setup 1.0", "slow hold 2.0", "fast setup 3.0", line]))


def test_power_of_a_run():
    assert flow.parse_power_uw(case("flow_corners.rpt")) == pytest.approx(293.0, abs=0.05)


def test_missing_power_section():
    text = case("flow_corners.rpt").split(flow.POWER_HEADING)[0]
    with pytest.raises(flow.FlowBenchError):
        flow.parse_power_uw(text)


@pytest.mark.parametrize("old, new", [("2.93e-04 100.0%", "2.9x-04 100.0%"),
                                      ("2.93e-04 100.0%", "5.86e-04 100.0%"),
                                      ("(Watts)", "(mW)")])
def test_garbled_power(old, new):
    text = case("flow_corners.rpt")
    assert old in text
    with pytest.raises(flow.FlowBenchError):
        flow.parse_power_uw(text.replace(old, new))


def route_metrics(**changes):
    metrics = json.loads(case("flow_route.json"))
    metrics.update(changes)
    return json.dumps(metrics)


def test_route_of_a_run():
    assert flow.parse_route(case("flow_route.json")) == (0, 0)


def test_route_counts():
    text = route_metrics(**{"detailedroute__route__drc_errors": 7, "detailedroute__antenna__violating__nets": 2,
                            "detailedroute__antenna__violating__pins": 3})
    assert flow.parse_route(text) == (7, 5)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                                 "detailedroute__antenna__violating__pins"])
def test_route_key_missing(key):
    metrics = json.loads(case("flow_route.json"))
    del metrics[key]
    with pytest.raises(flow.FlowBenchError):
        flow.parse_route(json.dumps(metrics))


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_route_count_garbled(value):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_route(route_metrics(**{"detailedroute__route__drc_errors": value}))


def test_route_not_json():
    with pytest.raises(flow.FlowBenchError):
        flow.parse_route(case("flow_route.json")[:-5])


def test_final_slack():
    assert flow.parse_final_slack(case("flow_final.json"), "setup") == 90.7299
    assert flow.parse_final_slack(case("flow_final.json"), "hold") == 23.1513
    with pytest.raises(flow.FlowBenchError):
        flow.parse_final_slack("{}", "setup")
    with pytest.raises(flow.FlowBenchError):
        flow.parse_final_slack('{"finish__timing__hold__ws": "23.1x"}', "hold")


def run_folder(root):
    logs = os.path.join(root, "logs", flow.PLATFORM, flow.DESIGN, flow.VARIANT)
    reports = os.path.join(root, "reports", flow.PLATFORM, flow.DESIGN, flow.VARIANT)
    os.makedirs(logs)
    os.makedirs(reports)
    shutil.copy(os.path.join(CASES, "flow_corners.rpt"), os.path.join(reports, "6_skovel.rpt"))
    shutil.copy(os.path.join(CASES, "flow_route.json"), os.path.join(logs, "5_2_route.json"))
    shutil.copy(os.path.join(CASES, "flow_final.json"), os.path.join(logs, "6_report.json"))
    return logs, reports


def test_figures_of_a_run(tmp_path):
    run_folder(str(tmp_path))
    found = flow.figures(str(tmp_path))
    assert found["setup_slack_ps"] == 90.73
    assert found["hold_slack_ps"] == 23.151
    assert found["route_errors"] == 0


@pytest.mark.parametrize("setup, hold", [(478.592, 23.1513), (90.7299, 50.741)])
def test_figures_disagree_with_final_metrics(tmp_path, setup, hold):
    logs, _ = run_folder(str(tmp_path))
    with open(os.path.join(logs, "6_report.json"), "w") as handle:
        json.dump({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}, handle)
    with pytest.raises(flow.FlowBenchError):
        flow.figures(str(tmp_path))


def test_figures_missing_report(tmp_path):
    _, reports = run_folder(str(tmp_path))
    os.remove(os.path.join(reports, "6_skovel.rpt"))
    with pytest.raises(flow.FlowBenchError):
        flow.figures(str(tmp_path))


# clocks in the constraints

def test_clocks_of_a_run():
    periods = flow.check_clocks(flow.parse_clocks(case("flow_synth.sdc")))
    assert periods == {"ref_clk": 4000.0, "fb": 4000.0}


@pytest.mark.parametrize("period", ["4.0000", "400.0000", "8000.0000"])
def test_wrong_period_refused(period):
    text = case("flow_synth.sdc").replace("-name ref_clk -period 4000.0000", f"-name ref_clk -period {period}")
    with pytest.raises(flow.FlowBenchError, match="ref_clk"):
        flow.check_clocks(flow.parse_clocks(text))


def test_fb_period_checked_too():
    text = case("flow_synth.sdc").replace("-name fb -period 4000.0000", "-name fb -period 2000.0000")
    with pytest.raises(flow.FlowBenchError, match="fb"):
        flow.check_clocks(flow.parse_clocks(text))


def test_missing_or_repeated_clock():
    text = case("flow_synth.sdc")
    without = "\n".join(line for line in text.splitlines() if "-name fb " not in line)
    with pytest.raises(flow.FlowBenchError, match="no clock fb"):
        flow.check_clocks(flow.parse_clocks(without))
    line = next(line for line in text.splitlines() if "-name ref_clk " in line)
    with pytest.raises(flow.FlowBenchError, match="twice"):
        flow.parse_clocks(text + "\n" + line + "\n")


@pytest.mark.parametrize("line", ["create_clock -name ref_clk -period four [get_ports {ref_clk}]",
                                  "create_clock -period 4000 [get_ports {ref_clk}]"])
def test_garbled_clock_line(line):
    with pytest.raises(flow.FlowBenchError):
        flow.parse_clocks(line + "\n")
