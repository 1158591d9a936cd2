// loopmeas: figures of a closed-loop run from an ngspice wrdata table
#include "../loop.hpp"

#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>

namespace {

int usage()
{
    std::cerr << "usage: loopmeas TABLE --vdd V [--ref NAME] [--fb NAME] [--out NAME] [--supply NAME]\n"
                 "                [--window CYCLES] [--until SECONDS] [--csv FILE]\n"
                 "                [--check N [--skip CYCLES] [--min-change-ppm PPM]]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    meas::Settings settings;
    meas::CheckSettings check_settings;
    std::string table_path, csv_path;

    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw meas::MeasureError(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--vdd")
                settings.vdd = std::stod(value());
            else if (arg == "--ref")
                settings.ref = value();
            else if (arg == "--fb")
                settings.fb = value();
            else if (arg == "--out")
                settings.out = value();
            else if (arg == "--supply")
                settings.supply = value();
            else if (arg == "--window")
                settings.window = std::stoi(value());
            else if (arg == "--until")
                settings.until = std::stod(value());
            else if (arg == "--check")
                check_settings.ratio = std::stoi(value());
            else if (arg == "--skip")
                check_settings.skip = std::stoi(value());
            else if (arg == "--min-change-ppm")
                check_settings.min_change_ppm = std::stod(value());
            else if (arg == "--csv")
                csv_path = value();
            else if (arg.rfind("--", 0) == 0)
                return usage();
            else
                table_path = arg;
        } catch (const std::exception& error) {
            std::cerr << "loopmeas: " << arg << ": " << error.what() << "\n";
            return 2;
        }
    }
    if (table_path.empty())
        return usage();

    try {
        auto table = meas::read_table(table_path);
        auto figures = meas::measure(table, settings);

        if (!csv_path.empty()) {
            std::ofstream csv(csv_path);
            csv << "cycle,ref_time_ns,phase_error_ps\n";
            for (size_t k = 0; k < figures.cycles.size(); ++k)
                csv << k << "," << figures.cycles[k].ref_time * 1e9 << "," << figures.cycles[k].error * 1e12
                    << "\n";
            if (!csv)
                throw meas::MeasureError("cannot write " + csv_path);
        }

        std::printf("lock_error_ps = %.4f\n", figures.lock_error_ps);
        std::printf("lock_ratio = %.6f\n", figures.lock_ratio);
        std::printf("power_mw = %.4f\n", figures.power_mw);
        std::printf("spur_dbc = %.2f\n", figures.spur_dbc);
        if (check_settings.ratio > 0) {
            auto result = meas::check(table, settings, check_settings);
            std::printf("count_errors = %d\n", result.count_errors);
            std::printf("sign_errors = %d\n", result.sign_errors);
            std::printf("judged_cycles = %d\n", result.judged);
            std::printf("smallest_change_ppm = %.2f\n", result.smallest_change_ppm);
        }
    } catch (const std::exception& error) {
        std::cerr << "loopmeas: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
