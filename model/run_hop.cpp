#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr long settle_cycles = 1024;
constexpr double approach_per_cycle = 2e-7;
constexpr double approach_lsb = 2.0;
constexpr long approach_limit = 200000;
constexpr double ramp_c_per_cycle = 1e-4;
constexpr long ramp_limit = 100000;
constexpr long settle_limit = 20000;
constexpr size_t window = 256;
constexpr double settled_bound_ps = 10.0;

struct Hop {
    double excursion_ps;
    int signed_sum;
    bool lol;
    bool settled;
};

Hop hop_case(const Params& params, const DcoTable& table, bool heating, bool calibrated, int seed)
{
    Plant plant(params, table, 16, static_cast<uint64_t>(seed));
    const char* direction = heating ? "heating" : "cooling";

    // The word is brought near the end that the ramp drives it to by a frequency scale on the
    // table, which stands for the history that left it there: a step as the search closes
    // the loop, which the acquisition gear follows, then a slow ramp in tracking.
    plant.start_sequencer();
    plant.require(plant.wait_state(state_loop, 3000), "the band search");
    int band = plant.logic.band();
    double start_word = heating ? 10.0 : 54.0;
    double target_ghz = plant.loop.ratio() * 1000.0 / params.ref_period_ps;
    double scale = target_ghz / table.frequency_ghz(band, start_word, 16, params.temperature_c);
    plant.loop.set_scale(scale);

    double end_word = heating ? 1.0 : 63.0;
    plant.require(plant.wait_lock(8000), "lock");
    plant.loop.run_cycles(settle_cycles);
    double approach_word = heating ? end_word + approach_lsb : end_word - approach_lsb;
    for (long k = 0; k < approach_limit && (heating ? plant.logic.word() > approach_word
                                                    : plant.logic.word() < approach_word); ++k) {
        scale *= heating ? 1.0 - approach_per_cycle : 1.0 + approach_per_cycle;
        plant.loop.set_scale(scale);
        plant.loop.run_cycles(1);
    }
    plant.loop.run_cycles(settle_cycles);
    plant.require(plant.logic.lock() && plant.logic.tracking() && std::fabs(plant.logic.word() - approach_word) < 1.0,
                  format("tracking in lock near word %.1f before the ramp (band %d, word %.2f)", approach_word,
                         plant.logic.band(), plant.logic.word()));

    // The settling after the search may already have hopped once, so the band is the one held now.
    // A hop at the low end goes to the faster band below, and the word moves up by the step.
    band = plant.logic.band();
    int next_band = heating ? band - 1 : band + 1;
    double ring_step = std::fabs(table.band_step(band, next_band, end_word));
    int step_register = plant.logic.read_register(register_band_step);
    if (calibrated) {
        step_register = static_cast<int>(std::lround(ring_step * 256.0));
        plant.write_register(register_band_step, step_register);
    }

    double temperature = params.temperature_c;
    size_t hop = 0;
    for (long k = 0; k < ramp_limit && plant.logic.band() == band; ++k) {
        temperature += heating ? ramp_c_per_cycle : -ramp_c_per_cycle;
        plant.loop.set_temperature(temperature);
        plant.loop.run_cycles(1);
        hop = plant.loop.comparisons().size();
    }
    plant.require(plant.logic.band() == next_band, format("a hop from band %d to %d", band, next_band));

    // the ramp goes on while the loop settles
    bool lol = false;
    bool lock_dropped = false;
    long settled = -1;
    std::vector<double> phases;
    for (long k = 0; k < settle_limit && settled < 0; ++k) {
        temperature += heating ? ramp_c_per_cycle : -ramp_c_per_cycle;
        plant.loop.set_temperature(temperature);
        plant.loop.run_cycles(1);
        lol = lol || plant.logic.lol();
        lock_dropped = lock_dropped || !plant.logic.lock();
        if (k % 64 == 63) {
            phases.clear();
            for (size_t i = hop; i < plant.loop.comparisons().size(); ++i)
                phases.push_back(plant.loop.comparisons()[i].phase_ps);
            settled = first_run_within(phases, settled_bound_ps, window);
        }
    }
    // A loop that wanders beyond the bound in tracking never shows the run; the excursion is then
    // taken over the whole settling time and the hop is reported as unsettled.
    const std::vector<Comparison>& comparisons = plant.loop.comparisons();
    size_t end = settled >= 0 ? hop + settled + window : comparisons.size();
    if (settled < 0)
        note("hop %s: no %zu comparisons in a row within %.0f ps in the %ld cycles after the hop", direction, window,
             settled_bound_ps, settle_limit);
    double excursion = 0.0;
    for (size_t i = hop; i < end; ++i)
        excursion = std::max(excursion, std::fabs(comparisons[i].phase_ps));
    int largest = 0;
    size_t first = hop >= window ? hop - window + 1 : 0;
    for (size_t i = first; i + window <= end; ++i) {
        int sum = 0;
        for (size_t j = i; j < i + window; ++j)
            sum += comparisons[j].late ? 1 : -1;
        largest = std::max(largest, std::abs(sum));
    }

    note("hop %s, %s step, seed %d: band %d to %d at %+.2f C, ring step %.3f fine LSB, register %d (%.3f LSB), "
         "excursion %.1f ps, largest signed sum %d, settled %ld comparisons after the hop, lol %d, lock dropped %d",
         direction, calibrated ? "calibrated" : "reset", seed, band, next_band, temperature - params.temperature_c,
         ring_step, step_register, step_register / 256.0, excursion, largest, settled, lol, lock_dropped);
    return {excursion, largest, lol, settled >= 0};
}

}  // namespace

void run_hop(const Params& params, const DcoTable& table, int seeds)
{
    double start_cpu = cpu_seconds();
    note("hop: N = 16 locked in tracking, temperature ramped by %.0e C a reference cycle until the fine word "
         "reaches its end and the band hops; excursion and signed sum from the hop until %zu comparisons within "
         "%.0f ps; the worst of both ways and seeds 1 to %d",
         ramp_c_per_cycle, window, settled_bound_ps, seeds);
    for (bool calibrated : {true, false}) {
        Hop worst{0.0, 0, false, true};
        for (int seed = 1; seed <= seeds; ++seed) {
            for (bool heating : {true, false}) {
                Hop hop = hop_case(params, table, heating, calibrated, seed);
                worst.excursion_ps = std::max(worst.excursion_ps, hop.excursion_ps);
                worst.signed_sum = std::max(worst.signed_sum, hop.signed_sum);
                worst.lol = worst.lol || hop.lol;
                worst.settled = worst.settled && hop.settled;
            }
        }
        std::string suffix = calibrated ? "" : "_reset_step";
        figure("hop_excursion" + suffix + "_ps", worst.excursion_ps, 2);
        figure("hop_signed_sum" + suffix, worst.signed_sum, 0);
        figure("hop_lol" + suffix, worst.lol ? 1 : 0, 0);
        figure("hop_settled" + suffix, worst.settled ? 1 : 0, 0);
    }
    note("hop: %.1f CPU s", cpu_seconds() - start_cpu);
}

}  // namespace model
