#!/usr/bin/env python3
# Divider count through an injection pulse
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from prc import ANCHOR, SPACING, group_edges, reference, rising, secant, zeros_of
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
# Pulses go two to a run, SPACING apart, as the phase response's runs take them; a run ends this long
# after its last reference edge, as a one-pulse run ended after its edge
PAIR_TAIL = 5.6e-9
PULSE_GUESS = 0.45e-9
FREE_FROM = 4.5e-9
# The tune's free runs end here: at tt band 1 their frequency read over 1 ns came within 0.4 MHz of
# the read over 2.5 ns (by hand), well under a millivolt of V_Ctrl.
TUNE_END = 5.5e-9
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
        _, wave = transient(corner, f"div_tune_{round(vctl * 1e4)}", vctl, [], 0, TUNE_END)
        found = frequency(wave, FREE_FROM)
        spicerun.say(f"V_Ctrl {vctl:.4f} V: {found / 1e9:.4f} GHz free-running")
        return vctl, found

    return secant(target, corner.vdd, point, VCTL_GUESS, BAND, pool)


def pair_run(corner, name, vctl, edges, period):
    """Pulses from the reference edges given, SPACING apart, in one run: each one's position, phase
    shift and slip. Each phase is read against a lattice through the run's own crossings before the
    pulse's edge, and each slip is counted from COUNT_LEAD before its edge to COUNT_LEAD before the
    next one's, or to the run's end."""
    half = corner.vdd / 2
    tstop = edges[-1] + PAIR_TAIL
    measures = "".join(f"meas tran t_gate_{j} when v(xinj.g)={half:.4g} rise=1 from={edge:.6g}\n"
                       f"meas tran t_gate_fall_{j} when v(xinj.g)={half:.4g} fall=1 from={edge:.6g}\n"
                       for j, edge in enumerate(edges))
    log, wave = transient(corner, name, vctl, edges, 1, tstop, measures)
    crossings = rising(wave)
    points = []
    for j, edge in enumerate(edges):
        start = spicerun.measured(log, f"t_gate_{j}")
        width = spicerun.measured(log, f"t_gate_fall_{j}") - start
        if not edge < start < edge + 2 * PULSE_GUESS or width <= 0:
            raise RuntimeError(f"run {name}: the gate pulse was not found after the reference edge at "
                               f"{edge * 1e9:.3f} ns")
        shift = spicerun.measure("shift", wave, "--vec", 2, "--level", 0, "--anchor",
                                 f"{edge - ANCHOR[0]:.9g},{edge - ANCHOR[1]:.9g}", "--period", f"{period:.9g}",
                                 "--from", start + JUDGE[0], "--to", start + JUDGE[1])
        before = [c for c in crossings if c <= start]
        if not before:
            raise RuntimeError(f"run {name}: no tank crossing before the pulse")
        end = edges[j + 1] - COUNT_LEAD if j + 1 < len(edges) else tstop
        counted = slip(corner, wave, edge - COUNT_LEAD, end)
        points.append({"name": f"{name}_{j}", "t_s": (start - before[-1]) % period, "start": start,
                       "width_s": width, "t_pulse_s": start - edge,
                       "dphi_rad": -2 * math.pi * shift["shift_mean_s"] / period,
                       "slip": counted["slip"], "margin_s": counted["margin_s"]})
    return points


def curve_at(table, position, period):
    """The coarse curve's phase shift at a position, by straight lines between its points, around the period."""
    ordered = sorted(table)
    for (t0, y0), (t1, y1) in zip(ordered, ordered[1:] + [(ordered[0][0] + period, ordered[0][1])]):
        x = position % period
        if x < t0:
            x += period
        if t0 <= x <= t1:
            return y0 + (y1 - y0) * (x - t0) / (t1 - t0)
    raise RuntimeError("the coarse curve does not span the period")


def fine_pairs(offsets, period):
    """The fine positions in pairs, first the one nearer the zero, whose small shift the second then
    lands on; the seconds nearest a quarter period, where a position is judged inside or outside,
    follow the firsts nearest the zero."""
    order = sorted(range(len(offsets)), key=lambda k: abs(offsets[k]))
    firsts, seconds = order[:len(order) // 2], order[len(order) // 2:]
    seconds.sort(key=lambda k: abs(abs(offsets[k]) - period / 4))
    return list(zip(firsts, seconds))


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

            # run without a pulse, injection on: the period, the first crossing after the start-up, and
            # the count without a pulse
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

            # find the restoring zero with a coarse set over the period, two pulses to a run
            groups = group_edges(first, period, COARSE, first)
            coarse = [p for run in pool.map(lambda a: pair_run(corner, f"div_coarse_{a[0]:02d}", vctl, a[1], period),
                                            enumerate(groups)) for p in run]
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
            # Each pair's second pulse lands where the first has moved the tank, so its edge moves by
            # the shift that the coarse curve gives at the first one's position
            table = [(p["t_s"], p["dphi_rad"]) for p in coarse]
            runs = []
            for a, b in fine_pairs(offsets, period):
                edge_a = first + period + (zero + offsets[a]) % period - t_pulse
                moved = -curve_at(table, zero + offsets[a], period) * period / (2 * math.pi)
                cycles = math.ceil((edge_a + SPACING - first) / period - 1e-6)
                edge_b = first + cycles * period + (zero + offsets[b]) % period - t_pulse + moved
                runs.append([edge_a, edge_b])
            points = [p for run in pool.map(lambda a: pair_run(corner, f"div_{a[0]:02d}", vctl, a[1], period),
                                            enumerate(runs)) for p in run]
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
