#!/usr/bin/env python3
"""kardix_trim through the stock OpenROAD flow on sky130hd, routed and timed at slow and fast.

Prints violations (route DRC, unrouted nets, antenna nets), setup_slack_ns and hold_slack_ns,
the worst of the two corners with the SDC's derate, and the routed block's areas.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "flow/config.mk"
WORK = "build/flow"
STAGES = "sky130hd/kardix_trim/base"
CORNERS = ("slow", "fast")
THREADS = 2
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

# the flow's own metric must agree with the report written in the same session
TOLERANCE_NS = 0.001


class FlowError(Exception):
    pass


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


def count_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if re.match(r"violation type:", line))
    if lines and count == 0:
        raise FlowError("the route DRC report has text but no violation entries")
    return count


def parse_corners(text):
    slack = {}
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) == 3 and words[1] in ("setup_ns", "hold_ns") and re.fullmatch(NUMBER, words[2]):
            value = float(words[2])
            # OpenSTA reports an unconstrained corner as a huge slack
            if abs(value) >= 1e20:
                raise FlowError(f"corner {words[0]} has no constrained path ({line.strip()})")
            slack[(words[0], words[1])] = value
        elif len(words) == 2 and words[0] in ("unrouted_nets", "antenna_nets") and words[1].isdigit():
            counts[words[0]] = int(words[1])
        else:
            raise FlowError(f"unparsed line in the corner report: {line.strip()!r}")
    for corner in CORNERS:
        for check in ("setup_ns", "hold_ns"):
            if (corner, check) not in slack:
                raise FlowError(f"the corner report has no {check} at {corner}")
    for name in ("unrouted_nets", "antenna_nets"):
        if name not in counts:
            raise FlowError(f"the corner report has no {name}")
    return slack, counts


def figures(route_metrics, finish_metrics, drc_text, corner_text):
    slack, counts = parse_corners(corner_text)
    drc = count_drc(drc_text)
    router_drc = metric(route_metrics, "detailedroute__route__drc_errors")
    if router_drc != drc:
        raise FlowError(f"the router counted {router_drc} DRC violations, its report lists {drc}")

    setup = min(slack[(corner, "setup_ns")] for corner in CORNERS)
    hold = min(slack[(corner, "hold_ns")] for corner in CORNERS)
    for key, worst in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        if abs(metric(finish_metrics, key) - worst) > TOLERANCE_NS:
            raise FlowError(f"{key} is {metric(finish_metrics, key)}, the corners give {worst}")

    result = [
        ("violations", drc + counts["unrouted_nets"] + counts["antenna_nets"]),
        ("setup_slack_ns", setup),
        ("hold_slack_ns", hold),
        ("drc_violations", drc),
        ("unrouted_nets", counts["unrouted_nets"]),
        ("antenna_nets", counts["antenna_nets"]),
    ]
    for corner in CORNERS:
        result.append((f"setup_slack_{corner}_ns", slack[(corner, "setup_ns")]))
        result.append((f"hold_slack_{corner}_ns", slack[(corner, "hold_ns")]))
    result += [
        ("core_area_um2", metric(finish_metrics, "finish__design__core__area")),
        ("die_area_um2", metric(finish_metrics, "finish__design__die__area")),
        ("cell_area_um2", metric(finish_metrics, "finish__design__instance__area__stdcell")),
        ("cell_count", int(metric(finish_metrics, "finish__design__instance__count__stdcell"))),
    ]
    return result


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} was not written")
    with open(path) as handle:
        return handle.read()


def run_flow(root):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # a fresh run, so no report of an earlier one can be read
    work = os.path.join(root, WORK)
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, kind, STAGES), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={os.path.join(root, CONFIG)}",
               f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"]
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow run: {time.monotonic() - start:.0f} s, log in {WORK}/flow.log", file=sys.stderr)
    if result.returncode != 0:
        with open(os.path.join(work, "flow.log")) as log:
            tail = log.read().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit {result.returncode}")
    return work


def main():
    root = os.getcwd()
    try:
        work = run_flow(root)
        logs = os.path.join(work, "logs", STAGES)
        reports = os.path.join(work, "reports", STAGES)
        result = figures(read_metrics(read(os.path.join(logs, "5_2_route.json")), "5_2_route.json"),
                         read_metrics(read(os.path.join(logs, "6_report.json")), "6_report.json"),
                         read(os.path.join(reports, "5_route_drc.rpt")),
                         read(os.path.join(reports, "6_corners.rpt")))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
