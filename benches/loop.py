#!/usr/bin/python3
# Loop bench
import atexit
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lpf
import spicerun
from spicerun import ROOT, measure, say

CELLS = ["vco_core", "windings", "ref_rx", "inj_pulse", "div2_cml", "cml2cmos", "tspc_div",
         "tspc_div_holdhi", "tspc_div_holdlo", "fb_hold_ff", "retime_ff", "pfd", "cp", "lpf", "bias",
         "tail_ref", "cml_buf", "clk_gate"]
ASSEMBLY = "".join(f".include {ROOT}/benches/assembly/{name}.spice\n"
                   for name in ("divider_chain", "bacrys_top"))
MODEL = ROOT / "build" / "bin" / "bacrys_model"

corner = spicerun.Corner(cells=CELLS)
vdd, fref = corner.vdd, corner.fref
fnom = 32 * fref
tosc, tref = 1 / fnom, 1 / fref
never = 1.0
C1 = 60e-12
# ngspice runs side by side within one point
WORKERS = int(os.environ.get("LOOP_WORKERS", "3"))
POOL = concurrent.futures.ThreadPoolExecutor(WORKERS)
atexit.register(spicerun.report_cpu)


def simulate(name, deck, params, data, fallback=None):
    """One ngspice run, its steps and CPU time logged; returns the log and the data file."""
    target = corner.workdir / f"{name}.txt"
    if data:
        # each run writes its own data file, since runs of one deck go side by side
        if f"wrdata {data} " not in deck:
            raise SystemExit(f"run {name}: the deck writes no {data}")
        deck = deck.replace(f"wrdata {data} ", f"wrdata {target.name} ")
    log = spicerun.run(corner, name, deck, params, fallback)
    steps = next((l.split("=")[-1].strip() for l in log.splitlines()
                  if "Transient timepoints" in l), "unknown")
    say(f"run {name}: {steps} time steps, {spicerun.CPU[name]:.0f} s CPU")
    return log, target


def series(figures, kind):
    """The per-cycle list that phase --each prints as KIND_0_s, KIND_1_s, ..."""
    values = []
    while f"{kind}_{len(values)}_s" in figures:
        values.append(figures[f"{kind}_{len(values)}_s"])
    return values


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def code_bits(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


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


def check_presets(name, log, **presets):
    """Stop when the initial transient solution left a preset node elsewhere than its .ic."""
    for node, value in presets.items():
        held = spicerun.initial(log, node)
        if abs(held - value) > 1e-3:
            raise SystemExit(f"run {name}: the operating point did not hold {node} ({held:.4f} "
                             f"for {value:.4f})")


class ModelFailed(Exception):
    pass


def model(command, *options):
    """Figures that the loop model prints as 'name = number'."""
    if not MODEL.exists():
        raise SystemExit(f"{MODEL} is missing; build it with make model")
    done = subprocess.run([str(MODEL), command, *map(str, options)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise ModelFailed(f"model {command} failed: {done.stderr.strip()[-2000:]}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            say(f"model: {line}")
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"model {command} printed an unparsed line: {line!r}") from None
    return figures


say(f"loop bench at corner {corner.name}: {vdd:g} V, {corner.temp:g} C, qw {corner.qw:g}, "
    f"reference {fref / 1e6:.0f} MHz, oscillator target {fnom / 1e9:.4f} GHz")


# Oscillator with its loads, reference held off
# The frequency is read over 6 to 12 ns. The kicked tank's frequency still creeps up as its
# amplitude settles: at tt, 6.4 GHz, 6 to 11 ns read 0.24 MHz below 8 to 16 ns, which is 0.5 mV of
# V_Ctrl and under 0.2 ps of drift a reference cycle.
def oscillator(name, band, vctl, ramp=0.0, tramp=never, tstop=12e-9, probes="", ramp2=0.0, tramp2=2 * never):
    params = dict(vctl0=vctl, ramp=ramp, tramp=tramp, ramp2=ramp2, tramp2=tramp2, band=band, tr0=never,
                  injon=0, tstop=tstop, tsave=3e-9, tmax=tosc / 50)
    deck = spicerun.deck("loop_osc.sp").replace("\nrun\n", "\nrun\n" + probes)
    return simulate(name, deck, params, "osc.txt")


def frequency(band, vctl, **ramp):
    log, data = oscillator(f"osc_b{band}_{round(vctl * 1000)}", band, vctl, **ramp)
    f = measure("freq", data, "--vec", 1, "--minus", 2, "--level", 0, "--from", 6e-9,
                "--to", 12e-9)["freq_hz"]
    say(f"band {band} at {vctl:.3f} V: {f / 1e9:.4f} GHz")
    return f, log


# A band's curve over the pump's window in one run: the first value read over 6 to 12 ns as above,
# then V_Ctrl stepped over 0.5 ns to each next value and the frequency read over the 6 ns from
# 2 ns after the step. Three runs, each with its own start-up, took 36 ns for the three values.
CURVE_HOLD, CURVE_SETTLE = 8.5e-9, 2e-9


def curve(band, values):
    first, second, third = values
    step1, step2 = 12e-9, 12e-9 + CURVE_HOLD
    log, data = oscillator(f"osc_b{band}_curve", band, first, ramp=second - first, tramp=step1,
                           ramp2=third - second, tramp2=step2, tstop=step2 + CURVE_HOLD)
    found = []
    for value, start, stop in ((first, 6e-9, step1), (second, step1 + 0.5e-9 + CURVE_SETTLE, step2),
                               (third, step2 + 0.5e-9 + CURVE_SETTLE, step2 + CURVE_HOLD)):
        f = measure("freq", data, "--vec", 1, "--minus", 2, "--level", 0, "--from", start, "--to", stop)["freq_hz"]
        say(f"band {band} at {value:.3f} V: {f / 1e9:.4f} GHz")
        found.append((value, f))
    return found


def parabola(points, centre):
    """f0, k1, k2 of f = f0 + k1 (v - centre) + k2 (v - centre)^2 through three points."""
    (va, fa), (vb, fb), (vc, fc) = points
    k2 = ((fa - fb) / (va - vb) - (fb - fc) / (vb - vc)) / (va - vc)
    k1 = (fa - fb) / (va - vb) - k2 * (va + vb - 2 * centre)
    f0 = fa - k1 * (va - centre) - k2 * (va - centre) ** 2
    return f0, k1, k2


def root(f0, k1, k2, target):
    """Offset from the parabola's centre where it reaches target, by Newton's method."""
    shift = 0.0
    for _ in range(8):
        shift -= (f0 - target + k1 * shift + k2 * shift ** 2) / (k1 + 2 * k2 * shift)
    return shift


# Receiver and pulse generator edges, tank held at VDD, the receiver loaded as in the IP
def edge_times():
    third = 1e-9 + 2 / fref
    body = f"""
Vdd vdd 0 {{vdd}}
Vref refs 0 pulse(0 {{vdd}} 1n 50p 50p {{1/(2*fref)-50p}} {{1/fref}})
Xrs refs refin 0 rppd w=1u l=2u b=0
Xbias ib_vco ib_cp ib_div ib_buf vmid vdd 0 bias
Xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=8
Xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u
Xldiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.5u
Xlbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
Xrx refin ref vdd 0 ref_rx
Vhigh highs 0 {{vdd}}
Xrinj highs inj_en 0 rppd w=0.5u l=4u b=0
Vlow lows 0 0
Xrsmp highs smp_en 0 rppd w=0.5u l=4u b=0
Xrip lows ip 0 rppd w=0.5u l=4u b=0
Xinj ref inj_en smp_en vdd vdd ip late vdd 0 inj_pulse
Xrfb lows fb 0 rppd w=1u l=2u b=0
Xpfd ref fb up upb dn dnb lock miss lows vdd 0 pfd
Xhold ref lows hold vdd 0 fb_hold_ff
.options method=trap klu
.tran 2p {1 / fref * 3.5 + 1e-9:.4g} 0 5p
.meas tran t_ref trig v(refs) val={{vdd/2}} rise=3 targ v(ref) val={{vdd/2}} rise=1 td={third:.4g}
.meas tran t_pulse trig v(refs) val={{vdd/2}} rise=3 targ v(xinj.g) val={{vdd/2}} rise=1 td={third:.4g}
.meas tran t_width trig v(xinj.g) val={{vdd/2}} rise=1 td={third:.4g} targ v(xinj.g) val={{vdd/2}} fall=1 td={third:.4g}
.meas tran t_sample trig v(xinj.g) val={{vdd/2}} rise=1 td={third:.4g} targ v(xinj.nsclk) val={{vdd/2}} fall=1 td={third:.4g}
.control
set num_threads=1
run
quit
.endc
"""
    log = spicerun.run(corner, "edges", body)
    return tuple(spicerun.measured(log, k) for k in ("t_ref", "t_pulse", "t_width", "t_sample"))


# the pump's window, over which both bands are fitted
window = (0.15, vdd / 2, vdd - 0.15)


# Both bands' fits over the pump's window, beside the filter and the edges
def fit_bands():
    filter_job = POOL.submit(lambda: lpf.values(corner))
    edges_job = POOL.submit(lambda: edge_times())
    curves = dict(zip((0, 1), POOL.map(lambda b: curve(b, window), (0, 1))))
    fits = {b: parabola(points, vdd / 2) for b, points in curves.items()}
    return curves, fits, filter_job.result(), edges_job.result()


def reaches(curve):
    """Whether a band's three points span 32 f_ref inside the pump's window."""
    freqs = [f for _, f in curve]
    return min(freqs) <= fnom <= max(freqs)


def decide_band(curves, fits):
    """The band that the logic ends in, from both bands' free-running fits alone: the model's band
    count, or the other band where the counted one does not reach 32 f_ref, since TRIM then times
    out and takes the other band once."""
    path = corner.workdir / "fits.params"
    lines = [f"# {corner.name}, both bands' free-running fits, written by the loop bench", f"fref = {fref:.9g}"]
    for b, (bf0, bk1, bk2) in fits.items():
        lines += [f"f0_{b} = {bf0:.9g}", f"v0_{b} = {vdd / 2:.6g}", f"k1_{b} = {bk1:.6g}", f"k2_{b} = {bk2:.6g}"]
    lines += [f"vmin = {window[0]:.4g}", f"vmax = {window[-1]:.4g}"]
    path.write_text("\n".join(lines) + "\n")
    counted = int(model("count", path)["band_counted"])
    reach = {b: reaches(curves[b]) for b in (0, 1)}
    if reach[counted]:
        decided = counted
    elif reach[1 - counted]:
        decided = 1 - counted
    else:
        raise SystemExit(f"neither band reaches {fnom / 1e9:.4f} GHz at this corner")
    say(f"band: the count takes band {counted}, which {'reaches' if reach[counted] else 'does not reach'} "
        f"{fnom / 1e9:.4f} GHz; every run of this point is made in band {decided}")
    return decided


# The whole IP's free run places the ten-cycle runs' reference by its feedback edges, which come at
# about 4, 9, 14 and 19 ns, and needs those past 11 ns
FREE_STOP = 22e-9


# Lock point, phase response, pump and divider phase in one band
def band_runs(band, curves, fits):
    # Refit the band about its lock point, with the varactors' charge from a step of V_Ctrl
    # The step comes after the frequency window and is read over whole tank cycles.
    RAMP, TRAMP = 0.05, 12.3e-9
    charge = (f"meas tran t_before when v(pp)=v(pn) rise=1 from={TRAMP - 0.3e-9:.4g}\n"
              f"meas tran t_after when v(pp)=v(pn) rise=1 from={TRAMP + 2.0e-9:.4g}\n"
              "meas tran q_ramp integ i(vctl) from=t_before to=t_after\n")
    vguess = vdd / 2 + root(*fits[band], fnom)
    points = list(curves[band])
    for attempt in range(3):
        fguess, log = frequency(band, vguess, ramp=RAMP, tramp=TRAMP, tstop=TRAMP + 2.6e-9, probes=charge)
        cvar = abs(spicerun.measured(log, "q_ramp")) / RAMP
        points.append((vguess, fguess))
        # Keep the mid-rail point, where the logic's band count reads the fit, so that the count
        # takes the same band from this fit as from the free-running one
        middle = next(p for p in points if p[0] == vdd / 2)
        near = [middle] + sorted((p for p in points if p is not middle), key=lambda p: abs(p[0] - vguess))[:2]
        f0, k1, k2 = parabola(near, vguess)
        shift = root(f0, k1, k2, fnom)
        if abs(shift) < 5e-3:
            break
        vguess += shift
    else:
        raise SystemExit(f"the fit of band {band} is still {shift * 1e3:.0f} mV from {fnom / 1e9:.4f} GHz "
                         f"after three runs")
    vlock = vguess + shift
    k1 = k1 + 2 * k2 * shift
    pol = 0 if k1 > 0 else 1

    # Run the pump and the free run beside the phase response's runs
    # The PRC's runs take 50 steps a cycle, as the fits do, and sixteen positions two to a run, as
    # the inj bench does: the settling run, the model's equilibrium and its lock and relock read the
    # curve between its points, and with eight, whose second pulses land where the first moved the
    # tank, lock_err at ss and 200 MHz read 11.9 ps against 2.9 ps from eight one-pulse runs (by
    # hand on the extracted core). The run of one pulse at the zero gives only printed figures, which
    # the inj bench prints at ss, so it is not made here.
    pump_job = POOL.submit(lambda: pump.characterise(corner, vctl=vlock, pol=pol))
    free_job = POOL.submit(lambda: top(f"top_free_b{band}", band, pol, vlock, vlock, never, never, never,
                                       FREE_STOP, 2e-9, 50, 8, 0))
    response = prc.measure(corner, band, vlock, positions=16, workers=max(1, WORKERS - 1), steps=50,
                           ref_period=1 / fref, zero=False)
    charge_pump = pump_job.result()
    log, data = free_job.result()
    free = measure("phase", data, "--ref", 1, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                   "--level", 0, "--each")
    # The whole IP's tank at the refit's lock point, settled, where the ten-cycle runs take place
    # The oscillator deck drives vctl from a source and loads the I and Q clocks with capacitors, and
    # at tt and 200 MHz the whole IP ran 2.1 MHz faster at the same V_Ctrl (which difference makes it
    # was not traced), which moved the transistors' lock
    # point along the phase response's flat top, past its peak (doc/failures/loop-ten-cycle-walk.md).
    # The model and the settling run take the band's refit moved to this frequency.
    f_top = measure("freq", data, "--vec", 2, "--minus", 3, "--level", 0, "--from", 12e-9, "--to", FREE_STOP)["freq_hz"]
    return dict(band=band, vlock=vlock, f0=f_top, k1=k1, k2=k2, cvar=cvar, pol=pol, response=response,
                charge_pump=charge_pump, fb_edges=series(free, "edge"),
                phd=(1 - free["phase_mean_s"] * fnom) % 1.0, f_top=f_top)


def sampler_instant(response):
    """Where the sampler's reading flips, after the pulse start: the restoring zero's crossing
    plus the sampler's measured error. Its clock edge comes 22 to 72 ps later, and a model that
    took the edge put its null that far from the zero and walked the locked loop off by 25 MHz
    and more (doc/failures/model-locked-drift.md)."""
    if "zero_s" not in response:
        return response.get("t_smp_s", t_sample)
    return response["zero_s"] + response["sampler_err_s"]


def write_params(path, runs):
    """The loop model's parameter file from the fits and one band's runs."""
    lines = [f"# {corner.name}, {vdd:g} V, {corner.temp:g} C, band {runs['band']}, written by the loop bench",
             f"fref = {fref:.9g}"]
    for b, (bf0, bk1, bk2) in fits.items():
        bv0 = vdd / 2
        if b == runs["band"]:
            bf0, bk1, bk2, bv0 = runs["f0"], runs["k1"], runs["k2"], runs["vlock"]
        lines += [f"f0_{b} = {bf0:.9g}", f"v0_{b} = {bv0:.6g}", f"k1_{b} = {bk1:.6g}", f"k2_{b} = {bk2:.6g}"]
    pump_figures, response = runs["charge_pump"], runs["response"]
    lines += [f"vmin = {window[0]:.4g}", f"vmax = {window[-1]:.4g}",
              f"icp = {pump_figures['icp']:.6g}", f"qoff = {pump_figures['qoff']:.6g}",
              f"trim_lsb = {pump_figures['trim_lsb']:.6g}", f"pfd_reset = {pump_figures['pfd_reset']:.6g}",
              f"lock_window = {pump_figures['lock_window']:.6g}",
              f"r = {r_lpf:.6g}", f"c1 = {c1_lpf:.6g}", f"c2 = {c2_lpf + runs['cvar']:.6g}",
              f"t_fb = {runs['phd'] * tosc:.6g}", f"t_ref = {t_ref:.6g}", f"t_pulse = {response['t_pulse_s']:.6g}",
              f"t_smp = {sampler_instant(response):.6g}",
              f"prc_period = {1 / response['f_osc']:.6g}", f"prc_n = {len(response['table'])}"]
    for k, (t, dphi) in enumerate(response["table"]):
        lines += [f"prc_t_{k} = {t:.6g}", f"prc_dphi_{k} = {dphi:.6g}"]
    path.write_text("\n".join(lines) + "\n")
    return lines


# Divider phase on the whole transistor IP, reference held off
def reference(tr0, tstop, step_at=None, step=0.0, edge=50e-12):
    """The reference source, rising at tr0 and every period after, STEP hertz faster from step_at.

    Each edge is centred on its time, since the edges run reads the receiver's delay from the
    source's mid-swing. Edges that started at their time put the reference 25 ps late."""
    if tr0 >= tstop:
        return "Vref refs 0 0\n"
    points, t, period = ["0 0"], tr0, tref
    while t < tstop:
        if step_at is not None and t >= step_at:
            period = 1 / (fref + step)
        points += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} {vdd:g}",
                   f"{t + period / 2 - edge / 2:.6e} {vdd:g}", f"{t + period / 2 + edge / 2:.6e} 0"]
        t += period
    return "Vref refs 0 pwl(" + "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4)) + ")\n"


# At ss and 192 MHz the whole IP's initial point failed even with 1000 Newton iterations at the
# model's equilibrium, and converged in seconds with ten times the default gmin.
TOP_FALLBACK = ".options gmin=1e-11\n"


def top(name, band, pol, vctl0, vc10, tr0, ton, tinj, tstop, tsave, per_cycle, code, qsel, probes="",
        step_at=None, step=0.0, skip_at=None):
    """Whole-IP run; injection is off for one reference period about skip_at."""
    skip_at = 2 * never if skip_at is None else skip_at
    params = dict(vctl0=vctl0, vc10=vc10, band=band, pol=pol, qsel=qsel, tr0=tr0, ton=ton, tinj=tinj,
                  tskip=skip_at - tref / 2, tback=skip_at + tref / 2,
                  tstop=tstop, tsave=tsave, tmax=tosc / per_cycle, **code_bits(code))
    deck = (ASSEMBLY + spicerun.deck("loop_top.sp") + "\n" + reference(tr0, tstop, step_at, step)
            + filter_ic("xtop.xlpf", vctl0, vc10) + probes)
    log, data = simulate(name, deck, params, "top.txt", fallback=TOP_FALLBACK)
    check_presets(name, log, vctl=vctl0)
    return log, data


# Phase response and pump at the corner
import prc  # noqa: E402
import pump  # noqa: E402



def same_band(source, figures, key="band", source_band=None):
    """Stop where a model run of this point ended in another band than the bench's runs."""
    runs_band = band if source_band is None else source_band
    if int(figures[key]) != runs_band:
        raise SystemExit(f"{source} ends in band {int(figures[key])} and the bench's runs are in band "
                         f"{runs_band}")


# Block runs at this point, in the band that the logic takes, decided once from the fits
curves, fits, (r_lpf, c1_lpf, c2_lpf), (t_ref, t_pulse, t_width, t_sample) = fit_bands()
params_file = corner.workdir / "model.params"
runs = band_runs(decide_band(curves, fits), curves, fits)
lines = write_params(params_file, runs)
chosen = model("band", params_file)
say(f"band: the model's count takes band {int(chosen['band_counted'])} and the logic enables "
    f"injection in band {int(chosen['band'])}; the runs were made in band {runs['band']}")
same_band("the model's logic from reset to injection", chosen, source_band=runs["band"])
band, vlock, pol, cvar = runs["band"], runs["vlock"], runs["pol"], runs["cvar"]
f0, k1, k2 = runs["f0"], runs["k1"], runs["k2"]
response, charge_pump = runs["response"], runs["charge_pump"]
fb_edges, phd = runs["fb_edges"], runs["phd"]
say(f"lock point: band {band}, V_Ctrl {vlock:.4f} V, K_vco {k1 / 1e6:.0f} MHz/V, pol {pol}; "
    f"the varactors put {cvar * 1e12:.3f} pF on vctl")
say(f"filter: R {r_lpf / 1e3:.2f} kOhm, C1 {c1_lpf * 1e12:.2f} pF, C2 {c2_lpf * 1e12:.2f} pF")
say(f"edges: reference to the PFD {t_ref * 1e12:.1f} ps, to the pulse {t_pulse * 1e12:.1f} ps, "
    f"pulse {t_width * 1e12:.1f} ps wide, sampler clock {t_sample * 1e12:.1f} ps after the pulse start")
say("pump: " + ", ".join(f"{k} {v:.4g}" for k, v in charge_pump.items()))
say(f"divider: feedback edge {phd:.3f} cycles after a tank rising crossing, "
    f"{len(fb_edges)} edges in the free run")
say(f"whole IP at the refit's lock point with the reference held low: the tank at {runs['f_top'] / 1e9:.5f} GHz, "
    f"{(runs['f_top'] - fnom) / 1e6:+.3f} MHz from 32 f_ref over 12 to 22 ns; the model takes the refit moved by that")
print(f"top_free_detune_mhz = {(runs['f_top'] - fnom) / 1e6:.4f}")
print(f"band = {band}")
print(f"kvco_mhz_v = {abs(k1) / 1e6:.1f}")
restoring = [z for z in response["zeros"] if z["restoring"]]
print(f"prc_zeros = {len(response['zeros'])}")
print(f"prc_restoring_zeros = {len(restoring)}")
print(f"prc_peak_lo_rad = {response['peak_lo_rad']:.4f}")
print(f"prc_peak_hi_rad = {response['peak_hi_rad']:.4f}")
print(f"sw_node_min_v = {response['node_min_v']:.4f}")
print(f"sw_off_ua = {response['off_current_a'] * 1e6:.4f}")
print(f"conduction_ps = {response['conduction_s'] * 1e12:.3f}")
print(f"conduction_min_ps = {response['conduction_min_s'] * 1e12:.3f}")
print(f"conduction_max_ps = {response['conduction_max_s'] * 1e12:.3f}")
if restoring:
    if "pulse_energy_pct" in response:
        print(f"switch_on_ohm = {response['switch_on_ohm']:.2f}")
        print(f"switch_mean_ohm = {response['switch_mean_ohm']:.2f}")
        print(f"branch_on_ohm = {response['branch_on_ohm']:.2f}")
        print(f"pulse_energy_pct = {response['pulse_energy_pct']:.3f}")
        print(f"envelope_ring_pct = {response['envelope_ring_pct']:.3f}")
        if response["envelope_tau_s"]:
            print(f"envelope_tau_ns = {response['envelope_tau_s'] * 1e9:.4f}")
        print(f"prc_ampm_rad = {response['prc_ampm_rad']:.4f}")
    print(f"prc_zero_ps = {response['zero_s'] * 1e12:.3f}")
    print(f"prc_beta = {response['beta']:.4f}")
    print(f"prc_polarity_ok = {1 if response['polarity_ok'] else 0}")
    print(f"sampler_err_ps = {response['sampler_err_s'] * 1e12:.3f}")
else:
    say("the phase response has no restoring zero here, so injection cannot hold the tank's phase, and "
        "pulse_energy_pct, envelope_ring_pct and prc_ampm_rad are not measured; the model and the runs "
        "below go on with the curve as measured")
t_smp = sampler_instant(response)
say(f"sampler instant in the model: {t_smp * 1e12:.1f} ps after the pulse start")
say(f"model parameters in {params_file}")


# Tracking loop, lock and relock in the model
# A model run that fails leaves its rows without a figure, and the transistor runs go on.
try:
    gain = model("loopgain", params_file)
    print(f"ftl_bw_mhz = {gain['ftl_bw_mhz']:.4f}")
    print(f"ftl_pm_deg = {gain['ftl_pm_deg']:.3f}")
except ModelFailed as error:
    say(f"{error}; ftl_bw and ftl_pm get no figure")
# The model's pump delivers I_cp at every width; near lock the pump gives pfd_gain times that.
# The same linear loop with I_cp scaled by it, printed beside the rows and judged by none.
scaled = corner.workdir / "model_pump_gain.params"
icp_line = f"icp = {charge_pump['icp']:.6g}"
if lines.count(icp_line) != 1:
    raise SystemExit("the model parameters have no single I_cp line to scale")
scaled.write_text("\n".join(f"icp = {charge_pump['icp'] * charge_pump['pfd_gain']:.6g}"
                             if line == icp_line else line for line in lines) + "\n")
print(f"pfd_gain = {charge_pump['pfd_gain']:.4f}")
try:
    small = model("loopgain", scaled)
    print(f"ftl_bw_pump_gain_mhz = {small['ftl_bw_mhz']:.4f}")
    print(f"ftl_pm_pump_gain_deg = {small['ftl_pm_deg']:.3f}")
except ModelFailed as error:
    say(f"{error}; the loop with the pump's gain gets no figure")
try:
    locking = model("lock", params_file)
    same_band("the model's lock from reset", locking, "lock_right_band")
    print(f"lock_us = {locking['lock_us']:.4f}")
except ModelFailed as error:
    say(f"{error}; lock_time gets no figure")
try:
    print(f"relock_us = {model('relock', params_file)['relock_us']:.4f}")
except ModelFailed as error:
    say(f"{error}; relock_time gets no figure")
# LOCKED held for 50 us from lock, beside the rows and judged by none
try:
    held = model("locked", params_file)
    same_band("the model's 50 us in LOCKED", held)
    print(f"locked_offset_mhz = {held['locked_offset_mhz']:.4f}")
    print(f"locked_held = {held['locked_held']:.0f}")
except ModelFailed as error:
    say(f"{error}; the model did not complete 50 us in LOCKED, so LOCKED is not shown held")
    print("locked_held = 0")


# Injection-on equilibrium in the model
# Where the model reaches none, the runs below start from code 8 and I retiming at the fitted lock
# point, and the model rows get no figure.
try:
    state = model("equilibrium", params_file)
    same_band("the model's equilibrium", state)
    code, qsel = int(state["code"]), int(state["qsel"])
    vctl_eq, vc1_eq, dt_eq = state["vctl"], state["vc1"], state["dt_fb"]
    say(f"model equilibrium: code {code}, qsel {qsel}, V_Ctrl {vctl_eq:.4f} V, C1 {vc1_eq:.4f} V, "
        f"feedback {dt_eq * 1e12:.2f} ps after the reference at the PFD, pump's net charge "
        f"{state['net_charge_fc']:+.2f} fC a cycle")
    # The logic's tracker keeps moving the code in LOCKED, so the state the runs start from is no
    # steady state where the pump's charge is not near zero
    print(f"model_eq_net_charge_fc = {state['net_charge_fc']:.3f}")
except ModelFailed as error:
    state = None
    code, qsel, vctl_eq, vc1_eq, dt_eq = 8, 0, vlock, vlock, 0.0
    say(f"{error}; the runs start from code 8, I retiming and the fitted lock point instead")


# Feedback edges with Q retiming, where the equilibrium takes it, for placing the reference
# and for the settling run's divider phase
phd_run = phd
if qsel:
    log, data = top("top_free_q", band, pol, vlock, vlock, never, never, never, 22e-9, 2e-9, 50, 8, 1)
    free_q = measure("phase", data, "--ref", 1, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                     "--level", 0, "--each")
    fb_edges = series(free_q, "edge")
    phd_run = (1 - free_q["phase_mean_s"] * fnom) % 1.0
    say(f"divider with Q retiming: feedback edge {phd_run:.3f} cycles after a tank rising crossing")


# Settling run from the equilibrium's codes and a phase error, injection on before the first
# reference edge and the tracking loop closed 20 ns in. The equilibrium holds the tank with
# injection on; with it off for the first cycles the detuned tank drifted by more than a cycle
# and was caught in another slot (doc/failures/loop-settle-prc-smear.md).
def settle(name, vref0, vc10, ph0, tstop, tsave):
    table = sorted(response["table"])
    table = [(table[-1][0] - tosc, table[-1][1])] + table + [(table[0][0] + tosc, table[0][1])]
    prc_pairs = ", ".join(f"{t / tosc:.6f},{dphi / (2 * math.pi):.6f}" for t, dphi in table)
    params = dict(f0=f0, v0=vlock, k1=k1, k2=k2, phd=phd_run, tw=t_width, tpul=t_pulse,
                  vref0=vref0, vc10=vc10, ph0=ph0, injon=1, tinj=0.2e-9, cpon=1, probe=0,
                  pol=pol, tfirst=tfirst, ton=20e-9, tstop=tstop, tsave=tsave, tmax=0.5e-9,
                  **code_bits(code))
    cside = math.sqrt(cvar / 1.5e-15) * 1e-6
    deck = (spicerun.deck("loop_settle.sp") + "\n" + filter_ic("xlpf", vref0, vc10)
            + f".func prc(x) {{pwl(x, {prc_pairs})}}\n"
            + f"* varactors' load on vctl\nXcvar vctl 0 cap_cmim w={cside:.4g} l={cside:.4g}\n")
    log, data = simulate(name, deck, params, "settle.txt")
    check_presets(name, log, xph=ph0, vctl=vref0)
    return log, data


def locked_phase(data, cycles=10):
    return measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 1, "--level",
                   vdd / 2, "--last", cycles)


# The reference's first edge comes a quarter period in (see the deck).
tfirst = tref / 4
start_error = 20e-12
# 0.8 us: with the extracted core at tt and 200 MHz the loop was still moving at 0.4 us (5.04 ps of
# spread over the last ten cycles, the mean 4.6 ps from the ten before) and had settled from
# 0.6 us on (0.25 to 0.35 ps); doc/failures/loop-settle-length.md
cycles = round(0.8e-6 / tref)
ph_start = wrap(phd_run - fnom * (tfirst + t_ref + dt_eq + start_error), 32)
settle_job = POOL.submit(lambda: settle("settle", vctl_eq, vc1_eq, ph_start, cycles * tref,
                                        (cycles - 20) * tref))


# Ten reference cycles on transistors, started at the model's equilibrium
def ten_cycles(name, offset, counted, step=0.0, per_cycle=50, skip=None):
    """Whole-IP run with the reference OFFSET late and, from its third edge on, STEP hertz faster;
    counted cycle SKIP fires no pulse."""
    # The free run holds V_Ctrl at the lock point, and this run starts at the equilibrium's, so its
    # feedback edges move by the fitted frequency's difference, counted from the kick at t = 0
    detune = vctl_eq - vlock
    stretch = f0 / (f0 + k1 * detune + k2 * detune ** 2)
    t_fb = next((t * stretch for t in fb_edges if t * stretch - dt_eq - t_ref + offset - 2 * tref > 1e-9), None)
    if t_fb is None:
        raise SystemExit("transistor run: no feedback edge late enough in the free run")
    tr0 = t_fb - dt_eq - t_ref + offset - 2 * tref
    ton = tr0 + tref + max(dt_eq, 0) + 0.3e-9
    tinj = tr0 + 1.5 * tref
    edges = [tr0 + k * tref for k in range(2, 2 + counted + 1)]
    if step:
        edges = edges[:1] + [edges[0] + k / (fref + step) for k in range(1, counted + 1)]
    probes = "".join(f".meas tran vc1_{k} find v(xtop.xlpf.n1) at={t - 0.1e-9:.6e}\n"
                     f".meas tran vctl_{k} find v(vctl) at={t - 0.1e-9:.6e}\n"
                     for k, t in enumerate(edges))
    log, data = top(name, band, pol, vctl_eq, vc1_eq, tr0, ton, tinj, edges[-1] + 0.5e-9, edges[0] - 0.2e-9,
                    per_cycle, code, qsel, probes, step_at=edges[0] - tref / 2 if step else None,
                    step=step, skip_at=None if skip is None else edges[skip])
    charges = []
    for k in range(counted):
        dv1 = spicerun.measured(log, f"vc1_{k + 1}") - spicerun.measured(log, f"vc1_{k}")
        dv = spicerun.measured(log, f"vctl_{k + 1}") - spicerun.measured(log, f"vctl_{k}")
        charges.append(c1_lpf * dv1 + (c2_lpf + cvar) * dv)
    vctl = [spicerun.measured(log, f"vctl_{k}") for k in range(counted + 1)]
    tank = series(measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                          "--level", 0, "--from", edges[0] - 0.2e-9, "--each"), "delay")[:counted]
    clock = series(measure("phase", data, "--ref", 0, "--ref-level", vdd / 2, "--vec", 4, "--level", vdd / 2,
                           "--from", edges[0] - 0.2e-9, "--each"), "delay")[:counted]
    # Count each cycle's crossing as the model does, the first after the pulse and the sampler's
    # instant plus a quarter of an I period, from the reference source edge
    after = response["t_pulse_s"] + t_smp + 1 / (64 * fref)
    crossings = [d + t_ref + tosc * math.ceil((after - d - t_ref) / tosc) for d in tank]

    # Read each counted cycle's feedback edge against the nearest reference edge at the PFD
    # Each feedback edge is paired with the next reference edge, so that the first one read is the
    # first counted cycle's whether it leads or lags.
    feedback = measure("phase", data, "--ref", 1, "--ref-level", vdd / 2, "--vec", 0, "--level", vdd / 2,
                       "--from", edges[0] + t_ref - tref / 2, "--each")
    offsets = [-wrap(d, tref) for d in series(feedback, "delay")][:counted]
    if len(offsets) < counted or len(crossings) < counted:
        say(f"run {name}: {len(offsets)} feedback edges and {len(crossings)} tank crossings read for "
            f"{counted} counted cycles")
    return dict(name=name, log=log, data=data, edges=edges, counted=counted, charges=charges,
                crossings=crossings, offsets=offsets, vctl=vctl, tank=tank, clock=clock)


def write_series(path, kind, size, crossings, charges):
    """The transistor run's cycles in the model's step-series format."""
    lines = ["# cycle, tank crossing after the reference edge (s), pump net charge (C)",
             f"step = {kind} {size:.12g}", f"fref = {fref:.12g}", f"base = {crossings[0]:.12g}"]
    lines += [f"{k} {x:.12g} {q:.12g}" for k, (x, q) in enumerate(zip(crossings, charges))]
    path.write_text("\n".join(lines) + "\n")


# The ten-cycle runs take 50 steps an oscillator cycle, as the fits and the free run do, so that
# trap's frequency warping (about -0.13 %) is the same in the model's fit and on the
# transistors. `make loop-fine` repeats the run at 200 steps a cycle.
# The lock run skips the fifth counted cycle's pulse, as LOCKED skips one in 64, and its dj,
# read from the fourth cycle on, covers the skipped cycle and the one after it.
late, freq_step = 20e-12, 0.2e6
SKIP = 4
per_cycle = int(os.environ.get("TEN_CYCLE_STEPS", "50"))
# In-lock rule: the lock run's last four cycles within HOLD_SPREAD of each other and its first within
# FIRST_TO_LAST of its last; a stepped run's distance from the lock point may grow by at most
# GROWTH a cycle
HOLD_SPREAD, FIRST_TO_LAST, GROWTH = 3e-12, 5e-12, 2e-12


def free_detuning(v):
    """The tank's free-running frequency at V_Ctrl v less 32 f_ref, from the band's refit curve."""
    dv = v - vlock
    return f0 + k1 * dv + k2 * dv ** 2 - fnom


def cycle_counts(run, tank_shift, clock_shift):
    """Tank cycles and I-clock edges in each counted cycle, between boundaries moved from the
    receiver's reference edges by the given shifts."""
    start = run["edges"][0] - 0.2e-9
    tank = measure("count", run["data"], "--ref", 0, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                   "--level", 0, "--from", start, "--shift", tank_shift, "--each")
    clock = measure("count", run["data"], "--ref", 0, "--ref-level", vdd / 2, "--vec", 4, "--level", vdd / 2,
                    "--from", start, "--shift", clock_shift, "--each")
    counted = run["counted"]
    return ([int(tank.get(f"count_{k}", -1)) for k in range(counted)],
            [int(clock.get(f"count_{k}", -1)) for k in range(counted)])


def log_cycles(run, tanks, clocks):
    for k in range(run["counted"]):
        offset = run["offsets"][k] if k < len(run["offsets"]) else math.nan
        say(f"run {run['name']}, cycle {k}: feedback {offset * 1e12:+.2f} ps after the reference, "
            f"{tanks[k]} tank cycles, {clocks[k]} I-clock edges, pump charge {run['charges'][k] * 1e15:+.2f} fC, "
            f"V_Ctrl {run['vctl'][k]:.4f} V")


def counts_right(run, tanks, clocks):
    """The reason a run's counts fail, or None."""
    if len(run["offsets"]) < run["counted"]:
        return f"only {len(run['offsets'])} of {run['counted']} feedback edges read"
    wrong = [k for k in range(run["counted"]) if tanks[k] != 32 or clocks[k] != 16]
    if wrong:
        return "cycle " + ", ".join(f"{k} counts {tanks[k]} and {clocks[k]}" for k in wrong)
    return None


def judge_lock_run(run, tanks, clocks):
    """Whether the unstepped run holds its lock point, and why not."""
    reason = counts_right(run, tanks, clocks)
    if reason:
        return False, reason
    offsets = run["offsets"]
    spread = max(offsets[-4:]) - min(offsets[-4:])
    move = abs(offsets[0] - offsets[-1])
    if spread > HOLD_SPREAD:
        return False, f"its last four cycles span {spread * 1e12:.2f} ps, over {HOLD_SPREAD * 1e12:.0f} ps"
    if move > FIRST_TO_LAST:
        return False, f"its first cycle lies {move * 1e12:.2f} ps from its last, over {FIRST_TO_LAST * 1e12:.0f} ps"
    return True, (f"every cycle counts 32 and 16, its last four span {spread * 1e12:.2f} ps and its first lies "
                  f"{move * 1e12:.2f} ps from its last")


def judge_stepped_run(run, tanks, clocks, lock_point):
    """Whether a stepped run converges on the lock run's lock point, and why not. A run that starts
    within the lock run's own FIRST_TO_LAST of the lock point may also stay within it, since a run that
    starts on the lock point cannot end below its start."""
    if lock_point is None:
        return False, "the lock run is not in lock, so there is no lock point to judge it against"
    reason = counts_right(run, tanks, clocks)
    if reason:
        return False, reason
    distance = [abs(x - lock_point) for x in run["offsets"]]
    growth = [(k, b - a) for k, (a, b) in enumerate(zip(distance, distance[1:])) if b - a > GROWTH]
    if growth:
        k, grew = growth[0]
        return False, f"its distance from the lock point grows by {grew * 1e12:.2f} ps from cycle {k} to {k + 1}"
    described = f"its distance from the lock point goes from {distance[0] * 1e12:.2f} to {distance[-1] * 1e12:.2f} ps"
    if distance[-1] < distance[0]:
        return True, described
    if max(distance) <= FIRST_TO_LAST:
        return True, described + f", within {FIRST_TO_LAST * 1e12:.0f} ps throughout"
    return False, described + ", so it does not end below its start"


def walk_budget(run):
    """Free-running detuning at the run's first and last V_Ctrl, the phase a period that injection must
    supply for it, and the phase response's peak on that side."""
    table = response["table"]
    start, end = free_detuning(run["vctl"][0]), free_detuning(run["vctl"][-1])
    needed = -2 * math.pi * end / fref
    peak = max(y for _, y in table) if needed > 0 else min(y for _, y in table)
    side = "advance" if needed > 0 else "retard"
    say(f"run {run['name']}: free-running {start / 1e6:+.3f} MHz from 32 f_ref at its first V_Ctrl "
        f"({run['vctl'][0]:.4f} V) and {end / 1e6:+.3f} MHz at its last ({run['vctl'][-1]:.4f} V); holding "
        f"that takes {abs(needed):.4f} rad of {side} a period, and the phase response's {side} peak is "
        f"{abs(peak):.4f} rad")
    key = run["figure"]
    print(f"tr_{key}_detune_start_mhz = {start / 1e6:.4f}")
    print(f"tr_{key}_detune_end_mhz = {end / 1e6:.4f}")
    print(f"tr_{key}_needed_rad = {needed:.5f}")
    print(f"tr_{key}_peak_rad = {peak:.5f}")
    if "beta" in response and response["beta"] > 0:
        # the pulse sits where the curve gives the needed phase, so the feedback moves against the
        # reference by the pulse's distance from the zero
        shift = -end / (fref * f0 * response["beta"])
        print(f"tr_{key}_zero_shift_ps = {shift * 1e12:.3f}")


# Three ten-cycle runs from the model's equilibrium: the lock run with the reference in place and
# cycle SKIP without a pulse, the phase-step run with the reference 20 ps early, and the
# frequency-step run with the reference 0.2 MHz faster from its first counted edge
phase_job = POOL.submit(lambda: ten_cycles("top_early", -late, 10))
step_job = POOL.submit(lambda: ten_cycles("top_step", 0.0, 10, freq_step))
lock_run = ten_cycles("top_lock", 0.0, 10, per_cycle=per_cycle, skip=SKIP)
phase_run, step_run = phase_job.result(), step_job.result()
for run, figure in ((lock_run, "lock"), (phase_run, "phase_step"), (step_run, "freq_step")):
    run["figure"] = figure

# Place the count boundaries half a tank period before the equilibrium's tank crossings, and one tank
# period before its I-clock edges, from the lock run's first cycle, which starts at the model's
# equilibrium. The lock run's last cycle serves only where that run is in lock, and a walking run's
# last crossing put the boundaries on the step run's crossings, which then counted 31 and 33.
if lock_run["tank"] and lock_run["clock"]:
    tank_shift = lock_run["tank"][0] % tosc - tosc / 2
    clock_shift = lock_run["clock"][0] % (2 * tosc) - tosc
else:
    tank_shift = clock_shift = None
    say("run top_lock: no tank crossing or I-clock edge read in its last cycle, so no run is counted")

print("Transistor runs, ten reference cycles from the model's equilibrium: the lock run (cycle "
      f"{SKIP} without a pulse), the reference 20 ps early, and 0.2 MHz faster:")
verdicts = {}
lock_point = None
for run in (lock_run, phase_run, step_run):
    if tank_shift is None:
        tanks = clocks = [-1] * run["counted"]
    else:
        tanks, clocks = cycle_counts(run, tank_shift, clock_shift)
    log_cycles(run, tanks, clocks)
    if tank_shift is None:
        verdicts[run["figure"]] = (False, "the lock run gives no count boundaries")
    elif run is lock_run:
        verdicts["lock"] = judge_lock_run(run, tanks, clocks)
        if verdicts["lock"][0]:
            lock_point = run["offsets"][-1]
    else:
        verdicts[run["figure"]] = judge_stepped_run(run, tanks, clocks, lock_point)
    run["tanks"], run["clocks"] = tanks, clocks
    locked, reason = verdicts[run["figure"]]
    say(f"run {run['name']}: {'in lock' if locked else 'not in lock'}, because {reason}")
    print(f"tr_{run['figure']}_in_lock = {1 if locked else 0}")
    if run["offsets"]:
        print(f"tr_{run['figure']}_first_ps = {run['offsets'][0] * 1e12:.3f}")
        print(f"tr_{run['figure']}_last_ps = {run['offsets'][-1] * 1e12:.3f}")
    walk_budget(run)

# The model's equilibrium against the transistors' lock point
if lock_run["offsets"]:
    say(f"the model's equilibrium puts the feedback {dt_eq * 1e12:+.2f} ps after the reference; the lock "
        f"run starts {(lock_run['offsets'][0] - dt_eq) * 1e12:+.2f} ps and ends "
        f"{(lock_run['offsets'][-1] - dt_eq) * 1e12:+.2f} ps from it")
    print(f"tr_model_eq_ps = {dt_eq * 1e12:.3f}")
    print(f"tr_eq_err_ps = {(lock_run['offsets'][-1] - dt_eq) * 1e12:.3f}")
    print(f"tr_start_err_ps = {(lock_run['offsets'][0] - dt_eq) * 1e12:.3f}")

# Counts, dj, power and the pump's net charge of the lock run, where it is in lock
locked = verdicts["lock"][0]
log, data, edges, charges = lock_run["log"], lock_run["data"], lock_run["edges"], lock_run["charges"]
if not locked:
    say("the lock run is not in lock, so it gives no count, sign, dj, power or model comparison")
else:
    fb_cycles = measure("count", data, "--ref", 1, "--ref-level", vdd / 2, "--vec", 2, "--minus", 3,
                        "--level", 0, "--from", edges[0] - 0.2e-9)
    tie = measure("tie", data, "--vec", 2, "--minus", 3, "--level", 0, "--ratio", 32, "--ref", 0,
                  "--ref-level", vdd / 2, "--from", edges[3])
    power = -spicerun.measured(log, "idd_avg") * vdd
    net = sum(charges[3:]) / len(charges[3:])
    worst = max(lock_run["tanks"], key=lambda n: abs(n - 32))
    worst_half = max(lock_run["clocks"], key=lambda n: abs(n - 16))
    worst_fb = max((fb_cycles["count_min"], fb_cycles["count_max"]), key=lambda n: abs(n - 32))
    say(f"tank cycles a feedback period {fb_cycles['count_min']:.0f} to {fb_cycles['count_max']:.0f}")
    print(f"tr_count = {worst:.0f}")
    print(f"tr_half_count = {worst_half:.0f}")
    print(f"tr_fb_cycles = {worst_fb:.0f}")
    if verdicts["phase_step"][0]:
        push = math.copysign(1, k1) * (charges[0] - phase_run["charges"][0])
        print(f"tr_sign = {1 if push < 0 else 0}")
    else:
        say("the phase-step run is not in lock, so the correction's sign is not read")
    print(f"dj_ps = {tie['dj_pp_s'] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"tr_net_charge_fc = {net * 1e15:.3f}")

log_s, data_s = settle_job.result()
settled = locked_phase(data_s)
before = measure("phase", data_s, "--ref", 0, "--ref-level", vdd / 2, "--vec", 1, "--level",
                 vdd / 2, "--to", (cycles - 10) * tref)
dt_settled = wrap(settled["phase_mean_s"], tref)
drift = wrap(settled["phase_mean_s"] - before["phase_mean_s"], tref)
say(f"settling run: feedback {dt_settled * 1e12:.2f} ps after the reference, "
    f"{drift * 1e12:.2f} ps from the ten cycles before, V_Ctrl {spicerun.measured(log_s, 'vctl_end'):.4f} V")
print("Settling run (transistor PFD, pump, filter, bias, receiver and pulse generator, injection on "
      "through the measured phase response; phase-domain oscillator and dividers):")
print(f"lock_err_ps = {settled['phase_spread_s'] * 1e12:.3f}")
print(f"settle_drift_ps = {abs(drift) * 1e12:.3f}")
# The settling run holds the code, so it ends where the transistor pump's null and the phase response
# meet, which the model's equilibrium must match
if state is not None:
    say(f"settling run: it ends {(dt_settled - dt_eq) * 1e12:+.2f} ps from the model's equilibrium, V_Ctrl "
        f"{spicerun.measured(log_s, 'vctl_end') - vctl_eq:+.4f} V from it")
    print(f"settle_eq_err_ps = {(dt_settled - dt_eq) * 1e12:.3f}")

# Model against transistors, phase and frequency steps, from runs in lock
if state is None:
    say("the model reached no equilibrium, so it is not compared with the transistor runs")
    sys.exit(0)
kinds = []
try:
    if verdicts["phase_step"][0]:
        write_series(corner.workdir / "phase_transistors.series", "phase", -late, phase_run["crossings"],
                     phase_run["charges"])
        model("step", params_file, "--phase", -late, "--out", corner.workdir / "phase_model.series")
        kinds.append("phase")
    if verdicts["freq_step"][0]:
        write_series(corner.workdir / "freq_transistors.series", "freq", freq_step, step_run["crossings"],
                     step_run["charges"])
        model("step", params_file, "--freq", freq_step, "--out", corner.workdir / "freq_model.series")
        kinds.append("freq")
    if not kinds:
        say("neither step run is in lock, so the model is not compared with them")
    print("Model against the transistor runs, largest difference a cycle as a share of the step:")
    for kind in kinds:
        compared = model("compare", params_file, corner.workdir / f"{kind}_model.series",
                         corner.workdir / f"{kind}_transistors.series")
        print(f"model_{kind}_err_pct = {compared[f'model_{kind}_err_pct']:.3f}")
except ModelFailed as error:
    say(f"{error}; the model rows get no figure")
