#include "random.hpp"

#include <cmath>

namespace model {

namespace {

uint64_t mix(uint64_t value)
{
    value += 0x9e3779b97f4a7c15ULL;
    value = (value ^ (value >> 30)) * 0xbf58476d1ce4e5b9ULL;
    value = (value ^ (value >> 27)) * 0x94d049bb133111ebULL;
    return value ^ (value >> 31);
}

}  // namespace

Random::Random(uint64_t seed, uint64_t stream) : state_(mix(seed ^ mix(stream))) {}

double Random::uniform()
{
    state_ = state_ * 6364136223846793005ULL + 1442695040888963407ULL;
    return (static_cast<double>(state_ >> 11) + 0.5) / 9007199254740992.0;
}

double Random::gaussian()
{
    if (spare_valid_) {
        spare_valid_ = false;
        return spare_;
    }
    double u1 = uniform();
    double u2 = uniform();
    double radius = std::sqrt(-2.0 * std::log(u1));
    spare_ = radius * std::sin(2.0 * M_PI * u2);
    spare_valid_ = true;
    return radius * std::cos(2.0 * M_PI * u2);
}

}  // namespace model
