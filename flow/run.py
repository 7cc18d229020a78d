#!/usr/bin/env python3
import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast", "fast_cold")
CHECKS = ("setup", "hold")
THREADS = 2
DESIGN_FOLDER = "sky130hd/sar/base"

# OpenSTA gives 1e30 as the slack of a check that no path reaches.
UNTIMED = 1e29

_spec = importlib.util.spec_from_file_location("sar_bench", ROOT / "rtl" / "sar_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


class FlowError(Exception):
    pass


# REPORT PARSING

def read_corner_slack(text):
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"corner slack, line {number} unreadable: {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"corner slack, line {number} repeats {fields[0]} {fields[1]}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"corner slack, line {number} has no number: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED:
            raise FlowError(f"corner slack, line {number}: no path timed ({fields[2]})")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"corner slack has no {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def read_metric(text, key, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is not a number ({value!r})")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def figures(orfs):
    route_log = orfs / "logs" / DESIGN_FOLDER / "5_2_route.json"
    final_log = orfs / "logs" / DESIGN_FOLDER / "6_report.json"
    slack_report = orfs / "reports" / DESIGN_FOLDER / "6_corner_slack.rpt"

    violations = read_metric(read_text(route_log), "detailedroute__route__drc_errors", route_log.name)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route_log.name}: violation count {violations} is not a count")

    # The core is the rectangle that the logic's rows, taps, fill and routing take in the macro.
    area = read_metric(read_text(final_log), "finish__design__core__area", final_log.name)
    if area <= 0:
        raise FlowError(f"{final_log.name}: core area {area} is not positive")

    slack = read_corner_slack(read_text(slack_report))
    found = {
        "route_violations": f"{int(violations)}",
        "setup_slack_ns": f"{worst(slack, 'setup'):.4f}",
        "hold_slack_ns": f"{worst(slack, 'hold'):.4f}",
        "area_um2": f"{area:.2f}",
    }
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = f"{slack[(corner, check)]:.4f}"
    return found


# LOGIC BENCH ON THE FINAL NETLIST
# sar_tb runs on the routed netlist here, because benches share no results.

def netlist_figures(orfs, folder):
    netlist = orfs / "results" / DESIGN_FOLDER / "6_final.v"
    try:
        found = bench.run("flow", netlist, folder)
    except bench.BenchError as error:
        raise FlowError(f"logic bench on the final netlist, {error}") from None
    return {
        "netlist_failures": f"{found['failures']}",
        "netlist_x_outputs": f"{found['x_outputs']}",
    }


# FLOW

def run_flow(orfs):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # A leftover run would let make skip every step and leave its reports in place.
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={orfs}", f"NUM_CORES={THREADS}", "finish"]
    log = orfs / "flow.log"
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow failed, the end of its log:\n" + "\n".join(tail))


def main(argv):
    if len(argv) != 2:
        print("usage: flow/run.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[1]).resolve()
    orfs = work / "orfs"
    try:
        run_flow(orfs)
        found = figures(orfs)
        found.update(netlist_figures(orfs, work / "netlist_tb"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
