// Offset bench measurements: placement, decisions, the flip-point search, draws and figures
#include "expect.hpp"
#include "../../meas/detector.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

std::string folder;
std::string program;

std::string write(const std::string& name, const std::string& text)
{
    std::string path = folder + "/offset_" + name;
    std::ofstream(path) << text;
    return path;
}

double level(double t, double centre)
{
    return std::clamp((t - centre) / 20.0 + 0.5, 0.0, 1.0);
}

// One comparison from idle as ngspice writes it, times in ps: REF and FB rising once, LATE from
// its preset to `late` 80 ps after the first of them
std::string decision_run(double ref, double fb, int preset, int late, double stop)
{
    std::string text = " time              v(ref)            v(fb)             v(late)\n";
    double step = std::min(ref, fb) + 80;
    for (int i = 0; i * 0.5 <= stop; ++i) {
        double t = i * 0.5;
        double moved = preset == late ? 0 : level(t, step);
        double value = preset + (late - preset) * moved;
        char row[128];
        std::snprintf(row, sizeof row, " %.10e  %.10e  %.10e  %.10e\n", t * 1e-12, 0.7 * level(t, ref),
                      0.7 * level(t, fb), 0.7 * value);
        text += row;
    }
    return text;
}

void test_placement()
{
    auto late = offset_placement(3.2, 2000);
    expect(late.ref_first == 100 && format("%.4f", late.fb_edge) == "103.2000" &&
               format("%.4f", late.stop) == "2123.2000",
           "placement: FB 3.2 ps late");
    auto early = offset_placement(-3.2, 2000);
    expect(format("%.4f", early.ref_first) == "103.2000" && early.fb_edge == 100 && early.stop == 2120,
           "placement: FB 3.2 ps early");

    DetectorCase item;
    item.ref_first = late.ref_first;
    item.stop = late.stop;
    item.fb_edges = {late.fb_edge};
    item.late_start = 1;
    DeckSettings settings;
    settings.ref_delay = 10.2616;
    settings.fb_delay = 19.3838;
    settings.mismatch = "15m";
    expect(case_deck(item, settings, "test") ==
               "* written by test\n"
               ".param late_start=1 t_stop=2123.2000p max_step=2p mis_run=15m\n"
               "Vref REF_SOURCE 0 pulse(0 {vdd} 89.7384p 20p 20p 1980p 4000p)\n"
               "Vrst PFD_RST_SOURCE 0 0\n"
               "Vfb FB_BAR_SOURCE 0 pwl(0 {vdd} 83.8162p {vdd} 103.8162p 0 1183.8162p 0 1203.8162p {vdd})\n",
           "deck: one comparison with LATE preset high and mismatch drawn");
}

std::vector<Comparison> judge_text(const std::string& name, const std::string& text, double error)
{
    auto path = write(name, text);
    auto placement = offset_placement(error, 2000);
    Placement where;
    where.ref_first = placement.ref_first;
    where.fb_edges = {placement.fb_edge};
    where.stop = placement.stop;
    return judge_run(read_table(path), 0.35, where, 2000, path);
}

void test_decision()
{
    auto late = judge_text("late.txt", decision_run(100, 103.2, 0, 1, 2123.2), 3.2);
    expect(late.size() == 1 && late[0].late == 1, "decision: FB 3.2 ps late reads LATE");
    expect_near(late[0].pin_error, 3.2, 0.01, "decision: pin error of FB 3.2 ps late");
    auto early = judge_text("early.txt", decision_run(103.2, 100, 1, 0, 2120), -3.2);
    expect(early.size() == 1 && early[0].late == 0, "decision: FB 3.2 ps early reads early");
    expect_near(early[0].pin_error, -3.2, 0.01, "decision: pin error of FB 3.2 ps early");

    auto no_fb = decision_run(100, 3000, 0, 1, 2123.2);
    expect_throw([&] { judge_text("no_fb.txt", no_fb, 3.2); }, "FB edges", "decision: a run without its FB edge fails");
    auto no_ref = decision_run(3000, 103.2, 0, 1, 2123.2);
    expect_throw([&] { judge_text("no_ref.txt", no_ref, 3.2); }, "REF", "decision: a run without its REF edge fails");
    auto sound = decision_run(100, 103.2, 0, 1, 2123.2);
    auto stopped = sound.substr(0, sound.find(" 2.0000000000e-09"));
    expect_throw([&] { judge_text("stopped.txt", stopped, 3.2); }, "short of its end",
                 "decision: a run that stopped at 2 ns fails");
    expect_throw([&] { judge_text("cut.txt", sound.substr(0, sound.size() - 5), 3.2); }, "cut",
                 "decision: a run cut inside its last number fails");
    expect_throw([&] { judge_text("empty.txt", "", 3.2); }, "empty", "decision: an empty run fails");
}

// The search against a detector that flips at a threshold, with pins 0.01 ps after the sources
std::string search(double threshold, const std::string& centre, const std::string& span, int* runs = nullptr)
{
    std::vector<Decision> decisions;
    for (int count = 0; count < 100; ++count) {
        auto step = flip_next(decisions, centre, span, 80, 0.1, "search");
        if (step.done) {
            if (runs)
                *runs = count;
            return format("%.3f", step.flip);
        }
        double error = parse_number(step.error, "error");
        decisions.push_back({step.error, std::stod(format("%.4f", error + 0.01)), error > threshold ? 1 : 0});
    }
    return "no end";
}

void test_search()
{
    // flip points as the search has always found them
    int runs = 0;
    expect(search(3.27, "0", "3.2", &runs) == "3.260" && runs == 11, "search: a flip at 3.27 ps in 11 runs");
    expect(search(-2.5, "0", "3.2") == "-2.465", "search: a flip at -2.5 ps");
    expect(search(31, "0", "3.2") == "31.035", "search: a flip at 31 ps after the span widens");
    expect(search(-2.5, "2.0", "1.6") == "-2.465", "search: a span about 2 ps that misses the flip widens");
    expect_throw([] { search(200, "0", "3.2"); }, "no flip within 80 ps", "search: no flip within 80 ps fails");

    // the first steps, and a log that does not follow them
    auto first = flip_next({}, "0", "3.2", 80, 0.1, "search");
    expect(!first.done && first.error == "-3.2000", "search: the low end first");
    auto second = flip_next({{"-3.2000", -3.19, 0}}, "0", "3.2", 80, 0.1, "search");
    expect(second.error == "3.2000", "search: the high end after an early low end");
    auto widened = flip_next({{"-3.2000", -3.19, 1}}, "0", "3.2", 80, 0.1, "search");
    expect(widened.error == "-6.4000", "search: a late low end widens the span");
    auto middle = flip_next({{"-3.2000", -3.19, 0}, {"3.2000", 3.21, 1}}, "0", "3.2", 80, 0.1, "search");
    expect(middle.error == "0.0000", "search: the middle once the ends read early and late");
    expect_throw([] { flip_next({{"-3.1000", -3.09, 0}}, "0", "3.2", 80, 0.1, "search"); }, "where the search runs",
                 "search: a decision at the wrong error fails");

    std::vector<Decision> whole;
    for (int count = 0; count < 100; ++count) {
        auto step = flip_next(whole, "0", "3.2", 80, 0.1, "search");
        if (step.done)
            break;
        double error = parse_number(step.error, "error");
        whole.push_back({step.error, error, error > 1 ? 1 : 0});
    }
    auto extra = whole;
    extra.push_back({"1.0000", 1, 0});
    expect_throw([&] { flip_next(extra, "0", "3.2", 80, 0.1, "search"); }, "beyond the end",
                 "search: decisions beyond the end fail");

    // the decision log
    auto log = parse_decisions("# error pin late\n-3.2000 -3.1900 0\n3.2000 3.2100 1\n", "log");
    expect(log.size() == 2 && log[1].late == 1 && log[1].pin_error == 3.21, "log: two decisions");
    expect_throw([] { parse_decisions("-3.2000 -3.1900\n", "log"); }, "fields for 3", "log: a LATE never read fails");
    expect_throw([] { parse_decisions("-3.2000 -3.1900 high\n", "log"); }, "neither 0 nor 1",
                 "log: a word in place of LATE fails");
    expect_throw([] { parse_decisions("-3.2000 early 0\n", "log"); }, "is not a number",
                 "log: a word in place of the pin error fails");
}

void test_figures()
{
    auto figures = offset_figures("1 0.50 -2.00\n2 1.00 1.20\n", 2, "flips");
    expect(format("%.2f", figures.offset) == "2.00" && format("%.2f", figures.hysteresis) == "2.50",
           "figures: worst 2 ps, widest gap 2.5 ps");
    auto other = offset_figures("1 1.00 1.20\n2 -2.00 0.50\n", 2, "flips");
    expect(format("%.2f", other.offset) == "2.00" && format("%.2f", other.hysteresis) == "2.50",
           "figures: other order and sides swapped");
    auto positive = offset_figures("1 0.30 2.90\n2 -3.10 -3.00\n", 2, "flips");
    expect(format("%.2f", positive.offset) == "3.10" && format("%.2f", positive.hysteresis) == "2.60",
           "figures: worst of either sign");

    expect_throw([] { offset_figures("1 0.50\n2 1.00 1.20\n", 2, "flips"); }, "fields for 3",
                 "figures: a flip line with a field missing fails");
    expect_throw([] { offset_figures("1 0.50 x\n2 1.00 1.20\n", 2, "flips"); }, "is not a number",
                 "figures: a word in place of a flip point fails");
    expect_throw([] { offset_figures("1 0.50 0.40\n", 2, "flips"); }, "1 found where 2",
                 "figures: the last seed missing fails");
    expect_throw([] { offset_figures("2 1.00 1.20\n1 0.50 0.40\n", 2, "flips"); }, "seed 1 is called for",
                 "figures: seeds out of order fail");

    // the flip points of the offset bench at tt, and the same table damaged
    const std::string path = "tests/cases/offset_flips_tt.txt";
    auto text = read_text(path);
    auto recorded = offset_figures(text, 20, path);
    expect(format("%.2f", recorded.offset) == "3.12" && format("%.2f", recorded.hysteresis) == "0.93",
           "recorded tt: offset 3.12 ps and hysteresis 0.93 ps");
    auto damaged = [&](const std::string& name, const std::string& damaged_text, const std::string& message) {
        auto file = write(name, damaged_text);
        expect_throw([&] { offset_figures(read_text(file), 20, file); }, message, "recorded tt: " + name);
    };
    auto without = [&](size_t number) {
        std::string result;
        size_t line = 1, start = 0;
        for (size_t end = text.find('\n'); end != std::string::npos; start = end + 1, end = text.find('\n', start), ++line)
            if (line != number)
                result += text.substr(start, end - start + 1);
        return result;
    };
    damaged("row_missing.txt", without(7), "19 found where 20");
    damaged("last_row_missing.txt", without(20), "19 found where 20");
    damaged("row_cut.txt", text.substr(0, text.size() - 2), "cut");
    damaged("no_newline.txt", text.substr(0, text.size() - 1), "cut");
    damaged("empty.txt", "", "empty");
    auto word = text;
    word.replace(word.find(' ') + 1, 1, "o");
    damaged("word.txt", word, "is not a number");
}

void test_draws()
{
    expect(draw_current("Circuit: draw\ndraw_current = 1.23456789012e-06\nend of run\n", "draw") == "1.23456789012e-06",
           "draw: the current as printed");
    expect_throw([] { draw_current("Circuit: draw\nend of run\n", "draw"); }, "0 found where 1",
                 "draw: a run without its current fails");
    expect_throw([] { draw_current("draw_current = 1e-6\ndraw_current = 1e-6\nend of run\n", "draw"); },
                 "2 found where 1", "draw: a run with two currents fails");
    expect_throw([] { draw_current("draw_current = nan\nend of run\n", "draw"); }, "is not a number",
                 "draw: a current that is not a number fails");
    expect_throw([] { draw_current("draw_current = 1e-6\n", "draw"); }, "did not reach its end",
                 "draw: a run that stopped fails");
}

void test_command()
{
    std::string run = program + " ";
    auto first = write("draw_1a.log", "draw_current = 1.000000000001e-06\nend of run\n");
    auto again = write("draw_1b.log", "draw_current = 1.000000000001e-06\nend of run\n");
    auto second = write("draw_2a.log", "draw_current = 1.000000000002e-06\nend of run\n");
    expect(command_output(run + "draws " + first + " " + again + " " + second) == "",
           "command: a seed that repeats and two that differ");
    expect(command_output(run + "draws " + first + " " + second + " " + again + " 2>/dev/null") == "failed",
           "command: a seed that draws differently the second time fails");
    expect(command_output(run + "draws " + first + " " + again + " " + again + " 2>/dev/null") == "failed",
           "command: two seeds with the same draw fail");

    auto log = write("log.txt", "# error pin late\n-3.2000 -3.1900 0\n3.2000 3.2100 1\n");
    expect(command_output(run + "next " + log + " --centre 0 --span 3.2 --widest 80 --resolution 0.1") == "run 0.0000\n",
           "command: the next decision of the search");
    expect(command_output(run + "figures tests/cases/offset_flips_tt.txt --seeds 20") ==
               "offset_ps = 3.12\noffset_hysteresis_ps = 0.93\n",
           "command: figures of the recorded tt flip points");
    expect(command_output(run + "figures tests/cases/offset_flips_tt.txt --seeds 21 2>/dev/null") == "failed",
           "command: flip points short of a seed fail");

    auto wave = write("command_late.txt", decision_run(100, 103.2, 0, 1, 2123.2));
    expect(command_output(run + "decision " + wave + " --error 3.2000 --vdd 0.7 --period 4000 --sample 2000")
                   .rfind("3.2000 3.2000 1\n", 0) == 0,
           "command: a decision prints its error, pin error and LATE");
    expect(command_output(run + "decision " + wave + " --error 1500 --vdd 0.7 --period 4000 --sample 2000 2>/dev/null") ==
               "failed",
           "command: a decision placed 1.5 ns from its FB edge fails");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::printf("usage: test_offset SCRATCH_FOLDER\n");
        return 1;
    }
    folder = argv[1];
    program = folder + "/offsetmeas";
    try {
        test_placement();
        test_decision();
        test_search();
        test_figures();
        test_draws();
        test_command();
    } catch (const std::exception& error) {
        expect(false, std::string("unexpected error: ") + error.what());
    }
    return report("offset");
}
