#!/usr/bin/env python3
# Every figure that two CI runs' benches printed, side by side
"""Reads the benches' logs (spec/BENCH/POINT/command.log) under two signoff folders, each a finished
`signoff run` of one configuration, and writes a Markdown table of every 'name = number' line that
a bench printed at a point, the first run's value beside the second's. A figure printed in one run
only stands with a dash for the other. A folder without benches' logs is an error. The first run
may instead be a table that this script wrote earlier, read from its column --before-column, and
its benches may be renamed (--rename OLD=NEW) and the figures narrowed (--figures A,B)."""
import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def figures(root):
    """{(bench, point, name): text} of every figure printed in the run."""
    found = {}
    logs = sorted((root / "spec").glob("*/*/command.log"))
    if not logs:
        raise SystemExit(f"{root}: no benches' logs under spec/")
    for log in logs:
        bench, point = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    float(match.group(2))
                except ValueError:
                    continue
                found[(bench, point, match.group(1))] = match.group(2)
    return found


def figures_from_table(path, column):
    """{(bench, point, name): text} from one run's column of a table that this script wrote."""
    lines = [l for l in pathlib.Path(path).read_text().splitlines() if l.startswith("| ")]
    if not lines:
        raise SystemExit(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:3] != ["Bench", "Point", "Figure"] or column not in header[3:]:
        raise SystemExit(f"{path}: the table has no column {column!r} after Bench, Point and Figure")
    index = header.index(column)
    found = {}
    for line in lines[1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SystemExit(f"{path}: a row with {len(cells)} cells for {len(header)} columns: {line}")
        if cells[index] != "-":
            found[(cells[0], cells[1], cells[2])] = cells[index]
    return found


def same(a, b):
    if a is None or b is None:
        return False
    x, y = float(a), float(b)
    return x == y or abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="build/signoff/NAME of the first run, or a table this script wrote")
    parser.add_argument("after", help="build/signoff/NAME of the second run")
    parser.add_argument("--before-name", default="before")
    parser.add_argument("--after-name", default="after")
    parser.add_argument("--before-column", help="the first run's column, where the first run is a table")
    parser.add_argument("--rename", action="append", default=[], help="OLD=NEW, a bench of the first run")
    parser.add_argument("--figures", help="only these figures, comma-separated")
    args = parser.parse_args()
    if pathlib.Path(args.before).is_file():
        if not args.before_column:
            raise SystemExit("a table as the first run needs --before-column")
        old = figures_from_table(args.before, args.before_column)
    else:
        old = figures(pathlib.Path(args.before))
    new = figures(pathlib.Path(args.after))
    if args.figures:
        wanted = set(args.figures.split(","))
        old = {k: v for k, v in old.items() if k[2] in wanted}
        new = {k: v for k, v in new.items() if k[2] in wanted}
    for rename in args.rename:
        was, equals, now = rename.partition("=")
        if not equals or not was or not now:
            raise SystemExit(f"--rename needs OLD=NEW, got {rename!r}")
        renamed = {}
        for (bench, point, name), value in old.items():
            key = ((now if bench == was else bench), point, name)
            if key in renamed:
                raise SystemExit(f"--rename {rename}: the first run printed {name} at {point} in both {was} and {now}; "
                                 "narrow the figures with --figures")
            renamed[key] = value
        old = renamed
    keys = sorted(set(old) | set(new))
    changed = sum(1 for k in keys if not same(old.get(k), new.get(k)))
    print(f"{len(keys)} figures, {changed} of them different or printed in one run only.\n")
    print(f"| Bench | Point | Figure | {args.before_name} | {args.after_name} | Same |")
    print("|---|---|---|---|---|---|")
    for bench, point, name in keys:
        a, b = old.get((bench, point, name)), new.get((bench, point, name))
        print(f"| {bench} | {point} | {name} | {a or '-'} | {b or '-'} | {'yes' if same(a, b) else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
