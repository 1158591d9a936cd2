// 4/5 prescaler and swallow counter, counted in DCO edges
#pragma once

#include "params.hpp"
#include "random.hpp"

namespace model {

// One count cycle holds M prescaler (CKD4) edges, the first S of them after 5 DCO cycles and
// the rest after 4, so N = 4M + S. The edge that ends a cycle raises DIV_TC, and the retimer
// passes it to FB on the next DCO edge. M and S are taken at the start and at each terminal
// count.
class Divider {
public:
    Divider(const Params& params, bool jitter, uint64_t seed);

    void start(long terminal_edge, int m, int s);
    void stop() { running_ = false; }
    bool running() const { return running_; }

    long next_edge() const { return next_edge_; }
    bool terminal() const { return index_ == 0; }
    void advance(int m, int s);

    double ckd4_latency_ps() const { return ckd4_latency_ps_; }
    double fb_latency_ps() { return fb_latency_ps_ + (jitter_ ? jitter_ps_ * random_.gaussian() : 0.0); }

private:
    double ckd4_latency_ps_;
    double fb_latency_ps_;
    double jitter_ps_;
    bool jitter_;
    Random random_;

    bool running_ = false;
    long next_edge_ = 0;
    int index_ = 0;
    int m_ = 4;
    int s_ = 0;
};

}  // namespace model
