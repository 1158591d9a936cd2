// Ring DCO: phase between events from the fitted table, and its timing noise at each edge
#pragma once

#include "dco_table.hpp"
#include "flicker.hpp"
#include "params.hpp"
#include "random.hpp"

#include <memory>
#include <vector>

namespace model {

// The phase counts DCO cycles and follows the codes without noise. The codes must be set
// before the ring starts. Noise is a timing error
// x(n) of edge n, drawn in the order of n: white FM as a random walk whose variance grows by c
// per unit time, and flicker FM as the integral of y over the same interval, so a faster ring
// (y > 0) moves its edges early.
class Dco {
public:
    Dco(const DcoTable& table, const Params& params, bool white, bool flicker, uint64_t seed);

    static constexpr double flicker_low_hz = 1e3;
    static constexpr double flicker_high_hz = 3e8;
    static constexpr int flicker_per_decade = 3;
    static constexpr long flicker_stride_cycles = 8;

    void set_codes(double t, int band, double fine, int prop);
    void set_temperature(double t, double temperature_c);
    void set_scale(double t, double scale);
    void stop(double t);
    void start(double t, double phase);

    bool running() const { return running_; }
    double phase_at(double t) const;
    double frequency() const { return frequency_; }  // cycles per ps
    double edge_time(double phase) const;            // without noise, at the present frequency
    double timing_error(long n);
    // The timing error of edge n as a lag in cycles, each step taken at the frequency it was drawn
    // at. Edge n comes when the noiseless phase reaches n plus this lag.
    double lag_cycles(long n);
    double lag() const { return lag_cycles_; }

    int band() const { return band_; }
    double fine() const { return fine_; }
    int prop() const { return prop_; }
    double temperature() const { return temperature_c_; }
    double scale() const { return scale_; }

private:
    void advance(double t);
    void update_frequency();

    const DcoTable& table_;
    double white_ps2_per_ps_;
    bool white_;
    Random white_random_;
    std::unique_ptr<FlickerFm> flicker_;

    int band_ = 32;
    double fine_ = 32.0;
    int prop_ = 16;
    double temperature_c_;
    double temperature_factor_ = 1.0;
    double scale_ = 1.0;

    bool running_ = false;
    double time_ = 0.0;
    double phase_ = 0.0;
    double frequency_ = 0.0;

    long noise_index_ = 0;
    double noise_ps_ = 0.0;
    double lag_cycles_ = 0.0;

    // The flicker processes step every few cycles, by whole cycles of a period that is renewed
    // only when the ring moves by 1 %, so that their decay factors can be kept. y is held in
    // between, which shapes it only far above 100 MHz.
    double flicker_period_ps_ = 1.0;
    long flicker_cycles_ = 0;
};

}  // namespace model
