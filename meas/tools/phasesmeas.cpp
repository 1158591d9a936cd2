// phasesmeas: the phases bench's run windows, band search, figures of each run and closing summary
#include "../arguments.hpp"
#include "../phases.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <string>
#include <vector>

namespace {

int usage()
{
    std::cerr << "usage: phasesmeas measure TABLE --vdd V --from SECONDS --to SECONDS --max-step SECONDS\n"
                 "       phasesmeas window SETTLE PERIOD CYCLES\n"
                 "       phasesmeas band TARGET_GHZ TOP_BAND [BAND FIGURES]...\n"
                 "       phasesmeas band-bits NETLIST\n"
                 "       phasesmeas seeds COUNT SEEDS_FILE\n"
                 "       phasesmeas summary FOLDER --seeds COUNT --kept SEEDS_FILE --bands LOW HIGH\n"
                 "       phasesmeas cpu TIMES\n";
    return 2;
}

int integer(const std::string& word, const std::string& where)
{
    double value = meas::parse_number(word, where);
    if (value != static_cast<int>(value))
        throw meas::MeasureError(where + ": '" + word + "' is not a whole number");
    return static_cast<int>(value);
}

meas::Arguments parse(int argc, char** argv, const std::map<std::string, int>& counts)
{
    return meas::parse_arguments(argc, argv, 2, counts);
}

// figures of one run's table
int measure(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {{"--vdd", 1}, {"--from", 1}, {"--to", 1}, {"--max-step", 1}});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string& path = arguments.positional[0];
    meas::RunSpan span;
    span.from = meas::parse_spice_number(arguments.text("--from"), "--from");
    span.to = meas::parse_spice_number(arguments.text("--to"), "--to");
    span.max_step = meas::parse_spice_number(arguments.text("--max-step"), "--max-step");
    double vdd = arguments.number("--vdd");
    auto table = meas::read_table(path);
    try {
        std::cout << meas::format_figures(meas::measure_phases(table, vdd, span));
    } catch (const meas::MeasureError& error) {
        throw meas::MeasureError(path + ": " + error.what());
    }
    return 0;
}

// start and stop of a run's saved span
int window(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
    if (arguments.positional.size() != 3)
        return usage();
    const auto& words = arguments.positional;
    auto span = meas::run_window(meas::parse_spice_number(words[0], "settling time"),
                                 meas::parse_spice_number(words[1], "period"), integer(words[2], "cycles"));
    std::printf("%.4e %.4e\n", span.from, span.to);
    return 0;
}

// the next nominal run of the band search, or the band it chose
int band(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
    const auto& words = arguments.positional;
    if (words.size() < 2 || words.size() % 2 != 0)
        return usage();
    double target = meas::parse_number(words[0], "target frequency");
    int top = integer(words[1], "top band");
    std::map<int, double> nominal;
    for (size_t i = 2; i < words.size(); i += 2) {
        int code = integer(words[i], "band");
        if (nominal.count(code))
            throw meas::MeasureError("band " + words[i] + " is given twice");
        nominal[code] = meas::read_figures(words[i + 1]).value("period_ps");
    }
    auto step = meas::next_band(target, top, nominal);
    if (step.run)
        std::printf("run %d %.4e\n", step.band, step.period);
    else
        std::printf("band %d %.6g\n", step.band, step.period);
    return 0;
}

int bits(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string& path = arguments.positional[0];
    std::printf("%d\n", meas::band_bits(meas::read_text(path), path));
    return 0;
}

std::vector<int> kept(const std::string& path)
{
    return meas::kept_seeds(meas::read_text(path), path);
}

// every seed a run takes at each frequency, on one line
int seeds(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
    if (arguments.positional.size() != 2)
        return usage();
    auto list = meas::run_seeds(integer(arguments.positional[0], "seed count"), kept(arguments.positional[1]));
    std::string line;
    for (int seed : list)
        line += (line.empty() ? "" : " ") + std::to_string(seed);
    std::cout << line << "\n";
    return 0;
}

int summary(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {{"--seeds", 1}, {"--kept", 1}, {"--bands", 2}});
    if (arguments.positional.size() != 1)
        return usage();
    int count = integer(arguments.text("--seeds"), "--seeds");
    const auto& bands = arguments.values("--bands");
    std::cout << meas::bench_summary(arguments.positional[0], count, kept(arguments.text("--kept")),
                                     {integer(bands[0], "--bands"), integer(bands[1], "--bands")});
    return 0;
}

int cpu(int argc, char** argv)
{
    auto arguments = parse(argc, argv, {});
    if (arguments.positional.size() != 1)
        return usage();
    const std::string& path = arguments.positional[0];
    std::printf("cpu_minutes = %.1f\n", meas::cpu_minutes(meas::read_text(path), path));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string verb = argv[1];
    static const std::map<std::string, int (*)(int, char**)> verbs = {
        {"measure", measure}, {"window", window},   {"band", band}, {"band-bits", bits},
        {"seeds", seeds},     {"summary", summary}, {"cpu", cpu}};
    auto found = verbs.find(verb);
    if (found == verbs.end())
        return usage();
    try {
        return found->second(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "phasesmeas " << verb << ": " << error.what() << "\n";
        return 1;
    }
}
