# Phase response of the tank to one injection pulse
import concurrent.futures
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun

STEPS = 80
EDGE = 50e-12
REF_FALL = 1.5e-9
SETTLE = 7e-9
AFTER = 5.1e-9
JUDGE = (4.0e-9, 5.0e-9)
# the phase is read over one tank period centred this long after the pulse start
READ = 4.8e-9
EARLY_READ = 0.2e-9
# the envelope ring is judged from this long after the pulse start to the next reference edge
RING_FROM = 1e-9
SETTLED_PERIODS = 16
PULSE_GUESS = 0.45e-9
# Positions go two to a run, 6.5 ns apart: each pulse's phase is read against a lattice through
# the tank's own crossings in the 0.95 ns before its reference edge, extended at the free run's
# period. That window opens 5.05 ns after the previous pulse started, past its read and judge
# windows, when the envelope has recovered (within 0.5 % of its settled value 1.5 ns after a
# pulse at the zero, extracted core at ss). One run a position spent 7 ns of start-up on each.
# The second pulse lands where the first has moved the tank, up to a peak's 0.5 rad (12 ps) from
# its aim; with four to a run the shifts added up to 13 ps and left the curve's peaks unsampled
# (tt, 200 MHz: 0.21 rad read against 0.28 rad one pulse a run).
GROUP = 2
SPACING = 6.5e-9
ANCHOR = (1.0e-9, 0.05e-9)
# a group's run ends this long after its last reference edge, as a one-pulse run does
GROUP_TAIL = 6.0e-9
# the sampler's sweeps, after two reference cycles unread: nine reads 9 ps apart about the zero,
# then nine 2 ps apart about the flip that the first found
SAMPLER_COARSE = [k * 9e-12 for k in range(-4, 5)]
SAMPLER_FINE = [k * 2e-12 for k in range(-4, 5)]
SAMPLER_LEAD = 2
LOAD_CELLS = ("ref_rx", "inj_pulse", "vco_core", "tail_ref", "windings", "div2_cml", "cml2cmos", "cml_buf", "bias")
SWITCH = "@n.xinj.xsw.nsg13_lv_nmos[ids]"
THRESHOLD = "@n.xinj.xsw.nsg13_lv_nmos[vth]"
CONDUCTANCE = "@n.xinj.xsw.nsg13_lv_nmos[gds]"
COUPLERS = ("@c.xinj.xcca.c1[capacitance]", "@c.xinj.xccb.c1[capacitance]")


def check_cells(corner):
    """Refuse a netlist without the oscillator's real loads."""
    spicerun.require_cells(corner, LOAD_CELLS)


def reference(corner, rising, width=0.4e-9):
    """PWL reference source: high from the start, low at REF_FALL, then high for width from each rising time."""
    high = corner.vdd
    points = [(0, high), (REF_FALL, high), (REF_FALL + EDGE, 0)]
    for time in rising:
        points += [(time, 0), (time + EDGE, high), (time + width, high), (time + width + EDGE, 0)]
    return "vref refs 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def transient(corner, name, band, vctl, rising, inj, smp, tstop, measures, saves="", steps=STEPS, width=0.4e-9):
    """One run of inj_top.sp; returns the log and the waveform file (pp, pn)."""
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (6.4e9 * steps)
    body = spicerun.deck("inj_top.sp") + "\n" + reference(corner, rising, width) + f"""
vinj injs 0 {inj * corner.vdd:.4g}
vsmp smps 0 {smp * corner.vdd:.4g}
.control
set num_threads=1
{saves}
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
let vd = v(pp) - v(pn)
{measures}
wrdata {wave} v(pp) v(pn) vd
.endc
"""
    return spicerun.run(corner, name, body, {"band": band, "vctl": f"{vctl:.4g}"}), wave


def secant(target, vdd, point, guesses, band, pool):
    """V_Ctrl where point(vctl) gives target, by secant from the guesses; runs one step."""
    points = list(pool.map(point, [share * vdd for share in guesses]))

    # step the secant twice, running only the first step
    for run_it in (True, False):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise RuntimeError(f"the frequency does not move between {v0:.4f} and {v1:.4f} V")
        vctl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not 0 < vctl < vdd:
            raise RuntimeError(f"32 f_ref ({target / 1e9:.4f} GHz) lies outside band {band} "
                               f"(secant gives {vctl:.3f} V)")
        if run_it:
            points.append(point(vctl))
            points.sort(key=lambda p: abs(p[1] - target), reverse=True)
    return vctl


def rising(wave):
    """The tank's rising differential crossings in a run's waveform file."""
    listing = spicerun.measure("phase", wave, "--vec", 2, "--level", 0, "--ref", 2, "--each")
    return sorted(v for k, v in listing.items() if k.startswith("edge_"))


def free_run(corner, band, vctl, tstop, steps=STEPS):
    """The run without a pulse: frequency, a rising crossing after SETTLE, switch-side minimum, off current."""
    half = corner.vdd / 2
    measures = f"""meas tran t_cross when vd=0 rise=1 from={SETTLE:.4g}
meas tran node_min min v(xinj.sa) from={SETTLE:.4g}
meas tran node_min_b min v(xinj.sb) from={SETTLE:.4g}
let ioff = abs({SWITCH})
meas tran off_current max ioff from={SETTLE:.4g}
meas tran vb_mean avg v(xinj.vb) from={SETTLE:.4g}
meas tran vd_max max vd from={SETTLE:.4g}
meas tran vd_min min vd from={SETTLE:.4g}
let vth = {THRESHOLD}
meas tran vth_mean avg vth from={SETTLE:.4g}
"""
    # settle the amplitude over windows a little longer than the slowest tank period
    period_guess = 1 / 6.1e9
    for k in range(SETTLED_PERIODS):
        low, high = SETTLE + k * period_guess, SETTLE + (k + 1) * period_guess
        measures += (f"meas tran settled_hi_{k} max vd from={low:.6g} to={high:.6g}\n"
                     f"meas tran settled_lo_{k} min vd from={low:.6g} to={high:.6g}\n")
    log, wave = transient(corner, "prc_free", band, vctl, [], 1, 0, tstop, measures,
                          f"save all {SWITCH} {THRESHOLD}", steps)
    settled = [(spicerun.measured(log, f"settled_hi_{k}") - spicerun.measured(log, f"settled_lo_{k}")) / 2
               for k in range(SETTLED_PERIODS)]
    freq = spicerun.measure("freq", wave, "--vec", 0, "--minus", 1, "--level", 0,
                            "--from", SETTLE - 1.5e-9)["freq_hz"]
    return {"wave": wave, "f_osc": freq, "t_cross": spicerun.measured(log, "t_cross"), "crossings": rising(wave),
            "node_min_v": min(spicerun.measured(log, "node_min"), spicerun.measured(log, "node_min_b")),
            "off_current_a": spicerun.measured(log, "off_current"), "vb_v": spicerun.measured(log, "vb_mean"),
            "amp_v": (spicerun.measured(log, "vd_max") - spicerun.measured(log, "vd_min")) / 2,
            "settled_v": sum(settled) / len(settled), "vth_v": spicerun.measured(log, "vth_mean")}


def pulse_run(corner, band, vctl, name, edge, period, base, tstop, vth, steps=STEPS, extra="", saves=""):
    """One pulse from the reference edge at edge; returns the point of the curve with the run's log
    and waveform file. The switch conducts while its gate is above vb by more than vth, its own
    threshold in the free run (off, source swinging about vb)."""
    half = corner.vdd / 2
    measures = f"""let overdrive = v(xinj.g) - v(xinj.vb) - {vth:.6g}
meas tran t_on when overdrive=0 rise=1 from={edge:.6g}
meas tran t_off when overdrive=0 fall=1 from={edge:.6g}
meas tran t_gate when v(xinj.g)={half:.4g} rise=1 from={edge:.6g}
meas tran t_gate_fall when v(xinj.g)={half:.4g} fall=1 from={edge:.6g}
meas tran gate_top max v(xinj.g) from={edge:.6g}
meas tran t_before when vd=0 rise=1 from={edge + PULSE_GUESS - 1.5 * period:.6g}
meas tran node_min min v(xinj.sa) from={edge:.6g}
meas tran node_min_b min v(xinj.sb) from={edge:.6g}
{extra}"""
    log, wave = transient(corner, name, band, vctl, [edge], 1, 0, tstop, measures, saves, steps=steps)
    start = spicerun.measured(log, "t_gate")
    common = ("--vec", 0, "--minus", 1, "--level", 0, "--base", base)
    whole = spicerun.measure("shift", wave, *common, "--from", start + READ - period / 2,
                             "--to", start + READ + period / 2)
    middle = (JUDGE[0] + JUDGE[1]) / 2
    early = spicerun.measure("shift", wave, *common, "--from", start + JUDGE[0], "--to", start + middle)
    late = spicerun.measure("shift", wave, *common, "--from", start + middle, "--to", start + JUDGE[1])
    position = (start - spicerun.measured(log, "t_before")) % period
    # an earlier crossing is an advance
    dphi = -2 * math.pi * whole["shift_mean_s"] / period
    on, off = spicerun.measured(log, "t_on"), spicerun.measured(log, "t_off")
    if not edge < on < off < start + 2 * period:
        raise RuntimeError(f"run {name}: the switch's gate crosses vb + vth at {on * 1e9:.4f} and "
                           f"{off * 1e9:.4f} ns, not once within the pulse")
    return {"t_s": position, "dphi_rad": dphi, "start": start, "t_pulse_s": start - (edge + EDGE / 2),
            "edge": edge, "conduction_s": off - on, "off_s": off - edge, "wave": wave, "log": log,
            "width_s": spicerun.measured(log, "t_gate_fall") - start,
            "gate_top_v": spicerun.measured(log, "gate_top"),
            "drift_rad": -2 * math.pi * (late["shift_mean_s"] - early["shift_mean_s"]) / period,
            "node_min_v": min(spicerun.measured(log, "node_min"), spicerun.measured(log, "node_min_b"))}


def group_run(corner, band, vctl, name, edges, period, vth, steps=STEPS):
    """Pulses from the reference edges given, SPACING apart, in one run; returns a point of the curve
    for each, as pulse_run does. Each pulse's phase is read against a lattice through the run's own
    crossings before its edge, so that the earlier pulses' shifts do not count. The switch conducts
    while its gate is above vb by more than vth, its own threshold in the free run."""
    half = corner.vdd / 2
    if any(b - a < SPACING * 0.99 for a, b in zip(edges, edges[1:])):
        raise RuntimeError(f"run {name}: reference edges closer than {SPACING * 1e9:.1f} ns")
    tstop = edges[-1] + GROUP_TAIL
    lines = ["let overdrive = v(xinj.g) - v(xinj.vb) - " + f"{vth:.6g}"]
    for j, edge in enumerate(edges):
        until = edges[j + 1] if j + 1 < len(edges) else tstop
        lines += [f"meas tran t_on_{j} when overdrive=0 rise=1 from={edge:.6g}",
                  f"meas tran t_off_{j} when overdrive=0 fall=1 from={edge:.6g}",
                  f"meas tran t_gate_{j} when v(xinj.g)={half:.4g} rise=1 from={edge:.6g}",
                  f"meas tran t_gate_fall_{j} when v(xinj.g)={half:.4g} fall=1 from={edge:.6g}",
                  f"meas tran gate_top_{j} max v(xinj.g) from={edge:.6g} to={until:.6g}",
                  f"meas tran t_before_{j} when vd=0 rise=1 from={edge + PULSE_GUESS - 1.5 * period:.6g}",
                  f"meas tran node_min_{j} min v(xinj.sa) from={edge:.6g} to={until:.6g}",
                  f"meas tran node_min_b_{j} min v(xinj.sb) from={edge:.6g} to={until:.6g}"]
    log, wave = transient(corner, name, band, vctl, edges, 1, 0, tstop, "\n".join(lines), steps=steps)
    points = []
    for j, edge in enumerate(edges):
        start = spicerun.measured(log, f"t_gate_{j}")
        common = ("--vec", 0, "--minus", 1, "--level", 0, "--anchor",
                  f"{edge - ANCHOR[0]:.9g},{edge - ANCHOR[1]:.9g}", "--period", f"{period:.9g}")
        whole = spicerun.measure("shift", wave, *common, "--from", start + READ - period / 2,
                                 "--to", start + READ + period / 2)
        middle = (JUDGE[0] + JUDGE[1]) / 2
        early = spicerun.measure("shift", wave, *common, "--from", start + JUDGE[0], "--to", start + middle)
        late = spicerun.measure("shift", wave, *common, "--from", start + middle, "--to", start + JUDGE[1])
        on, off = spicerun.measured(log, f"t_on_{j}"), spicerun.measured(log, f"t_off_{j}")
        if not edge < on < off < start + 2 * period:
            raise RuntimeError(f"run {name}, pulse {j}: the switch's gate crosses vb + vth at {on * 1e9:.4f} and "
                               f"{off * 1e9:.4f} ns, not once within the pulse")
        points.append({"t_s": (start - spicerun.measured(log, f"t_before_{j}")) % period,
                       "dphi_rad": -2 * math.pi * whole["shift_mean_s"] / period, "start": start,
                       "t_pulse_s": start - (edge + EDGE / 2), "edge": edge, "conduction_s": off - on,
                       "off_s": off - edge, "wave": wave, "log": log,
                       "width_s": spicerun.measured(log, f"t_gate_fall_{j}") - start,
                       "gate_top_v": spicerun.measured(log, f"gate_top_{j}"),
                       "drift_rad": -2 * math.pi * (late["shift_mean_s"] - early["shift_mean_s"]) / period,
                       "node_min_v": min(spicerun.measured(log, f"node_min_{j}"),
                                         spicerun.measured(log, f"node_min_b_{j}"))})
    return points


def group_edges(t_cross, period, positions, first):
    """Reference edges for positions shares of a period after the free run's crossing t_cross, in
    runs of GROUP: run g takes positions g, g + runs, ..., so that each run spans the period, and its
    pulses come a whole number of free-running periods about SPACING apart from first on."""
    runs = math.ceil(positions / GROUP)
    groups = []
    for g in range(runs):
        edges = []
        for j, k in enumerate(range(g, positions, runs)):
            cycles = math.ceil((first + j * SPACING - t_cross) / period - 1e-6)
            edges.append(t_cross + (cycles + k / positions) * period - PULSE_GUESS)
        groups.append(edges)
    return groups


def zeros_of(table, period):
    """Zeros of the periodic curve, by the secant of each bracketing pair, with the local slope."""
    found = []
    count = len(table)
    for i in range(count):
        (t0, y0), (t1, y1) = table[i], table[(i + 1) % count]
        if i == count - 1:
            t1 += period
        if y0 == 0 or (y0 > 0) == (y1 > 0):
            continue
        # skip a wrap of the phase through pi, which is no zero
        if abs(y1 - y0) > math.pi:
            continue
        zero = (t0 - y0 * (t1 - t0) / (y1 - y0)) % period
        # slope from a line through two points either side
        near = [table[(i + j) % count] for j in (-1, 0, 1, 2)]
        xs = unwrap_positions([table[(i + j) % count][0] for j in (-1, 0, 1, 2)], period)
        ys = [p[1] for p in near]
        mean_x, mean_y = sum(xs) / 4, sum(ys) / 4
        slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
                 / sum((x - mean_x) ** 2 for x in xs))
        restoring = y0 > 0
        # the first tank crossing after the pulse start, and its polarity
        half = period / 2
        after = (half - zero % half) % half
        polarity = "rising" if zero >= half else "falling"
        found.append({"t_s": zero, "after_s": after, "polarity": polarity, "restoring": restoring,
                      "beta": -slope * period / (2 * math.pi), "index": i})
    return found


def unwrap_positions(times, period):
    """Positions made increasing across the period's end."""
    out = [times[0]]
    for t in times[1:]:
        while t < out[-1]:
            t += period
        out.append(t)
    return out


def envelope_tau(amplitudes, settled):
    """Time constant (s) of the envelope's return: a straight line through the logarithm of the
    deficit against the settled amplitude, from the first (time, amplitude) point while the deficit
    stays above a tenth of its first."""
    first = settled - amplitudes[0][1]
    if first <= 0.01 * settled:
        raise RuntimeError(f"the pulse at the zero left the amplitude at {amplitudes[0][1]:.3f} V against "
                           f"{settled:.3f} V settled, too close for a time constant")
    points = []
    for t, a in amplitudes:
        if settled - a <= 0.1 * first:
            break
        points.append((t, math.log(settled - a)))
    if len(points) < 3:
        raise RuntimeError(f"the envelope came within a tenth of its deficit in {len(points)} tank periods, "
                           "too few for a time constant")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / sum((t - mean_t) ** 2 for t, _ in points)
    if slope >= 0:
        raise RuntimeError("the envelope did not return after the pulse at the zero")
    return -1 / slope


def zero_run(corner, band, vctl, zero, points, period, free, tstop, ref_period, steps=STEPS):
    """One pulse at the restoring zero: the energy it takes, the envelope's ring and the phase it
    gives back between 0.2 and 4.8 ns after it."""
    # place the edge on the free run's crossings, in the same cycle as a group's first pulse, since
    # the group runs' later pulses sit on crossings that earlier pulses have moved
    t_pulse = sum(p["t_pulse_s"] for p in points) / len(points)
    lowest = free["t_cross"] + period - PULSE_GUESS
    edge = free["t_cross"] + zero - EDGE / 2 - t_pulse
    edge += period * math.ceil((lowest - edge) / period)
    off = edge + sum(p["off_s"] for p in points) / len(points)
    start = edge + EDGE / 2 + t_pulse

    # amplitude in the tank period after the switch opens, then one a period up to the next edge
    lines = [f"meas tran after_hi max vd from={off:.6g} to={off + period:.6g}",
             f"meas tran after_lo min vd from={off:.6g} to={off + period:.6g}"]
    windows = []
    low = start + RING_FROM
    while low + period <= edge + ref_period:
        windows.append(low)
        low += period
    if len(windows) < 4:
        raise RuntimeError(f"the ring window holds {len(windows)} tank periods, too few")
    for k, low in enumerate(windows):
        lines += [f"meas tran ring_hi_{k} max vd from={low:.6g} to={low + period:.6g}",
                  f"meas tran ring_lo_{k} min vd from={low:.6g} to={low + period:.6g}"]

    # switch conductance over the pulse, and the couplers in series with it
    lines += [f"let gsw = {CONDUCTANCE}",
              f"meas tran gsw_top max gsw from={edge:.6g} to={off + period / 2:.6g}",
              f"meas tran gsw_area integ gsw from={edge:.6g} to={off + period / 2:.6g}"]
    lines += [f"let coupler_{k} = {c}\necho coupler_{k}_f = $&coupler_{k}" for k, c in enumerate(COUPLERS)]
    point = pulse_run(corner, band, vctl, "prc_zero", edge, period, free["wave"], tstop, free["vth_v"], steps,
                      "\n".join(lines), f"save all {CONDUCTANCE} {SWITCH} {THRESHOLD}")
    log = point["log"]
    if abs(point["off_s"] - (off - edge)) > 0.1 * period:
        raise RuntimeError(f"the zero run's switch opened {point['off_s'] * 1e12:.1f} ps after its edge, "
                           f"not near the {(off - edge) * 1e12:.1f} ps of the curve's runs")

    # energy as amplitude squared against the free run's settled amplitude
    settled = free["settled_v"]
    after = (spicerun.measured(log, "after_hi") - spicerun.measured(log, "after_lo")) / 2
    ring = [(spicerun.measured(log, f"ring_hi_{k}") - spicerun.measured(log, f"ring_lo_{k}")) / 2
            for k in range(len(windows))]
    departure = max(ring, key=lambda a: abs(a - settled))
    try:
        tau = envelope_tau([(off + period / 2, after)] + [(low + period / 2, a) for low, a in zip(windows, ring)],
                           settled)
    except RuntimeError as error:
        spicerun.say(f"no envelope time constant: {error}")
        tau = None

    # phase just after the pulse against the phase read for the curve
    common = ("--vec", 0, "--minus", 1, "--level", 0, "--base", free["wave"])
    early = spicerun.measure("shift", point["wave"], *common, "--from", point["start"] + EARLY_READ - period / 2,
                             "--to", point["start"] + EARLY_READ + period / 2)
    early_rad = -2 * math.pi * early["shift_mean_s"] / period
    # branch across the primary: the switch at its lowest resistance, the two couplers in series
    switch_on = 1 / spicerun.measured(log, "gsw_top")
    switch_mean = point["conduction_s"] / spicerun.measured(log, "gsw_area")
    omega = 2 * math.pi / period
    reactance = sum(1 / (omega * spicerun.measured(log, f"coupler_{k}_f")) for k in range(len(COUPLERS)))
    figures = {"switch_on_ohm": switch_on, "switch_mean_ohm": switch_mean, "coupler_ohm": reactance,
               "branch_on_ohm": math.hypot(switch_on, reactance),
               "zero_run_t_s": point["t_s"], "zero_run_dphi_rad": point["dphi_rad"],
               "zero_conduction_s": point["conduction_s"], "after_v": after,
               "pulse_energy_pct": 100 * (1 - (after / settled) ** 2),
               "envelope_ring_pct": 100 * (departure - settled) / settled,
               "envelope_tau_s": tau,
               "prc_ampm_rad": early_rad - point["dphi_rad"]}
    spicerun.say(f"pulse at the zero ({point['t_s'] * 1e12:.1f} ps after the rising crossing): conducting "
                 f"{point['conduction_s'] * 1e12:.1f} ps, amplitude {after:.3f} V after it against "
                 f"{settled:.3f} V settled ({figures['pulse_energy_pct']:.1f} % of the energy taken), envelope "
                 f"from {min(ring):.3f} to {max(ring):.3f} V over {len(ring)} periods, phase "
                 f"{early_rad:+.3f} rad at {EARLY_READ * 1e9:.1f} ns and {point['dphi_rad']:+.3f} rad at "
                 f"{READ * 1e9:.1f} ns")
    if tau:
        spicerun.say(f"the envelope's deficit against the settled amplitude falls with {tau * 1e9:.3f} ns after "
                     f"the pulse")
    spicerun.say(f"switch at {switch_on:.1f} Ohm at its lowest and {switch_mean:.1f} Ohm over the window, couplers "
                 f"{reactance:.1f} Ohm in series, branch {figures['branch_on_ohm']:.1f} Ohm")
    return figures


def sampler_run(corner, name, offsets, crossings, band, vctl, zero, t_pulse, period, polarity, ref_period,
                steps=STEPS):
    """Sweep the tank's crossing over offsets from the zero, across the sampler's instant with the
    switch off, placing the edges on the tank's rising crossings given; returns the readings and
    this run's own rising crossings.
    The reference runs as in the loop, a clock of ref_period at half duty, and each read edge is moved
    by its offset from the one nearest the nominal period. The sampler's starved delay follows the
    edges before it: at 0.8 ns a read its clock drifted by 12 to 48 ps over the sweep and lost the
    edge that came 0.65 ns after the last (doc/failures/inj-sampler-rate.md)."""
    half = corner.vdd / 2
    # place each tank crossing by the crossings given, extrapolated past their end at the last period
    late_period = (crossings[-1] - crossings[-9]) / 8
    shift = period / 2 if polarity == "falling" else 0

    def crossing_near(time):
        last = crossings[-1] + shift
        if time > last:
            return last + round((time - last) / late_period) * late_period
        return min((c + shift for c in crossings), key=lambda c: abs(c - time))

    # unread cycles from the first edge after the reference falls, then one read a cycle
    first = SETTLE - ref_period * math.floor((SETTLE - REF_FALL - 2 * EDGE) / ref_period)
    lead = [first + j * ref_period for j in range(round((SETTLE - first) / ref_period) + SAMPLER_LEAD)]
    edges = []
    for k, offset in enumerate(offsets):
        nominal = lead[-1] + (k + 1) * ref_period
        target = crossing_near(nominal + EDGE / 2 + t_pulse + zero) - offset
        edges.append(target - zero - t_pulse - EDGE / 2)
    tstop = edges[-1] + ref_period
    lines = []
    for k, edge in enumerate(edges):
        expect = edge + EDGE / 2 + t_pulse + zero
        kind = "rise" if polarity == "rising" else "fall"
        lines.append(f"meas tran c_{k} when vd=0 {kind}=1 from={expect + offsets[k] - period / 2:.6g}")
        lines.append(f"meas tran clock_{k} when v(xinj.nsclk)={half:.4g} fall=1 from={edge:.6g}")
        lines.append(f"meas tran read_{k} find v(xinj.dq) at={edge + ref_period - 0.05e-9:.6g}")
    log, wave = transient(corner, name, band, vctl, lead + edges, 0, 1, tstop, "\n".join(lines),
                       steps=steps, width=ref_period / 2)
    readings = []
    for k, edge in enumerate(edges):
        pulse_start = edge + EDGE / 2 + t_pulse
        offset = spicerun.measured(log, f"c_{k}") - (pulse_start + zero)
        clock = spicerun.measured(log, f"clock_{k}") - pulse_start
        if not 0 < clock + t_pulse < ref_period / 2:
            raise RuntimeError(f"the sampler's clock did not fall within the reference's high half at read {k} "
                               f"({clock * 1e12:.1f} ps after the pulse start)")
        read = spicerun.measured(log, f"read_{k}")
        if 0.2 * corner.vdd < read < 0.8 * corner.vdd:
            raise RuntimeError(f"the sampler's output is undecided at read {k} ({read:.3f} V)")
        readings.append({"offset_s": offset, "late": read > half, "t_smp_s": clock})
    return readings, rising(wave)


def sampler_figures(readings, period):
    """The flip's offset and whether a late tank reads late there. The sampler reads the sign of the
    tank's differential voltage, which turns every half period, so a sweep wider than that flips
    twice, half a period apart; the flip nearest the zero is the sampler's. Flips spaced otherwise
    are no flip."""
    ordered = sorted(readings, key=lambda r: round(r["offset_s"], 15))
    pattern = "".join("1" if r["late"] else "0" for r in ordered)
    flips = [(a, b) for a, b in zip(ordered, ordered[1:]) if a["late"] != b["late"]]
    middles = [(a["offset_s"] + b["offset_s"]) / 2 for a, b in flips]
    t_smp = sum(r["t_smp_s"] for r in readings) / len(readings)
    if not flips or any(abs(abs(later - earlier) - period / 2) > period / 8
                        for earlier, later in zip(middles, middles[1:])):
        return {"t_smp_s": t_smp, "flip_s": None, "polarity_ok": None, "pattern": pattern}
    nearest = min(range(len(flips)), key=lambda i: abs(middles[i]))
    low, high = flips[nearest]
    return {"t_smp_s": t_smp, "flip_s": middles[nearest], "polarity_ok": high["late"] and not low["late"],
            "pattern": pattern}


def measure(corner, band, vctl, positions=16, workers=4, steps=STEPS, ref_period=None, zero=True):
    """The PRC at the corner, with the sampler's instant against its restoring zero; the sampler runs
    with the reference at ref_period, or at a 32nd of the tank's frequency when none is given. With
    zero false, the run of one pulse at the zero, which gives only the energy, ring and conversion
    figures, is not made."""
    check_cells(corner)
    spicerun.say(f"PRC at {corner.name}, band {band}, vctl {vctl:.3f} V, {positions} positions")

    # run without the pulse, long enough for every pulse run
    tstop = SETTLE + 3 / 6e9 + 0.3e-9 + AFTER
    free = free_run(corner, band, vctl, tstop, steps)
    period = 1 / free["f_osc"]
    groups = group_edges(free["t_cross"], period, positions, free["t_cross"] + period)
    spicerun.say(f"free-running at {free['f_osc'] / 1e9:.4f} GHz with {free['amp_v']:.3f} V differential peak, switch side at {free['vb_v']:.3f} V "
                 f"with minimum {free['node_min_v']:.3f} V, off current {free['off_current_a'] * 1e6:.3f} uA")

    # the positions, GROUP pulses to a run
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda a: group_run(corner, band, vctl, f"prc_{a[0]:02d}", a[1], period,
                                                 free["vth_v"], steps), enumerate(groups)))
    points = sorted((p for run in runs for p in run), key=lambda p: p["t_s"])
    for p in points:
        spicerun.say(f"pulse {p['t_s'] * 1e12:6.1f} ps after the rising crossing: {p['dphi_rad']:+.3f} rad "
                     f"(settling {p['drift_rad']:+.3f} rad), gate {p['width_s'] * 1e12:.1f} ps to "
                     f"{p['gate_top_v']:.3f} V, conducting {p['conduction_s'] * 1e12:.1f} ps, node minimum "
                     f"{p['node_min_v']:.3f} V")
    table = [(p["t_s"], p["dphi_rad"]) for p in points]
    t_pulse = sum(p["t_pulse_s"] for p in points) / len(points)
    result = {"table": table, "f_osc": free["f_osc"], "t_pulse_s": t_pulse,
              "node_min_v": min([free["node_min_v"]] + [p["node_min_v"] for p in points]),
              "off_current_a": free["off_current_a"], "vb_v": free["vb_v"], "amp_v": free["amp_v"],
              "width_s": sum(p["width_s"] for p in points) / len(points),
              "gate_top_v": min(p["gate_top_v"] for p in points),
              "settling_rad": max(abs(p["drift_rad"]) for p in points),
              "vth_v": free["vth_v"], "settled_v": free["settled_v"],
              "conduction_s": sum(p["conduction_s"] for p in points) / len(points),
              "conduction_min_s": min(p["conduction_s"] for p in points),
              "conduction_max_s": max(p["conduction_s"] for p in points),
              "crossings": free["crossings"], "steps": steps,
              "close_s": sum(p["off_s"] - p["conduction_s"] for p in points) / len(points) - EDGE / 2,
              "open_s": sum(p["off_s"] for p in points) / len(points) - EDGE / 2}
    spicerun.say(f"the switch conducts (gate above vb + {free['vth_v']:.3f} V) for "
                 f"{result['conduction_min_s'] * 1e12:.1f} to {result['conduction_max_s'] * 1e12:.1f} ps")

    # zeros, the restoring one and the peaks either side
    zeros = zeros_of(table, period)
    result["zeros"] = zeros
    for z in zeros:
        spicerun.say(f"{'restoring' if z['restoring'] else 'repelling'} zero with the pulse "
                     f"{z['t_s'] * 1e12:.1f} ps after the rising crossing, the {z['polarity']} crossing "
                     f"{z['after_s'] * 1e12:.1f} ps after the pulse start, slope {z['beta']:.3f}")
    result.update(peak_lo_rad=max(y for _, y in table), peak_hi_rad=-min(y for _, y in table))
    restoring = [z for z in zeros if z["restoring"]]
    if not restoring:
        spicerun.say(f"the PRC has no restoring zero; it runs from {-result['peak_hi_rad']:+.3f} to "
                     f"{result['peak_lo_rad']:+.3f} rad")
        return result
    best = max(restoring, key=lambda z: z["beta"])
    result.update(zero_s=best["after_s"], beta=best["beta"], polarity=best["polarity"])
    if zero:
        result.update(zero_run(corner, band, vctl, best["t_s"], points, period, free, tstop,
                               ref_period or 32 * period, steps))

    # sampler against the zero, switch off: a coarse sweep placed by the free run, then a fine one
    # about its flip placed by the coarse run's own crossings. The free run ends at 13 ns, and past
    # it the tank's crossings slipped from its extrapolation by -1.6 to +4.8 ps a read.
    args = (band, vctl, best["after_s"], t_pulse, period, best["polarity"], ref_period or 32 * period, steps)
    readings, crossings = sampler_run(corner, "prc_sampler", SAMPLER_COARSE, free["crossings"], *args)
    sampler = sampler_figures(readings, period)
    if sampler["flip_s"] is not None:
        coarse = sampler
        spicerun.say(f"coarse sweep {sampler['pattern']}: flip {sampler['flip_s'] * 1e12:+.1f} ps from the zero")
        fine = [sampler["flip_s"] + o for o in SAMPLER_FINE]
        readings, _ = sampler_run(corner, "prc_sampler_fine", fine, crossings, *args)
        sampler = sampler_figures(readings, period)

        # A fine sweep that reads the coarse sweep's early value throughout (or its late value) has
        # not reached the flip, because runs place the tank a few picoseconds apart. Step it once by
        # its width toward the flip and judge both sweeps together, the first before the second, so
        # that a flip at the edge they share lies at that edge.
        if sampler["flip_s"] is None and len(set(sampler["pattern"])) == 1:
            later = sampler["pattern"][0] == coarse["pattern"][0]
            width = SAMPLER_FINE[-1] - SAMPLER_FINE[0]
            spicerun.say(f"the fine sweep reads {sampler['pattern']}, so the flip lies "
                         f"{'after' if later else 'before'} it; stepping it {width * 1e12:.0f} ps "
                         f"{'later' if later else 'earlier'}")
            stepped, _ = sampler_run(corner, "prc_sampler_step", [t + (width if later else -width) for t in fine],
                                     crossings, *args)
            both = sampler_figures(readings + stepped if later else stepped + readings, period)
            spicerun.say(f"the stepped sweep reads {sampler_figures(stepped, period)['pattern']}; both together "
                         f"read {both['pattern']}")
            sampler = both
        if sampler["flip_s"] is None:
            spicerun.say(f"the fine sweep finds no flip ({sampler['pattern']}); the coarse sweep's flip "
                         f"({coarse['pattern']}) stands, to within half its spacing")
            sampler = dict(coarse, pattern=f"{coarse['pattern']}/{sampler['pattern']}")
        else:
            sampler["pattern"] = f"{coarse['pattern']}/{sampler['pattern']}"
    result["t_smp_s"] = sampler["t_smp_s"]
    result["sampler_pattern"] = sampler["pattern"]
    result["polarity_ok"] = sampler["polarity_ok"]
    if sampler["flip_s"] is None:
        result["sampler_err_s"] = result["t_smp_s"] - best["after_s"]
        spicerun.say(f"the sampler's reading does not flip, or flips other than half a period apart, over "
                     f"{SAMPLER_COARSE[0] * 1e12:+.0f} to {SAMPLER_COARSE[-1] * 1e12:+.0f} ps from the zero "
                     f"({sampler['pattern']}), so its error is taken from its clock")
    else:
        result["sampler_err_s"] = sampler["flip_s"]
    spicerun.say(f"sampler clock {result['t_smp_s'] * 1e12:.1f} ps after the pulse start, readings "
                 f"{sampler['pattern']} from early to late, error {result['sampler_err_s'] * 1e12:+.2f} ps")
    return result
