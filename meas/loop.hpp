// Loop-run measurements: phase error at the detector, frequency ratio, supply power, reference spur
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

struct CycleError {
    double ref_time;
    double error;  // t(FB) - t(REF): positive when FB lags
};

// Each REF edge paired with the nearest FB edge
std::vector<CycleError> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& fb_edges);

struct Figures {
    double lock_error_ps;
    double lock_ratio;
    double power_mw;
    double spur_dbc;
    std::vector<CycleError> cycles;
};

struct Settings {
    std::string ref = "ref";
    std::string fb = "fb";
    std::string out = "out";
    std::string supply = "isupply";
    double vdd = 0.0;
    int window = 32;
    double until = 0.0;  // the run must reach this time
};

// Largest |error| over the last `window` cycles
double worst_error(const std::vector<CycleError>& cycles, int window);

// Output cycles per reference cycle between two REF edges
double frequency_ratio(const std::vector<double>& out_edges, double start, double stop, int ref_cycles);

// Mean of -vdd * i over [start, stop], trapezoidal
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                  double start, double stop);

// Sideband of a sinusoidal edge-time deviation at f_mod, in dBc
double spur_dbc(const std::vector<double>& out_edges, double start, double stop, double f_mod);

Figures measure(const Table& table, const Settings& settings);

// A short run started in lock: the count of output cycles between FB edges, and whether the DCO's
// period moved the right way after each decision
struct Check {
    int count_errors = 0;
    int sign_errors = 0;
    int judged = 0;
    double smallest_change_ppm = 0.0;  // smallest period change of a judged decision, either sign
};

struct CheckSettings {
    int ratio = 0;                  // output cycles expected between FB edges
    int skip = 0;                   // first comparisons not judged
    double min_error = 1e-12;       // smaller phase errors are not judged
    double min_change_ppm = 10.0;   // a smaller change of the period is no response
};

// Mean output period over the `count` periods that start at the first rising edge from `start`
double mean_period(const std::vector<double>& out_edges, double start, int count);

Check check(const Table& table, const Settings& settings, const CheckSettings& check_settings);

}  // namespace meas
