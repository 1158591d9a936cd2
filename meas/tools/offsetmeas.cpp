// offsetmeas: the offset bench's decks, decisions, flip-point search, draws and figures
#include "../arguments.hpp"
#include "../detector.hpp"
#include "../table.hpp"

#include <cstdio>
#include <map>
#include <string>

namespace {

using meas::MeasureError;

const char* usage =
    "usage: offsetmeas deck --error PS --late-start 0|1 --sample PS --ref-delay PS --fb-delay PS --width PS\n"
    "                       --period PS --max-step STEP --mismatch V\n"
    "       offsetmeas decision RUN --error PS --vdd V --period PS --sample PS\n"
    "       offsetmeas next DECISIONS --centre PS --span PS --widest PS --resolution PS\n"
    "       offsetmeas draws FIRST AGAIN SECOND\n"
    "       offsetmeas figures FLIPS --seeds N\n";

void need(const meas::Arguments& arguments, size_t count)
{
    if (arguments.positional.size() != count)
        throw MeasureError(std::string("wrong count of arguments\n") + usage);
}

// The case of one comparison from idle at a source error
meas::DetectorCase offset_case(const std::string& error, double sample_delay)
{
    auto placement = meas::offset_placement(meas::parse_number(error, "--error"), sample_delay);
    meas::DetectorCase item;
    item.name = "offset_" + error;
    item.ref_first = placement.ref_first;
    item.stop = placement.stop;
    item.fb_edges = {placement.fb_edge};
    item.errors = {error};
    return item;
}

int run(const std::string& verb, int argc, char** argv)
{
    std::map<std::string, int> counts = {
        {"--error", 1},    {"--late-start", 1}, {"--sample", 1}, {"--ref-delay", 1}, {"--fb-delay", 1},
        {"--width", 1},    {"--period", 1},     {"--max-step", 1}, {"--mismatch", 1}, {"--vdd", 1},
        {"--centre", 1},   {"--span", 1},       {"--widest", 1}, {"--resolution", 1}, {"--seeds", 1},
    };
    auto arguments = meas::parse_arguments(argc, argv, 2, counts);

    if (verb == "deck") {
        need(arguments, 0);
        auto item = offset_case(arguments.text("--error"), arguments.number("--sample"));
        const auto& late = arguments.text("--late-start");
        if (late != "0" && late != "1")
            throw MeasureError("--late-start must be 0 or 1");
        item.late_start = late == "1" ? 1 : 0;
        meas::DeckSettings settings;
        settings.ref_delay = arguments.number("--ref-delay");
        settings.fb_delay = arguments.number("--fb-delay");
        settings.fb_width = arguments.number("--width");
        settings.period = arguments.number("--period");
        settings.max_step = arguments.text("--max-step");
        meas::smaller_step(settings.max_step);
        settings.mismatch = arguments.text("--mismatch");
        std::fputs(meas::case_deck(item, settings, "offsetmeas deck").c_str(), stdout);
        return 0;
    }

    if (verb == "decision") {
        need(arguments, 1);
        const auto& path = arguments.positional[0];
        const auto& error = arguments.text("--error");
        double sample_delay = arguments.number("--sample");
        auto item = offset_case(error, sample_delay);
        meas::Placement placement;
        placement.ref_first = item.ref_first;
        placement.period = arguments.number("--period");
        placement.fb_edges = item.fb_edges;
        placement.stop = item.stop;
        auto comparisons = meas::judge_run(meas::read_table(path), meas::half_supply(arguments.number("--vdd")),
                                           placement, sample_delay, path);
        meas::check_count(comparisons.size(), 1, path + ": comparisons");
        std::printf("%s %.4f %d\n", error.c_str(), comparisons[0].pin_error, comparisons[0].late);
        return 0;
    }

    if (verb == "next") {
        need(arguments, 1);
        const auto& path = arguments.positional[0];
        auto decisions = meas::parse_decisions(meas::read_text(path), path);
        auto step = meas::flip_next(decisions, arguments.text("--centre"), arguments.text("--span"),
                                    arguments.number("--widest"), arguments.number("--resolution"), path);
        if (step.done)
            std::printf("flip %.3f\n", step.flip);
        else
            std::printf("run %s\n", step.error.c_str());
        return 0;
    }

    if (verb == "draws") {
        need(arguments, 3);
        std::string current[3];
        for (int i = 0; i < 3; ++i) {
            const auto& path = arguments.positional[i];
            current[i] = meas::draw_current(meas::read_text(path), path);
        }
        if (current[0] != current[1])
            throw MeasureError("one seed drew " + current[0] + " A and then " + current[1] + " A");
        if (current[0] == current[2])
            throw MeasureError("two seeds drew the same devices (" + current[0] + " A)");
        return 0;
    }

    if (verb == "figures") {
        need(arguments, 1);
        const auto& path = arguments.positional[0];
        double seeds = arguments.number("--seeds");
        if (!(seeds >= 1) || seeds != static_cast<int>(seeds))
            throw MeasureError("--seeds must be a whole number of at least 1");
        auto figures = meas::offset_figures(meas::read_text(path), static_cast<int>(seeds), path);
        std::printf("offset_ps = %.2f\n", figures.offset);
        std::printf("offset_hysteresis_ps = %.2f\n", figures.hysteresis);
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
        std::fprintf(stderr, "offsetmeas %s: %s\n", argv[1], error.what());
        return 1;
    }
}
