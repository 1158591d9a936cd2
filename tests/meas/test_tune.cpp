// Unit tests of the loop bench's tuning measurements on codes with known answers
#include "expect.hpp"
#include "../../meas/tune.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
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
    auto points = segment_frequencies(edges, segments);
    expect(points.size() == 2, "one frequency a segment");
    expect_near(points[0].f_ghz, 4.0, 1e-9, "250 ps is 4 GHz");
    expect_near(points[1].f_ghz, 1 / 0.26, 1e-9, "260 ps is 3.846 GHz");
    expect(points[1].band == 3 && points[1].fine == 44, "each frequency keeps its code");

    std::vector<Segment> short_window = {{3, 20, 1e-9, 4e-9, 16}};
    expect_throw([&] { segment_frequencies(edges_of(short_window, {250e-12}), short_window); }, "fewer than 16",
                 "a window shorter than its periods fails");
    std::vector<Segment> loose = {{3, 20, 1.1e-9, 6.1e-9, 16}, {3, 44, 6.1e-9, 12e-9, 16}};
    auto loose_points = segment_frequencies(edges_of(loose, {250e-12, 260e-12}), loose);
    expect_near(loose_points[0].f_ghz, 4.0, 1e-9, "every whole period inside the window");
    expect_near(loose_points[1].f_ghz, 1 / 0.26, 1e-9, "no edge of the next code counted");
    expect_throw([&] { segment_frequencies({}, segments); }, "fewer than 16", "a run without edges fails");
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
    auto segments = parse_windows("3 20 1.0e-09 6.0e-09 16\n3 44 7e-9 12e-9 16\n");
    expect(segments.size() == 2 && segments[1].fine == 44 && segments[1].periods == 16, "a schedule is read");
    expect_throw([] { parse_windows(""); }, "is empty", "an empty schedule fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9\n"); }, "has 4 values", "a row cut short fails");
    expect_throw([] { parse_windows("3 20 1e-9 6e-9 1x\n"); }, "is not a number", "a garbled row fails");
    expect_throw([] { parse_windows("3 20.5 1e-9 6e-9 16\n"); }, "is not a code", "a fractional code fails");
    expect_throw([] { parse_windows("3 20 6e-9 1e-9 16\n"); }, "empty window", "a window ending first fails");

    auto points = parse_points("0 8 6.1\n0 56 4.9\n");
    expect(points.size() == 2 && points[1].f_ghz == 4.9, "a point list is read");
    expect_throw([] { parse_points("0 8 nan\n"); }, "is not a number", "a NaN fails");
    expect_throw([] { parse_points("0 8 -1\n"); }, "not positive", "a negative frequency fails");
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/looptune";
    std::string missing = binary + " fine /nonexistent/points.txt --target 4 2>/dev/null";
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
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the looptune command is given");
    return report("looptune");
}
