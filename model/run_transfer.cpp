#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace model {

namespace {

constexpr long tracking_record_cycles = 1 << 20;
constexpr long acquisition_record_cycles = 1 << 19;
constexpr long settle_cycles = 2048;
constexpr long measure_cycles = 8192;
// the tones together carry this share of the detector's rms phase error
constexpr double tone_share = 0.25;
const std::vector<double> tone_frequencies_mhz = {0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0, 22.0, 32.0};

struct Point {
    double frequency_hz;
    double gain;
};

// Reference phase tones at whole cycles of the record, read at the output by lock-in. The
// tones are sized from the detector's own rms phase error, so that the bang-bang gain stays
// the one that the noise sets.
std::vector<Point> transfer(Plant& plant, const Params& params, const char* gear, long record_cycles)
{
    size_t first = plant.loop.comparisons().size();
    plant.loop.run_cycles(measure_cycles);
    double sum = 0.0;
    double square = 0.0;
    size_t count = 0;
    for (size_t i = first; i < plant.loop.comparisons().size(); ++i, ++count) {
        sum += plant.loop.comparisons()[i].phase_ps;
        square += plant.loop.comparisons()[i].phase_ps * plant.loop.comparisons()[i].phase_ps;
    }
    double sigma = std::sqrt(std::max(0.0, square / count - (sum / count) * (sum / count)));
    double amplitude = tone_share * sigma / std::sqrt(tone_frequencies_mhz.size() / 2.0);
    note("transfer: %s gear, detector phase error %.2f ps rms, %zu tones of %.3f ps", gear, sigma,
         tone_frequencies_mhz.size(), amplitude);

    double record_s = record_cycles * params.ref_period_ps * 1e-12;
    std::vector<Tone> tones;
    for (size_t i = 0; i < tone_frequencies_mhz.size(); ++i) {
        double frequency = std::round(tone_frequencies_mhz[i] * 1e6 * record_s) / record_s;
        tones.push_back({frequency, amplitude, 2.39996 * i});
    }
    plant.loop.reference().add_tones(tones, plant.loop.now());
    plant.loop.run_cycles(settle_cycles);

    plant.loop.record_edges(true);
    double start = plant.loop.now();
    plant.loop.run_until(start + record_cycles * params.ref_period_ps);
    const std::vector<EdgeSample>& edges = plant.loop.edges();
    double ideal_period = params.ref_period_ps / plant.loop.ratio();

    std::vector<double> output;
    std::vector<double> input;
    std::vector<double> times;
    for (const EdgeSample& edge : edges) {
        if (edge.time_ps >= start + record_cycles * params.ref_period_ps)
            break;
        double ideal = edge.time_ps - (edge.index - edges[0].index) * ideal_period;
        output.push_back(ideal);
        input.push_back(plant.loop.reference().modulation(edge.time_ps));
        times.push_back(edge.time_ps * 1e-12);
    }
    double mean = 0.0;
    for (double value : output)
        mean += value;
    mean /= output.size();
    for (double& value : output)
        value -= mean;

    std::vector<Point> points;
    for (const Tone& tone : tones) {
        std::complex<double> out = lock_in(output, times, tone.frequency_hz);
        std::complex<double> in = lock_in(input, times, tone.frequency_hz);
        points.push_back({tone.frequency_hz, std::abs(out / in)});
    }
    return points;
}

// first fall through 1/sqrt(2), interpolated in log-log between the tones either side
double bandwidth_mhz(const std::vector<Point>& points, const char* gear)
{
    const double corner = 1.0 / std::sqrt(2.0);
    if (points.front().gain < corner)
        throw ModelError(format("transfer: the %s gear is below -3 dB at its lowest tone", gear));
    for (size_t i = 1; i < points.size(); ++i) {
        if (points[i].gain < corner) {
            const Point& a = points[i - 1];
            const Point& b = points[i];
            double share = std::log(a.gain / corner) / std::log(a.gain / b.gain);
            return std::exp(std::log(a.frequency_hz) + share * std::log(b.frequency_hz / a.frequency_hz)) * 1e-6;
        }
    }
    throw ModelError(format("transfer: the %s gear stays above -3 dB up to its highest tone", gear));
}

}  // namespace

void run_transfer(const Params& params, const DcoTable& table, const std::string& transfer_table)
{
    note("transfer: N = 16, every noise on, %zu reference phase tones at once carrying %.0f %% of the detector's "
         "rms phase error, %ld and %ld reference cycles of record in tracking and acquisition, output phase at "
         "each CKD4 edge by lock-in",
         tone_frequencies_mhz.size(), tone_share * 100.0, tracking_record_cycles, acquisition_record_cycles);

    LoopOptions options;
    options.noise = NoiseSwitches::all();

    Presets presets;
    Plant tracking(params, table, presets, options);
    tracking.start_locked(settle_cycles);
    std::vector<Point> tracking_points = transfer(tracking, params, "tracking", tracking_record_cycles);
    tracking.require(tracking.logic.lock() && tracking.logic.tracking(), "tracking through the record");
    note("transfer: tracking gear with the gain calibration on, beta %d at the end", tracking.logic.beta());

    // The acquisition gear is held at lock by the preset mode with preset_track low, which
    // keeps the loop in its preset gear. HANDOVER at 0 does not hold it: a window with no
    // boost and a signed sum of zero still hands over now and then.
    double target_ghz = 16 * 1000.0 / params.ref_period_ps;
    Presets held;
    held.enable = true;
    held.track = false;
    held.word = -1.0;
    for (int band = 0; band < 64; ++band) {
        if (!table.reaches_band(band))
            continue;
        double word = 0.0;
        try {
            word = table.fine_for(band, target_ghz, 16, params.temperature_c);
        } catch (const ModelError&) {
            continue;
        }
        if (held.word < 0.0 || std::fabs(word - 32.0) < std::fabs(held.word - 32.0)) {
            held.band = band;
            held.word = word;
        }
    }
    if (held.word < 0.0)
        throw ModelError("transfer: no band of the table holds N = 16");
    Plant acquisition(params, table, held, options);
    acquisition.loop.release_aligned(0.0);
    acquisition.loop.run_cycles(4000);
    std::vector<Point> acquisition_points = transfer(acquisition, params, "acquisition", acquisition_record_cycles);
    note("transfer: acquisition gear held at lock in preset mode, band %d, word %.3f", held.band, held.word);

    double tracking_bw = bandwidth_mhz(tracking_points, "tracking");
    double acquisition_bw = bandwidth_mhz(acquisition_points, "acquisition");
    figure("tracking_bw_mhz", tracking_bw, 3);
    figure("acquisition_bw_mhz", acquisition_bw, 3);
    figure("max_gear_bw_mhz", std::max(tracking_bw, acquisition_bw), 3);

    for (size_t i = 0; i < tracking_points.size(); ++i)
        note("transfer: %8.3f MHz  tracking %6.2f dB  acquisition %6.2f dB", tracking_points[i].frequency_hz * 1e-6,
             20.0 * std::log10(tracking_points[i].gain), 20.0 * std::log10(acquisition_points[i].gain));

    if (transfer_table.empty())
        return;
    std::ofstream file(transfer_table);
    file << "# Jitter transfer from reference phase to output phase at N = 16, |H| by gear, from the loop model\n";
    file << "frequency_hz tracking acquisition\n";
    for (size_t i = 0; i < tracking_points.size(); ++i) {
        char row[96];
        std::snprintf(row, sizeof row, "%.6g %.5f %.5f\n", tracking_points[i].frequency_hz, tracking_points[i].gain,
                      acquisition_points[i].gain);
        file << row;
    }
    file.close();
    if (!file)
        throw ModelError("transfer: cannot write " + transfer_table);
}

}  // namespace model

namespace model {

// The tracking gear at fixed beta with the gain calibration's stepping off and its dither on:
// bandwidth from |H|^2 averaged over the seeds, and the calibration's estimate of each window
// as read from its register. The target that gives the nominal bandwidth is read from it.
void run_gains(const Params& params, const DcoTable& table, const GainsOptions& options, const std::string& gains_table)
{
    constexpr long gains_record_cycles = 1 << 19;
    constexpr double nominal_mhz = 4.0;
    constexpr double estimate_unit = 1.0 / 4096.0;
    constexpr int dither_lsb = 2;
    constexpr long poll_cycles = 1024;

    LoopOptions options_noisy;
    options_noisy.noise = NoiseSwitches::all();
    options_noisy.ratio = options.ratio;

    struct Row {
        int beta;
        int amplitude;
        double bandwidth_mhz;
        double estimate;
        double spread;
        long windows;
    };
    std::vector<Row> rows;
    long window_cycles = 0;
    for (int beta = 1; beta <= 15; ++beta) {
        // beta plus the chip must stay within the prop bank
        int amplitude = std::min(dither_lsb, 15 - beta);
        std::vector<double> power;
        std::vector<double> frequencies;
        std::vector<double> estimates;
        for (int seed = 1; seed <= options.seeds; ++seed) {
            options_noisy.seed = seed;
            Presets presets;
            presets.ratio = options.ratio;
            Plant plant(params, table, presets, options_noisy);
            plant.start_sequencer();
            int control = plant.logic.read_register(register_control);
            int window_log2 = (control >> 3) & 31;
            window_cycles = 1L << window_log2;
            plant.write_register(register_control, (control & 0xf8) | (amplitude << 1));
            plant.write_register(register_beta, beta | (1 << 4) | (15 << 8));
            plant.require(plant.wait_lock(8000), "lock from reset");
            plant.loop.run_cycles(settle_cycles);
            plant.require(plant.logic.tracking() && plant.logic.beta() == beta, "tracking at the written beta");

            // The first window began in the handover, so it is left out. A hop in lock restarts
            // the window, so the limit leaves room for two more.
            if (amplitude > 0) {
                int seen = plant.logic.read_register(register_control) >> 8;
                long limit = (options.windows + 4) * (window_cycles + window_cycles / 4);
                int taken = -1;
                for (long k = 0; k < limit && taken < options.windows; k += poll_cycles) {
                    plant.loop.run_cycles(poll_cycles);
                    int count = plant.logic.read_register(register_control) >> 8;
                    if (count == seen)
                        continue;
                    plant.require(((count - seen) & 255) == 1, "one window at a time");
                    seen = count;
                    if (++taken > 0)
                        estimates.push_back((plant.logic.read_register(register_cal_estimate) & 4095) * estimate_unit);
                }
                if (taken < options.windows)
                    note("gains: beta %d, seed %d: %d of %d windows, the loop left tracking", beta, seed,
                         std::max(taken, 0), options.windows);
                plant.require(plant.logic.beta() == beta, "beta held through the windows");
            }

            std::vector<Point> points = transfer(plant, params, "tracking", gains_record_cycles);
            if (power.empty())
                power.assign(points.size(), 0.0);
            frequencies.clear();
            for (size_t i = 0; i < points.size(); ++i) {
                power[i] += points[i].gain * points[i].gain / options.seeds;
                frequencies.push_back(points[i].frequency_hz);
            }
        }

        std::vector<Point> mean_points;
        for (size_t i = 0; i < power.size(); ++i)
            mean_points.push_back({frequencies[i], std::sqrt(power[i])});
        double bandwidth = 0.0;
        try {
            bandwidth = bandwidth_mhz(mean_points, "tracking");
        } catch (const ModelError& error) {
            note("gains: beta %d: %s", beta, error.what());
            bandwidth = mean_points.front().gain < 1.0 / std::sqrt(2.0) ? 0.0 : 1e9;
        }
        double mean = 0.0;
        for (double value : estimates)
            mean += value;
        mean = estimates.empty() ? 0.0 : mean / estimates.size();
        double square = 0.0;
        for (double value : estimates)
            square += (value - mean) * (value - mean);
        double spread = estimates.size() > 1 ? std::sqrt(square / (estimates.size() - 1)) : 0.0;
        rows.push_back({beta, amplitude, bandwidth, mean, spread, static_cast<long>(estimates.size())});
        note("gains: beta %2d  chip %d LSB  bandwidth %7.3f MHz  estimate %.4f (%4.0f) spread %.4f (%.1f %%) over %zu "
             "windows",
             beta, amplitude, bandwidth, mean, mean / estimate_unit, spread, mean > 0.0 ? 100.0 * spread / mean : 0.0,
             estimates.size());
    }
    note("gains: N = %d, every noise on, the calibration's stepping off and chips of %d LSB (fewer where beta "
         "leaves less room in the bank), beta 1 to 15, %d seeds, |H|^2 over %ld reference cycles a seed, "
         "the estimate over %d windows of %ld decisions a seed",
         options.ratio, dither_lsb, options.seeds, gains_record_cycles, options.windows, window_cycles);

    // the nominal bandwidth between two betas with the dither on, and the estimate there
    double target = -1.0;
    for (size_t i = 1; i < rows.size() && target < 0.0; ++i) {
        const Row& a = rows[i - 1];
        const Row& b = rows[i];
        if (a.amplitude == 0 || b.amplitude == 0)
            break;
        if (a.bandwidth_mhz <= nominal_mhz && b.bandwidth_mhz >= nominal_mhz && b.bandwidth_mhz < 1e8) {
            double share = (nominal_mhz - a.bandwidth_mhz) / (b.bandwidth_mhz - a.bandwidth_mhz);
            target = a.estimate + share * (b.estimate - a.estimate);
            figure("gains_beta_for_4mhz", a.beta + share, 2);
        }
    }
    if (target < 0.0)
        throw ModelError("gains: no beta from 1 to 15 brings the tracking gear to 4 MHz");
    figure("gains_cal_target_for_4mhz", target, 4);
    figure("gains_cal_target_register", std::round(target / estimate_unit), 0);

    if (gains_table.empty())
        return;
    std::ofstream file(gains_table);
    file << "# Tracking gear at fixed beta with the gain calibration's stepping off and its dither on, N = "
         << options.ratio << ", " << options.seeds << " seeds, from the loop model\n";
    file << "beta chip_lsb bandwidth_mhz estimate estimate_spread windows\n";
    for (const Row& row : rows) {
        char line[128];
        std::snprintf(line, sizeof line, "%d %d %.4f %.5f %.5f %ld\n", row.beta, row.amplitude, row.bandwidth_mhz,
                      row.estimate, row.spread, row.windows);
        file << line;
    }
    file.close();
    if (!file)
        throw ModelError("gains: cannot write " + gains_table);
}

}  // namespace model
