// Edge shift against a base run
#include "figures.hpp"

#include <algorithm>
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
