// The model's runs, each printing its figures
#pragma once

#include "dco_table.hpp"
#include "params.hpp"

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace model {

struct StepOptions {
    int band = -1;
    double word = -1.0;
    double phase_ps = 0.0;
    long cycles = 0;
    bool noise = false;
    std::string curve;
    uint64_t seed = 1;
};

// A model figure from a run with noise takes seeds 1 to this count: a spectrum or transfer averaged
// over them, an event the worst of them.
constexpr int default_seeds = 10;

// The tracking gear at N = 16 holds the bandwidth rows. One seed's reading there spans about 1.5 MHz,
// so ten seeds leave the average about as uncertain as the row's margin, and the row's record takes
// forty.
constexpr int default_row_seeds = 40;

// The wake errors come from the parameter file at each ratio, unless override_wake gives one pair for
// every ratio.
struct RelockOptions {
    bool override_wake = false;
    double early_ps = 0.0;
    double late_ps = 0.0;
    int seeds = default_seeds;
    // WAKE_BOOST written in standby, or -1 for its reset value
    int wake_boost = -1;
};

// The beta of the tracking records (jitter and transfer). By default the gain calibration runs
// through them, started at its own beta for the ratio, which one long run from reset finds (seed 1).
// A fixed beta instead holds beta with the calibration off, for a logic whose calibration does not
// hold beta through a record.
class TrackingBeta {
public:
    explicit TrackingBeta(int fixed_beta = 0);
    int beta(const Params& params, const DcoTable& table, int ratio);
    bool calibration() const { return fixed_ == 0; }
    std::string describe() const;

private:
    int fixed_;
    std::map<int, int> found_;
};

struct JitterOptions {
    int seeds = default_seeds;
    // the runs with one source alone
    int source_seeds = 3;
};

// fixed beta from 1 LSB upward by half LSB at one ratio: |H|^2 averaged over the seeds, the estimate over the windows
struct GainsOptions {
    int ratio = 16;
    int seeds = 3;
    int windows = 4;
};

void run_step(const Params& params, const DcoTable& table, const StepOptions& options);
void run_relock(const Params& params, const DcoTable& table, const RelockOptions& options);
void run_cold(const Params& params, const DcoTable& table, int seeds);
void run_jitter(const Params& params, const DcoTable& table, const std::string& psd_table, TrackingBeta& beta,
                const JitterOptions& options);
void run_transfer(const Params& params, const DcoTable& table, const std::string& transfer_table,
                  TrackingBeta& beta, int seeds, int row_seeds);
void run_gains(const Params& params, const DcoTable& table, const GainsOptions& options, const std::string& gains_table);
void run_hop(const Params& params, const DcoTable& table, int seeds);
void run_lol(const Params& params, const DcoTable& table, long cycles, int seeds);

// first index from which every |phase| stays within the bound, or -1 when the last is outside
long settled_from(const std::vector<double>& phases, double bound);

// first index of a run of the given length within the bound, or -1
long first_run_within(const std::vector<double>& phases, double bound, size_t length, size_t from = 0);

}  // namespace model
