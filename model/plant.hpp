// The Verilated logic closed around the loop, with the sequences the runs share
#pragma once

#include "dco_table.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <string>

namespace model {

class Plant {
public:
    Plant(const Params& params, const DcoTable& table, const Presets& presets, const LoopOptions& options);
    // from reset at N with every noise on
    Plant(const Params& params, const DcoTable& table, int ratio = 16, uint64_t seed = 1);

    // sequencer start: reset released on a REF edge, then the ratio written before the search
    void start_sequencer();
    void write_register(int address, int value);
    bool wait_lock(long limit);

    // sequencer start to lock, then a settling time in tracking
    void start_locked(long settle_cycles);
    bool wait_state(int state, long limit);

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
