// Flicker FM as a sum of first-order processes
#pragma once

#include "random.hpp"

#include <cstddef>
#include <map>
#include <vector>

namespace model {

// Fractional frequency y with a single-sided S_y(f) = h / f between the lowest and highest
// corner. Corners are spaced evenly in log f, and each process carries a variance of
// h ln(ratio), which sums to h / f between them. Every process starts in its stationary state.
class FlickerFm {
public:
    FlickerFm(double h, double low_hz, double high_hz, int per_decade, uint64_t seed);

    void step(double dt_ps);
    double value() const { return value_; }
    size_t processes() const { return decay_time_ps_.size(); }

private:
    Random random_;
    std::vector<double> decay_time_ps_;
    std::vector<double> sigma_;
    std::vector<double> state_;
    double value_ = 0.0;
    struct Update {
        std::vector<double> decay;
        std::vector<double> drive;
    };
    std::map<double, Update> updates_;
};

}  // namespace model
