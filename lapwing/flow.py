"""Controller flow bench"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "lapwing_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUM_CORES = 2
AGREEMENT_NS = 0.01

# A slack this large means that no path was timed
LARGEST_SLACK_NS = 1e6

SLACK_LINE = re.compile(r"^((?:setup|hold)_slack_ns_(?:slow|fast)) = (\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
STAGE_LINE = re.compile(r"^Running \S+, stage (\w+)$|(?:synth\.sh \S+|\| tee) \S*/(\d_\w+)\.log$")


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


def parse_slack(text, where):
    """Read one slack in ns, refusing text, NaN, infinity and untimed values."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{where}: slack {text!r} is not a timed path's")
    return value


def read_json(path):
    """Read a metrics file of the flow."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def json_value(metrics, key, path):
    """Look up one number among the flow's metrics."""
    if key not in metrics:
        raise FlowError(f"{path} has no key {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def report_slacks(report_json):
    """Worst setup and hold slack over both corners from the final report's metrics."""
    metrics = read_json(report_json)
    where = Path(report_json).name
    setup = json_value(metrics, "finish__timing__setup__ws", report_json)
    hold = json_value(metrics, "finish__timing__hold__ws", report_json)
    return parse_slack(setup, where), parse_slack(hold, where)


def corner_slacks(slack_log):
    """Setup and hold slack at each corner from the slack script's output."""
    try:
        lines = Path(slack_log).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{slack_log} is missing") from None

    # Collect each figure once
    slacks = {}
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in slacks:
            raise FlowError(f"{slack_log} gives {name} twice")
        slacks[name] = parse_slack(text, Path(slack_log).name)

    # Require all four
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if f"{kind}_slack_ns_{corner}" not in slacks:
                raise FlowError(f"{slack_log} has no {kind}_slack_ns_{corner}")
    return slacks


def route_violations(route_json, route_log):
    """Violations left by the detailed router, from its metrics and its log."""
    metrics = read_json(route_json)
    count = json_value(metrics, "detailedroute__route__drc_errors", route_json)
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{route_json}: violation count {count!r} is not a whole number")

    # Compare with the router's last iteration in its log
    try:
        lines = Path(route_log).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{route_log} is missing") from None
    counts = [match.group(1) for match in map(VIOLATIONS_LINE.search, lines) if match]
    if not counts:
        raise FlowError(f"{route_log} has no DRT-0199 violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"{route_log}: violation count {counts[-1]!r} is not a whole number")
    if int(counts[-1]) != count:
        raise FlowError(f"{route_json} gives {count} violations but {route_log} gives {counts[-1]}")
    return count


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    setup = min(slacks[f"setup_slack_ns_{corner}"] for corner in CORNERS)
    hold = min(slacks[f"hold_slack_ns_{corner}"] for corner in CORNERS)
    return setup, hold


def check_agreement(name, report, script):
    """Stop when the final report and the slack script disagree on a worst slack."""
    if abs(report - script) > AGREEMENT_NS:
        raise FlowError(f"{name}: the final report gives {report:.4f} ns but the slack script "
                        f"gives {script:.4f} ns")


def read_figures(report_json, route_json, route_log, slack_log):
    """All figures of the bench, in the order they are printed."""
    setup, hold = report_slacks(report_json)
    slacks = corner_slacks(slack_log)
    setup_corners, hold_corners = worst_slacks(slacks)
    check_agreement("setup slack", setup, setup_corners)
    check_agreement("hold slack", hold, hold_corners)
    figures = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(route_json, route_log),
    }
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{kind}_slack_ns_{corner}"] = slacks[f"{kind}_slack_ns_{corner}"]
    return figures


def format_figures(figures):
    """One `name = value` line for each figure."""
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return lines


def run_make(arguments, log_path, environment):
    """Run the flow's make, its output to a log and its stages to stderr."""
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment, cwd=log_path.parent)
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.search(line.rstrip())
            if match:
                print(f"  stage {match.group(1) or match.group(2)}", file=sys.stderr, flush=True)
        process.wait()
    seconds = time.monotonic() - start
    if process.returncode != 0:
        raise FlowError(f"make stopped with exit code {process.returncode}, see {log_path}")
    return seconds


def run_flow(root, work):
    """Run the stock flow and the slack script in the work folder."""
    config = root / "flow" / "config.mk"
    slack_script = root / "flow" / "slack.tcl"
    rtl = root / "rtl" / f"{DESIGN}.sv"

    # Check the inputs and tools
    for path in (config, slack_script, rtl, root / "flow" / f"{DESIGN}.sdc"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    if shutil.which("make") is None:
        raise FlowError("make is not on the path")

    # Remove an earlier run of this design, so that no stale report is read
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)

    # Drop make's own settings, because a caller's jobserver or -j would reach the flow
    environment = dict(os.environ, TMPDIR="/tmp")
    for variable in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(variable, None)
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}"]

    # Run the flow
    print(f"running the stock flow on {rtl.relative_to(root)} in {work}", file=sys.stderr)
    seconds = run_make(make, work / "flow.log", environment)
    print(f"flow finished in {seconds:.0f} s", file=sys.stderr)

    # Time each corner on the final database
    results = work / "results" / PLATFORM / DESIGN / "base"
    print("timing each corner", file=sys.stderr)
    run_make(make + ["run", f"RUN_SCRIPT={slack_script}", "GUI_TIMING=1",
                     f"ODB_FILE={results / '6_final.odb'}"], work / "slack.log", environment)
    return seconds


def main():
    root = Path.cwd()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()
    try:
        run_flow(root, work)

        # Read the figures
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        figures = read_figures(logs / "6_report.json", logs / "5_2_route.json",
                               logs / "5_2_route.log", work / "slack.log")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in format_figures(figures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
