#include "detector.hpp"

namespace model {

Detector::Detector(const Params& params, bool jitter, uint64_t seed)
    : offset_ps_(params.detector_offset_ps),
      window_ps_(params.detector_window_ps),
      delay_ps_(params.detector_delay_ps),
      jitter_ps_(params.detector_jitter_ps),
      jitter_(jitter && params.detector_jitter_ps > 0.0),
      jitter_random_(seed, stream_detector),
      window_random_(seed, stream_detector_window)
{
}

void Detector::hold()
{
    up_ = false;
    down_ = false;
}

Decision Detector::decide(double t, double phase_ps)
{
    up_ = false;
    down_ = false;
    double input = phase_ps - offset_ps_;
    if (jitter_)
        input += jitter_ps_ * jitter_random_.gaussian();
    if (window_ps_ > 0.0)
        input += window_ps_ * (window_random_.uniform() - 0.5);
    return {t, phase_ps, input > 0.0, t + delay_ps_};
}

std::optional<Decision> Detector::reference_edge(double t)
{
    if (down_)
        return decide(t, first_edge_ - t);
    if (!up_) {
        up_ = true;
        first_edge_ = t;
    }
    return std::nullopt;
}

std::optional<Decision> Detector::feedback_edge(double t)
{
    if (up_)
        return decide(t, t - first_edge_);
    if (!down_) {
        down_ = true;
        first_edge_ = t;
    }
    return std::nullopt;
}

}  // namespace model
