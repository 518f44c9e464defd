// Edges per reference period
#include "figures.hpp"

#include <algorithm>
#include <climits>
#include <string>

Figures measure_count(const std::vector<double>& reference, const std::vector<double>& rising, double shift,
                      double end, bool each)
{
    if (reference.empty())
        throw MeasureError("reference has no edges");
    if (reference.size() < 2)
        throw MeasureError("too few reference edges for count: 1 rising, 2 needed");
    if (rising.empty())
        throw MeasureError("too few edges for count: the vector has no rising edge");

    // A period whose closing boundary lies past the data's end would be counted short
    if (reference.back() + shift > end)
        throw MeasureError("the data end before the last boundary: " + std::to_string(end) + " s against "
                           + std::to_string(reference.back() + shift) + " s");

    // Count the edges between boundaries, each a reference edge plus the shift
    std::size_t next = 0;
    std::size_t fewest = SIZE_MAX;
    std::size_t most = 0;
    std::vector<std::size_t> counts;
    for (std::size_t i = 0; i + 1 < reference.size(); ++i) {
        while (next < rising.size() && rising[next] < reference[i] + shift)
            ++next;
        std::size_t count = 0;
        while (next < rising.size() && rising[next] < reference[i + 1] + shift) {
            ++count;
            ++next;
        }
        fewest = std::min(fewest, count);
        most = std::max(most, count);
        counts.push_back(count);
    }

    Figures figures = {{"count_min", static_cast<double>(fewest)},
                       {"count_max", static_cast<double>(most)},
                       {"ref_cycles", static_cast<double>(reference.size() - 1)}};
    if (each)
        for (std::size_t k = 0; k < counts.size(); ++k)
            figures.emplace_back("count_" + std::to_string(k), static_cast<double>(counts[k]));
    return figures;
}
