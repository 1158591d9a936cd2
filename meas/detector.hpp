// Detector and offset benches: case placement, case decks, comparisons and their figures
#pragma once

#include "table.hpp"

#include <string>
#include <vector>

namespace meas {

// Times in ps. A case's sources are placed so that the pins see REF from ref_first on, once a
// period, and FB at each of fb_edges; the first `skip` REF edges are not compared.
struct DetectorCase {
    std::string name;
    double ref_first = 0;
    std::string release;  // PFD_RST release, empty for a start from idle
    int late_start = 0;
    double stop = 0;
    std::vector<double> fb_edges;
    int skip = 0;
    std::vector<std::string> errors;  // nominal error of each comparison, as the schedule writes it
    std::vector<int> expected;        // LATE that each comparison must give
};

struct CaseSettings {
    std::vector<std::string> idle_magnitudes;
    std::vector<std::string> wake_errors;
    std::vector<std::string> wake_first;
    int comparisons = 3;
    double period = 4000;
    double sample_delay = 2000;
    int standby_cycles = 5;
    std::string release_high;
    std::string release_low;
};

// Every case of the detector bench: both signs of each idle magnitude, then the wake cases
std::vector<DetectorCase> detector_cases(const CaseSettings& settings);

// Cases from a sequences file, one a line: a name and the errors of its comparisons in order, from
// idle. FB must stay low at least 100 ps between its pulses of fb_width.
std::vector<DetectorCase> sequence_cases(const std::string& text, const CaseSettings& settings, double fb_width,
                                         const std::string& where);

// One schedule line (name|ref_first|release|late_start|stop|fb edges|skip|errors|expected), and back
std::string case_line(const DetectorCase& item);
std::vector<DetectorCase> parse_cases(const std::string& text, const std::string& where);
const DetectorCase& find_case(const std::vector<DetectorCase>& cases, const std::string& name,
                              const std::string& where);

struct DeckSettings {
    double ref_delay = 0;  // source to pin, from the calibration run
    double fb_delay = 0;
    double entry = 1500;   // PFD_RST rises this long after time zero
    double fb_width = 1100;
    double period = 4000;
    std::string max_step = "2p";
    std::string mismatch = "0";
};

// The sources of one case, included by the case deck
std::string case_deck(const DetectorCase& item, const DeckSettings& settings, const std::string& generator);

// The step of a repeated run: a fifth of twice the last one, "2p" gives "0.8p"
std::string smaller_step(const std::string& step);

// Where one comparison's edges must fall at the pins
struct Placement {
    double ref_first = 0;
    double period = 4000;
    int skip = 0;
    std::vector<double> fb_edges;
    double stop = 0;
    std::vector<int> expected;  // LATE of each comparison, or empty
};

struct Comparison {
    double pin_error = 0;  // FB less REF at the pins
    int late = 0;          // LATE at the sample point
    int crossings = 0;     // LATE crossings from the comparison's first edge to the sample point
    double decision = -1;  // first edge to the last of those crossings, -1 where LATE stayed
};

// Threshold for a supply, rounded to six digits as the bench has always written it
double half_supply(double vdd);

// Comparisons of one run (time, REF, FB, LATE). Every REF edge up to the last comparison and every
// FB edge must be there, each within a quarter period of its place, and the run must reach both
// the sample of the last comparison and its stop time. LATE must sit within a fifth of the supply
// of a rail at each sample, or it was never read. LATE is read sample_delay after FB, or 30 ps before
// the next comparison's first edge where that one expects the other sign and comes sooner.
std::vector<Comparison> judge_run(const Table& table, double vhalf, const Placement& placement, double sample_delay,
                                  const std::string& where);

// Source to pin delays of the calibration run, which holds one REF and one FB edge
struct PinDelays {
    double ref = 0;
    double fb = 0;
};
PinDelays pin_delays(const Table& table, double vhalf, double ref_source, double fb_source, double period,
                     const std::string& where);

// One row of the comparison table, as the bench writes it
struct ComparisonRow {
    std::string line;
    std::string name;
    double error = 0;
    int expected = 0;
    double pin_error = 0;
    int late = 0;
    int crossings = 0;
    double decision = 0;
};

std::string comparison_line(const DetectorCase& item, size_t index, const Comparison& comparison);

// Rows of the comparison table, which must follow the schedule case by case
std::vector<ComparisonRow> parse_comparisons(const std::string& text, const std::vector<DetectorCase>& cases,
                                             const std::string& where);

struct DetectorFigures {
    int wrong_signs = 0;  // wrong decisions from 10 to 3950 ps
    int wake_wrong = 0;
    int sequence_wrong = 0;
    double dead_zone = 0;
    double blind_zone = 0;
    double decision = 0;  // slowest right decision
    int glitches = 0;
    int comparisons = 0;
    double pin_error_worst = 0;
};

// Dead zone: the smallest magnitude from which every decision up to 3950 ps is right. Blind zone:
// the period less the largest magnitude up to which every decision from 10 ps is right. A pin error
// further than pin_tolerance from its nominal error fails.
DetectorFigures detector_figures(const std::vector<ComparisonRow>& rows, double period, double pin_tolerance);

// Sum of the "Total analysis time" lines, one a log, in CPU minutes
double cpu_minutes(const std::vector<std::string>& logs);

// Offset bench: one comparison from idle at a source error
struct OffsetPlacement {
    double ref_first = 0;
    double fb_edge = 0;
    double stop = 0;
};
OffsetPlacement offset_placement(double error, double sample_delay);

// A decision of the flip-point search: source error, pin error and LATE
struct Decision {
    std::string error;
    double pin_error = 0;
    int late = 0;
};
std::vector<Decision> parse_decisions(const std::string& text, const std::string& where);

// The search replays its decisions so far and asks for the next one, or ends with the flip point:
// the mean pin error of the last bracket. The span about the centre doubles until its ends read
// early and late, and fails beyond the widest span.
struct FlipStep {
    bool done = false;
    std::string error;  // the source error to run next
    double flip = 0;
};
FlipStep flip_next(const std::vector<Decision>& decisions, const std::string& centre, const std::string& span,
                   double widest, double resolution, const std::string& where);

// Worst flip point over seeds and both sides, and the widest gap between a seed's two sides
struct OffsetFigures {
    double offset = 0;
    double hysteresis = 0;
};
OffsetFigures offset_figures(const std::string& text, int seeds, const std::string& where);

// The supply current printed by a draw run
std::string draw_current(const std::string& text, const std::string& where);


}  // namespace meas
