// Frequency
#include "figures.hpp"

Figures measure_freq(const std::vector<double>& rising)
{
    if (rising.size() < 2)
        throw MeasureError("too few edges for freq: " + std::to_string(rising.size()) + " rising, 2 needed");

    const double cycles = static_cast<double>(rising.size() - 1);
    const double period = (rising.back() - rising.front()) / cycles;
    return {{"freq_hz", 1 / period}, {"period_s", period}, {"cycles", cycles}};
}
