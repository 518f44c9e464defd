// Amplitude in a window after each reference edge
#include "figures.hpp"

#include <algorithm>
#include <string>

namespace {

// Value at time t by linear interpolation, t inside the trace
double value_at(const Trace& trace, double t)
{
    const std::size_t i = std::lower_bound(trace.time.begin(), trace.time.end(), t) - trace.time.begin();
    if (i == 0)
        return trace.value.front();
    if (i == trace.time.size())
        return trace.value.back();
    const double span = trace.time[i] - trace.time[i - 1];
    if (span <= 0)
        return trace.value[i];
    const double share = (t - trace.time[i - 1]) / span;
    return trace.value[i - 1] + share * (trace.value[i] - trace.value[i - 1]);
}

}

Figures measure_amp(const std::vector<double>& reference, const Trace& trace, double after, double span, bool each)
{
    if (reference.empty())
        throw MeasureError("reference has no edges");
    if (!(span > 0))
        throw MeasureError("--span needs a positive time");

    // Half the peak-to-peak of each window that lies inside the data
    std::vector<double> amplitudes;
    std::vector<double> starts;
    for (double edge : reference) {
        const double from = edge + after;
        const double to = from + span;
        if (from < trace.time.front() || to > trace.time.back())
            continue;
        double lowest = std::min(value_at(trace, from), value_at(trace, to));
        double highest = std::max(value_at(trace, from), value_at(trace, to));
        const auto first = std::upper_bound(trace.time.begin(), trace.time.end(), from);
        for (auto t = first; t != trace.time.end() && *t < to; ++t) {
            const double value = trace.value[t - trace.time.begin()];
            lowest = std::min(lowest, value);
            highest = std::max(highest, value);
        }
        amplitudes.push_back((highest - lowest) / 2);
        starts.push_back(edge);
    }
    if (amplitudes.empty())
        throw MeasureError("no window lies inside the data: " + std::to_string(reference.size())
                           + " reference edges, data from " + std::to_string(trace.time.front()) + " to "
                           + std::to_string(trace.time.back()) + " s");

    const auto [lowest, highest] = std::minmax_element(amplitudes.begin(), amplitudes.end());
    Figures figures = {{"amp_min_v", *lowest}, {"amp_max_v", *highest},
                       {"ref_cycles", static_cast<double>(amplitudes.size())}};

    // List every window on request
    if (each) {
        for (std::size_t k = 0; k < amplitudes.size(); ++k) {
            figures.emplace_back("edge_" + std::to_string(k) + "_s", starts[k]);
            figures.emplace_back("amp_" + std::to_string(k) + "_v", amplitudes[k]);
        }
    }
    return figures;
}
