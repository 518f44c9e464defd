// Model parameter file
#include "params.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace {

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Table {
public:
    Table(std::map<std::string, double> values, std::string source)
        : values_(std::move(values)), source_(std::move(source))
    {
    }

    double get(const std::string& name)
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw ModelError(source_ + ": missing key '" + name + "'");
        return found->second;
    }

    double positive(const std::string& name)
    {
        const double value = get(name);
        if (!(value > 0))
            throw ModelError(source_ + ": '" + name + "' must be positive");
        return value;
    }

private:
    std::map<std::string, double> values_;
    std::string source_;
};

}  // namespace

std::map<std::string, double> parse_values(const std::string& text, const std::string& source)
{
    std::map<std::string, double> values;
    std::istringstream lines(text);
    std::string line;
    int number = 0;

    // Read name = value lines
    while (std::getline(lines, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number);
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            throw ModelError(where + ": expected 'name = value'");
        const std::string name = trim(line.substr(0, equals));
        const std::string text_value = trim(line.substr(equals + 1));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw ModelError(where + ": bad name '" + name + "'");
        char* end = nullptr;
        const double value = std::strtod(text_value.c_str(), &end);
        if (text_value.empty() || *end != '\0' || !std::isfinite(value))
            throw ModelError(where + ": '" + name + "' needs a number, got '" + text_value + "'");
        if (values.count(name))
            throw ModelError(where + ": '" + name + "' given twice");
        values[name] = value;
    }
    return values;
}

namespace {

void parse_oscillator(Table& table, Parameters& p, const std::string& source)
{
    p.fref = table.positive("fref");
    for (int b = 0; b < 2; ++b) {
        const std::string suffix = "_" + std::to_string(b);
        p.band[b].f0 = table.positive("f0" + suffix);
        p.band[b].v0 = table.get("v0" + suffix);
        p.band[b].k1 = table.get("k1" + suffix);
        p.band[b].k2 = table.get("k2" + suffix);
    }
    p.vmin = table.get("vmin");
    p.vmax = table.get("vmax");
    if (!(p.vmax > p.vmin))
        throw ModelError(source + ": vmax must lie above vmin");
    for (int b = 0; b < 2; ++b)
        for (double v : {p.vmin, p.vmax})
            if (!(p.band[b].frequency(v) > 0))
                throw ModelError(source + ": band " + std::to_string(b) +
                                 " fit is not positive inside vmin to vmax");
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& source)
{
    Table table(parse_values(text, source), source);
    Parameters p;

    // Reference and oscillator
    parse_oscillator(table, p, source);

    // Pump and filter
    p.icp = table.positive("icp");
    p.qoff = table.get("qoff");
    p.trim_lsb = table.get("trim_lsb");
    p.r = table.positive("r");
    p.c1 = table.positive("c1");
    p.c2 = table.positive("c2");

    // Delays
    p.t_fb = table.get("t_fb");
    p.t_ref = table.get("t_ref");
    p.t_pulse = table.get("t_pulse");
    p.t_smp = table.get("t_smp");
    p.pfd_reset = table.positive("pfd_reset");
    p.lock_window = table.positive("lock_window");

    // Phase response curve
    const double count = table.get("prc_n");
    if (count < 2 || count > 10000 || count != std::floor(count))
        throw ModelError(source + ": prc_n must be a whole number from 2 to 10000");
    const double period = 1 / (32 * p.fref);
    const double table_period = table.positive("prc_period");
    if (table_period < 0.95 * period || table_period > 1.05 * period)
        throw ModelError(source + ": prc_period lies more than 5 % from 1/(32 fref)");
    for (int k = 0; k < static_cast<int>(count); ++k) {
        const std::string index = std::to_string(k);
        const PrcPoint point{table.get("prc_t_" + index), table.get("prc_dphi_" + index)};
        if (point.time < 0 || point.time >= table_period)
            throw ModelError(source + ": prc_t_" + index + " lies outside prc_period");
        if (!p.prc.empty() && !(point.time > p.prc.back().time))
            throw ModelError(source + ": prc_t_" + index + " does not increase");
        p.prc.push_back(point);
    }

    // Scale the table from the tank's period where it was taken onto 1/(32 f_ref)
    for (PrcPoint& point : p.prc)
        point.time *= period / table_period;
    return p;
}

std::string read_text_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read file '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot read parameter file '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str(), path);
}

Parameters read_oscillator(const std::string& path)
{
    const std::string source = path;
    Table table(parse_values(read_text_file(path), source), source);
    Parameters p;
    parse_oscillator(table, p, source);

    // Fill the pump, filter, delays and phase response, which stay idle up to the band count
    const double period = 1 / (32 * p.fref);
    p.icp = 1e-4;
    p.r = 1e4;
    p.c1 = 1e-10;
    p.c2 = 1e-12;
    p.pfd_reset = 2e-10;
    p.lock_window = 5e-11;
    p.prc = {{0.0, 0.0}, {0.5 * period, 0.0}};
    return p;
}

std::string format_parameters(const Parameters& p)
{
    std::ostringstream out;
    out.precision(12);
    out << "fref = " << p.fref << "\n";
    for (int b = 0; b < 2; ++b)
        out << "f0_" << b << " = " << p.band[b].f0 << "\nv0_" << b << " = " << p.band[b].v0
            << "\nk1_" << b << " = " << p.band[b].k1 << "\nk2_" << b << " = " << p.band[b].k2
            << "\n";
    out << "vmin = " << p.vmin << "\nvmax = " << p.vmax << "\nicp = " << p.icp
        << "\nqoff = " << p.qoff << "\ntrim_lsb = " << p.trim_lsb << "\nr = " << p.r
        << "\nc1 = " << p.c1 << "\nc2 = " << p.c2 << "\nt_fb = " << p.t_fb
        << "\nt_ref = " << p.t_ref << "\nt_pulse = " << p.t_pulse << "\nt_smp = " << p.t_smp
        << "\npfd_reset = " << p.pfd_reset << "\nlock_window = " << p.lock_window
        << "\nprc_period = " << 1 / (32 * p.fref) << "\nprc_n = " << p.prc.size() << "\n";
    for (std::size_t k = 0; k < p.prc.size(); ++k)
        out << "prc_t_" << k << " = " << p.prc[k].time << "\nprc_dphi_" << k << " = "
            << p.prc[k].dphi << "\n";
    return out.str();
}
