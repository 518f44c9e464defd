#!/usr/bin/env python3
# Injection hold range
import concurrent.futures
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun

BAND = 0
STEPS = 50
START = 2e-9
FREE_RUN = (6e-9, 12e-9)
PERIODS = 20
JUDGE = 4
DRIFT = 3e-12
BETA_DETUNE = 5e6
STEP = 4e6
RESOLUTION = 1e6
LIMIT = 60e6


def loads(corner):
    """The I clock's converter and the output buffer into the PHY load."""
    netlist = corner.netlist.read_text().lower()
    missing = [c for c in ("cml2cmos", "cml_buf") if f".subckt {c} " not in netlist]
    if missing:
        raise SystemExit(f"inj bench: the netlist lacks the load cells {', '.join(missing)}")
    return ("xconv dip din ip vdd 0 cml2cmos\n"
            "xbuf pp pn bop bon ib_buf vdd 0 cml_buf\n"
            "xphyp bop 0 cap_cmim w=8.2u l=8.2u\nxphyn bon 0 cap_cmim w=8.2u l=8.2u\n")


def transient(corner, name, fref, inj, tstop, fosc):
    """One run of the bench; returns the log and the waveform file (ref, pp, pn)."""
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (fosc * STEPS)
    half = corner.vdd / 2
    last = tstop - 1.5 / fref
    body = spicerun.deck("inj_top.sp") + "\n" + loads(corner) + f"""
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
wrdata {wave} v(ref) v(pp) v(pn)
"""
    if inj:
        body += f"""meas tran pulse_w trig v(xinj.g) val={half:.4g} rise=1 td={last:.4g} targ v(xinj.g) val={half:.4g} fall=1 td={last:.4g}
meas tran pulse_d trig v(ref) val={half:.4g} rise=1 td={last:.4g} targ v(xinj.g) val={half:.4g} rise=1 td={last:.4g}
meas tran pulse_top max v(xinj.g) from={last:.4g}
"""
    body += ".endc\n"
    params = {"fref": f"{fref:.9g}", "band": BAND, "vctl": f"{corner.vdd / 2:.4g}", "inj": inj, "tr0": START}
    return spicerun.run(corner, name, body, params), wave


def free_running(corner):
    """Free-running frequency with injection off."""
    log, wave = transient(corner, "inj_free", 200e6, 0, FREE_RUN[1], 6.4e9)
    figures = spicerun.measure("freq", wave, "--vec", 1, "--minus", 2, "--level", 0, "--from", FREE_RUN[0])
    return figures["freq_hz"]


def lock_run(corner, ffree, delta):
    """Run at a detuning and judge lock over the last reference periods."""
    fref = (ffree + delta) / 32
    tstop = START + PERIODS / fref
    name = f"inj_{'p' if delta >= 0 else 'n'}{abs(delta) / 1e5:.0f}"
    log, wave = transient(corner, name, fref, 1, tstop, ffree)
    judged = tstop - (JUDGE + 0.5) / fref
    common = ("--vec", 1, "--minus", 2, "--level", 0, "--ref", 0, "--ref-level", corner.vdd / 2)
    count = spicerun.measure("count", wave, *common, "--from", judged)
    phase = spicerun.measure("phase", wave, *common, "--last", JUDGE)
    locked = count["count_min"] == 32 and count["count_max"] == 32 and phase["phase_spread_s"] < DRIFT
    result = {"delta": delta, "fref": fref, "locked": locked, "phase": phase["phase_mean_s"],
              "spread": phase["phase_spread_s"], "counts": (count["count_min"], count["count_max"]),
              "pulse_w": spicerun.measured(log, "pulse_w"), "pulse_d": spicerun.measured(log, "pulse_d"),
              "pulse_top": spicerun.measured(log, "pulse_top")}
    spicerun.say(f"{delta / 1e6:+.1f} MHz: {'locked' if locked else 'not locked'}, "
                 f"{result['counts'][0]:.0f} to {result['counts'][1]:.0f} cycles a period, "
                 f"phase {result['phase'] * 1e12:.1f} ps with {result['spread'] * 1e12:.2f} ps spread")
    return result


def beta_from(low, high, ffree):
    """Share of phase error removed by one pulse, from the locked phase at two detunings."""
    period = 1 / ffree
    # a higher reference leaves the oscillator behind, so its crossing comes later
    shift = high["phase"] - low["phase"]
    if shift > period / 2:
        shift -= period
    elif shift < -period / 2:
        shift += period
    if shift <= 0:
        raise RuntimeError(f"locked phase moves the wrong way with detuning ({shift * 1e12:.2f} ps)")
    # correct for the crossing measured ahead of the pulse centre
    lead = sum(r["pulse_d"] + r["pulse_w"] / 2 - r["phase"] for r in (low, high)) / 2
    tref = 2 / (low["fref"] + high["fref"])
    return tref / (ffree * shift / (high["delta"] - low["delta"]) + lead)


def hold(corner, ffree, sign, guess, low, high):
    """Largest held detuning of one sign to RESOLUTION, given a held low and a failed high (or None)."""
    trial = max(guess, low + STEP) if high is None else (low + high) / 2
    while high is None or high - low > RESOLUTION:
        if lock_run(corner, ffree, sign * trial)["locked"]:
            low = trial
        else:
            high = trial
        if high is None:
            if low >= LIMIT:
                break
            trial = low + STEP
        else:
            trial = (low + high) / 2
    return low


def main():
    corner = spicerun.Corner()
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}, band {BAND}, "
                 f"vctl {corner.vdd / 2:g} V")
    try:
        ffree = free_running(corner)
        spicerun.say(f"free-running at {ffree / 1e9:.4f} GHz with injection off")

        # lock at zero detuning and either side, the three runs at once; each sign's bisection
        # then runs on one of two threads
        with concurrent.futures.ThreadPoolExecutor(3) as pool:
            zero, plus, minus = pool.map(lambda d: lock_run(corner, ffree, d), (0.0, BETA_DETUNE, -BETA_DETUNE))
        width = sum(r["pulse_w"] for r in (zero, plus, minus)) / 3
        spicerun.say(f"gate pulse {width * 1e12:.1f} ps wide at half swing, peak {zero['pulse_top']:.3f} V")
        print(f"pulse_ps = {width * 1e12:.6g}", flush=True)
        if not zero["locked"]:
            raise RuntimeError("no lock at zero detuning, so neither the hold range nor beta can be measured")
        pair = (minus if minus["locked"] else zero, plus if plus["locked"] else zero)
        if pair[0] is pair[1]:
            raise RuntimeError(f"no lock at +-{BETA_DETUNE / 1e6:g} MHz, so beta cannot be measured")
        beta = beta_from(*pair, ffree)
        spicerun.say(f"beta {beta:.3f} from the locked phase at {pair[0]['delta'] / 1e6:+g} "
                     f"and {pair[1]['delta'] / 1e6:+g} MHz")

        # bisect each sign from the sinusoidal law's prediction
        guess = round(beta * ffree / 32 / (2 * math.pi) / RESOLUTION) * RESOLUTION
        spicerun.say(f"the sinusoidal law predicts {guess / 1e6:.0f} MHz of hold range")
        bounds = {1: (BETA_DETUNE, None) if plus["locked"] else (0.0, BETA_DETUNE),
                  -1: (BETA_DETUNE, None) if minus["locked"] else (0.0, BETA_DETUNE)}
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            held = dict(zip((1, -1), pool.map(lambda s: hold(corner, ffree, s, guess, *bounds[s]), (1, -1))))
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        return 1

    print(f"hold_mhz = {min(held.values()) / 1e6:.6g}")
    print(f"hold_pos_mhz = {held[1] / 1e6:.6g}")
    print(f"hold_neg_mhz = {held[-1] / 1e6:.6g}")
    print(f"beta = {beta:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
