// DCO bench measurements: ring crossings, scheduled code readings, the tuning table and its figures
#pragma once

#include "table.hpp"

#include <array>
#include <string>
#include <vector>

namespace meas {

// Threshold crossings, each placed on a cubic through the four samples around it
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, bool rising);

// One code of a run, held from start to end. It is read from the first ring crossing after
// start + settle over a whole number of periods; a step of no periods is only held.
struct Step {
    std::string name;
    int band = 0;
    int fine = 0;
    int prop = 0;
    double start = 0.0;
    double settle = 0.0;
    double end = 0.0;
    int periods = 0;
};

// Rows "name band fine prop start settle periods end", in order of time
std::vector<Step> parse_schedule(const std::string& text);
std::vector<Step> read_schedule(const std::string& path);

// A schedule as dcomeas plan writes it: times written as d.dddddde-dd (or a bare 0), the first row
// starting at 0 and each later one where the row above ends, so that a lost or cut row shows
std::vector<Step> parse_timed_schedule(const std::string& text);
std::vector<Step> read_timed_schedule(const std::string& path);

// The window runs from the first ring edge after the settling over whole periods; the frequency is
// averaged over every edge kind whose periods end before the next code
struct Reading {
    Step step;
    double from = 0.0;
    double to = 0.0;
    double frequency = 0.0;  // Hz
    double current = 0.0;    // A drawn from the supply, mean over the window
};

// The nodes are given in ring order: each rises after the one before it, and the first falls
// after the last has risen (R0 to R3 of a four-stage differential ring)
struct RunSettings {
    std::vector<std::string> nodes;  // every crossing of these, either way, marks the phase
    std::string supply = "i(vdd)";
    double vdd = 0.0;
    double step = 0.0;      // the run's maximum time step
    double guard = 10e-12;  // the next code's ramp begins this long before its start
};

// trap lengthens a ring period T read at a maximum step h by K (h/T)^2. K was measured at bands
// 0, 31 and 63 of tt, ss and ff (5.4 to 6.8) and is taken as 6.4 - 0.8 band / 63.
double trap_lengthening(int band);

// A frequency read at the given step, brought to a step of T/125, so that codes read in runs of
// different steps compare
double at_reference_step(double frequency, double step, int band);

// Every ring edge that a reading may use must be there, in the ring's order, and the wave must end
// where the schedule ends without a gap longer than the maximum step
std::vector<Reading> read_run(const Table& wave, const std::vector<Step>& steps, const RunSettings& settings);

// Supply current while the ring is stopped, and the first TAP0 edge after DCO_EN rises
struct Wake {
    double standby_current = 0.0;
    double enable = 0.0;
    double first_edge = 0.0;  // TAP0 through half supply
    double full_swing = 0.0;  // the same edge through 90 % of the supply
};

// With a ring node given, the tap's first edge must follow that node's first rise after the wake
// by less than half a period
Wake read_wake(const Table& wave, const std::string& enable, const std::string& tap, const std::string& supply,
               double vdd, double standby_from, double standby_to, const std::string& ring = "");

// Mean of -i over [from, to], trapezoidal, with the ends interpolated
double mean_current(const std::vector<double>& time, const std::vector<double>& current, double from, double to);

// Mean of -i between the first and last samples in [from, to]
double standby_current(const std::vector<double>& time, const std::vector<double>& current, double from, double to);

// Readings and wake lines as the runs leave them
struct RunRecord {
    std::vector<Reading> readings;
    bool has_wake = false;
    Wake wake;

    const Reading& reading(const std::string& name) const;
};

std::string format_record(const RunRecord& record);
// Numbers must have the form format_record gives them, and a reading's span must hold its periods
RunRecord parse_record(const std::string& text);
RunRecord read_record(const std::string& path);

// The readings must be the schedule's read steps, one for one and in order
void check_record(const RunRecord& record, const std::vector<Step>& steps, const std::string& what);

// Tuning table: every band at fine 8 and fine 56 with the prop bank idle, f in GHz
constexpr int bands = 64;
constexpr int fine_low = 8;
constexpr int fine_high = 56;
constexpr int prop_idle = 16;

struct Tuning {
    std::array<double, bands> fine8{};
    std::array<double, bands> fine56{};
};

Tuning parse_tuning(const std::string& text);
Tuning read_tuning(const std::string& path);

struct TableFigures {
    double f_high = 0.0;
    double f_low = 0.0;
    double overlap_min_pct = 0.0;
    int overlap_min_band = 0;
    double band_step_lsb_min = 0.0;
    double band_step_lsb_max = 0.0;
    double band_step_period_lsb_min = 0.0;
    double band_step_period_lsb_max = 0.0;
    int band_step_period_min_band = 0;
    int band_step_period_max_band = 0;
    double fine_lsb_max_pct = 0.0;
    double fine_span_steps_min = 0.0;
    double search_f_max = 0.0;
    int search_band = 0;
};

// The band step of a hop in the period domain: the shift of the fine word that keeps the period
// when the band moves from b to b + 1 with the word near mid-scale, in fine LSB of band b + 1
double band_step_period(const Tuning& tuning, int band);

TableFigures analyse(const Tuning& tuning);

struct Code {
    int band = 0;
    int fine = 0;
};

// The band whose fine code for f_ghz lies nearest 32, and that code
Code code_for(const Tuning& tuning, double f_ghz);

// Figures of the fixed-code runs
struct PointFigures {
    double f_4g = 0.0;
    double standby_pct = 0.0;
    double start_ps = 0.0;
    double drift_hot_pct = 0.0;
    double drift_cold_pct = 0.0;
    double prop_lsb_ppm = 0.0;
    double power_mw_3g0 = 0.0;
    double power_mw_4g5 = 0.0;
    double f_3g0 = 0.0;
    double f_4g5 = 0.0;
    double search_f_max = 0.0;
};

// The points run holds the readings base (the 4 GHz code), prop0, prop31, prop0_again, f3g0,
// f4g5 and search, and its wake; the hot and cold runs hold base
PointFigures point_figures(const RunRecord& points, const RunRecord& hot, const RunRecord& cold, double vdd,
                           const TableFigures& table);

}  // namespace meas
