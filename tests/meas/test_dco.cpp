// Unit tests of the DCO bench measurements on signals and tables with known answers
#include "expect.hpp"
#include "../../meas/dco.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double vdd = 0.7;

// crossings

void test_crossings()
{
    // a sine of 1 ns sampled 125 times a period on an uneven grid
    const double period = 1e-9;
    std::vector<double> time, value;
    for (double t = 0; t < 5e-9; t += period / 125 * (0.75 + 0.25 * std::sin(t * 7.3e9)))
        time.push_back(t);
    for (double t : time)
        value.push_back(vdd / 2 + 0.3 * std::sin(2 * M_PI * t / period + 0.4));

    auto rises = crossings(time, value, vdd / 2, true);
    auto falls = crossings(time, value, vdd / 2, false);
    expect(rises.size() == 5 && falls.size() == 5, "crossings: five rising and five falling edges of a sine");
    double worst = 0.0;
    for (size_t k = 0; k < rises.size() && k < falls.size(); ++k) {
        double rise = (k + 1 - 0.4 / (2 * M_PI)) * period;
        double fall = (k + 0.5 - 0.4 / (2 * M_PI)) * period;
        worst = std::max({worst, std::fabs(rises[k] - rise), std::fabs(falls[k] - fall)});
    }
    // a straight line through two samples would miss by about 2e-5 of the period here
    expect(worst < 1e-7 * period, "crossings: placed within 1e-7 of a period by the cubic");
    expect(!rises.empty() && !falls.empty() && falls.front() < rises.front(),
           "crossings: rising and falling edges are told apart");

    std::vector<double> flat(time.size(), 0.1);
    expect(crossings(time, flat, vdd / 2, true).empty(), "crossings: none on a flat signal");
}

// runs

// Four ring nodes 45 degrees apart, of a phase that advances at each step's frequency
struct Synthetic {
    std::vector<double> frequencies;
    std::vector<double> currents;
    std::vector<Step> steps;
    Table wave;
};

double node_value(double phase, int node)
{
    return vdd / 2 * (1 + std::tanh(3 * std::sin(phase - node * M_PI / 4)) / std::tanh(3.0));
}

Synthetic synthetic_run(const std::vector<double>& frequencies, double hold = 2.3, double settle = 0.8)
{
    Synthetic run;
    run.frequencies = frequencies;
    double start = 0.0;
    for (size_t s = 0; s < frequencies.size(); ++s) {
        Step step;
        step.name = "table";
        step.band = static_cast<int>(s);
        step.fine = 8;
        step.prop = 16;
        step.start = start;
        step.settle = settle / frequencies[s];
        step.periods = 1;
        step.end = start + hold / frequencies[s];
        run.steps.push_back(step);
        run.currents.push_back(1e-3 + 1e-4 * s);
        start = step.end;
    }

    run.wave.names = {"time", "r0", "r1", "r2", "r3", "isupply"};
    run.wave.columns.resize(6);
    double phase = 0.3, t = 0.0;
    size_t s = 0;
    while (true) {
        while (s + 1 < run.steps.size() && t >= run.steps[s].end)
            ++s;
        run.wave.columns[0].push_back(t);
        for (int node = 0; node < 4; ++node)
            run.wave.columns[1 + node].push_back(node_value(phase, node));
        run.wave.columns[5].push_back(-run.currents[s]);
        if (t >= run.steps.back().end)
            break;
        double dt = std::min(1 / frequencies[s] / 125 * (0.8 + 0.2 * std::cos(t * 3.1e10)), run.steps.back().end - t);
        // advance the phase exactly across a step boundary
        double boundary = run.steps[s].end;
        if (s + 1 < run.steps.size() && t + dt > boundary) {
            phase += 2 * M_PI * frequencies[s] * (boundary - t);
            phase += 2 * M_PI * frequencies[s + 1] * (t + dt - boundary);
        } else {
            phase += 2 * M_PI * frequencies[s] * dt;
        }
        t += dt;
    }
    return run;
}

RunSettings run_settings()
{
    RunSettings settings;
    settings.nodes = {"r0", "r1", "r2", "r3"};
    settings.supply = "isupply";
    settings.vdd = vdd;
    settings.step = 1e-12;
    return settings;
}

void test_run()
{
    auto run = synthetic_run({4.1e9, 6.7e9, 1.9e9, 3.3e9});
    auto readings = read_run(run.wave, run.steps, run_settings());
    expect(readings.size() == 4, "run: one reading a step");
    for (size_t s = 0; s < readings.size(); ++s) {
        std::string label = "run: step " + std::to_string(s + 1);
        double want = at_reference_step(run.frequencies[s], 1e-12, run.steps[s].band);
        expect_near(readings[s].frequency / want, 1.0, 2e-6, label + " frequency to 2 ppm");
        expect_near(readings[s].current, run.currents[s], 1e-9, label + " supply current, drawn as positive");
        double ready = run.steps[s].start + run.steps[s].settle;
        expect(readings[s].from >= ready && readings[s].from < ready + 0.13 / run.frequencies[s],
               label + " starts at the first of eight ring edges after its settling");
        expect_near(readings[s].to - readings[s].from, 1 / run.frequencies[s], 1e-16, label + " lasts one period");
    }

    // held steps are not read
    auto held = run.steps;
    held[1].periods = 0;
    expect(read_run(run.wave, held, run_settings()).size() == 3, "run: a held step is not read");

    // two periods where they fit
    auto longer = synthetic_run({4.1e9, 2.0e9}, 3.4);
    for (auto& step : longer.steps)
        step.periods = 2;
    auto two = read_run(longer.wave, longer.steps, run_settings());
    expect_near(two[1].frequency / at_reference_step(2.0e9, 1e-12, 1), 1.0, 2e-6, "run: a two-period reading");

    // band 0 read at 1 ps and 4.1 GHz, T/244: trap lengthened it by 6.4 / 244^2 and T/125 by 6.4 / 125^2
    expect_near(readings[0].frequency / 4.1e9, (1 + 6.4 * 1.681e-5) / (1 + 6.4 / 15625), 2e-6,
                "run: band 0 brought from T/244 to T/125");
}

void test_run_damaged()
{
    auto run = synthetic_run({4.1e9, 6.7e9, 1.9e9});
    auto settings = run_settings();

    // one node loses a pulse in the middle of step 2
    Table missing = run.wave;
    double middle = run.steps[1].start + 1.2 / run.frequencies[1];
    for (size_t i = 0; i < missing.columns[0].size(); ++i)
        if (std::fabs(missing.columns[0][i] - middle) < 0.45 / run.frequencies[1])
            missing.columns[2][i] = 0.0;
    expect_throw([&] { read_run(missing, run.steps, settings); }, "times in 1 periods", "run: a missing edge fails");

    auto tight = run.steps;
    tight[2].settle = 1.6 / run.frequencies[2];
    expect_throw([&] { read_run(run.wave, tight, settings); }, "whole periods before the next code",
                 "run: a reading that would run into the next code fails");

    auto late = run.steps;
    late.back().end *= 1.5;
    expect_throw([&] { read_run(run.wave, late, settings); }, "short of", "run: a run that stopped early fails");

    auto no_nodes = settings;
    no_nodes.nodes = {};
    expect_throw([&] { read_run(run.wave, run.steps, no_nodes); }, "no ring node columns", "run: no ring nodes given fails");
    auto wrong = settings;
    wrong.nodes.back() = "r4";
    expect_throw([&] { read_run(run.wave, run.steps, wrong); }, "no column named 'r4'", "run: a missing node column fails");
    auto no_vdd = settings;
    no_vdd.vdd = 0;
    expect_throw([&] { read_run(run.wave, run.steps, no_vdd); }, "supply voltage", "run: a missing supply voltage fails");
    auto no_step = settings;
    no_step.step = 0;
    expect_throw([&] { read_run(run.wave, run.steps, no_step); }, "maximum step", "run: a missing step fails");
}

void test_reference_step()
{
    expect_near(trap_lengthening(0), 6.4, 1e-12, "step: K of band 0");
    expect_near(trap_lengthening(63), 5.6, 1e-12, "step: K of band 63");
    expect_near(at_reference_step(4e9, 2e-12, 0), 4e9, 1e-3, "step: a reading at T/125 stays");
    expect_near(at_reference_step(2e9, 2e-12, 63) / 2e9, (1 + 5.6 / 62500) / (1 + 5.6 / 15625), 1e-12,
                "step: band 63 at T/250 reads 269 ppm slower at T/125");
    expect(at_reference_step(5e9, 2e-12, 0) > 5e9, "step: a reading coarser than T/125 is raised");
}

void test_schedule()
{
    auto steps = parse_schedule("# name band fine prop start settle periods end\n"
                                "hold 63 8 16 0 0 0 5e-10\n"
                                "table 12 56 16 5e-10 1.5e-10 1 9e-10\n");
    expect(steps.size() == 2 && steps[1].band == 12 && steps[1].fine == 56 && steps[1].periods == 1,
           "schedule: rows read in order");
    expect_near(steps[1].settle, 1.5e-10, 1e-22, "schedule: settle read");
    expect_throw([] { parse_schedule("table 12 56 16 5e-10 1.5e-10 1\n"); }, "fields, not 8", "schedule: a cut row fails");
    expect_throw([] { parse_schedule("table 12 56 16 5e-10 x 1 9e-10\n"); }, "not a number", "schedule: a garbled value fails");
    expect_throw([] { parse_schedule("table 64 56 16 0 1e-10 1 9e-10\n"); }, "out of range", "schedule: band 64 fails");
    expect_throw([] { parse_schedule("a 1 8 16 0 0 1 5e-10\nb 2 8 16 4e-10 0 1 9e-10\n"); }, "before the step above",
                 "schedule: overlapping steps fail");
    expect_throw([] { parse_schedule(""); }, "no steps", "schedule: an empty schedule fails");
}

void test_wake()
{
    // standby at 2 uA, DCO_EN rises at 300 ps, TAP0 crosses half supply at 475 ps and 90 % at 480 ps
    Table wave;
    wave.names = {"time", "enable", "tap0", "isupply"};
    wave.columns.resize(4);
    for (double t = 0; t <= 1e-9; t += 1e-12) {
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(vdd * std::clamp((t - 290e-12) / 20e-12, 0.0, 1.0));
        wave.columns[2].push_back(vdd * std::clamp((t - 475e-12) / 12.5e-12 + 0.5, 0.0, 1.0));
        wave.columns[3].push_back(t < 300e-12 ? -2e-6 : -1e-3);
    }
    auto wake = read_wake(wave, "enable", "tap0", "isupply", vdd, 200e-12, 280e-12);
    expect_near(wake.standby_current, 2e-6, 1e-12, "wake: standby current");
    expect_near(wake.enable, 300e-12, 0.01e-12, "wake: DCO_EN through half supply");
    expect_near(wake.first_edge, 475e-12, 0.01e-12, "wake: first TAP0 edge");
    expect_near(wake.full_swing, 480e-12, 0.01e-12, "wake: the same edge at 90 %");
    expect_throw([&] { read_wake(wave, "enable", "tap0", "isupply", vdd, 200e-12, 320e-12); }, "past the wake",
                 "wake: a standby window past the wake fails");
    Table flat = wave;
    for (auto& v : flat.columns[2])
        v = 0;
    expect_throw([&] { read_wake(flat, "enable", "tap0", "isupply", vdd, 200e-12, 280e-12); }, "never rises after the wake",
                 "wake: a ring that never starts fails");
}

void test_standby()
{
    // 0.5 uA under a ringing of 5 uA that changes sign every 1.6 ps step
    std::vector<double> time, current;
    for (int i = 0; i <= 1000; ++i) {
        time.push_back(i * 1.6e-12);
        current.push_back(-0.5e-6 + (i % 2 ? 5e-6 : -5e-6));
    }
    expect_near(standby_current(time, current, 200e-12, 1000e-12), 0.5e-6, 1e-12,
                "standby: the mean under a step-to-step ringing");
    expect_near(standby_current(time, current, 201e-12, 282e-12), 0.5e-6, 1e-12,
                "standby: the same with both ends between samples");
    expect(std::fabs(mean_current(time, current, 201e-12, 282e-12) - 0.5e-6) > 0.01e-6,
           "standby: a window interpolated to its ends reads the ringing");
    expect_throw([&] { standby_current(time, current, 200e-12, 201e-12); }, "fewer than 3 samples",
                 "standby: a window without samples fails");
}

// tuning table

// period = 100 + 10 band + 0.5 fine ps, with one band's period raised by bump ps when asked
std::string known_table(int bump_band = -1, double bump = 0.0, bool bump_fine8_only = false)
{
    std::string text = "# known table\n";
    char line[64];
    for (int b = 0; b < bands; ++b)
        for (int fine : {fine_low, fine_high}) {
            double t = 100 + 10 * b + 0.5 * fine;
            if (b == bump_band && (fine == fine_low || !bump_fine8_only))
                t += bump;
            std::snprintf(line, sizeof line, "%d %d 16 %.6f\n", b, fine, 1000 / t);
            text += line;
        }
    return text;
}

void test_known_table()
{
    auto figures = analyse(parse_tuning(known_table()));
    expect_near(figures.f_high, 1000.0 / 104, 1e-6, "table: f_high is band 0 at fine 8");
    expect_near(figures.f_low, 1000.0 / 758, 1e-6, "table: f_low is band 63 at fine 56");
    expect_near(figures.band_step_period_lsb_min, 20.0, 1e-3, "table: band step in the period domain is 20 LSB, least");
    expect_near(figures.band_step_period_lsb_max, 20.0, 1e-3, "table: band step in the period domain is 20 LSB, greatest");
    expect_near(figures.band_step_lsb_min, 20.326834, 1e-3, "table: ln band step least, at band 62");
    expect_near(figures.band_step_lsb_max, 22.105955, 1e-3, "table: ln band step greatest, at band 0");
    expect_near(figures.overlap_min_pct, 100.0 * 14 * 758 / (24 * 748), 1e-3, "table: narrowest overlap 59.11 %");
    expect(figures.overlap_min_band == 62, "table: narrowest overlap between bands 62 and 63");
    expect_near(figures.fine_lsb_max_pct, 100 * (std::pow(128.0 / 104, 1.0 / 48) - 1), 1e-5, "table: fine LSB 0.4335 %");
    expect_near(figures.fine_span_steps_min, 64 / 22.105955, 1e-3, "table: fine span 2.895 band steps");
    expect(figures.search_band == 8, "table: the search reaches band 8");
    expect_near(figures.search_f_max, 1000.0 / 196, 1e-5, "table: at 5.102 GHz");

    auto tuning = parse_tuning(known_table());
    auto code4 = code_for(tuning, 4.0);
    auto code3 = code_for(tuning, 3.0);
    auto code45 = code_for(tuning, 4.5);
    expect(code4.band == 13 && code4.fine == 40, "table: 4 GHz is band 13, fine 40");
    expect(code3.band == 22 && code3.fine == 27, "table: 3 GHz is band 22, fine 27");
    expect(code45.band == 11 && code45.fine == 24, "table: 4.5 GHz is band 11, fine 24");
    expect_throw([&] { code_for(tuning, 12.0); }, "outside every band", "table: a target above band 0 fails");
    expect_near(band_step_period(tuning, 0), 20.0, 1e-3, "table: band step of band 0");
    expect_throw([&] { band_step_period(tuning, 63); }, "no band step above band 63", "table: no step above band 63");
}

void test_worst_at_either_end()
{
    // band 10 at fine 8 is 6 ps slow, so bands 9 and 10 overlap least
    auto low = analyse(parse_tuning(known_table(10, 6.0, true)));
    expect(low.overlap_min_band == 9, "table: narrowest overlap found at the low end");
    auto high = analyse(parse_tuning(known_table(50, 6.0, true)));
    expect(high.overlap_min_band == 49, "table: narrowest overlap found at the high end");
    expect(low.overlap_min_pct < 50 && high.overlap_min_pct < 50, "table: a bumped band narrows its overlap");

    // a band 1 ps slow at both ends: the step into it is 22 LSB and the step out of it 18
    auto early = analyse(parse_tuning(known_table(10, 1.0)));
    auto late = analyse(parse_tuning(known_table(50, 1.0)));
    expect(early.band_step_period_max_band == 9 && early.band_step_period_min_band == 10,
           "table: greatest and least period step found at the low end");
    expect(late.band_step_period_max_band == 49 && late.band_step_period_min_band == 50,
           "table: greatest and least period step found at the high end");
    expect_near(early.band_step_period_lsb_max, 22.0, 1e-3, "table: the step into a slow band");
    expect_near(late.band_step_period_lsb_min, 18.0, 1e-3, "table: the step out of a slow band");
}

std::string without_line(const std::string& text, const std::string& start)
{
    std::string out, line;
    size_t from = 0;
    while (from < text.size()) {
        size_t end = text.find('\n', from);
        line = text.substr(from, end - from + 1);
        if (line.rfind(start, 0) != 0)
            out += line;
        from = end + 1;
    }
    return out;
}

std::string replace_line(const std::string& text, const std::string& start, const std::string& with)
{
    size_t at = text.find("\n" + start) + 1;
    size_t end = text.find('\n', at);
    return text.substr(0, at) + with + text.substr(end);
}

void test_damaged_tables()
{
    auto text = known_table();
    expect_throw([&] { parse_tuning(without_line(without_line(text, "40 8 "), "40 56 ")); }, "band 40 lacks fine 8",
                 "table: a missing band fails");
    auto no56 = without_line(text, "17 56 ");
    expect_throw([&] { parse_tuning(no56 + "63 56 16 1.319261\n"); }, "appears twice", "table: a band given twice fails");
    expect_throw([&] { parse_tuning(replace_line(text, "17 56 ", "17 8 16 3.300000")); }, "appears twice",
                 "table: a repeated row fails");
    expect_throw([&] { parse_tuning(no56); }, "band 17 lacks fine 56", "table: a missing fine 56 fails");
    expect_throw([&] { parse_tuning(replace_line(text, "17 56 ", "18 56 16 2.914723")); }, "appears twice",
                 "table: fine 56 of band 17 given as band 18 fails");
    auto cut = text.substr(0, text.size() - 4);
    expect_throw([&] { parse_tuning(cut); }, "newline", "table: a last row cut in its last field fails");
    expect_throw([&] { parse_tuning(cut + "\n"); }, "six decimals", "table: a cut last field ended by a newline fails");
    expect_throw([&] { parse_tuning(replace_line(text, "30 8 ", "30 8 16")); }, "fields, not 4",
                 "table: a row without its last field fails");
    expect_throw([&] { parse_tuning(replace_line(text, "5 8 ", "5 8 16 nan")); }, "six decimals", "table: nan fails");
    expect_throw([&] { parse_tuning(replace_line(text, "5 8 ", "5 8 16 4.5x0000")); }, "six decimals",
                 "table: a garbled value fails");
    expect_throw([&] { parse_tuning(replace_line(text, "5 8 ", "5 32 16 6.666667")); }, "neither 8 nor 56",
                 "table: another fine code fails");
    expect_throw([&] { parse_tuning(replace_line(text, "5 8 ", "5 8 0 6.666667")); }, "idle 16",
                 "table: another prop code fails");
    std::string short_table;
    for (size_t at = 0, n = 0; n < 101; ++n) {
        size_t end = text.find('\n', at);
        short_table += text.substr(at, end - at + 1);
        at = end + 1;
    }
    expect_throw([&] { parse_tuning(short_table); }, "short: 100 rows of 128", "table: a short table fails");
    size_t first_row = text.find('\n') + 1;
    expect_throw([&] { parse_tuning(text + text.substr(first_row, text.find('\n', first_row) + 1 - first_row)); }, "appears twice",
                 "table: a repeated first row fails");

    // f rising with the fine code: band 12 at fine 56 above its fine 8
    expect_throw([&] { parse_tuning(replace_line(text, "12 56 ", "12 56 16 5.000000")); },
                 "band 12: f does not fall as the fine code rises", "table: f rising with the fine code fails");
    // f rising with the band: band 33 at fine 8 above band 32
    expect_throw([&] { parse_tuning(replace_line(text, "33 8 ", "33 8 16 2.600000")); },
                 "band 33: f does not fall as the band rises", "table: f rising with the band fails");
    expect_throw([&] { parse_tuning(""); }, "empty", "table: an empty file fails");
    expect_throw([&] { parse_tuning("# nothing measured\n"); }, "no rows", "table: a table of comments only fails");
    expect_throw([&] { read_tuning("/nonexistent/tuning.txt"); }, "cannot read", "table: a missing file fails");
}

// records and point figures

Reading make_reading(const std::string& name, int band, int fine, int prop, double f_ghz, double current_ma)
{
    Reading reading;
    reading.step.name = name;
    reading.step.band = band;
    reading.step.fine = fine;
    reading.step.prop = prop;
    reading.step.periods = 4;
    reading.frequency = f_ghz * 1e9;
    reading.current = current_ma * 1e-3;
    reading.from = 1e-9;
    reading.to = 1e-9 + 4 / reading.frequency;
    return reading;
}

struct Points {
    RunRecord points, hot, cold;
    TableFigures table;
};

// The 4 GHz code is band 13 fine 40 of the known table; prop 31 lowers f by 31 x 15 ppm
Points known_points()
{
    Points p;
    p.points.readings = {make_reading("base", 13, 40, 16, 4.0, 0.9),
                         make_reading("prop0", 13, 40, 0, 4.0 * (1 + 8 * 15e-6), 0.9),
                         make_reading("prop31", 13, 40, 31, 4.0 * (1 - 23 * 15e-6), 0.9),
                         make_reading("prop0_again", 13, 40, 0, 4.0 * (1 + 8 * 15e-6), 0.9),
                         make_reading("f3g0", 22, 27, 16, 3.0, 0.75),
                         make_reading("f4g5", 11, 24, 16, 4.5, 1.05),
                         make_reading("search", 8, 32, 16, 5.1, 1.2)};
    p.points.has_wake = true;
    p.points.wake.standby_current = 0.9e-6;
    p.points.wake.enable = 300e-12;
    p.points.wake.first_edge = 475e-12;
    p.points.wake.full_swing = 490e-12;
    p.hot.readings = {make_reading("base", 13, 40, 16, 4.0 * (1 - 0.011), 0.9)};
    p.cold.readings = {make_reading("base", 13, 40, 16, 4.0 * (1 + 0.012), 0.9)};
    p.table = analyse(parse_tuning(known_table()));
    return p;
}

void test_point_figures()
{
    auto p = known_points();
    auto figures = point_figures(p.points, p.hot, p.cold, vdd, p.table);
    expect_near(figures.f_4g, 4.0, 1e-9, "points: f at the 4 GHz code");
    expect_near(figures.standby_pct, 0.1, 1e-9, "points: standby 0.9 uA of 0.9 mA is 0.1 %");
    expect_near(figures.start_ps, 175.0, 1e-6, "points: start-up 175 ps");
    expect_near(figures.drift_hot_pct, -1.1, 1e-9, "points: hot drift -1.1 %");
    expect_near(figures.drift_cold_pct, 1.2, 1e-9, "points: cold drift +1.2 %");
    expect_near(figures.prop_lsb_ppm, 15.0, 1e-6, "points: prop LSB 15 ppm");
    expect_near(figures.power_mw_3g0, 0.525, 1e-9, "points: 0.75 mA at 0.7 V");
    expect_near(figures.power_mw_4g5, 0.735, 1e-9, "points: 1.05 mA at 0.7 V");
    expect_near(figures.f_3g0, 3.0, 1e-9, "points: f at the 3.0 GHz code");
    expect_near(figures.f_4g5, 4.5, 1e-9, "points: f at the 4.5 GHz code");
    expect_near(figures.search_f_max, 5.1, 1e-9, "points: f of the searched band");

    auto reversed = p;
    std::swap(reversed.points.readings[1].frequency, reversed.points.readings[2].frequency);
    std::swap(reversed.points.readings[3].frequency, reversed.points.readings[2].frequency);
    expect_throw([&] { point_figures(reversed.points, p.hot, p.cold, vdd, p.table); }, "does not lower f",
                 "points: a prop bank that raises f fails");
    auto slow_edge = p;
    slow_edge.points.wake.full_swing = 475e-12 + 0.3 / 4e9;
    expect_throw([&] { point_figures(slow_edge.points, p.hot, p.cold, vdd, p.table); }, "not full swing",
                 "points: a first edge short of full swing fails");
    auto far = p;
    far.points.readings[6].frequency = 5.3e9;
    expect_throw([&] { point_figures(far.points, p.hot, p.cold, vdd, p.table); }, "from the table",
                 "points: a searched band 4 % off the table fails");
    auto other = p;
    other.hot.readings[0].step.fine = 41;
    expect_throw([&] { point_figures(p.points, other.hot, p.cold, vdd, p.table); }, "not band 13 fine 40",
                 "points: a hot run at another code fails");
    auto missing = p;
    missing.points.readings.pop_back();
    expect_throw([&] { point_figures(missing.points, p.hot, p.cold, vdd, p.table); }, "no reading named search",
                 "points: a missing reading fails");
    auto twice = p;
    twice.points.readings.push_back(p.points.readings[0]);
    expect_throw([&] { point_figures(twice.points, p.hot, p.cold, vdd, p.table); }, "two readings named base",
                 "points: a reading given twice fails");
    auto sign = p;
    sign.points.readings[0].current = -0.9e-3;
    expect_throw([&] { point_figures(sign.points, p.hot, p.cold, vdd, p.table); }, "wrong sign",
                 "points: a supply current of the wrong sign fails");
    auto no_wake = p;
    no_wake.points.has_wake = false;
    expect_throw([&] { point_figures(no_wake.points, p.hot, p.cold, vdd, p.table); }, "no wake",
                 "points: a points run without its wake fails");
}

void test_records()
{
    auto p = known_points();
    auto again = parse_record(format_record(p.points));
    expect(again.readings.size() == p.points.readings.size() && again.has_wake, "record: read back whole");
    expect_near(again.reading("prop31").frequency / p.points.reading("prop31").frequency, 1.0, 1e-10,
                "record: f read back to 0.1 ppb");
    expect_near(again.wake.first_edge, 475e-12, 1e-20, "record: wake read back");
    expect(again.reading("f3g0").step.band == 22 && again.reading("f3g0").step.fine == 27, "record: codes read back");

    auto text = format_record(p.points);
    expect_throw([&] { parse_record(text.substr(0, text.find("prop31") + 20) + "\n"); }, "fields, not 10",
                 "record: a cut reading fails");
    expect_throw([&] { parse_record("reading base 13 40 16 nan 1e-3 1e-9 2e-9 4\n"); }, "not a number",
                 "record: nan fails");
    expect_throw([&] { parse_record("reading base 13 40 16 4.0 1e-3 1e-9 2e-9 4\nwake enable_s 3e-10\n"); },
                 "wake lacks", "record: a partial wake fails");
    expect_throw([&] { parse_record("# nothing\n"); }, "no reading", "record: an empty record fails");
    expect_throw([&] { parse_record("segment 1 2 3\n"); }, "unknown line", "record: an unknown line fails");
}

// command

void test_command(const std::string& folder)
{
    std::string binary = folder + "/dcomeas";
    auto run = [&](const std::string& command) { return std::system((binary + " " + command).c_str()); };
    expect(run("table tests/cases/dco_known.txt | grep -q -E '^band_step_period_lsb_min = (19.99[89]|20.00[01])$'") == 0,
           "command: the known table gives a period step of 20 LSB");
    expect(run("table tests/cases/dco_known.txt | grep -q '^band_4g0 = 13$'") == 0,
           "command: the known table puts 4 GHz in band 13");
    expect(run("table tests/cases/dco_cut_row.txt > /dev/null 2>&1") != 0, "command: a table with a cut row fails");
    expect(run("table /nonexistent/tuning.txt > /dev/null 2>&1") != 0, "command: a missing table fails");
    expect(run("table tests/cases/dco_known.txt --vdd 0.7 > /dev/null 2>&1") != 0, "command: an unknown option fails");
    expect(run("run tests/cases/dco_known.txt > /dev/null 2>&1") != 0, "command: run without its wave fails");
    expect(run("figures --table tests/cases/dco_known.txt > /dev/null 2>&1") != 0,
           "command: figures without the run records fail");
}

}  // namespace

int main(int argc, char** argv)
{
    test_crossings();
    test_run();
    test_run_damaged();
    test_reference_step();
    test_schedule();
    test_wake();
    test_standby();
    test_known_table();
    test_worst_at_either_end();
    test_damaged_tables();
    test_point_figures();
    test_records();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the dcomeas command is given");
    return report("dcomeas");
}
