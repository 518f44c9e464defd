// High and low times
#include "figures.hpp"

#include <algorithm>

namespace {

struct Transition {
    double time;
    bool rising;
};

struct Pulses {
    double high_min = 100;
    double low_min = 100;
    long runts = 0;
    std::size_t count = 0;
};

double median(std::vector<double> values)
{
    std::nth_element(values.begin(), values.begin() + values.size() / 2, values.end());
    return values[values.size() / 2];
}

Pulses pulses_of(const Edges& edges, double runt_pct, bool gated)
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
    std::vector<double> widths;
    std::vector<double> periods;
    for (std::size_t i = 0; i + 1 < transitions.size(); ++i) {
        widths.push_back(transitions[i + 1].time - transitions[i].time);
        if (i + 2 < transitions.size())
            periods.push_back(transitions[i + 2].time - transitions[i].time);
    }

    // Judge a gated clock against its median period, because a pulse next to a shut gate has no
    // local period. A free clock keeps its local period and so drops its last pulse.
    const double typical = median(periods);
    if (!gated)
        widths.pop_back();

    Pulses pulses;
    pulses.count = widths.size();
    for (std::size_t i = 0; i < widths.size(); ++i) {
        const double share = 100 * widths[i] / (gated ? typical : periods[i]);
        if (transitions[i].rising)
            pulses.high_min = std::min(pulses.high_min, share);
        else
            pulses.low_min = std::min(pulses.low_min, share);
    }

    // Count runts against the median period, because a runt also shortens its local period
    const double limit = runt_pct / 100 * typical;
    pulses.runts = std::count_if(widths.begin(), widths.end(), [&](double width) { return width < limit; });
    return pulses;
}

}

Figures measure_hilo(const std::vector<Edges>& clocks, double runt_pct, bool gated)
{
    // Take the worse of the clocks
    Pulses worst;
    for (const Edges& edges : clocks) {
        const Pulses pulses = pulses_of(edges, runt_pct, gated);
        worst.high_min = std::min(worst.high_min, pulses.high_min);
        worst.low_min = std::min(worst.low_min, pulses.low_min);
        worst.runts += pulses.runts;
        worst.count += pulses.count;
    }

    return {{"hilo_min_pct", std::min(worst.high_min, worst.low_min)},
            {"high_min_pct", worst.high_min},
            {"low_min_pct", worst.low_min},
            {"runts", static_cast<double>(worst.runts)},
            {"pulses", static_cast<double>(worst.count)}};
}
