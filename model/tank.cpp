// Filter and oscillator between events
#include "tank.hpp"

#include <cmath>

namespace {

// 1 - exp(-x)
double decay_share(double x) { return -std::expm1(-x); }

// integral of t exp(-t/tau) over 0..dt, over tau^2
double ramp_share(double x)
{
    if (x < 1e-3)
        return x * x * (0.5 - x / 3 + x * x / 8 - x * x * x / 30);
    return decay_share(x) - x * std::exp(-x);
}

}  // namespace

Segment::Segment(const Parameters& parameters, const Band& band, const TankState& start,
                 double current)
    : p_(parameters), band_(band), start_(start), current_(current)
{
    const double total = p_.c1 + p_.c2;
    tau_ = p_.r * p_.c1 * p_.c2 / total;

    switch (start_.mode) {
    case FilterMode::free: {
        // v(t) = offset + slope t + decay exp(-t/tau)
        const double charge = p_.c1 * start_.vc1 + p_.c2 * start_.v;
        const double x0 = start_.v - start_.vc1;
        const double x_end = current_ * p_.r * p_.c1 / total;
        offset_ = (charge + p_.c1 * x_end) / total;
        slope_ = current_ / total;
        decay_ = p_.c1 * (x0 - x_end) / total;
        break;
    }
    case FilterMode::rail_high:
        rail_ = p_.vmax;
        break;
    case FilterMode::rail_low:
        rail_ = p_.vmin;
        break;
    case FilterMode::parked:
        rail_ = p_.vmid();
        break;
    }
}

double Segment::voltage(double dt) const
{
    if (start_.mode != FilterMode::free)
        return rail_;
    return offset_ + slope_ * dt + decay_ * std::exp(-dt / tau_);
}

double Segment::c1_voltage(double dt) const
{
    switch (start_.mode) {
    case FilterMode::free: {
        const double charge = p_.c1 * start_.vc1 + p_.c2 * start_.v + current_ * dt;
        return (charge - p_.c2 * voltage(dt)) / p_.c1;
    }
    case FilterMode::parked:
        return rail_;
    default:
        return rail_ + (start_.vc1 - rail_) * std::exp(-dt / (p_.r * p_.c1));
    }
}

double Segment::phase(double dt) const
{
    if (start_.mode != FilterMode::free)
        return start_.phase + band_.frequency(rail_) * dt;

    // Integrate f0 + k1 u + k2 u^2 with u = a + b t + d exp(-t/tau)
    const double a = offset_ - band_.v0;
    const double b = slope_;
    const double d = decay_;
    const double x = dt / tau_;
    const double e1 = tau_ * decay_share(x);
    const double e2 = 0.5 * tau_ * decay_share(2 * x);
    const double te = tau_ * tau_ * ramp_share(x);
    const double u1 = a * dt + 0.5 * b * dt * dt + d * e1;
    const double u2 = a * a * dt + a * b * dt * dt + b * b * dt * dt * dt / 3 + 2 * a * d * e1 +
                      2 * b * d * te + d * d * e2;
    return start_.phase + band_.f0 * dt + band_.k1 * u1 + band_.k2 * u2;
}

TankState Segment::state(double dt) const
{
    TankState next;
    next.v = voltage(dt);
    next.vc1 = c1_voltage(dt);
    next.phase = phase(dt);
    next.mode = start_.mode;
    return next;
}

double Segment::time_to_phase(double target, double horizon) const
{
    if (phase(horizon) < target)
        return -1;
    if (start_.phase >= target)
        return 0;

    // Newton steps kept inside a shrinking bracket
    double low = 0;
    double high = horizon;
    double t = (target - start_.phase) / frequency(0);
    if (!(t > low && t < high))
        t = 0.5 * (low + high);
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double error = phase(t) - target;
        if (error < 0)
            low = t;
        else
            high = t;
        if (high - low < 1e-19 || std::fabs(error) < 1e-12)
            break;
        double next = t - error / frequency(t);
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        t = next;
    }
    return high;
}

double Segment::time_to_rail(double horizon) const
{
    if (start_.mode != FilterMode::free)
        return -1;

    auto outside = [&](double t) {
        const double v = voltage(t);
        return v > p_.vmax || v < p_.vmin;
    };

    // v(t) has at most one turning point, so check the stretch before and after it
    double turn = -1;
    if (slope_ != 0 && decay_ / (slope_ * tau_) > 1)
        turn = tau_ * std::log(decay_ / (slope_ * tau_));
    double low = 0;
    double high = horizon;
    if (turn > 0 && turn < horizon && outside(turn))
        high = turn;
    else if (!outside(horizon))
        return -1;

    for (int iteration = 0; iteration < 200 && high - low > 1e-18; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (outside(middle))
            high = middle;
        else
            low = middle;
    }
    return high;
}

FilterMode settle_mode(const Parameters& p, const TankState& state, double current)
{
    if (state.mode == FilterMode::parked)
        return FilterMode::parked;
    if (state.v >= p.vmax && current >= (p.vmax - state.vc1) / p.r)
        return FilterMode::rail_high;
    if (state.v <= p.vmin && current <= (p.vmin - state.vc1) / p.r)
        return FilterMode::rail_low;
    return FilterMode::free;
}

double short_pulse_map(double d, double beta)
{
    return std::atan2((1 - beta) * std::sin(d), std::cos(d));
}
