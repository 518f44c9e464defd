// Filter and oscillator between events
#pragma once

#include "params.hpp"

enum class FilterMode { free, rail_high, rail_low, parked };

struct TankState {
    double v = 0;
    double vc1 = 0;
    double phase = 0;
    FilterMode mode = FilterMode::free;
};

// One stretch of constant pump current, solved in closed form from its start
class Segment {
public:
    Segment(const Parameters& parameters, const Band& band, const TankState& start,
            double current);

    double voltage(double dt) const;
    double c1_voltage(double dt) const;
    double phase(double dt) const;
    double frequency(double dt) const { return band_.frequency(voltage(dt)); }
    TankState state(double dt) const;

    // Earliest time in (0, horizon] at which the phase reaches target, or a negative number
    double time_to_phase(double target, double horizon) const;

    // Earliest time in (0, horizon] at which V_Ctrl reaches a window edge, or a negative number
    double time_to_rail(double horizon) const;

private:
    const Parameters& p_;
    Band band_;
    TankState start_;
    double current_;
    double tau_ = 0;
    double offset_ = 0;
    double slope_ = 0;
    double decay_ = 0;
    double rail_ = 0;
};

// Held mode for a current at a window edge
FilterMode settle_mode(const Parameters& parameters, const TankState& state, double current);

// Short-pulse map of the crossing phase d for a share beta of the voltage removed
double short_pulse_map(double d, double beta);
