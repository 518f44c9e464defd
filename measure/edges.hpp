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
