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
    long first_comparison;
    double peak_ps;
};

// The wake runs put the ring 10 C fast (early) and 10 C slow (late). For a smaller drift the first
// error is taken on the line between them, drift in C, positive for heating.
double wake_error_at(double early_ps, double late_ps, double drift_c)
{
    return 0.5 * (early_ps + late_ps) + 0.5 * (late_ps - early_ps) * drift_c / 10.0;
}

Relock relock_case(const Params& params, const DcoTable& table, int ratio, double drift_c, uint64_t seed,
                   double wake_error_ps, int wake_boost)
{
    Plant plant(params, table, ratio, seed);
    bool heating = drift_c > 0.0;
    std::string name = format("%s %g C", heating ? "heating" : "cooling", std::fabs(drift_c));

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
    if (wake_boost >= 0)
        plant.write_register(register_wake_boost, wake_boost);
    plant.loop.run_cycles(100);
    plant.loop.set_temperature(params.temperature_c + drift_c);

    size_t first = plant.wake(wake_error_ps);
    long release = plant.loop.wake_cycle();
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
    const std::vector<Comparison>& comparisons = plant.loop.comparisons();
    plant.require(first < comparisons.size() && release >= 0, "a comparison after the wake");
    long first_comparison = comparisons[first].cycle - release;
    long cycles = settled < 0 ? -1 : comparisons[first + settled].cycle - release;
    note("relock N=%d %s seed %llu: band %d, scale %.5f, held word %.3f (threshold %.2f), wake error %+.1f ps, "
         "first comparison %ld cycles after the release at %+.1f ps, settled %ld cycles after the release "
         "(comparison %ld), peak |phase| %.1f ps, lock %d",
         ratio, name.c_str(), static_cast<unsigned long long>(seed), band, scale, word,
         heating ? room : 64.0 - room, wake_error_ps, first_comparison, phases.empty() ? 0.0 : phases[0], cycles,
         settled, peak, plant.logic.lock());
    if (settled < 0)
        throw ModelError(format("relock N=%d %s seed %llu: the phase error did not stay within %.0f ps for %zu "
                                "comparisons within %ld",
                                ratio, name.c_str(), static_cast<unsigned long long>(seed), relock_bound_ps,
                                relock_run, relock_limit));
    return {cycles, first_comparison, peak};
}

}  // namespace

void run_relock(const Params& params, const DcoTable& table, const RelockOptions& options)
{
    double start_cpu = cpu_seconds();
    note("relock: from the worst held code that the standby rule allows, 10, 3 and 1 C of drift in standby, "
         "N = 12, 16 and 18, seeds 1 to %d; the wake error %s, late after heating (ring slow) and early after "
         "cooling (ring fast) at 10 C, and on the line between them for less drift",
         options.seeds,
         options.override_wake ? format("given (%+.1f ps early, %+.1f ps late) for every ratio", options.early_ps,
                                        options.late_ps)
                                     .c_str()
                               : "of each ratio from the parameter file");
    note("relock: cycles count reference cycles from the standby release (the REF edge on which DCO_EN and DIV_RST "
         "release) to the comparison that starts the first %zu in a row within %.0f ps; the figure is the worst of "
         "N and seeds",
         relock_run, relock_bound_ps);
    for (double drift : {10.0, 3.0, 1.0}) {
        long worst_heating = 0;
        long worst_cooling = 0;
        for (int ratio : {12, 16, 18}) {
            double late = options.override_wake ? options.late_ps : wake_error(params, ratio).late_ps;
            double early = options.override_wake ? options.early_ps : wake_error(params, ratio).early_ps;
            long ratio_heating = 0;
            long ratio_cooling = 0;
            long half_heating = 0;
            long half_cooling = 0;
            double peak = 0.0;
            for (int seed = 1; seed <= options.seeds; ++seed) {
                Relock heating = relock_case(params, table, ratio, drift, seed, wake_error_at(early, late, drift),
                                              options.wake_boost);
                Relock cooling = relock_case(params, table, ratio, -drift, seed, wake_error_at(early, late, -drift),
                                              options.wake_boost);
                ratio_heating = std::max(ratio_heating, heating.cycles);
                ratio_cooling = std::max(ratio_cooling, cooling.cycles);
                if (seed <= std::max(1, options.seeds / 2)) {
                    half_heating = ratio_heating;
                    half_cooling = ratio_cooling;
                }
                peak = std::max({peak, heating.peak_ps, cooling.peak_ps});
            }
            note("relock: %g C, N = %d: worst of %d seeds %ld cycles heating, %ld cooling (seeds 1 to %d alone %ld and "
                 "%ld), peak |phase| %.0f ps",
                 drift, ratio, options.seeds, ratio_heating, ratio_cooling, std::max(1, options.seeds / 2),
                 half_heating, half_cooling, peak);
            worst_heating = std::max(worst_heating, ratio_heating);
            worst_cooling = std::max(worst_cooling, ratio_cooling);
        }
        std::string suffix = drift == 10.0 ? "" : format("_%gc", drift);
        figure("relock_heating_cycles" + suffix, worst_heating, 0);
        figure("relock_cooling_cycles" + suffix, worst_cooling, 0);
    }
    note("relock: %.1f CPU s", cpu_seconds() - start_cpu);
}

}  // namespace model
