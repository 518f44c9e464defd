#!/usr/bin/python3
# Loop bench
import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun
from spicerun import ROOT, measure, say

CELLS = ["vco_core", "windings", "ref_rx", "inj_pulse", "div2_cml", "cml2cmos", "tspc_div",
         "retime_ff", "pfd", "cp", "lpf", "bias", "cml_buf", "clk_gate"]
ASSEMBLY = "".join(f".include {ROOT}/benches/assembly/{name}.spice\n"
                   for name in ("divider_chain", "bacrys_top"))

corner = spicerun.Corner(cells=CELLS)
vdd, fref = corner.vdd, corner.fref
fnom = 32 * fref
tosc, tref = 1 / fnom, 1 / fref
never = 1.0
LSB = -6e-12  # feedback moves earlier by 6 ps a code
I_CP, C1 = 125e-6, 60e-12


def series(figures, kind):
    """The per-cycle list that phase --each prints as KIND_0_s, KIND_1_s, ..."""
    values = []
    while f"{kind}_{len(values)}_s" in figures:
        values.append(figures[f"{kind}_{len(values)}_s"])
    return values


def simulate(name, deck, params, data):
    """One ngspice run, its steps and CPU time logged; returns the log and the data file."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spicerun.run(corner, name, deck, params)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    steps = next((l.split("=")[-1].strip() for l in log.splitlines()
                  if "Transient timepoints" in l), "unknown")
    say(f"run {name}: {steps} time steps, {cpu:.0f} s CPU")
    target = corner.workdir / f"{name}.txt"
    (corner.workdir / data).replace(target)
    return log, target


def filter_ic(prefix, vctl, vc1):
    """.ic lines for the filter's capacitors, whose plates sit behind the kit's series resistor."""
    lines = []
    for line in (ROOT / "cells" / "lpf.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[3] == "cap_cmim" and words[1] in ("vctl", "n1"):
            value = vctl if words[1] == "vctl" else vc1
            lines.append(f".ic v({prefix}.{words[0].lower()}.1)={value:.6f}")
    if not lines:
        raise SystemExit("no filter capacitor found on vctl or n1 in cells/lpf.spice")
    return "\n".join(lines) + "\n"


def code_bits(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


say(f"corner {corner.name}: {vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}, "
    f"reference {fref / 1e6:.0f} MHz, oscillator target {fnom / 1e9:.4f} GHz")


# Oscillator with its loads, reference held off
# The frequency is read over 6 to 12 ns. The kicked tank's frequency still creeps up as its
# amplitude settles: at tt, 6.4 GHz, 6 to 11 ns read 0.24 MHz below 8 to 16 ns, which is 0.5 mV of
# V_Ctrl and under 0.2 ps of drift a reference cycle.
def oscillator(name, band, vctl, tr0=never, injon=0, tstop=12e-9, per_cycle=50):
    params = dict(vctl0=vctl, band=band, tr0=tr0, injon=injon, tstop=tstop, tsave=3e-9,
                  tmax=tosc / per_cycle)
    return simulate(name, spicerun.deck("loop_osc.sp"), params, "osc.txt")


def frequency(band, vctl):
    log, data = oscillator(f"osc_b{band}_{round(vctl * 1000)}", band, vctl)
    f = measure("freq", data, "--vec", 1, "--minus", 2, "--level", 0, "--from", 6e-9)["freq_hz"]
    say(f"band {band} at {vctl:.3f} V: {f / 1e9:.4f} GHz")
    return f


# Choose the band, then find V_Ctrl on the target
window = (0.15, vdd - 0.15)
curves = {band: [(v, frequency(band, v)) for v in window] for band in (0, 1)}
candidates = []
for band, ((v1, f1), (v2, f2)) in curves.items():
    if min(f1, f2) <= fnom <= max(f1, f2):
        vlock = v1 + (fnom - f1) * (v2 - v1) / (f2 - f1)
        candidates.append((abs(vlock - vdd / 2), band, vlock))
if not candidates:
    raise SystemExit(f"neither band reaches {fnom / 1e9:.4f} GHz at this corner")
_, band, vlock = min(candidates)
points = list(curves[band])
for _ in range(2):
    points.append((vlock, frequency(band, vlock)))
    below = max((p for p in points if p[1] <= fnom), key=lambda p: p[1])
    above = min((p for p in points if p[1] > fnom), key=lambda p: p[1])
    (va, fa), (vb, fb) = below, above
    vlock = va + (fnom - fa) * (vb - va) / (fb - fa)

# Fit a parabola through the three points nearest the lock point
(va, fa), (vb, fb), (vc, fc) = sorted(points, key=lambda p: abs(p[0] - vlock))[:3]
k2 = ((fa - fb) / (va - vb) - (fb - fc) / (vb - vc)) / (va - vc)
k1 = (fa - fb) / (va - vb) - k2 * (va + vb - 2 * vlock)
f0 = fa - k1 * (va - vlock) - k2 * (va - vlock) ** 2
# Move the lock point onto the parabola's own root of 32 f_ref, so that the model runs at 32 f_ref
# where the settling runs preset V_Ctrl and C1. The interpolation above is linear; at ff and
# 192 MHz its point was 0.7 MHz off, which each settling run then had to take up through C1.
shift = 0.0
for _ in range(4):  # Newton's method on f0 + k1 d + k2 d^2 = 32 f_ref
    shift -= (f0 - fnom + k1 * shift + k2 * shift ** 2) / (k1 + 2 * k2 * shift)
if abs(shift) > 0.05:
    raise SystemExit(f"the fitted parabola reaches {fnom / 1e9:.4f} GHz {shift * 1e3:.0f} mV from "
                     f"the interpolated lock point, too far to trust")
f0 += k1 * shift + k2 * shift ** 2
vlock += shift
k1 += 2 * k2 * shift
pol = 0 if k1 > 0 else 1
say(f"lock point: band {band}, V_Ctrl {vlock:.4f} V ({shift * 1e3:+.2f} mV onto the fit's root, "
    f"{(f0 - fnom) / 1e3:+.1f} kHz from the target), K_vco {k1 / 1e6:.0f} MHz/V, pol {pol}")
print(f"kvco_mhz_v = {abs(k1) / 1e6:.1f}")

# Find the divider's phase and its edges on the whole transistor loop, reference held off
# The ten-cycle run takes 50 steps an oscillator cycle, as the fits and the free run do, so that
# trap's frequency warping (about -0.13%, -8 MHz) is the same in the model's fit and on the
# transistors. The tool notes advise 200 for jitter; at 50, steps that shrink at the reference's
# and the pulses' edges can move an oscillator cycle by at most 0.13% of 156 ps, 0.2 ps, each
# reference cycle. At 50 the run at tt, 200 MHz took 20438 steps against 39652 at 100, and CI's
# time needs that.
ten_cycle_steps = 50


def check_presets(name, log, **presets):
    """Stop when the initial transient solution left a preset node elsewhere than its .ic."""
    for node, value in presets.items():
        held = spicerun.initial(log, node)
        if abs(held - value) > 1e-3:
            raise SystemExit(f"run {name}: the operating point did not hold {node} ({held:.4f} "
                             f"for {value:.4f})")


def top(name, vctl0, vc10, tr0, ton, tinj, tstop, tsave, per_cycle, probes=""):
    params = dict(vctl0=vctl0, vc10=vc10, band=band, pol=pol, tr0=tr0, ton=ton, tinj=tinj,
                  tstop=tstop, tsave=tsave, tmax=tosc / per_cycle, **code_bits(code))
    deck = ASSEMBLY + spicerun.deck("loop_top.sp") + filter_ic("xtop.xlpf", vctl0, vc10) + probes
    log, data = simulate(name, deck, params, "top.txt")
    check_presets(name, log, vctl=vctl0)
    return log, data


code = 8
log, data = top("top_free", vlock, vlock, never, never, never, 22e-9, 2e-9, 50)
free = measure("phase", data, "--ref", 1, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
               "--level", 0, "--each")
fb_edges = series(free, "edge")
phd = (1 - free["phase_mean_s"] * fnom) % 1.0
say(f"divider: feedback edge {phd:.3f} cycles after a tank rising crossing, "
    f"{len(fb_edges)} edges in the free run")


# Phase-domain model fitted to the transistors
# The reference's first edge comes a quarter period in (see the deck).
tfirst = tref / 4


def settle(name, model, vref0, vc10, ph0, injon, tinj, cpon, probe, code, tstop, tsave, tmax):
    params = dict(model, vref0=vref0, vc10=vc10, ph0=ph0, injon=injon, tinj=tinj, cpon=cpon,
                  probe=probe, pol=pol, tfirst=tfirst, ton=20e-9, tstop=tstop, tsave=tsave,
                  tmax=tmax, **code_bits(code))
    deck = spicerun.deck("loop_settle.sp") + filter_ic("xlpf", vref0, vc10)
    log, data = simulate(name, deck, params, "settle.txt")
    check_presets(name, log, xph=ph0, vctl=vref0)
    return log, data


model = dict(f0=f0, v0=vlock, k1=k1, k2=k2, phd=phd, phn=0.0, lam=0.0)


def locked_phase(data, cycles=10):
    return measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 1, "--level",
                   vdd / 2, "--last", cycles)


# Settle from a phase error at the lock point, injection off
# The first-cut pulse generator shifts the tank's phase by a fixed amount at every pulse, which
# the phase model does not hold yet, so the settling run is the tracking loop alone (as in ACQ)
# and injection acts in the ten-cycle transistor run only.
# Two runs. The first starts with the feedback 20 ps after the reference's source edge; the
# receiver's delay and the pump's offset put the settled point 270 to 490 ps further, and the
# charge that C1 takes on the way leaves a slow tail from the filter's zero (about 380 kHz).
# The second starts at the phase where the first ended, with C1 and V_Ctrl back at the model's
# lock point (where it runs at 32 f_ref), so it starts some tens of ps from the settled point and its tail is that much
# smaller. Both run whole reference periods, so a phase at the end of one is a phase at the
# start of the next.
start_error = 20e-12
acquire_cycles, cycles = round(0.3e-6 / tref), round(0.4e-6 / tref)
ph_start = wrap(phd - fnom * tfirst - fnom * start_error, 32)
# Each run saves its last twenty cycles: where the feedback comes most of a period after the
# reference, the last reference edge's feedback edge falls past the end and ten saved cycles
# give nine.
log_a, data_a = settle("acquire", model, vlock, vlock, ph_start, 0, never, 1, 0, code,
                       acquire_cycles * tref, (acquire_cycles - 20) * tref, 0.5e-9)
acquired = locked_phase(data_a)
ph_acquired = wrap(spicerun.measured(log_a, "ph_end"), 32)
say(f"first settling run: feedback {wrap(acquired['phase_mean_s'], tref) * 1e12:.2f} ps after the "
    f"reference over its last ten cycles, {acquired['phase_spread_s'] * 1e12:.2f} ps spread, "
    f"C1 at {spicerun.measured(log_a, 'vc1_end'):.4f} V")
log_b, data_b = settle("settle", model, vlock, vlock, ph_acquired, 0, never, 1, 0, code,
                       cycles * tref, (cycles - 20) * tref, 0.5e-9)
settled = locked_phase(data_b)
before = measure("phase", data_b, "--ref", 0, "--ref-level", vdd / 2, "--vec", 1, "--level",
                 vdd / 2, "--to", (cycles - 10) * tref)
vctl_settled, vc1_settled = (spicerun.measured(log_b, k) for k in ("vctl_end", "vc1_end"))
dt_settled = wrap(settled["phase_mean_s"], tref)
drift = wrap(settled["phase_mean_s"] - before["phase_mean_s"], tref)
say(f"settling run: feedback {dt_settled * 1e12:.2f} ps after the reference, "
    f"{drift * 1e12:.2f} ps from the ten cycles before, V_Ctrl {vctl_settled:.4f} V")
print("Settling run (transistor PFD, pump, filter, bias, receiver and pulse generator with "
      "injection off; phase-domain oscillator and dividers):")
print(f"lock_err_ps = {settled['phase_spread_s'] * 1e12:.3f}")
print(f"settle_drift_ps = {abs(drift) * 1e12:.3f}")

# Ten reference cycles on transistors, started in lock with a phase error
late = 20e-12
t_fb = next((t for t in fb_edges if t - dt_settled + late - 2 * tref > 1e-9), None)
if t_fb is None:
    raise SystemExit("transistor run: no feedback edge late enough in the free run")
tr0 = t_fb - dt_settled + late - 2 * tref
ton = tr0 + tref + max(dt_settled, 0) + 0.3e-9
tinj = tr0 + 1.5 * tref
first, counted = 2, 10
edges = [tr0 + k * tref for k in range(first, first + counted + 1)]
probes = "".join(f".meas tran vc1_{k} find v(xtop.xlpf.n1) at={t - 0.1e-9:.6e}\n"
                 for k, t in enumerate(edges))
tsave, tstop = edges[0] - 0.2e-9, edges[-1] + 0.5e-9
log, data = top("top_lock", vctl_settled, vc1_settled, tr0, ton, tinj, tstop, tsave,
                ten_cycle_steps, probes)
count = measure("count", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                "--level", 0, "--from", tsave)
tie = measure("tie", data, "--vec", 2, "--minus", 3, "--level", 0, "--ratio", 32, "--ref", 0,
              "--ref-level", vdd / 2, "--from", edges[3])
power = -spicerun.measured(log, "idd_avg") * vdd
steps = [spicerun.measured(log, f"vc1_{k + 1}") - spicerun.measured(log, f"vc1_{k}")
         for k in range(counted)]
baseline = sum(steps[4:]) / len(steps[4:])
push = math.copysign(1, k1) * (steps[0] - baseline)
say("C1 steps a cycle (uV): " + ", ".join(f"{s * 1e6:.1f}" for s in steps))
worst = max((count["count_min"], count["count_max"]), key=lambda n: abs(n - 32))
print("Transistor run, ten reference cycles started in lock with the reference 20 ps late:")
print(f"tr_count = {worst:.0f}")
print(f"tr_sign = {1 if push < 0 else 0}")
print(f"dj_ps = {tie['dj_pp_s'] * 1e12:.3f}")
print(f"power_mw = {power * 1e3:.3f}")
print(f"tr_net_charge_fc = {C1 * baseline * 1e15:.2f}")
