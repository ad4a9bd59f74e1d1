import os
import re
import shutil
import sys
from pathlib import Path

from .figures import BenchError, finite, setting
from .tools import FLOW_LIMIT, YOSYS_LIMIT, run, with_short_temporary

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
THREADS = 2

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
SETTINGS = ("OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

PATHS_LINE = re.compile(r"(slow|fast) (setup|hold) paths (\d+) endpoints (\d+) slack (\S+)")
ELECTRICAL_LINE = re.compile(r"(max_slew|max_capacitance|max_fanout) violations (\d+)")
OUTPUTS_LINE = re.compile(r"outputs (\d+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(BenchError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# REPORT PARSING
def parse_timing(text):
    """Slack, path and endpoint counts of each corner and check, and the electrical rule counts, from flow/timing.tcl."""
    outputs = None
    checks = {}
    electrical = {}
    for line in text.splitlines():
        line = line.strip()
        if match := OUTPUTS_LINE.fullmatch(line):
            if outputs is not None:
                raise FlowError("output count came back twice")
            outputs = int(match[1])
        elif match := PATHS_LINE.fullmatch(line):
            key = (match[1], match[2])
            if key in checks:
                raise FlowError(f"{' '.join(key)} came back twice")
            checks[key] = {"paths": int(match[3]), "endpoints": int(match[4]), "slack": match[5]}
        elif match := ELECTRICAL_LINE.fullmatch(line):
            if match[1] in electrical:
                raise FlowError(f"{match[1]} came back twice")
            electrical[match[1]] = int(match[2])
        elif line:
            raise FlowError(f"unexpected line in the timing report: {line!r}")

    if not outputs:
        raise FlowError("the timing report gives no output count")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in checks]
    missing += [name for name in ELECTRICAL if name not in electrical]
    if missing:
        raise FlowError(f"the timing report has no {', '.join(missing)}")

    # An output left out of the constraints is untimed and would pass with any slack.
    for (corner, check), found in checks.items():
        if found["paths"] == 0:
            raise FlowError(f"no constrained path at {corner} {check}, so its slack would pass vacuously")
        if found["endpoints"] != outputs:
            raise FlowError(f"{corner} {check} reaches {found['endpoints']} of {outputs} outputs")
        found["slack"] = finite(found["slack"], f"{corner} {check} slack")
    return {"checks": checks, "electrical": electrical}


def worst_slack(timing, check):
    """The worse corner's slack of one check, with the corner."""
    return min((timing["checks"][(corner, check)]["slack"], corner) for corner in CORNERS)


def constrained_paths(timing):
    return min(found["paths"] for found in timing["checks"].values())


def route_violations(drc_report, route_log):
    """Violations of the final detailed route, counted in its report and checked against its log."""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if drc_report.strip() and listed == 0:
        raise FlowError("the routing DRC report lists no violation in a form that can be read")
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route log ends with {counts[-1]} violations but its report lists {listed}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule after the detailed route, from its last antenna check."""
    counts = ANTENNA_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log gives no antenna check")
    return int(counts[-1])


# FLOW
def make(work, targets, log, limit=FLOW_LIMIT):
    """The stock flow's make targets, with a short TMPDIR for yosys and its ABC, under a time limit."""
    command = ["make", "-f", f"{setting('FLOW_HOME')}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    try:
        with_short_temporary(command, f"make {' '.join(targets)}", work, log, limit=limit)
    except BenchError as error:
        raise FlowError(str(error)) from None


def flow_settings(work, log):
    make(work, [f"print-{name}" for name in SETTINGS], log)
    values = {}
    for line in read(log).splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in SETTINGS:
            values[name] = value.strip()
    missing = [name for name in SETTINGS if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


def time_layout(settings, report, log):
    environment = dict(os.environ, SLOW_LIB_FILES=settings["SLOW_LIB_FILES"],
                       FAST_LIB_FILES=settings["FAST_LIB_FILES"], RESULTS_DIR=settings["RESULTS_DIR"],
                       DECODER_SDC=str(SDC), TIMING_REPORT=str(report))
    command = [settings["OPENROAD_EXE"], "-exit", "-no_splash", "-threads", str(THREADS), str(TIMING)]
    report.unlink(missing_ok=True)
    try:
        run(command, "OpenROAD timing", report.parent, log, environment, FLOW_LIMIT)
    except BenchError as error:
        raise FlowError(str(error)) from None
    return parse_timing(read(report))


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise FlowError(f"{folder} is not a folder")

    # Make would reuse an earlier run's results, so the flow starts in an empty folder.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    # synthesis first, on its own, so that a hung yosys fails within the yosys limit
    make(work, ["synth"], folder / "synth.log", YOSYS_LIMIT)
    make(work, ["finish"], folder / "flow.log")
    settings = flow_settings(work, folder / "settings.log")

    timing = time_layout(settings, folder / "timing.rpt", folder / "timing.log")
    route_log = read(Path(settings["LOG_DIR"]) / "5_2_route.log")
    drc = route_violations(read(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    electrical = sum(timing["electrical"].values())

    setup, setup_corner = worst_slack(timing, "setup")
    hold, hold_corner = worst_slack(timing, "hold")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_ns_{corner} = {timing['checks'][(corner, check)]['slack']:.4f}")
    print(f"violations = {drc + antenna + electrical}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"electrical_violations = {electrical}")
    print(f"constrained_paths = {constrained_paths(timing)}")
    print(f"flow: setup binds at {setup_corner}, hold at {hold_corner}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError) as error:
        sys.exit(f"flow: {error}")
