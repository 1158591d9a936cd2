#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <map>
#include <memory>

namespace model {

namespace {

constexpr long settle_cycles = 2048;
constexpr long measure_cycles = 8192;
// the tones together carry this share of the detector's rms phase error
constexpr double tone_share = 0.25;
// One set of tones, four an octave from 1 to 64 MHz, their bins chosen once so that no product of two
// or three falls on another. The tracking gear at its calibrated beta takes those from 1 to 16 MHz,
// the acquisition gear and the tracking gear at BETA_MAX those from 2 to 64 MHz.
constexpr double lowest_tone_hz = 1e6;
constexpr double highest_tone_hz = 64e6;
constexpr int tones_per_octave = 4;
struct Band {
    double low_hz;
    double high_hz;
};
constexpr Band tracking_tones = {1e6, 16e6};
constexpr Band wide_tones = {2e6, 64e6};
// Record lengths in reference cycles. The row's record (the tracking gear at N = 16) is the longest;
// the other gears take a quarter of it (see model/README.md for the trade).
constexpr long tracking_record_cycles = 1L << 21;
constexpr long side_record_cycles = 1L << 19;
// Settling from lock to the tones. The tracking gear's phase error grows over about a millisecond after
// lock (at tt with beta at 4 LSB, from 1.1 ps rms to 3 to 12 ps, driven by the DCO's flicker FM), and records
// that start at once read its bandwidth 10 to 30 % high.
constexpr long tracking_settle_cycles = 1L << 18;
constexpr long wide_settle_cycles = 1L << 16;
// The gain calibration's beta at a ratio: one run from reset, beta read over the second half. Four
// windows of 2^19 decisions, the reworked calibration's window (a logic-side constant).
constexpr long calibration_settle_cycles = 1L << 21;

struct Point {
    double frequency_hz;
    double gain;
};

// one seed's record: H at each tone
struct SeedTransfer {
    std::vector<double> frequencies_hz;
    std::vector<std::complex<double>> gains;
    // Re(H over the first half times the conjugate of H over the second), free of the noise's bias
    std::vector<double> cross;
    double sigma_ps = 0.0;
    double largest_ps = 0.0;
    long band_moves = 0;
    BetaTrace betas;
};

// the tone set's bins in whole cycles of a record of the given length
const std::vector<long>& tone_bins(long base_cycles, double ref_period_ps)
{
    static std::map<long, std::vector<long>> found;
    auto known = found.find(base_cycles);
    if (known == found.end()) {
        std::vector<double> grid = octave_grid(lowest_tone_hz, highest_tone_hz, tones_per_octave);
        double record_s = base_cycles * ref_period_ps * 1e-12;
        known = found.emplace(base_cycles, separated_bins(grid, record_s, base_cycles)).first;
    }
    return known->second;
}

// Reference phase tones at whole cycles of the record's halves, read at the output by lock-in at every
// CKD4 edge as the loop runs. The tones are sized from the detector's own rms phase error after the
// settling time, so that the bang-bang gain stays the one that the noise sets.
SeedTransfer measure(Plant& plant, const Params& params, long record_cycles, Band band, long settle,
                     const std::string& record)
{
    SeedTransfer result;
    plant.loop.run_cycles(settle);
    size_t first = plant.loop.comparisons().size();
    plant.loop.run_cycles(measure_cycles);
    double sum = 0.0;
    double square = 0.0;
    size_t count = 0;
    for (size_t i = first; i < plant.loop.comparisons().size(); ++i, ++count) {
        sum += plant.loop.comparisons()[i].phase_ps;
        square += plant.loop.comparisons()[i].phase_ps * plant.loop.comparisons()[i].phase_ps;
    }
    result.sigma_ps = std::sqrt(std::max(0.0, square / count - (sum / count) * (sum / count)));

    // tones at whole cycles of half the shorter records, and so of each half of every record
    long shorter = std::min(record_cycles, side_record_cycles);
    if (record_cycles % shorter != 0 || shorter % 2 != 0)
        throw ModelError(format("%s: a record of %ld cycles", record.c_str(), record_cycles));
    long base = shorter / 2;
    double base_s = base * params.ref_period_ps * 1e-12;
    const std::vector<long>& bins = tone_bins(base, params.ref_period_ps);
    std::vector<double> grid = octave_grid(lowest_tone_hz, highest_tone_hz, tones_per_octave);
    std::vector<size_t> used;
    for (size_t i = 0; i < grid.size(); ++i)
        if (grid[i] >= band.low_hz * 0.999 && grid[i] <= band.high_hz * 1.001)
            used.push_back(i);
    double amplitude = tone_share * result.sigma_ps / std::sqrt(used.size() / 2.0);
    std::vector<Tone> tones;
    for (size_t i : used) {
        double frequency = bins[i] / base_s;
        result.frequencies_hz.push_back(frequency);
        tones.push_back({frequency, amplitude, 2.39996 * i});
    }
    plant.loop.reference().add_tones(tones, plant.loop.now());
    plant.loop.run_cycles(settle_cycles);

    // the record, a chunk at a time, each CKD4 edge's time error against the ideal clock to the lock-in
    const double start = plant.loop.now();
    const double middle = start + 0.5 * record_cycles * params.ref_period_ps;
    const double end = start + record_cycles * params.ref_period_ps;
    const double ideal_period = params.ref_period_ps / plant.loop.ratio();
    const double chunk = 16 * params.ref_period_ps;
    std::unique_ptr<GridLockIn> lock_in;
    double origin = 0.0;
    long origin_index = 0;
    std::vector<EdgeSample>& edges = plant.loop.edges();
    edges.clear();
    size_t first_comparison = plant.loop.comparisons().size();
    long band_moves = plant.loop.band_moves();
    plant.loop.record_edges(true);
    result.betas.sample(plant.logic.beta());
    while (plant.loop.now() < end) {
        plant.loop.run_until(std::min(end, plant.loop.now() + chunk));
        result.betas.sample(plant.logic.beta());
        for (const EdgeSample& edge : edges) {
            if (edge.time_ps < start || edge.time_ps >= end)
                continue;
            if (!lock_in) {
                origin = edge.time_ps;
                origin_index = edge.index;
                lock_in.reset(new GridLockIn(result.frequencies_hz, origin * 1e-12, ideal_period * 1e-12, origin_index));
            }
            double error = edge.time_ps - origin - (edge.index - origin_index) * ideal_period;
            lock_in->add(error, edge.index, edge.time_ps >= middle);
        }
        edges.clear();
    }
    plant.loop.record_edges(false);
    result.band_moves = plant.loop.band_moves() - band_moves;
    for (size_t i = first_comparison; i < plant.loop.comparisons().size(); ++i)
        result.largest_ps = std::max(result.largest_ps, std::fabs(plant.loop.comparisons()[i].phase_ps));
    if (!lock_in || lock_in->count() < 4)
        throw ModelError(record + ": no CKD4 edges in the record");

    std::vector<std::complex<double>> read = lock_in->amplitudes();
    std::vector<std::complex<double>> first_half = lock_in->half(0);
    std::vector<std::complex<double>> second_half = lock_in->half(1);
    for (size_t i = 0; i < tones.size(); ++i) {
        // the tone delays REF by a sin(2 pi f t + phase) = Re(a exp(j (phase - pi / 2)) exp(j 2 pi f t))
        std::complex<double> input = std::polar(tones[i].amplitude_ps, tones[i].phase_rad - M_PI / 2.0);
        result.gains.push_back(read[i] / input);
        result.cross.push_back(std::real(first_half[i] * std::conj(second_half[i])) / std::norm(input));
    }
    return result;
}

// one seed's |H| at each tone, as run_gains reads it
std::vector<Point> transfer(Plant& plant, const Params& params, const char* gear, long record_cycles)
{
    SeedTransfer seed = measure(plant, params, record_cycles, tracking_tones, 0, gear);
    std::vector<Point> points;
    for (size_t i = 0; i < seed.gains.size(); ++i)
        points.push_back({seed.frequencies_hz[i], std::abs(seed.gains[i])});
    return points;
}

double bandwidth_mhz(const std::vector<Point>& points, const char* gear)
{
    std::vector<double> frequencies;
    std::vector<double> power;
    for (const Point& point : points) {
        frequencies.push_back(point.frequency_hz);
        power.push_back(point.gain * point.gain);
    }
    try {
        return first_fall(frequencies, power, 0.5) * 1e-6;
    } catch (const ModelError& error) {
        throw ModelError(format("transfer: the %s gear: %s", gear, error.what()));
    }
}

// One gear's transfer over the seeds
struct Gear {
    std::string name;
    int ratio = 16;
    long record_cycles = 0;
    std::vector<double> frequencies_hz;
    std::vector<double> power;        // |H|^2 averaged over the seeds
    std::vector<double> seed_least;   // the seeds' least and greatest |H|^2 at each tone
    std::vector<double> seed_greatest;
    std::vector<double> cross;        // the halves' cross product, averaged, free of the noise's bias
    std::vector<double> seed_bandwidths_mhz;
    int seed_misses = 0;
    double bandwidth_mhz = 0.0;
    std::string betas;
};

Presets held_acquisition(const Params& params, const DcoTable& table)
{
    // The acquisition gear is held at lock by the preset mode with preset_track low, which keeps the
    // loop in its preset gear. HANDOVER at 0 does not hold it: a window with no boost and a signed
    // sum of zero still hands over now and then.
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
    return held;
}

enum class Setup { calibrated, beta_max, acquisition };

Gear run_gear(const Params& params, const DcoTable& table, const std::string& name, Setup setup, int ratio,
              int beta, bool calibration, long record_cycles, int seeds)
{
    Band band = setup == Setup::calibrated ? tracking_tones : wide_tones;
    long settle = setup == Setup::calibrated ? tracking_settle_cycles : wide_settle_cycles;
    double start_cpu = cpu_seconds();
    Gear gear;
    gear.name = name;
    gear.ratio = ratio;
    gear.record_cycles = record_cycles;
    std::vector<std::vector<std::complex<double>>> gains;
    std::string betas;
    for (int seed = 1; seed <= seeds; ++seed) {
        std::string record = format("transfer %s N = %d seed %d", name.c_str(), ratio, seed);
        SeedTransfer result;
        if (setup == Setup::acquisition) {
            LoopOptions options;
            options.seed = static_cast<uint64_t>(seed);
            options.noise = NoiseSwitches::all();
            Presets held = held_acquisition(params, table);
            Plant plant(params, table, held, options);
            plant.loop.release_aligned(0.0);
            plant.loop.run_cycles(4000);
            result = measure(plant, params, record_cycles, band, settle, record);
        } else {
            Plant plant(params, table, ratio, static_cast<uint64_t>(seed));
            plant.start_tracking(beta, calibration, settle_cycles);
            result = measure(plant, params, record_cycles, band, settle, record);
            plant.require(plant.logic.lock() && plant.logic.tracking(), "tracking in lock through the record");
            result.betas.check(record);
        }
        if (setup != Setup::acquisition)
            betas += format("%s%s", seed > 1 ? ", " : "", result.betas.path().c_str());
        gear.frequencies_hz = result.frequencies_hz;
        gains.push_back(result.gains);
        if (gear.cross.empty())
            gear.cross.assign(result.cross.size(), 0.0);
        for (size_t i = 0; i < gear.cross.size(); ++i)
            gear.cross[i] += result.cross[i] / seeds;
        std::vector<Point> points;
        for (size_t i = 0; i < result.gains.size(); ++i)
            points.push_back({result.frequencies_hz[i], std::abs(result.gains[i])});
        std::string reading = "no reading";
        try {
            gear.seed_bandwidths_mhz.push_back(bandwidth_mhz(points, name.c_str()));
            reading = format("%.2f MHz", gear.seed_bandwidths_mhz.back());
        } catch (const ModelError& error) {
            ++gear.seed_misses;
            note("%s: %s", record.c_str(), error.what());
        }
        note("%s: detector phase error %.2f ps rms before the tones, largest %.1f ps in the record, %ld band moves, "
             "one seed's -3 dB %s, betas %s",
             record.c_str(), result.sigma_ps, result.largest_ps, result.band_moves, reading.c_str(),
             setup == Setup::acquisition ? "(acquisition gear)" : result.betas.path().c_str());
    }
    gear.betas = betas;
    gear.power = mean_power_gain(gains);
    gear.seed_least.assign(gear.power.size(), 1e300);
    gear.seed_greatest.assign(gear.power.size(), 0.0);
    for (const auto& seed : gains)
        for (size_t i = 0; i < seed.size(); ++i) {
            gear.seed_least[i] = std::min(gear.seed_least[i], std::norm(seed[i]));
            gear.seed_greatest[i] = std::max(gear.seed_greatest[i], std::norm(seed[i]));
        }
    try {
        gear.bandwidth_mhz = first_fall(gear.frequencies_hz, gear.power, 0.5) * 1e-6;
    } catch (const ModelError& error) {
        throw ModelError(format("transfer: %s at N = %d, |H|^2 over %d seeds: %s", name.c_str(), ratio, seeds,
                                error.what()));
    }
    std::string cross_reading;
    try {
        std::vector<double> floor;
        for (double value : gear.cross)
            floor.push_back(std::max(1e-6, value));
        cross_reading = format("%.3f MHz", first_fall(gear.frequencies_hz, floor, 0.5) * 1e-6);
    } catch (const ModelError& error) {
        cross_reading = error.what();
    }
    // the reading of the first seeds alone, beside that of all
    auto first_seeds = [&](int count) {
        std::vector<std::vector<std::complex<double>>> first(gains.begin(), gains.begin() + count);
        try {
            return format("%.3f MHz", first_fall(gear.frequencies_hz, mean_power_gain(first), 0.5) * 1e-6);
        } catch (const ModelError& error) {
            return std::string(error.what());
        }
    };
    std::string part_readings = seeds >= 2 ? format("from seeds 1 to %d alone, %s", seeds / 2,
                                                    first_seeds(seeds / 2).c_str())
                                           : "no half";
    if (seeds > default_seeds && seeds / 2 != default_seeds)
        part_readings += format(", from seeds 1 to %d, %s", default_seeds, first_seeds(default_seeds).c_str());
    note("transfer: %s at N = %d: from the halves' cross product, which the noise does not bias, -3 dB at %s; %s",
         name.c_str(), ratio, cross_reading.c_str(), part_readings.c_str());
    note("transfer: %s at N = %d, seeds 1 to %d of %ld reference cycles: -3 dB at %.3f MHz from |H|^2 averaged; "
         "the seeds' own readings %s; %.1f CPU s",
         name.c_str(), ratio, seeds, record_cycles, gear.bandwidth_mhz,
         gear.seed_bandwidths_mhz.empty()
             ? "none"
             : format("%.2f to %.2f MHz%s", spread(gear.seed_bandwidths_mhz).least,
                      spread(gear.seed_bandwidths_mhz).greatest,
                      gear.seed_misses ? format(", %d seeds without one", gear.seed_misses).c_str() : "")
                   .c_str(),
         cpu_seconds() - start_cpu);
    return gear;
}

void note_curve(const Gear& gear)
{
    for (size_t i = 0; i < gear.power.size(); ++i)
        note("transfer: %s N = %d %8.3f MHz  |H|^2 %6.2f dB (seeds %6.2f to %6.2f dB), the halves' cross product "
             "%6.2f dB",
             gear.name.c_str(), gear.ratio, gear.frequencies_hz[i] * 1e-6, 10.0 * std::log10(gear.power[i]),
             10.0 * std::log10(gear.seed_least[i]), 10.0 * std::log10(gear.seed_greatest[i]),
             10.0 * std::log10(std::max(1e-9, gear.cross[i])));
}

}  // namespace

TrackingBeta::TrackingBeta(int fixed_beta) : fixed_(fixed_beta)
{
    if (fixed_beta < 0 || fixed_beta > 30)
        throw ModelError("a fixed beta must be 1 to 30");
}

std::string TrackingBeta::describe() const
{
    if (!calibration())
        return format("beta held at %d with the gain calibration off", fixed_);
    return "the gain calibration on, started at its own beta for the ratio";
}

// The calibration's own beta: one run from reset with the calibration on (seed 1), beta sampled
// every 256 cycles, the median of the second half.
int TrackingBeta::beta(const Params& params, const DcoTable& table, int ratio)
{
    if (!calibration())
        return fixed_;
    auto found = found_.find(ratio);
    if (found != found_.end())
        return found->second;
    double start_cpu = cpu_seconds();
    Plant plant(params, table, ratio, 1);
    plant.start_locked(settle_cycles);
    int start = plant.logic.beta();
    std::vector<int> samples;
    BetaTrace trace;
    for (long k = 0; k < calibration_settle_cycles; k += 256) {
        plant.loop.run_cycles(256);
        trace.sample(plant.logic.beta());
        if (k >= calibration_settle_cycles / 2)
            samples.push_back(plant.logic.beta());
    }
    plant.require(plant.logic.lock() && plant.logic.tracking(), "tracking in lock through the calibration run");
    std::vector<int> sorted = samples;
    std::sort(sorted.begin(), sorted.end());
    int beta = sorted[sorted.size() / 2];
    note("calibration: N = %d, %ld reference cycles from lock with the calibration on (seed 1): beta %d at lock, "
         "%d to %d over the second half, betas %s; the tracking records start at beta %d (%.1f CPU s)",
         ratio, calibration_settle_cycles, start, sorted.front(), sorted.back(), trace.path().c_str(), beta,
         cpu_seconds() - start_cpu);
    found_[ratio] = beta;
    return beta;
}

void run_transfer(const Params& params, const DcoTable& table, const std::string& transfer_table,
                  TrackingBeta& tracking_beta, int seeds, int row_seeds)
{
    double start_cpu = cpu_seconds();
    note("transfer: every noise on, reference phase tones at once (%d an octave, %.0f to %.0f MHz for the tracking "
         "gear at its calibrated beta, %.0f to %.0f MHz for the acquisition gear and the tracking gear at BETA_MAX, "
         "each tone's bin chosen so that no product of two or three tones falls on another) carrying %.0f %% of "
         "the detector's rms phase error, output phase at each CKD4 edge by lock-in; |H|^2 averaged over seeds 1 "
         "to %d (1 to %d for the tracking gear at N = 16, the rows' record) and read at -3 dB; tracking records "
         "with %s, and a record in which beta moves by more than one step fails",
         tones_per_octave, tracking_tones.low_hz * 1e-6, tracking_tones.high_hz * 1e-6, wide_tones.low_hz * 1e-6,
         wide_tones.high_hz * 1e-6, tone_share * 100.0, seeds, row_seeds, tracking_beta.describe().c_str());

    // The widest gear first: beta can never pass BETA_MAX, so the tracking gear at BETA_MAX bounds
    // every calibrated beta and the row does not wait for the calibrated records.
    Plant registers(params, table);
    BetaBounds bounds = registers.beta_bounds();
    note("transfer: BETA_MAX %d, read from the logic's BETA register", bounds.greatest);
    Gear beta_max = run_gear(params, table, "tracking_beta_max", Setup::beta_max, 16, bounds.greatest, false,
                             side_record_cycles, seeds);
    Gear acquisition = run_gear(params, table, "acquisition", Setup::acquisition, 16, 0, false, side_record_cycles,
                                seeds);
    figure("acquisition_bw_mhz", acquisition.bandwidth_mhz, 3);
    figure("tracking_bw_beta_max_mhz", beta_max.bandwidth_mhz, 3);
    figure("beta_max", bounds.greatest, 0);
    figure("max_gear_bw_mhz", std::max(acquisition.bandwidth_mhz, beta_max.bandwidth_mhz), 3);

    // calibrated tracking gears, each on its own so that one failed record leaves the others
    std::string failures;
    auto calibrated = [&](int ratio, long record_cycles, int gear_seeds) {
        Gear gear;
        try {
            int beta = tracking_beta.beta(params, table, ratio);
            gear = run_gear(params, table, "tracking", Setup::calibrated, ratio, beta, tracking_beta.calibration(),
                            record_cycles, gear_seeds);
        } catch (const ModelError& error) {
            note("transfer: tracking gear at N = %d: %s", ratio, error.what());
            failures += format("%sN = %d: %s", failures.empty() ? "" : "; ", ratio, error.what());
            gear = Gear();
            gear.name = "tracking";
            gear.ratio = ratio;
        }
        return gear;
    };
    Gear tracking = calibrated(16, tracking_record_cycles, row_seeds);
    if (!tracking.power.empty()) {
        figure("tracking_bw_mhz", tracking.bandwidth_mhz, 3);
        if (!tracking.seed_bandwidths_mhz.empty()) {
            figure("tracking_bw_seed_least_mhz", spread(tracking.seed_bandwidths_mhz).least, 3);
            figure("tracking_bw_seed_greatest_mhz", spread(tracking.seed_bandwidths_mhz).greatest, 3);
        }
        figure("tracking_bw_seed_misses", tracking.seed_misses, 0);
    }
    Gear n12 = calibrated(12, side_record_cycles, seeds);
    if (!n12.power.empty())
        figure("tracking_bw_n12_mhz", n12.bandwidth_mhz, 3);
    Gear n18 = calibrated(18, side_record_cycles, seeds);
    if (!n18.power.empty())
        figure("tracking_bw_n18_mhz", n18.bandwidth_mhz, 3);

    std::vector<Gear> gears;
    for (const Gear* gear : {&tracking, &n12, &n18, &beta_max, &acquisition})
        if (!gear->power.empty())
            gears.push_back(*gear);
    for (const Gear& gear : gears)
        note_curve(gear);
    note("transfer: %.1f CPU s", cpu_seconds() - start_cpu);

    if (transfer_table.empty()) {
        if (!failures.empty())
            throw ModelError("transfer: " + failures);
        return;
    }
    std::ofstream file(transfer_table);
    file << "# Jitter transfer from reference phase to output phase, |H| as the root of |H|^2 averaged over seeds 1 to "
         << seeds << " (1 to " << row_seeds
         << " for the tracking gear at N = 16), from the loop model: tracking and acquisition at N = 16, the "
            "tracking gear at BETA_MAX with the calibration off, and at N = 12 and 18; then the seeds' least and "
            "greatest |H| of the tracking gear at N = 16\n";
    file << "frequency_hz tracking acquisition tracking_beta_max tracking_n12 tracking_n18 tracking_seed_least "
            "tracking_seed_greatest\n";
    // rows on the union of the gears' tones, nan where a gear has none
    std::vector<double> rows;
    for (const Gear& gear : gears)
        rows.insert(rows.end(), gear.frequencies_hz.begin(), gear.frequencies_hz.end());
    std::sort(rows.begin(), rows.end());
    rows.erase(std::unique(rows.begin(), rows.end(), [](double x, double y) { return std::fabs(x - y) < 1.0; }),
               rows.end());
    auto cell = [](const Gear& gear, double frequency, const std::vector<double>& values) {
        for (size_t i = 0; i < gear.frequencies_hz.size(); ++i)
            if (std::fabs(gear.frequencies_hz[i] - frequency) < 1.0)
                return format(" %.5f", std::sqrt(values[i]));
        return std::string(" NaN");
    };
    for (double frequency : rows) {
        file << format("%.6g", frequency) << cell(tracking, frequency, tracking.power)
             << cell(acquisition, frequency, acquisition.power) << cell(beta_max, frequency, beta_max.power)
             << cell(n12, frequency, n12.power) << cell(n18, frequency, n18.power)
             << cell(tracking, frequency, tracking.seed_least) << cell(tracking, frequency, tracking.seed_greatest)
             << "\n";
    }
    file.close();
    if (!file)
        throw ModelError("transfer: cannot write " + transfer_table);
    if (!failures.empty())
        throw ModelError("transfer: " + failures);
}

}  // namespace model

namespace model {

// The tracking gear at fixed beta with the gain calibration's stepping off and its dither on:
// bandwidth from |H|^2 averaged over the seeds, and the calibration's estimate of each window
// as read from its register. The target that gives the nominal bandwidth is read from it. Beta
// counts half prop LSB and steps by one from 1 LSB, until two betas in a row read above the
// highest tone or the chip leaves no room in the bank.
void run_gains(const Params& params, const DcoTable& table, const GainsOptions& options, const std::string& gains_table)
{
    constexpr long gains_record_cycles = 1 << 19;
    constexpr double nominal_mhz = 4.0;
    constexpr double estimate_unit = 1.0 / 4096.0;
    constexpr int dither_lsb = 2;
    constexpr long poll_cycles = 1024;
    constexpr int first_beta = 2;
    constexpr int last_beta = 30;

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
    int beyond = 0;
    for (int beta = first_beta; beta <= last_beta && beyond < 2; ++beta) {
        // the step, up to (beta + 1)/2 LSB, plus the chip must stay within the prop bank
        int amplitude = std::min(dither_lsb, (last_beta - beta) / 2);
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
            plant.write_register(register_beta, beta | (1 << 5) | (31 << 10));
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
                        estimates.push_back((plant.logic.read_register(register_cal_estimate) & 2047) * estimate_unit);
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
            bandwidth = mean_points.front().gain < 1.0 / std::sqrt(2.0) ? 0.0 : INFINITY;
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
        beyond = std::isinf(bandwidth) ? beyond + 1 : 0;
        note("gains: beta %2d (%4.1f LSB)  chip %d LSB  bandwidth %7.3f MHz  estimate %.4f (%4.0f) spread %.4f (%.1f %%) "
             "over %zu windows",
             beta, 0.5 * beta, amplitude, bandwidth, mean, mean / estimate_unit, spread,
             mean > 0.0 ? 100.0 * spread / mean : 0.0, estimates.size());
    }
    note("gains: N = %d, every noise on, the calibration's stepping off and chips of %d LSB (fewer where beta "
         "leaves less room in the bank), beta %d to %d half LSB, %d seeds, |H|^2 over %ld reference cycles a seed, "
         "the estimate over %d windows of %ld decisions a seed",
         options.ratio, dither_lsb, rows.front().beta, rows.back().beta, options.seeds, gains_record_cycles,
         options.windows, window_cycles);

    // the nominal bandwidth between two betas with the dither on, and the estimate there
    double target = -1.0;
    for (size_t i = 1; i < rows.size() && target < 0.0; ++i) {
        const Row& a = rows[i - 1];
        const Row& b = rows[i];
        if (a.amplitude == 0 || b.amplitude == 0)
            break;
        if (a.bandwidth_mhz <= nominal_mhz && b.bandwidth_mhz >= nominal_mhz && std::isfinite(b.bandwidth_mhz)) {
            double share = (nominal_mhz - a.bandwidth_mhz) / (b.bandwidth_mhz - a.bandwidth_mhz);
            target = a.estimate + share * (b.estimate - a.estimate);
            figure("gains_beta_for_4mhz", a.beta + share, 2);
        }
    }
    if (target < 0.0)
        throw ModelError(format("gains: no beta from %d to %d brings the tracking gear to 4 MHz", rows.front().beta,
                                rows.back().beta));
    figure("gains_cal_target_for_4mhz", target, 4);
    figure("gains_cal_target_register", std::round(target / estimate_unit), 0);

    if (gains_table.empty())
        return;
    std::ofstream file(gains_table);
    file << "# Tracking gear at fixed beta with the gain calibration's stepping off and its dither on, N = "
         << options.ratio << ", " << options.seeds << " seeds, from the loop model\n";
    file << "# made by sistel_model gains --ratio " << options.ratio << " --seeds " << options.seeds << " --windows "
         << options.windows << " (make gains) on the parameters from the " << params.source << "\n";
    file << "# beta in half prop LSB; bandwidth 0 below the lowest tone (1 MHz), inf above the highest (16 MHz)\n";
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
