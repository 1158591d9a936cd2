// Fixed-seed random numbers, the same sequence with every library
#pragma once

#include <cstdint>

namespace model {

// A 64-bit LCG with Box-Muller, as in the RTL loop harness. Each noise source takes its own
// stream of one seed, so that switching one source off leaves the others' draws unchanged.
class Random {
public:
    explicit Random(uint64_t seed, uint64_t stream = 0);

    double uniform();
    double gaussian();

private:
    uint64_t state_;
    double spare_ = 0.0;
    bool spare_valid_ = false;
};

// Streams of the loop's noise sources
enum Stream : uint64_t {
    stream_dco_white = 1,
    stream_dco_flicker = 2,
    stream_reference = 3,
    stream_detector = 4,
    stream_divider = 5,
    stream_detector_window = 6,
};

}  // namespace model
