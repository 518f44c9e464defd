#!/usr/bin/env python3
# Count bench over both bands at the corners and crossings
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun
from count import TOP_CELLS
from crossings import CROSSINGS, signoff_corner

ROOT = spicerun.ROOT
PYTHON = sys.executable or "/usr/bin/python3"
# fast and hot at the high supply, beside the crossings of doc/crossings.md
HIGH_SUPPLY = {"ff_hot_1v26": ("ff", "bcs", 1.26, 105)}
SEEDS = "1,2,3"
# two conditions at once, each with its four runs side by side, on 8 cores
JOBS = 2
OUT = ROOT / "doc" / "divider_count.md"
# the count bench's clocks by kind
GROUPS = (("cml_i", "cml_q"), ("cki", "ckq"), ("gki", "gkq"), ("lclk",))


def say(text):
    print(f"[count_sweep] {text}", flush=True)


def conditions():
    """Transistors, passives, supply (V), temperature (C) and winding Q: the signoff corners, then the
    crossings with the winding Q of the corner that has their transistors."""
    limits = tomllib.loads((ROOT / "signoff" / "bacrys.limits.toml").read_text())
    found = {c["name"]: (c["process"], c.get("res", "typ"), c["vdd"], c["temp"], c["params"]["qw"])
             for c in limits["corner"]}
    for name, (process, passives, vdd, temp) in {**CROSSINGS, **HIGH_SUPPLY}.items():
        found[name] = (process, passives, vdd, temp, signoff_corner(process)["params"]["qw"])
    return found


CONDITIONS = conditions()


def point(name):
    """One full count bench run at a condition; its figures, its stop if any, and its CPU."""
    process, passives, vdd, temp, qw = CONDITIONS[name]
    folder = ROOT / "build" / "work" / f"count_sweep_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spicerun.header_text(name, process, passives, vdd, temp, 200e6, qw))
    (folder / "cells.spice").write_text(spicerun.netlist_text(TOP_CELLS))
    env = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name,
               SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_FREF="2e8",
               SIGNOFF_QW=f"{qw:g}", COUNT_SWEEP="full", COUNT_SEEDS=SEEDS)
    say(f"starting {name} in {folder.relative_to(ROOT)}")
    start = time.time()
    done = subprocess.run([PYTHON, str(ROOT / "benches" / "count.py")], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "bench.log").write_text(done.stdout)
    figures, cpu, details, clocks = {}, None, [], {}
    for line in done.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and " " not in key.strip():
            figures[key.strip()] = float(value)
        if "ngspice CPU time" in line:
            cpu = float(line.split("ngspice CPU time")[1].split()[0])
        counted = re.search(r"\] count_(\w+) (\w+): .*, (\d+) wrong", line)
        if counted:
            clocks[counted.group(1), counted.group(2)] = int(counted.group(3))
        if " wrong, first at " in line:
            details.append(f"{name}: " + line.split("] ", 1)[1])
    stop = None
    if done.returncode != 0:
        tail = [l for l in done.stdout.splitlines() if l.strip()][-1:] or ["no output"]
        stop = tail[0].strip()
    say(f"{name} ended with exit {done.returncode} after {(time.time() - start) / 60:.1f} min")
    return name, figures, cpu, stop, details, clocks


def main():
    if not (ROOT / "build" / "bin" / "measure").exists():
        say("building the measurement program")
        subprocess.run(["make", "measure"], cwd=ROOT, check=True)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(point, CONDITIONS))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "cells", "benches", "measure"],
                      cwd=ROOT, stdout=subprocess.PIPE, text=True).stdout.strip():
        commit += " with local changes under cells, benches or measure"

    # table of wrong periods by run and kind of clock
    runs = ["nominal"] + [f"seed{seed}" for seed in SEEDS.split(",")]
    rows = ["| Condition | Transistors, passives, supply, temperature | Run | CML outputs | I and Q clocks | "
            "Gated clocks | Logic clock | Stop |", "|---|---|---|---|---|---|---|---|"]
    for name, figures, cpu, stop, _, clocks in results:
        process, passives, vdd, temp, _ = CONDITIONS[name]
        for run in runs:
            cells = []
            for kinds in GROUPS:
                found = [clocks.get((run, kind)) for kind in kinds]
                cells.append("none" if None in found else str(sum(found)))
            rows.append(f"| {name} | {process}, {passives}, {vdd:g} V, {temp:g} C | "
                        f"{run.replace('seed', 'seed ')} | " + " | ".join(cells) + f" | {stop or 'none'} |")
    cpu_text = ", ".join(f"{name} {cpu:.1f}" for name, _, cpu, *_ in results if cpu is not None)
    misses = [line for *_, details, _ in results for line in details]
    OUT.write_text(
        "# Divided clocks through both bands\n\n"
        "This file is generated by `benches/count_sweep.py` (`make count-sweep`), which runs the count bench "
        "(`benches/count.py`, doc/divider_count_bench.md) with its full sweep at each condition below, on the "
        f"extracted core with every other block as its schematic. It was made from commit {commit}. "
        "Each run starts at power-up with band 0 parked at mid-rail, then steps band 1 and band 0 over the "
        "whole V_Ctrl range, and counts the tank cycles in every period of the divide-by-2's CML outputs, "
        "the I and Q clocks, the gated clocks and the logic clock from 36 ns on. A cell gives the wrong "
        "periods of each kind of clock in one run, without mismatch or with the mismatch seed named, and "
        "`none` marks a run that gave no figure. The run folders are `build/work/count_sweep_*`, and the "
        f"ngspice CPU of each condition's four runs was (minutes) {cpu_text}.\n\n"
        + "\n".join(rows) + "\n\n"
        + ("Wrong periods:\n\n" + "\n".join(f"- {line}" for line in misses) + "\n" if misses
           else "No run counted a wrong period.\n"))
    say(f"wrote {OUT.relative_to(ROOT)}")
    for name, figures, cpu, stop, *_ in results:
        say(f"{name}: " + ", ".join(f"{k} {v:g}" for k, v in figures.items()) + (f"; stopped: {stop}" if stop else ""))
    return 0 if all(result[3] is None for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
