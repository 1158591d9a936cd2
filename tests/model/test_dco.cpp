// DCO table fit, free-running phase and the two noise sources against their known answers
#include "check.hpp"

#include "../../model/dco.hpp"
#include "../../model/dco_table.hpp"
#include "../../model/flicker.hpp"
#include "../../model/params.hpp"
#include "../../model/spectrum.hpp"

#include <cmath>
#include <string>
#include <vector>

using namespace model;
using namespace check;

namespace {

// the closed forms behind model_table_known.txt
double band10(double fine)
{
    double x = fine - 32.0;
    return 1000.0 / (1000.0 / 4.4 + 0.30 * x + 0.001 * x * x);
}

double band20(double fine)
{
    return 1000.0 / (1000.0 / 3.6 + 0.42 * (fine - 32.0));
}

void test_table(const Params& params)
{
    DcoTable table(params);
    const double tight = 1e-8;

    expect_near(table.frequency_ghz(10, 20.0, 16, 25.0), band10(20.0), tight, "table: quadratic band between its codes");
    expect_near(table.frequency_ghz(10, 0.0, 16, 25.0), band10(0.0), tight, "table: quadratic band at fine 0");
    expect_near(table.frequency_ghz(20, 61.0, 16, 25.0), band20(61.0), tight, "table: linear band beyond its codes");

    // ln f linear in band between measured bands, and two bands beyond the last
    expect_near(table.frequency_ghz(15, 32.0, 16, 25.0), std::sqrt(band10(32.0) * band20(32.0)), tight,
                "table: band 15 halfway between 10 and 20 in ln f");
    expect_near(table.frequency_ghz(8, 40.0, 16, 25.0),
                std::exp(std::log(band10(40.0)) - 0.2 * (std::log(band20(40.0)) - std::log(band10(40.0)))), tight,
                "table: band 8 extrapolated from 10 and 20");
    expect_throw([&] { table.frequency_ghz(7, 32.0, 16, 25.0); }, "beyond the measured bands",
                 "table: three bands below the lowest is out of reach");
    expect_throw([&] { table.frequency_ghz(33, 32.0, 16, 25.0); }, "beyond the measured bands",
                 "table: three bands above the highest is out of reach");

    // band 30 has one code and takes band 20's period slope
    double slope_ps = 0.42;
    expect_near(table.frequency_ghz(30, 40.0, 16, 25.0), 1000.0 / (1000.0 / 2.9 + 8.0 * slope_ps), tight,
                "table: a single-code band with the nearest band's period slope");

    expect_near(table.prop_gain(), -12e-6, 1e-10, "table: prop gain from prop 0 and 31");
    expect_near(table.prop_gain_below(), -12e-6, 1e-10, "table: equal sides below 16");
    expect_near(table.prop_gain_above(), -12e-6, 1e-10, "table: equal sides above 16");
    expect_near(table.frequency_ghz(20, 32.0, 4, 25.0), band20(32.0) * (1.0 + 12e-6 * 12), tight,
                "table: prop 4 is faster");
    expect_near(table.frequency_ghz(20, 32.0, 16, 35.0), band20(32.0) * 0.99, tight, "table: +10 C");
    expect_near(table.frequency_ghz(20, 32.0, 16, 15.0), band20(32.0) * 1.012, tight, "table: -10 C");
    expect_near(table.temperature_factor(30.0), std::sqrt(0.99), tight, "table: +5 C halfway in ln f");
    expect_near(table.temperature_factor(40.0), std::pow(0.99, 1.5), tight, "table: +15 C extrapolated");
    expect_throw([&] { table.temperature_factor(41.0); }, "beyond the measured", "table: +16 C is out of reach");

    double fine = table.fine_for(10, band10(27.3), 16, 25.0);
    expect_near(fine, 27.3, 1e-9, "table: fine code for a frequency");
    double step = table.band_step(20, 19, 10.0);
    expect_near(table.frequency_ghz(19, 10.0 + step, 16, 25.0), band20(10.0), tight,
                "table: a move by the band step keeps f");
    expect(step > 0.0, "table: a move to a faster band raises the word");
}

void test_sparse(const std::string& cases)
{
    DcoTable table(read_params(cases + "/model_sparse_tt.txt"));
    expect(table.reaches_band(16) && !table.reaches_band(15) && !table.reaches_band(17),
           "sparse table: one band and no other");
    expect_throw([&] { table.temperature_factor(26.0); }, "no point at another temperature",
                 "sparse table: no drift to use");
    expect_near(table.prop_gain(), -14.5e-6, 0.5e-6, "sparse table: prop LSB near 14.5 ppm");
}

// A binary prop bank need not step alike on both sides of 16: each side keeps its own slope and
// reproduces its own point, and the overall slope lies between them.
void test_sides(const std::string& cases)
{
    DcoTable table(read_params(cases + "/model_table_sides.txt"));
    const double tight = 1e-8;
    expect_near(table.prop_gain_below(), -20e-6, 1e-10, "sides: prop LSB below 16 from prop 0");
    expect_near(table.prop_gain_above(), -12e-6, 1e-10, "sides: prop LSB above 16 from prop 31");
    expect_near(table.frequency_ghz(20, 32.0, 0, 125.0), 3.6 * (1.0 + 16 * 20e-6), tight, "sides: prop 0 point held");
    expect_near(table.frequency_ghz(20, 32.0, 31, 125.0), 3.6 * (1.0 - 15 * 12e-6), tight, "sides: prop 31 point held");
    expect_near(table.frequency_ghz(20, 32.0, 12, 125.0), 3.6 * (1.0 + 4 * 20e-6), tight,
                "sides: prop 12 on the lower slope");
    expect_near(table.frequency_ghz(20, 32.0, 20, 125.0), 3.6 * (1.0 - 4 * 12e-6), tight,
                "sides: prop 20 on the upper slope");
    expect(table.prop_gain() < -12e-6 && table.prop_gain() > -20e-6, "sides: the overall slope between the two");
}

void test_free_running(const Params& params)
{
    DcoTable table(params);
    Dco dco(table, params, false, false, 1);
    dco.set_codes(0.0, 20, 32.0, 16);
    dco.start(0.0, 0.0);
    double f = band20(32.0) * 1e-3;

    expect_near(dco.phase_at(1e6), 1e6 * f, 1e-6, "dco: phase after 1 us at band 20, fine 32");
    expect_near(dco.edge_time(4000), 4000.0 / f, 1e-5, "dco: time of edge 4000");

    // a code change half way and a warmer ring after that
    dco.set_codes(5e5, 20, 44.0, 16);
    double phase = 5e5 * f + 5e5 * band20(44.0) * 1e-3;
    expect_near(dco.phase_at(1e6), phase, 1e-6, "dco: phase across a code change");
    dco.set_temperature(1e6, 35.0);
    expect_near(dco.phase_at(2e6), phase + 1e6 * band20(44.0) * 0.99e-3, 1e-6, "dco: phase after warming by 10 C");
    dco.set_scale(2e6, 1.01);
    expect_near(dco.frequency(), band20(44.0) * 0.99 * 1.01e-3, 1e-14, "dco: frequency times its scale");
    dco.stop(3e6);
    double stopped = dco.phase_at(3e6);
    expect_near(dco.phase_at(4e6), stopped, 0.0, "dco: a stopped ring keeps its phase");
    expect_throw([&] { dco.edge_time(10); }, "stopped ring", "dco: no edges from a stopped ring");
}

// white FM: the timing error is a random walk whose variance grows by c a unit of time
void test_white(Params params)
{
    params.dco_white_fm_ps2_per_ns = 0.03;
    DcoTable table(params);
    for (long stride : {16L, 64L}) {
        Dco dco(table, params, true, false, 7);
        dco.set_codes(0.0, 20, 32.0, 16);
        dco.start(0.0, 0.0);
        const int count = 20000;
        double last = dco.timing_error(0);
        double sum = 0.0;
        double square = 0.0;
        for (int k = 1; k <= count; ++k) {
            double error = dco.timing_error(k * stride);
            sum += error - last;
            square += (error - last) * (error - last);
            last = error;
        }
        double variance = square / count - (sum / count) * (sum / count);
        double expected = 0.03e-3 * stride * 1000.0 / band20(32.0);
        expect_near(variance / expected, 1.0, 0.05,
                    "white FM: variance over " + std::to_string(stride) + " cycles is c times their time");
    }
}

// flicker FM: S_y = h / f, from the process alone and through the ring's edges
void test_flicker(Params params)
{
    const double h = 2e-10;
    FlickerFm flicker(h, 10.0, 1e6, 3, 11);
    const size_t count = 1 << 20;
    const double dt_ps = 1e5;
    std::vector<double> y(count);
    for (size_t i = 0; i < count; ++i) {
        flicker.step(dt_ps);
        y[i] = flicker.value();
    }
    Spectrum spectrum = welch(y, 1e12 / dt_ps, 1 << 15);
    for (double f : {1e3, 3e3, 1e4, 3e4}) {
        double level = band_mean(spectrum, f * 0.8, f * 1.25) / (h / f);
        expect_near(10.0 * std::log10(level), 0.0, 1.0, "flicker FM: S_y within 1 dB of h/f at " + std::to_string(f) + " Hz");
    }
    double slope = std::log10(band_mean(spectrum, 2.4e4, 3.75e4) / band_mean(spectrum, 0.8e3, 1.25e3)) /
                   std::log10(30.0);
    expect_near(slope, -1.0, 0.1, "flicker FM: slope of -1 decade a decade");

    // the ring's edges move by the integral of -y: read y back from the timing error
    params.dco_flicker_fm = h;
    DcoTable table(params);
    Dco dco(table, params, false, true, 13);
    dco.set_codes(0.0, 20, 32.0, 16);
    dco.start(0.0, 0.0);
    const long stride = 400;
    double interval_ps = stride * 1000.0 / band20(32.0);
    std::vector<double> read(1 << 19);
    double last = dco.timing_error(0);
    for (size_t k = 0; k < read.size(); ++k) {
        double error = dco.timing_error(static_cast<long>(k + 1) * stride);
        read[k] = -(error - last) / interval_ps;
        last = error;
    }
    Spectrum through = welch(read, 1e12 / interval_ps, 1 << 14);
    for (double f : {3e3, 1e4, 3e4}) {
        double level = band_mean(through, f * 0.8, f * 1.25) / (h / f);
        expect_near(10.0 * std::log10(level), 0.0, 1.5,
                    "flicker FM through the ring's edges: within 1.5 dB of h/f at " + std::to_string(f) + " Hz");
    }
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_dco", [](const std::string& cases, const std::string&) {
        Params known = read_params(cases + "/model_table_known.txt");
        test_table(known);
        test_sparse(cases);
        test_sides(cases);
        test_free_running(known);
        test_white(known);
        test_flicker(known);
    });
}
