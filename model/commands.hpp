// Model commands
#pragma once

#include "params.hpp"

#include <string>
#include <vector>

int command_loopgain(const Parameters& parameters);
int command_band(const Parameters& parameters);
int command_count(const Parameters& parameters);
int command_lock(const Parameters& parameters);
int command_locked(const Parameters& parameters);
int command_relock(const Parameters& parameters);
int command_equilibrium(const Parameters& parameters);
int command_step(const Parameters& parameters, const std::string& kind, double size, int skip,
                 const std::string& out);
int command_compare(const Parameters& parameters, const std::string& model,
                    const std::string& transistors);
int command_benchmark(const Parameters& parameters);
int command_logic(const Parameters& parameters, const std::string& known_misses);
int command_trace(const Parameters& parameters, const std::string& out);
int command_tank(const std::string& path);
