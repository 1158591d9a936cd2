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
                 "                [--window CYCLES] [--until SECONDS] [--csv FILE]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    meas::Settings settings;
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

        std::printf("first_error_ps = %.4f\n", figures.cycles.front().error * 1e12);
        std::printf("lock_error_ps = %.4f\n", figures.lock_error_ps);
        std::printf("lock_ratio = %.6f\n", figures.lock_ratio);
        std::printf("power_mw = %.4f\n", figures.power_mw);
        std::printf("spur_dbc = %.2f\n", figures.spur_dbc);

        // settling: the cycle from which the error stays inside each bound; none when it never does
        for (double bound_ps : {5.0, 10.0}) {
            int cycle = meas::settling_cycle(figures.cycles, bound_ps * 1e-12);
            if (cycle < 0)
                std::fprintf(stderr, "loopmeas: the phase error is outside %.0f ps at the last cycle\n", bound_ps);
            else
                std::printf("settle_cycles_%.0fps = %d\n", bound_ps, cycle);
        }
    } catch (const std::exception& error) {
        std::cerr << "loopmeas: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
