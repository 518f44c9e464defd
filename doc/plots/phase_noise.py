#!/usr/bin/env python3
# Phase noise by source
import csv
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = "phase_noise_plot"
WIDTH, HEIGHT = 760, 460
LEFT, RIGHT, TOP, BOTTOM = 70, 170, 30, 50
LOW, HIGH = -190.0, -60.0
COLOURS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#17becf"]


def say(text):
    print(f"[phase_noise.py] {text}", flush=True)


def run_bench():
    """Run the noise bench at ss in its own folder and return its CSV."""
    say(f"running the noise bench at ss in build/work/{RUN}")
    env = dict(os.environ, RUN=RUN, CORNER="ss")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=env)
    if done.returncode != 0:
        raise SystemExit("the noise bench failed, so no plot was made")
    return ROOT / "build" / "work" / RUN / "phase_noise.csv"


def read(path):
    with open(path) as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def svg(rows, title):
    """The plot as SVG text: each source free-running (dashed) and locked (solid) against offset."""
    names = [c[:-len("_free")] for c in rows[0] if c.endswith("_free")]
    offsets = [float(r["offset_hz"]) for r in rows]
    span = (math.log10(offsets[0]), math.log10(offsets[-1]))

    def x(offset):
        return LEFT + (math.log10(offset) - span[0]) / (span[1] - span[0]) * (WIDTH - LEFT - RIGHT)

    def y(level):
        level = min(max(level, LOW), HIGH)
        return TOP + (HIGH - level) / (HIGH - LOW) * (HEIGHT - TOP - BOTTOM)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{LEFT}" y="18" font-size="13">{title}</text>']

    # draw the grid and axes
    for decade in range(math.ceil(span[0]), math.floor(span[1]) + 1):
        px = x(10 ** decade)
        parts.append(f'<line x1="{px:.1f}" y1="{TOP}" x2="{px:.1f}" y2="{HEIGHT - BOTTOM}" stroke="#ddd"/>')
        parts.append(f'<text x="{px:.1f}" y="{HEIGHT - BOTTOM + 16}" text-anchor="middle">1e{decade}</text>')
    for level in range(int(LOW), int(HIGH) + 1, 20):
        py = y(level)
        parts.append(f'<line x1="{LEFT}" y1="{py:.1f}" x2="{WIDTH - RIGHT}" y2="{py:.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{py + 4:.1f}" text-anchor="end">{level}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" '
                 f'fill="none" stroke="black"/>')
    parts.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - 12}" text-anchor="middle">offset (Hz)</text>')
    parts.append(f'<text x="16" y="{(TOP + HEIGHT - BOTTOM) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(TOP + HEIGHT - BOTTOM) / 2})">phase noise (dBc/Hz)</text>')

    # draw each source, free dashed and locked solid, with its key
    for k, name in enumerate(names):
        colour = "black" if name == "total" else COLOURS[k % len(COLOURS)]
        weight = 2.2 if name == "total" else 1.3
        for suffix, dash in (("_free", ' stroke-dasharray="5,4"'), ("_locked", "")):
            points = " ".join(f"{x(o):.1f},{y(float(r[name + suffix])):.1f}" for o, r in zip(offsets, rows))
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="{weight}"{dash}/>')
        key = TOP + 14 + 18 * k
        parts.append(f'<line x1="{WIDTH - RIGHT + 12}" y1="{key - 4}" x2="{WIDTH - RIGHT + 36}" y2="{key - 4}" '
                     f'stroke="{colour}" stroke-width="{weight}"/>')
        parts.append(f'<text x="{WIDTH - RIGHT + 42}" y="{key}">{name}</text>')
    key = TOP + 14 + 18 * (len(names) + 1)
    parts.append(f'<text x="{WIDTH - RIGHT + 12}" y="{key}">dashed: free-running</text>')
    parts.append(f'<text x="{WIDTH - RIGHT + 12}" y="{key + 16}">solid: locked</text>')
    parts.append("</svg>")
    return "\n".join(parts)


def main():
    # take a given CSV, or run the bench for one
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else run_bench()
    rows = read(path)
    out = ROOT / "doc" / "phase_noise.png"
    drawing = path.with_suffix(".svg")
    drawing.write_text(svg(rows, "Phase noise by source at ss, an estimate (ISF and .noise, extracted core)"))

    # convert with ImageMagick, which reads SVG without a plotting package
    say(f"writing {out.relative_to(ROOT)}")
    done = subprocess.run(["magick", str(drawing), "-strip", str(out)])
    if done.returncode != 0:
        raise SystemExit("magick could not convert the plot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
