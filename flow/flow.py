#!/usr/bin/env python3
# Trim sequencer through the stock flow

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
REPORT_TCL = FLOW_DIR / "report.tcl"
RTL = ROOT / "rtl" / "trim_sequencer.sv"
CORNERS = ("slow", "fast")
PROGRESS = re.compile(r"^(Running \S+, stage \S+|\[INFO DRT-0199\].*|\[ERROR.*|Error.*)$")


class FlowError(Exception):
    pass


# Report parsing

def parse_router_log(text):
    """Violation count of the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    return int(counts[-1])


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        entry = line.strip()
        if entry.startswith("violation type:"):
            count += 1
        elif entry and not entry.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def route_violations(report_text, log_text):
    """DRC violations left by the detailed router, where its report and its log agree."""
    listed = parse_drc_report(report_text)
    logged = parse_router_log(log_text)
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations but the router's log counts {logged}")
    return listed


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def parse_slack(value, what):
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(slack) or abs(slack) > 1e6:
        raise FlowError(f"{what} is {value}, so no path was timed")
    return slack


def parse_corner_report(text):
    """Slack, antenna and routing figures of one corner's session log."""
    corner = only_match(r"^corner (\S+)\s*$", text, "corner name")
    setup = only_match(r"^worst slack max (\S+)\s*$", text, f"setup slack at {corner}")
    hold = only_match(r"^worst slack min (\S+)\s*$", text, f"hold slack at {corner}")
    antennas = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, f"antenna check at {corner}")
    routed = only_match(r"^routed ([01])\s*$", text, f"routing check at {corner}")
    unrouted = len(re.findall(r"^\[WARNING ODB-0232\] Net .* is not routed\.\s*$", text, re.MULTILINE))
    if routed == "0" and unrouted == 0:
        raise FlowError(f"the routing check at {corner} fails but names no net")
    if routed == "1" and unrouted:
        raise FlowError(f"the routing check at {corner} passes but names {unrouted} unrouted nets")
    return {
        "corner": corner,
        "setup": parse_slack(setup, f"setup slack at {corner}"),
        "hold": parse_slack(hold, f"hold slack at {corner}"),
        "antennas": int(antennas),
        "unrouted": unrouted,
    }


def combine(drc, corners):
    """Violations and the worst slacks over every corner."""
    if not corners:
        raise FlowError("no corner was reported")
    return {
        "violations": drc + max(c["antennas"] for c in corners) + max(c["unrouted"] for c in corners),
        "setup": min(c["setup"] for c in corners),
        "hold": min(c["hold"] for c in corners),
    }


# Flow run

def make_command(work, *targets):
    return [
        "make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores()}", *targets,
    ]


def cores():
    value = os.environ.get("NUM_CORES", "2")
    if not value.isdigit() or int(value) < 1:
        raise FlowError(f"NUM_CORES is {value!r}")
    return int(value)


def flow_environment():
    """Environment for the flow, without the options of a calling make."""
    return {name: value for name, value in os.environ.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def flow_variables(work, names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)),
                            cwd=work, env=flow_environment(), capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow's variables cannot be read:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return values


def run_logged(command, work, log):
    """Run a command into a log, echoing its stages to stderr."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=flow_environment())
        for line in process.stdout:
            handle.write(line)
            if PROGRESS.match(line):
                print(f"  {line.rstrip()}", file=sys.stderr, flush=True)
        return process.wait()


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"missing report {path}")
    return Path(path).read_text()


def run_flow(work):
    print(f"flow: stock flow in {work} on {cores()} cores", file=sys.stderr, flush=True)
    if run_logged(make_command(work, "finish"), work, work / "make.log"):
        raise FlowError(f"the flow failed, see {work / 'make.log'}")


def report_corner(work, variables, corner):
    """Slack, antennas and routing of the final database, with one corner loaded."""
    print(f"flow: report at {corner}", file=sys.stderr, flush=True)
    liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(liberty) != 1:
        raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, expected the standard cells alone")
    env = dict(os.environ,
               REPORT_CORNER=corner,
               REPORT_LIBERTY=liberty[0],
               REPORT_ODB=str(Path(variables["RESULTS_DIR"]) / "6_final.odb"),
               REPORT_SDC=variables["SDC_FILE"],
               REPORT_RCX_RULES=variables["RCX_RULES"])
    log = work / f"report_{corner}.log"
    command = [variables["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit", "-threads", str(cores()), str(REPORT_TCL)]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the {corner} report failed, see {log}")
    figures = parse_corner_report(read(log))
    if figures["corner"] != corner:
        raise FlowError(f"{log} reports corner {figures['corner']}")
    print(f"  {corner}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns, "
          f"antenna nets {figures['antennas']}, unrouted nets {figures['unrouted']}", file=sys.stderr, flush=True)
    return figures


def main():
    start = time.monotonic()
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    if not RTL.is_file():
        raise FlowError(f"missing {RTL}")

    # Clear the run folder
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = (base / "orfs").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Place and route
    run_flow(work)
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "RCX_RULES", "OPENROAD_EXE",
             *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    variables = flow_variables(work, names)

    # Count the router's violations
    drc = route_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"),
                           read(Path(variables["LOG_DIR"]) / "5_2_route.log"))
    print(f"flow: detailed router leaves {drc} DRC violations", file=sys.stderr, flush=True)

    # Report each corner alone
    # Violations are the router's DRC markers, the nets that check_antennas flags and the nets left unrouted.
    figures = combine(drc, [report_corner(work, variables, corner) for corner in CORNERS])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr, flush=True)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup']:.3f}")
    print(f"hold_slack_ns = {figures['hold']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
