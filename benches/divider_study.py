#!/usr/bin/env python3
# Divide-by-2 latch study
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import types

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun
from count_sweep import CONDITIONS

ROOT = spicerun.ROOT
OLD_COMMIT = "6ea6078"
OUT = ROOT / "doc" / "divider_study.md"
# clock frozen this far above and below the clock gates' bias: about the swing that 70 % coupling
# of a 1.0 V differential peak tank puts on each gate
FROZEN = 0.35
FREQUENCIES = (5.9e9, 6.2e9, 6.6e9)
DRIVES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3)
SEEDS = (1, 2, 3, 4, 5)
MISMATCH = ("ff_hot_1v26", "ss_bcs")
DRIVEN_STOP = 8e-9
WORKERS = int(os.environ.get("STUDY_WORKERS", "8"))


def say(text):
    print(f"[divider_study] {text}", flush=True)


def header(name, seed=None):
    process, passives, vdd, temp, qw = CONDITIONS[name]
    text = spicerun.header_text(name, process, passives, vdd, temp, 200e6, qw)
    return spicerun.mismatch_text(text, seed) if seed else text


def run(folder, head, cells, body):
    """One ngspice run in its own folder, through the benches' runner; returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(head)
    (folder / "cells.spice").write_text(cells)
    place = types.SimpleNamespace(workdir=folder, header=folder / "header.spice", netlist=folder / "cells.spice")
    return spicerun.run(place, folder.name, body)


def reference_current(name):
    """The bias cell's divider reference into the divider's diode at the condition."""
    body = """vdd vdd 0 {vdd}
xb ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
vm ib_div x 0
xnd x x 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
.control
op
print i(vm)
.endc"""
    out = run(ROOT / "build" / "study" / "divider" / f"bias_{name}", header(name), spicerun.netlist_text(["bias"]), body)
    return spicerun.measured(out, "i(vm)")


def latch(text):
    """The master latch alone, its hold pair's gates and its clock gates broken out."""
    keep = ("xnd", "xrb1", "xrb2", "xcb", "xtm", "xkm1", "xkm2", "xdm1", "xdm2", "xhm1", "xhm2", "xrm1", "xrm2",
            "xcw_ip", "xcw_in")
    lines = [l for l in text.splitlines() if l.split() and l.split()[0] in keep]
    body = "\n".join(lines)
    for old, new in (("xhm1 in ip shm", "xhm1 in hgp shm"), ("xhm2 ip in shm", "xhm2 ip hgn shm"),
                     ("xkm1 sdm gp tm", "xkm1 sdm cgp tm"), ("xkm2 shm gn tm", "xkm2 shm cgn tm")):
        if old not in body:
            raise RuntimeError(f"div2_cml no longer holds '{old}'")
        body = body.replace(old, new)
    return body


def loop_gain(tag, text, name, current, frozen):
    """Hold loop's gain at balance, DC, with the clock gates frozen frozen above and below their bias."""
    body = f"""vdd vdd 0 {{vdd}}
vss vss 0 0
ib vdd ib {current:.4g}
{latch(text)}
* study parts: the frozen clock, the outputs' mean on the data gates, the hold gates split by vd
ecp cgp cb2 cb 0 1
vcp cb2 0 {-frozen}
ecn cgn cb3 cb 0 1
vcn cb3 0 {frozen}
ecm cm 0 vol='(v(ip)+v(in))/2'
vdp qp cm 0
vdn qn cm 0
ehp hgp cm vol='v(vd)/2'
ehn hgn cm vol='-v(vd)/2'
vd vd 0 0
.control
dc vd -0.004 0.004 0.002
let g = deriv(v(ip)-v(in))
print g[2] v(ip)[2] v(tm)[2]
.endc"""
    folder = ROOT / "build" / "study" / "divider" / f"gain_{tag}_{name}_{'hold' if frozen > 0 else 'track'}"
    log = run(folder, header(name), "", body)
    return tuple(spicerun.measured(log, key) for key in ("g[2]", "v(ip)[2]", "v(tm)[2]"))


def driven(tag, text, name, current, freq, drive, seed=None):
    """Whether the latches divide a sine drive and whether the converter gives the I clock."""
    vdd = CONDITIONS[name][2]
    step = 1 / (freq * 50)
    body = f"""vdd vdd 0 {{vdd}}
ib vdd ib {current:.4g}
* study drive: the tank's two sides around VDD through 20 ohm
vp ckp0 0 sin({{vdd}} {drive / 2} {freq})
vn ckn0 0 sin({{vdd}} {-drive / 2} {freq})
rp ckp0 ckp 20
rn ckn0 ckn 20
xdiv ckp ckn ip in qp qn ib vdd 0 div2_cml
xci ip in cki vdd 0 cml2cmos
xcq qp qn ckq vdd 0 cml2cmos
xd1 cki d1 d1b vdd 0 tspc_div
{'' if seed else '.ic v(ip)={vdd-0.299} v(in)={vdd-0.3}'}
.options method=trap
.control
set num_threads=1
tran {step:.4g} {DRIVEN_STOP:.4g} 0 {step:.4g}
let di = v(ip) - v(in)
wrdata wave.txt v(ckp) v(ckn) di v(cki)
.endc"""
    folder = ROOT / "build" / "study" / "divider" / f"drive_{tag}_{name}_{freq / 1e9:.1f}_{drive:.1f}_{seed or 0}"
    cells = spicerun.netlist_text(["cml2cmos", "tspc_div"]) + text
    run(folder, header(name, seed), cells, body)
    wave = folder / "wave.txt"
    start = DRIVEN_STOP - 4e-9
    latches = spicerun.measure("divide", wave, "--vec", 0, "--minus", 1, "--level", 0, "--ref", 2, "--ref-level", 0,
                               "--ratio", 2, "--either", "--from", start)
    converter = spicerun.measure("divide", wave, "--vec", 0, "--minus", 1, "--level", 0, "--ref", 3, "--ref-level",
                                 vdd / 2, "--ratio", 2, "--either", "--from", start)
    return latches["wrong"] == 0 and latches["periods"] > 0, converter["wrong"] == 0 and converter["periods"] > 0


def old_cell():
    return subprocess.run(["git", "show", f"{OLD_COMMIT}:cells/div2_cml.spice"], cwd=ROOT, stdout=subprocess.PIPE,
                          text=True, check=True).stdout


def main():
    cells = {"before": old_cell(), "present": (ROOT / "cells" / "div2_cml.spice").read_text()}
    currents = {name: reference_current(name) for name in CONDITIONS}
    for name, current in currents.items():
        say(f"{name}: divider reference {current * 1e6:.1f} uA")

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        gains = {}
        jobs = {(tag, name, frozen): pool.submit(loop_gain, tag, text, name, currents[name], frozen)
                for tag, text in cells.items() for name in CONDITIONS for frozen in (FROZEN, -FROZEN)}
        for key, job in jobs.items():
            gains[key] = job.result()
        drives = {(tag, name, freq, drive, None): pool.submit(driven, tag, text, name, currents[name], freq, drive)
                  for tag, text in cells.items() for name in CONDITIONS for freq in FREQUENCIES for drive in DRIVES}
        drives.update({(tag, name, 6.2e9, drive, seed): pool.submit(driven, tag, text, name, currents[name], 6.2e9,
                                                                     drive, seed)
                       for tag, text in cells.items() for name in MISMATCH for seed in SEEDS for drive in DRIVES})
        results = {key: job.result() for key, job in drives.items()}
    write(cells, currents, gains, results)
    return 0


def lowest(results, key_of):
    """The lowest drive at which the latches divide and at which the I clock runs, or none."""
    latches = [d for d in DRIVES if results[key_of(d)][0]]
    clock = [d for d in DRIVES if results[key_of(d)][1]]
    form = lambda found: f"{found[0]:.1f}" if found else "none"
    return f"{form(latches)} / {form(clock)}"


def write(cells, currents, gains, results):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                          text=True).stdout.strip()
    text = ["# Divide-by-2 latch study", "",
            "This file is generated by `benches/divider_study.py` (`make study-divider`, outside CI), a study on "
            "`div2_cml` alone with ideal sources, from commit " + head + ". It compares the divide-by-2 of commit "
            f"{OLD_COMMIT} (before) with the present one, each at the bias cell's own divider reference at each "
            "condition (below), on the schematic. No figure here stands for a run of the IP; the count bench "
            "(doc/divider_count_bench.md) does that. The run folders are `build/study/divider/*`.", "",
            "## Hold loop's gain at balance", "",
            "One latch alone, DC: the clock gates frozen 0.35 V above (hold) or below (track) their bias, the data "
            "pair's gates at the outputs' mean, and the hold pair's gates split by a small voltage about that mean. "
            "The gain is the outputs' change over that split, so the latch regenerates where it exceeds 1.", "",
            "| Condition | Reference (uA) | Before, hold | Before, track | Present, hold | Present, track | "
            "Present, outputs (V) | Present, tail (V) |", "|---|---|---|---|---|---|---|---|"]
    for name in CONDITIONS:
        b_hold, b_track, p_hold, p_track = (gains[(tag, name, frozen)][0] for tag in cells
                                            for frozen in (FROZEN, -FROZEN))
        _, out, tail = gains[("present", name, FROZEN)]
        text.append(f"| {name} | {currents[name] * 1e6:.1f} | {b_hold:.2f} | {b_track:.2f} | {p_hold:.2f} | "
                    f"{p_track:.2f} | {out:.3f} | {tail:.3f} |")
    text += ["", "## Sine drive", "",
             "The divide-by-2 driven from two sines around VDD through 20 ohm, with both converters, the first TSPC "
             "stage on the I clock and 1 mV of imbalance at the start, for 8 ns. Each cell gives the lowest "
             f"differential peak drive (V) of {', '.join(f'{d:g}' for d in DRIVES)} at which the latches divide "
             "(their crossings hold 2 tank cycles a period from 4 to 8 ns) and then the lowest at which the "
             "converter's I clock does, or none.", "",
             "| Condition | " + " | ".join(f"Before, {f / 1e9:.1f} GHz" for f in FREQUENCIES) + " | "
             + " | ".join(f"Present, {f / 1e9:.1f} GHz" for f in FREQUENCIES) + " |",
             "|---|" + "---|" * (2 * len(FREQUENCIES))]
    for name in CONDITIONS:
        row = [lowest(results, lambda d, t=tag, f=freq: (t, name, f, d, None)) for tag in cells for freq in FREQUENCIES]
        text.append(f"| {name} | " + " | ".join(row) + " |")
    text += ["", "## Mismatch", "",
             "The same drive at 6.2 GHz with the kit's mismatch models at fixed seeds and no imbalance at the start.",
             "", "| Condition | Seed | Before | Present |", "|---|---|---|---|"]
    for name in MISMATCH:
        for seed in SEEDS:
            row = [lowest(results, lambda d, t=tag: (t, name, 6.2e9, d, seed)) for tag in cells]
            text.append(f"| {name} | {seed} | " + " | ".join(row) + " |")
    OUT.write_text("\n".join(text) + "\n")
    say(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
