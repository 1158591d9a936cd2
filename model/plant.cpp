#include "plant.hpp"

namespace model {

Plant::Plant(const Params& params, const DcoTable& table, const Presets& presets, const LoopOptions& options)
    : logic(presets), loop(params, table, logic, options), params_(params), table_(table)
{
    if (!presets.enable && presets.ratio != options.ratio)
        throw ModelError("plant: the presets and the loop disagree on N");
    name_ = "N = " + std::to_string(options.ratio) + ", seed " + std::to_string(options.seed);
}

namespace {

Presets from_reset(int ratio)
{
    Presets presets;
    presets.ratio = ratio;
    return presets;
}

LoopOptions noisy(int ratio, uint64_t seed)
{
    LoopOptions options;
    options.ratio = ratio;
    options.seed = seed;
    options.noise = NoiseSwitches::all();
    return options;
}

}  // namespace

Plant::Plant(const Params& params, const DcoTable& table, int ratio, uint64_t seed)
    : Plant(params, table, from_reset(ratio), noisy(ratio, seed))
{
}

void Plant::start_sequencer()
{
    loop.release();
    // the clk_ref domain leaves reset on its second edge
    loop.run_cycles(3);
    if (loop.ratio() != 16)
        write_register(register_ratio, loop.ratio());
}

void Plant::write_register(int address, int value)
{
    logic.write_register(address, value);
    require(loop.run_until_true(4, [&] { return !logic.write_pending(); }), "a register write");
}

bool Plant::wait_lock(long limit)
{
    return loop.run_until_true(limit, [&] { return logic.lock(); });
}

void Plant::start_locked(long settle_cycles)
{
    start_sequencer();
    require(wait_lock(8000), "lock from reset");
    loop.run_cycles(settle_cycles);
    require(logic.lock() && logic.tracking(), "tracking in lock after settling");
}

bool Plant::wait_state(int state, long limit)
{
    return loop.run_until_true(limit, [&] { return logic.state() == state; });
}

void Plant::enter_standby(long limit)
{
    logic.set_standby(true);
    require(wait_state(state_standby, limit), "standby entry");
}

// Returns the index of the first comparison after the wake.
size_t Plant::wake(double phase_error_ps)
{
    size_t first = loop.comparisons().size();
    loop.set_wake_error(phase_error_ps);
    logic.set_standby(false);
    long wakes = loop.wakes();
    require(loop.run_until_true(8, [&] { return loop.wakes() > wakes; }), "the wake");
    return first;
}

double Plant::aim(int band, double word)
{
    double target_ghz = loop.ratio() * 1000.0 / params_.ref_period_ps;
    double scale = target_ghz / table_.frequency_ghz(band, word, 16, loop.dco().temperature());
    loop.set_scale(scale);
    return scale;
}

void Plant::require(bool condition, const std::string& what) const
{
    if (!condition)
        throw ModelError(name_ + ": " + what + " did not happen");
}

}  // namespace model
