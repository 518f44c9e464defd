// Divided edges against reference cycles
#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace {

const double pi = 3.14159265358979323846;

// Time at a share of reference cycle k, by the cycle's own length
double cycle_time(const std::vector<double>& reference, std::size_t k, double share)
{
    return reference[k] + share * (reference[k + 1] - reference[k]);
}

}

Figures measure_slip(const std::vector<double>& reference, const std::vector<double>& rising, int ratio)
{
    if (ratio < 1)
        throw MeasureError("slip needs --ratio of at least 1");
    if (reference.empty())
        throw MeasureError("reference has no edges");
    const std::size_t cycles = reference.size() - 1;
    if (cycles < static_cast<std::size_t>(ratio) + 1)
        throw MeasureError("too few reference edges for slip: " + std::to_string(reference.size()) + " rising, "
                           + std::to_string(ratio + 2) + " needed");

    // Find where the measured edges sit within the reference cycle
    double sum_cos = 0;
    double sum_sin = 0;
    std::size_t placed = 0;
    for (double edge : rising) {
        if (edge < reference.front() || edge >= reference.back())
            continue;
        const std::size_t k = std::upper_bound(reference.begin(), reference.end(), edge) - reference.begin() - 1;
        const double share = (edge - reference[k]) / (reference[k + 1] - reference[k]);
        sum_cos += std::cos(2 * pi * share);
        sum_sin += std::sin(2 * pi * share);
        ++placed;
    }
    if (placed == 0)
        throw MeasureError("too few edges for slip: no rising edge of the vector within the reference's edges");
    double seat = std::atan2(sum_sin, sum_cos) / (2 * pi);

    // Put the window's ends half a cycle away from the edges, over whole cycles, a multiple of the ratio.
    // Both ends must fall inside a cycle whose closing edge is known.
    double share = seat + 0.5;
    share -= std::floor(share);
    const std::size_t span = (cycles - 1) / ratio * ratio;
    const double from = cycle_time(reference, 0, share);
    const double to = cycle_time(reference, span, share);

    // Count the edges, and how close the nearest comes to an end
    std::size_t count = 0;
    double margin = reference.back() - reference.front();
    for (double edge : rising) {
        if (edge >= from && edge < to)
            ++count;
        margin = std::min({margin, std::fabs(edge - from), std::fabs(edge - to)});
    }

    const double expected = static_cast<double>(span / ratio);
    return {{"count", static_cast<double>(count)},
            {"expected", expected},
            {"slip", static_cast<double>(count) - expected},
            {"ref_cycles", static_cast<double>(span)},
            {"window_from_s", from},
            {"window_to_s", to},
            {"margin_s", margin}};
}
