// Driving edges per divided period
#include "figures.hpp"

#include <algorithm>
#include <string>

namespace {

// Driving edges in each stretch between the window's start, the divided edges and its end
std::vector<std::size_t> stretch_counts(const std::vector<double>& starts, const std::vector<double>& ends,
                                        const std::vector<double>& driving)
{
    std::vector<std::size_t> counts;
    for (std::size_t k = 0; k < starts.size(); ++k) {
        const auto first = std::lower_bound(driving.begin(), driving.end(), starts[k]);
        const auto last = k + 1 < starts.size() ? std::lower_bound(driving.begin(), driving.end(), ends[k])
                                                : std::upper_bound(driving.begin(), driving.end(), ends[k]);
        counts.push_back(last > first ? static_cast<std::size_t>(last - first) : 0);
    }
    return counts;
}

}

Figures measure_divide(const std::vector<double>& divided, const std::vector<double>& driving,
                       const std::vector<double>& falling, int ratio, double from, double to)
{
    if (ratio < 1)
        throw MeasureError("divide needs --ratio of at least 1");
    if (driving.empty())
        throw MeasureError("too few edges for divide: the driving vector has no rising edge in the window");

    // Split the window at the divided edges
    std::vector<double> starts = {from};
    starts.insert(starts.end(), divided.begin(), divided.end());
    std::vector<double> ends(divided.begin(), divided.end());
    ends.push_back(to);

    // Count the driving edges of each stretch, the tail's last end included
    std::vector<std::size_t> counts = stretch_counts(starts, ends, driving);
    const std::vector<std::size_t> others = falling.empty() ? counts : stretch_counts(starts, ends, falling);

    // Judge whole periods against the ratio, and the head and tail against its ceiling.
    // A divided edge on a rising crossing can put that crossing in either stretch, so with falling
    // crossings given a stretch is wrong only when both counts are, and keeps the count that is right.
    const std::size_t wanted = static_cast<std::size_t>(ratio);
    const std::size_t periods = divided.empty() ? 0 : divided.size() - 1;
    std::size_t wrong = 0;
    double first_wrong = 0;
    for (std::size_t k = 0; k < counts.size(); ++k) {
        const bool whole = k > 0 && k + 1 < counts.size();
        const auto right = [&](std::size_t count) { return whole ? count == wanted : count <= wanted; };
        if (right(counts[k]))
            continue;
        if (right(others[k])) {
            counts[k] = others[k];
            continue;
        }
        if (wrong == 0)
            first_wrong = starts[k];
        ++wrong;
    }

    Figures figures = {{"periods", static_cast<double>(periods)}, {"wrong", static_cast<double>(wrong)}};
    if (periods > 0) {
        const auto [fewest, most] = std::minmax_element(counts.begin() + 1, counts.end() - 1);
        figures.emplace_back("count_min", static_cast<double>(*fewest));
        figures.emplace_back("count_max", static_cast<double>(*most));
    }
    figures.emplace_back("head", static_cast<double>(counts.front()));
    figures.emplace_back("tail", static_cast<double>(divided.empty() ? 0 : counts.back()));
    figures.emplace_back("longest", static_cast<double>(*std::max_element(counts.begin(), counts.end())));
    figures.emplace_back("divided_edges", static_cast<double>(divided.size()));
    if (wrong > 0)
        figures.emplace_back("first_wrong_s", first_wrong);
    return figures;
}
