// Event loop around a proportional test controller and around the logic, the divider's counts, the
// detector, the reference, and the program on its step run
#include "check.hpp"

#include "../../model/controller.hpp"
#include "../../model/dco_table.hpp"
#include "../../model/detector.hpp"
#include "../../model/logic.hpp"
#include "../../model/loop.hpp"
#include "../../model/params.hpp"
#include "../../model/reference.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;
using namespace check;

namespace {

// model_linear.txt: the period rises by 0.35 ps a fine LSB, 4 GHz (250 ps) at fine 24 of band 5
constexpr double slope_ps = 0.35;
constexpr double lock_word = 24.0;

double frequency_ghz(double word)
{
    return 1000.0 / (250.0 + slope_ps * (word - lock_word));
}

// Sets the fine word from the phase error of each comparison, a linear proportional loop
class Proportional : public Controller {
public:
    Proportional(int ratio, double gain, double word) : ratio_(ratio), gain_(gain), base_(word), fine_(word) {}

    void release() override { released_ = true; }
    void reference_edge(bool) override {}
    void ckd4_edge(bool, bool) override {}
    void comparison(double phase_ps, bool) override { fine_ = base_ - gain_ * phase_ps; }

    Controls controls() const override
    {
        Controls controls;
        controls.band = 5;
        controls.fine = fine_;
        controls.prop = 16;
        controls.dco_en = true;
        controls.div_rst = !released_;
        controls.pfd_rst = false;
        controls.div_m = ratio_ >= 16 ? 4 : 3;
        controls.div_s = ratio_ - 4 * controls.div_m;
        return controls;
    }

private:
    int ratio_;
    double gain_;
    double base_;
    double fine_;
    bool released_ = false;
};

std::vector<double> run_loop(const Params& params, int ratio, double gain, double word, double start_ps, size_t count)
{
    DcoTable table(params);
    Proportional controller(ratio, gain, word);
    LoopOptions options;
    options.ratio = ratio;
    options.logic_delay_ps = 0.0;
    Loop loop(params, table, controller, options);
    loop.set_scale(ratio / 16.0);
    loop.release_aligned(start_ps);
    loop.run_until_true(count + 5, [&] { return loop.comparisons().size() >= count; });
    std::vector<double> phases;
    for (const Comparison& comparison : loop.comparisons())
        phases.push_back(comparison.phase_ps);
    return phases;
}

void test_first_order(const Params& params)
{
    // a = N slope gain, so each cycle keeps 1 - a of the error
    const double a = 0.25;
    const double gain = a / (16.0 * slope_ps);
    std::vector<double> phases = run_loop(params, 16, gain, lock_word, 20.0, 40);
    expect(phases.size() >= 40, "first-order loop: 40 comparisons");
    if (phases.size() < 40)
        return;
    expect_near(phases[0], 20.0, 1e-6, "first-order loop: the first comparison sees the start");

    double worst_recurrence = 0.0;
    double worst_closed = 0.0;
    for (size_t k = 0; k + 1 < 40; ++k) {
        double word = lock_word - gain * phases[k];
        double next = phases[k] + 16.0 / (frequency_ghz(word) * 1e-3) - params.ref_period_ps;
        worst_recurrence = std::max(worst_recurrence, std::fabs(phases[k + 1] - next));
        worst_closed = std::max(worst_closed, std::fabs(phases[k + 1] - 20.0 * std::pow(1.0 - a, k + 1)));
    }
    expect_near(worst_recurrence, 0.0, 1e-6, "first-order loop: each cycle adds N / f - T_ref exactly");
    expect_near(worst_closed, 0.0, 0.02, "first-order loop: the error follows 20 ps (1 - a)^k");
    expect(std::fabs(phases[39]) < 0.01, "first-order loop: settled by cycle 39");
}

// With no control and the word one LSB slow, FB slips by the same time each cycle at any N.
void test_divider(const Params& params)
{
    double slip = params.ref_period_ps * slope_ps / 250.0;
    for (int ratio : {12, 13, 16, 17, 18}) {
        std::vector<double> phases = run_loop(params, ratio, 0.0, lock_word + 1.0, -40.0, 6);
        bool ok = phases.size() >= 6;
        double worst = 0.0;
        for (size_t k = 0; ok && k + 1 < 6; ++k)
            worst = std::max(worst, std::fabs(phases[k + 1] - phases[k] - slip));
        expect(ok && worst < 1e-6, "divider: N = " + std::to_string(ratio) + " counts N DCO cycles a comparison");
    }
}

// Toggles the fine word between two codes at every CKD4 edge, with no feedback
class Toggle : public Controller {
public:
    Toggle(double low, double high) : low_(low), high_(high) {}

    void release() override { released_ = true; }
    void reference_edge(bool) override {}
    void ckd4_edge(bool, bool) override { slow_ = !slow_; }
    bool slow() const { return slow_; }

    Controls controls() const override
    {
        Controls controls;
        controls.band = 5;
        controls.fine = slow_ ? high_ : low_;
        controls.prop = 16;
        controls.dco_en = true;
        controls.div_rst = !released_;
        controls.pfd_rst = false;
        return controls;
    }

private:
    double low_;
    double high_;
    bool slow_ = false;
    bool released_ = false;
};

// A code change acts on the ring from its own time on. The timing error that white FM has
// accumulated (hundreds of ps here, many ns in a long record with flicker) must not re-time an
// edge as if the new code had held since the edge's noiseless time. Each CKD4 interval less its
// four periods is then the white FM's own independent step, whatever the codes do.
void test_code_change_under_noise(Params params)
{
    params.dco_white_fm_ps2_per_ns = 1.0;
    DcoTable table(params);
    Toggle controller(lock_word - 4.0, lock_word + 4.0);
    LoopOptions options;
    options.ratio = 16;
    options.noise.dco_white = true;
    options.seed = 7;
    Loop loop(params, table, controller, options);
    loop.set_scale(1.0);
    loop.release_aligned(0.0);
    loop.record_edges(true);
    loop.run_cycles(5000);

    // An interval's code is set 25 ps after its first CKD4 edge, the first after release being slow.
    const std::vector<EdgeSample>& edges = loop.edges();
    std::vector<double> steps;
    double accumulated = 0.0;
    for (size_t k = 1; k < edges.size(); ++k) {
        bool slow = (k % 2) == 1;
        double word = slow ? lock_word + 4.0 : lock_word - 4.0;
        double other = slow ? lock_word - 4.0 : lock_word + 4.0;
        double period = 1000.0 / frequency_ghz(word);
        double ahead = 25.0 + params.ckd4_latency_ps;
        double before = 1000.0 / frequency_ghz(other);
        double expected = 4.0 * period + ahead * (before - period) / before;
        steps.push_back(edges[k].time_ps - edges[k - 1].time_ps - expected);
        accumulated += steps.back();
    }
    expect(steps.size() > 10000, "code change under noise: 10,000 CKD4 intervals");
    if (steps.size() < 3)
        return;

    double mean = 0.0;
    for (double step : steps)
        mean += step / steps.size();
    double square = 0.0;
    double product = 0.0;
    for (size_t k = 0; k < steps.size(); ++k) {
        square += (steps[k] - mean) * (steps[k] - mean);
        if (k > 0)
            product += (steps[k] - mean) * (steps[k - 1] - mean);
    }
    double rms = std::sqrt(square / steps.size());
    double correlation = product / square;
    expect(std::fabs(accumulated) > 20.0, "code change under noise: the timing error wanders beyond 20 ps");
    expect_near(rms, 1.0, 0.05, "code change under noise: each interval steps by the white FM's 1 ps rms");
    expect_near(correlation, 0.0, 0.05, "code change under noise: consecutive intervals are independent");
}

void test_detector(Params params)
{
    params.detector_offset_ps = 5.0;
    params.detector_window_ps = 0.0;
    params.detector_delay_ps = 95.0;
    Detector detector(params, false, 1);
    expect(!detector.reference_edge(0.0), "detector: REF alone decides nothing");
    auto small = detector.feedback_edge(3.0);
    expect(small && small->phase_ps == 3.0 && !small->late, "detector: 3 ps late is below the 5 ps offset");
    expect(small && small->ready_time == 98.0, "detector: LATE after its delay from the later edge");
    detector.reference_edge(100.0);
    auto late = detector.feedback_edge(107.0);
    expect(late && late->late, "detector: 7 ps late is LATE");
    detector.feedback_edge(200.0);
    auto early = detector.reference_edge(204.0);
    expect(early && early->phase_ps == -4.0 && !early->late, "detector: FB first gives a negative error");
    detector.reference_edge(300.0);
    detector.hold();
    expect(!detector.feedback_edge(305.0), "detector: held in reset, REF is forgotten");

    params.detector_offset_ps = 0.0;
    params.detector_window_ps = 2.0;
    Detector window(params, false, 3);
    int lates = 0;
    const int trials = 20000;
    for (int i = 0; i < trials; ++i) {
        window.reference_edge(i * 4000.0);
        lates += window.feedback_edge(i * 4000.0 + 0.5)->late;
    }
    expect_near(static_cast<double>(lates) / trials, 0.75, 0.015, "detector: 0.5 ps into a 2 ps window is LATE 3 times in 4");

    params.detector_window_ps = 0.0;
    params.detector_jitter_ps = 1.0;
    Detector jitter(params, true, 5);
    lates = 0;
    for (int i = 0; i < trials; ++i) {
        jitter.reference_edge(i * 4000.0);
        lates += jitter.feedback_edge(i * 4000.0 + 1.0)->late;
    }
    expect_near(static_cast<double>(lates) / trials, 0.8413, 0.01, "detector: one sigma of jitter above zero");
}

void test_reference(Params params)
{
    params.reference_jitter_ps = 0.2;
    Reference reference(params, true, 3, 1000.0);
    double square = 0.0;
    const int count = 20000;
    for (int k = 0; k < count; ++k) {
        double ideal = 1000.0 + k * params.ref_period_ps;
        square += (reference.next_rise() - ideal) * (reference.next_rise() - ideal);
        reference.take_edge();
        reference.take_edge();
    }
    expect_near(std::sqrt(square / count), 0.2, 0.006, "reference: white jitter of 0.2 ps rms");

    Reference tone(params, false, 3, 1000.0);
    tone.add_tones({{1e6, 0.5, 0.0}}, 0.0);
    double worst = 0.0;
    for (int k = 0; k < 1000; ++k) {
        double ideal = 1000.0 + k * params.ref_period_ps;
        worst = std::max(worst, std::fabs(tone.next_rise() - ideal - 0.5 * std::sin(2.0 * M_PI * 1e6 * ideal * 1e-12)));
        tone.take_edge();
        tone.take_edge();
    }
    expect_near(worst, 0.0, 1e-9, "reference: a phase tone delays each edge by its value");
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The logic leaves each CKD4 edge's fall to its next evaluation. This controller takes it at once,
// through a register read just after the edge.
class FallAtOnce : public Controller {
public:
    explicit FallAtOnce(Logic& logic) : logic_(logic) {}
    void release() override { logic_.release(); }
    void reference_edge(bool rising) override { logic_.reference_edge(rising); }
    void ckd4_edge(bool div_tc, bool late) override
    {
        logic_.ckd4_edge(div_tc, late);
        logic_.read_register(register_ratio);
    }
    Controls controls() const override { return logic_.controls(); }

private:
    Logic& logic_;
};

struct LogicRun {
    std::vector<Comparison> comparisons;
    bool lock = false;
    int band = 0;
    double word = 0.0;
};

// from reset at N = 16 with every noise on; no register is written, so the reads leave the address at 0
LogicRun logic_run(const Params& params, bool fall_at_once)
{
    DcoTable table(params);
    Logic logic{Presets()};
    FallAtOnce at_once(logic);
    LoopOptions options;
    options.noise = NoiseSwitches::all();
    Loop loop(params, table, fall_at_once ? static_cast<Controller&>(at_once) : logic, options);
    loop.release();
    loop.run_cycles(6000);
    return {loop.comparisons(), logic.lock(), logic.band(), logic.word()};
}

void test_ckd4_fall(const std::string& cases)
{
    Params params = read_params(cases + "/model_plausible_tt.txt");
    LogicRun left = logic_run(params, false);
    LogicRun at_once = logic_run(params, true);
    expect(left.lock && left.comparisons.size() > 5000, "logic: lock from reset within 6000 cycles");
    bool same = left.comparisons.size() == at_once.comparisons.size() && left.lock == at_once.lock &&
                left.band == at_once.band && left.word == at_once.word;
    for (size_t i = 0; same && i < left.comparisons.size(); ++i)
        same = left.comparisons[i].time == at_once.comparisons[i].time &&
               left.comparisons[i].phase_ps == at_once.comparisons[i].phase_ps &&
               left.comparisons[i].late == at_once.comparisons[i].late;
    expect(same, "logic: the CKD4 fall left to the next evaluation gives the loop of the fall taken at once");
}

int shell(const std::string& command)
{
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void test_program(const std::string& cases, const std::string& build)
{
    std::string program = build + "/sistel_model";
    std::string out = build + "/step_check.out";
    std::string curve = build + "/step_check.csv";
    int status = shell(program + " step --params " + cases + "/model_plausible_tt.txt --band 16 --word 24.3 " +
                       "--phase-ps 20 --cycles 60 --noise off --curve " + curve + " > " + out + " 2> /dev/null");
    std::string figures = read_file(out);
    std::string rows = read_file(curve);
    expect(status == 0 && figures.rfind("settle_cycles_5ps = ", 0) == 0, "program: step prints its settling figure");
    expect(rows.rfind("cycle,phase_error_ps\n0,20.0000\n", 0) == 0, "program: the curve starts at the asked 20 ps");
    size_t lines = 0;
    for (char c : rows)
        lines += c == '\n';
    expect(lines == 61, "program: one row a comparison and a header");

    expect(shell(program + " step --params " + cases + "/model_sparse_tt.txt --band 16 --word 24.3 --phase-ps -20 " +
                 "--cycles 60 --noise on > /dev/null 2>&1") == 0,
           "program: step runs on the loop bench's sparse table");
    expect(shell(program + " relock --params " + cases + "/model_sparse_tt.txt > /dev/null 2>&1") != 0,
           "program: relock fails on a table without a wake error or a drift");
    expect(shell(program + " step --params " + cases + "/model_damaged_line.txt --band 16 --word 24 --phase-ps 20 " +
                 "--cycles 60 --noise off > /dev/null 2>&1") != 0,
           "program: a damaged parameter file fails");
    expect(shell(program + " step --params " + cases + "/model_plausible_tt.txt --band 16 --word 24 --phase-ps 20 " +
                 "--cycles 60 --noise off --speed 2 > /dev/null 2>&1") != 0,
           "program: an unknown option fails");
    expect(shell(program + " step --params " + cases + "/model_plausible_tt.txt --band 40 --word 24 --phase-ps 20 " +
                 "--cycles 60 --noise off > /dev/null 2>&1") != 0,
           "program: a start that does not settle fails");
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_loop", [](const std::string& cases, const std::string& build) {
        Params params = read_params(cases + "/model_linear.txt");
        test_first_order(params);
        test_divider(params);
        test_code_change_under_noise(params);
        test_detector(params);
        test_reference(params);
        test_ckd4_fall(cases);
        test_program(cases, build);
    });
}
