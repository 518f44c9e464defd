#!/usr/bin/env python3
# Oscillator tuning curves and tank fit
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "bin" / "bacrys_model"
OUTPUT = ROOT / "doc" / "vco_tuning.png"
# the drawn core's gate buses across the secondary (cells/vco_core.spice)
GATE_BUSES = 36e-15
POINT = re.compile(r"band (\d) at vctl ([0-9.]+) V oscillates at ([0-9.]+) GHz")
LOCK = re.compile(r"([0-9.]+) GHz locks in band (\d) at vctl ([0-9.]+) V")
LOAD = re.compile(r"at ([0-9.]+) GHz the varactors put ([0-9.]+) pF on vctl; the run before its ramp gave ([0-9.]+) GHz")


def say(text):
    print(f"[tuning] {text}", flush=True)


def bench_output(corner, run, log):
    """The vco bench's printout: a run made here, or the log of an earlier one."""
    if log:
        return pathlib.Path(log).read_text()
    say(f"running the vco bench at {corner} in build/work/{run}")
    env = dict(os.environ, RUN=run, CORNER=corner)
    done = subprocess.run(["/usr/bin/python3", str(ROOT / "benches" / "vco.py")], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (ROOT / "build" / "work" / run / "vco.out").write_text(done.stdout)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        raise SystemExit(f"the vco bench failed with exit code {done.returncode}")
    return done.stdout


def parse(text):
    curves = {0: [], 1: []}
    for band, vctl, freq in POINT.findall(text):
        curves[int(band)].append((float(vctl), float(freq)))
    locks = [(float(f), int(b), float(v)) for f, b, v in LOCK.findall(text)]
    loads = [(float(f), float(c) * 1e-12, float(g) * 1e9) for f, c, g in LOAD.findall(text)]
    if any(len(points) < 2 for points in curves.values()) or len(locks) != 2 or len(loads) != 2:
        raise SystemExit("the vco bench's printout lacks its curves, lock points or vctl loads")
    return curves, locks, loads


def windings():
    """Differential L_P, L_S and the winding capacitance from the windings cell's defaults."""
    head = (ROOT / "cells" / "windings.spice").read_text().splitlines()[1]
    scale = {"n": 1e-9, "f": 1e-15, "": 1}
    values = {name: float(number) * scale[unit] for name, number, unit in re.findall(r"(\w+)=([0-9.]+)([nf]?)\b", head)}
    return values["lp"], values["ls"], values["cw"]


def offset_group(corner):
    """Differential capacitance of the band-offset group in each band, from the varactor table."""
    say("running the varactor table")
    subprocess.run(["/usr/bin/python3", str(ROOT / "benches" / "tables" / "varactor_cv.py")], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    lines = (ROOT / "build" / "tables" / "varactor_cv.txt").read_text().splitlines()
    units = int(re.search(r"sg13_lv_pmos_vdd_vdd \S+ \S+ \S+ x(\d+)", lines[2]).group(1))
    column = lines[3].split()[1:].index("C_sg13_lv_pmos_vdd_vdd(fF)")
    caps = {}
    for line in lines[4:]:
        words = line.split()
        if words[0] == corner:
            band = 0 if float(words[2]) == 0 else 1
            caps[band] = float(words[column]) * 1e-15 * units / 2
    if len(caps) != 2:
        raise SystemExit(f"the varactor table has no {corner} rows for both bands")
    return caps


def fit_input(curves, loads, locks, corner):
    lp, ls, cw = windings()
    offset = offset_group(corner)
    lines = ["# written by doc/plots/tuning.py", "k = 0.76", f"lp = {lp:.6g}", f"ls = {ls:.6g}"]
    for band in (0, 1):
        lines.append(f"cs_fixed_{band} = {GATE_BUSES + cw / 2 + offset[band]:.6g}")
    lines.append(f"anchors = {len(loads)}")
    for j, ((_, band, _), (_, cap, freq)) in enumerate(zip(locks, loads)):
        lines += [f"anchor_band_{j} = {band}", f"anchor_f0_{j} = {freq:.9g}", f"anchor_cvctl_{j} = {cap:.6g}"]
    for band, points in curves.items():
        lines.append(f"points_{band} = {len(points)}")
        for j, (vctl, freq) in enumerate(points):
            lines += [f"v_{band}_{j} = {vctl:.6g}", f"f0_{band}_{j} = {freq * 1e9:.9g}"]
    return "\n".join(lines) + "\n"


def plot(curves, locks, corner, run):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(6.144, 6.400, color="0.9", label="6.144 to 6.400 GHz")
    for band, points in curves.items():
        axes.plot(*zip(*points), marker="o", label=f"band {band} (V_C = {'VDD' if band else '0'})")
    for target, band, vctl in locks:
        axes.plot(vctl, target, marker="x", color="k", markersize=8)
    axes.set_xlabel("V_Ctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bench at {corner}, run {run}, extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    say(f"wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} kB)")


def main():
    corner = os.environ.get("CORNER", "tt")
    run = os.environ.get("RUN", f"plots_vco_{corner}")
    log = sys.argv[1] if len(sys.argv) > 1 else None
    (ROOT / "build" / "work" / run).mkdir(parents=True, exist_ok=True)
    curves, locks, loads = parse(bench_output(corner, run, log))

    # Plot both bands
    plot(curves, locks, corner, run)

    # Fit the transformer tank
    path = ROOT / "build" / "work" / run / "tank.fit"
    path.write_text(fit_input(curves, loads, locks, corner))
    say(f"fitting the transformer tank to {path.relative_to(ROOT)}")
    done = subprocess.run([str(MODEL), "tank", str(path)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True)
    if done.returncode != 0:
        raise SystemExit(f"the tank fit failed: {done.stderr.strip()}")
    sys.stdout.write(done.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
