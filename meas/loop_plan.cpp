#include "loop_plan.hpp"

#include "arguments.hpp"
#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace meas {

namespace {

// Times go into the decks as text, and later steps read that text back, so every figure derived from
// one is computed from the value as written.
std::string printed(const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

double reread(const std::string& text)
{
    return std::strtod(text.c_str(), nullptr);
}

}  // namespace

StartPlan start_plan(double temperature_c, int ratio, double tref)
{
    if (!std::isfinite(temperature_c) || temperature_c < -273 || ratio < 1 || !(tref > 0))
        throw MeasureError("the plan needs a temperature, a ratio and a reference period");
    bool hot = temperature_c > 75;
    int idle = hot ? 2 : 1;

    StartPlan plan;
    plan.t_release = printed("%.4e", 2e-9 + idle * tref);
    plan.tune_start = printed("%g", hot ? 8e-9 : 3e-9);
    plan.target_ghz = printed("%.6g", ratio * (1e-9 / tref));
    // 0.5 ns and N + 15 periods at 4 GHz after the release hold the first FB edge at every corner
    plan.t_probe = printed("%.4e", reread(plan.t_release) + 0.5e-9 + (ratio + 15) * 0.25e-9);
    return plan;
}

LoopTimes loop_times(double fb_first, double fb_late_ps, int cycles, double tref)
{
    if (!(fb_first > 0) || !std::isfinite(fb_late_ps) || cycles < 2 || !(tref > 0))
        throw MeasureError("the loop times need the first FB edge, FB's lag, the cycles and the reference period");
    LoopTimes times;
    times.t_ref0 = printed("%.6e", fb_first - fb_late_ps * 1e-12 - 10e-12);
    times.t_stop = printed("%.6e", reread(times.t_ref0) + (cycles - 0.5) * tref);
    return times;
}

Preset preset_word(double tuned_fine, double offset)
{
    Preset preset;
    preset.fine = printed("%.4f", tuned_fine + offset);
    double fine = reread(preset.fine);
    if (!(fine >= 0 && fine < 64))
        throw MeasureError("the preset fine code " + preset.fine + " lies outside 0 to 64");
    preset.word = static_cast<long>(fine * 65536 + 0.5);
    return preset;
}

NextBand next_band(int band, double fine, int highest_band)
{
    NextBand next;
    next.band = band;
    if (fine >= 8 && fine <= 56)
        return next;
    next.inside = false;
    next.band = fine < 8 ? band - 1 : band + 1;
    next.estimate = printed("%.6g", fine < 8 ? fine + 17 : fine - 17);
    if (next.band < 0 || next.band > highest_band)
        throw MeasureError("fine code " + printed("%.4f", fine) + " in band " + std::to_string(band) +
                           " lies outside 8 to 56, and no band lies beyond it");
    return next;
}

CpuTotals cpu_totals(const std::string& text, const std::string& where, const std::string& run, double t_stop,
                     double tref)
{
    if (!(t_stop > 0) || !(tref > 0))
        throw MeasureError("the CPU figures need the run's stop time and the reference period");
    CpuTotals totals;
    double sum = 0.0, run_seconds = 0.0;
    int found = 0;
    for (const auto& row : parse_rows(text, 2, where)) {
        std::string at = where + " line " + std::to_string(row.line);
        double seconds = parse_number(row.words[1], at);
        if (seconds < 0)
            throw MeasureError(at + ": negative CPU seconds");
        sum += seconds;
        if (row.words[0] == run) {
            ++found;
            totals.run_seconds = row.words[1];
            run_seconds = seconds;
        }
    }
    if (found != 1)
        throw MeasureError(where + ": " + std::to_string(found) + " rows for " + run + ", not one");
    totals.per_ref_cycle = run_seconds / (t_stop / tref);
    totals.minutes = sum / 60;
    return totals;
}

std::string value_of(const std::string& text, const std::string& name, const std::string& where)
{
    std::string value;
    size_t line_number = 0, found = 0, start = 0;
    while (start < text.size()) {
        size_t end = text.find('\n', start);
        if (end == std::string::npos)
            end = text.size();
        ++line_number;
        auto words = words_of(text.substr(start, end - start));
        start = end + 1;
        if (words.size() < 2 || words[0] != name || words[1] != "=")
            continue;
        std::string at = where + " line " + std::to_string(line_number);
        if (words.size() != 3)
            throw MeasureError(at + ": " + name + " has " + std::to_string(words.size() - 2) + " values, not one");
        parse_number(words[2], at);
        value = words[2];
        ++found;
    }
    if (found != 1)
        throw MeasureError(where + ": " + std::to_string(found) + " lines give " + name + ", not one");
    return value;
}

std::vector<int> code_list(const std::string& text, int highest, const std::string& what)
{
    std::vector<int> codes;
    for (const auto& word : split(text, ',')) {
        double value = parse_number(word, what);
        if (value != std::floor(value) || value < 0 || value > highest)
            throw MeasureError(what + ": '" + word + "' is not a code of 0 to " + std::to_string(highest));
        codes.push_back(static_cast<int>(value));
    }
    if (codes.empty())
        throw MeasureError(what + " is empty");
    return codes;
}

}  // namespace meas
