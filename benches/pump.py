#!/usr/bin/python3
# Pump bench
import math
import sys

import numpy as np

import spicerun

KVCO = 600e6  # Hz/V, the largest oscillator gain in the design range
STOP_POINTS = (0.2, 0.45, 0.7, 0.95)
EDGE = 50e-12
SETTLE_CYCLES = 4
WALK_STEP = 20e-12
WALK_CYCLES = 14
OFFSET_STEP = 5e-12  # checked against 2 ps at tt: 0.015 fC apart


def table(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1]


def window(volts, current, mid):
    nominal = np.interp(mid, volts, current)
    inside = np.abs(current / nominal - 1) <= 0.10
    centre = int(np.argmin(np.abs(volts - mid)))
    if not inside[centre]:
        raise RuntimeError("current at mid-rail is outside its own window")
    low = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    high = centre
    while high < len(volts) - 1 and inside[high + 1]:
        high += 1
    return volts[low], volts[high], nominal


def static(corner):
    spicerun.say(f"static run at {corner.name}: currents, trim and leakage")
    log = spicerun.run(corner, "pump_dc", spicerun.deck("pump_dc.sp"))
    mid = corner.vdd / 2

    # find the compliance window and mid-rail currents
    volts, iup = table(corner.workdir / "pump_up.txt")
    _, idn = table(corner.workdir / "pump_dn.txt")
    idn = -idn
    up_lo, up_hi, up_mid = window(volts, iup, mid)
    dn_lo, dn_hi, dn_mid = window(volts, idn, mid)
    if up_mid <= 0 or dn_mid <= 0:
        raise RuntimeError("UP must source and DN must sink")

    # collect trim steps and leakage from the log
    trim = {0: [None] * 16, 1: [None] * 16}
    leak = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["trim"]:
            trim[int(float(words[1]))][int(float(words[2]))] = float(words[3])
        elif words[:1] == ["leak"]:
            leak.append(float(words[4]))
    if any(v is None for v in trim[0] + trim[1]) or len(leak) != 12:
        raise RuntimeError("trim or leakage points missing from the log")
    source = np.array(trim[0]) - trim[0][0]
    sink = np.array(trim[1]) - trim[1][0]
    if source[15] <= 0 or sink[15] >= 0:
        raise RuntimeError("trim current does not follow pol")
    steps = np.diff(source)
    lsb = source[15] / 15

    return {
        "comp_lo_v": max(up_lo, dn_lo),
        "comp_hi_v": min(up_hi, dn_hi),
        "iup_ua": up_mid * 1e6,
        "idn_ua": dn_mid * 1e6,
        "mismatch_pct": abs(up_mid - dn_mid) / ((up_mid + dn_mid) / 2) * 100,
        "trim_lsb_na": lsb * 1e9,
        "trim_range_na": source[15] * 1e9,
        "trim_dnl_lsb": float(np.max(np.abs(steps - lsb)) / lsb),
        "leak_na": max(abs(v) for v in leak) * 1e9,
        "_iup": up_mid,
        "_idn": dn_mid,
        "_ioff": source[15],
    }


def reference(start, period, stop, end):
    points = []
    edge = start
    while edge < min(stop, end):
        points += [edge, 0.0, edge + EDGE, 1.0]
        fall = edge + period / 2
        if fall < stop:
            points += [fall, 1.0, fall + EDGE, 0.0]
        edge += period
    return points


def transient(corner, name, ref_points, params, end, step, fourier=""):
    pairs = ref_points
    text = " ".join(f"{pairs[i]:.6g} {pairs[i + 1] * corner.vdd:.6g}" for i in range(0, len(pairs), 2))
    body = (spicerun.deck("pump_tran.sp")
            .replace("REFPOINTS", "0 0 " + text)
            .replace("TSTEP", f"{step:.6g}")
            .replace("TEND", f"{end:.6g}")
            .replace("OUTFILE", f"{name}.txt")
            .replace("FOURIER", fourier))
    log = spicerun.run(corner, name, body, params)
    data = np.loadtxt(corner.workdir / f"{name}.txt")
    return log, data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def stops(corner, code_bits):
    period = 1 / corner.fref
    start = 2.5e-9
    worst = 0.0
    for point in STOP_POINTS:
        last = start + 6 * period
        stop = last + point * period
        end = stop + 20 * period
        spicerun.say(f"reference stopped {point:.2f} of a cycle after an edge")
        params = dict(code_bits, tfb=f"{start:.6g}", tedge=f"{EDGE:g}")
        _, time, vctl, miss, lock = transient(corner, f"pump_stop{int(point * 100)}",
                                              reference(start, period, stop, end),
                                              params, end, period / 100)
        before = np.interp(last - 0.1 * period, time, vctl)
        if np.interp(last - 0.1 * period, time, lock) < corner.vdd / 2:
            raise RuntimeError("lock was low before the stop")
        if miss[-1] < corner.vdd / 2:
            raise RuntimeError("miss did not set after the stop")
        change = vctl[-1] - before
        spicerun.say(f"V_Ctrl moved {change * 1e3:.2f} mV")
        worst = max(worst, abs(change))
    return worst * 1e3


def spur(corner, figures):
    period = 1 / corner.fref
    start = 2.5e-9
    cycles = 40
    end = start + cycles * period + 0.3 * period

    # Lead the feedback by the offset that cancels the full trim current.
    lead = period * figures["_ioff"] / figures["_idn"]
    spicerun.say(f"locked run with full trim, feedback leading by {lead * 1e12:.1f} ps")
    fourier = (f"meas tran va find v(vctl) at={end:.6g}\n"
               f"meas tran vb find v(vctl) at={end - period:.6g}\n"
               f"let vd = v(vctl) - (va - vb) / {period:.6g} * time\n"
               f"fourier {corner.fref:.6g} vd")
    params = dict(b0=1, b1=1, b2=1, b3=1, tfb=f"{start - lead:.6g}", tedge=f"{EDGE:g}")
    log, *_ = transient(corner, "pump_spur", reference(start, period, end, end), params,
                        end, period / 200, fourier)

    # read the first harmonic from the Fourier table
    lines = log.splitlines()
    head = next(i for i, l in enumerate(lines) if l.strip().lower().startswith("harmonic"))
    row = next(l.split() for l in lines[head + 1:] if l.split()[:1] == ["1"])
    ripple = float(row[2])
    if not ripple > 0:
        raise RuntimeError("no ripple found at the reference frequency")
    spicerun.say(f"ripple at the reference frequency {ripple * 1e6:.1f} uV")

    # Narrow-band FM: each sideband is beta / 2 of the carrier.
    beta = KVCO * ripple / corner.fref
    return 20 * math.log10(beta / 2)


def crossings(time, wave, level, start, stop):
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside] - level
    index = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    return [t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in index]


def walk(corner, sign, pol=0, vctl=None, cycles=WALK_CYCLES):
    """Net charge and lock flag a cycle, feedback edges first on the reference edges, then
    moving by WALK_STEP a cycle (sign +1 late, -1 early), V_Ctrl held by a source."""
    period = 1 / corner.fref
    start = 2.5e-9
    hold = corner.vdd / 2 if vctl is None else vctl
    total = SETTLE_CYCLES + cycles
    offsets = [0.0] * SETTLE_CYCLES + [sign * WALK_STEP * (k + 1) for k in range(cycles)]

    # write the feedback edges
    points = [0.0, 0.0]
    for k, offset in enumerate(offsets + [offsets[-1]]):
        edge = start + k * period + offset
        points += [edge, 0.0, edge + EDGE, corner.vdd, edge + period / 2, corner.vdd,
                   edge + period / 2 + EDGE, 0.0]
    end = start + total * period
    name = f"pump_walk_{'late' if sign > 0 else 'early'}_pol{pol}_{hold * 1e3:.0f}mv"
    body = (spicerun.deck("pump_offset.sp")
            .replace("FBPOINTS", " ".join(f"{v:.6g}" for v in points))
            .replace("TSTEP", f"{OFFSET_STEP:.6g}")
            .replace("TEND", f"{end:.6g}")
            .replace("OUTFILE", f"{name}.txt"))
    params = dict(pol=pol, vhold=f"{hold:.6g}", tstart=f"{start:.6g}", tedge=f"{EDGE:g}")
    spicerun.run(corner, name, body, params)
    data = np.loadtxt(corner.workdir / f"{name}.txt")
    time, up, dn, lock, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]

    # integrate each cycle and read the flag before the next edge
    charge, flag = [], []
    for k in range(total):
        lo = start + k * period - 0.5e-9
        hi = lo + period
        inside = (time >= lo) & (time <= hi)
        charge.append(float(np.trapezoid(current[inside], time[inside])))
        flag.append(float(np.interp(hi, time, lock)) > corner.vdd / 2)

    # take the reset pulse from the last cycle with coincident edges
    lo = start + (SETTLE_CYCLES - 1) * period - 0.5e-9
    widths = []
    for wave in (up, dn):
        edges = crossings(time, wave, corner.vdd / 2, lo, lo + period)
        if len(edges) != 2:
            raise RuntimeError(f"{len(edges)} crossings of an output pulse in one cycle")
        widths.append(edges[1] - edges[0])
    return {"offset": np.array(offsets), "charge": np.array(charge), "lock": flag, "widths": widths}


def coincident(corner, run):
    """Net charge a cycle with coincident edges, checked for settling."""
    first, last = run["charge"][SETTLE_CYCLES - 2:SETTLE_CYCLES]
    if abs(last - first) > 0.2e-15:
        raise RuntimeError(f"coincident charge not settled: {first * 1e15:.3f} then {last * 1e15:.3f} fC")
    return last


def lock_edge(run):
    """Largest offset at which the lock flag stays high, half a step before it drops."""
    flags = run["lock"][SETTLE_CYCLES - 1:]
    offsets = np.abs(run["offset"][SETTLE_CYCLES - 1:])
    if not flags[0]:
        raise RuntimeError("lock is low with coincident edges")
    drop = next((k for k, high in enumerate(flags) if not high), None)
    if drop is None:
        raise RuntimeError(f"lock stays high up to {offsets[-1] * 1e12:.0f} ps")
    if not all(not high for high in flags[drop:]):
        raise RuntimeError("lock rises again beyond its window")
    return offsets[drop] - WALK_STEP / 2


def gain(run, icp):
    """Charge a cycle gained over the first step against the pump current, 1 without a dead zone."""
    charge = run["charge"][SETTLE_CYCLES:SETTLE_CYCLES + 1] - run["charge"][SETTLE_CYCLES - 1]
    return float(charge[0] / (run["offset"][SETTLE_CYCLES] * icp))


def characterise(corner, vctl=None, pol=0):
    """Pump and detector figures for the loop model, in SI units, and the pump's charge gain over
    the first 20 ps either side of coincident edges (pfd_gain), which the model does not hold."""
    figures = static(corner)
    late = walk(corner, +1, pol, vctl)
    early = walk(corner, -1, pol, vctl)
    icp = (figures["_iup"] + figures["_idn"]) / 2
    return {
        "icp": icp,
        "qoff": coincident(corner, late),
        "trim_lsb": figures["_ioff"] / 15,
        "pfd_reset": float(np.mean(late["widths"])),
        "lock_window": min(lock_edge(late), lock_edge(early)),
        # pol = 1 turns the pump around, so a late feedback then draws charge
        "pfd_gain": (-1 if pol else 1) * (gain(late, icp) + gain(early, icp)) / 2,
    }


def offsets(corner, figures):
    spicerun.say("feedback walking late from coincident edges, V_Ctrl held at mid-rail")
    late = walk(corner, +1)
    spicerun.say("feedback walking early from coincident edges")
    early = walk(corner, -1)
    icp = (figures["_iup"] + figures["_idn"]) / 2
    result = {
        "coincident_fc": coincident(corner, late) * 1e15,
        "pfd_reset_ps": float(np.mean(late["widths"])) * 1e12,
        "lock_late_ps": lock_edge(late) * 1e12,
        "lock_early_ps": lock_edge(early) * 1e12,
        "pfd_gain": min(gain(late, icp), gain(early, icp)),
    }
    spicerun.say(f"coincident charge {result['coincident_fc']:.3f} fC, reset {result['pfd_reset_ps']:.0f} ps, "
                 f"UP and DN {late['widths'][0] * 1e12:.0f} and {late['widths'][1] * 1e12:.0f} ps")

    # repeat with pol high and at two other V_Ctrl levels
    spicerun.say("coincident edges with pol high")
    result["coincident_pol1_fc"] = coincident(corner, walk(corner, +1, pol=1, cycles=0)) * 1e15
    level = {}
    for shift in (-0.25, 0.25):
        hold = corner.vdd / 2 + shift
        spicerun.say(f"coincident edges with V_Ctrl held at {hold:.2f} V")
        level[shift] = coincident(corner, walk(corner, +1, vctl=hold, cycles=0))
    result["coincident_slope_fc_per_v"] = (level[0.25] - level[-0.25]) / 0.5 * 1e15
    return result


def main():
    corner = spicerun.Corner()
    spicerun.say(f"corner {corner.name}, VDD {corner.vdd:g} V, {corner.temp:g} C, fref {corner.fref:g} Hz")
    figures = static(corner)
    figures["stop_dv_mv"] = stops(corner, dict(b0=0, b1=0, b2=0, b3=0))
    figures["spur_dbc"] = spur(corner, figures)
    figures.update(offsets(corner, figures))
    for key, value in figures.items():
        if not key.startswith("_"):
            print(f"{key} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
        spicerun.report_cpu()
    except Exception as error:
        spicerun.say(f"failed: {error}")
        sys.exit(1)
