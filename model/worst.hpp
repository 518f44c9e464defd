// Worst of two figures
#pragma once

#include <algorithm>
#include <cmath>
#include <limits>

// Slower of two times; a run that made no time makes the result missing
inline double slowest(double a, double b)
{
    if (std::isnan(a) || std::isnan(b))
        return std::numeric_limits<double>::quiet_NaN();
    return std::max(a, b);
}
