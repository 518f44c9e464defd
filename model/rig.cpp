// Loop model with the Verilated logic
#include "rig.hpp"

#include "linear.hpp"

#include <algorithm>

Rig::Rig(const Parameters& parameters)
    : parameters_(parameters), loop_(parameters_, logic_)
{
    loop_.power_up();
}

double Rig::lock(long events)
{
    if (!loop_.run([&] { return settled(); }, events) || out().cal_fail)
        return not_found;
    return loop_.time() - loop_.reset_release();
}

double Rig::measure_m(long cycles)
{
    loop_.clear_code_mean();
    loop_.run_cycles(cycles);
    return loop_.null_offset(loop_.code_mean(), out().qsel, out().pol);
}

void Rig::drop_reference(double gap, double phase)
{
    const double edge = loop_.reference_edge();
    const double period = loop_.reference_period();
    loop_.stop_reference(edge + 0.5 * period);
    return_time_ = edge + period + gap + phase;
    loop_.resume_reference(return_time_);
}

double Rig::relock(long events)
{
    // Wait for the logic to see the loss, then for the gate to open again
    const bool seen = loop_.run([&] { return !gate_open() && loop_.time() > return_time_; }, events) ||
                      !gate_open();
    if (!seen)
        return not_found;
    if (!loop_.run([&] { return settled() && loop_.time() > return_time_; }, events) ||
        out().cal_fail)
        return not_found;
    return loop_.time() - return_time_;
}

bool Rig::to_skipped_pulse(long cycles)
{
    return loop_.run(
        [&] {
            const auto& records = loop_.cycles();
            return records.size() > 1 && loop_.time() > records.back().edge + parameters_.t_pulse &&
                   !records.back().injected;
        },
        cycles * 200);
}

// The free-running offset is read at each reference source edge, where the PFD is idle. The code's
// means are taken over the first and last microsecond of the span.
Rig::Hold Rig::hold(double span)
{
    Hold result;
    const double start = loop_.time();
    const double target = 32 / loop_.reference_period();
    const long cycles = std::lround(span / loop_.reference_period());
    const std::size_t last = loop_.cycles().size() + cycles;
    std::size_t seen = loop_.cycles().size();
    double worst = 0;
    double worst_held = 0;
    bool held = gate_open();
    bool end_window = false;
    loop_.clear_code_mean();

    // Watch every event, and read the offset once a cycle
    auto watch = [&] {
        if (held && !gate_open()) {
            held = false;
            result.left = loop_.time() - start;
        }
        if (loop_.cycles().size() != seen) {
            seen = loop_.cycles().size();
            const double offset = loop_.frequency() - target;
            if (std::fabs(offset) > std::fabs(worst))
                worst = offset;
            if (held && std::fabs(offset) > std::fabs(worst_held))
                worst_held = offset;
        }
        if (std::isnan(result.code_start) && loop_.time() >= start + 1e-6) {
            result.code_start = loop_.code_mean();
            result.m_start = loop_.null_offset(result.code_start, out().qsel, out().pol);
        }
        if (!end_window && loop_.time() >= start + span - 1e-6) {
            end_window = true;
            loop_.clear_code_mean();
        }
        return seen >= last;
    };
    result.complete = loop_.run(watch, cycles * 200);
    if (!result.complete)
        return result;
    result.held = held;
    result.worst_offset = worst;
    result.worst_held = worst_held;
    result.code_end = loop_.code_mean();
    return result;
}

Parameters at_reference(const Parameters& parameters, double fref)
{
    Parameters moved = parameters;
    const double old_period = 1 / (32 * parameters.fref);
    const double new_period = 1 / (32 * fref);
    moved.fref = fref;
    for (PrcPoint& point : moved.prc) {
        double time = new_period - (old_period - point.time);
        time = std::fmod(time, new_period);
        if (time < 0)
            time += new_period;
        point.time = time;
    }
    std::sort(moved.prc.begin(), moved.prc.end(),
              [](const PrcPoint& a, const PrcPoint& b) { return a.time < b.time; });
    return moved;
}

int right_band(const Parameters& p)
{
    int best = -1;
    double distance = 0;
    for (int b = 0; b < 2; ++b) {
        const double v = lock_point(p.band[b], 32 * p.fref, p.vmin, p.vmax);
        if (std::isnan(v))
            continue;
        if (best < 0 || std::fabs(v - p.vmid()) < distance) {
            best = b;
            distance = std::fabs(v - p.vmid());
        }
    }
    return best;
}

Parameters wrong_band(const Parameters& parameters, double delta, std::string& note)
{
    Parameters p = parameters;
    const double target = 32 * p.fref;

    // Keep band 1 as fitted where it reaches the target, else shift it 30 MHz past
    const double low = std::min(p.band[1].frequency(p.vmin), p.band[1].frequency(p.vmax));
    const double high = std::max(p.band[1].frequency(p.vmin), p.band[1].frequency(p.vmax));
    note = "band 1 as fitted";
    if (target < low + 30e6) {
        p.band[1].f0 += target - (low + 30e6);
        note = "band 1 shifted by " + std::to_string((target - (low + 30e6)) / 1e6) + " MHz";
    } else if (target > high - 30e6) {
        p.band[1].f0 += target - (high - 30e6);
        note = "band 1 shifted by " + std::to_string((target - (high - 30e6)) / 1e6) + " MHz";
    }

    // Band 0 counts 45 MHz below the target at mid-rail and tops out delta below it
    const double span = 0.5 * (p.vmax - p.vmin);
    p.band[0].v0 = p.vmid();
    p.band[0].f0 = target - 45e6;
    p.band[0].k1 = -(45e6 - delta) / span;
    p.band[0].k2 = 0;
    return p;
}
