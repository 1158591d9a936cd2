// The model's runs, each printing its figures
#pragma once

#include "dco_table.hpp"
#include "params.hpp"

#include <cstdint>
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

// The wake errors come from the parameter file at each ratio, unless override_wake gives one pair for
// every ratio.
struct RelockOptions {
    bool override_wake = false;
    double early_ps = 0.0;
    double late_ps = 0.0;
    int seeds = 3;
};

// fixed beta 1 to 15 at one ratio: |H|^2 averaged over the seeds, the estimate over the windows
struct GainsOptions {
    int ratio = 16;
    int seeds = 3;
    int windows = 4;
};

void run_step(const Params& params, const DcoTable& table, const StepOptions& options);
void run_relock(const Params& params, const DcoTable& table, const RelockOptions& options);
void run_cold(const Params& params, const DcoTable& table);
void run_jitter(const Params& params, const DcoTable& table, const std::string& psd_table);
void run_transfer(const Params& params, const DcoTable& table, const std::string& transfer_table);
void run_gains(const Params& params, const DcoTable& table, const GainsOptions& options, const std::string& gains_table);
void run_hop(const Params& params, const DcoTable& table);
void run_lol(const Params& params, const DcoTable& table, long cycles);

// first index from which every |phase| stays within the bound, or -1 when the last is outside
long settled_from(const std::vector<double>& phases, double bound);

// first index of a run of the given length within the bound, or -1
long first_run_within(const std::vector<double>& phases, double bound, size_t length, size_t from = 0);

}  // namespace model
