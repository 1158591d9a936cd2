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
constexpr size_t segment = 1 << 17;
constexpr int segments = 15;
constexpr long settle_cycles = 2048;

struct Source {
    const char* name;
    NoiseSwitches noise;
};

// Time error of the DCO edge at each CKD4 edge against an ideal N x f_ref clock, in lock
Spectrum edge_error_spectrum(const Params& params, const DcoTable& table, const NoiseSwitches& noise,
                             double& rate_hz)
{
    Presets presets;
    LoopOptions options;
    options.noise = noise;
    Plant plant(params, table, presets, options);
    plant.start_locked(settle_cycles);

    size_t wanted = segment * (segments + 1) / 2;
    plant.loop.record_edges(true);
    long edges_per_cycle = 4;
    plant.loop.run_cycles(static_cast<long>(wanted / edges_per_cycle) + 4);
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
    return welch(error, rate_hz, segment);
}

}  // namespace

void run_jitter(const Params& params, const DcoTable& table, const std::string& psd_table)
{
    if (!params.has_white_fm || !params.has_flicker_fm)
        throw ModelError(params.path + ": the jitter run needs dco_white_fm_ps2_per_ns and dco_flicker_fm");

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

    note("jitter: an estimate from the DCO's white and flicker FM (the model bench's ISF and .noise figures), "
         "the reference, detector and divider jitter of the parameter file, and the loop's own dither; "
         "N = 16 in tracking with the gain calibration on, DCO edge time error at each CKD4 edge, Welch PSD "
         "(Hann, %zu points, %d segments), integrated from 10 kHz to 100 MHz",
         segment, segments);

    std::vector<Spectrum> spectra;
    double rate_hz = 0.0;
    for (const Source& source : sources) {
        spectra.push_back(edge_error_spectrum(params, table, source.noise, rate_hz));
        double rms = std::sqrt(integrate(spectra.back(), low_hz, high_hz));
        figure(std::string("jitter_") + source.name + "_ps", rms, 3);
    }

    if (psd_table.empty())
        return;
    double f0 = params.ref_period_ps > 0 ? 16e12 / params.ref_period_ps : 0.0;
    std::ofstream file(psd_table);
    file << "# Phase noise at the output by source, dBc/Hz against offset, from the loop model (an estimate, "
            "see the jitter run); free_dco is the free-running ring from the file's noise figures\n";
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
