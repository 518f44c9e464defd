// Edge shift against a base run, or against a lattice anchored on the run's own earlier edges
#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>

Figures measure_shift(const std::vector<double>& rising, const std::vector<double>& base)
{
    if (rising.empty())
        throw MeasureError("too few edges for shift: no rising edge in the window");
    if (base.size() < 2)
        throw MeasureError("too few edges for shift: the base run has " + std::to_string(base.size())
                           + " rising edges");

    // Pair each edge with the nearest base edge, within half a base period past either end
    std::vector<double> shifts;
    const double first_period = base[1] - base[0];
    const double last_period = base.back() - base[base.size() - 2];
    for (double edge : rising) {
        if (edge < base.front() - first_period / 2 || edge > base.back() + last_period / 2) {
            char text[32];
            std::snprintf(text, sizeof text, "%.6g", edge);
            throw MeasureError(std::string("edge at ") + text + " s lies outside the base run's edges");
        }
        shifts.push_back(nearest_shift(edge, base));
    }

    const double mean = std::accumulate(shifts.begin(), shifts.end(), 0.0) / shifts.size();
    const auto [lowest, highest] = std::minmax_element(shifts.begin(), shifts.end());
    return {{"shift_mean_s", mean},
            {"shift_min_s", *lowest},
            {"shift_max_s", *highest},
            {"shift_spread_s", *highest - *lowest},
            {"edges", static_cast<double>(shifts.size())}};
}

std::vector<double> anchored_lattice(const std::vector<double>& anchor, double period, double from, double to)
{
    if (!(period > 0))
        throw MeasureError("the anchored lattice needs a positive --period");
    if (anchor.size() < 2)
        throw MeasureError("too few edges for shift: the anchor window has " + std::to_string(anchor.size())
                           + " rising edges");

    // Each anchor edge must follow the one before by one period, so that a wrong period or a
    // garbled trace is refused rather than extended
    for (std::size_t k = 1; k < anchor.size(); ++k) {
        const double spacing = anchor[k] - anchor[k - 1];
        if (std::fabs(spacing - period) > 0.1 * period) {
            char text[96];
            std::snprintf(text, sizeof text, "anchor edges %.6g s apart against a period of %.6g s", spacing, period);
            throw MeasureError(text);
        }
    }

    // The lattice's phase is the mean of each anchor edge less its whole periods
    double phase = 0;
    for (std::size_t k = 0; k < anchor.size(); ++k)
        phase += anchor[k] - k * period;
    phase /= anchor.size();

    std::vector<double> lattice;
    const long first = static_cast<long>(std::floor((from - phase) / period)) - 1;
    const long last = static_cast<long>(std::ceil((to - phase) / period)) + 1;
    for (long n = first; n <= last; ++n)
        lattice.push_back(phase + n * period);
    return lattice;
}
