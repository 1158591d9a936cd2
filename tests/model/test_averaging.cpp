// Averaging over seeds: |H|^2 and PSD averages, the -3 dB readout, the lock-in on the edge grid, the
// tones' bins, the seeds' spread, the beta check on a trace and on a loop record, and the wake's count
#include "check.hpp"

#include "../../model/dco_table.hpp"
#include "../../model/params.hpp"
#include "../../model/plant.hpp"
#include "../../model/random.hpp"
#include "../../model/report.hpp"
#include "../../model/spectrum.hpp"

#include <cmath>
#include <complex>
#include <string>
#include <vector>

using namespace model;
using namespace check;

namespace {

void test_power_gain()
{
    using cplx = std::complex<double>;
    // |H| = 1 and |H| = 2 at one tone: the mean of |H|^2 is 2.5, where the mean of H (a quarter turn
    // apart) would give 1.25 and the mean of |H| squared 2.25
    std::vector<std::vector<cplx>> records = {{cplx(1.0, 0.0), cplx(0.5, 0.0)}, {cplx(0.0, 2.0), cplx(0.0, -0.5)}};
    std::vector<double> mean = mean_power_gain(records);
    expect(mean.size() == 2, "mean |H|^2: one value a tone");
    expect_near(mean[0], 2.5, 1e-12, "mean |H|^2: (1 + 4) / 2 at the first tone");
    expect_near(mean[1], 0.25, 1e-12, "mean |H|^2: 0.25 at the second, whatever the phases");

    std::vector<std::vector<cplx>> uneven = {{cplx(1.0, 0.0)}, {cplx(1.0, 0.0), cplx(1.0, 0.0)}};
    expect_throw([&] { mean_power_gain(uneven); }, "differ in their tones", "mean |H|^2: records of unequal tones fail");
    expect_throw([&] { mean_power_gain({}); }, "no records", "mean |H|^2: no records fail");
}

void test_psd_average()
{
    // two records of white noise, sigma 0.5 and 1.0: the averaged PSD integrates to the mean power
    // 0.625 (0.791 rms), not to the mean rms 0.75 nor to the worst 1.0
    const double rate = 1e6;
    std::vector<Spectrum> spectra;
    std::vector<double> rms;
    for (double sigma : {0.5, 1.0}) {
        Random random(sigma > 0.7 ? 3 : 4);
        std::vector<double> samples(1 << 17);
        for (double& sample : samples)
            sample = sigma * random.gaussian();
        spectra.push_back(welch(samples, rate, 1 << 10));
        rms.push_back(std::sqrt(integrate(spectra.back(), 0.0, rate / 2)));
    }
    Spectrum mean = average(spectra);
    expect_near(std::sqrt(integrate(mean, 0.0, rate / 2)), std::sqrt(0.625), 0.01,
                "PSD average: two white records of 0.5 and 1.0 rms give 0.791 rms");
    Spread range = spread(rms);
    expect_near(range.least, 0.5, 0.01, "spread: the least seed's rms");
    expect_near(range.greatest, 1.0, 0.02, "spread: the greatest seed's rms");

    Spectrum a;
    a.resolution_hz = 10.0;
    a.density = {1.0, 2.0, 3.0};
    Spectrum b = a;
    b.density = {3.0, 4.0, 5.0};
    Spectrum ab = average({a, b});
    expect(ab.density == std::vector<double>({2.0, 3.0, 4.0}), "PSD average: bin by bin");
    b.resolution_hz = 20.0;
    expect_throw([&] { average({a, b}); }, "differ in resolution", "PSD average: unequal resolutions fail");
    b.resolution_hz = 10.0;
    b.density.push_back(1.0);
    expect_throw([&] { average({a, b}); }, "differ in resolution or length", "PSD average: unequal lengths fail");
}

void test_first_fall()
{
    // a first-order low pass with its corner at 4.2 MHz on four tones an octave
    std::vector<double> grid = octave_grid(1e6, 16e6, 4);
    expect(grid.size() == 17 && std::fabs(grid.back() - 16e6) < 1e-3, "octave grid: 17 tones from 1 to 16 MHz");
    std::vector<double> power;
    for (double f : grid)
        power.push_back(1.0 / (1.0 + std::pow(f / 4.2e6, 2)));
    expect_near(first_fall(grid, power, 0.5) * 1e-6, 4.2, 0.05, "first fall: a first-order corner at 4.2 MHz");

    // the first fall, not a later one, and peaking before it
    std::vector<double> f = {1e6, 2e6, 4e6, 8e6};
    expect_near(first_fall(f, {1.4, 0.25, 0.8, 0.1}, 0.5), 1e6 * std::pow(2.0, std::log(2.8) / std::log(5.6)), 1.0,
                "first fall: log-log between the tones either side of the first fall, not the later one");
    expect_throw([&] { first_fall(f, {0.4, 0.3, 0.2, 0.1}, 0.5); }, "at the lowest tone",
                 "first fall: below -3 dB at the lowest tone fails");
    expect_throw([&] { first_fall(f, {1.0, 0.9, 0.8, 0.6}, 0.5); }, "up to the highest tone",
                 "first fall: above -3 dB throughout fails");
    expect_throw([&] { first_fall({2e6, 1e6}, {1.0, 0.1}, 0.5); }, "rising frequencies",
                 "first fall: falling frequencies fail");
}

void test_lock_in_grid()
{
    // the DCO edges behind CKD4 at N = 18: steps of 4 and 5 DCO cycles, two tones at whole cycles
    const double step = 4000e-12 / 18;
    const double first = 3e-6;
    std::vector<long> index;
    long k = 0;
    const int pattern[] = {5, 5, 4, 4};
    for (int i = 0; i < 4 * 16384; ++i) {
        index.push_back(k);
        k += pattern[i % 4];
    }
    double record = 16384 * 4000e-12;
    double f1 = std::round(3e6 * record) / record;
    double f2 = std::round(11e6 * record) / record;
    Random random(11);
    std::vector<double> samples;
    std::vector<double> times;
    for (long i : index) {
        double t = first + (i - index.front()) * step;
        times.push_back(t);
        samples.push_back(0.4 * std::cos(2 * M_PI * f1 * t + 0.7) + 0.9 * std::sin(2 * M_PI * f2 * t) +
                          0.1 * random.gaussian());
    }
    std::vector<std::complex<double>> read = lock_in_grid(samples, index, first, step, {f1, f2});
    expect_near(std::abs(read[0]), 0.4, 0.01, "grid lock-in: the first tone's amplitude on steps of 4 and 5");
    expect_near(std::arg(read[0]), 0.7, 0.03, "grid lock-in: the first tone's phase");
    expect_near(std::abs(read[1]), 0.9, 0.01, "grid lock-in: the second tone's amplitude beside the first");
    expect_near(std::arg(read[1]), -M_PI / 2, 0.02, "grid lock-in: the second tone's phase");
    std::complex<double> direct = lock_in(samples, times, f1);
    expect_near(std::abs(read[0] - direct), 0.0, 1e-9, "grid lock-in: the same as the lock-in on the times");
    std::vector<long> falling = {0, 4, 4};
    expect_throw([&] { lock_in_grid({1.0, 2.0, 3.0}, falling, 0.0, step, {f1}); }, "must rise",
                 "grid lock-in: indices that do not rise fail");
}

void test_tone_bins()
{
    expect(products_fall_on({100, 200}, {100, 200}, 100000), "products: a second harmonic on a tone");
    expect(products_fall_on({100, 300}, {100, 300}, 100000), "products: a third harmonic on a tone");
    expect(products_fall_on({100, 170, 240}, {100, 170, 240}, 100000), "products: 2 x 170 - 100 on a tone");
    expect(products_fall_on({100, 130, 170}, {200}, 100000), "products: 2 x 100 on a receiver beside the tones");
    expect(products_fall_on({300, 700}, {100}, 1000), "products: 3 x 300 folded about 500 on a receiver at 100");
    expect(!products_fall_on({300}, {200}, 1000), "products: 600 and 900 fold to 400 and 100, not 200");
    expect(!products_fall_on({100, 130}, {100, 130}, 100000), "products: 100 and 130 alone are apart");
    expect(!products_fall_on({100}, {100}, 100000), "products: one tone is no product of itself");

    std::vector<double> targets = octave_grid(1e6, 64e6, 4);
    double record = (1L << 19) * 4000e-12;
    std::vector<long> bins = separated_bins(targets, record, 1L << 19);
    expect(bins.size() == targets.size(), "tone bins: one tone a target");
    expect(!products_fall_on(bins, bins, 1L << 19), "tone bins: no product on a tone");
    bool near = true;
    for (size_t i = 0; i < targets.size(); ++i)
        near = near && std::fabs(bins[i] / record / targets[i] - 1.0) < 0.03;
    expect(near, "tone bins: each tone within 3 % of its target");
}

void test_beta_trace()
{
    BetaTrace held;
    for (int beta : {4, 4, 5, 5, 4, 5})
        held.sample(beta);
    expect(held.path() == "4 5 4 5", "beta trace: each beta once a run");
    held.check("a record that holds");
    expect(held.least() == 4 && held.greatest() == 5, "beta trace: least and greatest");

    BetaTrace walked;
    for (int beta : {4, 4, 5, 6, 6})
        walked.sample(beta);
    expect_throw([&] { walked.check("transfer tracking N = 16 seed 7"); },
                 "transfer tracking N = 16 seed 7: beta moved by more than one step through the record (betas 4 5 6, "
                 "from 4 to 6)",
                 "beta trace: a move by two fails, naming the record, its seed and the betas");
}

// beta written from 6 to 8 (half LSB, within the reset bounds) in the middle of a record with the
// calibration off, so beta moves by two steps
void test_beta_record(const Params& params)
{
    DcoTable table(params);
    Plant plant(params, table, 16, 3);
    plant.start_tracking(6, false, 256);
    BetaTrace before = plant.run_tracing_beta(plant.loop.now() + 512 * params.ref_period_ps);
    before.check("loop record seed 3, beta held");
    expect(before.path() == "6", "beta record: beta held at 6 with the calibration off");
    plant.write_beta(8);
    BetaTrace trace = plant.run_tracing_beta(plant.loop.now() + 512 * params.ref_period_ps);
    BetaTrace whole;
    for (int beta : {6, trace.least(), trace.greatest()})
        whole.sample(beta);
    expect_throw([&] { whole.check("loop record seed 3"); }, "seed 3: beta moved by more than one step",
                 "beta record: a loop record in which BETA goes from 6 to 8 fails");
    BetaBounds bounds = plant.beta_bounds();
    expect(bounds.greatest >= bounds.least && bounds.least >= 1 && bounds.greatest <= 30,
           "beta bounds: within 1 to 30");
}

// the wake's REF edge and the first comparison after it
void test_wake_cycle(const Params& params)
{
    DcoTable table(params);
    Plant plant(params, table, 16, 1);
    plant.start_locked(512);
    plant.enter_standby();
    plant.loop.run_cycles(50);
    long before = plant.loop.cycles();
    size_t first = plant.wake(0.0);
    plant.loop.run_cycles(20);
    long release = plant.loop.wake_cycle();
    expect(release > before, "wake: the release's REF edge is counted");
    expect(first < plant.loop.comparisons().size(), "wake: comparisons after the wake");
    long gap = plant.loop.comparisons()[first].cycle - release;
    // today's sequencer releases PFD_RST with the ring, so the first comparison is on the next REF edge;
    // a wake that releases the detector later moves it on, and relock counts from the release either way
    expect(gap >= 1 && gap <= 8, "wake: the first comparison 1 to 8 cycles after the release (" +
                                     std::to_string(gap) + ")");
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_averaging", [](const std::string& cases, const std::string&) {
        test_power_gain();
        test_psd_average();
        test_first_fall();
        test_lock_in_grid();
        test_tone_bins();
        test_beta_trace();
        Params params = read_params(cases + "/model_plausible_tt.txt");
        test_beta_record(params);
        test_wake_cycle(params);
    });
}
