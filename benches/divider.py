#!/usr/bin/env python3
# Divider count through an injection pulse
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from prc import reference, rising, secant, zeros_of
import spicerun

BAND = 1
STEPS = 50
EDGE = 50e-12
# The tank's envelope is within 0.5 % of its final value 2.5 ns after the kick (extracted core
# with the tail reference, tt), and its frequency within 1 MHz by 4.5 ns.
SETTLE = 7e-9
AFTER = 4.6e-9
JUDGE = (3.5e-9, 4.5e-9)
COUNT_LEAD = 1.5e-9
PULSE_GUESS = 0.45e-9
FREE_FROM = 4.5e-9
VCTL_GUESS = (0.45, 0.65)
COARSE = 8
INSIDE = 16
OUTSIDE = 8
RATIO = 2
WORKERS = int(os.environ.get("DIVIDER_WORKERS", "2"))
LOAD_CELLS = ("ref_rx", "inj_pulse", "vco_core", "tail_ref", "windings", "div2_cml", "cml2cmos", "tspc_div", "cml_buf",
              "bias")


def check_cells(corner):
    """Refuse a netlist without the oscillator's and the divider's real loads."""
    spicerun.require_cells(corner, LOAD_CELLS)


def transient(corner, name, vctl, edges, inj, tstop, measures=""):
    """One run of divider_top.sp; returns the log and the waveform file (pp, pn, vd, I clock)."""
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (32 * corner.fref * STEPS)
    body = spicerun.deck("divider_top.sp") + "\n" + reference(corner, edges) + f"""
vinj injs 0 {inj * corner.vdd:.4g}
vsmp smps 0 0
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
let vd = v(pp) - v(pn)
{measures}
wrdata {wave} v(pp) v(pn) vd v(ip)
.endc
"""
    return spicerun.run(corner, name, body, {"band": BAND, "vctl": f"{vctl:.5g}"}), wave


def frequency(wave, start):
    return spicerun.measure("freq", wave, "--vec", 2, "--level", 0, "--from", start)["freq_hz"]


def slip(corner, wave, start, stop):
    """I clock edges against half the tank's rising crossings between start and stop."""
    return spicerun.measure("slip", wave, "--vec", 3, "--level", corner.vdd / 2, "--ref", 2, "--ref-level", 0,
                            "--ratio", RATIO, "--from", start, "--to", stop)


def tune(corner, pool):
    """Band 1's V_Ctrl for 32 f_ref by secant over short free runs, injection off."""
    target = 32 * corner.fref

    def point(vctl):
        _, wave = transient(corner, f"div_tune_{round(vctl * 1e4)}", vctl, [], 0, SETTLE)
        found = frequency(wave, FREE_FROM)
        spicerun.say(f"V_Ctrl {vctl:.4f} V: {found / 1e9:.4f} GHz free-running")
        return vctl, found

    return secant(target, corner.vdd, point, VCTL_GUESS, BAND, pool)


def pulse_run(corner, name, vctl, edge, base, tstop, period):
    """One pulse from the reference edge at edge: position, phase shift and slip."""
    half = corner.vdd / 2
    measures = f"""meas tran t_gate when v(xinj.g)={half:.4g} rise=1 from={edge:.6g}
meas tran t_gate_fall when v(xinj.g)={half:.4g} fall=1 from={edge:.6g}
"""
    log, wave = transient(corner, name, vctl, [edge], 1, tstop, measures)
    start = spicerun.measured(log, "t_gate")
    width = spicerun.measured(log, "t_gate_fall") - start
    if not edge < start < edge + 2 * PULSE_GUESS or width <= 0:
        raise RuntimeError(f"run {name}: the gate pulse was not found after the reference edge")
    shift = spicerun.measure("shift", wave, "--vec", 2, "--level", 0, "--base", base["wave"],
                             "--from", start + JUDGE[0], "--to", start + JUDGE[1])
    before = [c for c in base["crossings"] if c <= start]
    if not before:
        raise RuntimeError(f"run {name}: no tank crossing before the pulse")
    counted = slip(corner, wave, edge - COUNT_LEAD, tstop)
    return {"name": name, "t_s": (start - before[-1]) % period, "start": start, "width_s": width,
            "t_pulse_s": start - edge, "dphi_rad": -2 * math.pi * shift["shift_mean_s"] / period,
            "slip": counted["slip"], "margin_s": counted["margin_s"]}


def offset_from(zero, position, period):
    """Signed distance of a position from the zero, within half a period."""
    return (position - zero + period / 2) % period - period / 2


def log_run(point, zero=None, period=None):
    where = "" if zero is None else f" ({offset_from(zero, point['t_s'], period) * 1e12:+6.1f} ps from the zero)"
    spicerun.say(f"{point['name']}: pulse {point['t_s'] * 1e12:6.1f} ps after the rising crossing{where}, "
                 f"phase {point['dphi_rad']:+.3f} rad, slip {point['slip']:+.0f}, "
                 f"gate {point['width_s'] * 1e12:.1f} ps, nearest edge {point['margin_s'] * 1e12:.1f} ps "
                 f"from a window end")


def main():
    corner = spicerun.Corner()
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, f_ref {corner.fref / 1e6:g} MHz, "
                 f"band {BAND}")
    try:
        check_cells(corner)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            vctl = tune(corner, pool)

            # run without a pulse, injection on, as the base of every shift and count
            tstop = SETTLE + 4 / (32 * corner.fref * 0.95) + AFTER
            _, wave = transient(corner, "div_free", vctl, [], 1, tstop)
            f_osc = frequency(wave, SETTLE - 1.5e-9)
            period = 1 / f_osc
            base = {"wave": wave, "crossings": rising(wave)}
            free_slip = slip(corner, wave, SETTLE - COUNT_LEAD, tstop)
            spicerun.say(f"V_Ctrl {vctl:.4f} V: {f_osc / 1e9:.4f} GHz against {32 * corner.fref / 1e9:.4f} GHz, "
                         f"free-run slip {free_slip['slip']:+.0f} over {free_slip['ref_cycles']:.0f} tank cycles")
            if free_slip["slip"] != 0:
                raise RuntimeError("the divider slips without a pulse, so no slip can be put on the pulse")
            first = next(c for c in base["crossings"] if c >= SETTLE)

            # find the restoring zero with a coarse set over the period
            edges = [first + period * k / COARSE - PULSE_GUESS for k in range(COARSE)]
            coarse = list(pool.map(lambda a: pulse_run(corner, f"div_coarse_{a[0]:02d}", vctl, a[1], base, tstop,
                                                       period), enumerate(edges)))
            coarse.sort(key=lambda p: p["t_s"])
            for point in coarse:
                log_run(point)
            restoring = [z for z in zeros_of([(p["t_s"], p["dphi_rad"]) for p in coarse], period) if z["restoring"]]
            if not restoring:
                raise RuntimeError("the phase response has no restoring zero")
            zero = max(restoring, key=lambda z: z["beta"])["t_s"]
            t_pulse = sum(p["t_pulse_s"] for p in coarse) / len(coarse)
            spicerun.say(f"restoring zero with the pulse {zero * 1e12:.1f} ps after the rising crossing, "
                         f"pulse start {t_pulse * 1e12:.1f} ps after the reference edge")

            # sixteen positions within a quarter period of the zero, eight over the rest
            offsets = [(-0.25 + 0.5 * (k + 0.5) / INSIDE) * period for k in range(INSIDE)]
            offsets += [(0.25 + 0.5 * (k + 0.5) / OUTSIDE) * period for k in range(OUTSIDE)]
            edges = [first + period + (zero + o) % period - t_pulse for o in offsets]
            points = list(pool.map(lambda a: pulse_run(corner, f"div_{a[0]:02d}", vctl, a[1], base, tstop, period),
                                   enumerate(edges)))
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1

    # split by the landed position
    points.sort(key=lambda p: offset_from(zero, p["t_s"], period))
    inside = [p for p in points if abs(offset_from(zero, p["t_s"], period)) <= period / 4]
    outside = [p for p in points if p not in inside]
    for point in points:
        log_run(point, zero, period)
    if len(inside) < INSIDE:
        spicerun.say(f"failed: only {len(inside)} of the positions landed within a quarter period of the zero")
        spicerun.report_cpu()
        return 1

    print(f"lost_edges = {sum(abs(p['slip']) for p in inside):.0f}")
    print(f"lost_edges_outside = {sum(abs(p['slip']) for p in outside):.0f}")
    print(f"lost_edges_positions = {sum(1 for p in inside if p['slip'] != 0)}", flush=True)
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
