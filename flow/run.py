"""Logic flow on ihp-sg13g2"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW_DIR = PROJECT / "flow"
WORK = PROJECT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_LINE = "derate early 0.95 late 1.05"
ROUTE_METRIC = "detailedroute__route__drc_errors"

WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
PATH_TYPE_LINE = re.compile(r"^\s*Path Type: (max|min)\s*$")
PATH_SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(RuntimeError):
    pass


def number(text, where):
    """A finite float from a report field."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not a finite slack")
    return value


def read_timing(path, corner):
    """Setup and hold slack (ns) from a final timing report at one corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"timing report {path} is missing")
    lines = path.read_text().splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"{path} is not the {corner} corner's report")
    if DERATE_LINE not in lines:
        raise FlowError(f"{path} does not state the 5% derate")

    # summary lines and every reported path's slack
    worst = {}
    paths = {"max": [], "min": []}
    path_type = None
    for number_of_line, line in enumerate(lines, 1):
        where = f"{path}:{number_of_line}"
        if line.startswith("worst slack"):
            match = WORST_LINE.match(line.strip())
            if not match:
                raise FlowError(f"{where}: unparsed line '{line}'")
            if match[1] in worst:
                raise FlowError(f"{where}: second worst {match[1]} slack")
            worst[match[1]] = number(match[2], where)
            continue
        match = PATH_TYPE_LINE.match(line)
        if match:
            path_type = match[1]
            continue
        if "slack (" in line:
            match = PATH_SLACK_LINE.match(line)
            if not match or path_type is None:
                raise FlowError(f"{where}: unparsed line '{line}'")
            slack = number(match[1], where)
            if (slack < 0) != (match[2] == "VIOLATED"):
                raise FlowError(f"{where}: slack {slack} is marked {match[2]}")
            paths[path_type].append(slack)
            path_type = None

    # the worst path must agree with the summary
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        if kind not in worst:
            raise FlowError(f"{path} has no worst {kind} slack")
        if not paths[kind]:
            raise FlowError(f"{path} reports no {kind} path")
        least = min(paths[kind])
        if abs(least - worst[kind]) > 1e-3:
            raise FlowError(f"{path}: worst {kind} path {least} against summary {worst[kind]}")
        figures[name] = least
    return figures


def read_route(metrics_path, drc_path):
    """Detailed-route violations from the route step's metrics, checked against its DRC report."""
    metrics_path, drc_path = Path(metrics_path), Path(drc_path)
    for path in (metrics_path, drc_path):
        if not path.is_file():
            raise FlowError(f"route report {path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    if ROUTE_METRIC not in metrics:
        raise FlowError(f"{metrics_path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_path}: {ROUTE_METRIC} is {count!r}")
    listed = sum(1 for line in drc_path.read_text().splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{drc_path} lists {listed} violations against {count} in {metrics_path}")
    return count


def run(command, log, env):
    """Run one command with its output in a log, failing on a non-zero exit."""
    print(f"running {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log})")


def flow(env):
    """The stock flow from RTL to the final report."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK}", "finish"], WORK / "flow.log", env)


def final_timing(env, results, reports):
    """One openroad session a corner on the final database."""
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env, CORNER_NAME=corner, RESULTS_DIR=str(results),
                          CORNER_LIBERTY=str(FLOW_HOME / "platforms/ihp-sg13g2/lib" / liberty),
                          TIMING_REPORT=str(reports / f"7_timing_{corner}.rpt"))
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", FLOW_DIR / "final_timing.tcl"],
            WORK / f"timing_{corner}.log", corner_env)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--timing-only", action="store_true",
                        help="time the last run's final database again, then read the reports")
    options = parser.parse_args()

    started = time.monotonic()
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")
    env.setdefault("NUM_CORES", "2")
    base = Path("ihp-sg13g2") / "tx_logic" / "base"
    results, reports, logs = WORK / "results" / base, WORK / "reports" / base, WORK / "logs" / base

    try:
        if not options.reports_only and not options.timing_only:
            print(f"flow of tx_logic on {env['NUM_CORES']} cores in {WORK}", flush=True)
            flow(env)
        if not options.reports_only:
            final_timing(env, results, reports)

        violations = read_route(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        timing = {corner: read_timing(reports / f"7_timing_{corner}.rpt", corner) for corner in LIBERTY}
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", flush=True)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - started:.0f} s of wall time", flush=True)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"route_violations = {violations}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
