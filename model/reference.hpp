// Reference clock: period, white jitter and optional phase tones
#pragma once

#include "params.hpp"
#include "random.hpp"

#include <vector>

namespace model {

struct Tone {
    double frequency_hz;
    double amplitude_ps;
    double phase_rad;
};

// Rising edge k lies at first + k T, delayed by the tones and by white jitter. The tones
// take effect at the edges from a chosen time on. Falling edges follow at half a period.
class Reference {
public:
    Reference(const Params& params, bool jitter, uint64_t seed, double first_ps);

    void add_tones(const std::vector<Tone>& tones, double from_ps);
    double modulation(double t) const;

    double period() const { return period_ps_; }
    double next_edge() const { return next_edge_; }
    bool next_rising() const { return next_rising_; }
    double next_rise() const;
    long rises() const { return rises_; }
    void take_edge();

    // moves every rising edge not yet taken later by the given time
    void shift(double ps);

private:
    double rise_time(long k);

    double period_ps_;
    double first_ps_;
    double jitter_ps_;
    bool jitter_;
    Random random_;
    std::vector<Tone> tones_;
    double tones_from_ps_ = 0.0;

    long rises_ = 0;
    bool next_rising_ = true;
    double next_edge_;
    double last_rise_ = 0.0;
    double next_pending_rise_ = 0.0;
    double pending_ideal_ = 0.0;
    double pending_jitter_ = 0.0;
};

}  // namespace model
