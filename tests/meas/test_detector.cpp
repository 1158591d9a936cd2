// Detector bench measurements: case placement, decks, comparisons and figures
#include "expect.hpp"
#include "../../meas/detector.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

std::string folder;
std::string program;

// A run as ngspice writes it, times in ps: REF high for 2 ns and FB for 1.1 ns from each rise,
// LATE stepping at each of late_steps, every edge a 20 ps ramp centred on its crossing.
struct Wave {
    std::vector<double> ref_rises;
    std::vector<double> fb_rises;
    std::vector<double> late_steps;
    double stop = 12000;
    double late_start = 0;
};

double level(double t, double centre)
{
    return std::clamp((t - centre) / 20.0 + 0.5, 0.0, 1.0);
}

std::string wave_text(const Wave& wave)
{
    std::string text = " time              v(ref)            v(fb)             v(late)\n";
    for (int i = 0; i * 2.0 <= wave.stop; ++i) {
        double t = i * 2.0;
        double ref = 0, fb = 0;
        for (double rise : wave.ref_rises)
            ref += level(t, rise) - level(t, rise + 2000);
        for (double rise : wave.fb_rises)
            fb += level(t, rise) - level(t, rise + 1100);
        int flips = 0;
        double share = 0;
        for (double step : wave.late_steps) {
            double part = level(t, step);
            if (part >= 1)
                ++flips;
            else if (part > 0)
                share = part;
        }
        double before = (static_cast<int>(wave.late_start) + flips) % 2;
        double late = before + (1 - 2 * before) * share;
        char row[128];
        std::snprintf(row, sizeof row, " %.10e  %.10e  %.10e  %.10e\n", t * 1e-12, 0.7 * ref, 0.7 * fb, 0.7 * late);
        text += row;
    }
    return text;
}

std::string write(const std::string& name, const std::string& text)
{
    std::string path = folder + "/detector_" + name;
    std::ofstream(path) << text;
    return path;
}

// REF at 1, 5 and 9 ns, FB 20 ps later, LATE rising 80 ps after the first REF edge
Wave late_wave()
{
    Wave wave;
    wave.ref_rises = {1000, 5000, 9000};
    wave.fb_rises = {1020, 5020, 9020};
    wave.late_steps = {1080};
    return wave;
}

Placement late_placement()
{
    Placement placement;
    placement.ref_first = 1000;
    placement.fb_edges = {1020, 5020, 9020};
    placement.stop = 12000;
    return placement;
}

std::vector<Comparison> judge_text(const std::string& name, const std::string& text, const Placement& placement)
{
    auto path = write(name, text);
    return judge_run(read_table(path), 0.35, placement, 2000, path);
}

std::string replace_line(const std::string& text, size_t number, const std::string& line)
{
    std::istringstream lines(text);
    std::string result, current;
    for (size_t i = 1; std::getline(lines, current); ++i)
        result += (i == number ? line : current) + "\n";
    return result;
}

std::string line_of(const std::string& text, size_t number)
{
    std::istringstream lines(text);
    std::string current;
    for (size_t i = 1; std::getline(lines, current); ++i)
        if (i == number)
            return current;
    return "";
}

void test_judge()
{
    auto sound = wave_text(late_wave());
    auto late = judge_text("late.txt", sound, late_placement());
    expect(late.size() == 3, "late: three comparisons");
    expect_near(late[0].pin_error, 20, 0.1, "late: pin error of the first comparison");
    expect(late[0].late == 1 && late[0].crossings == 1, "late: LATE high after one crossing");
    expect_near(late[0].decision, 80, 1, "late: decision time from REF");
    for (size_t k = 1; k < late.size(); ++k) {
        expect(late[k].late == 1 && late[k].pin_error > 19.9, "late: the later comparisons read late");
        expect(late[k].crossings == 0 && late[k].decision == -1, "late: LATE holds in the later comparisons");
    }

    // the same run with REF and FB swapped reads an early FB
    Placement early_placement;
    early_placement.ref_first = 1020;
    early_placement.fb_edges = {1000, 5000, 9000};
    early_placement.stop = 12000;
    std::string early_text;
    {
        std::istringstream lines(sound);
        std::string line;
        std::getline(lines, line);
        early_text = line + "\n";
        while (std::getline(lines, line)) {
            auto words = words_of(line);
            early_text += " " + words[0] + "  " + words[2] + "  " + words[1] + "  " + words[3] + "\n";
        }
    }
    auto early = judge_text("early.txt", early_text, early_placement);
    expect_near(early[0].pin_error, -20, 0.1, "early: pin error of the first comparison");
    expect_near(early[0].decision, 80, 1, "early: decision time from FB");

    // garbled: a field missing, a word in place of a number, a REF edge skipped that is not there
    auto short_text = replace_line(sound, 50, line_of(sound, 50).substr(0, line_of(sound, 50).rfind("  ")));
    expect_throw([&] { judge_text("short.txt", short_text, late_placement()); }, "values for 4 columns",
                 "short: a row with a field missing fails");
    auto word_text = replace_line(sound, 50, " nan" + line_of(sound, 50).substr(line_of(sound, 50).find("  ")));
    expect_throw([&] { judge_text("word.txt", word_text, late_placement()); }, "is not a number",
                 "word: nan in place of a time fails");
    Placement skipped = late_placement();
    skipped.skip = 1;
    skipped.fb_edges = {5020, 9020, 13020};
    expect_throw([&] { judge_text("late.txt", sound, skipped); }, "REF edges", "late: one REF edge skipped too many fails");
}

// A late comparison followed by an early one whose FB edge comes before the first one's sample
void test_judge_sequence()
{
    Wave wave;
    wave.ref_rises = {1000, 5000};
    wave.fb_rises = {3500, 4963};
    wave.late_steps = {1080, 5043};
    wave.stop = 8000;
    Placement placement;
    placement.ref_first = 1000;
    placement.fb_edges = {3500, 4963};
    placement.stop = 8000;
    placement.expected = {1, 0};
    auto text = wave_text(wave);
    auto read = judge_text("sequence_late.txt", text, placement);
    expect(read[0].late == 1 && read[1].late == 0, "sequence: each comparison read before the next one starts");
    expect_near(read[0].decision, 80, 1, "sequence: decision of the late comparison");
    placement.expected = {};
    expect(judge_text("sequence_late.txt", text, placement)[0].late == 0,
           "sequence: without the expected signs the first sample follows the next comparison");

    // the other polarity, an early comparison then a late one, with a sample 4.5 ns after FB
    Wave early;
    early.ref_rises = {1100, 5100};
    early.fb_rises = {1000, 5137};
    early.late_start = 1;
    early.late_steps = {1080, 5180};
    early.stop = 10000;
    Placement other;
    other.ref_first = 1100;
    other.fb_edges = {1000, 5137};
    other.stop = 10000;
    other.expected = {0, 1};
    auto path = write("sequence_early.txt", wave_text(early));
    auto both = judge_run(read_table(path), 0.35, other, 4500, path);
    expect(both[0].late == 0 && both[1].late == 1, "sequence: early then late, each read before the next");
    other.expected = {0, 0};
    expect(judge_run(read_table(path), 0.35, other, 4500, path)[0].late == 1,
           "sequence: with no change of sign expected the sample stays 4.5 ns after FB");

    // damaged sequence runs: the next comparison's FB edge missing, and the run cut before it
    Wave missing = wave;
    missing.fb_rises = {3500};
    placement.expected = {1, 0};
    expect_throw([&] { judge_text("sequence_missing.txt", wave_text(missing), placement); }, "FB edges",
                 "sequence: the next comparison's FB edge missing fails");
    std::string cut = text.substr(0, text.find(" 4.9000000000e-09"));
    expect_throw([&] { judge_text("sequence_cut.txt", cut, placement); }, "short of its end",
                 "sequence: a run cut before the next comparison fails");
}

void test_judge_damage()
{
    // edges removed: mid-run, at the first comparison and at the last
    auto without = [](std::vector<double> rises, double rise) {
        rises.erase(std::find(rises.begin(), rises.end(), rise));
        return rises;
    };
    Wave wave = late_wave();
    wave.ref_rises = without(wave.ref_rises, 5000);
    expect_throw([&] { judge_text("ref_mid.txt", wave_text(wave), late_placement()); }, "REF",
                 "a REF edge removed mid-run fails");
    wave = late_wave();
    wave.ref_rises = without(wave.ref_rises, 1000);
    expect_throw([&] { judge_text("ref_first.txt", wave_text(wave), late_placement()); }, "REF edges up to the last",
                 "the first REF edge removed fails");
    wave = late_wave();
    wave.ref_rises = without(wave.ref_rises, 9000);
    expect_throw([&] { judge_text("ref_last.txt", wave_text(wave), late_placement()); }, "REF edges up to the last",
                 "the last REF edge removed fails");
    wave = late_wave();
    wave.fb_rises = without(wave.fb_rises, 5020);
    expect_throw([&] { judge_text("fb_mid.txt", wave_text(wave), late_placement()); }, "FB edges",
                 "an FB edge removed mid-run fails");
    wave = late_wave();
    wave.fb_rises = without(wave.fb_rises, 1020);
    expect_throw([&] { judge_text("fb_first.txt", wave_text(wave), late_placement()); }, "FB edges",
                 "the first FB edge removed fails");
    wave = late_wave();
    wave.fb_rises = without(wave.fb_rises, 9020);
    expect_throw([&] { judge_text("fb_last.txt", wave_text(wave), late_placement()); }, "FB edges",
                 "the last FB edge removed fails");
    wave = late_wave();
    wave.fb_rises[1] = 6100;
    expect_throw([&] { judge_text("fb_moved.txt", wave_text(wave), late_placement()); }, "FB: no edge",
                 "an FB edge over a quarter period from its place fails");

    // a run that stopped short, and one whose LATE is never read
    auto sound = wave_text(late_wave());
    std::string cut = sound.substr(0, sound.find(" 1.1000000000e-08"));
    expect_throw([&] { judge_text("stopped.txt", cut, late_placement()); }, "short of its end",
                 "a run that stopped at 11 ns of 12 fails");
    Placement early_stop = late_placement();
    early_stop.stop = 10990;
    expect_throw([&] { judge_text("unread.txt", cut, early_stop); }, "before the sample of comparison 3",
                 "a run that ends before the last sample fails");
    // LATE left halfway at the last sample
    auto stuck = wave_text(late_wave());
    for (const char* row : {" 1.1020000000e-08", " 1.1022000000e-08"}) {
        size_t at = stuck.find(row);
        size_t end = stuck.find('\n', at);
        stuck.replace(stuck.rfind("  ", end) + 2, end - stuck.rfind("  ", end) - 2, "3.5000000000e-01");
    }
    expect_throw([&] { judge_text("halfway.txt", stuck, late_placement()); }, "between the levels",
                 "LATE halfway at a sample fails");
    expect(judge_text("sound.txt", sound, late_placement()).size() == 3, "the sound run beside them is judged");

    // cut files
    expect_throw([&] { judge_text("cut_number.txt", sound.substr(0, sound.size() - 4), late_placement()); },
                 "cut", "a run cut inside its last number fails");
    expect_throw([&] { judge_text("empty.txt", "", late_placement()); }, "empty", "an empty run fails");
    expect_throw([&] { judge_text("no_newline.txt", sound.substr(0, sound.size() - 1), late_placement()); }, "cut",
                 "a run without its last line end fails");
    auto backwards = replace_line(sound, 60, line_of(sound, 58));
    expect_throw([&] { judge_text("backwards.txt", backwards, late_placement()); }, "time",
                 "a run whose time steps back fails");
}

void test_delays()
{
    Wave wave;
    wave.ref_rises = {1010.25};
    wave.fb_rises = {1519.5};
    wave.stop = 4000;
    auto path = write("calibration.txt", wave_text(wave));
    auto delays = pin_delays(read_table(path), 0.35, 1000, 1500, 4000, path);
    expect_near(delays.ref, 10.25, 0.01, "calibration: REF delay");
    expect_near(delays.fb, 19.5, 0.01, "calibration: FB delay");
    wave.fb_rises = {};
    path = write("calibration_no_fb.txt", wave_text(wave));
    expect_throw([&] { pin_delays(read_table(path), 0.35, 1000, 1500, 4000, path); }, "FB edges",
                 "calibration: a run without its FB edge fails");
    wave.fb_rises = {1519.5, 3000};
    path = write("calibration_two_fb.txt", wave_text(wave));
    expect_throw([&] { pin_delays(read_table(path), 0.35, 1000, 1500, 4000, path); }, "FB edges",
                 "calibration: a run with a second FB edge fails");
}

CaseSettings bench_settings()
{
    CaseSettings settings;
    settings.idle_magnitudes = words_of("0.5 1 2 5 10 20 50 200 1000 2000 3000 3900 3950 3960 3975 3990");
    settings.wake_errors = words_of("-1000 -10 10 50 3950");
    settings.wake_first = words_of("-50 50");
    settings.release_high = "300";
    settings.release_low = "2500";
    return settings;
}

void test_cases()
{
    auto cases = detector_cases(bench_settings());
    size_t comparisons = 0;
    for (const auto& item : cases)
        comparisons += item.errors.size();
    expect(cases.size() == 45 && comparisons == 148, "cases: 45 cases and 148 comparisons at the bench's settings");

    auto line = [&](const std::string& name) { return case_line(find_case(cases, name, "cases")); };
    expect(line("idle_-0.5") == "idle_-0.5|1000.5000||1|11100.0000|1000.0000 5000.0000 9000.0000|0|-0.5 -0.5 -0.5|0 0 0",
           "cases: FB half a picosecond early");
    expect(line("idle_3990") ==
               "idle_3990|1000.0000||0|15090.0000|4990.0000 8990.0000 12990.0000|0|3990 3990 3990|1 1 1",
           "cases: FB 3990 ps late");
    expect(line("wake_-50_300_3950") == "wake_-50_300_3950|1000.0000|21300.0000|1|43050.0000|24950.0000 32950.0000 "
                                        "36950.0000 40950.0000|6|-50 3950 3950 3950|0 1 1 1",
           "cases: a wake case released in REF high");
    expect(line("wake_50_2500_50") == "wake_50_2500_50|1000.0000|23500.0000|0|39150.0000|25050.0000 29050.0000 "
                                      "33050.0000 37050.0000|6|50 50 50 50|1 1 1 1",
           "cases: the wake error alone after a release in REF low");
    expect(cases[0].name == "idle_-0.5" && cases[1].name == "idle_0.5" && cases[32].name == "wake_-50_300_-1000",
           "cases: idle cases by magnitude, then the wake cases in order of error");

    // a later error whose first sample would fall after the next comparison starts is left out
    auto settings = bench_settings();
    settings.wake_errors.push_back("-1960");
    settings.wake_errors.push_back("-1940");
    auto more = detector_cases(settings);
    size_t added = 0;
    for (const auto& item : more)
        added += item.name.find("_-1960") != std::string::npos || item.name.find("_-1940") != std::string::npos;
    expect(more.size() == 46 && added == 1 && more[32].name == "wake_-50_300_-1940",
           "cases: 1960 ps early after 50 ps early is left out, 1940 ps early is kept");

    // the schedule reads back as written
    std::string text;
    for (const auto& item : cases)
        text += case_line(item) + "\n";
    auto again = parse_cases(text, "schedule");
    expect(again.size() == 45 && case_line(again[44]) == case_line(cases[44]), "schedule: read back as written");
    expect_throw([&] { parse_cases(text.substr(0, text.size() - 1), "schedule"); }, "cut",
                 "schedule: no last line end fails");
    expect_throw([&] { parse_cases(replace_line(text, 3, "idle_-1|1001.0000||1|11100.0000|1000.0000 5000.0000|0|-1 -1 -1|0 0 0"), "schedule"); },
                 "errors, one for each FB edge", "schedule: a case short of an FB edge fails");
    expect_throw([&] { parse_cases(replace_line(text, 3, "idle_-1|1001.0000||1|11100.0000|1000.0000 x 9000.0000|0|-1 -1 -1|0 0 0"), "schedule"); },
                 "is not a number", "schedule: a word in place of an edge fails");
    expect_throw([&] { parse_cases(replace_line(text, 3, "idle_-1|1001.0000||1|11100.0000|0|-1 -1 -1|0 0 0"), "schedule"); },
                 "fields for 9", "schedule: a line with a field too few fails");
    expect_throw([&] { parse_cases(replace_line(text, 3, line_of(text, 2)), "schedule"); }, "listed twice",
                 "schedule: a case listed twice fails");
}

void test_sequences()
{
    auto settings = bench_settings();
    auto cases = sequence_cases("# large then small\nafter_plus_2500 37 37 2500 -37 -37 -37\nfirst_minus_3000 -3000 +37 37 37\n",
                                settings, 1100, "sequences");
    expect(cases.size() == 2, "sequences: two cases");
    expect(case_line(cases[0]) == "seq_after_plus_2500|1000.0000||0|23063.0000|1037.0000 5037.0000 11500.0000 12963.0000 "
                                  "16963.0000 20963.0000|0|37 37 2500 -37 -37 -37|1 1 1 0 0 0",
           "sequences: FB 2500 ps late, then 37 ps early");
    expect(case_line(cases[1]) == "seq_first_minus_3000|4000.0000||1|18137.0000|1000.0000 8037.0000 12037.0000 "
                                  "16037.0000|0|-3000 37 37 37|0 1 1 1",
           "sequences: FB 3000 ps early first, then 37 ps late");

    auto bench = sequence_cases(read_text("benches/detector_sequences.txt"), settings, 1100, "bench");
    size_t changes = 0;
    for (const auto& item : bench)
        for (size_t k = 1; k < item.expected.size(); ++k)
            changes += item.expected[k] != item.expected[k - 1];
    expect(bench.size() >= 5 && changes == bench.size(), "sequences: the bench's each change sign once");

    expect_throw([&] { sequence_cases("a 37 2800 -37\n", settings, 1100, "sequences"); }, "less than 100 ps",
                 "sequences: FB low for 63 ps fails");
    expect_throw([&] { sequence_cases("a -37 -2900\n", settings, 1100, "sequences"); }, "less than 100 ps",
                 "sequences: FB low for 37 ps the other way fails");
    expect_throw([&] { sequence_cases("a 37\n", settings, 1100, "sequences"); }, "at least two errors",
                 "sequences: one error fails");
    expect_throw([&] { sequence_cases("a 37 late\n", settings, 1100, "sequences"); }, "is not a number",
                 "sequences: a word in place of an error fails");
    expect_throw([&] { sequence_cases("a 37 -4000\n", settings, 1100, "sequences"); }, "within a period",
                 "sequences: an error of a whole period fails");
    expect_throw([&] { sequence_cases("a 37 -37\na 37 -37\n", settings, 1100, "sequences"); }, "listed twice",
                 "sequences: a name listed twice fails");
    expect_throw([&] { sequence_cases("a 37 -37", settings, 1100, "sequences"); }, "cut",
                 "sequences: no last line end fails");
    expect_throw([&] { sequence_cases("# none\n", settings, 1100, "sequences"); }, "no sequence",
                 "sequences: a file without a sequence fails");
}

void test_deck()
{
    DetectorCase calibration;
    calibration.name = "calibration";
    calibration.ref_first = 1000;
    calibration.stop = 4000;
    calibration.fb_edges = {1500};
    DeckSettings settings;
    expect(case_deck(calibration, settings, "test") ==
               "* written by test\n"
               ".param late_start=0 t_stop=4000.0000p max_step=2p mis_run=0\n"
               "Vref REF_SOURCE 0 pulse(0 {vdd} 1000.0000p 20p 20p 1980p 4000p)\n"
               "Vrst PFD_RST_SOURCE 0 0\n"
               "Vfb FB_BAR_SOURCE 0 pwl(0 {vdd} 1500.0000p {vdd} 1520.0000p 0 2600.0000p 0 2620.0000p {vdd})\n",
           "deck: the calibration case");

    auto cases = detector_cases(bench_settings());
    settings.ref_delay = 10.2616;
    settings.fb_delay = 19.3838;
    settings.max_step = "5p";
    auto deck = case_deck(find_case(cases, "wake_50_2500_50", "cases"), settings, "test");
    expect(deck.find("Vref REF_SOURCE 0 pulse(0 {vdd} 989.7384p 20p 20p 1980p 4000p)\n") != std::string::npos,
           "deck: REF's source leads its pin by the REF delay");
    expect(deck.find("Vrst PFD_RST_SOURCE 0 pwl(0 0 1500.0000p 0 1520.0000p {vdd} 23500.0000p {vdd} 23520.0000p 0)\n") !=
               std::string::npos,
           "deck: PFD_RST held from standby entry to its release in REF low");
    expect(deck.find("pwl(0 {vdd} 25030.6162p {vdd} 25050.6162p 0 26130.6162p 0 26150.6162p {vdd} 29030.6162p") !=
               std::string::npos,
           "deck: FB's source leads its pin by the FB delay");
    expect(deck.find("max_step=5p mis_run=0") != std::string::npos, "deck: the step as given");

    expect(smaller_step("2p") == "0.8p" && smaller_step("5p") == "2p", "retry step: 2p gives 0.8p, 5p gives 2p");
    expect_throw([] { smaller_step("2n"); }, "ps", "retry step: a step in ns fails");
    expect_throw([] { smaller_step("xp"); }, "is not a number", "retry step: a word fails");
}

std::vector<DetectorCase> one_a_case(const std::string& rows)
{
    std::string schedule;
    for (const auto& row : parse_rows(rows, 7, "rows"))
        schedule += row.words[0] + "|1000||0|4000|1000|0|" + row.words[1] + "|" + row.words[2] + "\n";
    return parse_cases(schedule, "schedule");
}

DetectorFigures figures_of(const std::string& rows)
{
    return detector_figures(parse_comparisons(rows, one_a_case(rows), "rows"), 4000, 0.2);
}

void test_figures()
{
    // wrong at 5 and 3975 ps gives zones of 10 and 40 ps; decisions of 80 and 120 ps in both orders
    auto zones = figures_of("a 5 1 5.0 0 0 -1\nb -10 0 -10.0 0 1 80\nc 3960 1 3960.1 1 1 80\n"
                            "d 3975 1 3975 0 1 50\ne 1000 1 1000 1 1 120\n");
    expect(zones.dead_zone == 10 && zones.blind_zone == 40, "figures: dead zone 10 ps and blind zone 40 ps");
    expect(zones.decision == 120 && zones.wrong_signs == 0 && zones.comparisons == 5,
           "figures: slowest right decision, no wrong sign from 10 to 3950 ps");
    expect_near(zones.pin_error_worst, 0.1, 1e-9, "figures: worst pin error");

    // a wrong wake decision counts, and its late crossing is left out of the decision time
    auto wake = figures_of("f -200 0 -200 0 1 120\ne 1000 1 1000 1 1 80\nwake_x -50 0 -50.05 1 1 4050\n");
    expect(wake.decision == 120 && wake.wrong_signs == 1 && wake.wake_wrong == 1 && wake.dead_zone == 200,
           "figures: a wrong wake decision");
    auto other = figures_of("e 1000 1 1000 1 1 80\nf -200 0 -200.15 0 1 120\nwake_x -50 0 -50.05 1 1 4050\n");
    expect(other.decision == 120, "figures: slowest decision, other order");
    expect_near(other.pin_error_worst, 0.15, 1e-9, "figures: worst pin error, other order");
    auto sequence = figures_of("e 1000 1 1000 1 1 80\nseq_a -2500 0 -2500 0 1 60\nseq_b 37 1 37 0 0 -1\n");
    expect(sequence.sequence_wrong == 1 && sequence.wrong_signs == 1 && sequence.wake_wrong == 0,
           "figures: a wrong decision after a large error of the other sign");
    auto glitch = figures_of("a 20 1 20 1 3 80\nb -20 0 -20 0 1 60\n");
    expect(glitch.glitches == 1 && glitch.blind_zone == 3980 && glitch.dead_zone == 20,
           "figures: a LATE that crossed three times is a glitch");

    expect_throw([] { figures_of("a 5 1 7.0 1 1 50\n"); }, "pin error", "figures: a pin error 2 ps off fails");
    auto schedule = one_a_case("a 5 1 5.0 0 0 -1\nb -10 0 -10.0 0 1 80\n");
    expect_throw([&] { parse_comparisons("a 5 1 5.0 0 1\nb -10 0 -10.0 0 1 80\n", schedule, "rows"); }, "fields for 7",
                 "figures: a row with a field missing fails");
    expect_throw([&] { parse_comparisons("a 5 1 5.0 0 0 -1\nb -10 0 -10.0 late 1 80\n", schedule, "rows"); },
                 "neither 0 nor 1", "figures: a word in place of LATE fails");
    expect_throw([&] { parse_comparisons("b -10 0 -10.0 0 1 80\na 5 1 5.0 0 0 -1\n", schedule, "rows"); },
                 "is called for", "figures: rows out of the schedule's order fail");
    expect_throw([&] { parse_comparisons("a 5 1 5.0 0 0 -1\n", schedule, "rows"); }, "1 found where 2",
                 "figures: the last comparison missing fails");
}

// The comparison table of the detector bench at tt, with its schedule
void test_recorded()
{
    const std::string cases_path = "tests/cases/detector_cases.txt";
    const std::string rows_path = "tests/cases/detector_comparisons_tt.txt";
    auto cases = parse_cases(read_text(cases_path), cases_path);
    auto text = read_text(rows_path);
    auto figures = detector_figures(parse_comparisons(text, cases, rows_path), 4000, 0.2);
    expect(figures.wrong_signs == 0 && figures.wake_wrong == 0 && figures.glitches == 0 && figures.comparisons == 148,
           "recorded tt: no wrong sign and 148 comparisons");
    expect(figures.dead_zone == 2 && figures.blind_zone == 25, "recorded tt: dead zone 2 ps and blind zone 25 ps");
    expect(format("%.1f", figures.decision) == "69.3" && format("%.3f", figures.pin_error_worst) == "0.055",
           "recorded tt: decision 69.3 ps and worst pin error 0.055 ps");

    auto damaged = [&](const std::string& name, const std::string& damaged_text, const std::string& message) {
        auto path = write(name, damaged_text);
        expect_throw([&] { parse_comparisons(read_text(path), cases, path); }, message, "recorded tt: " + name);
    };
    size_t lines = std::count(text.begin(), text.end(), '\n');
    auto drop = [&](size_t number) {
        std::istringstream stream(text);
        std::string line, result;
        for (size_t i = 1; std::getline(stream, line); ++i)
            if (i != number)
                result += line + "\n";
        return result;
    };
    damaged("row_missing.txt", drop(70), "147 found where 148");
    damaged("last_row_missing.txt", drop(lines), "147 found where 148");
    damaged("row_cut.txt", text.substr(0, text.size() - 3), "cut");
    damaged("no_newline.txt", text.substr(0, text.size() - 1), "cut");
    damaged("empty.txt", "", "empty");
    auto row = line_of(text, 10);
    damaged("word.txt", replace_line(text, 10, row.substr(0, row.rfind(' ')) + " slow"), "is not a number");
}

void test_cpu()
{
    auto first = write("cpu_a.log", "Circuit: case\nTotal analysis time (seconds) = 30.5\nend of run\n");
    auto second = write("cpu_b.log", "Total analysis time (seconds) = 89.5\n");
    expect_near(cpu_minutes({first, second}), 2.0, 1e-12, "cpu: 30.5 s and 89.5 s make 2 minutes");
    auto none = write("cpu_none.log", "Circuit: case\nend of run\n");
    expect_throw([&] { cpu_minutes({first, none}); }, "0 lines of 'Total analysis time'", "cpu: a log without its time fails");
    auto twice = write("cpu_twice.log", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n");
    expect_throw([&] { cpu_minutes({twice}); }, "2 lines of 'Total analysis time'", "cpu: a log with two times fails");
    auto word = write("cpu_word.log", "Total analysis time (seconds) = many\n");
    expect_throw([&] { cpu_minutes({word}); }, "is not a number", "cpu: a word in place of the time fails");
    auto cut = write("cpu_cut.log", "Total analysis time (seconds) = 30");
    expect_throw([&] { cpu_minutes({cut}); }, "cut", "cpu: a log without its last line end fails");
}

void test_command()
{
    std::string run = program + " ";
    auto figures = command_output(run + "figures tests/cases/detector_cases.txt tests/cases/detector_comparisons_tt.txt "
                                        "--period 4000 --pin-tolerance 0.2 2>/dev/null");
    expect(figures.find("dead_zone_ps = 2\nblind_zone_ps = 25\ndecision_ps = 69.3\n") != std::string::npos &&
               figures.find("comparisons = 148\npin_error_worst_ps = 0.055\n") != std::string::npos,
           "command: figures of the recorded tt table");
    auto cut = write("command_cut.txt", read_text("tests/cases/detector_comparisons_tt.txt").substr(0, 500));
    expect(command_output(run + "figures tests/cases/detector_cases.txt " + cut +
                          " --period 4000 --pin-tolerance 0.2 2>/dev/null") == "failed",
           "command: figures of a cut table fail");
    expect(command_output(run + "figures tests/cases/detector_cases.txt tests/cases/detector_comparisons_tt.txt "
                                "--period 4000 --pin-tolerance 0.01 2>/dev/null") == "failed",
           "command: a pin error beyond the tolerance fails");

    auto wave = write("command_late.txt", wave_text(late_wave()));
    auto schedule = write("command_cases.txt", "late|1000.0000||0|12000.0000|1020.0000 5020.0000 9020.0000|0|20 20 20|1 1 1\n");
    auto judged = command_output(run + "judge " + schedule + " late " + wave + " --vdd 0.7 --period 4000 --sample 2000");
    expect(judged.rfind("late 20 1 20.0000 1 1 80.00\n", 0) == 0, "command: judge prints each comparison");
    expect(command_output(run + "judge " + schedule + " early " + wave +
                          " --vdd 0.7 --period 4000 --sample 2000 2>/dev/null") == "failed",
           "command: judge of a case not in the schedule fails");
    expect(command_output(run + "retry-step 2p") == "0.8p\n", "command: retry step");
    expect(command_output(run + "cases --idle 1 --wake-errors 10 --wake-first 50 --comparisons 3 --period 4000 "
                                "--sample 2000 --standby-cycles 5 2>/dev/null") == "failed",
           "command: cases without their release times fail");
    expect(command_output(run + "cases --idle 1 --wake-errors 10 --wake-first 50 --comparisons 3 --period 4000 "
                                "--sample 2000 --standby-cycles 5 --release-high 300 --release-low 2500 "
                                "--sequences benches/detector_sequences.txt 2>/dev/null") == "failed",
           "command: sequences without the FB width fail");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::printf("usage: test_detector SCRATCH_FOLDER\n");
        return 1;
    }
    folder = argv[1];
    program = folder + "/detectormeas";
    try {
        test_judge();
        test_judge_sequence();
        test_judge_damage();
        test_delays();
        test_cases();
        test_sequences();
        test_deck();
        test_figures();
        test_recorded();
        test_cpu();
        test_command();
    } catch (const std::exception& error) {
        expect(false, std::string("unexpected error: ") + error.what());
    }
    return report("detector");
}
