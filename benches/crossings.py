#!/usr/bin/env python3
# Corner crossings of the block benches
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import threading
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun

ROOT = spicerun.ROOT
PYTHON = sys.executable or "/usr/bin/python3"

# Transistors, passives, supply (V) and temperature (C). Each crossing takes fref and qw from the
# signoff corner with the same transistors. ss_bcs keeps the ss corner's supply and temperature,
# as ff_wcs keeps the ff corner's, so that only the passives change.
CROSSINGS = {
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_hot": ("ff", "bcs", 1.14, 105),
    "ff_wcs": ("ff", "wcs", 1.26, -40),
    "ss_bcs": ("ss", "bcs", 1.14, 105),
}
BENCHES = ("prc", "vco", "pump", "divider")

# doc/crossings.md holds the pump at these crossings from runs made before this driver.
RECORDED = {("ss_cold", "pump"), ("ff_hot", "pump"), ("ff_wcs", "pump")}

DIVIDER_CELLS = ["div2_cml", "cml2cmos", "tspc_div", "tspc_div_holdhi", "tspc_div_holdlo", "fb_hold_ff",
                 "retime_ff", "clk_gate", "cml_buf"]
PRC_STEPS = 50
PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"[crossings] {text}", flush=True)


def cells_of(bench):
    """The cells that signoff lists for a bench, or the divider path's own."""
    config = tomllib.loads((ROOT / "signoff" / "bacrys.toml").read_text())
    name = {"vco": "vco", "pump": "pump", "prc": "inj"}.get(bench)
    if name is None:
        return DIVIDER_CELLS
    return next(b["cell"] for b in config["bench"] if b["name"] == name)


def signoff_corner(process):
    limits = tomllib.loads((ROOT / "signoff" / "bacrys.limits.toml").read_text())
    return next(c for c in limits["corner"] if c["process"] == process)


def settings(crossing):
    process, passives, vdd, temp = CROSSINGS[crossing]
    params = signoff_corner(process)["params"]
    return {"process": process, "passives": passives, "vdd": vdd, "temp": temp,
            "fref": float(params["fref"]), "qw": float(params["qw"])}


def folder_of(crossing, bench):
    return ROOT / "build" / "work" / f"cross-{crossing}-{bench}"


def prepare(crossing, bench):
    """Write the model header and the cells netlist into the run's own folder."""
    s = settings(crossing)
    folder = folder_of(crossing, bench)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("figures.txt", "result.txt"):
        (folder / old).unlink(missing_ok=True)

    (folder / "header.spice").write_text(spicerun.header_text(
        crossing, s["process"], s["passives"], s["vdd"], s["temp"], s["fref"], s["qw"]))
    (folder / "cells.spice").write_text(spicerun.netlist_text(cells_of(bench)))
    return folder


def commands(crossing, bench):
    process = CROSSINGS[crossing][0]
    divider = [PYTHON, str(ROOT / "benches" / "blocks" / "run_blocks.py"), process]
    return {
        "vco": [[PYTHON, str(ROOT / "benches" / "vco.py")]],
        "pump": [[PYTHON, str(ROOT / "benches" / "pump.py")]],
        "prc": [[PYTHON, str(pathlib.Path(__file__).resolve()), "--phase-response"]],
        # The divider path takes the tank drive of the signoff corner with the same transistors. The
        # buffer runs on its own first, because a failed divider stops the block script.
        "divider": [divider + ["buffer"], divider + ["chain"]],
    }[bench]


def environment(crossing, folder):
    s = settings(crossing)
    return dict(os.environ, OMP_NUM_THREADS="1",
                SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing, SIGNOFF_PROCESS=s["process"],
                SIGNOFF_VDD=f"{s['vdd']:g}", SIGNOFF_TEMP=f"{s['temp']:g}", SIGNOFF_FREF=f"{s['fref']:g}",
                SIGNOFF_QW=f"{s['qw']:g}")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                          stdout=subprocess.PIPE).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "cells", "benches"],
                           cwd=ROOT, text=True, stdout=subprocess.PIPE).stdout.split()
    return head + (" with local changes under cells or benches" if dirty else "")


def run_pair(crossing, bench):
    """Run one bench at one crossing; returns (passed, CPU seconds, wall seconds)."""
    folder = prepare(crossing, bench)
    revision = commit()
    tag = f"{crossing}/{bench}"
    say(f"{tag}: starting in {folder.relative_to(ROOT)}")
    start = time.monotonic()
    printed = []
    cpu = 0.0
    codes = []
    for argv in commands(crossing, bench):
        process = subprocess.Popen(argv, cwd=ROOT, env=environment(crossing, folder),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # echo and keep every line the bench prints
        for line in process.stdout:
            printed.append(line)
            say(f"{tag}: {line.rstrip()}")
        process.stdout.close()

        # Reap the bench with wait4, whose usage covers the ngspice runs that the bench itself reaped.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        codes.append(process.returncode)
        cpu += usage.ru_utime + usage.ru_stime
    wall = time.monotonic() - start
    code = next((c for c in codes if c != 0), 0)
    passed = code == 0

    # save the output and the run's record
    (folder / "figures.txt").write_text("".join(printed))
    (folder / "result.txt").write_text(
        f"crossing = {crossing}\nbench = {bench}\nstatus = {'passed' if passed else 'failed'}\n"
        f"exit = {' '.join(map(str, codes))}\ncpu_s = {cpu:.0f}\nwall_s = {wall:.0f}\ncommit = {revision}\n")
    say(f"{tag}: {'passed' if passed else f'FAILED with exit {code}'}, "
        f"CPU {cpu:.0f} s, wall {wall:.0f} s")
    return passed, cpu, wall


def earlier_status(crossing, bench):
    """passed or failed from the pair's record, or None when it has not run."""
    record = folder_of(crossing, bench) / "result.txt"
    if not record.exists():
        return None
    return "passed" if "status = passed" in record.read_text() else "failed"


def phase_response():
    """Phase response at band 0 and mid-rail V_Ctrl, one pulse run at a time."""
    import prc
    corner = spicerun.Corner()
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}")
    try:
        curve = prc.measure(corner, 0, corner.vdd / 2, positions=16, workers=1, steps=PRC_STEPS)
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        return 1

    # figures
    restoring = [z for z in curve["zeros"] if z["restoring"]]
    figures = {"f_osc_ghz": curve["f_osc"] / 1e9, "amp_diff_v": curve["amp_v"],
               "pulse_ps": curve["width_s"] * 1e12, "gate_top_v": curve["gate_top_v"],
               "prc_t_pulse_ps": curve["t_pulse_s"] * 1e12,
               "sw_bias_v": curve["vb_v"], "sw_node_prc_min_v": curve["node_min_v"],
               "sw_off_ua": curve["off_current_a"] * 1e6, "prc_zeros": len(curve["zeros"]),
               "prc_restoring_zeros": len(restoring), "prc_peak_lo_rad": curve["peak_lo_rad"],
               "prc_peak_hi_rad": curve["peak_hi_rad"], "prc_settling_rad": curve["settling_rad"],
               "conduction_min_ps": curve["conduction_min_s"] * 1e12,
               "conduction_max_ps": curve["conduction_max_s"] * 1e12}
    if "branch_on_ohm" in curve:
        figures.update({k: curve[k] for k in ("switch_on_ohm", "switch_mean_ohm", "branch_on_ohm",
                                              "pulse_energy_pct", "envelope_ring_pct", "prc_ampm_rad")})
    if "beta" in curve:
        figures.update(prc_zero_ps=curve["zero_s"] * 1e12, prc_beta=curve["beta"],
                       prc_t_smp_ps=curve["t_smp_s"] * 1e12, sampler_err_ps=curve["sampler_err_s"] * 1e12,
                       prc_polarity_ok=1 if curve["polarity_ok"] else 0)
    else:
        spicerun.say("no restoring zero, so the zero, beta and the sampler are not measured")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("names", nargs="*",
                        help=f"crossings {', '.join(CROSSINGS)} and benches {', '.join(BENCHES)}")
    parser.add_argument("--all", action="store_true", help="rerun pairs that already have a result")
    parser.add_argument("--jobs", type=int, default=2, help="benches at once, each one ngspice run at a time")
    parser.add_argument("--phase-response", action="store_true", help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.phase_response:
        return phase_response()

    # pick the pairs
    unknown = [n for n in options.names if n not in CROSSINGS and n not in BENCHES]
    if unknown:
        parser.error(f"unknown crossing or bench: {', '.join(unknown)}")
    crossings = [n for n in options.names if n in CROSSINGS] or list(CROSSINGS)
    benches = [n for n in options.names if n in BENCHES] or list(BENCHES)
    pairs = []
    for crossing in crossings:
        for bench in benches:
            if not options.all and (crossing, bench) in RECORDED:
                say(f"{crossing}/{bench}: recorded in doc/crossings.md, skipped (use --all to rerun)")
            elif not options.all and earlier_status(crossing, bench):
                folder = folder_of(crossing, bench).relative_to(ROOT)
                say(f"{crossing}/{bench}: {earlier_status(crossing, bench)} in {folder}, skipped "
                    f"(use --all to rerun)")
            else:
                pairs.append((crossing, bench))
    if not pairs:
        say("nothing to run")
        return 0

    # build the measurement program when it is missing
    if not (ROOT / "build" / "bin" / "measure").exists():
        say("building the measurement program")
        subprocess.run(["make", "measure"], cwd=ROOT, check=True)

    # run the pairs, longest benches first, at most jobs benches at once
    pairs.sort(key=lambda pair: BENCHES.index(pair[1]))
    say(f"{len(pairs)} runs, {options.jobs} at a time")
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda pair: run_pair(*pair), pairs))

    # summary
    say("summary:")
    for (crossing, bench), (passed, cpu, wall) in zip(pairs, results):
        say(f"  {crossing:8s} {bench:7s} {'passed' if passed else 'FAILED':7s} "
            f"CPU {cpu:6.0f} s  wall {wall:6.0f} s")
    return 0 if all(r[0] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
