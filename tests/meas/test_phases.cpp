// Phases bench measurement against known phases and searches, and damaged tables and files that must fail
#include "expect.hpp"
#include "../../meas/phases.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double vdd = 0.7;
constexpr double ps = 1e-12;
constexpr double ramp = 10 * ps;

struct Crossings {
    std::vector<double> rises;
    std::vector<double> falls;
};

using Wave = std::array<Crossings, 4>;

// Each phase rises at its offset and falls after its duty, every period, from well before the span
// to well after it
Wave periodic(double period, const std::array<double, 4>& rise, const std::array<double, 4>& duty)
{
    Wave wave;
    for (int k = 0; k < 4; ++k)
        for (int m = -2; m < 16; ++m) {
            wave[k].rises.push_back((rise[k] + m * period) * ps);
            wave[k].falls.push_back((rise[k] + (duty[k] + m) * period) * ps);
        }
    return wave;
}

// Linear edges of 10 ps, centred on the crossings, sampled every step from `from` to `to`
struct Sampled {
    std::string text;
    RunSpan span;
};

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, " %.10e", value);
    return text;
}

Sampled sample(const Wave& wave, double from_ps, double to_ps, double step_ps = 0.5)
{
    Sampled sampled;
    sampled.text = "time v(ph0) v(ph90) v(ph180) v(ph270)\n";
    int rows = static_cast<int>(std::lround((to_ps - from_ps) / step_ps));
    for (int i = 0; i <= rows; ++i) {
        double t = (from_ps + i * step_ps) * ps;
        sampled.text += number(t);
        for (const auto& phase : wave) {
            double level = 0;
            for (double r : phase.rises)
                level += std::clamp((t - r) / ramp + 0.5, 0.0, 1.0);
            for (double f : phase.falls)
                level -= std::clamp((t - f) / ramp + 0.5, 0.0, 1.0);
            sampled.text += number(vdd * level);
        }
        sampled.text += "\n";
    }
    sampled.span.from = from_ps * ps;
    sampled.span.to = parse_number(number((from_ps + rows * step_ps) * ps).substr(1), "stop");
    sampled.span.max_step = step_ps * ps;
    return sampled;
}

PhaseFigures figures_of(const Sampled& sampled)
{
    return measure_phases(parse_table(sampled.text), vdd, sampled.span);
}

// The bench's span: a period after 0.25 ns of settling, for 3.3 periods
Sampled bench_span(const Wave& wave, double period_ps)
{
    return sample(wave, 250 + period_ps, 250 + 4.3 * period_ps);
}

// Case a: PH90 2 ps late, PH270 3 ps early with 47 % duty. Case b: exact rising edges, PH0 at 53 %.
Wave case_a()
{
    return periodic(250, {5, 69.5, 130, 189.5}, {0.5, 0.5, 0.5, 0.47});
}

Wave case_b()
{
    return periodic(250, {5, 67.5, 130, 192.5}, {0.53, 0.5, 0.5, 0.5});
}

void expect_spacings(const PhaseFigures& figures, const std::array<double, 4>& rise, const std::array<double, 4>& fall,
                     const std::string& what)
{
    for (int k = 0; k < 4; ++k) {
        expect_near(figures.spacing_rise[k] / ps, rise[k], 1e-3, what + ": rising spacing error " + std::to_string(k));
        expect_near(figures.spacing_fall[k] / ps, fall[k], 1e-3, what + ": falling spacing error " + std::to_string(k));
    }
}

void test_known()
{
    auto a = figures_of(bench_span(case_a(), 250));
    expect_near(a.period / ps, 250, 1e-3, "case a: period");
    expect_near(a.drift_pct, 0, 1e-4, "case a: no drift");
    expect_spacings(a, {2, -2, -3, 3}, {2, -2, -10.5, 10.5}, "case a");
    expect_near(a.quadrature / ps, 10.5, 1e-3, "case a: quadrature from the falling edges");
    expect_near(a.duty[3], 0.47, 1e-6, "case a: PH270 duty");
    expect_near(a.duty[0], 0.5, 1e-6, "case a: PH0 duty");
    expect_near(a.duty_min, 0.47, 1e-6, "case a: lowest duty on the last phase");
    expect_near(a.duty_max, 0.5, 1e-6, "case a: highest duty");

    auto b = figures_of(bench_span(case_b(), 250));
    expect_spacings(b, {0, 0, 0, 0}, {-7.5, 0, 0, 7.5}, "case b");
    expect_near(b.quadrature / ps, 7.5, 1e-3, "case b: quadrature");
    expect_near(b.duty_min, 0.5, 1e-6, "case b: lowest duty");
    expect_near(b.duty_max, 0.53, 1e-6, "case b: highest duty on the first phase");

    // a longer span and another period give the same errors
    auto long_a = figures_of(sample(periodic(300, {10, 89, 161, 235}, {0.5, 0.5, 0.5, 0.5}), 600, 2400));
    expect_near(long_a.period / ps, 300, 1e-3, "300 ps: period");
    expect_spacings(long_a, {4, -3, -1, 0}, {4, -3, -1, 0}, "300 ps");

    auto text = format_figures(a);
    expect(text.find("period_ps = 250.0000\n") == 0, "figures: the period leads, in ps to 4 places");
    expect(text.find("spacing_fall3_ps = 10.5000\nduty3_pct = 47.0000\n") != std::string::npos,
           "figures: PH270's falling spacing and duty");
    expect(text.find("quadrature_error_ps = 10.5000\n") != std::string::npos, "figures: quadrature line");
}

// The worst spacing error and the duty extremes, with unequal values at either end of the phases
void test_worst_orders()
{
    auto early = figures_of(bench_span(periodic(300, {10, 89, 161, 235}, {0.5, 0.5, 0.5, 0.5}), 300));
    expect_near(early.quadrature / ps, 4, 1e-3, "worst: a late PH90, first phase, positive");
    auto late = figures_of(bench_span(periodic(300, {10, 86, 162, 240}, {0.5, 0.5, 0.5, 0.5}), 300));
    expect_spacings(late, {1, 1, 3, -5}, {1, 1, 3, -5}, "worst at the end");
    expect_near(late.quadrature / ps, 5, 1e-3, "worst: an early PH270, last phase, negative");

    auto rising = figures_of(bench_span(periodic(250, {5, 67.5, 130, 192.5}, {0.48, 0.49, 0.51, 0.52}), 250));
    expect_spacings(rising, {0, 0, 0, 0}, {2.5, 5, 2.5, -10}, "duty rising");
    expect_near(rising.duty_min, 0.48, 1e-6, "duty: lowest on PH0");
    expect_near(rising.duty_max, 0.52, 1e-6, "duty: highest on PH270");
    expect_near(rising.quadrature / ps, 10, 1e-3, "duty rising: worst from the falling edges");
    auto falling = figures_of(bench_span(periodic(250, {5, 67.5, 130, 192.5}, {0.52, 0.51, 0.49, 0.48}), 250));
    expect_near(falling.duty_min, 0.48, 1e-6, "duty: lowest on PH270");
    expect_near(falling.duty_max, 0.52, 1e-6, "duty: highest on PH0");
    expect_near(falling.duty[1], 0.51, 1e-6, "duty: PH90 on its own");
}

// Cycles that lengthen or shorten by 1 ps each: PH0's first and last cycles in the span give the drift
void test_drift()
{
    for (double change : {1.0, -1.0}) {
        Wave wave;
        double start = 1000 - (250 - 2 * change) - (250 - change);
        for (int m = -2; m < 8; ++m) {
            double length = 250 + m * change;
            for (int k = 0; k < 4; ++k) {
                wave[k].rises.push_back((start + 62.5 * k) * ps);
                wave[k].falls.push_back((start + 62.5 * k + 125) * ps);
            }
            start += length;
        }
        // PH0 rises at 1000 ps and three cycles on, and no phase has a fourth in the span
        double last = 1000 + 3 * 250 + 3 * change;
        auto figures = figures_of(sample(wave, 990, last + 207.5));
        double period = 250 + change;
        expect_near(figures.period / ps, period, 1e-3, "drift: mean period");
        expect_near(figures.drift_pct, 100 * 2 * change / period, 1e-4,
                    change > 0 ? "drift: lengthening cycles give a positive drift" : "drift: shortening cycles a negative one");
    }
}

// damage

std::string write_file(const std::string& folder, const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// The wave with one high pulse of a phase flattened, which takes away a rising and a falling edge
Wave without_pulse(Wave wave, int phase, double near_ps)
{
    auto& rises = wave[phase].rises;
    auto& falls = wave[phase].falls;
    size_t i = 0;
    while (i < rises.size() && rises[i] < near_ps * ps)
        ++i;
    double rise = rises.at(i);
    rises.erase(rises.begin() + i);
    falls.erase(std::find_if(falls.begin(), falls.end(), [&](double f) { return f > rise; }));
    return wave;
}

void expect_refused(const Sampled& sampled, const std::string& message, const std::string& what)
{
    expect_throw([&] { figures_of(sampled); }, message, what);
}

void test_damaged_waves()
{
    // case a over 0.5 to 1.325 ns: the sound span first, so that a test that cannot fail shows
    auto sound = bench_span(case_a(), 250);
    expect_near(figures_of(sound).quadrature / ps, 10.5, 1e-3, "damage: the sound span gives 10.5 ps");

    // a longer span, where one pulse fewer still leaves three edges of each kind
    auto long_span = [](const Wave& wave) { return sample(wave, 500, 2000); };
    expect_near(figures_of(long_span(case_a())).quadrature / ps, 10.5, 1e-3, "damage: the sound long span gives 10.5 ps");
    expect_refused(long_span(without_pulse(case_a(), 1, 1000)), "v(ph90) rising: an edge is missing between",
                   "damage: a PH90 pulse removed mid-span fails");
    expect_refused(long_span(without_pulse(case_a(), 0, 1000)), "v(ph0) rising: an edge is missing between",
                   "damage: a PH0 pulse removed mid-span fails");
    expect_refused(bench_span(without_pulse(case_a(), 1, 750), 250), "v(ph90) falling: 2 edges, fewer than 3",
                   "damage: a PH90 pulse removed mid-span of the bench's length fails");
    for (int k = 0; k < 4; ++k) {
        expect_refused(bench_span(without_pulse(case_a(), k, 500), 250), "",
                       "damage: phase " + std::to_string(k) + "'s first pulse in the span removed fails");
        expect_refused(bench_span(without_pulse(case_a(), k, 1060), 250), "",
                       "damage: phase " + std::to_string(k) + "'s last pulse in the span removed fails");
    }

    // The span's first edge of all (PH0 rising, 45 ps in) and its last (PH0 rising, 50 ps before the
    // end). An edge within an eighth of a period of either end can go unseen, and then the span
    // merely reads as a little shorter.
    auto first = sample(case_a(), 460, 1710);
    expect_near(figures_of(first).quadrature / ps, 10.5, 1e-3, "damage: the sound span from 460 ps gives 10.5 ps");
    expect_refused(sample(without_pulse(case_a(), 0, 500), 460, 1710), "of the window's start",
                   "damage: the first edge of the span removed fails");
    auto last = sample(case_a(), 480, 1305);
    expect_near(figures_of(last).quadrature / ps, 10.5, 1e-3, "damage: the sound span to 1305 ps gives 10.5 ps");
    expect_refused(sample(without_pulse(case_a(), 0, 1250), 480, 1305), "of the window's end",
                   "damage: the last rising edge of the span removed fails");

    // an extra pulse and a silent phase
    auto glitch = case_a();
    glitch[2].rises.push_back(1050 * ps);
    glitch[2].falls.push_back(1065 * ps);
    std::sort(glitch[2].rises.begin(), glitch[2].rises.end());
    std::sort(glitch[2].falls.begin(), glitch[2].falls.end());
    expect_refused(bench_span(glitch, 250), "an edge is missing or extra", "damage: a glitch on PH180 fails");
    auto silent = case_a();
    silent[2] = Crossings{};
    expect_refused(bench_span(silent, 250), "v(ph180) rising: 0 edges", "damage: a silent PH180 fails");

    // the rows against the run's span
    auto late_start = sound;
    late_start.span.from -= 5 * ps;
    expect_refused(late_start, "not within a step after the start", "damage: rows missing at the start fail");
    auto early_stop = sound;
    early_stop.span.to += 0.5 * ps;
    expect_refused(early_stop, "not at the stop time", "damage: the last row missing fails");
    auto gap = sound;
    size_t row = gap.text.find("\n", gap.text.size() / 2) + 1;
    gap.text.erase(row, gap.text.find("\n", row) + 1 - row);
    expect_refused(gap, "a row is missing between", "damage: a row missing mid-table fails");
    auto coarse = sound;
    coarse.span.max_step = 0.25 * ps;
    expect_refused(coarse, "a row is missing", "damage: rows further apart than the maximum step fail");
}

void test_damaged_files(const std::string& folder)
{
    auto sound = bench_span(case_a(), 250);
    const std::string& text = sound.text;
    auto read = [&](const std::string& name, const std::string& body) {
        return measure_phases(read_table(write_file(folder, name, body)), vdd, sound.span);
    };
    expect_near(read("phases_sound.txt", text).quadrature / ps, 10.5, 1e-3, "file: the sound table gives 10.5 ps");

    size_t last_line = text.rfind("\n", text.size() - 2) + 1;
    std::string without_last = text.substr(0, last_line);
    expect_throw([&] { read("phases_no_last.txt", without_last); }, "not at the stop time",
                 "file: the last row missing fails");
    expect_throw([&] { read("phases_cut_end.txt", text.substr(0, text.size() - 4) + "\n"); }, "phases_cut_end.txt: row",
                 "file: a row cut inside its last number fails");
    expect_throw([&] { read("phases_cut_digits.txt", text.substr(0, text.size() - 8) + "\n"); }, "is not written as",
                 "file: a row cut to a shorter number fails");
    expect_throw([&] { read("phases_no_newline.txt", text.substr(0, text.size() - 1)); }, "has no line end",
                 "file: a table without its last newline fails");
    expect_throw([&] { read("phases_cut_short.txt", text.substr(0, text.size() - 4)); }, "has no line end",
                 "file: a table cut inside its last number without its newline fails");
    expect_throw([&] { read("phases_empty.txt", ""); }, "is empty", "file: an empty table fails");

    std::string word = text;
    size_t at = word.find(" 7.0000000000e-01");
    word.replace(at + 1, 16, "x");
    expect_throw([&] { read("phases_word.txt", word); }, "is not a number", "file: a word in place of a number fails");

    std::string short_row = text;
    size_t middle = short_row.find("\n", short_row.size() / 2) + 1;
    size_t field = short_row.find(" ", short_row.find(" ", middle + 1) + 1);
    short_row.erase(field, short_row.find(" ", field + 1) - field);
    expect_throw([&] { read("phases_short_row.txt", short_row); }, "values for 5 columns",
                 "file: a row a field short fails");

    std::string header = "time v(ph0) v(ph90) v(ph180)\n";
    std::string three;
    for (size_t i = text.find("\n") + 1; i < text.size();) {
        size_t end = text.find("\n", i);
        std::string line = text.substr(i, end - i);
        three += line.substr(0, line.rfind(" ")) + "\n";
        i = end + 1;
    }
    expect_throw([&] { read("phases_three.txt", header + three); }, "not time and the four phases",
                 "file: a table of three phases fails");
}

// run windows, band search and netlist ports

void test_window()
{
    auto span = run_window(0.25e-9, 300e-12, 3);
    expect_near(span.from, 5.5e-10, 1e-22, "window: a period after the settling time");
    expect_near(span.to, 1.54e-9, 1e-22, "window: 3.3 periods on");
    auto seeded = run_window(0.25e-9, 3.47417e-10, 3);
    expect_near(seeded.from, 5.9742e-10, 1e-22, "window: the start is rounded to 5 digits");
    expect_near(seeded.to, 1.7439e-9, 1e-22, "window: the stop from the rounded start");
    expect_throw([] { run_window(0.25e-9, 0, 3); }, "positive period", "window: no period fails");
    expect_near(parse_spice_number("3p", "step"), 3e-12, 1e-27, "spice number: p");
    expect_near(parse_spice_number("0.25e-9", "settle"), 0.25e-9, 1e-24, "spice number: plain");
    expect_throw([] { parse_spice_number("3x", "step"); }, "not a number", "spice number: an unknown suffix fails");
}

// Bands 0 to 63 with periods of 150 ps + 10 ps a code, and the nominal runs that the search asks for
std::vector<BandStep> search(double target_ghz, std::map<int, double>& nominal, double (*period)(int))
{
    std::vector<BandStep> steps;
    for (int guard = 0; guard < 20; ++guard) {
        steps.push_back(next_band(target_ghz, 63, nominal));
        if (!steps.back().run)
            break;
        nominal[steps.back().band] = period(steps.back().band);
    }
    return steps;
}

double linear(int band)
{
    return 150 + 10 * band;
}

double bowed(int band)
{
    return 150 + 4 * band + 0.1 * band * band;
}

int nearest_by_frequency(double target_ghz, double (*period)(int))
{
    int best = 0;
    for (int band = 1; band <= 63; ++band)
        if (std::fabs(1000 / period(band) - target_ghz) < std::fabs(1000 / period(best) - target_ghz))
            best = band;
    return best;
}

void test_band()
{
    std::map<int, double> nominal;
    auto steps = search(3.0, nominal, linear);
    std::vector<int> runs;
    for (const auto& step : steps)
        if (step.run)
            runs.push_back(step.band);
    expect(runs == std::vector<int>({0, 63, 18, 40, 19}), "band: runs 0, 63, 18, then bisection to 40, then 19");
    expect_near(steps[0].period, 300e-12, 1e-24, "band: band 0's window takes 300 ps");
    expect_near(steps[1].period, 600e-12, 1e-24, "band: the top band's window takes four times band 0's period");
    expect_near(steps[2].period, 396e-12, 1e-24, "band: a search run's window is 1.2 times the interpolated period");
    expect(!steps.back().run && steps.back().band == 18, "band: 3.0 GHz chooses band 18, nearer in frequency below");
    expect_near(steps.back().period, 3.465e-10, 1e-24, "band: the seeded runs' window is 5 % over the nominal period");

    // the second target reuses the first one's runs
    auto second = search(1000 / 229.6, nominal, linear);
    expect(second.size() == 3 && second[0].band == 8 && second[1].band == 7 && second.back().band == 8,
           "band: 4.355 GHz runs bands 8 and 7 only, and chooses 8, nearer in frequency above");
    expect(second.back().band == nearest_by_frequency(1000 / 229.6, linear), "band: 229.6 ps is nearest band 8");

    for (double target : {3.0, 3.5, 4.5, 5.0}) {
        std::map<int, double> fresh;
        auto found = search(target, fresh, bowed);
        expect(found.back().band == nearest_by_frequency(target, bowed),
               "band: a bowed curve gives the nearest band at " + std::to_string(target) + " GHz");
    }
    std::map<int, double> ends;
    expect(search(7.0, ends, linear).back().band == 0, "band: above band 0's frequency takes band 0");
    expect(search(1.0, ends, linear).back().band == 63, "band: below the top band's frequency takes the top");
    expect_throw([] { next_band(3.0, 63, {{0, -150.0}}); }, "out of range", "band: a negative period fails");
    expect_throw([] { next_band(3.0, 63, {{64, 150.0}}); }, "out of range", "band: a band over the top fails");
}

void test_band_bits()
{
    expect(band_bits(read_text("circuits/dco.sp"), "dco.sp") == 6, "ports: the dco has 6 band bits");
    std::string four = ".subckt other BAND7\n.ends\n.subckt dco VDD VSS BAND0 BAND1\n+ BAND2 FINE0 BAND3\n\nX BAND4\n";
    expect(band_bits(four, "four") == 4, "ports: continuation lines count, the body does not");
    expect_throw([] { band_bits(".subckt ring A B\n", "ring"); }, "ring has no .subckt dco", "ports: no dco fails");
    expect_throw([] { band_bits(".subckt dco VDD FINE0\n", "bare"); }, "no BAND ports", "ports: no band port fails");
    expect_throw([] { band_bits(".subckt dco BAND0 BAND2\n", "gap"); }, "in order", "ports: a missing bit fails");
    expect_throw([] { band_bits(".subckt dco BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6\n", "seven"); }, "over the 6",
                 "ports: more bits than the deck wires fail");
}

// figures files and the summary over seeds

PhaseFigures seed_figures(double quadrature, double duty_min, double duty_max, double drift, double spacing)
{
    PhaseFigures figures;
    figures.period = 250 * ps;
    figures.drift_pct = drift;
    figures.quadrature = quadrature * ps;
    figures.duty_min = duty_min / 100;
    figures.duty_max = duty_max / 100;
    for (int k = 0; k < 4; ++k) {
        figures.spacing_rise[k] = (k % 2 ? -spacing : spacing) * ps;
        figures.spacing_fall[k] = (k % 2 ? spacing : -spacing) * ps;
        figures.duty[k] = 0.5;
    }
    return figures;
}

FigureFile figure_file(const std::string& folder, const std::string& name, const PhaseFigures& figures)
{
    return read_figures(write_file(folder, name, format_figures(figures)));
}

void test_figures(const std::string& folder)
{
    auto real = read_figures("tests/cases/phases_nominal_tt.txt");
    expect_near(real.value("period_ps"), 330.8791, 1e-9, "figures: the recorded nominal run's period");
    expect(real.text("quadrature_error_ps") == "0.3401", "figures: a figure's text is kept");

    std::string text = format_figures(seed_figures(2.5, 47.5, 50.5, 0.1, 1));
    auto path = write_file(folder, "phases_figures.txt", text);
    expect_near(read_figures(path).value("duty_min_pct"), 47.5, 1e-9, "figures: a sound file reads");

    auto refused = [&](const std::string& name, const std::string& body, const std::string& message,
                       const std::string& what) {
        expect_throw([&] { read_figures(write_file(folder, name, body)); }, message, what);
    };
    size_t second = text.find("\n") + 1;
    refused("phases_figures_row.txt", text.substr(0, second) + text.substr(text.find("\n", second) + 1),
            "16 found where 17", "figures: a line missing fails");
    std::string swapped = text;
    swapped.replace(swapped.find("duty_min_pct"), 12, "duty_max_pct");
    refused("phases_figures_swapped.txt", swapped, "where 'duty_min_pct =' belongs", "figures: a line out of place fails");
    refused("phases_figures_last.txt", text.substr(0, text.rfind("\n", text.size() - 2) + 1),
            "16 found where 17", "figures: the last line missing fails");
    refused("phases_figures_cut.txt", text.substr(0, text.size() - 3), "has no line end",
            "figures: a file cut inside its last number fails");
    refused("phases_figures_field.txt", text.substr(0, text.size() - 8) + "\n", "has 2 fields for 3",
            "figures: a line without its number fails");
    std::string word = text;
    word.replace(word.find("47.5000"), 7, "low");
    refused("phases_figures_word.txt", word, "'low' is not a number", "figures: a word in place of a number fails");
    refused("phases_figures_empty.txt", "", "is empty", "figures: an empty file fails");
}

void test_summarize(const std::string& folder)
{
    auto worse = figure_file(folder, "phases_worse.txt", seed_figures(2.5, 47.5, 50.5, 0.1, 1));
    auto better = figure_file(folder, "phases_better.txt", seed_figures(1.5, 48, 51, -0.2, 0.5));
    // eight spacing errors of 1 ps and eight of 0.5 ps, each half of either sign
    double sigma = std::sqrt((8 * 1.0 + 8 * 0.25) / 16);
    for (const auto& runs : {std::vector<FigureFile>{worse, better}, std::vector<FigureFile>{better, worse}}) {
        std::string order = runs[0].path == worse.path ? "worse first" : "better first";
        auto summary = summarize(runs);
        expect_near(summary.quadrature, 2.5, 1e-9, "summary, " + order + ": largest quadrature");
        expect_near(summary.duty_min, 47.5, 1e-9, "summary, " + order + ": lowest duty");
        expect_near(summary.duty_max, 51, 1e-9, "summary, " + order + ": highest duty");
        expect_near(summary.drift_pct, 0.2, 1e-9, "summary, " + order + ": largest drift of either sign");
        expect_near(summary.spacing_sigma, sigma, 1e-9, "summary, " + order + ": spread of the spacing errors");
    }
}

// A run folder for the bench summary: three seeds at each frequency, nominal runs at bands 20 and 9
std::string summary_folder(const std::string& folder, const std::string& name)
{
    std::string root = folder + "/" + name;
    std::system(("rm -rf '" + root + "' && mkdir -p '" + root + "'").c_str());
    auto put = [&](const std::string& run, const PhaseFigures& figures) {
        std::system(("mkdir -p '" + root + "/" + run + "'").c_str());
        write_file(root, run + "/figures.txt", format_figures(figures));
    };
    auto nominal = seed_figures(0.3, 49.9, 50.1, 0, 0.2);
    nominal.period = 333.3333 * ps;
    put("nominal_20", nominal);
    nominal.period = 222.2222 * ps;
    nominal.quadrature = 0.25 * ps;
    put("nominal_9", nominal);
    for (int seed = 1; seed <= 3; ++seed) {
        put("mismatch_0_" + std::to_string(seed), seed_figures(3 + seed, 48 - 0.1 * seed, 50.2, 0.1, 1 + seed));
        put("mismatch_1_" + std::to_string(seed), seed_figures(2 - 0.5 * seed, 47 + seed, 50.3 + 0.1 * seed, -0.3, seed));
    }
    put("mismatch_1_1_repeat", seed_figures(1.5, 48, 50.4, -0.3, 1));

    // kept seed 7: the lowest duty at 3 GHz, and nothing else worst
    put("mismatch_0_7", seed_figures(3.5, 46.9, 50.1, 0.1, 2));
    put("mismatch_1_7", seed_figures(1, 48.5, 50.2, -0.3, 1.5));
    return root;
}

const std::vector<int> no_kept;
const std::vector<int> kept_seven = {7};

std::string line_of(const std::string& text, const std::string& name)
{
    size_t at = text.find("\n" + name + " = ");
    if (at == std::string::npos)
        return "absent";
    at += name.size() + 4;
    return text.substr(at, text.find("\n", at) - at);
}

void test_seeds(const std::string& folder)
{
    auto text = "# comment\n25   lowest duty at ss\n\n7 second lowest\n";
    expect(kept_seeds(text, "seeds") == std::vector<int>({25, 7}), "seeds: kept in the file's order");
    expect(kept_seeds("# none\n", "seeds").empty(), "seeds: a file of comments keeps none");
    expect(run_seeds(3, {25, 7}) == std::vector<int>({1, 2, 3, 25, 7}), "seeds: numbered seeds, then the kept ones");
    expect(run_seeds(30, {25, 31}) == std::vector<int>({1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18,
                                                        19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31}),
           "seeds: a kept seed among the numbered ones runs once");
    expect_throw([] { kept_seeds("25\n", "seeds"); }, "seeds line 1: seed 25 has no reason", "seeds: a bare seed fails");
    expect_throw([] { kept_seeds("25 low\n# again\n25 low again\n", "seeds"); }, "seeds line 3: seed 25 is kept twice",
                 "seeds: a seed kept twice fails");
    expect_throw([] { kept_seeds("0 zero\n", "seeds"); }, "'0' is not a seed", "seeds: seed 0 fails");
    expect_throw([] { kept_seeds("2.5 half\n", "seeds"); }, "seeds line 1: '2.5' is not a whole number", "seeds: a fraction fails");
    expect_throw([] { kept_seeds("-3 negative\n", "seeds"); }, "'-3' is not a seed", "seeds: a negative seed fails");
    expect_throw([] { run_seeds(0, {25}); }, "at least one seed", "seeds: no numbered seed fails");

    auto file = read_text("benches/phases_seeds.txt");
    expect(!kept_seeds(file, "benches/phases_seeds.txt").empty(), "seeds: the bench's file keeps a seed");
    expect_throw([&] { read_text(write_file(folder, "phases_seeds_cut.txt", "25 low")); }, "has no line end",
                 "seeds: a cut seeds file fails");
}

void test_bench_summary(const std::string& folder)
{
    auto root = summary_folder(folder, "phases_summary");
    auto text = "\n" + bench_summary(root, 3, no_kept, {20, 9});
    expect(line_of(text, "low_band") == "20" && line_of(text, "high_band") == "9", "bench summary: bands");
    expect(line_of(text, "low_f_ghz") == "3.0000" && line_of(text, "high_f_ghz") == "4.5000",
           "bench summary: frequencies from the nominal periods");
    expect(line_of(text, "low_quadrature_error_ps") == "6.0000", "bench summary: low band's worst quadrature, last seed");
    expect(line_of(text, "high_quadrature_error_ps") == "1.5000", "bench summary: high band's worst quadrature, first seed");
    expect(line_of(text, "low_duty_min_pct") == "47.7000" && line_of(text, "high_duty_min_pct") == "48.0000",
           "bench summary: lowest duty at each frequency");
    expect(line_of(text, "high_duty_max_pct") == "50.6000", "bench summary: highest duty");
    // spacing errors of 2, 3 and 4 ps, eight of each
    expect(line_of(text, "low_spacing_sigma_ps") == "3.1091", "bench summary: spread of the spacing errors");
    expect(line_of(text, "low_nominal_quadrature_error_ps") == "0.3000" &&
               line_of(text, "high_nominal_quadrature_error_ps") == "0.2500",
           "bench summary: nominal quadrature");
    expect(line_of(text, "quadrature_error_ps") == "6.0000" && line_of(text, "duty_min_pct") == "47.7000" &&
               line_of(text, "duty_max_pct") == "50.6000",
           "bench summary: worst over both frequencies");
    expect(line_of(text, "seeds") == "3" && line_of(text, "numbered_seeds") == "3" && line_of(text, "kept_seed") == "absent",
           "bench summary: seeds 1 to 3 and none kept");
    expect(line_of(text, "quadrature_seed") == "3" && line_of(text, "duty_min_seed") == "3" &&
               line_of(text, "duty_max_seed") == "3",
           "bench summary: the seed of each worst figure");

    // the kept seed joins both frequencies, and the worst over seeds
    auto with_kept = "\n" + bench_summary(root, 3, kept_seven, {20, 9});
    expect(line_of(with_kept, "low_duty_min_pct") == "46.9000" && line_of(with_kept, "duty_min_pct") == "46.9000",
           "bench summary: the kept seed's lowest duty");
    expect(line_of(with_kept, "high_duty_min_pct") == "48.0000" && line_of(with_kept, "quadrature_error_ps") == "6.0000" &&
               line_of(with_kept, "duty_max_pct") == "50.6000",
           "bench summary: the kept seed worsens nothing else");
    expect(line_of(with_kept, "duty_min_seed") == "7" && line_of(with_kept, "quadrature_seed") == "3",
           "bench summary: the kept seed named as the lowest duty's");
    expect(line_of(with_kept, "seeds") == "4" && line_of(with_kept, "numbered_seeds") == "3" &&
               line_of(with_kept, "kept_seed") == "7",
           "bench summary: the seeds that ran");
    expect(line_of("\n" + bench_summary(root, 2, {3}, {20, 9}), "seeds") == "3",
           "bench summary: seed 3 kept beside seeds 1 and 2");

    auto damaged = [&](const std::string& name, const std::string& run, const std::string& body, const std::string& message,
                       const std::string& what) {
        auto broken = summary_folder(folder, name);
        if (body == "remove")
            std::system(("rm -rf '" + broken + "/" + run + "'").c_str());
        else
            write_file(broken, run + "/figures.txt", body);
        expect_throw([&] { bench_summary(broken, 3, kept_seven, {20, 9}); }, message, what);
    };
    damaged("phases_no_seed", "mismatch_0_2", "remove", "mismatch_0_2/figures.txt", "bench summary: a missing seed fails");
    damaged("phases_no_kept", "mismatch_1_7", "remove", "mismatch_1_7/figures.txt", "bench summary: a missing kept seed fails");
    damaged("phases_no_repeat", "mismatch_1_1_repeat", "remove", "cannot read", "bench summary: a missing repeat fails");
    damaged("phases_no_nominal", "nominal_9", "remove", "nominal_9", "bench summary: a missing nominal run fails");
    damaged("phases_cut_seed", "mismatch_1_3", format_figures(seed_figures(1, 48, 50, 0, 1)).substr(0, 100),
            "has no line end", "bench summary: a cut seed file fails");
    damaged("phases_moved_repeat", "mismatch_1_1_repeat", format_figures(seed_figures(1.5, 48, 50.4, -0.3, 1.1)),
            "seed 1 gave", "bench summary: a repeat that differs fails");
    damaged("phases_same_seeds", "mismatch_1_2", format_figures(seed_figures(1.5, 48, 50.4, -0.3, 1)),
            "seeds 1 and 2 draw the same", "bench summary: seeds that draw alike fail");
    damaged("phases_drift", "mismatch_0_3", format_figures(seed_figures(1, 48, 50, -0.5001, 1)),
            "still moves by 0.5001 %", "bench summary: a drift over 0.5 % fails");
    auto settled = summary_folder(folder, "phases_drift_edge");
    write_file(settled, "mismatch_0_3/figures.txt", format_figures(seed_figures(1, 48, 50, 0.5, 1)));
    expect(line_of("\n" + bench_summary(settled, 3, no_kept, {20, 9}), "seeds") == "3", "bench summary: a drift of 0.5 % passes");
    expect_throw([&] { bench_summary(root, 4, no_kept, {20, 9}); }, "mismatch_0_4", "bench summary: a seed short of the count fails");
    expect_throw([&] { bench_summary(root, 3, {8}, {20, 9}); }, "mismatch_0_8", "bench summary: a kept seed without its runs fails");
}

void test_cpu()
{
    expect_near(cpu_minutes("0m0.010s 0m0.002s\n12m30.600s 0m29.400s\n", "times"), 13.0, 1e-9, "cpu: children's times");
    expect_near(cpu_minutes("0m0.010s 0m0.002s\n0m6.000s 1m0.000s\n", "times"), 1.1, 1e-9,
                "cpu: user and system both count");
    expect_throw([] { cpu_minutes("0m0.010s 0m0.002s\n", "times"); }, "1 found where 2", "cpu: one line fails");
    expect_throw([] { cpu_minutes("0m0.010s 0m0.002s\n12m30.6 0m29.4s\n", "times"); }, "'12m30.6' is not a time",
                 "cpu: a time without its unit fails");
    expect_throw([] { cpu_minutes("0m0.010s 0m0.002s\n12m30.6s\n", "times"); }, "has 1 fields",
                 "cpu: a line without system time fails");
}

// the program

void test_command(const std::string& folder)
{
    std::string binary = folder + "/phasesmeas";
    auto run = [&](const std::string& arguments) { return command_output(binary + " " + arguments + " 2>/dev/null"); };

    // every damage of the table through the program, each beside its sound span's figure
    auto measure = [&](const std::string& name, const std::string& text, const Sampled& sampled) {
        char span[128];
        std::snprintf(span, sizeof span, " --vdd 0.7 --from %.10e --to %.10e --max-step 0.5p", sampled.span.from,
                      sampled.span.to);
        return run("measure " + write_file(folder, name, text) + span);
    };
    auto quadrature = [&](const Sampled& sampled) {
        return line_of("\n" + measure("phases_command.txt", sampled.text, sampled), "quadrature_error_ps");
    };
    auto sound = bench_span(case_a(), 250);
    const std::string& text = sound.text;
    auto figures = measure("phases_command.txt", text, sound);
    expect(line_of("\n" + figures, "quadrature_error_ps") == "10.5000" && line_of("\n" + figures, "duty_min_pct") == "47.0000" &&
               line_of("\n" + figures, "period_ps") == "250.0000",
           "command: measure gives case a's figures");

    std::string word = text;
    word.replace(word.find(" 7.0000000000e-01") + 1, 16, "x");
    expect(measure("phases_command_word.txt", word, sound) == "failed", "command: a word in place of a number fails");
    expect(measure("phases_command_newline.txt", text.substr(0, text.size() - 1), sound) == "failed",
           "command: a table without its last newline fails");
    expect(measure("phases_command_cut.txt", text.substr(0, text.size() - 4) + "\n", sound) == "failed",
           "command: a row cut inside its last number fails");
    expect(measure("phases_command_empty.txt", "", sound) == "failed", "command: an empty table fails");
    expect(measure("phases_command_last.txt", text.substr(0, text.rfind("\n", text.size() - 2) + 1), sound) == "failed",
           "command: the last row missing fails");
    std::string gap = text;
    size_t row = gap.find("\n", gap.size() / 2) + 1;
    gap.erase(row, gap.find("\n", row) + 1 - row);
    expect(measure("phases_command_row.txt", gap, sound) == "failed", "command: a row missing fails");

    auto long_span = sample(case_a(), 500, 2000);
    auto mid = sample(without_pulse(case_a(), 1, 1000), 500, 2000);
    expect(quadrature(long_span) == "10.5000" && measure("phases_command_mid.txt", mid.text, mid) == "failed",
           "command: an edge removed mid-span fails");
    auto start = sample(without_pulse(case_a(), 0, 500), 460, 1710);
    expect(quadrature(sample(case_a(), 460, 1710)) == "10.5000" &&
               measure("phases_command_start.txt", start.text, start) == "failed",
           "command: an edge removed at the span's start fails");
    auto end = sample(without_pulse(case_a(), 0, 1250), 480, 1305);
    expect(quadrature(sample(case_a(), 480, 1305)) == "10.5000" && measure("phases_command_end.txt", end.text, end) == "failed",
           "command: an edge removed at the span's end fails");

    std::string table = write_file(folder, "phases_command.txt", text);
    expect(run("measure " + table + " --vdd 0.7") == "failed", "command: measure without its span fails");
    expect(run("measure /nonexistent/phases.txt --vdd 0.7 --from 0.5n --to 1.325n --max-step 0.5p") == "failed",
           "command: a missing table fails");

    expect(run("window 0.25e-9 300e-12 3") == "5.5000e-10 1.5400e-09\n", "command: window");
    expect(run("window 0.25e-9 300e-12 three") == "failed", "command: a window of 'three' cycles fails");

    std::string nominal = write_file(folder, "phases_band_0.txt", format_figures(seed_figures(0.3, 49, 51, 0, 0.2)));
    expect(run("band 3.0 63") == "run 0 3.0000e-10\n", "command: the search starts at band 0");
    expect(run("band 3.0 63 0 " + nominal) == "run 63 1.0000e-09\n", "command: then the top band, its guess capped at 1 ns");
    expect(run("band 5.0 63 0 " + nominal + " 63 " + nominal) == "band 0 2.625e-10\n",
           "command: above band 0's frequency takes band 0 and its seeded period");
    expect(run("band 3.0 63 0 " + nominal + " 0 " + nominal) == "failed", "command: a band given twice fails");
    expect(run("band 3.0 63 0") == "failed", "command: a band without its figures fails");
    std::string cut = write_file(folder, "phases_band_cut.txt", format_figures(seed_figures(0.3, 49, 51, 0, 0.2)).substr(0, 40));
    expect(run("band 3.0 63 0 " + cut) == "failed", "command: a cut figures file fails");

    expect(run("band-bits circuits/dco.sp") == "6\n", "command: band-bits");
    expect(run("band-bits " + write_file(folder, "phases_ring.sp", ".subckt ring A\n")) == "failed",
           "command: a netlist without the dco fails");

    auto root = summary_folder(folder, "phases_command_summary");
    std::string none = write_file(folder, "phases_kept_none.txt", "# no seed kept\n");
    std::string seven = write_file(folder, "phases_kept_seven.txt", "7 lowest duty\n");
    auto summary = run("summary " + root + " --seeds 3 --kept " + none + " --bands 20 9");
    expect(line_of("\n" + summary, "quadrature_error_ps") == "6.0000", "command: summary");
    auto kept = run("summary " + root + " --seeds 3 --kept " + seven + " --bands 20 9");
    expect(line_of("\n" + kept, "duty_min_pct") == "46.9000" && line_of("\n" + kept, "kept_seed") == "7",
           "command: summary with a kept seed");
    expect(run("summary " + root + " --seeds 4 --kept " + none + " --bands 20 9") == "failed", "command: a missing seed fails");
    expect(run("summary " + root + " --seeds 3 --bands 20 9") == "failed", "command: a summary without its seeds file fails");
    expect(run("seeds 3 " + seven) == "1 2 3 7\n", "command: seeds");
    expect(run("seeds 3 " + write_file(folder, "phases_kept_bare.txt", "7\n")) == "failed",
           "command: a kept seed without its reason fails");
    expect(run("seeds 3 /nonexistent/seeds.txt") == "failed", "command: a missing seeds file fails");

    expect(run("cpu " + write_file(folder, "phases_times.txt", "0m0.010s 0m0.002s\n12m30.600s 0m29.400s\n")) ==
               "cpu_minutes = 13.0\n",
           "command: cpu");
    expect(run("cpu " + write_file(folder, "phases_times_cut.txt", "0m0.010s 0m0.002s\n12m30.600s 0m29.4")) == "failed",
           "command: a cut times file fails");
    expect(run("frobnicate") == "failed", "command: an unknown verb fails");
}

}  // namespace

int main(int argc, char** argv)
{
    test_known();
    test_worst_orders();
    test_drift();
    test_damaged_waves();
    test_window();
    test_band();
    test_band_bits();
    test_cpu();
    if (argc > 1) {
        test_damaged_files(argv[1]);
        test_figures(argv[1]);
        test_summarize(argv[1]);
        test_seeds(argv[1]);
        test_bench_summary(argv[1]);
        test_command(argv[1]);
    } else {
        expect(false, "the build folder is given");
    }
    return report("phasesmeas");
}
