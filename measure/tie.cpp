// Time-interval error
#include "figures.hpp"

#include <algorithm>
#include <string>

Figures measure_tie(const std::vector<double>& reference, const std::vector<double>& rising, int ratio)
{
    if (ratio < 1)
        throw MeasureError("tie needs --ratio of at least 1");
    if (reference.size() < 2)
        throw MeasureError("too few reference edges for tie: " + std::to_string(reference.size()) + " rising, 2 needed");

    // Take each period's errors against its grid
    std::vector<std::vector<double>> errors;
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        const std::size_t first = std::lower_bound(rising.begin(), rising.end(), reference[k]) - rising.begin();
        if (first + ratio > rising.size())
            break;

        // Skip a period that holds no edge
        if (rising[first] >= reference[k + 1])
            continue;

        // Measure against the grid less the period's mean
        const double slot = (reference[k + 1] - reference[k]) / ratio;
        std::vector<double> period(ratio);
        double mean = 0;
        for (int j = 0; j < ratio; ++j) {
            period[j] = rising[first + j] - reference[k] - j * slot;
            mean += period[j] / ratio;
        }
        for (double& error : period)
            error -= mean;
        errors.push_back(period);
    }
    if (errors.size() < 2)
        throw MeasureError("too few edges for tie: 2 reference periods of " + std::to_string(ratio) + " edges needed, "
                           + std::to_string(errors.size()) + " found");

    // Fold the errors over the periods
    std::vector<double> folded(ratio, 0.0);
    double tie_low = errors.front().front();
    double tie_high = tie_low;
    for (const std::vector<double>& period : errors) {
        for (int j = 0; j < ratio; ++j) {
            folded[j] += period[j] / errors.size();
            tie_low = std::min(tie_low, period[j]);
            tie_high = std::max(tie_high, period[j]);
        }
    }

    const auto [lowest, highest] = std::minmax_element(folded.begin(), folded.end());
    const double periods = static_cast<double>(errors.size());
    return {{"dj_pp_s", *highest - *lowest},
            {"tie_pp_s", tie_high - tie_low},
            {"edges", periods * ratio},
            {"ref_cycles", periods}};
}
