// detectormeas: the detector bench's cases, case decks, comparisons and figures
#include "../arguments.hpp"
#include "../detector.hpp"
#include "../table.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <string>

namespace {

using meas::MeasureError;

const char* usage =
    "usage: detectormeas cases --idle LIST --wake-errors LIST --wake-first LIST --comparisons N --period PS\n"
    "                          --sample PS --standby-cycles N --release-high PS --release-low PS\n"
    "                          [--sequences FILE --width PS]\n"
    "       detectormeas deck CASES NAME --ref-delay PS --fb-delay PS --entry PS --width PS --period PS\n"
    "                         --max-step STEP [--mismatch V]\n"
    "       detectormeas retry-step STEP\n"
    "       detectormeas delays RUN --vdd V --ref-source PS --fb-source PS --period PS\n"
    "       detectormeas judge CASES NAME RUN --vdd V --period PS --sample PS\n"
    "       detectormeas figures CASES COMPARISONS --period PS --pin-tolerance PS\n"
    "       detectormeas cpu LOG...\n";

void need(const meas::Arguments& arguments, size_t count)
{
    if (arguments.positional.size() != count)
        throw MeasureError(std::string("wrong count of arguments\n") + usage);
}

std::vector<std::string> list(const meas::Arguments& arguments, const std::string& name)
{
    return meas::words_of(arguments.text(name));
}

int whole(const meas::Arguments& arguments, const std::string& name)
{
    double value = arguments.number(name);
    if (value != static_cast<int>(value))
        throw MeasureError(name + " must be a whole number");
    return static_cast<int>(value);
}

int run(const std::string& verb, int argc, char** argv)
{
    std::map<std::string, int> counts = {
        {"--idle", 1},        {"--wake-errors", 1}, {"--wake-first", 1},     {"--comparisons", 1},
        {"--period", 1},      {"--sample", 1},      {"--standby-cycles", 1}, {"--release-high", 1},
        {"--release-low", 1}, {"--ref-delay", 1},   {"--fb-delay", 1},       {"--entry", 1},
        {"--width", 1},       {"--max-step", 1},    {"--mismatch", 1},       {"--vdd", 1},
        {"--ref-source", 1},  {"--fb-source", 1},   {"--pin-tolerance", 1},  {"--sequences", 1},
    };
    auto arguments = meas::parse_arguments(argc, argv, 2, counts);

    if (verb == "cases") {
        need(arguments, 0);
        meas::CaseSettings settings;
        settings.idle_magnitudes = list(arguments, "--idle");
        settings.wake_errors = list(arguments, "--wake-errors");
        settings.wake_first = list(arguments, "--wake-first");
        settings.comparisons = whole(arguments, "--comparisons");
        settings.period = arguments.number("--period");
        settings.sample_delay = arguments.number("--sample");
        settings.standby_cycles = whole(arguments, "--standby-cycles");
        settings.release_high = arguments.text("--release-high");
        settings.release_low = arguments.text("--release-low");
        auto cases = meas::detector_cases(settings);
        if (arguments.has("--sequences")) {
            const auto& path = arguments.text("--sequences");
            auto more = meas::sequence_cases(meas::read_text(path), settings, arguments.number("--width"), path);
            cases.insert(cases.end(), more.begin(), more.end());
        }
        for (const auto& item : cases)
            std::printf("%s\n", meas::case_line(item).c_str());
        return 0;
    }

    if (verb == "deck") {
        need(arguments, 2);
        const auto& path = arguments.positional[0];
        auto cases = meas::parse_cases(meas::read_text(path), path);
        meas::DeckSettings settings;
        settings.ref_delay = arguments.number("--ref-delay");
        settings.fb_delay = arguments.number("--fb-delay");
        settings.entry = arguments.number("--entry");
        settings.fb_width = arguments.number("--width");
        settings.period = arguments.number("--period");
        settings.max_step = arguments.text("--max-step");
        meas::smaller_step(settings.max_step);
        if (arguments.has("--mismatch"))
            settings.mismatch = arguments.text("--mismatch");
        const auto& item = meas::find_case(cases, arguments.positional[1], path);
        std::fputs(meas::case_deck(item, settings, "detectormeas deck").c_str(), stdout);
        return 0;
    }

    if (verb == "retry-step") {
        need(arguments, 1);
        std::printf("%s\n", meas::smaller_step(arguments.positional[0]).c_str());
        return 0;
    }

    if (verb == "delays") {
        need(arguments, 1);
        const auto& path = arguments.positional[0];
        auto delays = meas::pin_delays(meas::read_table(path), meas::half_supply(arguments.number("--vdd")),
                                       arguments.number("--ref-source"), arguments.number("--fb-source"),
                                       arguments.number("--period"), path);
        std::printf("%.4f %.4f\n", delays.ref, delays.fb);
        return 0;
    }

    if (verb == "judge") {
        need(arguments, 3);
        const auto& schedule = arguments.positional[0];
        const auto& path = arguments.positional[2];
        auto cases = meas::parse_cases(meas::read_text(schedule), schedule);
        const auto& item = meas::find_case(cases, arguments.positional[1], schedule);
        meas::Placement placement;
        placement.ref_first = item.ref_first;
        placement.period = arguments.number("--period");
        placement.skip = item.skip;
        placement.fb_edges = item.fb_edges;
        placement.stop = item.stop;
        placement.expected = item.expected;
        auto comparisons = meas::judge_run(meas::read_table(path), meas::half_supply(arguments.number("--vdd")),
                                           placement, arguments.number("--sample"), path);
        for (size_t k = 0; k < comparisons.size(); ++k)
            std::printf("%s\n", meas::comparison_line(item, k, comparisons[k]).c_str());
        return 0;
    }

    if (verb == "figures") {
        need(arguments, 2);
        const auto& schedule = arguments.positional[0];
        const auto& path = arguments.positional[1];
        auto cases = meas::parse_cases(meas::read_text(schedule), schedule);
        auto rows = meas::parse_comparisons(meas::read_text(path), cases, path);
        auto figures = meas::detector_figures(rows, arguments.number("--period"), arguments.number("--pin-tolerance"));
        for (const auto& row : rows)
            if (row.late != row.expected)
                std::fprintf(stderr, "# wrong: %s\n", row.line.c_str());
        std::printf("wrong_signs = %d\n", figures.wrong_signs);
        std::printf("wake_wrong = %d\n", figures.wake_wrong);
        std::printf("sequence_wrong = %d\n", figures.sequence_wrong);
        std::printf("dead_zone_ps = %g\n", figures.dead_zone);
        std::printf("blind_zone_ps = %g\n", figures.blind_zone);
        std::printf("decision_ps = %.1f\n", figures.decision);
        std::printf("late_glitches = %d\n", figures.glitches);
        std::printf("comparisons = %d\n", figures.comparisons);
        std::printf("pin_error_worst_ps = %.3f\n", figures.pin_error_worst);
        return 0;
    }

    if (verb == "cpu") {
        if (arguments.positional.empty())
            throw MeasureError(std::string("no run logs given\n") + usage);
        std::printf("cpu_minutes = %.1f\n", meas::cpu_minutes(arguments.positional));
        return 0;
    }

    throw MeasureError("unknown verb '" + verb + "'\n" + usage);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 1;
    }
    try {
        return run(argv[1], argc, argv);
    } catch (const MeasureError& error) {
        std::fprintf(stderr, "detectormeas %s: %s\n", argv[1], error.what());
        return 1;
    }
}
