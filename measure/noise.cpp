// Kick sensitivity, phase noise and jitter
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

namespace {

const double pi = 3.14159265358979323846;

std::string text_of(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Mean shift of the edges in [from, to) against their nearest base edges
double mean_shift(const std::vector<double>& rising, const std::vector<double>& base, double from, double to, int& count)
{
    double sum = 0;
    count = 0;
    for (double edge : rising) {
        if (edge < from || edge >= to)
            continue;
        const double shift = nearest_shift(edge, base);
        if (std::fabs(shift) > (base[1] - base[0]) / 2)
            throw MeasureError("edge at " + text_of(edge) + " s lies outside the base run's edges");
        sum += shift;
        ++count;
    }
    if (count == 0)
        throw MeasureError("no edge between " + text_of(from) + " and " + text_of(to) + " s");
    return sum / count;
}

// Solve a small dense system in place by elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    const std::size_t size = right.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column]))
                pivot = row;
        if (std::fabs(matrix[pivot][column]) < 1e-12)
            throw MeasureError("the kick positions do not determine the ISF's harmonics");
        std::swap(matrix[column], matrix[pivot]);
        std::swap(right[column], right[pivot]);
        for (std::size_t row = column + 1; row < size; ++row) {
            const double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < size; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::vector<double> solution(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= matrix[row][k] * solution[k];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

std::vector<double> basis(double theta, int order)
{
    std::vector<double> row = {1.0};
    for (int n = 1; n <= order; ++n) {
        row.push_back(std::cos(n * theta));
        row.push_back(std::sin(n * theta));
    }
    return row;
}

}

Figures measure_isf(const std::vector<double>& rising, const std::vector<double>& base, const std::vector<double>& kicks,
                    const std::vector<double>& charges, double read, int fitted, int order)
{
    if (kicks.empty())
        throw MeasureError("no kick times given");
    if (charges.size() != kicks.size())
        throw MeasureError(std::to_string(kicks.size()) + " kick times but " + std::to_string(charges.size()) + " charges");
    if (!std::is_sorted(kicks.begin(), kicks.end()))
        throw MeasureError("kick times must increase");
    if (base.size() < 3)
        throw MeasureError("too few edges in the base run");
    if (fitted < 2 * order + 1 || fitted > static_cast<int>(kicks.size()))
        throw MeasureError("--fit " + std::to_string(fitted) + " does not fit " + std::to_string(kicks.size())
                           + " kicks at order " + std::to_string(order));
    for (double charge : charges)
        if (charge == 0)
            throw MeasureError("a kick charge is zero");

    // Base period over the kicked span
    std::vector<double> span;
    for (double edge : base)
        if (edge >= kicks.front() - read && edge <= kicks.back() + read)
            span.push_back(edge);
    if (span.size() < 3)
        throw MeasureError("too few base edges over the kicks");
    const double period = (span.back() - span.front()) / (span.size() - 1);

    // Read the shift before each kick, and after the last one by the kicks' mean spacing
    const double last_spacing = kicks.size() > 1 ? (kicks.back() - kicks.front()) / (kicks.size() - 1) : 2 * read;
    // A kick's pulse starts before its centre, so each read stops half a period short of the next kick.
    std::vector<double> shifts;
    double settle_max = 0;
    for (std::size_t k = 0; k <= kicks.size(); ++k) {
        const double end = (k < kicks.size() ? kicks[k] : kicks.back() + last_spacing) - period / 2;
        const double start = end - read;
        if (k > 0 && start <= kicks[k - 1])
            throw MeasureError("kicks " + std::to_string(k - 1) + " and " + std::to_string(k) + " are closer than --read");
        int count = 0;
        shifts.push_back(mean_shift(rising, base, start, end, count));
        if (k > 0) {
            int early = 0;
            int late = 0;
            const double first = mean_shift(rising, base, start, start + read / 2, early);
            const double second = mean_shift(rising, base, start + read / 2, end, late);
            settle_max = std::max(settle_max, std::fabs(2 * pi * (second - first) / period));
        }
    }

    // Phase of each kick and its sensitivity; an earlier edge is an advance
    Figures figures;
    std::vector<double> thetas;
    std::vector<double> values;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const auto after = std::upper_bound(base.begin(), base.end(), kicks[k]);
        if (after == base.begin())
            throw MeasureError("kick " + std::to_string(k) + " comes before the base run's first edge");
        const double theta = std::fmod(2 * pi * (kicks[k] - *(after - 1)) / period, 2 * pi);
        const double dphi = -2 * pi * (shifts[k + 1] - shifts[k]) / period;
        thetas.push_back(theta);
        values.push_back(dphi / charges[k]);
        figures.push_back({"kick_" + std::to_string(k) + "_theta_rad", theta});
        figures.push_back({"kick_" + std::to_string(k) + "_dphi_rad", dphi});
        figures.push_back({"kick_" + std::to_string(k) + "_isf", dphi / charges[k]});
    }
    figures.push_back({"shift_before_s", shifts.front()});
    figures.push_back({"settle_max_rad", settle_max});
    figures.push_back({"period_s", period});

    // Fit the harmonics to the first kicks
    const std::size_t size = 2 * order + 1;
    std::vector<std::vector<double>> normal(size, std::vector<double>(size, 0.0));
    std::vector<double> right(size, 0.0);
    for (int k = 0; k < fitted; ++k) {
        const std::vector<double> row = basis(thetas[k], order);
        for (std::size_t i = 0; i < size; ++i) {
            right[i] += row[i] * values[k];
            for (std::size_t j = 0; j < size; ++j)
                normal[i][j] += row[i] * row[j];
        }
    }
    const std::vector<double> coefficients = solve(normal, right);
    double residual = 0;
    for (int k = 0; k < fitted; ++k) {
        const std::vector<double> row = basis(thetas[k], order);
        const double fit = std::inner_product(row.begin(), row.end(), coefficients.begin(), 0.0);
        residual += (values[k] - fit) * (values[k] - fit);
    }
    double power = coefficients[0] * coefficients[0];
    figures.push_back({"isf_c0", coefficients[0]});
    for (int n = 1; n <= order; ++n) {
        figures.push_back({"isf_a" + std::to_string(n), coefficients[2 * n - 1]});
        figures.push_back({"isf_b" + std::to_string(n), coefficients[2 * n]});
        power += (coefficients[2 * n - 1] * coefficients[2 * n - 1] + coefficients[2 * n] * coefficients[2 * n]) / 2;
    }
    figures.push_back({"isf_rms", std::sqrt(power)});
    figures.push_back({"isf_fit_rms", std::sqrt(residual / fitted)});
    return figures;
}

double integrate_psd(const std::vector<std::pair<double, double>>& psd, double from, double to)
{
    if (psd.size() < 2)
        throw MeasureError("the spectrum has fewer than two points");
    if (!(from > 0) || !(to > from))
        throw MeasureError("the integration runs from " + text_of(from) + " to " + text_of(to) + " Hz");
    for (std::size_t i = 0; i < psd.size(); ++i) {
        if (!(psd[i].first > 0) || !(psd[i].second > 0))
            throw MeasureError("the spectrum has a point at or below zero at " + text_of(psd[i].first) + " Hz");
        if (i > 0 && psd[i].first <= psd[i - 1].first)
            throw MeasureError("the spectrum's offsets must increase");
    }
    if (from < psd.front().first * (1 - 1e-9) || to > psd.back().first * (1 + 1e-9))
        throw MeasureError("the spectrum spans " + text_of(psd.front().first) + " to " + text_of(psd.back().first)
                           + " Hz, not " + text_of(from) + " to " + text_of(to) + " Hz");

    // Integrate each segment as a power law, which is exact for flat and 1/f^n spectra
    double sum = 0;
    for (std::size_t i = 0; i + 1 < psd.size(); ++i) {
        const double f0 = psd[i].first;
        const double f1 = psd[i + 1].first;
        const double low = std::max(f0, from);
        const double high = std::min(f1, to);
        if (high <= low)
            continue;
        const double exponent = std::log(psd[i + 1].second / psd[i].second) / std::log(f1 / f0);
        const double at = psd[i].second * std::pow(low / f0, exponent);
        if (std::fabs(exponent + 1) < 1e-9)
            sum += at * low * std::log(high / low);
        else
            sum += at * low / (exponent + 1) * (std::pow(high / low, exponent + 1) - 1);
    }
    return sum;
}

std::vector<std::pair<double, double>> read_phase_noise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    std::vector<std::pair<double, double>> psd;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        double offset = 0;
        double level = 0;
        std::string rest;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        if (!(words >> offset >> level) || (words >> rest) || !std::isfinite(offset) || !std::isfinite(level))
            throw MeasureError(path + " line " + std::to_string(number) + ": expected an offset and a level in dBc/Hz");
        // L is single-sideband, so the one-sided phase spectrum is twice it
        psd.push_back({offset, 2 * std::pow(10.0, level / 10)});
    }
    if (psd.empty())
        throw MeasureError(path + " holds no spectrum");
    return psd;
}

double locked_gain(double offset, double fref, double slope)
{
    // phi[n+1] = (1 - slope) phi[n] + w[n] against phi[n+1] = phi[n] + w[n]
    const double angle = 2 * pi * offset / fref;
    const double keep = 1 - slope;
    const double numerator = 2 - 2 * std::cos(angle);
    const double denominator = 1 + keep * keep - 2 * keep * std::cos(angle);
    return numerator / denominator;
}

double locking_corner(double fref, double slope)
{
    // Bisect for half power on the log axis
    double low = fref * 1e-9;
    double high = fref / 2;
    if (locked_gain(high, fref, slope) < 0.5)
        throw MeasureError("the locked gain stays under one half up to f_ref/2");
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        if (locked_gain(middle, fref, slope) < 0.5)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

Figures measure_phase_noise(const std::string& path, const NoiseOptions& options)
{
    if (!(options.carrier > 0) || !(options.fref > 0))
        throw MeasureError("--carrier and --fref are required");
    if (!(options.slope > 0 && options.slope < 2))
        throw MeasureError("the phase response's slope " + text_of(options.slope)
                           + " lies outside 0 to 2, so injection does not hold the phase");
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    // Read white levels of each source and flicker densities of each device, at each bias point
    std::map<std::string, std::map<int, double>> white;
    std::map<std::string, std::map<std::string, std::map<int, std::map<double, double>>>> flicker;
    std::map<std::string, std::map<std::string, std::map<int, double>>> signs;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream words(line);
        std::string kind;
        std::string source;
        std::string device;
        int point = -1;
        double frequency = 0;
        double density = 0;
        double sign = 0;
        std::string rest;
        const std::string where = path + " line " + std::to_string(number) + ": ";
        if (!(words >> kind >> source))
            throw MeasureError(where + "garbled line");
        if (kind == "white") {
            if (!(words >> point >> density) || (words >> rest) || point < 0)
                throw MeasureError(where + "expected white SOURCE POINT DENSITY");
            if (!(density >= 0) || !std::isfinite(density))
                throw MeasureError(where + "negative or non-finite density");
            if (!white[source].emplace(point, density).second)
                throw MeasureError(where + "white level given twice");
        } else if (kind == "flicker") {
            if (!(words >> device >> point >> frequency >> density >> sign) || (words >> rest) || point < 0)
                throw MeasureError(where + "expected flicker SOURCE DEVICE POINT FREQUENCY DENSITY SIGN");
            if (!(density >= 0) || !std::isfinite(density) || !(frequency > 0) || !std::isfinite(frequency))
                throw MeasureError(where + "negative or non-finite density or frequency");
            if (sign != 1 && sign != -1)
                throw MeasureError(where + "the sign must be +1 or -1");
            if (!flicker[source][device][point].emplace(frequency, density).second)
                throw MeasureError(where + "density given twice");
            const auto [known, fresh] = signs[source][device].emplace(point, sign);
            if (!fresh && known->second != sign)
                throw MeasureError(where + "the sign changes within one point");
        } else {
            throw MeasureError(where + "unknown kind '" + kind + "'");
        }
    }
    if (white.empty())
        throw MeasureError(path + " holds no white level");
    if (flicker.empty())
        throw MeasureError(path + " holds no flicker density, so it gives no offsets");

    // Check that every source and device has the same points and offsets
    std::set<int> points;
    for (const auto& [point, level] : white.begin()->second)
        points.insert(point);
    std::vector<double> offsets;
    for (const auto& [frequency, density] : flicker.begin()->second.begin()->second.begin()->second)
        offsets.push_back(frequency);
    for (const auto& [source, levels] : white) {
        std::set<int> own;
        for (const auto& [point, level] : levels)
            own.insert(point);
        if (own != points)
            throw MeasureError("source " + source + " has other bias points");
    }
    for (const auto& [source, devices] : flicker) {
        if (!white.count(source))
            throw MeasureError("source " + source + " has flicker but no white level");
        for (const auto& [device, by_point] : devices) {
            if (by_point.size() != points.size())
                throw MeasureError("device " + device + " lacks bias points");
            for (const auto& [point, densities] : by_point) {
                std::vector<double> own;
                for (const auto& [frequency, density] : densities)
                    own.push_back(frequency);
                if (!points.count(point) || own != offsets)
                    throw MeasureError("device " + device + " point " + std::to_string(point) + " has other offsets");
            }
        }
    }
    if (offsets.size() < 2)
        throw MeasureError("fewer than two offsets");

    // Phase spectrum of each source: the mean ISF-weighted white density, and each device's flicker through
    // the mean of its signed amplitude, Gamma's DC part, both over (2 pi f)^2
    const double count = points.size();
    std::map<std::string, std::vector<double>> free;
    std::vector<double> total(offsets.size(), 0.0);
    for (const auto& [source, levels] : white) {
        std::vector<double> spectrum;
        double mean_white = 0;
        for (const auto& [point, level] : levels)
            mean_white += level / count;
        for (double offset : offsets) {
            double coherent = 0;
            if (flicker.count(source))
                for (const auto& [device, by_point] : flicker.at(source)) {
                    double amplitude = 0;
                    for (const auto& [point, densities] : by_point)
                        amplitude += signs.at(source).at(device).at(point) * std::sqrt(densities.at(offset)) / count;
                    coherent += amplitude * amplitude;
                }
            const double omega = 2 * pi * offset;
            spectrum.push_back((mean_white + coherent) / (omega * omega));
        }
        for (std::size_t i = 0; i < offsets.size(); ++i)
            total[i] += spectrum[i];
        free[source] = spectrum;
    }

    // Locked spectra on a grid 32 times finer, since the locked gain is no power law near its corner
    const auto locked = [&](const std::vector<double>& spectrum) {
        std::vector<std::pair<double, double>> psd;
        for (std::size_t i = 0; i + 1 < offsets.size(); ++i) {
            const double exponent = std::log(spectrum[i + 1] / spectrum[i]) / std::log(offsets[i + 1] / offsets[i]);
            for (int k = 0; k < 32; ++k) {
                const double offset = offsets[i] * std::pow(offsets[i + 1] / offsets[i], k / 32.0);
                const double value = spectrum[i] * std::pow(offset / offsets[i], exponent);
                psd.push_back({offset, value * locked_gain(offset, options.fref, options.slope)});
            }
        }
        psd.push_back({offsets.back(), spectrum.back() * locked_gain(offsets.back(), options.fref, options.slope)});
        return psd;
    };
    const double variance = integrate_psd(locked(total), options.from, options.to);
    const double omega0 = 2 * pi * options.carrier;
    Figures figures = {{"rj_ps", std::sqrt(variance) / omega0 * 1e12}};
    for (const auto& [source, spectrum] : free)
        figures.push_back({"share_" + source + "_pct", 100 * integrate_psd(locked(spectrum), options.from, options.to)
                                                           / variance});
    figures.push_back({"lock_corner_mhz", locking_corner(options.fref, options.slope) / 1e6});

    // Phase noise at 1 MHz, read on the power law through its neighbours
    const auto at_offset = [&](const std::vector<std::pair<double, double>>& psd, double offset) {
        for (std::size_t i = 0; i + 1 < psd.size(); ++i)
            if (psd[i].first <= offset && offset <= psd[i + 1].first) {
                const double exponent = std::log(psd[i + 1].second / psd[i].second)
                                        / std::log(psd[i + 1].first / psd[i].first);
                return psd[i].second * std::pow(offset / psd[i].first, exponent);
            }
        throw MeasureError("the spectrum does not reach " + text_of(offset) + " Hz");
    };
    std::vector<std::pair<double, double>> free_total;
    for (std::size_t i = 0; i < offsets.size(); ++i)
        free_total.push_back({offsets[i], total[i]});
    figures.push_back({"pn_1mhz_free_dbc", 10 * std::log10(at_offset(free_total, 1e6) / 2)});
    figures.push_back({"pn_1mhz_locked_dbc", 10 * std::log10(at_offset(locked(total), 1e6) / 2)});

    // Phase noise by source, free and locked, in dBc/Hz
    if (!options.csv.empty()) {
        std::ofstream out(options.csv);
        if (!out)
            throw MeasureError("cannot write " + options.csv);
        out << "offset_hz";
        for (const auto& [source, spectrum] : free)
            out << "," << source << "_free";
        out << ",total_free";
        for (const auto& [source, spectrum] : free)
            out << "," << source << "_locked";
        out << ",total_locked\n";
        char text[32];
        for (std::size_t i = 0; i < offsets.size(); ++i) {
            std::snprintf(text, sizeof text, "%.6g", offsets[i]);
            out << text;
            const double gain = locked_gain(offsets[i], options.fref, options.slope);
            for (double scale : {1.0, gain}) {
                for (const auto& [source, spectrum] : free) {
                    std::snprintf(text, sizeof text, "%.3f", 10 * std::log10(spectrum[i] * scale / 2));
                    out << "," << text;
                }
                std::snprintf(text, sizeof text, "%.3f", 10 * std::log10(total[i] * scale / 2));
                out << "," << text;
            }
            out << "\n";
        }
    }
    return figures;
}

Figures measure_jitter(const std::string& path, const NoiseOptions& options)
{
    if (!(options.carrier > 0))
        throw MeasureError("--carrier is required");
    const double variance = integrate_psd(read_phase_noise(path), options.from, options.to);
    return {{"rj_rad", std::sqrt(variance)}, {"rj_ps", std::sqrt(variance) / (2 * pi * options.carrier) * 1e12}};
}
