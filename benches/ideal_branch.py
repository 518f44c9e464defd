#!/usr/bin/env python3
# Ideal-branch hold study
import concurrent.futures
import hashlib
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import inj
import prc
import spicerun

ROOT = spicerun.ROOT
OLD_COMMIT = "d852025"
OLD_TREE = ROOT / "build" / "study" / "old_core"
NEW_CORE = ROOT / "build" / "merged" / "vco_core.spice"
CELLS = ("ref_rx", "inj_pulse", "vco_core", "windings", "div2_cml", "cml2cmos", "cml_buf", "bias", "tail_ref")
CORNER = "ss"
QW = 12
DETUNINGS = (20e6, 10e6, -10e6, -20e6)
PERIODS = 20
LIMIT = 60
# the ideal switch: 40 Ohm while its control is above half, 36 ps between the control's half crossings
RON = 40
ROFF = 1e12
FLAT = 36e-12
RAMP = 2e-12
WORKERS = int(os.environ.get("INJ_WORKERS", "3"))
PREFIX = os.environ.get("RUN", "ideal_branch")
OUT = ROOT / "doc" / "ideal_branch_study.md"
SWITCH_LINE = "xsw sa g sb vss sg13_lv_nmos w=20u l=0.13u ng=10"


def say(text):
    print(f"[ideal_branch] {text}", flush=True)


def git(*args, cwd=ROOT):
    return subprocess.run(["git", *args], cwd=cwd, stdout=subprocess.PIPE, text=True, check=True).stdout.strip()


def digest(path):
    return hashlib.md5(path.read_bytes()).hexdigest()[:12]


def old_core():
    """The extracted core of the old commit, built in a scratch tree under build/."""
    netlist = OLD_TREE / "build" / "merged" / "vco_core.spice"
    if not netlist.exists():
        say(f"building the core of {OLD_COMMIT} in {OLD_TREE.relative_to(ROOT)}")
        OLD_TREE.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(["git", "archive", OLD_COMMIT], cwd=ROOT, stdout=subprocess.PIPE, check=True)
        subprocess.run(["tar", "-x", "-C", str(OLD_TREE)], input=archive.stdout, check=True)
        # reuse this tree's layout environment, which holds gdstk
        subprocess.run(["make", "gds", "extracted", f"LAYOUT_PYTHON={ROOT / 'build' / 'venv' / 'bin' / 'python'}"],
                       cwd=OLD_TREE, check=True)
    full = git("rev-parse", OLD_COMMIT)
    return netlist, f"the extracted core of commit {full[:12]} (built from `git archive` in build/study/old_core)"


def new_core():
    """The working tree's extracted core, as make extracted left it."""
    if not NEW_CORE.exists():
        raise SystemExit(f"{NEW_CORE} is missing; make extracted writes it")
    head = git("rev-parse", "HEAD")[:12]
    changed = git("status", "--porcelain", "--", "cells/vco_core.spice", "layout/vco_core.py")
    state = "with uncommitted changes to " + ", ".join(l.split(maxsplit=1)[1] for l in changed.splitlines()) if changed else "unchanged"
    stamp = time.strftime("%Y-%m-%d %H:%M", time.localtime(NEW_CORE.stat().st_mtime))
    return NEW_CORE, (f"the working tree's extracted core (build/merged/vco_core.spice of {stamp}) on commit "
                      f"{head}, core sources {state}")


def netlist(core, ideal):
    """The bench's cells with the given core, and with the injection switch made ideal when asked."""
    parts = []
    for cell in CELLS:
        path = core if cell == "vco_core" else ROOT / "cells" / f"{cell}.spice"
        text = path.read_text()
        if cell == "inj_pulse" and ideal:
            if text.count(SWITCH_LINE) != 1:
                raise SystemExit("cells/inj_pulse.spice no longer holds the switch line this study replaces")
            text = text.replace(SWITCH_LINE, f"""* study only: an ideal switch in place of the transistor, timed by the run
ssw sa sb swc vss ideal_branch
vswc swc vss pulse(0 1 {{sw_delay}} {RAMP:.3g} {RAMP:.3g} {FLAT - RAMP:.3g} {{sw_period}})""")
            text += f"\n.model ideal_branch sw vt=0.5 vh=0 ron={RON} roff={ROFF:.0e}\n"
        parts.append(text)
    return "".join(p + "\n" for p in parts)


def corner_for(folder, text):
    """A corner at ss with qw 12 in its own run folder, holding the given netlist."""
    os.environ.update(RUN=folder, QW=str(QW))
    # any one cell, since the netlist is written over at once
    corner = spicerun.Corner(CORNER, cells=["bias"], own=True)
    corner.netlist.write_text(text)
    return corner


def product_window(corner, vctl, name):
    """The product switch's conduction window against the source's mid edge, from one pulse."""
    tstop = prc.SETTLE + 3 / 6e9 + 0.3e-9 + prc.AFTER
    free = prc.free_run(corner, inj.BAND, vctl, tstop, inj.STEPS)
    period = 1 / free["f_osc"]
    edge = free["t_cross"] + period - prc.PULSE_GUESS
    point = prc.pulse_run(corner, inj.BAND, vctl, f"pulse_{name}", edge, period, free["wave"], tstop, free["vth_v"], inj.STEPS)
    close = point["off_s"] - point["conduction_s"] - prc.EDGE / 2
    return close, point["off_s"] - prc.EDGE / 2


def ideal_free(corner, vctl, name):
    """Free-running frequency and rising crossings of the ideal-branch deck with the switch open."""
    tstop = prc.SETTLE + 3 / 6e9 + 0.3e-9 + prc.AFTER
    wave = corner.workdir / "free.txt"
    step = 1 / (6.4e9 * inj.STEPS)
    body = spicerun.deck("inj_top.sp") + "\n" + prc.reference(corner, []) + f"""
vinj injs 0 {corner.vdd:.4g}
vsmp smps 0 0
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
let vd = v(pp) - v(pn)
wrdata {wave} v(pp) v(pn) vd
.endc
"""
    spicerun.run(corner, f"free_{name}", body, {"band": inj.BAND, "vctl": f"{vctl:.4g}", "sw_delay": 1, "sw_period": 1})
    ffree = spicerun.measure("freq", wave, "--vec", 0, "--minus", 1, "--level", 0, "--from",
                             prc.SETTLE - 1.5e-9)["freq_hz"]
    return ffree, prc.rising(wave)


def study(name, core, source):
    """Both netlists of one core: the product's window, then the four hold runs on the ideal branch."""
    say(f"{name} core: {source}")
    product = corner_for(f"{PREFIX}_{name}_product", netlist(core, False))
    vctl = float(os.environ["VCTL"]) if name == "lock" else product.vdd / 2
    before = dict(spicerun.CPU)
    close, open_ = product_window(product, vctl, name)
    centre = (close + open_) / 2
    say(f"{name} core: the product's switch conducts {close * 1e12:.1f} to {open_ * 1e12:.1f} ps after the "
        f"reference source's edge; the ideal window is centred at {centre * 1e12:.1f} ps")
    ideal = corner_for(f"{PREFIX}_{name}", netlist(core, True))
    ffree, crossings = ideal_free(ideal, vctl, name)
    # keep the setup runs' CPU apart, since the product's free run has the same name for both cores
    setup = sum(v for k, v in spicerun.CPU.items() if before.get(k) != v) / 60
    say(f"{name} core: the ideal-branch deck runs free at {ffree / 1e9:.4f} GHz")
    timing = {"crossings": crossings, "steps": inj.STEPS, "close_s": centre - FLAT / 2, "open_s": centre + FLAT / 2}

    def window(first, fref):
        return {"sw_delay": f"{first + centre - FLAT / 2 - RAMP / 2:.6g}", "sw_period": f"{1 / fref:.6g}"}

    def one(delta):
        return inj.hold_run(ideal, vctl, ffree, delta, timing, None, PERIODS, LIMIT, window, f"_{name}")

    return {"name": name, "source": source, "digest": digest(core), "close_s": close, "open_s": open_,
            "centre_s": centre, "ffree": ffree, "folders": (product.workdir, ideal.workdir), "one": one,
            "setup_min": setup, "vctl": vctl}


def section(result, cpu):
    """The markdown section of one core."""
    name = result["name"]
    rel = [str(p.relative_to(ROOT)) for p in result["folders"]]
    title = "new core at a set V_Ctrl" if name == "lock" else f"{name} core"
    lines = [f"<!-- core {name} -->", f"## The {title}", "",
             f"The {title} is {result['source']}, netlist digest `{result['digest']}` (MD5, first 12 digits), "
             f"at V_Ctrl {result['vctl']:.3f} V. "
             f"It was simulated as an extracted layout. The product's switch, in the run folder `{rel[0]}`, conducts "
             f"from {result['close_s'] * 1e12:.1f} to {result['open_s'] * 1e12:.1f} ps after the reference source's "
             f"edge, so the ideal window is centred at {result['centre_s'] * 1e12:.1f} ps. With the ideal switch open "
             f"the deck runs free at {result['ffree'] / 1e9:.4f} GHz. The hold runs are in `{rel[1]}` and took "
             f"{cpu:.1f} ngspice CPU-minutes with the runs above.", "",
             "| Detuning (MHz) | Held | Verdict | Periods | Walk (ps a period) |", "|---|---|---|---|---|"]
    for r in result["holds"]:
        lines.append(f"| {r['delta'] / 1e6:+.0f} | {'yes' if r['locked'] else 'no'} | {r['verdict']} | "
                     f"{r['periods']} | {r['step_s'] * 1e12:+.2f} |")
    held = [r["delta"] for r in result["holds"] if r["locked"]]
    above = max([d for d in held if d > 0], default=0)
    below = min([d for d in held if d < 0], default=0)
    top = next(r for r in result["holds"] if r["delta"] == max(DETUNINGS))
    lines += ["", f"Of the detunings run, the largest held is {above / 1e6:+.0f} MHz above and {below / 1e6:+.0f} MHz "
              f"below the free run (0 where none held)."]
    if not top["locked"]:
        lines.append(f"At {top['delta'] / 1e6:+.0f} MHz the phase walked {top['step_s'] * 1e12:+.2f} ps a period, "
                     f"taken over the counted periods up to its first slip where it slipped and over the last "
                     f"{inj.JUDGE} periods otherwise.")
    for r in result["holds"]:
        lines += ["", f"### {r['delta'] / 1e6:+.0f} MHz", "",
                  "| Run | Period | Phase (ps) | After the pulse (V) | Before the pulse (V) | Tank cycles |",
                  "|---|---|---|---|---|---|"]
        for run in r["runs"]:
            length = len(run["cycles"])
            for k, phase in enumerate(run["phases"]):
                cycles = str(run["cycles"][k]) if k < length else ""
                if k < inj.PULL_IN:
                    cycles += " (pull-in)"
                lines.append(f"| {run['name']} | {k} | {phase * 1e12:.2f} | {run['after'][k]:.3f} | "
                             f"{run['before'][k]:.3f} | {cycles} |")
    lines.append(f"<!-- end core {name} -->")
    return "\n".join(lines)


def header():
    return f"""Generated by `benches/ideal_branch.py` (`make study-ideal-branch`); rerun it rather than editing this file.

# Ideal-branch hold study

This study asks whether the oscillator core can be held at all once the injection branch is as strong as its budget, whatever the pulse generator gives. It is a study outside CI and never part of the product.

The inj testbench's deck is simulated at {CORNER} with a winding Q of {QW}, band {inj.BAND} and V_Ctrl at mid-rail (or, for the new core at a set V_Ctrl, the value that `VCTL` gives), on a scratch copy of the cells under build/. In that copy the injection switch between the switch nodes sa and sb of inj_pulse is replaced by an ngspice `sw` switch of {RON} Ohm on and {ROFF:.0e} Ohm off. A pulse source closes it once a reference period for {FLAT * 1e12:.0f} ps between the half crossings of its {RAMP * 1e12:.0f} ps edges. The rest of the pulse generator stays and drives only its own wiring. The window is centred where the product's switch conducts, that is, where the product's gate stands above vb plus the switch's threshold, read from one pulse of the product's own cell with the same core at the same corner.

Each detuning is measured from the ideal-branch deck's own free-running frequency. The hold runs are the inj testbench's own, {PERIODS} reference periods a run and at most {LIMIT} in all. The first run starts from the kicked tank with no predicted lock point, so its first {inj.PULL_IN} periods are a pull-in and are not counted. A detuning is held when every counted period holds 32 tank cycles and the run has stopped moving, at most {inj.STILL * 1e12:.1f} ps a period over its last {inj.JUDGE} periods, with its last {inj.JUDGE} phases within {inj.DRIFT * 1e12:.0f} ps. A run whose walk is slowing fast enough to stop within {LIMIT} periods is run again from the same start for {LIMIT} periods. A run that slips a cycle, or whose walk does not slow that fast, is not held.

The phase is the delay from each rising edge of the receiver's output to the tank's next rising differential crossing. The amplitudes are half the peak-to-peak differential tank voltage over one tank period, starting {inj.CLEAR * 1e12:.0f} ps after the ideal window opens (after the pulse) and ending {inj.CLEAR * 1e12:.0f} ps before it closes (before the pulse).
"""


def main():
    which = os.environ.get("CORE", "both")
    if which not in ("old", "new", "both", "lock"):
        raise SystemExit(f"CORE must be old, new, both or lock, not {which}")
    if which == "lock" and "VCTL" not in os.environ:
        raise SystemExit("CORE=lock runs the new core at the V_Ctrl that VCTL gives, and VCTL is not set")
    for tool in ("ngspice",):
        if subprocess.run(["which", tool], stdout=subprocess.DEVNULL).returncode != 0:
            raise SystemExit(f"{tool} is missing")
    names = ["old", "new"] if which == "both" else [which]
    cores = {"old": old_core, "new": new_core, "lock": new_core}
    found = [(name, *cores[name]()) for name in names]

    # the product windows and free runs, then every hold run on WORKERS threads
    results = [study(name, path, source) for name, path, source in found]
    jobs = [(r, d) for r in results for d in DETUNINGS]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        holds = list(pool.map(lambda job: job[0]["one"](job[1]), jobs))
    for result in results:
        result["holds"] = [h for (r, _), h in zip(jobs, holds) if r is result]

    # replace this invocation's sections, keep the other core's
    old_text = OUT.read_text() if OUT.exists() else ""
    sections = {}
    for name in ("old", "new", "lock"):
        found = re.search(f"<!-- core {name} -->.*?<!-- end core {name} -->", old_text, re.S)
        sections[name] = found.group(0) if found else (f"<!-- core {name} -->\n## The {'new core at a set V_Ctrl' if name == 'lock' else name + ' core'}"
                                                        f"\n\nNot run yet.\n<!-- end core {name} -->")
    for result in results:
        cpu = result["setup_min"] + sum(v for k, v in spicerun.CPU.items() if k.startswith(f"inj_{result['name']}_")) / 60
        sections[result["name"]] = section(result, cpu)
    OUT.write_text(header() + "\n" + "\n\n".join(sections[n] for n in ("old", "new", "lock")) + "\n")
    say(f"wrote {OUT.relative_to(ROOT)}")
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
