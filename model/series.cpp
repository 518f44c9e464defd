// Step response series
#include "series.hpp"

#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

const std::size_t cycles_needed = 10;

double number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw ModelError(where + ": expected a number, got '" + text + "'");
    return value;
}

}  // namespace

std::string format_series(const StepSeries& series)
{
    std::ostringstream out;
    out.precision(12);
    out << "# cycle, tank crossing after the reference edge (s), pump net charge (C)\n";
    out << "step = " << series.kind << " " << series.size << "\n";
    out << "fref = " << series.fref << "\n";
    out << "base = " << series.base << "\n";
    for (std::size_t k = 0; k < series.crossing.size(); ++k)
        out << k << " " << series.crossing[k] << " " << series.charge[k] << "\n";
    return out.str();
}

StepSeries parse_series(const std::string& text, const std::string& source)
{
    StepSeries series;
    bool have_step = false;
    bool have_fref = false;
    bool have_base = false;
    std::istringstream lines(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(lines, line)) {
        ++number_of_line;
        const std::string where = source + ":" + std::to_string(number_of_line);
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> word;
        for (std::string w; words >> w;)
            word.push_back(w);
        if (word.empty())
            continue;

        // Header lines
        if (word.size() >= 3 && word[1] == "=") {
            if (word[0] == "step" && word.size() == 4 && (word[2] == "phase" || word[2] == "freq")) {
                series.kind = word[2];
                series.size = number(word[3], where);
                have_step = true;
            } else if (word[0] == "fref" && word.size() == 3) {
                series.fref = number(word[2], where);
                have_fref = series.fref > 0;
            } else if (word[0] == "base" && word.size() == 3) {
                series.base = number(word[2], where);
                have_base = true;
            } else {
                throw ModelError(where + ": unknown line");
            }
            continue;
        }

        // Cycle lines, in order from 0
        if (word.size() != 3)
            throw ModelError(where + ": expected 'cycle crossing charge'");
        if (number(word[0], where) != static_cast<double>(series.crossing.size()))
            throw ModelError(where + ": cycle out of order");
        series.crossing.push_back(number(word[1], where));
        series.charge.push_back(number(word[2], where));
    }
    if (!have_step || !have_fref || !have_base)
        throw ModelError(source + ": needs step, fref and base lines");
    if (series.size == 0)
        throw ModelError(source + ": the step is zero");
    if (series.crossing.size() < cycles_needed)
        throw ModelError(source + ": needs " + std::to_string(cycles_needed) + " cycles, has " +
                         std::to_string(series.crossing.size()));
    return series;
}

StepSeries read_series(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read series file '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_series(text.str(), path);
}

double step_time(const StepSeries& series)
{
    if (series.kind == "phase")
        return std::fabs(series.size);
    return std::fabs(series.size) / (series.fref * series.fref);
}

Comparison compare_series(const StepSeries& model, const StepSeries& transistors, double icp)
{
    if (model.kind != transistors.kind ||
        std::fabs(model.size - transistors.size) > 1e-6 * std::fabs(model.size) ||
        std::fabs(model.fref - transistors.fref) > 1e-6 * model.fref)
        throw ModelError("the two series are not the same step");

    const double step = step_time(model);
    Comparison result{0, 0};
    for (std::size_t k = 0; k < cycles_needed; ++k) {
        const double crossing = (model.crossing[k] - model.base) -
                                (transistors.crossing[k] - transistors.base);
        result.crossing_pct = std::max(result.crossing_pct, 100 * std::fabs(crossing) / step);
        const double charge = model.charge[k] - transistors.charge[k];
        result.charge_pct = std::max(result.charge_pct, 100 * std::fabs(charge) / (icp * step));
    }
    return result;
}
