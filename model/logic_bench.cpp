// Logic bench on the loop model
#include "commands.hpp"

#include "rig.hpp"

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

const long lock_events = 600000;
const long relock_events = 200000;
const long fail_events = 800000;
const long drift_cycles = 120000;
const long m_cycles = 256;
const double locked_span = 50 * us;

const double lock_limit = 8 * us;
const double relock_limit = 2 * us;
const double m_limit = 2 * ps;
const double offset_limit = 3e6;

struct Outcome {
    bool ok;
    std::string detail;
    long events;
};

std::string text(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0,
                 double e = 0)
{
    char buffer[256];
    std::snprintf(buffer, sizeof buffer, pattern, a, b, c, d, e);
    return buffer;
}

// Lock from reset and check time, band and m
Outcome lock_case(const Parameters& p, int band)
{
    Rig rig(p);
    const double time = rig.lock(lock_events);
    if (std::isnan(time))
        return {false, rig.out().cal_fail ? "cal_fail raised" : "no gate open within the event budget",
                rig.loop().events()};
    const double m = rig.measure_m(m_cycles);
    const bool ok = time <= lock_limit && rig.out().band == band && std::fabs(m) <= m_limit &&
                    rig.gate_open();
    return {ok, text("lock %.2f us, band %.0f (want %.0f), m %.2f ps", time / us, rig.out().band,
                     band, m / ps), rig.loop().events()};
}

Outcome cal_fail_case(const Parameters& p)
{
    Rig rig(p);
    const bool ended = rig.loop().run([&] { return rig.settled(); }, fail_events);
    rig.loop().run_cycles(200);
    const ControlOutputs& out = rig.out();
    const bool ok = ended && out.cal_fail && !out.inj_en && !out.gate_en && !out.locked;
    return {ok, text("cal_fail %.0f, inj_en %.0f, gate_en %.0f, locked %.0f after %.2f us",
                     out.cal_fail, out.inj_en, out.gate_en, out.locked,
                     (rig.loop().time() - rig.loop().reset_release()) / us), rig.loop().events()};
}

// Lock from reset and check time, band and the null against the sampler's instant
Outcome sampler_lock_case(const Parameters& p, int band)
{
    Rig rig(p);
    const double time = rig.lock(lock_events);
    if (std::isnan(time))
        return {false, rig.out().cal_fail ? "cal_fail raised" : "no gate open within the event budget",
                rig.loop().events()};
    const double period = 1 / (32 * p.fref);
    const double error = p.t_smp - (period - rig.loop().prc_zero());
    const double m = rig.measure_m(m_cycles);
    const double null = m + error - period * std::round((m + error) / period);
    const bool ok = time <= lock_limit && rig.out().band == band && std::fabs(null) <= m_limit &&
                    rig.gate_open();
    return {ok, text("lock %.2f us, band %.0f (want %.0f), null %.2f ps from the sampler's instant "
                     "%.2f ps after the pulse start", time / us, rig.out().band, band, null / ps,
                     p.t_smp / ps), rig.loop().events()};
}

// Drop the reference in LOCKED and check the relock
Outcome gap_case(const Parameters& p, double gap, double phase, double second_gap)
{
    Rig rig(p);
    if (std::isnan(rig.lock(lock_events)))
        return {false, "no first lock", rig.loop().events()};
    rig.loop().run_cycles(200);
    rig.drop_reference(gap, phase);
    if (second_gap > 0) {
        const double back = rig.loop().time() + gap + phase + 2 / p.fref;
        rig.loop().run_until_time(back + 300 * ns, relock_events);
        rig.drop_reference(second_gap, 0);
    }
    const bool flagged_before = rig.out().lor || !rig.gate_open();
    const double time = rig.relock(relock_events);
    if (std::isnan(time))
        return {false, text("no relock, lor %.0f, cal_fail %.0f", rig.out().lor, rig.out().cal_fail),
                rig.loop().events()};
    const double m = rig.measure_m(m_cycles);
    const bool ok = time <= relock_limit && std::fabs(m) <= m_limit;
    return {ok, text("relock %.3f us, m %.2f ps, lost before the return %.0f", time / us, m / ps,
                     flagged_before), rig.loop().events()};
}

// A gap while the trim search runs restarts at BAND
Outcome trim_gap_case(const Parameters& p, double gap)
{
    Rig rig(p);
    Loop& loop = rig.loop();
    const bool in_trim = loop.run(
        [&] { return rig.out().smp_en && !rig.out().inj_en && rig.out().cp_en; }, lock_events);
    if (!in_trim)
        return {false, "TRIM never reached", rig.loop().events()};
    loop.run_until_time(loop.time() + 1 * us, relock_events);
    rig.drop_reference(gap, 0);
    const double back = loop.time() + gap + 2 / p.fref;
    if (!loop.run([&] { return rig.settled() && loop.time() > back; }, lock_events) ||
        rig.out().cal_fail)
        return {false, text("no lock after the gap, cal_fail %.0f", rig.out().cal_fail),
                rig.loop().events()};
    const double time = loop.time() - back;
    const double m = rig.measure_m(m_cycles);
    const bool ok = time <= lock_limit && std::fabs(m) <= m_limit;
    return {ok, text("lock %.2f us after the return, m %.2f ps", time / us, m / ps),
            rig.loop().events()};
}

// Move the feedback path's delay in LOCKED and let the tracker follow
Outcome drift_case(const Parameters& p, double drift)
{
    Rig rig(p);
    Loop& loop = rig.loop();
    if (std::isnan(rig.lock(lock_events)))
        return {false, "no first lock", rig.loop().events()};
    const double before = rig.measure_m(m_cycles);
    loop.parameters().t_fb += drift;
    const double moved = loop.null_offset(loop.code_mean(), rig.out().qsel, rig.out().pol);
    loop.run_cycles(drift_cycles);
    const double after = rig.measure_m(m_cycles);
    const bool ok = std::fabs(after) <= m_limit && rig.gate_open();
    return {ok, text("m %.2f ps, %.2f ps after the drift, %.2f ps %.0f us later", before / ps,
                     moved / ps, after / ps, drift_cycles / p.fref / us), rig.loop().events()};
}

// Run on in LOCKED and check the free-running offset and the state
Outcome locked_case(const Parameters& p)
{
    Rig rig(p);
    if (std::isnan(rig.lock(lock_events)))
        return {false, "no first lock", rig.loop().events()};
    const Rig::Hold hold = rig.hold(locked_span);
    if (!hold.complete)
        return {false, "the run ran out of events", rig.loop().events()};
    const bool ok = hold.held && std::fabs(hold.worst_offset) <= offset_limit;
    std::string detail = text("largest free-running offset %+.2f MHz over %.0f us, code %.3f to %.3f",
                              hold.worst_offset / 1e6, locked_span / us, hold.code_start, hold.code_end);
    detail += hold.held ? ", LOCKED held" : text(", left LOCKED after %.2f us", hold.left / us);
    return {ok, detail, rig.loop().events()};
}

// Pulse delay that puts the PRC zero on the null of a code
double zero_at_code(const Parameters& p, double code, bool qsel)
{
    Rig rig(p);
    const double period = 1 / (32 * p.fref);
    double delay = p.t_pulse - rig.loop().null_offset(code, qsel, right_band(p) == 0);
    while (delay < p.t_pulse - period / 2)
        delay += period;
    while (delay > p.t_pulse + period / 2)
        delay -= period;
    return delay;
}

// Sampler instant at an error from the tank's crossing on the PRC zero, + after it
Parameters sampler_at(const Parameters& p, double error)
{
    Rig rig(p);
    Parameters moved = p;
    moved.t_smp = 1 / (32 * p.fref) - rig.loop().prc_zero() + error;
    return moved;
}

std::string folder_of(const std::string& path)
{
    const auto slash = path.find_last_of('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

std::map<std::string, std::string> read_known_misses(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read the known misses '" + path + "'");
    std::map<std::string, std::string> misses;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        const auto bar = line.find('|');
        if (bar == std::string::npos)
            throw ModelError(path + ": expected 'case | reason', got '" + line + "'");
        auto trim = [](std::string s) {
            s.erase(0, s.find_first_not_of(' '));
            s.erase(s.find_last_not_of(' ') + 1);
            return s;
        };
        misses[trim(line.substr(0, bar))] = trim(line.substr(bar + 1));
    }
    return misses;
}

}  // namespace

int command_logic(const Parameters& nominal, const std::string& known_misses)
{
    const std::clock_t start = std::clock();
    long events = 0;
    const std::map<std::string, std::string> misses = read_known_misses(known_misses);
    std::vector<std::pair<std::string, std::function<Outcome()>>> cases;
    const Parameters at200 = nominal;
    const double period = 1 / (32 * at200.fref);

    // Lock at both reference ends and the middle
    for (double fref : {192e6, 196e6, 200e6}) {
        const Parameters p = at_reference(nominal, fref);
        cases.emplace_back(text("lock_%.0fmhz", fref / 1e6), [p] { return lock_case(p, right_band(p)); });
    }

    // First band wrong, at both reference ends
    for (double fref : {192e6, 200e6})
        for (double delta : {10e6, 20e6, 40e6}) {
            std::string shift;
            const Parameters p = wrong_band(at_reference(nominal, fref), delta, shift);
            cases.emplace_back(text("wrong_band_%.0fmhz_at_%.0fmhz", delta / 1e6, fref / 1e6),
                               [p] { return lock_case(p, 1); });
        }

    // Pump offset moving the null by 10 and 48 ps either way
    for (double offset : {-48 * ps, -10 * ps, 10 * ps, 48 * ps}) {
        Parameters p = at200;
        p.qoff += offset * p.icp;
        cases.emplace_back(text("offset_%+.0fps", offset / ps), [p] { return lock_case(p, 1); });
    }

    // Largest pump offset at the low reference end, where TRIM's phase lock is slowest
    for (double offset : {-48 * ps, 48 * ps}) {
        Parameters p = at_reference(nominal, 192e6);
        p.qoff += offset * p.icp;
        cases.emplace_back(text("offset_%+.0fps_at_192mhz", offset / ps),
                           [p] { return lock_case(p, right_band(p)); });
    }

    // Weak and strong pulses
    for (double beta : {0.7, 1.3}) {
        Parameters p = at200;
        for (PrcPoint& point : p.prc)
            point.dphi *= beta / 0.95;
        cases.emplace_back(text("beta_%.1f", beta), [p] { return lock_case(p, 1); });
        cases.emplace_back(text("beta_%.1f_drift_+8ps", beta), [p] { return drift_case(p, 8 * ps); });
    }

    // Reference outside both bands, near and far
    std::vector<std::string> fail_names;
    for (double fref : {180e6, 187.5e6, 206.25e6, 220e6}) {
        const Parameters p = at_reference(nominal, fref);
        fail_names.push_back(text("cal_fail_%.2fmhz", fref / 1e6));
        cases.emplace_back(fail_names.back(), [p] { return cal_fail_case(p); });
    }

    // PRC zero across a whole oscillator period
    for (int k = 0; k < 16; ++k) {
        Parameters p = at200;
        p.t_pulse += k * period / 16;
        cases.emplace_back(text("zero_%02.0f_of_16", k), [p] { return lock_case(p, 1); });
    }

    // PRC zero near each half's end
    for (bool qsel : {false, true})
        for (double code : {0.25, 14.75}) {
            Parameters p = at200;
            p.t_pulse = zero_at_code(at200, code, qsel);
            cases.emplace_back(text("zero_at_code_%.2f_qsel%.0f", code, qsel),
                               [p] { return lock_case(p, 1); });
        }

    // Reference gaps in LOCKED and during TRIM
    for (double gap : {30 * ns, 150 * ns, 10 * us})
        cases.emplace_back(text("gap_%.0fns", gap / ns), [=] { return gap_case(at200, gap, 0, 0); });
    cases.emplace_back("gap_150ns_in_trim", [=] { return trim_gap_case(at200, 150 * ns); });

    // Return phase over a reference period, and a second dropout during relock
    for (int k = 0; k < 8; ++k)
        cases.emplace_back(text("return_phase_%.0f_of_8", k),
                           [=] { return gap_case(at200, 1 * us, k / 8.0 / at200.fref, 0); });
    cases.emplace_back("double_dropout", [=] { return gap_case(at200, 1 * us, 0, 500 * ns); });

    // Free-running offset over 50 us of LOCKED at both reference ends, and with the sampler
    // at either end of its budget
    for (double fref : {192e6, 200e6}) {
        const Parameters p = at_reference(nominal, fref);
        cases.emplace_back(text("locked_50us_at_%.0fmhz", fref / 1e6), [p] { return locked_case(p); });
    }
    for (double error : {-1.5 * ps, 1.5 * ps}) {
        const Parameters p = sampler_at(at200, error);
        cases.emplace_back(text("locked_50us_sampler_%+.1fps", error / ps), [p] { return locked_case(p); });
    }

    // Sampler instant where its reading flips at ss and 200 MHz, where the first trial reads the
    // acquisition's tail, and later in the period where the null lies near the first trial
    {
        const Parameters ss200 = read_parameters(folder_of(known_misses) + "/ss200_sampler_flip.params");
        cases.emplace_back("ss200_sampler_flip", [=] { return sampler_lock_case(ss200, 1); });
        std::string shift;
        const Parameters wrong = wrong_band(ss200, 20e6, shift);
        cases.emplace_back("ss200_sampler_flip_wrong_band", [=] { return sampler_lock_case(wrong, 1); });
        Parameters late = ss200;
        late.t_smp = 135 * ps;
        cases.emplace_back("ss200_sampler_135ps", [=] { return sampler_lock_case(late, 1); });
    }

    // Offset drift in LOCKED, also where the code must cross a range end
    for (double drift : {8 * ps, -8 * ps})
        cases.emplace_back(text("drift_%+.0fps", drift / ps), [=] { return drift_case(at200, drift); });
    {
        Parameters high = at200;
        high.t_pulse = zero_at_code(at200, 14.75, false);
        cases.emplace_back("drift_past_code_15", [=] { return drift_case(high, -8 * ps); });
        Parameters low = at200;
        low.t_pulse = zero_at_code(at200, 0.25, false);
        cases.emplace_back("drift_past_code_0", [=] { return drift_case(low, 8 * ps); });
    }

    // Run every case, listed misses included. A listed miss is counted apart from the failures,
    // and a listed case that passes is a failure until it is taken off the list.
    int failures = 0;
    int known = 0;
    std::map<std::string, bool> result;
    for (const auto& [name, run] : cases) {
        const Outcome outcome = run();
        result[name] = outcome.ok;
        events += outcome.events;
        const auto miss = misses.find(name);
        std::string verdict = outcome.ok ? "pass" : "FAIL";
        if (!outcome.ok && miss != misses.end()) {
            verdict = "known miss (" + miss->second + ")";
            ++known;
        } else if (!outcome.ok) {
            ++failures;
        }
        if (outcome.ok && miss != misses.end()) {
            verdict = "pass, but listed as a miss";
            ++failures;
        }
        std::printf("case %s: %s, %s (%ld events)\n", name.c_str(), verdict.c_str(),
                    outcome.detail.c_str(), outcome.events);
        std::fflush(stdout);
    }
    for (const auto& [name, reason] : misses)
        if (!result.count(name)) {
            std::printf("case %s: listed as a miss but not run\n", name.c_str());
            ++failures;
        }

    bool flagged = true;
    for (const std::string& name : fail_names)
        flagged = flagged && result[name];
    std::printf("logic bench: %zu cases, %ld events, %.1f s of CPU\n", cases.size(), events,
                double(std::clock() - start) / CLOCKS_PER_SEC);
    std::printf("failures = %d\n", failures);
    std::printf("known_misses = %d\n", known);
    std::printf("cal_fail_flagged = %d\n", flagged ? 1 : 0);
    return 0;
}
