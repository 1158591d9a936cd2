// Unit tests of the step comparison between model and transistors
#include "expect.hpp"
#include "../../meas/compare.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

// A first-order decay from -20 ps that loses a factor r a cycle
std::vector<double> decay(double r, int cycles)
{
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(-20.0 * std::pow(r, k));
    return errors;
}

std::string csv_of(const std::vector<double>& errors)
{
    std::string text = "cycle,ref_time_ns,phase_error_ps\n";
    for (size_t k = 0; k < errors.size(); ++k)
        text += std::to_string(k) + "," + std::to_string(4.0 * k) + "," + std::to_string(errors[k]) + "\n";
    return text;
}

void test_parse()
{
    auto errors = parse_curve(csv_of({-20.25, -10.5, 3.0}), "curve");
    expect(errors.size() == 3, "one error a row");
    expect_near(errors[1], -10.5, 1e-9, "the phase_error_ps column is read");
    expect(parse_curve("cycle,phase_error_ps\n0,-20\n1,-5\n", "curve").size() == 2, "a two-column curve is read");
    expect_throw([] { parse_curve("cycle,ref_time_ns\n0,1\n", "curve"); }, "no cycle and phase_error_ps",
                 "a missing column fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n1,-5", "curve"); }, "curve: the last row has no line end", "a cut last row fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n1\n", "curve"); }, "curve line 3 has 1 fields, not 2", "a short row fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n2,-5\n", "curve"); }, "curve line 3: the rows are not numbered", "a skipped cycle fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20.5000\n1,-10.25\n", "curve"); },
                 "curve line 3: '-10.25' is not written as the first row's phase_error_ps", "a number cut short fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20.5000\n1,-10.2500,\n", "curve"); }, "fields",
                 "a row with a trailing comma fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-2x0\n", "curve"); }, "curve line 2: '-2x0' is not a number", "garbage fails");
    expect_throw([] { parse_curve("", "curve"); }, "curve is empty", "an empty file fails");
}

void test_compare()
{
    // -20 r^k is within 5 ps once r^k <= 1/4: k >= 2 for r = 0.5, k >= 7 for r = 0.8
    auto fast = decay(0.5, 30);
    auto slow = decay(0.8, 30);
    auto result = compare_steps(fast, slow, 20.0, 5.0, 30);
    expect(result.transistor_settle == 2 && result.model_settle == 7, "settling cycles of both curves");
    expect_near(result.mismatch_pct, 250.0, 1e-9, "settling times 2 and 7 part by 250 %");
    // largest difference 20 (0.8^k - 0.5^k), at k = 2: 20 (0.64 - 0.25) = 7.8 ps, 39 % of the step
    expect_near(result.curve_difference_pct, 39.0, 1e-6, "largest difference as a share of the step");
    expect(result.worst_cycle == 2, "the worst cycle is found");

    auto swapped = compare_steps(slow, fast, 20.0, 5.0, 30);
    expect_near(swapped.mismatch_pct, 100.0 * 5.0 / 7.0, 1e-9, "the transistor's settling time is the base");
    expect_near(swapped.curve_difference_pct, 39.0, 1e-6, "the difference is the same both ways");

    auto same = compare_steps(fast, fast, 20.0, 5.0, 30);
    expect(same.mismatch_pct == 0.0 && same.curve_difference_pct == 0.0, "a curve agrees with itself");

    // both curves must hold the run's comparisons
    auto longer = decay(0.5, 40);
    expect_throw([&] { compare_steps(fast, longer, 20.0, 5.0, 30); }, "model's curve: 40 found where 30",
                 "a longer model curve fails");
    expect_throw([&] { compare_steps(longer, fast, 20.0, 5.0, 30); }, "transistor curve: 40 found where 30",
                 "a longer transistor curve fails");
    std::vector<double> short_transistor(fast.begin(), fast.begin() + 20);
    expect_throw([&] { compare_steps(short_transistor, fast, 20.0, 5.0, 30); }, "transistor curve: 20 found where 30",
                 "a transistor curve short of its last rows fails");
    expect_throw([&] { compare_steps(fast, short_transistor, 20.0, 5.0, 30); }, "model's curve: 20 found where 30",
                 "a model curve short of its last rows fails");
    auto unsettled = fast;
    unsettled.back() = 8.0;
    expect_throw([&] { compare_steps(unsettled, fast, 20.0, 5.0, 30); }, "transistor curve ends outside",
                 "a transistor curve that ends outside the bound fails");
    expect_throw([&] { compare_steps(fast, unsettled, 20.0, 5.0, 30); }, "model curve ends outside",
                 "a model curve that ends outside the bound fails");
    expect_throw([&] { compare_steps(fast, fast, 0.0, 5.0, 30); }, "positive", "a zero step fails");
}

// Curves of the tt clean-clone sign-off run on c0ae649, whole and damaged: the transistor curve as
// loopmeas writes it from that run's table, the model curve as sistel_model step wrote it
void test_command(const std::string& folder)
{
    std::string binary = folder + "/stepcompare";
    std::string transistor = "tests/cases/compare_transistor_tt.csv";
    std::string model = "tests/cases/compare_model_tt.csv";
    std::string options = " --step-ps 20 --bound-ps 5 --cycles 60 2>/dev/null";
    expect(command_output(binary + " " + transistor + " " + model + options) ==
               "step_settle_transistor = 24\nstep_settle_model = 19\nstep_mismatch_pct = 20.83\n"
               "step_curve_difference_pct = 19.23\nstep_curve_worst_cycle = 21\n",
           "command: the tt run's comparison");
    expect(command_output(binary + " " + transistor + " " + model + " --step-ps 20 --bound-ps 5 2>/dev/null") == "failed",
           "command: a comparison without its cycles fails");

    std::string whole = read_text(transistor);
    auto line_start = [&](int line) {
        size_t at = 0;
        for (int k = 0; k < line; ++k)
            at = whole.find('\n', at) + 1;
        return at;
    };
    size_t row_30 = line_start(31), row_31 = line_start(32), last = line_start(60);
    std::string path = folder + "/compare_damaged.csv";
    for (const auto& [damaged, what] : std::vector<std::pair<std::string, std::string>>{
             {whole.substr(0, line_start(37)), "the transistor curve short of its last 24 rows"},
             {whole.substr(0, last), "the last row missing"},
             {whole.substr(0, row_30) + whole.substr(row_31), "a row missing"},
             {whole.substr(0, whole.size() - 3) + "\n", "the last row cut inside its last number"},
             {whole.substr(0, whole.rfind(',', row_31)) + "\n" + whole.substr(row_31), "a row a field short"},
             {whole.substr(0, row_31 - 1) + ",0\n" + whole.substr(row_31), "a row a field over"},
             {whole.substr(0, row_31 - 3) + "x4\n" + whole.substr(row_31), "a word in place of a number"},
             {"", "an empty file"},
             {whole.substr(0, whole.size() - 1), "a file without its last line end"},
         }) {
        std::ofstream(path) << damaged;
        expect(command_output(binary + " " + path + " " + model + options) == "failed", "command: " + what + " fails");
        expect(command_output(binary + " " + transistor + " " + path + options) == "failed",
               "command: the model curve with " + what + " fails");
    }
    std::remove(path.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    test_parse();
    test_compare();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the stepcompare command is given");
    return report("compare");
}
