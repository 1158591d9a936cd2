// Model bench: code runs of the core, detector and wake runs, and the loop model's parameter file
#pragma once

#include "dco.hpp"
#include "table.hpp"

#include <array>
#include <string>
#include <vector>

namespace meas {

// One measured DCO point, as a `dco` line of the parameter file
struct DcoPoint {
    int band = 0;
    int fine = 0;
    int prop = 16;
    double temperature_c = 0.0;
    double f_ghz = 0.0;
};

// A code to be read in a run: held for its settling and then `periods` whole periods (none: only held)
struct PlanCode {
    std::string name;
    int band = 0;
    int fine = 0;
    int prop = 16;
    int periods = 0;
};

struct PlanRules {
    double start = 0.3e-9;         // DCO_EN has risen and the divider is released
    double wake_settle = 2e-9;     // before the first reading
    double open_base = 0.3e-9;     // after a step that opens bank units: base + log (1 + units / 2)
    double open_log = 0.9e-9;
    double close_settle = 0.5;     // after a step that only closes units, in periods
    double margin = 0.03;          // periods may run this much longer than estimated
    double guard = 20e-12;         // the next code's ramp begins this long before its start
    double ramp = 10e-12;
};

// Bank units that a code change opens, each bit weighted by its share of the band LSB
double opened_units(const PlanCode& from, const PlanCode& to);

// Start, settling and end of every code, from an estimate of the period at each code
std::vector<Step> plan_run(const std::vector<PlanCode>& codes, const std::vector<double>& periods,
                           const PlanRules& rules);

// PWL sources of the bank bits for a schedule, each bit switching over `ramp` before its step starts
std::string code_sources(const std::vector<Step>& steps, double ramp);

// The steps of a run follow each other from zero without a gap, and the run ends where the last one does
void check_tiling(const std::vector<Step>& steps, const std::vector<double>& time);

// Frequency of every read step over exactly its periods from the first crossing of any ring node after
// its settling, averaged over every node and direction whose periods end before the next code. The
// schedule must tile the run, and every crossing of the nodes from half a period before the reading
// to the step's end must be there.
std::vector<DcoPoint> read_codes(const Table& wave, const std::vector<Step>& steps,
                                 const std::vector<std::string>& nodes, double vdd, double temperature_c,
                                 double guard);

// Coarse run: band choice for a target frequency
struct CoarseTable {
    std::vector<int> bands;            // read at fine 32, ascending
    std::vector<double> period_32;     // s
    std::vector<int> slope_bands;      // read at fine 8 and 56
    std::vector<double> period_slope;  // s per fine LSB
};

CoarseTable coarse_table(const std::vector<DcoPoint>& points);

// Period at a band and fine code: quadratic in band through the three nearest bands read at fine 32,
// linear in fine with the slope interpolated over the band
double coarse_period(const CoarseTable& table, int band, double fine);

struct Choice {
    int band = 0;
    double fine = 0.0;
};

// The band whose fine code for the target lies nearest 32, within 8 to 56
Choice choose_code(const CoarseTable& table, double target_ghz);

// Three bands around the chosen one, moved inward at the ends of the table
std::vector<int> neighbour_bands(int band);

// Figures of the code points at one ratio
struct RatioFigures {
    int ratio = 0;
    int band = 0;
    double lock_fine = 0.0;       // fine code for N x f_ref in the chosen band
    double step_down_lsb = 0.0;   // fine shift that keeps the period when the band falls by one
    double step_up_lsb = 0.0;     // and when it rises by one
    double prop_lsb_ppm = 0.0;    // per prop code, from prop 0 and 31 at the lock code
    double fine_lsb_pct = 0.0;    // at the lock code
};

// Fine code of a period inside one band, from the points at fine 8, 32 and 56 (prop 16), quadratic in
// the code for log f
double fine_for_frequency(const std::vector<DcoPoint>& points, int band, double f_ghz);

// f at a fine code of one band through its readings at fine 8, 32 and 56 (prop 16), quadratic in log f
double curve_frequency(const std::vector<DcoPoint>& points, int band, double fine);

RatioFigures ratio_figures(const std::vector<DcoPoint>& points, int ratio, double ref_ghz);

// Prop factor k of f = f16 (1 + k (prop - 16)), from f at prop 0 and prop 31
double prop_factor(double f_prop0, double f_prop31);

// Latencies from CKDCO rising edges to the FB and CKD4 rising edges that follow them, mean over a window.
// The clock must hold every edge of the window and of the period before each follower, and the
// followers in the window may not skip an edge.
struct Latency {
    double divider_ps = 0.0;
    double ckd4_ps = 0.0;
    int fb_edges = 0;
    int ckd4_edges = 0;
};

Latency read_latency(const Table& wave, const std::string& clock, const std::string& fb, const std::string& ckd4,
                     double vdd, double from, double to);

// One detector comparison from idle: pin error (FB lag behind REF, ps), LATE after it, and the delay
// from the later pin edge to LATE's crossing (negative where LATE did not move)
struct Decision {
    double error_ps = 0.0;
    int late = 0;
    double delay_ps = -1.0;
};

Decision read_decision(const Table& wave, const std::string& ref, const std::string& fb, const std::string& late,
                       double vdd, double sample_after);

struct DetectorFigures {
    double offset_ps = 0.0;      // where LATE changes from 0 to 1
    double window_ps = 0.0;      // range over which the decisions are not monotonic in the error
    double resolution_ps = 0.0;  // spacing of the errors around the offset
    double delay_ps = 0.0;       // slowest decision that moved LATE, 1 ps or more from the offset
    double slowest_ps = 0.0;     // slowest of all, nearer the offset too
};

DetectorFigures detector_figures(std::vector<Decision> decisions);

// Divider pins at a ratio N = 4M + S: M = 4 with DIV_M high and 3 with it low, S on DIV_S1:0, and the
// wake preset on DIV_P3:0 from the design's table. The first FB edge after a wake follows about P + 6
// DCO periods, so the table holds P = N - 6; the logic decodes the same table from the ratio.
int wake_preset(int ratio);
std::string divider_sources(int ratio);

// Wake run: comparisons after PFD_RST falls, the k-th REF edge after it paired with the k-th FB edge,
// which must lie within a tenth of a reference period (that of the first two REF edges) with no other
// FB edge within half a period. The run must reach each comparison's FB edge and LATE's sample, which
// follows the later edge by sample_after.
struct Comparison {
    double ref_time = 0.0;
    double error_ps = 0.0;
    int late = 0;  // LATE at the sampling point after FB
};

std::vector<Comparison> read_wake(const Table& wave, const std::string& ref, const std::string& fb,
                                  const std::string& late, const std::string& reset, double vdd,
                                  double sample_after, int count);

// The parameter file
// first comparison after a wake at one ratio, ring fast (early) and slow (late)
struct WakeError {
    int ratio = 0;
    double early_ps = 0.0;
    double late_ps = 0.0;
};

// One wake run's first error, at the temperature that the ring ran at
struct WakeRun {
    int ratio = 0;
    double temperature_c = 0.0;
    double first_error_ps = 0.0;
};

// One error pair a ratio, in the order of `ratios`: the run colder than the corner is the early one and
// the hotter the late one. Every ratio needs exactly one of each, and no run may be of another ratio.
std::vector<WakeError> wake_errors(const std::vector<WakeRun>& runs, const std::vector<int>& ratios,
                                   double temperature_c, double ref_period_ps);

struct Params {
    std::string corner;
    double temperature_c = 0.0;
    double vdd = 0.0;
    double ref_period_ps = 4000.0;
    std::vector<DcoPoint> dco;
    double divider_latency_ps = 0.0;
    double ckd4_latency_ps = 0.0;
    double detector_offset_ps = 0.0;
    double detector_window_ps = 0.0;
    double detector_delay_ps = 0.0;
    std::vector<WakeError> wakes;  // one a ratio, in the order written
    std::vector<std::string> noise_lines;  // parameter-file lines of the noise runs, checked for their keys
    std::string source;
};

std::string format_params(const Params& params);

// Lines of a noise.txt, which may hold only the noise keys; comments and blank lines are dropped. It
// must give the ring's white and flicker FM, every source of the noise fit in its order and the
// reference's jitter, and the fitted values must have the four digits that noisefit writes.
std::vector<std::string> parse_noise_lines(const std::string& text);

}  // namespace meas
