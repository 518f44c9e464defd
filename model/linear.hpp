// Linear tracking loop
#pragma once

#include "params.hpp"

struct LoopGain {
    double crossover_hz;
    double phase_margin_deg;
};

// Open-loop crossover and phase margin, K_vco in Hz/V
LoopGain tracking_loop_gain(double icp, double r, double c1, double c2, double kvco, double n);

// V_Ctrl where a band runs at the target inside the window, or NaN
double lock_point(const Band& band, double target, double vmin, double vmax);
