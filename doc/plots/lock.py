#!/usr/bin/env python3
# Lock transient from the loop model
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "bin" / "bacrys_model"
OUTPUT = ROOT / "doc" / "lock_transient.png"


def say(text):
    print(f"[lock] {text}", flush=True)


def trace(params, path):
    say(f"tracing a lock from reset on {params.relative_to(ROOT)}")
    done = subprocess.run([str(MODEL), "trace", str(params), "--out", str(path)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise SystemExit(f"the model's trace failed: {done.stderr.strip() or done.stdout.strip()}")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if not line.startswith("#")]
    if not rows:
        raise SystemExit(f"{path} holds no samples")
    return float(figures["lock_us"]), rows


def spans(rows, column):
    """(start, end) times where a 0/1 column is 1."""
    found, start = [], None
    for row in rows:
        if row[column] and start is None:
            start = row[0]
        if not row[column] and start is not None:
            found.append((start, row[0]))
            start = None
    if start is not None:
        found.append((start, rows[-1][0]))
    return found


def main():
    params = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "tests" / "cases" / "model" / "nominal.params")
    params = params.resolve()
    work = ROOT / "build" / "work" / "plots_lock"
    work.mkdir(parents=True, exist_ok=True)
    lock_us, rows = trace(params, work / "lock.trace")
    say(f"gate open {lock_us:.3f} us after reset release, {len(rows)} samples")
    time = [r[0] for r in rows]

    # Plot the offset and V_Ctrl with the sequence's phases shaded
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot(time, [r[2] for r in rows], color="C0")
    top.set_ylabel("f_free - 32 f_ref (MHz)")
    top.set_ylim(-30, 30)
    bottom.plot(time, [r[1] for r in rows], color="C1")
    bottom.set_ylabel("V_Ctrl (V)")
    bottom.set_xlabel("time from reset release (us)")
    for axes in (top, bottom):
        for column, colour, name in ((5, "0.93", "loop closed"), (7, "#cfe3f5", "injection on"),
                                     (8, "#d5efd0", "gate open")):
            for k, (start, end) in enumerate(spans(rows, column)):
                axes.axvspan(start, end, color=colour, label=name if k == 0 and axes is top else None, lw=0)
        axes.grid(alpha=0.3)
    changes = [r[0] for a, r in zip(rows, rows[1:]) if a[3] != r[3]]
    for change in changes:
        bottom.axvline(change, color="k", ls=":", lw=1)
        bottom.annotate("band 1", (change, 0.15), xytext=(3, 0), textcoords="offset points", fontsize=8)
    top.legend(fontsize=8, loc="lower right")
    top.set_title(f"loop model, {params.name}, gate open at {lock_us:.2f} us", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    say(f"wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
