// SISTEL loop model: one run a subcommand, figures on stdout as "name = number"
#include "../dco_table.hpp"
#include "../params.hpp"
#include "../report.hpp"
#include "../runs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <string>

using namespace model;

namespace {

const char* usage =
    "usage: sistel_model COMMAND --params FILE [options]\n"
    "  relock   [--wake-phase-early PS --wake-phase-late PS] [--seeds K] [--wake-boost B]\n"
    "  jitter   [--table FILE] [--seeds K] [--source-seeds K] [--beta B]   PSD by source, dBc/Hz against offset\n"
    "  transfer [--table FILE] [--seeds K] [--row-seeds K] [--beta B]   |H| by gear against frequency\n"
    "  gains    [--table FILE] [--ratio N] [--seeds K] [--windows W]\n"
    "                                 tracking bandwidth and the gain calibration's estimate at each fixed beta\n"
    "  cold     [--seeds K]\n"
    "  hop      [--seeds K]\n"
    "  lol      [--cycles C] [--seeds K]\n"
    "  step     --band B --word W --phase-ps E --cycles C --noise on|off [--curve FILE] [--seed S]\n"
    "  all      [--out DIR] [--seeds K] [--row-seeds K] [--source-seeds K] [--beta B]\n"
    "           [--wake-phase-early PS --wake-phase-late PS]\n"
    "                                 every run but step, tables into DIR\n"
    "  Seeds are 1 to K, with K from --seeds (10), or from --row-seeds (40) for the tracking gear at N = 16;\n"
    "  --beta B holds beta at B half prop LSB with the gain calibration off in the tracking records instead\n"
    "  of the calibration's own beta.\n";

const std::map<std::string, std::set<std::string>> allowed = {
    {"relock", {"--wake-phase-early", "--wake-phase-late", "--seeds", "--wake-boost"}},
    {"jitter", {"--table", "--seeds", "--source-seeds", "--beta"}},
    {"transfer", {"--table", "--seeds", "--row-seeds", "--beta"}},
    {"gains", {"--table", "--ratio", "--seeds", "--windows"}},
    {"cold", {"--seeds"}},
    {"hop", {"--seeds"}},
    {"lol", {"--cycles", "--seeds"}},
    {"step", {"--band", "--word", "--phase-ps", "--cycles", "--noise", "--curve", "--seed"}},
    {"all", {"--out", "--seeds", "--row-seeds", "--source-seeds", "--beta", "--wake-phase-early", "--wake-phase-late"}},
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

int count(const std::map<std::string, std::string>& options, const std::string& name, int otherwise);

RelockOptions relock_options(const Params&, const std::map<std::string, std::string>& options)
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
    relock.seeds = count(options, "--seeds", default_seeds);
    if (options.count("--wake-boost")) {
        relock.wake_boost = static_cast<int>(whole(options, "--wake-boost"));
        if (relock.wake_boost < 0 || relock.wake_boost > 8)
            throw ModelError("--wake-boost must be 0 to 8");
    }
    return relock;
}

int count(const std::map<std::string, std::string>& options, const std::string& name, int otherwise)
{
    if (!options.count(name))
        return otherwise;
    long value = whole(options, name);
    if (value < 1 || value > 100)
        throw ModelError(name + " must be 1 to 100");
    return static_cast<int>(value);
}

TrackingBeta tracking_beta(const std::map<std::string, std::string>& options)
{
    if (!options.count("--beta"))
        return TrackingBeta();
    long beta = whole(options, "--beta");
    if (beta < 1 || beta > 30)
        throw ModelError("--beta must be 1 to 30");
    return TrackingBeta(static_cast<int>(beta));
}

JitterOptions jitter_options(const std::map<std::string, std::string>& options)
{
    JitterOptions jitter;
    jitter.seeds = count(options, "--seeds", default_seeds);
    jitter.source_seeds = count(options, "--source-seeds", jitter.source_seeds);
    return jitter;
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
        TrackingBeta beta = tracking_beta(options);
        run_jitter(params, table, text(options, "--table", ""), beta, jitter_options(options));
    } else if (command == "transfer") {
        TrackingBeta beta = tracking_beta(options);
        run_transfer(params, table, text(options, "--table", ""), beta, count(options, "--seeds", default_seeds),
                     count(options, "--row-seeds", default_row_seeds));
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
        run_cold(params, table, count(options, "--seeds", default_seeds));
    } else if (command == "hop") {
        run_hop(params, table, count(options, "--seeds", default_seeds));
    } else if (command == "lol") {
        run_lol(params, table, options.count("--cycles") ? whole(options, "--cycles") : 100000,
                count(options, "--seeds", default_seeds));
    } else {
        std::string out = text(options, "--out", "");
        std::string folder = out.empty() ? "" : out + "/";
        int seeds = count(options, "--seeds", default_seeds);
        int row_seeds = count(options, "--row-seeds", default_row_seeds);
        TrackingBeta beta = tracking_beta(options);
        RelockOptions relock = relock_options(params, options);
        JitterOptions jitter = jitter_options(options);

        // A run that fails leaves its figures out, so sign-off fails their rows, and the other runs
        // still give theirs.
        int failed = 0;
        auto attempt = [&](const char* name, const std::function<void()>& body) {
            try {
                body();
            } catch (const ModelError& error) {
                ++failed;
                std::fprintf(stderr, "sistel_model: error: the %s run failed: %s\n", name, error.what());
            }
        };
        attempt("relock", [&] { run_relock(params, table, relock); });
        attempt("jitter", [&] { run_jitter(params, table, out.empty() ? "" : folder + "jitter_psd.txt", beta, jitter); });
        attempt("transfer", [&] {
            run_transfer(params, table, out.empty() ? "" : folder + "transfer.txt", beta, seeds, row_seeds);
        });
        attempt("cold", [&] { run_cold(params, table, seeds); });
        attempt("hop", [&] { run_hop(params, table, seeds); });
        attempt("lol", [&] { run_lol(params, table, 100000, seeds); });
        figure("model_failed_runs", failed, 0);
    }

    // the model's CPU time, and its time a reference cycle over every plant that ran
    double cpu = cpu_seconds();
    long cycles = reference_cycles_counted();
    figure("model_cpu_seconds", cpu, 1);
    figure("model_reference_cycles", static_cast<double>(cycles), 0);
    if (cycles > 0)
        figure("model_cpu_us_per_cycle", cpu / cycles * 1e6, 3);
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
