# ==============================================================================
# flow.py : stock ORFS run of the calibration logic
# ==============================================================================
"""Run the stock ORFS flow on ossad_cal and print its routed slacks and violations.

Each slack is the metric of 6_report.json, the worst over both corners, and is
printed only when the paths of 6_finish.rpt place that worst at the row's corner
(setup at slow, hold at fast). The violations add the router's markers in
5_route_drc.rpt (checked against 5_2_route.json), the nets that break the
antenna rule after routing, and the KLayout DRC count of the GDS (6_drc_count.rpt).
"""
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from .table import MeasureError

ROOT         = Path(__file__).resolve().parents[2]
CONFIG       = ROOT / "flow" / "config.mk"
PLATFORM     = "sky130hd"
DESIGN       = "ossad_cal"
VARIANT      = "base"
TARGETS      = ["finish", "drc"]
WORK         = "orfs"
LOG          = "flow.log"
CORES        = 2
HANG_GUARD_S = 1500
ROUNDING     = 0.006  # report_checks prints slacks to 0.01 ns


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None


def read_metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg})") from None
    except KeyError:
        raise MeasureError(f"{path}: no metric {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: metric {key} is '{value}', not a number")
    return value


def section(text, title, source):
    parts = re.split(r"^={20,}\n(.*)\n-{20,}\n", text, flags=re.M)
    bodies = [parts[index + 1] for index in range(1, len(parts), 2) if parts[index].strip() == title]
    if len(bodies) != 1:
        raise MeasureError(f"{source}: {len(bodies)} sections '{title}', expected one")
    return bodies[0]


def path_slacks(text, delay, source):
    """(corner, slack) of each path under report_checks -path_delay DELAY."""
    body = section(text, f"finish report_checks -path_delay {delay}", source)
    paths = []
    for chunk in re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]:
        corners = re.findall(r"^Corner: (\S+)\s*$", chunk, re.M)
        slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", chunk, re.M)
        if len(corners) != 1 or len(slacks) != 1:
            raise MeasureError(f"{source}: a {delay} path without one corner and one slack")
        paths.append((corners[0], float(slacks[0])))
    if not paths:
        raise MeasureError(f"{source}: no {delay} path reported")
    return paths


def corner_slack(paths, worst, corner, source):
    """The worst slack over both corners, once the paths show it lies at CORNER."""
    here = [slack for name, slack in paths if name == corner]
    elsewhere = [slack for name, slack in paths if name != corner]
    if not here:
        raise MeasureError(f"{source}: no path at corner {corner}")
    if elsewhere and min(elsewhere) < min(here):
        raise MeasureError(f"{source}: the worst path is not at corner {corner}, "
                           f"so that corner's slack is not reported")
    if abs(worst - min(here)) > ROUNDING:
        raise MeasureError(f"{source}: worst slack {min(here)} at {corner} "
                           f"but {worst} in the metrics")
    return worst


def route_markers(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def klayout_count(text, source):
    if not re.fullmatch(r"\d+\n?", text):
        raise MeasureError(f"{source}: '{text.strip()[:40]}' is not a count")
    return int(text)


def figures(reports, logs):
    finish = reports / "6_finish.rpt"
    text = read_text(finish)
    setup = corner_slack(path_slacks(text, "max", finish),
                         read_metric(logs / "6_report.json", "finish__timing__setup__ws"),
                         "slow", finish)
    hold = corner_slack(path_slacks(text, "min", finish),
                        read_metric(logs / "6_report.json", "finish__timing__hold__ws"),
                        "fast", finish)

    # Router markers, checked against the route log's own count
    route_report = reports / "5_route_drc.rpt"
    route = route_markers(read_text(route_report))
    logged = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if route != logged:
        raise MeasureError(f"{route_report}: {route} markers, the route log counts {logged}")
    antenna = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

    # KLayout deck on the final GDS
    drc_report = reports / "6_drc_count.rpt"
    drc = klayout_count(read_text(drc_report), drc_report)

    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "violations": int(route + antenna + drc)}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run_flow(flow_home, work, log_path):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # Run from the work folder rather than with -C, so that nothing a tool writes
    # to its current folder lands in the kit's flow tree.
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", *TARGETS]

    # Two cores for every tool, KLayout's DRC threads included
    os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:CORES])

    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"flow still running after {HANG_GUARD_S} s, stopped") from None
    if code != 0:
        raise MeasureError(f"flow failed ({code}), see {log_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ossad_meas.flow", description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", action="store_true", help="read the reports of the last run, run nothing")
    options = parser.parse_args(argv)
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            print(f"ossad_meas.flow: {name} is not set", file=sys.stderr)
            return 2

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / WORK
    stage = Path(PLATFORM) / DESIGN / VARIANT
    try:
        if not options.reuse:
            run_flow(os.environ["FLOW_HOME"], work, folder / LOG)
        result = figures(work / "reports" / stage, work / "logs" / stage)
    except MeasureError as error:
        print(f"ossad_meas.flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
