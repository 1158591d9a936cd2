// SISTEL loop model: one run a subcommand, figures on stdout as "name = number"
#include "../dco_table.hpp"
#include "../params.hpp"
#include "../report.hpp"
#include "../runs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

using namespace model;

namespace {

const char* usage =
    "usage: sistel_model COMMAND --params FILE [options]\n"
    "  relock   [--wake-phase-early PS --wake-phase-late PS] [--seeds K]\n"
    "  jitter   [--table FILE]        PSD by source, dBc/Hz against offset\n"
    "  transfer [--table FILE]        |H| by gear against frequency\n"
    "  gains    [--table FILE] [--ratio N] [--seeds K] [--windows W]\n"
    "                                 tracking bandwidth and the gain calibration's estimate at each fixed beta\n"
    "  cold\n"
    "  hop\n"
    "  lol      [--cycles C]\n"
    "  step     --band B --word W --phase-ps E --cycles C --noise on|off [--curve FILE] [--seed S]\n"
    "  all      [--out DIR]           every run but step, tables into DIR\n";

const std::map<std::string, std::set<std::string>> allowed = {
    {"relock", {"--wake-phase-early", "--wake-phase-late", "--seeds"}},
    {"jitter", {"--table"}},
    {"transfer", {"--table"}},
    {"gains", {"--table", "--ratio", "--seeds", "--windows"}},
    {"cold", {}},
    {"hop", {}},
    {"lol", {"--cycles"}},
    {"step", {"--band", "--word", "--phase-ps", "--cycles", "--noise", "--curve", "--seed"}},
    {"all", {"--out"}},
};

double number(const std::map<std::string, std::string>& options, const std::string& name)
{
    const std::string& word = options.at(name);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ModelError(name + " needs a number, got '" + word + "'");
    return value;
}

long whole(const std::map<std::string, std::string>& options, const std::string& name)
{
    double value = number(options, name);
    if (value != std::floor(value) || std::fabs(value) > 1e15)
        throw ModelError(name + " needs a whole number, got '" + options.at(name) + "'");
    return static_cast<long>(value);
}

std::string text(const std::map<std::string, std::string>& options, const std::string& name,
                 const std::string& otherwise)
{
    auto found = options.find(name);
    return found == options.end() ? otherwise : found->second;
}

RelockOptions relock_options(const Params& params, const std::map<std::string, std::string>& options)
{
    RelockOptions relock;
    bool early = options.count("--wake-phase-early") > 0;
    bool late = options.count("--wake-phase-late") > 0;
    if (early != late)
        throw ModelError("relock: give both --wake-phase-early and --wake-phase-late, or neither");
    if (early) {
        relock.early_ps = number(options, "--wake-phase-early");
        relock.late_ps = number(options, "--wake-phase-late");
        relock.override_wake = true;
    }
    if (options.count("--seeds")) {
        relock.seeds = static_cast<int>(whole(options, "--seeds"));
        if (relock.seeds < 1 || relock.seeds > 100)
            throw ModelError("--seeds must be 1 to 100");
    }
    return relock;
}

int run(int argc, char** argv)
{
    if (argc < 2 || !allowed.count(argv[1])) {
        std::fputs(usage, stderr);
        throw ModelError(argc < 2 ? "no command given" : std::string("unknown command '") + argv[1] + "'");
    }
    std::string command = argv[1];
    std::map<std::string, std::string> options;
    for (int i = 2; i < argc; i += 2) {
        std::string name = argv[i];
        if (name != "--params" && !allowed.at(command).count(name))
            throw ModelError("unknown option '" + name + "' for " + command);
        if (i + 1 >= argc)
            throw ModelError(name + " needs a value");
        if (options.count(name))
            throw ModelError(name + " is given twice");
        options[name] = argv[i + 1];
    }
    if (!options.count("--params"))
        throw ModelError("--params FILE is required");

    Params params = read_params(options.at("--params"));
    DcoTable table(params);
    note("parameters: %s, corner %s at %.1f C, %.3f V, %zu dco points%s%s", params.path.c_str(),
         params.corner.c_str(), params.temperature_c, params.vdd, params.dco.size(),
         params.source.empty() ? "" : ", source: ", params.source.c_str());
    for (const std::string& line : table.summary())
        note("%s", line.c_str());
    for (const NoiseSource& source : params.noise_sources)
        note("dco noise source %s: white FM %.3g ps^2/ns (%.0f %% of the total), flicker FM %.3g (%.0f %%)",
             source.name.c_str(), source.white_fm_ps2_per_ns,
             params.dco_white_fm_ps2_per_ns > 0 ? 100.0 * source.white_fm_ps2_per_ns / params.dco_white_fm_ps2_per_ns : 0.0,
             source.flicker_fm, params.dco_flicker_fm > 0 ? 100.0 * source.flicker_fm / params.dco_flicker_fm : 0.0);

    if (command == "step") {
        for (const char* name : {"--band", "--word", "--phase-ps", "--cycles", "--noise"})
            if (!options.count(name))
                throw ModelError(std::string("step: ") + name + " is required");
        StepOptions step;
        step.band = static_cast<int>(whole(options, "--band"));
        step.word = number(options, "--word");
        step.phase_ps = number(options, "--phase-ps");
        step.cycles = whole(options, "--cycles");
        std::string noise = options.at("--noise");
        if (noise != "on" && noise != "off")
            throw ModelError("step: --noise must be on or off");
        step.noise = noise == "on";
        step.curve = text(options, "--curve", "");
        if (options.count("--seed"))
            step.seed = static_cast<uint64_t>(whole(options, "--seed"));
        run_step(params, table, step);
    } else if (command == "relock") {
        run_relock(params, table, relock_options(params, options));
    } else if (command == "jitter") {
        run_jitter(params, table, text(options, "--table", ""));
    } else if (command == "transfer") {
        run_transfer(params, table, text(options, "--table", ""));
    } else if (command == "gains") {
        GainsOptions gains;
        if (options.count("--ratio"))
            gains.ratio = static_cast<int>(whole(options, "--ratio"));
        if (options.count("--seeds"))
            gains.seeds = static_cast<int>(whole(options, "--seeds"));
        if (options.count("--windows"))
            gains.windows = static_cast<int>(whole(options, "--windows"));
        if (gains.ratio < 12 || gains.ratio > 18)
            throw ModelError("--ratio must be 12 to 18");
        if (gains.seeds < 1 || gains.seeds > 100 || gains.windows < 1 || gains.windows > 100)
            throw ModelError("--seeds and --windows must be 1 to 100");
        run_gains(params, table, gains, text(options, "--table", ""));
    } else if (command == "cold") {
        run_cold(params, table);
    } else if (command == "hop") {
        run_hop(params, table);
    } else if (command == "lol") {
        run_lol(params, table, options.count("--cycles") ? whole(options, "--cycles") : 100000);
    } else {
        std::string out = text(options, "--out", "");
        std::string folder = out.empty() ? "" : out + "/";
        run_relock(params, table, relock_options(params, options));
        run_jitter(params, table, out.empty() ? "" : folder + "jitter_psd.txt");
        run_transfer(params, table, out.empty() ? "" : folder + "transfer.txt");
        run_cold(params, table);
        run_hop(params, table);
        run_lol(params, table, 100000);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sistel_model: error: %s\n", error.what());
        return 1;
    }
}
