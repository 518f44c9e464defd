// Model parameter file
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Band {
    double f0 = 0;
    double v0 = 0;
    double k1 = 0;
    double k2 = 0;

    double frequency(double v) const
    {
        const double u = v - v0;
        return f0 + k1 * u + k2 * u * u;
    }
    double gain(double v) const { return k1 + 2 * k2 * (v - v0); }
};

struct PrcPoint {
    double time;
    double dphi;
};

struct Parameters {
    double fref = 0;
    Band band[2];
    double vmin = 0;
    double vmax = 0;
    double icp = 0;
    double qoff = 0;
    double trim_lsb = 0;
    double r = 0;
    double c1 = 0;
    double c2 = 0;
    double t_fb = 0;
    double t_ref = 0;
    double t_pulse = 0;
    std::vector<PrcPoint> prc;
    double t_smp = 0;
    double pfd_reset = 0;
    double lock_window = 0;

    double vmid() const { return 0.5 * (vmin + vmax); }
};

// Plain 'name = value' lines, each name once
std::map<std::string, double> parse_values(const std::string& text, const std::string& source);
std::string read_text_file(const std::string& path);

Parameters read_parameters(const std::string& path);
// The reference and both band fits alone, the rest idle, for the band count
Parameters read_oscillator(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& source);
std::string format_parameters(const Parameters& parameters);
