#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>

namespace meas {

namespace {

bool blank_or_comment(const std::vector<std::string>& words)
{
    return words.empty() || words.front()[0] == '#';
}

int integer(const std::string& word, const std::string& where)
{
    return parse_integer(word, where);
}

// A time as the plans write it (-d.dddddde-dd) or a bare 0, so that a field cut short fails
double time_field(const std::string& word, const std::string& where)
{
    static const std::regex form("-?[0-9]\\.[0-9]{6}e[-+][0-9]{2,3}");
    if (word != "0" && !std::regex_match(word, form))
        throw MeasureError(where + ": '" + word + "' is not a time written as d.dddddde-dd");
    return parse_number(word, where);
}

// A number of the record, which must have the form it was written in
double record_field(const std::string& word, const std::regex& form, const char* written, const std::string& where)
{
    if (!std::regex_match(word, form))
        throw MeasureError(where + ": '" + word + "' is not a number written as " + written);
    return parse_number(word, where);
}

std::string row_name(size_t row)
{
    return "row " + std::to_string(row);
}

// Calls take(words, where) for every row that is neither blank nor a comment
void each_row(const std::string& text, const std::string& what,
              const std::function<void(const std::vector<std::string>&, const std::string&)>& take)
{
    std::istringstream lines(text);
    std::string line;
    size_t row = 0;
    while (std::getline(lines, line)) {
        ++row;
        auto words = words_of(line);
        if (!blank_or_comment(words))
            take(words, what + " " + row_name(row));
    }
}

// Value of the Lagrange polynomial through the points at x
double lagrange(const double* xs, const double* ys, int count, double x)
{
    double sum = 0.0;
    for (int i = 0; i < count; ++i) {
        double term = ys[i];
        for (int j = 0; j < count; ++j)
            if (j != i)
                term *= (x - xs[j]) / (xs[i] - xs[j]);
        sum += term;
    }
    return sum;
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, bool rising)
{
    std::vector<double> found;
    const size_t n = std::min(time.size(), value.size());
    for (size_t i = 0; i + 1 < n; ++i) {
        double before = value[i] - threshold;
        double after = value[i + 1] - threshold;
        bool crossed = rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!crossed)
            continue;

        // Times are taken from t[i] so that the fit keeps its precision late in a run
        size_t first = i > 0 ? i - 1 : i;
        size_t last = std::min(i + 2, n - 1);
        double xs[4], ys[4];
        int count = 0;
        for (size_t k = first; k <= last; ++k) {
            xs[count] = time[k] - time[i];
            ys[count] = value[k] - threshold;
            ++count;
        }

        double low = 0.0, high = time[i + 1] - time[i];
        double at_low = before;
        for (int iteration = 0; iteration < 60; ++iteration) {
            double middle = 0.5 * (low + high);
            double at_middle = lagrange(xs, ys, count, middle);
            if ((at_middle < 0) == (at_low < 0)) {
                low = middle;
                at_low = at_middle;
            } else {
                high = middle;
            }
        }
        found.push_back(time[i] + 0.5 * (low + high));
    }
    return found;
}

namespace {

// The DCO bench's own plans are timed: every time keeps the writer's form and each code holds from
// the end of the one above, so a lost row leaves a gap. The model bench's schedules are read plainly.
std::vector<Step> schedule_steps(const std::string& text, bool timed)
{
    if (timed && !text.empty() && text.back() != '\n')
        throw MeasureError("the schedule's last line has no line end, so it was cut");
    auto time = [&](const std::string& word, const std::string& where) {
        return timed ? time_field(word, where) : parse_number(word, where);
    };
    std::vector<Step> steps;
    each_row(text, "schedule", [&](const std::vector<std::string>& words, const std::string& where) {
        if (words.size() != 8)
            throw MeasureError(where + " has " + std::to_string(words.size()) + " fields, not 8");
        Step step;
        step.name = words[0];
        step.band = integer(words[1], where);
        step.fine = integer(words[2], where);
        step.prop = integer(words[3], where);
        step.start = time(words[4], where);
        step.settle = time(words[5], where);
        step.periods = integer(words[6], where);
        step.end = time(words[7], where);
        if (step.band < 0 || step.band >= bands || step.fine < 0 || step.fine > 64 || step.prop < 0 || step.prop > 31)
            throw MeasureError(where + ": code out of range");
        if (!(step.end > step.start) || step.settle < 0 || step.periods < 0)
            throw MeasureError(where + ": empty step");

        if (timed && steps.empty() && step.start != 0)
            throw MeasureError(where + " starts at " + words[4] + " s, not 0: the rows above it are missing");
        if (!steps.empty() && step.start < steps.back().end * (timed ? 1 : 1 - 1e-12))
            throw MeasureError(where + " starts before the step above ends");
        if (timed && !steps.empty() && step.start != steps.back().end)
            throw MeasureError(where + " starts at " + words[4] + " s, after the step above ends: a row is missing");
        steps.push_back(step);
    });
    if (steps.empty())
        throw MeasureError("the schedule has no steps");
    return steps;
}

}  // namespace

std::vector<Step> parse_schedule(const std::string& text)
{
    return schedule_steps(text, false);
}

std::vector<Step> parse_timed_schedule(const std::string& text)
{
    return schedule_steps(text, true);
}

std::vector<Step> read_schedule(const std::string& path)
{
    return parse_schedule(read_text(path));
}

std::vector<Step> read_timed_schedule(const std::string& path)
{
    std::string text = read_text(path);
    try {
        return parse_timed_schedule(text);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

double mean_current(const std::vector<double>& time, const std::vector<double>& current, double from, double to)
{
    // ngspice gives a source's current into its positive terminal, so a supply draws negative current
    return -window_mean(time, current, from, to);
}

double standby_current(const std::vector<double>& time, const std::vector<double>& current, double from, double to)
{
    // trap leaves the supply current of the stopped ring alternating by some 5 uA from step to
    // step, which whole steps average out and an interpolated part of a step does not
    size_t first = std::lower_bound(time.begin(), time.end(), from) - time.begin();
    size_t last = std::upper_bound(time.begin(), time.end(), to) - time.begin();
    if (last < first + 3)
        throw MeasureError("the standby window holds fewer than 3 samples");
    double charge = 0.0;
    for (size_t i = first; i + 1 < last; ++i)
        charge += 0.5 * (current[i] + current[i + 1]) * (time[i + 1] - time[i]);
    return -charge / (time[last - 1] - time[first]);
}

double trap_lengthening(int band)
{
    return 6.4 - 0.8 * band / (bands - 1);
}

double at_reference_step(double frequency, double step, int band)
{
    double k = trap_lengthening(band);
    double ratio = step * frequency;
    return frequency * (1 + k * ratio * ratio) / (1 + k / (125.0 * 125.0));
}

namespace {

std::string ns(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", t * 1e9);
    return text;
}

std::string edge_name(const RunSettings& settings, int kind)
{
    return settings.nodes[kind / 2] + (kind % 2 ? " falls" : " rises");
}

// The ring's edges come in one order: every node rises in turn, then every node falls in turn.
// An edge missing anywhere but at the very ends of [from, to] breaks that order.
void check_ring_order(const std::vector<std::pair<double, int>>& all, const RunSettings& settings, double from,
                      double to, const std::string& where)
{
    const int nodes = static_cast<int>(settings.nodes.size());
    auto next = [&](int kind) {
        int node = kind / 2, falling = kind % 2;
        return node + 1 < nodes ? 2 * (node + 1) + falling : 1 - falling;
    };
    auto it = std::lower_bound(all.begin(), all.end(), std::make_pair(from, -1));
    for (; it != all.end() && it + 1 != all.end() && (it + 1)->first <= to; ++it) {
        int want = next(it->second);
        if ((it + 1)->second != want)
            throw MeasureError(where + ": " + edge_name(settings, it->second) + " at " + ns(it->first) + " and then " +
                               edge_name(settings, (it + 1)->second) + " at " + ns((it + 1)->first) + ", where " +
                               edge_name(settings, want) + " was due: an edge is missing");
    }
}

}  // namespace

std::vector<Reading> read_run(const Table& wave, const std::vector<Step>& steps, const RunSettings& settings)
{
    if (!(settings.vdd > 0))
        throw MeasureError("the supply voltage must be given");
    if (!(settings.step > 0))
        throw MeasureError("the run's maximum step must be given");
    if (settings.nodes.empty())
        throw MeasureError("no ring node columns given");
    if (steps.empty())
        throw MeasureError("the schedule has no steps");
    const auto& time = wave.columns[0];
    if (time.back() < steps.back().end * (1 - 1e-9))
        throw MeasureError("the run stopped at " + std::to_string(time.back() * 1e9) + " ns, short of " +
                           std::to_string(steps.back().end * 1e9) + " ns");
    if (time.back() > steps.back().end * (1 + 1e-9))
        throw MeasureError("the run goes on to " + std::to_string(time.back() * 1e9) + " ns, past the schedule's end at " +
                           std::to_string(steps.back().end * 1e9) + " ns: its last rows are missing");

    // ngspice never steps further than the maximum step, so a longer gap is a lost row
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] - time[i - 1] > settings.step * (1 + 1e-6))
            throw MeasureError("the run steps " + std::to_string((time[i] - time[i - 1]) * 1e12) + " ps from " +
                               ns(time[i - 1]) + ", beyond its maximum step of " + std::to_string(settings.step * 1e12) +
                               " ps: a row is missing");

    // every crossing of every node, either way; kind 2k is node k rising, 2k + 1 falling
    const int kinds = 2 * static_cast<int>(settings.nodes.size());
    std::vector<std::vector<double>> by_kind;
    std::vector<std::pair<double, int>> all;
    for (const auto& name : settings.nodes) {
        const auto& value = wave.column(name);
        for (bool rising : {true, false}) {
            by_kind.push_back(crossings(time, value, settings.vdd / 2, rising));
            for (double t : by_kind.back())
                all.push_back({t, static_cast<int>(by_kind.size()) - 1});
        }
    }
    std::sort(all.begin(), all.end());
    const auto& supply = wave.column(settings.supply);

    std::vector<Reading> readings;
    for (size_t s = 0; s < steps.size(); ++s) {
        const Step& step = steps[s];
        if (step.periods == 0)
            continue;
        std::string where = "step " + std::to_string(s + 1) + " (" + step.name + ", band " + std::to_string(step.band) +
                            ", fine " + std::to_string(step.fine) + ", prop " + std::to_string(step.prop) + ")";
        double ready = step.start + step.settle;
        double last = step.end - settings.guard;
        auto first = std::lower_bound(all.begin(), all.end(), std::make_pair(ready, -1));
        if (first == all.end() || first->first >= last)
            throw MeasureError(where + ": no ring edge after its settling");

        const auto& same = by_kind[first->second];
        size_t index = std::lower_bound(same.begin(), same.end(), first->first) - same.begin();
        if (index + step.periods >= same.size() || same[index + step.periods] > last)
            throw MeasureError(where + ": fewer than " + std::to_string(step.periods) +
                               " whole periods before the next code");

        // Every edge kind must turn up once in each period, or an edge is missing
        Reading reading;
        reading.step = step;
        reading.from = same[index];
        reading.to = same[index + step.periods];
        std::vector<int> seen(kinds, 0);
        for (auto it = first; it != all.end() && it->first < reading.to; ++it)
            ++seen[it->second];
        for (int kind = 0; kind < kinds; ++kind)
            if (seen[kind] != step.periods)
                throw MeasureError(where + ": " + settings.nodes[kind / 2] + (kind % 2 ? " falls " : " rises ") +
                                   std::to_string(seen[kind]) + " times in " + std::to_string(step.periods) +
                                   " periods");

        // Every edge that the reading may use, from the settling to the next code, must be there.
        // The order is checked from half a period before the settling to half a period into the
        // next code, so that the first and last edges read have neighbours on both sides.
        const double period = (reading.to - reading.from) / step.periods;
        const bool final = s + 1 == steps.size();
        check_ring_order(all, settings, std::max(ready - 0.5 * period, step.start),
                         final ? time.back() : std::min(step.end + 0.5 * period, time.back()), where);
        for (int kind = 0; kind < kinds; ++kind) {
            window_edges(by_kind[kind], ready, last, period, where + ": " + edge_name(settings, kind));
            // The run ends with this code, whose period holds to the end, so no edge can be
            // missing before the run's last period either
            if (final) {
                double latest = by_kind[kind].back();
                if (time.back() - latest > 1.005 * period)
                    throw MeasureError(where + ": " + edge_name(settings, kind) + " last at " + ns(latest) +
                                       ", more than a period before the run's end at " + ns(time.back()) +
                                       ": an edge is missing");
            }
        }

        // every edge kind whose periods end before the next code, averaged
        double spans = 0.0;
        int read = 0;
        for (const auto& edges : by_kind) {
            size_t start = std::lower_bound(edges.begin(), edges.end(), ready) - edges.begin();
            if (start + step.periods >= edges.size() || edges[start + step.periods] > last)
                continue;
            spans += edges[start + step.periods] - edges[start];
            ++read;
        }
        reading.frequency = at_reference_step(step.periods / (spans / read), settings.step, step.band);
        reading.current = mean_current(time, supply, reading.from, reading.to);
        readings.push_back(reading);
    }
    return readings;
}

Wake read_wake(const Table& wave, const std::string& enable, const std::string& tap, const std::string& supply,
               double vdd, double standby_from, double standby_to, const std::string& ring)
{
    if (!(vdd > 0))
        throw MeasureError("the supply voltage must be given");
    const auto& time = wave.columns[0];
    auto enables = crossings(time, wave.column(enable), vdd / 2, true);
    if (enables.empty())
        throw MeasureError(enable + " never rises");
    if (standby_to > enables.front())
        throw MeasureError("the standby window reaches past the wake");

    Wake wake;
    wake.enable = enables.front();
    wake.standby_current = standby_current(time, wave.column(supply), standby_from, standby_to);

    const auto& value = wave.column(tap);
    auto half = crossings(time, value, vdd / 2, true);
    auto first = std::lower_bound(half.begin(), half.end(), wake.enable);
    if (first == half.end())
        throw MeasureError(tap + " never rises after the wake");
    wake.first_edge = *first;
    auto full = crossings(time, value, 0.9 * vdd, true);
    auto top = std::lower_bound(full.begin(), full.end(), wake.first_edge);
    if (top == full.end())
        throw MeasureError(tap + " never reaches 90 % of the supply after the wake");
    wake.full_swing = *top;

    // The tap follows its ring node through two inverters, so its first edge comes after the
    // node's first rise and well within half a period of it; a lost first edge of either shows
    if (!ring.empty()) {
        auto rises = crossings(time, wave.column(ring), vdd / 2, true);
        auto node = std::lower_bound(rises.begin(), rises.end(), wake.enable);
        if (node == rises.end() || node + 1 == rises.end())
            throw MeasureError(ring + " rises fewer than twice after the wake");
        double lag = wake.first_edge - *node;
        double period = *(node + 1) - *node;
        if (lag <= 0 || lag >= 0.5 * period)
            throw MeasureError(tap + " first rises " + std::to_string(lag * 1e12) + " ps after " + ring +
                               " first rises at " + std::to_string(*node * 1e9) + " ns, with a period of " +
                               std::to_string(period * 1e12) + " ps: a first edge is missing");
    }
    return wake;
}

const Reading& RunRecord::reading(const std::string& name) const
{
    const Reading* found = nullptr;
    for (const auto& reading : readings) {
        if (reading.step.name != name)
            continue;
        if (found)
            throw MeasureError("the run holds two readings named " + name);
        found = &reading;
    }
    if (!found)
        throw MeasureError("the run holds no reading named " + name);
    return *found;
}

std::string format_record(const RunRecord& record)
{
    std::string text = "# name band fine prop f_ghz current_a from_s to_s periods\n";
    char line[256];
    for (const auto& reading : record.readings) {
        std::snprintf(line, sizeof line, "reading %s %d %d %d %.9f %.9e %.12e %.12e %d\n", reading.step.name.c_str(),
                      reading.step.band, reading.step.fine, reading.step.prop, reading.frequency / 1e9, reading.current,
                      reading.from, reading.to, reading.step.periods);
        text += line;
    }
    if (record.has_wake) {
        std::snprintf(line, sizeof line,
                      "wake standby_current_a %.9e\nwake enable_s %.12e\nwake first_edge_s %.12e\nwake full_swing_s %.12e\n",
                      record.wake.standby_current, record.wake.enable, record.wake.first_edge, record.wake.full_swing);
        text += line;
    }
    return text;
}

RunRecord parse_record(const std::string& text)
{
    if (!text.empty() && text.back() != '\n')
        throw MeasureError("the record's last line has no line end, so it was cut");
    static const std::regex ghz("[0-9]+\\.[0-9]{9}");
    static const std::regex nine("-?[0-9]\\.[0-9]{9}e[-+][0-9]{2,3}");
    static const std::regex twelve("-?[0-9]\\.[0-9]{12}e[-+][0-9]{2,3}");
    RunRecord record;
    std::map<std::string, double> wake;
    each_row(text, "record", [&](const std::vector<std::string>& words, const std::string& where) {
        if (words[0] == "reading") {
            if (words.size() != 10)
                throw MeasureError(where + " has " + std::to_string(words.size()) + " fields, not 10");
            Reading reading;
            reading.step.name = words[1];
            reading.step.band = integer(words[2], where);
            reading.step.fine = integer(words[3], where);
            reading.step.prop = integer(words[4], where);
            reading.frequency = record_field(words[5], ghz, "GHz with nine decimals", where) * 1e9;
            reading.current = record_field(words[6], nine, "d.ddddddddde-dd", where);
            reading.from = record_field(words[7], twelve, "d.dddddddddddde-dd", where);
            reading.to = record_field(words[8], twelve, "d.dddddddddddde-dd", where);
            reading.step.periods = integer(words[9], where);
            if (!(reading.frequency > 0) || !(reading.to > reading.from) || reading.step.periods < 1)
                throw MeasureError(where + ": not a reading");
            // f differs from the span's own by the step correction only, well under 1 %
            double ratio = (reading.to - reading.from) * reading.frequency / reading.step.periods;
            if (std::fabs(ratio - 1) > 0.01)
                throw MeasureError(where + ": " + words[9] + " periods at " + words[5] + " GHz do not fill " +
                                   std::to_string((reading.to - reading.from) * 1e12) + " ps");
            record.readings.push_back(reading);
        } else if (words[0] == "wake") {
            if (words.size() != 3)
                throw MeasureError(where + " has " + std::to_string(words.size()) + " fields, not 3");
            double value = words[1] == "standby_current_a" ? record_field(words[2], nine, "d.ddddddddde-dd", where)
                                                           : record_field(words[2], twelve, "d.dddddddddddde-dd", where);
            if (!wake.emplace(words[1], value).second)
                throw MeasureError(where + ": " + words[1] + " given twice");
        } else {
            throw MeasureError(where + ": unknown line '" + words[0] + "'");
        }
    });
    if (record.readings.empty())
        throw MeasureError("the record holds no reading");
    if (!wake.empty()) {
        for (const char* key : {"standby_current_a", "enable_s", "first_edge_s", "full_swing_s"})
            if (!wake.count(key))
                throw MeasureError(std::string("the record's wake lacks ") + key);
        if (wake.size() != 4)
            throw MeasureError("the record's wake has unknown lines");
        record.has_wake = true;
        record.wake.standby_current = wake["standby_current_a"];
        record.wake.enable = wake["enable_s"];
        record.wake.first_edge = wake["first_edge_s"];
        record.wake.full_swing = wake["full_swing_s"];
        if (!(record.wake.enable > 0) || !(record.wake.first_edge > record.wake.enable) ||
            !(record.wake.full_swing > record.wake.first_edge))
            throw MeasureError("the record's wake times are out of order");
    }
    return record;
}

RunRecord read_record(const std::string& path)
{
    try {
        return parse_record(read_text(path));
    } catch (const MeasureError& error) {
        std::string what = error.what();
        throw MeasureError(what.rfind(path, 0) == 0 ? what : path + ": " + what);
    }
}

void check_record(const RunRecord& record, const std::vector<Step>& steps, const std::string& what)
{
    std::vector<const Step*> read;
    for (const auto& step : steps)
        if (step.periods > 0)
            read.push_back(&step);
    check_count(record.readings.size(), read.size(), what + ": readings of the schedule's read steps");
    for (size_t i = 0; i < read.size(); ++i) {
        const Step& want = *read[i];
        const Reading& got = record.readings[i];
        if (got.step.name != want.name || got.step.band != want.band || got.step.fine != want.fine ||
            got.step.prop != want.prop || got.step.periods != want.periods)
            throw MeasureError(what + ": reading " + std::to_string(i + 1) + " is " + got.step.name + " at band " +
                               std::to_string(got.step.band) + " fine " + std::to_string(got.step.fine) + " prop " +
                               std::to_string(got.step.prop) + " over " + std::to_string(got.step.periods) +
                               " periods, where the schedule has " + want.name + " at band " + std::to_string(want.band) +
                               " fine " + std::to_string(want.fine) + " prop " + std::to_string(want.prop) + " over " +
                               std::to_string(want.periods));
        if (got.from < (want.start + want.settle) * (1 - 1e-9) || got.to > want.end * (1 + 1e-9))
            throw MeasureError(what + ": reading " + std::to_string(i + 1) + " (" + want.name +
                               ") lies outside its step");
    }
}

Tuning parse_tuning(const std::string& text)
{
    if (text.empty())
        throw MeasureError("the table is empty");
    if (text.back() != '\n')
        throw MeasureError("the table does not end with a newline, so its last row may be cut");

    // f is written with six decimals, so a row cut inside its last field is caught
    static const std::regex frequency("[0-9]+\\.[0-9]{6}");
    std::array<bool, bands> have8{}, have56{};
    Tuning tuning;
    size_t rows = 0;
    each_row(text, "table", [&](const std::vector<std::string>& words, const std::string& where) {
        if (words.size() != 4)
            throw MeasureError(where + " has " + std::to_string(words.size()) + " fields, not 4");
        int band = integer(words[0], where);
        int fine = integer(words[1], where);
        int prop = integer(words[2], where);
        if (!std::regex_match(words[3], frequency))
            throw MeasureError(where + ": '" + words[3] + "' is not a frequency with six decimals");
        double f = parse_number(words[3], where);
        if (band < 0 || band >= bands)
            throw MeasureError(where + ": band " + words[0] + " out of range");
        if (fine != fine_low && fine != fine_high)
            throw MeasureError(where + ": fine " + words[1] + " is neither 8 nor 56");
        if (prop != prop_idle)
            throw MeasureError(where + ": prop " + words[2] + " is not the idle 16");
        if (!(f > 0))
            throw MeasureError(where + ": f is not positive");
        auto& have = fine == fine_low ? have8 : have56;
        if (have[band])
            throw MeasureError(where + ": band " + words[0] + " fine " + words[1] + " appears twice");
        have[band] = true;
        (fine == fine_low ? tuning.fine8 : tuning.fine56)[band] = f;
        ++rows;
    });
    if (rows == 0)
        throw MeasureError("the table has no rows");
    for (int b = 0; b < bands; ++b) {
        if (!have8[b] || !have56[b]) {
            std::string missing = "band " + std::to_string(b) + " lacks fine " + (have8[b] ? "56" : "8");
            if (rows < 2 * bands)
                missing = "the table is short: " + std::to_string(rows) + " rows of " + std::to_string(2 * bands) +
                          ", and " + missing;
            throw MeasureError(missing);
        }
    }
    for (int b = 0; b < bands; ++b) {
        if (tuning.fine56[b] >= tuning.fine8[b])
            throw MeasureError("band " + std::to_string(b) + ": f does not fall as the fine code rises");
    }
    for (int b = 0; b + 1 < bands; ++b)
        if (tuning.fine8[b + 1] >= tuning.fine8[b] || tuning.fine56[b + 1] >= tuning.fine56[b])
            throw MeasureError("band " + std::to_string(b + 1) + ": f does not fall as the band rises");
    return tuning;
}

Tuning read_tuning(const std::string& path)
{
    return parse_tuning(read_text(path));
}

namespace {

// ln of the mean fine step of a band
double log_lsb(const Tuning& tuning, int band)
{
    return std::log(tuning.fine8[band] / tuning.fine56[band]) / (fine_high - fine_low);
}

// Period at fine 32: the period is linear in the capacitance, so it is the mean of the two ends
double period32(const Tuning& tuning, int band)
{
    return 0.5 * (1 / tuning.fine8[band] + 1 / tuning.fine56[band]);
}

}  // namespace

double band_step_period(const Tuning& tuning, int band)
{
    if (band < 0 || band + 1 >= bands)
        throw MeasureError("no band step above band " + std::to_string(band));
    int next = band + 1;
    double lsb = (1 / tuning.fine56[next] - 1 / tuning.fine8[next]) / (fine_high - fine_low);
    return (period32(tuning, next) - period32(tuning, band)) / lsb;
}

TableFigures analyse(const Tuning& tuning)
{
    TableFigures figures;
    figures.f_high = tuning.fine8[0];
    figures.f_low = tuning.fine56[bands - 1];

    // A band covers f(b, 56) to f(b, 8), and an overlap is a share of the narrower band
    figures.overlap_min_pct = 1e9;
    figures.band_step_lsb_min = figures.band_step_period_lsb_min = 1e9;
    figures.band_step_lsb_max = figures.band_step_period_lsb_max = -1e9;
    for (int b = 0; b + 1 < bands; ++b) {
        double width = std::min(tuning.fine8[b] - tuning.fine56[b], tuning.fine8[b + 1] - tuning.fine56[b + 1]);
        double overlap = 100 * (tuning.fine8[b + 1] - tuning.fine56[b]) / width;
        if (overlap < figures.overlap_min_pct) {
            figures.overlap_min_pct = overlap;
            figures.overlap_min_band = b;
        }

        double step = std::log(tuning.fine8[b] / tuning.fine8[b + 1]) / (0.5 * (log_lsb(tuning, b) + log_lsb(tuning, b + 1)));
        figures.band_step_lsb_min = std::min(figures.band_step_lsb_min, step);
        figures.band_step_lsb_max = std::max(figures.band_step_lsb_max, step);

        double period_step = band_step_period(tuning, b);
        if (period_step < figures.band_step_period_lsb_min) {
            figures.band_step_period_lsb_min = period_step;
            figures.band_step_period_min_band = b;
        }
        if (period_step > figures.band_step_period_lsb_max) {
            figures.band_step_period_lsb_max = period_step;
            figures.band_step_period_max_band = b;
        }
    }

    double lsb_max = 0.0;
    for (int b = 0; b < bands; ++b)
        lsb_max = std::max(lsb_max, log_lsb(tuning, b));
    figures.fine_lsb_max_pct = 100 * (std::exp(lsb_max) - 1);
    figures.fine_span_steps_min = 64 / figures.band_step_lsb_max;

    // The band search: a binary search from band 32 on f at fine 32, for N = 12 to 18
    figures.search_f_max = 0.0;
    for (int n = 12; n <= 18; ++n) {
        int code = 0;
        for (int bit = 32; bit >= 1; bit /= 2) {
            int trial = code + bit;
            double f = 1 / period32(tuning, trial);
            if (f > figures.search_f_max) {
                figures.search_f_max = f;
                figures.search_band = trial;
            }
            if (f > n * 0.25)
                code = trial;
        }
    }
    return figures;
}

Code code_for(const Tuning& tuning, double f_ghz)
{
    bool found = false;
    Code best;
    double best_fine = 0.0;
    for (int b = 0; b < bands; ++b) {
        if (f_ghz > tuning.fine8[b] || f_ghz < tuning.fine56[b])
            continue;
        double t8 = 1 / tuning.fine8[b], t56 = 1 / tuning.fine56[b];
        double fine = fine_low + (fine_high - fine_low) * (1 / f_ghz - t8) / (t56 - t8);
        if (!found || std::fabs(fine - 32) < std::fabs(best_fine - 32)) {
            found = true;
            best.band = b;
            best_fine = fine;
        }
    }
    if (!found) {
        char text[64];
        std::snprintf(text, sizeof text, "%.3f GHz lies outside every band", f_ghz);
        throw MeasureError(text);
    }
    best.fine = static_cast<int>(std::floor(best_fine + 0.5));
    return best;
}

namespace {

void expect_code(const Reading& reading, int band, int fine, int prop)
{
    if (reading.step.band != band || reading.step.fine != fine || reading.step.prop != prop)
        throw MeasureError("reading " + reading.step.name + " holds band " + std::to_string(reading.step.band) +
                           " fine " + std::to_string(reading.step.fine) + " prop " + std::to_string(reading.step.prop) +
                           ", not band " + std::to_string(band) + " fine " + std::to_string(fine) + " prop " +
                           std::to_string(prop));
}

}  // namespace

PointFigures point_figures(const RunRecord& points, const RunRecord& hot, const RunRecord& cold, double vdd,
                           const TableFigures& table)
{
    if (!(vdd > 0))
        throw MeasureError("the supply voltage must be given");
    if (!points.has_wake)
        throw MeasureError("the points run holds no wake");

    const Reading& base = points.reading("base");
    const int band = base.step.band, fine = base.step.fine;
    expect_code(base, band, fine, prop_idle);
    const Reading& prop0 = points.reading("prop0");
    const Reading& prop31 = points.reading("prop31");
    const Reading& prop0_again = points.reading("prop0_again");
    expect_code(prop0, band, fine, 0);
    expect_code(prop31, band, fine, 31);
    expect_code(prop0_again, band, fine, 0);
    expect_code(hot.reading("base"), band, fine, prop_idle);
    expect_code(cold.reading("base"), band, fine, prop_idle);

    PointFigures figures;
    double f4 = base.frequency;
    figures.f_4g = f4 / 1e9;

    const Wake& wake = points.wake;
    if (!(base.current > 0) || wake.standby_current < 0)
        throw MeasureError("the supply current has the wrong sign");
    figures.standby_pct = 100 * wake.standby_current / base.current;

    // The first TAP0 edge through half supply must reach 90 % within a quarter period
    if (!(wake.first_edge > wake.enable))
        throw MeasureError("the first TAP0 edge comes before DCO_EN rises");
    if (wake.full_swing - wake.first_edge > 0.25 / f4)
        throw MeasureError("the first TAP0 edge after the wake is not full swing");
    figures.start_ps = (wake.first_edge - wake.enable) * 1e12;

    figures.drift_hot_pct = 100 * (hot.reading("base").frequency - f4) / f4;
    figures.drift_cold_pct = 100 * (cold.reading("base").frequency - f4) / f4;

    // prop 0 is read before and after prop 31, so what is left of a slow drift cancels
    double f0 = 0.5 * (prop0.frequency + prop0_again.frequency);
    if (!(f0 > prop31.frequency))
        throw MeasureError("the prop bank does not lower f as its code rises");
    figures.prop_lsb_ppm = 1e6 * (f0 - prop31.frequency) / 31 / f4;

    const Reading& low = points.reading("f3g0");
    const Reading& high = points.reading("f4g5");
    if (!(low.current > 0) || !(high.current > 0))
        throw MeasureError("the supply current has the wrong sign");
    figures.power_mw_3g0 = 1e3 * vdd * low.current;
    figures.power_mw_4g5 = 1e3 * vdd * high.current;
    figures.f_3g0 = low.frequency / 1e9;
    figures.f_4g5 = high.frequency / 1e9;

    const Reading& search = points.reading("search");
    expect_code(search, table.search_band, 32, prop_idle);
    figures.search_f_max = search.frequency / 1e9;
    if (std::fabs(figures.search_f_max - table.search_f_max) > 0.02 * table.search_f_max) {
        char text[128];
        std::snprintf(text, sizeof text, "the searched band gives %.4f GHz against %.4f GHz from the table",
                      figures.search_f_max, table.search_f_max);
        throw MeasureError(text);
    }
    return figures;
}

}  // namespace meas
