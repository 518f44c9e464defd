#!/usr/bin/env python3
# Where a CI run's time went, from the run folders that signoff left
"""Reads build/signoff/NAME/spec/BENCH/POINT/ of a finished signoff run (and its faults' copies) and
prints a Markdown table: each bench's points, ngspice runs a point, ngspice CPU a point, and each
point's span from its first deck written to its last log written, which is the longest chain of runs
that the point waited for on a shared machine. The CPU figures are those that each bench logged
('ngspice CPU time X min over N runs'); a point whose log lacks that line is an error.
With --kinds, it prints instead each bench's ngspice CPU by kind of run, from the runs' own lines
('cpu NAME: X s'), a run's kind being its name without the numbers that tell runs of one kind
apart; a point whose runs' lines do not add up to its logged total is an error. With --busy M, it
prints the ngspice runs live every M minutes, each from its deck written to its log written."""
import argparse
import collections
import pathlib
import re
import sys

TOTAL = re.compile(r"ngspice CPU time ([0-9.]+) min over ([0-9]+) runs")
RUN = re.compile(r"\] cpu ([A-Za-z0-9_.]+): ([0-9.]+) s$")
# the numbers that tell runs of one kind apart: trailing indices, values or detunings, and a band or
# polarity digit
NUMBERS = (re.compile(r"(_[pn]?[0-9.]+(mv)?)+$"), re.compile(r"(?<=[a-z])[0-9]+$"), re.compile(r"(?<=_b)[0-9]"),
           re.compile(r"(?<=_pol)[0-9]"))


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


def kind(name):
    for pattern in NUMBERS:
        name = pattern.sub("", name)
    return name


def point_folders(root):
    """(label, point folder) of every bench point under the run, its faults' copies included."""
    roots = [("", root)] + [(f"{f.parent.name}: ", f) for f in sorted((root / "faults").glob("*/run"))
                            if (f / "spec").is_dir()]
    return [(label + bench.name, point) for label, top in roots
            for bench in sorted(p for p in (top / "spec").iterdir() if p.is_dir())
            for point in sorted(p for p in bench.iterdir() if p.is_dir())]


def kinds(root):
    """Rows of each bench's ngspice CPU by kind of run."""
    cpu, count = collections.defaultdict(float), collections.Counter()
    for bench, point in point_folders(root):
        log = point / "command.log"
        text = log.read_text() if log.exists() else ""
        total = TOTAL.findall(text)
        if not total:
            continue
        runs = [RUN.search(line) for line in text.splitlines() if "] cpu " in line]
        if not runs or None in runs:
            raise SystemExit(f"{log}: a run's CPU line is missing or unparsed")
        seconds = sum(float(r.group(2)) for r in runs)
        if len(runs) != int(total[-1][1]) or abs(seconds / 60 - float(total[-1][0])) > 0.051:
            raise SystemExit(f"{log}: {len(runs)} runs and {seconds / 60:.2f} minutes against the logged "
                             f"{total[-1][1]} runs and {total[-1][0]} minutes")
        for r in runs:
            cpu[(bench, kind(r.group(1)))] += float(r.group(2)) / 60
            count[(bench, kind(r.group(1)))] += 1
    if not cpu:
        raise SystemExit(f"{root}: no run's CPU logged")
    whole = sum(cpu.values())
    rows = ["| Bench | Kind of run | Runs | ngspice CPU (min) | Share |", "|---|---|---|---|---|"]
    for key in sorted(cpu, key=lambda k: -cpu[k]):
        rows.append(f"| {key[0]} | {key[1]} | {count[key]} | {cpu[key]:.1f} | {100 * cpu[key] / whole:.1f} % |")
    rows.append(f"\nngspice CPU in all: {whole:.0f} minutes")
    return rows


def busy(root, minutes):
    """Rows of the ngspice runs live every MINUTES, by bench."""
    runs = []
    for bench, point in point_folders(root):
        for deck in point.glob("*.sp"):
            log = deck.with_suffix(".log")
            if log.exists():
                runs.append((deck.stat().st_mtime, log.stat().st_mtime, bench.split(": ")[0] if ": " in bench
                             else bench, ": " in bench))
    if not runs:
        raise SystemExit(f"{root}: no run's deck and log")
    start, end = min(r[0] for r in runs), max(r[1] for r in runs)
    rows = ["| Minute | ngspice runs live | by bench |", "|---|---|---|"]
    at = 0.0
    while start + at * 60 <= end:
        t = start + at * 60
        live = [r for r in runs if r[0] <= t < r[1]]
        by = collections.Counter("faults" if r[3] else r[2] for r in live)
        rows.append(f"| {at:.0f} | {len(live)} | {', '.join(f'{b} {n}' for b, n in sorted(by.items()))} |")
        at += minutes
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/signoff/NAME of a finished run")
    parser.add_argument("--kinds", action="store_true", help="ngspice CPU by kind of run")
    parser.add_argument("--busy", type=float, metavar="M", help="ngspice runs live every M minutes")
    args = parser.parse_args()
    root = pathlib.Path(args.folder)
    if not (root / "spec").is_dir():
        raise SystemExit(f"{root}: no spec folder")
    if args.kinds or args.busy is not None:
        if args.busy is not None and args.busy <= 0:
            raise SystemExit("--busy takes a positive number of minutes")
        print("\n".join(kinds(root) if args.kinds else busy(root, args.busy)))
        return 0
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
