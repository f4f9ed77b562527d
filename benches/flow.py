#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("asap7") / "cpll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?$", re.MULTILINE)
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\S+) pin violations\.?$", re.MULTILINE)
SECTION = re.compile(r"^== (setup|hold) (\w+)$", re.MULTILINE)
NUMBER = r"-?\d+(?:\.\d+)?"
ENDPOINT = re.compile(rf"^\S+(?: \(\S+\))?\s+{NUMBER}\s+{NUMBER}\s+(?P<slack>{NUMBER}) \((?:MET|VIOLATED)\)$")


class FlowError(RuntimeError):
    pass


def count(text):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unreadable count {text!r}")
    return int(text)


def route_violations(log):
    """Violations left by the last detailed routing iteration, from the route step's log."""
    found = VIOLATIONS.findall(log)
    if not found:
        raise FlowError("no 'Number of violations' line in the detailed routing log")
    return count(found[-1].rstrip("."))


def antenna_violations(log):
    """Net and pin violations of the last antenna check in the route step's log."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise FlowError("no antenna check in the detailed routing log")
    return count(nets[-1].rstrip(".")) + count(pins[-1].rstrip("."))


def endpoint_slacks(body):
    """Slack column of report_checks -format end tables, one row an endpoint."""
    slacks = []
    for line in body.splitlines():
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        row = ENDPOINT.match(line.strip())
        if row is None:
            raise FlowError(f"unreadable endpoint line {line.strip()!r}")
        slacks.append(float(row.group("slack")))
    return slacks


def corner_slacks(report):
    """{(check, corner): worst slack in ps} from the flow's own report of the routed layout."""
    marks = list(SECTION.finditer(report))
    found = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(report)
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise FlowError(f"{key[0]} at {key[1]} reported twice")
        slacks = endpoint_slacks(report[mark.end():end])
        if not slacks:
            raise FlowError(f"no endpoint under {key[0]} at {key[1]}")
        found[key] = min(slacks)
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError("no report of " + ", ".join(missing))
    return found


def worst_slack(slacks):
    return min(slacks.values())


def cell_usage(log):
    """{type: count} of report_cell_usage in the final report."""
    heading = log.rfind("Cell type report:")
    if heading < 0:
        raise FlowError("no cell usage table in the final report")
    usage = {}
    for line in log[heading:].splitlines()[1:]:
        row = re.match(r"^\s+(\S.*?)\s{2,}(\S+)\s+(\S+)$", line)
        if row is None:
            break
        usage[row.group(1)] = count(row.group(2))
    if "Total" not in usage:
        raise FlowError("the cell usage table has no total")
    return usage


def logic_cells(usage):
    """Placed cells less fill and tap cells."""
    return usage["Total"] - usage.get("Fill cell", 0) - usage.get("Tap cell", 0)


def stage_slacks(slack_report, prefix=""):
    """Slack figures of one stage's report by check and corner in ps, with the worst in ns."""
    slacks = corner_slacks(slack_report)
    found = {f"{prefix}{check}_slack_{corner}_ps": f"{slacks[check, corner]:.2f}"
             for check in CHECKS for corner in CORNERS}
    found[f"{prefix}slack_ns"] = f"{worst_slack(slacks) / 1000:.5f}"
    return found


def stopped_figures(cts_report):
    """The figures of a flow that misses timing after the clock tree and its repair, or None if it goes on.

    Such a flow is not routed, so it has no violations figure and the slack is the clock tree stage's own."""
    slacks = corner_slacks(cts_report)
    if worst_slack(slacks) >= 0:
        return None
    found = stage_slacks(cts_report, "cts_")
    found["slack_ns"] = found["cts_slack_ns"]
    return found


def figures(route_log, slack_report, report_log):
    """The bench's printed figures, slacks in ps by corner and the worst in ns."""
    violations = route_violations(route_log)
    antennas = antenna_violations(route_log)
    found = stage_slacks(slack_report)
    usage = cell_usage(report_log)
    found.update(cells=logic_cells(usage), flops=usage.get("Sequential cell", 0), route_violations=violations,
                 antenna_violations=antennas, violations=violations + antennas)
    return found


def read(path):
    if not path.exists():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_stage(work, stage):
    with open(work / f"flow_{stage}.log", "w") as log:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work / "orfs"), stage], stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped ({status}) in its {stage} stage, see {work}/flow_{stage}.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    logs = work / "orfs" / "logs" / DESIGN
    reports = work / "orfs" / "reports" / DESIGN

    # a flow that misses timing once the tree is built and repaired is not routed
    run_stage(work, "cts")
    cts_report = read(reports / "4_corner_slack.rpt")
    found = stopped_figures(cts_report)
    if found is not None:
        print("the flow stopped after clock tree synthesis on negative slack and was not routed")
    else:
        run_stage(work, "route")
        found = stage_slacks(cts_report, "cts_")
        found.update(figures(read(logs / "5_2_route.log"), read(reports / "6_corner_slack.rpt"),
                             read(logs / "6_report.log")))

    for name, value in found.items():
        print(f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
