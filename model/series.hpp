// Step response series
#pragma once

#include <string>
#include <vector>

struct StepSeries {
    std::string kind;
    double size = 0;
    double fref = 0;
    double base = 0;
    std::vector<double> crossing;
    std::vector<double> charge;
};

std::string format_series(const StepSeries& series);
StepSeries parse_series(const std::string& text, const std::string& source);
StepSeries read_series(const std::string& path);

// Step size in time: the step itself for a phase step, the slip a cycle for a frequency step
double step_time(const StepSeries& series);

struct Comparison {
    double crossing_pct;
    double charge_pct;
};

// Largest difference of the responses over the cycles, in percent of the step
Comparison compare_series(const StepSeries& model, const StepSeries& transistors, double icp);
