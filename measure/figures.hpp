// Figures from edge times
#pragma once

#include "edges.hpp"

#include <string>
#include <utility>
#include <vector>

using Figures = std::vector<std::pair<std::string, double>>;

Figures measure_freq(const std::vector<double>& rising);
Figures measure_count(const std::vector<double>& reference, const std::vector<double>& rising, double shift,
                      double end, bool each);
Figures measure_phase(const std::vector<double>& reference, const std::vector<double>& rising, int last,
                      bool each);
Figures measure_tie(const std::vector<double>& reference, const std::vector<double>& rising, int ratio);
Figures measure_hilo(const std::vector<Edges>& clocks, double runt_pct, bool gated);
Figures measure_iq(const std::vector<double>& in_phase, const std::vector<double>& quadrature);
Figures measure_slip(const std::vector<double>& reference, const std::vector<double>& rising, int ratio);
Figures measure_divide(const std::vector<double>& divided, const std::vector<double>& driving,
                       const std::vector<double>& falling, int ratio, double from, double to);
Figures measure_amp(const std::vector<double>& reference, const Trace& trace, double after, double span, bool each);
Figures measure_shift(const std::vector<double>& rising, const std::vector<double>& base);
// Edges one period apart through the mean phase of the anchor edges, covering from to to
std::vector<double> anchored_lattice(const std::vector<double>& anchor, double period, double from, double to);
