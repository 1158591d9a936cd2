// Command-line arguments of the measurement programs against known answers, and damaged ones
#include "expect.hpp"
#include "../../meas/arguments.hpp"

#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

Arguments parse(const std::vector<const char*>& words)
{
    return parse_arguments(static_cast<int>(words.size()), words.data(), 2,
                           {{"--vdd", 1}, {"--nodes", 1}, {"--wake", 4}});
}

void test_known()
{
    Arguments a = parse({"tool", "run", "schedule.txt", "--vdd", "0.7", "wave.txt", "--nodes", "r0,,r1,r2",
                         "--wake", "en", "tap", "1e-9", "2e-9"});
    expect(a.positional == std::vector<std::string>{"schedule.txt", "wave.txt"}, "positional words in order");
    expect_near(a.number("--vdd"), 0.7, 0, "a number option");
    expect(a.text("--nodes") == "r0,,r1,r2", "a text option");
    expect(split(a.text("--nodes"), ',') == std::vector<std::string>{"r0", "r1", "r2"}, "split drops empty parts");
    expect(a.values("--wake").size() == 4 && a.values("--wake")[3] == "2e-9", "an option with four values");
    expect(a.has("--wake") && !parse({"tool", "run"}).has("--wake"), "has tells a given option");
    expect_near(parse({"tool", "run"}).number("--vdd", 0.665), 0.665, 0, "a default for an option not given");
    expect(parse({"tool", "run", "only"}).positional.size() == 1, "the verb is not positional");
}

void test_damaged()
{
    expect_throw([] { parse({"tool", "run", "--step", "2"}); }, "unknown option --step", "an unknown option fails");
    expect_throw([] { parse({"tool", "run", "--vdd", "0.7", "--vdd", "0.8"}); }, "given twice",
                 "an option given twice fails");
    expect_throw([] { parse({"tool", "run", "--vdd"}); }, "--vdd needs 1 value", "an option without its value fails");
    expect_throw([] { parse({"tool", "run", "--wake", "en", "tap", "1e-9"}); }, "--wake needs 4 values",
                 "an option short of its values fails");
    expect_throw([] { parse({"tool", "run"}).text("--nodes"); }, "--nodes must be given", "a missing option fails");
    expect_throw([] { parse({"tool", "run", "--vdd", "0.7V"}).number("--vdd"); }, "not a number",
                 "a number with a unit fails");
    expect_throw([] { parse({"tool", "run", "--vdd", "nan"}).number("--vdd"); }, "not a number",
                 "a number that is not finite fails");
}

}  // namespace

int main()
{
    test_known();
    test_damaged();
    return report("test_arguments");
}
