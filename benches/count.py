#!/usr/bin/env python3
# Divided clocks counted from power-up through the bands
import concurrent.futures
import copy
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun

ROOT = spicerun.ROOT
ASSEMBLY = "".join(f".include {ROOT}/benches/assembly/{name}.spice\n" for name in ("divider_chain", "bacrys_top"))
TOP_CELLS = ("vco_core", "windings", "ref_rx", "inj_pulse", "div2_cml", "tspc_div", "tspc_div_holdhi",
             "tspc_div_holdlo", "fb_hold_ff", "retime_ff", "pfd", "cp", "lpf", "bias", "tail_ref", "cml_buf",
             "cml2cmos", "clk_gate")
STEPS = 50
EDGE = 50e-12
# At ss and at ff and 105 C the tank reaches half a volt only about 30 ns after the supply, while
# the bias cell comes up, and the logic holds BIAS for 20 logic cycles after reset, so the count
# starts at 36 ns.
COUNT_FROM = 36e-9
# Band 0 is parked at mid-rail from power-up, as in the band count, and band 1 then steps over
# the lower part of its range.
BAND1_AT = 42e-9
BAND1_VCTL = (0.2, 0.35, 0.5, 0.65)
STEP = 3e-9
# The full sweep (COUNT_SWEEP=full, outside CI) steps each band over the whole V_Ctrl range.
FULL_SHARES = [k / 8 for k in range(9)]
# Fixed seeds of the mismatch samples, one in CI
SEEDS = [int(seed) for seed in os.environ.get("COUNT_SEEDS", "1").split(",")]
# Counted clocks: the vector's position in the waveform file, its divide ratio against the tank and
# whether it is CML, read differentially at 0, or CMOS, read at half the supply
CLOCKS = {"cml_i": (2, 2, True), "cml_q": (3, 2, True), "cki": (4, 2, False), "ckq": (5, 2, False),
          "gki": (6, 2, False), "gkq": (7, 2, False), "lclk": (8, 64, False)}
SAVES = ("v(xtop.pp) v(xtop.pn) v(xtop.xdiv.ip) v(xtop.xdiv.in) v(xtop.xdiv.qp) v(xtop.xdiv.qn) v(xtop.cki) "
         "v(xtop.ckq) v(gki) v(gkq) v(lclk)")
VECTORS = "v(xtop.pp) v(xtop.pn) cml_i cml_q v(xtop.cki) v(xtop.ckq) v(gki) v(gkq) v(lclk)"


def schedule(vdd, full):
    """Band and V_Ctrl corners (time, value) and the run's end."""
    if full:
        band1 = [share * vdd for share in FULL_SHARES]
        band0 = band1[::-1]
    else:
        band1, band0 = list(BAND1_VCTL), []
    band = [(0, 0), (BAND1_AT, 0), (BAND1_AT + EDGE, vdd)]
    vctl = [(0, vdd / 2)]
    t = BAND1_AT
    for value in band1:
        vctl += [(t, vctl[-1][1]), (t + EDGE, value)]
        t += STEP
    if band0:
        band += [(t, vdd), (t + EDGE, 0)]
        for value in band0:
            vctl += [(t, vctl[-1][1]), (t + EDGE, value)]
            t += STEP
    return band, vctl, t


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def mismatch_header(corner, seed):
    """The corner's model header with the kit's mismatch sections and a fixed seed, in the run folder."""
    header = corner.workdir / f"header_seed{seed}.spice"
    header.write_text(spicerun.mismatch_text(corner.header.read_text(), seed))
    return header


def run(corner, name, header, band, vctl, tstop):
    """One power-up run; returns the waveform file."""
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (6.4e9 * STEPS)
    body = ASSEMBLY + spicerun.deck("count_top.sp") + f"""
Vband bands 0 {pwl(band)}
Vctl vctl 0 {pwl(vctl)}
.control
set num_threads=1
save {SAVES}
tran {step:.4g} {tstop:.6g} 0 {step:.4g}
let cml_i = v(xtop.xdiv.ip) - v(xtop.xdiv.in)
let cml_q = v(xtop.xdiv.qp) - v(xtop.xdiv.qn)
wrdata {wave} {VECTORS}
.endc
"""
    moved = copy.copy(corner)
    moved.header = header
    spicerun.run(moved, name, body)
    return wave


def count(corner, name, wave, tstop):
    """Wrong periods of the divide-by-2's outputs and each divided clock against the tank from COUNT_FROM on."""
    wrong = 0
    for clock, (vector, ratio, cml) in CLOCKS.items():
        found = spicerun.measure("divide", wave, "--vec", 0, "--minus", 1, "--level", 0, "--ref", vector,
                                 "--ref-level", 0 if cml else corner.vdd / 2, "--ratio", ratio, "--either",
                                 "--from", COUNT_FROM, "--to", tstop)
        counts = (f"{found['count_min']:.0f} to {found['count_max']:.0f}" if "count_min" in found
                  else "no whole period")
        where = f", first at {found['first_wrong_s'] * 1e9:.2f} ns" if found["wrong"] else ""
        spicerun.say(f"{name} {clock}: {found['periods']:.0f} periods of {counts} tank cycles against {ratio}, "
                     f"head {found['head']:.0f}, tail {found['tail']:.0f}, longest {found['longest']:.0f}, "
                     f"{found['wrong']:.0f} wrong{where}")
        wrong += found["wrong"]
    return wrong


def main():
    corner = spicerun.Corner()
    full = os.environ.get("COUNT_SWEEP", "") == "full"
    band, vctl, tstop = schedule(corner.vdd, full)
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C; band 0 at {corner.vdd / 2:.3f} V "
                 f"from power-up, band 1 from {BAND1_AT * 1e9:.0f} ns"
                 + (" with both bands swept over the whole V_Ctrl range" if full
                    else f" at V_Ctrl {', '.join(f'{v:g}' for v in BAND1_VCTL)} V")
                 + f", {STEP * 1e9:.0f} ns a step, counted from {COUNT_FROM * 1e9:.0f} to {tstop * 1e9:.0f} ns; "
                 f"without mismatch and with mismatch seed {', '.join(map(str, SEEDS))}")
    try:
        spicerun.require_cells(corner, TOP_CELLS)
        runs = {"count_nominal": corner.header}
        runs.update({f"count_seed{seed}": mismatch_header(corner, seed) for seed in SEEDS})
        with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
            waves = dict(zip(runs, pool.map(lambda item: run(corner, item[0], item[1], band, vctl, tstop),
                                            runs.items())))
        wrong = {name: count(corner, name, wave, tstop) for name, wave in waves.items()}
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1

    for name, value in wrong.items():
        print(f"wrong_{name.removeprefix('count_')} = {value:.0f}", flush=True)
    print(f"wrong = {sum(wrong.values()):.0f}", flush=True)
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
