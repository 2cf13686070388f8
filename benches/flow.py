import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
LOGIC_POWER = os.path.join(ROOT, "flow", "skovel_ctrl", "logic_power.txt")
PLATFORM = "asap7"
DESIGN = "skovel_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the reference is 250 MHz, and the kit's constraints are in ps; fb runs at the reference rate in lock
REFERENCE_PERIOD_PS = 4000.0
CLOCKS = ("ref_clk", "fb")

SLACK_HEADING = "worst slack, ps"
POWER_HEADING = "power, fast corner"
# the stock report rounds the worst slack to 4 digits, the corner section to 3
METRIC_TOLERANCE_PS = 0.01

_SLACK = re.compile(r"^(\w+) (\w+) (\S+)$")
_CLOCK = re.compile(r"^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s")
_POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class FlowBenchError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowBenchError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowBenchError(f"{what} is not finite: {text!r}")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise FlowBenchError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def sections(text):
    """Lines of the corner report under each of its two headings, which must appear once each and in order."""
    lines = text.splitlines()
    places = {}
    for heading in (SLACK_HEADING, POWER_HEADING):
        found = [index for index, line in enumerate(lines) if line.strip() == heading]
        if len(found) != 1:
            raise FlowBenchError(f"{len(found)} sections '{heading}' in the corner report, not one")
        places[heading] = found[0]
    if places[SLACK_HEADING] > places[POWER_HEADING]:
        raise FlowBenchError("the corner report's sections are out of order")
    return (lines[places[SLACK_HEADING] + 1:places[POWER_HEADING]], lines[places[POWER_HEADING] + 1:])


def parse_slacks(text):
    """Worst slack in ps of every corner and check; each must be given exactly once."""
    slacks = {}
    for line in sections(text)[0]:
        line = line.strip()
        if not line:
            continue
        match = _SLACK.match(line)
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise FlowBenchError(f"garbled slack line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise FlowBenchError(f"{key[1]} slack at {key[0]} given twice")
        slacks[key] = number(match.group(3), f"{key[1]} slack at {key[0]}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowBenchError(f"no slack for {', '.join(missing)}")
    return slacks


def parse_clocks(text):
    """Period in ps of each clock in the constraints as OpenSTA writes them out, each defined exactly once."""
    periods = {}
    for line in text.splitlines():
        if not line.startswith("create_clock"):
            continue
        match = _CLOCK.match(line)
        if not match:
            raise FlowBenchError(f"garbled clock line: {line!r}")
        name = match.group(1)
        if name in periods:
            raise FlowBenchError(f"clock {name} defined twice")
        periods[name] = number(match.group(2), f"period of {name}")
    return periods


def check_clocks(periods):
    missing = [name for name in CLOCKS if name not in periods]
    if missing:
        raise FlowBenchError(f"the constraints define no clock {', '.join(missing)}")
    for name in CLOCKS:
        if abs(periods[name] - REFERENCE_PERIOD_PS) > 1e-6 * REFERENCE_PERIOD_PS:
            raise FlowBenchError(f"clock {name} has a period of {periods[name]:g} ps in the constraints, not the "
                                 f"{REFERENCE_PERIOD_PS:g} ps of the 250 MHz reference")
    return periods


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def parse_power_uw(text):
    """Total power of the report_power table in the power section, in uW."""
    lines = sections(text)[1]
    if not any("Watts" in line for line in lines):
        raise FlowBenchError("the power table does not give its unit as Watts")
    totals = [_POWER_TOTAL.match(line.strip()) for line in lines if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowBenchError(f"{len(totals)} total lines in the power table, or a garbled one")
    internal, switching, leakage, total = (number(value, "power") for value in totals[0].groups())
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise FlowBenchError(f"negative or zero power in {lines!r}")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowBenchError("the power table's total is not the sum of its parts")
    return total * 1e6


def load_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"{what} metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowBenchError(f"{what} metrics are not a table")
    return metrics


def count(metrics, key):
    if key not in metrics:
        raise FlowBenchError(f"no {key} in the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowBenchError(f"{key} is not a count: {value!r}")
    return value


def parse_route(text):
    """Detailed-route violations and antenna violations (nets and pins) after the last antenna repair."""
    metrics = load_metrics(text, "route")
    antennas = (count(metrics, "detailedroute__antenna__violating__nets")
                + count(metrics, "detailedroute__antenna__violating__pins"))
    return count(metrics, "detailedroute__route__drc_errors"), antennas


def parse_final_slack(text, check):
    """The stock final report's worst slack in ps over every corner."""
    metrics = load_metrics(text, "final")
    key = f"finish__timing__{check}__ws"
    if key not in metrics:
        raise FlowBenchError(f"no {key} in the final metrics")
    return number(str(metrics[key]), key)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_step(work, target, log):
    with open(log, "a") as handle:
        done = subprocess.run([RUN_SCRIPT, work, target], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = read_text(log).strip().splitlines()[-20:]
        raise FlowBenchError(f"the flow stopped with code {done.returncode}:\n" + "\n".join(tail))


def run_flow(workdir, constraints_only=False):
    # the stock Makefile keeps whatever it finds up to date, so every run starts from an empty folder
    work = os.path.join(workdir, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    log = os.path.join(workdir, "flow.log")
    open(log, "w").close()

    # The clocks are checked as the tool read them once synthesis is done, because a period typed in ns where the
    # kit takes ps leaves repair and routing running for long on a clock they cannot meet.
    run_step(work, "synth", log)
    periods = check_clocks(parse_clocks(read_text(os.path.join(work, "results", PLATFORM, DESIGN, VARIANT,
                                                                 "1_synth.sdc"))))
    if not constraints_only:
        run_step(work, "finish", log)
    return work, periods


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    corner_report = read_text(os.path.join(reports, "6_skovel.rpt"))
    slacks = parse_slacks(corner_report)
    final = read_text(os.path.join(logs, "6_report.json"))
    for check in CHECKS:
        stock = parse_final_slack(final, check)
        if abs(stock - worst_slack(slacks, check)) > METRIC_TOLERANCE_PS:
            raise FlowBenchError(f"worst {check} slack {worst_slack(slacks, check)} ps at the corners against {stock} ps "
                                 "in the final metrics")
    route_errors, antenna_violations = parse_route(read_text(os.path.join(logs, "5_2_route.json")))
    return {
        "setup_slack_ps": worst_slack(slacks, "setup"),
        "hold_slack_ps": worst_slack(slacks, "hold"),
        "route_errors": route_errors,
        "antenna_violations": antenna_violations,
        "logic_power_uw": parse_power_uw(corner_report),
        **{f"{check}_slack_{corner}_ps": slacks[(corner, check)] for corner in CORNERS for check in CHECKS},
    }


def main():
    parser = argparse.ArgumentParser(description="control logic through the stock OpenROAD flow")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow", "run")))
    parser.add_argument("--write-power", action="store_true",
                        help="write the logic's power for the power bench into flow/skovel_ctrl/logic_power.txt")
    parser.add_argument("--constraints-only", action="store_true",
                        help="synthesise and check the clocks of the constraints, without the layout")
    args = parser.parse_args()
    args.workdir = os.path.abspath(args.workdir)
    os.makedirs(args.workdir, exist_ok=True)

    try:
        work, periods = run_flow(args.workdir, args.constraints_only)
        if args.constraints_only:
            for name in CLOCKS:
                print(f"{name}_period_ps = {periods[name]:g}")
            return 0
        found = figures(work)
    except (FlowBenchError, OSError) as error:
        print(f"flow bench error: {error}")
        return 1

    found["route_violations"] = found["route_errors"] + found["antenna_violations"]
    for key in ("setup_slack_ps", "hold_slack_ps", "route_violations", "route_errors", "antenna_violations"):
        print(f"{key} = {found[key]:g}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ps = {found[f'{check}_slack_{corner}_ps']:g}")
    print(f"logic_power_uw = {found['logic_power_uw']:.2f}")
    if args.write_power:
        with open(LOGIC_POWER, "w") as handle:
            handle.write("# generated by benches/flow.py --write-power (make flow): the logic's power at 250 MHz at the fast\n"
                         "# corner, with a locked loop and an idle monitor\n"
                         f"logic_power_uw = {found['logic_power_uw']:.2f}\n")
    print(f"cpu_s = {child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
