// Parameter reader: a good file, damaged lines, unknown and missing keys
#include "check.hpp"

#include "../../model/params.hpp"

#include <string>

using namespace model;
using namespace check;

namespace {

const std::string minimal =
    "corner ss\n"
    "temperature_c 125\n"
    "vdd 0.665\n"
    "ref_period_ps 4000\n"
    "dco 16 8 16 125 3.1\n"
    "dco 16 56 16 125 2.9\n"
    "divider_latency_ps 70\n"
    "detector_offset_ps -1.5\n";

void test_good(const std::string& cases)
{
    Params params = read_params(cases + "/model_plausible_tt.txt");
    expect(params.corner == "tt", "good file: corner");
    expect_near(params.temperature_c, 25.0, 0.0, "good file: temperature");
    expect_near(params.ref_period_ps, 4000.0, 0.0, "good file: reference period");
    expect(params.dco.size() == 50, "good file: 50 dco points");
    expect(params.dco[0].band == 0 && params.dco[0].fine == 32 && params.dco[0].prop == 16,
           "good file: the first point's codes");
    expect_near(params.dco[0].f_ghz, 6.384592, 1e-9, "good file: the first point's frequency");
    expect(params.wake_errors.size() == 3 && wake_error(params, 16).early_ps == -60.0 &&
               wake_error(params, 16).late_ps == 45.0,
           "good file: wake errors early and late in that order");
    expect(wake_error(params, 12).early_ps == -100.0 && wake_error(params, 18).late_ps == 10.0,
           "good file: each ratio its own wake errors");
    expect_throw([&] { wake_error(params, 14); }, "no wake_error_ps for N = 14", "good file: a ratio not measured");
    expect_near(params.dco_white_fm_ps2_per_ns, 0.03, 1e-15, "good file: white FM, with a comment after it");
    expect(params.noise_sources.size() == 2 && params.noise_sources[1].name == "ring_pmos" &&
               params.noise_sources[1].flicker_fm == 1.2e-11,
           "good file: noise sources repeat");
    expect(params.source == "hand-written for model development, no run behind it", "good file: source text");

    Params defaults = parse_params(minimal, "minimal");
    expect(defaults.ckd4_latency_ps == 0.0 && defaults.detector_window_ps == 0.0 &&
               defaults.detector_delay_ps == 100.0 && defaults.wake_errors.empty() && !defaults.has_white_fm &&
               defaults.reference_jitter_ps == 0.0,
           "minimal file: the optional keys take their defaults");
    expect_near(defaults.detector_offset_ps, -1.5, 0.0, "minimal file: a negative offset is allowed");
}

void test_damaged(const std::string& cases)
{
    expect_throw([&] { read_params(cases + "/model_damaged_line.txt"); }, "model_damaged_line.txt:7: dco: '3.8570e'",
                 "damaged line: named by file and line");
    expect_throw([&] { read_params(cases + "/model_unknown_key.txt"); }, ":9: divider_delay_ps: unknown key",
                 "unknown key");
    expect_throw([&] { read_params(cases + "/model_missing_key.txt"); }, "'divider_latency_ps' is missing",
                 "missing required key");
    expect_throw([&] { read_params(cases + "/no_such_file.txt"); }, "cannot be read", "missing file");

    expect_throw([&] { parse_params(minimal + "vdd 0.7\n", "text"); }, "text:9: vdd: repeats the key of line 3",
                 "repeated key");
    expect_throw([&] { parse_params(minimal + "dco 16.5 8 16 125 3.0\n", "text"); }, "'16.5' is not an integer",
                 "band not an integer");
    expect_throw([&] { parse_params(minimal + "dco 64 8 16 125 3.0\n", "text"); }, "64 is outside 0 to 63",
                 "band beyond 63");
    expect_throw([&] { parse_params(minimal + "dco 16 8 16 125\n", "text"); }, "expects 5 values, got 4",
                 "dco point short of a value");
    expect_throw([&] { parse_params(minimal + "dco 16 8 16 125 3.1\n", "text"); }, "repeats the codes",
                 "dco point repeated");
    expect_throw([&] { parse_params(minimal + "reference_jitter_ps -0.1\n", "text"); }, "must not be negative",
                 "negative jitter");
    expect_throw([&] { parse_params(minimal + "wake_error_ps -60 45\n", "text"); }, "expects 3 values",
                 "wake error without its ratio");
    expect_throw([&] { parse_params(minimal + "wake_error_ps 11 -60 45\n", "text"); }, "11 is outside 12 to 18",
                 "wake error at a ratio beyond the range");
    expect_throw([&] { parse_params(minimal + "wake_error_ps 16 -60 45\nwake_error_ps 16 -50 40\n", "text"); },
                 "repeats the ratio of line 9", "wake error repeated at one ratio");
    expect_throw([&] { parse_params(minimal + "detector_delay_ps 95 ps\n", "text"); }, "expects 1 value",
                 "a unit after a number");
    expect_throw([&] { parse_params(minimal + "source\n", "text"); }, "expects a description", "empty source");
    expect_throw([&] { parse_params(minimal + "detector_window_ps 0.5", "text"); }, "last line may be cut",
                 "last line without its end");
    expect_throw([&] { parse_params(minimal + "ref_period_ps2 4000\n", "text"); }, "unknown key",
                 "a key with a suffix");

    std::string one_point = minimal;
    one_point.erase(one_point.find("dco 16 56"), std::string("dco 16 56 16 125 2.9\n").size());
    expect_throw([&] { parse_params(one_point, "text"); }, "at least two dco points", "one dco point");
    std::string no_corner = minimal.substr(minimal.find('\n') + 1);
    expect_throw([&] { parse_params(no_corner, "text"); }, "'corner' is missing", "no corner");
}

}  // namespace

int main(int argc, char** argv)
{
    std::string cases;
    std::string build;
    if (!arguments(argc, argv, cases, build))
        return 2;
    try {
        test_good(cases);
    } catch (const ModelError& error) {
        expect(false, std::string("good file read without error: ") + error.what());
    }
    test_damaged(cases);
    return report("test_params");
}
