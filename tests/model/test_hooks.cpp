// The logic bench's hooks: a ring with a given band step, a phase jump at REF and a ring aimed at a code
#include "check.hpp"

#include "../../model/controller.hpp"
#include "../../model/dco_table.hpp"
#include "../../model/loop.hpp"
#include "../../model/params.hpp"
#include "../../model/plant.hpp"

#include <cmath>
#include <string>
#include <vector>

using namespace model;
using namespace check;

namespace {

// closed forms of model_table_known.txt
double period10(double fine)
{
    double x = fine - 32.0;
    return 1000.0 / 4.4 + 0.30 * x + 0.001 * x * x;
}

double period20(double fine)
{
    return 1000.0 / 3.6 + 0.42 * (fine - 32.0);
}

void test_band_step(const Params& params)
{
    const double tight = 1e-8;

    DcoTable linear(params);
    double native = linear.frequency_ghz(22, 40.0, 16, 25.0);
    linear.set_band_step(20, 16.2);
    expect_near(linear.frequency_ghz(21, 40.0, 16, 25.0), 1000.0 / (period20(40.0) + 16.2 * 0.42), tight,
                "band step: band 21 is band 20 slowed by 16.2 LSB of its slope");
    expect_near(linear.frequency_ghz(19, 40.0, 16, 25.0), 1000.0 / (period20(40.0) - 16.2 * 0.42), tight,
                "band step: band 19 is band 20 sped up by 16.2 LSB");
    expect_near(linear.frequency_ghz(20, 40.0, 16, 25.0), 1000.0 / period20(40.0), tight,
                "band step: the anchor keeps its own curve");
    expect_near(linear.frequency_ghz(22, 40.0, 16, 25.0), native, tight, "band step: two bands away is untouched");
    expect_near(linear.band_step(20, 21, 40.0), -16.2, 1e-6, "band step: a hop up shifts the word down by 16.2");
    expect_near(linear.band_step(20, 19, 40.0), 16.2, 1e-6, "band step: a hop down shifts the word up by 16.2");
    expect_near(linear.frequency_ghz(21, 40.0, 4, 35.0),
                1000.0 / (period20(40.0) + 16.2 * 0.42) * (1.0 + 12e-6 * 12) * 0.99, 1e-6,
                "band step: prop and temperature act on the stepped band");

    // the quadratic band's mean slope over fine 0 to 64 is its slope at 32, 0.30 ps
    DcoTable curved(params);
    curved.set_band_step(10, 17.8);
    expect_near(curved.frequency_ghz(11, 20.0, 16, 25.0), 1000.0 / (period10(20.0) + 17.8 * 0.30), tight,
                "band step: band 11 from band 10's quadratic at its mean slope");
    expect_near(curved.frequency_ghz(9, 60.0, 16, 25.0), 1000.0 / (period10(60.0) - 17.8 * 0.30), tight,
                "band step: band 9 likewise");

    DcoTable table(params);
    expect_throw([&] { table.set_band_step(0, 17.0); }, "either side", "band step: band 0 has no band below");
    expect_throw([&] { table.set_band_step(20, 0.0); }, "between 0 and 64", "band step: a zero step is refused");
}

// A loop with no control at its locked word: the phase error holds still until the jump.
class Fixed : public Controller {
public:
    void release() override { released_ = true; }
    void reference_edge(bool) override {}
    void ckd4_edge(bool, bool) override {}
    Controls controls() const override
    {
        Controls controls;
        controls.band = 20;
        controls.fine = 32.0;
        controls.dco_en = true;
        controls.div_rst = !released_;
        controls.pfd_rst = false;
        return controls;
    }

private:
    bool released_ = false;
};

std::vector<double> jumped(const Params& params, double jump_ps)
{
    DcoTable table(params);
    Fixed controller;
    LoopOptions options;
    options.logic_delay_ps = 0.0;
    Loop loop(params, table, controller, options);
    loop.set_scale(4.0 / 3.6);
    loop.release_aligned(30.0);
    loop.run_cycles(5);
    loop.jump_phase(jump_ps);
    loop.run_cycles(5);
    std::vector<double> phases;
    for (const Comparison& comparison : loop.comparisons())
        phases.push_back(comparison.phase_ps);
    return phases;
}

void test_jump(const Params& params)
{
    for (double jump : {700.0, -700.0}) {
        std::vector<double> phases = jumped(params, jump);
        std::string name = "jump " + std::to_string(static_cast<int>(jump)) + " ps: ";
        expect(phases.size() >= 9, name + "a comparison a cycle");
        if (phases.size() < 9)
            continue;
        expect_near(phases[3], 30.0, 1e-6, name + "the error holds before the jump");
        expect_near(phases.back(), 30.0 - jump, 1e-6, name + "REF later by the jump lowers the error by it");
    }
    DcoTable table(params);
    Fixed controller;
    Loop loop(params, table, controller, LoopOptions());
    expect_throw([&] { loop.jump_phase(2000.0); }, "half a reference period", "jump: half a period is refused");
}

void test_aim(const Params& params)
{
    DcoTable table(params);
    Presets presets;
    LoopOptions options;
    Plant plant(params, table, presets, options);
    double scale = plant.aim(20, 40.0);
    expect_near(scale, 4.0 / (1000.0 / period20(40.0)), 1e-9, "aim: 4 GHz at band 20, word 40");

    plant.loop.set_temperature(35.0);
    scale = plant.aim(20, 40.0);
    expect_near(scale * table.frequency_ghz(20, 40.0, 16, 35.0), 4.0, 1e-9, "aim: at the present temperature");
    expect_near(scale, 4.0 / (1000.0 / period20(40.0) * 0.99), 1e-9, "aim: 1 % slower at +10 C");
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_hooks", [](const std::string& cases, const std::string&) {
        Params params = read_params(cases + "/model_table_known.txt");
        test_band_step(params);
        test_jump(params);
        test_aim(params);
    });
}
