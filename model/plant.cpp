#include "plant.hpp"

#include "report.hpp"

#include <algorithm>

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

Plant::~Plant()
{
    count_reference_cycles(loop.cycles());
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

void Plant::start_tracking(int beta, bool calibration, long settle_cycles)
{
    start_sequencer();
    set_calibration(calibration);
    write_beta(beta);
    require(wait_lock(8000), "lock from reset");
    loop.run_cycles(settle_cycles);
    require(logic.lock() && logic.tracking(), "tracking in lock after settling");
    if (!calibration)
        require(logic.beta() == beta, format("beta held at %d (it is %d)", beta, logic.beta()));
}

// CONTROL[0] enables the calibration; its other bits are kept
void Plant::set_calibration(bool on)
{
    int control = logic.read_register(register_control);
    write_register(register_control, (control & ~1) | (on ? 1 : 0));
}

// BETA[4:0] is beta in half prop LSB; the bounds above it are kept
void Plant::write_beta(int beta)
{
    if (beta < 1 || beta > 30)
        throw ModelError(format("beta %d is outside 1 to 30", beta));
    int value = logic.read_register(register_beta);
    write_register(register_beta, (value & ~0x1F) | beta);
}

BetaBounds Plant::beta_bounds()
{
    int value = logic.read_register(register_beta);
    int least = (value >> 5) & 0x1F;
    int greatest = (value >> 10) & 0x1F;
    if (least < 1 || greatest < least)
        throw ModelError(format("BETA reads 0x%04x, with no valid BETA_MIN and BETA_MAX", value));
    return {least, greatest};
}

BetaTrace Plant::run_tracing_beta(double until_ps)
{
    BetaTrace trace;
    trace.sample(logic.beta());
    const double chunk = 16 * loop.reference().period();
    while (loop.now() < until_ps) {
        loop.run_until(std::min(until_ps, loop.now() + chunk));
        trace.sample(logic.beta());
    }
    return trace;
}

void BetaTrace::sample(int beta)
{
    if (path_.empty() || path_.back() != beta)
        path_.push_back(beta);
}

int BetaTrace::least() const
{
    if (path_.empty())
        throw ModelError("beta trace: no samples");
    return *std::min_element(path_.begin(), path_.end());
}

int BetaTrace::greatest() const
{
    if (path_.empty())
        throw ModelError("beta trace: no samples");
    return *std::max_element(path_.begin(), path_.end());
}

std::string BetaTrace::path() const
{
    std::string text;
    for (size_t i = 0; i < path_.size(); ++i) {
        if (i >= 24 && i + 1 < path_.size()) {
            text += format(" ... (%zu more) %d", path_.size() - i - 1, path_.back());
            break;
        }
        text += (i ? " " : "") + std::to_string(path_[i]);
    }
    return text;
}

void BetaTrace::check(const std::string& record) const
{
    if (greatest() - least() > 1)
        throw ModelError(format("%s: beta moved by more than one step through the record (betas %s, from %d to %d)",
                                record.c_str(), path().c_str(), least(), greatest()));
}

}  // namespace model
