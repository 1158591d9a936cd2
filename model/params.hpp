// Loop model parameters of one corner, as the model bench's fit program writes them
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DcoPoint {
    int band;
    int fine;
    int prop;
    double temperature_c;
    double f_ghz;
    int line;
};

// first comparison after a wake at one ratio, from the transistor wake runs with the ring fast
// (early) and slow (late)
struct WakeError {
    int ratio;
    double early_ps;
    double late_ps;
    int line;
};

struct NoiseSource {
    std::string name;
    double white_fm_ps2_per_ns;
    double flicker_fm;
};

struct Params {
    std::string path;
    std::string corner;
    double temperature_c = 0.0;
    double vdd = 0.0;
    double ref_period_ps = 0.0;
    std::vector<DcoPoint> dco;
    double divider_latency_ps = 0.0;
    double ckd4_latency_ps = 0.0;
    double detector_offset_ps = 0.0;
    double detector_window_ps = 0.0;
    double detector_delay_ps = 100.0;
    std::vector<WakeError> wake_errors;
    bool has_white_fm = false;
    bool has_flicker_fm = false;
    double dco_white_fm_ps2_per_ns = 0.0;
    double dco_flicker_fm = 0.0;
    double reference_jitter_ps = 0.0;
    double detector_jitter_ps = 0.0;
    double divider_jitter_ps = 0.0;
    std::vector<NoiseSource> noise_sources;
    std::string source;
};

// Strict: an unknown or repeated key, a missing required key, a line that does not parse or a
// value out of its range is an error that names the file and line.
Params parse_params(const std::string& text, const std::string& name);
Params read_params(const std::string& path);

// The wake error measured at this ratio; an error when the file holds none for it.
const WakeError& wake_error(const Params& params, int ratio);

}  // namespace model
