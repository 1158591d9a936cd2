// The Verilated logic closed around the loop, with the sequences the runs share
#pragma once

#include "dco_table.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <string>
#include <vector>

namespace model {

// BETA_MIN and BETA_MAX as the logic holds them in BETA[9:5] and BETA[14:10], in half prop LSB
struct BetaBounds {
    int least;
    int greatest;
};

// Beta through a record. A record in which beta moves by more than one step (its least and greatest
// more than one apart) fails with an error that names the record and the betas in their order.
class BetaTrace {
public:
    void sample(int beta);
    bool empty() const { return path_.empty(); }
    int least() const;
    int greatest() const;
    // the betas as they came, each once a run: "4 5 4"
    std::string path() const;
    void check(const std::string& record) const;

private:
    std::vector<int> path_;
};

class Plant {
public:
    Plant(const Params& params, const DcoTable& table, const Presets& presets, const LoopOptions& options);
    // from reset at N with every noise on
    Plant(const Params& params, const DcoTable& table, int ratio = 16, uint64_t seed = 1);
    // adds its reference cycles to the model's CPU count
    ~Plant();
    Plant(const Plant&) = delete;
    Plant& operator=(const Plant&) = delete;

    // sequencer start: reset released on a REF edge, then the ratio written before the search
    void start_sequencer();
    void write_register(int address, int value);
    bool wait_lock(long limit);

    // sequencer start to lock, then a settling time in tracking
    void start_locked(long settle_cycles);
    bool wait_state(int state, long limit);

    // Sequencer start with BETA written before the search (the gain calibration starts from it, or
    // holds it when off), then lock and a settling time in tracking
    void start_tracking(int beta, bool calibration, long settle_cycles);
    // the gain calibration on or off, and BETA, through read-modify-write of their registers
    void set_calibration(bool on);
    void write_beta(int beta);
    BetaBounds beta_bounds();

    // runs to the given time, sampling beta every 16 reference cycles
    BetaTrace run_tracing_beta(double until_ps);

    // standby through the logic's own handshake, and the wake with a given first phase error
    void enter_standby(long limit = 200);
    size_t wake(double phase_error_ps);

    // Scales the ring so that N times the reference falls at the given band and word at prop
    // 16 and the present temperature, and returns the scale.
    double aim(int band, double word);

    // fails the run with a message when a condition does not hold
    void require(bool condition, const std::string& what) const;

    Logic logic;
    Loop loop;

private:
    const Params& params_;
    const DcoTable& table_;
    std::string name_;
};

}  // namespace model
