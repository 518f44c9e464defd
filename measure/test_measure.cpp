// Measurement known-answer tests
#include <sys/stat.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double ns = 1e-9;

std::string measure_path;
std::string cases_path;
std::string scratch_path;

// Waveforms

using Signal = std::function<double(double)>;

// Piecewise-linear waveform given by its corners
struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    double operator()(double t) const
    {
        if (t <= time.front())
            return value.front();
        if (t >= time.back())
            return value.back();
        const std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return value[i - 1] + share * (value[i] - value[i - 1]);
    }
};

// Clock swinging 0 to 1.2 V with edges centred on the given times
Pwl clock_pwl(const std::vector<double>& rising, const std::vector<double>& falling, double rise)
{
    std::vector<std::pair<double, double>> corners = {{0, 0}};
    for (double time : rising) {
        corners.push_back({time - rise / 2, 0});
        corners.push_back({time + rise / 2, 1.2});
    }
    for (double time : falling) {
        corners.push_back({time - rise / 2, 1.2});
        corners.push_back({time + rise / 2, 0});
    }
    std::sort(corners.begin(), corners.end());

    Pwl pwl;
    for (const auto& [time, value] : corners) {
        pwl.time.push_back(time);
        pwl.value.push_back(value);
    }
    return pwl;
}

// Clock of regular period and duty cycle
Pwl regular_clock(double start, double period, double duty, int cycles, double rise)
{
    std::vector<double> rising;
    std::vector<double> falling;
    for (int k = 0; k < cycles; ++k) {
        rising.push_back(start + k * period);
        falling.push_back(start + (k + duty) * period);
    }
    return clock_pwl(rising, falling, rise);
}

// Time grid with the corners of every PWL added, as the simulator hits breakpoints
std::vector<double> grid(double end, double step, const std::vector<const Pwl*>& waves)
{
    std::vector<double> times;
    for (double t = 0; t <= end; t += step)
        times.push_back(t);
    for (const Pwl* wave : waves)
        for (double t : wave->time)
            if (t >= 0 && t <= end)
                times.push_back(t);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

// Write in the wrdata layout, one time value pair per vector
std::string write_wave(const std::string& name, const std::vector<double>& times, const std::vector<Signal>& signals)
{
    const std::string path = scratch_path + "/" + name + ".txt";
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::cerr << "cannot write " << path << "\n";
        std::exit(2);
    }
    for (double t : times) {
        for (const Signal& signal : signals)
            std::fprintf(file, " %.14e %.14e", t, signal(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path;
}

// Sine crossing 0.6 V upwards at phase zero, sampled at irregular steps around the given mean
std::string irregular_sine(const std::string& name, double frequency, double cycles, double mean_step)
{
    std::mt19937 random(12345);
    std::vector<double> times;
    const double end = cycles / frequency;
    for (double t = 0; t < end; t += mean_step * (0.5 + random() / 4294967296.0))
        times.push_back(t);
    return write_wave(name, times, {[=](double t) { return 0.6 + 0.4 * std::sin(2 * pi * frequency * t + 0.3); }});
}

// Sine whose rising zero crossings fall exactly on the given times
Signal phase_modulated(const std::vector<double>& edges)
{
    return [edges](double t) {
        const double first_period = edges[1] - edges[0];
        if (t <= edges.front())
            return std::sin(2 * pi * (t - edges.front()) / first_period);
        if (t >= edges.back())
            return std::sin(2 * pi * (t - edges.back()) / first_period);
        const std::size_t i = std::upper_bound(edges.begin(), edges.end(), t) - edges.begin();
        return std::sin(2 * pi * (t - edges[i - 1]) / (edges[i] - edges[i - 1]));
    };
}

// Edge train at 6.4 GHz with a sawtooth repeating every 32 edges
std::vector<double> sawtooth_edges(double sawtooth, double frequency, int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(100 * ps + k / frequency + sawtooth * ((k % 32) / 31.0 - 0.5));
    return edges;
}

std::string sawtooth_wave(const std::string& name, const std::vector<double>& edges, const Pwl* reference)
{
    const double step = (edges[1] - edges[0]) / 200;
    const double end = edges.back() + 50 * ps;
    std::vector<double> times;
    for (double t = 0; t <= end; t += step)
        times.push_back(t);
    std::vector<Signal> signals = {phase_modulated(edges)};
    if (reference)
        signals.push_back(*reference);
    return write_wave(name, times, signals);
}

// Running the program

struct Result {
    int status = -1;
    std::string output;
    std::map<std::string, double> figures;
};

Result run(const std::string& arguments)
{
    Result result;
    const std::string command = "'" + measure_path + "' " + arguments + " 2>&1";
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    // Pick out the figure lines
    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name;
        std::string equals;
        double value = 0;
        std::string rest;
        if (words >> name >> equals >> value && equals == "=" && !(words >> rest))
            result.figures[name] = value;
    }
    return result;
}

std::string quoted(const std::string& path)
{
    return "'" + path + "'";
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Checks, each giving an empty string when met

std::string expect_near(const Result& result, const std::string& name, double want, double tolerance)
{
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + ": " + result.output;
    const auto found = result.figures.find(name);
    if (found == result.figures.end())
        return name + " missing";
    if (!(std::fabs(found->second - want) <= tolerance))
        return name + " = " + number(found->second) + ", want " + number(want) + " +- " + number(tolerance);
    return "";
}

std::string expect_below(const Result& result, const std::string& name, double limit)
{
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + ": " + result.output;
    const auto found = result.figures.find(name);
    if (found == result.figures.end())
        return name + " missing";
    if (!(found->second < limit))
        return name + " = " + number(found->second) + ", want under " + number(limit);
    return "";
}

std::string expect_failure(const Result& result, const std::string& message)
{
    if (result.status == 0)
        return "exit status 0";
    if (!result.figures.empty())
        return "printed a figure on failure";
    if (result.output.find(message) == std::string::npos)
        return "message lacks '" + message + "': " + result.output;
    return "";
}

std::string expect_absent(const Result& result, const std::string& name)
{
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + ": " + result.output;
    if (result.figures.count(name))
        return name + " printed, want it absent";
    return "";
}

std::string all(std::initializer_list<std::string> checks)
{
    for (const std::string& check : checks)
        if (!check.empty())
            return check;
    return "";
}

// Cases

std::string freq_sine()
{
    const std::string file = irregular_sine("freq_sine", 6.4e9, 200, 156.25 * ps / 50);
    const Result result = run("freq --level 0.6 " + quoted(file));
    return expect_near(result, "freq_hz", 6.4e9, 6.4e9 * 1e-4);
}

std::string freq_half_rate()
{
    const std::string file = irregular_sine("freq_half_rate", 3.2e9, 100, 312.5 * ps / 50);
    const Result result = run("freq --level 0.6 " + quoted(file));
    return expect_near(result, "freq_hz", 3.2e9, 3.2e9 * 1e-4);
}

std::string freq_ripple()
{
    // Ripple slope exceeds the clock's own slope at the level, so only the hysteresis keeps edges single
    const double frequency = 6.4e9;
    std::vector<double> times;
    for (double t = 0; t <= 20 / frequency; t += 1 / frequency / 3200)
        times.push_back(t);
    const std::string file = write_wave("freq_ripple", times, {[=](double t) {
        return 0.6 - 0.4 * std::cos(2 * pi * frequency * t) + 0.02 * std::sin(2 * pi * 500e9 * t);
    }});
    const Result result = run("freq --level 0.6 " + quoted(file));
    return all({expect_near(result, "cycles", 19, 0), expect_near(result, "freq_hz", frequency, frequency * 1e-3)});
}

std::string freq_differential()
{
    const double frequency = 6.4e9;
    std::vector<double> times;
    for (double t = 0; t <= 40 / frequency; t += 1 / frequency / 50)
        times.push_back(t);
    const auto wave = [=](double sign) {
        return [=](double t) { return 0.9 + sign * 0.2 * std::sin(2 * pi * frequency * t + 1); };
    };
    const std::string file = write_wave("freq_differential", times, {wave(1), wave(-1)});
    const Result result = run("freq --level 0 --vec 0 --minus 1 " + quoted(file));
    return expect_near(result, "freq_hz", frequency, frequency * 1e-4);
}

std::string freq_window()
{
    // Run 20 cycles at 6.4 GHz, then 20 at 3.2 GHz
    std::vector<double> rising;
    std::vector<double> falling;
    double time = 100 * ps;
    for (int k = 0; k < 40; ++k) {
        const double period = k < 20 ? 156.25 * ps : 312.5 * ps;
        rising.push_back(time);
        falling.push_back(time + period / 2);
        time += period;
    }
    const Pwl clock = clock_pwl(rising, falling, 10 * ps);
    const std::string file = write_wave("freq_window", grid(time, 5 * ps, {&clock}), {clock});
    const std::string split = number(rising[20] - 1 * ps);
    const Result early = run("freq --level 0.6 --to " + split + " " + quoted(file));
    const Result late = run("freq --level 0.6 --from " + split + " " + quoted(file));
    return all({expect_near(early, "freq_hz", 6.4e9, 6.4e9 * 1e-6), expect_near(early, "cycles", 19, 0),
                expect_near(late, "freq_hz", 3.2e9, 3.2e9 * 1e-6), expect_near(late, "cycles", 19, 0)});
}

// Reference at 200 MHz with ten whole periods, and a 6.4 GHz train 37 ps behind it
std::string count_wave(const std::string& name, int missing)
{
    const Pwl reference = regular_clock(1 * ns, 5 * ns, 0.5, 11, 50 * ps);
    std::vector<double> rising;
    std::vector<double> falling;
    for (int k = 0; k < 11 * 32; ++k) {
        if (k == missing)
            continue;
        rising.push_back(1 * ns + 37 * ps + k * 156.25 * ps);
        falling.push_back(1 * ns + 37 * ps + (k + 0.5) * 156.25 * ps);
    }
    const Pwl clock = clock_pwl(rising, falling, 20 * ps);
    return write_wave(name, grid(57 * ns, 10 * ps, {&reference, &clock}), {reference, clock});
}

std::string count_exact()
{
    const Result result = run("count --level 0.6 --ref 0 --vec 1 " + quoted(count_wave("count_exact", -1)));
    return all({expect_near(result, "count_min", 32, 0), expect_near(result, "count_max", 32, 0),
                expect_near(result, "ref_cycles", 10, 0)});
}

std::string count_missing_edge()
{
    const Result result = run("count --level 0.6 --ref 0 --vec 1 " + quoted(count_wave("count_missing_edge", 100)));
    return all({expect_near(result, "count_min", 31, 0), expect_near(result, "count_max", 32, 0)});
}

// Reference at 200 MHz, from its second edge on 20 ps late, and a 6.4 GHz train 8 ps behind the
// unshifted edges, with one crossing left out where asked
std::string stepped_count_wave(const std::string& name, int missing)
{
    std::vector<double> reference_rising;
    std::vector<double> reference_falling;
    for (int k = 0; k < 11; ++k) {
        const double edge = 1 * ns + k * 5 * ns + (k > 0 ? 20 * ps : 0);
        reference_rising.push_back(edge);
        reference_falling.push_back(edge + 2.5 * ns);
    }
    const Pwl reference = clock_pwl(reference_rising, reference_falling, 50 * ps);
    std::vector<double> rising;
    std::vector<double> falling;
    for (int k = 0; k < 11 * 32; ++k) {
        if (k == missing)
            continue;
        rising.push_back(1 * ns + 8 * ps + k * 156.25 * ps);
        falling.push_back(1 * ns + 8 * ps + (k + 0.5) * 156.25 * ps);
    }
    const Pwl clock = clock_pwl(rising, falling, 20 * ps);
    return write_wave(name, grid(56.5 * ns, 4 * ps, {&reference, &clock}), {reference, clock});
}

// Boundaries at the reference edges put the crossing 8 ps after the first edge in its period and the
// next one's before the late edge: 33. Half a period before the crossings every period holds 32.
std::string count_stepped_reference()
{
    const std::string file = stepped_count_wave("count_stepped_reference", -1);
    const Result edges = run("count --level 0.6 --ref 0 --vec 1 --each " + quoted(file));
    const Result shifted = run("count --level 0.6 --ref 0 --vec 1 --each --shift -70.125e-12 " + quoted(file));
    return all({expect_near(edges, "count_0", 33, 0), expect_near(edges, "count_1", 32, 0),
                expect_near(shifted, "count_min", 32, 0), expect_near(shifted, "count_max", 32, 0),
                expect_near(shifted, "count_0", 32, 0), expect_near(shifted, "count_9", 32, 0),
                expect_near(shifted, "ref_cycles", 10, 0)});
}

// The crossing left out lies 12 ps before the fourth reference edge: with boundaries 70 ps before the
// edges it belongs to period 3, and with the shift's sign swapped to period 2
std::string count_shift_sign()
{
    const std::string file = stepped_count_wave("count_shift_sign", 96);
    const Result before = run("count --level 0.6 --ref 0 --vec 1 --each --shift -70e-12 " + quoted(file));
    const Result after = run("count --level 0.6 --ref 0 --vec 1 --each --shift 70e-12 " + quoted(file));
    return all({expect_near(before, "count_2", 32, 0), expect_near(before, "count_3", 31, 0),
                expect_near(after, "count_2", 31, 0), expect_near(after, "count_3", 32, 0)});
}

// Reference at 200 MHz and a feedback train offset by the given delays, one per cycle
std::string phase_wave(const std::string& name, const std::vector<double>& delays)
{
    const Pwl reference = regular_clock(1 * ns, 5 * ns, 0.5, static_cast<int>(delays.size()), 50 * ps);
    std::vector<double> rising;
    std::vector<double> falling;
    for (std::size_t k = 0; k < delays.size(); ++k) {
        rising.push_back(1 * ns + k * 5 * ns + delays[k]);
        falling.push_back(3.5 * ns + k * 5 * ns + delays[k]);
    }
    const Pwl feedback = clock_pwl(rising, falling, 50 * ps);
    const double end = 1 * ns + delays.size() * 5 * ns;
    return write_wave(name, grid(end, 20 * ps, {&reference, &feedback}), {reference, feedback});
}

std::string phase_delay()
{
    const std::string file = phase_wave("phase_delay", std::vector<double>(10, 37 * ps));
    const Result result = run("phase --level 0.6 --ref 0 --vec 1 " + quoted(file));
    return all({expect_near(result, "phase_mean_s", 37 * ps, 0.01 * ps),
                expect_near(result, "phase_spread_s", 0, 0.01 * ps), expect_near(result, "ref_cycles", 10, 0)});
}

std::string phase_swapped()
{
    const std::string file = phase_wave("phase_swapped", std::vector<double>(10, 37 * ps));
    const Result result = run("phase --level 0.6 --ref 1 --vec 0 " + quoted(file));
    return all({expect_near(result, "phase_mean_s", 5 * ns - 37 * ps, 0.01 * ps),
                expect_near(result, "ref_cycles", 9, 0)});
}

std::string phase_early()
{
    const std::string file = phase_wave("phase_early", std::vector<double>(10, -37 * ps));
    const Result result = run("phase --level 0.6 --ref 0 --vec 1 " + quoted(file));
    return expect_near(result, "phase_mean_s", 5 * ns - 37 * ps, 0.01 * ps);
}

std::string phase_worst(const std::string& name, double first, double second)
{
    std::vector<double> delays;
    for (int k = 0; k < 10; ++k)
        delays.push_back(k % 2 ? second : first);
    const Result result = run("phase --level 0.6 --ref 0 --vec 1 " + quoted(phase_wave(name, delays)));
    return all({expect_near(result, "phase_min_s", 30 * ps, 0.01 * ps),
                expect_near(result, "phase_max_s", 44 * ps, 0.01 * ps),
                expect_near(result, "phase_spread_s", 14 * ps, 0.01 * ps),
                expect_near(result, "phase_mean_s", 37 * ps, 0.01 * ps)});
}

std::string phase_each()
{
    const std::vector<double> delays = {30 * ps, 44 * ps, 37 * ps};
    const Result result = run("phase --level 0.6 --ref 0 --vec 1 --each " + quoted(phase_wave("phase_each", delays)));
    return all({expect_near(result, "delay_0_s", 30 * ps, 0.01 * ps), expect_near(result, "delay_1_s", 44 * ps, 0.01 * ps),
                expect_near(result, "delay_2_s", 37 * ps, 0.01 * ps), expect_near(result, "edge_1_s", 6 * ns, 1 * ps)});
}

std::string phase_last()
{
    std::vector<double> delays;
    for (int k = 0; k < 10; ++k)
        delays.push_back((30 + k) * ps);
    const Result result = run("phase --level 0.6 --ref 0 --vec 1 --last 3 " + quoted(phase_wave("phase_last", delays)));
    return all({expect_near(result, "phase_mean_s", 38 * ps, 0.01 * ps),
                expect_near(result, "phase_min_s", 37 * ps, 0.01 * ps), expect_near(result, "ref_cycles", 3, 0)});
}

// Reference at 200 MHz from 1 ns, and a 6.4 GHz differential sine whose amplitude is low[k % 2] from
// 100 to 400 ps after reference edge k and 0.8 V elsewhere; the data end 200 ps after the sixth edge
std::string amp_wave(const std::string& name, const std::vector<double>& low)
{
    const Pwl reference = regular_clock(1 * ns, 5 * ns, 0.5, 6, 50 * ps);
    const auto envelope = [low](double t) {
        const int k = static_cast<int>(std::floor((t - 1 * ns) / (5 * ns)));
        const double into = t - 1 * ns - k * 5 * ns;
        return k >= 0 && into >= 100 * ps && into <= 400 * ps ? low[k % low.size()] : 0.8;
    };
    const auto side = [envelope](double sign) {
        return [=](double t) { return 0.9 + sign * envelope(t) / 2 * std::sin(2 * pi * 6.4e9 * t + 0.4); };
    };
    return write_wave(name, grid(26.2 * ns, 1 * ps, {&reference}), {reference, side(1), side(-1)});
}

std::string amp_options(double after)
{
    return "amp --ref 0 --ref-level 0.6 --vec 1 --minus 2 --span 200e-12 --after " + number(after) + " ";
}

// Inside the low stretch after each rising edge, and before it; the last edge's late window runs past the data
std::string amp_after_edge()
{
    const std::string file = amp_wave("amp_after_edge", {0.5});
    const Result after = run(amp_options(150 * ps) + "--each " + quoted(file));
    const Result before = run(amp_options(-300 * ps) + quoted(file));
    return all({expect_near(after, "amp_min_v", 0.5, 1e-3), expect_near(after, "amp_max_v", 0.5, 1e-3),
                expect_near(after, "amp_0_v", 0.5, 1e-3), expect_near(after, "edge_1_s", 6 * ns, 1 * ps),
                expect_near(after, "ref_cycles", 5, 0), expect_near(before, "amp_min_v", 0.8, 1e-3),
                expect_near(before, "ref_cycles", 6, 0)});
}

std::string amp_worst(const std::string& name, double first, double second)
{
    const Result result = run(amp_options(150 * ps) + "--each " + quoted(amp_wave(name, {first, second})));
    return all({expect_near(result, "amp_min_v", 0.5, 1e-3), expect_near(result, "amp_max_v", 0.7, 1e-3),
                expect_near(result, "amp_0_v", first, 1e-3), expect_near(result, "amp_1_v", second, 1e-3)});
}

// Train against a reference that spans the given number of whole periods
std::string tie_wave(const std::string& name, double sawtooth, double frequency, double start, double period, int periods)
{
    const int count = static_cast<int>((periods + 0.5) * period * frequency);
    const Pwl reference = regular_clock(start, period, 0.5, periods + 1, 50 * ps);
    return sawtooth_wave(name, sawtooth_edges(sawtooth, frequency, count), &reference);
}

Result run_tie(const std::string& file)
{
    return run("tie --level 0 --ratio 32 --ref 1 --ref-level 0.6 " + quoted(file));
}

std::string tie_sawtooth(const std::string& name, double sawtooth)
{
    const Result result = run_tie(tie_wave(name, sawtooth, 6.4e9, 137 * ps, 5 * ns, 16));
    return all({expect_near(result, "dj_pp_s", sawtooth, 0.01 * sawtooth),
                expect_near(result, "tie_pp_s", sawtooth, 0.01 * sawtooth), expect_near(result, "edges", 512, 0),
                expect_near(result, "ref_cycles", 16, 0)});
}

std::string tie_clean()
{
    // Lock to a reference 100 ppm off nominal, which the grid follows
    const Result result = run_tie(tie_wave("tie_clean", 0, 6.4e9 * 1.0001, 137 * ps, 5 * ns / 1.0001, 16));
    return all({expect_below(result, "dj_pp_s", 0.01 * ps), expect_near(result, "ref_cycles", 16, 0)});
}

std::string tie_offset()
{
    const Result result = run_tie(tie_wave("tie_offset", 0, 6.4e9, 63 * ps, 5 * ns, 10));
    return all({expect_below(result, "dj_pp_s", 0.01 * ps), expect_below(result, "tie_pp_s", 0.01 * ps)});
}

std::string tie_reference()
{
    // Place the first reference edge just before edge 10, so ten edges go and 15 periods stay
    const std::vector<double> edges = sawtooth_edges(3 * ps, 6.4e9, 16 * 32 + 8);
    const Pwl reference = regular_clock(edges[10] - 10 * ps, 5 * ns, 0.5, 20, 50 * ps);
    const Result result = run_tie(sawtooth_wave("tie_reference", edges, &reference));
    return all({expect_near(result, "dj_pp_s", 3 * ps, 0.01 * 3 * ps), expect_near(result, "edges", 480, 0),
                expect_near(result, "ref_cycles", 15, 0)});
}

std::string tie_off_rate(const std::string& name, double cycles)
{
    // Read the ramp of 31 grid slots, each off by the tank period less a slot
    const double period = 5 * ns;
    const double ramp = 31 * std::fabs(period / cycles - period / 32);
    const Result result = run_tie(tie_wave(name, 0, cycles / period, 200 * ps, period, 10));
    return all({expect_near(result, "dj_pp_s", ramp, 0.01 * ramp), expect_near(result, "tie_pp_s", ramp, 0.01 * ramp),
                expect_near(result, "ref_cycles", 10, 0), expect_near(result, "edges", 320, 0)});
}

// Reference at 200 MHz from 1 ns, and a 6.4 GHz clock that starts 37 ps after a given reference edge
std::string tie_train(const std::string& name, int reference_cycles, int start_cycle, int count)
{
    const Pwl reference = regular_clock(1 * ns, 5 * ns, 0.5, reference_cycles, 50 * ps);
    std::vector<double> rising;
    std::vector<double> falling;
    const double first = 1 * ns + start_cycle * 5 * ns + 37 * ps;
    for (int k = 0; k < count; ++k) {
        rising.push_back(first + k * 156.25 * ps);
        falling.push_back(first + (k + 0.5) * 156.25 * ps);
    }
    const Pwl clock = clock_pwl(rising, falling, 20 * ps);
    const double end = std::max(reference.time.back(), clock.time.back()) + 1 * ns;
    return write_wave(name, grid(end, 10 * ps, {&reference, &clock}), {reference, clock});
}

std::string tie_late_start()
{
    // Start the clock in the third reference period, so the two before it hold no edge and are skipped
    const std::string file = tie_train("tie_late_start", 8, 2, 180);
    const Result result = run("tie --level 0.6 --ratio 32 --ref 0 --vec 1 " + quoted(file));
    return all({expect_below(result, "dj_pp_s", 0.01 * ps), expect_near(result, "ref_cycles", 5, 0),
                expect_near(result, "edges", 160, 0)});
}

std::string hilo_wave(const std::string& name, double duty, int runt_cycle, double runt_duty)
{
    std::vector<double> rising;
    std::vector<double> falling;
    const double period = 312.5 * ps;
    for (int k = 0; k < 40; ++k) {
        rising.push_back(50 * ps + k * period);
        falling.push_back(50 * ps + (k + (k == runt_cycle ? runt_duty : duty)) * period);
    }
    const Pwl clock = clock_pwl(rising, falling, 10 * ps);
    return write_wave(name, grid(41 * period, 2 * ps, {&clock}), {clock});
}

std::string hilo_duty(const std::string& name, double duty)
{
    const Result result = run("hilo --level 0.6 " + quoted(hilo_wave(name, duty, -1, 0)));
    return all({expect_near(result, "hilo_min_pct", 48, 0.01), expect_near(result, "high_min_pct", 100 * duty, 0.01),
                expect_near(result, "low_min_pct", 100 - 100 * duty, 0.01), expect_near(result, "runts", 0, 0),
                expect_near(result, "pulses", 78, 0)});
}

std::string hilo_runt()
{
    const Result result = run("hilo --level 0.6 " + quoted(hilo_wave("hilo_runt", 0.5, 20, 0.2)));
    return all({expect_near(result, "runts", 1, 0), expect_near(result, "high_min_pct", 20, 0.01)});
}

std::string hilo_runt_limit()
{
    // Raise the runt limit above 48 % so that every high pulse counts
    const Result result = run("hilo --level 0.6 --runt-pct 49 " + quoted(hilo_wave("hilo_runt_limit", 0.48, -1, 0)));
    return expect_near(result, "runts", 39, 0);
}

// I and Q clocks at 3.2 GHz gated in three bursts of six pulses, Q a quarter period after I
struct GatedWave {
    double duty_i = 0.5;
    double duty_q = 0.5;
    std::vector<double> q_errors = {0};
    int runt_i = -1;
    int runt_q = -1;
    double runt_duty = 0.2;
};

std::string gated_wave(const std::string& name, const GatedWave& wave)
{
    const double period = 312.5 * ps;
    std::vector<double> rising_i, falling_i, rising_q, falling_q;
    int pulse = 0;
    for (int burst = 0; burst < 3; ++burst) {
        for (int k = 0; k < 6; ++k, ++pulse) {
            const double start = 100 * ps + (burst * 11 + k) * period;
            const double q_start = start + period / 4 + wave.q_errors[pulse % wave.q_errors.size()];
            rising_i.push_back(start);
            falling_i.push_back(start + (pulse == wave.runt_i ? wave.runt_duty : wave.duty_i) * period);
            rising_q.push_back(q_start);
            falling_q.push_back(q_start + (pulse == wave.runt_q ? wave.runt_duty : wave.duty_q) * period);
        }
    }
    const Pwl in_phase = clock_pwl(rising_i, falling_i, 10 * ps);
    const Pwl quadrature = clock_pwl(rising_q, falling_q, 10 * ps);
    return write_wave(name, grid(34 * period, 2 * ps, {&in_phase, &quadrature}), {in_phase, quadrature});
}

std::string hilo_gated(const std::string& name, double duty)
{
    GatedWave wave;
    wave.duty_i = duty;
    wave.duty_q = duty;
    const Result result = run("hilo --level 0.6 --gated --second 1 " + quoted(gated_wave(name, wave)));
    const double share = 100 * std::min(duty, 1 - duty);
    return all({expect_near(result, "hilo_min_pct", share, 0.01), expect_near(result, "high_min_pct", 100 * duty, 0.01),
                expect_near(result, "low_min_pct", 100 - 100 * duty, 0.01),
                expect_near(result, "runts", duty < 0.45 ? 36 : 0, 0), expect_near(result, "pulses", 70, 0)});
}

std::string hilo_gated_runt(const std::string& name, bool on_q)
{
    // Shorten the first pulse of the second burst, as a gate that opens late would
    GatedWave wave;
    (on_q ? wave.runt_q : wave.runt_i) = 6;
    const Result result = run("hilo --level 0.6 --gated --second 1 " + quoted(gated_wave(name, wave)));
    return all({expect_near(result, "runts", 1, 0), expect_near(result, "high_min_pct", 20, 0.01),
                expect_near(result, "low_min_pct", 50, 0.01)});
}

std::string hilo_gated_worst(const std::string& name, double duty_i, double duty_q)
{
    GatedWave wave;
    wave.duty_i = duty_i;
    wave.duty_q = duty_q;
    const Result result = run("hilo --level 0.6 --gated --second 1 " + quoted(gated_wave(name, wave)));
    return all({expect_near(result, "high_min_pct", 100 * std::min(duty_i, duty_q), 0.01),
                expect_near(result, "low_min_pct", 100 - 100 * std::max(duty_i, duty_q), 0.01)});
}

std::string hilo_ungated_burst()
{
    // Without --gated the pulse before a shut gate is taken against its long local period
    const Result result = run("hilo --level 0.6 " + quoted(gated_wave("hilo_ungated_burst", GatedWave())));
    return expect_below(result, "high_min_pct", 20);
}

std::string iq_error(const std::string& name, const std::vector<double>& errors, const std::string& options,
                     double mean, double worst, int pairs = 18)
{
    GatedWave wave;
    wave.q_errors = errors;
    const Result result = run("iq --level 0.6 " + options + " " + quoted(gated_wave(name, wave)));
    return all({expect_near(result, "iq_err_mean_s", mean, 0.02 * ps),
                expect_near(result, "iq_err_worst_s", worst, 0.02 * ps),
                expect_near(result, "period_s", 312.5 * ps, 0.01 * ps), expect_near(result, "pairs", pairs, 0)});
}

// Sine train at 6.4 GHz whose edges from edge 10 on move by the given shifts, taken in turn
std::string shifted_wave(const std::string& name, const std::vector<double>& shifts)
{
    std::vector<double> edges;
    for (int k = 0; k < 40; ++k)
        edges.push_back(100 * ps + k / 6.4e9 + (k < 10 || shifts.empty() ? 0 : shifts[k % shifts.size()]));
    return sawtooth_wave(name, edges, nullptr);
}

std::string shift_run(const std::string& name, const std::vector<double>& shifts, const std::string& options)
{
    const std::string base = shifted_wave(name + "_base", {});
    const std::string file = shifted_wave(name, shifts);
    return "shift --level 0 " + options + " --base " + quoted(base) + " " + quoted(file);
}

std::string shift_single(const std::string& name, double shift)
{
    // Keep the window clear of edge 10, where the step is
    const Result result = run(shift_run(name, {shift}, "--from 2.52e-9"));
    return all({expect_near(result, "shift_mean_s", shift, 0.02 * ps),
                expect_near(result, "shift_spread_s", 0, 0.02 * ps), expect_near(result, "edges", 24, 0)});
}

std::string shift_worst(const std::string& name, double first, double second)
{
    const Result result = run(shift_run(name, {first, second}, "--from 2.5e-9"));
    return all({expect_near(result, "shift_min_s", std::min(first, second), 0.02 * ps),
                expect_near(result, "shift_max_s", std::max(first, second), 0.02 * ps),
                expect_near(result, "shift_mean_s", (first + second) / 2, 0.02 * ps)});
}

std::string shift_before_step()
{
    // A window that ends before the step sees no shift
    const Result result = run(shift_run("shift_before_step", {20 * ps}, "--to 1.5e-9"));
    return all({expect_near(result, "shift_mean_s", 0, 0.02 * ps), expect_near(result, "edges", 9, 0)});
}

// The same train read against a lattice through its own edges 2 to 8, one period apart
std::string shift_anchor_run(const std::string& name, double shift, double period)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", period);
    return "shift --level 0 --from 2.52e-9 --anchor 0.35e-9,1.4e-9 --period " + std::string(text) + " "
           + quoted(shifted_wave(name, {shift}));
}

std::string shift_anchored(const std::string& name, double shift)
{
    const Result result = run(shift_anchor_run(name, shift, 1 / 6.4e9));
    return all({expect_near(result, "shift_mean_s", shift, 0.02 * ps),
                expect_near(result, "shift_spread_s", 0, 0.02 * ps), expect_near(result, "edges", 24, 0)});
}

std::vector<double> tank_edges(int count, int slow_from, int slow_cycles, double slow_period)
{
    std::vector<double> edges;
    double time = 100 * ps;
    for (int k = 0; k < count; ++k) {
        edges.push_back(time);
        time += k >= slow_from && k < slow_from + slow_cycles ? slow_period : 156.25 * ps;
    }
    return edges;
}

// Tank at 6.4 GHz with the given rising crossings, and a clock whose rising edges follow every ratio-th
// crossing by delay, with pulses added and dropped by crossing number
struct SlipWave {
    std::vector<double> tank;
    int ratio = 2;
    std::vector<double> delays = {40 * ps};
    std::vector<int> extra;
    std::vector<int> dropped;
    bool flat = false;
};

SlipWave steady_wave()
{
    SlipWave wave;
    wave.tank = tank_edges(40, 0, 0, 0);
    return wave;
}

std::string slip_wave(const std::string& name, const SlipWave& wave)
{
    const std::vector<double>& tank = wave.tank;
    std::vector<double> rising;
    std::vector<double> falling;
    for (std::size_t k = 0; k < tank.size(); k += wave.ratio) {
        if (wave.flat || std::find(wave.dropped.begin(), wave.dropped.end(), static_cast<int>(k)) != wave.dropped.end())
            continue;
        const double delay = wave.delays[(k / wave.ratio) % wave.delays.size()];
        rising.push_back(tank[k] + delay);
        falling.push_back(tank[k] + delay + wave.ratio * 156.25 * ps / 2);
    }

    // Add a short pulse in the clock's low half
    for (int k : wave.extra) {
        rising.push_back(tank[k + 1] + wave.delays[0] + 0.3 * (tank[k + 2] - tank[k + 1]));
        falling.push_back(tank[k + 1] + wave.delays[0] + 0.7 * (tank[k + 2] - tank[k + 1]));
    }
    std::sort(rising.begin(), rising.end());
    std::sort(falling.begin(), falling.end());
    const Pwl clock = clock_pwl(rising, falling, 20 * ps);
    return write_wave(name, grid(tank.back() + 50 * ps, 3 * ps, {&clock}), {clock, phase_modulated(tank)});
}

std::string slip_options(int ratio)
{
    return "slip --level 0.6 --vec 0 --ref 1 --ref-level 0 --ratio " + std::to_string(ratio) + " ";
}

std::string slip_exact()
{
    // 40 crossings give 38 whole cycles with a closing edge after the window's end
    const Result result = run(slip_options(2) + quoted(slip_wave("slip_exact", steady_wave())));
    return all({expect_near(result, "slip", 0, 0), expect_near(result, "count", 19, 0),
                expect_near(result, "expected", 19, 0), expect_near(result, "ref_cycles", 38, 0),
                expect_near(result, "margin_s", 78.125 * ps, 0.5 * ps)});
}

std::string slip_seat(const std::string& name, double delay)
{
    SlipWave wave = steady_wave();
    wave.delays = {delay};
    const Result result = run(slip_options(2) + quoted(slip_wave(name, wave)));
    return all({expect_near(result, "slip", 0, 0), expect_near(result, "margin_s", 78.125 * ps, 0.5 * ps)});
}

std::string slip_extra_edge()
{
    SlipWave wave = steady_wave();
    wave.extra = {20};
    const Result result = run(slip_options(2) + quoted(slip_wave("slip_extra_edge", wave)));
    return all({expect_near(result, "slip", 1, 0), expect_near(result, "count", 20, 0)});
}

std::string slip_missing_edge()
{
    SlipWave wave = steady_wave();
    wave.dropped = {20};
    const Result result = run(slip_options(2) + quoted(slip_wave("slip_missing_edge", wave)));
    return all({expect_near(result, "slip", -1, 0), expect_near(result, "count", 18, 0)});
}

std::string slip_ratio_high()
{
    // A divide-by-2 counted as a divide-by-4 has twice the edges
    const Result result = run(slip_options(4) + quoted(slip_wave("slip_ratio_high", steady_wave())));
    return all({expect_near(result, "slip", 9, 0), expect_near(result, "expected", 9, 0),
                expect_near(result, "ref_cycles", 36, 0)});
}

std::string slip_ratio_low()
{
    // A divide-by-4 counted as a divide-by-2 has half the edges, 9 or 10 by where the window falls
    SlipWave wave = steady_wave();
    wave.ratio = 4;
    const Result result = run(slip_options(2) + quoted(slip_wave("slip_ratio_low", wave)));
    return all({expect_near(result, "slip", -9.5, 0.5), expect_near(result, "expected", 19, 0)});
}

std::string slip_wander()
{
    // Let the edges wander by a third of a tank period, and slow the tank for three cycles, as a pulse does
    SlipWave wave = steady_wave();
    wave.tank = tank_edges(40, 17, 3, 190 * ps);
    wave.delays = {40 * ps, 90 * ps, -10 * ps};
    const Result result = run(slip_options(2) + quoted(slip_wave("slip_wander", wave)));
    return all({expect_near(result, "slip", 0, 0), expect_near(result, "count", 19, 0)});
}

// Tank crossing at a position counted in 6.4 GHz periods from the first one at 100 ps
double tank_time(double position)
{
    return 100 * ps + position * 156.25 * ps;
}

// Differential tank with the given number of rising crossings, and a divided clock whose rising edges
// come 40 ps (or the given delays) after the tank at the given positions, each high for half the gap to the next
std::string divide_wave(const std::string& name, const std::vector<double>& positions, int crossings = 42,
                        const std::vector<double>& delays = {})
{
    const std::vector<double> tank = tank_edges(crossings, 0, 0, 0);
    std::vector<double> rising;
    std::vector<double> falling;
    for (std::size_t k = 0; k < positions.size(); ++k) {
        const double gap = k + 1 < positions.size() ? positions[k + 1] - positions[k] : 1;
        rising.push_back(tank_time(positions[k]) + (delays.empty() ? 40 * ps : delays[k]));
        falling.push_back(rising.back() + gap * 156.25 * ps / 2);
    }
    const Pwl clock = clock_pwl(rising, falling, 20 * ps);
    const Signal swing = phase_modulated(tank);
    return write_wave(name, grid(tank.back() + 50 * ps, 3 * ps, {&clock}),
                      {[=](double t) { return 0.9 + 0.3 * swing(t); }, [=](double t) { return 0.9 - 0.3 * swing(t); },
                       clock});
}

// Positions from first to last in steps, less those dropped
std::vector<double> divided_positions(int first, int last, int step, const std::vector<int>& dropped = {})
{
    std::vector<double> positions;
    for (int k = first; k <= last; k += step)
        if (std::find(dropped.begin(), dropped.end(), k) == dropped.end())
            positions.push_back(k);
    return positions;
}

std::string divide_options(int ratio)
{
    return "divide --vec 0 --minus 1 --level 0 --ref 2 --ref-level 0.6 --ratio " + std::to_string(ratio) + " ";
}

std::string divide_exact()
{
    // Divide by 2 on odd crossings: c0 and c1 come before the first edge, c40 and c41 after the last
    const std::string file = quoted(divide_wave("divide_exact", divided_positions(1, 39, 2)));
    const Result whole = run(divide_options(2) + file);

    // Open the window after c4 and close it between c33 and its divided edge, so one crossing comes before the first edge and two after the last
    const Result window = run(divide_options(2) + "--from " + number(tank_time(4) + 80 * ps) + " --to "
                              + number(tank_time(33) + 20 * ps) + " " + file);
    return all({expect_near(whole, "wrong", 0, 0), expect_near(whole, "periods", 19, 0),
                expect_near(whole, "count_min", 2, 0), expect_near(whole, "count_max", 2, 0),
                expect_near(whole, "head", 2, 0), expect_near(whole, "tail", 2, 0), expect_near(whole, "longest", 2, 0),
                expect_near(whole, "divided_edges", 20, 0), expect_absent(whole, "first_wrong_s"),
                expect_near(window, "wrong", 0, 0), expect_near(window, "periods", 13, 0),
                expect_near(window, "head", 1, 0), expect_near(window, "tail", 2, 0),
                expect_near(window, "divided_edges", 14, 0)});
}

std::string divide_every(const std::string& name, int step, int periods)
{
    // Start on c0 and stop on c40, so c0 falls in the head and c41 in the tail whatever the step
    const Result result = run(divide_options(2) + quoted(divide_wave(name, divided_positions(0, 40, step))));
    return all({expect_near(result, "wrong", periods, 0), expect_near(result, "periods", periods, 0),
                expect_near(result, "count_min", step, 0), expect_near(result, "count_max", step, 0),
                expect_near(result, "head", 1, 0), expect_near(result, "tail", 1, 0),
                expect_near(result, "first_wrong_s", tank_time(0) + 40 * ps, 0.5 * ps)});
}

std::string divide_stall()
{
    // Drop the edges on c15, c17 and c19, so the period from c13 holds c14 to c21
    const std::vector<double> positions = divided_positions(1, 39, 2, {15, 17, 19});
    const Result result = run(divide_options(2) + quoted(divide_wave("divide_stall", positions)));
    return all({expect_near(result, "wrong", 1, 0), expect_near(result, "periods", 16, 0),
                expect_near(result, "longest", 8, 0), expect_near(result, "count_min", 2, 0),
                expect_near(result, "count_max", 8, 0), expect_near(result, "divided_edges", 17, 0),
                expect_near(result, "first_wrong_s", tank_time(13) + 40 * ps, 0.5 * ps)});
}

std::string divide_glitch()
{
    // Add a pulse between c20 and c21, which splits the period from c19 into two of one crossing each
    std::vector<double> positions = divided_positions(1, 39, 2);
    positions.insert(std::upper_bound(positions.begin(), positions.end(), 20.4), 20.4);
    const Result result = run(divide_options(2) + quoted(divide_wave("divide_glitch", positions)));
    return all({expect_near(result, "wrong", 2, 0), expect_near(result, "periods", 20, 0),
                expect_near(result, "count_min", 1, 0), expect_near(result, "count_max", 2, 0),
                expect_near(result, "divided_edges", 21, 0),
                expect_near(result, "first_wrong_s", tank_time(19) + 40 * ps, 0.5 * ps)});
}

std::string divide_late_start()
{
    // Start on c11, so c0 to c11 fall in the head
    const Result result = run(divide_options(2) + quoted(divide_wave("divide_late_start", divided_positions(11, 39, 2))));
    return all({expect_near(result, "wrong", 1, 0), expect_near(result, "head", 12, 0), expect_near(result, "tail", 2, 0),
                expect_near(result, "periods", 14, 0), expect_near(result, "longest", 12, 0),
                expect_near(result, "first_wrong_s", 0, 0)});
}

std::string divide_early_stop()
{
    // Stop on c29, so c30 to c41 fall in the tail
    const Result result = run(divide_options(2) + quoted(divide_wave("divide_early_stop", divided_positions(1, 29, 2))));
    return all({expect_near(result, "wrong", 1, 0), expect_near(result, "head", 2, 0), expect_near(result, "tail", 12, 0),
                expect_near(result, "periods", 14, 0), expect_near(result, "longest", 12, 0),
                expect_near(result, "first_wrong_s", tank_time(29) + 40 * ps, 0.5 * ps)});
}

std::string divide_no_edge()
{
    const Result result = run(divide_options(2) + quoted(divide_wave("divide_no_edge", {})));
    return all({expect_near(result, "wrong", 1, 0), expect_near(result, "periods", 0, 0), expect_near(result, "head", 42, 0),
                expect_near(result, "tail", 0, 0), expect_near(result, "longest", 42, 0),
                expect_near(result, "divided_edges", 0, 0), expect_near(result, "first_wrong_s", 0, 0),
                expect_absent(result, "count_min"), expect_absent(result, "count_max")});
}

std::string divide_logic(const std::string& name, double second)
{
    // Divide by 64 from c0 to c256 over 258 crossings, with the third edge moved to the given crossing
    const std::vector<double> positions = {0, 64, second, 192, 256};
    const Result result = run(divide_options(64) + quoted(divide_wave(name, positions, 258)));
    if (second == 128)
        return all({expect_near(result, "wrong", 0, 0), expect_near(result, "periods", 4, 0),
                    expect_near(result, "count_min", 64, 0), expect_near(result, "count_max", 64, 0),
                    expect_near(result, "head", 1, 0), expect_near(result, "tail", 1, 0)});
    return all({expect_near(result, "wrong", 2, 0), expect_near(result, "periods", 4, 0),
                expect_near(result, "count_min", 63, 0), expect_near(result, "count_max", 65, 0),
                expect_near(result, "longest", 65, 0),
                expect_near(result, "first_wrong_s", tank_time(64) + 40 * ps, 0.5 * ps)});
}

std::string divide_swapped()
{
    // The tank's 42 crossings as the divided clock hold the divided edges one in two periods
    const std::string file = divide_wave("divide_swapped", divided_positions(1, 39, 2));
    const Result result = run("divide --vec 2 --level 0.6 --ref 0 --ref-level 0.9 --ratio 2 " + quoted(file));
    return all({expect_near(result, "wrong", 41, 0), expect_near(result, "periods", 41, 0),
                expect_near(result, "count_min", 0, 0), expect_near(result, "count_max", 1, 0),
                expect_near(result, "divided_edges", 42, 0)});
}

std::string divide_on_crossing()
{
    // Edges 2 ps either side of the odd rising crossings put three crossings and one in turn between
    // them, while the falling crossings, half a tank period away, fall two to a period
    std::vector<double> delays;
    for (int k = 0; k < 20; ++k)
        delays.push_back(k % 2 == 0 ? -2 * ps : 2 * ps);
    const std::string file = quoted(divide_wave("divide_on_crossing", divided_positions(1, 39, 2), 42, delays));
    const Result rising = run(divide_options(2) + file);
    const Result either = run(divide_options(2) + "--either " + file);
    return all({expect_near(rising, "wrong", 19, 0), expect_near(rising, "count_min", 1, 0),
                expect_near(rising, "count_max", 3, 0), expect_near(either, "wrong", 0, 0),
                expect_near(either, "periods", 19, 0), expect_near(either, "count_min", 2, 0),
                expect_near(either, "count_max", 2, 0), expect_absent(either, "first_wrong_s")});
}

std::string divide_either_stall()
{
    // A stall and a divide-by-1 are wrong against both kinds of crossing
    const Result stall = run(divide_options(2) + "--either "
                             + quoted(divide_wave("divide_either_stall", divided_positions(1, 39, 2, {15, 17, 19}))));
    const Result every = run(divide_options(2) + "--either "
                             + quoted(divide_wave("divide_either_every", divided_positions(0, 40, 1))));
    return all({expect_near(stall, "wrong", 1, 0), expect_near(stall, "longest", 8, 0),
                expect_near(stall, "first_wrong_s", tank_time(13) + 40 * ps, 0.5 * ps),
                expect_near(every, "wrong", 40, 0), expect_near(every, "count_max", 1, 0)});
}

std::string case_file(const std::string& name)
{
    return quoted(cases_path + "/" + name);
}


// Kicks into a 6.4 GHz sine: the phase ramps by a known step over 60 ps from 10 ps before each kick
struct KickSet {
    std::vector<double> times;
    std::vector<double> charges;
    std::vector<double> steps;
};

KickSet kick_set(double amplitude, double offset)
{
    // 24 kicks stepping through the cycle with a sensitivity offset + amplitude cos(theta), and a 25th doubled
    const double period = 1 / 6.4e9;
    KickSet set;
    for (int k = 0; k <= 24; ++k) {
        const double theta = 2 * pi * (k % 24) / 24.0;
        const double charge = k < 24 ? 2e-15 : 4e-15;
        set.times.push_back((16 + 13 * k) * period + (k % 24) * period / 24);
        set.charges.push_back(charge);
        set.steps.push_back(charge * (offset + amplitude * std::cos(theta)));
    }
    return set;
}

std::string kick_waves(const std::string& name, const KickSet& set, std::string& base)
{
    const double frequency = 6.4e9;
    const double end = set.times.back() + 3 * ns;
    std::vector<double> times;
    for (double t = 0; t <= end; t += 1 / frequency / 200)
        times.push_back(t);
    const auto phase = [set](double t) {
        double sum = 0;
        for (std::size_t k = 0; k < set.times.size(); ++k)
            sum += set.steps[k] * std::clamp((t - set.times[k] + 10 * ps) / (60 * ps), 0.0, 1.0);
        return sum;
    };
    base = write_wave(name + "_base", times, {[=](double t) { return std::sin(2 * pi * frequency * t); }});
    return write_wave(name, times, {[=](double t) { return std::sin(2 * pi * frequency * t + phase(t)); }});
}

std::string list_of(const std::vector<double>& values)
{
    std::string text;
    for (double value : values) {
        char word[32];
        std::snprintf(word, sizeof word, "%.12g", value);
        text += (text.empty() ? "" : ",") + std::string(word);
    }
    return text;
}

std::string isf_options(const KickSet& set, const std::string& base)
{
    return "isf --level 0 --base " + quoted(base) + " --kicks " + list_of(set.times) + " --charges "
           + list_of(set.charges) + " --read 0.8e-9 --fit 24 --order 3 ";
}

std::string isf_cosine(const std::string& name, double amplitude)
{
    // 5 rad/pC peak, 10 mrad a kick
    const KickSet set = kick_set(amplitude, 0);
    std::string base;
    const std::string file = kick_waves(name, set, base);
    const Result result = run(isf_options(set, base) + quoted(file));
    const double tolerance = 0.01 * std::fabs(amplitude);
    return all({expect_near(result, "kick_0_dphi_rad", set.steps[0], 0.01 * std::fabs(set.steps[0])),
                expect_near(result, "kick_6_theta_rad", pi / 2, 0.01),
                expect_near(result, "kick_12_isf", -amplitude, tolerance),
                expect_near(result, "kick_24_dphi_rad", 2 * set.steps[0], 0.02 * std::fabs(set.steps[0])),
                expect_near(result, "isf_a1", amplitude, tolerance), expect_near(result, "isf_b1", 0, tolerance),
                expect_near(result, "isf_c0", 0, tolerance),
                expect_near(result, "isf_rms", std::fabs(amplitude) / std::sqrt(2.0), tolerance),
                expect_near(result, "shift_before_s", 0, 0.01 * ps)});
}

std::string isf_offset()
{
    // a sensitivity with a mean, as flicker noise sees it
    const KickSet set = kick_set(3e12, 2e12);
    std::string base;
    const std::string file = kick_waves("isf_offset", set, base);
    const Result result = run(isf_options(set, base) + quoted(file));
    return all({expect_near(result, "isf_c0", 2e12, 0.03e12), expect_near(result, "isf_a1", 3e12, 0.03e12)});
}

// Phase noise files, offset and L in dBc/Hz
std::string spectrum_file(const std::string& name, const std::function<double(double)>& level, int per_decade)
{
    const std::string path = scratch_path + "/" + name + ".txt";
    std::FILE* file = std::fopen(path.c_str(), "w");
    for (int k = 0; k <= 4 * per_decade; ++k) {
        const double offset = 1e4 * std::pow(10.0, static_cast<double>(k) / per_decade);
        std::fprintf(file, "%.12g %.9f\n", offset, level(offset));
    }
    std::fclose(file);
    return path;
}

std::string jitter_flat()
{
    // -120 dBc/Hz from 10 kHz to 100 MHz: 2e-12 rad^2/Hz one-sided, 0.014141 rad, 0.35166 ps at 6.4 GHz
    const std::string file = spectrum_file("jitter_flat", [](double) { return -120.0; }, 3);
    const Result result = run("jitter --carrier 6.4e9 --from 1e4 --to 1e8 " + quoted(file));
    const double radians = std::sqrt(2e-12 * (1e8 - 1e4));
    return all({expect_near(result, "rj_rad", radians, 1e-4 * radians),
                expect_near(result, "rj_ps", radians / (2 * pi * 6.4e9) * 1e12, 1e-4)});
}

std::string jitter_one_over_f2()
{
    // L = -80 dBc/Hz at 10 kHz falling 20 dB a decade, one point a decade
    const std::string file = spectrum_file("jitter_one_over_f2", [](double f) { return -80 - 20 * std::log10(f / 1e4); }, 1);
    const Result result = run("jitter --carrier 6.4e9 --from 1e4 --to 1e8 " + quoted(file));
    const double radians = std::sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 1e8));
    return all({expect_near(result, "rj_rad", radians, 1e-4 * radians),
                expect_near(result, "rj_ps", radians / (2 * pi * 6.4e9) * 1e12, 1e-4)});
}

// Source tables for pnoise: white levels and flicker densities at 12 bias points, the flicker of one
// device a source falling as 1/f from its level at 10 kHz, with a sign that flips at the given points
std::string source_table(const std::string& name, const std::vector<std::pair<std::string, double>>& sources,
                         double flicker, int negative)
{
    const std::string path = scratch_path + "/" + name + ".txt";
    std::FILE* file = std::fopen(path.c_str(), "w");
    for (const auto& [source, white] : sources)
        for (int point = 0; point < 12; ++point) {
            std::fprintf(file, "white %s %d %.9e\n", source.c_str(), point, white);
            for (int k = 0; k <= 20; ++k) {
                const double offset = 1e4 * std::pow(10.0, k / 5.0);
                std::fprintf(file, "flicker %s %s.m1 %d %.9e %.9e %+d\n", source.c_str(), source.c_str(), point, offset,
                             flicker * 1e4 / offset, point < negative ? -1 : 1);
            }
        }
    std::fclose(file);
    return path;
}

// Locked white phase noise integrated on a fine grid, rad^2
double locked_white_variance(double white, double fref, double slope)
{
    double sum = 0;
    const int steps = 200000;
    const double ratio = std::pow(1e8 / 1e4, 1.0 / steps);
    double offset = 1e4;
    for (int k = 0; k < steps; ++k) {
        const double next = offset * ratio;
        const double middle = std::sqrt(offset * next);
        const double angle = 2 * pi * middle / fref;
        const double gain = (2 - 2 * std::cos(angle)) / (1 + (1 - slope) * (1 - slope) - 2 * (1 - slope) * std::cos(angle));
        sum += white / std::pow(2 * pi * middle, 2) * gain * (next - offset);
        offset = next;
    }
    return sum;
}

std::string pnoise_white()
{
    // 40 (rad/C)^2 A^2/Hz is 40 rad^2 s^-2 Hz^-1, -122.96 dBc/Hz at 1 MHz free-running
    const std::string file = source_table("pnoise_white", {{"core", 30}, {"windings", 10}}, 0, 0);
    const Result result = run("pnoise --carrier 6.4e9 --fref 200e6 --slope 0.1 " + quoted(file));
    const double radians = std::sqrt(locked_white_variance(40, 200e6, 0.1));
    const double level = 10 * std::log10(40 / std::pow(2 * pi * 1e6, 2) / 2);
    return all({expect_near(result, "rj_ps", radians / (2 * pi * 6.4e9) * 1e12, 2e-3 * radians / (2 * pi * 6.4e9) * 1e12),
                expect_near(result, "pn_1mhz_free_dbc", level, 0.01),
                expect_near(result, "share_core_pct", 75, 0.01), expect_near(result, "share_windings_pct", 25, 0.01),
                expect_near(result, "lock_corner_mhz", 0.1 * 200 / (2 * pi), 0.05 * 0.1 * 200 / (2 * pi))});
}

std::string pnoise_flicker(const std::string& name, int negative)
{
    // flicker counts through its signed mean amplitude: 1000 at 10 kHz, and a quarter of the points
    // negative leaves half the amplitude
    const std::string file = source_table(name, {{"core", 10}}, 1000, negative);
    const Result result = run("pnoise --carrier 6.4e9 --fref 200e6 --slope 0.1 " + quoted(file));
    const double share = (12 - 2 * negative) / 12.0;
    const double level = 10 * std::log10((10 + share * share * 1000 * 1e4 / 1e6) / std::pow(2 * pi * 1e6, 2) / 2);
    return expect_near(result, "pn_1mhz_free_dbc", level, 0.01);
}

struct Case {
    std::string name;
    std::function<std::string()> check;
};

const std::vector<Case> cases = {
    {"freq_sine", freq_sine},
    {"freq_half_rate", freq_half_rate},
    {"freq_ripple", freq_ripple},
    {"freq_differential", freq_differential},
    {"freq_window", freq_window},
    {"count_exact", count_exact},
    {"count_missing_edge", count_missing_edge},
    {"count_stepped_reference", count_stepped_reference},
    {"count_shift_sign", count_shift_sign},
    {"fail_count_shift_past_end",
     [] {
         const std::string file = stepped_count_wave("fail_count_shift_past_end", -1);
         return expect_failure(run("count --level 0.6 --ref 0 --vec 1 --shift 5.6e-9 " + quoted(file)),
                               "end before the last boundary");
     }},
    {"fail_count_shift_word",
     [] {
         return expect_failure(run("count --level 0.6 --ref 0 --vec 1 --shift late " + case_file("short_train.txt")),
                               "needs a number");
     }},
    {"phase_delay", phase_delay},
    {"phase_swapped", phase_swapped},
    {"phase_early", phase_early},
    {"phase_each", phase_each},
    {"phase_worst_low_first", [] { return phase_worst("phase_worst_low_first", 30 * ps, 44 * ps); }},
    {"phase_worst_high_first", [] { return phase_worst("phase_worst_high_first", 44 * ps, 30 * ps); }},
    {"phase_last", phase_last},
    {"amp_after_edge", amp_after_edge},
    {"amp_worst_low_first", [] { return amp_worst("amp_worst_low_first", 0.5, 0.7); }},
    {"amp_worst_high_first", [] { return amp_worst("amp_worst_high_first", 0.7, 0.5); }},
    {"fail_amp_missing_file",
     [] { return expect_failure(run(amp_options(150 * ps) + case_file("absent.txt")), "cannot open"); }},
    {"fail_amp_garbled",
     [] { return expect_failure(run(amp_options(150 * ps) + case_file("garbled_word.txt")), "line 4"); }},
    {"fail_amp_flat_reference",
     [] {
         return expect_failure(run("amp --ref 1 --ref-level 0.6 --after 0 --span 1e-10 " + case_file("short_train.txt")),
                               "no edges");
     }},
    {"fail_amp_no_span",
     [] {
         return expect_failure(run("amp --ref 0 --ref-level 0.6 --after 0 " + case_file("short_train.txt")),
                               "needs --after and --span");
     }},
    {"fail_amp_level",
     [] {
         return expect_failure(run("amp --level 0 --ref 0 --ref-level 0.6 --after 0 --span 1e-10 "
                                   + case_file("short_train.txt")),
                               "does not apply");
     }},
    {"fail_amp_past_end",
     [] {
         return expect_failure(run(amp_options(26 * ns) + quoted(amp_wave("fail_amp_past_end", {0.5}))),
                               "no window lies inside");
     }},
    {"tie_sawtooth_3ps", [] { return tie_sawtooth("tie_sawtooth_3ps", 3 * ps); }},
    {"tie_sawtooth_6ps", [] { return tie_sawtooth("tie_sawtooth_6ps", 6 * ps); }},
    {"tie_clean", tie_clean},
    {"tie_reference", tie_reference},
    {"tie_offset", tie_offset},
    {"tie_fast_1pct", [] { return tie_off_rate("tie_fast_1pct", 32 * 1.01); }},
    {"tie_slow_1pct", [] { return tie_off_rate("tie_slow_1pct", 32 / 1.01); }},
    {"tie_half_cycle", [] { return tie_off_rate("tie_half_cycle", 32.5); }},
    {"tie_late_start", tie_late_start},
    {"fail_tie_no_ref",
     [] { return expect_failure(run("tie --level 0.6 --ratio 32 " + case_file("short_train.txt")), "needs --ref"); }},
    {"fail_tie_single_reference",
     [] {
         return expect_failure(run("tie --level 0.6 --ratio 32 --ref 0 " + case_file("short_train.txt")),
                               "too few reference edges");
     }},
    {"fail_tie_flat_reference",
     [] {
         return expect_failure(run("tie --level 0.6 --ratio 32 --ref 1 " + case_file("short_train.txt")),
                               "too few reference edges");
     }},
    {"fail_tie_missing_file",
     [] { return expect_failure(run("tie --level 0.6 --ratio 32 --ref 0 " + case_file("absent.txt")), "cannot open"); }},
    {"fail_tie_garbled",
     [] { return expect_failure(run("tie --level 0.6 --ratio 32 --ref 0 " + case_file("garbled_word.txt")), "line 4"); }},
    {"hilo_high_48", [] { return hilo_duty("hilo_high_48", 0.48); }},
    {"hilo_high_52", [] { return hilo_duty("hilo_high_52", 0.52); }},
    {"hilo_runt", hilo_runt},
    {"hilo_runt_limit", hilo_runt_limit},
    {"hilo_gated_48", [] { return hilo_gated("hilo_gated_48", 0.48); }},
    {"hilo_gated_52", [] { return hilo_gated("hilo_gated_52", 0.52); }},
    {"hilo_gated_24", [] { return hilo_gated("hilo_gated_24", 0.24); }},
    {"hilo_gated_runt_i", [] { return hilo_gated_runt("hilo_gated_runt_i", false); }},
    {"hilo_gated_runt_q", [] { return hilo_gated_runt("hilo_gated_runt_q", true); }},
    {"hilo_gated_worst_i", [] { return hilo_gated_worst("hilo_gated_worst_i", 0.46, 0.49); }},
    {"hilo_gated_worst_q", [] { return hilo_gated_worst("hilo_gated_worst_q", 0.49, 0.46); }},
    {"hilo_ungated_burst", hilo_ungated_burst},
    {"fail_hilo_second_range",
     [] { return expect_failure(run("hilo --level 0.6 --second 2 " + case_file("short_train.txt")), "out of range"); }},
    {"fail_hilo_gated_flat",
     [] { return expect_failure(run("hilo --level 0.6 --gated --vec 1 " + case_file("short_train.txt")), "too few"); }},
    {"fail_hilo_gated_garbled",
     [] { return expect_failure(run("hilo --level 0.6 --gated " + case_file("garbled_word.txt")), "line 4"); }},
    {"iq_late", [] { return iq_error("iq_late", {3 * ps}, "--ref 0 --vec 1", 3 * ps, 3 * ps); }},
    {"iq_early", [] { return iq_error("iq_early", {-3 * ps}, "--ref 0 --vec 1", -3 * ps, 3 * ps); }},
    // Q read as I: each burst's last Q edge has no I edge within a period
    {"iq_swapped", [] { return iq_error("iq_swapped", {3 * ps}, "--ref 1 --vec 0", 153.25 * ps, 153.25 * ps, 15); }},
    {"iq_worst_late_first",
     [] { return iq_error("iq_worst_late_first", {2 * ps, -5 * ps}, "--ref 0 --vec 1", -1.5 * ps, 5 * ps); }},
    {"iq_worst_early_first",
     [] { return iq_error("iq_worst_early_first", {-5 * ps, 2 * ps}, "--ref 0 --vec 1", -1.5 * ps, 5 * ps); }},
    {"fail_iq_no_ref", [] { return expect_failure(run("iq --level 0.6 " + case_file("short_train.txt")), "needs --ref"); }},
    {"fail_iq_flat_q",
     [] { return expect_failure(run("iq --level 0.6 --ref 0 --vec 1 " + case_file("short_train.txt")), "too few"); }},
    {"fail_iq_missing_file",
     [] { return expect_failure(run("iq --level 0.6 --ref 0 --vec 1 " + case_file("absent.txt")), "cannot open"); }},
    {"fail_iq_garbled",
     [] { return expect_failure(run("iq --level 0.6 --ref 0 --vec 1 " + case_file("garbled_word.txt")), "line 4"); }},
    {"shift_later", [] { return shift_single("shift_later", 7 * ps); }},
    {"shift_earlier", [] { return shift_single("shift_earlier", -7 * ps); }},
    {"shift_large_later", [] { return shift_single("shift_large_later", 60 * ps); }},
    {"shift_large_earlier", [] { return shift_single("shift_large_earlier", -60 * ps); }},
    {"shift_worst_low_first", [] { return shift_worst("shift_worst_low_first", 5 * ps, 9 * ps); }},
    {"shift_worst_high_first", [] { return shift_worst("shift_worst_high_first", 9 * ps, 5 * ps); }},
    {"shift_before_step", shift_before_step},
    {"fail_shift_no_base",
     [] { return expect_failure(run("shift --level 0.6 " + case_file("short_train.txt")), "needs --base"); }},
    {"fail_shift_missing_base",
     [] {
         return expect_failure(run("shift --level 0.6 --base " + case_file("absent.txt") + " " + case_file("short_train.txt")),
                               "cannot open");
     }},
    {"fail_shift_garbled_base",
     [] {
         return expect_failure(run("shift --level 0.6 --base " + case_file("garbled_word.txt") + " "
                                   + case_file("short_train.txt")),
                               "line 4");
     }},
    {"fail_shift_flat_base",
     [] {
         return expect_failure(run("shift --level 0.6 --vec 1 --base " + case_file("short_train.txt") + " "
                                   + case_file("short_train.txt")),
                               "too few");
     }},
    {"shift_anchor_later", [] { return shift_anchored("shift_anchor_later", 7 * ps); }},
    {"shift_anchor_earlier", [] { return shift_anchored("shift_anchor_earlier", -7 * ps); }},
    {"shift_anchor_large_later", [] { return shift_anchored("shift_anchor_large_later", 60 * ps); }},
    {"fail_shift_anchor_double_period",
     [] {
         return expect_failure(run(shift_anchor_run("fail_shift_anchor_double_period", 7 * ps, 2 / 6.4e9)),
                               "anchor edges");
     }},
    {"fail_shift_anchor_empty",
     [] {
         return expect_failure(run("shift --level 0 --anchor 1e-12,2e-11 --period 1.5625e-10 "
                                   + quoted(shifted_wave("fail_shift_anchor_empty", {7 * ps}))),
                               "too few edges");
     }},
    {"fail_shift_anchor_and_base",
     [] {
         return expect_failure(run("shift --level 0.6 --anchor 0.35e-9,1.4e-9 --period 1.5625e-10 --base "
                                   + case_file("short_train.txt") + " " + case_file("short_train.txt")),
                               "not both");
     }},
    {"fail_shift_anchor_no_period",
     [] {
         return expect_failure(run("shift --level 0.6 --anchor 0.35e-9,1.4e-9 " + case_file("short_train.txt")),
                               "go together");
     }},
    {"fail_shift_anchor_garbled",
     [] {
         return expect_failure(run("shift --level 0.6 --anchor 0.35e-9,1.4e-9 --period 1.5625e-10 "
                                   + case_file("garbled_word.txt")),
                               "line 4");
     }},
    {"slip_exact", slip_exact},
    {"slip_seat_early", [] { return slip_seat("slip_seat_early", 5 * ps); }},
    {"slip_seat_late", [] { return slip_seat("slip_seat_late", 150 * ps); }},
    {"slip_extra_edge", slip_extra_edge},
    {"slip_missing_edge", slip_missing_edge},
    {"slip_ratio_high", slip_ratio_high},
    {"slip_ratio_low", slip_ratio_low},
    {"slip_wander", slip_wander},
    {"fail_slip_no_ratio",
     [] { return expect_failure(run("slip --level 0.6 --ref 0 " + case_file("short_train.txt")), "needs --ratio"); }},
    {"fail_slip_no_ref",
     [] { return expect_failure(run("slip --level 0.6 --ratio 2 " + case_file("short_train.txt")), "needs --ref"); }},
    {"fail_slip_short_reference",
     [] {
         return expect_failure(run("slip --level 0.6 --ref 0 --ratio 2 " + case_file("short_train.txt")),
                               "too few reference edges");
     }},
    {"fail_slip_flat_reference",
     [] { return expect_failure(run("slip --level 0.6 --ref 1 --ratio 2 " + case_file("short_train.txt")), "no edges"); }},
    {"fail_slip_flat_vector",
     [] {
         SlipWave wave = steady_wave();
         wave.flat = true;
         return expect_failure(run(slip_options(2) + quoted(slip_wave("fail_slip_flat_vector", wave))), "too few edges");
     }},
    {"fail_slip_missing_file",
     [] { return expect_failure(run(slip_options(2) + case_file("absent.txt")), "cannot open"); }},
    {"fail_slip_garbled",
     [] { return expect_failure(run(slip_options(2) + case_file("garbled_word.txt")), "line 4"); }},
    {"divide_exact", divide_exact},
    {"divide_every_cycle", [] { return divide_every("divide_every_cycle", 1, 40); }},
    {"divide_every_4_cycles", [] { return divide_every("divide_every_4_cycles", 4, 10); }},
    {"divide_stall", divide_stall},
    {"divide_glitch", divide_glitch},
    {"divide_late_start", divide_late_start},
    {"divide_early_stop", divide_early_stop},
    {"divide_no_edge", divide_no_edge},
    {"divide_logic_exact", [] { return divide_logic("divide_logic_exact", 128); }},
    {"divide_logic_short_first", [] { return divide_logic("divide_logic_short_first", 127); }},
    {"divide_logic_long_first", [] { return divide_logic("divide_logic_long_first", 129); }},
    {"divide_swapped", divide_swapped},
    {"divide_on_crossing", divide_on_crossing},
    {"divide_either_stall", divide_either_stall},
    {"fail_divide_missing_file",
     [] { return expect_failure(run(divide_options(2) + case_file("absent.txt")), "cannot open"); }},
    {"fail_divide_garbled",
     [] { return expect_failure(run(divide_options(2) + case_file("garbled_word.txt")), "line 4"); }},
    {"fail_divide_garbled_columns",
     [] { return expect_failure(run(divide_options(2) + case_file("garbled_columns.txt")), "line 5"); }},
    {"fail_divide_no_ratio",
     [] { return expect_failure(run("divide --level 0.6 --ref 0 " + case_file("short_train.txt")), "needs --ratio"); }},
    {"fail_divide_ratio_zero",
     [] {
         return expect_failure(run("divide --level 0.6 --ref 0 --ratio 0 " + case_file("short_train.txt")),
                               "needs --ratio");
     }},
    {"fail_divide_no_ref",
     [] { return expect_failure(run("divide --level 0.6 --ratio 2 " + case_file("short_train.txt")), "needs --ref"); }},
    {"fail_divide_no_level",
     [] { return expect_failure(run("divide --ref 0 --ratio 2 " + case_file("short_train.txt")), "--level"); }},
    {"fail_divide_flat_driving",
     [] {
         return expect_failure(run("divide --level 0.6 --vec 1 --ref 0 --ratio 2 " + case_file("short_train.txt")),
                               "no rising edge in the window");
     }},
    {"fail_divide_empty_window",
     [] {
         const std::string file = divide_wave("fail_divide_empty_window", divided_positions(1, 39, 2));
         return expect_failure(run(divide_options(2) + "--from " + number(tank_time(41) + 10 * ps) + " " + quoted(file)),
                               "no rising edge in the window");
     }},
    {"isf_cosine", [] { return isf_cosine("isf_cosine", 5e12); }},
    {"isf_cosine_negative", [] { return isf_cosine("isf_cosine_negative", -5e12); }},
    {"isf_offset", isf_offset},
    {"fail_isf_missing_base",
     [] {
         return expect_failure(run("isf --level 0 --kicks 1e-9 --charges 1e-15 --read 1e-10 --base " + case_file("absent.txt")
                                   + " " + case_file("short_train.txt")),
                               "cannot open");
     }},
    {"fail_isf_charges",
     [] {
         return expect_failure(run("isf --level 0 --kicks 1e-9,2e-9 --charges 1e-15 --read 1e-10 --base "
                                   + case_file("short_train.txt") + " " + case_file("short_train.txt")),
                               "2 kick times but 1 charges");
     }},
    {"fail_isf_garbled",
     [] {
         return expect_failure(run("isf --level 0 --kicks 1e-9 --charges 1e-15 --read 1e-10 --base "
                                   + case_file("short_train.txt") + " " + case_file("garbled_word.txt")),
                               "line 4");
     }},
    {"jitter_flat", jitter_flat},
    {"jitter_one_over_f2", jitter_one_over_f2},
    {"fail_jitter_missing", [] { return expect_failure(run("jitter --carrier 6.4e9 " + case_file("absent.txt")), "cannot open"); }},
    {"fail_jitter_garbled",
     [] { return expect_failure(run("jitter --carrier 6.4e9 " + case_file("garbled_spectrum.txt")), "line 3"); }},
    {"fail_jitter_short_range",
     [] {
         const std::string file = spectrum_file("fail_jitter_short_range", [](double) { return -120.0; }, 1);
         return expect_failure(run("jitter --carrier 6.4e9 --from 1e3 --to 1e8 " + quoted(file)), "not 1000");
     }},
    {"pnoise_white", pnoise_white},
    {"pnoise_flicker", [] { return pnoise_flicker("pnoise_flicker", 0); }},
    {"pnoise_flicker_signed", [] { return pnoise_flicker("pnoise_flicker_signed", 3); }},
    {"fail_pnoise_no_zero",
     [] {
         const std::string file = source_table("fail_pnoise_no_zero", {{"core", 10}}, 0, 0);
         return expect_failure(run("pnoise --carrier 6.4e9 --fref 200e6 --slope -0.03 " + quoted(file)),
                               "does not hold the phase");
     }},
    {"fail_pnoise_garbled",
     [] {
         return expect_failure(run("pnoise --carrier 6.4e9 --fref 200e6 --slope 0.1 " + case_file("garbled_sources.txt")),
                               "line 2");
     }},
    {"fail_pnoise_missing",
     [] {
         return expect_failure(run("pnoise --carrier 6.4e9 --fref 200e6 --slope 0.1 " + case_file("absent.txt")),
                               "cannot open");
     }},
    {"fail_missing_file", [] { return expect_failure(run("freq --level 0.6 " + case_file("absent.txt")), "cannot open"); }},
    {"fail_garbled_word", [] { return expect_failure(run("freq --level 0.6 " + case_file("garbled_word.txt")), "line 4"); }},
    {"fail_garbled_columns",
     [] { return expect_failure(run("freq --level 0.6 " + case_file("garbled_columns.txt")), "line 5"); }},
    {"fail_few_edges", [] { return expect_failure(run("freq --level 0.6 " + case_file("short_train.txt")), "too few"); }},
    {"fail_vec_range",
     [] { return expect_failure(run("freq --level 0.6 --vec 2 " + case_file("short_train.txt")), "out of range"); }},
    {"fail_minus_range",
     [] { return expect_failure(run("freq --level 0 --minus 3 " + case_file("short_train.txt")), "out of range"); }},
    {"fail_flat_reference",
     [] {
         return expect_failure(run("count --level 0.6 --ref 1 --vec 0 " + case_file("short_train.txt")), "no edges");
     }},
    {"fail_tie_too_short",
     [] {
         const std::string file = tie_train("fail_tie_too_short", 4, 0, 40);
         return expect_failure(run("tie --level 0.6 --ratio 32 --ref 0 --vec 1 " + quoted(file)), "too few edges");
     }},
    {"fail_last_too_many",
     [] {
         return expect_failure(run("phase --level 0.6 --ref 0 --vec 1 --last 11 "
                                   + quoted(phase_wave("fail_last_too_many", std::vector<double>(10, 37 * ps)))),
                               "too few");
     }},
    {"fail_no_level", [] { return expect_failure(run("freq " + case_file("short_train.txt")), "--level"); }},
};

// Known misses, one case name a line followed by the reason
std::map<std::string, std::string> read_misses(const std::string& path)
{
    std::map<std::string, std::string> misses;
    std::ifstream file(path);
    if (!file) {
        std::cerr << "cannot open " << path << "\n";
        std::exit(2);
    }
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string name;
        if (!(words >> name) || name[0] == '#')
            continue;
        std::string reason;
        std::getline(words >> std::ws, reason);
        misses[name] = reason;
    }
    return misses;
}

}

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: test_measure MEASURE CASES KNOWN_MISSES SCRATCH\n";
        return 2;
    }
    measure_path = argv[1];
    cases_path = argv[2];
    scratch_path = argv[4];
    const auto misses = read_misses(argv[3]);
    mkdir(scratch_path.c_str(), 0777);

    // Run every case
    int passed = 0;
    int failed = 0;
    std::vector<std::string> missed;
    for (const Case& test : cases) {
        const std::string problem = test.check();
        const bool listed = misses.count(test.name) > 0;
        if (problem.empty()) {
            ++passed;
            std::cout << "case " << test.name << ": pass" << (listed ? " (listed as a known miss)" : "") << "\n";
        } else if (listed) {
            missed.push_back(test.name);
            std::cout << "case " << test.name << ": known miss: " << problem << "\n";
        } else {
            ++failed;
            std::cout << "case " << test.name << ": FAIL: " << problem << "\n";
        }
        std::cout.flush();
    }

    // Report the misses apart from the count
    for (const auto& [name, reason] : misses)
        if (std::none_of(cases.begin(), cases.end(), [&](const Case& test) { return test.name == name; }))
            std::cout << "known miss " << name << " names no case\n";
    for (const std::string& name : missed)
        std::cout << "known miss " << name << ": " << misses.at(name) << "\n";
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
