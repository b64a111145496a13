#!/usr/bin/env python3
# ============================================================================
# run.py: modulator through the stock OpenROAD flow
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"

CORNERS = ("slow", "fast")
SELECT_TOP = ROOT / "rtl" / "dsm_select.sv"
SELECT_CELL = re.compile(r"^\s*(sky130_fd_sc_hd__dfxtp_\d+)\s+select_register\b", re.MULTILINE)
RESULT = re.compile(r"^result: (\w+) (\S+)\s*$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class FlowError(Exception):
    """A flow step that failed or left no readable figure."""


# ---------------------------------------------------------------- flow steps

def make(work, target, log, extra=(), env=None):
    """Run one target of the stock Makefile with this design, output to log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow's folder")
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *extra, target]
    with open(log, "w") as output:
        step = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env)
    if step.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-15:])
        raise FlowError(f"make {target} failed with code {step.returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def only(paths, what):
    found = sorted(paths)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


# ---------------------------------------------------------------- figures

def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: {name} '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: {name} is {text}, so nothing was timed")
    return value


def select_cell():
    """The kit cell that the RTL names for the select register."""
    found = SELECT_CELL.findall(SELECT_TOP.read_text())
    if len(found) != 1:
        raise FlowError(f"{SELECT_TOP}: expected one select register cell, found {len(found)}")
    return found[0]


def corner_figures(text, corner, source, cell):
    """Slacks, antenna count and select register of one timing session."""
    results = {}
    for name, value in RESULT.findall(text):
        if name in results:
            raise FlowError(f"{source}: {name} printed twice")
        results[name] = value
    missing = {"corner", "select_register", "sel_slack", "setup_slack", "hold_slack",
               "antenna_nets"} - results.keys()
    if missing:
        raise FlowError(f"{source}: no {', '.join(sorted(missing))}")
    if results["corner"] != corner:
        raise FlowError(f"{source}: timed corner {results['corner']}, not {corner}")
    if results["select_register"] != cell:
        raise FlowError(f"{source}: the select register became {results['select_register']}")

    antenna = ANTENNA.findall(text)
    if len(antenna) != 1 or antenna[0] != results["antenna_nets"]:
        raise FlowError(f"{source}: antenna count {results['antenna_nets']} does not match its report")

    figures = {name: number(results[name], name, source)
               for name in ("sel_slack", "setup_slack", "hold_slack")}
    figures["antenna_nets"] = int(results["antenna_nets"])
    return figures


def route_violations(work):
    """The detailed router's last DRC count, from its metrics."""
    metrics = only(work.glob("logs/*/*/*/5_2_route.json"), "detailed-route metrics file")
    try:
        count = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError):
        raise FlowError(f"{metrics} holds no final DRC count") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics}: DRC count {count!r} is not a count")
    return count


# ---------------------------------------------------------------- whole run

def run(folder):
    folder = folder.resolve()
    build = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and not (folder == build or build in folder.parents):
        raise FlowError(f"run folder {folder} lies among the project's committed files; use one under {build}")
    work = folder / "orfs"
    if work.exists():
        raise FlowError(f"{work} holds an earlier run; give each run its own folder")
    work.mkdir(parents=True)

    cell = select_cell()
    start = time.monotonic()
    make(work, "finish", folder / "flow.log")
    wall = (time.monotonic() - start) / 60

    timed = {}
    for corner in CORNERS:
        log = folder / f"timing_{corner}.log"
        env = dict(os.environ, TIMING_CORNER=corner)
        text = make(work, "run", log, env=env,
                    extra=(f"RUN_SCRIPT={TIMING}", f"RUN_LOG_NAME_STEM=timing_{corner}"))
        timed[corner] = corner_figures(text, corner, log, cell)

    antennas = {figures["antenna_nets"] for figures in timed.values()}
    if len(antennas) != 1:
        raise FlowError("the antenna counts of the two corners differ")
    antenna = antennas.pop()
    route = route_violations(work)

    for corner, figures in timed.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack']:.3f}")
        print(f"sel_slack_{corner}_ns = {figures['sel_slack']:.3f}")
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack_ns = {min(f['setup_slack'] for f in timed.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in timed.values()):.3f}")
    print(f"drc_violations = {route + antenna}")
    print(f"flow_wall_minutes = {wall:.2f}")


def main(argv=None):
    command = argparse.ArgumentParser(description="Harden dsm_select with the stock flow and print its "
                                                  "slack at the slow and fast corners and its violations.")
    command.add_argument("folder", type=Path, help="run folder, outside the project's committed files")
    arguments = command.parse_args(argv)

    status = 0
    try:
        run(arguments.folder)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
