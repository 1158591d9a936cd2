// DCO bench planning: schedules of the fixed-code runs, their decks and the checks on their logs
#pragma once

#include "dco.hpp"

#include <string>
#include <vector>

namespace meas {

// A code of a run before it is timed: held for hold seconds when periods is 0, else read
struct PlanCode {
    std::string name;
    int band = 0;
    int fine = 0;
    int prop = 0;
    int periods = 0;
    double hold = 0.0;
};

// Period estimates of the corner from the probe run: band 0 at fine 8, the fine span of band 0
// and band 63 at fine 56, each rounded as the plan writes them
struct PeriodModel {
    double t08 = 0.0;
    double fine_span = 0.0;
    double t63 = 0.0;

    double period(int band, int fine) const;
};

// Band units opened by a change of code, a fine unit counting as 0.7 of a band unit
double opened_units(int from_band, int from_fine, int to_band, int to_fine);

// Wait for the plates of opened units to settle
double plate_wait(double units);

// A timed schedule and its maximum step in ps, written with two decimals
struct Plan {
    std::vector<Step> steps;
    std::string step_ps;
};

// Codes timed back to back from 0: the first reading waits wake_at + 1 ns, a later one its plate
// wait or half a period, whichever is longer, and each lasts its periods and an eighth with 1.5 %
// to spare
Plan plan_codes(const std::vector<PlanCode>& codes, const PeriodModel& model, double wake_at);

// Time points a plan takes at its own step
long plan_points(const Plan& plan);

std::string format_schedule(const std::vector<Step>& steps);

// The probe reads the slowest code and band 0 at both fine ends, timed for the slowest corner
std::vector<Step> probe_schedule();

PeriodModel period_model(const RunRecord& probe);

// Whole numbers as integers, others with six significant digits (35, 5e-10, 1.7e-09)
std::string plain_number(double value);

// One ngspice run of the bench: its name, maximum step in ps, wake time, netlist and temperature
struct RunPlan {
    std::string name;
    std::string step_ps;
    std::string wake_at;
    std::string netlist = "merged";
    std::string temperature;
    std::vector<Step> steps;
};

std::string format_runs(const std::vector<RunPlan>& runs);

// A run at 125 C and the like starts at band 63 and opens its plates while the ring runs
bool hot_corner(double temperature);

// The tuning table's runs: every band at fine 8 and fine 56 in runs of 4, 8 or 16 bands,
// whichever takes the fewest time points
std::vector<RunPlan> table_runs(const PeriodModel& model, double temperature);

// The points run and the hot and cold runs from the tuning table's codes
std::vector<RunPlan> point_runs(const Tuning& tuning, const PeriodModel& model, const std::string& temperature);

// The run file of a schedule: code sources, wake, transient and wrdata
std::string run_file(const std::vector<Step>& steps, double vdd, const std::string& step_ps, double wake_at,
                     const std::string& temperature, const std::string& wave);

// The deck from the bench's template with the run file, and with the full netlist if asked
std::string run_deck(const std::string& template_text, const std::string& run_name, bool full);

// The instance line of pll_core with every port on the net of its own name and VSS on 0
std::string core_instance(const std::string& netlist);

// What an ngspice log shows: a run that reached its end, one stopped on too small a time step,
// or an error
enum class LogState { complete, timestep, failed };
LogState check_log(const std::string& text, std::string& reason);

// A maximum step halved and written with three decimals
std::string half_step(const std::string& step_ps);

// Sum of the runs' CPU seconds in minutes; every run named must be there and nothing else
double cpu_minutes(const std::string& text, const std::vector<std::string>& runs, const std::string& where);

// Frequency of a reading as the record's text holds it, in GHz
double recorded_ghz(const Reading& reading);

// The tuning table from the table runs' readings, sorted by band and fine code
std::string tuning_text(const std::vector<RunRecord>& records, const std::string& corner);

// The merged netlist's slowest probe code against the full netlist's, in ppm, rounded to 0.01 ppm
double merge_error_ppm(const RunRecord& merged, const RunRecord& full);

}  // namespace meas
