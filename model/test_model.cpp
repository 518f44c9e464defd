// Loop model known-answer tests
#include "linear.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "series.hpp"
#include "tank.hpp"
#include "transformer.hpp"
#include "worst.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <set>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;

std::string program_path;
std::string cases_path;
std::string scratch_path;
int passed = 0;
int failed = 0;
std::vector<std::string> failures;

void check(const std::string& name, bool ok, const std::string& detail)
{
    std::printf("%s %s: %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
    std::fflush(stdout);
    ++(ok ? passed : failed);
    if (!ok)
        failures.push_back(name);
}

// Known misses, one case name a line, then '|' and the reason
std::set<std::string> read_misses(const std::string& path)
{
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "cannot open %s\n", path.c_str());
        std::exit(2);
    }
    std::set<std::string> misses;
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        std::string name = line.substr(0, line.find('|'));
        name.erase(name.find_last_not_of(" \t") + 1);
        misses.insert(name);
    }
    return misses;
}

std::string format(const char* pattern, double a, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

Parameters nominal() { return read_parameters(cases_path + "/nominal.params"); }

// Controller whose outputs the test sets
class FixedController : public Controller {
public:
    ControlOutputs set;
    void reset(bool, const ControlInputs&) override {}
    void clock(bool, const ControlInputs&) override {}
    void reference(bool, const ControlInputs&) override {}
    ControlOutputs outputs() const override { return set; }
};

ControlOutputs closed_loop(bool band, int code)
{
    ControlOutputs out;
    out.band = band;
    out.pol = !band;
    out.trim = code;
    out.cp_en = true;
    out.park = false;
    out.fb_hold = false;
    out.rearm = true;
    return out;
}

// Linear loop

void test_crossover()
{
    const LoopGain slow = tracking_loop_gain(20e-6, 7e3, 60e-12, 3e-12, 450e6, 32);
    check("crossover at 20 uA", std::fabs(slow.crossover_hz - 0.41e6) < 0.01e6,
          format("%.3f MHz, %.1f deg, expected 0.41 MHz", slow.crossover_hz / 1e6,
                 slow.phase_margin_deg));

    const LoopGain design = tracking_loop_gain(125e-6, 7e3, 60e-12, 3e-12, 450e6, 32);
    check("crossover at 125 uA", std::fabs(design.crossover_hz - 1.854e6) < 0.02e6 &&
          std::fabs(design.phase_margin_deg - 65.3) < 0.5,
          format("%.3f MHz, %.1f deg, expected 1.854 MHz and 65.3 deg",
                 design.crossover_hz / 1e6, design.phase_margin_deg));

    const LoopGain negative = tracking_loop_gain(125e-6, 7e3, 60e-12, 3e-12, -450e6, 32);
    check("crossover with a negative gain", negative.crossover_hz == design.crossover_hz,
          format("%.3f MHz", negative.crossover_hz / 1e6));
}

// Short-pulse map

void test_short_pulse_map()
{
    const double beta = 0.7;
    double largest = 0;
    for (int k = -20000; k <= 20000; ++k) {
        const double d = 0.5 * pi * k / 20001.0;
        largest = std::max(largest, std::fabs(d - short_pulse_map(d, beta)));
    }
    const double closed = pi / 2 - 2 * std::atan(std::sqrt(1 - beta));
    check("short-pulse map at beta 0.7", std::fabs(largest - 0.57) < 0.005 &&
          std::fabs(largest - closed) < 1e-6,
          format("largest correction %.4f rad, closed form %.4f rad", largest, closed));

    const double d = 0.2;
    check("short-pulse map slope", std::fabs(short_pulse_map(1e-6, beta) / 1e-6 - 0.3) < 1e-6 &&
          short_pulse_map(d, 1.3) < 0 && short_pulse_map(-d, 1.3) > 0,
          format("slope %.4f, beta 1.3 maps 0.2 rad to %.4f rad", short_pulse_map(1e-6, beta) / 1e-6,
                 short_pulse_map(d, 1.3)));
}

// Filter and oscillator

void test_filter_step()
{
    const Parameters p = nominal();
    const double current = 125e-6;
    const double total = p.c1 + p.c2;
    const double tau = p.r * p.c1 * p.c2 / total;
    TankState start;
    start.v = 0.5;
    start.vc1 = 0.5;

    // Compare one long stretch and a chain of short ones with the closed form
    double worst = 0;
    TankState chained = start;
    const double dt = 0.37e-9;
    for (int k = 1; k <= 200; ++k) {
        chained = Segment(p, p.band[1], chained, current).state(dt);
        const double t = k * dt;
        const double closed = 0.5 + current * t / total +
                              current * p.r * p.c1 * p.c1 / (total * total) * (1 - std::exp(-t / tau));
        const double single = Segment(p, p.band[1], start, current).voltage(t);
        worst = std::max({worst, std::fabs(chained.v - closed), std::fabs(single - closed)});
    }
    const double jump = current * p.r * p.c1 * p.c1 / (total * total);
    check("filter step response", worst < 1e-9,
          format("largest error %.2e V against a %.3f V rise", worst, chained.v - 0.5));

    const double early = Segment(p, p.band[1], start, current).voltage(5 * tau);
    check("filter step sign and size", std::fabs(early - 0.5 - jump - current * 5 * tau / total) <
          jump * 0.01, format("%.4f V after 5 tau, expected %.4f V", early - 0.5,
                              jump + current * 5 * tau / total));
}

void test_phase_integral()
{
    const Parameters p = nominal();
    TankState start;
    start.v = 0.3;
    start.vc1 = 0.7;
    start.phase = 12.25;
    const Segment segment(p, p.band[0], start, -60e-6);
    const double span = 4e-9;

    // Simpson's rule on the closed-form voltage
    const int steps = 20000;
    const double h = span / steps;
    double sum = 0;
    for (int k = 0; k <= steps; ++k) {
        const double weight = (k == 0 || k == steps) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * p.band[0].frequency(segment.voltage(k * h));
    }
    const double numeric = start.phase + sum * h / 3;
    check("phase integral", std::fabs(segment.phase(span) - numeric) < 1e-6,
          format("closed form %.9f cycles, Simpson %.9f cycles", segment.phase(span), numeric));

    const double target = start.phase + 10.5;
    const double t = segment.time_to_phase(target, span);
    check("time to a phase", t > 0 && std::fabs(segment.phase(t) - target) < 1e-9,
          format("%.4f ns, phase error %.2e cycles", t * 1e9, segment.phase(t) - target));
}

void test_rail()
{
    const Parameters p = nominal();
    TankState start;
    start.v = p.vmax - 0.01;
    start.vc1 = p.vmax - 0.01;
    const Segment segment(p, p.band[1], start, 125e-6);
    const double t = segment.time_to_rail(10e-9);
    check("rail reached", t > 0 && std::fabs(segment.voltage(t) - p.vmax) < 1e-6,
          format("%.4f ns, V_Ctrl %.6f V", t * 1e9, segment.voltage(t)));
    const Segment inward(p, p.band[1], start, -125e-6);
    check("rail not reached inward", inward.time_to_rail(10e-9) < 0, "no rail event");
}

// Parameter file

void test_parameters()
{
    const std::string text = read_text(cases_path + "/nominal.params");
    bool ok = true;
    try {
        const Parameters p = parse_parameters(text, "nominal");
        ok = p.prc.size() == 32 && p.icp == 125e-6 && p.band[0].k1 == -345e6;
    } catch (const ModelError&) {
        ok = false;
    }
    check("parameter file read", ok, "nominal set");

    auto fails = [](const std::string& body) {
        try {
            parse_parameters(body, "case");
        } catch (const ModelError& error) {
            return std::string(error.what());
        }
        return std::string();
    };

    // Drop one key at a time
    int caught = 0;
    int keys = 0;
    std::istringstream lines(text);
    std::string line;
    std::vector<std::string> all;
    while (std::getline(lines, line))
        all.push_back(line);
    for (std::size_t drop = 0; drop < all.size(); ++drop) {
        if (all[drop].empty() || all[drop][0] == '#')
            continue;
        std::string body;
        for (std::size_t k = 0; k < all.size(); ++k)
            if (k != drop)
                body += all[k] + "\n";
        ++keys;
        if (!fails(body).empty())
            ++caught;
    }
    check("every missing key fails", caught == keys, format("%.0f of %.0f caught", caught, keys));

    const std::string garbled = fails(text + "icp2 = 12uA\n");
    const std::string no_equals = fails(text + "icp 125e-6\n");
    const std::string twice = fails(text + "icp = 1e-6\n");
    check("garbled lines fail", !garbled.empty() && !no_equals.empty() && !twice.empty(),
          garbled + " / " + no_equals + " / " + twice);

    // A table over a period 0.3 % long keeps its zero
    Parameters stretched_source = parse_parameters(text, "nominal");
    std::string stretched_text = text;
    for (std::size_t k = 0; k < stretched_source.prc.size(); ++k) {
        const std::string key = "prc_t_" + std::to_string(k) + " = ";
        const auto at = stretched_text.find(key);
        const auto end = stretched_text.find('\n', at);
        stretched_text.replace(at, end - at, key + format("%.9e", stretched_source.prc[k].time * 1.003));
    }
    const std::string period_key = "prc_period = ";
    const auto period_at = stretched_text.find(period_key);
    stretched_text.replace(period_at, stretched_text.find('\n', period_at) - period_at,
                           period_key + format("%.9e", 1.003 / (32 * stretched_source.fref)));
    const Parameters stretched = parse_parameters(stretched_text, "stretched");
    double moved = 0;
    for (std::size_t k = 0; k < stretched.prc.size(); ++k)
        moved = std::max(moved, std::fabs(stretched.prc[k].time - stretched_source.prc[k].time));
    check("PRC over a longer period", moved < 0.01 * ps, format("points moved %.4f ps", moved / ps));

    // Unevenly spaced points over the nominal period stay where they were taken
    std::string uneven_text = text;
    const auto table_at = uneven_text.find("prc_n = ");
    uneven_text.erase(table_at);
    uneven_text += "prc_n = 3\nprc_t_0 = 0\nprc_dphi_0 = 0.5\nprc_t_1 = 1.0e-10\nprc_dphi_1 = -0.5\n"
                   "prc_t_2 = 1.1e-10\nprc_dphi_2 = -0.2\n";
    const Parameters uneven = parse_parameters(uneven_text, "uneven");
    check("PRC with uneven spacing", std::fabs(uneven.prc[2].time - 110 * ps) < 0.01 * ps,
          format("last point at %.3f ps, taken at 110 ps", uneven.prc[2].time / ps));

    std::string missing;
    try {
        read_parameters(scratch_path + "/absent.params");
    } catch (const ModelError& error) {
        missing = error.what();
    }
    check("missing file fails", !missing.empty(), missing);
}

// Closed loop with fixed outputs

struct Settled {
    double crossing;
    double drift;
    double charge;
};

Settled settle(const Parameters& p, const ControlOutputs& out)
{
    FixedController controller;
    controller.set = out;
    Loop loop(p, controller);
    loop.power_up(1);
    loop.run_cycles(3000);
    const CycleRecord& last = loop.cycles()[loop.cycles().size() - 2];
    const CycleRecord& earlier = loop.cycles()[loop.cycles().size() - 102];
    return Settled{last.crossing, last.crossing - earlier.crossing, last.charge};
}

void test_tracking_null()
{
    for (bool band : {false, true})
        for (int code : {0, 12})
            for (bool qsel : {false, true}) {
                // Band 0 cannot reach 32 x 200 MHz
                Parameters p = nominal();
                if (!band)
                    p.fref = 192e6;
                ControlOutputs out = closed_loop(band, code);
                out.qsel = qsel;
                const double period = 1 / (32 * p.fref);
                const Settled settled = settle(p, out);
                const double sign = out.pol ? -1 : 1;
                const double delta = -(sign * p.qoff + code * p.trim_lsb / p.fref) / p.icp;
                const double crossing = p.t_ref + delta - p.t_fb - (qsel ? period / 2 : 0);
                double error = std::remainder(settled.crossing - crossing, period);
                const bool ok = std::fabs(error) < 0.2 * ps && std::fabs(settled.drift) < 0.05 * ps;
                check(format("tracking null, band %.0f, code %.0f, qsel %.0f", band, code, qsel), ok,
                      format("crossing %.3f ps off the null, drift %.3f ps in 100 cycles",
                             error / ps, settled.drift / ps));
            }
}


// Sampler against the null: a tank early of the sampler's instant reads 0, late reads 1
void test_sampler()
{
    const Parameters p = nominal();
    FixedController probe;
    Loop reference(p, probe);
    for (double want : {-15 * ps, 15 * ps}) {
        int code = -1;
        for (int c = 0; c < 16 && code < 0; ++c)
            for (bool qsel : {false, true})
                if (code < 0 && std::fabs(reference.null_offset(c, qsel, false) - want) < 4 * ps) {
                    code = c;
                    FixedController controller;
                    controller.set = closed_loop(true, c);
                    controller.set.qsel = qsel;
                    controller.set.smp_en = true;
                    Loop loop(p, controller);
                    loop.power_up(1);
                    loop.run_cycles(3000);
                    const double m = loop.null_offset(c, qsel, false);
                    const bool late = loop.inputs().late;
                    check(format("sampler with m at %+.0f ps", want / ps), late == (m < 0),
                          format("m %+.2f ps, late %.0f", m / ps, late));
                }
        if (code < 0)
            check(format("sampler with m at %+.0f ps", want / ps), false, "no code puts m there");
    }
}

// Injection alone holds a detuned tank where the PRC step cancels the detuning
void test_injection_hold()
{
    for (double detuning : {-10e6, 10e6}) {
        Parameters p = nominal();
        const double target = 32 * p.fref;
        p.band[1].f0 += target + detuning - p.band[1].frequency(p.vmid());
        FixedController controller;
        controller.set.band = true;
        controller.set.pol = false;
        controller.set.park = false;
        controller.set.fb_hold = false;
        controller.set.inj_en = true;
        Loop loop(p, controller);
        loop.power_up(1);
        loop.run_cycles(400);

        // Pulse place where the PRC gives back the phase lost a reference period
        const double need = -2 * pi * detuning / p.fref;
        const double period = 1 / (32 * p.fref);
        double low = loop.prc_zero() - period / 4;
        double high = loop.prc_zero();
        if (need < 0) {
            low = loop.prc_zero();
            high = loop.prc_zero() + period / 4;
        }
        for (int k = 0; k < 100; ++k) {
            const double middle = 0.5 * (low + high);
            if ((loop.prc(middle) - need) * (loop.prc(low) - need) > 0)
                low = middle;
            else
                high = middle;
        }
        const double place = 0.5 * (low + high) / period;
        const double after = place + need / (2 * pi);
        const double expected = p.t_pulse + (1 - (after - std::floor(after))) / (target + detuning);
        const double crossing = loop.cycles()[loop.cycles().size() - 2].crossing;
        const double error = std::remainder(crossing - expected, 1 / (target + detuning));
        check(format("injection hold at %+.0f MHz", detuning / 1e6), std::fabs(error) < 0.3 * ps,
              format("crossing %.2f ps, expected %.2f ps", crossing / ps, expected / ps));
    }
}

// A stopped reference leaves DN on for one feedback period, then the latch tristates the pump
void test_missing_edge()
{
    const Parameters p = nominal();
    FixedController controller;
    controller.set = closed_loop(true, 0);
    Loop loop(p, controller);
    loop.power_up(1);
    loop.run_cycles(2000);
    controller.set.rearm = false;
    loop.run_cycles(2);

    const double last = loop.reference_edge();
    loop.stop_reference(last + 0.5 / p.fref);
    loop.run_until_time(last + p.t_ref + 1e-9, 1000);
    const double before = loop.charge();
    loop.run_until_time(last + 12 / p.fref, 10000);
    const double moved = loop.charge() - before;
    const double one_period = p.icp / p.fref;
    check("missing-edge latch", loop.inputs().miss && std::fabs(moved + one_period) < 0.05 * one_period,
          format("miss %.0f, charge after the stop %.1f fC, one period of DN %.1f fC",
                 loop.inputs().miss, moved / 1e-15, -one_period / 1e-15));
}

void test_park()
{
    const Parameters p = nominal();
    FixedController controller;
    controller.set = closed_loop(true, 15);
    controller.set.park = true;
    Loop loop(p, controller);
    loop.power_up(1);
    loop.run_cycles(200);
    check("park holds mid-rail", loop.tank().v == p.vmid() && loop.tank().vc1 == p.vmid(),
          format("V_Ctrl %.4f V, C1 %.4f V", loop.tank().v, loop.tank().vc1));
}

// Phase step with injection off against the averaged linear loop, integrated here on its own
void test_tracking_step()
{
    const Parameters p = nominal();
    FixedController controller;
    controller.set = closed_loop(true, 0);
    Loop loop(p, controller);
    loop.power_up(1);
    loop.run_cycles(3000);
    const double base = loop.cycles()[loop.cycles().size() - 2].crossing;
    const double step = 10 * ps;
    loop.shift_reference(step);
    const std::size_t first = loop.cycles().size();
    loop.run_cycles(401);

    // Averaged loop: e is the feedback edge after the reference at the PFD
    const double v_lock = lock_point(p.band[1], 32 * p.fref, p.vmin, p.vmax);
    const double gain = p.band[1].gain(v_lock);
    const double f = 32 * p.fref;
    double e = -step;
    double v = v_lock;
    double vc1 = v_lock;
    const double dt = 0.05e-9;
    const int per_cycle = static_cast<int>(std::round(1 / (p.fref * dt)));
    double worst = 0;
    double peak = 0;
    for (std::size_t k = 0; k < 400; ++k) {
        const double response = loop.cycles()[first + k].crossing - base;
        worst = std::max(worst, std::fabs(response - e));
        peak = std::max(peak, std::fabs(response));
        for (int n = 0; n < per_cycle; ++n) {
            const double current = p.icp * e * p.fref;
            const double through = (v - vc1) / p.r;
            v += dt * (current - through) / p.c2;
            vc1 += dt * through / p.c1;
            e -= dt * gain * (v - v_lock) / f;
        }
    }
    check("phase step against the linear loop", worst < 0.1 * step && peak > 0.9 * step,
          format("largest difference %.2f ps over 400 cycles of a %.0f ps step", worst / ps,
                 step / ps));
}

// A table whose phase wraps through pi between two points, and the same table negated
void test_prc_wrap()
{
    const std::vector<double> wrapped = {-0.57, -1.08, -1.77, -3.03, 1.82, 0.50, -0.27, -0.44};
    const Parameters base = nominal();
    const double period = 1 / (32 * base.fref);
    auto table = [&](double sign) {
        Parameters p = base;
        p.prc.clear();
        for (std::size_t k = 0; k < wrapped.size(); ++k)
            p.prc.push_back({k * period / 8, sign * wrapped[k]});
        return p;
    };

    // Interpolate the shorter way, and find the zero past the wrap
    const Parameters p = table(1);
    FixedController controller;
    const Loop loop(p, controller);
    const double across = loop.prc(3.5 * period / 8);
    const double zero = (5 + 0.50 / 0.77) * period / 8;
    check("PRC across a wrap through pi", std::fabs(across - 2.538) < 0.01 &&
          std::fabs(loop.prc_zero() - zero) < 0.01 * ps,
          format("%.3f rad between -3.03 and +1.82 rad, expected 2.538 rad; zero %.3f ps, expected %.3f ps",
                 across, loop.prc_zero() / ps, zero / ps));

    // A fall through the wrap is no restoring zero
    const Parameters negated = table(-1);
    const Loop other(negated, controller);
    check("PRC wrap is no zero", std::isnan(other.prc_zero()),
          format("zero %.3f ps, expected none", other.prc_zero() / ps));
}

// Lock flag against the window, with the null 64 ps from balance at code 12
void test_lock_window()
{
    for (double window : {80 * ps, 50 * ps}) {
        Parameters p = nominal();
        p.lock_window = window;
        FixedController controller;
        controller.set = closed_loop(true, 12);
        Loop loop(p, controller);
        loop.power_up(1);
        loop.run_cycles(3000);
        const bool want = window > 64 * ps;
        check(format("lock flag with a %.0f ps window", window / ps), loop.inputs().lock == want,
              format("lock %.0f, expected %.0f", loop.inputs().lock, want));
    }
}

void test_slowest()
{
    const double missing = std::nan("");
    check("slowest of two", slowest(1.5, 2.5) == 2.5 && slowest(2.5, 1.5) == 2.5 &&
          std::isnan(slowest(missing, 1.0)) && std::isnan(slowest(1.0, missing)),
          "both orders, and a missing time in either place");
}

// Step series

StepSeries series_case(const std::string& kind, double size)
{
    StepSeries series;
    series.kind = kind;
    series.size = size;
    series.fref = 200e6;
    series.base = 300 * ps;
    for (int k = 0; k < 10; ++k) {
        series.crossing.push_back(300 * ps - 20 * ps * std::exp(-k));
        series.charge.push_back(-1e-15 * std::exp(-k));
    }
    return series;
}

void test_compare()
{
    const double icp = 125e-6;
    StepSeries model = series_case("phase", 20 * ps);
    StepSeries transistors = model;
    transistors.crossing[4] += 2 * ps;
    transistors.crossing[7] -= 1 * ps;
    transistors.charge[2] += 0.5e-15;
    const Comparison forward = compare_series(model, transistors, icp);
    const Comparison backward = compare_series(transistors, model, icp);
    check("compare a phase step", std::fabs(forward.crossing_pct - 10) < 1e-9 &&
          forward.crossing_pct == backward.crossing_pct &&
          std::fabs(forward.charge_pct - 20) < 1e-9,
          format("%.3f %% and %.3f %% of the step, charge %.3f %%", forward.crossing_pct,
                 backward.crossing_pct, forward.charge_pct));

    // A base offset alone is no difference
    transistors = model;
    for (double& crossing : transistors.crossing)
        crossing += 7 * ps;
    transistors.base += 7 * ps;
    check("compare removes the base", compare_series(model, transistors, icp).crossing_pct < 1e-6,
          format("%.2e %%", compare_series(model, transistors, icp).crossing_pct));

    StepSeries freq = series_case("freq", 1e6);
    StepSeries freq_tran = freq;
    freq_tran.crossing[9] += 5 * ps;
    check("compare a frequency step",
          std::fabs(compare_series(freq, freq_tran, icp).crossing_pct - 20) < 1e-9,
          format("%.3f %% of the 25 ps slip a cycle", compare_series(freq, freq_tran, icp).crossing_pct));

    // Garbled series must fail
    const std::string good = format_series(model);
    std::vector<std::pair<std::string, std::string>> bad = {
        {"no base", good.substr(0, good.find("base")) + good.substr(good.find('\n', good.find("base")) + 1)},
        {"nine cycles", good.substr(0, good.rfind("9 "))},
        {"not a number", good + "10 abc 0\n"},
        {"cycle out of order", good + "12 1e-10 0\n"},
        {"unknown kind", std::string("step = jump 1\n") + good.substr(good.find("fref"))},
    };
    int caught = 0;
    for (const auto& [name, text] : bad) {
        try {
            parse_series(text, name);
        } catch (const ModelError&) {
            ++caught;
        }
    }
    bool mismatch = false;
    try {
        compare_series(model, freq, icp);
    } catch (const ModelError&) {
        mismatch = true;
    }
    check("garbled series fail", caught == static_cast<int>(bad.size()) && mismatch,
          format("%.0f of %.0f garbled series caught, mismatched steps caught %.0f", caught, bad.size(),
                 mismatch));
    check("series round trip", compare_series(parse_series(good, "good"), model, icp).crossing_pct < 1e-4,
          "written and read back");
}

// Command line

int run(const std::string& command, std::string& output)
{
    const std::string path = scratch_path + "/command.out";
    const int status = std::system((command + " >" + path + " 2>&1").c_str());
    output = read_text(path);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_command()
{
    std::string output;
    const int good = run(program_path + " loopgain " + cases_path + "/nominal.params", output);
    const auto at = output.find("ftl_bw_mhz = ");
    const double bandwidth = at == std::string::npos ? 0 : std::atof(output.c_str() + at + 13);
    check("loopgain command", good == 0 && std::fabs(bandwidth - 1.623) < 0.01,
          format("exit %.0f, ftl_bw_mhz %.3f, expected 1.623", good, bandwidth));

    const int missing = run(program_path + " loopgain " + scratch_path + "/absent.params", output);
    check("command with a missing file fails", missing != 0, output.substr(0, output.find('\n')));

    std::ofstream(scratch_path + "/garbled.params")
        << read_text(cases_path + "/nominal.params") << "r = seven\n";
    const int garbled = run(program_path + " loopgain " + scratch_path + "/garbled.params", output);
    check("command with a garbled file fails", garbled != 0, output.substr(0, output.find('\n')));

    const int unknown = run(program_path + " settle " + cases_path + "/nominal.params", output);
    check("unknown command fails", unknown != 0, "usage printed");
}

// Transformer tank, equations (1) to (4) of section II.B
void test_transformer()
{
    // Omega(1, 0.76) with the corrected radicand; the printed one has none, the upper root gives
    // 2.041 and a missing factor of 2 gives 1.066
    const double at_one = omega_ratio(1, 0.76);
    check("Omega at xi 1", std::fabs(at_one - 0.754) < 0.0005, format("%.4f, expected 0.754", at_one));

    // Unequal tanks in both orders: Omega(0.5) / sqrt(0.5) and Omega(2) / sqrt(2) trade places
    const double below = omega_ratio(0.5, 0.76);
    const double above = omega_ratio(2, 0.76);
    check("Omega at xi 0.5 and 2", std::fabs(below - 0.6102) < 0.0005 && std::fabs(above - 0.8630) < 0.0005,
          format("%.4f and %.4f, expected 0.6102 and 0.8630", below, above));

    // Weak coupling leaves the lower of the two tanks
    const double loose = omega_ratio(0.5, 1e-4);
    check("Omega without coupling", std::fabs(loose - 0.7071) < 0.0005, format("%.4f, expected 0.7071", loose));

    // Equations (1) and (3) with equal tanks at 8 GHz
    const double mode = lower_mode(8e9, 8e9, 0.76);
    check("lower mode of equal tanks", std::fabs(mode - 6.030e9) < 1e6, format("%.4f GHz, expected 6.030", mode / 1e9));
    const double xi = xi_ratio(8.5e9, 8.0e9);
    check("xi of 8.5 and 8 GHz", std::fabs(xi - 1.1289) < 0.0001, format("%.4f, expected 1.1289", xi));

    // The secondary that gives a lower mode, and back
    const double fs = secondary_for(6.2e9, 8.5e9, 0.76);
    const double back = lower_mode(8.5e9, fs, 0.76);
    check("secondary for a lower mode", std::fabs(back - 6.2e9) < 1e3 && fs > 6.2e9,
          format("f_s %.4f GHz gives %.6f GHz", fs / 1e9, back / 1e9));

    // Equation (4) against two lower modes worked from (1)
    const double low = lower_mode(8.5e9, 7.5e9, 0.76);
    const double high = lower_mode(8.5e9, 8.5e9, 0.76);
    const double range = compressed_range(8.5 / 7.5, high / 8.5e9, low / 7.5e9);
    check("tuning range, equation (4)", std::fabs(range - high / low) < 1e-9 && range < 8.5 / 7.5,
          format("%.5f against %.5f", range, high / low));

    // Inputs outside the equations fail
    int caught = 0;
    for (const auto& bad : std::vector<std::function<void()>>{
             [] { omega_ratio(1, 1); }, [] { omega_ratio(1, 0); }, [] { omega_ratio(0, 0.76); },
             [] { secondary_for(9e9, 8.5e9, 0.76); }, [] { xi_ratio(-1, 8e9); }}) {
        try {
            bad();
        } catch (const ModelError&) {
            ++caught;
        }
    }
    check("tank inputs outside the equations fail", caught == 5, format("%.0f of 5 caught", caught));
}

// The fit finds the primary that made the known anchors
void test_tank_fit()
{
    const std::string text = read_text(cases_path + "/tank_known.fit");
    const TankFit fit = fit_tank(parse_tank_input(text, "tank_known.fit"));
    check("tank fit's primary", std::fabs(fit.cp - 80e-15) < 0.05e-15 && fit.worst_error < 0.1e6,
          format("C_p %.3f fF, worst error %.4f MHz, expected 80 fF", fit.cp / 1e-15, fit.worst_error / 1e6));
    check("tank fit's anchors", std::fabs(fit.anchors[0].xi - 1.1285) < 0.001 &&
                                    std::fabs(fit.anchors[1].xi - 0.9973) < 0.001,
          format("xi %.4f and %.4f, expected 1.1285 and 0.9973", fit.anchors[0].xi, fit.anchors[1].xi));

    // Each band's range through equation (4) matches the bench's
    const BandFit& band = fit.band[1];
    check("tank fit's band range", std::fabs(band.lower_range - 6.5 / 6.2) < 1e-6 &&
                                       band.secondary_range > band.lower_range,
          format("%.5f from the secondary's %.5f", band.lower_range, band.secondary_range));

    // A missing key, a garbled line and a coupling of 1.2 fail
    int caught = 0;
    for (const std::string& bad : {text.substr(0, text.find("lp =")) + text.substr(text.find("ls =")),
                                   text + "anchor_f0_1 = fast\n",
                                   std::string(text).replace(text.find("k = 0.76"), 8, "k = 1.2")}) {
        try {
            parse_tank_input(bad, "bad.fit");
        } catch (const ModelError&) {
            ++caught;
        }
    }
    check("garbled tank files fail", caught == 3, format("%.0f of 3 caught", caught));
}

// Figure NAME from a command's output, or NaN
double figure(const std::string& output, const std::string& name)
{
    const auto at = output.find(name + " = ");
    if (at == std::string::npos || (at > 0 && output[at - 1] != '\n'))
        return std::nan("");
    return std::atof(output.c_str() + at + name.size() + 3);
}

// The count takes band 0 on the nominal set, and TRIM switches to band 1
void test_band_command()
{
    std::string output;
    const int status = run(program_path + " band " + cases_path + "/nominal.params", output);
    const double counted = figure(output, "band_counted");
    const double band = figure(output, "band");
    check("band command", status == 0 && counted == 0 && band == 1,
          format("exit %.0f, band_counted %.0f, band %.0f, expected 0 and 1", status, counted, band));
}

// The band count from the fits alone: band 0 on the nominal set, band 1 with band 0 150 MHz lower
void test_count_command()
{
    std::string fits;
    for (const char* key : {"fref", "f0_0", "v0_0", "k1_0", "k2_0", "f0_1", "v0_1", "k1_1", "k2_1", "vmin", "vmax"}) {
        const std::string text = read_text(cases_path + "/nominal.params");
        const auto at = text.find(std::string("\n") + key + " =");
        fits += text.substr(at + 1, text.find('\n', at + 1) - at);
    }
    std::ofstream(scratch_path + "/fits.params") << fits;
    std::string output;
    const int status = run(program_path + " count " + scratch_path + "/fits.params", output);
    const double counted = figure(output, "band_counted");
    check("count command", status == 0 && counted == 0,
          format("exit %.0f, band_counted %.0f, expected 0", status, counted));

    std::string lower = fits;
    lower.replace(lower.find("f0_0 = 6.2338e9"), 15, "f0_0 = 6.0838e9");
    std::ofstream(scratch_path + "/fits_lower.params") << lower;
    const int lower_status = run(program_path + " count " + scratch_path + "/fits_lower.params", output);
    const double lower_counted = figure(output, "band_counted");
    check("count command, band 0 low", lower_status == 0 && lower_counted == 1,
          format("exit %.0f, band_counted %.0f, expected 1", lower_status, lower_counted));

    std::string missing = fits;
    missing.erase(missing.find("k1_0"), missing.find('\n', missing.find("k1_0")) - missing.find("k1_0") + 1);
    std::ofstream(scratch_path + "/fits_missing.params") << missing;
    const int missing_status = run(program_path + " count " + scratch_path + "/fits_missing.params", output);
    check("count command without k1_0", missing_status != 0 && std::isnan(figure(output, "band_counted")),
          format("exit %.0f, expected a failure", missing_status));
}

// The locked run on the nominal set, and on bands that cannot reach the target
void test_locked_command()
{
    std::string output;
    const int status = run(program_path + " locked " + cases_path + "/nominal.params", output);
    const double offset = figure(output, "locked_offset_mhz");
    const double held = figure(output, "locked_held");
    check("locked command", status == 0 && held == 1 && std::fabs(offset) < 3,
          format("exit %.0f, locked_offset_mhz %.3f, locked_held %.0f", status, offset, held));

    // Move both bands 1 GHz up, past the band count's top
    std::string text = read_text(cases_path + "/nominal.params");
    text.replace(text.find("f0_0 = 6.2338e9"), 15, "f0_0 = 7.2338e9");
    text.replace(text.find("f0_1 = 6.3632e9"), 15, "f0_1 = 7.3632e9");
    std::ofstream(scratch_path + "/outside.params") << text;
    const int outside = run(program_path + " locked " + scratch_path + "/outside.params", output);
    check("locked command without a lock", outside == 1 && std::isnan(figure(output, "locked_held")),
          format("exit %.0f, expected 1 with locked_held nan", outside));
}

// A skipped pulse in cycle 4 leaves cycles 0 to 3 as they were and moves cycle 4
void test_step_skip()
{
    const std::string command = program_path + " step " + cases_path + "/nominal.params --phase 20e-12";
    std::string plain_text;
    std::string skipped_text;
    const int plain_status = run(command, plain_text);
    const int skipped_status = run(command + " --skip 4", skipped_text);
    bool parsed = plain_status == 0 && skipped_status == 0;
    double before = 0;
    double moved = 0;
    if (parsed) {
        try {
            const StepSeries plain = parse_series(plain_text, "step");
            const StepSeries skipped = parse_series(skipped_text, "step --skip 4");
            for (int k = 0; k < 4; ++k)
                before = std::max({before, std::fabs(skipped.crossing[k] - plain.crossing[k]) / ps,
                                   std::fabs(skipped.charge[k] - plain.charge[k]) / 1e-15});
            moved = std::fabs(skipped.crossing[4] - plain.crossing[4]) / ps;
        } catch (const ModelError& error) {
            parsed = false;
            skipped_text = error.what();
        }
    }
    check("step with a skipped pulse", parsed && before < 1e-3 && moved > 0.1,
          parsed ? format("cycles 0 to 3 differ by %.2e ps or fC, cycle 4 by %.3f ps", before, moved)
                 : "no series: " + skipped_text.substr(0, skipped_text.find('\n')));

    // Reject a cycle outside the ten and a word
    std::string output;
    const int beyond = run(command + " --skip 12", output);
    const int word = run(command + " --skip x", output);
    check("step with a bad skip fails", beyond == 2 && word == 2,
          format("exit %.0f for --skip 12 and %.0f for --skip x, expected 2", beyond, word));
}

// The tank and trace commands
void test_tank_and_trace_commands()
{
    std::string output;
    const int good = run(program_path + " tank " + cases_path + "/tank_known.fit", output);
    const double cp = figure(output, "tank_cp_ff");
    check("tank command", good == 0 && std::fabs(cp - 80) < 0.05, format("exit %.0f, tank_cp_ff %.3f, expected 80", good, cp));
    const int missing = run(program_path + " tank " + scratch_path + "/absent.fit", output);
    check("tank command with a missing file fails", missing == 2, output.substr(0, output.find('\n')));

    // Trace a lock on the nominal set; the gate opens at the lock command's time
    const std::string trace = scratch_path + "/lock.trace";
    const int traced = run(program_path + " trace " + cases_path + "/nominal.params --out " + trace, output);
    const double lock = figure(output, "lock_us");
    std::string last;
    std::istringstream lines(read_text(trace));
    for (std::string line; std::getline(lines, line);)
        if (!line.empty() && line[0] != '#')
            last = line;
    int gate = -1;
    double vctl = 0;
    std::istringstream(last) >> vctl >> vctl;
    if (!last.empty())
        gate = last.back() - '0';
    check("trace command", traced == 0 && lock > 1 && lock < 8 && gate == 1 && vctl > 0,
          format("exit %.0f, lock_us %.3f, gate at the end %.0f", traced, lock, gate));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: test_model PROGRAM CASES KNOWN_MISSES SCRATCH\n");
        return 2;
    }
    program_path = argv[1];
    cases_path = argv[2];
    const std::set<std::string> misses = read_misses(argv[3]);
    scratch_path = argv[4];
    std::system(("mkdir -p " + scratch_path).c_str());

    test_crossover();
    test_short_pulse_map();
    test_filter_step();
    test_phase_integral();
    test_rail();
    test_parameters();
    test_tracking_null();
    test_tracking_step();
    test_sampler();
    test_injection_hold();
    test_missing_edge();
    test_park();
    test_lock_window();
    test_prc_wrap();
    test_slowest();
    test_compare();
    test_command();
    test_band_command();
    test_count_command();
    test_locked_command();
    test_step_skip();
    test_transformer();
    test_tank_fit();
    test_tank_and_trace_commands();

    // Fail on a miss that is not listed
    int unlisted = 0;
    for (const std::string& name : failures) {
        const bool listed = misses.count(name) != 0;
        std::printf("%s %s\n", listed ? "listed miss:" : "unlisted failure:", name.c_str());
        unlisted += listed ? 0 : 1;
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return unlisted ? 1 : 0;
}
