#include "divider.hpp"

#include <string>

namespace model {

namespace {

void check_ratio(int m, int s)
{
    if (m < 3 || m > 4 || s < 0 || s > m)
        throw ModelError("divider: M = " + std::to_string(m) + " and S = " + std::to_string(s) +
                         " are outside the counter's range");
}

}  // namespace

Divider::Divider(const Params& params, bool jitter, uint64_t seed)
    : ckd4_latency_ps_(params.ckd4_latency_ps),
      fb_latency_ps_(params.divider_latency_ps),
      jitter_ps_(params.divider_jitter_ps),
      jitter_(jitter && params.divider_jitter_ps > 0.0),
      random_(seed, stream_divider)
{
}

// a virtual terminal count at the given edge, so its FB would have been the next edge
void Divider::start(long terminal_edge, int m, int s)
{
    check_ratio(m, s);
    m_ = m;
    s_ = s;
    running_ = true;
    index_ = 0;
    next_edge_ = terminal_edge;
    advance(m, s);
}

// from the edge just taken to the next one
void Divider::advance(int m, int s)
{
    if (index_ == 0) {
        check_ratio(m, s);
        m_ = m;
        s_ = s;
    }
    next_edge_ += (index_ < s_) ? 5 : 4;
    index_ = (index_ + 1) % m_;
}

}  // namespace model
