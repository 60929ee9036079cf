#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow, timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
OUTPUTS = ("logs", "objects", "reports", "results")

# Guards against a hung tool, far above a normal run, and each one fails the run
STAGE_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 600

TIMING_TCL = """\
{liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def worst_slacks(log):
    """Setup and hold slack from one corner's report_worst_slack lines."""
    slacks = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check}\s+(.*?)\s*$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {check}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable worst slack {check}: {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst slack {check} is {found[0]}, so no path was timed")
        slacks[check] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(slacks, corners=CORNERS):
    """Smallest slack over the named corners, each of which must be present."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"corner not timed: {', '.join(missing)}")
    return min(slacks[corner] for corner in corners)


def route_violations(log):
    """The detailed router's violation count after its last iteration."""
    lines = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(.*?)\s*$", log, re.M)
    if not lines:
        raise FlowError("the detailed router reported no violation count")
    match = re.fullmatch(r"(\d+)\.?", lines[-1])
    if not match:
        raise FlowError(f"unreadable violation count: {lines[-1]!r}")
    return int(match.group(1))


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log_path, timeout, cwd=None, env=None):
    with open(log_path, "a") as log:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {timeout} s; see {log_path}") from None
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} ... exited with {done.returncode}; see {log_path}")


def make_command(flow_home, work, *targets):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]


def flow_variables(flow_home, work, names, env):
    done = subprocess.run(make_command(flow_home, work, "-s", *(f"print-{name}" for name in names)),
                          env=env, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def time_corner(corner, libraries, results, work):
    script = work / f"timing_{corner}.tcl"
    log_path = work / f"timing_{corner}.log"
    liberty = "\n".join(f"read_liberty {library}" for library in libraries.split())
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=results / "6_final.odb",
                                        sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    log_path.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log_path, TIMING_TIMEOUT_S)
    return worst_slacks(read_report(log_path))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        progress("FLOW_HOME must name the OpenROAD-flow-scripts flow folder")
        return 1
    if not os.environ.get("PDK_ROOT"):
        progress("PDK_ROOT is not set")
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()

    try:
        # Start from an empty work area
        for folder in OUTPUTS:
            shutil.rmtree(work / folder, ignore_errors=True)
        flow_log = work / "flow.log"
        flow_log.unlink(missing_ok=True)

        # Run the flow one stage at a time
        for stage in STAGES:
            progress(f"{stage} ({time.monotonic() - started:.0f} s)")
            run(make_command(flow_home, work, stage), flow_log, STAGE_TIMEOUT_S, env=env)

        names = ["RESULTS_DIR", "LOG_DIR", "CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        settings = flow_variables(flow_home, work, names, env)
        if settings["CORNERS"].split() != list(CORNERS):
            raise FlowError(f"the flow repairs corners {settings['CORNERS']!r}, not {' '.join(CORNERS)}")
        results, logs = Path(settings["RESULTS_DIR"]), Path(settings["LOG_DIR"])
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}")

        # Summarise the routed block
        metrics = json.loads(read_report(logs / "6_report.json"))
        try:
            cells = metrics["finish__design__instance__count__stdcell"]
            area = metrics["finish__design__instance__area__stdcell"]
            die = metrics["finish__design__die__area"]
        except KeyError as error:
            raise FlowError(f"6_report.json has no {error}") from None
        progress(f"routed: {cells} cells, {area:.0f} um2 of cells on a {die:.0f} um2 die")

        # Time each corner alone
        setup, hold = {}, {}
        for corner in CORNERS:
            progress(f"timing the {corner} corner")
            setup[corner], hold[corner] = time_corner(corner, settings[f"{corner.upper()}_LIB_FILES"],
                                                      results, work)
            progress(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns")

        violations = route_violations(read_report(logs / "5_2_route.log"))
        figures = (worst_over_corners(setup), worst_over_corners(hold), violations)
    except (FlowError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        progress(str(error))
        return 1

    progress(f"done in {time.monotonic() - started:.0f} s")
    print(f"setup_slack_ns = {figures[0]:.3f}")
    print(f"hold_slack_ns = {figures[1]:.3f}")
    print(f"route_violations = {figures[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
