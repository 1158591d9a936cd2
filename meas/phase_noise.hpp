// Ring phase noise from the impulse sensitivity and the node current noise at the cycle's bias points
#pragma once

#include "isf.hpp"
#include "table.hpp"

#include <map>
#include <string>
#include <vector>

namespace meas {

// One-sided current noise S(f) = white + flicker / f in A^2/Hz
struct NoiseFit {
    double white = 0.0;
    double flicker = 0.0;  // A^2
    double misfit = 0.0;   // largest |fit / S - 1| over the fitted band
};

// Fitted on the relative error over [from, to]; a negative part is dropped and the other refitted
NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to);

// Device groups, each noisy in its own way over the cycle
const std::vector<std::string>& noise_groups();
std::string device_group(const std::string& device);

// One .noise run's spectra (ngspice's noise1 plot written by wrdata all), in A^2/Hz: the output total
// and the sum of each group's devices. The output is the held node's current through a 1 ohm
// transresistance, and every device's own total is the column that its generators' names extend.
struct NodeNoise {
    std::vector<double> frequency;
    std::vector<double> total;
    std::map<std::string, std::vector<double>> groups;
};

NodeNoise node_noise(const Table& table);

// White FM c (the two-sided PSD of the timing error's rate, s^2/s) and flicker FM h (one-sided
// S_y(f) = h / f) of each group and of the whole ring
struct Source {
    std::string name;
    double white_fm = 0.0;
    double flicker_fm = 0.0;
};

struct PhaseNoise {
    double frequency = 0.0;
    double white_fm = 0.0;
    double flicker_fm = 0.0;
    std::vector<Source> sources;
    double worst_misfit = 0.0;  // of the node totals' fits
};

// fits[instant][node][group] at the instants' phases of node 0. A node's timing error rate is
// h_n(phase) i_n(t). White noise adds the cycle mean of h^2 times the two-sided PSD (half the
// one-sided fit) over nodes and groups. Flicker of one group is one slow process whose amplitude
// follows the bias, so it acts through the cycle mean of h times sqrt(flicker), squared, and adds
// over nodes and groups, as in Hajimiri and Lee, "A general theory of phase noise in electrical
// oscillators". Sources shared by several nodes (the header) are taken as independent at each.
PhaseNoise combine(const Isf& isf, const std::vector<double>& phases,
                   const std::vector<std::vector<std::map<std::string, NoiseFit>>>& fits,
                   const std::vector<std::vector<NoiseFit>>& totals);

// L(offset) in dBc/Hz: f0^2 c / df^2 for white FM and f0^2 h / (2 df^3) for flicker FM
double phase_noise_dbc(double f0, double white_fm, double flicker_fm, double offset);

// rms of the timing error accumulated over tau by white FM, and by flicker FM from low_frequency up
double white_jitter(double white_fm, double tau);
double flicker_jitter(double flicker_fm, double tau, double low_frequency);

}  // namespace meas
