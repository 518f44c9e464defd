// Model commands
#include "commands.hpp"

#include "linear.hpp"
#include "rig.hpp"
#include "series.hpp"
#include "transformer.hpp"
#include "worst.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace {

const double us = 1e-6;
const double ns = 1e-9;
const double ps = 1e-12;

// Event budgets, for about 15 events a reference cycle
const long lock_events = 600000;
const long relock_events = 200000;
const long equilibrium_cycles = 8000;
const double locked_span = 50 * us;
const double relock_gap = 1 * us;
const double trace_step = 10 * ns;
const long trace_samples = 2000;
const long trace_events = 5000;
const double trace_after_lock = 2 * us;

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

void note(const std::string& text)
{
    std::fprintf(stderr, "bacrys_model: %s\n", text.c_str());
}

// Lock from reset and run on to the injection-on equilibrium, just past a skipped pulse; throws
// with the step that failed
void reach_equilibrium(Rig& rig)
{
    if (std::isnan(rig.lock(lock_events)))
        throw ModelError("the loop did not reach LOCKED from reset");
    rig.loop().run_cycles(equilibrium_cycles);
    if (!rig.gate_open())
        throw ModelError("the loop left LOCKED in the " + std::to_string(equilibrium_cycles) +
                         " cycles after it");
    rig.loop().clear_code_mean();
    if (!rig.to_skipped_pulse(128))
        throw ModelError("no pulse was skipped in the 128 cycles after the loop had locked");
    rig.loop().run_cycles(8);
    if (!rig.gate_open())
        throw ModelError("the loop left LOCKED after the skipped pulse");
}

const CycleRecord& last_complete(Rig& rig)
{
    const auto& records = rig.loop().cycles();
    return records[records.size() - 2];
}

}  // namespace

int command_loopgain(const Parameters& p)
{
    const int band = right_band(p);
    if (band < 0)
        throw ModelError("no band reaches 32 f_ref inside vmin to vmax");
    const double v = lock_point(p.band[band], 32 * p.fref, p.vmin, p.vmax);
    const double kvco = p.band[band].gain(v);
    const LoopGain gain = tracking_loop_gain(p.icp, p.r, p.c1, p.c2, kvco, 32);
    print("band", band);
    print("vctl_lock", v);
    print("kvco_mhz_per_v", kvco / 1e6);
    print("ftl_bw_mhz", gain.crossover_hz / 1e6);
    print("ftl_pm_deg", gain.phase_margin_deg);
    return 0;
}

int command_band(const Parameters& p)
{
    // Run from reset until injection is enabled: the count, and TRIM's lock that may switch bands
    Rig rig(p);
    rig.loop().run([&] { return rig.out().cp_en; }, lock_events);
    const int counted = rig.out().band;
    const bool reached = rig.loop().run([&] { return rig.out().inj_en || rig.out().cal_fail; },
                                        lock_events);
    if (!reached || rig.out().cal_fail)
        throw ModelError("the logic enabled no injection from reset (cal_fail " +
                         std::to_string(rig.out().cal_fail) + ")");
    print("band_counted", counted);
    print("band", rig.out().band);
    return 0;
}

int command_count(const Parameters& p)
{
    // Run from reset through the band count, with the pump and injection still off
    Rig rig(p);
    const bool counted = rig.loop().run([&] { return rig.out().cp_en || rig.out().cal_fail; },
                                        lock_events);
    if (!counted)
        throw ModelError("the logic finished no band count from reset");
    if (rig.out().cal_fail)
        throw ModelError("the band count lies outside both bands (cal_fail)");
    print("band_counted", rig.out().band);
    return 0;
}

int command_lock(const Parameters& p)
{
    // Note the band that the count takes, at the first closing of the loop in TRIM
    Rig right(p);
    right.loop().run([&] { return right.out().cp_en; }, lock_events);
    const int first_band = right.out().band;
    const double right_time = right.lock(lock_events);
    print("lock_right_us", right_time / us);
    print("lock_right_first_band", first_band);
    print("lock_right_band", right.out().band);

    std::string shift;
    Rig wrong(wrong_band(p, 20e6, shift));
    note("wrong-band run: band 0 tops out 20 MHz below 32 f_ref, " + shift);
    const double wrong_time = wrong.lock(lock_events);
    print("lock_wrong_us", wrong_time / us);
    print("lock_wrong_band", wrong.out().band);

    const double lock_time = slowest(right_time, wrong_time);
    print("lock_us", lock_time / us);
    return std::isnan(lock_time) ? 1 : 0;
}

int command_locked(const Parameters& p)
{
    Rig rig(p);
    const double lock_time = rig.lock(lock_events);
    print("lock_us", lock_time / us);
    if (std::isnan(lock_time)) {
        print("locked_offset_mhz", not_found);
        print("locked_held", not_found);
        return 1;
    }
    print("band", rig.out().band);

    // Run on in LOCKED with the logic free
    const Rig::Hold hold = rig.hold(locked_span);
    print("code_start", hold.code_start);
    print("m_start_ps", hold.m_start / ps);
    print("code_end", hold.code_end);
    print("locked_offset_mhz", hold.worst_offset / 1e6);
    print("locked_held", hold.complete ? hold.held : not_found);
    if (!std::isnan(hold.left)) {
        print("left_locked_us", hold.left / us);
        print("offset_before_leaving_mhz", hold.worst_held / 1e6);
    }
    return hold.complete ? 0 : 1;
}

int command_relock(const Parameters& p)
{
    double relock_time = 0;

    // Return phase swept over a reference period
    for (int k = 0; k < 8; ++k) {
        Rig rig(p);
        double time = rig.lock(lock_events);
        if (!std::isnan(time)) {
            rig.loop().run_cycles(200);
            rig.drop_reference(relock_gap, k / 8.0 / p.fref);
            time = rig.relock(relock_events);
        }
        print("relock_phase" + std::to_string(k) + "_us", time / us);
        relock_time = slowest(relock_time, time);
    }

    // A second dropout while the loop relocks
    Rig rig(p);
    double time = rig.lock(lock_events);
    if (!std::isnan(time)) {
        rig.loop().run_cycles(200);
        rig.drop_reference(relock_gap, 0);
        const double back = rig.loop().time() + relock_gap + 2 / p.fref;
        rig.loop().run_until_time(back + 300 * ns, relock_events);
        rig.drop_reference(500 * ns, 0);
        time = rig.relock(relock_events);
    }
    print("relock_double_us", time / us);
    relock_time = slowest(relock_time, time);

    print("relock_us", relock_time / us);
    return std::isnan(relock_time) ? 1 : 0;
}

int command_equilibrium(const Parameters& p)
{
    Rig rig(p);
    reach_equilibrium(rig);
    Loop& loop = rig.loop();

    // Mean net charge over the cycles since the last skipped pulse
    const auto& records = loop.cycles();
    double charge = 0;
    for (std::size_t k = records.size() - 8; k < records.size() - 1; ++k)
        charge += records[k].charge / 7;

    const double phase = loop.tank().phase;
    print("band", rig.out().band);
    print("qsel", rig.out().qsel);
    print("code", std::round(loop.code_mean()));
    print("code_mean", loop.code_mean());
    print("vctl", loop.tank().v);
    print("vc1", loop.tank().vc1);
    print("tank_phase_rad", 2 * M_PI * (phase - std::floor(phase)));
    print("crossing_ps", last_complete(rig).crossing / ps);
    print("dt_fb", loop.pfd_offset());
    print("net_charge_fc", charge / 1e-15);
    print("time_us", (loop.time() - loop.reset_release()) / us);
    return 0;
}

int command_step(const Parameters& p, const std::string& kind, double size, int skip,
                 const std::string& out)
{
    Rig rig(p);
    reach_equilibrium(rig);
    Loop& loop = rig.loop();

    StepSeries series;
    series.kind = kind;
    series.size = size;
    series.fref = p.fref;
    series.base = last_complete(rig).crossing;

    // Hold the logic's outputs with the trim at the whole code, as the transistor run has them
    ControlOutputs held = rig.out();
    held.trim = static_cast<int>(std::round(loop.code_mean()));
    held.inj_en = true;
    held.smp_en = false;
    loop.freeze_outputs(held);

    // Step the reference
    if (kind == "phase")
        loop.shift_reference(size);
    else
        loop.set_reference_period(1 / (p.fref + size));

    // Record ten whole cycles, from the one whose pulse is still to come; where asked, cycle
    // SKIP fires no pulse, as LOCKED's skipped pulse and the transistor run have it
    const std::size_t first = loop.cycles().size();
    if (skip >= 0 && skip < 10) {
        loop.run_cycles(skip + 1);
        held.inj_en = false;
        loop.freeze_outputs(held);
        loop.run_cycles(1);
        held.inj_en = true;
        loop.freeze_outputs(held);
        loop.run_cycles(9 - skip);
    } else {
        loop.run_cycles(11);
    }
    for (std::size_t k = first; k < first + 10; ++k) {
        series.crossing.push_back(loop.cycles()[k].crossing);
        series.charge.push_back(loop.cycles()[k].charge);
    }

    const std::string text = format_series(series);
    if (out.empty()) {
        std::fputs(text.c_str(), stdout);
        return 0;
    }
    std::ofstream file(out);
    if (!(file << text))
        throw ModelError("cannot write '" + out + "'");
    print("step_cycles", 10);
    return 0;
}

int command_compare(const Parameters& p, const std::string& model, const std::string& transistors)
{
    const StepSeries a = read_series(model);
    const StepSeries b = read_series(transistors);
    const Comparison result = compare_series(a, b, p.icp);
    print("model_" + a.kind + "_err_pct", result.crossing_pct);
    print("model_" + a.kind + "_charge_err_pct", result.charge_pct);
    return 0;
}

int command_benchmark(const Parameters& p)
{
    const std::clock_t start = std::clock();
    Rig rig(p);
    const double time = rig.lock(lock_events);
    const double cpu = double(std::clock() - start) / CLOCKS_PER_SEC;
    print("lock_us", time / us);
    print("events", rig.loop().events());
    print("cpu_ms", cpu * 1e3);
    return std::isnan(time) ? 1 : 0;
}

int command_trace(const Parameters& p, const std::string& out)
{
    Rig rig(p);
    Loop& loop = rig.loop();
    const double target = 32 * p.fref;

    struct Sample {
        double time;
        double vctl;
        double offset;
        ControlOutputs outputs;
    };
    std::vector<Sample> samples;
    double opened = not_found;

    // Sample every 10 ns from power-up until 2 us after the gate opens
    for (long k = 1; k <= trace_samples; ++k) {
        const double time = k * trace_step;
        if (!loop.run_until_time(time, trace_events))
            throw ModelError("the trace ran out of events before " + std::to_string(time / us) + " us");
        samples.push_back({time, loop.tank().v, loop.frequency() - target, rig.out()});
        if (std::isnan(opened) && rig.gate_open())
            opened = time;
        if (!std::isnan(opened) && time >= opened + trace_after_lock)
            break;
    }

    // Write the samples after reset release
    std::ostringstream text;
    text << "# time from reset release (us), V_Ctrl (V), free-running offset from 32 f_ref (MHz), "
            "band, code, cp_en, park, inj_en, gate_en\n";
    long written = 0;
    for (const Sample& s : samples) {
        if (s.time < loop.reset_release())
            continue;
        char line[160];
        std::snprintf(line, sizeof line, "%.4f %.6f %.4f %d %d %d %d %d %d\n",
                      (s.time - loop.reset_release()) / us, s.vctl, s.offset / 1e6, s.outputs.band,
                      s.outputs.trim, s.outputs.cp_en, s.outputs.park, s.outputs.inj_en,
                      s.outputs.gate_en);
        text << line;
        ++written;
    }
    std::ofstream file(out);
    if (!(file << text.str()))
        throw ModelError("cannot write '" + out + "'");
    print("trace_samples", written);
    print("lock_us", std::isnan(opened) ? not_found : (opened - loop.reset_release()) / us);
    return std::isnan(opened) ? 1 : 0;
}

int command_tank(const std::string& path)
{
    const TankInput input = parse_tank_input(read_text_file(path), path);
    const TankFit fit = fit_tank(input);

    print("tank_cp_ff", fit.cp / 1e-15);
    print("tank_fp_ghz", fit.fp / 1e9);
    for (std::size_t j = 0; j < fit.anchors.size(); ++j) {
        const AnchorFit& a = fit.anchors[j];
        const std::string name = "anchor_" + std::to_string(j) + "_";
        print(name + "band", input.anchors[j].band);
        print(name + "cp_alone_ff", a.cp_alone / 1e-15);
        print(name + "cs_ff", a.cs / 1e-15);
        print(name + "fs_ghz", a.fs / 1e9);
        print(name + "xi", a.xi);
        print(name + "omega", a.omega);
        print(name + "f0_ghz", a.f0 / 1e9);
        print(name + "error_mhz", a.error / 1e6);
    }
    print("tank_rms_error_mhz", fit.rms_error / 1e6);
    print("tank_worst_error_mhz", fit.worst_error / 1e6);
    for (int b = 0; b < 2; ++b) {
        const BandFit& band = fit.band[b];
        const std::string name = "band" + std::to_string(b) + "_";
        print(name + "fs_low_ghz", band.fs_low / 1e9);
        print(name + "fs_high_ghz", band.fs_high / 1e9);
        print(name + "xi_low", band.xi_low);
        print(name + "xi_high", band.xi_high);
        print(name + "omega_low", band.omega_low);
        print(name + "omega_high", band.omega_high);
        print(name + "secondary_range", band.secondary_range);
        print(name + "lower_range", band.lower_range);
        print(name + "bench_range", band.bench_range);
    }
    return 0;
}
