#!/usr/bin/env python3
# Every figure that two CI runs' benches printed, side by side
"""Reads the benches' logs (spec/BENCH/POINT/command.log) under two signoff folders, each a finished
`signoff run` of one configuration, and writes a Markdown table of every 'name = number' line that
a bench printed at a point, the first run's value beside the second's. A figure printed in one run
only stands with a dash for the other. A folder without benches' logs is an error."""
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


def same(a, b):
    if a is None or b is None:
        return False
    x, y = float(a), float(b)
    return x == y or abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="build/signoff/NAME of the first run")
    parser.add_argument("after", help="build/signoff/NAME of the second run")
    parser.add_argument("--before-name", default="before")
    parser.add_argument("--after-name", default="after")
    args = parser.parse_args()
    old, new = figures(pathlib.Path(args.before)), figures(pathlib.Path(args.after))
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
