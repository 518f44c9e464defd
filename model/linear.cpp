// Linear tracking loop
#include "linear.hpp"

#include <cmath>
#include <complex>
#include <limits>

namespace {

std::complex<double> open_loop(double icp, double r, double c1, double c2, double kvco, double n,
                               double omega)
{
    const std::complex<double> s(0, omega);
    const double series = c1 * c2 / (c1 + c2);
    const std::complex<double> filter = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * series));
    return icp * kvco * filter / (n * s);
}

}  // namespace

LoopGain tracking_loop_gain(double icp, double r, double c1, double c2, double kvco, double n)
{
    const double gain = std::fabs(kvco);

    // Bisect on a log scale, since the gain falls with frequency everywhere
    double low = std::log(1e2);
    double high = std::log(1e13);
    for (int iteration = 0; iteration < 200; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (std::abs(open_loop(icp, r, c1, c2, gain, n, std::exp(middle))) > 1)
            low = middle;
        else
            high = middle;
    }
    const double omega = std::exp(0.5 * (low + high));
    const double phase = std::arg(open_loop(icp, r, c1, c2, gain, n, omega));
    return LoopGain{omega / (2 * M_PI), 180 + phase * 180 / M_PI};
}

double lock_point(const Band& band, double target, double vmin, double vmax)
{
    double low = vmin;
    double high = vmax;
    const double at_low = band.frequency(low) - target;
    const double at_high = band.frequency(high) - target;
    if (at_low * at_high > 0)
        return std::numeric_limits<double>::quiet_NaN();
    for (int iteration = 0; iteration < 200; ++iteration) {
        const double middle = 0.5 * (low + high);
        if ((band.frequency(middle) - target) * at_low > 0)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}
