#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "demwake_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# REPORT READERS

BBOX = re.compile(r"bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+$")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)$")


def read_route_violations(report_path, metrics_path):
    """Violations left by the detailed router, counted in its DRC report and checked against its metrics."""
    report_path, metrics_path = Path(report_path), Path(metrics_path)
    if not report_path.is_file():
        raise FlowError(f"no detailed-route DRC report at {report_path}")

    violations = boxes = 0
    for number, line in enumerate(report_path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("srcs:"):
            pass
        elif BBOX.match(line):
            boxes += 1
        else:
            raise FlowError(f"{report_path}:{number}: unparsed line: {line}")
    if boxes != violations:
        raise FlowError(f"{report_path}: {violations} violations but {boxes} boxes")

    # A clean route leaves an empty report, so the router's own count must agree with it.
    counted = read_metric(metrics_path, "detailedroute__route__drc_errors")
    if counted != violations:
        raise FlowError(f"{report_path} lists {violations} violations, {metrics_path} counts {counted}")
    return violations


def read_worst_slack(log_path):
    """Setup, hold and the worse of the two, from report_worst_slack -max and -min in an OpenSTA log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FlowError(f"no timing log at {log_path}")

    found = {}
    for line in log_path.read_text().splitlines():
        match = WORST_SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FlowError(f"{log_path}: worst slack {kind} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{log_path}: worst slack {kind} is not a number: {text}") from None
        if not math.isfinite(value):
            raise FlowError(f"{log_path}: worst slack {kind} is {text}, so no path was timed")
        found[kind] = value

    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{log_path}: no worst slack {kind}")
    return found["max"], found["min"], min(found["max"], found["min"])


def read_metric(metrics_path, key):
    metrics_path = Path(metrics_path)
    if not metrics_path.is_file():
        raise FlowError(f"no metrics file at {metrics_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FlowError(f"{metrics_path}: no numeric {key}")
    return value


def read_cells(metrics_path):
    """Standard-cell area and count of the final block, without fill cells."""
    area = read_metric(metrics_path, "finish__design__instance__area__stdcell")
    count = read_metric(metrics_path, "finish__design__instance__count__stdcell")
    if area <= 0 or count <= 0 or count != int(count):
        raise FlowError(f"{metrics_path}: cell area {area} and count {count} make no block")
    return area, int(count)


# RUN

def run(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log_path}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    cores = min(2, len(os.sched_getaffinity(0)))
    # A make above this script (make flow, make check) must not pass its flags or print its folders.
    flow_env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "--no-print-directory", "-f", str(Path(flow_home, "Makefile")),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    variant = f"{PLATFORM}/{DESIGN}/base"
    logs, reports, results = work / "logs" / variant, work / "reports" / variant, work / "results" / variant

    # Stop at the final report, which writes the routed netlist and its SPEF. The GDS is not streamed,
    # because no figure reads it.
    run(make + [str(logs / "6_report.log")], work / "make.log", work, flow_env)

    # One corner per OpenSTA session, each with its own Liberty and the committed constraints.
    libraries = {}
    for corner in CORNERS:
        probe = subprocess.run(make + [f"print-{corner.upper()}_LIB_FILES"], cwd=work, env=flow_env,
                               capture_output=True, text=True)
        line = probe.stdout.strip().splitlines()[-1] if probe.stdout.strip() else ""
        paths = line.partition(":")[2].split()
        if probe.returncode != 0 or len(paths) != 1 or not Path(paths[0]).is_file():
            raise FlowError(f"no single Liberty file for the {corner} corner: {line!r}")
        libraries[corner] = paths[0]

    slack = {}
    for corner in CORNERS:
        env = dict(os.environ, CORNER_LIB=libraries[corner], ROUTED_NETLIST=str(results / "6_final.v"),
                   ROUTED_SPEF=str(results / "6_final.spef"), DEMWAKE_SDC=str(FLOW / "constraint.sdc"))
        log_path = work / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta_corner.tcl")], log_path, work, env)
        slack[corner] = read_worst_slack(log_path)

    violations = read_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    area, cells = read_cells(logs / "6_report.json")

    for corner in CORNERS:
        setup, hold, _ = slack[corner]
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"slow_slack_ns = {slack['slow'][2]:.4f}")
    print(f"fast_slack_ns = {slack['fast'][2]:.4f}")
    print(f"area_um2 = {area:.3f}")
    print(f"cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
