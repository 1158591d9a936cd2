#include "flicker.hpp"

#include "params.hpp"

#include <cmath>

namespace model {

FlickerFm::FlickerFm(double h, double low_hz, double high_hz, int per_decade, uint64_t seed)
    : random_(seed, stream_dco_flicker)
{
    if (!(h >= 0.0) || !(low_hz > 0.0) || !(high_hz > low_hz) || per_decade < 1)
        throw ModelError("flicker FM: needs h >= 0, 0 < low < high and at least one process a decade");
    int count = static_cast<int>(std::ceil(std::log10(high_hz / low_hz) * per_decade)) + 1;
    double ratio = std::pow(high_hz / low_hz, 1.0 / (count - 1));
    double variance = h * std::log(ratio);
    for (int k = 0; k < count; ++k) {
        double corner = low_hz * std::pow(ratio, k);
        decay_time_ps_.push_back(1e12 / (2.0 * M_PI * corner));
        sigma_.push_back(std::sqrt(variance));
        state_.push_back(sigma_.back() * random_.gaussian());
        value_ += state_.back();
    }
}

// exact update of each process over dt, with the factors kept for the few steps in use
void FlickerFm::step(double dt_ps)
{
    auto found = updates_.find(dt_ps);
    if (found == updates_.end()) {
        if (updates_.size() > 32)
            updates_.clear();
        Update update;
        for (size_t k = 0; k < state_.size(); ++k) {
            update.decay.push_back(std::exp(-dt_ps / decay_time_ps_[k]));
            update.drive.push_back(sigma_[k] * std::sqrt(1.0 - update.decay[k] * update.decay[k]));
        }
        found = updates_.emplace(dt_ps, update).first;
    }
    const Update& update = found->second;
    value_ = 0.0;
    for (size_t k = 0; k < state_.size(); ++k) {
        state_[k] = state_[k] * update.decay[k] + update.drive[k] * random_.gaussian();
        value_ += state_[k];
    }
}

}  // namespace model
