#include "phases.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <utility>

namespace meas {

namespace {

std::string ns(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", t * 1e9);
    return text;
}

// A value as the bench's deck and figures carry it, printed and read back
double rounded(const char* pattern, double value)
{
    return parse_number(format(pattern, value), "a rounded value");
}

// Edges of all four phases in time order must run PH0, PH90, PH180, PH270 and round again, so every
// phase holds the same count as its neighbours and none is missing or doubled.
void check_order(const std::array<PhaseEdges, 4>& phases, bool rising, const RunSpan& span, double period)
{
    std::vector<std::pair<double, int>> merged;
    for (int k = 0; k < 4; ++k)
        for (double t : rising ? phases[k].rises : phases[k].falls)
            merged.push_back({t, k});
    std::sort(merged.begin(), merged.end());
    const char* kind = rising ? "rising" : "falling";

    for (size_t i = 1; i < merged.size(); ++i) {
        int before = merged[i - 1].second;
        int after = merged[i].second;
        if (after != (before + 1) % 4)
            throw MeasureError(phases[after].name + " " + kind + " at " + ns(merged[i].first) + " follows " +
                               phases[before].name + " at " + ns(merged[i - 1].first) + ", where " +
                               phases[(before + 1) % 4].name + " should come: an edge is missing or extra");
    }
    std::vector<double> times;
    for (const auto& edge : merged)
        times.push_back(edge.first);
    window_edges(times, span.from, span.to, period / 4, std::string(kind) + " edges of the four phases");
}

}  // namespace

std::array<PhaseEdges, 4> phase_edges(const Table& table, double threshold, const RunSpan& span)
{
    if (table.names.size() != 5)
        throw MeasureError("the table has " + std::to_string(table.names.size()) +
                           " columns, not time and the four phases");
    if (!(span.max_step > 0) || !(span.to > span.from))
        throw MeasureError("the run's span and maximum step must be given");

    // rows against the span: ngspice saves from the first step at or after its start up to the stop
    // time, and never steps further than the maximum step
    const auto& time = table.columns[0];
    double slack = 1e-6 * span.max_step;
    if (time.front() < span.from - slack || time.front() - span.from > span.max_step + slack)
        throw MeasureError("the first row is at " + ns(time.front()) + ", not within a step after the start at " +
                           ns(span.from));
    if (std::fabs(time.back() - span.to) > slack)
        throw MeasureError("the last row is at " + ns(time.back()) + ", not at the stop time " + ns(span.to));
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] - time[i - 1] > span.max_step + slack)
            throw MeasureError("a row is missing between " + ns(time[i - 1]) + " and " + ns(time[i]) +
                               ", which lie more than the maximum step apart");

    // crossings, each interpolated between its two rows
    std::array<PhaseEdges, 4> phases;
    for (int k = 0; k < 4; ++k) {
        PhaseEdges& phase = phases[k];
        phase.name = table.names[k + 1];
        const auto& value = table.columns[k + 1];
        for (size_t i = 1; i < time.size(); ++i) {
            double last = value[i - 1];
            double v = value[i];
            double previous = time[i - 1];
            if (last < threshold && v >= threshold)
                phase.rises.push_back(previous + (threshold - last) / (v - last) * (time[i] - previous));
            if (last >= threshold && v < threshold)
                phase.falls.push_back(previous + (last - threshold) / (last - v) * (time[i] - previous));
        }
    }

    // every phase's edges through the whole span
    double period = 0;
    for (auto& phase : phases) {
        for (auto* edges : {&phase.rises, &phase.falls}) {
            std::string signal = phase.name + (edges == &phase.rises ? " rising" : " falling");
            if (edges->size() < 3)
                throw MeasureError(signal + ": " + std::to_string(edges->size()) + " edges, fewer than 3");
            window_edges(*edges, span.from, span.to, 0, signal);
        }
        period += median_spacing(phase.rises, phase.name + " rising") / 4;
    }
    check_order(phases, true, span, period);
    check_order(phases, false, span, period);
    return phases;
}

// Sums and divisions keep the order in which the recorded sign-off figures were made, so that those
// figures stay equal to the last digit.
PhaseFigures measure_phases(const std::array<PhaseEdges, 4>& phases)
{
    PhaseFigures figures;
    for (const auto& phase : phases)
        if (phase.rises.size() < 3 || phase.falls.size() < 3)
            throw MeasureError(phase.name + " has " + std::to_string(phase.rises.size()) + " rising and " +
                               std::to_string(phase.falls.size()) + " falling edges");

    // period from each phase's first and last rising edge; drift from PH0's first and last cycle
    for (const auto& phase : phases) {
        const auto& rise = phase.rises;
        figures.period += (rise.back() - rise.front()) / static_cast<double>(rise.size() - 1) / 4;
    }
    const auto& rise0 = phases[0].rises;
    double first = rise0[1] - rise0[0];
    double final = rise0[rise0.size() - 1] - rise0[rise0.size() - 2];
    figures.drift_pct = 100 * (final - first) / figures.period;

    // mean spacing from each edge of one phase to the next edge of the following phase
    auto spacing = [&](const std::vector<double>& from, const std::vector<double>& to, const std::string& what) {
        size_t j = 0;
        size_t n = 0;
        double sum = 0;
        for (double t : from) {
            while (j < to.size() && to[j] <= t)
                ++j;
            if (j >= to.size())
                break;
            sum += to[j] - t;
            ++n;
        }
        if (n < 2)
            throw MeasureError("fewer than two spacings " + what);
        return sum / static_cast<double>(n);
    };
    double worst = -1;
    for (int k = 0; k < 4; ++k) {
        const auto& a = phases[k];
        const auto& b = phases[(k + 1) % 4];
        std::string what = "from " + a.name + " to " + b.name;
        figures.spacing_rise[k] = spacing(a.rises, b.rises, what) - figures.period / 4;
        figures.spacing_fall[k] = spacing(a.falls, b.falls, what) - figures.period / 4;
        worst = std::max({worst, figures.spacing_rise[k], -figures.spacing_rise[k], figures.spacing_fall[k],
                          -figures.spacing_fall[k]});
    }
    figures.quadrature = worst;

    // duty of every whole cycle, from a rising edge to the next
    figures.duty_min = 2;
    figures.duty_max = -1;
    for (int k = 0; k < 4; ++k) {
        const auto& rise = phases[k].rises;
        const auto& fall = phases[k].falls;
        double sum = 0;
        size_t n = 0;
        size_t j = 0;
        for (size_t i = 0; i + 1 < rise.size(); ++i) {
            while (j < fall.size() && fall[j] <= rise[i])
                ++j;
            if (j >= fall.size() || fall[j] >= rise[i + 1])
                continue;
            sum += (fall[j] - rise[i]) / (rise[i + 1] - rise[i]);
            ++n;
        }
        if (n < 2)
            throw MeasureError("fewer than two whole cycles on " + phases[k].name);
        figures.duty[k] = sum / static_cast<double>(n);
        figures.duty_min = std::min(figures.duty_min, figures.duty[k]);
        figures.duty_max = std::max(figures.duty_max, figures.duty[k]);
    }
    return figures;
}

PhaseFigures measure_phases(const Table& table, double vdd, const RunSpan& span)
{
    if (!(vdd > 0))
        throw MeasureError("the supply voltage must be given");
    return measure_phases(phase_edges(table, vdd / 2, span));
}

std::string format_figures(const PhaseFigures& figures)
{
    std::string text;
    auto line = [&](const std::string& name, double value) { text += name + " = " + format("%.4f", value) + "\n"; };
    line("period_ps", figures.period * 1e12);
    line("drift_pct", figures.drift_pct);
    line("quadrature_error_ps", figures.quadrature * 1e12);
    line("duty_min_pct", 100 * figures.duty_min);
    line("duty_max_pct", 100 * figures.duty_max);
    for (int k = 0; k < 4; ++k) {
        std::string index = std::to_string(k);
        line("spacing_rise" + index + "_ps", figures.spacing_rise[k] * 1e12);
        line("spacing_fall" + index + "_ps", figures.spacing_fall[k] * 1e12);
        line("duty" + index + "_pct", 100 * figures.duty[k]);
    }
    return text;
}

const std::string& FigureFile::text(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return texts[i];
    throw MeasureError(path + " has no " + name);
}

double FigureFile::value(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return values[i];
    throw MeasureError(path + " has no " + name);
}

// Every line that format_figures writes must be there, in its order
FigureFile read_figures(const std::string& path)
{
    std::vector<std::string> expected;
    for (const auto& row : parse_rows(format_figures(PhaseFigures{}), 3, "figure names"))
        expected.push_back(row.words[0]);

    FigureFile file;
    file.path = path;
    auto rows = parse_rows(read_text(path), 3, path);
    check_count(rows.size(), expected.size(), path + ": figure lines");
    for (size_t i = 0; i < rows.size(); ++i) {
        const auto& words = rows[i].words;
        std::string where = path + " line " + std::to_string(rows[i].line);
        if (words[0] != expected[i] || words[1] != "=")
            throw MeasureError(where + " reads '" + words[0] + " " + words[1] + "' where '" + expected[i] +
                               " =' belongs");
        file.names.push_back(words[0]);
        file.texts.push_back(words[2]);
        file.values.push_back(parse_number(words[2], where));
    }
    return file;
}

double parse_spice_number(const std::string& word, const std::string& where)
{
    static const std::map<char, double> scales = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}, {'m', 1e-3}};
    if (!word.empty()) {
        auto scale = scales.find(static_cast<char>(std::tolower(static_cast<unsigned char>(word.back()))));
        if (scale != scales.end())
            return parse_number(word.substr(0, word.size() - 1), where) * scale->second;
    }
    return parse_number(word, where);
}

RunSpan run_window(double settle, double period, int cycles)
{
    if (!(period > 0) || settle < 0 || cycles < 2)
        throw MeasureError("a window needs a positive period, a settling time and at least 2 cycles");
    RunSpan span;
    span.from = rounded("%.4e", settle + period);
    span.to = rounded("%.4e", span.from + (cycles + 0.3) * period);
    return span;
}

// The period rises with the band code and is close to linear in it. Each step interpolates inside
// the bracket, and a bisection follows any step that leaves over half of it.
BandStep next_band(double target_ghz, int top, const std::map<int, double>& nominal_ps)
{
    if (!(target_ghz > 0) || top < 1)
        throw MeasureError("the band search needs a target frequency and at least two bands");
    for (const auto& [band, period] : nominal_ps)
        if (band < 0 || band > top || !(period > 0))
            throw MeasureError("nominal period " + format("%g", period) + " ps of band " + std::to_string(band) +
                               " is out of range");

    // target period rounded to 6 digits, as the recorded runs took it
    double target = rounded("%.6g", 1000 / target_ghz);
    auto known = [&](int band) { return nominal_ps.count(band) > 0; };
    auto chosen = [&](int band) { return BandStep{false, band, rounded("%.6g", nominal_ps.at(band) * 1.05e-12)}; };

    if (!known(0))
        return {true, 0, 300e-12};
    double low_period = nominal_ps.at(0);
    if (!known(top)) {
        double guess = std::min(4 * low_period, 1000.0);
        return {true, top, rounded("%.4e", guess * 1e-12)};
    }
    double high_period = nominal_ps.at(top);
    if (target <= low_period)
        return chosen(0);
    if (target >= high_period)
        return chosen(top);

    int low = 0;
    int high = top;
    bool bisect = false;
    while (high - low > 1) {
        int code;
        if (bisect) {
            code = (low + high) / 2;
        } else {
            double at = low + (target - low_period) / (high_period - low_period) * (high - low) + 0.5;
            code = std::clamp(static_cast<int>(at), low + 1, high - 1);
        }
        if (!known(code)) {
            double guess = 1.2 * (low_period + (high_period - low_period) * (code - low) / (high - low));
            guess = std::min(guess, high_period);
            return {true, code, rounded("%.4e", guess * 1e-12)};
        }
        int width = high - low;
        double period = nominal_ps.at(code);
        if (period <= target) {
            low = code;
            low_period = period;
        } else {
            high = code;
            high_period = period;
        }
        bisect = 2 * (high - low) > width;
    }
    return chosen(1 / low_period - 1 / target <= 1 / target - 1 / high_period ? low : high);
}

int band_bits(const std::string& netlist_text, const std::string& where)
{
    std::istringstream lines(netlist_text);
    std::string line;
    std::vector<int> ports;
    bool inside = false;
    while (std::getline(lines, line)) {
        auto words = words_of(line);
        if (!inside) {
            inside = words.size() >= 2 && words[0] == ".subckt" && words[1] == "dco";
            if (!inside)
                continue;
        } else if (words.empty() || words[0][0] != '+') {
            break;
        }
        for (auto word : words) {
            if (word[0] == '+')
                word.erase(0, 1);
            if (word.size() > 4 && word.compare(0, 4, "BAND") == 0 &&
                word.find_first_not_of("0123456789", 4) == std::string::npos)
                ports.push_back(std::stoi(word.substr(4)));
        }
    }
    if (!inside)
        throw MeasureError(where + " has no .subckt dco");
    if (ports.empty())
        throw MeasureError(where + ": no BAND ports on the dco");
    // the core instance in the deck wires BAND0 to BAND5
    for (size_t i = 0; i < ports.size(); ++i)
        if (ports[i] != static_cast<int>(i))
            throw MeasureError(where + ": the dco's band ports do not run BAND0, BAND1 and on in order");
    if (ports.size() > 6)
        throw MeasureError(where + ": the dco has " + std::to_string(ports.size()) + " band ports, over the 6 the deck wires");
    return static_cast<int>(ports.size());
}

SeedSummary summarize(const std::vector<FigureFile>& runs)
{
    if (runs.empty())
        throw MeasureError("no runs to summarize");
    SeedSummary summary;
    summary.quadrature = runs.front().value("quadrature_error_ps");
    summary.duty_min = runs.front().value("duty_min_pct");
    summary.duty_max = runs.front().value("duty_max_pct");
    double sum = 0;
    double square = 0;
    size_t n = 0;
    for (const auto& run : runs) {
        summary.quadrature = std::max(summary.quadrature, run.value("quadrature_error_ps"));
        summary.duty_min = std::min(summary.duty_min, run.value("duty_min_pct"));
        summary.duty_max = std::max(summary.duty_max, run.value("duty_max_pct"));
        summary.drift_pct = std::max(summary.drift_pct, std::fabs(run.value("drift_pct")));
        for (size_t i = 0; i < run.names.size(); ++i)
            if (run.names[i].compare(0, 8, "spacing_") == 0) {
                sum += run.values[i];
                square += run.values[i] * run.values[i];
                ++n;
            }
    }
    double mean = sum / static_cast<double>(n);
    summary.spacing_sigma = std::sqrt(std::max(0.0, square / static_cast<double>(n) - mean * mean));
    return summary;
}

std::vector<int> kept_seeds(const std::string& text, const std::string& where)
{
    std::vector<int> seeds;
    for (const auto& row : content_rows(text)) {
        std::string line = where + " line " + std::to_string(row.line);
        const std::string& word = row.words[0];
        int seed = parse_integer(word, line);
        if (seed < 1)
            throw MeasureError(line + ": '" + word + "' is not a seed (a whole number from 1)");
        if (row.words.size() < 2)
            throw MeasureError(line + ": seed " + word + " has no reason beside it");
        if (std::find(seeds.begin(), seeds.end(), seed) != seeds.end())
            throw MeasureError(line + ": seed " + word + " is kept twice");
        seeds.push_back(seed);
    }
    return seeds;
}

std::vector<int> run_seeds(int count, const std::vector<int>& kept)
{
    if (count < 1)
        throw MeasureError("the bench needs at least one seed");
    std::vector<int> seeds;
    for (int seed = 1; seed <= count; ++seed)
        seeds.push_back(seed);
    for (int seed : kept)
        if (seed > count)
            seeds.push_back(seed);
    return seeds;
}

std::string bench_summary(const std::string& folder, int count, const std::vector<int>& kept,
                          const std::array<int, 2>& bands)
{
    auto seeds = run_seeds(count, kept);
    auto figures_of = [&](const std::string& run) { return read_figures(folder + "/" + run + "/figures.txt"); };

    // every seed at both frequencies
    std::array<std::vector<FigureFile>, 2> runs;
    std::vector<FigureFile> all;
    std::vector<int> seed_of;
    for (int index = 0; index < 2; ++index)
        for (int seed : seeds) {
            runs[index].push_back(figures_of("mismatch_" + std::to_string(index) + "_" + std::to_string(seed)));
            all.push_back(runs[index].back());
            seed_of.push_back(seed);
        }

    // a seed repeats and two seeds differ
    const std::string& same = runs[1][0].text("spacing_fall0_ps");
    const std::string& again = figures_of("mismatch_1_1_repeat").text("spacing_fall0_ps");
    if (same != again)
        throw MeasureError("seed 1 gave spacing_fall0_ps " + same + " and then " + again);
    if (seeds.size() >= 2 && runs[1][1].text("spacing_fall0_ps") == same)
        throw MeasureError("seeds 1 and " + std::to_string(seeds[1]) + " draw the same mismatch");

    // An unsettled ring would bias every spacing, so a period that still moves fails the run.
    auto overall = summarize(all);
    double drift = rounded("%.4f", overall.drift_pct);
    if (drift > 0.5)
        throw MeasureError("the period still moves by " + format("%.4f", drift) + " % in the window");

    // the seed of each worst figure, the first where seeds tie
    auto worst_seed = [&](const std::string& name, double worst) {
        for (size_t i = 0; i < all.size(); ++i)
            if (all[i].value(name) == worst)
                return seed_of[i];
        throw MeasureError("no seed gave the worst " + name);
    };

    std::string text;
    auto line = [&](const std::string& name, const std::string& value) { text += name + " = " + value + "\n"; };
    const char* labels[] = {"low", "high"};
    for (int index = 0; index < 2; ++index) {
        auto nominal = figures_of("nominal_" + std::to_string(bands[index]));
        auto summary = summarize(runs[index]);
        std::string label = labels[index];
        line(label + "_band", std::to_string(bands[index]));
        line(label + "_f_ghz", format("%.4f", 1000 / nominal.value("period_ps")));
        line(label + "_quadrature_error_ps", format("%.4f", summary.quadrature));
        line(label + "_spacing_sigma_ps", format("%.4f", summary.spacing_sigma));
        line(label + "_duty_min_pct", format("%.4f", summary.duty_min));
        line(label + "_duty_max_pct", format("%.4f", summary.duty_max));
        line(label + "_nominal_quadrature_error_ps", nominal.text("quadrature_error_ps"));
    }
    line("quadrature_error_ps", format("%.4f", overall.quadrature));
    line("duty_min_pct", format("%.4f", overall.duty_min));
    line("duty_max_pct", format("%.4f", overall.duty_max));
    line("quadrature_seed", std::to_string(worst_seed("quadrature_error_ps", overall.quadrature)));
    line("duty_min_seed", std::to_string(worst_seed("duty_min_pct", overall.duty_min)));
    line("duty_max_seed", std::to_string(worst_seed("duty_max_pct", overall.duty_max)));

    // the seeds that ran: how many, the last of the numbered run from 1, and each kept seed beyond it
    line("seeds", std::to_string(seeds.size()));
    line("numbered_seeds", std::to_string(count));
    for (size_t i = count; i < seeds.size(); ++i)
        line("kept_seed", std::to_string(seeds[i]));
    return text;
}

// The shell's times prints its own user and system time, then its children's, as 1m2.345s
double cpu_minutes(const std::string& times_text, const std::string& where)
{
    auto rows = parse_rows(times_text, 2, where);
    check_count(rows.size(), 2, where + ": lines of times");
    std::vector<double> parts;
    for (const auto& word : rows[1].words) {
        size_t m = word.find('m');
        if (m == std::string::npos || m == 0 || word.size() < m + 3 || word.back() != 's' ||
            word.find_first_not_of("0123456789") != m)
            throw MeasureError(where + ": '" + word + "' is not a time written as 1m2.345s");
        double whole = parse_number(word.substr(0, m), where);
        double seconds = parse_number(word.substr(m + 1, word.size() - m - 2), where);
        parts.push_back(whole);
        parts.push_back(seconds);
    }
    return (parts[0] * 60 + parts[1] + parts[2] * 60 + parts[3]) / 60;
}

}  // namespace meas
