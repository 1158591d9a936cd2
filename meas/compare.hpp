// Model against transistors on the loop's step response
#pragma once

#include <string>
#include <vector>

namespace meas {

// Phase errors in ps, one a comparison, from a CSV whose header names a cycle and a phase_error_ps
// column. Each column must keep the decimals of its first row. Errors name `where` and the line.
std::vector<double> parse_curve(const std::string& text, const std::string& where);

struct StepComparison {
    int transistor_settle;   // first comparison from which |error| stays within the bound
    int model_settle;
    double mismatch_pct;     // settling times apart, share of the transistor's
    double curve_difference_pct;  // largest cycle-by-cycle difference, share of the step
    int worst_cycle;
};

// Compares the two curves cycle by cycle. Each must hold the run's `cycles` comparisons.
StepComparison compare_steps(const std::vector<double>& transistor, const std::vector<double>& model,
                             double step_ps, double bound_ps, int cycles);

}  // namespace meas
