#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace model {

namespace {

constexpr size_t window = 256;
constexpr long settle_cycles = 2048;

}  // namespace

// tracking with every noise on at the register defaults: the loss-of-lock and calibration statistics
void run_lol(const Params& params, const DcoTable& table, long cycles)
{
    if (cycles < static_cast<long>(window) * 4)
        throw ModelError("lol: --cycles must be at least 1024");
    Plant plant(params, table);
    plant.start_locked(settle_cycles);

    size_t first = plant.loop.comparisons().size();
    long assertions = 0;
    long drops = 0;
    bool lol = plant.logic.lol();
    bool lock = plant.logic.lock();
    for (long k = 0; k < cycles; ++k) {
        plant.loop.run_cycles(1);
        if (plant.logic.lol() && !lol)
            ++assertions;
        if (!plant.logic.lock() && lock)
            ++drops;
        lol = plant.logic.lol();
        lock = plant.logic.lock();
    }

    std::vector<int> decisions;
    for (size_t i = first; i < plant.loop.comparisons().size(); ++i)
        decisions.push_back(plant.loop.comparisons()[i].late ? 1 : -1);
    plant.require(decisions.size() >= static_cast<size_t>(cycles) - 2, "one comparison a cycle");

    // sliding windows, and windows aligned end to end as the lock monitor counts them
    int sum = 0;
    int largest = 0;
    for (size_t i = 0; i < decisions.size(); ++i) {
        sum += decisions[i];
        if (i >= window)
            sum -= decisions[i - window];
        if (i + 1 >= window)
            largest = std::max(largest, std::abs(sum));
    }
    std::vector<int> aligned;
    std::vector<int> equal_counts;
    for (size_t start = 0; start + window <= decisions.size(); start += window) {
        int total = 0;
        int equal = 0;
        for (size_t i = start; i < start + window; ++i) {
            total += decisions[i];
            if (i > start && decisions[i] == decisions[i - 1])
                ++equal;
        }
        aligned.push_back(std::abs(total));
        equal_counts.push_back(equal);
    }
    long equal = 0;
    for (size_t i = 1; i < decisions.size(); ++i)
        equal += decisions[i] == decisions[i - 1];
    double share = static_cast<double>(equal) / (decisions.size() - 1);

    std::sort(aligned.rbegin(), aligned.rend());
    std::string top;
    for (size_t i = 0; i < std::min<size_t>(10, aligned.size()); ++i)
        top += " " + std::to_string(aligned[i]);
    std::sort(equal_counts.begin(), equal_counts.end());
    double mean_equal = 0.0;
    for (int count : equal_counts)
        mean_equal += count;
    mean_equal /= equal_counts.size();

    note("lol: N = 16 in tracking at the register defaults, %ld cycles, beta %d at the end", cycles,
         plant.logic.beta());
    note("lol: largest |signed sum| of %zu aligned windows of 256:%s", aligned.size(), top.c_str());
    for (int bound : {32, 64, 96, 128, 160, 192, 224, 248})
        note("lol: aligned windows with |signed sum| above %3d: %ld", bound,
             static_cast<long>(std::count_if(aligned.begin(), aligned.end(), [&](int v) { return v > bound; })));
    note("lol: equal consecutive decisions per window of 256: least %d, median %d, mean %.1f, most %d "
         "(CAL_TARGET holds it within 8 of its value)",
         equal_counts.front(), equal_counts[equal_counts.size() / 2], mean_equal, equal_counts.back());
    note("lol: lock dropped %ld times", drops);

    figure("false_lol", assertions, 0);
    figure("lol_max_signed_sum", largest, 0);
    figure("lol_max_aligned_sum", aligned.front(), 0);
    figure("lol_equal_share", share, 4);
}

}  // namespace model
