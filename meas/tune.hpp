// Tuning runs of the loop bench: code schedules, their decks, DCO frequency over each window, and the codes for a target
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

// One schedule row: a code held for `duration` seconds after `settle`, read over at least `periods`
struct ScheduleRow {
    int band = 0;
    int fine = 0;
    double settle = 0.0;
    double duration = 0.0;
    int periods = 0;
};

// One code held in a tuning run: its mean frequency is read over every whole output period from the
// first rising edge after `from` to the last edge before `until`, at least `periods` of them
struct Segment {
    int band = 0;
    int fine = 0;
    double from = 0.0;
    double until = 0.0;
    int periods = 0;
};

struct CodePoint {
    int band = 0;
    int fine = 0;
    double f_ghz = 0.0;
};

// Plain tables of the tuning runs. Each must hold exactly `rows` rows, the count its caller states;
// errors name `where` (the file) and the line.
std::vector<ScheduleRow> parse_schedule(const std::string& text, size_t rows, const std::string& where);
std::vector<Segment> parse_windows(const std::string& text, size_t rows, const std::string& where);

// Point lists as segment_frequencies writes them, every frequency with 7 decimals, so that a row cut
// inside its last number is refused
std::vector<CodePoint> parse_points(const std::string& text, size_t rows, const std::string& where);
std::string format_points(const std::vector<CodePoint>& points);

// Schedules of the loop bench as "band fine settle duration periods" text. The coarse run holds bands
// 0, 32 and 63 at fine 8 and 56, each long enough for two periods at the slowest corner. The fine run
// holds three codes 6 apart around the estimate (at least 16 periods each, 17.5 at the target), the
// lowest twice and the highest twice, so that the first and last rows can carry other prop codes.
std::string coarse_schedule();
std::string fine_schedule(int band, double estimate, double target_ghz);
constexpr size_t coarse_rows = 6;
constexpr size_t fine_rows = 5;

// Windows of a schedule run from `start` seconds, as "band fine from until periods" text
std::string windows_text(const std::vector<ScheduleRow>& schedule, double start);

// The code sources of a tuning deck and its stop time, the last window's end. Band and prop codes
// are binary, the fine code a thermometer; each code change ramps over `edge` seconds and is done
// where the previous window ends. props holds one prop code a window.
std::string tuning_sources(const std::vector<Segment>& windows, const std::vector<int>& props, double vdd, double edge);

// Mean frequency over each segment's window, from the rising crossings of the output. Every window
// must hold its edges with no gap (meas::window_edges at the window's shortest spacing) and more than
// `periods` of them, and the run must end where the last window does.
std::vector<CodePoint> segment_frequencies(const std::vector<double>& out_edges,
                                           const std::vector<Segment>& segments, double run_end);

// Fine code for the target inside one band, from two codes of that band. The period is taken as
// linear in the code, since it follows the bank's capacitance.
double fine_for_target(const CodePoint& a, const CodePoint& b, double target_ghz);

// The same from three codes of one band, with the period a parabola through them, so the bank's
// curvature between the codes is measured rather than assumed; the root taken is the one on the
// branch where the period rises with the code.
double fine_for_target(const std::vector<CodePoint>& points, double target_ghz);

struct BandChoice {
    int band = 0;
    double fine = 0.0;
};

// Band whose fine code for the target lies nearest mid-scale. Every measured band needs two fine
// codes; the periods at those codes are interpolated over the band code by a polynomial through
// the measured bands.
BandChoice choose_band(const std::vector<CodePoint>& points, double target_ghz, int highest_band, double mid);

// Time from the last clock edge before the first FB edge to that FB edge, the retimer's latency.
// The clock's edges from four periods before FB (or its first edge) to one period after must all be there.
double retiming_latency(const std::vector<double>& clock_edges, const std::vector<double>& fb_edges);

}  // namespace meas
