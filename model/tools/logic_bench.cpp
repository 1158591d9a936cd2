// SISTEL logic bench: pll_ctrl closed around the loop model at each corner, one line a case
#include "../dco_table.hpp"
#include "../params.hpp"
#include "../plant.hpp"
#include "../report.hpp"

#include <fnmatch.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <functional>
#include <memory>
#include <string>
#include <vector>

using namespace model;

namespace {

// limits, all by count
constexpr long search_limit = 3000;
constexpr long lock_limit = 8000;
constexpr long settle_cycles = 2048;
constexpr size_t window = 256;
constexpr double settled_ps = 10.0;
constexpr long settle_limit = 4000;
constexpr long moment_limit = 12000;
constexpr long freeze_limit = 3000;
constexpr long standby_wait_limit = 12000;
constexpr long standby_cycles = 10000;
constexpr double code_bound_lsb = 3.0;
constexpr double search_word_bound_lsb = 1.0;
constexpr double step_tolerance_lsb = 0.4;
constexpr int band_step_reset = 4681;
// At 1000 ps the tracking gear at ss can pull the jump in between two windows.
constexpr double jump_ps = 1800.0;
constexpr long lol_bound = 800;
constexpr long threshold_windows = 40;
constexpr double window_step_ps = 100.0;
constexpr long noise_cycles = 100000;
constexpr double ramp_c = 10.0;
constexpr double ramp_c_per_cycle = 2e-5;
constexpr long hop_limit = 140000;
constexpr long drift_step_cycles = 250;
constexpr double drift_start_lsb = 8.0;
constexpr double drift_lsb_per_cycle = 1.0 / 8192.0;
constexpr double drift_beyond_lsb = 20.0;
constexpr int gain_hold_windows = 3;
constexpr int gain_spare_windows = 2;
constexpr int gain_still_windows = 2;
constexpr long gain_poll_cycles = 1024;
constexpr double estimate_unit = 1.0 / 4096.0;
constexpr double reach_margin = 0.03;
constexpr long ratio_lock_limit = 12000;
constexpr uint64_t seed = 1;

// STATUS and STATUS2 fields
constexpr int status_lock = 1 << 1;
constexpr int status_lol = 1 << 2;
constexpr int status_cal_fail = 1 << 3;
constexpr int status_tracking = 1 << 4;
constexpr int ratio_error = 1 << 0;
constexpr int ratio_pending = 1 << 1;
constexpr int step_done = 1 << 2;
constexpr int step_skipped = 1 << 3;
constexpr int search_count_state = 7;

struct Corner {
    std::string name;
    Params params;
    DcoTable table;
};

struct Outcome {
    std::string figure;
    double value = 0.0;
    std::string limit;
    bool pass = true;
    std::string why;

    Outcome(const std::string& name, double figure_value, const std::string& limit_text, bool within)
        : figure(name), value(figure_value), limit(limit_text)
    {
        need(within, "");
    }

    void need(bool condition, const std::string& what)
    {
        if (!condition && pass)
            why = what;
        pass = pass && condition;
    }
};

// listed misses: a pattern over "name/corner", two spaces, the reason
struct Listing {
    std::string pattern;
    std::string reason;
    bool seen = false;
};

class Bench {
public:
    explicit Bench(std::vector<Listing> listed) : listed_(std::move(listed)) {}

    void run(const std::string& name, const Corner& corner, const std::function<Outcome()>& body);
    int finish();

private:
    std::vector<Listing> listed_;
    long cases_ = 0;
    long failures_ = 0;
    long listed_misses_ = 0;
    long stale_ = 0;
};

void Bench::run(const std::string& name, const Corner& corner, const std::function<Outcome()>& body)
{
    std::string id = name + "/" + corner.name;
    Listing* listing = nullptr;
    for (Listing& entry : listed_)
        if (fnmatch(entry.pattern.c_str(), id.c_str(), 0) == 0) {
            listing = &entry;
            entry.seen = true;
            break;
        }

    Outcome outcome("error", 0.0, "none", true);
    try {
        outcome = body();
    } catch (const std::exception& error) {
        outcome.need(false, error.what());
    }
    ++cases_;
    std::string verdict = outcome.pass ? "pass" : "FAIL";

    // Only the closing figures may read as "name = value", so messages lose the spaces round '='.
    for (size_t at = outcome.why.find(" = "); at != std::string::npos; at = outcome.why.find(" = ", at))
        outcome.why.replace(at, 3, "=");
    if (!outcome.pass) {
        ++failures_;
        if (listing) {
            ++listed_misses_;
            verdict += " (listed)";
        }
    } else if (listing) {
        ++stale_;
        ++failures_;
        verdict += " (listed, so a failure)";
    }
    std::printf("%-36s %s  %-24s %s %.4g (limit %s)%s%s\n", name.c_str(), corner.name.c_str(), verdict.c_str(),
                outcome.figure.c_str(), outcome.value, outcome.limit.c_str(), outcome.why.empty() ? "" : ": ",
                outcome.why.c_str());
    std::fflush(stdout);
}

int Bench::finish()
{
    for (const Listing& entry : listed_)
        if (!entry.seen) {
            ++stale_;
            ++failures_;
            std::printf("listed miss %s matches no case\n", entry.pattern.c_str());
        }
    double minutes = static_cast<double>(std::clock()) / CLOCKS_PER_SEC / 60.0;
    figure("cases", cases_, 0);
    figure("failures", failures_, 0);
    figure("listed_misses", listed_misses_, 0);
    figure("stale_listings", stale_, 0);
    figure("bench_cpu_minutes", minutes, 2);
    return 0;
}

// plant and register helpers

std::unique_ptr<Plant> make(const Corner& corner, int ratio, const DcoTable* table = nullptr)
{
    return std::make_unique<Plant>(corner.params, table ? *table : corner.table, ratio, seed);
}

int status(Plant& plant) { return plant.logic.read_register(register_status); }
int status2(Plant& plant) { return plant.logic.read_register(register_status2); }
int sequencer_state(Plant& plant) { return (status(plant) >> 6) & 15; }
bool locked(Plant& plant) { return status(plant) & status_lock; }

int ratio_on_divider(Plant& plant)
{
    Controls controls = plant.logic.controls();
    return 4 * controls.div_m + controls.div_s;
}

void close_loop(Plant& plant)
{
    plant.start_sequencer();
    plant.require(plant.wait_state(state_loop, search_limit), "the band search");
}

long wait_lock(Plant& plant, long limit)
{
    for (long k = 0; k <= limit; ++k) {
        if (locked(plant))
            return k;
        plant.loop.run_cycles(1);
    }
    return -1;
}

// N = 16 from reset to lock, then a settling time in tracking
std::unique_ptr<Plant> locked_plant(const Corner& corner)
{
    auto plant = make(corner, 16);
    close_loop(*plant);
    plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");
    plant->loop.run_cycles(settle_cycles);
    return plant;
}

// comparisons from the first given one to the first of a run of 256 within 10 ps, or -1 when
// none starts within the limit (-2 while the comparisons run out before it is known)
long run_within(const std::vector<Comparison>& comparisons, size_t first, long limit)
{
    long run = 0;
    for (size_t k = first; k < comparisons.size(); ++k) {
        run = std::fabs(comparisons[k].phase_ps) <= settled_ps ? run + 1 : 0;
        if (run == static_cast<long>(window))
            return static_cast<long>(k + 1 - window - first);
        if (static_cast<long>(k - first) >= limit + static_cast<long>(window))
            return -1;
    }
    return -2;
}

// the same, running the loop on until it is known
long settle(Plant& plant, size_t first, long limit)
{
    for (long cycles = 0; cycles < 2 * (limit + static_cast<long>(window)); cycles += 16) {
        long found = run_within(plant.loop.comparisons(), first, limit);
        if (found != -2)
            return found;
        plant.loop.run_cycles(16);
    }
    return -1;
}

double phase_rms(Plant& plant, size_t first)
{
    const std::vector<Comparison>& comparisons = plant.loop.comparisons();
    double square = 0.0;
    for (size_t k = first; k < comparisons.size(); ++k)
        square += comparisons[k].phase_ps * comparisons[k].phase_ps;
    return comparisons.size() > first ? std::sqrt(square / (comparisons.size() - first)) : 0.0;
}

// cold start, lock, loss of lock

Outcome cold_case(const Corner& corner, int ratio)
{
    auto plant = make(corner, ratio);
    long start = plant->loop.cycles();
    close_loop(*plant);
    long waited = wait_lock(*plant, lock_limit);
    long cycles = waited < 0 ? -1 : plant->loop.cycles() - start;
    Outcome outcome("lock_cycles", static_cast<double>(cycles), format("%ld", lock_limit), waited >= 0);
    outcome.need(!(status(*plant) & status_cal_fail), "cal_fail on a reachable target");
    outcome.need(ratio_on_divider(*plant) == ratio, "the divider runs another N");
    outcome.need(settle(*plant, plant->loop.comparisons().size(), settle_limit) >= 0,
                 "no 256 comparisons within 10 ps after lock");
    return outcome;
}

Outcome lock_case(const Corner& corner)
{
    auto plant = locked_plant(corner);
    size_t first = plant->loop.comparisons().size();
    bool held = true;
    for (long k = 0; k < 4 * settle_cycles; ++k) {
        plant->loop.run_cycles(1);
        held = held && locked(*plant) && (status(*plant) & status_tracking);
    }
    double rms = phase_rms(*plant, first);
    Outcome outcome("phase_rms_ps", rms, "5 ps", rms <= 5.0);
    outcome.need(held, "lock or tracking fell");
    return outcome;
}

Outcome jump_case(const Corner& corner, double jump)
{
    auto plant = locked_plant(corner);
    plant->loop.jump_phase(jump);
    long cycles = -1;
    for (long k = 0; k <= 2 * lol_bound && cycles < 0; ++k) {
        if (status(*plant) & status_lol)
            cycles = k;
        else
            plant->loop.run_cycles(1);
    }
    Outcome outcome("lol_cycles", static_cast<double>(cycles), format("%ld", lol_bound),
                    cycles >= 0 && cycles <= lol_bound);
    outcome.need(!locked(*plant), "lock stayed up with LOL");
    outcome.need(wait_lock(*plant, lock_limit) >= 0, "no relock after the loss of lock");
    outcome.need(!(status(*plant) & status_lol), "LOL stayed up after the relock");
    return outcome;
}

// signed sums of the lock monitor's windows that end within the given cycles, read on their last
// edge at a step shorter than a CKD4 period, and whether LOL rose meanwhile
std::vector<int> window_sums(Plant& plant, const Corner& corner, long cycles, bool& lol)
{
    std::vector<int> sums;
    double end = plant.loop.now() + cycles * corner.params.ref_period_ps;
    bool at_end = false;
    lol = false;
    while (plant.loop.now() < end) {
        plant.loop.run_until(plant.loop.now() + window_step_ps);
        if (plant.logic.window_end() && !at_end)
            sums.push_back(plant.logic.window_sum());
        at_end = plant.logic.window_end();
        lol = lol || plant.logic.lol();
    }
    return sums;
}

// A run in lock reads its window sums with LOL at its reset value. With a fixed seed the run repeats
// exactly, so two replays set LOL (one strike) to the largest magnitude m among them and to m - 1:
// a window at m must not strike, and the same window one above m - 1 must.
Outcome lol_threshold_case(const Corner& corner)
{
    std::vector<std::vector<int>> sums;
    std::vector<bool> lol;
    int largest = 0;
    for (int run = 0; run < 3; ++run) {
        auto plant = locked_plant(corner);
        int limit = run == 0 ? plant->logic.read_register(register_lol) : (1 << 9) | (largest - (run == 2));
        plant->write_register(register_lol, limit);
        bool rose = false;
        sums.push_back(window_sums(*plant, corner, threshold_windows * static_cast<long>(window), rose));
        lol.push_back(rose);
        if (run == 0)
            for (int sum : sums[0])
                largest = std::max(largest, std::abs(sum));
    }
    long at_largest = std::count_if(sums[0].begin(), sums[0].end(), [&](int sum) { return std::abs(sum) == largest; });
    note("lol threshold at %s: %zu windows, largest magnitude %d in %ld of them", corner.name.c_str(), sums[0].size(),
         largest, at_largest);
    Outcome outcome("lol_at_threshold", lol[1] ? 1.0 : 0.0, "0", !lol[1]);
    outcome.need(!lol[0], "LOL at the reset threshold");
    outcome.need(sums[1] == sums[0], "the replay at the threshold differs from the first run");
    outcome.need(lol[2], "no LOL one above the threshold");
    outcome.need(largest > 1, "no window sum to set the threshold from");
    return outcome;
}

Outcome noise_case(const Corner& corner)
{
    auto plant = locked_plant(corner);
    long assertions = 0;
    long drops = 0;
    bool lol = false;
    bool lock = true;
    for (long k = 0; k < noise_cycles; ++k) {
        plant->loop.run_cycles(1);
        int now = status(*plant);
        assertions += (now & status_lol) && !lol;
        drops += !(now & status_lock) && lock;
        lol = now & status_lol;
        lock = now & status_lock;
    }
    Outcome outcome("lol_assertions", static_cast<double>(assertions), "0", assertions == 0);
    outcome.need(drops == 0, "lock fell");
    return outcome;
}

// 10 C in lock from the middle of the word, so that no hop is due
Outcome ramp_case(const Corner& corner, double direction)
{
    auto plant = make(corner, 16);
    close_loop(*plant);
    int band = plant->logic.band();
    plant->aim(band, 32.0);
    plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");
    plant->loop.run_cycles(settle_cycles);
    long assertions = 0;
    bool held = true;
    bool lol = false;
    double temperature = corner.params.temperature_c;
    long steps = std::lround(ramp_c / ramp_c_per_cycle);
    for (long k = 0; k < steps; ++k) {
        temperature += direction * ramp_c_per_cycle;
        plant->loop.set_temperature(temperature);
        plant->loop.run_cycles(1);
        int now = status(*plant);
        assertions += (now & status_lol) && !lol;
        lol = now & status_lol;
        held = held && (now & status_lock);
    }
    Outcome outcome("lol_assertions", static_cast<double>(assertions), "0", assertions == 0);
    outcome.need(held, "lock fell");
    outcome.need(plant->logic.band() == band, "a hop, so the ramp did not test tracking alone");
    return outcome;
}

// Frequency drift in lock from 8 LSB inside an end until a hop. The ring slows (direction
// +1), so its word falls and the band hops down, at half the tracking integral's largest
// slew (2^-12 LSB a decision). The ring is aimed at the word in steps of at most 8 LSB during
// acquisition, since a larger step overshoots into the end and hops before lock. In an end
// band the drift turns round, because the hop it would make is beyond the end.
struct DriftScenario {
    const Corner& corner;
    double direction;
    double rate = 0.0;
    double scale = 1.0;
    int band = -1;

    std::unique_ptr<Plant> start(int ratio)
    {
        auto plant = make(corner, ratio);
        close_loop(*plant);
        band = plant->logic.band();
        if ((band == 0 && direction > 0) || (band == 63 && direction < 0))
            direction = -direction;
        for (double word : {24.0, 16.0, 11.0, drift_start_lsb}) {
            plant->aim(band, direction > 0 ? word : 64.0 - word);
            plant->loop.run_cycles(drift_step_cycles);
        }
        plant->require(wait_lock(*plant, lock_limit) >= 0, "lock near the end of the word");
        plant->loop.run_cycles(1024);
        plant->require(plant->logic.band() == band, "lock in the searched band");
        double temperature = corner.params.temperature_c;
        double lsb = std::log(corner.table.frequency_ghz(band, 31.5, 16, temperature) /
                              corner.table.frequency_ghz(band, 32.5, 16, temperature));
        rate = lsb * drift_lsb_per_cycle;
        scale = plant->loop.dco().scale();
        return plant;
    }

    void cycle(Plant& plant)
    {
        scale *= 1.0 - direction * rate;
        plant.loop.set_scale(scale);
        plant.loop.run_cycles(1);
    }
};

Outcome drift_case(const Corner& corner, double direction)
{
    DriftScenario drift{corner, direction};
    auto plant = drift.start(16);
    int band = drift.band;
    bool lol_before = false;
    for (long k = 0; k < hop_limit && plant->logic.band() == band; ++k) {
        drift.cycle(*plant);
        lol_before = lol_before || (status(*plant) & status_lol);
    }
    plant->require(plant->logic.band() != band, "a hop under the drift");
    size_t hop = plant->loop.comparisons().size();

    // on for more than a band, so that every hop goes the drift's way
    int step = drift.direction > 0 ? -1 : 1;
    int last = band;
    long hops = 0;
    bool onward = true;
    long assertions = 0;
    bool held = true;
    bool searched = false;
    bool lol = false;
    long cycles = std::lround(drift_beyond_lsb / drift_lsb_per_cycle);
    for (long i = 0; i < cycles; ++i) {
        int now = status(*plant);
        assertions += (now & status_lol) && !lol;
        lol = now & status_lol;
        held = held && (now & status_lock);
        searched = searched || ((now >> 6) & 15) != state_loop;
        if (plant->logic.band() != last) {
            onward = onward && plant->logic.band() == last + step;
            last = plant->logic.band();
            ++hops;
        }
        drift.cycle(*plant);
    }
    note("drift at %s, direction %+.0f: %ld hops from band %d to %d", corner.name.c_str(), drift.direction, hops,
         band, last);
    Outcome outcome("lol_assertions", static_cast<double>(assertions), "0", assertions == 0);
    outcome.need(!lol_before, "LOL under the drift before the hop");
    outcome.need(held, "lock fell after the hop");
    outcome.need(!searched, "a band re-search");
    outcome.need(onward, "a hop against the drift");
    outcome.need(run_within(plant->loop.comparisons(), hop, settle_limit) >= 0,
                 "no 256 comparisons within 10 ps after the first hop");
    return outcome;
}

// band-step calibration

struct StepResult {
    int band_step;
    int flags;
    int band;
    bool locked;
    bool cal_fail;
};

StepResult finish_calibration(Plant& plant)
{
    long waited = wait_lock(plant, lock_limit);
    plant.loop.run_cycles(512);
    return {plant.logic.read_register(register_band_step), status2(plant), plant.logic.band(), waited >= 0,
            (status(plant) & status_cal_fail) != 0};
}

Outcome judge_step(const StepResult& result, int band, bool due, double expected_lsb)
{
    double value = result.band_step / 256.0;
    double off = due ? std::fabs(value - expected_lsb) : std::fabs(result.band_step - band_step_reset) / 256.0;
    Outcome outcome(due ? "band_step_error_lsb" : "band_step_change_lsb", off,
                    due ? format("%.1f LSB", step_tolerance_lsb) : "0", due ? off <= step_tolerance_lsb : off == 0.0);
    outcome.need(result.locked, "no lock");
    outcome.need(!result.cal_fail, "cal_fail");
    outcome.need(result.band == band, format("band %d, not %d, after the calibration", result.band, band));
    if (due) {
        outcome.need(result.flags & step_done, "STEP_DONE clear");
        outcome.need(!(result.flags & step_skipped), "STEP_SKIPPED set");
    } else {
        outcome.need(!(result.flags & step_done), "STEP_DONE set");
        outcome.need(result.flags & step_skipped, "STEP_SKIPPED clear");
    }
    return outcome;
}

Outcome ring_step_case(const Corner& corner, double step_lsb)
{
    DcoTable ring(corner.table);
    auto plant = make(corner, 16, &ring);
    close_loop(*plant);
    int band = plant->logic.band();
    ring.set_band_step(band, step_lsb);
    plant->aim(band, 32.0);
    return judge_step(finish_calibration(*plant), band, true, step_lsb);
}

// The search is aimed at the end band with the word at 32, and the ring then at the asked word.
Outcome end_step_case(const Corner& corner, int ratio, int band, double word)
{
    auto plant = make(corner, ratio);
    plant->aim(band, 32.0);
    close_loop(*plant);
    plant->require(plant->logic.band() == band, format("a search into band %d", band));
    plant->aim(band, word);
    // the inward hop is due when the word it shifts to lies inside the next band
    double shift = 0.0;
    bool due = true;
    try {
        shift = corner.table.band_step(band, band == 0 ? 1 : 62, word);
    } catch (const ModelError&) {
        due = false;
    }
    return judge_step(finish_calibration(*plant), band, due, std::fabs(shift));
}

// standby and wake

// One run of the loop: how it starts, what drives each cycle, and when standby is asked.
struct Moment {
    std::string name;
    int ratio;
    std::function<std::unique_ptr<Plant>()> start;
    std::function<void(Plant&)> cycle;
    std::function<bool(Plant&)> reached;
    long limit = moment_limit;
};

void plain_cycle(Plant& plant) { plant.loop.run_cycles(1); }

// how far the held codes' frequency lies from N times the reference, in fine LSB of the held band
double held_code_error(Plant& plant, const Corner& corner, int ratio)
{
    double temperature = plant.loop.dco().temperature();
    double scale = plant.loop.dco().scale();
    auto log_f = [&](int band, double word) {
        return std::log(corner.table.frequency_ghz(band, word, 16, temperature) * scale);
    };
    int band = plant.logic.band();
    double word = plant.logic.word();
    double low_word = std::max(word - 0.5, 0.0);
    double high_word = std::min(word + 0.5, 64.0);
    double lsb = std::fabs(log_f(band, high_word) - log_f(band, low_word)) / (high_word - low_word);
    double target = std::log(ratio * 1000.0 / corner.params.ref_period_ps);
    return std::fabs(log_f(band, word) - target) / lsb;
}

// Standby waits for lock, so wherever it is asked the held codes must be the locked loop's.
// 10 C of heating in standby and the ratio's late wake error follow, and the loop must relock.
Outcome standby_case(const Corner& corner, const Moment& moment)
{
    auto plant = moment.start();
    long k = 0;
    for (; k < moment.limit && !moment.reached(*plant); ++k)
        moment.cycle(*plant);
    plant->require(k < moment.limit, "the moment for standby");

    plant->logic.set_standby(true);
    bool lock_seen = false;
    long asked = plant->loop.cycles();
    for (k = 0; k < standby_wait_limit && plant->logic.state() != state_standby; ++k) {
        lock_seen = lock_seen || (plant->logic.lock() && plant->logic.tracking());
        moment.cycle(*plant);
    }
    plant->require(k < standby_wait_limit, "standby entry");

    double error = held_code_error(*plant, corner, moment.ratio);
    Outcome outcome("held_code_error_lsb", error, format("%.0f LSB", code_bound_lsb), error <= code_bound_lsb);
    outcome.need(lock_seen, "standby entered before lock");
    note("standby %s at N = %d, %s: entered %ld cycles after the request, band %d and word %.2f held", moment.name.c_str(),
         moment.ratio, corner.name.c_str(), plant->loop.cycles() - asked, plant->logic.band(), plant->logic.word());
    plant->loop.run_cycles(100);
    plant->loop.set_temperature(plant->loop.dco().temperature() + ramp_c);
    plant->loop.run_cycles(standby_cycles);
    outcome.need(!locked(*plant), "lock up in standby");

    size_t first = plant->wake(wake_error(corner.params, moment.ratio).late_ps);
    long settled = settle(*plant, first, settle_limit);
    outcome.need(settled >= 0, "no 256 comparisons within 10 ps after the wake");
    outcome.need(wait_lock(*plant, lock_limit) >= 0, "no lock after the wake");
    outcome.need(ratio_on_divider(*plant) == moment.ratio, "another N after the wake");
    note("standby %s at N = %d, %s: settled %ld comparisons after the 10 C wake", moment.name.c_str(), moment.ratio,
         corner.name.c_str(), settled);
    return outcome;
}

std::vector<Moment> moments(const Corner& corner, int ratio)
{
    std::vector<Moment> list;
    auto start = [&corner, ratio] {
        auto plant = make(corner, ratio);
        plant->start_sequencer();
        return plant;
    };

    const std::vector<std::pair<const char*, int>> states = {
        {"start", 1}, {"release", 2}, {"set", 3}, {"load", 4}, {"load_wait", 5}, {"load_done", 6},
        {"count", 7}, {"count_wait", 8}, {"eval", 9}, {"decide", 10}, {"close", 11}, {"close_wake", 15}};
    for (const auto& [name, code] : states) {
        int state = code;
        list.push_back({std::string("search_") + name, ratio, start, plain_cycle,
                        [state](Plant& plant) { return sequencer_state(plant) == state; }});
    }

    auto since_lock = std::make_shared<long>(0);
    list.push_back({"acquisition", ratio, start, plain_cycle,
                    [](Plant& plant) { return sequencer_state(plant) == state_loop; }});
    list.push_back({"tracking", ratio, start, plain_cycle, [](Plant& plant) {
                        int now = status(plant);
                        return (now & status_tracking) && !(now & status_lock);
                    }});
    list.push_back({"lock", ratio, start, plain_cycle, [since_lock](Plant& plant) {
                        *since_lock = locked(plant) ? *since_lock + 1 : 0;
                        return *since_lock > 1024;
                    }});

    // a loss of lock from a phase jump, then standby in the acquisition that follows
    auto jumped = std::make_shared<bool>(false);
    list.push_back({"after_lol", ratio, start,
                    [jumped](Plant& plant) {
                        if (!*jumped && locked(plant)) {
                            plant.loop.run_cycles(1024);
                            plant.loop.jump_phase(jump_ps);
                            *jumped = true;
                        }
                        plant.loop.run_cycles(1);
                    },
                    [jumped](Plant& plant) { return *jumped && (status(plant) & status_lol); }});

    // the calibration pair, out and back, before lock
    auto left = std::make_shared<int>(-1);
    auto hop_out = [left](Plant& plant) {
        if (sequencer_state(plant) != state_loop || locked(plant))
            return false;
        if (*left < 0)
            *left = plant.logic.band();
        return plant.logic.band() != *left;
    };
    list.push_back({"calibration_hop_out", ratio, start, plain_cycle, hop_out});
    auto away = std::make_shared<bool>(false);
    auto back_band = std::make_shared<int>(-1);
    list.push_back({"calibration_hop_back", ratio, start, plain_cycle, [away, back_band](Plant& plant) {
                        if (sequencer_state(plant) != state_loop || locked(plant))
                            return false;
                        if (*back_band < 0)
                            *back_band = plant.logic.band();
                        *away = *away || plant.logic.band() != *back_band;
                        return *away && plant.logic.band() == *back_band;
                    }});

    // a new ratio's search, from lock at N = 16
    if (ratio != 16) {
        auto written = std::make_shared<bool>(false);
        list.push_back({"ratio_search", ratio,
                        [&corner, ratio] {
                            auto plant = locked_plant(corner);
                            plant->write_register(register_ratio, ratio);
                            return plant;
                        },
                        plain_cycle, [](Plant& plant) { return sequencer_state(plant) == search_count_state; }});
    }

    // the acquisition after a wake 10 C cooler, 32 cycles in
    auto woke = std::make_shared<long>(0);
    list.push_back({"wake_acquisition", ratio,
                    [&corner, ratio, woke] {
                        auto plant = make(corner, ratio);
                        close_loop(*plant);
                        plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");
                        plant->loop.run_cycles(settle_cycles);
                        plant->enter_standby(freeze_limit);
                        plant->loop.set_temperature(corner.params.temperature_c - ramp_c);
                        plant->loop.run_cycles(standby_cycles);
                        plant->wake(wake_error(corner.params, ratio).early_ps);
                        *woke = plant->loop.cycles();
                        return plant;
                    },
                    plain_cycle, [woke](Plant& plant) { return plant.loop.cycles() >= *woke + 32; }});
    return list;
}

// A hop in acquisition: the ring is aimed a band below the searched one as the loop closes, as
// after a search that missed by a band, so the word runs into its low end and the band hops
// down (direction +1), or a band above for a hop up. In an end band it turns round.
std::unique_ptr<Plant> acquisition_hop_start(const Corner& corner, int ratio, double direction)
{
    auto plant = make(corner, ratio);
    close_loop(*plant);
    int band = plant->logic.band();
    bool down = band == 0 ? false : band == 63 ? true : direction > 0;
    plant->aim(down ? band - 1 : band + 1, down ? 14.0 : 50.0);
    return plant;
}

// cycle at which the band first moves, counted in reference rises
long hop_cycle(Plant& plant, const std::function<void(Plant&)>& cycle)
{
    int band = plant.logic.band();
    for (long k = 0; k < hop_limit; ++k) {
        if (plant.logic.band() != band)
            return plant.loop.cycles();
        cycle(plant);
    }
    throw ModelError("no hop within the cycle limit");
}

// Standby asked at each offset from a hop, whose cycle a first run finds. Every run repeats
// that run's cycles exactly up to the request, since the seed and the drive are the same.
void hop_phases(Bench& bench, const Moment& pattern, const std::vector<int>& offsets, const Corner& corner)
{
    long hop = -1;
    try {
        auto trial = pattern.start();
        hop = hop_cycle(*trial, pattern.cycle);
    } catch (const ModelError& error) {
        note("%s at N = %d, %s: %s", pattern.name.c_str(), pattern.ratio, corner.name.c_str(), error.what());
    }
    for (int offset : offsets) {
        Moment moment = pattern;
        long at = hop + offset;
        moment.name = format("%s_%+d", pattern.name.c_str(), offset);
        moment.reached = [at](Plant& plant) { return plant.loop.cycles() >= at; };
        bench.run("standby_n" + std::to_string(moment.ratio) + "_" + moment.name, corner, [&] {
            if (hop < 0)
                throw ModelError("the hop did not come");
            return standby_case(corner, moment);
        });
    }
}

void hop_moments(const Corner& corner, int ratio, Bench& bench)
{
    const std::vector<int> acquisition_offsets = {-8, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3};
    const std::vector<int> lock_offsets = {-8, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 16, 64, 256};
    for (double direction : {1.0, -1.0}) {
        std::string way = direction > 0 ? "down" : "up";
        Moment acquisition{"acquisition_hop_" + way, ratio,
                           [&corner, ratio, direction] { return acquisition_hop_start(corner, ratio, direction); },
                           plain_cycle, nullptr};
        hop_phases(bench, acquisition, acquisition_offsets, corner);

        auto drift = std::make_shared<DriftScenario>(DriftScenario{corner, direction});
        Moment lock{"lock_hop_" + way, ratio, [drift, ratio] { return drift->start(ratio); },
                    [drift](Plant& plant) { drift->cycle(plant); }, nullptr, hop_limit};
        hop_phases(bench, lock, lock_offsets, corner);
    }
}

// 10 C in standby, then the ratio's own first-comparison error from the transistor wake runs, late
// after heating and early after cooling
Outcome wake_case(const Corner& corner, int ratio, bool late)
{
    const WakeError& error = wake_error(corner.params, ratio);
    auto plant = make(corner, ratio);
    close_loop(*plant);
    plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");
    plant->loop.run_cycles(settle_cycles);
    plant->enter_standby(freeze_limit);
    plant->loop.run_cycles(100);
    plant->loop.set_temperature(corner.params.temperature_c + (late ? ramp_c : -ramp_c));
    plant->loop.run_cycles(standby_cycles);
    size_t first = plant->wake(late ? error.late_ps : error.early_ps);
    long settled = settle(*plant, first, settle_limit);
    Outcome outcome("settle_comparisons", static_cast<double>(settled), format("%ld", settle_limit), settled >= 0);
    outcome.need(wait_lock(*plant, lock_limit) >= 0, "no lock after the wake");
    outcome.need(!(status(*plant) & status_cal_fail), "cal_fail");
    return outcome;
}

// gain calibration, read through its registers

struct CalSetting {
    int beta_min;
    int beta_max;
    int target;
    int deadband;
    int hysteresis;
    int amplitude;
    int window_log2;
};

CalSetting cal_setting(Plant& plant)
{
    int beta = plant.logic.read_register(register_beta);
    int control = plant.logic.read_register(register_control);
    int band = plant.logic.read_register(register_cal_band);
    return {(beta >> 5) & 31, (beta >> 10) & 31, plant.logic.read_register(register_cal_target) & 4095, band & 255,
            band >> 8, (control >> 1) & 3, (control >> 3) & 31};
}

struct CalWindow {
    int estimate;
    int beta;
};

// runs to the next window's estimate, or returns false when none comes within the limit
bool next_window(Plant& plant, long limit, CalWindow& window)
{
    int seen = plant.logic.read_register(register_control) >> 8;
    for (long k = 0; k < limit; k += gain_poll_cycles) {
        plant.loop.run_cycles(gain_poll_cycles);
        if ((plant.logic.read_register(register_control) >> 8) != seen) {
            int read = plant.logic.read_register(register_cal_estimate);
            window = {read & 2047, read >> 11};
            return true;
        }
    }
    return false;
}

// N = 16 from reset with BETA written before the search, then lock
std::unique_ptr<Plant> gain_plant(const Corner& corner, bool from_max, CalSetting& setting, int& start)
{
    auto plant = make(corner, 16);
    plant->start_sequencer();
    setting = cal_setting(*plant);
    start = from_max ? setting.beta_max : setting.beta_min;
    plant->write_register(register_beta, start | (setting.beta_min << 5) | (setting.beta_max << 10));
    plant->require(plant->wait_state(state_loop, search_limit), "the band search");
    plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");
    return plant;
}

// From BETA_MIN or BETA_MAX, beta must move one way only and then hold one value for three
// windows whose estimates lie within the deadband, all within a count of windows.
Outcome gain_case(const Corner& corner, bool from_max)
{
    CalSetting setting{};
    int start = 0;
    auto plant = gain_plant(corner, from_max, setting, start);
    long window_cycles = 1L << setting.window_log2;
    int limit = setting.beta_max - setting.beta_min + gain_hold_windows + gain_spare_windows;
    int low = setting.target - setting.deadband;
    int high = setting.target + setting.deadband;

    std::vector<CalWindow> windows;
    int held_from = -1;
    bool one_way = true;
    bool lock_held = true;
    int before = start;
    for (int w = 0; w < limit && held_from < 0; ++w) {
        CalWindow window{};
        plant->require(next_window(*plant, window_cycles + window_cycles / 4, window), "a calibration window");
        lock_held = lock_held && locked(*plant);
        one_way = one_way && (from_max ? window.beta <= before : window.beta >= before);
        before = window.beta;
        windows.push_back(window);
        note("gain calibration from %s at %s: window %d, estimate %d, beta %d after it", from_max ? "BETA_MAX" : "BETA_MIN",
             corner.name.c_str(), w, window.estimate, window.beta);

        // the last windows measured at one beta, and left it there
        size_t n = windows.size();
        if (n < gain_hold_windows + 1)
            continue;
        bool held = true;
        for (size_t k = n - gain_hold_windows - 1; k < n; ++k)
            held = held && windows[k].beta == window.beta;
        for (size_t k = n - gain_hold_windows; k < n; ++k)
            held = held && windows[k].estimate >= low && windows[k].estimate <= high;
        if (held)
            held_from = static_cast<int>(n - gain_hold_windows);
    }
    Outcome outcome("windows_to_hold", held_from, format("%d", limit - gain_hold_windows), held_from >= 0);
    outcome.need(one_way, "beta turned back");
    outcome.need(lock_held, "lock fell");
    note("gain calibration from beta %d at %s: beta %d held from window %d, deadband %d to %d", start,
         corner.name.c_str(), windows.back().beta, held_from, low, high);
    return outcome;
}

// With the chip amplitude at 0 the calibration holds beta, and the prop code carries no chip.
Outcome gain_still_case(const Corner& corner)
{
    auto plant = make(corner, 16);
    plant->start_sequencer();
    CalSetting setting = cal_setting(*plant);
    int start = setting.beta_min;
    plant->write_register(register_beta, start | (setting.beta_min << 5) | (setting.beta_max << 10));
    int control = plant->logic.read_register(register_control);
    plant->write_register(register_control, control & ~6);
    plant->require(plant->wait_state(state_loop, search_limit), "the band search");
    plant->require(wait_lock(*plant, lock_limit) >= 0, "lock");

    long window_cycles = 1L << setting.window_log2;
    bool still = true;
    bool estimate_zero = true;
    bool plain = true;
    for (int w = 0; w < gain_still_windows; ++w) {
        CalWindow window{};
        plant->require(next_window(*plant, window_cycles + window_cycles / 4, window), "a calibration window");
        still = still && window.beta == start && plant->logic.beta() == start;
        estimate_zero = estimate_zero && window.estimate == 0;
    }
    for (long k = 0; k < settle_cycles; ++k) {
        plant->loop.run_cycles(1);
        int prop = plant->logic.controls().prop;
        int step = std::abs(prop - 16);
        plain = plain && (step == start / 2 || step == (start + 1) / 2);
    }
    Outcome outcome("beta", plant->logic.beta(), format("%d", start), still);
    outcome.need(plain, "a prop code off 16 +- beta/2");
    outcome.need(estimate_zero, "an estimate with no chip");
    outcome.need(locked(*plant), "lock fell");
    return outcome;
}

// a target beyond the fastest code or below the slowest by 3 %
Outcome reach_case(const Corner& corner, bool fast)
{
    auto plant = make(corner, 16);
    double target_ghz = 16 * 1000.0 / corner.params.ref_period_ps;
    double end_ghz = fast ? corner.table.frequency_ghz(0, 0.0, 16, corner.params.temperature_c)
                          : corner.table.frequency_ghz(63, 64.0, 16, corner.params.temperature_c);
    plant->loop.set_scale(target_ghz / end_ghz * (fast ? 1.0 - reach_margin : 1.0 + reach_margin));
    plant->start_sequencer();
    long k = 0;
    for (; k < moment_limit && !(status(*plant) & status_cal_fail); ++k)
        plant->loop.run_cycles(1);
    plant->loop.run_cycles(lock_limit);
    Outcome outcome("cal_fail", (status(*plant) & status_cal_fail) ? 1.0 : 0.0, "1", k < moment_limit);
    outcome.need(!locked(*plant), "lock on a target out of reach");
    return outcome;
}

// ratio register

Outcome invalid_ratio_case(const Corner& corner, int value)
{
    auto plant = locked_plant(corner);
    int band = plant->logic.band();
    double word = plant->logic.word();
    plant->write_register(register_ratio, value);
    bool held = true;
    bool searched = false;
    for (long k = 0; k < settle_cycles; ++k) {
        plant->loop.run_cycles(1);
        int now = status(*plant);
        held = held && (now & status_lock) && !(now & status_lol);
        searched = searched || ((now >> 6) & 15) != state_loop;
    }
    int read = plant->logic.read_register(register_ratio);
    Outcome outcome("ratio_read", read, "16", read == 16);
    outcome.need(status2(*plant) & ratio_error, "RATIO_ERROR clear");
    outcome.need(!(status2(*plant) & ratio_pending), "RATIO_PENDING set");
    outcome.need(ratio_on_divider(*plant) == 16, "the divider left N = 16");
    outcome.need(!searched, "a band search");
    outcome.need(held, "lock fell or LOL rose");
    outcome.need(plant->logic.band() == band && std::fabs(plant->logic.word() - word) < 1.0, "the codes moved");
    return outcome;
}

// Lock must come back with the new N in effect, after it fell for the search when it was up.
Outcome judge_new_ratio(Plant& plant, const Corner& corner, int ratio, bool was_locked)
{
    bool fell = !was_locked;
    long waited = -1;
    for (long k = 0; k <= ratio_lock_limit && waited < 0; ++k) {
        bool lock = locked(plant);
        fell = fell || !lock;
        if (fell && lock && ratio_on_divider(plant) == ratio)
            waited = k;
        else
            plant.loop.run_cycles(1);
    }
    Outcome outcome("relock_cycles", static_cast<double>(waited), format("%ld", ratio_lock_limit), waited >= 0);
    outcome.need(fell, "lock stayed up through the change");
    int flags = status2(plant);
    outcome.need(ratio_on_divider(plant) == ratio, format("N = %d on the divider", ratio_on_divider(plant)));
    outcome.need(((flags >> 4) & 31) == ratio, format("STATUS2 gives N = %d", (flags >> 4) & 31));
    outcome.need(plant.logic.read_register(register_ratio) == ratio, "RATIO reads another value");
    outcome.need(!(flags & (ratio_pending | ratio_error)), "RATIO_PENDING or RATIO_ERROR left set");
    outcome.need(!(status(plant) & status_cal_fail), "cal_fail");
    // the ring's mean frequency over the settling, since a dithered fine unit alone moves it by
    // up to 0.25 % at any instant
    double start_ps = plant.loop.now();
    double start_cycles = plant.loop.dco().phase_at(start_ps);
    outcome.need(settle(plant, plant.loop.comparisons().size(), settle_limit) >= 0,
                 "no 256 comparisons within 10 ps");
    double f_ghz = (plant.loop.dco().phase_at(plant.loop.now()) - start_cycles) / (plant.loop.now() - start_ps) * 1e3;
    double wanted = ratio * 1000.0 / corner.params.ref_period_ps;
    outcome.need(std::fabs(f_ghz / wanted - 1.0) < 1e-4, format("the ring at %.5f GHz", f_ghz));
    return outcome;
}

Outcome ratio_lock_case(const Corner& corner)
{
    auto plant = locked_plant(corner);
    plant->write_register(register_ratio, 11);
    bool flagged = status2(*plant) & ratio_error;
    plant->write_register(register_ratio, 12);
    Outcome outcome = judge_new_ratio(*plant, corner, 12, true);
    outcome.need(flagged, "RATIO_ERROR not set by 11");
    return outcome;
}

Outcome ratio_standby_case(const Corner& corner)
{
    auto plant = locked_plant(corner);
    plant->enter_standby(freeze_limit);
    plant->write_register(register_ratio, 18);
    bool pending = status2(*plant) & ratio_pending;
    plant->loop.run_cycles(standby_cycles);
    // a pending ratio wakes through a band search, so the ring starts as after reset
    plant->loop.set_wake_error(wake_error(corner.params, 16).late_ps);
    plant->logic.set_standby(false);
    Outcome outcome = judge_new_ratio(*plant, corner, 18, false);
    outcome.need(pending, "RATIO_PENDING clear in standby");
    return outcome;
}

Outcome ratio_search_case(const Corner& corner)
{
    auto plant = make(corner, 16);
    plant->start_sequencer();
    long k = 0;
    for (; k < search_limit && sequencer_state(*plant) != 7; ++k)
        plant->loop.run_cycles(1);
    plant->require(k < search_limit, "the search's first count");
    plant->loop.run_cycles(100);
    plant->write_register(register_ratio, 12);
    return judge_new_ratio(*plant, corner, 12, false);
}

// N = 16 out of reach sets cal_fail, and N = 12, within reach, must clear it through its search
Outcome ratio_after_cal_fail_case(const Corner& corner)
{
    auto plant = make(corner, 16);
    double target_ghz = 16 * 1000.0 / corner.params.ref_period_ps;
    double end_ghz = corner.table.frequency_ghz(0, 0.0, 16, corner.params.temperature_c);
    plant->loop.set_scale(target_ghz / end_ghz * (1.0 - reach_margin));
    plant->start_sequencer();
    plant->require(plant->loop.run_until_true(moment_limit, [&] { return (status(*plant) & status_cal_fail) != 0; }),
                   "cal_fail on N = 16 out of reach");
    plant->loop.run_cycles(settle_cycles);
    plant->write_register(register_ratio, 12);
    return judge_new_ratio(*plant, corner, 12, false);
}

std::vector<Listing> read_listed(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot be read");
    std::vector<Listing> listed;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        size_t gap = line.find("  ");
        if (gap == std::string::npos || gap == 0 || line.find_first_not_of(' ', gap) == std::string::npos)
            throw ModelError(format("%s:%d: a case, two spaces and the reason", path.c_str(), number));
        listed.push_back({line.substr(0, gap), line.substr(line.find_first_not_of(' ', gap)), false});
    }
    return listed;
}

void run_corner(const Corner& corner, Bench& bench)
{
    for (int ratio : {12, 16, 18})
        bench.run(format("cold_n%d", ratio), corner, [&] { return cold_case(corner, ratio); });
    bench.run("lock", corner, [&] { return lock_case(corner); });
    bench.run("lol_jump_ref_late", corner, [&] { return jump_case(corner, jump_ps); });
    bench.run("lol_jump_ref_early", corner, [&] { return jump_case(corner, -jump_ps); });
    bench.run("lol_threshold", corner, [&] { return lol_threshold_case(corner); });
    bench.run("no_false_lol_noise", corner, [&] { return noise_case(corner); });
    bench.run("no_false_lol_heating", corner, [&] { return ramp_case(corner, 1.0); });
    bench.run("no_false_lol_cooling", corner, [&] { return ramp_case(corner, -1.0); });
    bench.run("drift_hop_down", corner, [&] { return drift_case(corner, 1.0); });
    bench.run("drift_hop_up", corner, [&] { return drift_case(corner, -1.0); });

    bench.run("step_ring_16.2", corner, [&] { return ring_step_case(corner, 16.2); });
    bench.run("step_ring_17.8", corner, [&] { return ring_step_case(corner, 17.8); });
    bench.run("step_band0_word15", corner, [&] { return end_step_case(corner, 12, 0, 15.0); });
    bench.run("step_band0_word49", corner, [&] { return end_step_case(corner, 18, 0, 49.0); });
    bench.run("step_band63_word15", corner, [&] { return end_step_case(corner, 12, 63, 15.0); });
    bench.run("step_band63_word49", corner, [&] { return end_step_case(corner, 18, 63, 49.0); });

    for (int ratio : {12, 16, 18}) {
        for (const Moment& moment : moments(corner, ratio))
            bench.run(format("standby_n%d_%s", ratio, moment.name.c_str()), corner,
                      [&] { return standby_case(corner, moment); });
        hop_moments(corner, ratio, bench);
        bench.run(format("wake_late_n%d", ratio), corner, [&] { return wake_case(corner, ratio, true); });
        bench.run(format("wake_early_n%d", ratio), corner, [&] { return wake_case(corner, ratio, false); });
    }

    bench.run("gain_cal_from_min", corner, [&] { return gain_case(corner, false); });
    bench.run("gain_cal_from_max", corner, [&] { return gain_case(corner, true); });
    bench.run("gain_cal_no_dither", corner, [&] { return gain_still_case(corner); });
    bench.run("cal_fail_too_fast", corner, [&] { return reach_case(corner, true); });
    bench.run("cal_fail_too_slow", corner, [&] { return reach_case(corner, false); });

    for (int value : {11, 19, 0, 31})
        bench.run(format("ratio_invalid_%d", value), corner, [&] { return invalid_ratio_case(corner, value); });
    bench.run("ratio_change_lock", corner, [&] { return ratio_lock_case(corner); });
    bench.run("ratio_change_standby", corner, [&] { return ratio_standby_case(corner); });
    bench.run("ratio_change_search", corner, [&] { return ratio_search_case(corner); });
    bench.run("ratio_after_cal_fail", corner, [&] { return ratio_after_cal_fail_case(corner); });
}

int run(int argc, char** argv)
{
    if (argc != 3 && argc != 4)
        throw ModelError("usage: sistel_logic_bench PARAMS_DIR LISTED_MISSES [CORNER]");
    std::string folder = argv[1];
    Bench bench(read_listed(argv[2]));
    std::vector<std::string> names = {"tt", "ss", "ff"};
    if (argc == 4)
        names = {argv[3]};
    for (const std::string& name : names) {
        Params params = read_params(folder + "/" + name + ".txt");
        if (params.corner != name)
            throw ModelError(params.path + ": corner " + params.corner + ", not " + name);
        Corner corner{name, params, DcoTable(params)};
        run_corner(corner, bench);
    }
    return bench.finish();
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sistel_logic_bench: error: %s\n", error.what());
        return 1;
    }
}
