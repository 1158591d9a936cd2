#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double relock_bound_ps = 10.0;
constexpr size_t relock_run = 256;
constexpr long relock_limit = 4000;

// The held word sits this far inside the re-centring threshold, so that the tracking gear's
// wander cannot carry it across.
constexpr double held_margin = 0.25;

struct Relock {
    long cycles;
    double peak_ps;
};

Relock relock_case(const Params& params, const DcoTable& table, int ratio, bool heating, uint64_t seed,
                   double wake_error_ps)
{
    Plant plant(params, table, ratio, seed);
    const char* name = heating ? "heating" : "cooling";

    plant.start_sequencer();
    plant.require(plant.wait_state(state_loop, 3000), "the band search");

    // The worst held code is reached by a frequency scale on the table, applied as the search
    // closes the loop. It stands for the process and temperature history that left the word
    // there: the room check at standby entry sees it just inside its threshold, on the side
    // that the drift will use.
    int drift_room = plant.logic.read_register(register_drift_room);
    int overshoot_room = plant.logic.read_register(register_overshoot_room);
    double room = (drift_room + overshoot_room) / 256.0;
    double held = heating ? room + held_margin : 64.0 - room - held_margin;
    int band = plant.logic.band();
    double target_ghz = ratio * 1000.0 / params.ref_period_ps;
    double scale = target_ghz / table.frequency_ghz(band, held, 16, params.temperature_c);
    plant.loop.set_scale(scale);

    plant.require(plant.wait_lock(8000), "lock at the held code");
    plant.loop.run_cycles(2048);
    plant.require(plant.logic.lock() && plant.logic.tracking() && plant.logic.band() == band,
                  "tracking in lock in the searched band");
    double word = plant.logic.word();
    plant.require(std::fabs(word - held) < 0.5, format("the held word near %.2f (it is %.3f)", held, word));

    plant.enter_standby();
    plant.require(plant.logic.band() == band && std::fabs(plant.logic.word() - word) < 0.05,
                  "standby without re-centring");
    plant.loop.run_cycles(100);
    plant.loop.set_temperature(params.temperature_c + (heating ? 10.0 : -10.0));

    size_t first = plant.wake(wake_error_ps);
    long settled = -1;
    std::vector<double> phases;
    while (settled < 0 && static_cast<long>(phases.size()) < relock_limit + static_cast<long>(relock_run)) {
        plant.loop.run_cycles(64);
        phases.clear();
        for (size_t k = first; k < plant.loop.comparisons().size(); ++k)
            phases.push_back(plant.loop.comparisons()[k].phase_ps);
        settled = first_run_within(phases, relock_bound_ps, relock_run);
    }
    double peak = 0.0;
    for (double phase : phases)
        peak = std::max(peak, std::fabs(phase));
    note("relock N=%d %s seed %llu: band %d, scale %.5f, held word %.3f (threshold %.2f), first phase %+.1f ps, "
         "settled at comparison %ld, peak |phase| %.1f ps, lock %d",
         ratio, name, static_cast<unsigned long long>(seed), band, scale, word, heating ? room : 64.0 - room,
         phases.empty() ? 0.0 : phases[0], settled, peak, plant.logic.lock());
    if (settled < 0)
        throw ModelError(format("relock N=%d %s seed %llu: the phase error did not stay within %.0f ps for %zu "
                                "comparisons within %ld",
                                ratio, name, static_cast<unsigned long long>(seed), relock_bound_ps, relock_run,
                                relock_limit));
    return {settled, peak};
}

}  // namespace

void run_relock(const Params& params, const DcoTable& table, const RelockOptions& options)
{
    note("relock: from the worst held code that the standby rule allows, 10 C of drift in standby, "
         "the wake error late after heating (ring slow) and early after cooling (ring fast), %d seeds",
         options.seeds);
    note("relock: cycles count comparisons from the first after the wake (comparison 0) to the first of %zu "
         "within %.0f ps",
         relock_run, relock_bound_ps);
    long worst_heating = 0;
    long worst_cooling = 0;
    for (int ratio : {12, 16, 18}) {
        for (int seed = 1; seed <= options.seeds; ++seed) {
            double late = options.override_wake ? options.late_ps : wake_error(params, ratio).late_ps;
            double early = options.override_wake ? options.early_ps : wake_error(params, ratio).early_ps;
            Relock heating = relock_case(params, table, ratio, true, seed, late);
            Relock cooling = relock_case(params, table, ratio, false, seed, early);
            worst_heating = std::max(worst_heating, heating.cycles);
            worst_cooling = std::max(worst_cooling, cooling.cycles);
        }
    }
    figure("relock_heating_cycles", worst_heating, 0);
    figure("relock_cooling_cycles", worst_cooling, 0);
}

}  // namespace model
