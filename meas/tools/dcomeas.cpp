// dcomeas: readings of the DCO bench's fixed-code runs, the tuning table and the bench's figures
#include "../arguments.hpp"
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

using meas::split;

meas::Arguments parse(int argc, char** argv, const std::map<std::string, int>& counts)
{
    return meas::parse_arguments(argc, argv, 2, counts);
}

int run(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {{"--vdd", 1}, {"--step", 1}, {"--nodes", 1}, {"--supply", 1}, {"--wake", 4}});
    if (arguments.positional.size() != 2)
        return usage();
    meas::RunSettings settings;
    settings.vdd = arguments.number("--vdd");
    settings.step = arguments.number("--step");
    settings.nodes = split(arguments.text("--nodes"), ',');
    if (arguments.has("--supply"))
        settings.supply = arguments.text("--supply");

    auto steps = meas::read_schedule(arguments.positional[0]);
    auto wave = meas::read_table(arguments.positional[1]);
    meas::RunRecord record;
    record.readings = meas::read_run(wave, steps, settings);
    if (arguments.has("--wake")) {
        const auto& wake = arguments.values("--wake");
        record.has_wake = true;
        record.wake = meas::read_wake(wave, wake[0], wake[1], settings.supply, settings.vdd,
                                      meas::parse_number(wake[2], "--wake"), meas::parse_number(wake[3], "--wake"));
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
    auto table = meas::analyse(meas::read_tuning(arguments.text("--table")));
    auto points = meas::point_figures(meas::read_record(arguments.text("--points")),
                                      meas::read_record(arguments.text("--hot")),
                                      meas::read_record(arguments.text("--cold")),
                                      arguments.number("--vdd"), table);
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
