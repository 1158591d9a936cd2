#include "runs.hpp"

#include "plant.hpp"
#include "report.hpp"

#include <algorithm>

namespace model {

// from reset through the band search to lock, at N = 16 with every noise on
void run_cold(const Params& params, const DcoTable& table, int seeds)
{
    double start_cpu = cpu_seconds();
    double worst = 0.0;
    for (int seed = 1; seed <= seeds; ++seed) {
        Plant plant(params, table, 16, seed);

        plant.loop.release();
        double start = plant.loop.now();
        plant.require(plant.wait_state(state_loop, 3000), "the band search");
        double closed = plant.loop.now();
        int searched = plant.logic.band();
        plant.require(plant.wait_lock(8000), "lock");
        plant.require(!plant.logic.cal_fail(), "a search without cal_fail");
        double lock_us = (plant.loop.now() - start) * 1e-6;
        note("cold seed %d: band search closed the loop in band %d after %.2f us, lock at %.2f us, word %.2f, "
             "beta %d",
             seed, searched, (closed - start) * 1e-6, lock_us, plant.logic.word(), plant.logic.beta());
        worst = std::max(worst, lock_us);
    }
    figure("cold_lock_us", worst, 3);
    note("cold: worst of seeds 1 to %d, %.1f CPU s", seeds, cpu_seconds() - start_cpu);
}

}  // namespace model
