// pll_ctrl loop logic closed around an ideal phase model

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "verilated.h"
#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"

namespace {

// loop model at N = 16, M = 4, S = 0
constexpr double kRefPeriod = 4000.0;      // ps
constexpr double kDcoCenter = 4.0e-3;      // cycles per ps, 4 GHz
constexpr double kFineGain = 8.0e-4;       // per fine LSB
constexpr double kPropGain = 7.5e-6;       // per prop LSB
constexpr double kLockCode = 29.6;         // fine code at f0 with prop idle
constexpr double kRetimerDelay = 250.0;    // ps from the launching CKD4 edge to FB
constexpr double kArbiterDelay = 100.0;    // ps from the later input edge to LATE
constexpr double kWalk = 0.5;              // ps rms per reference cycle
constexpr double kLockWindow = 10.0;       // ps
constexpr int kDcoPerCkd4 = 4;
constexpr int kCkd4PerRef = 4;

constexpr uint32_t kFracOne = 1u << 16;

int passed = 0;
int failed = 0;
int missed = 0;

// Cases known to fail stay in and are run; a listed case that passes must come off the list.
std::set<std::string> listed_misses;

void report(bool ok, const std::string& name, const std::string& detail) {
  bool listed = listed_misses.count(name) > 0;
  if (ok && listed) {
    std::printf("FAIL %s: %s (listed as a miss but passes; take it off the list)\n", name.c_str(),
                detail.c_str());
    failed++;
  } else if (!ok && listed) {
    std::printf("MISS %s: %s (listed)\n", name.c_str(), detail.c_str());
    missed++;
  } else {
    std::printf("%s %s: %s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.c_str());
    (ok ? passed : failed)++;
  }
}

bool read_misses(const char* path) {
  std::ifstream file(path);
  if (!file)
    return false;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#')
      continue;
    // a case name, then two spaces and the reason
    size_t end = line.find("  ");
    listed_misses.insert(line.substr(0, end));
  }
  return true;
}

// Box-Muller on a 64-bit LCG, so the sequence is the same with every library
class Noise {
 public:
  explicit Noise(uint64_t seed) : state_(seed) {}

  double gaussian() {
    if (spare_valid_) {
      spare_valid_ = false;
      return spare_;
    }
    double u1 = uniform();
    double u2 = uniform();
    double radius = std::sqrt(-2.0 * std::log(u1));
    spare_ = radius * std::sin(2.0 * M_PI * u2);
    spare_valid_ = true;
    return radius * std::cos(2.0 * M_PI * u2);
  }

 private:
  double uniform() {
    state_ = state_ * 6364136223846793005ULL + 1442695040888963407ULL;
    return (static_cast<double>(state_ >> 11) + 0.5) / 9007199254740992.0;
  }

  uint64_t state_;
  double spare_ = 0.0;
  bool spare_valid_ = false;
};

class Logic {
 public:
  Logic() : context_(new VerilatedContext), top_(new Vpll_ctrl(context_.get())) {}
  ~Logic() { top_->final(); }

  Vpll_ctrl& top() { return *top_; }

  void preset(double word, bool track, bool enable) {
    top_->preset_band = 16;
    top_->preset_div_m = 1;
    top_->preset_div_s = 0;
    top_->preset_word = static_cast<uint32_t>(std::lround(word * kFracOne));
    top_->preset_track = track;
    top_->preset_enable = enable;
    top_->clk_ckd4 = 0;
    top_->div_tc = 0;
    top_->late = 0;

    // Verilated flops reset on the falling edge only, so RST_N starts high.
    top_->rst_n = 1;
    top_->eval();
    top_->rst_n = 0;
    top_->eval();
  }

  void release() {
    top_->rst_n = 1;
    top_->eval();
  }

  void edge(bool div_tc, bool late) {
    top_->div_tc = div_tc;
    top_->late = late;
    top_->eval();
    top_->clk_ckd4 = 1;
    top_->eval();
    top_->clk_ckd4 = 0;
    top_->eval();
    if ((fine() & (fine() + 1)) != 0)
      ++thermometer_errors_;
  }

  // One reference cycle as the logic sees it, from the edge that samples div_tc to the
  // edge that applies this cycle's decision.
  void reference_cycle(bool late) {
    for (int i = 0; i < kCkd4PerRef; ++i)
      edge(i == 0, late);
  }

  uint64_t fine() const { return top_->fine; }
  int fine_code() const { return __builtin_popcountll(top_->fine); }
  int prop() const { return top_->prop; }
  double word() const { return static_cast<double>(top_->rootp->pll_ctrl__DOT__word) / kFracOne; }
  uint32_t word_raw() const { return top_->rootp->pll_ctrl__DOT__word; }
  int boost() const { return top_->rootp->pll_ctrl__DOT__u_loop_filter__DOT__boost; }
  int32_t offset() const {
    uint32_t raw = top_->rootp->pll_ctrl__DOT__offset & 0xffffffu;
    return (raw & 0x800000u) ? static_cast<int32_t>(raw) - 0x1000000 : static_cast<int32_t>(raw);
  }
  long thermometer_errors() const { return thermometer_errors_; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vpll_ctrl> top_;
  long thermometer_errors_ = 0;
};

// directed checks

void check_reset() {
  Logic logic;
  logic.preset(37.25, false, true);
  Vpll_ctrl& top = logic.top();
  bool ok = top.band == 16 && top.div_m == 1 && top.div_s == 0 && top.prop == 16 &&
            logic.fine_code() == 37 && top.div_rst == 1 && top.dco_en == 1 && top.buf_en == 1;
  logic.release();
  ok = ok && top.div_rst == 0 && logic.fine_code() == 37;
  for (int i = 0; i < 3; ++i)
    logic.edge(false, false);
  ok = ok && top.band == 16 && logic.fine_code() >= 37 && logic.fine_code() <= 38 &&
       logic.word_raw() == static_cast<uint32_t>(37.25 * kFracOne);
  report(ok, "reset", "presets reach the outputs before and after the first clk_ckd4 edges");

  Logic off;
  off.preset(20.0, false, false);
  Vpll_ctrl& idle = off.top();
  off.release();
  bool disabled = idle.dco_en == 0 && idle.buf_en == 0 && idle.div_rst == 1;
  report(disabled, "disable", "preset_enable low keeps DCO_EN, BUF_EN low and DIV_RST high");
}

void check_delta_sigma() {
  Logic logic;
  const double word = 29.6;
  logic.preset(word, false, true);
  logic.release();
  long sum = 0;
  const int edges = 1 << 14;
  for (int i = 0; i < edges; ++i) {
    logic.edge(false, false);
    sum += logic.fine_code();
  }
  // without div_tc no decision is taken, so the word stays put
  double mean = static_cast<double>(sum) / edges;
  double expected = std::lround(word * kFracOne) / static_cast<double>(kFracOne);
  char detail[160];
  std::snprintf(detail, sizeof detail, "mean fine code %.5f for word %.5f over %d edges", mean,
                expected, edges);
  report(std::fabs(mean - expected) < 2.0 / edges, "delta_sigma_mean", detail);
  report(logic.thermometer_errors() == 0, "thermometer", "fine[63:0] is a thermometer code on every edge");

  Logic top_end;
  top_end.preset(63.999, false, true);
  top_end.release();
  int highest = 0;
  for (int i = 0; i < 4096; ++i) {
    top_end.edge(false, false);
    highest = std::max(highest, top_end.fine_code());
  }
  report(highest == 64, "fine_full_scale", "a word just below 64 reaches code 64");
}

void check_boost() {
  Logic logic;
  logic.preset(32.0, false, true);
  logic.release();

  // div_tc falls on the edges that release the reset, so the first cycle has no decision
  logic.reference_cycle(false);
  std::vector<uint32_t> words{logic.word_raw()};
  std::vector<int> props;
  for (int k = 0; k < 45; ++k) {
    logic.reference_cycle(true);
    words.push_back(logic.word_raw());
    props.push_back(logic.prop());
  }
  auto integral_step = [&](int decision) {
    return static_cast<int>(words[decision - 1]) - static_cast<int>(words[decision]);
  };
  char detail[200];
  std::snprintf(detail, sizeof detail,
                "prop %d after 1 late decision, %d after 11, %d after 12; integral steps %d, %d, %d "
                "(x 2^-16)",
                props[0], props[10], props[11], integral_step(1), integral_step(11), integral_step(12));
  report(props[0] == 8 && props[10] == 8 && props[11] == 0 && integral_step(1) == 128 &&
             integral_step(11) == 128 && integral_step(12) == 256 && integral_step(16) == 512,
         "boost_doubles", detail);

  // 2048 - 16 prop LSB of excess at 614 x 2^-16 fine LSB each
  std::snprintf(detail, sizeof detail, "boost 2^%d after 45 late decisions, fine offset %d",
                logic.boost(), logic.offset());
  report(logic.boost() == 8 && integral_step(45) == (128 << 8) &&
             logic.offset() == -(614 * 2048 - 614 * 16),
         "boost_cap_and_excess", detail);

  uint32_t before = logic.word_raw();
  logic.reference_cycle(false);
  int step_back = static_cast<int>(logic.word_raw()) - static_cast<int>(before);
  std::snprintf(detail, sizeof detail,
                "boost 2^%d after one early decision, integral step %d, prop %d, offset %d",
                logic.boost(), step_back, logic.prop(), logic.offset());
  report(logic.boost() == 7 && step_back == (128 << 7) && logic.prop() == 31 &&
             logic.offset() == 614 * 1024 - 614 * 15,
         "boost_halves", detail);
}

void check_tracking() {
  Logic logic;
  logic.preset(32.0, true, true);
  logic.release();
  logic.reference_cycle(false);
  uint32_t start = logic.word_raw();
  logic.reference_cycle(true);
  int prop_late = logic.prop();
  for (int k = 1; k < 41; ++k)
    logic.reference_cycle(true);
  int total = static_cast<int>(start) - static_cast<int>(logic.word_raw());
  int boost = logic.boost();
  logic.reference_cycle(false);
  int prop_early = logic.prop();
  char detail[160];
  std::snprintf(detail, sizeof detail,
                "prop %d late and %d early, 41 late decisions moved the word by %d, boost 2^%d",
                prop_late, prop_early, total, boost);
  report(prop_late == 12 && prop_early == 20 && total == 41 * 16 && boost == 0, "tracking_gear",
         detail);
}

// closed loop

struct Start {
  std::string name;
  double phase;      // ps, FB after REF is positive
  double word_error; // fine LSB from the lock code, positive is slow
  int cycles;
};

struct Trace {
  std::vector<double> phase;
  long thermometer_errors = 0;
};

Trace run_loop(const Start& start, uint64_t seed) {
  Logic logic;
  Noise noise(seed);
  logic.preset(kLockCode + start.word_error, false, true);
  logic.release();

  Trace trace;
  double edge_time = 300.0;
  double ref_first = 0.0;
  bool late = false;
  double late_ready = 0.0;
  bool late_pending = false;
  bool late_next = false;

  const long edges = static_cast<long>(start.cycles) * kCkd4PerRef;
  for (long j = 0; j < edges; ++j) {
    // feedback edge launched by this CKD4 edge
    if (j % kCkd4PerRef == 0) {
      long k = j / kCkd4PerRef;
      double fb = edge_time + kRetimerDelay;
      if (k == 0)
        ref_first = fb - start.phase;
      double ref = ref_first + k * kRefPeriod;
      trace.phase.push_back(fb - ref);
      late_next = fb > ref;
      late_ready = std::max(fb, ref) + kArbiterDelay;
      late_pending = true;
    }

    // arbiter output as seen at this edge
    if (late_pending && late_ready <= edge_time) {
      late = late_next;
      late_pending = false;
    }

    bool div_tc = j % kCkd4PerRef == 1;
    logic.edge(div_tc, late);

    // codes hold until the next edge
    double f = kDcoCenter * (1.0 - kFineGain * (logic.fine_code() - kLockCode) -
                             kPropGain * (logic.prop() - 16));
    edge_time += kDcoPerCkd4 / f;
    if ((j + 1) % kCkd4PerRef == 0)
      edge_time += kWalk * noise.gaussian();
  }
  trace.thermometer_errors = logic.thermometer_errors();
  return trace;
}

int settling_cycle(const std::vector<double>& phase) {
  int settled = static_cast<int>(phase.size());
  for (int k = static_cast<int>(phase.size()) - 1; k >= 0; --k) {
    if (std::fabs(phase[k]) > kLockWindow)
      break;
    settled = k;
  }
  return settled;
}

void check_lock() {
  Start start{"lock", 200.0, 2.0, 150};
  Trace trace = run_loop(start, 1);
  double worst = 0.0;
  for (size_t k = trace.phase.size() - 32; k < trace.phase.size(); ++k)
    worst = std::max(worst, std::fabs(trace.phase[k]));
  char detail[200];
  std::snprintf(detail, sizeof detail,
                "200 ps, word +2 LSB, acquisition: worst |phase| %.2f ps over cycles 118 to 149, "
                "settled at cycle %d",
                worst, settling_cycle(trace.phase));
  report(worst <= kLockWindow && trace.thermometer_errors == 0, "lock_150_cycles", detail);
}

void check_settling() {
  // the plan's recurrence settles within 155 cycles up to 2 ns and 1 % (12.5 fine LSB)
  const int limit = 155;
  const std::vector<Start> starts = {
      {"+200 ps, +2 LSB", 200.0, 2.0, 400},      {"-200 ps, -2 LSB", -200.0, -2.0, 400},
      {"+200 ps, -2 LSB", 200.0, -2.0, 400},     {"-200 ps, +2 LSB", -200.0, 2.0, 400},
      {"+2 ns, 0", 2000.0, 0.0, 400},            {"-2 ns, 0", -2000.0, 0.0, 400},
      {"0, +1 %", 0.0, 12.5, 400},               {"0, -1 %", 0.0, -12.5, 400},
      {"+2 ns, +1 %", 2000.0, 12.5, 400},        {"-2 ns, -1 %", -2000.0, -12.5, 400},
      {"+2 ns, -1 %", 2000.0, -12.5, 400},       {"-2 ns, +1 %", -2000.0, 12.5, 400},
  };
  std::vector<std::string> rows;
  uint64_t seed = 100;
  for (const Start& start : starts) {
    Trace trace = run_loop(start, seed++);
    int settled = settling_cycle(trace.phase);
    double peak = 0.0;
    for (double p : trace.phase)
      peak = std::max(peak, std::fabs(p));
    double tail = 0.0;
    for (size_t k = trace.phase.size() - 32; k < trace.phase.size(); ++k)
      tail = std::max(tail, std::fabs(trace.phase[k]));
    char row[160];
    std::snprintf(row, sizeof row, "%-16s %10d %11.1f ps %11.2f ps", start.name.c_str(), settled,
                  peak, tail);
    rows.push_back(row);
    char detail[160];
    std::snprintf(detail, sizeof detail, "settled at cycle %d of %d, limit %d", settled,
                  start.cycles, limit);
    report(settled <= limit, "settle " + start.name, detail);
  }

  std::printf("\n%-16s %10s %14s %14s\n", "start", "settled", "peak |phase|", "last 32 peak");
  for (const std::string& row : rows)
    std::printf("%s\n", row.c_str());
  std::printf("\n");
}

void dump_trace(const char* path) {
  Start start{"lock", 200.0, 2.0, 150};
  Trace trace = run_loop(start, 1);
  FILE* file = std::fopen(path, "w");
  if (!file)
    return;
  std::fprintf(file, "cycle phase_ps\n");
  for (size_t k = 0; k < trace.phase.size(); ++k)
    std::fprintf(file, "%zu %.3f\n", k, trace.phase[k]);
  std::fclose(file);
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  const char* misses = nullptr;
  for (int i = 1; i + 1 < argc; ++i)
    if (std::string(argv[i]) == "--misses")
      misses = argv[i + 1];
  if (!misses || !read_misses(misses)) {
    std::printf("loop_harness: the list of known misses (--misses FILE) is missing or unreadable\n");
    return 1;
  }

  check_reset();
  check_delta_sigma();
  check_boost();
  check_tracking();
  check_lock();
  check_settling();

  for (int i = 1; i < argc; ++i) {
    if (std::string(argv[i]) == "--trace" && i + 1 < argc)
      dump_trace(argv[i + 1]);
  }

  std::printf("listed misses: %d (%s)\n", missed, misses);
  std::printf("loop_harness: %d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
