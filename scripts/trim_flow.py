"""The trim SAR through the kit's OpenROAD flow, with routing, antenna and two-corner timing figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
DESIGN = "kolstep_trim_sar"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 25
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def flow_command(work):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(work):
    """SLOW_LIB_FILES and FAST_LIB_FILES as the flow expands them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    done = subprocess.run(["make", "-s", *flow_command(work)[1:], *(f"print-{name}" for name in names)], cwd=work,
                          capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+): (\S.*)$", done.stdout))
    missing = [name for name in names if name not in found]
    if done.returncode != 0 or missing:
        raise FlowError(f"the flow did not print {', '.join(missing) or 'its variables'}")
    return {name: found[name].strip() for name in names}


def run_flow(work, log):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = flow_command(work) + [f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=60 * FLOW_MINUTES)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")


def route_metrics(logs, reports):
    """Violations that the detailed router and its antenna check left, from the route step's metrics."""
    metrics_file = logs / "5_2_route.json"
    report = reports / "5_route_drc.rpt"
    for needed in (metrics_file, report):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    metrics = json.loads(metrics_file.read_text())
    names = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
             "detailedroute__antenna__violating__pins"]
    missing = [name for name in names if not isinstance(metrics.get(name), int) or metrics[name] < 0]
    if missing:
        raise FlowError(f"{metrics_file}: no count {', '.join(missing)}")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text(errors="replace")))
    if listed != metrics[names[0]]:
        raise FlowError(f"{report} lists {listed} violations, the metrics {metrics[names[0]]}")
    return [metrics[name] for name in names]


def corner_slacks(work, results):
    log = work / "corner_slack.log"
    environment = dict(os.environ, KOLSTEP_RESULTS=str(results), **flow_variables(work))
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", str(SLACK_SCRIPT)], cwd=work, env=environment,
                              stdout=output, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise FlowError(f"the timing report exited with {done.returncode}; see {log}")
    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = re.findall(rf"(?m)^kolstep {check} {corner} ({NUMBER})$", text)
            if len(found) != 1:
                raise FlowError(f"{log}: no single {check} slack for the {corner} corner")
            slacks[check, corner] = float(found[0])
    cells = re.findall(r"(?m)^kolstep cells (\d+) (\d+)$", text)
    endpoints = re.findall(r"(?m)^kolstep endpoints (\d+)$", text)
    if len(cells) != 1 or len(endpoints) != 1:
        raise FlowError(f"{log}: no cell or endpoint count")
    if int(endpoints[0]) == 0:
        raise FlowError("no timing endpoint was constrained")
    return slacks, [int(n) for n in cells[0]], int(endpoints[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        start = time.monotonic()
        run_flow(work, work / "flow.log")
        minutes = (time.monotonic() - start) / 60
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        for needed in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
            if not (results / needed).is_file():
                raise FlowError(f"{results / needed} is missing")
        routing, antenna_nets, antenna_pins = route_metrics(work / "logs" / PLATFORM / DESIGN / "base", reports)
        slacks, (cells_placed, cells_logic), endpoints = corner_slacks(work, results)
    except FlowError as fault:
        print(f"trim_flow: {fault}", file=sys.stderr)
        return 1

    print(f"routing_violations = {routing}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"drc_violations = {routing + antenna_nets}")
    for (check, corner), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")
    print(f"timing_endpoints = {endpoints}")
    print(f"cells_placed = {cells_placed}")
    print(f"cells_logic = {cells_logic}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
