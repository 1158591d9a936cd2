// dividermeas: the divider bench's run decks, the counts of each run and the bench's figures
#include "../arguments.hpp"
#include "../divider.hpp"

#include <cstdio>
#include <exception>
#include <iostream>
#include <map>

namespace {

int usage()
{
    std::cerr << "usage: dividermeas deck RUN... --step-limit S [--above F] [--sweep START RATIO TOP]\n"
                 "       dividermeas counts LOG WAVE RUN... --vdd V --step-limit S [--above F] [--sweep START RATIO TOP]\n"
                 "       dividermeas figures --counts FILE,... --wakes FILE,... --sweeps FILE,... --sweep START RATIO TOP\n"
                 "       dividermeas cpu LOG...\n"
                 "RUN is running|low|high RATIO:PRESET:EDGES... or ramp RATIO\n";
    return 2;
}

const std::map<std::string, int> run_options = {{"--step-limit", 1}, {"--above", 1}, {"--sweep", 3}, {"--vdd", 1}};

meas::DividerSettings settings_of(const meas::Arguments& arguments)
{
    meas::DividerSettings settings;
    settings.step_limit = arguments.number("--step-limit");
    settings.above = arguments.number("--above", settings.above);
    if (arguments.has("--sweep")) {
        const auto& sweep = arguments.values("--sweep");
        settings.sweep_start = meas::parse_number(sweep[0], "--sweep start");
        settings.sweep_ratio = meas::parse_number(sweep[1], "--sweep ratio");
        settings.sweep_top = meas::parse_number(sweep[2], "--sweep top");
    }
    return settings;
}

int deck(int argc, char** argv)
{
    auto arguments = meas::parse_arguments(argc, argv, 2, run_options);
    if (arguments.positional.empty() || arguments.has("--vdd"))
        return usage();
    auto run = meas::plan_divider_run(arguments.positional, settings_of(arguments));
    std::cout << run.deck;
    return 0;
}

int counts(int argc, char** argv)
{
    auto arguments = meas::parse_arguments(argc, argv, 2, run_options);
    if (arguments.positional.size() < 3)
        return usage();
    const auto& log = arguments.positional[0];
    const auto& wave_path = arguments.positional[1];
    std::vector<std::string> words(arguments.positional.begin() + 2, arguments.positional.end());
    auto run = meas::plan_divider_run(words, settings_of(arguments));

    size_t rows = meas::check_divider_log(meas::read_text(log), run, log);
    auto wave = meas::read_table(wave_path);
    meas::check_count(wave.columns[0].size(), rows, wave_path + " rows against the rows that " + log + " states");
    try {
        std::cout << meas::format_counts(meas::count_divider(wave, run, arguments.number("--vdd")));
    } catch (const meas::MeasureError& error) {
        throw meas::MeasureError(wave_path + ": " + error.what());
    }
    return 0;
}

std::vector<meas::NamedCounts> read_list(const meas::Arguments& arguments, const std::string& option)
{
    std::vector<meas::NamedCounts> list;
    for (const auto& path : meas::split(arguments.text(option), ',')) {
        // a run is named by its folder
        auto slash = path.rfind('/');
        std::string folder = slash == std::string::npos ? "" : path.substr(0, slash);
        std::string name = folder.substr(folder.rfind('/') + 1);
        if (name.empty())
            name = path;
        list.push_back({name, meas::read_counts(path)});
    }
    return list;
}

int figures(int argc, char** argv)
{
    auto arguments =
        meas::parse_arguments(argc, argv, 2, {{"--counts", 1}, {"--wakes", 1}, {"--sweeps", 1}, {"--sweep", 3}});
    if (!arguments.positional.empty())
        return usage();
    const auto& sweep = arguments.values("--sweep");
    meas::DividerSettings settings;
    settings.sweep_start = meas::parse_number(sweep[0], "--sweep start");
    settings.sweep_ratio = meas::parse_number(sweep[1], "--sweep ratio");
    settings.sweep_top = meas::parse_number(sweep[2], "--sweep top");

    auto figures = meas::divider_figures(read_list(arguments, "--counts"), read_list(arguments, "--wakes"),
                                         read_list(arguments, "--sweeps"), meas::sweep_frequencies(settings));
    for (const auto& note : figures.notes)
        std::cerr << "divider: " << note << "\n";
    std::printf("count_errors = %d\n", figures.count_errors);
    std::printf("wake_count_errors = %d\n", figures.wake_count_errors);
    std::printf("f_max_ghz = %s\n", figures.f_max_ghz.c_str());
    std::printf("tc_setup_ps = %.2f\n", figures.tc_setup_ps);
    std::printf("tc_hold_ps = %.2f\n", figures.tc_hold_ps);
    return 0;
}

int cpu(int argc, char** argv)
{
    auto arguments = meas::parse_arguments(argc, argv, 2, {});
    if (arguments.positional.empty())
        return usage();
    double seconds = 0.0;
    for (const auto& log : arguments.positional)
        seconds += meas::analysis_seconds(meas::read_text(log), log);
    std::printf("cpu_minutes = %.1f\n", seconds / 60);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string verb = argv[1];
    try {
        if (verb == "deck")
            return deck(argc, argv);
        if (verb == "counts")
            return counts(argc, argv);
        if (verb == "figures")
            return figures(argc, argv);
        if (verb == "cpu")
            return cpu(argc, argv);
    } catch (const meas::MeasureError& error) {
        std::cerr << "dividermeas " << verb << ": " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "dividermeas " << verb << ": " << error.what() << "\n";
        return 1;
    }
    return usage();
}
