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

// Each REF edge paired with the one FB edge within half a reference period of it. REF must run at
// one period and every REF edge must have exactly one FB edge, or the run is not measured.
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
    int cycles = 0;      // REF edges the run must hold
    double until = 0.0;  // the run must reach this time
};

// Largest |error| over the last `window` cycles
double worst_error(const std::vector<CycleError>& cycles, int window);

// Output cycles per reference cycle between two REF edges, from the output edges inside and the one
// on either side
double frequency_ratio(const std::vector<double>& out_edges, double start, double stop, int ref_cycles);

// Mean of -vdd * i over [start, stop], trapezoidal
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                  double start, double stop);

// Sideband of a sinusoidal edge-time deviation at f_mod, in dBc
double spur_dbc(const std::vector<double>& out_edges, double start, double stop, double f_mod);

// The output's edges over [start, stop] and the one on either side, with none missing
std::vector<double> output_window(const std::vector<double>& out_edges, double start, double stop,
                                  const std::string& signal);

// The run's REF edges must number settings.cycles, one FB edge each, and the lock window's output edges
// must all be there
Figures measure(const Table& table, const Settings& settings);

// First cycle from which every |error| stays within bound, or -1 when the last one is outside
int settling_cycle(const std::vector<CycleError>& cycles, double bound);

}  // namespace meas
