// Unit tests of the loop bench's tuning runs and deck times on codes with known answers, and on damaged files
#include "expect.hpp"
#include "../../meas/loop_plan.hpp"
#include "../../meas/tune.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>
#include <tuple>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

// A ring whose period is 100 + 10 band + 0.5 fine ps, slightly bowed over the bands
double period_ps(int band, double fine)
{
    return 100 + 10 * band + 0.02 * band * band + 0.5 * fine;
}

CodePoint point(int band, int fine)
{
    return {band, fine, 1000 / period_ps(band, fine)};
}

// Edges of a ring that holds each segment's period from the segment's start
std::vector<double> edges_of(const std::vector<Segment>& segments, const std::vector<double>& periods)
{
    std::vector<double> edges;
    double t = 0.0;
    for (size_t s = 0; s < segments.size(); ++s) {
        double start = s == 0 ? 0.0 : segments[s - 1].until;
        while (t < segments[s].until) {
            if (t >= start)
                edges.push_back(t);
            t += periods[s];
        }
    }
    return edges;
}

void test_segment_frequencies()
{
    std::vector<Segment> segments = {{3, 20, 1e-9, 6e-9, 16}, {3, 44, 7e-9, 12e-9, 16}};
    auto edges = edges_of(segments, {250e-12, 260e-12});
    auto points = segment_frequencies(edges, segments, 12e-9);
    expect(points.size() == 2, "one frequency a segment");
    expect_near(points[0].f_ghz, 4.0, 1e-9, "250 ps is 4 GHz");
    expect_near(points[1].f_ghz, 1 / 0.26, 1e-9, "260 ps is 3.846 GHz");
    expect(points[1].band == 3 && points[1].fine == 44, "each frequency keeps its code");

    std::vector<Segment> short_window = {{3, 20, 1e-9, 4e-9, 16}};
    expect_throw([&] { segment_frequencies(edges_of(short_window, {250e-12}), short_window, 4e-9); }, "fewer than 16",
                 "a window shorter than its periods fails");
    std::vector<Segment> loose = {{3, 20, 1.1e-9, 6.1e-9, 16}, {3, 44, 6.1e-9, 12e-9, 16}};
    auto loose_points = segment_frequencies(edges_of(loose, {250e-12, 260e-12}), loose, 12e-9);
    expect_near(loose_points[0].f_ghz, 4.0, 1e-9, "every whole period inside the window");
    expect_near(loose_points[1].f_ghz, 1 / 0.26, 1e-9, "no edge of the next code counted");
    expect_throw([&] { segment_frequencies({}, segments, 12e-9); }, "fewer than 16", "a run without edges fails");

    // One edge of the ring removed: mid-window, first in a window, last in a window. The first window
    // starts and ends 0.2 ns from an edge, so that a missing end edge leaves a gap of 1.8 periods.
    segments[0] = {3, 20, 1.05e-9, 5.95e-9, 16};
    edges = edges_of(segments, {250e-12, 260e-12});
    expect_near(segment_frequencies(edges, segments, 12e-9)[0].f_ghz, 4.0, 1e-9, "a window 0.2 ns from its edges");
    auto remove_near = [&](double t) {
        auto damaged = edges;
        damaged.erase(std::min_element(damaged.begin(), damaged.end(),
                                       [t](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); }));
        return damaged;
    };
    expect_throw([&] { segment_frequencies(remove_near(9.5e-9), segments, 12e-9); }, "an edge is missing",
                 "an edge removed mid-window fails");
    expect_throw([&] { segment_frequencies(remove_near(1.25e-9), segments, 12e-9); }, "window's start",
                 "the first edge of a window removed fails");
    expect_throw([&] { segment_frequencies(remove_near(5.75e-9), segments, 12e-9); }, "window's end",
                 "the last edge of a window removed fails");

    // Three periods: a missing middle edge leaves spacings of one and two periods, whose median is two
    std::vector<Segment> coarse = {{63, 8, 0.5e-9, 2.7e-9, 2}};
    std::vector<double> ring = {0.6e-9, 1.4e-9, 2.2e-9};
    expect_near(segment_frequencies({0.6e-9, 1.0e-9, 1.4e-9, 1.8e-9, 2.2e-9, 2.6e-9}, coarse, 2.7e-9)[0].f_ghz, 2.5,
                1e-9, "a short window of 400 ps periods reads 2.5 GHz");
    expect_throw([&] { segment_frequencies({0.6e-9, 1.0e-9, 1.8e-9, 2.2e-9, 2.6e-9}, coarse, 2.7e-9); },
                 "an edge is missing", "an edge removed from a short window fails");

    // the run must end where the last window does: a last window missing leaves the run longer
    expect_throw([&] { segment_frequencies(edges, {segments[0]}, 12e-9); }, "not where the last window does",
                 "a schedule short of its last window fails");
    expect_throw([&] { segment_frequencies(edges, segments, 11e-9); }, "not where the last window does",
                 "a run that stops short of its schedule fails");
}

void test_fine_for_target()
{
    // period 260 + 0.5 c ps at band 16: 4 GHz (250 ps) lies beyond fine 0; 275 ps is fine 30
    double want = 30.0;
    double target = 1000 / period_ps(16, want);
    expect_near(fine_for_target(point(16, 20), point(16, 44), target), want, 1e-9, "the code between two codes");
    expect_near(fine_for_target(point(16, 44), point(16, 20), target), want, 1e-9, "the codes in either order");
    expect_near(fine_for_target(point(16, 20), point(16, 26), 1000 / period_ps(16, 50)), 50, 1e-9,
                "a code beyond the two measured");
    expect_throw([] { fine_for_target(point(16, 20), point(17, 44), 4.0); }, "two fine codes of one band",
                 "codes of two bands fail");
    CodePoint swapped = point(16, 44);
    swapped.f_ghz = point(16, 8).f_ghz;
    expect_throw([&] { fine_for_target(point(16, 20), swapped, 4.0); }, "does not fall", "f rising with the code fails");
}

void test_fine_for_target_three()
{
    // period 270 + 0.5 (c - 30) + 0.004 (c - 30)^2 ps: a bank whose units load the ring more as it fills
    auto curved = [](int fine) {
        double x = fine - 30.0;
        return CodePoint{16, fine, 1000 / (270 + 0.5 * x + 0.004 * x * x)};
    };
    double x = 3.3;
    double target = 1000 / (270 + 0.5 * x + 0.004 * x * x);
    expect_near(fine_for_target({curved(24), curved(30), curved(36)}, target), 33.3, 1e-9, "three codes: the parabola's code");
    expect_near(fine_for_target({curved(36), curved(24), curved(30)}, target), 33.3, 1e-9, "three codes in any order");
    double chord = fine_for_target(curved(24), curved(36), target);
    expect(std::fabs(chord - 33.3) > 0.05, "three codes: two codes alone miss the curvature");
    expect_near(fine_for_target({point(16, 20), point(16, 32), point(16, 44)}, 1000 / period_ps(16, 30)), 30, 1e-9,
                "three codes on a straight period line");
    expect_near(fine_for_target({point(16, 20), point(16, 44)}, 1000 / period_ps(16, 30)), 30, 1e-9,
                "two codes in a list");
    expect_throw([] { fine_for_target({point(16, 20), point(16, 32), point(17, 44)}, 4.0); }, "one band",
                 "three codes: two bands fail");
    expect_throw([] { fine_for_target({point(16, 20), point(16, 20), point(16, 44)}, 4.0); }, "one band",
                 "three codes: a repeated code fails");
    CodePoint swapped = point(16, 44);
    swapped.f_ghz = point(16, 8).f_ghz;
    expect_throw([&] { fine_for_target({point(16, 20), point(16, 32), swapped}, 4.0); }, "does not fall",
                 "three codes: f rising with the code fails");
    expect_throw([] { fine_for_target({point(16, 20)}, 4.0); }, "two or three", "one code fails");
}

void test_choose_band()
{
    std::vector<CodePoint> points;
    for (int band : {0, 32, 63})
        for (int fine : {8, 56})
            points.push_back(point(band, fine));

    // 4 GHz, 250 ps: band 13 holds it at fine 33.24 with the bow, band 12 at 54.24, band 14 at 12.16
    auto choice = choose_band(points, 4.0, 63, 32);
    expect(choice.band == 13, "the band nearest mid-scale for 4 GHz");
    expect_near(choice.fine, 33.24, 1e-6, "its fine code");

    // a target at band 40: the band is not picked from a straight line through the ends
    double target = 1000 / period_ps(40, 32);
    expect(choose_band(points, target, 63, 32).band == 40, "a bowed table is followed");

    std::vector<CodePoint> reversed(points.rbegin(), points.rend());
    expect(choose_band(reversed, 4.0, 63, 32).band == 13, "the points in any order");

    std::vector<CodePoint> one_code = {point(0, 8), point(32, 8), point(32, 56)};
    expect_throw([&] { choose_band(one_code, 4.0, 63, 32); }, "needs two fine codes", "a band with one code fails");
    std::vector<CodePoint> one_band = {point(0, 8), point(0, 56)};
    expect_throw([&] { choose_band(one_band, 4.0, 63, 32); }, "two measured bands", "one band fails");
    auto rising = points;
    std::swap(rising[0].f_ghz, rising[4].f_ghz);
    std::swap(rising[1].f_ghz, rising[5].f_ghz);
    expect_throw([&] { choose_band(rising, 4.0, 63, 32); }, "does not fall as the band rises", "f rising with the band fails");
}

void test_parse()
{
    auto segments = parse_windows("3 20 1.0e-09 6.0e-09 16\n3 44 7e-9 12e-9 16\n", 2, "windows");
    expect(segments.size() == 2 && segments[1].fine == 44 && segments[1].periods == 16, "a schedule is read");
    expect_throw([] { parse_windows("", 2, "windows"); }, "windows: rows: 0 found where 2", "an empty schedule fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9 16\n", 2, "windows"); }, "1 found where 2",
                 "a schedule a row short fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9\n", 1, "windows"); }, "windows line 1 has 4 fields",
                 "a row cut short fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9 1x\n", 1, "windows"); }, "is not a number", "a garbled row fails");
    expect_throw([] { parse_windows("3 20.5 1e-9 6e-9 16\n", 1, "windows"); }, "is not a code", "a fractional code fails");
    expect_throw([] { parse_windows("3 20 6e-9 1e-9 16\n", 1, "windows"); }, "empty window", "a window ending first fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9 16\n3 44 5e-9 9e-9 16\n", 2, "windows"); }, "before the one above",
                 "overlapping windows fail");

    auto points = parse_points("0 8 6.1000000\n0 56 4.9000000\n", 2, "points");
    expect(points.size() == 2 && points[1].f_ghz == 4.9, "a point list is read");
    expect_throw([] { parse_points("0 8 6.1000000\n0 56 4.90\n", 2, "points"); }, "points line 2: '4.90' is not",
                 "a point cut inside its frequency fails");
    expect_throw([] { parse_points("0 8 nan\n", 1, "points"); }, "is not a number", "a NaN fails");
    expect_throw([] { parse_points("0 8 -1.0000000\n", 1, "points"); }, "not positive", "a negative frequency fails");
    expect_throw([] { parse_points("0 8 6.1000000\n", 2, "points"); }, "1 found where 2", "a point list a row short fails");
    expect(format_points(points) == "0 8 6.1000000\n0 56 4.9000000\n", "points are written with 7 decimals");
}

// The deck text of the tuning runs against the sign-off run at tt, whose schedules, windows and code
// sources the bench wrote before looptune did
void test_deck_text()
{
    expect(coarse_schedule() == read_text("tests/cases/tune_schedule_coarse_tt.txt"), "the coarse schedule");
    expect(fine_schedule(16, 24.0937, 4.0) == read_text("tests/cases/tune_schedule_fine_tt.txt"),
           "the fine schedule around 24.0937 in band 16");
    expect(fine_schedule(16, 1.2, 4.0).substr(0, 6) == "16 2 0" && fine_schedule(16, 60.0, 4.0).substr(0, 7) == "16 50 0",
           "the fine schedule's lowest code stays within 2 to 50");

    auto coarse = parse_schedule(coarse_schedule(), coarse_rows, "coarse");
    expect(windows_text(coarse, 3e-10) == read_text("tests/cases/tune_windows_coarse_tt.txt"), "the coarse windows");
    auto fine = parse_schedule(read_text("tests/cases/tune_schedule_fine_tt.txt"), fine_rows, "fine");
    std::string windows = read_text("tests/cases/tune_windows_fine_tt.txt");
    expect(windows_text(fine, 3e-9) == windows, "the fine windows from 3 ns");

    // the recorded sources without their comment, and the stop time ahead of them
    std::string recorded = read_text("tests/cases/tune_sources_fine_tt.spice");
    recorded = recorded.substr(recorded.find('\n') + 1);
    std::string sources = tuning_sources(parse_windows(windows, fine_rows, "fine"), {0, 16, 16, 16, 31}, 0.7, 60e-12);
    std::string head = "* code sources of a loop tuning run, generated by looptune sources\n.param t_stop=2.607500e-08\n";
    expect(sources == head + recorded, "the fine run's code sources and stop time");
    expect(sources.find("Vprop4 PROP4 0 pwl(0 0 7.315000e-09 0 7.375000e-09 0.7)\n") != std::string::npos &&
               sources.find("Vprop0 PROP0 0 pwl(0 0 2.134000e-08 0 2.140000e-08 0.7)\n") != std::string::npos,
           "prop 0, 16 and 31: bit 4 rises where the first window ends, bit 0 where the fourth does");
    expect_throw([&] { tuning_sources(parse_windows(windows, fine_rows, "fine"), {0, 16, 16, 16}, 0.7, 60e-12); },
                 "prop codes for the tuning windows: 4 found where 5", "a prop code short fails");

    expect_throw([] { parse_schedule("16 18 0 4.3750e-09\n", 1, "fine"); }, "fine line 1 has 4 fields",
                 "a schedule row a field short fails");
    expect_throw([] { parse_schedule("16 18 0 4.3750e-09 16\n", 2, "fine"); }, "1 found where 2",
                 "a schedule a row short fails");
}

void test_plan()
{
    auto room = start_plan(25, 16, 4e-9);
    expect(room.t_release == "6.0000e-09" && room.tune_start == "3e-09" && room.target_ghz == "4" &&
               room.t_probe == "1.4250e-08",
           "the plan at 25 C: one idle cycle, 3 ns of settling");
    auto hot = start_plan(125, 16, 4e-9);
    expect(hot.t_release == "1.0000e-08" && hot.tune_start == "8e-09" && hot.t_probe == "1.8250e-08",
           "the plan at 125 C: two idle cycles, 8 ns of settling");
    expect(start_plan(75, 12, 4e-9).t_release == "6.0000e-09" && start_plan(75, 12, 4e-9).target_ghz == "3",
           "75 C is not hot; N = 12 is 3 GHz");

    // the tt sign-off run: first FB edge at 9.859852 ns, REF 20 ps after it
    auto times = loop_times(9.859852e-09, -20, 60, 4e-9);
    expect(times.t_ref0 == "9.869852e-09" && times.t_stop == "2.478699e-07", "REF 20 ps late and 60 cycles");
    expect(loop_times(9.859852e-09, 200, 150, 4e-9).t_ref0 == "9.649852e-09", "FB 200 ps late puts REF earlier");

    auto preset = preset_word(24.1155, 0);
    expect(preset.fine == "24.1155" && preset.word == 1580433, "fine 24.1155 is word 1580433");
    expect(preset_word(24.1155, 1.5).word == 1678737, "1.5 LSB off adds 98304 and rounds");
    expect_throw([] { preset_word(63.5, 1.5); }, "outside 0 to 64", "a preset beyond the bank fails");

    auto low = next_band(16, 5.25, 63);
    expect(!low.inside && low.band == 15 && low.estimate == "22.25", "a code below 8 moves one band down");
    auto high = next_band(16, 60.5, 63);
    expect(!high.inside && high.band == 17 && high.estimate == "43.5", "a code above 56 moves one band up");
    expect(next_band(16, 8, 63).inside && next_band(16, 56, 63).inside, "8 and 56 lie inside");
    expect_throw([] { next_band(63, 57, 63); }, "no band lies beyond", "no band above the highest");
    expect_throw([] { next_band(0, 7.9, 63); }, "no band lies beyond", "no band below band 0");
}

void test_records()
{
    std::string record = read_text("tests/cases/tune_cpu_seconds_tt.txt");
    auto totals = cpu_totals(record, "cpu", "loop.log", 2.478699e-07, 4e-9);
    char line[96];
    std::snprintf(line, sizeof line, "%s %.2f %.1f", totals.run_seconds.c_str(), totals.per_ref_cycle, totals.minutes);
    expect(std::string(line) == "1637.78 26.43 33.3", "the tt run's CPU figures");
    expect_throw([&] { cpu_totals(record, "cpu", "loop2.log", 2.478699e-07, 4e-9); }, "0 rows for loop2.log",
                 "a run without a CPU row fails");
    expect_throw([&] { cpu_totals(record + "loop.log 12\n", "cpu", "loop.log", 2.478699e-07, 4e-9); },
                 "2 rows for loop.log", "a run with two CPU rows fails");
    expect_throw([&] { cpu_totals(record + "probe.log 1x2\n", "cpu", "loop.log", 2.478699e-07, 4e-9); },
                 "is not a number", "a garbled CPU row fails");
    expect_throw([&] { cpu_totals(record + "probe.log\n", "cpu", "loop.log", 2.478699e-07, 4e-9); }, "has 1 fields",
                 "a CPU row a field short fails");

    std::string figures = "first_error_ps = -20.2459\nlock_ratio = 16.000053\n";
    expect(value_of(figures, "lock_ratio", "figures") == "16.000053", "a figure is read as written");
    expect(value_of("fb_first            =  9.859852e-09\n", "fb_first", "probe") == "9.859852e-09",
           "a measure's value in an ngspice log");
    expect_throw([&] { value_of(figures, "power_mw", "figures"); }, "0 lines give power_mw", "a missing figure fails");
    expect_throw([&] { value_of(figures + "lock_ratio = 16.5\n", "lock_ratio", "figures"); }, "2 lines give lock_ratio",
                 "a figure given twice fails");
    expect_throw([&] { value_of("lock_ratio = many\n", "lock_ratio", "figures"); }, "is not a number",
                 "a word in place of a figure fails");
    expect_throw([&] { value_of("lock_ratio = 16 17\n", "lock_ratio", "figures"); }, "2 values",
                 "a figure with two values fails");

    expect(code_list("0,16,16,16,31", 31, "props").size() == 5, "a list of prop codes");
    expect_throw([] { code_list("0,16,32", 31, "props"); }, "not a code of 0 to 31", "a prop code over 31 fails");
    expect_throw([] { code_list("", 31, "props"); }, "empty", "an empty list fails");
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/looptune";
    std::string missing = binary + " fine /nonexistent/points.txt --rows 5 --props 0,16,16,16,31 --target 4 2>/dev/null";
    expect(std::system(missing.c_str()) != 0, "the command fails on a missing file");
    std::string usage = binary + " sideways 2>/dev/null";
    expect(std::system(usage.c_str()) != 0, "the command fails on an unknown verb");

    // A probe: the DCO clock rising every 250 ps from 100 ps, CKD4 40 ps after every fourth from 1.1 ns
    // and FB 20 ps after the one at 3.1 ns, each edge a 10 ps ramp centred on its time. The CKD4 edge at
    // 5.14 ns follows the last clock edge and is left out.
    auto pulse = [](double t, double rise, double width) {
        auto ramp = [t](double edge) { return std::min(1.0, std::max(0.0, (t - edge) / 10e-12 + 0.5)); };
        return 0.7 * (ramp(rise) - ramp(rise + width));
    };
    std::string path = "/tmp/looptune_test_" + std::to_string(std::rand()) + ".txt";
    FILE* file = std::fopen(path.c_str(), "w");
    std::fputs("time ckdco fb ckd4\n", file);
    for (int step = 0; step <= 5300; ++step) {
        double t = step * 1e-12, clock = 0, ckd4 = 0;
        for (int k = 0; k < 20; ++k)
            clock += pulse(t, 100e-12 + k * 250e-12, 125e-12);
        for (int k = 1; k < 6; ++k)
            ckd4 += pulse(t, 140e-12 + k * 1000e-12, 500e-12);
        std::fprintf(file, "%.6e %.6e %.6e %.6e\n", t, clock, pulse(t, 3120e-12, 500e-12), ckd4);
    }
    std::fclose(file);
    std::string latency = binary + " latency " + path + " --vdd 0.7 --clock ckdco --fb fb";
    auto text = command_output(latency + " --ckd4 ckd4 --from 0.5e-9 2>/dev/null");
    for (const char* line : {"divider_latency_ps = 20.000\n", "ckd4_latency_ps = 40.000\n", "ckd4_edges = 4\n"})
        expect(text.find(line) != std::string::npos, std::string("latency: the probe gives ") + line);
    expect(command_output(latency + " 2>/dev/null").find("ckd4") == std::string::npos, "latency: CKD4 only where asked for");
    expect(command_output(latency + " --ckd4 ckd4 2>/dev/null") == "failed", "latency: CKD4 without its start fails");
    expect(command_output(latency + " --ckd4 ckd4 --from 3.5e-9 2>/dev/null") == "failed",
           "latency: a window without the FB edge fails");
    std::remove(path.c_str());
}

void test_retiming_latency()
{
    std::vector<double> clock = {100e-12, 350e-12, 600e-12, 850e-12};
    expect_near(retiming_latency(clock, {660e-12, 1200e-12}), 60e-12, 1e-18, "FB 60 ps after the clock edge before it");
    expect_near(retiming_latency(clock, {840e-12}), 240e-12, 1e-18, "the edge before FB, not the nearest one");
    expect_throw([&] { retiming_latency(clock, {}); }, "no edge", "no FB edge fails");
    expect_throw([&] { retiming_latency(clock, {50e-12}); }, "no clock edge", "FB before every clock edge fails");

    // a clock edge missing before FB would give a latency a period longer
    std::vector<double> run;
    for (int k = 0; k < 10; ++k)
        run.push_back(100e-12 + k * 250e-12);
    expect_near(retiming_latency(run, {1660e-12}), 60e-12, 1e-18, "FB 60 ps after the edge at 1.6 ns");
    auto gap = run;
    gap.erase(gap.begin() + 6);
    expect_throw([&] { retiming_latency(gap, {1660e-12}); }, "an edge is missing",
                 "a clock edge removed before FB fails");
}

std::string write_file(const std::string& folder, const std::string& name, const std::string& text)
{
    std::string path = folder + "/tune_" + name;
    std::ofstream(path) << text;
    return path;
}

// The text without its line number `line` (from 1)
std::string without_line(const std::string& text, int line)
{
    size_t start = 0;
    for (int k = 1; k < line; ++k)
        start = text.find('\n', start) + 1;
    return text.substr(0, start) + text.substr(text.find('\n', start) + 1);
}

// The text with its line `line` cut `count` characters before its end, keeping its line end
std::string cut_line(const std::string& text, int line, size_t count)
{
    size_t start = 0;
    for (int k = 1; k < line; ++k)
        start = text.find('\n', start) + 1;
    size_t end = text.find('\n', start);
    return text.substr(0, end - count) + text.substr(end);
}

// A tuning run's table: the ring at 250, 300 and 200 ps, changing at 3.5 and 6.9 ns, its edges 10 ps
// ramps, with the rising edge at `removed` left out
std::string ring_table(double removed)
{
    const double ends[] = {3.5e-9, 6.9e-9, 9.9e-9};
    const double periods[] = {250e-12, 300e-12, 200e-12};
    std::vector<std::pair<double, double>> pulses;
    double t = 0.2e-9;
    for (int s = 0; s < 3; ++s)
        for (; t < ends[s]; t += periods[s])
            if (std::fabs(t - removed) > 1e-12)
                pulses.push_back({t, t + periods[s] / 2});

    std::string text = " time              ph0              \n";
    size_t next = 0;
    for (int step = 0; step <= 9900; ++step) {
        double now = step * 1e-12, value = 0;
        while (next < pulses.size() && pulses[next].second + 10e-12 < now)
            ++next;
        for (size_t k = next; k < pulses.size() && pulses[k].first - 10e-12 < now; ++k)
            value += std::clamp((now - pulses[k].first) / 10e-12 + 0.5, 0.0, 1.0) -
                     std::clamp((now - pulses[k].second) / 10e-12 + 0.5, 0.0, 1.0);
        char row[64];
        std::snprintf(row, sizeof row, " %.10e  %.10e \n", now, 0.7 * value);
        text += row;
    }
    return text;
}

// looptune frequencies, band, fine and dco on sound and damaged files
void test_files(const std::string& folder)
{
    std::string binary = folder + "/looptune";
    auto run = [&](const std::string& arguments) { return command_output(binary + " " + arguments + " 2>/dev/null"); };

    // frequencies: three windows of the ring, each with its first and last edge 0.2 ns inside, except
    // the last one, which ends with the run
    std::string windows = "0 8 5.000000e-10 3.400000e-09 2\n0 56 3.800000e-09 6.900000e-09 2\n"
                          "32 8 7.000000e-09 9.900000e-09 2\n";
    std::string windows_path = write_file(folder, "windows.txt", windows);
    std::string sound = ring_table(-1);
    std::string table = write_file(folder, "ring.txt", sound);
    std::string frequencies = " --rows 3 --vdd 0.7";
    expect(run("frequencies " + table + " " + windows_path + frequencies) ==
               "0 8 4.0000000\n0 56 3.3333333\n32 8 5.0000000\n",
           "frequencies: 250, 300 and 200 ps are 4, 3.33 and 5 GHz");
    struct Damage {
        std::string table;
        std::string windows;
        std::string what;
    };
    for (const auto& damage : std::vector<Damage>{
             {ring_table(4.9e-9), windows, "an edge removed mid-window"},
             {ring_table(4.0e-9), windows, "an edge removed at a window's start"},
             {ring_table(3.2e-9), windows, "an edge removed at a window's end"},
             {sound, without_line(windows, 2), "a window missing"},
             {sound, without_line(windows, 3), "the last window missing"},
             {without_line(sound, 9902), windows, "the table's last row missing"},
             {cut_line(sound, 5000, 3), windows, "a row cut inside its last number"},
             {cut_line(sound, 5000, 16) + "x\n", windows, "a word in place of a number"},
             {sound.substr(0, sound.size() - 1), windows, "a table without its last line end"},
             {"", windows, "an empty table"},
             {sound, windows.substr(0, windows.size() - 1), "windows without their last line end"},
             {sound, cut_line(windows, 3, 2), "a window row a field short"},
         })
        expect(run("frequencies " + write_file(folder, "damaged_ring.txt", damage.table) + " " +
                   write_file(folder, "damaged_windows.txt", damage.windows) + frequencies) == "failed",
               "frequencies: " + damage.what + " fails");
    expect(run("frequencies " + table + " " + write_file(folder, "two_windows.txt", without_line(windows, 3)) +
               " --rows 2 --vdd 0.7") == "failed",
           "frequencies: a schedule short of its last window fails though its count agrees");

    // band, fine and dco on the tt sign-off run's points: band 16 at fine 24.0937, then 24.1155
    std::string coarse = read_text("tests/cases/tune_points_coarse_tt.txt");
    std::string fine = read_text("tests/cases/tune_points_fine_tt.txt");
    std::string band_options = " --rows 6 --target 4 --highest 63 --mid 32";
    std::string props = " --rows 5 --props 0,16,16,16,31";
    expect(run("band tests/cases/tune_points_coarse_tt.txt" + band_options) == "band = 16\nfine = 24.0937\n",
           "band: 16 at fine 24.0937 at tt");
    expect(run("fine tests/cases/tune_points_fine_tt.txt" + props + " --target 4") == "fine = 24.1155\ninside = 1\n",
           "fine: 24.1155 from the three codes at prop 16");
    expect(run("dco tests/cases/tune_points_fine_tt.txt" + props + " --temperature 25") ==
               "dco 16 18 16 25 4.0347058\ndco 16 24 16 25 4.0006495\ndco 16 30 16 25 3.9671910\n"
               "dco 16 18 0 25 4.0356476\ndco 16 30 31 25 3.9663298\n",
           "dco: the prop 16 codes first, then prop 0 and 31");
    for (auto [verb, text, options] : {std::tuple{"band", coarse, band_options}, {"fine", fine, props + " --target 4"},
                                       {"dco", fine, props + " --temperature 25"}}) {
        int rows = verb == std::string("band") ? 6 : 5;
        for (const auto& [damaged, what] : std::vector<std::pair<std::string, std::string>>{
                 {cut_line(text, rows, 3), "the last row cut inside its number"},
                 {cut_line(text, 2, 4), "a row cut inside its number"},
                 {without_line(text, 2), "a row missing"},
                 {without_line(text, rows), "the last row missing"},
                 {cut_line(text, 3, 9) + "", "a row a field short"},
                 {without_line(text, 3).insert(0, "16 24 4.0x06495\n"), "a word in place of a number"},
                 {"", "an empty file"},
                 {text.substr(0, text.size() - 1), "a file without its last line end"},
             })
            expect(run(std::string(verb) + " " + write_file(folder, "damaged_points.txt", damaged) + options) == "failed",
                   std::string(verb) + ": " + what + " fails");
    }
    expect(run("fine tests/cases/tune_points_fine_tt.txt --rows 5 --props 0,16,16,31 --target 4") == "failed",
           "fine: a prop list a code short fails");

    expect(run("value tests/cases/tune_points_fine_tt.txt fine") == "failed", "value: a file without the name fails");
    expect(run("plan --temperature 25 --ratio 16 --tref 4e-9") ==
               "t_release = 6.0000e-09\ntune_start = 3e-09\ntarget_ghz = 4\nt_probe = 1.4250e-08\n",
           "plan: the deck times at 25 C");
    expect(run("plan --temperature warm --ratio 16 --tref 4e-9") == "failed", "plan: a word for the temperature fails");
    expect(run("times --fb-first 9.859852e-09 --fb-late-ps -20 --cycles 60 --tref 4e-9") ==
               "t_ref0 = 9.869852e-09\nt_stop = 2.478699e-07\n",
           "times: the tt run's REF start and stop");
    expect(run("preset --fine 24.1155 --offset 0") == "preset_fine = 24.1155\nword = 1580433\n", "preset: the tt word");
    expect(run("cpu tests/cases/tune_cpu_seconds_tt.txt --run loop.log --stop 2.478699e-07 --tref 4e-9") ==
               "run_cpu_s = 1637.78\ncpu_s_per_ref_cycle = 26.43\ncpu_minutes = 33.3\n",
           "cpu: the tt run's figures");
}

}  // namespace

int main(int argc, char** argv)
{
    test_retiming_latency();
    test_segment_frequencies();
    test_fine_for_target();
    test_fine_for_target_three();
    test_choose_band();
    test_parse();
    test_deck_text();
    test_plan();
    test_records();
    if (argc > 1) {
        test_command(argv[1]);
        test_files(argv[1]);
    } else {
        expect(false, "the folder of the looptune command is given");
    }
    return report("looptune");
}
