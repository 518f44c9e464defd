// Quadrature error of two half-rate clocks
#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

Figures measure_iq(const std::vector<double>& in_phase, const std::vector<double>& quadrature)
{
    if (in_phase.size() < 3)
        throw MeasureError("too few edges for iq: " + std::to_string(in_phase.size()) + " rising I edges, 3 needed");
    if (quadrature.empty())
        throw MeasureError("too few edges for iq: the Q clock has no rising edge");

    // Take the I clock's median period, which a shut gate does not move
    std::vector<double> periods;
    for (std::size_t k = 1; k < in_phase.size(); ++k)
        periods.push_back(in_phase[k] - in_phase[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    const double period = periods[periods.size() / 2];

    // Pair each I edge with the next Q edge within a period
    // An I edge with no Q edge inside a period sits before a shut gate and is left out.
    std::vector<double> errors;
    std::size_t next = 0;
    for (double edge : in_phase) {
        while (next < quadrature.size() && quadrature[next] < edge)
            ++next;
        if (next == quadrature.size())
            break;
        const double delay = quadrature[next] - edge;
        if (delay < period)
            errors.push_back(delay - period / 4);
    }
    if (errors.empty())
        throw MeasureError("too few edges for iq: no Q edge follows an I edge within a period");

    const double mean = std::accumulate(errors.begin(), errors.end(), 0.0) / errors.size();
    const auto [lowest, highest] = std::minmax_element(errors.begin(), errors.end());
    return {{"iq_err_mean_s", mean},
            {"iq_err_min_s", *lowest},
            {"iq_err_max_s", *highest},
            {"iq_err_worst_s", std::max(std::fabs(*lowest), std::fabs(*highest))},
            {"period_s", period},
            {"pairs", static_cast<double>(errors.size())}};
}
