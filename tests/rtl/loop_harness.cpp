// pll_ctrl closed around an ideal DCO, divider and detector

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "verilated.h"
#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"

namespace {

// DCO model: geometric band and fine steps, 64/3.5 fine LSB a band, 4 GHz at band 32 and
// fine 29.6 with prop idle. A positive temperature change slows the DCO.
constexpr double kRefPeriod = 4000.0;   // ps
constexpr double kFineStep = 8.0e-4;    // per fine LSB
constexpr double kPropGain = 7.5e-6;    // per prop LSB
constexpr double kBandLsb = 64.0 / 3.5; // fine LSB per band
constexpr double kLockCode = 29.6;      // fine code at 4 GHz in band 32
constexpr double kDrift = 8.8e-4;       // per C, the slow corner's figure
constexpr double kArbiterDelay = 100.0; // ps from the later input edge to LATE
constexpr double kWalk = 0.5;           // ps rms per reference cycle
constexpr double kLockWindow = 10.0;    // ps
constexpr double kStepTolerance = 0.25; // fine LSB, a measured band step against the ring's
constexpr long kWindow = 256;           // decisions in a lock monitor window

constexpr uint32_t kFracOne = 1u << 16;

// register map
constexpr int kRegRatio = 0x0;
constexpr int kRegBeta = 0x1;
constexpr int kRegCalTarget = 0x2;
constexpr int kRegBandStep = 0x5;
constexpr int kRegWakeBoost = 0x8;
constexpr int kRegControl = 0x9;
constexpr int kRegCalBand = 0xE;
constexpr int kRegCalEstimate = 0xF;
constexpr int kRegStatus = 0xA;
constexpr int kRegStatus2 = 0xC;

// STATUS2 fields
constexpr int kRatioError = 1 << 0;
constexpr int kRatioPending = 1 << 1;
constexpr int kStepDone = 1 << 2;
constexpr int kStepSkipped = 1 << 3;
int ratio_in_effect(int status2) { return (status2 >> 4) & 0x1f; }

// sequencer states
constexpr int kStateStart = 1;
constexpr int kStateSet = 3;
constexpr int kStateCount = 7;
constexpr int kStateLoop = 12;
constexpr int kStateFreeze = 13;
constexpr int kStateStandby = 14;
constexpr int kStateWake = 15;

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

// cycles per ps
double dco_frequency(int band, double fine, int prop, double scale, double temperature,
                     double band_lsb = kBandLsb) {
  double f32 = 4.0e-3 * std::pow(1.0 + kFineStep, kLockCode - 32.0);
  return scale * f32 * std::pow(1.0 + kFineStep, band_lsb * (32 - band) + 32.0 - fine) *
         (1.0 - kPropGain * (prop - 16)) * (1.0 - kDrift * temperature);
}

// band and fine word that put the DCO on N x 250 MHz
void lock_codes(int ratio, double scale, int& band, double& word, double band_lsb = kBandLsb) {
  double target = ratio / kRefPeriod;
  double best = 1e9;
  for (int b = 0; b < 64; ++b) {
    double fine = 32.0 + std::log(dco_frequency(b, 32.0, 16, scale, 0.0, band_lsb) / target) /
                             std::log(1.0 + kFineStep);
    if (std::fabs(fine - 32.0) < best) {
      best = std::fabs(fine - 32.0);
      band = b;
      word = fine;
    }
  }
}

class Logic {
 public:
  Logic() : context_(new VerilatedContext), top_(new Vpll_ctrl(context_.get())) {}
  ~Logic() { top_->final(); }

  Vpll_ctrl& top() { return *top_; }
  const Vpll_ctrl& top() const { return *top_; }

  void preset(int band, double word, bool track, bool enable) {
    top_->preset_band = band;
    top_->preset_div_m = 1;
    top_->preset_div_s = 0;
    top_->preset_word = static_cast<uint32_t>(std::lround(word * kFracOne));
    top_->preset_track = track;
    top_->preset_enable = enable;
    top_->clk_ckd4 = 0;
    top_->clk_ref = 0;
    top_->div_tc = 0;
    top_->late = 0;
    top_->standby = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;

    // Verilated flops reset on the falling edge only, so RST_N starts high, and clk_ref
    // runs twice first so that the clk_ref domain's synchronised reset also falls.
    top_->rst_n = 1;
    top_->eval();
    for (int i = 0; i < 2; ++i) {
      top_->clk_ref = 1;
      top_->eval();
      top_->clk_ref = 0;
      top_->eval();
    }
    top_->rst_n = 0;
    top_->eval();
  }

  void release() {
    top_->rst_n = 1;
    top_->eval();
  }

  // one write on clk_ref, after enough clk_ref edges for its reset to have released
  void write_register(int address, int value) {
    for (int i = 0; i < 3; ++i)
      ref_edge();
    top_->reg_addr = address;
    top_->reg_wdata = value;
    top_->reg_we = 1;
    ref_edge();
    top_->reg_we = 0;
    top_->eval();
  }

  void edge(bool div_tc, bool late) {
    top_->div_tc = div_tc;
    top_->late = late;
    top_->eval();
    bool ready = (top_->lock && tracking()) || top_->rootp->pll_ctrl__DOT__cal_fail_sync;
    bool held_before = held();
    top_->clk_ckd4 = 1;
    top_->eval();
    if (held() && !held_before && !ready)
      ++unlocked_freezes_;
    top_->clk_ckd4 = 0;
    top_->eval();
    if ((fine() & (fine() + 1)) != 0)
      ++thermometer_errors_;
    if (fine_code() == 0 || fine_code() == 64)
      ++pinned_edges_;
  }

  // One reference cycle as the logic sees it, from the edge that samples div_tc to the
  // edge that applies this cycle's decision.
  void reference_cycle(bool late) {
    for (int i = 0; i < 4; ++i)
      edge(i == 0, late);
  }

  uint64_t fine() const { return top_->fine; }
  int fine_code() const { return __builtin_popcountll(top_->fine); }
  int prop() const { return top_->prop; }
  double word() const { return static_cast<double>(word_raw()) / kFracOne; }
  uint32_t word_raw() const { return top_->rootp->pll_ctrl__DOT__word; }
  int boost() const { return top_->rootp->pll_ctrl__DOT__boost; }
  int run_length() const { return top_->rootp->pll_ctrl__DOT__u_loop_filter__DOT__run; }
  int beta() const { return top_->rootp->pll_ctrl__DOT__beta; }
  int state() const { return top_->rootp->pll_ctrl__DOT__u_sequencer__DOT__state; }
  int band() const { return top_->rootp->pll_ctrl__DOT__band_current; }
  bool tracking() const { return top_->rootp->pll_ctrl__DOT__tracking; }
  bool held() const { return top_->rootp->pll_ctrl__DOT__held; }
  int32_t offset() const {
    uint32_t raw = top_->rootp->pll_ctrl__DOT__offset & 0xffffffu;
    return (raw & 0x800000u) ? static_cast<int32_t>(raw) - 0x1000000 : static_cast<int32_t>(raw);
  }
  long thermometer_errors() const { return thermometer_errors_; }
  // clk_ckd4 edges with the fine code at either end
  long pinned_edges() const { return pinned_edges_; }
  // standby taken in the clk_ckd4 domain while the loop was neither locked in tracking nor
  // failed
  long unlocked_freezes() const { return unlocked_freezes_; }

 private:
  void ref_edge() {
    top_->clk_ref = 1;
    top_->eval();
    top_->clk_ref = 0;
    top_->eval();
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vpll_ctrl> top_;
  long thermometer_errors_ = 0;
  long pinned_edges_ = 0;
  long unlocked_freezes_ = 0;
};

// Event-driven loop: REF edges, CKD4 edges from the DCO through the 4/5 prescaler and the
// swallow counter, FB one DCO period after the terminal count, and a detector that
// compares REF and FB unless PFD_RST holds it idle.
struct Comparison {
  long cycle;
  double phase; // ps, FB after REF is positive
  bool late;
};

class Loop {
 public:
  struct Options {
    bool preset = false;
    int ratio = 16;
    double scale = 1.0;
    double phase = 0.0;     // first FB after its REF edge in preset mode, ps
    double word_offset = 0; // preset fine offset from the lock code, LSB
    uint64_t seed = 1;
    bool track = false;
    double band_lsb = kBandLsb; // the DCO's own band step, fine LSB
  };

  explicit Loop(const Options& options)
      : options_(options), noise_(options.seed), scale_(options.scale) {
    Vpll_ctrl& top = logic_.top();
    if (options.preset) {
      int band = 32;
      double word = kLockCode;
      lock_codes(options.ratio, options.scale, band, word, options.band_lsb);
      logic_.preset(band, word + options.word_offset, options.track, true);
      top.preset_div_m = options.ratio >= 16;
      top.preset_div_s = options.ratio >= 16 ? options.ratio - 16 : options.ratio - 12;
      top.eval();
    } else {
      logic_.preset(32, 32.0, false, false);
    }
    ref_next_ = 1000.0;
    ref_high_ = false;
  }

  Logic& logic() { return logic_; }
  Vpll_ctrl& top() { return logic_.top(); }

  // Releases rst_n on a REF rising edge. In preset mode the divider starts there.
  void release() {
    run_until(ref_next_rise() - 1.0);
    double t = ref_next_rise();
    run_until(t);
    logic_.release();
    if (options_.preset) {
      // the bench starts the detector idle at the release
      up_ = dn_ = false;
      double f = frequency();
      start_divider(t, kRefPeriod + options_.phase - options_.ratio / f);
    }
  }

  void write_register(int address, int value) {
    pending_write_ = true;
    write_address_ = address;
    write_value_ = value;
    while (pending_write_)
      step();
  }

  int read_register(int address) {
    top().reg_addr = address;
    top().eval();
    return top().reg_rdata;
  }

  void run_until(double t) {
    while (next_event() <= t)
      step();
    now_ = std::max(now_, t);
  }

  void run_cycles(long cycles) { run_until(now_ + cycles * kRefPeriod); }

  // runs whole reference cycles until the predicate holds, or the limit
  template <typename Predicate>
  bool run_until_true(long limit, Predicate predicate) {
    for (long k = 0; k < limit; ++k) {
      if (predicate())
        return true;
      run_cycles(1);
    }
    return predicate();
  }

  void set_temperature(double temperature) { temperature_ = temperature; }
  double temperature() const { return temperature_; }
  void set_wake_shift(double shift) { wake_shift_ = shift; }
  // every comparison from now on reports this decision (0 or 1), or its own with -1
  void force_late(int late) { forced_late_ = late; }
  void set_standby(bool standby) {
    top().standby = standby;
    top().eval();
  }

  double frequency() const {
    const Vpll_ctrl& top = logic_.top();
    return dco_frequency(top.band, __builtin_popcountll(top.fine), top.prop, scale_,
                         temperature_, options_.band_lsb);
  }

  const std::vector<Comparison>& comparisons() const { return comparisons_; }
  long ref_cycles() const { return ref_cycles_; }
  long research_count() const { return research_count_; }
  long band_moves() const { return band_moves_; }
  long last_move_cycle() const { return last_move_cycle_; }
  void set_scale(double scale) { scale_ = scale; }
  double band_lsb() const { return options_.band_lsb; }
  long thermometer_errors() const { return logic_.thermometer_errors(); }
  double now() const { return now_; }

  // worst |phase| over the last count comparisons
  double tail(size_t count) const {
    double worst = 0.0;
    size_t first = comparisons_.size() > count ? comparisons_.size() - count : 0;
    for (size_t k = first; k < comparisons_.size(); ++k)
      worst = std::max(worst, std::fabs(comparisons_[k].phase));
    return comparisons_.size() >= count ? worst : 1e9;
  }

  // first comparison index from which every phase stays within the window
  size_t settled_from(size_t first) const {
    size_t settled = comparisons_.size();
    for (size_t k = comparisons_.size(); k > first; --k) {
      if (std::fabs(comparisons_[k - 1].phase) > kLockWindow)
        break;
      settled = k - 1;
    }
    return settled;
  }

 private:
  double ref_next_rise() const { return ref_high_ ? ref_next_ + kRefPeriod / 2 : ref_next_; }

  double next_event() const {
    double t = ref_next_;
    if (ckd4_running_)
      t = std::min(t, ckd4_next_);
    if (fb_pending_)
      t = std::min(t, fb_time_);
    return t;
  }

  void step() {
    double t = next_event();
    now_ = t;
    if (fb_pending_ && fb_time_ == t) {
      fb_pending_ = false;
      detector_fb(t);
    } else if (ckd4_running_ && ckd4_next_ == t) {
      ckd4_edge(t);
    } else {
      ref_edge(t);
    }
  }

  void ref_edge(double t) {
    Vpll_ctrl& top = logic_.top();
    ref_high_ = !ref_high_;
    ref_next_ = t + kRefPeriod / 2;
    if (ref_high_) {
      ++ref_cycles_;
      if (!top.pfd_rst)
        detector_ref(t);
      if (pending_write_) {
        top.reg_addr = write_address_;
        top.reg_wdata = write_value_;
        top.reg_we = 1;
      }
      bool div_rst_before = top.div_rst;
      int state_before = logic_.state();
      top.clk_ref = 1;
      top.eval();
      if (pending_write_) {
        top.reg_we = 0;
        top.eval();
        pending_write_ = false;
      }
      if (state_before == kStateLoop && logic_.state() == kStateSet)
        ++research_count_;
      if (!div_rst_before && top.div_rst)
        ckd4_running_ = false;
      if (div_rst_before && !top.div_rst && top.dco_en) {
        double start = 0.0;
        if (wake_shift_valid_) {
          // The wake preset absorbs the start-up latency at the frequency held at entry.
          int ratio = (top.div_m ? 16 : 12) + top.div_s;
          start = kRefPeriod + wake_shift_ - ratio / held_frequency_;
        }
        start_divider(t, start);
      }
      if (top.div_rst && !div_rst_before) {
        held_frequency_ = frequency();
        wake_shift_valid_ = true;
      }
    } else {
      top.clk_ref = 0;
      top.eval();
      if (top.pfd_rst)
        up_ = dn_ = false;
    }
  }

  void start_divider(double t, double start) {
    double period = 1.0 / frequency();
    int m = logic_.top().div_m ? 4 : 3;
    int s = logic_.top().div_s;
    // a virtual terminal count one DCO period before the ring starts
    div_tc_ = false;
    ckd4_running_ = true;
    ckd4_next_ = t + start - period + (s > 0 ? 5 : 4) * period;
    index_ = 1 % m;
  }

  void ckd4_edge(double t) {
    Vpll_ctrl& top = logic_.top();
    if (late_pending_ && late_ready_ <= t) {
      late_ = late_next_;
      late_pending_ = false;
    }
    int band_before = top.band;
    logic_.edge(div_tc_, late_);
    if (top.band != band_before && !top.div_rst) {
      ++band_moves_;
      last_move_cycle_ = ref_cycles_;
    }
    if (!ckd4_running_)
      return;

    int m = top.div_m ? 4 : 3;
    int s = top.div_s;
    double period = 1.0 / frequency();
    bool terminal = (index_ == 0);
    div_tc_ = terminal;
    if (terminal) {
      fb_pending_ = true;
      fb_time_ = t + period;
    }
    int dco_cycles = (index_ < s) ? 5 : 4;
    ckd4_next_ = t + dco_cycles * period;
    if (terminal)
      ckd4_next_ += kWalk * noise_.gaussian();
    index_ = (index_ + 1) % m;
  }

  void detector_ref(double t) {
    if (dn_) {
      complete(fb_arrival_ - t, false, t);
    } else {
      up_ = true;
      ref_arrival_ = t;
    }
  }

  void detector_fb(double t) {
    if (logic_.top().pfd_rst)
      return;
    if (up_) {
      complete(t - ref_arrival_, true, t);
    } else {
      dn_ = true;
      fb_arrival_ = t;
    }
  }

  void complete(double phase, bool late, double t) {
    up_ = dn_ = false;
    if (forced_late_ >= 0)
      late = forced_late_ != 0;
    late_next_ = late;
    late_ready_ = t + kArbiterDelay;
    late_pending_ = true;
    comparisons_.push_back({ref_cycles_, phase, late});
  }

  Options options_;
  Logic logic_;
  Noise noise_;
  double scale_;

  double now_ = 0.0;
  double ref_next_ = 0.0;
  bool ref_high_ = false;
  long ref_cycles_ = 0;

  bool ckd4_running_ = false;
  double ckd4_next_ = 0.0;
  int index_ = 0;
  bool div_tc_ = false;
  bool fb_pending_ = false;
  double fb_time_ = 0.0;

  bool up_ = false;
  bool dn_ = false;
  double ref_arrival_ = 0.0;
  double fb_arrival_ = 0.0;
  bool late_ = false;
  bool late_next_ = false;
  bool late_pending_ = false;
  double late_ready_ = 0.0;

  double temperature_ = 0.0;
  double wake_shift_ = 0.0;
  bool wake_shift_valid_ = false;
  double held_frequency_ = 0.0;
  int forced_late_ = -1;

  bool pending_write_ = false;
  int write_address_ = 0;
  int write_value_ = 0;

  long research_count_ = 0;
  long band_moves_ = 0;
  long last_move_cycle_ = -1;
  std::vector<Comparison> comparisons_;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
  char text[400];
  va_list args;
  va_start(args, pattern);
  std::vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

// directed checks in preset mode

void check_reset() {
  Logic logic;
  logic.preset(16, 37.25, false, true);
  Vpll_ctrl& top = logic.top();
  bool ok = top.band == 16 && top.div_m == 1 && top.div_s == 0 && top.prop == 16 &&
            logic.fine_code() == 37 && top.div_rst == 1 && top.dco_en == 1 && top.buf_en == 1 &&
            top.pfd_rst == 0;
  logic.release();
  ok = ok && top.div_rst == 0 && logic.fine_code() == 37;
  for (int i = 0; i < 3; ++i)
    logic.edge(false, false);
  ok = ok && top.band == 16 && logic.fine_code() >= 37 && logic.fine_code() <= 38 &&
       logic.word_raw() == static_cast<uint32_t>(37.25 * kFracOne);
  report(ok, "reset", "presets reach the outputs before and after the first clk_ckd4 edges");

  Logic off;
  off.preset(16, 20.0, false, false);
  Vpll_ctrl& idle = off.top();
  bool held = idle.dco_en == 0 && idle.buf_en == 0 && idle.div_rst == 1 && idle.pfd_rst == 1 &&
              idle.band == 32 && __builtin_popcountll(idle.fine) == 32 && idle.prop == 16;
  off.release();
  held = held && idle.dco_en == 0 && idle.buf_en == 0 && idle.div_rst == 1 && idle.pfd_rst == 1;
  report(held, "disable",
         "preset_enable low keeps DCO_EN, BUF_EN low and DIV_RST, PFD_RST high until clk_ref runs, "
         "with band 32 and fine 32");
}

void check_delta_sigma() {
  Logic logic;
  const double word = 29.6;
  logic.preset(16, word, false, true);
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
  report(std::fabs(mean - expected) < 2.0 / edges, "delta_sigma_mean",
         format("mean fine code %.5f for word %.5f over %d edges", mean, expected, edges));
  report(logic.thermometer_errors() == 0, "thermometer",
         "fine[63:0] is a thermometer code on every edge");

  Logic top_end;
  top_end.preset(16, 63.999, false, true);
  top_end.release();
  int highest = 0;
  for (int i = 0; i < 4096; ++i) {
    top_end.edge(false, false);
    highest = std::max(highest, top_end.fine_code());
  }
  report(highest == 64, "fine_full_scale", "a word just below 64 reaches code 64");
}

void check_first_decision() {
  // div_tc on the very first edge after release: its decision must land on the fourth edge
  for (bool late : {true, false}) {
    Logic logic;
    logic.preset(16, 32.0, false, true);
    logic.release();
    logic.edge(true, late);
    logic.edge(false, late);
    logic.edge(false, late);
    int before = logic.prop();
    logic.edge(false, late);
    int after = logic.prop();
    int expected = late ? 8 : 24;
    report(before == 16 && after == expected,
           std::string("first_decision_") + (late ? "late" : "early"),
           format("prop %d before and %d after the first decision, %d expected", before, after,
                  expected));
  }
}

void check_boost() {
  Logic logic;
  logic.preset(16, 32.0, false, true);
  logic.release();

  // the first cycle's early decision is acted on and leaves the boost at 1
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
  bool first = words[0] == 32u * kFracOne + 128;
  report(first && props[0] == 8 && props[10] == 8 && props[11] == 0 && integral_step(1) == 128 &&
             integral_step(11) == 128 && integral_step(12) == 256 && integral_step(16) == 512,
         "boost_doubles",
         format("first word %+d, prop %d after 1 late decision, %d after 11, %d after 12; "
                "integral steps %d, %d, %d (x 2^-16)",
                static_cast<int>(words[0]) - static_cast<int>(32u * kFracOne), props[0], props[10],
                props[11], integral_step(1), integral_step(11), integral_step(12)));

  // 2048 - 16 prop LSB of excess at 614 x 2^-16 fine LSB each
  report(logic.boost() == 8 && integral_step(45) == (128 << 8) &&
             logic.offset() == -(614 * 2048 - 614 * 16),
         "boost_cap_and_excess",
         format("boost 2^%d after 45 late decisions, fine offset %d", logic.boost(),
                logic.offset()));

  uint32_t before = logic.word_raw();
  logic.reference_cycle(false);
  int step_back = static_cast<int>(logic.word_raw()) - static_cast<int>(before);
  report(logic.boost() == 7 && step_back == (128 << 7) && logic.prop() == 31 &&
             logic.offset() == 614 * 1024 - 614 * 15,
         "boost_halves",
         format("boost 2^%d after one early decision, integral step %d, prop %d, offset %d",
                logic.boost(), step_back, logic.prop(), logic.offset()));
}

void check_tracking() {
  Logic logic;
  logic.preset(16, 32.0, true, true);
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
  report(prop_late == 12 && prop_early == 20 && total == 41 * 16 && boost == 0, "tracking_gear",
         format("prop %d late and %d early, 41 late decisions moved the word by %d, boost 2^%d",
                prop_late, prop_early, total, boost));
}

// Beta 7 is 3.5 prop LSB: every tracking step is 3 or 4 LSB, and the extra LSB comes on about
// half of the late and half of the early decisions, both when the decisions alternate and when
// they all go one way. An alternation that followed the decisions would move the mean code
// off 16 when they alternate.
void check_half_step() {
  constexpr int kBeta = 7;
  constexpr int kDecisions = 8192;
  Logic logic;
  logic.preset(16, 32.0, true, true);
  logic.release();
  logic.write_register(kRegBeta, kBeta | (4 << 5) | (22 << 10));
  logic.reference_cycle(false);
  logic.reference_cycle(false);

  long wrong = 0;
  long late_whole[2] = {0, 0};
  long early_whole[2] = {0, 0};
  double alternate_sum = 0.0;
  for (int k = 0; k < kDecisions; ++k) {
    bool late = k % 2 == 0;
    logic.reference_cycle(late);
    int step = late ? 16 - logic.prop() : logic.prop() - 16;
    wrong += step != 3 && step != 4;
    (late ? late_whole : early_whole)[step == 4] += 1;
    alternate_sum += logic.prop();
  }
  double alternate_mean = alternate_sum / kDecisions;
  double late_share = static_cast<double>(late_whole[1]) / (late_whole[0] + late_whole[1]);
  double early_share = static_cast<double>(early_whole[1]) / (early_whole[0] + early_whole[1]);

  double step_sum = 0.0;
  for (int k = 0; k < kDecisions; ++k) {
    logic.reference_cycle(true);
    int step = 16 - logic.prop();
    wrong += step != 3 && step != 4;
    step_sum += step;
  }
  double mean_step = step_sum / kDecisions;
  report(logic.beta() == kBeta && wrong == 0 && std::fabs(late_share - 0.5) < 0.03 &&
             std::fabs(early_share - 0.5) < 0.03 && std::fabs(alternate_mean - 16.0) < 0.03 &&
             std::fabs(mean_step - 3.5) < 0.03,
         "tracking_half_step",
         format("beta %d, %ld steps off 3 and 4 LSB; alternating decisions: 4 LSB on %.3f of the late "
                "and %.3f of the early ones, mean code %.3f; late decisions: mean step %.3f LSB",
                logic.beta(), wrong, late_share, early_share, alternate_mean, mean_step));
}

// closed loop from presets

struct Start {
  std::string name;
  double phase;      // ps
  double word_error; // fine LSB from the lock code, positive is slow
  int cycles;
};

std::unique_ptr<Loop> run_preset(const Start& start, uint64_t seed) {
  Loop::Options options;
  options.preset = true;
  options.phase = start.phase;
  options.word_offset = start.word_error;
  options.seed = seed;
  auto loop = std::make_unique<Loop>(options);
  loop->release();
  loop->run_until_true(start.cycles + 10, [&] {
    return loop->comparisons().size() >= static_cast<size_t>(start.cycles);
  });
  return loop;
}

void check_lock() {
  Start start{"lock", 200.0, 2.0, 150};
  auto loop = run_preset(start, 1);
  double worst = loop->tail(32);
  report(worst <= kLockWindow && loop->thermometer_errors() == 0, "lock_150_cycles",
         format("200 ps, word +2 LSB, acquisition: worst |phase| %.2f ps over cycles 118 to 149, "
                "settled at cycle %zu",
                worst, loop->settled_from(0)));
}

void check_settling() {
  // the plan's recurrence settles within 155 cycles up to 2 ns and 1 % (12.5 fine LSB)
  const size_t limit = 155;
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
    auto loop = run_preset(start, seed++);
    size_t settled = loop->settled_from(0);
    double peak = 0.0;
    for (const Comparison& c : loop->comparisons())
      peak = std::max(peak, std::fabs(c.phase));
    rows.push_back(format("%-16s %10zu %11.1f ps %11.2f ps", start.name.c_str(), settled, peak,
                          loop->tail(32)));
    report(settled <= limit, "settle " + start.name,
           format("settled at cycle %zu of %d, limit %zu", settled, start.cycles, limit));
  }

  std::printf("\n%-16s %10s %14s %14s\n", "start", "settled", "peak |phase|", "last 32 peak");
  for (const std::string& row : rows)
    std::printf("%s\n", row.c_str());
  std::printf("\n");
}

void check_custom(const Loop::Options& custom) {
  Loop::Options options = custom;
  options.preset = true;
  Loop loop(options);
  loop.release();
  loop.run_until_true(610, [&] { return loop.comparisons().size() >= 600; });
  size_t settled = loop.settled_from(0);
  report(settled <= 400 && loop.tail(32) <= kLockWindow, "custom",
         format("N = %d, %.0f ps, word %+.2f LSB, seed %llu: settled at cycle %zu, last 32 peak "
                "%.2f ps",
                options.ratio, options.phase, options.word_offset,
                static_cast<unsigned long long>(options.seed), settled, loop.tail(32)));
}

// sequencer runs

Loop::Options sequencer_options(int ratio, double scale = 1.0, uint64_t seed = 7) {
  Loop::Options options;
  options.ratio = ratio;
  options.scale = scale;
  options.seed = seed;
  return options;
}

void start_sequencer(Loop& loop, int ratio) {
  loop.release();
  // the clk_ref domain leaves reset on its second edge
  loop.run_cycles(3);
  if (ratio != 16)
    loop.write_register(kRegRatio, ratio);
}

bool wait_lock(Loop& loop, long limit) {
  return loop.run_until_true(limit, [&] { return loop.top().lock != 0; });
}

void check_cold_start() {
  for (int ratio : {12, 16, 18}) {
    Loop loop(sequencer_options(ratio));
    start_sequencer(loop, ratio);
    bool closed = loop.run_until_true(2000, [&] { return loop.logic().state() == kStateLoop; });
    long search_cycles = loop.ref_cycles();

    // the detector is idle through the search, so the first comparison is the loop's first
    while (loop.comparisons().empty() && loop.now() < 1e7)
      loop.run_until(loop.now() + 50.0);
    double give_up = loop.now() + 3 * kRefPeriod;
    while (loop.top().prop == 16 && loop.now() < give_up)
      loop.run_until(loop.now() + 50.0);
    bool first_acted = !loop.comparisons().empty() &&
                       (loop.comparisons()[0].late ? loop.top().prop < 16 : loop.top().prop > 16);
    int band = loop.top().band;
    int ideal_band = 0;
    double ideal_word = 0.0;
    lock_codes(ratio, 1.0, ideal_band, ideal_word);
    bool locked = wait_lock(loop, 5000);
    long lock_cycles = loop.ref_cycles();
    loop.run_cycles(64);
    report(closed && first_acted && locked && loop.top().cal_fail == 0 &&
               std::abs(band - ideal_band) <= 1 &&
               loop.tail(32) <= kLockWindow && loop.top().div_s == ratio - 4 * (ratio >= 16 ? 4 : 3),
           format("cold_start N=%d", ratio),
           format("band %d (nearest %d) after %ld cycles, first comparison acted on %d, lock at "
                  "cycle %ld, BAND_STEP %d, last 32 peak %.2f ps, cal_fail %d",
                  band, ideal_band, search_cycles, first_acted, lock_cycles,
                  loop.read_register(kRegBandStep), loop.tail(32), loop.top().cal_fail));
  }
}

// Temperature ramp in lock, degrees over cycles. The tracking gear's integral step slews
// 0.2 ppm a cycle at most, so the ramps here, though far faster than a die heats, stay
// well below that.
void ramp(Loop& loop, double degrees, long cycles, bool& lost) {
  double start = loop.temperature();
  for (long k = 0; k < cycles; ++k) {
    loop.set_temperature(start + degrees * (k + 1) / cycles);
    loop.run_cycles(1);
    if (!loop.top().lock || loop.top().lol)
      lost = true;
  }
}

void check_drift() {
  {
    Loop loop(sequencer_options(16));
    start_sequencer(loop, 16);
    bool locked = wait_lock(loop, 6000);
    bool lost = false;
    int band = loop.top().band;
    ramp(loop, 10.0, 1000000, lost);
    report(locked && !lost && loop.research_count() == 0, "temperature_ramp_10C",
           format("locked %d, lock dropped %d, band %d to %d, word %.2f, re-searches %ld", locked,
                  lost, band, loop.top().band, loop.logic().word(), loop.research_count()));
  }
  // Hops in lock keep the lock flag up and refine BAND_STEP towards the ring's own step,
  // here the ideal ratio and both ends of the ring's range.
  struct Case {
    double band_lsb;
    long cycles;
  };
  for (const Case& c : {Case{kBandLsb, 800000}, Case{16.2, 400000}, Case{17.8, 400000}}) {
    for (double degrees : {40.0, -40.0}) {
      Loop::Options options = sequencer_options(12);
      options.band_lsb = c.band_lsb;
      Loop loop(options);
      start_sequencer(loop, 12);
      bool locked = wait_lock(loop, 6000);
      long moves = loop.band_moves();
      int band = loop.top().band;
      bool lost = false;
      ramp(loop, degrees, c.cycles, lost);
      loop.run_cycles(600);
      long hops = loop.band_moves() - moves;
      double step = loop.read_register(kRegBandStep) / 256.0;
      bool refined = std::fabs(step - c.band_lsb) <= kStepTolerance;
      std::string name = format("drift_hop %+.0fC", degrees);
      if (c.band_lsb != kBandLsb)
        name += format(", band step %.1f", c.band_lsb);
      report(locked && hops >= 1 && !lost && loop.research_count() == 0 && loop.top().lock &&
                 loop.top().lol == 0 && loop.top().cal_fail == 0 && refined,
             name,
             format("band %d to %d in %ld hops, re-searches %ld, lock dropped %d, lol %d, lock at "
                    "end %d, BAND_STEP %.3f LSB",
                    band, loop.top().band, hops, loop.research_count(), lost, loop.top().lol,
                    loop.top().lock, step));
    }
  }
}

// standby, codes and flags held

struct Snapshot {
  int band;
  uint32_t word;
  uint64_t fine;
  int lol;
  int cal_fail;
  bool operator==(const Snapshot& other) const {
    return band == other.band && word == other.word && fine == other.fine && lol == other.lol &&
           cal_fail == other.cal_fail;
  }
};

Snapshot snapshot(Loop& loop) {
  return {loop.top().band, loop.logic().word_raw(), loop.top().fine, loop.top().lol,
          loop.top().cal_fail};
}

bool powered_down(Loop& loop) {
  const Vpll_ctrl& top = loop.top();
  return !top.dco_en && !top.buf_en && top.div_rst && top.pfd_rst;
}

void check_standby_states() {
  struct Case {
    std::string name;
    int state;
    long hold;
    bool locked_first;
  };
  const std::vector<Case> cases = {
      {"start", kStateStart, 2000, false},  {"search", kStateSet, 2000, false},
      {"count", kStateCount, 2000, false},  {"acquisition", kStateLoop, 2000, false},
      {"lock", kStateLoop, 10000, true},    {"freeze", kStateFreeze, 2000, true},
      {"wake", kStateWake, 2000, true},
  };
  for (int ratio : {12, 16, 18}) {
    for (const Case& c : cases) {
      Loop loop(sequencer_options(ratio));
      start_sequencer(loop, ratio);
      bool reached = true;
      if (c.locked_first)
        reached = wait_lock(loop, 6000);
      if (c.state == kStateFreeze || c.state == kStateWake) {
        // a short standby first, so the state of interest comes around
        loop.set_standby(true);
        reached = reached && loop.run_until_true(200, [&] {
          return loop.logic().state() == (c.state == kStateFreeze ? kStateFreeze : kStateStandby);
        });
        if (c.state == kStateWake) {
          loop.run_cycles(20);
          loop.set_standby(false);
          reached = reached && loop.run_until_true(50, [&] { return loop.logic().state() == kStateWake; });
          loop.set_standby(true);
        }
      } else {
        reached = reached && loop.run_until_true(3000, [&] { return loop.logic().state() == c.state; });
        loop.set_standby(true);
      }
      bool entered = loop.run_until_true(8000, [&] {
        return loop.logic().state() == kStateStandby && powered_down(loop);
      });
      bool waited = loop.logic().unlocked_freezes() == 0;
      Snapshot held = snapshot(loop);
      bool steady = true;
      bool unlocked = loop.top().lock == 0;
      for (long k = 0; k < c.hold; k += 50) {
        loop.run_cycles(50);
        steady = steady && snapshot(loop) == held && powered_down(loop);
        unlocked = unlocked && loop.top().lock == 0;
      }
      loop.set_standby(false);
      bool relocked = wait_lock(loop, 6000);
      report(reached && entered && waited && steady && unlocked && relocked &&
                 loop.top().cal_fail == 0 && loop.research_count() == 0,
             format("standby from %s N=%d", c.name.c_str(), ratio),
             format("reached %d, powered down %d, freeze only in lock %d, codes and flags held "
                    "over %ld cycles %d, lock low %d, relocked %d, cal_fail %d, re-searches %ld",
                    reached, entered, waited, c.hold, steady, unlocked, relocked,
                    loop.top().cal_fail, loop.research_count()));
    }
  }
}

// DIV_P is a table over the ratio in effect, P = N - 6, and follows a ratio change only when
// its search starts
void check_wake_preset() {
  std::string table;
  bool ok = true;
  for (int ratio = 12; ratio <= 18; ++ratio) {
    Loop loop(sequencer_options(ratio));
    start_sequencer(loop, ratio);
    bool closed = loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
    ok = ok && closed && loop.top().div_p == ratio - 6;
    table += format(" %d", loop.top().div_p);
  }
  Loop loop(sequencer_options(16, 1.0, 72));
  start_sequencer(loop, 16);
  bool locked = wait_lock(loop, 8000);
  loop.set_standby(true);
  loop.run_until_true(200, [&] { return loop.logic().state() == kStateStandby; });
  loop.write_register(kRegRatio, 12);
  loop.run_cycles(50);
  int pending = loop.top().div_p;
  loop.set_standby(false);
  bool relocked = wait_lock(loop, 8000);
  int after = loop.top().div_p;
  report(ok && locked && pending == 10 && relocked && after == 6, "wake_preset_table",
         format("DIV_P at N = 12 to 18:%s; N = 16 to 12 in standby: %d while pending, %d after the "
                "relock",
                table.c_str(), pending, after));
}

// first decision's boost after the loop closes, and its prop code
void first_decision(Loop& loop, int& boost, int& prop) {
  double give_up = loop.now() + 10 * kRefPeriod;
  while (loop.top().prop == 16 && loop.now() < give_up)
    loop.run_until(loop.now() + 50.0);
  boost = loop.logic().boost();
  prop = loop.top().prop;
}

// WAKE_BOOST sets the boost of a wake's first decisions. A cold start and a loss of lock
// start at 1 (boost 0 as a shift).
void check_wake_boost() {
  {
    Loop loop(sequencer_options(16, 1.0, 17));
    start_sequencer(loop, 16);
    int reset_value = loop.read_register(kRegWakeBoost);
    loop.write_register(kRegWakeBoost, 9);
    int clamped = loop.read_register(kRegWakeBoost);
    loop.write_register(kRegWakeBoost, reset_value);
    loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
    int cold_boost = 0;
    int cold_prop = 0;
    first_decision(loop, cold_boost, cold_prop);
    bool locked = wait_lock(loop, 8000);
    loop.run_cycles(300);

    std::string detail;
    bool ok = reset_value == 7 && clamped == 8 && cold_boost == 0 && locked &&
              (cold_prop == 8 || cold_prop == 24);
    detail = format("WAKE_BOOST %d at reset, 9 written reads %d; cold start boost %d, prop %d",
                    reset_value, clamped, cold_boost, cold_prop);
    for (int wake_boost : {7, 3, 0}) {
      loop.set_wake_shift(kRefPeriod / 32.0);
      loop.set_standby(true);
      loop.run_until_true(8000, [&] { return loop.logic().state() == kStateStandby; });
      loop.write_register(kRegWakeBoost, wake_boost);
      loop.run_cycles(100);
      loop.set_standby(false);
      int boost = 0;
      int prop = 0;
      first_decision(loop, boost, prop);
      bool relocked = wait_lock(loop, 8000);
      loop.run_cycles(300);
      bool expected = wake_boost != 0 ? (prop == 0 || prop == 31) : (prop == 8 || prop == 24);
      ok = ok && boost == wake_boost && expected && relocked;
      detail += format("; wake with WAKE_BOOST %d: boost %d, prop %d, relocked %d", wake_boost,
                       boost, prop, relocked);
    }
    report(ok, "wake_boost", detail);
  }
  {
    Loop loop(sequencer_options(16, 1.0, 31));
    start_sequencer(loop, 16);
    bool locked = wait_lock(loop, 6000);
    loop.run_cycles(300);
    loop.set_temperature(1.0 / (kDrift * 100.0));
    bool lost = loop.run_until_true(3000, [&] { return loop.top().lol != 0; });
    int highest = 0;
    for (int k = 0; k < 4; ++k) {
      loop.run_cycles(1);
      highest = std::max(highest, loop.logic().boost());
    }
    report(locked && lost && highest <= 1, "no wake boost after a loss of lock",
           format("lol %d, highest boost over the first 4 decisions after it %d (shift)", lost,
                  highest));
  }
}

// wake with the first FB early or late, after 10 C of drift in standby
void check_wake() {
  for (int ratio : {12, 16, 18}) {
    // half a DCO period, the wake preset's resolution
    double half = kRefPeriod / ratio / 2.0;
    for (double shift : {-half, half}) {
      for (double degrees : {10.0, -10.0}) {
        Loop loop(sequencer_options(ratio, 1.0, 11));
        start_sequencer(loop, ratio);
        bool locked = wait_lock(loop, 6000);
        loop.run_cycles(300);
        loop.set_wake_shift(shift);
        loop.set_standby(true);
        loop.run_until_true(100, [&] { return loop.logic().state() == kStateStandby; });
        loop.run_cycles(500);
        loop.set_temperature(degrees);
        size_t before = loop.comparisons().size();
        loop.set_standby(false);
        loop.run_until_true(100, [&] { return loop.comparisons().size() > before; });
        const Comparison first = loop.comparisons()[before];
        // at N = 12 the decision lands just after the next comparison
        double give_up = loop.now() + 3 * kRefPeriod;
        while (loop.top().prop == 16 && loop.now() < give_up)
          loop.run_until(loop.now() + 50.0);
        int prop_after = loop.top().prop;
        bool sign_ok = first.late == (first.phase > 0);
        bool acted = first.late ? prop_after < 16 : prop_after > 16;
        loop.run_cycles(400);
        size_t settled = loop.settled_from(before) - before;
        bool relocked = wait_lock(loop, 4000);
        report(locked && sign_ok && acted && settled <= 200 && relocked,
               format("wake N=%d %s %+.0fC", ratio, shift < 0 ? "early" : "late", degrees),
               format("first phase %.1f ps, LATE %d, prop %d after it, settled in %zu cycles, "
                      "relocked %d",
                      first.phase, first.late, prop_after, settled, relocked));
      }
    }
  }
}

// a 1 % frequency step in lock is more than the tracking gear can follow
void check_loss_of_lock() {
  Loop loop(sequencer_options(16, 1.0, 31));
  start_sequencer(loop, 16);
  bool locked = wait_lock(loop, 6000);
  loop.set_temperature(1.0 / (kDrift * 100.0));
  long start = loop.ref_cycles();
  bool lost = loop.run_until_true(3000, [&] { return loop.top().lol != 0; });
  long detected = loop.ref_cycles() - start;
  bool acquiring = !loop.logic().tracking();
  bool relocked = wait_lock(loop, 6000);
  // Lock asserts at a window's end, so the step starts a window, and the default two
  // strikes raise LOL two windows later, within the pipeline's few cycles.
  bool timely = detected >= 2 * kWindow && detected <= 2 * kWindow + 16;
  report(locked && lost && timely && acquiring && relocked && loop.top().lol == 0 &&
             loop.research_count() == 0,
         "loss_of_lock",
         format("lol %ld cycles after a 1 %% step (%ld to %ld expected), back in acquisition %d, "
                "relocked %d, re-searches %ld",
                detected, 2 * kWindow, 2 * kWindow + 16, acquiring, relocked,
                loop.research_count()));
}

// gain calibration, with windows of 2^18 decisions to keep the harness short
constexpr int kCalWindowLog2 = 18;
constexpr long kCalWindow = 1L << kCalWindowLog2;

struct CalWindow {
  int estimate;
  int beta;
};

// runs to the next window's estimate, false when none comes within a window and a quarter
bool next_cal_window(Loop& loop, CalWindow& window) {
  int seen = loop.read_register(kRegControl) >> 8;
  for (long k = 0; k < kCalWindow + kCalWindow / 4; k += 256) {
    loop.run_cycles(256);
    if ((loop.read_register(kRegControl) >> 8) != seen) {
      int read = loop.read_register(kRegCalEstimate);
      window = {read & 2047, read >> 11};
      return true;
    }
  }
  return false;
}

// Sequencer start at N = 16 with the calibration set up before the search. The bounds are the
// reset values unless given.
void start_cal(Loop& loop, int start, int amplitude, bool stepping, int beta_min = -1, int beta_max = -1) {
  loop.release();
  loop.run_cycles(3);
  int bounds = loop.read_register(kRegBeta);
  if (beta_min < 0)
    beta_min = (bounds >> 5) & 31;
  if (beta_max < 0)
    beta_max = (bounds >> 10) & 31;
  loop.write_register(kRegBeta, start | (beta_min << 5) | (beta_max << 10));
  loop.write_register(kRegControl, (stepping ? 1 : 0) | (amplitude << 1) | (kCalWindowLog2 << 3));
}

// The chip on the prop code: every tracking code is 16 -/+ beta/2 plus A times the chip that
// went with the decision, both chip signs come about equally often, and the calibration's
// estimate is positive, so a chip that raises the code slows the ring and reads as late.
void check_dither() {
  for (int amplitude : {2, 3}) {
    Loop loop(sequencer_options(16, 1.0, 41));
    start_cal(loop, 8, amplitude, false);
    bool locked = wait_lock(loop, 6000);
    int beta = loop.logic().beta();
    long wrong = 0;
    long up = 0;
    long samples = 0;
    std::set<int> codes;
    for (long k = 0; k < 4096; ++k) {
      loop.run_cycles(1);
      int chip = loop.top().rootp->pll_ctrl__DOT__u_gain_cal__DOT__chips & 1;
      int rest = loop.logic().prop() - 16 - (chip ? amplitude : -amplitude);
      wrong += rest != beta / 2 && rest != -beta / 2;
      up += chip;
      ++samples;
      codes.insert(loop.logic().prop());
    }
    CalWindow window{};
    bool estimated = next_cal_window(loop, window);
    double share = static_cast<double>(up) / samples;
    report(locked && wrong == 0 && codes.size() == 4 && share > 0.45 && share < 0.55 && estimated &&
               window.estimate > 0,
           format("gain_cal_dither_%d", amplitude),
           format("beta %d, %ld of %ld prop codes off 16 -/+ beta/2 +/- %d, %zu codes, chip up %.3f, "
                  "estimate %d",
                  beta, wrong, samples, amplitude, codes.size(), share, window.estimate));
  }

  // amplitude 0: no chip, and beta held from below the deadband
  Loop loop(sequencer_options(16, 1.0, 41));
  start_cal(loop, 4, 0, true, 4, 24);
  bool locked = wait_lock(loop, 6000);
  bool plain = true;
  for (long k = 0; k < 1024; ++k) {
    loop.run_cycles(1);
    plain = plain && (loop.logic().prop() == 14 || loop.logic().prop() == 18);
  }
  CalWindow first{};
  CalWindow second{};
  bool windows = next_cal_window(loop, first) && next_cal_window(loop, second);
  report(locked && plain && windows && loop.logic().beta() == 4 && second.beta == 4 && second.estimate == 0,
         "gain_cal_no_dither",
         format("prop codes %s, beta %d after two windows, estimate %d", plain ? "16 -/+ 2" : "off 16 -/+ 2",
                loop.logic().beta(), second.estimate));
}

// From BETA_MIN and BETA_MAX beta must move one way only, then hold one value for three
// windows whose estimates lie within the deadband. The harness's DCO walks 0.5 ps a cycle. Its
// estimates at fixed beta (--gain-table, four windows each) step by about 65 a half LSB near
// beta 12 (6 LSB) and scatter by up to 15 % from window to window, so the target sits near
// beta 12 and the deadband spans four steps.
constexpr int kHarnessTarget = 590;
constexpr int kHarnessDeadband = 130;

void check_gain_cal() {
  for (bool from_max : {false, true}) {
    Loop loop(sequencer_options(16, 1.0, 41));
    loop.release();
    loop.run_cycles(3);
    int bounds = loop.read_register(kRegBeta);
    int beta_min = (bounds >> 5) & 31;
    int beta_max = (bounds >> 10) & 31;
    int hysteresis = loop.read_register(kRegCalBand) >> 8;
    int low = kHarnessTarget - kHarnessDeadband;
    int high = kHarnessTarget + kHarnessDeadband;
    int start = from_max ? beta_max : beta_min;
    loop.write_register(kRegBeta, start | (beta_min << 5) | (beta_max << 10));
    loop.write_register(kRegControl, 1 | (2 << 1) | (kCalWindowLog2 << 3));
    loop.write_register(kRegCalTarget, kHarnessTarget);
    loop.write_register(kRegCalBand, kHarnessDeadband | (hysteresis << 8));
    bool locked = wait_lock(loop, 6000);

    int limit = beta_max - beta_min + 5;
    std::vector<CalWindow> windows;
    int held_from = -1;
    bool one_way = true;
    int before = start;
    for (int w = 0; w < limit && held_from < 0; ++w) {
      CalWindow window{};
      if (!next_cal_window(loop, window))
        break;
      one_way = one_way && (from_max ? window.beta <= before : window.beta >= before);
      before = window.beta;
      windows.push_back(window);
      size_t n = windows.size();
      if (n < 4)
        continue;
      bool held = true;
      for (size_t k = n - 4; k < n; ++k)
        held = held && windows[k].beta == window.beta;
      for (size_t k = n - 3; k < n; ++k)
        held = held && windows[k].estimate >= low && windows[k].estimate <= high;
      if (held)
        held_from = static_cast<int>(n - 3);
    }
    std::string trail;
    for (const CalWindow& window : windows)
      trail += format(" %d/%d", window.beta, window.estimate);
    report(locked && one_way && held_from >= 0,
           format("gain_cal from %s", from_max ? "BETA_MAX" : "BETA_MIN"),
           format("from beta %d, held from window %d of %d, deadband %d to %d, beta/estimate by window:%s", start,
                  held_from, limit, low, high, trail.c_str()));
  }
}

// estimates at fixed beta with the stepping off, which set kHarnessTarget
void print_gain_table() {
  for (int beta = 2; beta <= 26; ++beta) {
    Loop loop(sequencer_options(16, 1.0, 41));
    start_cal(loop, beta, 2, false, 1, 31);
    wait_lock(loop, 6000);
    std::string line;
    CalWindow window{};
    for (int w = 0; w < 4 && next_cal_window(loop, window); ++w)
      line += format(" %d", window.estimate);
    std::printf("gain_cal_table: beta %d, estimates%s\n", beta, line.c_str());
  }
}

// DCO scale that puts the lock word of a band at the given word
double scale_for(int ratio, int band, double word, double band_lsb) {
  return ratio / kRefPeriod / dco_frequency(band, word, 16, 1.0, 0.0, band_lsb);
}

// Band and word as one tuning position in fine LSB, which a hop or re-centring keeps. The
// band is taken inside, since the band output follows the word by one clk_ckd4 edge.
double tuning(Loop& loop) {
  return loop.band_lsb() * loop.logic().band() + loop.logic().word();
}

// Band-step calibration after the search. The search closes the loop in a middle band or
// at either end, and a step of the DCO's frequency as it closes, which stands for the
// history that left it there, moves the lock word to 15 or 49. From 15 the calibration
// hops down and from 49 up, except where that leaves the range: band 0 with 15 and band 63
// with 49 keep BAND_STEP and set STEP_SKIPPED.
void check_calibration() {
  struct Place {
    const char* name;
    int band;          // -1 for the search's own choice
    double search_word; // the lock word there during the search
  };
  for (int ratio : {12, 18}) {
    for (double band_lsb : {16.2, 17.8}) {
      for (const Place& place : {Place{"middle band", -1, 32.0}, Place{"band 0", 0, 24.0},
                                 Place{"band 63", 63, 40.0}}) {
        for (double word : {15.0, 49.0}) {
          Loop::Options options = sequencer_options(ratio, 1.0, 61);
          options.band_lsb = band_lsb;
          if (place.band >= 0)
            options.scale = scale_for(ratio, place.band, place.search_word, band_lsb);
          Loop loop(options);
          start_sequencer(loop, ratio);
          bool closed =
              loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
          int band = loop.top().band;
          long moves = loop.band_moves();
          loop.set_scale(scale_for(ratio, band, word, band_lsb));
          bool locked = wait_lock(loop, 8000);
          loop.run_cycles(4);
          int status2 = loop.read_register(kRegStatus2);
          double step = loop.read_register(kRegBandStep) / 256.0;
          bool skip = (band == 0 && word < 32.0) || (band == 63 && word > 32.0);
          bool outcome = skip ? (status2 & kStepSkipped) && !(status2 & kStepDone) &&
                                    loop.read_register(kRegBandStep) == 4681
                              : (status2 & kStepDone) && !(status2 & kStepSkipped) &&
                                    std::fabs(step - band_lsb) <= kStepTolerance;
          bool in_place = place.band < 0 || band == place.band;
          report(closed && in_place && locked && outcome && loop.top().band == band &&
                     loop.band_moves() - moves == (skip ? 0 : 2) && loop.research_count() == 0 &&
                     loop.top().cal_fail == 0,
                 format("step_cal N=%d %s word %.0f, band step %.1f", ratio, place.name, word,
                        band_lsb),
                 format("band %d, %s, STATUS2 0x%03x, BAND_STEP %.3f LSB, band moves %ld, lock "
                        "%d at cycle %ld, band at lock %d, re-searches %ld, cal_fail %d",
                        band, skip ? "skip expected" : "measurement expected", status2, step,
                        loop.band_moves() - moves, locked, loop.ref_cycles(), loop.top().band,
                        loop.research_count(), loop.top().cal_fail));
        }
      }
    }
  }
}

// Runs to the first band move, the calibration's hop or, with in_lock, a hop in lock while
// the loop heats from a word 4 LSB above the low end. With request at zero or above it
// raises STANDBY in that reference cycle instead and returns there. The run is the same
// up to that point whatever the request, since the seed is fixed.
long run_to_hop(Loop& loop, int ratio, bool in_lock, long request) {
  start_sequencer(loop, ratio);
  loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
  if (in_lock) {
    loop.set_scale(scale_for(ratio, loop.top().band, 16.0, loop.band_lsb()));
    wait_lock(loop, 8000);
  }
  long moves = loop.band_moves();
  double start = loop.temperature();
  for (long k = 0; k < 200000; ++k) {
    if (request >= 0 && loop.ref_cycles() >= request) {
      loop.set_standby(true);
      return request;
    }
    if (request < 0 && loop.band_moves() != moves)
      return loop.last_move_cycle();
    if (in_lock)
      loop.set_temperature(start + 1.4e-4 * k);
    loop.run_cycles(1);
  }
  return -1;
}

// Standby requested in each reference cycle from eight before a hop to two after it. Standby
// waits for lock, so after the calibration hop, or right at a hop in lock, it comes only
// once the loop has settled in tracking again. The held band and word must give the tuning
// that the loop had at the request within 1 fine LSB, the freeze must come only in lock, and
// the loop must relock at once after a short standby.
void check_standby_at_hop() {
  const long first = -8;
  const long last = 2;
  for (bool in_lock : {false, true}) {
    for (int ratio : {12, 16, 18}) {
      long hop = 0;
      {
        Loop loop(sequencer_options(ratio, 1.0, 81));
        hop = run_to_hop(loop, ratio, in_lock, -1);
      }
      double worst_shift = 0.0;
      size_t worst_settle = 0;
      std::string failures;
      for (long offset = first; offset <= last && hop >= 0; ++offset) {
        Loop loop(sequencer_options(ratio, 1.0, 81));
        run_to_hop(loop, ratio, in_lock, hop + offset);
        double before = tuning(loop);
        bool entered = loop.run_until_true(8000, [&] {
          return loop.logic().state() == kStateStandby && powered_down(loop);
        });
        bool waited = loop.logic().unlocked_freezes() == 0;
        double shift = std::fabs(tuning(loop) - before);
        loop.run_cycles(50);
        size_t wake = loop.comparisons().size();
        loop.set_standby(false);
        bool relocked = wait_lock(loop, 8000);
        size_t settled = loop.settled_from(wake) - wake;
        worst_shift = std::max(worst_shift, shift);
        worst_settle = std::max(worst_settle, settled);
        if (!entered || !waited || shift > 1.0 || !relocked || settled > 100 ||
            loop.research_count() != 0 || loop.top().cal_fail)
          failures += format(" %+ld", offset);
      }
      report(hop >= 0 && failures.empty(),
             format("standby at %s N=%d", in_lock ? "a hop in lock" : "the calibration hop", ratio),
             format("hop in cycle %ld, requests from %ld to %+ld cycles, worst tuning shift %.3f "
                    "LSB, worst settling %zu comparisons after wake, failing offsets:%s",
                    hop, first, last, worst_shift, worst_settle,
                    failures.empty() ? " none" : failures.c_str()));
    }
  }
}

// Standby asked before the loop has locked waits for lock. The held band and word must be
// the lock codes within 1 fine LSB, the calibration must be done, and a wake 10 C cooler
// must relock.
void standby_before_lock(const std::string& name, int ratio, int first_ratio,
                         const std::function<bool(Loop&)>& moment) {
  Loop loop(sequencer_options(first_ratio, 1.0, 13));
  start_sequencer(loop, first_ratio);
  bool reached = true;
  if (ratio != first_ratio) {
    reached = wait_lock(loop, 8000);
    loop.write_register(kRegRatio, ratio);
  }
  reached = reached && loop.run_until_true(8000, [&] { return moment(loop); });
  long asked = loop.ref_cycles();
  loop.set_standby(true);
  bool locked_first = false;
  bool entered = loop.run_until_true(8000, [&] {
    locked_first = locked_first || loop.top().lock;
    return loop.logic().state() == kStateStandby && powered_down(loop);
  });
  long waited = loop.ref_cycles() - asked;
  int band = 0;
  double word = 0.0;
  lock_codes(ratio, 1.0, band, word, loop.band_lsb());
  double error = tuning(loop) - (loop.band_lsb() * band + word);
  int status2 = loop.read_register(kRegStatus2);
  loop.run_cycles(500);
  loop.set_temperature(-10.0);
  size_t wake = loop.comparisons().size();
  loop.set_standby(false);
  bool relocked = wait_lock(loop, 8000);
  size_t settled = loop.settled_from(wake) - wake;
  report(reached && entered && locked_first && loop.logic().unlocked_freezes() == 0 &&
             std::fabs(error) <= 1.0 && (status2 & kStepDone) && ratio_in_effect(status2) == ratio &&
             relocked && settled <= 200 && loop.top().cal_fail == 0,
         "standby asked " + name,
         format("asked in cycle %ld, standby %ld cycles later, lock seen first %d, freezes out of "
                "lock %ld, held tuning %+.3f LSB from the lock codes, STATUS2 0x%03x, relocked %d "
                "after a 10 C wake, settled in %zu cycles",
                asked, waited, locked_first, loop.logic().unlocked_freezes(), error, status2,
                relocked, settled));
}

bool in_count(Loop& loop) { return loop.logic().state() == kStateCount; }
bool in_set(Loop& loop) { return loop.logic().state() == kStateSet; }

// between the calibration pair's hops: the band has left the one the loop closed in
std::function<bool(Loop&)> between_hops() {
  auto searched = std::make_shared<int>(-1);
  return [searched](Loop& loop) {
    if (loop.logic().state() != kStateLoop || loop.top().lock)
      return false;
    if (*searched < 0)
      *searched = loop.logic().band();
    return loop.logic().band() != *searched;
  };
}

void check_standby_waits() {
  for (int ratio : {12, 18}) {
    standby_before_lock(format("during the search N=%d", ratio), ratio, ratio, in_count);
    standby_before_lock(format("between the calibration hops N=%d", ratio), ratio, ratio,
                        between_hops());
  }
  standby_before_lock("during the search for N=12 after lock at N=16", 12, 16, in_set);
}

// A hop in tracking at N = 12 lands one clk_ckd4 edge before the next decision. When that
// decision is the 12th equal one, the acquisition gear doubles its step on the very decision
// that follows the gear change, and the filter's steps must already be the acquisition
// gear's. The loop cools from word 56 until the word hops up. A first run finds the hop, and
// replays force one comparison late a few cycles before it and every later one early (the
// cooling's own sign), until one puts the 12th equal decision right after the hop. The fine code must then stay
// off its ends and the phase stay small.
struct HopReplay {
  long hop = -1;
  int run_before = -1;
  int run_after = -1;
  long pinned = 0;
  double worst = 0.0;
  uint32_t word_after = 0;
  double word_lock = 0.0;
  int beta = 0;
};

HopReplay run_hop_in_tracking(long force_from) {
  HopReplay replay;
  Loop loop(sequencer_options(12, 1.0, 91));
  start_sequencer(loop, 12);
  loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
  // beta held at 8 (4 LSB), its reset value
  loop.write_register(kRegControl, 0);
  // the ring moved in steps, since one large step overshoots into the end before lock
  int searched = loop.top().band;
  for (double word : {40.0, 48.0, 53.0, 56.0}) {
    loop.set_scale(scale_for(12, searched, word, loop.band_lsb()));
    loop.run_cycles(250);
  }
  if (!wait_lock(loop, 8000))
    return replay;
  replay.word_lock = loop.logic().word();
  int band = loop.logic().band();
  double start = loop.temperature();
  for (long k = 0; k < 200000; ++k) {
    if (loop.logic().band() != band) {
      replay.hop = loop.ref_cycles();
      return replay;
    }
    if (force_from >= 0 && loop.ref_cycles() >= force_from)
      break;
    loop.set_temperature(start - 1.4e-4 * k);
    loop.run_cycles(1);
  }
  if (force_from < 0 || !loop.top().lock || !loop.logic().tracking())
    return replay;

  // One late decision restarts the run of equal ones, and early decisions follow, watched at
  // a step shorter than a clk_ckd4 period.
  loop.force_late(1);
  loop.run_cycles(1);
  loop.force_late(0);
  double give_up = loop.now() + 200 * kRefPeriod;
  while (loop.logic().band() == band && loop.now() < give_up)
    loop.run_until(loop.now() + 50.0);
  if (loop.logic().band() == band)
    return replay;
  replay.hop = loop.ref_cycles();
  replay.beta = loop.logic().beta();
  replay.run_before = loop.logic().run_length();
  size_t first = loop.comparisons().size();
  while (loop.logic().run_length() == replay.run_before && loop.now() < give_up)
    loop.run_until(loop.now() + 50.0);
  replay.run_after = loop.logic().run_length();
  loop.force_late(-1);
  replay.word_after = loop.logic().word_raw();
  long pinned = loop.logic().pinned_edges();
  loop.run_cycles(4);
  replay.pinned = loop.logic().pinned_edges() - pinned;
  loop.run_cycles(28);
  for (size_t k = first; k < loop.comparisons().size(); ++k)
    replay.worst = std::max(replay.worst, std::fabs(loop.comparisons()[k].phase));
  return replay;
}

void check_hop_twelfth() {
  HopReplay natural = run_hop_in_tracking(-1);
  HopReplay replay;
  long lead = 0;
  for (long k = 1; k <= 40 && natural.hop >= 0; ++k) {
    replay = run_hop_in_tracking(natural.hop - k);
    lead = k;
    // run 11 to 8 is the doubling of the 12th equal decision
    if (replay.run_before == 11 && replay.run_after == 8)
      break;
  }
  bool twelfth = replay.run_before == 11 && replay.run_after == 8;
  report(twelfth && replay.pinned == 0 && replay.worst <= 25.0,
         "hop in tracking N=12, 12th equal decision next",
         format("word %.2f at lock, natural hop in cycle %ld, forced from %ld cycles before it, "
                "hop in cycle %ld with beta %d, run %d then %d, word %.2f after the decision, fine "
                "code at an end on %ld edges over 4 cycles, worst phase %.1f ps over 32 cycles",
                natural.word_lock, natural.hop, lead, replay.hop, replay.beta, replay.run_before,
                replay.run_after,
                replay.word_after / static_cast<double>(kFracOne), replay.pinned, replay.worst));
}

// RATIO: refused writes keep the code and raise RATIO_ERROR, and a valid write relocks at
// the new ratio through a band search, from lock, from standby and during a search.
bool relocked_at(Loop& loop, int ratio, std::string& detail) {
  bool locked = wait_lock(loop, 8000);
  loop.run_cycles(64);
  int status2 = loop.read_register(kRegStatus2);
  int div_m = ratio >= 16;
  int div_s = ratio - (ratio >= 16 ? 16 : 12);
  detail = format("lock %d, STATUS2 0x%03x, RATIO %d, M %d S %d, last 32 peak %.2f ps, "
                  "re-searches %ld, cal_fail %d",
                  locked, status2, loop.read_register(kRegRatio), loop.top().div_m ? 4 : 3,
                  loop.top().div_s,
                  loop.tail(32), loop.research_count(), loop.top().cal_fail);
  return locked && ratio_in_effect(status2) == ratio && !(status2 & kRatioPending) &&
         (status2 & kStepDone) && loop.read_register(kRegRatio) == ratio &&
         loop.top().div_m == div_m && loop.top().div_s == div_s && loop.tail(32) <= kLockWindow &&
         loop.top().cal_fail == 0;
}

void check_ratio() {
  {
    Loop loop(sequencer_options(16, 1.0, 71));
    start_sequencer(loop, 16);
    bool locked = wait_lock(loop, 8000);
    int band = loop.top().band;
    for (int value : {11, 19, 0, 31}) {
      loop.write_register(kRegRatio, value);
      loop.run_cycles(600);
      int status2 = loop.read_register(kRegStatus2);
      int ratio = loop.read_register(kRegRatio);
      report(locked && ratio == 16 && (status2 & kRatioError) && !(status2 & kRatioPending) &&
                 ratio_in_effect(status2) == 16 && loop.top().div_m == 1 &&
                 loop.top().div_s == 0 && loop.top().lock && loop.top().band == band &&
                 loop.research_count() == 0,
             format("ratio %d refused", value),
             format("RATIO %d, STATUS2 0x%03x, M %d S %d, lock %d, band %d to %d, re-searches %ld",
                    ratio, status2, loop.top().div_m ? 4 : 3, loop.top().div_s, loop.top().lock,
                    band, loop.top().band, loop.research_count()));
    }

    loop.write_register(kRegRatio, 17);
    int status2 = loop.read_register(kRegStatus2);
    bool dropped = loop.run_until_true(100, [&] { return loop.top().lock == 0; });
    std::string detail;
    bool relocked = relocked_at(loop, 17, detail);
    report(locked && !(status2 & kRatioError) && dropped && relocked &&
               loop.research_count() == 1,
           "ratio 16 to 17 in lock",
           format("error cleared %d, lock dropped for the search %d, then %s",
                  !(status2 & kRatioError), dropped, detail.c_str()));
  }
  {
    Loop loop(sequencer_options(16, 1.0, 72));
    start_sequencer(loop, 16);
    bool locked = wait_lock(loop, 8000);
    loop.set_standby(true);
    bool entered = loop.run_until_true(200, [&] { return loop.logic().state() == kStateStandby; });
    loop.write_register(kRegRatio, 12);
    loop.run_cycles(200);
    int status2 = loop.read_register(kRegStatus2);
    bool waiting = (status2 & kRatioPending) && ratio_in_effect(status2) == 16 &&
                   loop.read_register(kRegRatio) == 12 && loop.top().div_m == 1 &&
                   powered_down(loop);
    loop.set_standby(false);
    std::string detail;
    bool relocked = relocked_at(loop, 12, detail);
    report(locked && entered && waiting && relocked && loop.research_count() == 0,
           "ratio 16 to 12 in standby",
           format("pending in standby with N = 16 on the divider %d, then %s", waiting,
                  detail.c_str()));
  }
  {
    Loop loop(sequencer_options(16, 1.0, 73));
    start_sequencer(loop, 16);
    bool counting = loop.run_until_true(600, [&] { return loop.logic().state() == kStateCount; });
    loop.run_cycles(100);
    loop.write_register(kRegRatio, 18);
    bool closed = loop.run_until_true(3000, [&] { return loop.logic().state() == kStateLoop; });
    long search_cycles = loop.ref_cycles();
    int band = loop.top().band;
    int ideal_band = 0;
    double ideal_word = 0.0;
    lock_codes(18, 1.0, ideal_band, ideal_word);
    std::string detail;
    bool relocked = relocked_at(loop, 18, detail);
    report(counting && closed && search_cycles > 480 && std::abs(band - ideal_band) <= 1 &&
               relocked && loop.research_count() == 0,
           "ratio 16 to 18 during the search",
           format("search restarted, closed at cycle %ld in band %d (nearest %d), %s",
                  search_cycles, band, ideal_band, detail.c_str()));
  }
}

// Bands 70 fine LSB apart leave a gap the fine bank cannot cover, so a hop overshoots,
// the word runs to the other end and hops back. Re-searches that find nothing new must set
// cal_fail rather than start the cycle over.
void check_hop_back() {
  Loop::Options options = sequencer_options(16, 1.0, 51);
  options.band_lsb = 70.0;
  Loop loop(options);
  start_sequencer(loop, 16);
  bool locked = wait_lock(loop, 6000);
  int band = loop.top().band;
  long moves = loop.band_moves();
  bool lost = false;
  ramp(loop, 30.0, 400000, lost);
  long searches = loop.research_count();
  loop.run_cycles(20000);
  report(locked && searches >= 1 && searches <= 3 && loop.research_count() == searches &&
             loop.top().cal_fail && loop.band_moves() > moves,
         "hop_back",
         format("band %d to %d, band moves %ld, re-searches %ld, none after cal_fail %d", band,
                loop.top().band, loop.band_moves() - moves, searches, loop.top().cal_fail));
}

// Standby asked around a hop in lock across a band gap, so that the loop needs a re-search
// before it can lock again. A request that the sequencer took just before the hop waits in
// the freeze, and the re-search must send it back to run the search, after which standby
// comes with cal_fail (the search returns the band the loop asked from).
void check_standby_at_gap_hop() {
  long hop = 0;
  {
    Loop::Options options = sequencer_options(16, 1.0, 51);
    options.band_lsb = 70.0;
    Loop loop(options);
    hop = run_to_hop(loop, 16, true, -1);
  }
  long retreats = 0;
  std::string failures;
  for (long offset = -6; offset <= 2 && hop >= 0; ++offset) {
    Loop::Options options = sequencer_options(16, 1.0, 51);
    options.band_lsb = 70.0;
    Loop loop(options);
    run_to_hop(loop, 16, true, hop + offset);
    int last = loop.logic().state();
    bool entered = loop.run_until_true(30000, [&] {
      int state = loop.logic().state();
      if (last == kStateFreeze && state == kStateLoop)
        ++retreats;
      last = state;
      return state == kStateStandby && powered_down(loop);
    });
    if (!entered || loop.logic().unlocked_freezes() != 0)
      failures += format(" %+ld", offset);
  }
  report(hop >= 0 && failures.empty() && retreats > 0, "standby at a hop that needs a re-search",
         format("hop in cycle %ld, requests from -6 to +2 cycles, freezes given back for the "
                "re-search %ld, failing offsets:%s",
                hop, retreats, failures.empty() ? " none" : failures.c_str()));
}

// standby entry with little room on one side of the fine word
void check_recentre() {
  for (double degrees : {1.0, -1.0}) {
    Loop loop(sequencer_options(16, 1.0, 21));
    start_sequencer(loop, 16);
    bool locked = wait_lock(loop, 6000);
    // drift until the word has 12 LSB left on one side
    double goal = degrees > 0 ? 12.0 : 52.0;
    bool lost = false;
    double word = loop.logic().word();
    double need = (word - goal) / (kDrift / kFineStep);
    ramp(loop, need, 200000, lost);
    loop.run_cycles(300);
    int band = loop.top().band;
    uint32_t raw = loop.logic().word_raw();
    loop.set_standby(true);
    loop.run_until_true(100, [&] { return loop.logic().state() == kStateStandby; });
    int band_held = loop.top().band;
    long shift = static_cast<long>(loop.logic().word_raw()) - static_cast<long>(raw);
    long expected = static_cast<long>(loop.read_register(kRegBandStep)) << 8;
    int direction = degrees > 0 ? -1 : 1;
    loop.run_cycles(100);
    loop.set_standby(false);
    bool relocked = wait_lock(loop, 6000);
    // a few decisions still land between the snapshot and the freeze
    bool shifted = std::labs(shift + direction * expected) < kFracOne / 10;
    report(locked && band_held == band + direction && shifted && relocked,
           format("recentre %s", degrees > 0 ? "low" : "high"),
           format("word %.2f LSB at entry, band %d to %d, word shifted %+.3f LSB (band step %.3f), "
                  "relocked %d",
                  raw / static_cast<double>(kFracOne), band, band_held,
                  shift / static_cast<double>(kFracOne), expected / static_cast<double>(kFracOne),
                  relocked));
  }
}

// targets the DCO cannot reach
void check_unreachable() {
  {
    // the highest band falls 15 % short of 4.5 GHz
    double scale = 0.85 * 4.5e-3 / dco_frequency(0, 8.0, 16, 1.0, 0.0);
    Loop loop(sequencer_options(18, scale));
    start_sequencer(loop, 18);
    loop.run_until_true(2000, [&] { return loop.logic().state() == kStateLoop; });
    loop.run_cycles(3000);
    report(loop.top().cal_fail && loop.top().band == 0 && loop.research_count() == 0,
           "unreachable_search",
           format("cal_fail %d, band %d, status 0x%04x, re-searches %ld", loop.top().cal_fail,
                  loop.top().band, loop.read_register(kRegStatus), loop.research_count()));
  }
  {
    // band 0 reaches N = 18 only with little fine room, then the DCO slows past it
    double scale = 4.5e-3 / dco_frequency(0, 24.0, 16, 1.0, 0.0);
    Loop loop(sequencer_options(18, scale));
    start_sequencer(loop, 18);
    bool locked = wait_lock(loop, 6000);
    int searched = loop.top().band;
    bool lost = false;
    ramp(loop, 40.0, 400000, lost);
    loop.run_cycles(3000);
    report(locked && searched == 0 && loop.top().cal_fail && loop.research_count() == 1,
           "unreachable_drift",
           format("locked %d in band %d, cal_fail %d after %ld re-search, band %d", locked,
                  searched, loop.top().cal_fail, loop.research_count(), loop.top().band));
  }
}

void dump_trace(const char* path) {
  Start start{"lock", 200.0, 2.0, 150};
  auto loop = run_preset(start, 1);
  FILE* file = std::fopen(path, "w");
  if (!file)
    return;
  std::fprintf(file, "cycle phase_ps\n");
  for (size_t k = 0; k < loop->comparisons().size(); ++k)
    std::fprintf(file, "%zu %.3f\n", k, loop->comparisons()[k].phase);
  std::fclose(file);
}

bool parse_option(int argc, char** argv, int& i, const char* name, double& value) {
  if (std::string(argv[i]) != name || i + 1 >= argc)
    return false;
  char* end = nullptr;
  value = std::strtod(argv[i + 1], &end);
  if (end == argv[i + 1] || *end != '\0') {
    std::printf("loop_harness: %s needs a number, got '%s'\n", name, argv[i + 1]);
    std::exit(1);
  }
  ++i;
  return true;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  const char* misses = nullptr;
  const char* trace = nullptr;
  bool custom = false;
  Loop::Options options;
  options.phase = 200.0;
  options.word_offset = 2.0;
  for (int i = 1; i < argc; ++i) {
    double value = 0.0;
    std::string arg = argv[i];
    if (arg == "--misses" && i + 1 < argc) {
      misses = argv[++i];
    } else if (arg == "--gain-table") {
      print_gain_table();
      return 0;
    } else if (arg == "--trace" && i + 1 < argc) {
      trace = argv[++i];
    } else if (parse_option(argc, argv, i, "--ratio", value)) {
      options.ratio = static_cast<int>(value);
      custom = true;
    } else if (parse_option(argc, argv, i, "--phase", value)) {
      options.phase = value;
      custom = true;
    } else if (parse_option(argc, argv, i, "--offset", value)) {
      options.word_offset = value;
      custom = true;
    } else if (parse_option(argc, argv, i, "--seed", value)) {
      options.seed = static_cast<uint64_t>(value);
      custom = true;
    } else {
      std::printf("loop_harness: unknown option '%s'\n", argv[i]);
      return 1;
    }
  }
  if (!misses || !read_misses(misses)) {
    std::printf("loop_harness: the list of known misses (--misses FILE) is missing or unreadable\n");
    return 1;
  }
  if (options.ratio < 12 || options.ratio > 18) {
    std::printf("loop_harness: --ratio must be 12 to 18\n");
    return 1;
  }

  if (custom) {
    check_custom(options);
  } else {
    check_reset();
    check_delta_sigma();
    check_first_decision();
    check_boost();
    check_tracking();
    check_half_step();
    check_lock();
    check_settling();
    check_cold_start();
    check_drift();
    check_standby_states();
    check_wake();
    check_wake_preset();
    check_wake_boost();
    check_recentre();
    check_loss_of_lock();
    check_hop_back();
    check_standby_at_gap_hop();
    check_calibration();
    check_standby_at_hop();
    check_standby_waits();
    check_hop_twelfth();
    check_ratio();
    check_dither();
    check_gain_cal();
    check_unreachable();
  }

  if (trace)
    dump_trace(trace);

  std::printf("listed misses: %d (%s)\n", missed, misses);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
