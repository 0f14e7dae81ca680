"""Flow bench: pll_ctrl through the stock OpenROAD flow on sky130hd, read back as route violations, slack and area."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
DRC_ENTRY_LINES = ("srcs:", "bbox", "congestion information:", "comment:")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


# ROUTING

def drc_violations(text):
    """Entries of detailed routing's DRC report; an empty report holds none."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and line[0].isspace() and stripped.startswith(DRC_ENTRY_LINES)):
            raise FlowError(f"DRC report: unparsed line {line!r}")
    return count


def route_log_violations(text):
    """The last violation count of detailed routing and of its antenna check, from the route log."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise FlowError("route log: no violation count of detailed routing (DRT-0199)")
    if not nets:
        raise FlowError("route log: no antenna check (ANT-0002)")
    return int(drc[-1]), int(nets[-1])


def route_violations(drc_report, route_log):
    """Routing DRC plus antenna violations, with the DRC report and the log's last count agreeing."""
    entries = drc_violations(drc_report)
    counted, antennas = route_log_violations(route_log)
    if entries != counted:
        raise FlowError(f"the DRC report holds {entries} violations and the route log counts {counted}")
    return entries + antennas


# SLACK

def corner_slacks(text):
    """{(corner, check): worst slack over the path groups} from the corner slack report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"slack report: unparsed section line {line!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise FlowError(f"slack report: section {line!r} appears twice")
            slacks[section] = []
        elif words == ["Group", "Slack"]:
            if section is None:
                raise FlowError("slack report: a table before any corner line")
        elif len(words) >= 2 and section is not None:
            slacks[section].append(number(words[-1], f"slack report, {line.strip()!r}"))
        else:
            raise FlowError(f"slack report: unparsed line {line!r}")
    for section, values in slacks.items():
        if not values:
            raise FlowError(f"slack report: no path group for {' '.join(section)}")
    return {section: min(values) for section, values in slacks.items()}


def worst_slacks(slacks, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must be in the report."""
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"slack report: no {', '.join(missing)}")
    return (min(slacks[(corner, "setup")] for corner in corners),
            min(slacks[(corner, "hold")] for corner in corners))


# AREA

def cell_area(text):
    """Standard-cell area of the finished block (taps included, fill excluded), from the final metrics."""
    key = "finish__design__instance__area__stdcell"
    found = []

    def pairs(items):
        found.extend(value for name, value in items if name == key)
        return dict(items)

    try:
        json.loads(text, object_pairs_hook=pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: {error}") from None
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise FlowError(f"final metrics: {key} is given {len(found)} times, {found!r}")
    if found[0] <= 0:
        raise FlowError(f"final metrics: {key} is {found[0]}")
    return float(found[0])


# RUN

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def figures(folder):
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    setup, hold = worst_slacks(corner_slacks(read(reports / "6_corner_slack.rpt")))
    area = cell_area(read(logs / "6_report.json"))
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold, "cell_area_um2": area}


def run_flow(folder, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), WORK_HOME=str(folder))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; see {folder / 'flow.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="ignored: the flow sets its own slow and fast Liberty corners")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "1")))
    parser.add_argument("--read-only", action="store_true", help="read the reports of the last run without running")
    args = parser.parse_args(argv)

    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    if not args.read_only:
        run_flow(folder, args.cores)
    found = figures(folder)
    print(f"# flow in {folder}, {args.cores} cores, {time.time() - started:.0f} s")
    print(f"route_violations = {found['route_violations']:d}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"cell_area_um2 = {found['cell_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
