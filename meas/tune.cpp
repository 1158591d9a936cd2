#include "tune.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>

namespace meas {

namespace {

int whole(const std::string& word, const std::string& what, const std::string& where)
{
    double value = parse_number(word, where);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw MeasureError(where + ": " + what + " '" + word + "' is not a code");
    return static_cast<int>(value);
}

std::string line_of(const std::string& where, const Row& row)
{
    return where + " line " + std::to_string(row.line);
}

std::vector<Row> rows_of(const std::string& text, size_t fields, size_t rows, const std::string& where)
{
    auto found = parse_rows(text, fields, where);
    check_count(found.size(), rows, where + ": rows");
    return found;
}

// A frequency as "%.7f" writes it: digits, a point and exactly 7 digits
bool seven_decimals(const std::string& word)
{
    size_t point = word.find('.');
    if (point == std::string::npos || point == 0 || word.size() - point - 1 != 7)
        return false;
    for (size_t i = 0; i < word.size(); ++i)
        if (i != point && !std::isdigit(static_cast<unsigned char>(word[i])))
            return false;
    return true;
}

std::string printed(const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

}  // namespace

std::vector<ScheduleRow> parse_schedule(const std::string& text, size_t rows, const std::string& where)
{
    std::vector<ScheduleRow> schedule;
    for (const auto& row : rows_of(text, 5, rows, where)) {
        std::string at = line_of(where, row);
        ScheduleRow entry{whole(row.words[0], "band", at), whole(row.words[1], "fine", at),
                          parse_number(row.words[2], at), parse_number(row.words[3], at),
                          whole(row.words[4], "periods", at)};
        if (entry.settle < 0 || !(entry.duration > 0) || entry.periods < 1)
            throw MeasureError(at + ": a negative settling time, an empty window or no periods");
        schedule.push_back(entry);
    }
    return schedule;
}

std::vector<Segment> parse_windows(const std::string& text, size_t rows, const std::string& where)
{
    std::vector<Segment> segments;
    for (const auto& row : rows_of(text, 5, rows, where)) {
        std::string at = line_of(where, row);
        Segment segment{whole(row.words[0], "band", at), whole(row.words[1], "fine", at),
                        parse_number(row.words[2], at), parse_number(row.words[3], at),
                        whole(row.words[4], "periods", at)};
        if (!(segment.until > segment.from) || segment.periods < 1)
            throw MeasureError(at + ": an empty window");
        if (!segments.empty() && segment.from < segments.back().until)
            throw MeasureError(at + ": the window starts before the one above ends");
        segments.push_back(segment);
    }
    return segments;
}

std::vector<CodePoint> parse_points(const std::string& text, size_t rows, const std::string& where)
{
    std::vector<CodePoint> points;
    for (const auto& row : rows_of(text, 3, rows, where)) {
        std::string at = line_of(where, row);
        CodePoint point{whole(row.words[0], "band", at), whole(row.words[1], "fine", at),
                        parse_number(row.words[2], at)};
        if (!(point.f_ghz > 0))
            throw MeasureError(at + ": the frequency is not positive");
        if (!seven_decimals(row.words[2]))
            throw MeasureError(at + ": '" + row.words[2] + "' is not a frequency with 7 decimals, so the row was cut");
        points.push_back(point);
    }
    return points;
}

std::string format_points(const std::vector<CodePoint>& points)
{
    std::string text;
    for (const auto& point : points)
        text += std::to_string(point.band) + " " + std::to_string(point.fine) + " " + printed("%.7f", point.f_ghz) +
                "\n";
    return text;
}

std::string coarse_schedule()
{
    std::string text;
    for (int band : {0, 32, 63}) {
        std::string duration = printed("%.4e", (0.75 + 1.9 * band / 63) * 1e-9);
        for (int fine : {8, 56})
            text += std::to_string(band) + " " + std::to_string(fine) + " 2e-10 " + duration + " 2\n";
    }
    return text;
}

std::string fine_schedule(int band, double estimate, double target_ghz)
{
    if (band < 0 || band > 63 || !std::isfinite(estimate) || !(target_ghz > 0))
        throw MeasureError("the fine schedule needs a band of 0 to 63, an estimate and a target");
    int low = std::clamp(static_cast<int>(estimate + 0.5) - 6, 2, 50);
    std::string duration = printed("%.4e", 17.5e-9 / target_ghz);
    std::string text;
    int codes[] = {low, low, low + 6, low + 12, low + 12};
    for (int i = 0; i < 5; ++i)
        text += std::to_string(band) + " " + std::to_string(codes[i]) + (i == 0 ? " 0 " : " 3e-10 ") + duration +
                " 16\n";
    return text;
}

std::string windows_text(const std::vector<ScheduleRow>& schedule, double start)
{
    std::string text;
    for (const auto& row : schedule) {
        char line[128];
        std::snprintf(line, sizeof line, "%d %d %.6e %.6e %d\n", row.band, row.fine, start + row.settle,
                      start + row.settle + row.duration, row.periods);
        text += line;
        start += row.settle + row.duration;
    }
    return text;
}

std::string tuning_sources(const std::vector<Segment>& windows, const std::vector<int>& props, double vdd, double edge)
{
    if (windows.empty())
        throw MeasureError("a tuning run needs at least one window");
    check_count(props.size(), windows.size(), "prop codes for the tuning windows");
    if (!(vdd > 0) || !(edge > 0))
        throw MeasureError("the supply voltage and the code edge must be positive");
    for (size_t s = 0; s < windows.size(); ++s)
        if (windows[s].band > 63 || windows[s].fine > 64 || props[s] < 0 || props[s] > 31)
            throw MeasureError("window " + std::to_string(s + 1) + ": band, fine or prop code out of range");

    // each code takes effect where the window before it ends
    auto source = [&](const std::string& name, const std::string& node, auto level_of) {
        std::string line = "V" + name + " " + node + " 0 pwl(";
        int last = 0;
        for (size_t s = 0; s < windows.size(); ++s) {
            int level = level_of(s);
            if (s == 0) {
                line += "0 " + printed("%g", level * vdd);
            } else if (level != last) {
                double start = windows[s - 1].until;
                char part[128];
                std::snprintf(part, sizeof part, " %.6e %g %.6e %g", start - edge, last * vdd, start, level * vdd);
                line += part;
            }
            last = level;
        }
        return line + ")\n";
    };

    std::string text = "* code sources of a loop tuning run, generated by looptune sources\n";
    text += ".param t_stop=" + printed("%.6e", windows.back().until) + "\n";
    for (int k = 0; k < 6; ++k)
        text += source("band" + std::to_string(k), "BAND" + std::to_string(k),
                       [&](size_t s) { return (windows[s].band >> k) & 1; });
    for (int k = 0; k < 64; ++k)
        text += source("fine" + std::to_string(k), "FINE" + std::to_string(k),
                       [&](size_t s) { return k < windows[s].fine ? 1 : 0; });
    for (int k = 0; k < 5; ++k)
        text += source("prop" + std::to_string(k), "PROP" + std::to_string(k),
                       [&](size_t s) { return (props[s] >> k) & 1; });
    return text;
}

std::vector<CodePoint> segment_frequencies(const std::vector<double>& out_edges,
                                           const std::vector<Segment>& segments, double run_end)
{
    if (segments.empty())
        throw MeasureError("no tuning windows");
    double end = segments.back().until;
    if (std::fabs(run_end - end) > 1e-9 * end)
        throw MeasureError("the run ends at " + std::to_string(run_end * 1e9) + " ns, not where the last window does (" +
                           std::to_string(end * 1e9) + " ns)");

    std::vector<CodePoint> points;
    for (const auto& segment : segments) {
        std::string name = "the output at band " + std::to_string(segment.band) + ", fine " +
                           std::to_string(segment.fine);
        std::vector<double> inside;
        for (double t : out_edges)
            if (t >= segment.from && t <= segment.until)
                inside.push_back(t);
        if (inside.size() <= static_cast<size_t>(segment.periods))
            throw MeasureError("fewer than " + std::to_string(segment.periods) + " periods of " + name + " between " +
                               std::to_string(segment.from * 1e9) + " and " + std::to_string(segment.until * 1e9) +
                               " ns");
        // A missing edge only lengthens a spacing, so the shortest one stands for the period even in
        // a window of three periods.
        double period = inside[1] - inside[0];
        for (size_t i = 2; i < inside.size(); ++i)
            period = std::min(period, inside[i] - inside[i - 1]);
        auto edges = window_edges(out_edges, segment.from, segment.until, period, name);
        points.push_back({segment.band, segment.fine,
                          (edges.size() - 1) / (edges.back() - edges.front()) * 1e-9});
    }
    return points;
}

double fine_for_target(const CodePoint& a, const CodePoint& b, double target_ghz)
{
    if (a.band != b.band || a.fine == b.fine)
        throw MeasureError("two fine codes of one band are needed");
    const CodePoint& low = a.fine < b.fine ? a : b;
    const CodePoint& high = a.fine < b.fine ? b : a;
    double t_low = 1 / low.f_ghz, t_high = 1 / high.f_ghz;
    if (!(t_high > t_low))
        throw MeasureError("band " + std::to_string(a.band) + ": f does not fall as the fine code rises");
    return low.fine + (high.fine - low.fine) * (1 / target_ghz - t_low) / (t_high - t_low);
}

double fine_for_target(const std::vector<CodePoint>& points, double target_ghz)
{
    if (points.size() == 2)
        return fine_for_target(points[0], points[1], target_ghz);
    if (points.size() != 3)
        throw MeasureError("two or three codes of one band are needed, not " + std::to_string(points.size()));
    std::vector<CodePoint> sorted = points;
    std::sort(sorted.begin(), sorted.end(), [](const CodePoint& x, const CodePoint& y) { return x.fine < y.fine; });
    if (sorted[0].band != sorted[1].band || sorted[1].band != sorted[2].band || sorted[0].fine == sorted[1].fine ||
        sorted[1].fine == sorted[2].fine)
        throw MeasureError("three fine codes of one band are needed");
    // period = t1 + s (c - c1) + q (c - c1)^2 around the middle code c1, in ns
    double c0 = sorted[0].fine, c1 = sorted[1].fine, c2 = sorted[2].fine;
    double t0 = 1 / sorted[0].f_ghz, t1 = 1 / sorted[1].f_ghz, t2 = 1 / sorted[2].f_ghz;
    if (!(t0 < t1 && t1 < t2))
        throw MeasureError("band " + std::to_string(sorted[0].band) + ": f does not fall as the fine code rises");
    double d0 = c0 - c1, d2 = c2 - c1;
    double q = ((t2 - t1) / d2 - (t0 - t1) / d0) / (d2 - d0);
    double s = (t2 - t1) / d2 - q * d2;
    double want = 1 / target_ghz - t1;
    // the root on the rising branch, in the form that stays exact as q goes to zero
    double discriminant = s * s + 4 * q * want;
    if (discriminant < 0 || !(s > 0))
        throw MeasureError("band " + std::to_string(sorted[0].band) + ": the fitted period never reaches the target's");
    double x = 2 * want / (s + std::sqrt(discriminant));
    if (!(s + 2 * q * x > 0))
        throw MeasureError("band " + std::to_string(sorted[0].band) +
                           ": the target lies where the fitted period no longer rises with the code");
    return c1 + x;
}

BandChoice choose_band(const std::vector<CodePoint>& points, double target_ghz, int highest_band, double mid)
{
    std::map<int, std::vector<CodePoint>> by_band;
    for (const auto& point : points)
        by_band[point.band].push_back(point);
    if (by_band.size() < 2)
        throw MeasureError("two measured bands are needed at the least");

    std::vector<double> bands, t_low, t_high;
    int fine_low = -1, fine_high = -1;
    for (auto& [band, codes] : by_band) {
        if (codes.size() != 2 || codes[0].fine == codes[1].fine)
            throw MeasureError("band " + std::to_string(band) + " needs two fine codes");
        std::sort(codes.begin(), codes.end(), [](const CodePoint& x, const CodePoint& y) { return x.fine < y.fine; });
        if (fine_low < 0) {
            fine_low = codes[0].fine;
            fine_high = codes[1].fine;
        }
        if (codes[0].fine != fine_low || codes[1].fine != fine_high)
            throw MeasureError("every band needs the same two fine codes");
        bands.push_back(band);
        t_low.push_back(1 / codes[0].f_ghz);
        t_high.push_back(1 / codes[1].f_ghz);
    }
    for (size_t i = 1; i < bands.size(); ++i)
        if (!(t_low[i] > t_low[i - 1]))
            throw MeasureError("f does not fall as the band rises");

    auto lagrange = [&](const std::vector<double>& y, double x) {
        double sum = 0;
        for (size_t i = 0; i < bands.size(); ++i) {
            double term = y[i];
            for (size_t j = 0; j < bands.size(); ++j)
                if (j != i)
                    term *= (x - bands[j]) / (bands[i] - bands[j]);
            sum += term;
        }
        return sum;
    };

    BandChoice best{-1, 0.0};
    double target = 1 / target_ghz;
    for (int band = 0; band <= highest_band; ++band) {
        double low = lagrange(t_low, band), high = lagrange(t_high, band);
        if (!(high > low))
            continue;
        double fine = fine_low + (fine_high - fine_low) * (target - low) / (high - low);
        if (best.band < 0 || std::fabs(fine - mid) < std::fabs(best.fine - mid))
            best = {band, fine};
    }
    if (best.band < 0)
        throw MeasureError("no band holds the target");
    return best;
}

double retiming_latency(const std::vector<double>& clock_edges, const std::vector<double>& fb_edges)
{
    if (fb_edges.empty())
        throw MeasureError("FB has no edge");
    double fb = fb_edges.front();
    auto after = std::lower_bound(clock_edges.begin(), clock_edges.end(), fb);
    if (after == clock_edges.begin())
        throw MeasureError("no clock edge comes before the first FB edge");
    double period = median_spacing(clock_edges, "the DCO clock");
    window_edges(clock_edges, std::max(fb - 4 * period, clock_edges.front()), fb + period, period,
                 "the DCO clock around the first FB edge");
    return fb - *(after - 1);
}

}  // namespace meas
