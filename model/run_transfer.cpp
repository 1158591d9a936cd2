#include "runs.hpp"

#include "logic.hpp"
#include "plant.hpp"
#include "report.hpp"
#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace model {

namespace {

constexpr long record_cycles = 1 << 19;
constexpr long settle_cycles = 2048;
constexpr double tone_amplitude_ps = 0.15;
const std::vector<double> tone_frequencies_mhz = {0.5, 0.8, 1.2, 1.8, 2.5, 3.5, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0};

struct Point {
    double frequency_hz;
    double gain;
};

// Reference phase tones at whole cycles of the record, read at the output by lock-in
std::vector<Point> transfer(Plant& plant, const Params& params)
{
    double record_s = record_cycles * params.ref_period_ps * 1e-12;
    std::vector<Tone> tones;
    for (size_t i = 0; i < tone_frequencies_mhz.size(); ++i) {
        double frequency = std::round(tone_frequencies_mhz[i] * 1e6 * record_s) / record_s;
        tones.push_back({frequency, tone_amplitude_ps, 2.39996 * i});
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
    note("transfer: N = 16, every noise on, %zu reference phase tones of %.2f ps at once, %ld reference cycles "
         "of record, output phase at each CKD4 edge by lock-in",
         tone_frequencies_mhz.size(), tone_amplitude_ps, record_cycles);

    LoopOptions options;
    options.noise = NoiseSwitches::all();

    Presets presets;
    Plant tracking(params, table, presets, options);
    tracking.start_locked(settle_cycles);
    std::vector<Point> tracking_points = transfer(tracking, params);
    tracking.require(tracking.logic.lock() && tracking.logic.tracking(), "tracking through the record");
    note("transfer: tracking gear with the gain calibration on, beta %d at the end", tracking.logic.beta());

    // HANDOVER written to 0 before the search holds the loop in the acquisition gear: the
    // handover then needs a window with no boost at all and a signed sum of zero.
    Plant acquisition(params, table, presets, options);
    acquisition.start_sequencer();
    acquisition.write_register(register_handover, 0);
    acquisition.require(acquisition.wait_state(state_loop, 3000), "the band search");
    acquisition.loop.run_cycles(4000);
    acquisition.require(!acquisition.logic.tracking(), "the acquisition gear held at lock");
    std::vector<Point> acquisition_points = transfer(acquisition, params);
    acquisition.require(!acquisition.logic.tracking(), "the acquisition gear held through the record");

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
