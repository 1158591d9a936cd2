#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

bool same_codes(const Controls& a, const Controls& b)
{
    return a.band == b.band && a.fine == b.fine && a.prop == b.prop;
}

}  // namespace

Loop::Loop(const Params& params, const DcoTable& table, Controller& controller, const LoopOptions& options)
    : params_(params),
      options_(options),
      controller_(controller),
      dco_(table, params, options.noise.dco_white, options.noise.dco_flicker, options.seed),
      divider_(params, options.noise.divider, options.seed),
      detector_(params, options.noise.detector, options.seed),
      reference_(params, options.noise.reference, options.seed, options.first_reference_ps)
{
    if (options.ratio < 12 || options.ratio > 18)
        throw ModelError("loop: N = " + std::to_string(options.ratio) + " is outside 12 to 18");
    controls_ = controller_.controls();
    applied_ = controls_;
    dco_.set_codes(0.0, controls_.band, controls_.fine, controls_.prop);
    if (controls_.pfd_rst)
        detector_.hold();
    if (controls_.dco_en)
        dco_.start(0.0, 0.0);
}

// events

double Loop::next_event() const
{
    double t = reference_.next_edge();
    if (!code_changes_.empty())
        t = std::min(t, code_changes_.front().time);
    if (late_pending_)
        t = std::min(t, late_time_);
    if (fb_pending_)
        t = std::min(t, fb_time_);
    if (divider_.running())
        t = std::min(t, ckd4_time_);
    return t;
}

void Loop::step()
{
    double t = next_event();
    now_ = t;
    if (!code_changes_.empty() && code_changes_.front().time == t) {
        applied_ = code_changes_.front().controls;
        code_changes_.pop_front();
        dco_.set_codes(t, applied_.band, applied_.fine, applied_.prop);
        reschedule();
    } else if (late_pending_ && late_time_ == t) {
        late_ = late_next_;
        late_pending_ = false;
    } else if (fb_pending_ && fb_time_ == t) {
        fb_pending_ = false;
        feedback_edge(t);
    } else if (divider_.running() && ckd4_time_ == t) {
        ckd4_edge(t);
    } else {
        bool rising = reference_.next_rising();
        reference_.take_edge();
        reference_edge(t, rising);
    }
}

void Loop::run_until(double t)
{
    while (next_event() <= t)
        step();
    now_ = std::max(now_, t);
}

void Loop::run_cycles(long cycles)
{
    run_until(now_ + cycles * reference_.period());
}

void Loop::reference_edge(double t, bool rising)
{
    if (rising && !controls_.pfd_rst) {
        if (auto decision = detector_.reference_edge(t))
            take(*decision);
    }
    controller_.reference_edge(rising);
    apply_controls(t);
}

void Loop::ckd4_edge(double t)
{
    long edge = divider_.next_edge();
    if (recording_)
        edges_.push_back({edge, t - divider_.ckd4_latency_ps()});

    controller_.ckd4_edge(div_tc_, late_);
    apply_controls(t);
    if (!divider_.running())
        return;

    div_tc_ = divider_.terminal();
    if (div_tc_) {
        fb_pending_ = true;
        fb_edge_ = edge + 1;
        fb_lag_ = dco_.lag_cycles(fb_edge_);
        fb_delay_ = divider_.fb_latency_ps();
    }
    divider_.advance(controls_.div_m, controls_.div_s);
    ckd4_lag_ = dco_.lag_cycles(divider_.next_edge());
    reschedule();
}

void Loop::feedback_edge(double t)
{
    if (controls_.pfd_rst)
        return;
    if (auto decision = detector_.feedback_edge(t))
        take(*decision);
}

void Loop::take(const Decision& decision)
{
    comparisons_.push_back({reference_.rises(), decision.time, decision.phase_ps, decision.late});
    late_pending_ = true;
    late_next_ = decision.late;
    late_time_ = decision.ready_time;
    controller_.comparison(decision.phase_ps, decision.late);
    apply_controls(decision.time);
}

// Codes reach the DCO after the logic's delay. REF-domain levels act at once: they move
// on REF edges, far from any DCO-derived event.
void Loop::apply_controls(double t)
{
    Controls next = controller_.controls();
    const Controls& last = code_changes_.empty() ? applied_ : code_changes_.back().controls;
    if (!same_codes(next, last)) {
        if (next.band != last.band)
            ++band_moves_;
        if (options_.logic_delay_ps > 0.0) {
            code_changes_.push_back({t + options_.logic_delay_ps, next});
        } else {
            applied_ = next;
            dco_.set_codes(t, next.band, next.fine, next.prop);
            reschedule();
        }
    }

    if (next.pfd_rst)
        detector_.hold();
    if (next.div_rst && !controls_.div_rst) {
        divider_.stop();
        fb_pending_ = false;
    }
    if (!next.dco_en && controls_.dco_en) {
        dco_.stop(t);
        divider_.stop();
        fb_pending_ = false;
    }

    bool released = !next.div_rst && controls_.div_rst;
    bool enabled = next.dco_en && !controls_.dco_en;
    controls_ = next;
    if (released && enabled) {
        if (!wake_error_set_)
            throw ModelError("loop: the ring wakes from standby, but no wake error was given");
        ++wakes_;
        wake_cycle_ = reference_.rises();
        start_aligned(t, wake_error_ps_);
    } else if (enabled) {
        dco_.start(t, 0.0);
    } else if (released) {
        if (!dco_.running())
            throw ModelError("loop: DIV_RST released with the ring off");
        // the count starts at the first DCO edge after the release
        start_divider(static_cast<long>(std::ceil(dco_.phase_at(t) - dco_.lag())) - 1);
    }
}

void Loop::start_divider(long terminal_edge)
{
    divider_.start(terminal_edge, controls_.div_m, controls_.div_s);
    div_tc_ = false;
    fb_pending_ = false;
    ckd4_lag_ = dco_.lag_cycles(divider_.next_edge());
    reschedule();
}

// Starts the ring so that the FB of a virtual terminal count at edge 0, edge N + 1, lags the
// next REF edge by the error. Codes still on their way to the DCO are applied first.
void Loop::start_aligned(double t, double phase_error_ps)
{
    while (!code_changes_.empty()) {
        applied_ = code_changes_.front().controls;
        code_changes_.pop_front();
    }
    dco_.set_codes(t, applied_.band, applied_.fine, applied_.prop);
    double target = reference_.next_rise() + phase_error_ps - params_.divider_latency_ps;
    double f = dco_.frequency();
    int ratio = 4 * controls_.div_m + controls_.div_s;
    dco_.start(t, (ratio + 1) - (target - t) * f);
    start_divider(0);
    if (ckd4_time_ < t)
        throw ModelError("loop: a first phase error of " + std::to_string(phase_error_ps) +
                         " ps cannot be set up, since the divider's first edge would come before its release");
}

// The ring's timing error is a lag in phase, not a delay added to a noiseless edge: the
// noiseless edge can lie nanoseconds in the past, and a code change would then re-time it as
// if the new code had held since then.
void Loop::reschedule()
{
    if (!divider_.running())
        return;
    long next = divider_.next_edge();
    ckd4_time_ = std::max(now_, dco_.edge_time(next + ckd4_lag_) + divider_.ckd4_latency_ps());
    if (fb_pending_)
        fb_time_ = std::max(now_, dco_.edge_time(fb_edge_ + fb_lag_) + fb_delay_);
}

// controls from outside

void Loop::release()
{
    run_until(reference_.next_rise() - 1.0);
    run_until(reference_.next_rise());
    controller_.release();
    apply_controls(now_);
}

void Loop::release_aligned(double phase_error_ps)
{
    run_until(reference_.next_rise() - 1.0);
    run_until(reference_.next_rise());
    double t = now_;
    controller_.release();
    Controls before = controls_;
    Controls next = controller_.controls();
    if (!(before.div_rst && !next.div_rst && next.dco_en))
        throw ModelError("loop: an aligned release needs the ring on and DIV_RST falling with the reset");
    controls_ = next;
    if (!same_codes(next, applied_)) {
        applied_ = next;
        code_changes_.clear();
    }
    detector_.hold();
    start_aligned(t, phase_error_ps);
}

void Loop::set_wake_error(double phase_error_ps)
{
    wake_error_set_ = true;
    wake_error_ps_ = phase_error_ps;
}

// Taken just after a rising REF edge, so that the next rise stays after the falling edge.
void Loop::jump_phase(double ps)
{
    if (!(std::fabs(ps) < reference_.period() / 2.0))
        throw ModelError("loop: a phase jump must stay within half a reference period");
    run_until(reference_.next_rise());
    reference_.shift(ps);
}

void Loop::set_temperature(double temperature_c)
{
    dco_.set_temperature(now_, temperature_c);
    reschedule();
}

void Loop::set_scale(double scale)
{
    dco_.set_scale(now_, scale);
    reschedule();
}

}  // namespace model
