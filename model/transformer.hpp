// Transformer-coupled tank
#pragma once

#include <string>
#include <vector>

// Equations (1) to (4) of "A -195 dBc/Hz FoM_T 20.8-to-28-GHz LC VCO with Transformer-Enhanced
// 30% Tuning Range in 65-nm CMOS", section II.B

// Lower mode over the secondary's resonance, equation (2) with the radicand (1 - xi)^2 + 4 xi k^2
double omega_ratio(double xi, double k);

// Equation (3)
double xi_ratio(double fp, double fs);

// Equation (1)
double lower_mode(double fp, double fs, double k);

// Equation (4), tuning ranges as ratios of the highest to the lowest frequency
double compressed_range(double secondary_range, double omega_high, double omega_low);

// Secondary resonance that puts the lower mode at f0 with the primary at fp
double secondary_for(double f0, double fp, double k);

double resonance(double inductance, double capacitance);

struct TankAnchor {
    int band = 0;
    double f0 = 0;
    double cvctl = 0;
};

struct TankPoint {
    double v = 0;
    double f0 = 0;
};

struct TankInput {
    double k = 0;
    double lp = 0;
    double ls = 0;
    double cs_fixed[2] = {0, 0};
    std::vector<TankAnchor> anchors;
    std::vector<TankPoint> curve[2];
};

struct AnchorFit {
    double cp_alone = 0;
    double cs = 0;
    double fs = 0;
    double xi = 0;
    double omega = 0;
    double f0 = 0;
    double error = 0;
};

struct BandFit {
    double fs_low = 0;
    double fs_high = 0;
    double xi_low = 0;
    double xi_high = 0;
    double omega_low = 0;
    double omega_high = 0;
    double secondary_range = 0;
    double lower_range = 0;
    double bench_range = 0;
};

struct TankFit {
    double cp = 0;
    double fp = 0;
    std::vector<AnchorFit> anchors;
    BandFit band[2];
    double rms_error = 0;
    double worst_error = 0;
};

TankInput parse_tank_input(const std::string& text, const std::string& source);

// Primary capacitance that fits the anchors best
double fit_primary(const TankInput& input);

// That capacitance, each anchor through it, and each band's ends through it
TankFit fit_tank(const TankInput& input);

// Differential secondary capacitance of an anchor
double anchor_capacitance(const TankInput& input, const TankAnchor& anchor);
