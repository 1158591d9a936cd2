// Tests of the divider bench's decks, counts, DIV_TC margins and figures
#include "expect.hpp"
#include "../../meas/divider.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double vdd = 0.7;
constexpr double ramp = 10e-12;

// Synthetic waves. Every pulse is given by its crossings of half supply and ramps over 10 ps
// around them, so that a linear crossing read from samples 2 or 4 ps apart is exact.
struct Pulse {
    double rise;
    double fall;
};

struct Wave {
    std::vector<Pulse> clock, fb, ckd4, tc;
    std::vector<Pulse> reset_low;  // DIV_RST is high outside these
    double t_stop = 0.0;
    double step = 0.0;
};

std::vector<Pulse> pulses(const std::vector<double>& rises, double width)
{
    std::vector<Pulse> list;
    for (double rise : rises)
        list.push_back({rise, rise + width});
    return list;
}

double level(const std::vector<Pulse>& list, double t)
{
    double value = 0.0;
    for (const auto& pulse : list) {
        if (t < pulse.rise - ramp || t > pulse.fall + ramp)
            continue;
        double up = std::clamp((t - pulse.rise) / ramp + 0.5, 0.0, 1.0);
        double down = std::clamp((t - pulse.fall) / ramp + 0.5, 0.0, 1.0);
        value += vdd * (up - down);
    }
    return value;
}

Table make_table(const Wave& wave)
{
    Table table;
    table.names = {"time", "v(ckdco)", "v(fb)", "v(ckd4)", "v(div_tc)", "v(div_rst)"};
    table.columns.resize(6);
    for (long i = 0;; ++i) {
        double t = std::min(i * wave.step, wave.t_stop);
        table.columns[0].push_back(t);
        table.columns[1].push_back(level(wave.clock, t));
        table.columns[2].push_back(level(wave.fb, t));
        table.columns[3].push_back(level(wave.ckd4, t));
        table.columns[4].push_back(level(wave.tc, t));
        table.columns[5].push_back(vdd - level(wave.reset_low, t));
        if (t >= wave.t_stop)
            break;
    }
    return table;
}

// The table as wrdata writes it with wr_vecnames and ten digits
std::string table_text(const Table& table)
{
    std::string text;
    for (const auto& name : table.names)
        text += name + " ";
    text += "\n";
    char buffer[32];
    for (size_t row = 0; row < table.columns[0].size(); ++row) {
        for (const auto& column : table.columns) {
            std::snprintf(buffer, sizeof buffer, " %.10e ", column[row]);
            text += buffer;
        }
        text += "\n";
    }
    return text;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
}

std::vector<std::string> lines(const std::string& text)
{
    std::vector<std::string> list;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        list.push_back(line);
    return list;
}

std::string joined(const std::vector<std::string>& list)
{
    std::string text;
    for (const auto& line : list)
        text += line + "\n";
    return text;
}

// known answer

// A 100 ps clock, DIV_RST low from 0.25 to 5.9 ns, FB 30 ps after the 9th CKDCO edge from the
// release and every 13th after it, CKD4 rising from 0.72 ns every 400 ps
struct Known {
    Wave wave;
    std::vector<double> clock, fb, ckd4;
};

double ckd4_at(int index, double start = 0.72e-9)
{
    return start + index * 0.4e-9;
}

// A DIV_TC pulse that rises setup before CKD4 rising edge index + 1 and falls hold after edge index + 2
Pulse tc_pulse(int index, double setup, double hold, double start = 0.72e-9)
{
    return {ckd4_at(index + 1, start) - setup, ckd4_at(index + 2, start) + hold};
}

Known known_wave(double ckd4_start = 0.72e-9)
{
    Known known;
    for (int k = 0; k < 60; ++k)
        known.clock.push_back(0.01e-9 + k * 0.1e-9);
    for (int j = 0; j < 4; ++j)
        known.fb.push_back(0.25e-9 + 0.06e-9 + 8 * 0.1e-9 + 0.03e-9 + j * 1.3e-9);
    for (int j = 0; ckd4_at(j, ckd4_start) < 5.9e-9; ++j)
        known.ckd4.push_back(ckd4_at(j, ckd4_start));
    known.wave.tc = {tc_pulse(1, 130e-12, 170e-12, ckd4_start)};
    known.wave.reset_low = {{0.25e-9, 5.9e-9}};
    known.wave.t_stop = 6e-9;
    known.wave.step = 2e-12;
    return known;
}

Table known_table(const Known& known)
{
    Wave wave = known.wave;
    wave.clock = pulses(known.clock, 50e-12);
    wave.fb = pulses(known.fb, 0.4e-9);
    wave.ckd4 = pulses(known.ckd4, 0.2e-9);
    return make_table(wave);
}

DividerRun known_run(int first, int ratio, int edges)
{
    DividerRun run;
    run.start = "running";
    DividerSegment segment;
    segment.ratio = ratio;
    segment.first = first;
    segment.edges = edges;
    segment.release = 0.25e-9;
    segment.finish = 5.9e-9;
    run.segments = {segment};
    run.clock = {{0.25e-9, 100e-12}};
    run.t_stop = 6e-9;
    run.max_step = 2e-12;
    return run;
}

void test_known()
{
    auto known = known_wave();
    auto table = known_table(known);

    auto counts = count_divider(table, known_run(9, 13, 4), vdd);
    expect(counts.errors == 0 && counts.first_error == 0, "known: every FB edge at its count");
    expect(counts.edges == 4, "known: four FB edges");
    expect_near(counts.setup_ps, 130.0, 0.01, "known: DIV_TC setup 130 ps");
    expect_near(counts.hold_ps, 170.0, 0.01, "known: DIV_TC hold 170 ps");
    expect(counts.notes.size() == 1 && counts.notes[0] == "segment 1 expects 9 then every 13, FB edges at 9 22 35 48",
           "known: the segment's FB edges by CKDCO index");

    counts = count_divider(table, known_run(9, 26, 4), vdd);
    expect(counts.errors == 3 && counts.first_error == 2, "known: a doubled ratio gives three errors from edge 2");
    counts = count_divider(table, known_run(10, 13, 4), vdd);
    expect(counts.errors == 1 && counts.first_error == 1, "known: a first count one late is one error at edge 1");
    counts = count_divider(table, known_run(8, 13, 4), vdd);
    expect(counts.errors == 1 && counts.first_error == 1, "known: a first count one early is one error at edge 1");
    counts = count_divider(table, known_run(9, 13, 5), vdd);
    expect(counts.errors == 1 && counts.first_error == 5, "known: a fifth FB edge that never comes is an error");
}

// The worst margin over two DIV_TC pulses, each worse in one margin, in both orders
void test_margins_both_orders()
{
    auto known = known_wave();
    Pulse a = tc_pulse(1, 130e-12, 170e-12);
    Pulse b = tc_pulse(1, 150e-12, 120e-12);
    Pulse a_late = tc_pulse(8, 130e-12, 170e-12);
    Pulse b_late = tc_pulse(8, 150e-12, 120e-12);

    known.wave.tc = {a, b_late};
    auto counts = count_divider(known_table(known), known_run(9, 13, 4), vdd);
    expect_near(counts.setup_ps, 130.0, 0.01, "margins: the smaller setup of the first pulse");
    expect_near(counts.hold_ps, 120.0, 0.01, "margins: the smaller hold of the second pulse");

    known.wave.tc = {b, a_late};
    counts = count_divider(known_table(known), known_run(9, 13, 4), vdd);
    expect_near(counts.setup_ps, 130.0, 0.01, "margins: the smaller setup of the second pulse");
    expect_near(counts.hold_ps, 120.0, 0.01, "margins: the smaller hold of the first pulse");

    known.wave.tc = {};
    expect_throw([&] { count_divider(known_table(known), known_run(9, 13, 4), vdd); }, "no DIV_TC transition",
                 "margins: no DIV_TC transition fails");
}

// FB edges gone or early are counts, since that is what the divider is measured for
void test_fb_edges()
{
    auto known = known_wave();
    known.fb.erase(known.fb.begin() + 2);
    auto counts = count_divider(known_table(known), known_run(9, 13, 4), vdd);
    expect(counts.errors == 2 && counts.first_error == 3 && counts.edges == 3,
           "fb: a third FB edge missing gives a wrong third edge and a missing fourth");

    known = known_wave();
    known.fb.insert(known.fb.begin(), 0.15e-9);
    counts = count_divider(known_table(known), known_run(9, 13, 4), vdd);
    expect(counts.errors == 1 && counts.first_error == 0 && counts.edges == 4,
           "fb: an FB edge while held in reset is an error of no edge index");
}

// A missing clock, CKD4 or DIV_RST edge is refused, never counted
void test_missing_edges()
{
    auto run = known_run(9, 13, 4);
    auto sound = known_wave();
    expect(count_divider(known_table(sound), run, vdd).errors == 0, "missing edges: the sound wave counts right");

    auto without_clock = [&](double time) {
        auto known = known_wave();
        known.clock.erase(std::find_if(known.clock.begin(), known.clock.end(),
                                       [&](double t) { return std::fabs(t - time) < 1e-12; }));
        return known_table(known);
    };
    expect_throw([&] { count_divider(without_clock(3.01e-9), run, vdd); }, "CKDCO: an edge is missing",
                 "missing edges: a CKDCO edge mid-window");
    expect_throw([&] { count_divider(without_clock(0.31e-9), run, vdd); }, "CKDCO: no edge within 1.5 periods of the window's start",
                 "missing edges: the first CKDCO edge after the release");
    expect_throw([&] { count_divider(without_clock(5.91e-9), run, vdd); }, "CKDCO: no edge within 1.5 periods of the window's end",
                 "missing edges: the last CKDCO edge of the run");

    auto without_ckd4 = [&](int index) {
        auto known = known_wave();
        known.ckd4.erase(known.ckd4.begin() + index);
        return known_table(known);
    };
    expect_throw([&] { count_divider(without_ckd4(6), run, vdd); }, "CKD4 of segment 1: an edge is missing",
                 "missing edges: a CKD4 edge mid-window");
    expect_throw([&] { count_divider(without_ckd4(0), run, vdd); }, "CKD4 of segment 1: no edge within 1.5 periods of the window's start",
                 "missing edges: the first CKD4 edge after the release");
    expect_throw([&] { count_divider(without_ckd4(12), run, vdd); }, "CKD4 of segment 1: no edge within 1.5 periods of the window's end",
                 "missing edges: the last CKD4 edge before the reset");

    // The prescaler's first CKD4 edge comes 3 to 6 clock periods after the release, depending on
    // the mode. Both ends are read, and either one missing is refused.
    auto margin_of = [&](double start, bool remove_first) {
        auto known = known_wave(start);
        if (remove_first)
            known.ckd4.erase(known.ckd4.begin());
        try {
            return count_divider(known_table(known), run, vdd).setup_ps;
        } catch (const MeasureError&) {
            return -1.0;
        }
    };
    expect_near(margin_of(0.86e-9, false), 130.0, 0.01, "missing edges: a first CKD4 edge 6.1 periods after the release is read");
    expect(margin_of(0.86e-9, true) < 0, "missing edges: that first CKD4 edge missing fails");
    expect_near(margin_of(0.56e-9, false), 130.0, 0.01, "missing edges: a first CKD4 edge 3.1 periods after the release is read");
    expect(margin_of(0.56e-9, true) < 0, "missing edges: that first CKD4 edge missing fails");

    auto known = known_wave();
    known.wave.reset_low = {};
    expect_throw([&] { count_divider(known_table(known), run, vdd); }, "DIV_RST releases: 0 found where 1",
                 "missing edges: no release");
    known = known_wave();
    known.wave.reset_low = {{0.35e-9, 5.9e-9}};
    expect_throw([&] { count_divider(known_table(known), run, vdd); }, "where the schedule has",
                 "missing edges: a release 100 ps late");
    known = known_wave();
    known.wave.reset_low = {{0.25e-9, 2.0e-9}, {2.5e-9, 5.9e-9}};
    expect_throw([&] { count_divider(known_table(known), run, vdd); }, "DIV_RST releases: 2 found where 1",
                 "missing edges: a second release");
}

// A speed run's clock steps up in frequency; each span's window reaches to the end of the run
void test_clock_spans()
{
    auto build = [](double removed) {
        auto known = known_wave();
        known.clock.clear();
        for (double t = 0.01e-9; t < 3.0e-9; t += 0.1e-9)
            known.clock.push_back(t);
        for (double t = 3.01e-9; t < 6e-9; t += 0.08e-9)
            known.clock.push_back(t);
        if (removed > 0)
            known.clock.erase(std::find_if(known.clock.begin(), known.clock.end(),
                                           [&](double t) { return std::fabs(t - removed) < 1e-12; }));
        Wave wave = known.wave;
        wave.clock = pulses(known.clock, 35e-12);
        wave.fb = pulses(known.fb, 0.4e-9);
        wave.ckd4 = pulses(known.ckd4, 0.2e-9);
        return make_table(wave);
    };
    auto run = known_run(9, 13, 4);
    run.clock = {{0.25e-9, 100e-12}, {3.0e-9, 80e-12}};
    expect(count_divider(build(0), run, vdd).edges == 4, "spans: a clock that steps to 80 ps is read");
    expect_throw([&] { count_divider(build(3.01e-9 + 10 * 0.08e-9), run, vdd); }, "CKDCO: an edge is missing",
                 "spans: a missing edge of the faster span");
    expect_throw([&] { count_divider(build(2.91e-9), run, vdd); }, "CKDCO: an edge is missing",
                 "spans: a missing edge just before the step");
}

// Damaged tables: rows gone, cut or garbled
void test_damaged_tables(const std::string& folder)
{
    auto run = known_run(9, 13, 4);
    auto text = table_text(known_table(known_wave()));
    auto all = lines(text);
    auto read = [&](const std::string& body) {
        std::string path = folder + "/divider_damaged.txt";
        write_file(path, body);
        return count_divider(read_table(path), run, vdd);
    };
    expect_near(read(text).setup_ps, 130.0, 0.01, "tables: the sound table as text gives 130 ps");

    auto without = [&](size_t index) {
        auto list = all;
        list.erase(list.begin() + index);
        return joined(list);
    };
    expect_throw([&] { read(without(1500)); }, "rows are missing between", "tables: a row missing mid-run");
    expect_throw([&] { read(without(all.size() - 1)); }, "before the run's end", "tables: the last row missing");
    expect_throw([&] { read(without(1)); }, "the table starts at", "tables: the first row missing");

    auto cut = all;
    cut.back() = cut.back().substr(0, cut.back().size() - 8);
    expect_throw([&] { read(joined(cut)); }, "is not written as", "tables: the last row cut inside its last number");
    expect_throw([&] { read(text.substr(0, text.size() - 9)); }, "no line end", "tables: the file cut without its newline");
    expect_throw([&] { read(text.substr(0, text.size() - 1)); }, "no line end", "tables: the last newline missing");

    auto garbled = all;
    garbled[2000] = garbled[2000].substr(0, 20) + " garbled";
    expect_throw([&] { read(joined(garbled)); }, "row 2001", "tables: a garbled row");
    auto word = all;
    auto at = word[1000].rfind(' ', word[1000].size() - 2);
    word[1000] = word[1000].substr(0, at) + " high ";
    expect_throw([&] { read(joined(word)); }, "'high' is not a number", "tables: a word in place of the last number");
    auto short_row = all;
    short_row[1000] = short_row[1000].substr(0, at);
    expect_throw([&] { read(joined(short_row)); }, "5 values for 6 columns", "tables: a row a field short");
    auto long_row = all;
    long_row[1000] += " 1.0000000000e-01";
    expect_throw([&] { read(joined(long_row)); }, "7 values for 6 columns", "tables: a row a field long");
    expect_throw([&] { read(""); }, "is empty", "tables: an empty file");
}

// decks

std::string from_second_line(const std::string& text)
{
    auto end = text.find('\n');
    return end == std::string::npos ? "" : text.substr(end + 1);
}

std::string file_text(const std::string& path)
{
    try {
        return read_text(path);
    } catch (const MeasureError&) {
        return "(missing " + path + ")";
    }
}

DividerSettings bench_settings(double step_limit)
{
    DividerSettings settings;
    settings.step_limit = step_limit;
    settings.above = 1.05;
    settings.sweep_start = 6.2;
    settings.sweep_ratio = 1.05;
    settings.sweep_top = 8.0;
    return settings;
}

void test_decks()
{
    auto pins = mode_pins(12);
    expect(pins.m == 0 && pins.s0 == 0 && pins.s1 == 0, "pins: N = 12");
    pins = mode_pins(15);
    expect(pins.m == 0 && pins.s0 == 1 && pins.s1 == 1, "pins: N = 15");
    pins = mode_pins(17);
    expect(pins.m == 1 && pins.s0 == 1 && pins.s1 == 0, "pins: N = 17");
    expect_throw([] { mode_pins(19); }, "no ratio 19", "pins: N = 19 fails");
    expect_throw([] { mode_pins(11); }, "no ratio 11", "pins: N = 11 fails");

    auto frequencies = sweep_frequencies(bench_settings(4e-12));
    expect(frequencies.size() == 7 && frequencies.front() == "6.2000" && frequencies[3] == "7.1773" &&
               frequencies.back() == "8.3086",
           "sweep: 6.2 GHz up in 5 % steps to the first at or above 8 GHz");

    // the decks that the bench wrote before they moved here, byte for byte after the title
    auto run = plan_divider_run({"running", "12:15:2", "12:0:2"}, bench_settings(4e-12));
    expect(from_second_line(run.deck) == from_second_line(file_text("tests/cases/divider_deck_count_12.spice")),
           "deck: counts at N = 12 as recorded");
    expect(run.segments.size() == 2 && run.segments[0].first == 21 && run.segments[1].first == 6,
           "deck: N = 12 counts first to 21 with preset 15 and to 6 with preset 0");
    expect_near(run.t_stop, 2.015e-8, 1e-15, "deck: N = 12 runs to 20.15 ns");
    expect_near(run.segments[0].release, 1.565079e-9, 1e-15, "deck: the first release at 1.565 ns");
    run = plan_divider_run({"high", "18:6:2"}, bench_settings(4e-12));
    expect(from_second_line(run.deck) == from_second_line(file_text("tests/cases/divider_deck_wake_high.spice")),
           "deck: a start from a stopped ring as recorded");
    expect(run.segments[0].first == 12, "deck: N = 18 with preset 6 counts first to 12");
    expect_near(run.clock.front().from, run.segments[0].release + 0.15e-9, 1e-15,
                "deck: the clock of a stopped ring starts 150 ps after the release");
    run = plan_divider_run({"ramp", "12"}, bench_settings(3e-12));
    expect(from_second_line(run.deck) == from_second_line(file_text("tests/cases/divider_deck_sweep_12_ff.spice")),
           "deck: a speed run at a 3 ps step as recorded");
    expect(run.segments[0].edges == 8 && run.clock.size() == 7, "deck: a speed run waits for 8 FB edges over 7 spans");
    expect_near(run.max_step, 3e-12, 1e-18, "deck: the step limit holds");

    expect_throw([] { plan_divider_run({"running", "12:15"}, bench_settings(4e-12)); }, "not RATIO:PRESET:EDGES",
                 "deck: a segment a field short fails");
    expect_throw([] { plan_divider_run({"running", "12:16:2"}, bench_settings(4e-12)); }, "whole number from 0 to 15",
                 "deck: preset 16 fails");
    expect_throw([] { plan_divider_run({"running", "12:x:2"}, bench_settings(4e-12)); }, "not a number",
                 "deck: a word for a preset fails");
    expect_throw([] { plan_divider_run({"running"}, bench_settings(4e-12)); }, "at least one segment",
                 "deck: no segment fails");
    expect_throw([] { plan_divider_run({"ramp"}, bench_settings(4e-12)); }, "one ratio", "deck: a ramp without ratio fails");
    expect_throw([] { plan_divider_run({"ramp", "12"}, DividerSettings{4e-12}); }, "the sweep needs",
                 "deck: a ramp without its sweep fails");
    expect_throw([] { plan_divider_run({"sideways", "12:0:2"}, bench_settings(4e-12)); }, "unknown start",
                 "deck: an unknown start fails");
    expect_throw([] { plan_divider_run({"running", "12:0:2"}, bench_settings(0)); }, "step limit",
                 "deck: no step limit fails");
}

// logs

std::string log_text(double end, long rows, double seconds)
{
    char buffer[256];
    std::snprintf(buffer, sizeof buffer,
                  "Note: Starting source stepping\n\nNo. of Data Rows : %ld\nt_end = %.10e\n"
                  "Total analysis time (seconds) = %g\nngspice-45 done\n",
                  rows, end, seconds);
    return buffer;
}

void test_logs()
{
    auto run = known_run(9, 13, 4);
    expect(check_divider_log(log_text(6e-9, 3001, 20.5), run, "run.log") == 3001, "log: the stated rows of a whole run");
    expect_throw([&] { check_divider_log(log_text(5.5e-9, 3001, 20.5), run, "run.log"); }, "the run stopped at",
                 "log: a run that stops short of t_stop fails");
    expect_throw([&] { check_divider_log("No. of Data Rows : 3001\n", run, "run.log"); }, "0 lines of 't_end ='",
                 "log: no end time fails");
    expect_throw([&] { check_divider_log("t_end = 6e-9\n", run, "run.log"); }, "0 lines of 'No. of Data Rows :'",
                 "log: no row count fails");
    expect_throw([&] { check_divider_log(log_text(6e-9, 3001, 1) + "Error: timestep too small\n", run, "run.log"); },
                 "ngspice reported an error", "log: an error line fails");
    expect_throw([&] { check_divider_log(log_text(6e-9, 3001, 1) + log_text(6e-9, 3001, 1), run, "run.log"); },
                 "2 lines", "log: two runs in one log fail");

    expect_near(analysis_seconds(log_text(6e-9, 3001, 20.5), "run.log"), 20.5, 1e-12, "log: the analysis time");
    expect_throw([] { analysis_seconds("t_end = 6e-9\n", "run.log"); }, "0 lines of 'Total analysis time'",
                 "log: no analysis time fails");
}

// figures

DividerCounts counts_of(int errors, int first_error, double setup, double hold)
{
    DividerCounts counts;
    counts.errors = errors;
    counts.first_error = first_error;
    counts.edges = 4;
    counts.setup_ps = setup;
    counts.hold_ps = hold;
    counts.notes = {"segment 1 expects 21 then every 12, FB edges at 21 33"};
    return counts;
}

void test_figures()
{
    auto frequencies = sweep_frequencies(bench_settings(4e-12));
    std::vector<NamedCounts> counts = {{"count_12", counts_of(0, 0, 605.29, 662.75)},
                                       {"count_17", counts_of(0, 0, 418.69, 476.31)}};
    std::vector<NamedCounts> wakes = {{"wake_low", counts_of(0, 0, 604.61, 452.44)}};
    std::vector<NamedCounts> sweeps = {{"sweep_12", counts_of(0, 0, 210.95, 269.28)},
                                       {"sweep_13", counts_of(0, 0, 100.0, 100.0)}};

    auto figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect(figures.count_errors == 0 && figures.wake_count_errors == 0, "figures: no count errors");
    expect(figures.f_max_ghz == "8.3086", "figures: the top of the sweep when every ratio counts right");
    expect_near(figures.tc_setup_ps, 418.69, 1e-9, "figures: the least setup of the count runs, not of the sweeps");
    expect_near(figures.tc_hold_ps, 452.44, 1e-9, "figures: the least hold, from a wake run");

    std::reverse(counts.begin(), counts.end());
    std::swap(counts[0], wakes[0]);
    figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect_near(figures.tc_setup_ps, 418.69, 1e-9, "figures: the least setup in the other order");
    expect_near(figures.tc_hold_ps, 452.44, 1e-9, "figures: the least hold in the other order");

    wakes[0].counts.errors = 2;
    counts[1].counts.errors = 1;
    figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect(figures.count_errors == 3 && figures.wake_count_errors == 2,
           "figures: wake errors count in both figures, count errors in one");
    expect(!figures.notes.empty() && figures.notes[0].find("has") != std::string::npos, "figures: wrong counts are named");

    // FB edge j wrong puts f_max at frequency j - 2
    sweeps[0].counts.first_error = 5;
    sweeps[1].counts.first_error = 4;
    figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect(figures.f_max_ghz == "6.5100", "figures: f_max below the lower first error");
    std::swap(sweeps[0], sweeps[1]);
    figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect(figures.f_max_ghz == "6.5100", "figures: f_max below the lower first error in the other order");
    sweeps[0].counts.first_error = 8;
    sweeps[1].counts.first_error = 0;
    figures = divider_figures(counts, wakes, sweeps, frequencies);
    expect(figures.f_max_ghz == "7.9129", "figures: a wrong last FB edge takes off the top frequency");
    sweeps[1].counts.first_error = 2;
    expect_throw([&] { divider_figures(counts, wakes, sweeps, frequencies); }, "failed at its first frequency",
                 "figures: a sweep wrong at its first frequency fails");
    expect_throw([&] { divider_figures(counts, {}, sweeps, frequencies); }, "need count runs",
                 "figures: no wake runs fail");
}

void test_counts_files()
{
    std::string sound = "# segment 1 expects 21 then every 12, FB edges at 21 33\n"
                        "errors 0\nfirst_error 0\nedges 4\nsetup 605.29\nhold 662.75\n";
    auto counts = parse_counts(sound, "counts.txt");
    expect(counts.errors == 0 && counts.edges == 4 && counts.notes.size() == 1, "counts file: the sound file");
    expect_near(counts.setup_ps, 605.29, 1e-9, "counts file: setup");
    expect_near(counts.hold_ps, 662.75, 1e-9, "counts file: hold");
    auto again = parse_counts(format_counts(counts), "counts.txt");
    expect(again.setup_ps == counts.setup_ps && again.hold_ps == counts.hold_ps && again.notes == counts.notes,
           "counts file: written and read back");

    expect_throw([&] { parse_counts(sound.substr(0, sound.size() - 1), "counts.txt"); }, "no line end",
                 "counts file: no last newline fails");
    expect_throw([&] { parse_counts(sound.substr(0, sound.size() - 2) + "\n", "counts.txt"); }, "two decimals",
                 "counts file: a row cut inside its last number fails");
    expect_throw([&] { parse_counts(sound.substr(0, sound.find("hold")), "counts.txt"); }, "4 found where 5",
                 "counts file: the last row missing fails");
    auto missing = sound;
    missing.erase(missing.find("\nedges") + 1, std::string("edges 4\n").size());
    expect_throw([&] { parse_counts(missing, "counts.txt"); }, "4 found where 5", "counts file: a row missing fails");
    auto word = sound;
    word.replace(word.find("605.29"), 6, "setup!");
    expect_throw([&] { parse_counts(word, "counts.txt"); }, "not a number", "counts file: a word for a number fails");
    auto extra = sound;
    extra.replace(extra.find("\nedges 4") + 1, 7, "edges 4 4");
    expect_throw([&] { parse_counts(extra, "counts.txt"); }, "3 fields for 2", "counts file: a field too many fails");
    auto swapped = sound;
    swapped.replace(swapped.find("setup"), 5, "hold ");
    expect_throw([&] { parse_counts(swapped, "counts.txt"); }, "where 'setup' is called for",
                 "counts file: rows out of order fail");
    auto half = sound;
    half.replace(half.find("\nedges 4") + 1, 7, "edges 4.5");
    expect_throw([&] { parse_counts(half, "counts.txt"); }, "whole number", "counts file: a fractional count fails");
    expect_throw([] { read_counts("/nonexistent/counts.txt"); }, "cannot read", "counts file: a missing file fails");
}

// command

// The synthetic run of the bench's first count case: the plan's schedule, a clock edge every
// period from 0.2 period before each release, FB and CKD4 on their clock edges, and DIV_TC
// rising 0.4 CKD4 period after one CKD4 edge and falling 0.7 after the next
Wave bench_wave(const DividerRun& run)
{
    Wave wave;
    double period = run.clock.front().period;
    double quarter = 4 * period;
    std::vector<double> clock;
    double origin = run.segments.front().release + 10e-12 - 0.2 * period;
    for (double t = origin - std::floor(origin / period) * period; t < run.t_stop; t += period)
        clock.push_back(t);
    wave.clock = pulses(clock, period / 2);
    for (const auto& segment : run.segments) {
        double release = segment.release + 10e-12;
        double finish = segment.finish + 10e-12;
        wave.reset_low.push_back({release, finish});
        size_t c = std::upper_bound(clock.begin(), clock.end(), release) - clock.begin();
        std::vector<double> ckd4;
        for (size_t k = c + 3; k < clock.size() && clock[k] < finish; k += 4)
            ckd4.push_back(clock[k] + 20e-12);
        for (auto rise : pulses(ckd4, quarter / 2))
            wave.ckd4.push_back(rise);
        for (size_t k = c + segment.first - 1; k < clock.size() && clock[k] < finish; k += segment.ratio) {
            double fb = clock[k] + 30e-12;
            wave.fb.push_back({fb, fb + 2 * period});
            size_t j = std::upper_bound(ckd4.begin(), ckd4.end(), fb) - ckd4.begin();
            if (j >= 2 && j < ckd4.size())
                wave.tc.push_back({ckd4[j - 2] + 0.4 * quarter, ckd4[j - 1] + 0.7 * quarter});
        }
    }
    wave.t_stop = run.t_stop;
    wave.step = run.max_step;
    return wave;
}

void test_command(const std::string& folder)
{
    std::string binary = folder + "/dividermeas";
    std::string settings = " --step-limit 4e-12 --above 1.05 --sweep 6.2 1.05 8.0";
    std::string words = " running 12:15:2 12:0:2";
    auto run = plan_divider_run({"running", "12:15:2", "12:0:2"}, bench_settings(4e-12));
    auto table = make_table(bench_wave(run));
    auto text = table_text(table);
    long rows = static_cast<long>(table.columns[0].size());
    std::string wave = folder + "/divider_wave.txt";
    std::string log = folder + "/divider_run.log";
    write_file(wave, text);
    write_file(log, log_text(run.t_stop, rows, 30));
    auto counts = [&](const std::string& log_path, const std::string& wave_path) {
        return command_output(binary + " counts " + log_path + " " + wave_path + words + " --vdd 0.7" + settings +
                              " 2> /dev/null");
    };

    auto sound = counts(log, wave);
    expect(sound.find("errors 0\nfirst_error 0\nedges 4\nsetup 380.95\nhold 507.94\n") != std::string::npos,
           "command: counts of the synthetic N = 12 run, setup 0.3 and hold 0.4 CKD4 period");
    expect(sound.find("# segment 2 expects 6 then every 12, FB edges at 6 18\n") != std::string::npos,
           "command: the segments go into the counts file");

    auto all = lines(text);
    std::string damaged = folder + "/divider_wave_damaged.txt";
    std::string damaged_log = folder + "/divider_run_damaged.log";
    write_file(damaged, joined(std::vector<std::string>(all.begin(), all.end() - 1)));
    write_file(damaged_log, log_text(run.t_stop, rows - 1, 30));
    expect(counts(damaged_log, damaged) == "failed", "command: a wave without its last row fails");
    write_file(damaged_log, log_text(run.t_stop * 0.9, rows, 30));
    expect(counts(damaged_log, wave) == "failed", "command: a log that stops short of t_stop fails");
    write_file(damaged_log, log_text(run.t_stop, rows + 1, 30));
    expect(counts(damaged_log, wave) == "failed", "command: a wave a row short of the log fails");
    write_file(damaged, text.substr(0, text.size() - 1));
    expect(counts(log, damaged) == "failed", "command: a wave without its last newline fails");
    write_file(damaged, "");
    expect(counts(log, damaged) == "failed", "command: an empty wave fails");
    expect(counts(log, folder + "/divider_none.txt") == "failed", "command: a missing wave fails");
    expect(command_output(binary + " counts " + log + " " + wave + words + settings + " 2> /dev/null") == "failed",
           "command: counts without the supply fail");
    expect(command_output(binary + " counts " + log + " " + wave + " running 12:15:2 12:0:2 12:0:2 --vdd 0.7" +
                          settings + " 2> /dev/null") == "failed",
           "command: a wave of two segments read as three fails");

    // figures from counts files
    std::string count_file = folder + "/divider_count.txt";
    std::string wake_file = folder + "/divider_wake.txt";
    std::string sweep_file = folder + "/divider_sweep.txt";
    write_file(count_file, "errors 0\nfirst_error 0\nedges 4\nsetup 380.95\nhold 507.94\n");
    write_file(wake_file, "errors 0\nfirst_error 0\nedges 2\nsetup 604.61\nhold 452.44\n");
    write_file(sweep_file, "errors 2\nfirst_error 6\nedges 8\nsetup 210.95\nhold 269.28\n");
    auto figures = [&](const std::string& sweeps) {
        return command_output(binary + " figures --counts " + count_file + " --wakes " + wake_file + " --sweeps " +
                              sweeps + " --sweep 6.2 1.05 8.0 2> /dev/null");
    };
    expect(figures(sweep_file) == "count_errors = 0\nwake_count_errors = 0\nf_max_ghz = 7.1773\n"
                                  "tc_setup_ps = 380.95\ntc_hold_ps = 452.44\n",
           "command: figures with a sweep wrong at FB edge 6");
    write_file(damaged, "errors 2\nfirst_error 6\nedges 8\nsetup 210.95\n");
    expect(figures(damaged) == "failed", "command: a counts file without its last row fails");
    expect(figures(sweep_file + "," + folder + "/divider_none.txt") == "failed",
           "command: a missing counts file fails");

    // CPU time
    expect(command_output(binary + " cpu " + log + " " + log) == "cpu_minutes = 1.0\n", "command: CPU of two runs");
    write_file(damaged_log, "t_end = 6e-9\n");
    expect(command_output(binary + " cpu " + log + " " + damaged_log + " 2> /dev/null") == "failed",
           "command: a log without its analysis time fails");

    // decks
    auto deck = command_output(binary + " deck running 12:15:2 12:0:2" + settings);
    expect(from_second_line(deck) == from_second_line(file_text("tests/cases/divider_deck_count_12.spice")),
           "command: the deck of the first count case");
    expect(command_output(binary + " deck running 12:15:2" + " 2> /dev/null") == "failed",
           "command: a deck without its step limit fails");
}

}  // namespace

int main(int argc, char** argv)
{
    test_known();
    test_margins_both_orders();
    test_fb_edges();
    test_missing_edges();
    test_clock_spans();
    test_decks();
    test_logs();
    test_counts_files();
    test_figures();
    if (argc > 1) {
        test_damaged_tables(argv[1]);
        test_command(argv[1]);
    } else {
        expect(false, "the folder of the dividermeas command is given");
    }
    return report("dividermeas");
}
