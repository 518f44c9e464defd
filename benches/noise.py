#!/usr/bin/env python3
# Random jitter from the impulse sensitivity and device noise
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prc
import spicerun

BAND = 1
STEPS = 50
SETTLE = 7e-9
VCTL_GUESS = (0.45, 0.65)
TUNE_FROM = 4.5e-9
PRC_POSITIONS = 8
WORKERS = min(3, int(os.environ.get("NOISE_WORKERS", "3")))

# 24 kicks 2 ns apart step through the cycle, and a 25th of twice the charge repeats the first's phase
KICKS = 24
SPACING = 2e-9
KICK_LEAD = 1e-9
CHARGE = 2e-15
KICK_EDGE = 4e-12
KICK_TOP = 4e-12
READ = 0.8e-9
ORDER = 5

# bias points over one cycle, and the .noise sweep
POINTS = 12
SWEEP = "dec 5 1e4 1e10"
OFFSETS = (1e4, 1e8)
# weights in rad/pC keep the weighted output near unity
WEIGHT_UNIT = 1e-12
# flicker's sign at each bias point comes from an AC test current along its path at this offset
SIGN_OFFSET = 1e6
# the doubled kick may differ from the single kicks' fit by this share at most
LINEARITY = 0.1
TAIL_NODES = {"tail", "nb", "vss"}
CORE_PORTS = ("pp", "pn", "sp", "sn", "sct", "vctl", "band", "vmid", "ib_tail", "vdd", "0")

HELD = ("pp", "pn", "sp", "sn", "xcore.gp", "xcore.gn", "xcore.tail")
LOAD_CELLS = ("ref_rx", "inj_pulse", "vco_core", "tail_ref", "windings", "div2_cml", "cml2cmos", "cml_buf", "bias")
# sources by the first instance of each device's path
SOURCES = {"xcore": "core", "xtref": "tail_ref", "xbias": "bias", "xicp": "bias", "xinj": "pulse",
           "xwind": "windings", "xdiv": "loads", "xconvi": "loads", "xconvq": "loads", "xlip": "loads",
           "xliq": "loads", "xbuf": "loads", "xphyp": "loads", "xphyn": "loads", "xrx": "reference",
           "xrs": "reference", "xlref": "reference", "xrband": "control", "xrctl": "control",
           "xrinj": "control", "xrsmp": "control"}


def check_cells(corner):
    """Refuse a netlist without the oscillator's real loads, or with a high-voltage device."""
    netlist = spicerun.require_cells(corner, LOAD_CELLS)
    if "sg13_hv_" in netlist:
        raise RuntimeError("the netlist holds a high-voltage device, whose on-state thermal noise the kit "
                           "gives negative")


def free_frequency(corner, vctl):
    """Frequency of a short free run with injection off."""
    _, wave = prc.transient(corner, f"noise_tune_{round(vctl * 1e4)}", BAND, vctl, [], 0, 0, SETTLE, "",
                            steps=STEPS)
    found = spicerun.measure("freq", wave, "--vec", 2, "--level", 0, "--from", TUNE_FROM)["freq_hz"]
    spicerun.say(f"V_Ctrl {vctl:.4f} V: {found / 1e9:.4f} GHz free-running")
    return vctl, found


def tune(corner, pool):
    """V_Ctrl for 32 f_ref in the band, by secant over short free runs."""
    target = 32 * corner.fref
    return prc.secant(target, corner.vdd, lambda v: free_frequency(corner, v), VCTL_GUESS, BAND, pool)


PRC_STOP = prc.SETTLE + 3 / 6e9 + 0.3e-9 + prc.AFTER


def pulse_jobs(corner, vctl, free, period, pool):
    """Pulses spread over the cycle, two to a run as the phase response's runs take them, left running."""
    groups = prc.group_edges(free["t_cross"], period, PRC_POSITIONS, free["t_cross"] + period)
    return [pool.submit(prc.group_run, corner, BAND, vctl, f"noise_prc_{k:02d}", edges, period, free["vth_v"], STEPS)
            for k, edges in enumerate(groups)]


def kick_times(free, period):
    """Kick centres, each a share of a cycle later than a whole number of cycles after a free-run crossing."""
    crossing = free["crossings"][-1]
    times = []
    for k in range(KICKS + 1):
        nominal = prc.SETTLE + KICK_LEAD + k * SPACING
        cycles = math.ceil((nominal - crossing) / period)
        share = (k % KICKS) / KICKS
        times.append(crossing + (cycles + share) * period)
    return times


def kick_source(times, charges):
    """Trapezoidal current pulses into pp, centred on the times given."""
    points = [(0, 0)]
    for time, charge in zip(times, charges):
        peak = charge / (KICK_EDGE + KICK_TOP)
        start = time - KICK_EDGE - KICK_TOP / 2
        points += [(start, 0), (start + KICK_EDGE, peak), (start + KICK_EDGE + KICK_TOP, peak),
                   (start + 2 * KICK_EDGE + KICK_TOP, 0)]
    return "ikick 0 pp pwl(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in points) + ")"


def kick_run(corner, name, vctl, times, charges, tstop, period):
    """One free run of inj_top.sp with the kick source; zero charges give the base run."""
    wave = corner.workdir / f"{name}.txt"
    step = 1 / (6.4e9 * STEPS)
    window = SETTLE + 2 * period
    body = spicerun.deck("inj_top.sp") + "\n" + prc.reference(corner, []) + "\n" + kick_source(times, charges) + f"""
vinj injs 0 {corner.vdd:.4g}
vsmp smps 0 0
.control
set num_threads=1
tran {step:.4g} {tstop:.4g} 0 {step:.4g}
let vd = v(pp) - v(pn)
let vsd = v(sp) - v(sn)
meas tran vd_hi max vd from={SETTLE:.6g} to={window:.6g}
meas tran vd_lo min vd from={SETTLE:.6g} to={window:.6g}
meas tran vsd_hi max vsd from={SETTLE:.6g} to={window:.6g}
meas tran vsd_lo min vsd from={SETTLE:.6g} to={window:.6g}
meas tran t_vd when vd=0 rise=1 from={SETTLE:.6g}
meas tran t_vsd when vsd=0 rise=1 from={SETTLE:.6g}
wrdata {wave} {' '.join(f'v({n})' for n in HELD)}
.endc
"""
    log = spicerun.run(corner, name, body, {"band": BAND, "vctl": f"{vctl:.5g}"})
    return log, wave


def read_wave(path, count):
    """Time and the vectors of a wrdata file."""
    times, columns = [], [[] for _ in range(count)]
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise RuntimeError(f"{path.name}: a line holds {len(words)} columns, not {2 * count}")
        times.append(float(words[0]))
        for k in range(count):
            columns[k].append(float(words[2 * k + 1]))
    return times, columns


def sample(times, column, at):
    """Linear interpolation of a vector at one time."""
    low, high = 0, len(times) - 1
    if not times[0] <= at <= times[-1]:
        raise RuntimeError(f"no sample at {at:.4g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low]) if times[high] > times[low] else 0
    return column[low] + share * (column[high] - column[low])


def isf_at(coefficients, theta):
    """The fitted sensitivity of pp at a phase, rad/C."""
    value = coefficients["isf_c0"]
    for n in range(1, ORDER + 1):
        value += coefficients[f"isf_a{n}"] * math.cos(n * theta) + coefficients[f"isf_b{n}"] * math.sin(n * theta)
    return value


def read_raw(path):
    """Names and rows of an ASCII raw file from ngspice."""
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise RuntimeError(f"{path.name} is not an ASCII raw file") from None
    names = [line.split("\t")[2] for line in lines[start + 1:end]]
    numbers = [float(line.split()[-1]) for line in lines[end + 1:] if line.strip()]
    if not names or len(numbers) % len(names):
        raise RuntimeError(f"{path.name} holds {len(numbers)} values for {len(names)} vectors")
    return names, [numbers[k:k + len(names)] for k in range(0, len(numbers), len(names))]


def channels(corner):
    """Test current paths for the flicker's sign: each channel of the pair, the tail device's channel,
    through which the core's mirror also acts, and the tail reference's output, through which the
    tail reference and the bias reach the core."""
    lines, inside, ports = [], False, []
    for line in corner.netlist.read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_core"]:
            inside, ports = True, [w for w in words[2:] if "=" not in w]
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            lines.append(words)
    nets = dict(zip(ports, CORE_PORTS))
    mirror = [w for w in lines if {w[1], w[3]} <= TAIL_NODES]
    tail = [w for w in mirror if "tail" in (w[1], w[3])]
    if len(tail) != 1:
        raise RuntimeError(f"the netlist's vco_core has {len(tail)} tail devices, not one")
    paths = {"ib": ("0", "ib_tail"), "tail": tuple(nets.get(n, f"xcore.{n}") for n in (tail[0][1], tail[0][3]))}
    members = {f"xcore.{w[0]}": "tail" for w in mirror}

    # each device of the pair on its own channel
    pair = [w for w in lines if w[3] == "tail" and w[1] in ("pp", "pn")]
    if len(pair) != 2:
        raise RuntimeError(f"the netlist's vco_core has {len(pair)} pair devices, not two")
    for w in pair:
        paths[f"xcore.{w[0]}"] = (nets[w[1]], "xcore.tail")
        members[f"xcore.{w[0]}"] = f"xcore.{w[0]}"
    return paths, members


def sign_key(device, members):
    """The test path whose sign a device's flicker takes, or None when it has none."""
    if device in members:
        return members[device]
    if device.split(".")[0] in ("xtref", "xbias", "xicp"):
        return "ib"
    return None


def noise_point(corner, vctl, index, held, weights, paths, members):
    """The .noise sweep at one bias point: ISF-weighted output density of each source against frequency,
    each device's flicker density, and the sign of each signed device's weighted transfer."""
    name = f"noise_point_{index:02d}"
    raw = corner.workdir / f"{name}.raw"
    keys = sorted(paths)
    sources = "\n".join(f"iac{k} {paths[d][0]} {paths[d][1]} dc 0 ac 0" for k, d in enumerate(keys))
    signs = "\n".join(f"alter @iac{k}[acmag]=1\nac lin 1 {SIGN_OFFSET:g} {SIGN_OFFSET:g}\n"
                      f"let sign_{k} = vr(weighted)\nprint sign_{k}\nalter @iac{k}[acmag]=0"
                      for k in range(len(keys)))
    body = spicerun.deck("noise_top.sp") + f"""
* test currents along the flicker's paths
{sources}
.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(weighted) vpp {SWEEP} 1
setplot noise1
write {raw}
alter @vpp[acmag]=0
{signs}
.endc
"""
    params = {"band": BAND, "vctl": f"{vctl:.5g}"}
    params.update({f"hold_{n.split('.')[-1]}": f"{v:.6g}" for n, v in held.items()})
    params.update({f"weight_{n}": f"{w * WEIGHT_UNIT:.6g}" for n, w in weights.items()})
    log = spicerun.run(corner, name, body, params)
    sign = {d: 1.0 if spicerun.measured(log, f"sign_{k}") >= 0 else -1.0 for k, d in enumerate(keys)}
    names, rows = read_raw(raw)

    # device totals are the vectors that no other vector extends
    known = set(names)
    totals = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"
              and not any(n[:k] in known for k in range(len("onoise_"), len(n)) if n[k] in "_ ")]
    frequency = [row[0] for row in rows]
    sums, flicker = {}, {}
    for device in totals:
        column = names.index(device)
        path = device[len("onoise_"):].split(".")
        source = SOURCES.get(path[1] if len(path) > 1 else "", None)
        if source is None:
            raise RuntimeError(f"{name}: no source owns the device {device}")
        values = [row[column] for row in rows]
        if any(not math.isfinite(v) or v < 0 for v in values):
            raise RuntimeError(f"{name}: {device} has a negative or non-finite noise density")
        total = sums.setdefault(source, [0.0] * len(rows))
        for k, v in enumerate(values):
            total[k] += v / WEIGHT_UNIT ** 2

        # flicker parts of this device, with the sign of its transfer where it was measured
        parts = [c for c, n in enumerate(names) if n.startswith(device) and n != device
                 and (n.endswith("_flicker") or n.endswith("_1overf") or n.endswith("1/f noise"))]
        density = [sum(row[c] for c in parts) / WEIGHT_UNIT ** 2 for row in rows]
        if any(density):
            key = sign_key(".".join(path[1:3]), members)
            flicker[device[len("onoise_"):]] = (source, density, sign[key] if key else 1.0, key is not None)

    # the weighted output's own total must equal the sum of the devices
    column = names.index("onoise_spectrum")
    for k, row in enumerate(rows):
        own = row[column] / WEIGHT_UNIT ** 2
        summed = sum(s[k] for s in sums.values())
        if abs(own - summed) > 1e-3 * own:
            raise RuntimeError(f"{name}: the sources add to {summed:.4g} against the output's {own:.4g} "
                               f"at {frequency[k]:.4g} Hz")
    return frequency, sums, flicker


def main():
    corner = spicerun.Corner()
    spicerun.say(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, f_ref {corner.fref / 1e6:g} MHz, "
                 f"qw {corner.qw:g}, band {BAND}")
    spicerun.say("random jitter here is an estimate from the kicks' sensitivity and .noise at bias points, "
                 "since ngspice devices are silent in a transient")
    try:
        check_cells(corner)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            vctl = tune(corner, pool)
            target = 32 * corner.fref

            # free run at the lock point, the phase response's base
            free = prc.free_run(corner, BAND, vctl, PRC_STOP, STEPS)
            period = 1 / free["f_osc"]
            spicerun.say(f"V_Ctrl {vctl:.4f} V: {free['f_osc'] / 1e9:.4f} GHz against {target / 1e9:.4f} GHz, "
                         f"{free['amp_v']:.3f} V differential peak")

            # kicks and the base run, alike but for the charge, then the one-pulse runs
            times = kick_times(free, period)
            charges = [CHARGE] * KICKS + [2 * CHARGE]
            tstop = times[-1] + SPACING
            base_job = pool.submit(kick_run, corner, "noise_base", vctl, times, [0.0] * len(times), tstop, period)
            kick_job = pool.submit(kick_run, corner, "noise_kicks", vctl, times, charges, tstop, period)
            prc_jobs = pulse_jobs(corner, vctl, free, period, pool)
            base_log, base_wave = base_job.result()
            _, kick_wave = kick_job.result()
            points = sorted((p for job in prc_jobs for p in job.result()), key=lambda p: p["t_s"])
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1

    try:
        # sensitivity of pp to charge against phase
        isf = spicerun.measure("isf", kick_wave, "--vec", 0, "--minus", 1, "--level", 0, "--base", base_wave,
                               "--kicks", ",".join(f"{t:.12g}" for t in times),
                               "--charges", ",".join(f"{q:.6g}" for q in charges),
                               "--read", READ, "--fit", KICKS, "--order", ORDER)
        for k in range(KICKS + 1):
            spicerun.say(f"kick {k:2d} of {charges[k] * 1e15:.0f} fC at {isf[f'kick_{k}_theta_rad']:.3f} rad: "
                         f"{isf[f'kick_{k}_dphi_rad'] * 1e3:+.3f} mrad, {isf[f'kick_{k}_isf'] * 1e-12:+.4f} rad/pC")
        # the doubled kick against the fit of the single ones at its own phase
        coefficients = {k: v for k, v in isf.items() if k.startswith("isf_")}
        linearity = isf[f"kick_{KICKS}_isf"] / isf_at(coefficients, isf[f"kick_{KICKS}_theta_rad"])
        spicerun.say(f"twice the charge gives {linearity:.4f} times the single kicks' sensitivity at its phase; "
                     f"settling within the reads "
                     f"{isf['settle_max_rad'] * 1e3:.3f} mrad, fit residual {isf['isf_fit_rms'] * 1e-12:.4f} rad/pC, "
                     f"rms {isf['isf_rms'] * 1e-12:.4f} rad/pC, mean {isf['isf_c0'] * 1e-12:+.4f} rad/pC")

        # secondary against primary, both differential, for the secondary's sensitivity
        ratio = ((spicerun.measured(base_log, "vsd_hi") - spicerun.measured(base_log, "vsd_lo"))
                 / (spicerun.measured(base_log, "vd_hi") - spicerun.measured(base_log, "vd_lo")))
        lag = 2 * math.pi * (spicerun.measured(base_log, "t_vsd") - spicerun.measured(base_log, "t_vd")) / period
        lag = (lag + math.pi) % (2 * math.pi) - math.pi
        spicerun.say(f"secondary swing {ratio:.3f} of the primary's, {lag:+.3f} rad after it")
        if abs(linearity - 1) > LINEARITY:
            raise RuntimeError(f"the doubled kick gives {linearity:.3f} times the single kicks' sensitivity, "
                               f"so the kicks are not small enough to stay linear")

        # phase response's slope
        for p in points:
            spicerun.say(f"pulse {p['t_s'] * 1e12:6.1f} ps after the rising crossing: {p['dphi_rad']:+.3f} rad")
        table = [(p["t_s"], p["dphi_rad"]) for p in points]
        restoring = [z for z in prc.zeros_of(table, period) if z["restoring"]]

        # bias points over one cycle before the first kick
        wave_times, columns = read_wave(base_wave, len(HELD))
        vd = [a - b for a, b in zip(columns[0], columns[1])]
        latest = times[0] - period - KICK_EDGE - KICK_TOP
        rising = [wave_times[k - 1] - vd[k - 1] * (wave_times[k] - wave_times[k - 1]) / (vd[k] - vd[k - 1])
                  for k in range(1, len(vd)) if vd[k - 1] < 0 <= vd[k] and SETTLE < wave_times[k] < latest]
        if not rising:
            raise RuntimeError("the base run has no rising crossing a cycle before the first kick")
        first = rising[-1]
        paths, members = channels(corner)
        jobs = []
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            for j in range(POINTS):
                theta = 2 * math.pi * j / POINTS
                at = first + period * j / POINTS
                held = {n: sample(wave_times, columns[k], at) for k, n in enumerate(HELD)}
                weights = {"pp": isf_at(coefficients, theta), "pn": isf_at(coefficients, theta + math.pi),
                           "sp": ratio * isf_at(coefficients, theta - lag),
                           "sn": ratio * isf_at(coefficients, theta - lag + math.pi)}
                jobs.append(pool.submit(noise_point, corner, vctl, j, held, weights, paths, members))
                spicerun.say(f"bias point {j:2d} at {theta:.3f} rad: pp {held['pp']:.3f}, pn {held['pn']:.3f}, "
                             f"sp {held['sp']:.3f}, sn {held['sn']:.3f}, tail {held['xcore.tail']:.3f} V")
            results = [job.result() for job in jobs]
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1

    # white level at the grid point nearest the carrier, flicker over the integration range
    frequency = results[0][0]
    carrier = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] * period)))
    low = [k for k, f in enumerate(frequency) if OFFSETS[0] * 0.999 <= f <= OFFSETS[1] * 1.001]
    sources = sorted({s for _, sums, _ in results for s in sums})
    table_path = corner.workdir / "noise_sources.txt"
    unsigned = {}
    with open(table_path, "w") as out:
        for source in sources:
            if not any(any(v > 0 for v in sums.get(source, [])) for _, sums, _ in results):
                continue
            for j, (_, sums, flicker) in enumerate(results):
                out.write(f"white {source} {j} {sums[source][carrier]:.6e}\n")
                for device, (owner, density, sign, signed) in sorted(flicker.items()):
                    if owner != source:
                        continue
                    if not signed:
                        unsigned[device] = max(unsigned.get(device, 0.0), density[low[0]])
                    for k in low:
                        out.write(f"flicker {source} {device} {j} {frequency[k]:.6e} {density[k]:.6e} {sign:+.0f}\n")
    spicerun.say(f"white levels read at {frequency[carrier] / 1e9:.3f} GHz, the sweep's point nearest the carrier")
    spicerun.say(f"{len(unsigned)} devices without a test path take their flicker with one sign over the cycle, "
                 f"an upper bound; the largest of them at 10 kHz: " + ", ".join(
                     f"{d} {v:.3g}" for d, v in sorted(unsigned.items(), key=lambda i: -i[1])[:4]))

    if not restoring:
        spicerun.say("failed: the phase response has no restoring zero, so injection does not hold the phase "
                     "and no locked jitter can be formed")
        spicerun.report_cpu()
        return 1
    best = max(restoring, key=lambda z: z["beta"])
    spicerun.say(f"restoring zero {best['t_s'] * 1e12:.1f} ps after the rising crossing, slope {best['beta']:.3f}")

    csv = corner.workdir / "phase_noise.csv"
    try:
        figures = spicerun.measure("pnoise", table_path, "--carrier", 1 / period, "--fref", corner.fref,
                                   "--slope", best["beta"], "--from", OFFSETS[0], "--to", OFFSETS[1], "--csv", csv)
    except RuntimeError as error:
        spicerun.say(f"failed: {error}")
        spicerun.report_cpu()
        return 1
    spicerun.say(f"phase noise by source in {csv}")
    spicerun.say("counted: the core, the tail reference, the bias, the pulse generator with its switch held off, "
                 "the windings' loss and the tank's loads; not counted: the reference's own noise, the pulse "
                 "switch while it conducts, the pulse timing chain and V_Ctrl's noise")

    print(f"rj_ps = {figures['rj_ps']:.6g}", flush=True)
    for name, value in figures.items():
        if name.startswith("share_"):
            print(f"{name} = {value:.6g}")
    print(f"lock_corner_mhz = {figures['lock_corner_mhz']:.6g}")
    print(f"pn_1mhz_free_dbc = {figures['pn_1mhz_free_dbc']:.6g}")
    print(f"pn_1mhz_locked_dbc = {figures['pn_1mhz_locked_dbc']:.6g}")
    print(f"prc_beta = {best['beta']:.6g}")
    print(f"isf_rms_rad_per_pc = {isf['isf_rms'] * 1e-12:.6g}")
    print(f"kick_linearity = {linearity:.6g}")
    print(f"kick_settle_mrad = {isf['settle_max_rad'] * 1e3:.6g}")
    print(f"cpu_min = {sum(spicerun.CPU.values()) / 60:.6g}", flush=True)
    for kind in ("noise_tune", "prc_free", "noise_prc", "noise_base", "noise_kicks", "noise_point"):
        runs = [v for k, v in spicerun.CPU.items() if k.startswith(kind)]
        spicerun.say(f"{kind}: {len(runs)} runs, {sum(runs) / 60:.2f} min of CPU")
    spicerun.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
