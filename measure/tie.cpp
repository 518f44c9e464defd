// Time-interval error
#include "figures.hpp"

#include <algorithm>

Figures measure_tie(std::vector<double> rising, int ratio, const std::vector<double>* reference)
{
    if (ratio < 1)
        throw MeasureError("--ratio must be at least 1");

    // Start at the first edge after the first reference edge
    if (reference) {
        if (reference->empty())
            throw MeasureError("reference has no edges");
        rising.erase(rising.begin(), std::lower_bound(rising.begin(), rising.end(), reference->front()));
    }

    // Keep whole reference periods only, because a partial one would tilt the fit
    const std::size_t folds = rising.size() / ratio;
    if (folds < 2)
        throw MeasureError("too few edges for tie: " + std::to_string(rising.size()) + " rising, "
                           + std::to_string(2 * ratio) + " needed");
    rising.resize(folds * ratio);

    // Fit a straight line to edge time against edge number
    const double count = static_cast<double>(rising.size());
    const double origin = rising.front();
    const double mean_index = (count - 1) / 2;
    double mean_time = 0;
    for (double time : rising)
        mean_time += (time - origin) / count;
    double covariance = 0;
    double variance = 0;
    for (std::size_t i = 0; i < rising.size(); ++i) {
        covariance += (i - mean_index) * (rising[i] - origin - mean_time);
        variance += (i - mean_index) * (i - mean_index);
    }
    const double period = covariance / variance;

    // Fold the error over one reference period
    std::vector<double> folded(ratio, 0.0);
    double tie_low = 0;
    double tie_high = 0;
    for (std::size_t i = 0; i < rising.size(); ++i) {
        const double error = rising[i] - origin - mean_time - period * (i - mean_index);
        folded[i % ratio] += error / folds;
        tie_low = std::min(tie_low, error);
        tie_high = std::max(tie_high, error);
    }

    const auto [lowest, highest] = std::minmax_element(folded.begin(), folded.end());
    return {{"dj_pp_s", *highest - *lowest}, {"tie_pp_s", tie_high - tie_low}, {"edges", count}};
}
