// Waveform measurement command
#include "figures.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>

namespace {

const char* usage =
    "usage: measure freq|count|phase|tie|hilo|iq|shift|slip|divide|isf --level V [--vec K] [--minus M] [--from T] [--to T]\n"
    "           [--ref R] [--ref-level V] [--shift T] [--last N] [--each] [--ratio N] [--either] [--runt-pct P]\n"
    "           [--second K] [--gated]\n"
    "           [--base FILE | --anchor T,T --period T] [--kicks T,T,..] [--charges Q,Q,..] [--read T] [--fit N] [--order N] FILE\n"
    "       measure amp --ref R --ref-level V --after T --span T [--vec K] [--minus M] [--from T] [--to T] [--each] FILE\n"
    "       measure pnoise --carrier F --fref F --slope S [--from F] [--to F] [--csv OUT] FILE\n"
    "       measure jitter --carrier F [--from F] [--to F] FILE";

struct Options {
    std::string command;
    std::string file;
    std::string base;
    std::vector<double> anchor;
    double period = 0;
    double shift = 0;
    double level = std::nan("");
    double reference_level = std::nan("");
    int vec = 0;
    int minus = -1;
    int ref = -1;
    int last = 0;
    bool each = false;
    int ratio = 0;
    int second = -1;
    bool gated = false;
    bool either = false;
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    double runt_pct = 45;
    double after = std::nan("");
    double span = std::nan("");
    std::vector<double> kicks;
    std::vector<double> charges;
    double read = 0;
    int fit = 0;
    int order = 3;
};

const std::set<std::string> common_options = {"--level", "--vec", "--minus", "--from", "--to"};

const std::map<std::string, std::set<std::string>> command_options = {
    {"freq", {}},
    {"count", {"--ref", "--ref-level", "--shift", "--each"}},
    {"phase", {"--ref", "--ref-level", "--last", "--each"}},
    {"tie", {"--ratio", "--ref", "--ref-level"}},
    {"hilo", {"--runt-pct", "--second", "--gated"}},
    {"iq", {"--ref", "--ref-level"}},
    {"shift", {"--base", "--anchor", "--period"}},
    {"slip", {"--ref", "--ref-level", "--ratio"}},
    {"divide", {"--ref", "--ref-level", "--ratio", "--either"}},
    {"amp", {"--ref", "--ref-level", "--after", "--span", "--each"}},
    {"isf", {"--base", "--kicks", "--charges", "--read", "--fit", "--order"}},
};

double parse_real(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(option + " needs a number, got '" + text + "'");
    return value;
}

int parse_count(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno != 0 || value < 0 || value > 1000000000)
        throw MeasureError(option + " needs a whole number, got '" + text + "'");
    return static_cast<int>(value);
}

std::vector<double> parse_list(const std::string& option, const std::string& text)
{
    std::vector<double> values;
    std::size_t start = 0;
    while (start <= text.size()) {
        const std::size_t comma = text.find(',', start);
        const std::size_t end = comma == std::string::npos ? text.size() : comma;
        values.push_back(parse_real(option, text.substr(start, end - start)));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return values;
}

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw MeasureError(usage);

    Options options;
    options.command = argv[1];
    const auto own = command_options.find(options.command);
    if (own == command_options.end())
        throw MeasureError("unknown command '" + options.command + "'\n" + usage);

    // Read options and the file name
    std::set<std::string> seen;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (!options.file.empty())
                throw MeasureError("more than one file given: " + options.file + ", " + word);
            options.file = word;
            continue;
        }
        // amp reads no crossing of the measured vector
        if (options.command == "amp" && word == "--level")
            throw MeasureError("option --level does not apply to amp, give --ref-level for the reference");
        if (!common_options.count(word) && !own->second.count(word))
            throw MeasureError("option " + word + " does not apply to " + options.command);
        if (!seen.insert(word).second)
            throw MeasureError("option " + word + " given twice");
        if (word == "--each") {
            options.each = true;
            continue;
        }
        if (word == "--gated") {
            options.gated = true;
            continue;
        }
        if (word == "--either") {
            options.either = true;
            continue;
        }
        if (i + 1 >= argc)
            throw MeasureError(word + " needs a value");
        const std::string text = argv[++i];

        if (word == "--level")
            options.level = parse_real(word, text);
        else if (word == "--ref-level")
            options.reference_level = parse_real(word, text);
        else if (word == "--vec")
            options.vec = parse_count(word, text);
        else if (word == "--minus")
            options.minus = parse_count(word, text);
        else if (word == "--ref")
            options.ref = parse_count(word, text);
        else if (word == "--last")
            options.last = parse_count(word, text);
        else if (word == "--ratio")
            options.ratio = parse_count(word, text);
        else if (word == "--second")
            options.second = parse_count(word, text);
        else if (word == "--from")
            options.from = parse_real(word, text);
        else if (word == "--to")
            options.to = parse_real(word, text);
        else if (word == "--runt-pct")
            options.runt_pct = parse_real(word, text);
        else if (word == "--base")
            options.base = text;
        else if (word == "--anchor")
            options.anchor = parse_list(word, text);
        else if (word == "--period")
            options.period = parse_real(word, text);
        else if (word == "--shift")
            options.shift = parse_real(word, text);
        else if (word == "--after")
            options.after = parse_real(word, text);
        else if (word == "--span")
            options.span = parse_real(word, text);
        else if (word == "--kicks")
            options.kicks = parse_list(word, text);
        else if (word == "--charges")
            options.charges = parse_list(word, text);
        else if (word == "--read")
            options.read = parse_real(word, text);
        else if (word == "--fit")
            options.fit = parse_count(word, text);
        else if (word == "--order")
            options.order = parse_count(word, text);
    }

    // Check what the command needs
    if (options.file.empty())
        throw MeasureError("no file given\n" + std::string(usage));
    if (!seen.count("--level") && options.command != "amp")
        throw MeasureError("--level is required");
    if (options.command == "amp" && !seen.count("--ref-level"))
        throw MeasureError("amp needs --ref-level");
    if (options.command == "amp" && (!seen.count("--after") || !seen.count("--span")))
        throw MeasureError("amp needs --after and --span");
    if ((options.command == "count" || options.command == "phase" || options.command == "tie"
         || options.command == "slip" || options.command == "divide" || options.command == "iq"
         || options.command == "amp") && options.ref < 0)
        throw MeasureError(options.command + " needs --ref");
    if (options.command == "isf" && options.base.empty())
        throw MeasureError("isf needs --base");
    if (options.command == "shift" && options.base.empty() == options.anchor.empty())
        throw MeasureError("shift needs --base or --anchor, and not both");
    if (!options.anchor.empty() && (options.anchor.size() != 2 || !(options.anchor[0] < options.anchor[1])))
        throw MeasureError("--anchor needs two times, the earlier first");
    if (options.anchor.empty() != !seen.count("--period"))
        throw MeasureError("--anchor and --period go together");
    if (!options.anchor.empty() && !(options.period > 0))
        throw MeasureError("--period needs a positive time");
    if (options.command == "isf" && (options.kicks.empty() || options.charges.empty() || !(options.read > 0)))
        throw MeasureError("isf needs --kicks, --charges and --read");
    if (options.command == "tie" && options.ratio < 1)
        throw MeasureError("tie needs --ratio of at least 1");
    if (options.command == "slip" && options.ratio < 1)
        throw MeasureError("slip needs --ratio of at least 1");
    if (options.command == "divide" && options.ratio < 1)
        throw MeasureError("divide needs --ratio of at least 1");
    if (!seen.count("--ref-level"))
        options.reference_level = options.level;
    return options;
}

Figures run(const Options& options)
{
    const Table table = read_table(options.file);
    const Window window{options.from, options.to};
    const Trace trace = select_trace(table, options.vec, options.minus);
    if (options.command == "amp") {
        const auto reference = find_edges(select_trace(table, options.ref, -1), options.reference_level, window).rising;
        return measure_amp(reference, trace, options.after, options.span, options.each);
    }
    const Edges edges = find_edges(trace, options.level, window);
    std::vector<double> reference;
    if (options.ref >= 0)
        reference = find_edges(select_trace(table, options.ref, -1), options.reference_level, window).rising;

    if (options.command == "freq")
        return measure_freq(edges.rising);
    if (options.command == "count")
        return measure_count(reference, edges.rising, options.shift,
                             trace.time.empty() ? options.to : std::min(options.to, trace.time.back()), options.each);
    if (options.command == "phase")
        return measure_phase(reference, edges.rising, options.last, options.each);
    if (options.command == "shift" && !options.anchor.empty()) {
        // The lattice through the same trace's edges in the anchor window, at the given period
        const Edges anchor = find_edges(select_trace(table, options.vec, options.minus), options.level,
                                        Window{options.anchor[0], options.anchor[1]});
        if (edges.rising.empty())
            throw MeasureError("too few edges for shift: no rising edge in the window");
        return measure_shift(edges.rising, anchored_lattice(anchor.rising, options.period, edges.rising.front(),
                                                            edges.rising.back()));
    }
    if (options.command == "shift") {
        // The base run's edges are taken over its whole length, so a shifted edge always has a partner
        const Window whole{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
        const Table base = read_table(options.base);
        return measure_shift(edges.rising, find_edges(select_trace(base, options.vec, options.minus), options.level, whole).rising);
    }
    if (options.command == "slip")
        return measure_slip(reference, edges.rising, options.ratio);
    if (options.command == "divide") {
        // Keep the window inside the data, whose ends serve for a missing bound
        const double from = std::max(options.from, trace.time.front());
        const double to = std::min(options.to, trace.time.back());
        return measure_divide(reference, edges.rising, options.either ? edges.falling : std::vector<double>{},
                              options.ratio, from, to);
    }
    if (options.command == "isf") {
        const Window whole{-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
        const Table base = read_table(options.base);
        const Edges kicked = find_edges(select_trace(table, options.vec, options.minus), options.level, whole);
        return measure_isf(kicked.rising, find_edges(select_trace(base, options.vec, options.minus), options.level, whole).rising,
                           options.kicks, options.charges, options.read, options.fit ? options.fit : options.kicks.size(),
                           options.order);
    }
    if (options.command == "tie")
        return measure_tie(reference, edges.rising, options.ratio);
    if (options.command == "iq")
        return measure_iq(reference, edges.rising);

    // Measure the second clock alike
    std::vector<Edges> clocks = {edges};
    if (options.second >= 0)
        clocks.push_back(find_edges(select_trace(table, options.second, -1), options.level, window));
    return measure_hilo(clocks, options.runt_pct, options.gated);
}

}

// Options of the spectrum commands, which read no waveform
Figures run_spectrum(int argc, char** argv)
{
    const std::string command = argv[1];
    NoiseOptions options;
    std::string file;
    std::set<std::string> seen;
    const std::set<std::string> allowed = command == "pnoise"
        ? std::set<std::string>{"--carrier", "--fref", "--slope", "--from", "--to", "--csv"}
        : std::set<std::string>{"--carrier", "--from", "--to"};
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (!file.empty())
                throw MeasureError("more than one file given: " + file + ", " + word);
            file = word;
            continue;
        }
        if (!allowed.count(word))
            throw MeasureError("option " + word + " does not apply to " + command);
        if (!seen.insert(word).second)
            throw MeasureError("option " + word + " given twice");
        if (i + 1 >= argc)
            throw MeasureError(word + " needs a value");
        const std::string text = argv[++i];
        if (word == "--csv")
            options.csv = text;
        else if (word == "--carrier")
            options.carrier = parse_real(word, text);
        else if (word == "--fref")
            options.fref = parse_real(word, text);
        else if (word == "--slope")
            options.slope = parse_real(word, text);
        else if (word == "--from")
            options.from = parse_real(word, text);
        else if (word == "--to")
            options.to = parse_real(word, text);
    }
    if (file.empty())
        throw MeasureError("no file given\n" + std::string(usage));
    return command == "pnoise" ? measure_phase_noise(file, options) : measure_jitter(file, options);
}

int main(int argc, char** argv)
{
    try {
        const bool spectrum = argc > 1 && (std::string(argv[1]) == "pnoise" || std::string(argv[1]) == "jitter");
        for (const auto& [name, value] : spectrum ? run_spectrum(argc, argv) : run(parse(argc, argv)))
            std::printf("%s = %.9g\n", name.c_str(), value);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 1;
    }
}
