// Tuning runs of the loop bench: DCO frequency over scheduled code windows, and the codes for a target
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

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

std::vector<Segment> parse_windows(const std::string& text);
std::vector<CodePoint> parse_points(const std::string& text);

// Mean frequency over each segment's window, from the rising crossings of the output
std::vector<CodePoint> segment_frequencies(const std::vector<double>& out_edges,
                                           const std::vector<Segment>& segments);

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

// Time from the last clock edge before the first FB edge to that FB edge, the retimer's latency
double retiming_latency(const std::vector<double>& clock_edges, const std::vector<double>& fb_edges);

}  // namespace meas
