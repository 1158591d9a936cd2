// Unit tests of the loop-run measurements on signals with known answers
#include "../../meas/loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <vector>

using namespace meas;

namespace {

int passed = 0;
int failed = 0;

void expect(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void expect_near(double value, double want, double tolerance, const std::string& what)
{
    bool ok = std::fabs(value - want) <= tolerance;
    if (!ok)
        std::printf("     %s: got %.9g, want %.9g +- %.3g\n", what.c_str(), value, want, tolerance);
    expect(ok, what);
}

// The error must be the expected one, named by a part of its message
void expect_throw(const std::function<void()>& action, const std::string& message, const std::string& what)
{
    std::string got = "no error";
    try {
        action();
    } catch (const MeasureError& error) {
        got = error.what();
    }
    bool ok = got.find(message) != std::string::npos;
    if (!ok)
        std::printf("     %s: got '%s', want '%s'\n", what.c_str(), got.c_str(), message.c_str());
    expect(ok, what);
}

constexpr double vdd = 0.7;
constexpr double tref = 4e-9;
constexpr double ramp = 20e-12;
constexpr double step = 1e-12;

// A clock with linear edges of 20 ps, centred on the given crossing times
std::vector<double> clock_wave(const std::vector<double>& time, const std::vector<double>& rises,
                               double high_time)
{
    std::vector<double> value(time.size(), 0.0);
    for (double rise : rises) {
        double fall = rise + high_time;
        for (size_t i = 0; i < time.size(); ++i) {
            double t = time[i];
            double up = std::clamp((t - rise) / ramp + 0.5, 0.0, 1.0);
            double down = std::clamp((t - fall) / ramp + 0.5, 0.0, 1.0);
            value[i] += vdd * (up - down);
        }
    }
    return value;
}

struct Run {
    double first_ref = 1e-9;
    std::vector<double> ref_rises;
    std::vector<double> fb_rises;
    std::vector<double> out_rises;
    double ref_high = tref / 2;
    double fb_high = 1e-9;
    std::vector<double> current;
    std::vector<double> responses_ppm;  // period change after each cycle's decision, against idle
};

// 40 reference cycles, REF first rising at 1 ns; the window holds cycles 8 to 39
constexpr int cycles = 40;

Run base_run(const std::vector<double>& errors, double ratio = 16.0, double modulation = 0.0,
             double first_ref = 1e-9)
{
    Run run;
    run.first_ref = first_ref;
    for (int k = 0; k < cycles; ++k) {
        double ref = first_ref + k * tref;
        run.ref_rises.push_back(ref);
        run.fb_rises.push_back(ref + errors[k]);
    }
    double period = tref / ratio;
    // output edges a quarter period off the REF edges, as the DCO's are off FB's
    double first_out = first_ref - 2.75 * period - std::floor((first_ref - 1e-9) / period) * period;
    for (double t = first_out; t < first_ref + (cycles + 0.4) * tref; t += period)
        run.out_rises.push_back(t + modulation * std::sin(2 * M_PI * t / tref));
    return run;
}

// Cycle k's decision lands 0.3 ns before FB edge k + 1 and holds until the next one lands; the
// output period follows it
void apply_responses(Run& run, const std::vector<double>& responses_ppm)
{
    run.responses_ppm = responses_ppm;
    double period = run.out_rises[1] - run.out_rises[0];
    auto change_at = [&](double t) {
        double ppm = 0;
        for (size_t k = 0; k < responses_ppm.size() && k + 1 < run.fb_rises.size(); ++k)
            if (t >= run.fb_rises[k + 1] - 0.3e-9)
                ppm = responses_ppm[k];
        return ppm;
    };
    double t = run.out_rises.front();
    double stop = run.out_rises.back();
    run.out_rises.clear();
    while (t < stop) {
        run.out_rises.push_back(t);
        t += period * (1 + change_at(t) * 1e-6);
    }
}

Table make_table(const Run& run)
{
    Table table;
    table.names = {"time", "ref", "fb", "out", "isupply"};
    std::vector<double> time;
    double stop = run.first_ref + (cycles - 1) * tref + 2e-9;
    for (double t = 0; t <= stop; t += step)
        time.push_back(t);
    table.columns.push_back(time);

    std::vector<double> out_value(time.size(), 0.0);
    table.columns.push_back(clock_wave(time, run.ref_rises, run.ref_high));
    table.columns.push_back(clock_wave(time, run.fb_rises, run.fb_high));
    // the output as a sum of narrow pulses is slow to build, so draw it edge by edge
    {
        size_t e = 0;
        const auto& edges = run.out_rises;
        for (size_t i = 0; i < time.size(); ++i) {
            while (e + 1 < edges.size() && edges[e + 1] - ramp / 2 <= time[i])
                ++e;
            double t = time[i];
            double since = t - edges[e];
            double period = e + 1 < edges.size() ? edges[e + 1] - edges[e] : edges[e] - edges[e - 1];
            double up = std::clamp(since / ramp + 0.5, 0.0, 1.0);
            double down = std::clamp((since - period / 2) / ramp + 0.5, 0.0, 1.0);
            out_value[i] = t < edges.front() - ramp / 2 ? 0.0 : vdd * (up - down);
        }
    }
    table.columns.push_back(out_value);

    if (run.current.empty())
        table.columns.push_back(std::vector<double>(time.size(), -1e-3));
    else
        table.columns.push_back(run.current);

    return table;
}

Settings settings()
{
    Settings s;
    s.vdd = vdd;
    return s;
}

std::vector<double> small_errors()
{
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(3e-12 * std::sin(0.7 * k));
    return errors;
}

void test_known_answer()
{
    auto errors = small_errors();
    errors[30] = 7.3e-12;
    auto figures = measure(make_table(base_run(errors)), settings());
    expect_near(figures.lock_error_ps, 7.3, 0.01, "known answer: lock error 7.3 ps");
    expect_near(figures.lock_ratio, 16.0, 1e-4, "known answer: ratio 16");
    expect_near(figures.power_mw, 0.7, 1e-6, "known answer: 1 mA at 0.7 V is 0.7 mW");
    expect(figures.cycles.size() == cycles, "known answer: one error per REF edge");
}

void test_sign()
{
    std::vector<double> lag(cycles, 5e-12), lead(cycles, -5e-12);
    auto late = measure(make_table(base_run(lag)), settings());
    auto early = measure(make_table(base_run(lead)), settings());
    expect_near(late.cycles.back().error, 5e-12, 1e-14, "FB lagging gives a positive error");
    expect_near(early.cycles.back().error, -5e-12, 1e-14, "FB leading gives a negative error");
    expect_near(early.lock_error_ps, 5.0, 0.01, "a leading error counts by its size");
}

void test_rising_edges_only()
{
    // unequal high times: falling edges would give errors near -200 ps
    auto run = base_run(std::vector<double>(cycles, 5e-12));
    run.ref_high = 1.2e-9;
    run.fb_high = 1.0e-9;
    auto figures = measure(make_table(run), settings());
    expect_near(figures.lock_error_ps, 5.0, 0.01, "rising edges are compared, not falling ones");
}

void test_worst_in_both_orders()
{
    auto first = small_errors();
    first[8] = 9e-12;
    first[39] = 2e-12;
    auto last = small_errors();
    last[8] = 2e-12;
    last[39] = 9e-12;
    auto negative = small_errors();
    negative[20] = -9e-12;
    negative[21] = 4e-12;
    auto before = small_errors();
    before[7] = 50e-12;  // one cycle before the window

    expect_near(measure(make_table(base_run(first)), settings()).lock_error_ps, 9.0, 0.01,
                "worst error first in the window");
    expect_near(measure(make_table(base_run(last)), settings()).lock_error_ps, 9.0, 0.01,
                "worst error last in the window");
    expect_near(measure(make_table(base_run(negative)), settings()).lock_error_ps, 9.0, 0.01,
                "worst error negative");
    expect(measure(make_table(base_run(before)), settings()).lock_error_ps < 3.01,
           "an error before the window is not counted");
}

void test_ratio()
{
    auto figures = measure(make_table(base_run(small_errors(), 15.5)), settings());
    expect_near(figures.lock_ratio, 15.5, 1e-4, "ratio 15.5");
    auto fast = measure(make_table(base_run(small_errors(), 16.8)), settings());
    expect_near(fast.lock_ratio, 16.8, 1e-4, "ratio 16.8");
}

void test_power_window()
{
    auto run = base_run(small_errors());
    Table table = make_table(run);
    double start = run.ref_rises[cycles - 33];
    auto& current = table.columns[4];
    for (size_t i = 0; i < current.size(); ++i)
        current[i] = table.columns[0][i] < start - 1e-10 ? -5e-3 : -2e-3;
    expect_near(measure(table, settings()).power_mw, 1.4, 1e-4, "power over the window only");
}

void test_spur()
{
    // 0.5 ps of sinusoidal edge deviation at f_ref: beta = 2 pi 0.5 ps / 250 ps, sideband beta / 2
    double want = 20 * std::log10(M_PI * 0.5e-12 / (tref / 16));
    auto figures = measure(make_table(base_run(small_errors(), 16.0, 0.5e-12)), settings());
    expect_near(figures.spur_dbc, want, 0.3, "spur of a known modulation");
    auto clean = measure(make_table(base_run(small_errors())), settings());
    expect(clean.spur_dbc < -90, "no spur without modulation");
}

void test_bad_input()
{
    expect_throw([] { read_table("/nonexistent/loop.txt"); }, "cannot read", "a missing file fails");
    expect_throw([] { parse_table(""); }, "no header line", "an empty file fails");
    expect_throw([] { parse_table("time ref\n0 0\n1e-12 0.1\n2e-12 x\n"); }, "is not a number", "a garbled number fails");
    expect_throw([] { parse_table("time ref\n0 0\n1e-12 0.1 0.2\n2e-12 0.3\n"); }, "values for 2 columns",
                 "a row with too many values fails");
    expect_throw([] { parse_table("time ref\n0 0\n1e-12 nan\n2e-12 0.3\n"); }, "is not a number", "a NaN fails");
    expect_throw([] { parse_table("time ref\n0 0\n2e-12 0.1\n1e-12 0.3\n"); }, "time runs backwards", "time running backwards fails");

    Table table = make_table(base_run(small_errors()));
    Settings wrong = settings();
    wrong.fb = "fbx";
    expect_throw([&] { measure(table, wrong); }, "no column named 'fbx'", "a missing column fails");
    Settings no_vdd = settings();
    no_vdd.vdd = 0;
    expect_throw([&] { measure(table, no_vdd); }, "supply voltage must be given", "a missing supply voltage fails");
    Settings long_window = settings();
    long_window.window = 60;
    expect_throw([&] { measure(table, long_window); }, "fewer than 61", "too few REF cycles fails");

    Settings beyond = settings();
    beyond.until = table.columns[0].back() + 1e-9;
    expect_throw([&] { measure(table, beyond); }, "short of", "a run that stopped early fails");
    Settings reached = settings();
    reached.until = table.columns[0].back();
    expect_near(measure(table, reached).lock_ratio, 16.0, 1e-4, "a run that reached its end is measured");

    Table flat = table;
    std::fill(flat.columns[2].begin(), flat.columns[2].end(), 0.0);
    expect_throw([&] { measure(flat, settings()); }, "FB has no rising edge", "FB without edges fails");

    Table reversed = table;
    for (auto& i : reversed.columns[4])
        i = -i;
    expect_throw([&] { measure(reversed, settings()); }, "delivers no power", "a supply current of the wrong sign fails");
}

std::vector<double> alternating(double size)
{
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(k % 2 ? -size : size);
    return errors;
}

// 60 ppm, the acquisition gear's proportional step, the right way for each error
std::vector<double> right_responses(const std::vector<double>& errors)
{
    std::vector<double> responses;
    for (double e : errors)
        responses.push_back(e > 0 ? -60.0 : 60.0);
    return responses;
}

CheckSettings check_settings()
{
    CheckSettings s;
    s.ratio = 16;
    return s;
}

void test_mean_period()
{
    std::vector<double> edges;
    for (int j = 0; j < 20; ++j)
        edges.push_back(1e-9 + j * 250e-12 + (j % 2 ? 1e-15 : -1e-15));
    expect_near(mean_period(edges, 0.9e-9, 16), 250e-12, 0.01e-15, "mean period of a known clock");
    expect_near(mean_period(edges, 1.1e-9, 5), 250e-12 - 0.4e-15, 0.01e-15, "mean period from the first edge after the start");
    expect_throw([&] { mean_period(edges, 1e-9, 19); }, "fewer than 19 output periods",
                 "a mean period over too few edges fails");
}

// A check run: REF starts at 5 ns, so the ring runs idle for more than an FB cycle before the first
// comparison
Run check_run(const std::vector<double>& errors, const std::vector<double>& responses)
{
    auto run = base_run(errors, 16.0, 0.0, 5e-9);
    apply_responses(run, responses);
    return run;
}

void test_check()
{
    constexpr int decisions = cycles;
    auto errors = alternating(3e-12);
    auto run = check_run(errors, right_responses(errors));
    auto good = check(make_table(run), settings(), check_settings());
    expect(good.count_errors == 0, "check: 16 output cycles between FB edges");
    expect(good.sign_errors == 0, "check: right responses give no sign error");
    expect(good.judged >= decisions - 2, "check: every cycle with a whole FB cycle after it is judged");
    // Each FB cycle read holds 15 output periods of its decision and 1 of the next (the next lands
    // 0.3 ns before the FB edge and acts from the following output edge), the opposite one here,
    // against a whole idle cycle, so 60 ppm reads as 60 x 14 / 16 = 52.5 ppm.
    expect_near(good.smallest_change_ppm, 52.5, 1, "check: the period change is read to 1 ppm");

    // one sign held throughout, as when the run starts far from zero, early and late
    for (double size : {5e-12, -5e-12}) {
        std::vector<double> held(cycles, size);
        auto steady = check_run(held, right_responses(held));
        auto result = check(make_table(steady), settings(), check_settings());
        expect(result.sign_errors == 0 && result.judged >= decisions - 2,
               size > 0 ? "check: a late run with right responses passes" : "check: an early run with right responses passes");
        auto wrong = right_responses(held);
        for (auto& r : wrong)
            r = -r;
        auto reversed = check_run(held, wrong);
        auto turned = check(make_table(reversed), settings(), check_settings());
        expect(turned.judged >= decisions - 2 && turned.sign_errors == turned.judged,
               size > 0 ? "check: a reversed bank fails every late decision" : "check: a reversed bank fails every early decision");
    }

    // LATE stuck at 1 speeds the DCO up whatever the error
    std::vector<double> early(cycles, -5e-12);
    auto stuck = check_run(early, std::vector<double>(cycles, -60.0));
    auto stuck_result = check(make_table(stuck), settings(), check_settings());
    expect(stuck_result.judged >= decisions - 2 && stuck_result.sign_errors == stuck_result.judged,
           "check: LATE stuck at 1 fails in an early run");

    auto none = check_run(errors, std::vector<double>(cycles, 0.0));
    auto none_result = check(make_table(none), settings(), check_settings());
    expect(none_result.judged >= decisions - 2 && none_result.sign_errors == none_result.judged,
           "check: no response at all fails every decision");

    auto responses = right_responses(errors);
    responses[20] = -responses[20];
    auto one = check_run(errors, responses);
    expect(check(make_table(one), settings(), check_settings()).sign_errors == 1, "check: one wrong response");

    CheckSettings fifteen = check_settings();
    fifteen.ratio = 15;
    expect(check(make_table(run), settings(), fifteen).count_errors == cycles - 1,
           "check: a wrong count is caught on every cycle");

    auto unanswered = right_responses(errors);
    unanswered[0] = 0;
    auto first = check_run(errors, unanswered);
    CheckSettings skip_first = check_settings();
    skip_first.skip = 1;
    expect(check(make_table(first), settings(), check_settings()).sign_errors == 1,
           "check: a first comparison left unanswered counts");
    auto skipped = check(make_table(first), settings(), skip_first);
    expect(skipped.sign_errors == 0 && skipped.judged == good.judged - 1, "check: skipped comparisons are not judged");

    // the idle period is read over the FB cycle before the first comparison, so a start-up drift
    // before that cycle does not move the judgement: the cycle before it runs 400 ppm slow
    auto drifting = check_run(errors, right_responses(errors));
    double idle_start = drifting.fb_rises[0] - tref;
    for (auto& t : drifting.out_rises)
        if (t < idle_start)
            t -= std::min(idle_start - t, tref) * 400e-6;
    auto drift_result = check(make_table(drifting), settings(), check_settings());
    expect(drift_result.count_errors == 0 && drift_result.sign_errors == 0 && drift_result.judged == good.judged,
           "check: a drift before the idle cycle does not move the judgement");

    auto no_idle = base_run(errors);
    apply_responses(no_idle, right_responses(errors));
    expect_throw([&] { check(make_table(no_idle), settings(), check_settings()); }, "no idle FB cycle",
                 "check: a run without an idle FB cycle before the first comparison fails");

    auto small = check_run(alternating(0.5e-12), right_responses(alternating(0.5e-12)));
    expect(check(make_table(small), settings(), check_settings()).judged == 0,
           "check: errors under 1 ps are not judged");

    CheckSettings no_ratio = check_settings();
    no_ratio.ratio = 0;
    expect_throw([&] { check(make_table(run), settings(), no_ratio); }, "division ratio must be given",
                 "check: a missing ratio fails");
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/loopmeas";
    std::string missing = binary + " /nonexistent/loop.txt --vdd 0.7 2>/dev/null";
    expect(std::system(missing.c_str()) != 0, "the command fails on a missing file");
    std::string no_vdd = binary + " tests/cases/loopmeas_short.txt 2>&1 | grep -q 'supply voltage must be given'";
    expect(std::system(no_vdd.c_str()) == 0, "the command fails without --vdd, for that reason");
}

}  // namespace

int main(int argc, char** argv)
{
    test_known_answer();
    test_sign();
    test_rising_edges_only();
    test_worst_in_both_orders();
    test_ratio();
    test_power_window();
    test_spur();
    test_bad_input();
    test_mean_period();
    test_check();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the loopmeas command is given");
    std::printf("loopmeas: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
