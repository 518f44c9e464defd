// Event-driven loop model
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace {

const double two_pi = 6.283185307179586;

double wrap(double value, double period)
{
    return value - period * std::round(value / period);
}

}  // namespace

Loop::Loop(const Parameters& parameters, Controller& controller)
    : p_(parameters), controller_(controller)
{
    reference_period_ = 1 / p_.fref;
    prc_period_ = 1 / (32 * p_.fref);
    state_.v = p_.vmid();
    state_.vc1 = p_.vmid();

    // Find the restoring zero, where the PRC falls through zero. A fall of more than pi is a
    // wrap of the phase, not a zero.
    prc_zero_ = std::numeric_limits<double>::quiet_NaN();
    const std::size_t count = p_.prc.size();
    for (std::size_t k = 0; k < count; ++k) {
        const PrcPoint& a = p_.prc[k];
        PrcPoint b = p_.prc[(k + 1) % count];
        if (k + 1 == count)
            b.time += prc_period_;
        if (a.dphi > 0 && b.dphi <= 0 && a.dphi - b.dphi < two_pi / 2) {
            prc_zero_ = std::fmod(a.time + (b.time - a.time) * a.dphi / (a.dphi - b.dphi),
                                  prc_period_);
            beta_ = -(b.dphi - a.dphi) / ((b.time - a.time) * two_pi / prc_period_);
            break;
        }
    }
}

double Loop::prc(double position) const
{
    const std::vector<PrcPoint>& table = p_.prc;
    position = std::fmod(position, prc_period_);
    if (position < 0)
        position += prc_period_;

    // Interpolate, wrapping from the last point to the first
    auto upper = std::upper_bound(table.begin(), table.end(), position,
                                  [](double t, const PrcPoint& point) { return t < point.time; });
    PrcPoint a;
    PrcPoint b;
    if (upper == table.begin()) {
        a = table.back();
        a.time -= prc_period_;
        b = table.front();
    } else if (upper == table.end()) {
        a = table.back();
        b = table.front();
        b.time += prc_period_;
    } else {
        a = *(upper - 1);
        b = *upper;
    }

    // Take the shorter way across a wrap of the phase through pi
    const double rise = std::remainder(b.dphi - a.dphi, two_pi);
    return std::remainder(a.dphi + rise * (position - a.time) / (b.time - a.time), two_pi);
}

void Loop::schedule(double time, Kind kind, bool value, std::size_t cycle)
{
    queue_.push(Event{time, order_++, kind, value, cycle});
}

void Loop::power_up(int reset_clocks)
{
    reset_clocks_ = reset_clocks;
    controller_.reset(true, inputs_);
    update_outputs();
    clock_target_ = std::floor(state_.phase) + 32;
    next_reference_ = time_ + 0.25 * reference_period_;
    schedule(next_reference_, Kind::reference_source);
}

void Loop::set_reference_period(double period)
{
    reference_period_ = period;
    if (next_reference_ < infinity && last_reference_ > -infinity) {
        next_reference_ = last_reference_ + period;
        schedule(next_reference_, Kind::reference_source);
    }
}

void Loop::shift_reference(double delay)
{
    if (next_reference_ < infinity) {
        next_reference_ += delay;
        schedule(next_reference_, Kind::reference_source);
    }
}

// A pending edge past the stop no longer matches the next edge time, so it is dropped
void Loop::stop_reference(double after)
{
    reference_stop_ = after;
    if (next_reference_ >= after)
        next_reference_ = infinity;
}

void Loop::resume_reference(double at)
{
    reference_stop_ = infinity;
    next_reference_ = at;
    schedule(at, Kind::reference_source);
}

double Loop::frequency() const { return band().frequency(state_.v); }

void Loop::clear_code_mean()
{
    code_integral_ = 0;
    code_time_ = 0;
}

double Loop::code_mean() const
{
    return code_time_ > 0 ? code_integral_ / code_time_ : outputs_.trim;
}

double Loop::null_offset(double code, bool qsel, bool pol) const
{
    const double period = reference_period_ / 32;
    const double sign = pol ? -1 : 1;
    const double delta = -(sign * p_.qoff + code * p_.trim_lsb * reference_period_) / p_.icp;
    const double position = p_.t_pulse - p_.t_ref - delta + p_.t_fb + (qsel ? period / 2 : 0);
    return wrap(position - prc_zero_, period);
}

// Events

bool Loop::run(const std::function<bool()>& done, long events)
{
    const long limit = events_ + events;
    while (events_ < limit) {
        step();
        if (done())
            return true;
    }
    return false;
}

bool Loop::run_cycles(long cycles, long events_per_cycle)
{
    const std::size_t target = cycles_.size() + cycles;
    return run([&] { return cycles_.size() >= target; }, cycles * events_per_cycle);
}

bool Loop::run_until_time(double time, long events)
{
    schedule(time, Kind::wake);
    return run([&] { return time_ >= time; }, events);
}

void Loop::advance_to(double time)
{
    const double dt = time - time_;
    if (dt <= 0)
        return;
    const Segment segment(p_, band(), state_, current_);
    state_ = segment.state(dt);
    charge_ += current_ * dt;
    code_integral_ += outputs_.trim * dt;
    code_time_ += dt;
    time_ = time;
}

void Loop::step()
{
    enum { fixed, feedback, clock, crossing, rail };

    // Find the earliest event of the phase or the filter before the next fixed event
    const double limit = time_ + 4 * reference_period_;
    const double horizon = queue_.empty() ? limit : std::min(queue_.top().time, limit);
    const Segment segment(p_, band(), state_, current_);
    double best = std::max(horizon - time_, 0.0);
    int which = queue_.empty() || queue_.top().time > limit ? -1 : fixed;
    std::size_t target_index = 0;

    auto consider = [&](double target, int kind) {
        const double dt = segment.time_to_phase(target, best);
        if (dt >= 0 && dt < best) {
            best = dt;
            which = kind;
            return true;
        }
        return false;
    };
    if (!divider_held_)
        consider(feedback_target_ + (outputs_.qsel ? 0.5 : 0), feedback);
    consider(clock_target_, clock);
    for (std::size_t k = 0; k < crossing_targets_.size(); ++k)
        if (consider(crossing_targets_[k].first, crossing))
            target_index = k;
    const double rail_time = segment.time_to_rail(best);
    if (rail_time >= 0 && rail_time < best) {
        best = rail_time;
        which = rail;
    }

    ++events_;
    if (which == fixed) {
        const Event event = queue_.top();
        queue_.pop();
        advance_to(event.time);
        handle(event);
        return;
    }
    advance_to(time_ + best);

    switch (which) {
    case feedback:
        schedule(time_ + p_.t_fb, Kind::feedback);
        feedback_target_ += 32;
        break;
    case clock:
        clock_target_ += 32;
        clock_edge();
        break;
    case crossing: {
        const std::size_t cycle = crossing_targets_[target_index].second;
        cycles_[cycle].crossing = time_ - cycles_[cycle].edge;
        crossing_targets_.erase(crossing_targets_.begin() + target_index);
        break;
    }
    case rail:
        // Hold V_Ctrl at the edge it reached while the pump still pushes outward
        state_.mode = state_.v > p_.vmid() ? FilterMode::rail_high : FilterMode::rail_low;
        state_.v = state_.mode == FilterMode::rail_high ? p_.vmax : p_.vmin;
        break;
    default:
        break;
    }
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::reference_source:
        if (event.time == next_reference_)
            reference_source();
        break;
    case Kind::reference_rise:
        reference_rise();
        break;
    case Kind::reference_fall:
        controller_.reference(false, inputs_);
        update_outputs();
        break;
    case Kind::pulse:
        pulse(event.cycle);
        break;
    case Kind::sample:
        inputs_.late = event.value;
        break;
    case Kind::feedback:
        feedback_edge();
        break;
    case Kind::pfd_reset:
        up_ = false;
        down_ = false;
        reset_pending_ = false;
        apply_pump();
        break;
    case Kind::wake:
        break;
    }
}

void Loop::reference_source()
{
    // Close the last cycle's charge
    if (!cycles_.empty())
        cycles_.back().charge = charge_ - cycle_charge_start_;
    cycle_charge_start_ = charge_;
    CycleRecord record;
    record.edge = time_;
    cycles_.push_back(record);
    last_reference_ = time_;

    schedule(time_ + p_.t_ref, Kind::reference_rise);
    schedule(time_ + p_.t_ref + 0.5 * reference_period_, Kind::reference_fall);
    schedule(time_ + p_.t_pulse, Kind::pulse, false, cycles_.size() - 1);

    next_reference_ = time_ + reference_period_;
    if (next_reference_ >= reference_stop_)
        next_reference_ = infinity;
    else
        schedule(next_reference_, Kind::reference_source);
}

void Loop::reference_rise()
{
    // PFD reference input
    if (!divider_held_) {
        if (up_)
            inputs_.lock = false;
        up_ = true;
        last_reference_pfd_ = time_;
        if (down_ && !reset_pending_)
            start_reset(time_ - last_feedback_pfd_);
    }

    // Hold flop clocked by the reference. The PFD leaves reset after this edge.
    if (divider_held_ && !outputs_.fb_hold) {
        divider_held_ = false;
        feedback_target_ = std::ceil(state_.phase) + 31;
    } else if (!divider_held_ && outputs_.fb_hold) {
        divider_held_ = true;
        hold_pfd();
    }
    apply_pump();

    controller_.reference(true, inputs_);
    update_outputs();
}

double Loop::pfd_offset() const
{
    const double offset = last_feedback_pfd_ - last_reference_pfd_;
    return offset - reference_period_ * std::floor(offset / reference_period_ + 0.5);
}

void Loop::feedback_edge()
{
    if (divider_held_)
        return;

    // A feedback edge that finds DN still set from the last one had no reference edge between
    if (down_ && !reset_pending_) {
        if (!outputs_.rearm)
            inputs_.miss = true;
        inputs_.lock = false;
    }
    down_ = true;
    last_feedback_pfd_ = time_;
    if (up_ && !reset_pending_)
        start_reset(time_ - last_reference_pfd_);
    apply_pump();
}

void Loop::start_reset(double error)
{
    inputs_.lock = std::fabs(error) < p_.lock_window;
    reset_pending_ = true;
    schedule(time_ + p_.pfd_reset, Kind::pfd_reset);
}

void Loop::hold_pfd()
{
    up_ = false;
    down_ = false;
    reset_pending_ = false;
    inputs_.lock = false;
    feedback_target_ = infinity;
}

void Loop::pulse(std::size_t cycle)
{
    const bool fires = outputs_.inj_en && !inputs_.miss;
    const double before = state_.phase;

    // Sampler: the tank against its instant, read through the pulse when the switch fires
    if (outputs_.smp_en) {
        const double ahead = before + frequency() * p_.t_smp;
        double d = two_pi * (ahead - std::round(ahead));
        if (fires)
            d = short_pulse_map(d, beta_);
        schedule(time_ + p_.t_smp, Kind::sample, std::sin(d) < 0);
    }

    // Injection: a phase step from the pulse's place after the tank's rising crossing
    if (fires) {
        const double position = (before - std::floor(before)) * prc_period_;
        state_.phase += prc(position) / two_pi;
        cycles_[cycle].injected = true;
    }

    // Record the first rising crossing from half a period after the sampler's instant, where
    // the pulse has ended and the crossing at lock sits mid-window
    const double window = p_.t_smp + 0.5 * reference_period_ / 32;
    crossing_targets_.emplace_back(std::ceil(state_.phase + frequency() * window), cycle);
}

void Loop::clock_edge()
{
    clock_level_ = !clock_level_;
    if (!clock_level_ && reset_clocks_ > 0 && --reset_clocks_ == 0) {
        controller_.reset(false, inputs_);
        reset_release_ = time_;
    }
    controller_.clock(clock_level_, inputs_);
    update_outputs();
}

void Loop::freeze_outputs(const ControlOutputs& outputs)
{
    frozen_ = true;
    frozen_outputs_ = outputs;
    update_outputs();
}

void Loop::update_outputs()
{
    outputs_ = frozen_ ? frozen_outputs_ : controller_.outputs();
    if (outputs_.rearm)
        inputs_.miss = false;
    if (outputs_.park) {
        state_.mode = FilterMode::parked;
        state_.v = p_.vmid();
        state_.vc1 = p_.vmid();
    } else if (state_.mode == FilterMode::parked) {
        state_.mode = FilterMode::free;
    }
    apply_pump();
}

double Loop::pump_current() const
{
    if (!outputs_.cp_en || inputs_.miss || outputs_.park)
        return 0;
    const double sign = outputs_.pol ? -1 : 1;
    double current = sign * (p_.icp * ((up_ ? 1 : 0) - (down_ ? 1 : 0)) +
                             outputs_.trim * p_.trim_lsb);
    if (up_ && down_)
        current += p_.qoff / p_.pfd_reset;
    return current;
}

void Loop::apply_pump()
{
    current_ = pump_current();
    if (state_.mode == FilterMode::parked)
        return;
    state_.v = std::min(std::max(state_.v, p_.vmin), p_.vmax);
    state_.mode = settle_mode(p_, state_, current_);
}
