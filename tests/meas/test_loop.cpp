// Unit tests of the loop-run measurements on signals with known answers
#include "expect.hpp"
#include "../../meas/loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double vdd = 0.7;
constexpr double tref = 4e-9;
constexpr double ramp = 20e-12;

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

Table make_table(const Run& run, double step = 1e-12)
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
    s.cycles = cycles;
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

void test_settling()
{
    // 20 ps late, closing by 2 ps a cycle, then within 1 ps
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(k < 10 ? (20 - 2 * k) * 1e-12 : 0.5e-12 * (k % 2 ? 1 : -1));
    auto figures = measure(make_table(base_run(errors)), settings());
    expect(settling_cycle(figures.cycles, 5e-12) == 8, "settles within 5 ps from cycle 8");
    expect(settling_cycle(figures.cycles, 10e-12) == 6, "settles within 10 ps from cycle 6");

    // a late excursion moves the settling cycle past it, of either sign
    auto late = errors;
    late[30] = -6e-12;
    expect(settling_cycle(measure(make_table(base_run(late)), settings()).cycles, 5e-12) == 31,
           "an early excursion after settling counts");
    late[30] = 6e-12;
    expect(settling_cycle(measure(make_table(base_run(late)), settings()).cycles, 5e-12) == 31,
           "a late excursion after settling counts");
    auto last = errors;
    last[cycles - 1] = 7e-12;
    expect(settling_cycle(measure(make_table(base_run(last)), settings()).cycles, 5e-12) == -1,
           "a last cycle outside the bound is not settled");
}

void test_bad_input()
{
    expect_throw([] { read_table("/nonexistent/loop.txt"); }, "cannot read", "a missing file fails");
    expect_throw([] { parse_table(""); }, "no header line", "an empty file fails");
    const std::string head = " time ref\n 0.0000e+00  0.0000e+00\n 1.0000e-12  1.0000e-01\n";
    expect(parse_table(head + " 2.0000e-12  2.0000e-01\n").columns[1].size() == 3, "a whole wrdata table is read");
    expect_throw([&] { parse_table(head + " 2.0000e-12  x\n"); }, "is not a number", "a garbled number fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  2.0000e-01  3.0000e-01\n"); }, "values for 2 columns",
                 "a row with too many values fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  nan\n"); }, "is not a number", "a NaN fails");
    expect_throw([&] { parse_table(head + " 0.5000e-12  2.0000e-01\n"); }, "time runs backwards",
                 "time running backwards fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  2.0000e-01"); }, "last row is cut",
                 "a last row without its line end fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  2.00\n"); }, "is not written as",
                 "a row cut inside its last field fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  2.0000e-0\n"); }, "is not written as",
                 "a row cut inside an exponent fails");
    expect_throw([&] { parse_table(head + " 2.0000e-12  2.000e-01\n"); }, "is not written as",
                 "a value with a digit less fails");

    Table table = make_table(base_run(small_errors()));
    Settings wrong = settings();
    wrong.fb = "fbx";
    expect_throw([&] { measure(table, wrong); }, "no column named 'fbx'", "a missing column fails");
    Settings no_vdd = settings();
    no_vdd.vdd = 0;
    expect_throw([&] { measure(table, no_vdd); }, "supply voltage must be given", "a missing supply voltage fails");
    Settings long_window = settings();
    long_window.window = 60;
    expect_throw([&] { measure(table, long_window); }, "exceed the window of 60", "too few REF cycles fails");
    Settings no_cycles = settings();
    no_cycles.cycles = 0;
    expect_throw([&] { measure(table, no_cycles); }, "must be given", "a run without its stated cycles fails");

    Settings beyond = settings();
    beyond.until = table.columns[0].back() + 1e-9;
    expect_throw([&] { measure(table, beyond); }, "short of", "a run that stopped early fails");
    Settings reached = settings();
    reached.until = table.columns[0].back();
    expect_near(measure(table, reached).lock_ratio, 16.0, 1e-4, "a run that reached its end is measured");

    Table flat = table;
    std::fill(flat.columns[2].begin(), flat.columns[2].end(), 0.0);
    expect_throw([&] { measure(flat, settings()); }, "FB has no rising edge", "FB without edges fails");

    // one FB edge missing: no figure from the neighbouring cycle's edge
    auto errors = small_errors();
    auto gap = base_run(errors);
    gap.fb_rises.erase(gap.fb_rises.begin() + 20);
    expect_throw([&] { measure(make_table(gap), settings()); }, "0 FB edges within half a reference period",
                 "a missing FB edge fails");
    auto extra = base_run(errors);
    extra.fb_rises.insert(extra.fb_rises.begin() + 21, extra.fb_rises[20] + 1.5e-9);
    expect_throw([&] { measure(make_table(extra), settings()); }, "2 FB edges within half a reference period",
                 "an extra FB edge fails");

    // one REF edge missing: no ratio over a window one cycle longer
    auto no_ref = base_run(errors);
    no_ref.ref_rises.erase(no_ref.ref_rises.begin() + 30);
    no_ref.fb_rises.erase(no_ref.fb_rises.begin() + 30);
    expect_throw([&] { measure(make_table(no_ref), settings()); }, "39 found where 40", "a missing REF edge fails");
    auto moved_ref = base_run(errors);
    moved_ref.ref_rises[30] += tref / 10;
    moved_ref.fb_rises[30] += tref / 10;
    expect_throw([&] { measure(make_table(moved_ref), settings()); }, "an edge is missing or extra",
                 "a REF edge 400 ps late fails");

    Table reversed = table;
    for (auto& i : reversed.columns[4])
        i = -i;
    expect_throw([&] { measure(reversed, settings()); }, "delivers no power", "a supply current of the wrong sign fails");
}

// Edges removed at the lock window's ends and in it. The window runs from REF edge 7 to 39; the output
// edges lie a quarter period after each REF edge, so the window's first output edge is 62.5 ps in.
void test_missing_edges()
{
    auto errors = small_errors();
    auto sound = measure(make_table(base_run(errors)), settings());
    expect_near(sound.lock_ratio, 16.0, 1e-4, "edges: the sound run's ratio is 16");
    expect_near(sound.lock_error_ps, 2.984, 0.001, "edges: the sound run's lock error is 3 sin(0.7 k) ps at its peak");

    double start = 1e-9 + 7 * tref, stop = 1e-9 + 39 * tref, period = tref / 16;
    auto without_out = [&](double t) {
        auto run = base_run(errors);
        auto& out = run.out_rises;
        out.erase(std::min_element(out.begin(), out.end(),
                                   [t](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); }));
        return make_table(run);
    };
    for (auto [t, what] : std::vector<std::pair<double, std::string>>{
             {start + 100 * period + period / 4, "mid-window"},
             {start + period / 4, "first in the window"},
             {start - 3 * period / 4, "just before the window"},
             {stop - 3 * period / 4, "last in the window"},
             {stop + period / 4, "just after the window"}})
        expect_throw([&] { measure(without_out(t), settings()); }, "out: ", "an output edge removed " + what + " fails");

    auto no_first_ref = base_run(errors);
    no_first_ref.ref_rises.erase(no_first_ref.ref_rises.begin());
    no_first_ref.fb_rises.erase(no_first_ref.fb_rises.begin());
    expect_throw([&] { measure(make_table(no_first_ref), settings()); }, "REF rising edges in the run: 39 found where 40",
                 "the first REF edge removed fails");
    auto no_last_ref = base_run(errors);
    no_last_ref.ref_rises.pop_back();
    no_last_ref.fb_rises.pop_back();
    expect_throw([&] { measure(make_table(no_last_ref), settings()); }, "39 found where 40",
                 "the last REF edge removed fails");
    auto no_last_fb = base_run(errors);
    no_last_fb.fb_rises.pop_back();
    expect_throw([&] { measure(make_table(no_last_fb), settings()); }, "0 FB edges within half a reference period",
                 "the last FB edge removed fails");
    auto no_first_fb = base_run(errors);
    no_first_fb.fb_rises.erase(no_first_fb.fb_rises.begin());
    expect_throw([&] { measure(make_table(no_first_fb), settings()); }, "0 FB edges within half a reference period",
                 "the first FB edge removed fails");
}

std::string wrdata_text(const Table& table)
{
    std::string text;
    for (const auto& name : table.names)
        text += " " + name + "              ";
    text += "\n";
    char value[32];
    for (size_t i = 0; i < table.columns[0].size(); ++i) {
        for (const auto& column : table.columns) {
            std::snprintf(value, sizeof value, " %.10e ", column[i]);
            text += value;
        }
        text += "\n";
    }
    return text;
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/loopmeas";
    std::string missing = binary + " /nonexistent/loop.txt --vdd 0.7 2>/dev/null";
    expect(std::system(missing.c_str()) != 0, "the command fails on a missing file");
    std::string no_vdd = binary + " tests/cases/loopmeas_short.txt --cycles 2 2>&1 | grep -q -- '--vdd must be given'";
    expect(std::system(no_vdd.c_str()) == 0, "the command fails without --vdd, for that reason");

    // a whole synthetic run at a 5 ps step, and damaged copies of it
    Table table = make_table(base_run(small_errors()), 5e-12);
    std::string sound = wrdata_text(table);
    std::string path = folder + "/loop_run.txt";
    char until[32];
    std::snprintf(until, sizeof until, "%.10e", table.columns[0].back());
    auto run = [&](const std::string& text, const std::string& options) {
        std::ofstream(path) << text;
        return command_output(binary + " " + path + " --vdd 0.7 " + options + " 2>/dev/null");
    };
    std::string options = std::string("--cycles 40 --until ") + until;
    std::string figures = run(sound, options);
    for (const char* line : {"lock_ratio = 16.000000\n", "power_mw = 0.7000\n", "settle_cycles_5ps = 0\n"})
        expect(figures.find(line) != std::string::npos, std::string("command: the sound run gives ") + line);
    expect(run(sound, std::string("--until ") + until) == "failed", "command: a run without its cycles fails");
    expect(run(sound, std::string("--cycles 41 --until ") + until) == "failed", "command: a run short of its cycles fails");

    size_t last = sound.rfind('\n', sound.size() - 2) + 1;
    size_t middle = sound.find('\n', sound.size() / 2) + 1;
    size_t middle_end = sound.find('\n', middle);
    std::string cut_middle = sound.substr(0, middle_end - 4) + sound.substr(middle_end);
    std::string word = sound.substr(0, middle_end - 17) + "x.0000000000e+00" + sound.substr(middle_end - 1);
    for (const auto& [damaged, what] : std::vector<std::pair<std::string, std::string>>{
             {sound.substr(0, last), "the last row missing"},
             {sound.substr(0, sound.size() - 5) + "\n", "the last row cut inside its last number"},
             {cut_middle, "a row cut inside its last number"},
             {word, "a word in place of a number"},
             {"", "an empty file"},
             {sound.substr(0, sound.size() - 1), "a file without its last line end"},
         })
        expect(run(damaged, options) == "failed", "command: " + what + " fails");
    std::remove(path.c_str());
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
    test_settling();
    test_missing_edges();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the loopmeas command is given");
    return report("loopmeas");
}
