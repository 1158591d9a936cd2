#include "tune.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

namespace meas {

namespace {

std::vector<std::vector<double>> numbers(const std::string& text, size_t count, const std::string& what)
{
    std::istringstream lines(text);
    std::string line;
    std::vector<std::vector<double>> rows;
    int row = 0;
    while (std::getline(lines, line)) {
        ++row;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string word;
        std::vector<double> values;
        while (words >> word) {
            values.push_back(parse_number(word, what + " row " + std::to_string(row)));
        }
        if (values.empty())
            continue;
        if (values.size() != count)
            throw MeasureError(what + " row " + std::to_string(row) + " has " + std::to_string(values.size()) +
                               " values, not " + std::to_string(count));
        rows.push_back(values);
    }
    if (rows.empty())
        throw MeasureError("the " + what + " is empty");
    return rows;
}

int whole(double value, const std::string& what)
{
    if (value != std::floor(value) || value < 0)
        throw MeasureError(what + " " + std::to_string(value) + " is not a code");
    return static_cast<int>(value);
}

}  // namespace

std::vector<Segment> parse_windows(const std::string& text)
{
    std::vector<Segment> segments;
    for (const auto& row : numbers(text, 5, "schedule")) {
        Segment segment{whole(row[0], "band"), whole(row[1], "fine"), row[2], row[3], whole(row[4], "periods")};
        if (!(segment.until > segment.from) || segment.periods < 1)
            throw MeasureError("a schedule row has an empty window");
        segments.push_back(segment);
    }
    return segments;
}

std::vector<CodePoint> parse_points(const std::string& text)
{
    std::vector<CodePoint> points;
    for (const auto& row : numbers(text, 3, "point list")) {
        if (!(row[2] > 0))
            throw MeasureError("a frequency is not positive");
        points.push_back({whole(row[0], "band"), whole(row[1], "fine"), row[2]});
    }
    return points;
}

std::vector<CodePoint> segment_frequencies(const std::vector<double>& out_edges,
                                           const std::vector<Segment>& segments)
{
    std::vector<CodePoint> points;
    for (const auto& segment : segments) {
        auto first = std::lower_bound(out_edges.begin(), out_edges.end(), segment.from);
        auto last = std::upper_bound(out_edges.begin(), out_edges.end(), segment.until);
        if (last - first <= segment.periods)
            throw MeasureError("fewer than " + std::to_string(segment.periods) + " output periods of band " +
                               std::to_string(segment.band) + ", fine " + std::to_string(segment.fine) +
                               " between " + std::to_string(segment.from * 1e9) + " and " +
                               std::to_string(segment.until * 1e9) + " ns");
        --last;
        points.push_back({segment.band, segment.fine, (last - first) / (*last - *first) * 1e-9});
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
    auto after = std::lower_bound(clock_edges.begin(), clock_edges.end(), fb_edges.front());
    if (after == clock_edges.begin())
        throw MeasureError("no clock edge comes before the first FB edge");
    return fb_edges.front() - *(after - 1);
}

}  // namespace meas
