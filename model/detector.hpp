// Tri-state phase detector and arbiter
#pragma once

#include "params.hpp"
#include "random.hpp"

#include <optional>

namespace model {

struct Decision {
    double time;        // later input edge, ps
    double phase_ps;    // FB lag behind REF
    bool late;
    double ready_time;  // LATE valid at mid-rail
};

// The first edge of REF or FB sets UP or DN, and the other one completes the comparison.
// LATE is 1 when the lag, less the offset, plus the input-referred jitter and a uniform draw
// across the decision window, is above zero, so inside the window the chance of LATE rises
// linearly from 0 to 1. PFD_RST holds the detector idle.
class Detector {
public:
    Detector(const Params& params, bool jitter, uint64_t seed);

    void hold();
    std::optional<Decision> reference_edge(double t);
    std::optional<Decision> feedback_edge(double t);

private:
    Decision decide(double t, double phase_ps);

    double offset_ps_;
    double window_ps_;
    double delay_ps_;
    double jitter_ps_;
    bool jitter_;
    Random jitter_random_;
    Random window_random_;

    bool up_ = false;
    bool down_ = false;
    double first_edge_ = 0.0;
};

}  // namespace model
