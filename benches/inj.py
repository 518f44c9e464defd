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
START = 2e-9
EDGE = 50e-12
PERIODS = 20
JUDGE = 4
DRIFT = 3e-12
# first round either side of the PRC's prediction, as shares of it
BRACKET = (0.8, 1.1)
LOW_SHARE = 0.5
SMALLEST = 1e6
WORKERS = int(os.environ.get("INJ_WORKERS", "4"))


def lock_run(corner, vctl, ffree, delta):
    """Run at a detuning with injection on and judge lock over the last reference periods."""
    fref = (ffree + delta) / 32
    tstop = START + PERIODS / fref
    name = f"inj_{'p' if delta >= 0 else 'n'}{abs(delta) / 1e5:.0f}"
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (ffree * STEPS)
    body = spicerun.deck("inj_top.sp") + f"""
vref refs 0 pulse(0 {corner.vdd:.4g} {START:.4g} {EDGE:.4g} {EDGE:.4g} {1 / fref / 2 - EDGE:.6g} {1 / fref:.6g})
vinj injs 0 {corner.vdd:.4g}
vsmp smps 0 0
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
meas tran node_min min v(xinj.sa)
meas tran node_min_b min v(xinj.sb)
wrdata {wave} v(ref) v(pp) v(pn)
.endc
"""
    log = spicerun.run(corner, name, body, {"band": BAND, "vctl": f"{vctl:.4g}"})
    judged = tstop - (JUDGE + 0.5) / fref
    common = ("--vec", 1, "--minus", 2, "--level", 0, "--ref", 0, "--ref-level", corner.vdd / 2)
    count = spicerun.measure("count", wave, *common, "--from", judged)
    phase = spicerun.measure("phase", wave, *common, "--last", JUDGE)
    locked = count["count_min"] == 32 and count["count_max"] == 32 and phase["phase_spread_s"] < DRIFT
    node_min = min(spicerun.measured(log, "node_min"), spicerun.measured(log, "node_min_b"))
    spicerun.say(f"{delta / 1e6:+.2f} MHz: {'locked' if locked else 'not locked'}, "
                 f"{count['count_min']:.0f} to {count['count_max']:.0f} cycles a period, "
                 f"phase {phase['phase_mean_s'] * 1e12:.1f} ps with {phase['phase_spread_s'] * 1e12:.2f} ps spread, "
                 f"switch side down to {node_min:.3f} V")
    return {"delta": delta, "locked": locked, "node_min_v": node_min}


def hold_search(corner, vctl, ffree, predicted):
    """Largest held detuning of each sign in two rounds, bracketed from the PRC's prediction."""
    runs = []

    def batch(trials):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda t: lock_run(corner, vctl, ffree, t[0] * t[1]), trials))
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
        held, runs = hold_search(corner, vctl, ffree, predicted)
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
