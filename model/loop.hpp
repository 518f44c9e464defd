// Event-driven loop model
#pragma once

#include "params.hpp"
#include "tank.hpp"

#include <functional>
#include <limits>
#include <queue>
#include <vector>

struct ControlInputs {
    bool lock = false;
    bool miss = false;
    bool late = false;
};

struct ControlOutputs {
    bool band = false;
    bool pol = true;
    int trim = 0;
    bool qsel = false;
    bool cp_en = false;
    bool park = true;
    bool rearm = false;
    bool fb_hold = true;
    bool inj_en = false;
    bool smp_en = false;
    bool gate_en = false;
    bool locked = false;
    bool lor = false;
    bool cal_fail = false;
    bool calibrated = false;
};

class Controller {
public:
    virtual ~Controller() = default;
    virtual void reset(bool asserted, const ControlInputs& inputs) = 0;
    virtual void clock(bool level, const ControlInputs& inputs) = 0;
    virtual void reference(bool level, const ControlInputs& inputs) = 0;
    virtual ControlOutputs outputs() const = 0;
};

struct CycleRecord {
    double edge = 0;
    double crossing = std::numeric_limits<double>::quiet_NaN();
    double charge = 0;
    bool injected = false;
};

class Loop {
public:
    Loop(const Parameters& parameters, Controller& controller);

    // Start from power-up with reset held for a number of logic clocks
    void power_up(int reset_clocks = 8);

    // Reference source control
    void set_reference_period(double period);
    void shift_reference(double delay);
    void stop_reference(double after);
    void resume_reference(double at);
    bool reference_running() const { return next_reference_ < infinity; }

    // Last feedback edge at the PFD less the last reference edge there, folded into half a period
    double pfd_offset() const;

    // Run until done() holds after an event, or the event count runs out
    bool run(const std::function<bool()>& done, long events);
    bool run_cycles(long cycles, long events_per_cycle = 200);
    bool run_until_time(double time, long events);

    // Feedback crossing against the reference for a trim code, against the PRC zero
    double null_offset(double code, bool qsel, bool pol) const;

    // Parameters in use; a run may move one, as a drift
    Parameters& parameters() { return p_; }

    double time() const { return time_; }
    double reset_release() const { return reset_release_; }
    const TankState& tank() const { return state_; }
    double frequency() const;
    const ControlOutputs& outputs() const { return outputs_; }
    const ControlInputs& inputs() const { return inputs_; }
    const std::vector<CycleRecord>& cycles() const { return cycles_; }
    long events() const { return events_; }
    double prc_zero() const { return prc_zero_; }
    double beta() const { return beta_; }
    double prc_period() const { return prc_period_; }
    double reference_period() const { return reference_period_; }
    double reference_edge() const { return last_reference_; }

    // Hold the analog part's inputs at fixed values, as a transistor run without logic does
    void freeze_outputs(const ControlOutputs& outputs);

    // Time-weighted mean of the trim code since the last clear
    void clear_code_mean();
    double code_mean() const;

    // Pump charge delivered since the start, + raises V_Ctrl
    double charge() const { return charge_; }

    double prc(double position) const;

private:
    enum class Kind { reference_source, reference_rise, reference_fall, pulse, sample, feedback,
                      pfd_reset, wake };

    struct Event {
        double time;
        long order;
        Kind kind;
        bool value;
        std::size_t cycle;
        bool operator>(const Event& other) const
        {
            return time > other.time || (time == other.time && order > other.order);
        }
    };

    static constexpr double infinity = std::numeric_limits<double>::infinity();

    void schedule(double time, Kind kind, bool value = false, std::size_t cycle = 0);
    void step();
    void advance_to(double time);
    void handle(const Event& event);
    void reference_source();
    void reference_rise();
    void feedback_edge();
    void pulse(std::size_t cycle);
    void clock_edge();
    void update_outputs();
    void apply_pump();
    double pump_current() const;
    void start_reset(double error);
    const Band& band() const { return p_.band[outputs_.band ? 1 : 0]; }
    void hold_pfd();

    Parameters p_;
    Controller& controller_;
    ControlOutputs outputs_;
    ControlInputs inputs_;
    bool frozen_ = false;
    ControlOutputs frozen_outputs_;

    double time_ = 0;
    TankState state_;
    double current_ = 0;
    double charge_ = 0;
    long events_ = 0;
    long order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;

    // Reference source
    double reference_period_ = 0;
    double next_reference_ = 0;
    double reference_stop_ = infinity;
    double last_reference_ = -infinity;

    // Dividers
    bool divider_held_ = true;
    double feedback_target_ = infinity;
    double clock_target_ = 0;
    bool clock_level_ = false;
    int reset_clocks_ = 0;
    double reset_release_ = 0;

    // PFD
    bool up_ = false;
    bool down_ = false;
    bool reset_pending_ = false;
    double last_reference_pfd_ = -infinity;
    double last_feedback_pfd_ = -infinity;

    // Injection and sampler
    double prc_period_ = 0;
    double prc_zero_ = 0;
    double beta_ = 0;
    std::vector<std::pair<double, std::size_t>> crossing_targets_;

    std::vector<CycleRecord> cycles_;
    double cycle_charge_start_ = 0;
    double code_integral_ = 0;
    double code_time_ = 0;
};
