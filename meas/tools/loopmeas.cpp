// loopmeas: figures of a closed-loop run from an ngspice wrdata table
#include "../arguments.hpp"
#include "../loop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>

namespace {

int usage()
{
    std::cerr << "usage: loopmeas TABLE --vdd V --cycles N [--ref NAME] [--fb NAME] [--out NAME] [--supply NAME]\n"
                 "                [--window CYCLES] [--until SECONDS] [--csv FILE]\n";
    return 2;
}

int whole(const meas::Arguments& arguments, const std::string& name, int otherwise)
{
    double value = otherwise < 0 ? arguments.number(name) : arguments.number(name, otherwise);
    if (!(value >= 1 && value <= 1e6) || value != std::floor(value))
        throw meas::MeasureError(name + " must be a whole number of cycles");
    return static_cast<int>(value);
}

}  // namespace

int main(int argc, char** argv)
{
    meas::Settings settings;
    std::string table_path, csv_path;
    try {
        auto arguments = meas::parse_arguments(argc, argv, 1,
                                               {{"--vdd", 1}, {"--ref", 1}, {"--fb", 1}, {"--out", 1}, {"--supply", 1},
                                                {"--window", 1}, {"--until", 1}, {"--csv", 1}, {"--cycles", 1}});
        if (arguments.positional.size() != 1)
            return usage();
        table_path = arguments.positional[0];
        settings.vdd = arguments.number("--vdd");
        settings.cycles = whole(arguments, "--cycles", -1);
        settings.window = whole(arguments, "--window", settings.window);
        settings.until = arguments.number("--until", 0.0);
        for (auto [option, name] : {std::pair{"--ref", &settings.ref}, {"--fb", &settings.fb}, {"--out", &settings.out},
                                    {"--supply", &settings.supply}})
            if (arguments.has(option))
                *name = arguments.text(option);
        if (arguments.has("--csv"))
            csv_path = arguments.text("--csv");
    } catch (const std::exception& error) {
        std::cerr << "loopmeas: " << error.what() << "\n";
        return 2;
    }

    try {
        auto table = meas::read_table(table_path);
        meas::Figures figures;
        try {
            figures = meas::measure(table, settings);
        } catch (const meas::MeasureError& error) {
            throw meas::MeasureError(table_path + ": " + error.what());
        }

        if (!csv_path.empty()) {
            // fixed decimals, as the model writes its curve, so that stepcompare can refuse a cut number
            std::ofstream csv(csv_path);
            csv << "cycle,ref_time_ns,phase_error_ps\n";
            char row[96];
            for (size_t k = 0; k < figures.cycles.size(); ++k) {
                std::snprintf(row, sizeof row, "%zu,%.6f,%.4f\n", k, figures.cycles[k].ref_time * 1e9,
                              figures.cycles[k].error * 1e12);
                csv << row;
            }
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
