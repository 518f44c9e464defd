#!/usr/bin/python3
# Loop bench
import math
import pathlib
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spicerun
from spicerun import ROOT, say

CELLS = ["vco_core", "windings", "ref_rx", "inj_pulse", "div2_cml", "cml2cmos", "tspc_div",
         "retime_ff", "pfd", "cp", "lpf", "bias", "cml_buf", "clk_gate"]
MEASURE = ROOT / "build" / "bin" / "measure"
ASSEMBLY = "".join(f".include {ROOT}/benches/assembly/{name}.spice\n"
                   for name in ("divider_chain", "bacrys_top"))

corner = spicerun.Corner(cells=CELLS)
vdd, fref = corner.vdd, corner.fref
fnom = 32 * fref
tosc, tref = 1 / fnom, 1 / fref
LSB_NOMINAL = 6e-12


def measure(command, path, *options):
    """Run the measurement program; every figure it prints, as floats (lists where repeated)."""
    done = subprocess.run([str(MEASURE), command, *map(str, options), str(path)],
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"measure {command} failed on {path}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


def series(figures, kind):
    """The per-cycle list that phase --each prints as KIND_0_s, KIND_1_s, ..."""
    values = []
    while f"{kind}_{len(values)}_s" in figures:
        values.append(figures[f"{kind}_{len(values)}_s"])
    return values


def simulate(name, deck, params, data):
    """One ngspice run with its steps and CPU time logged; returns the log and the data file."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spicerun.run(corner, name, deck, params)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    steps = next((int(l.split()[-1]) for l in log.splitlines() if "Transient timepoints" in l), -1)
    say(f"run {name}: {steps} time steps, {cpu:.1f} s CPU")
    target = corner.workdir / f"{name}.txt"
    (corner.workdir / data).replace(target)
    return log, target


def code_bits(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


def top(name, vctl0, band, pol, code, tr0, ton, tstop, tsave, steps_per_cycle, vc10=None):
    params = dict(vctl0=vctl0, vc10=vctl0 if vc10 is None else vc10, band=band, pol=pol,
                  tr0=tr0, ton=ton, tstop=tstop, tsave=tsave, tmax=tosc / steps_per_cycle,
                  **code_bits(code))
    return simulate(name, ASSEMBLY + spicerun.deck("loop_top.sp"), params, "top.txt")


def settle(name, model, vref0, vc10, ph0, injon, cpon, code, band, pol, tstop, tsave):
    params = dict(model, vref0=vref0, vc10=vc10, ph0=ph0, injon=injon, cpon=cpon, band=band, pol=pol,
                  tstop=tstop, tsave=tsave, **code_bits(code))
    return simulate(name, spicerun.deck("loop_settle.sp"), params, "settle.txt")


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


# Vectors in the transistor run's data: ref, fb, pp, pn, cki
REF, FB, PP, PN = 0, 1, 2, 3

# Fit the oscillator at this corner, both bands, ref held off
say(f"corner {corner.name}: fref {fref / 1e6:.1f} MHz, oscillator target {fnom / 1e9:.4f} GHz")
never = 1.0


def oscillator(band, vctl):
    name = f"osc_b{band}_{int(round(vctl * 1000))}"
    log, data = top(name, vctl, band, 1 - band, 8, never, never, 16e-9, 5e-9, 50)
    f = measure("freq", data, "--vec", PP, "--minus", PN, "--level", 0, "--from", 8e-9)["freq_hz"]
    after = measure("phase", data, "--ref", FB, "--ref-level", vdd / 2, "--vec", PP, "--minus", PN,
                    "--level", 0)["phase_mean_s"]
    say(f"band {band} at {vctl:.3f} V: {f / 1e9:.4f} GHz")
    return f, (1 - after * f) % 1.0


window = (0.15, vdd - 0.15)
ends = {}
for band in (0, 1):
    ends[band] = [(v, *oscillator(band, v)) for v in window]
candidates = []
for band, points in ends.items():
    (v1, f1, _), (v2, f2, _) = points
    if min(f1, f2) <= fnom <= max(f1, f2):
        vlock = v1 + (fnom - f1) * (v2 - v1) / (f2 - f1)
        candidates.append((abs(vlock - vdd / 2), band, vlock))
if not candidates:
    raise SystemExit(f"neither band reaches {fnom / 1e9:.4f} GHz at this corner")
_, band, vlock = min(candidates)

# Refine the lock point and the local tuning curve
points = [(v, f, phd) for v, f, phd in ends[band]]
for _ in range(2):
    v, f, phd = vlock, *oscillator(band, vlock)
    points.append((v, f, phd))
    near = sorted(points, key=lambda p: abs(p[0] - vlock))[:2]
    (va, fa, _), (vb, fb_, _) = near
    vlock = va + (fnom - fa) * (vb - va) / (fb_ - fa)
    vlock = min(max(vlock, window[0]), window[1])
near = sorted(points, key=lambda p: abs(p[0] - vlock))[:3]
(va, fa, _), (vb, fb_, _), (vc, fc, _) = near
# quadratic through three points, about vlock
k2 = ((fa - fb_) / (va - vb) - (fb_ - fc) / (vb - vc)) / (va - vc)
k1 = (fa - fb_) / (va - vb) - k2 * (va + vb - 2 * vlock)
f0 = fa - k1 * (va - vlock) - k2 * (va - vlock) ** 2
phd = near[0][2]
pol = 0 if k1 > 0 else 1
say(f"lock point: band {band}, V_Ctrl {vlock:.4f} V, K_vco {k1 / 1e6:.0f} MHz/V, pol {pol}")

# Fit injection on transistors: the phase the pulses pull the tank to, and beta
inj_start = 6e-9


def injection_transistor(shift):
    log, data = top(f"inj_{int(shift * 1e12)}", vlock, band, pol, 8, inj_start + shift, never,
                    inj_start + shift + 8 * tref, inj_start, 100)
    return measure("phase", data, "--ref", REF, "--ref-level", vdd / 2, "--vec", PP, "--minus", PN,
                   "--level", 0, "--each")


def pulled(sequence):
    """Tank phase at each reference edge, cycles modulo a half cycle, and beta from its decay."""
    phases = [(-d * fnom) % 0.5 for d in sequence]
    final = phases[-1]
    errors = [wrap(p - final, 0.5) for p in phases[:-2]]
    ratios = [errors[i + 1] / errors[i] for i in range(len(errors) - 1) if abs(errors[i]) > 0.01]
    if not ratios:
        return final, None
    return final, 1 - sorted(ratios)[len(ratios) // 2]


final_tr, beta_tr = pulled(series(injection_transistor(0.0), "delay"))
if beta_tr is None:
    final_tr, beta_tr = pulled(series(injection_transistor(tosc / 4), "delay"))
if beta_tr is None:
    raise SystemExit("injection fit: the tank started too close to its locked phase twice")
say(f"transistors: locked tank phase {final_tr:.3f} cycles after the reference edge, beta {beta_tr:.2f}")

# Fit the phase model's injection to the transistors
model = dict(f0=f0, v0=vlock, k1=k1, k2=k2, amp=0.8, phd=phd, phn=0.0, lam=2e10)


def injection_model(phn, lam):
    log, data = settle("inj_model", dict(model, phn=phn, lam=lam), vlock, vlock, 0.0, 1, 0, 8,
                       band, pol, 8 * tref, 0.0)
    return series(measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 2,
                          "--minus", 3, "--level", 0, "--each"), "delay")


final_model, beta_model = pulled(injection_model(0.0, model["lam"]))
if beta_model is None:
    final_model, beta_model = pulled(injection_model(0.25, model["lam"]))
    final_model -= 0.25
if beta_model is None or not 0 < beta_model < 1:
    raise SystemExit("injection fit: the phase model gave no usable decay")
model["phn"] = wrap(final_tr - final_model, 0.5)
model["lam"] *= math.log(1 - beta_tr) / math.log(1 - beta_model)
say(f"phase model: neutral phase {model['phn']:.3f} cycles, injection rate {model['lam']:.3g} /s")

# Settle with injection off at two trim codes, as the calibration would
cycles_off = round(1.2e-6 / tref)


def locked_phase(data, cycles=10):
    return measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 1, "--level",
                   vdd / 2, "--last", cycles)


def settle_off(code, start_error):
    ph0 = wrap(phd - 16 - fnom * start_error, 32)
    log, data = settle(f"settle_off_{code}", model, vlock, vlock, ph0, 0, 1, code, band, pol,
                       cycles_off * tref, (cycles_off - 12) * tref)
    return locked_phase(data)["phase_mean_s"], log


dt_mid, _ = settle_off(8, 20e-12)
dt_low, _ = settle_off(0, 20e-12)
lsb = (dt_mid - dt_low) / 8
say(f"injection off: feedback {dt_mid * 1e12:.1f} ps after the reference at code 8, "
    f"{lsb * 1e12:.2f} ps a code")
if abs(lsb) < LSB_NOMINAL / 3:
    raise SystemExit("trim: the code moves the settled phase too little to choose one")

# Choose the code that puts the pulses on the tank's neutral phase
pinned = ((phd - final_tr) % 0.5) * tosc
options = []
for n in range(-64, 64):
    arrival = wrap(pinned + n * tosc / 2, tref)
    for code in range(16):
        options.append((abs(arrival - (dt_mid + (code - 8) * lsb)), code, arrival))
miss, code, arrival = min(options)
say(f"trim code {code}: feedback pinned {arrival * 1e12:.1f} ps after the reference, "
    f"{miss * 1e12:.1f} ps from where the pump settles")

# Settle with injection on from a phase error
cycles_on = round(3e-6 / tref)
log_off, data_off = settle(f"settle_start", model, vlock, vlock,
                           wrap(phd - 16 - fnom * arrival, 32), 0, 1, code, band, pol,
                           cycles_off * tref, (cycles_off - 2) * tref)
start = {k: spicerun.measured(log_off, k) for k in ("vctl_end", "vc1_end", "ph_end")}
error = 0.1
log_on, data_on = settle("settle", model, start["vctl_end"], start["vc1_end"],
                         start["ph_end"] + error, 1, 1, code, band, pol, cycles_on * tref,
                         (cycles_on - 12) * tref)
settled = locked_phase(data_on)
vsettled = {k: spicerun.measured(log_on, k) for k in ("vctl_end", "vc1_end")}
dt_settled = settled["phase_mean_s"]
say(f"settling run: feedback {dt_settled * 1e12:.2f} ps after the reference, "
    f"V_Ctrl {vsettled['vctl_end']:.4f} V")
print(f"lock_err_ps = {settled['phase_spread_s'] * 1e12:.3f}")
print(f"settle_vctl_v = {vsettled['vctl_end']:.4f}")
print(f"settle_code = {code}")

# Find the feedback edges of the transistor loop before the reference starts
log, data = top("top_free", vsettled["vctl_end"], band, pol, code, never, never, 18e-9, 4e-9, 50,
                vsettled["vc1_end"])
fb_edges = measure("phase", data, "--ref", FB, "--ref-level", vdd / 2, "--vec", PP, "--minus", PN,
                   "--level", 0, "--each")
fb_times = series(fb_edges, "edge")

# Start the reference so that the feedback sits where the settling run left it
lead, counted = 2, 10
i_cp, c1 = 125e-6, 60e-12


def transistor_run(name, vctl0, vc10, shift):
    t_fb = next((t for t in fb_times if t > 9e-9), None)
    if t_fb is None:
        raise SystemExit("transistor run: no feedback edge after the oscillator has started")
    tr0 = t_fb - dt_settled + shift
    ton = tr0 + tref + max(dt_settled, 0) + 0.3e-9
    tsave = tr0 + lead * tref - 0.2e-9
    tstop = tr0 + (lead + counted) * tref - 0.2e-9
    log, data = top(name, vctl0, band, pol, code, tr0, ton, tstop, tsave, 200, vc10)
    result = {
        "count": measure("count", data, "--ref", REF, "--ref-level", vdd / 2, "--vec", PP,
                         "--minus", PN, "--level", 0, "--from", tsave),
        "tie": measure("tie", data, "--vec", PP, "--minus", PN, "--level", 0, "--ratio", 32,
                       "--ref", REF, "--ref-level", vdd / 2, "--from", tsave),
        "phase": measure("phase", data, "--ref", REF, "--ref-level", vdd / 2, "--vec", FB,
                         "--level", vdd / 2, "--from", tsave),
        "power_w": -spicerun.measured(log, "idd_avg") * vdd,
        "dv1": spicerun.measured(log, "vc1_end") - spicerun.measured(log, "vc1_start"),
    }
    say(f"run {name}: {result['count']['count_min']:.0f} to {result['count']['count_max']:.0f} "
        f"cycles a reference period, dj {result['tie']['dj_pp_s'] * 1e12:.2f} ps, "
        f"C1 moved {result['dv1'] * 1e3:.3f} mV")
    return result


vctl0, vc10 = vsettled["vctl_end"], vsettled["vc1_end"]
steady = transistor_run("top_lock", vctl0, vc10, 0.0)

# Repeat at the V_Ctrl where the pump's mean net charge would be zero
charge = c1 * steady["dv1"] / counted
if abs(charge) / i_cp > 0.5e-12:
    step = charge * fref * beta_tr * fnom / (i_cp * abs(k1))
    say(f"net pump charge {charge * 1e15:.1f} fC a cycle: V_Ctrl moved by {step * 1e3:.2f} mV")
    again = transistor_run("top_lock_moved", vctl0 + step, vc10 + step, 0.0)
    if abs(again["dv1"]) < abs(steady["dv1"]):
        steady = again

# Preset phase error, reference late
late = 10e-12
shifted = transistor_run("top_error", vctl0, vc10, late)
push = math.copysign(1, k1) * math.copysign(1, shifted["dv1"] - steady["dv1"])
counts = steady["count"]
worst = max((counts["count_min"], counts["count_max"]), key=lambda n: abs(n - 32))

print("Transistor run started in lock:")
print(f"tr_count = {worst:.0f}")
print(f"tr_sign = {1 if push < 0 else 0}")
print(f"dj_ps = {steady['tie']['dj_pp_s'] * 1e12:.3f}")
print(f"power_mw = {steady['power_w'] * 1e3:.3f}")
print(f"tr_phase_spread_ps = {steady['phase']['phase_spread_s'] * 1e12:.3f}")
