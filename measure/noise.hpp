// Kick sensitivity, phase noise and jitter
#pragma once

#include "figures.hpp"

#include <string>
#include <utility>
#include <vector>

struct NoiseOptions {
    double carrier = 0;
    double fref = 0;
    double slope = 0;
    double from = 1e4;
    double to = 1e8;
    std::string csv;
};

Figures measure_isf(const std::vector<double>& rising, const std::vector<double>& base, const std::vector<double>& kicks,
                    const std::vector<double>& charges, double read, int fitted, int order);
Figures measure_phase_noise(const std::string& path, const NoiseOptions& options);
Figures measure_jitter(const std::string& path, const NoiseOptions& options);
double integrate_psd(const std::vector<std::pair<double, double>>& psd, double from, double to);
double locked_gain(double offset, double fref, double slope);
