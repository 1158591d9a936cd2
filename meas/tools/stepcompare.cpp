// stepcompare: the loop bench's transistor step curve against the model's
#include "../arguments.hpp"
#include "../compare.hpp"
#include "../table.hpp"

#include <cmath>
#include <cstdio>
#include <string>

int main(int argc, char** argv)
{
    try {
        auto arguments =
            meas::parse_arguments(argc, argv, 1, {{"--step-ps", 1}, {"--bound-ps", 1}, {"--cycles", 1}});
        if (arguments.positional.size() != 2)
            throw meas::MeasureError(
                "usage: stepcompare TRANSISTOR.csv MODEL.csv --step-ps PS --bound-ps PS --cycles N");
        const auto& files = arguments.positional;
        double cycles = arguments.number("--cycles");
        if (!(cycles >= 1 && cycles <= 1e6) || cycles != std::floor(cycles))
            throw meas::MeasureError("--cycles must be a whole number of comparisons");
        auto transistor = meas::parse_curve(meas::read_text(files[0]), files[0]);
        auto model = meas::parse_curve(meas::read_text(files[1]), files[1]);
        auto result = meas::compare_steps(transistor, model, arguments.number("--step-ps"),
                                          arguments.number("--bound-ps"), static_cast<int>(cycles));
        std::printf("step_settle_transistor = %d\n", result.transistor_settle);
        std::printf("step_settle_model = %d\n", result.model_settle);
        std::printf("step_mismatch_pct = %.2f\n", result.mismatch_pct);
        std::printf("step_curve_difference_pct = %.2f\n", result.curve_difference_pct);
        std::printf("step_curve_worst_cycle = %d\n", result.worst_cycle);
    } catch (const meas::MeasureError& error) {
        std::fprintf(stderr, "stepcompare: %s\n", error.what());
        return 1;
    }
    return 0;
}
