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
DERATE = {"early": 0.95, "late": 1.05}
ROUTE_METRIC = "detailedroute__route__drc_errors"
FIRST_PASS_METRIC = "detailedroute__route__drc_errors__iter:0"
SECTIONS = ("paths max", "paths min", "lane max", "lane min", "reset loads", "violators", "end")
VIOLATOR_KINDS = ("max slew", "max capacitance", "max fanout")

WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE_SDC_LINE = re.compile(r"^set_timing_derate((?: -(?:early|late|cell_delay|net_delay))+) (\S+)$")
PATH_GROUP_LINE = re.compile(r"^Path Group: (\S+)$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (max|min)$")
PATH_SLACK_LINE = re.compile(r"^(\S+)\s+slack \((MET|VIOLATED)\)$")
CLOCK_EDGE_LINE = re.compile(r"\bclock \S+ \(")
CAPTURE_LINE = re.compile(r"^(?:\S+\s+)+clock (\S+) \((rise|fall) edge\)$")
RESET_LOAD_LINE = re.compile(r"^rst drives (\S+)$")
STEP_TIME_LINE = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+) \(\d+%\)\. "
                            r"Peak memory: \d+KB\.$")
SYNCHRONISER_PIN = re.compile(r"^reset_sync\S*/(RESET_B|SET_B)$")
# OpenSTA leaves the slack column blank where a fanout is over its limit by one
VIOLATOR_ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)(?:\s+(-?[\d.]+))?\s+\((VIOLATED|MET)\)$")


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


def split_sections(path, lines):
    """The header and each marked section of a timing report, with line numbers."""
    sections = {"header": []}
    current = "header"
    for number_of_line, line in enumerate(lines, 1):
        if line.startswith("section "):
            current = line[len("section "):].strip()
            if current not in SECTIONS:
                raise FlowError(f"{path}:{number_of_line}: unknown section '{current}'")
            if current in sections:
                raise FlowError(f"{path}:{number_of_line}: second section '{current}'")
            sections[current] = []
            continue
        sections[current].append((number_of_line, line))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"{path} has no section {', '.join(missing)}")
    return sections


def read_derate(path, header):
    """Early and late derate on cell and net delays, as the timing session wrote its constraints."""
    derate = {}
    for number_of_line, line in header:
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_SDC_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number_of_line}: unparsed line '{line}'")
        options = match[1].split()
        value = number(match[2], f"{path}:{number_of_line}")
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        for side in sides:
            for kind in kinds:
                derate[side, kind] = value
    for side, wanted in DERATE.items():
        for kind in ("cell", "net"):
            if (side, kind) not in derate:
                raise FlowError(f"{path} states no {side} derate on {kind} delays")
            if abs(derate[side, kind] - wanted) > 1e-4:
                raise FlowError(f"{path}: {side} derate on {kind} delays is {derate[side, kind]}, not {wanted}")
    return derate


def read_paths(path, section, kind):
    """Each reported path of one kind as its group, slack and capturing clock edges."""
    paths = []
    group = path_type = None
    edges = []
    open_path = None
    for number_of_line, line in section:
        where = f"{path}:{number_of_line}"
        text = line.strip()
        if text.startswith("Startpoint:"):
            if open_path:
                raise FlowError(f"{open_path}: path without a slack line")
            open_path = where
            group = path_type = None
            edges = []
            continue
        if text.startswith("Path Group:"):
            match = PATH_GROUP_LINE.match(text)
            if not match:
                raise FlowError(f"{where}: unparsed line '{line}'")
            group = match[1]
            continue
        if text.startswith("Path Type:"):
            match = PATH_TYPE_LINE.match(text)
            if not match or match[1] != kind:
                raise FlowError(f"{where}: '{line}' in the {kind} paths")
            path_type = match[1]
            continue
        if CLOCK_EDGE_LINE.search(text):
            match = CAPTURE_LINE.match(text)
            if not match:
                raise FlowError(f"{where}: unparsed line '{line}'")
            edges.append((match[1], match[2]))
            continue
        if re.search(r"\bslack\b", text):
            match = PATH_SLACK_LINE.match(text)
            if not match or group is None or path_type is None:
                raise FlowError(f"{where}: unparsed line '{line}'")
            open_path = None
            slack = number(match[1], where)
            if (slack < 0) != (match[2] == "VIOLATED"):
                raise FlowError(f"{where}: slack {slack} is marked {match[2]}")
            paths.append({"group": group, "slack": slack, "edges": edges})
            group = path_type = None
            edges = []
    if open_path:
        raise FlowError(f"{open_path}: path without a slack line")
    return paths


def read_reset_loads(path, section):
    """The pins that rst reaches, which must all be the synchroniser's set or reset pins."""
    loads = []
    for number_of_line, line in section:
        if not line.strip():
            continue
        match = RESET_LOAD_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number_of_line}: unparsed line '{line}'")
        if not SYNCHRONISER_PIN.match(match[1]):
            raise FlowError(f"{path}:{number_of_line}: rst reaches {match[1]} outside the synchroniser")
        loads.append(match[1])
    if not loads:
        raise FlowError(f"{path} lists no pin that rst reaches")
    return loads


def read_violators(path, section):
    """Slew, capacitance and fanout violators by kind."""
    counts = dict.fromkeys(VIOLATOR_KINDS, 0)
    kind = None
    for number_of_line, line in section:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith("Pin "):
            continue
        if text in VIOLATOR_KINDS:
            kind = text
            continue
        match = VIOLATOR_ROW.match(text)
        if not match or kind is None:
            raise FlowError(f"{path}:{number_of_line}: unparsed line '{line}'")
        if match[5] == "VIOLATED":
            counts[kind] += 1
    return counts


def read_timing(path, corner):
    """Setup, hold, recovery, removal and lane-output slack (ns) from a final timing report at one corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"timing report {path} is missing")
    lines = path.read_text().splitlines()
    if f"corner {corner}" not in lines:
        raise FlowError(f"{path} is not the {corner} corner's report")
    sections = split_sections(path, lines)
    read_derate(path, sections["header"])

    # summary lines
    worst = {}
    for number_of_line, line in sections["header"]:
        if line.startswith("worst slack"):
            match = WORST_LINE.match(line.strip())
            if not match:
                raise FlowError(f"{path}:{number_of_line}: unparsed line '{line}'")
            if match[1] in worst:
                raise FlowError(f"{path}:{number_of_line}: second worst {match[1]} slack")
            worst[match[1]] = number(match[2], f"{path}:{number_of_line}")

    # every check, with recovery and removal from the asynchronous group
    figures = {}
    for kind, name, asynchronous in (("max", "setup", "recovery"), ("min", "hold", "removal")):
        if kind not in worst:
            raise FlowError(f"{path} has no worst {kind} slack")
        paths = read_paths(path, sections[f"paths {kind}"], kind)
        if not paths:
            raise FlowError(f"{path} reports no {kind} path")
        least = min(item["slack"] for item in paths)
        if abs(least - worst[kind]) > 1e-3:
            raise FlowError(f"{path}: worst {kind} path {least} against summary {worst[kind]}")
        figures[name] = least
        checks = [item["slack"] for item in paths if item["group"] == "asynchronous"]
        if not checks:
            raise FlowError(f"{path} reports no {asynchronous} check")
        figures[asynchronous] = min(checks)

        # lane outputs against the falling edge on which the first rank captures
        lane = read_paths(path, sections[f"lane {kind}"], kind)
        if not lane:
            raise FlowError(f"{path} reports no lane output {kind} path")
        for item in lane:
            if len(item["edges"]) != 2 or item["edges"][1] != ("ck312", "fall"):
                raise FlowError(f"{path}: a lane output {kind} path is captured on {item['edges'][1:]}, "
                                f"not on the falling ck312 edge")
        figures[f"lane_{name}"] = min(item["slack"] for item in lane)

    read_reset_loads(path, sections["reset loads"])
    violators = read_violators(path, sections["violators"])
    found = {kind: count for kind, count in violators.items() if count}
    if found:
        raise FlowError(f"{path} has violators: " + ", ".join(f"{count} {kind}" for kind, count in found.items()))
    if any(line.strip() for _, line in sections["end"]):
        raise FlowError(f"{path} runs on after its last section")
    return figures


def route_metric(metrics_path, name, *reports):
    """A count from the route step's metrics, once the metrics and the reports read beside them exist."""
    metrics_path = Path(metrics_path)
    for path in (metrics_path, *(Path(report) for report in reports)):
        if not path.is_file():
            raise FlowError(f"route report {path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    if name not in metrics:
        raise FlowError(f"{metrics_path} has no {name}")
    count = metrics[name]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path}: {name} is {count!r}")
    return count


def read_route(metrics_path, drc_path):
    """Detailed-route violations from the route step's metrics, checked against its DRC report."""
    count = route_metric(metrics_path, ROUTE_METRIC, drc_path)
    drc_path = Path(drc_path)
    listed = sum(1 for line in drc_path.read_text().splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{drc_path} lists {listed} violations against {count} in {metrics_path}")
    return count


def read_route_effort(metrics_path, log_path):
    """First-pass violations and the CPU seconds of the detailed-route step."""
    first_pass = route_metric(metrics_path, FIRST_PASS_METRIC, log_path)
    log_path = Path(log_path)

    # the flow's own timing line closes the step log
    seconds = []
    for number_of_line, line in enumerate(log_path.read_text().splitlines(), 1):
        if not line.startswith("Elapsed time:"):
            continue
        match = STEP_TIME_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{log_path}:{number_of_line}: unparsed line '{line}'")
        where = f"{log_path}:{number_of_line}"
        seconds.append(number(match[1], where) + number(match[2], where))
    if len(seconds) != 1:
        raise FlowError(f"{log_path} has {len(seconds)} step timing lines, not one")
    return {"first_pass": first_pass, "cpu_s": seconds[0]}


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
        effort = read_route_effort(logs / "5_2_route.json", logs / "5_2_route.log")
        timing = {corner: read_timing(reports / f"7_timing_{corner}.rpt", corner) for corner in LIBERTY}
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", flush=True)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - started:.0f} s of wall time", flush=True)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"route_violations = {violations}")
    print(f"route_first_pass_violations = {effort['first_pass']}")
    print(f"route_cpu_s = {effort['cpu_s']:.0f}")
    for corner in LIBERTY:
        for name in ("setup", "hold", "recovery", "removal", "lane_setup", "lane_hold"):
            print(f"{name}_slack_{corner}_ns = {timing[corner][name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
