#!/usr/bin/env python3
# Where a CI run's time went, from the run folders that signoff left
"""Reads build/signoff/NAME/spec/BENCH/POINT/ of a finished signoff run (and its faults' copies) and
prints a Markdown table: each bench's points, ngspice runs a point, ngspice CPU a point, and each
point's span from its first deck written to its last log written, which is the longest chain of runs
that the point waited for on a shared machine. The CPU figures are those that each bench logged
('ngspice CPU time X min over N runs'); a point whose log lacks that line is an error."""
import argparse
import pathlib
import re
import sys

TOTAL = re.compile(r"ngspice CPU time ([0-9.]+) min over ([0-9]+) runs")


def point_figures(folder):
    """(runs, CPU minutes, span minutes, first, last) of one point's folder."""
    log = folder / "command.log"
    if not log.exists():
        raise SystemExit(f"{folder}: no command.log")
    found = TOTAL.findall(log.read_text())
    if not found:
        raise SystemExit(f"{log}: no ngspice CPU time line")
    cpu, runs = float(found[-1][0]), int(found[-1][1])
    files = [p for p in folder.iterdir() if p.is_file() and p.suffix in (".sp", ".log")]
    first = min(p.stat().st_mtime for p in files)
    last = max(p.stat().st_mtime for p in files)
    return runs, cpu, (last - first) / 60, first, last


def span(values):
    low, high = min(values), max(values)
    if all(float(v).is_integer() for v in values):
        return f"{low:.0f}" if low == high else f"{low:.0f} to {high:.0f}"
    return f"{low:.1f}" if f"{low:.1f}" == f"{high:.1f}" else f"{low:.1f} to {high:.1f}"


def table(root, label):
    """Rows for one signoff folder (the spec stage, or a fault's copy)."""
    rows, starts, ends, total = [], [], [], 0.0
    for bench in sorted(p for p in (root / "spec").iterdir() if p.is_dir()):
        points = sorted(p for p in bench.iterdir() if p.is_dir())
        figures = []
        for point in points:
            if not TOTAL.search((point / "command.log").read_text() if (point / "command.log").exists() else ""):
                continue
            figures.append(point_figures(point))
        if not figures:
            continue
        total += sum(f[1] for f in figures)
        starts += [f[3] for f in figures]
        ends += [f[4] for f in figures]
        rows.append(f"| {label}{bench.name} | {len(figures)} | {span([f[0] for f in figures])} | "
                    f"{span([f[1] for f in figures])} | {sum(f[1] for f in figures):.1f} | "
                    f"{span([f[2] for f in figures])} |")
    return rows, total, starts, ends


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/signoff/NAME of a finished run")
    args = parser.parse_args()
    root = pathlib.Path(args.folder)
    if not (root / "spec").is_dir():
        raise SystemExit(f"{root}: no spec folder")
    print("| Bench | Points | ngspice runs a point | ngspice CPU a point (min) | CPU in all (min) | "
          "point's span (min) |")
    print("|---|---|---|---|---|---|")
    rows, total, starts, ends = table(root, "")
    for fault in sorted(p for p in (root / "faults").glob("*/run") if (p / "spec").is_dir()):
        more, cpu, more_starts, more_ends = table(fault, f"{fault.parent.name}: ")
        rows += more
        total += cpu
        starts += more_starts
        ends += more_ends
    print("\n".join(rows))
    print(f"\nngspice CPU in all (this configuration): {total:.0f} minutes; first deck to last log: "
          f"{(max(ends) - min(starts)) / 60:.0f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
