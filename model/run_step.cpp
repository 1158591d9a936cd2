#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"

#include <cmath>
#include <fstream>
#include <memory>

namespace model {

long settled_from(const std::vector<double>& phases, double bound)
{
    long settled = static_cast<long>(phases.size());
    for (size_t k = phases.size(); k > 0; --k) {
        if (!(std::fabs(phases[k - 1]) <= bound))
            break;
        settled = static_cast<long>(k - 1);
    }
    return settled == static_cast<long>(phases.size()) ? -1 : settled;
}

long first_run_within(const std::vector<double>& phases, double bound, size_t length, size_t from)
{
    size_t run = 0;
    for (size_t k = from; k < phases.size(); ++k) {
        run = std::fabs(phases[k]) <= bound ? run + 1 : 0;
        if (run == length)
            return static_cast<long>(k + 1 - length);
    }
    return -1;
}

// the loop bench's transistor start: preset codes, acquisition gear with the boost free
void run_step(const Params& params, const DcoTable& table, const StepOptions& options)
{
    if (options.band < 0 || options.band > 63)
        throw ModelError("step: --band must be 0 to 63");
    if (!(options.word >= 0.0 && options.word < 64.0))
        throw ModelError("step: --word must lie in 0 to 64");
    if (options.cycles < 1)
        throw ModelError("step: --cycles must be at least 1");

    Presets presets;
    presets.enable = true;
    presets.band = options.band;
    presets.word = options.word;
    presets.track = false;
    LoopOptions loop_options;
    loop_options.seed = options.seed;
    loop_options.noise = options.noise ? NoiseSwitches::all() : NoiseSwitches::none();

    // The codes move in the first cycle, so the ring's alignment is corrected from the first
    // comparison until that comparison sees the asked error.
    std::unique_ptr<Plant> plant;
    double alignment = options.phase_ps;
    double first = 0.0;
    for (int attempt = 0; attempt < 6; ++attempt) {
        plant = std::make_unique<Plant>(params, table, presets, loop_options);
        plant->loop.release_aligned(alignment);
        plant->require(plant->loop.run_until_true(3, [&] { return !plant->loop.comparisons().empty(); }),
                       "the first comparison");
        first = plant->loop.comparisons().front().phase_ps;
        if (std::fabs(first - options.phase_ps) < 0.01)
            break;
        alignment += options.phase_ps - first;
    }
    if (std::fabs(first - options.phase_ps) >= 0.01)
        throw ModelError(format("step: the first comparison sees %.3f ps, not the %.3f ps asked", first, options.phase_ps));

    size_t wanted = static_cast<size_t>(options.cycles);
    plant->require(plant->loop.run_until_true(options.cycles + 10,
                                              [&] { return plant->loop.comparisons().size() >= wanted; }),
                   format("%ld comparisons", options.cycles));

    std::vector<double> phases;
    for (size_t k = 0; k < wanted; ++k)
        phases.push_back(plant->loop.comparisons()[k].phase_ps);

    if (!options.curve.empty()) {
        std::ofstream curve(options.curve);
        curve << "cycle,phase_error_ps\n";
        char row[64];
        for (size_t k = 0; k < phases.size(); ++k) {
            std::snprintf(row, sizeof row, "%zu,%.4f\n", k, phases[k]);
            curve << row;
        }
        curve.close();
        if (!curve)
            throw ModelError("step: cannot write " + options.curve);
    }

    note("step: band %d, word %.4f, f %.6f GHz at the preset codes, N = 16, noise %s", options.band, options.word,
         table.frequency_ghz(options.band, std::floor(options.word), 16, params.temperature_c), options.noise ? "on" : "off");
    note("step: first phase errors %.2f, %.2f, %.2f ps; last %.2f ps", phases[0], phases.size() > 1 ? phases[1] : 0.0,
         phases.size() > 2 ? phases[2] : 0.0, phases.back());

    long settled = settled_from(phases, 5.0);
    if (settled < 0)
        throw ModelError(format("step: the phase error is not within 5 ps at the last of %ld cycles", options.cycles));
    figure("settle_cycles_5ps", settled, 0);
}

}  // namespace model
