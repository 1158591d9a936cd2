#include "dco.hpp"

#include <cmath>

namespace model {

Dco::Dco(const DcoTable& table, const Params& params, bool white, bool flicker, uint64_t seed)
    : table_(table),
      white_ps2_per_ps_(params.dco_white_fm_ps2_per_ns * 1e-3),
      white_(white && params.dco_white_fm_ps2_per_ns > 0.0),
      white_random_(seed, stream_dco_white),
      temperature_c_(params.temperature_c)
{
    if (flicker && params.dco_flicker_fm > 0.0)
        flicker_ = std::make_unique<FlickerFm>(params.dco_flicker_fm, flicker_low_hz, flicker_high_hz,
                                               flicker_per_decade, seed);
}

void Dco::update_frequency()
{
    frequency_ = table_.frequency_ghz(band_, fine_, prop_, table_.nominal_temperature_c()) * 1e-3 *
                 temperature_factor_ * scale_;
}

void Dco::advance(double t)
{
    if (running_) {
        if (t < time_)
            throw ModelError("dco: time ran backwards");
        phase_ += frequency_ * (t - time_);
    }
    time_ = t;
}

void Dco::set_codes(double t, int band, double fine, int prop)
{
    advance(t);
    band_ = band;
    fine_ = fine;
    prop_ = prop;
    update_frequency();
}

void Dco::set_temperature(double t, double temperature_c)
{
    advance(t);
    temperature_c_ = temperature_c;
    temperature_factor_ = table_.temperature_factor(temperature_c);
    update_frequency();
}

void Dco::set_scale(double t, double scale)
{
    if (!(scale > 0.0))
        throw ModelError("dco: the frequency scale must be above zero");
    advance(t);
    scale_ = scale;
    update_frequency();
}

void Dco::stop(double t)
{
    advance(t);
    running_ = false;
}

// A restarted ring keeps no timing error from before its stop.
void Dco::start(double t, double phase)
{
    if (!(frequency_ > 0.0))
        throw ModelError("dco: the ring starts before its codes are set");
    time_ = t;
    phase_ = phase;
    running_ = true;
    noise_index_ = static_cast<long>(std::floor(phase));
    noise_ps_ = 0.0;
    lag_cycles_ = 0.0;
}

double Dco::phase_at(double t) const
{
    return running_ ? phase_ + frequency_ * (t - time_) : phase_;
}

double Dco::edge_time(double phase) const
{
    if (!running_)
        throw ModelError("dco: an edge was asked of a stopped ring");
    return time_ + (phase - phase_) / frequency_;
}

double Dco::timing_error(long n)
{
    if (n < noise_index_)
        throw ModelError("dco: noise asked out of the order of the edges");
    long cycles = n - noise_index_;
    if (cycles == 0)
        return noise_ps_;
    double period = 1.0 / frequency_;
    double interval = cycles * period;
    double before = noise_ps_;

    if (white_)
        noise_ps_ += std::sqrt(white_ps2_per_ps_ * interval) * white_random_.gaussian();

    if (flicker_) {
        // y held over the interval, so the ring runs y faster and its edge comes early by y dt
        noise_ps_ -= flicker_->value() * interval;
        flicker_cycles_ += cycles;
        if (flicker_cycles_ >= flicker_stride_cycles) {
            if (std::fabs(period / flicker_period_ps_ - 1.0) > 0.01)
                flicker_period_ps_ = period;
            flicker_->step(flicker_cycles_ * flicker_period_ps_);
            flicker_cycles_ = 0;
        }
    }

    noise_index_ = n;
    lag_cycles_ += (noise_ps_ - before) * frequency_;
    return noise_ps_;
}

double Dco::lag_cycles(long n)
{
    timing_error(n);
    return lag_cycles_;
}

}  // namespace model
