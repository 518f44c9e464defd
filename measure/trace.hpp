// Waveform file reading
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One data line per row, as time value pairs
struct Table {
    std::vector<std::vector<double>> rows;
};

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

Table read_table(const std::string& path);

// A negative minus index selects a single-ended trace
Trace select_trace(const Table& table, int index, int minus);
