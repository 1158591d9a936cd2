#include "isf.hpp"

#include "dco.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <regex>
#include <sstream>

namespace meas {

namespace {

// Calls take(words, where) for every line that is neither blank nor a comment
void each_line(const std::string& text, const std::string& what,
               const std::function<void(const std::vector<std::string>&, const std::string&)>& take)
{
    std::istringstream lines(text);
    std::string line;
    size_t row = 0;
    while (std::getline(lines, line)) {
        ++row;
        auto words = words_of(line);
        if (!words.empty() && words.front()[0] != '#')
            take(words, what + " line " + std::to_string(row));
    }
}

void expect_words(const std::vector<std::string>& words, size_t count, const std::string& where)
{
    if (words.size() != count)
        throw MeasureError(where + ": " + std::to_string(count) + " fields expected, not " +
                           std::to_string(words.size()));
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10e", value);
    return text;
}

// A number as number() writes it, so that a row cut inside its last number fails
double written(const std::string& word, const std::string& where)
{
    static const std::regex form(R"(-?\d\.\d{10}e[+-]\d{2,3})");
    double value = parse_number(word, where);
    if (!std::regex_match(word, form))
        throw MeasureError(where + ": '" + word + "' is not written with the 10 decimals of its writer, so the line was cut");
    return value;
}

double wrap(double phase)
{
    return phase - std::floor(phase);
}

double median_interval(const std::vector<double>& times)
{
    std::vector<double> intervals;
    for (size_t i = 1; i < times.size(); ++i)
        intervals.push_back(times[i] - times[i - 1]);
    if (intervals.empty())
        throw MeasureError("node 0 crosses fewer than twice");
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    return intervals[intervals.size() / 2];
}

}  // namespace

std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values)
{
    const size_t m = rows.size();
    if (m == 0 || values.size() != m)
        throw MeasureError("least squares: no rows, or a value count that differs from the rows");
    const size_t n = rows.front().size();
    if (n == 0 || m < n)
        throw MeasureError("least squares: " + std::to_string(m) + " rows for " + std::to_string(n) + " unknowns");

    // columns scaled to unit length, so that one tolerance serves every unknown
    std::vector<std::vector<double>> a(n, std::vector<double>(m));
    std::vector<double> scale(n, 0.0);
    for (size_t i = 0; i < m; ++i) {
        if (rows[i].size() != n)
            throw MeasureError("least squares: rows of unequal length");
        for (size_t j = 0; j < n; ++j) {
            a[j][i] = rows[i][j];
            scale[j] += rows[i][j] * rows[i][j];
        }
    }
    for (size_t j = 0; j < n; ++j) {
        if (!(scale[j] > 0))
            throw MeasureError("least squares: unknown " + std::to_string(j) + " appears in no row");
        scale[j] = std::sqrt(scale[j]);
        for (double& v : a[j])
            v /= scale[j];
    }
    std::vector<double> b = values;

    for (size_t k = 0; k < n; ++k) {
        double norm = 0.0;
        for (size_t i = k; i < m; ++i)
            norm += a[k][i] * a[k][i];
        norm = std::sqrt(norm);
        if (norm < 1e-9)
            throw MeasureError("least squares: unknown " + std::to_string(k) + " is not told apart from the others");
        double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m - k);
        for (size_t i = k; i < m; ++i)
            v[i - k] = a[k][i];
        v[0] -= alpha;
        double vv = 0.0;
        for (double x : v)
            vv += x * x;
        for (size_t j = k; j < n; ++j) {
            double dot = 0.0;
            for (size_t i = k; i < m; ++i)
                dot += v[i - k] * a[j][i];
            double f = 2 * dot / vv;
            for (size_t i = k; i < m; ++i)
                a[j][i] -= f * v[i - k];
        }
        double dot = 0.0;
        for (size_t i = k; i < m; ++i)
            dot += v[i - k] * b[i];
        double f = 2 * dot / vv;
        for (size_t i = k; i < m; ++i)
            b[i] -= f * v[i - k];
    }

    std::vector<double> x(n);
    for (size_t k = n; k-- > 0;) {
        double sum = b[k];
        for (size_t j = k + 1; j < n; ++j)
            sum -= a[j][k] * x[j];
        x[k] = sum / a[k][k];
    }
    for (size_t j = 0; j < n; ++j)
        x[j] /= scale[j];
    return x;
}

// kicks

std::vector<Kick> plan_kicks(double start, double period, int pairs, double charge)
{
    if (!(period > 0) || pairs < 1 || !(charge > 0) || !(start > 0))
        throw MeasureError("kicks need a start, a period, a charge and at least one pair");
    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    std::vector<Kick> kicks;
    double time = start;
    for (int p = 0; p < pairs; ++p) {
        double sign = (p % 2 == 0) ? 1.0 : -1.0;
        kicks.push_back({time, sign * charge});
        kicks.push_back({time + 2 * period, -sign * charge});
        time += (3 + golden) * period;
    }
    return kicks;
}

std::string format_kicks(const std::vector<Kick>& kicks)
{
    std::string text = "# kick centre_s charge_c\n";
    for (const auto& kick : kicks)
        text += "kick " + number(kick.time) + " " + number(kick.charge) + "\n";
    return text;
}

std::vector<Kick> parse_kicks(const std::string& text)
{
    std::vector<Kick> kicks;
    each_line(text, "kicks", [&](const std::vector<std::string>& words, const std::string& where) {
        if (words.front() != "kick")
            throw MeasureError(where + ": unknown line '" + words.front() + "'");
        expect_words(words, 3, where);
        Kick kick{written(words[1], where), written(words[2], where)};
        if (!(kick.time > 0) || kick.charge == 0)
            throw MeasureError(where + ": a kick needs a positive time and a charge");
        if (!kicks.empty() && kick.time <= kicks.back().time + 2 * (kick_ramp + kick_flat))
            throw MeasureError(where + ": the kicks overlap or are out of order");
        kicks.push_back(kick);
    });
    if (kicks.empty())
        throw MeasureError("the kick table holds no kick");
    return kicks;
}

std::string kick_source(const std::vector<Kick>& kicks, const std::string& name, const std::string& node)
{
    std::string text = name + " 0 " + node + " pwl(0 0";
    for (const auto& kick : kicks) {
        double current = kick.charge / (kick_ramp + kick_flat);
        double rise = kick.time - kick_flat / 2 - kick_ramp;
        double fall = kick.time + kick_flat / 2;
        text += "\n+ " + number(rise) + " 0 " + number(rise + kick_ramp) + " " + number(current) + " " +
                number(fall) + " " + number(current) + " " + number(fall + kick_ramp) + " 0";
    }
    return text + ")\n";
}

// crossings and the fit

std::vector<std::vector<double>> ring_crossings(const Table& wave, const std::vector<std::string>& nodes,
                                                double threshold)
{
    if (nodes.empty())
        throw MeasureError("no ring node is named");
    std::vector<std::vector<double>> lists;
    for (const auto& node : nodes) {
        const auto& value = wave.column(node);
        lists.push_back(crossings(wave.columns[0], value, threshold, true));
        lists.push_back(crossings(wave.columns[0], value, threshold, false));
    }
    return lists;
}

double Isf::at(double phase, int node) const
{
    if (node < 0 || node >= static_cast<int>(node_delay.size()))
        throw MeasureError("the sensitivity has no node " + std::to_string(node));
    double x = 2 * M_PI * wrap(phase - node_delay[node]);
    double sum = cosine.empty() ? 0.0 : cosine[0];
    for (size_t m = 1; m < cosine.size(); ++m)
        sum += cosine[m] * std::cos(m * x) + sine[m] * std::sin(m * x);
    return sum;
}

Isf fit_isf(const std::vector<std::vector<double>>& crossings, const std::vector<Kick>& kicks,
            const IsfSettings& settings)
{
    if (crossings.size() < 2 || crossings.size() % 2 != 0)
        throw MeasureError("the crossings must come as rising and falling lists of each node");
    if (kicks.empty())
        throw MeasureError("no kick to read");
    for (size_t k = 1; k < kicks.size(); ++k)
        if (kicks[k].time <= kicks[k - 1].time)
            throw MeasureError("the kicks are out of order");
    const double rough = median_interval(crossings[0]);
    const double from = kicks.front().time - settings.lead_periods * rough;
    const double settle = settings.settle_periods * rough;
    const double before = settings.guard + kick_ramp + kick_flat / 2;

    // every list runs on from the window's start with one crossing a period
    struct Row {
        double time;
        int type;
        int index;
    };
    std::vector<Row> used;
    double end = 1e300;
    for (size_t e = 0; e < crossings.size(); ++e) {
        const auto& list = crossings[e];
        if (list.empty() || list.front() > from)
            throw MeasureError("list " + std::to_string(e) + " has no crossing in the free stretch before the first kick");
        auto first = std::lower_bound(list.begin(), list.end(), from);
        end = std::min(end, list.back());
        int index = 0;
        for (auto it = first; it != list.end(); ++it, ++index) {
            if (it != first) {
                double interval = *it - *(it - 1);
                if (interval < 0.5 * rough || interval > 1.5 * rough)
                    throw MeasureError("list " + std::to_string(e) + " misses or doubles a crossing near " +
                                       std::to_string(*it * 1e9) + " ns");
            }
            bool near_kick = false;
            for (const auto& kick : kicks)
                if (*it > kick.time - before && *it < kick.time + settle)
                    near_kick = true;
            if (!near_kick)
                used.push_back({*it, static_cast<int>(e), index});
        }
    }

    // Every kick must be followed by settled crossings of at least half the lists before the next
    // one. A list's crossing may fall just outside the gap, so not all of them need one.
    for (size_t k = 0; k < kicks.size(); ++k) {
        double next = (k + 1 < kicks.size()) ? kicks[k + 1].time - before : end;
        std::vector<bool> seen(crossings.size(), false);
        for (const auto& row : used)
            if (row.time > kicks[k].time && row.time < next)
                seen[row.type] = true;
        size_t lists = std::count(seen.begin(), seen.end(), true);
        if (2 * lists < crossings.size())
            throw MeasureError("kick " + std::to_string(k + 1) + " at " + std::to_string(kicks[k].time * 1e9) +
                               " ns is followed by no settled crossing of " +
                               std::to_string(crossings.size() - lists) + " of the " +
                               std::to_string(crossings.size()) + " lists");
    }

    // Unknowns: one offset a list, the period, the drift from degree 2 up and one shift a kick.
    // Times go in ps from the window's start to keep the columns near unity.
    const int types = static_cast<int>(crossings.size());
    const int degree = std::max(1, settings.drift_degree);
    const int drift_terms = degree - 1;
    const int count = static_cast<int>(kicks.size());
    const double middle = 0.5 * (from + end);
    const double half = 0.5 * (end - from);
    auto drift_basis = [&](double t, int d) { return std::pow((t - middle) / half, d + 2); };

    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    for (const auto& row : used) {
        std::vector<double> line(types + 1 + drift_terms + count, 0.0);
        line[row.type] = 1.0;
        line[types] = row.index;
        for (int d = 0; d < drift_terms; ++d)
            line[types + 1 + d] = drift_basis(row.time, d);
        for (int k = 0; k < count; ++k)
            if (row.time > kicks[k].time)
                line[types + 1 + drift_terms + k] = 1.0;
        rows.push_back(line);
        values.push_back((row.time - from) * 1e12);
    }
    auto x = least_squares(rows, values);

    Isf isf;
    isf.period = x[types] * 1e-12;
    isf.crossings_used = static_cast<int>(rows.size());
    double square = 0.0;
    for (size_t i = 0; i < rows.size(); ++i) {
        double model = 0.0;
        for (size_t j = 0; j < x.size(); ++j)
            model += rows[i][j] * x[j];
        square += (model - values[i]) * (model - values[i]);
    }
    isf.crossing_rms = std::sqrt(square / rows.size()) * 1e-12;

    for (int n = 0; n < types / 2; ++n)
        isf.node_delay.push_back(wrap((x[2 * n] - x[0]) / x[types]));

    double shifted = 0.0;
    for (int k = 0; k < count; ++k) {
        double drift = 0.0;
        for (int d = 0; d < drift_terms; ++d)
            drift += x[types + 1 + d] * drift_basis(kicks[k].time, d);
        KickResult result;
        result.kick = kicks[k];
        result.phase = wrap(((kicks[k].time - from) * 1e12 - x[0] - drift - shifted) / x[types]);
        result.shift = x[types + 1 + drift_terms + k] * 1e-12;
        result.sensitivity = result.shift / kicks[k].charge;
        shifted += x[types + 1 + drift_terms + k];
        isf.kicks.push_back(result);
    }

    // the series through every kick
    const int harmonics = settings.harmonics;
    std::vector<std::vector<double>> series_rows;
    std::vector<double> series_values;
    for (const auto& result : isf.kicks) {
        std::vector<double> line{1.0};
        for (int m = 1; m <= harmonics; ++m) {
            line.push_back(std::cos(2 * M_PI * m * result.phase));
            line.push_back(std::sin(2 * M_PI * m * result.phase));
        }
        series_rows.push_back(line);
        series_values.push_back(result.sensitivity);
    }
    if (static_cast<int>(series_rows.size()) < 2 * harmonics + 3)
        throw MeasureError(std::to_string(series_rows.size()) + " kicks are too few for " + std::to_string(harmonics) +
                           " harmonics");
    auto series = least_squares(series_rows, series_values);
    isf.cosine.assign(harmonics + 1, 0.0);
    isf.sine.assign(harmonics + 1, 0.0);
    isf.cosine[0] = series[0];
    for (int m = 1; m <= harmonics; ++m) {
        isf.cosine[m] = series[2 * m - 1];
        isf.sine[m] = series[2 * m];
    }
    double series_square = 0.0, sensitivity_square = 0.0;
    for (const auto& result : isf.kicks) {
        double error = isf.at(result.phase) - result.sensitivity;
        series_square += error * error;
        sensitivity_square += result.sensitivity * result.sensitivity;
    }
    isf.series_rms = std::sqrt(series_square / count);

    // Kicks of either sign at one phase cancel the even part of the response, and their half
    // difference is its size. The first kick moves the second's phase a little, which the
    // series accounts for.
    double pair_square = 0.0;
    int pairs = 0;
    for (int k = 0; k + 1 < count; ++k) {
        const auto& a = isf.kicks[k];
        const auto& b = isf.kicks[k + 1];
        double apart = std::fabs(wrap(a.phase - b.phase + 0.5) - 0.5);
        if (a.kick.charge * b.kick.charge < 0 && apart < 0.05) {
            double half_difference = 0.5 * (a.sensitivity - b.sensitivity - isf.at(a.phase) + isf.at(b.phase));
            pair_square += half_difference * half_difference;
            ++pairs;
            ++k;
        }
    }
    if (pairs == 0)
        throw MeasureError("no two kicks of either sign share a phase: the ring runs far from the planned period");
    if (!(sensitivity_square > 0))
        throw MeasureError("every kick left the ring's phase unchanged");
    isf.linearity = std::sqrt(pair_square / pairs) / std::sqrt(sensitivity_square / count);
    if (isf.linearity > settings.worst_linearity)
        throw MeasureError("kicks of either sign at one phase differ by " + std::to_string(100 * isf.linearity) +
                           " % of the sensitivity: the kicks are too large to be linear");
    return isf;
}

std::string format_isf(const Isf& isf)
{
    std::string text = "# impulse sensitivity of ring node 0 in s/C, generated by noisefit isf\n";
    text += "period_s " + number(isf.period) + "\n";
    text += "crossing_rms_s " + number(isf.crossing_rms) + "\n";
    text += "crossings_used " + std::to_string(isf.crossings_used) + "\n";
    text += "series_rms_s_per_c " + number(isf.series_rms) + "\n";
    text += "linearity " + number(isf.linearity) + "\n";
    text += "node_delay_cycles";
    for (double delay : isf.node_delay)
        text += " " + number(delay);
    text += "\n";
    for (size_t m = 0; m < isf.cosine.size(); ++m)
        text += "harmonic " + std::to_string(m) + " " + number(isf.cosine[m]) + " " + number(isf.sine[m]) + "\n";
    text += "# kick centre_s charge_c phase_cycles shift_s sensitivity_s_per_c\n";
    for (const auto& result : isf.kicks)
        text += "kick " + number(result.kick.time) + " " + number(result.kick.charge) + " " + number(result.phase) +
                " " + number(result.shift) + " " + number(result.sensitivity) + "\n";
    return text;
}

Isf parse_isf(const std::string& text)
{
    Isf isf;
    std::map<std::string, int> seen;
    each_line(text, "sensitivity", [&](const std::vector<std::string>& words, const std::string& where) {
        const std::string& key = words.front();
        if (key != "harmonic" && key != "kick" && seen[key]++ > 0)
            throw MeasureError(where + ": " + key + " given twice");
        if (key == "period_s" || key == "crossing_rms_s" || key == "series_rms_s_per_c" || key == "linearity") {
            expect_words(words, 2, where);
            double value = written(words[1], where);
            if (key == "period_s")
                isf.period = value;
            else if (key == "crossing_rms_s")
                isf.crossing_rms = value;
            else if (key == "series_rms_s_per_c")
                isf.series_rms = value;
            else
                isf.linearity = value;
        } else if (key == "crossings_used") {
            expect_words(words, 2, where);
            if (words[1].find_first_not_of("0123456789") != std::string::npos)
                throw MeasureError(where + ": crossings_used '" + words[1] + "' is not a count");
            isf.crossings_used = static_cast<int>(parse_number(words[1], where));
        } else if (key == "node_delay_cycles") {
            if (words.size() < 2)
                throw MeasureError(where + ": no node delay");
            for (size_t i = 1; i < words.size(); ++i)
                isf.node_delay.push_back(written(words[i], where));
        } else if (key == "harmonic") {
            expect_words(words, 4, where);
            if (words[1] != std::to_string(isf.cosine.size()))
                throw MeasureError(where + ": harmonic " + words[1] + " out of order");
            isf.cosine.push_back(written(words[2], where));
            isf.sine.push_back(written(words[3], where));
        } else if (key == "kick") {
            expect_words(words, 6, where);
            KickResult result;
            result.kick.time = written(words[1], where);
            result.kick.charge = written(words[2], where);
            result.phase = written(words[3], where);
            result.shift = written(words[4], where);
            result.sensitivity = written(words[5], where);
            isf.kicks.push_back(result);
        } else {
            throw MeasureError(where + ": unknown key '" + key + "'");
        }
    });
    if (!(isf.period > 0))
        throw MeasureError("the sensitivity file gives no period");
    if (isf.node_delay.empty() || isf.node_delay[0] != 0.0)
        throw MeasureError("the sensitivity file gives no node delays, or node 0 is not their origin");
    if (isf.cosine.size() < 2)
        throw MeasureError("the sensitivity file gives no harmonic beyond the mean");
    if (isf.kicks.empty())
        throw MeasureError("the sensitivity file lists no kick");
    return isf;
}

// bias points

std::vector<Instant> bias_instants(const Table& wave, const std::vector<std::string>& nodes, double threshold,
                                   double before, int count)
{
    if (count < 1 || nodes.empty())
        throw MeasureError("instants need a count and the ring nodes");
    const auto& time = wave.columns[0];
    auto rises = crossings(time, wave.column(nodes[0]), threshold, true);
    auto last = std::lower_bound(rises.begin(), rises.end(), before);
    if (last - rises.begin() < 2)
        throw MeasureError("node 0 has no whole cycle before " + std::to_string(before * 1e9) + " ns");

    // a lost crossing would stretch the cycle to two, so the last three periods must hold every edge
    double period = median_spacing(std::vector<double>(rises.begin(), last), nodes[0] + " before the kicks");
    auto recent = window_edges(rises, std::max(time.front(), before - 3 * period), before, period,
                               nodes[0] + " rising before the kicks");
    if (recent.size() < 2)
        throw MeasureError(nodes[0] + " has no whole cycle before " + std::to_string(before * 1e9) + " ns");
    double start = recent[recent.size() - 2];
    double stop = recent.back();

    std::vector<Instant> instants;
    for (int i = 0; i < count; ++i) {
        Instant instant;
        instant.phase = (i + 0.5) / count;
        instant.time = start + instant.phase * (stop - start);
        size_t j = std::upper_bound(time.begin(), time.end(), instant.time) - time.begin();
        double share = (instant.time - time[j - 1]) / (time[j] - time[j - 1]);
        for (const auto& node : nodes) {
            const auto& value = wave.column(node);
            instant.voltages.push_back(value[j - 1] + share * (value[j] - value[j - 1]));
        }
        instants.push_back(instant);
    }
    return instants;
}

std::string format_instants(const std::vector<Instant>& instants)
{
    std::string text = "# instant index phase_cycles time_s node voltages\n";
    for (size_t i = 0; i < instants.size(); ++i) {
        text += "instant " + std::to_string(i) + " " + number(instants[i].phase) + " " + number(instants[i].time);
        for (double v : instants[i].voltages)
            text += " " + number(v);
        text += "\n";
    }
    return text;
}

std::vector<Instant> parse_instants(const std::string& text)
{
    std::vector<Instant> instants;
    each_line(text, "instants", [&](const std::vector<std::string>& words, const std::string& where) {
        if (words.front() != "instant")
            throw MeasureError(where + ": unknown line '" + words.front() + "'");
        if (words.size() < 5)
            throw MeasureError(where + ": an instant needs its index, phase, time and node voltages");
        if (words[1] != std::to_string(instants.size()))
            throw MeasureError(where + ": instant " + words[1] + " out of order");
        Instant instant;
        instant.phase = written(words[2], where);
        instant.time = written(words[3], where);
        for (size_t i = 4; i < words.size(); ++i)
            instant.voltages.push_back(written(words[i], where));
        if (!instants.empty() && instant.voltages.size() != instants.front().voltages.size())
            throw MeasureError(where + ": the node count differs from the first instant's");
        if (instant.phase < 0 || instant.phase >= 1)
            throw MeasureError(where + ": a phase lies outside one cycle");
        instants.push_back(instant);
    });
    if (instants.empty())
        throw MeasureError("the instant table holds no instant");
    return instants;
}

}  // namespace meas
