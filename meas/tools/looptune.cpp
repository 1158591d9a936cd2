// looptune: frequencies of the loop bench's tuning runs, and the band and fine code for a target
#include "../fit.hpp"
#include "../table.hpp"
#include "../tune.hpp"

#include <cstdio>
#include <iostream>

namespace {

int usage()
{
    std::cerr << "usage: looptune frequencies TABLE SCHEDULE --vdd V [--out NAME]\n"
                 "       looptune band POINTS --target GHZ --highest BAND --mid CODE\n"
                 "       looptune fine POINTS --target GHZ\n"
                 "       looptune dco POINTS --prop CODE --temperature C\n"
                 "       looptune latency TABLE --vdd V --clock NAME --fb NAME [--ckd4 NAME --from T]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3)
        return usage();
    std::string verb = argv[1];
    std::vector<std::string> files;
    double vdd = 0, target = 0, mid = 32, temperature = -1000;
    int highest = 63, prop = -1;
    std::string out = "ph0", clock, fb, ckd4;
    double from = -1;

    try {
        for (int i = 2; i < argc; ++i) {
            std::string arg = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc)
                    throw meas::MeasureError(arg + " needs a value");
                return argv[++i];
            };
            if (arg == "--vdd")
                vdd = std::stod(value());
            else if (arg == "--target")
                target = std::stod(value());
            else if (arg == "--highest")
                highest = std::stoi(value());
            else if (arg == "--mid")
                mid = std::stod(value());
            else if (arg == "--out")
                out = value();
            else if (arg == "--prop")
                prop = std::stoi(value());
            else if (arg == "--temperature")
                temperature = std::stod(value());
            else if (arg == "--clock")
                clock = value();
            else if (arg == "--fb")
                fb = value();
            else if (arg == "--ckd4")
                ckd4 = value();
            else if (arg == "--from")
                from = meas::parse_number(value(), arg);
            else if (arg.rfind("--", 0) == 0)
                return usage();
            else
                files.push_back(arg);
        }

        if (verb == "frequencies" && files.size() == 2) {
            if (!(vdd > 0))
                throw meas::MeasureError("the supply voltage must be given");
            auto table = meas::read_table(files[0]);
            auto edges = meas::rising_edges(table.columns[0], table.column(out), vdd / 2);
            auto points = meas::segment_frequencies(edges, meas::parse_windows(meas::read_text(files[1])));
            for (const auto& point : points)
                std::printf("%d %d %.7f\n", point.band, point.fine, point.f_ghz);
        } else if (verb == "band" && files.size() == 1) {
            if (!(target > 0))
                throw meas::MeasureError("the target must be given");
            auto choice = meas::choose_band(meas::parse_points(meas::read_text(files[0])), target, highest, mid);
            std::printf("band = %d\nfine = %.4f\n", choice.band, choice.fine);
        } else if (verb == "fine" && files.size() == 1) {
            if (!(target > 0))
                throw meas::MeasureError("the target must be given");
            auto points = meas::parse_points(meas::read_text(files[0]));
            std::printf("fine = %.4f\n", meas::fine_for_target(points, target));
        } else if (verb == "dco" && files.size() == 1) {
            // model parameter lines: band fine prop temperature_c f_ghz
            if (prop < 0 || prop > 31 || temperature < -273)
                throw meas::MeasureError("the prop code and the temperature must be given");
            for (const auto& point : meas::parse_points(meas::read_text(files[0])))
                std::printf("dco %d %d %d %g %.7f\n", point.band, point.fine, prop, temperature, point.f_ghz);
        } else if (verb == "latency" && files.size() == 1) {
            // from the DCO edge that retimes FB to FB, both at half supply
            if (!(vdd > 0) || clock.empty() || fb.empty())
                throw meas::MeasureError("the supply voltage, the clock and FB must be given");
            auto table = meas::read_table(files[0]);
            auto clock_edges = meas::rising_edges(table.columns[0], table.column(clock), vdd / 2);
            auto fb_edges = meas::rising_edges(table.columns[0], table.column(fb), vdd / 2);
            std::printf("divider_latency_ps = %.3f\n", meas::retiming_latency(clock_edges, fb_edges) * 1e12);

            // CKD4 from its DCO edge, over every CKD4 edge from `from` to the last DCO edge, after which
            // an edge's period is unknown
            if (!ckd4.empty()) {
                if (!(from >= table.columns[0].front()) || clock_edges.empty() || !(from < clock_edges.back()))
                    throw meas::MeasureError("the CKD4 latency needs the time from which the divider runs (--from), "
                                             "before the last DCO edge");
                auto latency = meas::read_latency(table, clock, fb, ckd4, vdd, from, clock_edges.back());
                std::printf("ckd4_latency_ps = %.3f\nckd4_edges = %d\n", latency.ckd4_ps, latency.ckd4_edges);
            }
        } else {
            return usage();
        }
    } catch (const std::exception& error) {
        std::cerr << "looptune: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
