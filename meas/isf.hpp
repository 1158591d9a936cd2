// Impulse sensitivity of the ring from small charge kicks in one free-running transient
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

// Least-squares solution of rows x = values by Householder QR; a column that the others
// explain is an error, since its value would be arbitrary
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values);

// A trapezoidal current pulse into one ring node, centred on time
struct Kick {
    double time = 0.0;
    double charge = 0.0;  // C, positive into the node
};

constexpr double kick_ramp = 2e-12;
constexpr double kick_flat = 2e-12;

// Pairs of kicks of either sign two periods apart, so that each pair hits one phase. The next pair
// follows 1.618 periods after the second kick, a golden-ratio share of a period later in the cycle.
std::vector<Kick> plan_kicks(double start, double period, int pairs, double charge);

std::string format_kicks(const std::vector<Kick>& kicks);
std::vector<Kick> parse_kicks(const std::string& text);

// PWL current source line for the kicks (name 0 node pwl(...)), so that positive charge enters the node
std::string kick_source(const std::vector<Kick>& kicks, const std::string& name, const std::string& node);

// Crossings of every ring node through the threshold: list 2n holds node n's rising crossings
// and list 2n + 1 its falling ones
std::vector<std::vector<double>> ring_crossings(const Table& wave, const std::vector<std::string>& nodes,
                                                double threshold);

struct IsfSettings {
    double settle_periods = 0.8;  // crossings this long after a kick are left out
    double guard = 10e-12;        // and so are those this close before its centre
    double lead_periods = 3.0;    // free periods before the first kick that the fit takes
    int drift_degree = 4;         // polynomial in time for the slow drift of f, from degree 2 up
    int harmonics = 6;
    double worst_linearity = 0.10;  // largest rms half difference of paired kicks, over the rms sensitivity
};

struct KickResult {
    Kick kick;
    double phase = 0.0;        // cycles after node 0's rising crossing
    double shift = 0.0;        // s, positive when the later crossings come late
    double sensitivity = 0.0;  // shift over charge, s/C
};

struct Isf {
    double period = 0.0;
    std::vector<double> node_delay;  // cycles from node 0's rising crossing to node n's
    std::vector<KickResult> kicks;
    std::vector<double> cosine;  // h(phase) = cosine[0] + sum over m of cosine[m] cos(2 pi m phase)
    std::vector<double> sine;    //            + sine[m] sin(2 pi m phase), in s/C; sine[0] is unused
    double crossing_rms = 0.0;   // s, residual of the crossings that the fit takes
    int crossings_used = 0;
    double series_rms = 0.0;     // s/C, of the kicks about the series
    double linearity = 0.0;      // rms half difference of paired kicks over the rms sensitivity

    // Sensitivity of node n at the given phase of node 0, from node 0's by the ring's symmetry
    double at(double phase, int node = 0) const;
};

Isf fit_isf(const std::vector<std::vector<double>>& crossings, const std::vector<Kick>& kicks,
            const IsfSettings& settings);

std::string format_isf(const Isf& isf);
Isf parse_isf(const std::string& text);

// Ring node voltages at instants spread evenly over the last whole cycle of node 0 that ends
// before the given time
struct Instant {
    double phase = 0.0;
    double time = 0.0;
    std::vector<double> voltages;
};

std::vector<Instant> bias_instants(const Table& wave, const std::vector<std::string>& nodes, double threshold,
                                   double before, int count);

std::string format_instants(const std::vector<Instant>& instants);
std::vector<Instant> parse_instants(const std::string& text);

}  // namespace meas
