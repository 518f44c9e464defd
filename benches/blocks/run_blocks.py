#!/usr/bin/env python3
# Block benches of the output and divider path
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import spicerun

TANK = {"tt": (6.4e9, 1.0), "ss": (6.6e9, 0.8), "ff": (6.4e9, 1.0)}
SLOW_TANK = 6.0e9
GATE_TANK = 6.4e9
# The hold runs at ss use the top of the operating range, because at 6.6 GHz the retiming
# flops already lose their window at ss without any hold.
HOLD_TANK = {"tt": 6.4e9, "ss": 6.4e9, "ff": 6.4e9}
CHAIN_VECTORS = ["ip", "in", "cki", "ckq", "d1", "d4", "fb", "lclk", "gki", "gkq"]
HOLD_VECTORS = ["ref", "hold", "release", "fb", "lclk", "cki", "ckq"]


def measure(command, path, **options):
    # the measurement program, with its options given by keyword
    args = []
    for key, value in options.items():
        args += [f"--{key.replace('_', '-')}", f"{value:g}" if isinstance(value, float) else str(value)]
    return spicerun.measure(command, path, *args)


def deck(name, params):
    # fill the control section, where ngspice does not expand parameters
    body = spicerun.deck(name)
    for key, value in params.items():
        body = body.replace("{" + key + "}", f"{value:g}" if isinstance(value, float) else str(value))
    return body


def vec(name):
    return CHAIN_VECTORS.index(name)


def chain(corner, tank_hz, amplitude, tag):
    # divider path on a tank-like drive, gate opened once the clocks have settled
    ton, toff, stop = 10.05e-9, 18.13e-9, 26e-9
    step = 1 / tank_hz / 50
    params = {"ftank": tank_hz, "atank": amplitude, "ton": ton, "toff": toff, "tstep": f"{step:.4g}",
              "tstop": stop, "tmeas": 5e-9}
    spicerun.say(f"running the divider path at {tank_hz / 1e9:g} GHz, corner {corner.name}")
    log = spicerun.run(corner, f"chain_{tag}", deck("blocks/chain.sp", params), params)
    path = corner.workdir / "chain.txt"
    level = corner.vdd / 2
    figures = {}

    # supply power of each block
    for block in ("div", "cvt", "tspc", "ret", "gate"):
        figures[f"power_{block}_mw"] = -spicerun.measured(log, f"i_{block}") * corner.vdd * 1e3

    # division ratios and duty cycles
    cki = measure("freq", path, level=level, vec=vec("cki"), **{"from": 5e-9})
    figures["cki_ratio"] = tank_hz / cki["freq_hz"]
    fb = measure("count", path, level=level, ref=vec("fb"), vec=vec("cki"), **{"from": 5e-9})
    if fb["count_min"] != fb["count_max"]:
        raise RuntimeError(f"feedback period varies: {fb['count_min']:g} to {fb['count_max']:g} I cycles")
    figures["fb_ratio"] = 2 * fb["count_min"]
    logic = measure("count", path, level=level, ref=vec("lclk"), vec=vec("fb"), **{"from": 5e-9})
    figures["lclk_ratio"] = logic["count_min"] * figures["fb_ratio"]
    edge = measure("phase", path, level=level, ref=vec("fb"), vec=vec("cki"), **{"from": 5e-9})
    figures["fb_to_cki_spread_ps"] = edge["phase_spread_s"] * 1e12
    for name in ("cki", "ckq"):
        duty = measure("hilo", path, level=level, vec=vec(name), **{"from": 5e-9})
        figures[f"{name}_hilo_pct"] = duty["hilo_min_pct"]
    swing = measure("freq", path, level=0.0, vec=vec("ip"), minus=vec("in"), **{"from": 5e-9})
    figures["iq_ratio"] = tank_hz / swing["freq_hz"]

    # gated clocks: duty, runts and pulse counts
    for name in ("gki", "gkq"):
        gated = measure("hilo", path, level=level, vec=vec(name), **{"from": ton})
        figures[f"{name}_hilo_pct"] = gated["hilo_min_pct"]
        figures[f"{name}_runts"] = gated["runts"]
    counts = [measure("freq", path, level=level, vec=vec(name), **{"from": ton})["cycles"] for name in ("gki", "gkq")]
    figures["gate_pulse_difference"] = abs(counts[0] - counts[1])
    return {f"{key}_{tag}": value for key, value in figures.items()}


def buffer(corner, tank_hz, amplitude):
    # output buffer into the PHY load
    params = {"ftank": tank_hz, "atank": amplitude, "tstep": f"{1 / tank_hz / 50:.4g}", "tstop": 6e-9,
              "tmeas": 3e-9}
    spicerun.say(f"running the output buffer, corner {corner.name}")
    log = spicerun.run(corner, "cml_buf", deck("blocks/cml_buf.sp", params), params)
    return {"buf_power_mw": -spicerun.measured(log, "i_buf") * corner.vdd * 1e3,
            "buf_swing_vpp": spicerun.measured(log, "vod_max") - spicerun.measured(log, "vod_min")}


def gate(corner, tank_hz, amplitude):
    # open and close the gate at eight phases of the I clock, behind the real divider
    tck = 2 / tank_hz
    level = corner.vdd / 2
    worst = {"gate_hilo_pct": 100.0, "gate_runts": 0.0, "gate_pulse_difference": 0.0, "gate_order_errors": 0.0}
    for step in range(8):
        ton = 6e-9 + step * tck / 8
        toff = ton + 3e-9 + step * tck / 16
        params = {"ftank": tank_hz, "atank": amplitude, "ton": ton, "toff": toff,
                  "tstep": f"{1 / tank_hz / 50:.4g}", "tstop": toff + 1.5e-9, "tmeas": ton + 1e-9}
        spicerun.say(f"running the gate behind the divider, enable at phase {step} of 8, corner {corner.name}")
        spicerun.run(corner, f"gate_{step}", deck("blocks/chain.sp", params), params)
        path = corner.workdir / "chain.txt"
        shortest = 100.0
        runts = 0.0
        for name in ("gki", "gkq"):
            gated = measure("hilo", path, level=level, vec=vec(name), **{"from": ton})
            shortest = min(shortest, gated["hilo_min_pct"])
            runts += gated["runts"]
        worst["gate_hilo_pct"] = min(worst["gate_hilo_pct"], shortest)
        worst["gate_runts"] += runts

        # check that Q follows I by a quarter period and that both carry equal counts
        order = measure("phase", path, level=level, ref=vec("gki"), vec=vec("gkq"), **{"from": ton})
        if not 0 < order["phase_max_s"] < tck / 2:
            worst["gate_order_errors"] += 1
        counts = [measure("freq", path, level=level, vec=vec(name), **{"from": ton})["cycles"]
                  for name in ("gki", "gkq")]
        worst["gate_pulse_difference"] = max(worst["gate_pulse_difference"], abs(counts[0] - counts[1]))
        spicerun.say(f"phase {step}: shortest high or low time {shortest:.1f} percent, {runts:g} runts, "
                     f"I and Q pulse counts {counts[0] + 1:g} and {counts[1] + 1:g}, Q after I by "
                     f"{order['phase_min_s'] * 1e12:.0f} to {order['phase_max_s'] * 1e12:.0f} ps")
    return worst


def hold(corner, tank_hz, amplitude):
    # hold the feedback for four reference periods and release it, on I, on Q, and on I with
    # the reference half a first-stage period later
    tref = 32 / tank_hz
    level = corner.vdd / 2
    figures = {}
    runs = {}
    for tag, qsel, late in (("i", 0, 0.0), ("q", 1, 0.0), ("i_late", 0, 2 / tank_hz)):
        tref0 = 1e-9 + late
        thold = tref0 + 3.4 * tref
        trel = tref0 + 7.4 * tref
        release_edge = tref0 + 8 * tref
        stop = tref0 + 10.6 * tref
        params = {"ftank": tank_hz, "atank": amplitude, "fref": tank_hz / 32, "tref0": tref0,
                  "thold": thold, "trel": trel, "qsel": qsel, "tstep": f"{1 / tank_hz / 50:.4g}",
                  "tstop": stop}
        spicerun.say(f"running the divider chain with a hold, run {tag}, corner {corner.name}")
        spicerun.run(corner, f"hold_{tag}", deck("blocks/hold.sp", params) + "\n" + assembly(), params)
        path = corner.workdir / f"hold_{tag}.txt"
        (corner.workdir / "hold.txt").rename(path)
        runs[tag] = path

        # the hold follows a reference edge on both changes
        taken = measure("phase", path, level=level, ref=hold_vec("ref"), vec=hold_vec("hold"),
                        **{"from": thold, "to": thold + tref})
        freed = measure("phase", path, level=level, ref=hold_vec("ref"), vec=hold_vec("release"),
                        **{"from": trel, "to": trel + tref})
        figures[f"hold_set_delay_ps_{tag}"] = taken["phase_mean_s"] * 1e12
        figures[f"hold_release_delay_ps_{tag}"] = freed["phase_mean_s"] * 1e12

        # feedback periods lost to the hold, one edge a period after release, the logic clock throughout
        gap = measure("count", path, level=level, ref=hold_vec("fb"), vec=hold_vec("ref"),
                      **{"from": thold - tref, "to": stop})
        figures[f"fb_periods_held_{tag}"] = gap["count_max"] - 1
        after = measure("count", path, level=level, ref=hold_vec("ref"), vec=hold_vec("fb"),
                        **{"from": release_edge + 0.5 * tref, "to": stop})
        if after["count_min"] != 1 or after["count_max"] != 1:
            raise RuntimeError(f"{after['count_min']:g} to {after['count_max']:g} feedback edges a period after release")
        logic = measure("freq", path, level=level, vec=hold_vec("lclk"), **{"from": thold, "to": release_edge})
        figures[f"lclk_held_mhz_{tag}"] = logic["freq_hz"] / 1e6

        # feedback against the next reference edge, a lead read as negative
        phase = measure("phase", path, level=level, ref=hold_vec("ref"), vec=hold_vec("fb"),
                        **{"from": release_edge + 0.5 * tref, "to": stop})
        offset = phase["phase_mean_s"]
        figures[f"release_offset_ps_{tag}"] = (offset - tref if offset > tref / 2 else offset) * 1e12
        spicerun.say(f"run {tag}: hold taken {taken['phase_mean_s'] * 1e12:.0f} ps and released "
                     f"{freed['phase_mean_s'] * 1e12:.0f} ps after a reference edge, "
                     f"{gap['count_max'] - 1:g} feedback periods held, logic clock "
                     f"{logic['freq_hz'] / 1e6:.2f} MHz while held, feedback "
                     f"{figures[f'release_offset_ps_{tag}']:.0f} ps from the reference after release")

    # Q retiming against I, from the same release
    shift = measure("shift", runs["q"], level=level, vec=hold_vec("fb"), base=runs["i"],
                    **{"from": 1e-9 + 8.5 * tref})
    figures["qsel_shift_ps"] = shift["shift_mean_s"] * 1e12
    figures["qsel_shift_spread_ps"] = shift["shift_spread_s"] * 1e12
    figures["half_period_ps"] = 0.5e12 / tank_hz
    spicerun.say(f"qsel moves the feedback by {figures['qsel_shift_ps']:.1f} ps, half an oscillator period "
                 f"is {figures['half_period_ps']:.1f} ps")
    return figures


def hold_vec(name):
    return HOLD_VECTORS.index(name)


def assembly():
    # the divider chain as the top level includes it
    return (spicerun.ROOT / "benches" / "assembly" / "divider_chain.spice").read_text()


def main():
    corners = [a for a in sys.argv[1:] if a in TANK] or ["tt", "ss"]
    parts = [a for a in sys.argv[1:] if a not in TANK] or ["chain", "buffer", "gate", "hold"]
    figures = {}
    for name in corners:
        corner = spicerun.Corner(name)
        tank_hz, amplitude = TANK[name]
        results = {}
        if "chain" in parts:
            results.update(chain(corner, tank_hz, amplitude, "fast"))
            if name == "ss":
                results.update(chain(corner, SLOW_TANK, amplitude, "slow"))
        if "buffer" in parts:
            results.update(buffer(corner, tank_hz, amplitude))
        if "gate" in parts:
            results.update(gate(corner, GATE_TANK, amplitude))
        if "hold" in parts:
            results.update(hold(corner, HOLD_TANK[name], amplitude))
        figures.update({f"{key}_{name}": value for key, value in results.items()})
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"block benches failed: {error}", file=sys.stderr)
        sys.exit(1)
