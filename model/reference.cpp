#include "reference.hpp"

#include <cmath>

namespace model {

Reference::Reference(const Params& params, bool jitter, uint64_t seed, double first_ps)
    : period_ps_(params.ref_period_ps),
      first_ps_(first_ps),
      jitter_ps_(params.reference_jitter_ps),
      jitter_(jitter && params.reference_jitter_ps > 0.0),
      random_(seed, stream_reference)
{
    next_edge_ = rise_time(0);
}

// the rise already drawn takes the tones too when it lies after their start
void Reference::add_tones(const std::vector<Tone>& tones, double from_ps)
{
    tones_ = tones;
    tones_from_ps_ = from_ps;
    double rise = pending_ideal_ + modulation(pending_ideal_) + pending_jitter_;
    if (next_rising_)
        next_edge_ = rise;
    else
        next_pending_rise_ = rise;
}

double Reference::modulation(double t) const
{
    if (t < tones_from_ps_)
        return 0.0;
    double delay = 0.0;
    for (const Tone& tone : tones_)
        delay += tone.amplitude_ps * std::sin(2.0 * M_PI * tone.frequency_hz * t * 1e-12 + tone.phase_rad);
    return delay;
}

double Reference::rise_time(long k)
{
    pending_ideal_ = first_ps_ + k * period_ps_;
    pending_jitter_ = jitter_ ? jitter_ps_ * random_.gaussian() : 0.0;
    return pending_ideal_ + modulation(pending_ideal_) + pending_jitter_;
}

double Reference::next_rise() const
{
    if (next_rising_)
        return next_edge_;
    return next_pending_rise_;
}

void Reference::take_edge()
{
    if (next_rising_) {
        last_rise_ = next_edge_;
        ++rises_;
        next_pending_rise_ = rise_time(rises_);
        next_edge_ = last_rise_ + period_ps_ / 2.0;
    } else {
        next_edge_ = next_pending_rise_;
    }
    next_rising_ = !next_rising_;
}

void Reference::shift(double ps)
{
    first_ps_ += ps;
    pending_ideal_ += ps;
    if (next_rising_)
        next_edge_ += ps;
    else
        next_pending_rise_ += ps;
}

}  // namespace model
