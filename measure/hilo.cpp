// High and low times
#include "figures.hpp"

#include <algorithm>

namespace {

struct Transition {
    double time;
    bool rising;
};

}

Figures measure_hilo(const Edges& edges, double runt_pct)
{
    // Merge the edges in time order
    std::vector<Transition> transitions;
    for (double time : edges.rising)
        transitions.push_back({time, true});
    for (double time : edges.falling)
        transitions.push_back({time, false});
    std::sort(transitions.begin(), transitions.end(),
              [](const Transition& a, const Transition& b) { return a.time < b.time; });
    if (transitions.size() < 4)
        throw MeasureError("too few edges for hilo: " + std::to_string(transitions.size()) + " edges, 4 needed");

    // Take each pulse with the period that starts with it
    const std::size_t pulses = transitions.size() - 2;
    std::vector<double> widths;
    std::vector<double> periods;
    for (std::size_t i = 0; i < pulses; ++i) {
        widths.push_back(transitions[i + 1].time - transitions[i].time);
        periods.push_back(transitions[i + 2].time - transitions[i].time);
    }

    // Share of the local period
    double high_min = 100;
    double low_min = 100;
    for (std::size_t i = 0; i < pulses; ++i) {
        const double share = 100 * widths[i] / periods[i];
        if (transitions[i].rising)
            high_min = std::min(high_min, share);
        else
            low_min = std::min(low_min, share);
    }

    // Count runts against the median period, because a runt also shortens its local period
    std::vector<double> sorted = periods;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    const double limit = runt_pct / 100 * sorted[sorted.size() / 2];
    const auto runts = std::count_if(widths.begin(), widths.end(), [&](double width) { return width < limit; });

    return {{"hilo_min_pct", std::min(high_min, low_min)},
            {"high_min_pct", high_min},
            {"low_min_pct", low_min},
            {"runts", static_cast<double>(runts)},
            {"pulses", static_cast<double>(pulses)}};
}
