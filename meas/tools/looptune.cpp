// looptune: the loop bench's deck times, tuning schedules and sources, the frequencies they give and the codes for a target
#include "../arguments.hpp"
#include "../fit.hpp"
#include "../loop_plan.hpp"
#include "../table.hpp"
#include "../tune.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>

namespace {

int usage()
{
    std::cerr << "usage: looptune plan --temperature C --ratio N --tref S\n"
                 "       looptune schedule coarse\n"
                 "       looptune schedule fine --band B --estimate CODE --target GHZ\n"
                 "       looptune windows SCHEDULE --rows N --start S\n"
                 "       looptune sources WINDOWS --rows N --vdd V --props P,P,... --edge S\n"
                 "       looptune frequencies TABLE WINDOWS --rows N --vdd V [--out NAME]\n"
                 "       looptune band POINTS --rows N --target GHZ --highest BAND --mid CODE\n"
                 "       looptune fine POINTS --rows N --props P,P,... --target GHZ [--highest BAND]\n"
                 "       looptune dco POINTS --rows N --props P,P,... --temperature C\n"
                 "       looptune preset --fine CODE --offset LSB\n"
                 "       looptune times --fb-first S --fb-late-ps PS --cycles N --tref S\n"
                 "       looptune cpu RECORD --run LOG --stop S --tref S\n"
                 "       looptune value FILE NAME\n"
                 "       looptune latency TABLE --vdd V --clock NAME --fb NAME [--ckd4 NAME --from T]\n";
    return 2;
}

// options of each verb, each with one value, and the count of its files
const std::map<std::string, std::pair<std::map<std::string, int>, size_t>> verbs = {
    {"plan", {{{"--temperature", 1}, {"--ratio", 1}, {"--tref", 1}}, 0}},
    {"schedule", {{{"--band", 1}, {"--estimate", 1}, {"--target", 1}}, 1}},
    {"windows", {{{"--rows", 1}, {"--start", 1}}, 1}},
    {"sources", {{{"--rows", 1}, {"--vdd", 1}, {"--props", 1}, {"--edge", 1}}, 1}},
    {"frequencies", {{{"--rows", 1}, {"--vdd", 1}, {"--out", 1}}, 2}},
    {"band", {{{"--rows", 1}, {"--target", 1}, {"--highest", 1}, {"--mid", 1}}, 1}},
    {"fine", {{{"--rows", 1}, {"--props", 1}, {"--target", 1}, {"--highest", 1}}, 1}},
    {"dco", {{{"--rows", 1}, {"--props", 1}, {"--temperature", 1}}, 1}},
    {"preset", {{{"--fine", 1}, {"--offset", 1}}, 0}},
    {"times", {{{"--fb-first", 1}, {"--fb-late-ps", 1}, {"--cycles", 1}, {"--tref", 1}}, 0}},
    {"cpu", {{{"--run", 1}, {"--stop", 1}, {"--tref", 1}}, 1}},
    {"value", {{}, 2}},
    {"latency", {{{"--vdd", 1}, {"--clock", 1}, {"--fb", 1}, {"--ckd4", 1}, {"--from", 1}}, 1}},
};

int whole(const meas::Arguments& arguments, const std::string& name, int lowest, int highest)
{
    double value = arguments.number(name);
    if (!(value >= lowest && value <= highest) || value != std::floor(value))
        throw meas::MeasureError(name + " must be a whole number of " + std::to_string(lowest) + " to " +
                                 std::to_string(highest));
    return static_cast<int>(value);
}

double positive(const meas::Arguments& arguments, const std::string& name)
{
    double value = arguments.number(name);
    if (!(value > 0))
        throw meas::MeasureError(name + " must be positive");
    return value;
}

std::vector<meas::CodePoint> points_of(const meas::Arguments& arguments)
{
    const std::string& path = arguments.positional[0];
    return meas::parse_points(meas::read_text(path), whole(arguments, "--rows", 1, 1000), path);
}

// the points whose prop code is 16, the idle code at which the bank is tuned
std::vector<meas::CodePoint> idle_points(const std::vector<meas::CodePoint>& points, const std::vector<int>& props)
{
    meas::check_count(props.size(), points.size(), "prop codes for the points");
    std::vector<meas::CodePoint> idle;
    for (size_t i = 0; i < points.size(); ++i)
        if (props[i] == 16)
            idle.push_back(points[i]);
    return idle;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string verb = argv[1];
    auto found = verbs.find(verb);
    if (found == verbs.end())
        return usage();

    try {
        auto arguments = meas::parse_arguments(argc, argv, 2, found->second.first);
        const auto& files = arguments.positional;
        if (files.size() != found->second.second)
            return usage();

        if (verb == "plan") {
            auto plan = meas::start_plan(arguments.number("--temperature"), whole(arguments, "--ratio", 1, 64),
                                         positive(arguments, "--tref"));
            std::printf("t_release = %s\ntune_start = %s\ntarget_ghz = %s\nt_probe = %s\n", plan.t_release.c_str(),
                        plan.tune_start.c_str(), plan.target_ghz.c_str(), plan.t_probe.c_str());
        } else if (verb == "schedule") {
            if (files[0] == "coarse" && arguments.options.empty())
                std::fputs(meas::coarse_schedule().c_str(), stdout);
            else if (files[0] == "fine")
                std::fputs(meas::fine_schedule(whole(arguments, "--band", 0, 63), arguments.number("--estimate"),
                                               positive(arguments, "--target"))
                               .c_str(),
                           stdout);
            else
                return usage();
        } else if (verb == "windows") {
            auto schedule = meas::parse_schedule(meas::read_text(files[0]), whole(arguments, "--rows", 1, 1000), files[0]);
            std::fputs(meas::windows_text(schedule, arguments.number("--start")).c_str(), stdout);
        } else if (verb == "sources") {
            auto windows = meas::parse_windows(meas::read_text(files[0]), whole(arguments, "--rows", 1, 1000), files[0]);
            auto props = meas::code_list(arguments.text("--props"), 31, "--props");
            std::fputs(meas::tuning_sources(windows, props, positive(arguments, "--vdd"), positive(arguments, "--edge"))
                           .c_str(),
                       stdout);
        } else if (verb == "frequencies") {
            double vdd = positive(arguments, "--vdd");
            auto windows = meas::parse_windows(meas::read_text(files[1]), whole(arguments, "--rows", 1, 1000), files[1]);
            auto table = meas::read_table(files[0]);
            std::string out = arguments.has("--out") ? arguments.text("--out") : "ph0";
            auto edges = meas::rising_edges(table.columns[0], table.column(out), vdd / 2);
            try {
                auto points = meas::segment_frequencies(edges, windows, table.columns[0].back());
                std::fputs(meas::format_points(points).c_str(), stdout);
            } catch (const meas::MeasureError& error) {
                throw meas::MeasureError(files[0] + ": " + error.what());
            }
        } else if (verb == "band") {
            auto choice = meas::choose_band(points_of(arguments), positive(arguments, "--target"),
                                            whole(arguments, "--highest", 1, 63), arguments.number("--mid"));
            std::printf("band = %d\nfine = %.4f\n", choice.band, choice.fine);
        } else if (verb == "fine") {
            auto points = points_of(arguments);
            auto idle = idle_points(points, meas::code_list(arguments.text("--props"), 31, "--props"));
            for (const auto& point : idle)
                if (point.band != idle.front().band)
                    throw meas::MeasureError(files[0] + ": the codes at prop 16 lie in more than one band");
            char fine[32];
            std::snprintf(fine, sizeof fine, "%.4f", meas::fine_for_target(idle, positive(arguments, "--target")));
            std::printf("fine = %s\n", fine);
            // outside 8 to 56 the bench repeats the fine run in the next band
            int highest = arguments.has("--highest") ? whole(arguments, "--highest", 1, 63) : 63;
            auto next = meas::next_band(idle.front().band, meas::parse_number(fine, "fine"), highest);
            std::printf("inside = %d\n", next.inside ? 1 : 0);
            if (!next.inside)
                std::printf("next_band = %d\nnext_estimate = %s\n", next.band, next.estimate.c_str());
        } else if (verb == "dco") {
            // model parameter lines "dco band fine prop temperature_c f_ghz", prop 16 first
            auto points = points_of(arguments);
            auto props = meas::code_list(arguments.text("--props"), 31, "--props");
            meas::check_count(props.size(), points.size(), "prop codes for the points");
            double temperature = arguments.number("--temperature");
            if (temperature < -273)
                throw meas::MeasureError("--temperature lies below absolute zero");
            for (bool idle : {true, false})
                for (size_t i = 0; i < points.size(); ++i)
                    if ((props[i] == 16) == idle)
                        std::printf("dco %d %d %d %g %.7f\n", points[i].band, points[i].fine, props[i], temperature,
                                    points[i].f_ghz);
        } else if (verb == "preset") {
            auto preset = meas::preset_word(arguments.number("--fine"), arguments.number("--offset"));
            std::printf("preset_fine = %s\nword = %ld\n", preset.fine.c_str(), preset.word);
        } else if (verb == "times") {
            auto times = meas::loop_times(arguments.number("--fb-first"), arguments.number("--fb-late-ps"),
                                          whole(arguments, "--cycles", 2, 100000), positive(arguments, "--tref"));
            std::printf("t_ref0 = %s\nt_stop = %s\n", times.t_ref0.c_str(), times.t_stop.c_str());
        } else if (verb == "cpu") {
            auto totals = meas::cpu_totals(meas::read_text(files[0]), files[0], arguments.text("--run"),
                                           positive(arguments, "--stop"), positive(arguments, "--tref"));
            std::printf("run_cpu_s = %s\ncpu_s_per_ref_cycle = %.2f\ncpu_minutes = %.1f\n", totals.run_seconds.c_str(),
                        totals.per_ref_cycle, totals.minutes);
        } else if (verb == "value") {
            std::printf("%s\n", meas::value_of(meas::read_text(files[0]), files[1], files[0]).c_str());
        } else if (verb == "latency") {
            double vdd = arguments.number("--vdd", 0);
            std::string clock = arguments.has("--clock") ? arguments.text("--clock") : "";
            std::string fb = arguments.has("--fb") ? arguments.text("--fb") : "";
            std::string ckd4 = arguments.has("--ckd4") ? arguments.text("--ckd4") : "";
            double from = arguments.number("--from", -1);

            // from the DCO edge that retimes FB to FB, both at half supply
            if (!(vdd > 0) || clock.empty() || fb.empty())
                throw meas::MeasureError("the supply voltage, the clock and FB must be given");
            auto table = meas::read_table(files[0]);
            auto clock_edges = meas::rising_edges(table.columns[0], table.column(clock), vdd / 2);
            auto fb_edges = meas::rising_edges(table.columns[0], table.column(fb), vdd / 2);
            double divider_latency = meas::retiming_latency(clock_edges, fb_edges);

            // CKD4 from its DCO edge, over every CKD4 edge from `from` to the last DCO edge, after which
            // an edge's period is unknown. Both are read before either is printed, so a refused table
            // prints no figure.
            meas::Latency latency{};
            if (!ckd4.empty()) {
                if (!(from >= table.columns[0].front()) || clock_edges.empty() || !(from < clock_edges.back()))
                    throw meas::MeasureError("the CKD4 latency needs the time from which the divider runs (--from), "
                                             "before the last DCO edge");
                latency = meas::read_latency(table, clock, fb, ckd4, vdd, from, clock_edges.back());
            }
            std::printf("divider_latency_ps = %.3f\n", divider_latency * 1e12);
            if (!ckd4.empty())
                std::printf("ckd4_latency_ps = %.3f\nckd4_edges = %d\n", latency.ckd4_ps, latency.ckd4_edges);
        }
    } catch (const std::exception& error) {
        std::cerr << "looptune " << verb << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
