// Level crossings
#pragma once

#include "trace.hpp"

#include <vector>

struct Window {
    double from;
    double to;
};

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

Edges find_edges(const Trace& trace, double level, const Window& window);

// Time from the nearest edge of a sorted, non-empty base to edge (positive when edge is later)
double nearest_shift(double edge, const std::vector<double>& base);
