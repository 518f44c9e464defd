// Edges per reference period
#include "figures.hpp"

#include <algorithm>
#include <climits>

Figures measure_count(const std::vector<double>& reference, const std::vector<double>& rising)
{
    if (reference.empty())
        throw MeasureError("reference has no edges");
    if (reference.size() < 2)
        throw MeasureError("too few reference edges for count: 1 rising, 2 needed");
    if (rising.empty())
        throw MeasureError("too few edges for count: the vector has no rising edge");

    // Count the edges in each reference period
    std::size_t next = 0;
    std::size_t fewest = SIZE_MAX;
    std::size_t most = 0;
    for (std::size_t i = 0; i + 1 < reference.size(); ++i) {
        while (next < rising.size() && rising[next] < reference[i])
            ++next;
        std::size_t count = 0;
        while (next < rising.size() && rising[next] < reference[i + 1]) {
            ++count;
            ++next;
        }
        fewest = std::min(fewest, count);
        most = std::max(most, count);
    }

    return {{"count_min", static_cast<double>(fewest)},
            {"count_max", static_cast<double>(most)},
            {"ref_cycles", static_cast<double>(reference.size() - 1)}};
}
