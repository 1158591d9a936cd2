#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"
#include "spectrum.hpp"

#include <cmath>
#include <fstream>

namespace model {

namespace {

constexpr double low_hz = 1e4;
constexpr double high_hz = 1e8;
// Welch: Hann segments of 2^17 CKD4 edges (131 us at N = 16), 15 half-overlapped in a record of
// 8 x 2^17 edges, 1.05 ms
constexpr size_t segment = 1 << 17;
constexpr int segments = 15;
// from lock to the record: the tracking gear's phase error grows over about a millisecond after lock
constexpr long settle_cycles = 1L << 18;

struct Source {
    const char* name;
    NoiseSwitches noise;
};

struct SeedRecord {
    Spectrum spectrum;
    BetaTrace betas;
};

// Time error of the DCO edge at each CKD4 edge against an ideal N x f_ref clock, in tracking from
// the given beta
SeedRecord edge_error_record(const Params& params, const DcoTable& table, const NoiseSwitches& noise, int seed,
                             int beta, bool calibration, double& rate_hz)
{
    LoopOptions options;
    options.noise = noise;
    options.seed = static_cast<uint64_t>(seed);
    Plant plant(params, table, Presets(), options);
    plant.start_tracking(beta, calibration, settle_cycles);

    size_t wanted = segment * (segments + 1) / 2;
    plant.loop.record_edges(true);
    long edges_per_cycle = 4;
    double end = plant.loop.now() + (static_cast<long>(wanted / edges_per_cycle) + 4) * params.ref_period_ps;
    SeedRecord record;
    record.betas = plant.run_tracing_beta(end);
    plant.require(plant.logic.lock() && plant.logic.tracking(), "lock through the record");
    const std::vector<EdgeSample>& edges = plant.loop.edges();
    plant.require(edges.size() >= wanted, "the record's length");

    double ideal_period = params.ref_period_ps / plant.loop.ratio();
    std::vector<double> error(wanted);
    for (size_t k = 0; k < wanted; ++k) {
        if (k > 0 && edges[k].index - edges[k - 1].index != edges[1].index - edges[0].index)
            throw ModelError("jitter: the CKD4 edges are not evenly spaced in DCO cycles");
        error[k] = edges[k].time_ps - (edges[k].index - edges[0].index) * ideal_period;
    }
    double spacing = (edges[1].index - edges[0].index) * ideal_period;
    rate_hz = 1e12 / spacing;
    record.spectrum = welch(error, rate_hz, segment);
    return record;
}

}  // namespace

void run_jitter(const Params& params, const DcoTable& table, const std::string& psd_table, TrackingBeta& tracking_beta,
                const JitterOptions& options)
{
    if (!params.has_white_fm || !params.has_flicker_fm)
        throw ModelError(params.path + ": the jitter run needs dco_white_fm_ps2_per_ns and dco_flicker_fm");
    double start_cpu = cpu_seconds();

    NoiseSwitches dco_white;
    dco_white.dco_white = true;
    NoiseSwitches dco_flicker;
    dco_flicker.dco_flicker = true;
    NoiseSwitches reference;
    reference.reference = true;
    NoiseSwitches detector;
    detector.detector = true;
    NoiseSwitches divider;
    divider.divider = true;
    const std::vector<Source> sources = {
        {"rms", NoiseSwitches::all()}, {"dco_white", dco_white}, {"dco_flicker", dco_flicker},
        {"reference", reference},      {"detector", detector},   {"divider", divider},
        {"dither", NoiseSwitches::none()},
    };

    int beta = tracking_beta.beta(params, table, 16);
    note("jitter: an estimate from the DCO's white and flicker FM (the model bench's ISF and .noise figures), "
         "the reference, detector and divider jitter of the parameter file, and the loop's own dither; "
         "N = 16 in tracking with %s (beta %d), DCO edge time error at each CKD4 edge, Welch PSD (Hann, %zu "
         "points, %d segments, %.2f ms a record), averaged over seeds 1 to %d and integrated from 10 kHz to "
         "100 MHz; each source alone over seeds 1 to %d",
         tracking_beta.describe().c_str(), beta, segment, segments, segment * (segments + 1) / 2 * 1e-6,
         options.seeds, options.source_seeds);

    std::vector<Spectrum> spectra;
    double rate_hz = 0.0;
    for (const Source& source : sources) {
        bool total = std::string(source.name) == "rms";
        int seeds = total ? options.seeds : options.source_seeds;
        std::vector<Spectrum> records;
        std::vector<double> seed_rms;
        for (int seed = 1; seed <= seeds; ++seed) {
            SeedRecord record = edge_error_record(params, table, source.noise, seed, beta, tracking_beta.calibration(),
                                                  rate_hz);
            std::string name = format("jitter %s N = 16 seed %d", source.name, seed);
            // the total's records are the rows', so beta must hold through them; a source alone moves
            // the calibration's statistic, and its betas are only noted
            if (total)
                record.betas.check(name);
            seed_rms.push_back(std::sqrt(integrate(record.spectrum, low_hz, high_hz)));
            note("%s: %.3f ps rms, betas %s", name.c_str(), seed_rms.back(), record.betas.path().c_str());
            records.push_back(record.spectrum);
        }
        spectra.push_back(average(records));
        double rms = std::sqrt(integrate(spectra.back(), low_hz, high_hz));
        figure(std::string("jitter_") + source.name + "_ps", rms, 3);
        if (total) {
            Spread range = spread(seed_rms);
            figure("jitter_rms_seed_least_ps", range.least, 3);
            figure("jitter_rms_seed_greatest_ps", range.greatest, 3);
            double mean_square = 0.0;
            for (double value : seed_rms)
                mean_square += value * value / seed_rms.size();
            double lowest_octave = integrate(spectra.back(), low_hz, 2 * low_hz) / (rms * rms);
            std::vector<Spectrum> half(records.begin(), records.begin() + std::max(1, seeds / 2));
            note("jitter: total over %d seeds %.3f ps rms (the root of the seeds' mean square %.3f ps), the seeds' "
                 "own %.3f to %.3f ps, seeds 1 to %d alone %.3f ps; 10 to 20 kHz holds %.2f %% of the power",
                 seeds, rms, std::sqrt(mean_square), range.least, range.greatest, std::max(1, seeds / 2),
                 std::sqrt(integrate(average(half), low_hz, high_hz)), 100.0 * lowest_octave);
        }
    }
    note("jitter: %.1f CPU s", cpu_seconds() - start_cpu);

    if (psd_table.empty())
        return;
    double f0 = params.ref_period_ps > 0 ? 16e12 / params.ref_period_ps : 0.0;
    std::ofstream file(psd_table);
    file << "# Phase noise at the output by source, dBc/Hz against offset, from the loop model (an estimate, "
            "see the jitter run), the PSD averaged over seeds 1 to "
         << options.seeds << " for the total and 1 to " << options.source_seeds
         << " for each source alone; free_dco is the free-running ring from the file's noise figures\n";
    file << "offset_hz";
    for (const Source& source : sources)
        file << ' ' << (std::string(source.name) == "rms" ? "total" : source.name);
    file << " free_dco\n";
    const int per_decade = 20;
    for (int i = 0; i <= 4 * per_decade; ++i) {
        double f = low_hz * std::pow(10.0, static_cast<double>(i) / per_decade);
        double width = std::pow(10.0, 0.5 / per_decade);
        char row[64];
        std::snprintf(row, sizeof row, "%.6g", f);
        file << row;
        for (const Spectrum& spectrum : spectra) {
            double density_s2 = band_mean(spectrum, f / width, std::min(f * width, rate_hz / 2)) * 1e-24;
            double phase_noise = 10.0 * std::log10(std::pow(2.0 * M_PI * f0, 2) * density_s2 / 2.0);
            std::snprintf(row, sizeof row, " %.2f", phase_noise);
            file << row;
        }
        double white_s = params.dco_white_fm_ps2_per_ns * 1e-15;
        double free = f0 * f0 * (white_s / (f * f) + params.dco_flicker_fm / (2.0 * f * f * f));
        std::snprintf(row, sizeof row, " %.2f\n", 10.0 * std::log10(free));
        file << row;
    }
    file.close();
    if (!file)
        throw ModelError("jitter: cannot write " + psd_table);
}

}  // namespace model
