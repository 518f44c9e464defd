#!/usr/bin/env python3
# Gated clocks through enable, disable and a stopped reference
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from divider import BAND, tune
from prc import reference
import spicerun

STEPS = 50
EVENTS = 8
REF_START = 5e-9
FIRST_ENABLE = 7.5e-9
# Each enable comes ten half-rate periods and an eighth after the one before, so the eight
# arrivals fall at eight phases of the I clock within one run.
SPACING_PERIODS = 10 + 1 / 8
OPEN = 1.7e-9
STOP_AFTER_ENABLE = 1.2e-9
# Cut the last reference high phase while the pulse generator is still forming its pulse.
STOP_CUT = 150e-12
LAST_DISABLE_AFTER_STOP = 2e-9
TAIL = 1.5e-9
ENABLE_EDGE = 40e-12
# the tune's first two runs side by side: under a planted fault signoff runs two samples at a time
# on the 8 cores, so the rest of the machine is idle
WORKERS = int(os.environ.get("GATE_WORKERS", "2"))
LOAD_CELLS = ("ref_rx", "inj_pulse", "vco_core", "tail_ref", "windings", "div2_cml", "cml2cmos", "tspc_div",
              "cml_buf", "bias", "clk_gate")
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / \
    "spice" / "sg13g2_stdcell.spice"
VECTORS = ["ip", "iq", "gki", "gkq", "gate_en", "ref"]


def check_cells(corner):
    """Refuse a netlist without the gate, its clocks' sources or the tank's real loads."""
    spicerun.require_cells(corner, LOAD_CELLS)
    if not STDCELLS.exists():
        raise RuntimeError(f"the kit's cell netlist {STDCELLS} is missing")


def schedule(fref):
    """Enable and disable times, the reference's rising edges and the cut, and the run's end."""
    half_period = 2 / (32 * fref)
    spacing = SPACING_PERIODS * half_period
    enables = [FIRST_ENABLE + k * spacing for k in range(EVENTS + 1)]
    disables = [t + OPEN for t in enables[:EVENTS]]

    # stop the reference in the cycle after the last enable has opened the gate
    edges = []
    t = REF_START
    while t < enables[-1] + STOP_AFTER_ENABLE:
        edges.append(t)
        t += 1 / fref
    stop = t
    disables.append(stop + LAST_DISABLE_AFTER_STOP)
    return {"enables": enables, "disables": disables, "edges": edges, "stop": stop,
            "tstop": disables[-1] + TAIL, "half_period": half_period}


def enable_source(vdd, enables, disables):
    """PWL into the enable's kit buffer, with edges like a logic output's."""
    points = [(0, 0)]
    for on, off in zip(enables, disables):
        points += [(on, 0), (on + ENABLE_EDGE, vdd), (off, vdd), (off + ENABLE_EDGE, 0)]
    return "ven ens 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def reference_source(corner, plan):
    """Reference at f_ref from REF_START, whose last high phase is cut at STOP_CUT and then held low."""
    text = reference(corner, plan["edges"], width=1 / (2 * corner.fref))
    stop, high = plan["stop"], corner.vdd
    edge = 50e-12
    cut = f" {stop:.6g} 0 {stop + edge:.6g} {high:.4g} {stop + STOP_CUT:.6g} {high:.4g} {stop + STOP_CUT + edge:.6g} 0)"
    return text[:-1] + cut


def transient(corner, vctl, plan):
    """The one gate run; returns its waveform file."""
    wave = corner.workdir / "gate.txt"
    step = 1 / (32 * corner.fref * STEPS)
    body = f".include {STDCELLS}\n" + spicerun.deck("gate_top.sp") + "\n" + reference_source(corner, plan) + "\n" \
        + enable_source(corner.vdd, plan["enables"], plan["disables"]) + f"""
.control
set num_threads=1
tran {step:.4g} {plan['tstop']:.6g} 0 {step:.4g}
let cml_i = v(dip) - v(din)
let cml_q = v(dqp) - v(dqn)
meas tran cml_i_pp pp cml_i from={FIRST_ENABLE:.4g}
meas tran cml_q_pp pp cml_q from={FIRST_ENABLE:.4g}
wrdata {wave} {' '.join(f'v({v})' for v in VECTORS)}
.endc
"""
    log = spicerun.run(corner, "gate", body, {"band": BAND, "vctl": f"{vctl:.5g}"})
    spicerun.say(f"CML divider outputs, differential peak to peak: I {spicerun.measured(log, 'cml_i_pp'):.3f} V, "
                 f"Q {spicerun.measured(log, 'cml_q_pp'):.3f} V")
    return wave


def vec(name):
    return VECTORS.index(name)


def check_clocks(corner, wave, plan):
    """Refuse a run whose converters give less than half the half-rate clock's edges."""
    expected = (plan["tstop"] - plan["enables"][0]) / plan["half_period"]
    for name in ("ip", "iq"):
        try:
            edges = spicerun.measure("freq", wave, "--level", corner.vdd / 2, "--vec", vec(name), "--from",
                                     plan["enables"][0])["cycles"] + 1
        except RuntimeError:
            edges = 0
        spicerun.say(f"converter clock {name}: {edges:.0f} rising edges against {expected:.0f} for a running clock")
        if edges < expected / 2:
            raise RuntimeError(f"the converter clock {name} does not run, so the gate has no clock to pass")


def figures(corner, wave, plan):
    """Duty, runts and quadrature error of the gated clocks, and the enable's arrival phases."""
    level = corner.vdd / 2
    start = plan["enables"][0]
    check_clocks(corner, wave, plan)
    duty = spicerun.measure("hilo", wave, "--level", level, "--vec", vec("gki"), "--second", vec("gkq"),
                            "--gated", "--from", start)
    quadrature = spicerun.measure("iq", wave, "--level", level, "--ref", vec("gki"), "--vec", vec("gkq"),
                                  "--from", start)
    arrivals = spicerun.measure("phase", wave, "--level", level, "--ref", vec("gate_en"), "--vec", vec("ip"),
                                "--each", "--from", start)
    period = plan["half_period"]
    phases = [arrivals[f"delay_{k}_s"] for k in range(int(arrivals["ref_cycles"]))]
    if len(phases) != EVENTS + 1:
        raise RuntimeError(f"{len(phases)} enable edges found against {EVENTS + 1}")
    for k, delay in enumerate(phases):
        spicerun.say(f"enable {k}: the next rising I edge {delay * 1e12:.1f} ps after it "
                     f"({delay / period:.3f} of the half-rate period)")
    counts = [spicerun.measure("freq", wave, "--level", level, "--vec", vec(name), "--from", start)["cycles"]
              for name in ("gki", "gkq")]
    spicerun.say(f"gated pulses: I {counts[0] + 1:.0f}, Q {counts[1] + 1:.0f}")
    return {"hilo_pct": duty["hilo_min_pct"], "high_min_pct": duty["high_min_pct"],
            "low_min_pct": duty["low_min_pct"], "runts": duty["runts"], "pulses": duty["pulses"],
            "iq_err_ps": abs(quadrature["iq_err_mean_s"]) * 1e12,
            "iq_err_mean_ps": quadrature["iq_err_mean_s"] * 1e12,
            "iq_err_worst_ps": quadrature["iq_err_worst_s"] * 1e12,
            "pulse_difference": abs(counts[0] - counts[1])}


def main():
    corner = spicerun.Corner()
    seed = os.environ.get("SIGNOFF_SEED", "none")
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, f_ref {corner.fref / 1e6:g} MHz, "
                 f"band {BAND}, seed {seed}")
    try:
        check_cells(corner)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            vctl = tune(corner, pool)
        plan = schedule(corner.fref)
        spicerun.say(f"V_Ctrl {vctl:.4f} V; {EVENTS} enables {plan['half_period'] * 1e12 / 8:.2f} ps apart in phase, "
                     f"reference cut at {plan['stop'] * 1e9:.3f} ns, run to {plan['tstop'] * 1e9:.2f} ns")
        wave = transient(corner, vctl, plan)
        found = figures(corner, wave, plan)
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_min = {sum(spicerun.CPU.values()) / 60:.3g}", flush=True)
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
