// Unit tests of the step comparison between model and transistors
#include "expect.hpp"
#include "../../meas/compare.hpp"

#include <cmath>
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
    auto errors = parse_curve(csv_of({-20.25, -10.5, 3.0}));
    expect(errors.size() == 3, "one error a row");
    expect_near(errors[1], -10.5, 1e-9, "the phase_error_ps column is read");
    expect(parse_curve("cycle,phase_error_ps\n0,-20\n1,-5\n").size() == 2, "a two-column curve is read");
    expect_throw([] { parse_curve("cycle,ref_time_ns\n0,1\n"); }, "no phase_error_ps", "a missing column fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n1,-5"); }, "cut short", "a cut last row fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n1\n"); }, "fields", "a short row fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-20\n2,-5\n"); }, "in order", "a skipped cycle fails");
    expect_throw([] { parse_curve("cycle,phase_error_ps\n0,-2x0\n"); }, "curve phase error", "garbage fails");
    expect_throw([] { parse_curve(""); }, "empty", "an empty file fails");
}

void test_compare()
{
    // -20 r^k is within 5 ps once r^k <= 1/4: k >= 2 for r = 0.5, k >= 7 for r = 0.8
    auto fast = decay(0.5, 30);
    auto slow = decay(0.8, 30);
    auto result = compare_steps(fast, slow, 20.0, 5.0);
    expect(result.transistor_settle == 2 && result.model_settle == 7, "settling cycles of both curves");
    expect_near(result.mismatch_pct, 250.0, 1e-9, "settling times 2 and 7 part by 250 %");
    // largest difference 20 (0.8^k - 0.5^k), at k = 2: 20 (0.64 - 0.25) = 7.8 ps, 39 % of the step
    expect_near(result.curve_difference_pct, 39.0, 1e-6, "largest difference as a share of the step");
    expect(result.worst_cycle == 2, "the worst cycle is found");

    auto swapped = compare_steps(slow, fast, 20.0, 5.0);
    expect_near(swapped.mismatch_pct, 100.0 * 5.0 / 7.0, 1e-9, "the transistor's settling time is the base");
    expect_near(swapped.curve_difference_pct, 39.0, 1e-6, "the difference is the same both ways");

    auto same = compare_steps(fast, fast, 20.0, 5.0);
    expect(same.mismatch_pct == 0.0 && same.curve_difference_pct == 0.0, "a curve agrees with itself");

    auto longer = decay(0.5, 40);
    expect_near(compare_steps(fast, longer, 20.0, 5.0).curve_difference_pct, 0.0, 1e-12,
                "a longer model curve is compared over the transistor's cycles");
    expect_throw([&] { compare_steps(longer, fast, 20.0, 5.0); }, "fewer", "a shorter model curve fails");
    auto unsettled = fast;
    unsettled.back() = 8.0;
    expect_throw([&] { compare_steps(unsettled, fast, 20.0, 5.0); }, "transistor curve ends outside",
                 "a transistor curve that ends outside the bound fails");
    expect_throw([&] { compare_steps(fast, unsettled, 20.0, 5.0); }, "model curve ends outside",
                 "a model curve that ends outside the bound fails");
    expect_throw([&] { compare_steps(fast, fast, 0.0, 5.0); }, "positive", "a zero step fails");
}

}  // namespace

int main()
{
    test_parse();
    test_compare();
    return report("compare");
}
