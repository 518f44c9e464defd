// Loop model command
#include "commands.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: bacrys_model loopgain|band|lock|locked|relock|equilibrium|benchmark PARAMS\n"
    "       bacrys_model count FITS\n"
    "       bacrys_model step PARAMS --phase SECONDS|--freq HZ [--skip CYCLE] [--out FILE]\n"
    "       bacrys_model compare PARAMS MODEL_SERIES TRANSISTOR_SERIES\n"
    "       bacrys_model logic PARAMS KNOWN_MISSES\n"
    "       bacrys_model trace PARAMS --out FILE\n"
    "       bacrys_model tank FIT";

double parse_number(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value) || value == 0)
        throw ModelError(option + " needs a nonzero number, got '" + text + "'");
    return value;
}

int parse_count(const std::string& option, const std::string& text)
{
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || value < 0 || value > 9)
        throw ModelError(option + " needs a cycle from 0 to 9, got '" + text + "'");
    return static_cast<int>(value);
}

int run(const std::vector<std::string>& args)
{
    if (args.size() < 2)
        throw ModelError(usage);
    const std::string& command = args[0];
    if (command == "tank" && args.size() == 2)
        return command_tank(args[1]);
    if (command == "count" && args.size() == 2)
        return command_count(read_oscillator(args[1]));
    const Parameters parameters = read_parameters(args[1]);

    if (args.size() == 2) {
        if (command == "loopgain")
            return command_loopgain(parameters);
        if (command == "band")
            return command_band(parameters);
        if (command == "lock")
            return command_lock(parameters);
        if (command == "locked")
            return command_locked(parameters);
        if (command == "relock")
            return command_relock(parameters);
        if (command == "equilibrium")
            return command_equilibrium(parameters);
        if (command == "benchmark")
            return command_benchmark(parameters);
    }
    if (command == "step" && args.size() >= 4) {
        if (args[2] != "--phase" && args[2] != "--freq")
            throw ModelError(usage);
        int skip = -1;
        std::string out;
        for (std::size_t k = 4; k < args.size(); k += 2) {
            if (k + 1 >= args.size())
                throw ModelError(usage);
            if (args[k] == "--out" && out.empty())
                out = args[k + 1];
            else if (args[k] == "--skip" && skip < 0)
                skip = parse_count(args[k], args[k + 1]);
            else
                throw ModelError(usage);
        }
        return command_step(parameters, args[2].substr(2), parse_number(args[2], args[3]), skip, out);
    }
    if (command == "compare" && args.size() == 4)
        return command_compare(parameters, args[2], args[3]);
    if (command == "trace" && args.size() == 4 && args[2] == "--out")
        return command_trace(parameters, args[3]);
    if (command == "logic" && args.size() == 3)
        return command_logic(parameters, args[2]);
    throw ModelError(usage);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const ModelError& error) {
        std::fprintf(stderr, "bacrys_model: %s\n", error.what());
        return 2;
    }
}
