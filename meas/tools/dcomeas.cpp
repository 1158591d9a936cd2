// dcomeas: plans, decks and readings of the DCO bench's fixed-code runs, the tuning table and the bench's figures
#include "../arguments.hpp"
#include "../dco.hpp"
#include "../dco_deck.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>

namespace {

int usage()
{
    std::cerr << "usage: dcomeas plan probe [--full]\n"
                 "       dcomeas plan table --probe SCHEDULE RECORD --temp C\n"
                 "       dcomeas plan points --probe SCHEDULE RECORD --table TUNING --temp C\n"
                 "       dcomeas deck NAME --template DECK --netlist merged|full --vdd V --step PS --wake SECONDS [--temp C]\n"
                 "       dcomeas log LOG\n"
                 "       dcomeas half-step PS\n"
                 "       dcomeas run SCHEDULE WAVE --vdd V --step SECONDS --nodes COLUMN,... [--supply COLUMN]\n"
                 "                [--wake ENABLE_COLUMN TAP_COLUMN WAKE_SECONDS]\n"
                 "       dcomeas merge --merged SCHEDULE RECORD --full SCHEDULE RECORD\n"
                 "       dcomeas tuning --corner NAME SCHEDULE RECORD [SCHEDULE RECORD ...]\n"
                 "       dcomeas table TUNING\n"
                 "       dcomeas figures --table TUNING --points SCHEDULE RECORD --hot SCHEDULE RECORD\n"
                 "                --cold SCHEDULE RECORD --vdd V\n"
                 "       dcomeas cpu CPU_SECONDS RUN...\n"
                 "       dcomeas core PLL_CORE_NETLIST\n";
    return 2;
}

using meas::split;

meas::Arguments parse(int argc, char** argv, int first, const std::map<std::string, int>& counts)
{
    return meas::parse_arguments(argc, argv, first, counts);
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file)
        throw meas::MeasureError("cannot write " + path);
}

// A record read together with the schedule of its run, which it must match
meas::RunRecord checked_record(const std::vector<std::string>& pair)
{
    auto steps = meas::read_timed_schedule(pair.at(0));
    auto record = meas::read_record(pair.at(1));
    meas::check_record(record, steps, pair.at(1));
    return record;
}

// plans

void write_runs(const std::vector<meas::RunPlan>& runs)
{
    for (const auto& run : runs)
        write_file("schedule_" + run.name + ".txt", meas::format_schedule(run.steps));
    std::cout << meas::format_runs(runs);
}

int plan(int argc, char** argv)
{
    if (argc < 3)
        return usage();
    std::string what = argv[2];
    if (what == "probe") {
        auto arguments = parse(argc, argv, 3, {{"--full", 0}});
        if (!arguments.positional.empty())
            return usage();
        auto steps = meas::probe_schedule();
        std::vector<meas::RunPlan> runs = {{"probe", "2", "1e-10", "merged", "", steps}};
        // merged against full netlist: the slowest code from the same start
        if (arguments.has("--full"))
            runs.push_back({"full", "2", "1e-10", "full", "", {steps.front()}});
        write_runs(runs);
        return 0;
    }

    auto arguments = parse(argc, argv, 3, {{"--probe", 2}, {"--table", 1}, {"--temp", 1}});
    if (!arguments.positional.empty())
        return usage();
    auto model = meas::period_model(checked_record(arguments.values("--probe")));
    const std::string& temperature = arguments.text("--temp");
    if (what == "table") {
        write_runs(meas::table_runs(model, meas::parse_number(temperature, "--temp")));
        return 0;
    }
    if (what == "points") {
        write_runs(meas::point_runs(meas::read_tuning(arguments.text("--table")), model, temperature));
        return 0;
    }
    return usage();
}

// decks and runs

int deck(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2,
                           {{"--template", 1}, {"--netlist", 1}, {"--vdd", 1}, {"--step", 1}, {"--wake", 1}, {"--temp", 1}});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string name = arguments.positional[0];
    const std::string netlist = arguments.text("--netlist");
    if (netlist != "merged" && netlist != "full")
        throw meas::MeasureError("--netlist is merged or full, not " + netlist);
    auto steps = meas::read_timed_schedule("schedule_" + name + ".txt");
    std::string temperature = arguments.has("--temp") ? arguments.text("--temp") : "";
    if (!temperature.empty())
        meas::parse_number(temperature, "--temp");
    write_file("run_" + name + ".spice",
               meas::run_file(steps, arguments.number("--vdd"), arguments.text("--step"), arguments.number("--wake"),
                              temperature, "wave_" + name + ".txt"));
    write_file("deck_" + name + ".sp",
               meas::run_deck(meas::read_text(arguments.text("--template")), "run_" + name, netlist == "full"));
    return 0;
}

// exit 3 asks for the run again at half the step
int log_command(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string& path = arguments.positional[0];
    std::string reason;
    switch (meas::check_log(meas::read_text(path), reason)) {
    case meas::LogState::complete:
        return 0;
    case meas::LogState::timestep:
        std::cerr << "dcomeas: " << path << " stopped on too small a time step: " << reason << "\n";
        return 3;
    case meas::LogState::failed:
        break;
    }
    std::cerr << "dcomeas: " << path << ": " << reason << "\n";
    return 1;
}

int half_step(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {});
    if (arguments.positional.size() != 1)
        return usage();
    std::cout << meas::half_step(arguments.positional[0]) << "\n";
    return 0;
}

int run(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {{"--vdd", 1}, {"--step", 1}, {"--nodes", 1}, {"--supply", 1}, {"--wake", 3}});
    if (arguments.positional.size() != 2)
        return usage();
    meas::RunSettings settings;
    settings.vdd = arguments.number("--vdd");
    settings.step = arguments.number("--step");
    settings.nodes = split(arguments.text("--nodes"), ',');
    if (arguments.has("--supply"))
        settings.supply = arguments.text("--supply");

    auto steps = meas::read_timed_schedule(arguments.positional[0]);
    auto wave = meas::read_table(arguments.positional[1]);
    meas::RunRecord record;
    try {
        record.readings = meas::read_run(wave, steps, settings);
        meas::check_record(record, steps, arguments.positional[0]);

        // standby current over the last 0.8 ns before the wake, after the start from zero has settled
        if (arguments.has("--wake")) {
            const auto& wake = arguments.values("--wake");
            double at = meas::parse_number(wake[2], "--wake");
            auto rounded = [](double t) {
                char text[32];
                std::snprintf(text, sizeof text, "%.6e", t);
                return std::strtod(text, nullptr);
            };
            record.has_wake = true;
            record.wake = meas::read_wake(wave, wake[0], wake[1], settings.supply, settings.vdd, rounded(at - 0.8e-9),
                                          rounded(at - 20e-12), settings.nodes.front());
        }
    } catch (const meas::MeasureError& error) {
        throw meas::MeasureError(arguments.positional[1] + ": " + error.what());
    }
    std::cout << meas::format_record(record);
    return 0;
}

// figures

int merge(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {{"--merged", 2}, {"--full", 2}});
    if (!arguments.positional.empty())
        return usage();
    double error = meas::merge_error_ppm(checked_record(arguments.values("--merged")),
                                         checked_record(arguments.values("--full")));
    if (!(error <= 20 && error >= -20)) {
        std::fprintf(stderr, "dcomeas: merged and full netlists differ by %.2f ppm at band 63, fine 56\n", error);
        return 1;
    }
    std::printf("merge_error_ppm = %.2f\n", error);
    return 0;
}

int tuning(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {{"--corner", 1}});
    if (arguments.positional.empty() || arguments.positional.size() % 2 != 0)
        return usage();
    std::vector<meas::RunRecord> records;
    for (size_t i = 0; i < arguments.positional.size(); i += 2)
        records.push_back(checked_record({arguments.positional[i], arguments.positional[i + 1]}));
    std::cout << meas::tuning_text(records, arguments.text("--corner"));
    return 0;
}

int table(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {});
    if (arguments.positional.size() != 1)
        return usage();
    auto tuning = meas::read_tuning(arguments.positional[0]);
    auto figures = meas::analyse(tuning);
    std::printf("f_high_ghz = %.5f\n", figures.f_high);
    std::printf("f_low_ghz = %.5f\n", figures.f_low);
    std::printf("overlap_min_pct = %.3f\n", figures.overlap_min_pct);
    std::printf("overlap_min_band = %d\n", figures.overlap_min_band);
    std::printf("band_step_lsb_min = %.3f\n", figures.band_step_lsb_min);
    std::printf("band_step_lsb_max = %.3f\n", figures.band_step_lsb_max);
    std::printf("band_step_period_lsb_min = %.3f\n", figures.band_step_period_lsb_min);
    std::printf("band_step_period_lsb_max = %.3f\n", figures.band_step_period_lsb_max);
    std::printf("band_step_period_min_band = %d\n", figures.band_step_period_min_band);
    std::printf("band_step_period_max_band = %d\n", figures.band_step_period_max_band);
    std::printf("fine_lsb_max_pct = %.4f\n", figures.fine_lsb_max_pct);
    std::printf("fine_span_steps_min = %.3f\n", figures.fine_span_steps_min);
    std::printf("search_table_f_max_ghz = %.5f\n", figures.search_f_max);
    std::printf("search_band = %d\n", figures.search_band);
    const std::pair<const char*, double> targets[] = {{"3g0", 3.0}, {"4g0", 4.0}, {"4g5", 4.5}};
    for (const auto& [label, f] : targets) {
        auto code = meas::code_for(tuning, f);
        std::printf("band_%s = %d\n", label, code.band);
        std::printf("fine_%s = %d\n", label, code.fine);
    }
    return 0;
}

int figures(int argc, char** argv)
{
    auto arguments =
        parse(argc, argv, 2, {{"--table", 1}, {"--points", 2}, {"--hot", 2}, {"--cold", 2}, {"--vdd", 1}});
    if (!arguments.positional.empty())
        return usage();
    auto table = meas::analyse(meas::read_tuning(arguments.text("--table")));
    auto points = meas::point_figures(checked_record(arguments.values("--points")),
                                      checked_record(arguments.values("--hot")),
                                      checked_record(arguments.values("--cold")), arguments.number("--vdd"), table);
    std::printf("f_high_ghz = %.5f\n", table.f_high);
    std::printf("f_low_ghz = %.5f\n", table.f_low);
    std::printf("overlap_min_pct = %.3f\n", table.overlap_min_pct);
    std::printf("band_step_lsb_min = %.3f\n", table.band_step_lsb_min);
    std::printf("band_step_lsb_max = %.3f\n", table.band_step_lsb_max);
    std::printf("band_step_period_lsb_min = %.3f\n", table.band_step_period_lsb_min);
    std::printf("band_step_period_lsb_max = %.3f\n", table.band_step_period_lsb_max);
    std::printf("fine_lsb_max_pct = %.4f\n", table.fine_lsb_max_pct);
    std::printf("fine_span_steps_min = %.3f\n", table.fine_span_steps_min);
    std::printf("f_4g_ghz = %.5f\n", points.f_4g);
    std::printf("standby_pct = %.4f\n", points.standby_pct);
    std::printf("start_ps = %.1f\n", points.start_ps);
    std::printf("drift_hot_pct = %.4f\n", points.drift_hot_pct);
    std::printf("drift_cold_pct = %.4f\n", points.drift_cold_pct);
    std::printf("prop_lsb_ppm = %.3f\n", points.prop_lsb_ppm);
    std::printf("power_mw_3g0 = %.4f\n", points.power_mw_3g0);
    std::printf("power_mw_4g5 = %.4f\n", points.power_mw_4g5);
    std::printf("f_3g0_ghz = %.5f\n", points.f_3g0);
    std::printf("f_4g5_ghz = %.5f\n", points.f_4g5);
    std::printf("search_f_max_ghz = %.5f\n", points.search_f_max);
    return 0;
}

int cpu(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {});
    if (arguments.positional.size() < 2)
        return usage();
    const std::string& path = arguments.positional[0];
    std::vector<std::string> runs(arguments.positional.begin() + 1, arguments.positional.end());
    std::printf("cpu_minutes = %.2f\n", meas::cpu_minutes(meas::read_text(path), runs, path));
    return 0;
}

int core(int argc, char** argv)
{
    auto arguments = parse(argc, argv, 2, {});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string& path = arguments.positional[0];
    try {
        std::cout << meas::core_instance(meas::read_text(path));
    } catch (const meas::MeasureError& error) {
        throw meas::MeasureError(path + ": " + error.what());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    const std::map<std::string, int (*)(int, char**)> commands = {
        {"plan", plan}, {"deck", deck},   {"log", log_command},         {"half-step", half_step}, {"run", run},
        {"merge", merge}, {"tuning", tuning}, {"table", table}, {"figures", figures},     {"cpu", cpu},
        {"core", core}};
    auto command = commands.find(argv[1]);
    if (command == commands.end())
        return usage();
    try {
        return command->second(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "dcomeas: " << error.what() << "\n";
        return 1;
    }
}
