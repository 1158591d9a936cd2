// dcomeas: readings of the DCO bench's fixed-code runs, the tuning table and the bench's figures
#include "../dco.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>

namespace {

int usage()
{
    std::cerr << "usage: dcomeas run SCHEDULE WAVE --vdd V --step SECONDS --nodes COLUMN,... [--supply COLUMN]\n"
                 "                [--wake ENABLE_COLUMN TAP_COLUMN STANDBY_FROM STANDBY_TO]\n"
                 "       dcomeas table TUNING\n"
                 "       dcomeas figures --table TUNING --points RECORD --hot RECORD --cold RECORD --vdd V\n";
    return 2;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;

    const std::string& option(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end() || found->second.empty())
            throw meas::MeasureError(name + " must be given");
        return found->second.front();
    }
};

Arguments parse(int argc, char** argv, const std::map<std::string, int>& counts)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.rfind("--", 0) != 0) {
            arguments.positional.push_back(arg);
            continue;
        }
        auto count = counts.find(arg);
        if (count == counts.end())
            throw meas::MeasureError("unknown option " + arg);
        if (i + count->second >= argc)
            throw meas::MeasureError(arg + " needs " + std::to_string(count->second) + " values");
        auto& values = arguments.options[arg];
        if (!values.empty())
            throw meas::MeasureError(arg + " given twice");
        for (int k = 0; k < count->second; ++k)
            values.push_back(argv[++i]);
    }
    return arguments;
}

double value_of(const std::string& text, const std::string& name)
{
    size_t used = 0;
    double value = std::stod(text, &used);
    if (used != text.size())
        throw meas::MeasureError(name + ": '" + text + "' is not a number");
    return value;
}

int run(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {{"--vdd", 1}, {"--step", 1}, {"--nodes", 1}, {"--supply", 1}, {"--wake", 4}});
    if (arguments.positional.size() != 2)
        return usage();
    meas::RunSettings settings;
    settings.vdd = value_of(arguments.option("--vdd"), "--vdd");
    settings.step = value_of(arguments.option("--step"), "--step");
    settings.nodes = split(arguments.option("--nodes"), ',');
    if (arguments.options.count("--supply"))
        settings.supply = arguments.option("--supply");

    auto steps = meas::read_schedule(arguments.positional[0]);
    auto wave = meas::read_table(arguments.positional[1]);
    meas::RunRecord record;
    record.readings = meas::read_run(wave, steps, settings);
    if (arguments.options.count("--wake")) {
        const auto& wake = arguments.options["--wake"];
        record.has_wake = true;
        record.wake = meas::read_wake(wave, wake[0], wake[1], settings.supply, settings.vdd,
                                      value_of(wake[2], "--wake"), value_of(wake[3], "--wake"));
    }
    std::cout << meas::format_record(record);
    return 0;
}

int table(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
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
        parse(argc, argv, {{"--table", 1}, {"--points", 1}, {"--hot", 1}, {"--cold", 1}, {"--vdd", 1}});
    if (!arguments.positional.empty())
        return usage();
    auto table = meas::analyse(meas::read_tuning(arguments.option("--table")));
    auto points = meas::point_figures(meas::read_record(arguments.option("--points")),
                                      meas::read_record(arguments.option("--hot")),
                                      meas::read_record(arguments.option("--cold")),
                                      value_of(arguments.option("--vdd"), "--vdd"), table);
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

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string command = argv[1];
    try {
        if (command == "run")
            return run(argc, argv);
        if (command == "table")
            return table(argc, argv);
        if (command == "figures")
            return figures(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "dcomeas: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
