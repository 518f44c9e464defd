// Transformer-coupled tank
#include "transformer.hpp"

#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace {

const double pi = 3.14159265358979323846;
const int search_steps = 200;

void check_coupling(double k)
{
    if (!(k > 0 && k < 1))
        throw ModelError("the coupling k must lie between 0 and 1");
}

double get(const std::map<std::string, double>& values, const std::string& name,
           const std::string& source)
{
    const auto found = values.find(name);
    if (found == values.end())
        throw ModelError(source + ": missing key '" + name + "'");
    return found->second;
}

double positive(const std::map<std::string, double>& values, const std::string& name,
                const std::string& source)
{
    const double value = get(values, name, source);
    if (!(value > 0))
        throw ModelError(source + ": '" + name + "' must be positive");
    return value;
}

int count(const std::map<std::string, double>& values, const std::string& name,
          const std::string& source)
{
    const double value = get(values, name, source);
    if (value < 1 || value > 1000 || value != std::floor(value))
        throw ModelError(source + ": '" + name + "' must be a whole count from 1");
    return static_cast<int>(value);
}

double squared_error(const TankInput& input, double cp)
{
    const double fp = resonance(input.lp, cp);
    double sum = 0;
    for (const TankAnchor& anchor : input.anchors) {
        const double fs = resonance(input.ls, anchor_capacitance(input, anchor));
        const double error = lower_mode(fp, fs, input.k) - anchor.f0;
        sum += error * error;
    }
    return sum;
}

}  // namespace

double omega_ratio(double xi, double k)
{
    check_coupling(k);
    if (!(xi > 0))
        throw ModelError("xi must be positive");

    // Section II.B prints the inner radicand as (1 - xi)^2 - 4 xi (1 - k^2), which is negative
    // near xi = 1. The two-mode tank gives (1 + xi)^2 - 4 xi (1 - k^2), written here expanded.
    const double leak = 1 - k * k;
    const double inner = std::sqrt((1 - xi) * (1 - xi) + 4 * xi * k * k);
    return std::sqrt((1 + xi - inner) / (2 * leak));
}

double xi_ratio(double fp, double fs)
{
    if (!(fp > 0 && fs > 0))
        throw ModelError("resonances must be positive");
    return (fp / fs) * (fp / fs);
}

double lower_mode(double fp, double fs, double k)
{
    return omega_ratio(xi_ratio(fp, fs), k) * fs;
}

double compressed_range(double secondary_range, double omega_high, double omega_low)
{
    if (!(secondary_range > 0 && omega_high > 0 && omega_low > 0))
        throw ModelError("ranges and Omega must be positive");
    return omega_high / omega_low * secondary_range;
}

double secondary_for(double f0, double fp, double k)
{
    check_coupling(k);
    if (!(f0 > 0 && f0 < fp))
        throw ModelError("the lower mode must lie below the primary's resonance");

    // The lower mode rises with f_s from 0 toward f_p, so bracket and bisect
    double low = f0;
    double high = 2 * f0;
    for (int step = 0; lower_mode(fp, high, k) < f0; ++step) {
        if (step == 60)
            throw ModelError("no secondary resonance reaches the lower mode");
        low = high;
        high *= 2;
    }
    for (int step = 0; step < search_steps; ++step) {
        const double middle = 0.5 * (low + high);
        (lower_mode(fp, middle, k) < f0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

double resonance(double inductance, double capacitance)
{
    if (!(inductance > 0 && capacitance > 0))
        throw ModelError("inductance and capacitance must be positive");
    return 1 / (2 * pi * std::sqrt(inductance * capacitance));
}

double anchor_capacitance(const TankInput& input, const TankAnchor& anchor)
{
    // Both sides' varactors hang on vctl, and in the tank they sit in series across the
    // secondary, so the tank sees a quarter of vctl's capacitance.
    return input.cs_fixed[anchor.band] + anchor.cvctl / 4;
}

TankInput parse_tank_input(const std::string& text, const std::string& source)
{
    const std::map<std::string, double> values = parse_values(text, source);
    TankInput input;

    // Windings
    input.k = get(values, "k", source);
    check_coupling(input.k);
    input.lp = positive(values, "lp", source);
    input.ls = positive(values, "ls", source);
    for (int b = 0; b < 2; ++b)
        input.cs_fixed[b] = positive(values, "cs_fixed_" + std::to_string(b), source);

    // Anchors
    const int anchors = count(values, "anchors", source);
    for (int j = 0; j < anchors; ++j) {
        const std::string suffix = "_" + std::to_string(j);
        TankAnchor anchor;
        const double band = get(values, "anchor_band" + suffix, source);
        if (band != 0 && band != 1)
            throw ModelError(source + ": 'anchor_band" + suffix + "' must be 0 or 1");
        anchor.band = static_cast<int>(band);
        anchor.f0 = positive(values, "anchor_f0" + suffix, source);
        anchor.cvctl = positive(values, "anchor_cvctl" + suffix, source);
        input.anchors.push_back(anchor);
    }

    // Tuning curves
    for (int b = 0; b < 2; ++b) {
        const std::string band = std::to_string(b);
        const int points = count(values, "points_" + band, source);
        if (points < 2)
            throw ModelError(source + ": band " + band + " needs two points at least");
        for (int j = 0; j < points; ++j) {
            const std::string suffix = "_" + band + "_" + std::to_string(j);
            input.curve[b].push_back({get(values, "v" + suffix, source),
                                      positive(values, "f0" + suffix, source)});
        }
    }
    return input;
}

double fit_primary(const TankInput& input)
{
    if (input.anchors.empty())
        throw ModelError("the fit needs an anchor");

    // Golden-section search over log C_p, 1 fF to 10 pF
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    double low = std::log(1e-15);
    double high = std::log(10e-12);
    for (int step = 0; step < search_steps; ++step) {
        const double a = high - golden * (high - low);
        const double b = low + golden * (high - low);
        if (squared_error(input, std::exp(a)) < squared_error(input, std::exp(b)))
            high = b;
        else
            low = a;
    }
    return std::exp(0.5 * (low + high));
}

TankFit fit_tank(const TankInput& input)
{
    TankFit fit;

    fit.cp = fit_primary(input);
    fit.fp = resonance(input.lp, fit.cp);

    // Anchors through the fitted primary
    double sum = 0;
    for (const TankAnchor& anchor : input.anchors) {
        AnchorFit point;
        TankInput alone = input;
        alone.anchors = {anchor};
        point.cp_alone = fit_primary(alone);
        point.cs = anchor_capacitance(input, anchor);
        point.fs = resonance(input.ls, point.cs);
        point.xi = xi_ratio(fit.fp, point.fs);
        point.omega = omega_ratio(point.xi, input.k);
        point.f0 = point.omega * point.fs;
        point.error = point.f0 - anchor.f0;
        sum += point.error * point.error;
        fit.worst_error = std::max(fit.worst_error, std::fabs(point.error));
        fit.anchors.push_back(point);
    }
    fit.rms_error = std::sqrt(sum / input.anchors.size());

    // Each band's ends through the fitted primary
    for (int b = 0; b < 2; ++b) {
        const auto& curve = input.curve[b];
        const auto by_f0 = [](const TankPoint& x, const TankPoint& y) { return x.f0 < y.f0; };
        const TankPoint lowest = *std::min_element(curve.begin(), curve.end(), by_f0);
        const TankPoint highest = *std::max_element(curve.begin(), curve.end(), by_f0);
        BandFit& band = fit.band[b];
        band.fs_low = secondary_for(lowest.f0, fit.fp, input.k);
        band.fs_high = secondary_for(highest.f0, fit.fp, input.k);
        band.xi_low = xi_ratio(fit.fp, band.fs_low);
        band.xi_high = xi_ratio(fit.fp, band.fs_high);
        band.omega_low = omega_ratio(band.xi_low, input.k);
        band.omega_high = omega_ratio(band.xi_high, input.k);
        band.secondary_range = band.fs_high / band.fs_low;
        band.lower_range = compressed_range(band.secondary_range, band.omega_high, band.omega_low);
        band.bench_range = highest.f0 / lowest.f0;
    }
    return fit;
}
