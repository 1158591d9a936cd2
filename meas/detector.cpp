#include "detector.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

namespace meas {

namespace {

std::string fixed4(double value) { return format("%.4f", value); }

// A time as the schedule and the decks write it, so that every later sum starts from the same value
double rounded4(double value) { return std::strtod(fixed4(value).c_str(), nullptr); }

// A number as awk prints it: whole values without a point, others to six digits
std::string plain(double value)
{
    if (value == std::floor(value) && std::fabs(value) < 1e15)
        return format("%.0f", value);
    return format("%.6g", value);
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// The parts between separators, empty parts kept
std::vector<std::string> fields_of(const std::string& line, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(line);
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!line.empty() && line.back() == separator)
        parts.push_back("");
    return parts;
}

int parse_whole(const std::string& word, const std::string& where)
{
    double value = parse_number(word, where);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw MeasureError(where + ": '" + word + "' is not a whole number");
    return static_cast<int>(value);
}

int parse_bit(const std::string& word, const std::string& where)
{
    if (word != "0" && word != "1")
        throw MeasureError(where + ": '" + word + "' is neither 0 nor 1");
    return word == "1" ? 1 : 0;
}

std::string at_ps(double time) { return format("%.2f ps", time); }

struct Crossings {
    std::vector<double> time;  // ps
    std::vector<double> ref;
    std::vector<double> fb;
    std::vector<double> late;
    std::vector<double> ref_rises;
    std::vector<double> fb_rises;
    std::vector<double> late_crossings;
};

// Times in ps, crossings interpolated on the half supply, as the bench has always read them
Crossings crossings_of(const Table& table, double vhalf, const std::string& where)
{
    if (table.names.size() != 4)
        throw MeasureError(where + ": " + std::to_string(table.names.size()) +
                           " columns where time, REF, FB and LATE are called for");
    Crossings run;
    for (double t : table.columns[0])
        run.time.push_back(t * 1e12);
    run.ref = table.columns[1];
    run.fb = table.columns[2];
    run.late = table.columns[3];

    auto at = [&](size_t i, const std::vector<double>& value) {
        return run.time[i - 1] + (vhalf - value[i - 1]) / (value[i] - value[i - 1]) * (run.time[i] - run.time[i - 1]);
    };
    for (size_t i = 1; i < run.time.size(); ++i) {
        if (run.time[i] <= run.time[i - 1])
            throw MeasureError(where + ": time does not increase at " + at_ps(run.time[i]));
        if (run.ref[i - 1] < vhalf && run.ref[i] >= vhalf)
            run.ref_rises.push_back(at(i, run.ref));
        if (run.fb[i - 1] < vhalf && run.fb[i] >= vhalf)
            run.fb_rises.push_back(at(i, run.fb));
        double before = run.late[i - 1], after = run.late[i];
        if ((before - vhalf) * (after - vhalf) < 0 || (before < vhalf && after == vhalf))
            run.late_crossings.push_back(at(i, run.late));
    }
    return run;
}

std::vector<double> seconds(const std::vector<double>& picoseconds)
{
    std::vector<double> result;
    for (double t : picoseconds)
        result.push_back(t * 1e-12);
    return result;
}

// The edge that must lie within a quarter period of its place: that window holds it alone
void check_edge(const std::vector<double>& edges, size_t index, double time, double period, const std::string& signal)
{
    auto inside = window_edges(seconds(edges), (time - period / 4) * 1e-12, (time + period / 4) * 1e-12,
                               period * 1e-12, signal);
    check_count(inside.size(), 1, signal + " edges within a quarter period of " + at_ps(time));
    if (std::fabs(edges.at(index) - time) > period / 4)
        throw MeasureError(signal + ": edge " + std::to_string(index + 1) + " at " + at_ps(edges[index]) +
                           " where one at " + at_ps(time) + " is called for");
}

}  // namespace

std::vector<DetectorCase> detector_cases(const CaseSettings& settings)
{
    const double p = settings.period, d = settings.sample_delay;
    const int n = settings.comparisons;
    if (n < 1)
        throw MeasureError("at least one comparison a case is called for");
    std::vector<DetectorCase> cases;

    for (const auto& magnitude : settings.idle_magnitudes) {
        double m = parse_number(magnitude, "idle magnitude");
        for (int sign : {-1, 1}) {
            DetectorCase item;
            std::string error = plain(m * sign);
            double e = parse_number(error, "error");
            double first = 1000 + (e < 0 ? -e : 0);
            item.name = "idle_" + error;
            item.ref_first = rounded4(first);
            for (int k = 0; k < n; ++k)
                item.fb_edges.push_back(rounded4(first + k * p + e));
            double last = first + (n - 1) * p;
            item.stop = rounded4(std::max(last, last + e + d) + 100);
            int expected = sign > 0 ? 1 : 0;
            item.late_start = 1 - expected;
            item.errors.assign(n, error);
            item.expected.assign(n, expected);
            cases.push_back(item);
        }
    }

    std::vector<std::pair<double, std::string>> later;
    for (const auto& error : settings.wake_errors)
        later.push_back({parse_number(error, "wake error"), error});
    for (const auto& first : settings.wake_first) {
        double s = parse_number(first, "first wake error");
        for (const auto& release : {settings.release_high, settings.release_low}) {
            // every later error after a release in REF high, the wake error alone after one in REF low
            std::vector<std::pair<double, std::string>> errors = {{s, first}};
            if (release != settings.release_low) {
                errors.insert(errors.end(), later.begin(), later.end());
                std::stable_sort(errors.begin(), errors.end(),
                                 [](const auto& a, const auto& b) { return a.first < b.first; });
                errors.erase(std::unique(errors.begin(), errors.end(),
                                         [](const auto& a, const auto& b) { return a.first == b.first; }),
                             errors.end());
            }
            for (const auto& [e, error] : errors) {
                // The first comparison's sample must come before the next comparison starts.
                if (e - s < d - p + 100)
                    continue;
                DetectorCase item;
                double t1 = 1000 + (settings.standby_cycles + 1) * p;
                item.name = "wake_" + first + "_" + release + "_" + error;
                item.ref_first = 1000;
                item.release = fixed4(t1 - p + parse_number(release, "release"));
                item.late_start = 1 - (s > 0 ? 1 : 0);
                item.fb_edges.push_back(rounded4(t1 + s));
                for (int k = 1; k <= n; ++k)
                    item.fb_edges.push_back(rounded4(t1 + k * p + e));
                double last = t1 + n * p;
                item.stop = rounded4(std::max(last, last + e + d) + 100);
                item.skip = settings.standby_cycles + 1;
                item.errors.push_back(first);
                item.errors.insert(item.errors.end(), n, error);
                item.expected.push_back(s > 0 ? 1 : 0);
                item.expected.insert(item.expected.end(), n, e > 0 ? 1 : 0);
                cases.push_back(item);
            }
        }
    }
    return cases;
}

std::vector<DetectorCase> sequence_cases(const std::string& text, const CaseSettings& settings, double fb_width,
                                         const std::string& where)
{
    const double p = settings.period, d = settings.sample_delay;
    if (!text.empty() && text.back() != '\n')
        throw MeasureError(where + ": the last line has no line end, so the file was cut");
    std::vector<DetectorCase> cases;
    for (const auto& row : content_rows(text)) {
        const auto& words = row.words;
        std::string at = where + " line " + std::to_string(row.line);
        if (words.size() < 3)
            throw MeasureError(at + ": a name and at least two errors are called for");
        DetectorCase item;
        item.name = "seq_" + words[0];
        for (const auto& other : cases)
            if (other.name == item.name)
                throw MeasureError(at + ": sequence " + words[0] + " is listed twice");
        std::vector<double> errors;
        for (size_t k = 1; k < words.size(); ++k) {
            double e = parse_number(words[k], at + " error");
            std::string error = plain(e);
            if (!(std::fabs(e) < p))
                throw MeasureError(at + ": error " + error + " ps is not within a period");
            errors.push_back(e);
            item.errors.push_back(error);
            item.expected.push_back(e > 0 ? 1 : 0);
        }
        double first = 1000 + (errors[0] < 0 ? -errors[0] : 0);
        item.ref_first = rounded4(first);
        for (size_t k = 0; k < errors.size(); ++k) {
            item.fb_edges.push_back(rounded4(first + k * p + errors[k]));
            if (k > 0 && item.fb_edges[k] - item.fb_edges[k - 1] - fb_width < 100)
                throw MeasureError(at + ": FB is low for less than 100 ps before comparison " + std::to_string(k + 1));
        }
        double last = first + (errors.size() - 1) * p;
        item.stop = rounded4(std::max(last, item.fb_edges.back() + d) + 100);
        item.late_start = 1 - item.expected[0];
        cases.push_back(item);
    }
    if (cases.empty())
        throw MeasureError(where + " holds no sequence");
    return cases;
}

std::string case_line(const DetectorCase& item)
{
    std::vector<std::string> edges, expected;
    for (double edge : item.fb_edges)
        edges.push_back(fixed4(edge));
    for (int late : item.expected)
        expected.push_back(std::to_string(late));
    return item.name + "|" + fixed4(item.ref_first) + "|" + item.release + "|" + std::to_string(item.late_start) + "|" +
           fixed4(item.stop) + "|" + joined(edges) + "|" + std::to_string(item.skip) + "|" + joined(item.errors) +
           "|" + joined(expected);
}

std::vector<DetectorCase> parse_cases(const std::string& text, const std::string& where)
{
    if (!text.empty() && text.back() != '\n')
        throw MeasureError(where + ": the last line has no line end, so the file was cut");
    std::vector<DetectorCase> cases;
    std::istringstream lines(text);
    std::string line;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (words_of(line).empty())
            continue;
        std::string at = where + " line " + std::to_string(number);
        auto fields = fields_of(line, '|');
        if (fields.size() != 9)
            throw MeasureError(at + " has " + std::to_string(fields.size()) + " fields for 9: '" + line + "'");
        DetectorCase item;
        auto names = words_of(fields[0]);
        if (names.size() != 1)
            throw MeasureError(at + ": no single case name");
        item.name = names[0];
        for (const auto& other : cases)
            if (other.name == item.name)
                throw MeasureError(at + ": case " + item.name + " is listed twice");
        item.ref_first = parse_number(fields[1], at + " REF start");
        item.release = fields[2];
        if (!item.release.empty())
            parse_number(item.release, at + " release");
        item.late_start = parse_bit(fields[3], at + " LATE start");
        item.stop = parse_number(fields[4], at + " stop");
        for (const auto& word : words_of(fields[5]))
            item.fb_edges.push_back(parse_number(word, at + " FB edge"));
        item.skip = parse_whole(fields[6], at + " REF edges to skip");
        item.errors = words_of(fields[7]);
        for (const auto& error : item.errors)
            parse_number(error, at + " error");
        for (const auto& word : words_of(fields[8]))
            item.expected.push_back(parse_bit(word, at + " expected LATE"));
        if (item.fb_edges.empty() || item.skip < 0)
            throw MeasureError(at + ": no FB edge or a negative skip");
        check_count(item.errors.size(), item.fb_edges.size(), at + ": errors, one for each FB edge");
        check_count(item.expected.size(), item.fb_edges.size(), at + ": expected LATE, one for each FB edge");
        cases.push_back(item);
    }
    if (cases.empty())
        throw MeasureError(where + " holds no case");
    return cases;
}

const DetectorCase& find_case(const std::vector<DetectorCase>& cases, const std::string& name, const std::string& where)
{
    for (const auto& item : cases)
        if (item.name == name)
            return item;
    throw MeasureError(where + " holds no case " + name);
}

std::string case_deck(const DetectorCase& item, const DeckSettings& settings, const std::string& generator)
{
    std::string deck = "* written by " + generator + "\n";
    deck += ".param late_start=" + std::to_string(item.late_start) + " t_stop=" + fixed4(item.stop) +
            "p max_step=" + settings.max_step + " mis_run=" + settings.mismatch + "\n";
    deck += "Vref REF_SOURCE 0 pulse(0 {vdd} " + fixed4(item.ref_first - settings.ref_delay) + "p 20p 20p 1980p " +
            format("%.0f", std::trunc(settings.period)) + "p)\n";
    if (item.release.empty()) {
        deck += "Vrst PFD_RST_SOURCE 0 0\n";
    } else {
        double release = parse_number(item.release, item.name + " release");
        deck += "Vrst PFD_RST_SOURCE 0 pwl(0 0 " + fixed4(settings.entry) + "p 0 " + fixed4(settings.entry + 20) +
                "p {vdd} " + fixed4(release) + "p {vdd} " + fixed4(release + 20) + "p 0)\n";
    }
    deck += "Vfb FB_BAR_SOURCE 0 pwl(0 {vdd}";
    for (double edge : item.fb_edges) {
        double t = edge - settings.fb_delay;
        deck += " " + fixed4(t) + "p {vdd} " + fixed4(t + 20) + "p 0 " + fixed4(t + settings.fb_width) + "p 0 " +
                fixed4(t + settings.fb_width + 20) + "p {vdd}";
    }
    deck += ")\n";
    return deck;
}

std::string smaller_step(const std::string& step)
{
    if (step.size() < 2 || step.back() != 'p')
        throw MeasureError("step '" + step + "' is not written in ps (as 2p)");
    double value = parse_number(step.substr(0, step.size() - 1), "step");
    if (!(value > 0))
        throw MeasureError("step '" + step + "' is not positive");
    return format("%g", value / 2.5) + "p";
}

double half_supply(double vdd)
{
    if (!(vdd > 0))
        throw MeasureError("the supply must be positive");
    return std::strtod(format("%.6g", vdd / 2).c_str(), nullptr);
}

std::vector<Comparison> judge_run(const Table& table, double vhalf, const Placement& placement, double sample_delay,
                                  const std::string& where)
{
    const double p = placement.period;
    const size_t count = placement.fb_edges.size();
    if (count == 0 || !(p > 0))
        throw MeasureError(where + ": no comparison placed");
    auto run = crossings_of(table, vhalf, where);

    if (run.time.back() < placement.stop - 1)
        throw MeasureError(where + ": the run stopped at " + at_ps(run.time.back()) + ", short of its end at " +
                           at_ps(placement.stop));

    // REF, every edge up to the last comparison's
    size_t ref_count = placement.skip + count;
    double ref_last = placement.ref_first + (ref_count - 1) * p;
    auto refs = window_edges(seconds(run.ref_rises), 0, (ref_last + p / 2) * 1e-12, p * 1e-12, where + ": REF");
    check_count(refs.size(), ref_count, where + ": REF edges up to the last comparison");
    for (size_t j = 0; j < ref_count; ++j)
        check_edge(run.ref_rises, j, placement.ref_first + j * p, p, where + ": REF");

    // FB, each edge where the case placed it
    check_count(run.fb_rises.size(), count, where + ": FB edges");
    for (size_t k = 0; k < count; ++k)
        check_edge(run.fb_rises, k, placement.fb_edges[k], p, where + ": FB");

    std::vector<Comparison> result;
    size_t row = 0;
    for (size_t k = 0; k < count; ++k) {
        double r = run.ref_rises[placement.skip + k];
        double f = run.fb_rises[k];
        double first = std::min(r, f);
        double point = f + sample_delay;
        if (k + 1 < count && placement.expected.size() == count && placement.expected[k + 1] != placement.expected[k])
            point = std::min(point, std::min(run.ref_rises[placement.skip + k + 1], run.fb_rises[k + 1]) - 30);
        if (point > run.time.back())
            throw MeasureError(where + ": the run ends before the sample of comparison " + std::to_string(k + 1) +
                               " at " + at_ps(point));
        while (run.time[row + 1] < point)
            ++row;
        double value = run.late[row] + (run.late[row + 1] - run.late[row]) * (point - run.time[row]) /
                                           (run.time[row + 1] - run.time[row]);
        if (value > 0.4 * vhalf && value < 1.6 * vhalf)
            throw MeasureError(where + ": LATE is " + format("%.3f V", value) + " at the sample of comparison " +
                               std::to_string(k + 1) + " at " + at_ps(point) + ", between the levels");
        Comparison comparison;
        comparison.pin_error = f - r;
        comparison.late = value > vhalf ? 1 : 0;
        for (double t : run.late_crossings) {
            if (t > first && t <= point) {
                ++comparison.crossings;
                comparison.decision = t - first;
            }
        }
        result.push_back(comparison);
    }
    return result;
}

PinDelays pin_delays(const Table& table, double vhalf, double ref_source, double fb_source, double period,
                     const std::string& where)
{
    auto run = crossings_of(table, vhalf, where);
    check_count(run.ref_rises.size(), 1, where + ": REF edges of the calibration run");
    check_count(run.fb_rises.size(), 1, where + ": FB edges of the calibration run");
    PinDelays delays;
    check_edge(run.ref_rises, 0, ref_source, period, where + ": REF");
    check_edge(run.fb_rises, 0, fb_source, period, where + ": FB");
    delays.ref = run.ref_rises[0] - ref_source;
    delays.fb = run.fb_rises[0] - fb_source;
    return delays;
}

std::string comparison_line(const DetectorCase& item, size_t index, const Comparison& comparison)
{
    char text[256];
    std::snprintf(text, sizeof text, "%s %s %d %.4f %d %d %.2f", item.name.c_str(), item.errors.at(index).c_str(),
                  item.expected.at(index), comparison.pin_error, comparison.late, comparison.crossings,
                  comparison.decision);
    return text;
}

std::vector<ComparisonRow> parse_comparisons(const std::string& text, const std::vector<DetectorCase>& cases,
                                             const std::string& where)
{
    auto rows = parse_rows(text, 7, where);
    size_t total = 0;
    for (const auto& item : cases)
        total += item.errors.size();
    check_count(rows.size(), total, where + ": comparisons of the schedule");

    std::vector<ComparisonRow> result;
    std::istringstream lines(text);
    std::vector<std::string> raw;
    std::string line;
    while (std::getline(lines, line))
        raw.push_back(line);
    size_t next = 0;
    for (const auto& item : cases) {
        for (size_t k = 0; k < item.errors.size(); ++k, ++next) {
            const auto& words = rows[next].words;
            std::string at = where + " line " + std::to_string(rows[next].line);
            ComparisonRow row;
            row.line = raw[rows[next].line - 1];
            row.name = words[0];
            row.error = parse_number(words[1], at + " error");
            row.expected = parse_bit(words[2], at + " expected LATE");
            row.pin_error = parse_number(words[3], at + " pin error");
            row.late = parse_bit(words[4], at + " LATE");
            row.crossings = parse_whole(words[5], at + " crossings");
            row.decision = parse_number(words[6], at + " decision time");
            if (row.name != item.name || row.error != parse_number(item.errors[k], "error") ||
                row.expected != item.expected[k])
                throw MeasureError(at + ": comparison " + std::to_string(k + 1) + " of " + item.name + " at " +
                                   item.errors[k] + " ps is called for, and '" + row.line + "' found");
            result.push_back(row);
        }
    }
    return result;
}

DetectorFigures detector_figures(const std::vector<ComparisonRow>& rows, double period, double pin_tolerance)
{
    if (rows.empty())
        throw MeasureError("no comparisons");
    DetectorFigures figures;
    std::map<double, bool> wrong_at;
    for (const auto& row : rows) {
        double magnitude = std::fabs(row.error);
        double miss = std::fabs(row.pin_error - row.error);
        if (miss > pin_tolerance)
            throw MeasureError(row.name + ": pin error " + format("%g", row.pin_error) + " ps against " +
                               format("%g", row.error) + " ps");
        figures.pin_error_worst = std::max(figures.pin_error_worst, miss);
        bool wrong = row.late != row.expected;
        wrong_at[magnitude] = wrong_at[magnitude] || wrong;
        if (wrong && magnitude >= 10 && magnitude <= 3950) {
            ++figures.wrong_signs;
            if (row.name.rfind("wake", 0) == 0)
                ++figures.wake_wrong;
            if (row.name.rfind("seq_", 0) == 0)
                ++figures.sequence_wrong;
        }
        if (!wrong && row.decision > figures.decision)
            figures.decision = row.decision;
        if (row.crossings > 1)
            ++figures.glitches;
        ++figures.comparisons;
    }

    figures.dead_zone = period;
    for (auto it = wrong_at.rbegin(); it != wrong_at.rend(); ++it) {
        if (it->first > 3950)
            continue;
        if (it->second)
            break;
        figures.dead_zone = it->first;
    }
    double reach = 0;
    for (const auto& [magnitude, wrong] : wrong_at) {
        if (magnitude < 10)
            continue;
        if (wrong)
            break;
        reach = magnitude;
    }
    figures.blind_zone = period - reach;
    return figures;
}

double cpu_minutes(const std::vector<std::string>& logs)
{
    if (logs.empty())
        throw MeasureError("no run logs");
    double seconds = 0;
    for (const auto& path : logs)
        seconds += analysis_seconds(read_text(path), path);
    return seconds / 60;
}

OffsetPlacement offset_placement(double error, double sample_delay)
{
    OffsetPlacement placement;
    placement.ref_first = rounded4(100 + (error < 0 ? -error : 0));
    placement.fb_edge = rounded4(placement.ref_first + error);
    placement.stop = rounded4(std::max(placement.fb_edge + sample_delay, placement.ref_first) + 20);
    return placement;
}

std::vector<Decision> parse_decisions(const std::string& text, const std::string& where)
{
    std::vector<Decision> decisions;
    for (const auto& row : parse_rows(text, 3, where)) {
        std::string at = where + " line " + std::to_string(row.line);
        Decision decision;
        decision.error = row.words[0];
        parse_number(decision.error, at + " error");
        decision.pin_error = parse_number(row.words[1], at + " pin error");
        decision.late = parse_bit(row.words[2], at + " LATE");
        decisions.push_back(decision);
    }
    return decisions;
}

FlipStep flip_next(const std::vector<Decision>& decisions, const std::string& centre, const std::string& span_text,
                   double widest, double resolution, const std::string& where)
{
    double c = parse_number(centre, "centre");
    std::string span = span_text;
    parse_number(span, "span");
    size_t next = 0;
    FlipStep step;

    // the decision at an error, or none when that one is the next to run
    auto decided = [&](const std::string& error) -> const Decision* {
        if (next == decisions.size()) {
            step.error = error;
            return nullptr;
        }
        const Decision& decision = decisions[next];
        if (decision.error != error)
            throw MeasureError(where + ": decision " + std::to_string(next + 1) + " is at " + decision.error +
                               " ps where the search runs " + error + " ps");
        ++next;
        return &decision;
    };

    std::string low, high;
    double low_pin = 0, high_pin = 0;
    while (true) {
        double s = parse_number(span, "span");
        low = fixed4(c - s);
        high = fixed4(c + s);
        auto at_low = decided(low);
        if (!at_low)
            return step;
        low_pin = at_low->pin_error;
        if (at_low->late == 0) {
            auto at_high = decided(high);
            if (!at_high)
                return step;
            high_pin = at_high->pin_error;
            if (at_high->late == 1)
                break;
        }
        span = plain(s * 2);
        if (parse_number(span, "span") > widest)
            throw MeasureError(where + ": no flip within " + plain(widest) + " ps of " + centre + " ps");
    }
    while (parse_number(high, "high") - parse_number(low, "low") > resolution) {
        std::string middle = fixed4((parse_number(low, "low") + parse_number(high, "high")) / 2);
        auto at_middle = decided(middle);
        if (!at_middle)
            return step;
        if (at_middle->late == 1) {
            high = middle;
            high_pin = at_middle->pin_error;
        } else {
            low = middle;
            low_pin = at_middle->pin_error;
        }
    }
    if (next != decisions.size())
        throw MeasureError(where + ": " + std::to_string(decisions.size() - next) +
                           " decisions beyond the end of the search");
    step.done = true;
    step.flip = (low_pin + high_pin) / 2;
    return step;
}

OffsetFigures offset_figures(const std::string& text, int seeds, const std::string& where)
{
    auto rows = parse_rows(text, 3, where);
    check_count(rows.size(), seeds, where + ": flip lines, one a seed");
    OffsetFigures figures;
    for (size_t i = 0; i < rows.size(); ++i) {
        std::string at = where + " line " + std::to_string(rows[i].line);
        if (parse_whole(rows[i].words[0], at + " seed") != static_cast<int>(i) + 1)
            throw MeasureError(at + ": seed " + std::to_string(i + 1) + " is called for, and " + rows[i].words[0] +
                               " found");
        double early = parse_number(rows[i].words[1], at + " flip point with LATE low");
        double late = parse_number(rows[i].words[2], at + " flip point with LATE high");
        figures.offset = std::max({figures.offset, std::fabs(early), std::fabs(late)});
        figures.hysteresis = std::max(figures.hysteresis, std::fabs(late - early));
    }
    return figures;
}

std::string draw_current(const std::string& text, const std::string& where)
{
    std::istringstream lines(text);
    std::string line, current;
    int found = 0;
    bool ended = false;
    while (std::getline(lines, line)) {
        auto words = words_of(line);
        if (line == "end of run")
            ended = true;
        if (words.empty() || words[0] != "draw_current")
            continue;
        if (words.size() != 3 || words[1] != "=")
            throw MeasureError(where + ": '" + line + "' is not a current");
        parse_number(words[2], where + " draw current");
        current = words[2];
        ++found;
    }
    check_count(found, 1, where + ": draw_current lines");
    if (!ended)
        throw MeasureError(where + ": the run did not reach its end");
    return current;
}

}  // namespace meas
