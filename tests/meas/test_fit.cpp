// Unit tests of the model bench's planning, readings and parameter file on signals with known answers
#include "expect.hpp"
#include "../../meas/fit.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include <unistd.h>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double vdd = 0.7;

// a clean edge of 20 ps through half supply at t
double ramp(double t, double edge, bool rising)
{
    double share = std::clamp((t - edge) / 20e-12 + 0.5, 0.0, 1.0);
    return vdd * (rising ? share : 1 - share);
}

Table table_of(const std::vector<std::string>& names, double stop, double step,
               const std::vector<std::function<double(double)>>& signals)
{
    Table table;
    table.names = names;
    table.columns.resize(names.size());
    for (double t = 0; t <= stop + 1e-15; t += step) {
        table.columns[0].push_back(t);
        for (size_t k = 0; k < signals.size(); ++k)
            table.columns[k + 1].push_back(signals[k](t));
    }
    return table;
}

// planning

void test_opened_units()
{
    PlanCode a{"a", 15, 56, 16, 4}, b{"b", 16, 8, 16, 4}, c{"c", 17, 32, 0, 4};
    expect_near(opened_units(a, b), 15 + 48 / 18.0, 1e-12, "units: band 15 to 16 opens four bits and 48 fine units");
    expect_near(opened_units(b, c), 0.0, 1e-12, "units: band 16 to 17 with fine rising opens nothing");
    expect_near(opened_units(c, a), 16.0, 1e-12, "units: band 17 to 15 opens bit 4, prop is left out");
}

void test_plan()
{
    std::vector<PlanCode> codes = {{"first", 3, 8, 16, 4}, {"closing", 3, 32, 16, 4}, {"opening", 2, 8, 16, 2}};
    PlanRules rules;
    auto steps = plan_run(codes, {250e-12, 260e-12, 240e-12}, rules);
    expect(steps.size() == 3, "plan: one step a code");
    expect_near(steps[0].settle, rules.start + rules.wake_settle, 1e-18, "plan: the first code waits for the wake");
    expect_near(steps[1].settle, rules.close_settle * 260e-12 * (1 + rules.margin), 1e-18,
                "plan: closing waits half a period");
    expect_near(steps[2].settle, rules.open_base + rules.open_log * std::log(1 + (1 + 24 / 18.0) / 2), 1e-18,
                "plan: opening waits by the units opened");
    expect_near(steps[1].end - steps[1].start, steps[1].settle + 4.6 * 260e-12 * 1.03 + rules.guard, 1e-18,
                "plan: a code holds its periods and a little more");
    expect_near(steps[2].start, steps[1].end, 0.0, "plan: codes follow each other");
    expect_throw([&] { plan_run(codes, {250e-12}, rules); }, "for every code", "plan: a missing estimate fails");
    expect_throw([&] { plan_run({{"x", 64, 8, 16, 4}}, {250e-12}, rules); }, "out of range", "plan: band 64 fails");
    expect_throw([&] { plan_run({}, {}, rules); }, "no codes", "plan: no codes fails");

    auto sources = code_sources(steps, 10e-12);
    // band bit 0 is set in band 3 and cleared in band 2; fine 31 closes with the second code only
    expect(sources.find("Vband0 BAND0 0 pwl(0 {vdd} " + std::string("")) != std::string::npos,
           "sources: band bit 0 starts high");
    char edge[64];
    std::snprintf(edge, sizeof edge, "%.6e {vdd} %.6e 0", steps[2].start - 10e-12, steps[2].start);
    expect(sources.find("Vband0 BAND0 0 pwl(0 {vdd} " + std::string(edge) + ")") != std::string::npos,
           "sources: band bit 0 falls at the third code");
    std::snprintf(edge, sizeof edge, "%.6e 0 %.6e {vdd}", steps[1].start - 10e-12, steps[1].start);
    expect(sources.find("Vfine31 FINE31 0 pwl(0 0 " + std::string(edge)) != std::string::npos,
           "sources: fine unit 31 closes at the second code");
    expect(sources.find("Vfine32 FINE32 0 pwl(0 0)") != std::string::npos, "sources: fine unit 32 never closes");
    expect(sources.find("Vprop4 PROP4 0 pwl(0 {vdd})") != std::string::npos, "sources: prop 16 holds bit 4");
}

// readings

// Four ring nodes, 45 degrees apart, whose phase advances at each step's frequency from its start
struct Ring {
    std::vector<Step> steps;
    std::vector<double> frequencies;
    double phase_at(double t) const
    {
        double phase = 0.0;
        for (size_t s = 0; s < steps.size(); ++s) {
            double from = steps[s].start, to = steps[s].end;
            if (t <= from)
                break;
            phase += frequencies[s] * (std::min(t, to) - from);
        }
        return phase;
    }
};

Table ring_table(const Ring& ring, bool drop_edge = false, double held_from = 3.0e-9, double held_to = 3.4e-9)
{
    std::vector<std::function<double(double)>> nodes;
    for (int k = 0; k < 4; ++k)
        nodes.push_back([&ring, k, drop_edge, held_from, held_to](double t) {
            double value = vdd / 2 - 0.34 * std::cos(2 * M_PI * (ring.phase_at(t) - k / 8.0));
            // a node stuck high for a while loses a falling and a rising crossing
            if (drop_edge && k == 2 && t > held_from && t < held_to)
                return vdd;
            return value;
        });
    return table_of({"time", "r0", "r1", "r2", "r3"}, ring.steps.back().end, 1e-12, nodes);
}

void test_read_codes()
{
    Ring ring;
    ring.steps = parse_schedule("a 3 8 16 0 0.3e-9 4 2.0e-9\nhold 3 20 16 2.0e-9 0 0 2.4e-9\nb 3 32 16 2.4e-9 0.5e-9 6 5.0e-9\n");
    ring.frequencies = {4.2e9, 4.0e9, 3.9e9};
    std::vector<std::string> nodes = {"r0", "r1", "r2", "r3"};
    auto points = read_codes(ring_table(ring), ring.steps, nodes, vdd, 25, 10e-12);
    expect(points.size() == 2, "read: one point a read step, none for a held one");
    expect_near(points[0].f_ghz, 4.2, 4.2e-6, "read: 4.2 GHz within 1 ppm");
    expect_near(points[1].f_ghz, 3.9, 3.9e-6, "read: 3.9 GHz within 1 ppm");
    expect(points[1].fine == 32 && points[1].temperature_c == 25, "read: the code and temperature are kept");

    // the second code read into the third: its settling lies before the change
    auto early = ring.steps;
    early[2].settle = 0.0;
    early[2].start = 2.0e-9;
    early.erase(early.begin() + 1);
    early[0].end = 2.0e-9;
    auto mixed = read_codes(ring_table(ring), early, nodes, vdd, 25, 10e-12);
    expect(std::fabs(mixed[1].f_ghz - 3.9) > 1e-3, "read: a window over two codes does not read either");

    expect_throw([&] { read_codes(ring_table(ring, true), ring.steps, nodes, vdd, 25, 10e-12); }, "an edge is missing",
                 "read: a lost crossing fails");

    // Node 2 held high for one whole period across the second reading's start (the ring stands at 11.75
    // cycles at 2.8487 ns): its first fall and rise after the settling are lost, and its later edges
    // with the other kinds' would still give a frequency.
    expect_throw([&] { read_codes(ring_table(ring, true, 2.8487e-9, 3.1051e-9), ring.steps, nodes, vdd, 25, 10e-12); },
                 "ring crossings: an edge is missing", "read: crossings lost at a reading's start fail");

    // a schedule with a row missing in the middle, at its start or at its end
    for (size_t row : {0, 1, 2}) {
        auto fewer = ring.steps;
        fewer.erase(fewer.begin() + row);
        expect_throw([&] { read_codes(ring_table(ring), fewer, nodes, vdd, 25, 10e-12); }, "a row",
                     "read: a schedule without its row " + std::to_string(row + 1) + " fails");
    }
    auto single = ring.steps;
    single[0].periods = 1;
    expect_near(read_codes(ring_table(ring), single, nodes, vdd, 25, 10e-12)[0].f_ghz, 4.2, 4.2e-6,
                "read: one period");
    auto lost = ring.steps;
    lost[2].periods = 1;
    lost[2].settle = 0.55e-9;
    expect_throw([&] { read_codes(ring_table(ring, true), lost, nodes, vdd, 25, 10e-12); }, "an edge is missing",
                 "read: a crossing lost in a one-period reading fails");
    auto longer = ring.steps;
    longer.back().end = 6e-9;
    expect_throw([&] { read_codes(ring_table(ring), longer, nodes, vdd, 25, 10e-12); }, "the run ends at",
                 "read: a run that stops short fails");
    auto many = ring.steps;
    many.back().periods = 40;
    expect_throw([&] { read_codes(ring_table(ring), many, nodes, vdd, 25, 10e-12); }, "whole periods",
                 "read: too few periods fails");
    expect_throw([&] { read_codes(ring_table(ring), ring.steps, {"r0", "r9"}, vdd, 25, 10e-12); }, "no column",
                 "read: a missing node fails");
}

// A DCO with ln f = 1.61125 - 0.03 band - 0.0025 fine (GHz), so a band step is 12 fine LSB, and prop 0.4 % per code
double model_ghz(int band, double fine, int prop = 16)
{
    return std::exp(1.61125 - 0.03 * band - 0.0025 * fine) * (1 + 0.004 * (prop - 16));
}

DcoPoint model_point(int band, int fine, int prop = 16)
{
    return {band, fine, prop, 25, model_ghz(band, fine, prop)};
}

void test_coarse()
{
    std::vector<DcoPoint> points;
    for (int band : {0, 8, 16, 24, 32, 40, 48, 56, 63})
        points.push_back(model_point(band, 32));
    for (int band : {0, 63})
        for (int fine : {8, 56})
            points.push_back(model_point(band, fine));
    auto table = coarse_table(points);
    expect(table.bands.size() == 9 && table.slope_bands.size() == 2, "coarse: nine bands and two slopes");
    // a quadratic through bands 8 apart follows this exponential within 0.1 %
    expect_near(coarse_period(table, 20, 32), 1e-9 / model_ghz(20, 32), 1e-3 / model_ghz(20, 32) * 1e-9,
                "coarse: a band between the readings");

    // 4 GHz: 1.61125 - ln 4 = 0.225 = 0.03 b + 0.0025 c, so band 5 holds it at fine 30
    auto choice = choose_code(table, 4.0);
    expect(choice.band == 5, "coarse: the band nearest mid-scale for 4 GHz");
    expect_near(choice.fine, (1.61125 - std::log(4.0) - 0.15) / 0.0025, 1.0, "coarse: its fine code");
    std::vector<DcoPoint> reversed(points.rbegin(), points.rend());
    expect(choose_code(coarse_table(reversed), 4.0).band == 5, "coarse: the points in either order");
    expect_throw([&] { choose_code(table, 9.0); }, "no band holds", "coarse: a target beyond the table fails");

    auto bent = points;
    bent[4].f_ghz = bent[3].f_ghz * 1.01;
    expect_throw([&] { coarse_table(bent); }, "does not fall", "coarse: f rising with the band fails");
    std::vector<DcoPoint> two(points.begin(), points.begin() + 2);
    expect_throw([&] { coarse_table(two); }, "three bands", "coarse: two bands fail");

    auto ends = neighbour_bands(0);
    expect(ends[0] == 0 && ends[2] == 2, "neighbours: moved inward at band 0");
    ends = neighbour_bands(63);
    expect(ends[0] == 61 && ends[2] == 63, "neighbours: moved inward at band 63");
    ends = neighbour_bands(20);
    expect(ends[0] == 19 && ends[2] == 21, "neighbours: either side in the table");
}

void test_ratio_figures()
{
    std::vector<DcoPoint> points;
    for (int band : {4, 5, 6})
        for (int fine : {8, 32, 56})
            points.push_back(model_point(band, fine));
    points.push_back(model_point(5, 30, 0));
    points.push_back(model_point(5, 30, 31));

    auto figures = ratio_figures(points, 16, 0.25);
    expect(figures.band == 5, "ratio: band 5 holds 4 GHz");
    expect_near(figures.lock_fine, (1.61125 - std::log(4.0) - 0.15) / 0.0025, 1e-6, "ratio: its lock code");
    expect_near(figures.step_up_lsb, 12.0, 1e-6, "ratio: the band step upward is 12 LSB");
    expect_near(figures.step_down_lsb, 12.0, 1e-6, "ratio: and downward");
    expect_near(figures.prop_lsb_ppm, 4000.0, 1e-6, "ratio: prop 0.4 % per code");
    expect_near(figures.fine_lsb_pct, 100 * (std::exp(0.0025) - 1), 1e-9, "ratio: fine LSB in percent");

    std::vector<DcoPoint> reversed(points.rbegin(), points.rend());
    expect(ratio_figures(reversed, 16, 0.25).band == 5, "ratio: the points in either order");
    expect_near(curve_frequency(points, 5, 26), model_ghz(5, 26), 1e-9, "ratio: the band's curve at a code");

    auto missing = points;
    missing.pop_back();
    expect_throw([&] { ratio_figures(missing, 16, 0.25); }, "no reading", "ratio: a missing prop 31 fails");
    auto twice = points;
    twice.push_back(model_point(5, 32));
    expect_throw([&] { ratio_figures(twice, 16, 0.25); }, "read twice", "ratio: a code read twice fails");
    expect_throw([&] { ratio_figures(points, 12, 0.25); }, "no band read holds", "ratio: a target outside the bands fails");
    expect_near(prop_factor(1.0 - 16 * 1e-5, 1.0 + 15 * 1e-5), 1e-5, 1e-15, "prop: the factor from prop 0 and 31");
    expect_throw([] { prop_factor(0, 1); }, "not positive", "prop: a zero reading fails");
}

// latency, detector and wake

void test_latency()
{
    // CKDCO every 250 ps from 100 ps; FB 40 ps after its 5th and 21st edges; CKD4 60 ps after every 4th
    auto clock = [](double t) {
        double phase = std::fmod(t - 100e-12 + 1e-9, 250e-12);
        return phase < 125e-12 ? vdd : 0.0;
    };
    auto fb = [](double t) { return ramp(t, 1.14e-9, true) - ramp(t, 1.6e-9, true) + ramp(t, 5.14e-9, true); };
    auto ckd4 = [](double t) {
        double phase = std::fmod(t - 160e-12 + 1e-9, 1e-9);
        return phase < 0.5e-9 ? vdd : 0.0;
    };
    auto table = table_of({"time", "ck", "fb", "ckd4"}, 6e-9, 1e-12, {clock, fb, ckd4});
    auto latency = read_latency(table, "ck", "fb", "ckd4", vdd, 0.5e-9, 5.8e-9);
    expect_near(latency.divider_ps, 40.0, 0.6, "latency: FB 40 ps after its clock edge");
    expect_near(latency.ckd4_ps, 60.0, 0.6, "latency: CKD4 60 ps after its clock edge");
    expect(latency.fb_edges == 2 && latency.ckd4_edges == 5, "latency: every edge in the window counted");

    // the clock's rise at 1.1 ns lost, which would pair the FB edge at 1.14 ns with the clock a period earlier
    auto gapped = [&](double t) { return t > 1.05e-9 && t < 1.23e-9 ? 0.0 : clock(t); };
    auto lost = table_of({"time", "ck", "fb", "ckd4"}, 6e-9, 1e-12, {gapped, fb, ckd4});
    expect_throw([&] { read_latency(lost, "ck", "fb", "ckd4", vdd, 0.5e-9, 5.8e-9); }, "the clock ck: an edge is missing",
                 "latency: a clock crossing lost at an FB edge fails");
    expect_throw([&] { read_latency(lost, "ck", "fb", "ckd4", vdd, 1.0e-9, 5.8e-9); }, "a clock edge is missing",
                 "latency: a clock crossing lost at the first FB edge, just inside the window, fails");
    auto sparse = [&](double t) { return t > 3.1e-9 && t < 3.7e-9 ? 0.0 : ckd4(t); };
    auto thin = table_of({"time", "ck", "fb", "ckd4"}, 6e-9, 1e-12, {clock, fb, sparse});
    expect_throw([&] { read_latency(thin, "ck", "fb", "ckd4", vdd, 0.5e-9, 5.8e-9); }, "CKD4: an edge is missing",
                 "latency: a CKD4 edge lost mid-window fails");

    auto slow = [](double t) { return ramp(t, 1.33e-9, true); };
    auto late = table_of({"time", "ck", "fb", "ckd4"}, 6e-9, 1e-12, {clock, slow, ckd4});
    expect_throw([&] { read_latency(late, "ck", "fb", "ckd4", vdd, 0.5e-9, 5.8e-9); }, "unclear",
                 "latency: an edge most of a period after its clock fails");
    auto none = [](double) { return 0.0; };
    auto quiet = table_of({"time", "ck", "fb", "ckd4"}, 6e-9, 1e-12, {clock, none, ckd4});
    expect_throw([&] { read_latency(quiet, "ck", "fb", "ckd4", vdd, 0.5e-9, 5.8e-9); }, "no FB edge",
                 "latency: no FB edge fails");
}

Table decision_table(double ref_edge, double fb_edge, bool late_start, double late_edge)
{
    auto ref = [=](double t) { return ramp(t, ref_edge, true); };
    auto fb = [=](double t) { return ramp(t, fb_edge, true); };
    auto late = [=](double t) {
        if (late_edge < 0)
            return late_start ? vdd : 0.0;
        return ramp(t, late_edge, !late_start);
    };
    return table_of({"time", "ref", "fb", "late"}, 2.5e-9, 1e-12, {ref, fb, late});
}

void test_decision()
{
    auto decision = read_decision(decision_table(0.3e-9, 0.3025e-9, false, 0.39e-9), "ref", "fb", "late", vdd, 1.5e-9);
    expect_near(decision.error_ps, 2.5, 0.01, "decision: FB 2.5 ps late");
    expect(decision.late == 1, "decision: LATE rose");
    expect_near(decision.delay_ps, 87.5, 0.01, "decision: from the later edge to LATE");

    decision = read_decision(decision_table(0.31e-9, 0.3e-9, true, -1), "ref", "fb", "late", vdd, 1.5e-9);
    expect_near(decision.error_ps, -10.0, 0.01, "decision: FB 10 ps early");
    expect(decision.late == 1 && decision.delay_ps < 0, "decision: a LATE that stays put has no delay");

    auto two = decision_table(0.3e-9, 0.3e-9, false, 0.39e-9);
    for (size_t i = 0; i < two.columns[0].size(); ++i)
        if (two.columns[0][i] > 1.0e-9)
            two.columns[1][i] = two.columns[0][i] < 1.2e-9 ? 0.0 : vdd;
    expect_throw([&] { read_decision(two, "ref", "fb", "late", vdd, 1.5e-9); }, "one REF and one FB",
                 "decision: a second REF edge fails");
    expect_throw([&] { read_decision(decision_table(0.3e-9, 1.2e-9, false, 1.3e-9), "ref", "fb", "late", vdd, 1.5e-9); },
                 "before LATE is sampled", "decision: a run that ends before the sample fails");
}

void test_detector_figures()
{
    std::vector<Decision> clean = {{-4, 0, 90}, {-1, 0, 110}, {0.5, 0, 150}, {1, 1, 130}, {2, 1, 95}, {4, 1, 80}};
    auto figures = detector_figures(clean);
    expect_near(figures.offset_ps, 0.75, 1e-12, "detector: offset between 0.5 and 1 ps");
    expect_near(figures.window_ps, 0.0, 1e-12, "detector: no window when the decisions are monotonic");
    expect_near(figures.resolution_ps, 0.5, 1e-12, "detector: resolution of the errors there");
    expect_near(figures.delay_ps, 110.0, 1e-12, "detector: the slowest decision 1 ps from the offset");
    expect_near(figures.slowest_ps, 150.0, 1e-12, "detector: the slowest decision of all");
    std::vector<Decision> reversed(clean.rbegin(), clean.rend());
    auto again = detector_figures(reversed);
    expect_near(again.offset_ps, 0.75, 1e-12, "detector: the decisions in either order");
    expect_near(again.delay_ps, 110.0, 1e-12, "detector: the slowest decision in either order");
    expect_near(again.slowest_ps, 150.0, 1e-12, "detector: the slowest of all in either order");

    std::vector<Decision> noisy = {{-2, 0, 90}, {-0.5, 1, 100}, {0.25, 0, -1}, {0.5, 1, 120}, {2, 1, 95}};
    figures = detector_figures(noisy);
    expect_near(figures.window_ps, 0.75, 1e-12, "detector: window from the first late to the last early");
    expect_near(figures.offset_ps, -0.125, 1e-12, "detector: offset in the window's middle");

    std::vector<Decision> one_sign = {{-1, 1, 90}, {1, 1, 90}};
    expect_throw([&] { detector_figures(one_sign); }, "one sign", "detector: decisions of one sign fail");
    // LATE holds its state within 0.25 ps either side, seen from both states
    std::vector<Decision> held = {{-1, 0, 90}, {-0.25, 0, -1}, {-0.25, 1, -1}, {0.25, 0, -1}, {0.25, 1, -1}, {1, 1, 95}};
    figures = detector_figures(held);
    expect_near(figures.window_ps, 0.5, 1e-12, "detector: a held state is a window");
    expect_near(figures.offset_ps, 0.0, 1e-12, "detector: centred on the held errors");
    expect_near(figures.resolution_ps, 0.75, 1e-12, "detector: resolution to the clean decisions either side");
    std::vector<Decision> still = {{-1, 0, -1}, {1, 1, -1}};
    expect_throw([&] { detector_figures(still); }, "no decision 1 ps", "detector: no LATE movement fails");
}

void test_wake()
{
    // PFD_RST falls at 3 ns; REF every 4 ns from 1 ns; FB 30 ps early at 5 ns, then 10 ps and 25 ps late
    std::vector<double> fb_edges = {2.4e-9, 4.97e-9, 9.01e-9, 13.025e-9};
    auto ref = [](double t) {
        double v = 0;
        for (double e = 1e-9; e < 17e-9; e += 4e-9)
            v = std::max(v, ramp(t, e, true) - ramp(t, e + 2e-9, true));
        return v;
    };
    auto fb = [fb_edges](double t) {
        double v = 0;
        for (double e : fb_edges)
            v = std::max(v, ramp(t, e, true) - ramp(t, e + 1e-9, true));
        return v;
    };
    auto late = [](double t) { return ramp(t, 6.5e-9, true) - ramp(t, 10e-9, true); };
    auto reset = [](double t) { return ramp(t, 3e-9, false); };
    auto table = table_of({"time", "ref", "fb", "late", "rst"}, 17e-9, 1e-12, {ref, fb, late, reset});
    auto comparisons = read_wake(table, "ref", "fb", "late", "rst", vdd, 2e-9, 3);
    expect(comparisons.size() == 3, "wake: three comparisons");
    expect_near(comparisons[0].error_ps, -30.0, 0.05, "wake: the first FB 30 ps early");
    expect_near(comparisons[2].error_ps, 25.0, 0.05, "wake: the third 25 ps late");
    expect(comparisons[0].late == 1 && comparisons[1].late == 0 && comparisons[2].late == 0,
           "wake: LATE sampled 2 ns after each FB edge");
    expect_throw([&] { read_wake(table, "ref", "fb", "late", "rst", vdd, 2e-9, 4); }, "only 3 comparisons of 4",
                 "wake: a run too short for its comparisons fails");
    auto gap = [fb_edges](double t) { return ramp(t, fb_edges[1], true) - ramp(t, fb_edges[1] + 1e-9, true); };
    auto missing = table_of({"time", "ref", "fb", "late", "rst"}, 17e-9, 1e-12, {ref, gap, late, reset});
    expect_throw([&] { read_wake(missing, "ref", "fb", "late", "rst", vdd, 2e-9, 3); }, "no FB edge",
                 "wake: a missing FB edge fails");
}

// A short wake run as the bench makes it: REF at 1 and 5 ns, PFD_RST falling at 3.03 ns, the first FB
// edge at fb_ps from the second REF edge, and the run ending at stop
Table short_wake(double stop, bool with_fb, double fb_ps = -100)
{
    auto ref = [](double t) { return ramp(t, 1e-9, true) - ramp(t, 3e-9, true) + ramp(t, 5e-9, true) - ramp(t, 7e-9, true); };
    double fb_edge = 5e-9 + fb_ps * 1e-12;
    auto fb = [with_fb, fb_edge](double t) { return with_fb ? ramp(t, fb_edge, true) - ramp(t, fb_edge + 1e-9, true) : 0.0; };
    auto late = [](double t) { return ramp(t, 3.2e-9, true) - ramp(t, 5.05e-9, true); };
    auto reset = [](double t) { return ramp(t, 3.03e-9, false); };
    return table_of({"time", "ref", "fb", "late", "rst"}, stop, 1e-12, {ref, fb, late, reset});
}

void test_short_wake()
{
    auto comparisons = read_wake(short_wake(5.6e-9, true), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1);
    expect(comparisons.size() == 1, "short wake: one comparison");
    expect_near(comparisons[0].error_ps, -100.0, 0.05, "short wake: the first FB 100 ps early");
    expect(comparisons[0].late == 0, "short wake: LATE low 200 ps after REF");
    expect_near(comparisons[0].ref_time, 5e-9, 1e-13, "short wake: the comparison is the first REF edge after the release");
    comparisons = read_wake(short_wake(5.6e-9, true, 300), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1);
    expect_near(comparisons[0].error_ps, 300.0, 0.05, "short wake: FB 300 ps late");

    // cut before a late FB edge, and between the FB edge and LATE's sample
    expect_throw([] { read_wake(short_wake(5.2e-9, true, 300), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1); },
                 "before the run ends", "short wake: a run cut before FB fails");
    expect_throw([] { read_wake(short_wake(5.4e-9, true, 300), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1); },
                 "before comparison 1 is sampled", "short wake: a run cut before LATE's sample fails");
    expect_throw([] { read_wake(short_wake(8e-9, false), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1); },
                 "no FB edge within half a period", "short wake: no FB crossing fails");
    expect_throw([] { read_wake(short_wake(5.6e-9, true), "ref", "fb", "late", "rst", vdd, 0.2e-9, 0); },
                 "at least one comparison", "short wake: no comparison asked for fails");
}

void test_wake_lost_edge()
{
    // FB's first edge after the wake lost, so that the nearest FB crossing is one that came 895 ps late
    auto comparisons = read_wake(short_wake(6.2e-9, true, -92.48), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1);
    expect_near(comparisons[0].error_ps, -92.48, 0.05, "wake: the sound run's first error");
    expect_throw([] { read_wake(short_wake(6.2e-9, true, 894.73), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1); },
                 "beyond the tenth of a period", "wake: an FB edge 895 ps from REF fails");
    expect_throw([] { read_wake(short_wake(6.2e-9, true, -420), "ref", "fb", "late", "rst", vdd, 0.2e-9, 1); },
                 "beyond the tenth of a period", "wake: an FB edge 420 ps early fails");
}

void test_divider_pins()
{
    expect(wake_preset(12) == 6 && wake_preset(16) == 10 && wake_preset(18) == 12, "divider: presets 6, 10 and 12");
    auto has = [](int ratio, const std::string& line) {
        return divider_sources(ratio).find(line + "\n") != std::string::npos;
    };
    expect(has(12, "Vdiv_m DIV_M 0 0") && has(12, "Vdiv_s0 DIV_S0 0 0") && has(12, "Vdiv_s1 DIV_S1 0 0"),
           "divider: N = 12 is M = 3, S = 0");
    expect(has(12, "Vdiv_p0 DIV_P0 0 0") && has(12, "Vdiv_p1 DIV_P1 0 {vdd}") && has(12, "Vdiv_p2 DIV_P2 0 {vdd}") &&
               has(12, "Vdiv_p3 DIV_P3 0 0"),
           "divider: preset 6 at N = 12");
    expect(has(16, "Vdiv_m DIV_M 0 {vdd}") && has(16, "Vdiv_p1 DIV_P1 0 {vdd}") && has(16, "Vdiv_p3 DIV_P3 0 {vdd}") &&
               has(16, "Vdiv_p2 DIV_P2 0 0"),
           "divider: N = 16 is M = 4 with preset 10");
    expect(has(18, "Vdiv_s0 DIV_S0 0 0") && has(18, "Vdiv_s1 DIV_S1 0 {vdd}") && has(18, "Vdiv_p2 DIV_P2 0 {vdd}") &&
               has(18, "Vdiv_p3 DIV_P3 0 {vdd}") && has(18, "Vdiv_p1 DIV_P1 0 0"),
           "divider: N = 18 is M = 4, S = 2 with preset 12");
    expect(has(13, "Vdiv_s0 DIV_S0 0 {vdd}") && has(17, "Vdiv_s0 DIV_S0 0 {vdd}"), "divider: odd ratios set S0");
    expect_throw([] { divider_sources(11); }, "within 12 to 18", "divider: N = 11 fails");
    expect_throw([] { divider_sources(19); }, "within 12 to 18", "divider: N = 19 fails");
}

void test_wake_errors()
{
    const std::vector<int> ratios = {12, 16, 18};
    std::vector<WakeRun> runs = {{18, 35, -20}, {12, 15, -100}, {16, 15, -47}, {18, 15, -60}, {16, 35, 39}, {12, 35, -40}};
    auto errors = wake_errors(runs, ratios, 25, 4000);
    expect(errors.size() == 3 && errors[0].ratio == 12 && errors[1].ratio == 16 && errors[2].ratio == 18,
           "wake errors: one pair a ratio, in the ratios' order");
    expect_near(errors[0].early_ps, -100, 1e-12, "wake errors: N = 12 early from the cold run");
    expect_near(errors[0].late_ps, -40, 1e-12, "wake errors: N = 12 late from the warm run");
    expect_near(errors[2].early_ps, -60, 1e-12, "wake errors: N = 18 early, listed after its late run");
    expect_near(errors[2].late_ps, -20, 1e-12, "wake errors: N = 18 late");

    auto without = [&](size_t k) {
        auto fewer = runs;
        fewer.erase(fewer.begin() + k);
        return fewer;
    };
    expect_throw([&] { wake_errors(without(3), ratios, 25, 4000); }, "N = 18 needs one wake run colder",
                 "wake errors: a missing run fails");
    auto twice = runs;
    twice[0].temperature_c = 15;
    expect_throw([&] { wake_errors(twice, ratios, 25, 4000); }, "not 2 and 0", "wake errors: two cold runs fail");
    auto corner = runs;
    corner[1].temperature_c = 25;
    expect_throw([&] { wake_errors(corner, ratios, 25, 4000); }, "corner's own temperature",
                 "wake errors: a run at the corner's temperature fails");
    auto stranger = runs;
    stranger.push_back({14, 15, -10});
    expect_throw([&] { wake_errors(stranger, ratios, 25, 4000); }, "N = 14", "wake errors: a run of another ratio fails");
    auto lost = runs;
    lost[2].first_error_ps = NAN;
    expect_throw([&] { wake_errors(lost, ratios, 25, 4000); }, "half a reference period",
                 "wake errors: a run without its error fails");
    lost[2].first_error_ps = 2100;
    expect_throw([&] { wake_errors(lost, ratios, 25, 4000); }, "half a reference period",
                 "wake errors: an error beyond half a period fails");
}

// files

// as noisefit combine writes it at tt, with the reference's jitter added by the bench
const std::string noise_text =
    "# DCO noise of the free ring, band 16 fine 24 prop 16, 4.00065 GHz: generated by build/meas/noisefit\n"
    "dco_white_fm_ps2_per_ns 5.8058e-02\n"
    "dco_flicker_fm 3.7771e-11\n"
    "noise_source ring_nmos 2.0979e-02 1.7431e-11\n"
    "noise_source ring_pmos 2.1261e-02 1.8806e-11\n"
    "noise_source latch_nmos 9.2488e-03 1.2982e-12\n"
    "noise_source latch_pmos 5.6419e-03 2.0324e-13\n"
    "noise_source header 8.9787e-04 3.2409e-14\n"
    "noise_source banks 1.3630e-12 0.0000e+00\n"
    "noise_source other 2.9790e-05 1.3792e-17\n"
    "reference_jitter_ps 0.2\n";

void test_params()
{
    Params params;
    params.corner = "tt";
    params.temperature_c = 25;
    params.vdd = 0.7;
    params.dco = {model_point(5, 8), model_point(5, 56)};
    params.divider_latency_ps = 61.2;
    params.detector_offset_ps = 0.8;
    params.detector_delay_ps = 95;
    params.wakes = {{12, -100, -70}, {16, -60, 45}};
    params.noise_lines = parse_noise_lines(noise_text);
    params.source = "model bench at tt";
    auto text = format_params(params);
    for (const char* line : {"corner tt\n", "temperature_c 25\n", "vdd 0.7\n", "ref_period_ps 4000\n",
                             "divider_latency_ps 61.20\n", "detector_offset_ps 0.800\n", "wake_error_ps 12 -100.00 -70.00\n",
                             "wake_error_ps 16 -60.00 45.00\n",
                             "dco_white_fm_ps2_per_ns 5.8058e-02\n", "noise_source header 8.9787e-04 3.2409e-14\n",
                             "reference_jitter_ps 0.2\n", "source model bench at tt\n"})
        expect(text.find(line) != std::string::npos, std::string("params: holds ") + line);
    char dco[80];
    std::snprintf(dco, sizeof dco, "dco 5 8 16 25 %.7f\n", model_ghz(5, 8));
    expect(text.find(dco) != std::string::npos, "params: a dco line is band fine prop temperature f");
    expect(text.rfind("# SISTEL loop model parameters", 0) == 0, "params: the title line says what wrote it");

    auto silent = params;
    silent.noise_lines.clear();
    expect_throw([&] { format_params(silent); }, "noise runs' lines", "params: no noise lines fail");
    params.dco.pop_back();
    expect_throw([&] { format_params(params); }, "two DCO points", "params: one point fails");

    // the noise table damaged: empty, its last rows missing, a source dropped, a number cut or a word
    auto changed = [](const std::string& from, const std::string& to) {
        std::string text = noise_text;
        return text.replace(text.find(from), from.size(), to);
    };
    expect(parse_noise_lines(noise_text).size() == 10, "noise: the sound table gives its ten lines");
    expect_throw([] { parse_noise_lines(""); }, "no dco_white_fm_ps2_per_ns", "noise: an empty table fails");
    expect_throw([] { parse_noise_lines("# DCO noise\n"); }, "no dco_white_fm_ps2_per_ns",
                 "noise: a table of its title alone fails");
    expect_throw([&] { parse_noise_lines(noise_text.substr(0, noise_text.find("noise_source latch_pmos"))); },
                 "reference_jitter_ps", "noise: a table without its last rows fails");
    expect_throw([&] { parse_noise_lines(changed("noise_source header 8.9787e-04 3.2409e-14\n", "")); },
                 "not ring_nmos", "noise: a table with a source missing fails");
    expect_throw([&] { parse_noise_lines(changed("1.7431e-11", "1.74")); }, "4 digits after the point",
                 "noise: a number cut short fails");
    expect_throw([&] { parse_noise_lines(changed("3.7771e-11", "nan")); }, "not a number",
                 "noise: a word for a number fails");
    expect_throw([&] { parse_noise_lines(changed("noise_source banks", "noise_source bank")); }, "not ring_nmos",
                 "noise: a source of another name fails");
    expect_throw([] { parse_noise_lines("dco_white_fm 1e-4\n"); }, "not a noise key", "noise: an unknown key fails");
    expect_throw([] { parse_noise_lines("dco_flicker_fm 3.0000e-14 4.0000e-14\n"); }, "has 2 numbers", "noise: two numbers fail");
    expect_throw([] { parse_noise_lines("dco_flicker_fm x\n"); }, "not a number", "noise: a word fails");
    expect_throw([] { parse_noise_lines("dco_flicker_fm 1.0000e-14\ndco_flicker_fm 2.0000e-14\n"); }, "twice", "noise: a key twice fails");
}

void write_text(const std::string& path, const std::string& text)
{
    FILE* file = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

// The bench's CPU rows: each ngspice row is its log's own analysis time, the parts come in the stated
// order and count, and the rest of the shell's children's time is listed as other.
void test_cpu(const std::string& folder)
{
    std::string binary = folder + "/modelfit";
    std::string dir = folder + "/modelfit_cpu";
    std::system(("mkdir -p " + dir + "/coarse").c_str());
    write_text(dir + "/coarse/run.log", "Total analysis time (seconds) = 12\nend of run\n");
    write_text(dir + "/noise_0.log", "Total analysis time (seconds) = 2.25\n");
    write_text(dir + "/noise_1.log", "Total analysis time (seconds) = 3.75\n");
    write_text(dir + "/start.txt", "0m0.010s 0m0.002s\n0m1.500s 0m0.250s\n");
    write_text(dir + "/end.txt", "0m0.020s 0m0.004s\n1m0.000s 0m6.000s\n");
    const std::string rows = "coarse/run.log 12\nnoise_0.log 2.25\nnoise_1.log 3.75\nmodel 4.20\n";
    std::string table = dir + "/cpu_seconds.txt";
    std::string cpu = binary + " cpu " + table + " --times " + dir + "/end.txt --runs coarse=1 --runs noise=2 --runs model=1 2>/dev/null";

    write_text(table, rows);
    expect(command_output(cpu) == "cpu_minutes = 1.1\ncpu_minutes_coarse = 0.20\ncpu_minutes_noise = 0.10\n"
                                  "cpu_minutes_model = 0.07\ncpu_minutes_other = 0.73\n",
           "cpu: the parts and the rest as other, of 66 s");
    expect(command_output(binary + " times " + dir + "/start.txt " + dir + "/end.txt 2>/dev/null") == "64.25\n",
           "times: the children's seconds between two marks");
    expect(command_output(binary + " times " + dir + "/end.txt 2>/dev/null") == "66.00\n",
           "times: the children's seconds from the start");
    write_text(dir + "/short.txt", "0m0.020s 0m0.004s\n");
    expect(command_output(binary + " times " + dir + "/short.txt 2>/dev/null") == "failed",
           "times: a mark without its children's line fails");

    auto refused = [&](const std::string& text, const std::string& what) {
        write_text(table, text);
        expect(command_output(cpu) == "failed", "cpu: " + what + " fails");
    };
    refused("coarse/run.log 12\nnoise_0.log 2.25\nnoise_1.log 3.75\n", "a table without its last row");
    refused("coarse/run.log 12\nnoise_0.log 2.25\n", "a table without its last rows");
    refused("coarse/run.log 12\nnoise_1.log 3.75\nmodel 4.20\n", "a table with a row missing");
    refused("coarse/run.log 1\nnoise_0.log 2.25\nnoise_1.log 3.75\nmodel 4.20\n", "a row cut inside its number");
    refused("coarse/run.log 12\nnoise_0.log 2.25\nnoise_1.log 3.75\nmodel 4.2\n", "the model's row cut");
    refused("coarse/run.log 12\nnoise_0.log 2.25\nnoise_1.log 3.75\nmodel fast\n", "a word for a number");
    refused("coarse/run.log 12\nnoise_0.log 2.25\nnoise_1.log 3.75\nmodel 4.20", "a table without its last line end");
    refused("", "an empty table");
    refused("noise_0.log 2.25\ncoarse/run.log 12\nnoise_1.log 3.75\nmodel 4.20\n", "a part out of order");
    std::system(("rm -rf " + dir).c_str());
}

std::string read_whole(const std::string& path)
{
    FILE* file = std::fopen(path.c_str(), "r");
    if (!file)
        return "";
    std::string text;
    char buffer[4096];
    size_t got;
    while ((got = std::fread(buffer, 1, sizeof buffer, file)) > 0)
        text.append(buffer, got);
    std::fclose(file);
    return text;
}

// The model bench's own files from its run at tt, copied in
// tests/cases/model_fit_tt: the parameter file's figures, the code plan and the lock codes from
// them, and each of them refused when one input is damaged.
void test_bench_files(const std::string& folder)
{
    const std::string cases = "tests/cases/model_fit_tt/";
    std::string binary = folder + "/modelfit";
    std::string dir = folder + "/modelfit_files";
    std::system(("rm -rf " + dir + " && mkdir -p " + dir + " && cp " + cases + "* " + dir).c_str());

    auto write_command = [&](const std::string& extra) {
        std::string wakes;
        for (const char* name : {"n12_early", "n12_late", "n16_early", "n16_late", "n18_early", "n18_late"})
            wakes += " --wake " + dir + "/wake_" + name + ".txt";
        return binary + " write --corner tt --temp 25 --vdd 0.7 --ref-ghz 0.25 --coarse " + dir + "/points_coarse.txt" +
               " --codes " + dir + "/points_codes.txt --warm " + dir + "/points_warm.txt --cold " + dir +
               "/points_cold.txt --codes-schedule " + dir + "/schedule_codes.txt --drift-schedule " + dir +
               "/schedule_drift.txt --latency " + dir + "/latency.txt --detector " + dir + "/detector.txt" + wakes +
               " --noise " + dir + "/noise.txt --source test --out " + dir + "/params.txt" + extra + " 2>/dev/null";
    };
    std::string fit = command_output(write_command(""));
    for (const char* line : {"band_n16 = 16\n", "lock_fine_n16 = 24.17\n", "prop_lsb_ppm_n16 = -14.61\n",
                             "prop_lsb_ppm_n12 = -11.27\n", "band_step_up_lsb_n18 = 17.215\n",
                             "drift_cold_pct_per_10c_n16 = 1.131\n", "dco_points = 49\n", "divider_latency_ps = 17.16\n",
                             "ckd4_latency_ps = 36.91\n", "detector_delay_ps = 69.5\n",
                             "wake_error_early_ps_n12 = -100.22\n", "wake_error_late_ps_n18 = 59.97\n"})
        expect(fit.find(line) != std::string::npos, std::string("files: write prints ") + line);
    std::string params = read_whole(dir + "/params.txt");
    expect(params.find("noise_source other ") != std::string::npos && params.find("reference_jitter_ps 0.2\n") != std::string::npos,
           "files: the parameter file holds every noise line");

    // each input damaged in a copy, the others sound
    auto damaged = [&](const std::string& name, const std::string& from, const std::string& to) {
        std::string text = read_whole(cases + name);
        auto at = text.find(from);
        if (at == std::string::npos)
            return false;
        write_text(dir + "/" + name, text.replace(at, from.size(), to));
        return true;
    };
    auto refused = [&](const std::string& name, const std::string& from, const std::string& to, const std::string& what,
                       const std::string& command) {
        bool found = damaged(name, from, to);
        expect(found && command_output(command) == "failed", "files: " + what + " fails");
        write_text(dir + "/" + name, read_whole(cases + name));
    };
    auto last_line = [&](const std::string& name) {
        std::string text = read_whole(cases + name);
        return text.substr(text.rfind('\n', text.size() - 2) + 1);
    };
    std::string write = write_command("");
    refused("points_codes.txt", "prop31_n16 16 24 31 25 4.0000771\n", "prop31_n16 16 24 31 25 4.00008\n",
            "write with a prop row cut to a shorter number", write);
    refused("points_codes.txt", "prop31_n16 16 24 31 25 4.0000771\n", "", "write with a prop row missing", write);
    refused("points_codes.txt", last_line("points_codes.txt"), "", "write with the codes' last row missing", write);
    refused("points_codes.txt", "4.0019413", "4.0o19413", "write with a word for a frequency", write);
    refused("points_coarse.txt", "coarse 63 32 16 25", "coarse 56 32 16 25", "write with a coarse reading of another code", write);
    refused("points_warm.txt", last_line("points_warm.txt"), "", "write with the warm run's last row missing", write);
    refused("schedule_codes.txt", "prop31_n16", "prop31", "write against another schedule", write);
    refused("noise.txt", read_whole(cases + "noise.txt"), "", "write with an empty noise table", write);
    refused("noise.txt", "reference_jitter_ps 0.2\n", "", "write with the noise table's last row missing", write);
    refused("noise.txt", "noise_source latch_pmos", "noise_source latch_pmos_again", "write with a noise source renamed", write);
    refused("latency.txt", "divider_latency_ps = 17.16\n", "divider_latency_ps = 17.1\n", "write with a latency cut short", write);
    refused("detector.txt", "detector_delay_ps = 69.5\n", "", "write with the detector's delay missing", write);
    refused("wake_n16_late.txt", "first_error_ps = 38.72\n", "first_error_ps = 38.7\n", "write with a wake error cut short", write);
    refused("wake_n16_late.txt", "\nlate_1 = 1\n", "\nlate_1 = 1", "write with a wake file without its last line end", write);
    refused("wake_n16_late.txt", "late_1 = 1\n", "", "write with a wake file's last row missing", write);
    refused("wake_n12_early.txt", "error_ps_1 = -100.22\n", "error_ps_1 = -100.2\n", "write with a wake file's error row cut", write);
    refused("detector.txt", "detector_slowest_ps = 73.3\n", "", "write with the detector's last row missing", write);
    refused("latency.txt", "ckd4_edges = 13\n", "", "write with the latency's last row missing", write);
    refused("latency.txt", "fb_edges = 4\n", "fb_edges = four\n", "write with a word for the FB edge count", write);
    expect(command_output(write_command(" --noise " + dir + "/none.txt")) == "failed", "files: write with a noise file missing fails");
    std::string five = write_command("");
    five.replace(five.find(" --wake " + dir + "/wake_n18_late.txt"), (" --wake " + dir + "/wake_n18_late.txt").size(), "");
    expect(command_output(five) == "failed", "files: write with a wake run missing fails");

    // the code plan from the coarse readings, as the bench ran it
    char here[4096];
    std::string from_root = binary[0] == '/' ? binary : std::string(getcwd(here, sizeof here)) + "/" + binary;
    std::string plan = "cd " + dir + " && " + from_root + " plan codes points_coarse.txt --out codes_again --drift drift_again --ref-ghz 0.25 2>/dev/null";
    expect(command_output(plan) == read_whole(cases + "plan_all.txt"), "files: the plan's chosen codes");
    expect(read_whole(dir + "/schedule_codes_again.txt") == read_whole(cases + "schedule_codes.txt"),
           "files: the plan's schedule is the run's");
    refused("points_coarse.txt", "coarse 16 32 16 25 3.9569728\n", "coarse 16 32 16 25 3.95\n", "plan with a coarse row cut", plan);
    refused("points_coarse.txt", "coarse 16 32 16 25 3.9569728\n", "", "plan with a coarse row missing", plan);
    refused("points_coarse.txt", "coarse 56 32 16 25 2.0295722\ncoarse 63 32 16 25 1.8704531\n", "",
            "plan with the coarse table's last rows missing", plan);

    // lock codes for the wake runs
    std::string lock = binary + " lock " + dir + "/points_codes.txt --schedule " + dir + "/schedule_codes.txt --count 16 2>/dev/null";
    expect(command_output(lock) == read_whole(cases + "hold_n16.txt"), "files: the lock codes at N = 16");
    refused("points_codes.txt", "prop0again_n16 16 24 0 25 4.0018379\n", "", "lock with a row missing", lock);
    refused("points_codes.txt", last_line("points_codes.txt"), "", "lock with the last row missing", lock);
    expect(command_output(binary + " lock " + dir + "/points_codes.txt --count 16 2>/dev/null") == "failed",
           "files: lock without its schedule fails");
    std::system(("rm -rf " + dir).c_str());
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/modelfit";
    std::string missing = binary + " read /nonexistent/schedule.txt /nonexistent/wave.txt --vdd 0.7 --temp 25 2>/dev/null";
    expect(std::system(missing.c_str()) != 0, "command: a missing file fails");
    std::string usage = binary + " sideways 2>/dev/null";
    expect(std::system(usage.c_str()) != 0, "command: an unknown verb fails");
    std::string bare = binary + " write --corner tt 2>/dev/null";
    expect(std::system(bare.c_str()) != 0, "command: write without its inputs fails");

    // points files with a garbled frequency and a row cut short
    std::string path = "/tmp/modelfit_test_" + std::to_string(getpid()) + ".txt";
    for (const char* text : {"code 5 8 16 25 4.1\ncode 5 32 16 25 4.0x\n", "code 5 8 16 25 4.1\ncode 5 32 16 25\n"}) {
        FILE* file = std::fopen(path.c_str(), "w");
        std::fputs(text, file);
        std::fclose(file);
        std::string damaged = binary + " lock " + path + " --schedule tests/cases/model_fit_tt/schedule_codes.txt --count 16 2>/dev/null";
        expect(std::system(damaged.c_str()) != 0, std::string("command: a damaged points file fails: ") + text);
    }
    std::remove(path.c_str());

    // wake runs as wrdata writes them: a whole one, one with no FB crossing and one cut short
    auto write_wave = [&](const Table& table) {
        FILE* file = std::fopen(path.c_str(), "w");
        std::fputs("time v(ref) v(xcore.fb) v(late) v(pfd_rst)\n", file);
        for (size_t i = 0; i < table.columns[0].size(); i += 5) {
            for (const auto& column : table.columns)
                std::fprintf(file, " %.9e", column[i]);
            std::fputs("\n", file);
        }
        std::fclose(file);
    };
    std::string wake = binary + " wake " + path + " --vdd 0.7 --count 1 --ratio 16 --temp 15 2>/dev/null";
    write_wave(short_wake(5.6e-9, true));
    auto text = command_output(wake);
    for (const char* line : {"ratio = 16\n", "preset = 10\n", "temperature_c = 15\n", "first_error_ps = -100.00\n",
                             "preset_for_zero = 10\n"})
        expect(text.find(line) != std::string::npos, std::string("command: a wake run prints ") + line);
    expect(command_output(binary + " wake " + path + " --vdd 0.7 --count 1 --temp 15 2>/dev/null") == "failed",
           "command: a wake run without its ratio fails");
    write_wave(short_wake(5.6e-9, false));
    expect(command_output(wake) == "failed", "command: a wake run with no FB crossing fails");
    write_wave(short_wake(5.6e-9, true, 500));
    expect(command_output(wake) == "failed", "command: a wake run cut short fails");
    std::remove(path.c_str());
    expect(command_output(binary + " divider 19 2>/dev/null") == "failed", "command: a divider beyond 18 fails");
}

}  // namespace

int main(int argc, char** argv)
{
    test_opened_units();
    test_plan();
    test_read_codes();
    test_coarse();
    test_ratio_figures();
    test_latency();
    test_decision();
    test_detector_figures();
    test_wake();
    test_short_wake();
    test_wake_lost_edge();
    test_divider_pins();
    test_wake_errors();
    test_params();
    if (argc > 1) {
        test_command(argv[1]);
        test_cpu(argv[1]);
        test_bench_files(argv[1]);
    }
    else
        expect(false, "the folder of the modelfit command is given");
    return report("modelfit");
}
