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
void run_lol(const Params& params, const DcoTable& table, long cycles, int seeds)
{
    if (cycles < static_cast<long>(window) * 4)
        throw ModelError("lol: --cycles must be at least 1024");
    double start_cpu = cpu_seconds();
    long assertions = 0;
    int largest = 0;
    int largest_aligned = 0;
    long equal = 0;
    long pairs = 0;
    for (int seed = 1; seed <= seeds; ++seed) {
        Plant plant(params, table, 16, static_cast<uint64_t>(seed));
        plant.start_locked(settle_cycles);

        size_t first = plant.loop.comparisons().size();
        long seed_assertions = 0;
        long drops = 0;
        bool lol = plant.logic.lol();
        bool lock = plant.logic.lock();
        BetaTrace betas;
        for (long k = 0; k < cycles; ++k) {
            plant.loop.run_cycles(1);
            if (plant.logic.lol() && !lol)
                ++seed_assertions;
            if (!plant.logic.lock() && lock)
                ++drops;
            lol = plant.logic.lol();
            lock = plant.logic.lock();
            if (k % 16 == 0)
                betas.sample(plant.logic.beta());
        }

        std::vector<int> decisions;
        for (size_t i = first; i < plant.loop.comparisons().size(); ++i)
            decisions.push_back(plant.loop.comparisons()[i].late ? 1 : -1);
        plant.require(decisions.size() >= static_cast<size_t>(cycles) - 2, "one comparison a cycle");

        // sliding windows, and windows aligned end to end as the lock monitor counts them
        int sum = 0;
        int seed_largest = 0;
        for (size_t i = 0; i < decisions.size(); ++i) {
            sum += decisions[i];
            if (i >= window)
                sum -= decisions[i - window];
            if (i + 1 >= window)
                seed_largest = std::max(seed_largest, std::abs(sum));
        }
        std::vector<int> aligned;
        std::vector<int> equal_counts;
        for (size_t start = 0; start + window <= decisions.size(); start += window) {
            int total = 0;
            int same = 0;
            for (size_t i = start; i < start + window; ++i) {
                total += decisions[i];
                if (i > start && decisions[i] == decisions[i - 1])
                    ++same;
            }
            aligned.push_back(std::abs(total));
            equal_counts.push_back(same);
        }
        for (size_t i = 1; i < decisions.size(); ++i, ++pairs)
            equal += decisions[i] == decisions[i - 1];

        std::sort(aligned.rbegin(), aligned.rend());
        std::string top;
        for (size_t i = 0; i < std::min<size_t>(10, aligned.size()); ++i)
            top += " " + std::to_string(aligned[i]);
        std::sort(equal_counts.begin(), equal_counts.end());
        double mean_equal = 0.0;
        for (int count : equal_counts)
            mean_equal += count;
        mean_equal /= equal_counts.size();
        std::string above;
        for (int bound : {32, 64, 96, 128, 160, 192, 224, 248})
            above += format(" %d:%ld", bound,
                            static_cast<long>(std::count_if(aligned.begin(), aligned.end(), [&](int v) { return v > bound; })));

        note("lol seed %d: %ld cycles, LOL %ld times, lock dropped %ld times, betas %s", seed, cycles, seed_assertions,
             drops, betas.path().c_str());
        note("lol seed %d: largest |signed sum| of %zu aligned windows of 256:%s; windows above each bound:%s", seed,
             aligned.size(), top.c_str(), above.c_str());
        note("lol seed %d: equal consecutive decisions per window of 256: least %d, median %d, mean %.1f, most %d",
             seed, equal_counts.front(), equal_counts[equal_counts.size() / 2], mean_equal, equal_counts.back());
        assertions += seed_assertions;
        largest = std::max(largest, seed_largest);
        largest_aligned = std::max(largest_aligned, aligned.front());
    }

    note("lol: N = 16 in tracking at the register defaults, %ld cycles a seed, seeds 1 to %d: LOL counted over all, "
         "signed sums the worst, the equal share over all (%.1f CPU s)",
         cycles, seeds, cpu_seconds() - start_cpu);
    figure("false_lol", assertions, 0);
    figure("lol_max_signed_sum", largest, 0);
    figure("lol_max_aligned_sum", largest_aligned, 0);
    figure("lol_equal_share", static_cast<double>(equal) / pairs, 4);
}

}  // namespace model
