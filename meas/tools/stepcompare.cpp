// stepcompare: the loop bench's transistor step curve against the model's
#include "../compare.hpp"
#include "../table.hpp"

#include <cstdio>
#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    std::string files[2];
    int count = 0;
    double step_ps = 0.0, bound_ps = 0.0;
    try {
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            if ((arg == "--step-ps" || arg == "--bound-ps") && i + 1 < argc)
                (arg == "--step-ps" ? step_ps : bound_ps) = meas::parse_number(argv[++i], arg);
            else if (arg.rfind("--", 0) != 0 && count < 2)
                files[count++] = arg;
            else
                throw meas::MeasureError("unexpected argument " + arg);
        }
        if (count != 2)
            throw meas::MeasureError("usage: stepcompare TRANSISTOR.csv MODEL.csv --step-ps PS --bound-ps PS");
        auto transistor = meas::parse_curve(meas::read_text(files[0]));
        auto model = meas::parse_curve(meas::read_text(files[1]));
        auto result = meas::compare_steps(transistor, model, step_ps, bound_ps);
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
