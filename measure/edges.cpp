// Level crossings
#include "edges.hpp"

#include <algorithm>
#include <limits>

namespace {

// Half-width of the hysteresis band as a share of the swing
const double hysteresis = 0.03;

double crossing(const Trace& trace, std::size_t i, double level)
{
    const double t0 = trace.time[i - 1];
    const double v0 = trace.value[i - 1];
    return t0 + (level - v0) * (trace.time[i] - t0) / (trace.value[i] - v0);
}

}

Edges find_edges(const Trace& trace, double level, const Window& window)
{
    const auto inside = [&](double time) { return time >= window.from && time <= window.to; };

    // Take the swing inside the window
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (inside(trace.time[i])) {
            low = std::min(low, trace.value[i]);
            high = std::max(high, trace.value[i]);
        }

    Edges edges;
    if (!(high > low))
        return edges;
    const double band = hysteresis * (high - low);

    // Place each edge at the last crossing of the level, and only once the signal has left the band
    // on the far side. Ripple around the level then gives no extra edge.
    int state = 0;
    double up = 0;
    double down = 0;
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        const double value = trace.value[i];
        if (i > 0) {
            const double previous = trace.value[i - 1];
            if (previous < level && value >= level)
                up = crossing(trace, i, level);
            else if (previous >= level && value < level)
                down = crossing(trace, i, level);
        }

        if (value >= level + band && state != 1) {
            if (state == -1 && inside(up))
                edges.rising.push_back(up);
            state = 1;
        } else if (value <= level - band && state != -1) {
            if (state == 1 && inside(down))
                edges.falling.push_back(down);
            state = -1;
        }
    }
    return edges;
}

double nearest_shift(double edge, const std::vector<double>& base)
{
    const auto after = std::lower_bound(base.begin(), base.end(), edge);
    if (after == base.begin())
        return edge - base.front();
    if (after == base.end())
        return edge - base.back();
    return *after - edge < edge - *(after - 1) ? edge - *after : edge - *(after - 1);
}
