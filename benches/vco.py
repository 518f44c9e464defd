#!/usr/bin/env python3
# Oscillator bands, gain, vctl load and amplitude-to-frequency conversion
import copy
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun

LOCK_POINTS = {"6144": 6.144e9, "6400": 6.400e9}
COMPLIANCE = 0.15
POINTS = 6
# Every run is read from SETTLE after the kick. At ss, band 0 at 0.654 V, the frequency read over
# 2 ns was 3.3 MHz low at 5.5 ns against 21.5 ns, 0.23 MHz low at 9.5 ns and 0.07 MHz at 13.5 ns,
# and the amplitude-to-frequency conversion read 1.31 MHz per % at 5.5 ns against 0.40 at 11.5 ns
# (by hand; doc/failures/vco-unsettled-reads.md).
SETTLE = 11.5e-9
TAIL = 2e-9
RAMP = 0.05
LOAD_CELLS = ("bias", "tail_ref", "div2_cml", "cml_buf", "inj_pulse")
CORE_PORTS = ("pp", "pn", "sp", "sn", "sct", "vctl", "band", "vmid", "ib_tail", "vddc", "0")
# tail reference resistor scaled by these for the amplitude steps (about -5 % and +5 % of tail current)
BIAS_STEPS = (1.05, 0.95)
# SG13G2 Process Specification Rev. 1.2, sections 2.1 and 2.2: VGS at most 1.65 V for the
# low-voltage devices. The same value is held on Vds and Vgd, below the 2.0 V minimum of BVDSS.
VOLTAGE_LIMIT = 1.65


def loads(corner):
    """Bias and tank loads: the divider, the output buffer into the PHY load, the pulse generator."""
    netlist = corner.netlist.read_text().lower()
    missing = [c for c in LOAD_CELLS if f".subckt {c} " not in netlist]
    if missing:
        raise SystemExit(f"vco bench: the netlist lacks the load cells {', '.join(missing)}")
    return "\n".join([
        "xbias ib_vco ib_cp ib_div ib_buf vmid vdda 0 bias",
        "xicp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1",
        "xtref ib_vco ib_tail vdda 0 tail_ref",
        "xdiv pp pn dip din dqp dqn ib_div vdda 0 div2_cml",
        "xbuf pp pn bop bon ib_buf vdda 0 cml_buf",
        "xphyp bop 0 cap_cmim w=8.2u l=8.2u",
        "xphyn bon 0 cap_cmim w=8.2u l=8.2u",
        # injection and sampler held off
        "xinj 0 0 0 pp pn 0 late vdda 0 inj_pulse"])


def stress_pairs(corner):
    """Terminal pairs (kind, node, node) of every MOS device in vco_core, as top-level vectors."""
    lines = corner.netlist.read_text().lower().splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith(".subckt vco_core "))
    ports = lines[start].split()[2:]
    rename = dict(zip(ports, CORE_PORTS))
    pairs = set()
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x") or not words[5].startswith("sg13_lv_"):
            continue
        drain, gate, source = (("0" if rename[n] == "0" else f"v({rename[n]})") if n in rename else f"v(xcore.{n})"
                               for n in words[1:4])
        for kind, a, b in (("ds", drain, source), ("gs", gate, source), ("gd", gate, drain)):
            if a != b:
                pairs.add((kind, a, b))
    if not pairs:
        raise SystemExit("vco bench: no MOS device found in vco_core")
    return sorted(pairs)


def bench(corner, band, vctl_points):
    """The testbench netlist for one transient, vctl following the (time, value) points given."""
    load_lines = loads(corner)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in vctl_points)
    return f"""
vddc vddc 0 {{vdd}}
vdda vdda 0 {{vdd}}
vband band 0 {{{band}*vdd}}
vctl vctl 0 pwl({pwl})
xcore pp pn sp sn sct vctl band vmid ib_tail vddc 0 vco_core
xwind pp pn vddc sp sn sct windings
{load_lines}
.ic v(pp)={{vdd+0.1}} v(pn)={{vdd-0.1}}
.options method=trap klu
"""


def transient(corner, name, band, vctl, tstop, ramp=0.0):
    """Run one transient and return (log, wave file)."""
    step = 1 / (6.6e9 * 50)
    ramp_at = tstop - 2 * TAIL - 0.5e-9 if ramp else tstop
    wave = corner.workdir / f"{name}.txt"
    points = [(0, vctl - ramp / 2), (ramp_at, vctl - ramp / 2), (ramp_at + 0.5e-9, vctl + ramp / 2)]
    body = bench(corner, band, points) + f"""
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
let vd = v(pp) - v(pn)
meas tran vd_max max vd from={tstop - TAIL:.4g}
meas tran vd_min min vd from={tstop - TAIL:.4g}
"""
    for k, (kind, a, b) in enumerate(stress_pairs(corner)):
        body += (f"let stress_{k} = abs({a} - {b})\n"
                 f"meas tran stress_{kind}_{k} max stress_{k} from={tstop - TAIL:.4g}\n")
    if ramp:
        # whole cycles on both sides of the ramp, so the ripple charge cancels
        body += f"""meas tran t_before when vd=0 rise=1 from={ramp_at - 0.3e-9:.4g}
meas tran t_after when vd=0 rise=1 from={tstop - TAIL:.4g}
meas tran q_ramp integ i(vctl) from=t_before to=t_after
meas tran i_lock avg i(vddc) from={ramp_at - TAIL:.4g} to={ramp_at:.4g}
"""
    body += f"wrdata {wave} v(pp) v(pn)\n.endc\n"
    return spicerun.run(corner, name, body), wave


def frequency(wave, start, end):
    """Differential tank frequency between start and end (s)."""
    figures = spicerun.measure("freq", wave, "--level", 0, "--vec", 0, "--minus", 1,
                               "--from", f"{start:.6g}", "--to", f"{end:.6g}")
    return figures["freq_hz"]


def stepped(corner, scale):
    """The corner with the tail reference's resistor length scaled, in a netlist of its own."""
    text = corner.netlist.read_text()
    start = text.lower().find(".subckt tail_ref ")
    end = text.lower().find(".ends", start)
    if start < 0 or end < 0:
        raise SystemExit("vco bench: the netlist lacks tail_ref")
    body = text[start:end]
    found = re.findall(r"^(x\S+ \S+ \S+ \S+ rppd .*?\bl=)([0-9.]+)u", body, flags=re.M | re.I)
    if len(found) != 1:
        raise SystemExit(f"vco bench: tail_ref has {len(found)} resistors, not one")
    head, length = found[0]
    body = body.replace(head + length + "u", f"{head}{float(length) * scale:.4g}u")
    moved = copy.copy(corner)
    moved.netlist = corner.workdir / f"cells_tail_{scale:g}.spice"
    moved.netlist.write_text(text[:start] + body + text[end:])
    return moved


def conversion(corner, label, band, vctl):
    """Frequency change (MHz) per % of amplitude change with the tail current stepped either way."""
    runs = []
    for scale in BIAS_STEPS:
        log, wave = transient(stepped(corner, scale), f"vco_ampm_{label}_{scale:g}", band, vctl, SETTLE + TAIL)
        amp = (spicerun.measured(log, "vd_max") - spicerun.measured(log, "vd_min")) / 2
        runs.append((amp, frequency(wave, SETTLE, SETTLE + TAIL)))
    (amp_low, f_low), (amp_high, f_high) = runs
    if amp_high <= amp_low:
        raise SystemExit(f"vco bench: the amplitude did not rise with the tail current at {label}")
    percent = 100 * (amp_high - amp_low) / ((amp_high + amp_low) / 2)
    slope = (f_high - f_low) / 1e6 / percent
    spicerun.say(f"at {label} MHz lock: {amp_low:.3f} V gives {f_low / 1e9:.5f} GHz, {amp_high:.3f} V gives "
                 f"{f_high / 1e9:.5f} GHz, {slope:+.3f} MHz per % of amplitude")
    return slope


STRESS = {"ds": 0.0, "gs": 0.0, "gd": 0.0}


# A band's sweep in one run: the first value read over TAIL after SETTLE, then vctl stepped over
# 0.5 ns to each next value and read over TAIL from STEP_SETTLE after the step. At ss, band 0,
# the value at 0.654 V read 6.1449 GHz three steps in, as a single run read it over 21.5 to 23.5 ns
# (by hand). Six runs a band, each with its own start-up, would take 81 ns; one takes 36 ns.
STEP_SETTLE = 2e-9


def sweep(corner, band):
    """Frequency and amplitude over the pump's window of vctl, in one run."""
    low, high = COMPLIANCE, corner.vdd - COMPLIANCE
    values = [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]
    windows, points, t = [(SETTLE, SETTLE + TAIL)], [(0, values[0])], SETTLE + TAIL
    for value in values[1:]:
        points += [(t, points[-1][1]), (t + 0.5e-9, value)]
        start = t + 0.5e-9 + STEP_SETTLE
        windows.append((start, start + TAIL))
        t = start + TAIL
    tstop = t
    name = f"vco_b{band}_sweep"
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (6.6e9 * 50)
    inside = " or ".join(f"(time ge {a:.6g} and time le {b:.6g})" for a, b in windows)
    body = bench(corner, band, points) + f"""
.control
set num_threads=1
tran {step:.4g} {tstop:.6g} 0 {step:.4g}
let vd = v(pp) - v(pn)
let inside = {inside}
"""
    for k, (a, b) in enumerate(windows):
        body += (f"meas tran vd_max_{k} max vd from={a:.6g} to={b:.6g}\n"
                 f"meas tran vd_min_{k} min vd from={a:.6g} to={b:.6g}\n")
    # each device's stress, the largest inside the read windows
    pairs = stress_pairs(corner)
    for k, (kind, a, b) in enumerate(pairs):
        body += (f"let stress_{k} = abs({a} - {b}) * inside\n"
                 f"meas tran stress_{kind}_{k} max stress_{k} from={windows[0][0]:.6g}\n")
    body += f"wrdata {wave} v(pp) v(pn)\n.endc\n"
    log = spicerun.run(corner, name, body)
    found = []
    for k, ((a, b), vctl) in enumerate(zip(windows, values)):
        freq = frequency(wave, a, b)
        amp = (spicerun.measured(log, f"vd_max_{k}") - spicerun.measured(log, f"vd_min_{k}")) / 2
        found.append((vctl, freq, amp))
        spicerun.say(f"band {band} at vctl {vctl:.3f} V oscillates at {freq / 1e9:.4f} GHz "
                     f"with {amp:.3f} V differential amplitude")
    for k, (kind, _, _) in enumerate(pairs):
        STRESS[kind] = max(STRESS[kind], spicerun.measured(log, f"stress_{kind}_{k}"))
    return found


def slope_at(points, vctl):
    """Gain (Hz/V) at vctl from a parabola through the three nearest points."""
    near = sorted(points, key=lambda p: abs(p[0] - vctl))[:3]
    (x0, y0, _), (x1, y1, _), (x2, y2, _) = near
    d01, d12, d02 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1), x2 - x0
    curve = (d12 - d01) / d02
    return d01 + curve * (2 * vctl - x0 - x1)


def crossing(points, target):
    """vctl where the band passes target, or None."""
    for (x0, y0, _), (x1, y1, _) in zip(points, points[1:]):
        if min(y0, y1) <= target <= max(y0, y1) and y0 != y1:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    return None


def band_figures(bands):
    """fmin_ghz, fmax_ghz and overlap_mhz of the two bands' sweeps."""
    ranges = {b: (min(p[1] for p in pts), max(p[1] for p in pts)) for b, pts in bands.items()}
    for band, (low, high) in ranges.items():
        spicerun.say(f"band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return {"fmin_ghz": min(r[0] for r in ranges.values()) / 1e9,
            "fmax_ghz": max(r[1] for r in ranges.values()) / 1e9,
            "overlap_mhz": (min(r[1] for r in ranges.values()) - max(r[0] for r in ranges.values())) / 1e6}


def main():
    corner = spicerun.Corner()
    loads(corner)
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}; "
                 f"tank loaded by the divider, the output buffer and the pulse generator, "
                 f"bias from the bias cell")

    # sweep both bands
    bands = {band: sweep(corner, band) for band in (0, 1)}
    figures = band_figures(bands)
    failed = []
    for band, pts in bands.items():
        rise = pts[-1][1] - pts[0][1]
        figures[f"kvco_sign_band{band}"] = 1 if rise > 0 else -1
        steps = [b[1] - a[1] for a, b in zip(pts, pts[1:])]
        if any(s * rise <= 0 for s in steps):
            spicerun.say(f"band {band} is not monotonic in vctl")
    figures["amp_diff_v"] = min(p[2] for pts in bands.values() for p in pts)
    figures["amp_max_v"] = max(p[2] for pts in bands.values() for p in pts)
    for kind, value in STRESS.items():
        figures[f"v{kind}_max_v"] = value
    figures["vmax_margin_v"] = VOLTAGE_LIMIT - max(STRESS.values())
    spicerun.say(f"tank amplitude {figures['amp_diff_v']:.3f} to {figures['amp_max_v']:.3f} V differential peak; "
                 f"largest Vds {STRESS['ds']:.3f} V, Vgs {STRESS['gs']:.3f} V, Vgd {STRESS['gd']:.3f} V "
                 f"on the core's devices against {VOLTAGE_LIMIT} V")

    # lock points, each in the band that puts vctl nearest the window's centre
    centre = corner.vdd / 2
    gains, caps = [], []
    for label, target in LOCK_POINTS.items():
        found = [(abs(v - centre), b, v) for b in bands if (v := crossing(bands[b], target)) is not None]
        if not found:
            spicerun.say(f"{target / 1e9:.3f} GHz is in neither band")
            failed.append(f"kvco_{label}_mhz_v")
            continue
        _, band, vctl = min(found)
        gain = slope_at(bands[band], vctl)
        figures[f"kvco_{label}_mhz_v"] = abs(gain) / 1e6
        gains.append(abs(gain))
        spicerun.say(f"{target / 1e9:.3f} GHz locks in band {band} at vctl {vctl:.3f} V "
                     f"with {gain / 1e6:.0f} MHz/V")

        # ramp vctl across the lock point for its charge
        tstop = SETTLE + 2 * TAIL + 0.5e-9
        log, wave = transient(corner, f"vco_lock_{label}", band, vctl, tstop, RAMP)
        cap = spicerun.measured(log, "q_ramp") / RAMP
        caps.append(abs(cap))
        before = frequency(wave, SETTLE - TAIL, SETTLE)
        spicerun.say(f"at {target / 1e9:.3f} GHz the varactors put {abs(cap) * 1e12:.3f} pF on vctl; "
                     f"the run before its ramp gave {before / 1e9:.4f} GHz")
        figures[f"ampm_{label}_mhz_per_pct"] = conversion(corner, label, band, vctl)
        if label == "6400":
            figures["core_mw"] = abs(spicerun.measured(log, "i_lock")) * corner.vdd * 1e3
    if len(gains) == 2:
        figures["kvco_ratio"] = max(gains) / min(gains)
    else:
        failed.append("kvco_ratio")
    if caps:
        figures["cvctl_pf"] = max(caps) * 1e12
    else:
        failed.append("cvctl_pf")
    if "core_mw" not in figures:
        failed.append("core_mw")
    slopes = [abs(figures[k]) for k in ("ampm_6144_mhz_per_pct", "ampm_6400_mhz_per_pct") if k in figures]
    if len(slopes) == 2:
        figures["ampm_mhz_per_pct"] = max(slopes)
    else:
        failed.append("ampm_mhz_per_pct")

    # report
    for name in ("fmin_ghz", "fmax_ghz", "overlap_mhz", "kvco_6144_mhz_v", "kvco_6400_mhz_v", "kvco_ratio",
                 "kvco_sign_band0", "kvco_sign_band1", "cvctl_pf", "amp_diff_v", "amp_max_v", "vds_max_v",
                 "vgs_max_v", "vgd_max_v", "vmax_margin_v", "core_mw", "ampm_6144_mhz_per_pct",
                 "ampm_6400_mhz_per_pct", "ampm_mhz_per_pct"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    if failed:
        spicerun.say(f"could not measure: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    code = main()
    spicerun.report_cpu()
    sys.exit(code)
