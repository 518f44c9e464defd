#!/usr/bin/env python3
# Control logic layout flow

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DRC_SCRIPT = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
THREADS = 4
DESIGN = "bacrys_ctrl"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

RESULTS = WORK / "results/ihp-sg13g2" / DESIGN / "base"
REPORTS = WORK / "reports/ihp-sg13g2" / DESIGN / "base"
LOGS = WORK / "logs/ihp-sg13g2" / DESIGN / "base"


def say(message):
    print(f"flow: {message}", flush=True)


def fail(message):
    say(f"FAILED: {message}")
    sys.exit(1)


def run(command, log, allowed=(0,)):
    """Run one command with its output in a log; stop on an exit code not allowed."""
    with open(log, "a") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=WORK).returncode
    if status not in allowed:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        fail(f"{command[0]} exited with {status} (log {log.relative_to(ROOT)})")


def check_tools():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"OpenROAD-flow-scripts is missing from {FLOW_HOME}")
    if not DRC_SCRIPT.is_file():
        fail(f"the kit's DRC script is missing ({DRC_SCRIPT})")
    if not Path(PYTHON_EXE).is_file():
        fail(f"{PYTHON_EXE} is missing")


def metric(path, key):
    """One figure of a stage's metrics file; a missing file or key is an error."""
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    figures = json.loads(path.read_text())
    if key not in figures:
        fail(f"{key} is missing from {path.relative_to(ROOT)}")
    return int(figures[key])


def corner_slacks(corner):
    """Worst setup and hold slack of one corner, from its own timing report."""
    report = REPORTS / f"6_corner_{corner}.rpt"
    if not report.is_file():
        fail(f"{report.relative_to(ROOT)} is missing")
    slacks = {"max": [], "min": []}
    for path in report.read_text().split("Startpoint:")[1:]:
        kind = re.search(r"^Path Type: (max|min)$", path, re.M)
        scene = re.search(r"^Corner: (\S+)$", path, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", path, re.M)
        if not (kind and scene and slack):
            fail(f"a path in {report.name} has no type, corner or slack")
        if scene.group(1) != corner:
            fail(f"{report.name} holds a path of the {scene.group(1)} corner")
        slacks[kind.group(1)].append(float(slack.group(1)))
    if not slacks["max"] or not slacks["min"]:
        fail(f"{report.name} lacks setup or hold paths")
    return min(slacks["max"]), min(slacks["min"])


def drc_markers(run_dir):
    """Markers in the kit's DRC database, by rule."""
    databases = list(run_dir.glob("*_full.lyrdb"))
    if len(databases) != 1:
        fail(f"expected one *_full.lyrdb in {run_dir.relative_to(ROOT)}, found {len(databases)}")
    items = ElementTree.parse(databases[0]).getroot().find("items")
    if items is None:
        fail(f"{databases[0].name} has no item list")
    rules = {}
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        rules[rule] = rules.get(rule, 0) + 1
    return rules


start = time.monotonic()
check_tools()

# Start from an empty work folder
shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)
orfs_log = WORK / "orfs.log"

# Run the stock flow stage by stage
for stage in STAGES:
    say(f"{stage} ({orfs_log.relative_to(ROOT)})")
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}", stage], orfs_log)

# Run the kit's DRC deck on the final GDS
gds = RESULTS / "6_final.gds"
if not gds.is_file():
    fail(f"{gds.relative_to(ROOT)} is missing")
drc_dir = WORK / "drc"
drc_log = WORK / "drc.log"
say(f"the kit's DRC deck on {gds.name} ({drc_log.relative_to(ROOT)})")
# The script exits with 1 when it finds markers, so its database decides.
run([PYTHON_EXE, str(DRC_SCRIPT), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={drc_dir}",
     f"--mp={THREADS}", f"--density_thr={THREADS}"], drc_log, allowed=(0, 1))
if "Total DRC Run time" not in drc_log.read_text(errors="replace"):
    fail("the DRC run did not finish")
markers = drc_markers(drc_dir)
for rule, count in sorted(markers.items()):
    say(f"DRC rule {rule}: {count} markers")

# Collect the figures
figures = {
    "route_violations": metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_violations": metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets"),
}
for corner in CORNERS:
    setup, hold = corner_slacks(corner)
    figures[f"setup_slack_{corner}_ns"] = setup
    figures[f"hold_slack_{corner}_ns"] = hold
figures["drc_markers"] = sum(markers.values())

for name, value in figures.items():
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

# Log the time taken
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
say(f"wall time {(time.monotonic() - start) / 60:.1f} min, CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")
