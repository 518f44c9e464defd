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
LOW, HIGH = -200.0, -30.0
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


def mvg(rows, title):
    """The plot as ImageMagick drawing commands: each source free-running (dashed) and locked (solid)."""
    names = [c[:-len("_free")] for c in rows[0] if c.endswith("_free")]
    offsets = [float(r["offset_hz"]) for r in rows]
    span = (math.log10(offsets[0]), math.log10(offsets[-1]))

    def x(offset):
        return LEFT + (math.log10(offset) - span[0]) / (span[1] - span[0]) * (WIDTH - LEFT - RIGHT)

    def y(level):
        level = min(max(level, LOW), HIGH)
        return TOP + (HIGH - level) / (HIGH - LOW) * (HEIGHT - TOP - BOTTOM)

    def text(px, py, words, anchor="start"):
        return [f"stroke none", "fill black", f"text-anchor {anchor}", f"text {px:.1f},{py:.1f} '{words}'"]

    parts = ["font 'DejaVu-Sans'", "font-size 12"] + text(LEFT, 18, title)

    # draw the grid and axes
    parts += ["fill none", "stroke '#dddddd'", "stroke-width 1"]
    for decade in range(math.ceil(span[0]), math.floor(span[1]) + 1):
        px = x(10 ** decade)
        parts += ["fill none", "stroke '#dddddd'", f"line {px:.1f},{TOP} {px:.1f},{HEIGHT - BOTTOM}"]
        parts += text(px, HEIGHT - BOTTOM + 16, f"1e{decade}", "middle")
    for level in range(int(LOW), int(HIGH) + 1, 20):
        py = y(level)
        parts += ["fill none", "stroke '#dddddd'", f"line {LEFT},{py:.1f} {WIDTH - RIGHT},{py:.1f}"]
        parts += text(LEFT - 6, py + 4, str(level), "end")
    parts += ["fill none", "stroke black", f"rectangle {LEFT},{TOP} {WIDTH - RIGHT},{HEIGHT - BOTTOM}"]
    parts += text((LEFT + WIDTH - RIGHT) / 2, HEIGHT - 12, "offset (Hz)", "middle")
    middle = (TOP + HEIGHT - BOTTOM) / 2
    parts += ["push graphic-context", f"translate 20,{middle:.1f}", "rotate -90"]
    parts += text(0, 0, "phase noise (dBc/Hz)", "middle") + ["pop graphic-context"]

    # draw each source, free dashed and locked solid, with its key
    for k, name in enumerate(names):
        colour = "black" if name == "total" else COLOURS[k % len(COLOURS)]
        weight = 2.2 if name == "total" else 1.3
        for suffix, dash in (("_free", "stroke-dasharray 5 4"), ("_locked", "stroke-dasharray none")):
            points = " ".join(f"{x(o):.1f},{y(float(r[name + suffix])):.1f}" for o, r in zip(offsets, rows))
            parts += ["push graphic-context", "fill none", f"stroke '{colour}'", f"stroke-width {weight}", dash,
                      f"polyline {points}", "pop graphic-context"]
        key = TOP + 14 + 18 * k
        parts += ["fill none", f"stroke '{colour}'", f"stroke-width {weight}",
                  f"line {WIDTH - RIGHT + 12},{key - 4} {WIDTH - RIGHT + 36},{key - 4}", "stroke-width 1"]
        parts += text(WIDTH - RIGHT + 42, key, name)
    key = TOP + 14 + 18 * (len(names) + 1)
    parts += text(WIDTH - RIGHT + 12, key, "dashed: free-running") + text(WIDTH - RIGHT + 12, key + 16, "solid: locked")
    return "\n".join(parts) + "\n"


def main():
    # take a given CSV, or run the bench for one
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else run_bench()
    rows = read(path)
    out = ROOT / "doc" / "phase_noise.png"
    drawing = mvg(rows, "Phase noise by source at ss, an estimate (ISF and .noise, extracted core)")

    # draw with ImageMagick, which needs no plotting package; its policy here refuses a drawing file
    say(f"writing {out.relative_to(ROOT)}")
    done = subprocess.run(["magick", "-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-draw", drawing, "-strip",
                           "-colors", "64", str(out)])
    if done.returncode != 0:
        raise SystemExit("magick could not convert the plot")
    return 0


if __name__ == "__main__":
    sys.exit(main())
