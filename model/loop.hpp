// Event loop: REF, CKD4, FB, code and LATE edges between the logic and the analog blocks
#pragma once

#include "controller.hpp"
#include "dco.hpp"
#include "dco_table.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "params.hpp"
#include "reference.hpp"

#include <deque>
#include <vector>

namespace model {

struct NoiseSwitches {
    bool dco_white = false;
    bool dco_flicker = false;
    bool reference = false;
    bool detector = false;
    bool divider = false;

    static NoiseSwitches all() { return {true, true, true, true, true}; }
    static NoiseSwitches none() { return {}; }
};

struct LoopOptions {
    int ratio = 16;
    uint64_t seed = 1;
    NoiseSwitches noise;
    // clock to code at the DCO: the cosim's 20 ps and half of the dac_bridge's 10 ps edge
    double logic_delay_ps = 25.0;
    double first_reference_ps = 1000.0;
};

struct Comparison {
    long cycle;
    double time;
    double phase_ps;
    bool late;
};

// the DCO edge behind a CKD4 edge, with its noise
struct EdgeSample {
    long index;
    double time_ps;
};

class Loop {
public:
    Loop(const Params& params, const DcoTable& table, Controller& controller, const LoopOptions& options);

    // Releases the controller's reset on the next rising REF edge. The aligned form starts the
    // ring and divider so that the first FB lags the following REF edge by the given error.
    void release();
    void release_aligned(double phase_error_ps);

    // first comparison's phase error after a wake from standby
    void set_wake_error(double phase_error_ps);

    void run_until(double t);
    void run_cycles(long cycles);
    template <typename Predicate>
    bool run_until_true(long limit, Predicate predicate)
    {
        for (long k = 0; k < limit; ++k) {
            if (predicate())
                return true;
            run_cycles(1);
        }
        return predicate();
    }

    // REF jumps later by the given time (less than half a period either way), so the phase
    // error at the detector falls by it from the next comparison on
    void jump_phase(double ps);

    void set_temperature(double temperature_c);
    void set_scale(double scale);
    void record_edges(bool record) { recording_ = record; }

    double now() const { return now_; }
    long cycles() const { return reference_.rises(); }
    int ratio() const { return options_.ratio; }
    Reference& reference() { return reference_; }
    Dco& dco() { return dco_; }
    const std::vector<Comparison>& comparisons() const { return comparisons_; }
    std::vector<EdgeSample>& edges() { return edges_; }
    long band_moves() const { return band_moves_; }
    long wakes() const { return wakes_; }
    // the REF edge (a count of rises, as Comparison::cycle) on which the last wake released the ring
    long wake_cycle() const { return wake_cycle_; }

private:
    double next_event() const;
    void step();
    void reference_edge(double t, bool rising);
    void ckd4_edge(double t);
    void feedback_edge(double t);
    void apply_controls(double t);
    void take(const Decision& decision);
    void start_aligned(double t, double phase_error_ps);
    void start_divider(long terminal_edge);
    void reschedule();

    const Params& params_;
    LoopOptions options_;
    Controller& controller_;
    Dco dco_;
    Divider divider_;
    Detector detector_;
    Reference reference_;
    Controls controls_;

    double now_ = 0.0;

    double ckd4_time_ = 0.0;
    double ckd4_lag_ = 0.0;
    bool div_tc_ = false;

    bool fb_pending_ = false;
    long fb_edge_ = 0;
    double fb_lag_ = 0.0;
    double fb_delay_ = 0.0;
    double fb_time_ = 0.0;

    struct CodeChange {
        double time;
        Controls controls;
    };
    std::deque<CodeChange> code_changes_;
    Controls applied_;

    bool late_ = false;
    bool late_pending_ = false;
    bool late_next_ = false;
    double late_time_ = 0.0;

    bool wake_error_set_ = false;
    double wake_error_ps_ = 0.0;

    bool recording_ = false;
    std::vector<Comparison> comparisons_;
    std::vector<EdgeSample> edges_;
    long band_moves_ = 0;
    long wakes_ = 0;
    long wake_cycle_ = -1;
};

}  // namespace model
