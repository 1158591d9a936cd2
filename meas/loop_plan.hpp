// Times, codes and CPU records of the loop bench's runs, written as the decks take them
#pragma once

#include <string>
#include <vector>

namespace meas {

// Deck times before the tuning runs. A hot ring (above 75 C) is held two idle reference cycles and
// read 8 ns after a code change, since its switched-off bank plates settle through leakage for about
// 15 ns; otherwise one cycle and 3 ns. Each time is text as the decks take it.
struct StartPlan {
    std::string t_release;   // release of the logic and divider
    std::string tune_start;  // first window of the fine run
    std::string target_ghz;  // N times the reference
    std::string t_probe;     // end of the probe, past the first FB edge after the release
};
StartPlan start_plan(double temperature_c, int ratio, double tref);

// The closed-loop run: REF placed so that FB lags it by fb_late_ps at the first comparison (REF
// crosses half supply 10 ps after its source starts), and stopped half a reference period after the
// last of `cycles` REF edges
struct LoopTimes {
    std::string t_ref0;
    std::string t_stop;
};
LoopTimes loop_times(double fb_first, double fb_late_ps, int cycles, double tref);

// The preset fine code (4 decimals) and the 22-bit word with 16 fraction bits that holds it
struct Preset {
    std::string fine;
    long word = 0;
};
Preset preset_word(double tuned_fine, double offset);

// A fine code outside 8 to 56 moves the search one band, about 17 fine LSB, towards mid-scale
struct NextBand {
    bool inside = true;
    int band = 0;
    std::string estimate;
};
NextBand next_band(int band, double fine, int highest_band);

// CPU seconds of the bench from its "path seconds" record; the run named is one row of it
struct CpuTotals {
    std::string run_seconds;
    double per_ref_cycle = 0.0;
    double minutes = 0.0;
};
CpuTotals cpu_totals(const std::string& text, const std::string& where, const std::string& run, double t_stop,
                     double tref);

// The value of the one "name = value" line of a text, which must be a number
std::string value_of(const std::string& text, const std::string& name, const std::string& where);

// A list of codes such as "0,16,16,16,31"
std::vector<int> code_list(const std::string& text, int highest, const std::string& what);

}  // namespace meas
