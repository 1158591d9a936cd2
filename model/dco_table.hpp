// DCO frequency over band, fine, prop and temperature, fitted to the measured points
#pragma once

#include "params.hpp"

#include <map>
#include <string>
#include <vector>

namespace model {

// The period is a polynomial in the fine code within a measured band (linear through two codes,
// quadratic through three or more), since each fine unit adds its capacitance to the ring's load
// and the delay follows the load: a straight line in ln f or in f through two codes would put f
// up to 90 ppm high between them in a hot ring. ln f is linear in band between measured bands,
// and f is times the factors (1 + k_prop (prop - 16)), with one k_prop below 16 and one above,
// and t(temperature).
// A band with one measured code takes the period slope per fine LSB of the nearest band with
// more, since the fine bank adds the same delay to every band.
class DcoTable {
public:
    explicit DcoTable(const Params& params);

    static constexpr int band_reach = 2;
    static constexpr double temperature_reach_c = 5.0;

    double frequency_ghz(int band, double fine, int prop, double temperature_c) const;
    double log_base(int band, double fine) const;
    double prop_factor(int prop) const;
    double temperature_factor(double temperature_c) const;

    // the fine code that gives f in a band, and the shift of the word that keeps f across a move
    double fine_for(int band, double f_ghz, int prop, double temperature_c) const;
    double band_step(int from, int to, double fine) const;

    // The bands either side of the anchor take the anchor's period curve, shifted by the given
    // step in fine LSB at the anchor's mean period slope over fine 0 to 64. The anchor's own
    // band is unchanged, so a ring running in it keeps its frequency.
    void set_band_step(int anchor, double step_lsb);

    double nominal_temperature_c() const { return nominal_temperature_c_; }
    // the prop LSB's share of f over both sides, and on the side below 16 and above it
    double prop_gain() const { return prop_gain_; }
    double prop_gain_below() const { return side_gain_[0]; }
    double prop_gain_above() const { return side_gain_[1]; }
    bool reaches_band(int band) const;
    int nearest_band(double f_ghz, double fine) const;
    std::vector<std::string> summary() const;

private:
    struct Curve {
        int band = 0;
        std::vector<double> fines;
        std::vector<double> periods;
        int order = 0;
        double coefficient[3] = {0.0, 0.0, 0.0};
        double borrowed_slope_ps = 0.0;
        int borrowed_from = -1;

        double period_ps(double fine) const;
        double log_f(double fine) const;
        double slope(double fine) const;
    };

    double curve_log(int band, double fine) const;

    double nominal_temperature_c_;
    std::map<int, Curve> curves_;
    double prop_gain_ = 0.0;
    double side_gain_[2] = {0.0, 0.0};
    int side_points_[2] = {0, 0};
    int prop_points_ = 0;
    std::map<double, double> temperature_logs_;
    std::vector<std::string> notes_;
    int step_anchor_ = -1;
    double step_ps_ = 0.0;
    mutable std::vector<double> cache_;
};

}  // namespace model
