import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from leirapump.figures import read as read_figures

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow"
CORNERS = ("slow", "fast")
PATH_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")
DRC_MARKER = re.compile(r"^violation type:", re.M)
CHECK_NAMES = ("antenna_nets", "unrouted_nets", "cells", "area_um2")


class FlowError(Exception):
    pass


# REPORT PARSING
def require(path):
    path = Path(path)
    if not path.is_file() or not path.stat().st_size:
        raise FlowError(f"{path} was not written")
    return path


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} was not written")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise FlowError(f"{path} is not a text report") from None


def figures(text, names, source="report"):
    """The named 'name = number' lines of a report, each present exactly once and finite."""
    return read_figures(text, names, FlowError, source)


def count(value, name):
    if value < 0 or value != int(value):
        raise FlowError(f"{name} = {value} is not a count")
    return int(value)


def drc_violations(text):
    """Markers in a report of the detailed router's DRC; an empty report holds none."""
    markers = len(DRC_MARKER.findall(text))
    if text.strip() and not markers:
        raise FlowError("the DRC report holds text but no violation")
    return markers


def worst_slack(text, side):
    """The worst slack of a report_checks report, held against the session's own worst slack line."""
    paths = [float(match[1]) for line in text.splitlines() if (match := PATH_SLACK.match(line))]
    stated = [float(match[2]) for line in text.splitlines()
              if (match := WORST_SLACK.match(line)) and match[1] == side]
    if not paths:
        raise FlowError(f"the {side} path report holds no path")
    if len(stated) != 1:
        raise FlowError(f"the {side} path report needs one 'worst slack {side}' line, found {len(stated)}")
    worst = min(paths)
    if abs(worst - stated[0]) > 2e-4:
        raise FlowError(f"the worst {side} path ({worst}) differs from the worst slack ({stated[0]})")
    return worst


def collect(routed):
    """The figures of a routed run from the reports in its folder."""
    routed = Path(routed)
    checks = figures(read_text(routed / "checks.rpt"), CHECK_NAMES, "checks.rpt")
    opens = figures(read_text(routed / "opens.rpt"), ("open_nets",), "opens.rpt")
    found = {
        "violations": drc_violations(read_text(routed / "drc.rpt")) + count(checks["antenna_nets"], "antenna_nets")
        + count(checks["unrouted_nets"], "unrouted_nets") + count(opens["open_nets"], "open_nets"),
        "cells": count(checks["cells"], "cells"),
        "area_um2": checks["area_um2"],
    }
    for corner in CORNERS:
        problems = read_text(routed / f"check_setup_{corner}.rpt").strip()
        if problems:
            raise FlowError(f"check_setup at the {corner} corner is not clean:\n{problems}")
        found[f"setup_slack_{corner}_ns"] = worst_slack(read_text(routed / f"setup_{corner}.rpt"), "max")
        found[f"hold_slack_{corner}_ns"] = worst_slack(read_text(routed / f"hold_{corner}.rpt"), "min")
    return found


# OPEN NETS
def touching(first, second):
    return (first[0] == second[0] and first[1] <= second[3] and second[1] <= first[3]
            and first[2] <= second[4] and second[2] <= first[4])


def open_nets(nets):
    """Names of the nets whose terminals are not joined by their wires.

    Each net has 'terms' and 'wires', lists of pieces; a piece is a list of boxes
    (layer, x0, y0, x1, y1) that are already one conductor, such as a via or one pin.
    """
    found = []
    for name, net in nets.items():
        pieces = list(net["terms"]) + list(net["wires"])
        parent = list(range(len(pieces)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(pieces)):
            for second in range(first + 1, len(pieces)):
                if root(first) == root(second):
                    continue
                if any(touching(a, b) for a in pieces[first] for b in pieces[second]):
                    parent[root(first)] = root(second)
        if len({root(index) for index in range(len(net["terms"]))}) > 1:
            found.append(name)
    return found


# RUNNING
def run(command, log, environment, cwd=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}")


def flow_variables(make, names, environment, cwd):
    """Values of the flow's variables as its configuration sets them."""
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                            env=environment, cwd=cwd)
    if result.returncode:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow's configuration does not set {', '.join(missing)}")
    return values


def openroad(script, log, environment, python=False):
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit"]
    if python:
        command.insert(1, "-python")
    run(command + [str(script)], log, environment)


def work_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return work


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        raise FlowError("openroad or yosys is not on the path")
    work = work_folder()
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    started = time.monotonic()

    # STOCK FLOW
    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW_CONFIG / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1"]
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS], environment, work)
    run(make + ["finish"], work / "make.log", environment, cwd=work)
    results = work / "results" / "sky130hd" / "cal_logic" / "base"
    routed = work / "routed"
    routed.mkdir()
    environment.update(ROUTED_ODB=str(results / "6_final.odb"), ROUTED_SPEF=str(results / "6_final.spef"),
                       CAL_LOGIC_SDC=str(FLOW_CONFIG / "cal_logic.sdc"))
    for needed in ("ROUTED_ODB", "ROUTED_SPEF"):
        require(environment[needed])

    # ROUTED CHECKS
    environment.update(CHECKS_REPORT=str(routed / "checks.rpt"), DRC_REPORT=str(routed / "drc.rpt"),
                       ANTENNA_REPORT=str(routed / "antennas.rpt"), OPENS_REPORT=str(routed / "opens.rpt"))
    openroad(FLOW_CONFIG / "routed_checks.tcl", routed / "checks.log", environment)
    openroad(FLOW_CONFIG / "routed_opens.py", routed / "opens.log", environment, python=True)

    # ROUTED TIMING
    # One corner in each session, as sign-off times them.
    for corner in CORNERS:
        environment.update(CORNER=corner, CORNER_LIBS=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]),
                           SETUP_REPORT=str(routed / f"setup_{corner}.rpt"),
                           HOLD_REPORT=str(routed / f"hold_{corner}.rpt"),
                           SETUP_CHECK_REPORT=str(routed / f"check_setup_{corner}.rpt"))
        openroad(FLOW_CONFIG / "routed_timing.tcl", routed / f"timing_{corner}.log", environment)

    found = collect(routed)
    print(f"violations = {found['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {found['cells']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"flow and checks took {time.monotonic() - started:.0f} s of wall time in {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
