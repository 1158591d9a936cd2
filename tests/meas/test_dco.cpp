// Unit tests of the DCO bench measurements on signals and tables with known answers
#include "expect.hpp"
#include "../../meas/dco.hpp"
#include "../../meas/dco_deck.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <sys/wait.h>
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

// A time as the schedules write it
double rounded(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", t);
    return std::strtod(text, nullptr);
}

// Four ring nodes 45 degrees apart, of a phase that advances at each step's frequency. With a
// wake, the ring stands still until 175 ps after DCO_EN rises, and TAP0 follows R0.
struct Synthetic {
    std::vector<double> frequencies;
    std::vector<double> currents;
    std::vector<Step> steps;
    double wake_at = -1;
    double start_at = 0;
    double still_phase = 0.3;
    Table wave;

    double phase(double t) const
    {
        double phase = still_phase;
        for (size_t s = 0; s < steps.size(); ++s) {
            double low = std::max(steps[s].start, start_at), high = std::min(steps[s].end, t);
            if (high > low)
                phase += 2 * M_PI * frequencies[s] * (high - low);
        }
        return phase;
    }
};

double node_value(double phase, int node)
{
    return vdd / 2 * (1 + std::tanh(3 * std::sin(phase - node * M_PI / 4)) / std::tanh(3.0));
}

constexpr double tap_lag = 0.3;  // rad
constexpr double standby = 0.5e-6;

Synthetic synthetic_run(const std::vector<double>& frequencies, double hold = 2.3, double settle = 0.8, int periods = 1,
                        double wake_at = -1)
{
    Synthetic run;
    run.frequencies = frequencies;
    run.wake_at = wake_at;
    if (wake_at >= 0) {
        run.start_at = wake_at + 175e-12;
        run.still_phase = -0.9;
    }
    double start = 0.0;
    for (size_t s = 0; s < frequencies.size(); ++s) {
        Step step;
        step.name = "table";
        step.band = static_cast<int>(s);
        step.fine = 8;
        step.prop = 16;
        step.start = start;
        double wait = settle / frequencies[s] + (s == 0 && wake_at >= 0 ? wake_at + 1e-9 : 0.0);
        step.settle = rounded(wait);
        step.periods = periods;
        step.end = rounded(start + wait + (hold - settle) / frequencies[s]);
        run.steps.push_back(step);
        run.currents.push_back(1e-3 + 1e-4 * s);
        start = step.end;
    }

    const bool wake = wake_at >= 0;
    run.wave.names = {"time", "r0", "r1", "r2", "r3", "isupply"};
    if (wake) {
        run.wave.names.push_back("enable");
        run.wave.names.push_back("tap0");
    }
    run.wave.columns.resize(run.wave.names.size());
    const double end = run.steps.back().end;
    size_t s = 0;
    for (double t = 0.0;; t = std::min(t + 1e-12 * (0.8 + 0.2 * std::cos(t * 3.1e10)), end)) {
        while (s + 1 < run.steps.size() && t >= run.steps[s].end)
            ++s;
        double phase = run.phase(t);
        auto& columns = run.wave.columns;
        columns[0].push_back(t);
        for (int node = 0; node < 4; ++node)
            columns[1 + node].push_back(node_value(phase, node));
        columns[5].push_back(wake && t < wake_at ? -standby : -run.currents[s]);
        if (wake) {
            columns[6].push_back(vdd * std::clamp((t - wake_at) / 20e-12 + 0.5, 0.0, 1.0));
            columns[7].push_back(node_value(phase - tap_lag, 0));
        }
        if (t >= end)
            break;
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

// The wave with one pulse of a node gone: its rise nearest `near` and the fall after it
Table without_pulse(const Table& wave, int node, double near)
{
    Table damaged = wave;
    const auto& time = wave.columns[0];
    auto& value = damaged.columns[1 + node];
    auto rises = crossings(time, wave.columns[1 + node], vdd / 2, true);
    auto falls = crossings(time, wave.columns[1 + node], vdd / 2, false);
    double rise = rises.front();
    for (double t : rises)
        if (std::fabs(t - near) < std::fabs(rise - near))
            rise = t;
    auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
    double until = fall == falls.end() ? time.back() + 1 : *fall;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > rise - 2e-12 && time[i] < until + 2e-12)
            value[i] = 0.0;
    return damaged;
}

// The wave with the edge of a node at t gone, and the one after it: a rise is held low to the
// next fall, a fall held high to the next rise
Table without_edge(const Table& wave, int node, double t)
{
    Table damaged = wave;
    const auto& time = wave.columns[0];
    auto rises = crossings(time, wave.columns[1 + node], vdd / 2, true);
    auto falls = crossings(time, wave.columns[1 + node], vdd / 2, false);
    bool rising = std::any_of(rises.begin(), rises.end(), [&](double edge) { return std::fabs(edge - t) < 1e-15; });
    const auto& other = rising ? falls : rises;
    auto next = std::upper_bound(other.begin(), other.end(), t);
    double until = next == other.end() ? time.back() + 1 : *next;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > t - 2e-12 && time[i] < until + 2e-12)
            damaged.columns[1 + node][i] = rising ? 0.0 : vdd;
    return damaged;
}

// ring edges of one reading window, merged
std::vector<double> ring_edges(const Table& wave, double from, double to)
{
    std::vector<double> all;
    for (int node = 0; node < 4; ++node)
        for (bool rising : {true, false})
            for (double t : crossings(wave.columns[0], wave.columns[1 + node], vdd / 2, rising))
                if (t > from && t <= to)
                    all.push_back(t);
    std::sort(all.begin(), all.end());
    return all;
}

// the node that crosses at t
int node_at(const Table& wave, double t)
{
    for (int node = 0; node < 4; ++node)
        for (bool rising : {true, false})
            for (double edge : crossings(wave.columns[0], wave.columns[1 + node], vdd / 2, rising))
                if (std::fabs(edge - t) < 1e-15)
                    return node;
    return -1;
}

std::string wrdata(const Table& wave)
{
    std::string text;
    for (const auto& name : wave.names)
        text += " " + name;
    text += "\n";
    char value[32];
    for (size_t i = 0; i < wave.columns[0].size(); ++i) {
        for (const auto& column : wave.columns) {
            std::snprintf(value, sizeof value, " %.9e", column[i]);
            text += value;
        }
        text += "\n";
    }
    return text;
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
        expect_near(readings[s].to - readings[s].from, 1 / run.frequencies[s], 1e-15, label + " lasts one period");
    }

    // held steps are not read
    auto held = run.steps;
    held[1].periods = 0;
    expect(read_run(run.wave, held, run_settings()).size() == 3, "run: a held step is not read");

    // two periods where they fit
    auto longer = synthetic_run({4.1e9, 2.0e9}, 3.4, 0.8, 2);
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
    auto sound = read_run(run.wave, run.steps, settings);
    expect(sound.size() == 3, "run damaged: the sound run reads");

    // one node loses a pulse in the middle of step 2
    Table missing = run.wave;
    double middle = run.steps[1].start + 1.2 / run.frequencies[1];
    for (size_t i = 0; i < missing.columns[0].size(); ++i)
        if (std::fabs(missing.columns[0][i] - middle) < 0.45 / run.frequencies[1])
            missing.columns[2][i] = 0.0;
    expect_throw([&] { read_run(missing, run.steps, settings); }, "times in 1 periods", "run: a missing edge fails");

    // An edge that ends a later edge kind's period, after the reading's own end but before the
    // next code, is lost. The kind then no longer fits before the next code and was left out of
    // the mean, so the reading came from the remaining edges.
    const Step& second = run.steps[1];
    double last = second.end - settings.guard;
    auto late = ring_edges(run.wave, sound[1].to, last);
    expect(late.size() >= 2, "run damaged: step 2 has edges between its reading's end and the next code");
    for (double edge : late) {
        int node = node_at(run.wave, edge);
        auto damaged = without_edge(run.wave, node, edge);
        expect_throw([&] { read_run(damaged, run.steps, settings); }, "an edge is missing",
                     "run: an edge lost between a reading's end and the next code fails (r" + std::to_string(node) + ")");
    }

    // the first ring edge after the settling is lost
    double ready = second.start + second.settle;
    double first = ring_edges(run.wave, ready, last).front();
    int first_node = node_at(run.wave, first);
    expect(first_node >= 0, "run damaged: the first edge of step 2 is found");
    auto early = without_pulse(run.wave, first_node, first);
    expect_throw([&] { read_run(early, run.steps, settings); }, "step 2 (", "run: the first edge of a window lost fails");

    // In the last step, where the run ends with the code, a rise lost after the reading's end
    const Step& third = run.steps[2];
    auto tail = ring_edges(run.wave, sound[2].to, third.end - settings.guard);
    expect(tail.size() >= 2, "run damaged: the last step has edges between its reading's end and the run's end");
    for (double edge : tail) {
        int node = node_at(run.wave, edge);
        auto cut = without_edge(run.wave, node, edge);
        expect_throw([&] { read_run(cut, run.steps, settings); }, "an edge is missing",
                     "run: an edge lost before the run's end fails (r" + std::to_string(node) + ")");
    }

    // a sample row lost from the wave, its last row lost, and the wave past the schedule
    Table gap = run.wave;
    for (auto& column : gap.columns)
        column.erase(column.begin() + 1500);
    expect_throw([&] { read_run(gap, run.steps, settings); }, "a row is missing", "run: a lost wave row fails");
    Table short_wave = run.wave;
    for (auto& column : short_wave.columns)
        column.pop_back();
    expect_throw([&] { read_run(short_wave, run.steps, settings); }, "short of", "run: a wave without its last row fails");
    auto fewer = run.steps;
    fewer.pop_back();
    expect_throw([&] { read_run(run.wave, fewer, settings); }, "past the schedule's end",
                 "run: a schedule without its last row fails");

    auto tight = run.steps;
    tight[2].settle = 1.6 / run.frequencies[2];
    expect_throw([&] { read_run(run.wave, tight, settings); }, "whole periods before the next code",
                 "run: a reading that would run into the next code fails");

    auto longer = run.steps;
    longer.back().end *= 1.5;
    expect_throw([&] { read_run(run.wave, longer, settings); }, "short of", "run: a run that stopped early fails");

    auto no_nodes = settings;
    no_nodes.nodes = {};
    expect_throw([&] { read_run(run.wave, run.steps, no_nodes); }, "no ring node columns", "run: no ring nodes given fails");
    auto wrong = settings;
    wrong.nodes.back() = "r4";
    expect_throw([&] { read_run(run.wave, run.steps, wrong); }, "no column named 'r4'", "run: a missing node column fails");
    auto order = settings;
    std::swap(order.nodes[1], order.nodes[2]);
    expect_throw([&] { read_run(run.wave, run.steps, order); }, "was due", "run: nodes given out of ring order fail");
    auto no_vdd = settings;
    no_vdd.vdd = 0;
    expect_throw([&] { read_run(run.wave, run.steps, no_vdd); }, "supply voltage", "run: a missing supply voltage fails");
    auto no_step = settings;
    no_step.step = 0;
    expect_throw([&] { read_run(run.wave, run.steps, no_step); }, "maximum step", "run: a missing step fails");
    auto coarse = settings;
    coarse.step = 0.5e-12;
    expect_throw([&] { read_run(run.wave, run.steps, coarse); }, "beyond its maximum step",
                 "run: a wave that steps beyond the given maximum fails");
}

void test_run_periods()
{
    // four-period readings, as the points run takes them: an edge lost inside the window
    auto run = synthetic_run({4.0e9, 3.0e9}, 6.0, 0.8, 4);
    auto settings = run_settings();
    auto sound = read_run(run.wave, run.steps, settings);
    expect_near(sound[0].frequency / at_reference_step(4.0e9, 1e-12, 0), 1.0, 2e-6, "run: a four-period reading");
    for (int node = 0; node < 4; ++node) {
        auto damaged = without_pulse(run.wave, node, 0.5 * (sound[0].from + sound[0].to));
        bool refused = false;
        try {
            read_run(damaged, run.steps, settings);
        } catch (const MeasureError&) {
            refused = true;
        }
        expect(refused, "run: r" + std::to_string(node) + " losing a pulse mid-window is refused");
    }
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
    const std::string text = "# name band fine prop start settle periods end\n"
                             "hold 63 8 16 0.000000e+00 0 0 5.000000e-10\n"
                             "table 12 56 16 5.000000e-10 1.500000e-10 1 9.000000e-10\n"
                             "table 13 56 16 9.000000e-10 1.500000e-10 1 1.300000e-09\n";
    auto steps = parse_timed_schedule(text);
    expect(steps.size() == 3 && steps[1].band == 12 && steps[1].fine == 56 && steps[1].periods == 1,
           "schedule: rows read in order");
    expect_near(steps[1].settle, 1.5e-10, 1e-22, "schedule: settle read");
    expect_near(steps[2].end, 1.3e-9, 1e-22, "schedule: end read");

    auto damaged = [&](const std::string& from, const std::string& to) {
        std::string out = text;
        out.replace(out.find(from), from.size(), to);
        return out;
    };
    expect_throw([&] { parse_timed_schedule(damaged(" 1 9.000000e-10\n", " 1\n")); }, "fields, not 8",
                 "schedule: a row a field short fails");
    expect_throw([&] { parse_timed_schedule(damaged(" 1 9.000000e-10\n", " 1 9.000000e-10 2\n")); }, "fields, not 8",
                 "schedule: a row a field long fails");
    expect_throw([&] { parse_timed_schedule(damaged("1.300000e-09\n", "1.30000\n")); }, "not a time",
                 "schedule: a last row cut inside its last number fails");
    expect_throw([&] { parse_timed_schedule(text.substr(0, text.size() - 5)); }, "no line end",
                 "schedule: a last row cut without its line end fails");
    expect_throw([&] { parse_timed_schedule(damaged("1.500000e-10 1 9", "x 1 9")); }, "not a time",
                 "schedule: a word in place of a number fails");
    expect_throw([&] { parse_timed_schedule(damaged("table 12 56", "table twelve 56")); }, "not a whole number",
                 "schedule: a word in place of a code fails");
    expect_throw([&] { parse_timed_schedule(damaged("table 12 56 16 5.000000e-10 1.500000e-10 1 9.000000e-10\n", "")); },
                 "a row is missing", "schedule: a missing row fails");
    expect_throw([&] { parse_timed_schedule(damaged("hold 63 8 16 0.000000e+00 0 0 5.000000e-10\n", "")); }, "not 0",
                 "schedule: a missing first row fails");
    expect_throw([&] { parse_timed_schedule(damaged("table 12 56", "table 64 56")); }, "out of range",
                 "schedule: band 64 fails");
    expect_throw([&] { parse_timed_schedule(damaged("13 56 16 9.000000e-10", "13 56 16 8.000000e-10")); },
                 "before the step above", "schedule: overlapping steps fail");
    expect_throw([&] { parse_timed_schedule(""); }, "no steps", "schedule: an empty schedule fails");
    expect_throw([&] { read_timed_schedule("/nonexistent/schedule.txt"); }, "cannot read", "schedule: a missing file fails");

    // the plain schedule of other benches takes any number form and gaps between rows
    auto plain = parse_schedule("a 3 8 16 0 0.3e-9 4 2.0e-9\nb 3 32 16 2.4e-9 0.5e-9 6 5.0e-9\n");
    expect(plain.size() == 2 && plain[1].start == 2.4e-9, "schedule: a plain schedule with a gap reads");
    expect_throw([] { parse_timed_schedule("a 3 8 16 0 0.3e-9 4 2.0e-9\n"); }, "not a time",
                 "schedule: the same fails as a timed schedule");
    expect_throw([] { parse_schedule("a 1 8 16 0 0 1 5e-10\nb 2 8 16 4e-10 0 1 9e-10\n"); }, "before the step above",
                 "schedule: overlapping plain steps fail");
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

    // A ring that starts 175 ps after DCO_EN at 1.3 ns, with TAP0 0.3 rad behind R0: TAP0 first
    // rises when the phase has gone from -0.9 to 0.3
    auto run = synthetic_run({4.0e9, 3.0e9}, 2.3, 0.8, 1, 1.3e-9);
    const double f0 = 4.0e9;
    auto woken = read_wake(run.wave, "enable", "tap0", "isupply", vdd, 0.5e-9, 1.28e-9, "r0");
    expect_near(woken.enable, 1.3e-9, 0.01e-12, "wake: DCO_EN of the synthetic run");
    expect_near(woken.first_edge, 1.3e-9 + 175e-12 + 1.2 / (2 * M_PI * f0), 0.05e-12, "wake: the first TAP0 rise");
    expect_near(woken.standby_current, standby, 1e-12, "wake: the standby current of the synthetic run");

    // the first TAP0 rise lost: without the ring node it read a period late
    Table late_tap = run.wave;
    auto tap_falls = crossings(late_tap.columns[0], late_tap.columns[7], vdd / 2, false);
    double tap_fall = *std::upper_bound(tap_falls.begin(), tap_falls.end(), woken.first_edge);
    for (size_t i = 0; i < late_tap.columns[0].size(); ++i)
        if (late_tap.columns[0][i] > woken.first_edge - 2e-12 && late_tap.columns[0][i] < tap_fall + 2e-12)
            late_tap.columns[7][i] = 0.0;
    auto unchecked = read_wake(late_tap, "enable", "tap0", "isupply", vdd, 0.5e-9, 1.28e-9);
    expect_near(unchecked.first_edge - woken.first_edge, 1 / f0, 0.1e-12,
                "wake: without the ring node a lost first TAP0 rise reads a period late");
    expect_throw([&] { read_wake(late_tap, "enable", "tap0", "isupply", vdd, 0.5e-9, 1.28e-9, "r0"); },
                 "a first edge is missing", "wake: a lost first TAP0 rise fails");

    // the first R0 rise lost
    auto r0_rises = crossings(run.wave.columns[0], run.wave.columns[1], vdd / 2, true);
    double r0_first = *std::upper_bound(r0_rises.begin(), r0_rises.end(), woken.enable);
    auto late_ring = without_edge(run.wave, 0, r0_first);
    expect_throw([&] { read_wake(late_ring, "enable", "tap0", "isupply", vdd, 0.5e-9, 1.28e-9, "r0"); },
                 "a first edge is missing", "wake: a lost first R0 rise fails");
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

    const std::string text = format_record(p.points);
    auto damaged = [&](const std::string& from, const std::string& to) {
        std::string out = text;
        out.replace(out.find(from), from.size(), to);
        return out;
    };
    // the line of prop31 and the wake's last line
    size_t at = text.find("reading prop31");
    const std::string prop31 = text.substr(at, text.find('\n', at) + 1 - at);
    at = text.find("wake full_swing_s");
    const std::string full_swing = text.substr(at);
    expect(full_swing.back() == '\n' && full_swing.find('\n') + 1 == full_swing.size(), "record: the wake ends the record");

    expect_throw([&] { parse_record(damaged(prop31, prop31.substr(0, 40) + "\n")); }, "fields, not 10",
                 "record: a reading cut short fails");
    expect_throw([&] { parse_record(damaged(prop31, prop31.substr(0, prop31.size() - 1) + " 4\n")); }, "fields, not 10",
                 "record: a reading a field long fails");
    expect_throw([&] { parse_record(damaged(full_swing, full_swing.substr(0, full_swing.size() - 5) + "\n")); },
                 "not a number written as", "record: a last row cut inside its last number fails");
    expect_throw([&] { parse_record(text.substr(0, text.size() - 1)); }, "no line end",
                 "record: a record without its last line end fails");
    expect_throw([&] { parse_record(damaged(full_swing, "")); }, "wake lacks full_swing_s",
                 "record: a record without its last row fails");
    expect_throw([&] { parse_record(damaged("prop31 13 40 31 ", "prop31 13 40 31 x")); }, "not a number written as",
                 "record: a word in place of a number fails");
    expect_throw([&] { parse_record(damaged("prop31 13 40 31 ", "prop31 13 40 31 nan ")); }, "fields, not 10",
                 "record: nan fails");
    std::string periods = prop31.substr(0, prop31.size() - 2) + "1\n";
    expect_throw([&] { parse_record(damaged(prop31, periods)); }, "do not fill",
                 "record: a period count that does not fit the span fails");
    expect_throw([&] { parse_record("# nothing\n"); }, "no reading", "record: an empty record fails");
    expect_throw([&] { parse_record("segment 1 2 3\n"); }, "unknown line", "record: an unknown line fails");

    // the record against its schedule
    std::vector<Step> steps;
    double now = 0;
    for (const auto& reading : p.points.readings) {
        Step step = reading.step;
        step.start = now;
        step.settle = 0.5e-9;
        step.end = now + 3e-9;
        now = step.end;
        steps.push_back(step);
    }
    RunRecord shifted = p.points;
    for (size_t i = 0; i < shifted.readings.size(); ++i) {
        shifted.readings[i].from = steps[i].start + 0.6e-9;
        shifted.readings[i].to = shifted.readings[i].from + shifted.readings[i].step.periods / shifted.readings[i].frequency;
    }
    check_record(shifted, steps, "points");
    expect(true, "record: a record that matches its schedule passes");
    RunRecord fewer = shifted;
    fewer.readings.erase(fewer.readings.begin() + 3);
    expect_throw([&] { check_record(fewer, steps, "points"); }, "6 found where 7 are called for",
                 "record: a reading missing against the schedule fails");
    RunRecord last_lost = shifted;
    last_lost.readings.pop_back();
    expect_throw([&] { check_record(last_lost, steps, "points"); }, "6 found where 7",
                 "record: the last reading missing against the schedule fails");
    RunRecord swapped = shifted;
    std::swap(swapped.readings[1], swapped.readings[2]);
    expect_throw([&] { check_record(swapped, steps, "points"); }, "where the schedule has prop0",
                 "record: readings out of the schedule's order fail");
    auto held = steps;
    held.insert(held.begin(), Step{"hold", 63, 8, 16, 0.0, 0.0, 0.0, 0});
    check_record(shifted, held, "points");
    expect(true, "record: held steps take no reading");
}

// plans and decks

PeriodModel known_model()
{
    PeriodModel model;
    model.t08 = 100e-12;
    model.fine_span = 20e-12;
    model.t63 = 500e-12;
    return model;
}

void test_plan()
{
    auto model = known_model();
    expect_near(model.period(0, 8), 100e-12, 1e-24, "plan: period of band 0 at fine 8");
    expect_near(model.period(0, 56), 120e-12, 1e-24, "plan: period of band 0 at fine 56");
    expect_near(model.period(63, 56), 500e-12, 1e-24, "plan: period of band 63 at fine 56");

    // band 5 to band 2 opens units 1 and 4, and 32 fine units count as 22.4
    expect_near(opened_units(5, 40, 2, 8), 27.4, 1e-12, "plan: units opened from band 5 fine 40 to band 2 fine 8");
    expect_near(opened_units(2, 8, 6, 40), 0.0, 1e-12, "plan: closing units opens none");
    expect_near(plate_wait(27.4), 3.848497e-9, 1e-15, "plan: the tail rules a wait beyond 4 units");
    expect_near(plate_wait(1), 0.15e-9 + 0.3e-9 * std::log(2.5), 1e-18, "plan: the fast part rules one unit");
    expect_near(plate_wait(0), 0.0, 0.0, "plan: no wait without opened units");

    // the first code waits for the wake and 1 ns, the others half a period
    auto plan = plan_codes({{"table", 0, 8, 16, 1, 0.0}, {"table", 1, 8, 16, 1, 0.0}, {"table", 1, 56, 16, 1, 0.0}},
                           model, 1e-10);
    expect(plan.steps.size() == 3, "plan: one step a code");
    expect_near(plan.steps[0].settle, 1.1e-9, 1e-22, "plan: the first reading waits 1 ns after the wake");
    expect_near(plan.steps[0].end, 1.226188e-9, 1e-22, "plan: the first code's end");
    expect_near(plan.steps[1].settle, 5.301587e-11, 1e-22, "plan: a code that opens nothing waits half a period");
    expect_near(plan.steps[1].end, 1.412278e-9, 1e-22, "plan: the second code's end");
    expect_near(plan.steps[2].end, 1.631207e-9, 1e-22, "plan: the third code's end");
    expect(plan.steps[1].start == plan.steps[0].end && plan.steps[2].start == plan.steps[1].end,
           "plan: each code starts where the one above ends");
    expect(plan.step_ps == "0.80", "plan: T/125 of the fastest code, 0.80 ps");
    expect(plan_points(plan) == 2039, "plan: 2039 time points");
    expect(format_schedule(plan.steps) == "table 0 8 16 0.000000e+00 1.100000e-09 1 1.226188e-09\n"
                                          "table 1 8 16 1.226188e-09 5.301587e-11 1 1.412278e-09\n"
                                          "table 1 56 16 1.412278e-09 6.301587e-11 1 1.631207e-09\n",
           "plan: the schedule as written");
    expect(parse_timed_schedule(format_schedule(plan.steps)).size() == 3, "plan: the schedule reads back");

    auto held = plan_codes({{"hold", 63, 8, 16, 0, 5e-10}, {"table", 5, 40, 16, 1, 0.0}, {"table", 2, 8, 16, 1, 0.0}},
                           model, 1e-10);
    expect(held.steps[0].periods == 0 && held.steps[0].end == 5e-10, "plan: a held code lasts its hold");
    expect_near(held.steps[2].settle, 3.848497e-9, 1e-22, "plan: a code that opens units waits for their plates");
    expect(format_schedule(held.steps).rfind("hold 63 8 16 0.000000e+00 0 0 5.000000e-10\n", 0) == 0,
           "plan: a held code is written with settle and periods 0");
    auto slow = plan_codes({{"table", 63, 56, 16, 1, 0.0}}, model, 1e-10);
    expect(slow.step_ps == "3.00", "plan: the step is at most 3 ps");

    expect(plain_number(35) == "35" && plain_number(-30) == "-30", "plan: whole numbers as integers");
    expect(plain_number(1e-10 + 0.4e-9) == "5e-10" && plain_number(1.3e-9 + 0.4e-9) == "1.7e-09",
           "plan: other numbers with six digits");
    expect(hot_corner(125) && !hot_corner(75) && !hot_corner(-40), "plan: only runs above 75 C start at band 63");
}

void test_table_runs()
{
    auto model = known_model();
    for (double temperature : {25.0, 125.0}) {
        std::string label = temperature > 75 ? "table runs hot: " : "table runs: ";
        auto runs = table_runs(model, temperature);
        int rows[bands][2] = {};
        for (const auto& run : runs) {
            expect(run.wake_at == "1e-10" && run.netlist == "merged" && run.temperature.empty(),
                   label + run.name + " wakes at 0.1 ns on the merged netlist");
            for (const auto& step : run.steps)
                if (step.periods > 0)
                    ++rows[step.band][step.fine == fine_low ? 0 : 1];
            expect((temperature > 75) == (run.steps.front().name == "hold" && run.steps.front().band == 63),
                   label + run.name + " starts at band 63 only when hot");
        }
        bool once = true;
        for (int b = 0; b < bands; ++b)
            once = once && rows[b][0] == 1 && rows[b][1] == 1;
        expect(once, label + "every band read once at fine 8 and once at fine 56");
        size_t size = runs.size() > 1 ? static_cast<size_t>(std::stoi(runs[1].name.substr(1))) : 64;
        expect(runs.size() * size == 64, label + "runs of equal size cover the 64 bands");
    }
}

// The tuning table of the tt corner, the probe record and schedules planned from them by the
// bench's earlier awk planner, in a sign-off run at tt
void test_against_tt()
{
    auto probe = read_record("tests/cases/dco_probe_tt.txt");
    auto model = period_model(probe);
    expect_near(model.t63, 5.433974e-10, 1e-22, "tt: band 63 period from the probe");
    expect_near(model.t08, 1.479323e-10, 1e-22, "tt: band 0 period at fine 8 from the probe");

    auto table = table_runs(model, 25);
    std::string names, steps;
    for (const auto& run : table) {
        names += run.name + " ";
        steps += run.step_ps + " ";
    }
    expect(names == "t0 t4 t8 t12 t16 t20 t24 t28 t32 t36 t40 t44 t48 t52 t56 t60 ", "tt: runs of four bands");
    expect(steps == "1.18 1.38 1.57 1.76 1.95 2.15 2.34 2.53 2.72 2.92 3.00 3.00 3.00 3.00 3.00 3.00 ",
           "tt: the table runs' steps");
    expect(format_schedule(table[0].steps) == read_text("tests/cases/dco_table_t0_tt.txt"),
           "tt: the first table run's schedule as the awk planner wrote it");

    auto points = point_runs(read_tuning("tests/cases/dco_tuning_tt.txt"), model, "25");
    expect(points.size() == 3 && points[0].name == "points" && points[1].name == "hot" && points[2].name == "cold",
           "tt: the points, hot and cold runs");
    expect(format_schedule(points[0].steps) == read_text("tests/cases/dco_points_tt.txt"),
           "tt: the points run's schedule as the awk planner wrote it");
    expect(points[1].temperature == "35" && points[2].temperature == "15", "tt: hot and cold 10 C either side");
    expect(points[1].step_ps == points[0].step_ps && points[2].step_ps == points[0].step_ps,
           "tt: hot and cold take the points run's step");
    expect(format_schedule(points[1].steps) == format_schedule({points[0].steps.front()}),
           "tt: the hot run repeats the first reading");

    // At 125 C the runs start at band 63 and open the plates while the ring runs, and the table
    // takes runs of 16 bands. The awk planner made the cases from the same probe and table at 125 C.
    auto hot = point_runs(read_tuning("tests/cases/dco_tuning_tt.txt"), model, "125");
    expect(hot[0].steps[0].name == "wake" && hot[0].steps[1].name == "reset" && hot[0].steps[1].band == 63,
           "hot: the points run wakes at its code and resets to band 63");
    expect(hot[1].temperature == "135" && hot[2].temperature == "115", "hot: 10 C either side of 125 C");
    expect(format_schedule(hot[0].steps) == read_text("tests/cases/dco_points_hot.txt"),
           "hot: the points run's schedule as the awk planner wrote it");
    auto hot_table = table_runs(model, 125);
    std::string hot_names;
    for (const auto& run : hot_table)
        hot_names += run.name + " " + run.step_ps + " ";
    expect(hot_names == "t0 1.18 t16 1.95 t32 2.72 t48 3.00 ", "hot: runs of 16 bands");
    expect(hot_table.size() == 4 && format_schedule(hot_table[1].steps) == read_text("tests/cases/dco_table_t16_hot.txt"),
           "hot: the second table run's schedule as the awk planner wrote it");
}

void test_deck()
{
    auto steps = parse_timed_schedule("table 5 3 17 0.000000e+00 1.100000e-09 1 1.300000e-09\n"
                                "table 4 2 16 1.300000e-09 1.000000e-10 1 1.600000e-09\n");
    auto text = run_file(steps, 0.7, "1.18", 1e-10, "", "wave_t0.txt");
    auto has = [&](const std::string& line) { return text.find(line + "\n") != std::string::npos; };
    expect(has("Vband0 BAND0 0 pwl(0 0.7 1.290000e-09 0.7 1.300000e-09 0)"), "deck: band bit 0 falls at the second code");
    expect(has("Vband1 BAND1 0 pwl(0 0)") && has("Vband2 BAND2 0 pwl(0 0.7)"), "deck: band bits that hold");
    expect(has("Vfine2 FINE2 0 pwl(0 0.7 1.290000e-09 0.7 1.300000e-09 0)") && has("Vfine1 FINE1 0 pwl(0 0.7)") &&
               has("Vfine3 FINE3 0 pwl(0 0)"),
           "deck: the fine code is thermometer coded");
    expect(has("Vprop0 PROP0 0 pwl(0 0.7 1.290000e-09 0.7 1.300000e-09 0)") && has("Vprop4 PROP4 0 pwl(0 0.7)"),
           "deck: prop 17 to 16");
    expect(has("Vdco_en DCO_EN 0 pwl(0 0 9.000000e-11 0 1.100000e-10 0.7)"), "deck: DCO_EN rises at the wake");
    expect(has("Vdiv_rst DIV_RST 0 pwl(0 0.7 1.100000e-10 0.7 1.300000e-10 0)"), "deck: DIV_RST falls after it");
    expect(has("tran 1p 1.600000e-09 0 1.18p uic"), "deck: the transient ends with the schedule at its step");
    expect(text.find("option temp") == std::string::npos, "deck: no temperature unless asked");
    auto hot = run_file(steps, 0.7, "1.18", 1e-10, "135", "wave_hot.txt");
    expect(hot.find("\noption temp=135\n") != std::string::npos, "deck: a temperature when asked");
    expect(hot.find("\nwrdata wave_hot.txt ") != std::string::npos, "deck: the wave file named");
    expect_throw([&] { run_file(steps, 0.7, "x", 1e-10, "", "wave.txt"); }, "not a number", "deck: a garbled step fails");

    const std::string deck_template = "title\n.include header.spice\n.include cells.spice\n.include levels.spice\n"
                                      ".include run.spice\n.end\n";
    auto merged = run_deck(deck_template, "run_t0", false);
    expect(merged == "title\n.include header.spice\n.include cells.spice\n.include levels.spice\n"
                     ".include run_t0.spice\n.end\n",
           "deck: the merged deck includes its run file");
    auto full = run_deck(deck_template, "run_full", true);
    expect(full.find(".include cells_full.spice\n.include levels_full.spice\n.include run_full.spice\n") !=
               std::string::npos,
           "deck: the full deck includes the full netlist");
    expect_throw([&] { run_deck("title\n.end\n", "run_t0", false); }, "0 times", "deck: a template without its run fails");

    const std::string core = "* core\n.subckt pll_core\n+ VDD VSS REF BAND5\n+ FINE0 mis=0 det_wire=1\nX1 a b c\n.ends\n";
    expect(core_instance(core) == "Xcore VDD 0 REF BAND5 FINE0 pll_core\n", "deck: the core instance");
    expect_throw([&] { core_instance("* core\n.subckt pll_core\n+ VDD VSS BAND4\n+ mis=0\n"); }, "no BAND5",
                 "deck: a core without BAND5 fails");
    expect_throw([&] { core_instance("* core\n.subckt pll_core\n+ VDD VSS BAND5\n+ mis=1\n"); }, "mis=0",
                 "deck: a core with mismatch on fails");
    expect_throw([&] { core_instance("* nothing\n"); }, "no .subckt pll_core", "deck: a netlist without the core fails");
}

void test_logs()
{
    std::string reason;
    expect(check_log("Circuit: x\nend of run\n", reason) == LogState::complete, "log: a run that reached its end");
    expect(check_log("Error: Timestep too small at 1e-9\n", reason) == LogState::timestep,
           "log: a run stopped on too small a time step");
    expect(check_log("Error: measure x failed\nend of run\n", reason) == LogState::failed && reason.find("failed") != std::string::npos,
           "log: an error fails and names its line");
    expect(check_log("doAnalyses: TRAN:  Timestep too small\n", reason) == LogState::timestep,
           "log: the time step message anywhere in a line");
    expect(check_log("Circuit: x\n", reason) == LogState::failed, "log: a run that did not reach its end fails");
    expect(check_log("fatal: no model\nend of run\n", reason) == LogState::failed, "log: a fatal line fails");

    expect(half_step("2") == "1.000" && half_step("1.18") == "0.590" && half_step("1.605") == "0.802",
           "log: the step halved to three decimals");
    expect_throw([] { half_step("two"); }, "not a number", "log: a garbled step fails");

    const std::vector<std::string> runs = {"probe", "t0", "points"};
    expect_near(cpu_minutes("probe 26.431\nt0 34.119\nt0 30.000\npoints 29.450\n", runs, "cpu"), 2.0, 1e-12,
                "cpu: 120 s over three runs, one repeated");
    expect_throw([&] { cpu_minutes("probe 26.431\nt0 34.119\n", runs, "cpu"); }, "lacks the CPU seconds of run points",
                 "cpu: a missing last row fails");
    expect_throw([&] { cpu_minutes("probe 26.431\nt0 3x.119\npoints 1\n", runs, "cpu"); }, "not a number",
                 "cpu: a word in place of a number fails");
    expect_throw([&] { cpu_minutes("probe 26.431\nt0\npoints 1\n", runs, "cpu"); }, "1 fields for 2",
                 "cpu: a row a field short fails");
    expect_throw([&] { cpu_minutes("probe 26.431 4\nt0 1\npoints 1\n", runs, "cpu"); }, "3 fields for 2",
                 "cpu: a row a field long fails");
    expect_throw([&] { cpu_minutes("probe 26.431\nt1 3\nt0 1\npoints 1\n", runs, "cpu"); }, "not a run",
                 "cpu: an unknown run fails");
}

void test_tuning_and_merge()
{
    auto text = known_table();
    auto tuning = parse_tuning(text);
    std::vector<RunRecord> records(2);
    for (int b = 0; b < bands; ++b)
        for (int fine : {fine_low, fine_high}) {
            Reading reading;
            reading.step = {"table", b, fine, prop_idle, 0.0, 0.0, 0.0, 1};
            reading.frequency = (fine == fine_low ? tuning.fine8 : tuning.fine56)[b] * 1e9;
            records[b < 32 ? 1 : 0].readings.push_back(reading);
        }
    records[0].readings.push_back(make_reading("hold", 63, 8, 16, 1.0, 1.0));
    auto table = tuning_text(records, "tt");
    expect(table.substr(table.find('\n') + 1) == text.substr(text.find('\n') + 1),
           "tuning: the table sorted by band and fine code");
    expect(table.rfind("# generated by dcomeas tuning", 0) == 0 && table.find(" at tt ") != std::string::npos,
           "tuning: the header names the corner");
    records[1].readings.pop_back();
    expect_throw([&] { tuning_text(records, "tt"); }, "band 31 lacks fine 56", "tuning: a missing reading fails");

    RunRecord merged, full;
    merged.readings = {make_reading("probe_slow", 63, 56, 16, 1.840273719, 0.8)};
    full.readings = {make_reading("probe_slow", 63, 56, 16, 1.840265759, 0.8)};
    expect_near(merge_error_ppm(merged, full), 4.33, 1e-12, "merge: 4.33 ppm, merged faster");
    expect_near(merge_error_ppm(full, merged), -4.33, 1e-12, "merge: -4.33 ppm the other way");
    full.readings[0].step.fine = 55;
    expect_throw([&] { merge_error_ppm(merged, full); }, "different codes", "merge: readings at different codes fail");
}


// command

void write_text(const std::string& path, const std::string& text)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file) {
        std::fputs(text.c_str(), file);
        std::fclose(file);
    }
    expect(file != nullptr, "command: " + path + " written");
}

// a text with its first `from` replaced
std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

std::string line_of(const std::string& text, size_t number)
{
    size_t at = 0;
    for (size_t n = 0; n < number; ++n)
        at = text.find('\n', at) + 1;
    return text.substr(at, text.find('\n', at) + 1 - at);
}

// The f of a reading line, or -1
double recorded_f(const std::string& record, const std::string& name, size_t which = 0)
{
    size_t at = 0;
    for (size_t n = 0; n <= which; ++n) {
        at = record.find("reading " + name + " ", at);
        if (at == std::string::npos)
            return -1;
        at += 1;
    }
    auto words = words_of(record.substr(at - 1, record.find('\n', at) - at + 1));
    return words.size() == 10 ? std::strtod(words[5].c_str(), nullptr) : -1;
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/dcomeas";
    auto run = [&](const std::string& command) { return std::system((binary + " " + command).c_str()); };
    auto output = [&](const std::string& command) { return command_output(binary + " " + command + " 2>/dev/null"); };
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
    expect(run("unknown > /dev/null 2>&1") != 0, "command: an unknown verb fails");

    // run: a synthetic wave written as wrdata writes it, and its schedule
    const std::string base = folder + "/dco_case_";
    auto synthetic = synthetic_run({4.1e9, 6.7e9, 1.9e9});
    auto readings = read_run(synthetic.wave, synthetic.steps, run_settings());
    const std::string schedule_text = format_schedule(synthetic.steps);
    const std::string wave_text = wrdata(synthetic.wave);
    write_text(base + "schedule.txt", schedule_text);
    write_text(base + "wave.txt", wave_text);
    const std::string options = " --vdd 0.7 --step 1e-12 --nodes r0,r1,r2,r3 --supply isupply";
    auto read = [&](const std::string& schedule, const std::string& wave) {
        return output("run " + schedule + " " + wave + options);
    };
    std::string record = read(base + "schedule.txt", base + "wave.txt");
    expect(record != "failed" && parse_record(record).readings.size() == 3, "command run: three readings of a sound run");
    expect_near(recorded_f(record, "table", 1) * 1e9 / readings[1].frequency, 1.0, 1e-9,
                "command run: the second code's f as the library reads it");
    expect_near(recorded_f(record, "table", 1) * 1e9 / at_reference_step(6.7e9, 1e-12, 1), 1.0, 2e-6,
                "command run: the second code at 6.7 GHz");

    // damaged schedules: a middle row, the last row and the first row missing
    write_text(base + "schedule_middle.txt", replaced(schedule_text, line_of(schedule_text, 1), ""));
    expect(read(base + "schedule_middle.txt", base + "wave.txt") == "failed", "command run: a schedule row missing fails");
    write_text(base + "schedule_last.txt", replaced(schedule_text, line_of(schedule_text, 2), ""));
    expect(read(base + "schedule_last.txt", base + "wave.txt") == "failed",
           "command run: a schedule without its last row fails");
    write_text(base + "schedule_first.txt", replaced(schedule_text, line_of(schedule_text, 0), ""));
    expect(read(base + "schedule_first.txt", base + "wave.txt") == "failed",
           "command run: a schedule without its first row fails");
    write_text(base + "schedule_cut.txt", schedule_text.substr(0, schedule_text.size() - 4) + "\n");
    expect(read(base + "schedule_cut.txt", base + "wave.txt") == "failed",
           "command run: a schedule cut inside its last number fails");

    // damaged waves
    auto wave_case = [&](const std::string& name, const std::string& text, const std::string& what) {
        write_text(base + name, text);
        expect(read(base + "schedule.txt", base + name) == "failed", "command run: " + what + " fails");
    };
    const std::string middle_row = line_of(wave_text, 2000);
    const std::string last_row = line_of(wave_text, synthetic.wave.columns[0].size());
    expect(!middle_row.empty() && !last_row.empty() && wave_text.size() > last_row.size(), "command run: wave rows found");
    wave_case("wave_row.txt", replaced(wave_text, middle_row, ""), "a wave row missing");
    wave_case("wave_last.txt", wave_text.substr(0, wave_text.size() - last_row.size()), "a wave without its last row");
    wave_case("wave_cut.txt", wave_text.substr(0, wave_text.size() - 5) + "\n", "a wave row cut inside its last number");
    wave_case("wave_unended.txt", wave_text.substr(0, wave_text.size() - 1), "a wave without its last line end");
    wave_case("wave_word.txt", replaced(wave_text, middle_row, replaced(middle_row, " ", " x")), "a word in a wave row");
    wave_case("wave_empty.txt", "", "an empty wave");
    auto late_edge = ring_edges(synthetic.wave, readings[1].to, synthetic.steps[1].end - 10e-12);
    auto lost = without_edge(synthetic.wave, node_at(synthetic.wave, late_edge.front()), late_edge.front());
    wave_case("wave_edge.txt", wrdata(lost), "a ring edge lost before the next code");

    // run with the wake: TAP0's first rise lost
    auto woken = synthetic_run({4.0e9, 3.0e9}, 2.3, 0.8, 1, 1.3e-9);
    write_text(base + "wake_schedule.txt", format_schedule(woken.steps));
    write_text(base + "wake_wave.txt", wrdata(woken.wave));
    const std::string wake_options = options + " --wake enable tap0 1.3e-9";
    std::string wake_record = output("run " + base + "wake_schedule.txt " + base + "wake_wave.txt" + wake_options);
    expect(wake_record != "failed" && parse_record(wake_record).has_wake, "command run: the wake of a sound run");
    expect(wake_record.find("wake standby_current_a 5.000000000e-07\n") != std::string::npos,
           "command run: 0.5 uA in standby");
    Table late_tap = woken.wave;
    auto tap_rises = crossings(late_tap.columns[0], late_tap.columns[7], vdd / 2, true);
    auto tap_falls = crossings(late_tap.columns[0], late_tap.columns[7], vdd / 2, false);
    double tap_first = *std::upper_bound(tap_rises.begin(), tap_rises.end(), 1.3e-9);
    double tap_fall = *std::upper_bound(tap_falls.begin(), tap_falls.end(), tap_first);
    for (size_t i = 0; i < late_tap.columns[0].size(); ++i)
        if (late_tap.columns[0][i] > tap_first - 2e-12 && late_tap.columns[0][i] < tap_fall + 2e-12)
            late_tap.columns[7][i] = 0.0;
    write_text(base + "wake_tap.txt", wrdata(late_tap));
    expect(output("run " + base + "wake_schedule.txt " + base + "wake_tap.txt" + wake_options) == "failed",
           "command run: a lost first TAP0 rise fails");

    // records against their schedules
    auto p = known_points();
    std::vector<Step> steps;
    double now = 0;
    for (auto& reading : p.points.readings) {
        Step step = reading.step;
        step.start = rounded(now);
        step.settle = 5e-10;
        step.end = rounded(now + 3e-9);
        now = step.end;
        reading.from = step.start + 6e-10;
        reading.to = reading.from + reading.step.periods / reading.frequency;
        steps.push_back(step);
    }
    Step hot_step = steps[0];
    write_text(base + "points_schedule.txt", format_schedule(steps));
    write_text(base + "points_record.txt", format_record(p.points));
    write_text(base + "drift_schedule.txt", format_schedule({hot_step}));
    for (auto* drift : {&p.hot, &p.cold}) {
        drift->readings[0].from = p.points.readings[0].from;
        drift->readings[0].to = drift->readings[0].from + 4 / drift->readings[0].frequency;
    }
    write_text(base + "hot_record.txt", format_record(p.hot));
    write_text(base + "cold_record.txt", format_record(p.cold));
    auto figures = [&](const std::string& points) {
        return output("figures --table tests/cases/dco_known.txt --points " + base + "points_schedule.txt " + points +
                      " --hot " + base + "drift_schedule.txt " + base + "hot_record.txt --cold " + base +
                      "drift_schedule.txt " + base + "cold_record.txt --vdd 0.7");
    };
    std::string sound = figures(base + "points_record.txt");
    expect(sound.find("prop_lsb_ppm = 15.000\n") != std::string::npos && sound.find("drift_hot_pct = -1.1000\n") != std::string::npos &&
               sound.find("start_ps = 175.0\n") != std::string::npos,
           "command figures: prop LSB, drift and start-up of the known points");
    std::string points_text = format_record(p.points);
    write_text(base + "points_short.txt", replaced(points_text, line_of(points_text, 3), ""));
    expect(figures(base + "points_short.txt") == "failed", "command figures: a points record a reading short fails");
    write_text(base + "points_cut.txt", points_text.substr(0, points_text.size() - 6) + "\n");
    expect(figures(base + "points_cut.txt") == "failed", "command figures: a points record cut in its last number fails");

    // merge, cpu and logs
    RunRecord merged, full;
    merged.readings = {make_reading("probe_slow", 63, 56, 16, 1.840273719, 0.8)};
    full.readings = {make_reading("probe_slow", 63, 56, 16, 1.840265759, 0.8)};
    Step slow{"probe_slow", 63, 56, 16, 0.0, 5e-10, 4e-9, 4};
    merged.readings[0].from = full.readings[0].from = 1e-9;
    merged.readings[0].to = 1e-9 + 4 / merged.readings[0].frequency;
    full.readings[0].to = 1e-9 + 4 / full.readings[0].frequency;
    write_text(base + "slow_schedule.txt", format_schedule({slow}));
    write_text(base + "merged_record.txt", format_record(merged));
    write_text(base + "full_record.txt", format_record(full));
    expect(output("merge --merged " + base + "slow_schedule.txt " + base + "merged_record.txt --full " + base +
                  "slow_schedule.txt " + base + "full_record.txt") == "merge_error_ppm = 4.33\n",
           "command merge: 4.33 ppm");
    full.readings[0].frequency = 1.840e9;
    full.readings[0].to = 1e-9 + 4 / full.readings[0].frequency;
    write_text(base + "far_record.txt", format_record(full));
    expect(output("merge --merged " + base + "slow_schedule.txt " + base + "merged_record.txt --full " + base +
                  "slow_schedule.txt " + base + "far_record.txt") == "failed",
           "command merge: 149 ppm apart fails");

    write_text(base + "cpu.txt", "probe 30\nt0 60\npoints 90.6\n");
    expect(output("cpu " + base + "cpu.txt probe t0 points") == "cpu_minutes = 3.01\n", "command cpu: 180.6 s");
    expect(output("cpu " + base + "cpu.txt probe t0 points hot") == "failed", "command cpu: a run without its seconds fails");

    write_text(base + "complete.log", "Circuit: x\nend of run\n");
    write_text(base + "timestep.log", "Error: Timestep too small\n");
    write_text(base + "error.log", "Error: no such vector\nend of run\n");
    expect(run("log " + base + "complete.log 2>/dev/null") == 0, "command log: a complete run passes");
    expect(WEXITSTATUS(run("log " + base + "timestep.log 2>/dev/null")) == 3, "command log: too small a step asks again");
    expect(WEXITSTATUS(run("log " + base + "error.log 2>/dev/null")) == 1, "command log: an error fails");
    expect(output("half-step 2") == "1.000\n", "command half-step: 2 ps halved");

    // plans
    std::string probe_runs = command_output("cd " + folder + " && ./dcomeas plan probe --full");
    expect(probe_runs == "probe 2 1e-10 merged\nfull 2 1e-10 full\n", "command plan: the probe and full runs");
    std::string root = command_output("pwd");
    root = root.substr(0, root.size() - 1);
    std::string plan_table = command_output("cd " + folder + " && ./dcomeas plan table --probe schedule_probe.txt " + root +
                                            "/tests/cases/dco_probe_tt.txt --temp 25");
    expect(plan_table.rfind("t0 1.18 1e-10 merged\nt4 1.38 1e-10 merged\n", 0) == 0, "command plan: the table runs at tt");
    write_text(base + "tuning_cut.txt", read_text("tests/cases/dco_tuning_tt.txt").substr(0, 2000) + "\n");
    expect(command_output("cd " + folder + " && ./dcomeas plan points --probe schedule_probe.txt " + root +
                          "/tests/cases/dco_probe_tt.txt --table dco_case_tuning_cut.txt --temp 25 2>/dev/null") == "failed",
           "command plan: points from a cut tuning table fail");
    expect(command_output("cd " + folder + " && ./dcomeas plan table --probe schedule_probe.txt dco_case_points_record.txt "
                          "--temp 25 2>/dev/null") == "failed",
           "command plan: a probe record that does not match its schedule fails");
}

}  // namespace

int main(int argc, char** argv)
{
    test_crossings();
    test_run();
    test_run_damaged();
    test_run_periods();
    test_reference_step();
    test_schedule();
    test_wake();
    test_standby();
    test_known_table();
    test_worst_at_either_end();
    test_damaged_tables();
    test_point_figures();
    test_records();
    test_plan();
    test_table_runs();
    test_against_tt();
    test_deck();
    test_logs();
    test_tuning_and_merge();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the dcomeas command is given");
    return report("dcomeas");
}
