// Divider bench: the run decks, FB counts against the expected ratio, DIV_TC margins and the figures
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

// Settings that every run of the bench shares
struct DividerSettings {
    double step_limit = 0.0;   // the run's maximum step, s, or less at high frequency
    double above = 1.05;       // count and wake runs go this much faster than N x 250 MHz
    double sweep_start = 0.0;  // GHz, the first frequency of the speed runs
    double sweep_ratio = 0.0;  // each frequency over the one before
    double sweep_top = 0.0;    // GHz, the sweep ends at the first frequency at or above this
};

// The speed runs' frequencies in GHz, each as the deck and the figures write it (four decimals)
std::vector<std::string> sweep_frequencies(const DividerSettings& settings);

// One reset segment: the CKDCO index of the first FB edge from the release, then one every ratio
struct DividerSegment {
    int ratio = 0;
    int preset = 0;
    int edges = 0;  // FB edges that must come before the reset returns
    int first = 0;
    double release = 0.0;  // scheduled DIV_RST fall, s
    double finish = 0.0;   // scheduled DIV_RST rise, s
};

// A clock span runs from its start to the end of the run at one CKDCO period. In a speed run every
// later span is faster, so each span's window still covers the later edges at its own gap.
struct ClockSpan {
    double from = 0.0;
    double period = 0.0;
};

struct DividerRun {
    std::string start;  // running, low, high or ramp
    std::vector<DividerSegment> segments;
    std::vector<ClockSpan> clock;
    double t_stop = 0.0;
    double max_step = 0.0;
    std::string deck;  // sources, run length and step, included by the run deck
};

// A run from its words: "running|low|high RATIO:PRESET:EDGES..." for counts from reset, where the
// clock is the first ratio's output frequency times settings.above, or "ramp RATIO" for a speed run
DividerRun plan_divider_run(const std::vector<std::string>& words, const DividerSettings& settings);

// Mode pins of a ratio: M = 1 from N = 16, S = N - 12 - 4M
struct ModePins {
    int m = 0;
    int s0 = 0;
    int s1 = 0;
};
ModePins mode_pins(int ratio);

struct DividerCounts {
    int errors = 0;
    int first_error = 0;  // the lowest FB edge, within its segment, that is wrong or missing, or 0
    int edges = 0;
    double setup_ps = 0.0;
    double hold_ps = 0.0;
    std::vector<std::string> notes;  // the FB edges of each segment by CKDCO index
};

// Checks of the run's log against its plan: no error line, the run reached t_stop, and the rows
// that ngspice states. Returns the stated row count.
size_t check_divider_log(const std::string& text, const DividerRun& run, const std::string& where);

// Counts of one run's wave (CKDCO, FB, CKD4, DIV_TC and DIV_RST in that order after the time)
DividerCounts count_divider(const Table& wave, const DividerRun& run, double vdd);

std::string format_counts(const DividerCounts& counts);
DividerCounts parse_counts(const std::string& text, const std::string& where);
DividerCounts read_counts(const std::string& path);


struct DividerFigures {
    int count_errors = 0;
    int wake_count_errors = 0;
    std::string f_max_ghz;
    double tc_setup_ps = 0.0;
    double tc_hold_ps = 0.0;
    std::vector<std::string> notes;  // every case with a wrong count, with its segments
};

struct NamedCounts {
    std::string name;
    DividerCounts counts;
};

// Count errors over the count and wake runs, the worst DIV_TC margins of those runs, and the
// highest sweep frequency below the first that any ratio counted wrong
DividerFigures divider_figures(const std::vector<NamedCounts>& counts, const std::vector<NamedCounts>& wakes,
                               const std::vector<NamedCounts>& sweeps, const std::vector<std::string>& frequencies);

}  // namespace meas
