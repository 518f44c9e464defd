// Delay from reference edges
#include "figures.hpp"

#include <algorithm>
#include <numeric>

Figures measure_phase(const std::vector<double>& reference, const std::vector<double>& rising, int last,
                      bool each)
{
    if (reference.empty())
        throw MeasureError("reference has no edges");

    // Pair each reference edge with the next edge of the vector
    std::vector<double> delays;
    std::vector<double> starts;
    std::size_t next = 0;
    for (double edge : reference) {
        while (next < rising.size() && rising[next] < edge)
            ++next;
        if (next == rising.size())
            break;
        delays.push_back(rising[next] - edge);
        starts.push_back(edge);
    }
    if (delays.empty())
        throw MeasureError("too few edges for phase: no rising edge follows a reference edge");

    // Keep the last reference cycles
    if (last > 0) {
        if (delays.size() < static_cast<std::size_t>(last))
            throw MeasureError("too few edges for phase: " + std::to_string(delays.size())
                               + " reference cycles, --last asks for " + std::to_string(last));
        delays.erase(delays.begin(), delays.end() - last);
        starts.erase(starts.begin(), starts.end() - last);
    }

    const double mean = std::accumulate(delays.begin(), delays.end(), 0.0) / delays.size();
    const auto [lowest, highest] = std::minmax_element(delays.begin(), delays.end());
    Figures figures = {{"phase_mean_s", mean},
                       {"phase_min_s", *lowest},
                       {"phase_max_s", *highest},
                       {"phase_spread_s", *highest - *lowest},
                       {"ref_cycles", static_cast<double>(delays.size())}};

    // List every cycle on request
    if (each) {
        for (std::size_t k = 0; k < delays.size(); ++k) {
            figures.emplace_back("edge_" + std::to_string(k) + "_s", starts[k]);
            figures.emplace_back("delay_" + std::to_string(k) + "_s", delays[k]);
        }
    }
    return figures;
}
