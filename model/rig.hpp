// Loop model with the Verilated logic
#pragma once

#include "logic.hpp"
#include "loop.hpp"

#include <cmath>
#include <limits>
#include <string>

const double not_found = std::numeric_limits<double>::quiet_NaN();

class Rig {
public:
    explicit Rig(const Parameters& parameters);

    Loop& loop() { return loop_; }
    LogicController& logic() { return logic_; }
    const ControlOutputs& out() const { return loop_.outputs(); }

    bool gate_open() const { return out().gate_en && out().locked; }
    bool settled() const { return gate_open() || out().cal_fail; }

    // Time from reset release to gate open, or NaN
    double lock(long events);

    // Distance of the loop's null from the PRC zero, from the mean code over some cycles
    double measure_m(long cycles);

    // Stop the reference after the next edge for a gap, and return it at a phase
    void drop_reference(double gap, double phase);

    // Time from the reference's return to gate open, or NaN
    double relock(long events);

    // Run on until a cycle whose pulse was skipped
    bool to_skipped_pulse(long cycles);

    // Run on with the logic free for a span of whole reference cycles
    struct Hold {
        bool complete = false;
        bool held = false;
        double worst_offset = not_found;
        double worst_held = not_found;
        double left = not_found;
        double code_start = not_found;
        double m_start = not_found;
        double code_end = not_found;
    };
    Hold hold(double span);

private:
    Parameters parameters_;
    LogicController logic_;
    Loop loop_;
    double return_time_ = 0;
};

// The parameter set at another reference frequency, the PRC kept against the next crossing
Parameters at_reference(const Parameters& parameters, double fref);

// Band 0 flattened so the count takes it first while its edge lies delta below 32 f_ref
Parameters wrong_band(const Parameters& parameters, double delta, std::string& note);

// Band that holds 32 f_ref nearest mid-rail, or -1
int right_band(const Parameters& parameters);
