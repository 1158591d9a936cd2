// Phases bench: quadrature spacing, duty and period of the four phases, the band search and the summary over seeds
#pragma once

#include "table.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace meas {

// The span of one run: ngspice saves from `from` to `to`, never more than `max_step` apart
struct RunSpan {
    double from = 0;
    double to = 0;
    double max_step = 0;
};

// Rising and falling crossings of one phase
struct PhaseEdges {
    std::string name;
    std::vector<double> rises;
    std::vector<double> falls;
};

// Figures of one run. Spacing errors are the mean spacing from each phase to the next one less a
// quarter period, for rising and for falling edges.
struct PhaseFigures {
    double period = 0;
    double drift_pct = 0;
    double quadrature = 0;
    double duty_min = 0;
    double duty_max = 0;
    std::array<double, 4> spacing_rise{};
    std::array<double, 4> spacing_fall{};
    std::array<double, 4> duty{};
};

// Crossings of every phase column (PH0, PH90, PH180, PH270 in that order), checked against the span
std::array<PhaseEdges, 4> phase_edges(const Table& table, double threshold, const RunSpan& span);

PhaseFigures measure_phases(const std::array<PhaseEdges, 4>& phases);
PhaseFigures measure_phases(const Table& table, double vdd, const RunSpan& span);

// The 17 lines of a run's figures file
std::string format_figures(const PhaseFigures& figures);

// A run's figures file, read back: each name with its text and value, in the order written
struct FigureFile {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::string> texts;
    std::vector<double> values;

    const std::string& text(const std::string& name) const;
    double value(const std::string& name) const;
};

FigureFile read_figures(const std::string& path);

// A number of the run settings, with the SPICE scale suffixes f, p, n, u and m allowed
double parse_spice_number(const std::string& word, const std::string& where);

// The saved span of a run: from one period after the settling time, for the window's cycles and 0.3 more
RunSpan run_window(double settle, double period, int cycles);

// One step of the search for the band nearest a target frequency. Either a band still needs its
// nominal run (run is true, with the period guess for its window), or the band is chosen (run is
// false, with the period of its seeded runs' windows, 5 % over the nominal).
struct BandStep {
    bool run = false;
    int band = 0;
    double period = 0;
};

// The search replays from the start over the nominal periods in ps known so far, so it asks for the
// same runs in the same order whatever was measured before.
BandStep next_band(double target_ghz, int top, const std::map<int, double>& nominal_ps);

// Number of BAND ports of the dco subcircuit in a netlist
int band_bits(const std::string& netlist_text, const std::string& where);

// Worst figures over runs, and the spread of the spacing errors
struct SeedSummary {
    double quadrature = 0;
    double duty_min = 0;
    double duty_max = 0;
    double spacing_sigma = 0;
    double drift_pct = 0;
};

SeedSummary summarize(const std::vector<FigureFile>& runs);

// Seeds kept from the seeds file (one a row: the seed, then why it is kept), in the file's order
std::vector<int> kept_seeds(const std::string& text, const std::string& where);

// Seeds 1 to count, then every kept seed above count
std::vector<int> run_seeds(int count, const std::vector<int>& kept);

// The bench's closing figures from the run folder (nominal_BAND, mismatch_INDEX_SEED and the repeat
// of seed 1 at index 1), over seeds 1 to count and the kept seeds
std::string bench_summary(const std::string& folder, int count, const std::vector<int>& kept,
                          const std::array<int, 2>& bands);

// CPU minutes from the output of the shell's times
double cpu_minutes(const std::string& times_text, const std::string& where);

}  // namespace meas
