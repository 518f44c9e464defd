#!/usr/bin/env python3
# Injection PRC and hold range
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prc
import spicerun

BAND = 0
STEPS = 50
EDGE = prc.EDGE
# a start with no predicted lock point: the reference begins this soon after the kick
START = 2e-9
# periods of the first run, and of the longer run that a slowing walk gets
# Twelve periods suffice from the predicted lock point: at the slope of 0.21 found at ss a 5 ps start
# error shrinks to 0.3 ps. A run still slowing at its end is run again for LIMIT rather than judged.
PERIODS = 12
LIMIT = 36
# periods that a run with no predicted start may slip in while it pulls in
PULL_IN = 8
JUDGE = 4
DRIFT = 3e-12
# a run has stopped moving when its last JUDGE periods moved it by at most STILL a period
STILL = 0.2e-12
# the amplitude is read over one tank period this far clear of the switch's window
CLEAR = 10e-12
# first round either side of the PRC's prediction, as shares of it
BRACKET = (0.8, 1.1)
LOW_SHARE = 0.5
SMALLEST = 1e6
WORKERS = int(os.environ.get("INJ_WORKERS", "4"))


def lock_point(curve, delta, fref):
    """Pulse position after the tank's rising crossing where the PRC gives the advance that the
    detuning needs each reference period, on a falling stretch of the curve, nearest the restoring
    zero; the peak on that side when the curve never reaches it."""
    period = 1 / curve["f_osc"]
    need = 2 * math.pi * delta / fref
    table = curve["table"]
    aim = max((z for z in curve["zeros"] if z["restoring"]), key=lambda z: z["beta"], default=None)
    found = []
    for i, (t0, y0) in enumerate(table):
        t1, y1 = table[(i + 1) % len(table)]
        if i == len(table) - 1:
            t1 += period
        if abs(y1 - y0) > math.pi or not y0 >= need > y1:
            continue
        found.append((t0 + (y0 - need) * (t1 - t0) / (y0 - y1)) % period)
    if found and aim:
        return min(found, key=lambda t: abs((t - aim["t_s"] + period / 2) % period - period / 2)), True
    if found:
        return found[0], True
    peak = max(table, key=lambda p: p[1]) if need > 0 else min(table, key=lambda p: p[1])
    return peak[0], False


def trend(phases):
    """Mean step a period over the last JUDGE periods and over the JUDGE before them."""
    late = (phases[-1] - phases[-1 - JUDGE]) / JUDGE
    early = (phases[-1 - JUDGE] - phases[-1 - 2 * JUDGE]) / JUDGE
    return late, early


def lock_run(corner, vctl, ffree, delta, timing, lead, periods, name, params=None):
    """One run at a detuning with injection on. The first source edge is placed lead ahead of a rising
    crossing of the free tank (timing's crossings, from a free run of the same deck and step) after
    prc.SETTLE, or at START when lead is None. Returns the phase, count and amplitude of every
    reference period."""
    fref = (ffree + delta) / 32
    tank = 1 / ffree
    crossings = timing["crossings"]
    if lead is None:
        first = START + EDGE / 2
    else:
        first = next(c - lead for c in crossings if c - lead >= prc.SETTLE)
    mids = [first + k / fref for k in range(periods + 1)]
    tstop = mids[-1] + timing["open_s"] + CLEAR + 2 * tank
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (6.4e9 * timing["steps"])
    body = spicerun.deck("inj_top.sp") + "\n" + prc.reference(corner, [m - EDGE / 2 for m in mids], 1 / fref / 2) + f"""
vinj injs 0 {corner.vdd:.4g}
vsmp smps 0 0
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
meas tran node_min min v(xinj.sa)
meas tran node_min_b min v(xinj.sb)
wrdata {wave} v(ref) v(pp) v(pn) v(refs)
.endc
"""
    extra = {"band": BAND, "vctl": f"{vctl:.4g}"}
    extra.update(params(first, fref) if params else {})
    log = spicerun.run(corner, name, body, extra)

    # phase at each reference edge, unwrapped across the tank period
    tank_options = ("--vec", 1, "--minus", 2)
    since = ("--from", mids[0] - tank)
    listing = spicerun.measure("phase", wave, *tank_options, "--level", 0, "--ref", 0, "--ref-level",
                               corner.vdd / 2, "--each", *since)
    count = int(listing["ref_cycles"])
    if count < periods + 1:
        raise RuntimeError(f"run {name}: {count} reference edges with a tank crossing after them, "
                           f"{periods + 1} placed")
    edges = [listing[f"edge_{k}_s"] for k in range(periods + 1)]
    if not all(0 < e - m < 0.5 / fref for e, m in zip(edges, mids)):
        raise RuntimeError(f"run {name}: the receiver's rising edges do not follow the source's")
    phases = [listing[f"delay_0_s"]]
    for k in range(1, periods + 1):
        phase = listing[f"delay_{k}_s"]
        phases.append(phase + tank * round((phases[-1] - phase) / tank))

    # tank cycles a period, between boundaries half a tank period before the first period's crossing
    counted = spicerun.measure("count", wave, *tank_options, "--level", 0, "--ref", 0, "--ref-level",
                               corner.vdd / 2, "--shift", phases[0] - tank / 2, "--each",
                               *since, "--to", edges[-1] + tank)
    cycles = [int(counted[f"count_{k}"]) for k in range(periods)]

    # amplitude clear of the switch's window, after it and before it, against the source's edges
    around = {}
    for side, after in (("after", timing["open_s"] + CLEAR), ("before", timing["close_s"] - CLEAR - tank)):
        found = spicerun.measure("amp", wave, *tank_options, "--ref", 3, "--ref-level", corner.vdd / 2,
                                 "--after", after, "--span", tank, "--each")
        around[side] = [found[f"amp_{k}_v"] for k in range(int(found["ref_cycles"]))]
    if len(around["after"]) < periods + 1 or len(around["before"]) < periods + 1:
        raise RuntimeError(f"run {name}: amplitude windows for {len(around['after'])} and "
                           f"{len(around['before'])} of {periods + 1} edges")
    node_min = min(spicerun.measured(log, "node_min"), spicerun.measured(log, "node_min_b"))
    return {"phases": phases, "cycles": cycles, "after": around["after"], "before": around["before"],
            "node_min_v": node_min, "name": name}


def hold_run(corner, vctl, ffree, delta, timing, position=None, periods=PERIODS, limit=LIMIT, params=None, tag=""):
    """Runs at one detuning until the end state shows. Held means 32 tank cycles in every counted
    period and a run that has stopped moving with its last JUDGE phases within DRIFT. A walk that
    slows enough to stop within limit periods is run again from the same start for limit periods;
    a walk that does not, and a slip, are not held."""
    base = f"inj{tag}_{'p' if delta >= 0 else 'n'}{abs(delta) / 1e5:.0f}"
    lead = None if position is None else (timing["t_pulse_s"] - position) % (1 / ffree)
    skip = PULL_IN if lead is None else 0
    runs, verdict, held, length = [], None, False, periods
    while verdict is None:
        run = lock_run(corner, vctl, ffree, delta, timing, lead, length, f"{base}_{len(runs)}", params)
        runs.append(run)
        for k, phase in enumerate(run["phases"]):
            cycles = f", {run['cycles'][k]} cycles" if k < length else ""
            spicerun.say(f"{delta / 1e6:+.2f} MHz run {len(runs) - 1} period {k}: phase "
                         f"{phase * 1e12:.2f} ps, {run['after'][k]:.3f} V after the pulse and "
                         f"{run['before'][k]:.3f} V before it{cycles}{' (not counted)' if k < skip else ''}")
        phases = run["phases"]
        slips = [k for k in range(skip, length) if run["cycles"][k] != 32]
        spread = max(phases[-JUDGE:]) - min(phases[-JUDGE:])
        late, early = trend(phases)
        step = late
        if slips:
            first = slips[0]
            step = (phases[first] - phases[skip]) / (first - skip) if first > skip else phases[first + 1] - phases[first]
            verdict = (f"not held: {run['cycles'][first]} tank cycles in period {first}, the phase "
                       f"walking {step * 1e12:+.2f} ps a period up to it")
        elif abs(late) <= STILL:
            held = spread < DRIFT
            verdict = (f"{'held' if held else 'not held'}: stopped, the last {JUDGE} periods within "
                       f"{spread * 1e12:.2f} ps, moving {late * 1e12:+.2f} ps a period")
        elif length >= limit:
            verdict = f"not held: still moving {late * 1e12:+.2f} ps a period after {length} periods"
        elif abs(late) >= abs(early):
            verdict = (f"not held: walking {late * 1e12:+.2f} ps a period over the last {JUDGE} periods "
                       f"against {early * 1e12:+.2f} before them")
        else:
            # the walk slowing at the same rate until the limit
            left = abs(late) * (abs(late) / abs(early)) ** ((limit - length) / JUDGE)
            if left > STILL:
                verdict = (f"not held: walking {late * 1e12:+.2f} ps a period, slowing from "
                           f"{early * 1e12:+.2f}, which leaves {left * 1e12:.2f} ps a period at {limit} periods")
            else:
                spicerun.say(f"{delta / 1e6:+.2f} MHz: walking {late * 1e12:+.2f} ps a period after {length} "
                             f"periods, slowing from {early * 1e12:+.2f}; running {limit} periods from the same start")
                length = limit
    spicerun.say(f"{delta / 1e6:+.2f} MHz: {verdict}; phase {phases[-1] * 1e12:.1f} ps, "
                 f"{runs[-1]['after'][-1]:.3f} V after the last pulse, switch side down to "
                 f"{min(r['node_min_v'] for r in runs):.3f} V")
    return {"delta": delta, "locked": held, "verdict": verdict, "runs": runs, "periods": length,
            "step_s": step, "node_min_v": min(r["node_min_v"] for r in runs)}


def hold_search(corner, vctl, ffree, predicted, curve):
    """Largest held detuning of each sign in two rounds, bracketed from the PRC's prediction."""
    runs = []

    def batch(trials):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda t: held_at(corner, vctl, curve, t[0] * t[1]), trials))
        runs.extend(found)
        return found

    # round one: each sign below and above its prediction, or at the smallest step when the
    # PRC has no correction of that sign
    trials = [(sign, max(predicted[sign], SMALLEST / BRACKET[0]) * share) for sign in (1, -1) for share in BRACKET]
    first = batch(trials)
    brackets = {}
    for sign in (1, -1):
        low, high = [r for r, t in zip(first, trials) if t[0] == sign]
        if not low["locked"] and abs(low["delta"]) <= SMALLEST * 1.001:
            brackets[sign] = (0.0, 0.0)
        elif low["locked"] and high["locked"]:
            brackets[sign] = (abs(high["delta"]), None)
        elif low["locked"]:
            brackets[sign] = (abs(low["delta"]), abs(high["delta"]))
        else:
            brackets[sign] = (0.0, abs(low["delta"]))

    # round two: two points inside each open bracket, or below a failed one
    trials = []
    for sign, (low, high) in brackets.items():
        if high is None or high == 0.0:
            continue
        if low == 0.0:
            points = (LOW_SHARE * high, (1 + LOW_SHARE) / 2 * high)
        else:
            points = (low + (high - low) / 3, low + 2 * (high - low) / 3)
        trials += [(sign, p) for p in points]
    held = {sign: low for sign, (low, _) in brackets.items()}
    if trials:
        for result, (sign, size) in zip(batch(trials), trials):
            if result["locked"] and size > held[sign]:
                held[sign] = size
    return held, runs


def held_at(corner, vctl, curve, delta):
    """hold_run started at the lock point that the PRC predicts."""
    fref = (curve["f_osc"] + delta) / 32
    position, reached = lock_point(curve, delta, fref)
    spicerun.say(f"{delta / 1e6:+.2f} MHz: the PRC {'predicts the lock point' if reached else 'falls short; its peak is'} "
                 f"with the pulse {position * 1e12:.1f} ps after the rising crossing")
    return hold_run(corner, vctl, curve["f_osc"], delta, curve, position)


def main():
    corner = spicerun.Corner()
    vctl = corner.vdd / 2
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}, band {BAND}, "
                 f"vctl {vctl:g} V")
    try:
        curve = prc.measure(corner, BAND, vctl, positions=16, workers=WORKERS, steps=STEPS)
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        return 1
    ffree = curve["f_osc"]

    # PRC figures
    print(f"prc_zeros = {len(curve['zeros'])}", flush=True)
    print(f"sw_node_prc_min_v = {curve['node_min_v']:.6g}")
    print(f"sw_off_ua = {curve['off_current_a'] * 1e6:.6g}")
    print(f"sw_bias_v = {curve['vb_v']:.6g}")
    print(f"pulse_ps = {curve['width_s'] * 1e12:.6g}")
    print(f"amp_diff_v = {curve['amp_v']:.6g}")
    print(f"prc_t_pulse_ps = {curve['t_pulse_s'] * 1e12:.6g}")
    print(f"prc_peak_lo_rad = {curve['peak_lo_rad']:.6g}")
    print(f"prc_peak_hi_rad = {curve['peak_hi_rad']:.6g}", flush=True)
    print(f"conduction_ps = {curve['conduction_s'] * 1e12:.6g}")
    print(f"conduction_min_ps = {curve['conduction_min_s'] * 1e12:.6g}")
    print(f"conduction_max_ps = {curve['conduction_max_s'] * 1e12:.6g}", flush=True)
    if "beta" in curve:
        print(f"switch_on_ohm = {curve['switch_on_ohm']:.6g}")
        print(f"switch_mean_ohm = {curve['switch_mean_ohm']:.6g}")
        print(f"branch_on_ohm = {curve['branch_on_ohm']:.6g}")
        print(f"pulse_energy_pct = {curve['pulse_energy_pct']:.6g}")
        print(f"envelope_ring_pct = {curve['envelope_ring_pct']:.6g}")
        if curve["envelope_tau_s"]:
            print(f"envelope_tau_ns = {curve['envelope_tau_s'] * 1e9:.6g}")
        print(f"prc_ampm_rad = {curve['prc_ampm_rad']:.6g}", flush=True)
        print(f"prc_zero_ps = {curve['zero_s'] * 1e12:.6g}")
        print(f"prc_beta = {curve['beta']:.6g}")
        print(f"prc_t_smp_ps = {curve['t_smp_s'] * 1e12:.6g}")
        print(f"sampler_err_ps = {curve['sampler_err_s'] * 1e12:.6g}")
        print(f"prc_polarity_ok = {1 if curve['polarity_ok'] else 0}", flush=True)
        spicerun.say(f"the restoring zero sits at a {curve['polarity']} crossing of the tank; a late tank "
                     f"{'reads' if curve['polarity_ok'] else 'does not read'} late there, "
                     f"{'as' if curve['polarity_ok'] else 'against'} the fixed sampler convention")
    else:
        spicerun.say("no restoring zero, so the zero, beta, the sampler, pulse_energy_pct, envelope_ring_pct "
                     "and prc_ampm_rad are not measured")

    # a positive detuning leaves the tank behind, so the advancing peak holds it
    predicted = {1: max(curve["peak_lo_rad"], 0.0) * ffree / 32 / (2 * math.pi),
                 -1: max(curve["peak_hi_rad"], 0.0) * ffree / 32 / (2 * math.pi)}
    spicerun.say(f"free-running at {ffree / 1e9:.4f} GHz; the PRC's peaks predict {predicted[1] / 1e6:.1f} MHz "
                 f"above and {predicted[-1] / 1e6:.1f} MHz below")
    try:
        held, runs = hold_search(corner, vctl, ffree, predicted, curve)
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        return 1

    print(f"sw_node_min_v = {min([curve['node_min_v']] + [r['node_min_v'] for r in runs if r['locked']]):.6g}")
    print(f"hold_pos_mhz = {held[1] / 1e6:.6g}")
    print(f"hold_neg_mhz = {held[-1] / 1e6:.6g}")
    print(f"hold_mhz = {min(held.values()) / 1e6:.6g}")
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
