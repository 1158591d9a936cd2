#include "fit.hpp"

#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace meas {

namespace {

std::string code_name(int band, int fine, int prop)
{
    return "band " + std::to_string(band) + ", fine " + std::to_string(fine) + ", prop " + std::to_string(prop);
}

bool band_bit(int band, int k)
{
    return (band >> k) & 1;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", value);
    return text;
}

}  // namespace

// A band LSB is 0.571 fF on each of the eight ring nodes and a fine unit 0.28 fF on one node, about a
// band step over 18; the prop bank's units are a few aF and are left out.
double opened_units(const PlanCode& from, const PlanCode& to)
{
    double units = 0.0;
    for (int k = 0; k < 6; ++k)
        if (band_bit(from.band, k) && !band_bit(to.band, k))
            units += 1 << k;
    if (to.fine < from.fine)
        units += (from.fine - to.fine) / 18.0;
    return units;
}

std::vector<Step> plan_run(const std::vector<PlanCode>& codes, const std::vector<double>& periods,
                           const PlanRules& rules)
{
    if (codes.empty())
        throw MeasureError("the run has no codes");
    if (periods.size() != codes.size())
        throw MeasureError("a period estimate is needed for every code");
    std::vector<Step> steps;
    double now = 0.0;
    for (size_t i = 0; i < codes.size(); ++i) {
        const PlanCode& code = codes[i];
        if (code.band < 0 || code.band >= bands || code.fine < 0 || code.fine > 64 || code.prop < 0 || code.prop > 31)
            throw MeasureError(code.name + ": code out of range (" + code_name(code.band, code.fine, code.prop) + ")");
        if (!(periods[i] > 0) || code.periods < 0)
            throw MeasureError(code.name + ": no period estimate");
        Step step;
        step.name = code.name;
        step.band = code.band;
        step.fine = code.fine;
        step.prop = code.prop;
        step.periods = code.periods;
        step.start = now;
        double t = periods[i] * (1 + rules.margin);
        if (i == 0) {
            step.settle = rules.start + rules.wake_settle;
        } else {
            double units = opened_units(codes[i - 1], code);
            step.settle = rules.close_settle * t;
            if (units > 0)
                step.settle = std::max(step.settle, rules.open_base + rules.open_log * std::log(1 + units / 2));
        }
        // a reading starts at the first crossing of any ring node after the settling, and half the
        // eight edge kinds follow within half a period
        step.end = now + step.settle + (code.periods + 0.6) * t + rules.guard;
        now = step.end;
        steps.push_back(step);
    }
    return steps;
}

std::string code_sources(const std::vector<Step>& steps, double ramp)
{
    if (steps.empty())
        throw MeasureError("the run has no codes");
    std::ostringstream out;
    auto source = [&](const std::string& name, const std::string& node, auto level) {
        bool last = level(steps.front());
        out << "V" << name << " " << node << " 0 pwl(0 " << (last ? "{vdd}" : "0");
        for (size_t s = 1; s < steps.size(); ++s) {
            bool now = level(steps[s]);
            if (now != last)
                out << " " << number(steps[s].start - ramp) << " " << (last ? "{vdd}" : "0") << " "
                    << number(steps[s].start) << " " << (now ? "{vdd}" : "0");
            last = now;
        }
        out << ")\n";
    };
    for (int k = 0; k < 6; ++k)
        source("band" + std::to_string(k), "BAND" + std::to_string(k), [k](const Step& s) { return band_bit(s.band, k); });
    for (int k = 0; k < 64; ++k)
        source("fine" + std::to_string(k), "FINE" + std::to_string(k), [k](const Step& s) { return k < s.fine; });
    for (int k = 0; k < 5; ++k)
        source("prop" + std::to_string(k), "PROP" + std::to_string(k), [k](const Step& s) { return band_bit(s.prop, k); });
    return out.str();
}

void check_tiling(const std::vector<Step>& steps, const std::vector<double>& time)
{
    if (steps.empty())
        throw MeasureError("the schedule has no steps");
    auto ns = [](double t) { return std::to_string(t * 1e9) + " ns"; };
    if (steps.front().start != 0.0)
        throw MeasureError("the schedule's first step (" + steps.front().name + ") starts at " +
                           ns(steps.front().start) + ", not at zero: a row is missing");
    for (size_t i = 1; i < steps.size(); ++i)
        if (std::fabs(steps[i].start - steps[i - 1].end) > 1e-6 * steps[i - 1].end)
            throw MeasureError("the schedule's step " + std::to_string(i + 1) + " (" + steps[i].name + ") starts at " +
                               ns(steps[i].start) + " where the step above ends at " + ns(steps[i - 1].end) +
                               ": a row is missing");
    if (time.empty() || std::fabs(time.back() - steps.back().end) > 1e-12 + 1e-6 * steps.back().end)
        throw MeasureError("the run ends at " + ns(time.empty() ? 0.0 : time.back()) + " and its schedule at " +
                           ns(steps.back().end) + ": a row of the schedule or the run's end is missing");
}

std::vector<DcoPoint> read_codes(const Table& wave, const std::vector<Step>& steps,
                                 const std::vector<std::string>& nodes, double vdd, double temperature_c,
                                 double guard)
{
    if (!(vdd > 0))
        throw MeasureError("the supply voltage must be given");
    if (nodes.empty())
        throw MeasureError("no ring node columns given");
    if (steps.empty())
        throw MeasureError("the schedule has no steps");
    check_tiling(steps, wave.columns[0]);
    const auto& time = wave.columns[0];

    std::vector<std::vector<double>> kinds;
    std::vector<double> merged;
    for (const auto& name : nodes)
        for (bool rising : {true, false}) {
            kinds.push_back(crossings(time, wave.column(name), vdd / 2, rising));
            merged.insert(merged.end(), kinds.back().begin(), kinds.back().end());
        }
    std::sort(merged.begin(), merged.end());

    std::vector<DcoPoint> points;
    for (const auto& step : steps) {
        if (step.periods == 0)
            continue;
        std::string where = step.name + " (" + code_name(step.band, step.fine, step.prop) + ")";
        double ready = step.start + step.settle;
        double last = step.end - guard;

        double first = last;
        for (const auto& edges : kinds) {
            auto it = std::lower_bound(edges.begin(), edges.end(), ready);
            if (it != edges.end())
                first = std::min(first, *it);
        }
        if (!(first < last))
            throw MeasureError(where + ": no ring edge after its settling");

        // The crossings of all kinds follow each other evenly, so a lost one leaves a gap of two
        // spacings. The check starts half a period before the settling ends, so that the first
        // crossing of the reading is covered too, and runs to the step's end.
        std::vector<double> reading(std::lower_bound(merged.begin(), merged.end(), ready),
                                    std::upper_bound(merged.begin(), merged.end(), last));
        double spacing = median_spacing(reading, where + ", ring crossings");
        window_edges(merged, std::max(ready - 0.5 * kinds.size() * spacing, step.start), step.end, spacing,
                     where + ", ring crossings");

        // each kind from its own first crossing after the settling
        std::vector<double> spans;
        for (size_t k = 0; k < kinds.size(); ++k) {
            const auto& edges = kinds[k];
            size_t start = std::lower_bound(edges.begin(), edges.end(), ready) - edges.begin();
            if (start + step.periods >= edges.size() || edges[start + step.periods] > last)
                continue;
            // a missing crossing would make one span a period longer than the others
            for (size_t j = start; j < start + step.periods; ++j) {
                double span = edges[j + 1] - edges[j];
                double mean = (edges[start + step.periods] - edges[start]) / step.periods;
                if (std::fabs(span / mean - 1) > 0.2)
                    throw MeasureError(where + ": the periods of " + nodes[k / 2] + " are not even");
            }
            spans.push_back(edges[start + step.periods] - edges[start]);
        }
        if (spans.size() < kinds.size() / 2)
            throw MeasureError(where + ": fewer than " + std::to_string(step.periods) +
                               " whole periods before the next code");

        // and a lost crossing in a single period shows against the other kinds
        auto sorted = spans;
        std::sort(sorted.begin(), sorted.end());
        double median = sorted[sorted.size() / 2];
        double sum = 0.0;
        for (double span : spans) {
            if (std::fabs(span / median - 1) > 0.2)
                throw MeasureError(where + ": the periods of the ring nodes are not even");
            sum += span;
        }
        points.push_back({step.band, step.fine, step.prop, temperature_c, step.periods / (sum / spans.size()) * 1e-9});
    }
    return points;
}

CoarseTable coarse_table(const std::vector<DcoPoint>& points)
{
    std::map<int, std::map<int, double>> by_band;
    for (const auto& point : points) {
        if (point.prop != prop_idle)
            throw MeasureError("a coarse point is not at prop 16");
        if (!(point.f_ghz > 0))
            throw MeasureError("a coarse frequency is not positive");
        by_band[point.band][point.fine] = 1e-9 / point.f_ghz;
    }
    CoarseTable table;
    for (const auto& [band, codes] : by_band) {
        auto mid = codes.find(32);
        if (mid != codes.end()) {
            table.bands.push_back(band);
            table.period_32.push_back(mid->second);
        }
        auto low = codes.find(fine_low), high = codes.find(fine_high);
        if (low != codes.end() && high != codes.end()) {
            if (!(high->second > low->second))
                throw MeasureError("band " + std::to_string(band) + ": f does not fall as the fine code rises");
            table.slope_bands.push_back(band);
            table.period_slope.push_back((high->second - low->second) / (fine_high - fine_low));
        }
    }
    if (table.bands.size() < 3)
        throw MeasureError("three bands read at fine 32 are needed at the least");
    if (table.slope_bands.empty())
        throw MeasureError("no band read at fine 8 and 56");
    for (size_t i = 1; i < table.bands.size(); ++i)
        if (!(table.period_32[i] > table.period_32[i - 1]))
            throw MeasureError("f does not fall as the band rises, at band " + std::to_string(table.bands[i]));
    return table;
}

double coarse_period(const CoarseTable& table, int band, double fine)
{
    // the three measured bands nearest the band, as a window that slides along the table
    size_t count = table.bands.size();
    size_t nearest = 0;
    for (size_t i = 0; i < count; ++i)
        if (std::abs(table.bands[i] - band) < std::abs(table.bands[nearest] - band))
            nearest = i;
    size_t first = nearest == 0 ? 0 : std::min(nearest - 1, count - 3);
    double period = 0.0;
    for (size_t i = first; i < first + 3; ++i) {
        double term = table.period_32[i];
        for (size_t j = first; j < first + 3; ++j)
            if (j != i)
                term *= static_cast<double>(band - table.bands[j]) / (table.bands[i] - table.bands[j]);
        period += term;
    }

    double slope = table.period_slope.front();
    if (table.slope_bands.size() > 1) {
        size_t i = 1;
        while (i + 1 < table.slope_bands.size() && table.slope_bands[i] < band)
            ++i;
        double share = static_cast<double>(band - table.slope_bands[i - 1]) / (table.slope_bands[i] - table.slope_bands[i - 1]);
        share = std::clamp(share, 0.0, 1.0);
        slope = table.period_slope[i - 1] + share * (table.period_slope[i] - table.period_slope[i - 1]);
    }
    return period + slope * (fine - 32);
}

Choice choose_code(const CoarseTable& table, double target_ghz)
{
    if (!(target_ghz > 0))
        throw MeasureError("the target must be given");
    double target = 1e-9 / target_ghz;
    Choice best{-1, 0.0};
    for (int band = 0; band < bands; ++band) {
        double at_32 = coarse_period(table, band, 32);
        double slope = coarse_period(table, band, 33) - at_32;
        double fine = 32 + (target - at_32) / slope;
        if (fine < fine_low || fine > fine_high)
            continue;
        if (best.band < 0 || std::fabs(fine - 32) < std::fabs(best.fine - 32))
            best = {band, fine};
    }
    if (best.band < 0)
        throw MeasureError("no band holds " + std::to_string(target_ghz) + " GHz with its fine code in 8 to 56");
    return best;
}

std::vector<int> neighbour_bands(int band)
{
    if (band < 0 || band >= bands)
        throw MeasureError("band " + std::to_string(band) + " is out of range");
    int low = std::clamp(band - 1, 0, bands - 3);
    return {low, low + 1, low + 2};
}

namespace {

// log f at fine 8, 32 and 56 of one band, prop 16 and one temperature
std::array<double, 3> band_curve(const std::vector<DcoPoint>& points, int band)
{
    std::array<double, 3> curve{};
    std::array<int, 3> seen{};
    const int codes[3] = {fine_low, 32, fine_high};
    for (const auto& point : points) {
        if (point.band != band || point.prop != prop_idle)
            continue;
        for (int i = 0; i < 3; ++i)
            if (point.fine == codes[i]) {
                if (seen[i]++)
                    throw MeasureError("band " + std::to_string(band) + " is read twice at fine " + std::to_string(codes[i]));
                curve[i] = std::log(point.f_ghz);
            }
    }
    for (int i = 0; i < 3; ++i)
        if (!seen[i])
            throw MeasureError("band " + std::to_string(band) + " has no reading at fine " + std::to_string(codes[i]));
    if (!(curve[1] < curve[0] && curve[2] < curve[1]))
        throw MeasureError("band " + std::to_string(band) + ": f does not fall as the fine code rises");
    return curve;
}

double curve_at(const std::array<double, 3>& curve, double fine)
{
    const double x[3] = {fine_low, 32, fine_high};
    double sum = 0.0;
    for (int i = 0; i < 3; ++i) {
        double term = curve[i];
        for (int j = 0; j < 3; ++j)
            if (j != i)
                term *= (fine - x[j]) / (x[i] - x[j]);
        sum += term;
    }
    return sum;
}

const DcoPoint& find_point(const std::vector<DcoPoint>& points, int band, int fine, int prop)
{
    const DcoPoint* found = nullptr;
    for (const auto& point : points)
        if (point.band == band && point.fine == fine && point.prop == prop) {
            if (found)
                throw MeasureError(code_name(band, fine, prop) + " is read twice");
            found = &point;
        }
    if (!found)
        throw MeasureError("no reading at " + code_name(band, fine, prop));
    return *found;
}

}  // namespace

double fine_for_frequency(const std::vector<DcoPoint>& points, int band, double f_ghz)
{
    auto curve = band_curve(points, band);
    double target = std::log(f_ghz);
    // the quadratic falls monotonically over the measured codes, so bisect there and a little beyond
    double low = 0, high = 64;
    if (curve_at(curve, low) < target || curve_at(curve, high) > target)
        throw MeasureError("band " + std::to_string(band) + " does not reach " + std::to_string(f_ghz) +
                           " GHz between fine 0 and 64");
    for (int i = 0; i < 80; ++i) {
        double mid = 0.5 * (low + high);
        if (curve_at(curve, mid) > target)
            low = mid;
        else
            high = mid;
    }
    return 0.5 * (low + high);
}

double curve_frequency(const std::vector<DcoPoint>& points, int band, double fine)
{
    return std::exp(curve_at(band_curve(points, band), fine));
}

double prop_factor(double f_prop0, double f_prop31)
{
    if (!(f_prop0 > 0) || !(f_prop31 > 0))
        throw MeasureError("a prop reading is not positive");
    // f31 / f0 = (1 + 15 k) / (1 - 16 k)
    double ratio = f_prop31 / f_prop0;
    return (ratio - 1) / (15 + 16 * ratio);
}

RatioFigures ratio_figures(const std::vector<DcoPoint>& points, int ratio, double ref_ghz)
{
    RatioFigures figures;
    figures.ratio = ratio;
    double target = ratio * ref_ghz;

    // the band that holds the target nearest fine 32 among those read at 8, 32 and 56
    std::set<int> read;
    for (const auto& point : points)
        read.insert(point.band);
    int best = -1;
    double best_fine = 0.0;
    for (int band : read) {
        double fine = 0.0;
        try {
            fine = fine_for_frequency(points, band, target);
        } catch (const MeasureError&) {
            continue;
        }
        if (fine < fine_low || fine > fine_high)
            continue;
        if (best < 0 || std::fabs(fine - 32) < std::fabs(best_fine - 32)) {
            best = band;
            best_fine = fine;
        }
    }
    if (best < 0)
        throw MeasureError("N = " + std::to_string(ratio) + ": no band read holds " + std::to_string(target) + " GHz");
    figures.band = best;
    figures.lock_fine = best_fine;

    // A hop keeps the period: the word moves to the code of the next band with the same f
    auto shift = [&](int other) {
        double f = std::exp(curve_at(band_curve(points, best), best_fine));
        return best_fine - fine_for_frequency(points, other, f);
    };
    figures.step_down_lsb = best > 0 && read.count(best - 1) ? -shift(best - 1) : 0.0;
    figures.step_up_lsb = read.count(best + 1) ? shift(best + 1) : 0.0;
    if (figures.step_down_lsb == 0.0 && figures.step_up_lsb == 0.0)
        throw MeasureError("N = " + std::to_string(ratio) + ": no neighbour of band " + std::to_string(best) + " was read");

    auto curve = band_curve(points, best);
    figures.fine_lsb_pct = 100 * (std::exp(curve_at(curve, best_fine) - curve_at(curve, best_fine + 1)) - 1);

    // prop readings at the lock code, the one nearest the band's fine code for the target
    const DcoPoint* prop0 = nullptr;
    const DcoPoint* prop31 = nullptr;
    for (const auto& point : points) {
        if (point.band != best)
            continue;
        if (point.prop == 0 && (!prop0 || std::fabs(point.fine - best_fine) < std::fabs(prop0->fine - best_fine)))
            prop0 = &point;
    }
    if (!prop0)
        throw MeasureError("N = " + std::to_string(ratio) + ": no prop 0 reading in band " + std::to_string(best));
    prop31 = &find_point(points, best, prop0->fine, 31);
    figures.prop_lsb_ppm = 1e6 * prop_factor(find_point(points, best, prop0->fine, 0).f_ghz, prop31->f_ghz);
    return figures;
}

Latency read_latency(const Table& wave, const std::string& clock, const std::string& fb, const std::string& ckd4,
                     double vdd, double from, double to)
{
    const auto& time = wave.columns[0];
    if (!(to > from) || from < time.front() || to > time.back())
        throw MeasureError("the latency window lies outside the run");
    auto clocks = rising_edges(time, wave.column(clock), vdd / 2);
    if (clocks.size() < 2)
        throw MeasureError("no clock edges");

    // A lost clock crossing would pair a follower with the clock edge a period earlier, so the clock
    // must hold every edge over the window and around each follower.
    auto inside = window_edges(clocks, from, to, 0.0, "the clock " + clock);
    double clock_period = median_spacing(inside, "the clock " + clock);

    // each edge follows the last clock edge before it by less than 0.8 of a clock period
    auto follow = [&](const std::vector<double>& edges, const std::string& name, int& count) {
        double sum = 0.0;
        std::vector<double> taken;
        for (double edge : edges) {
            if (edge < from || edge > to)
                continue;
            auto it = std::lower_bound(clocks.begin(), clocks.end(), edge);
            if (it == clocks.begin() || it == clocks.end())
                throw MeasureError(name + " edge at " + std::to_string(edge * 1e9) + " ns has no clock edge around it");
            double delay = edge - *(it - 1);
            double period = *it - *(it - 1);
            if (period > 1.5 * clock_period)
                throw MeasureError(name + " edge at " + std::to_string(edge * 1e9) + " ns: a clock edge is missing between " +
                                   std::to_string(*(it - 1) * 1e9) + " and " + std::to_string(*it * 1e9) + " ns");
            if (delay > 0.8 * period)
                throw MeasureError(name + " edge at " + std::to_string(edge * 1e9) +
                                   " ns follows its clock edge by most of a period, so the edge that made it is unclear");
            sum += delay;
            ++count;
            taken.push_back(edge);
        }
        if (count == 0)
            throw MeasureError("no " + name + " edge in the window");
        // every follower edge between the first and the last
        if (taken.size() > 1)
            window_edges(taken, taken.front(), taken.back(), 0.0, name);
        return sum / count * 1e12;
    };
    Latency latency;
    latency.divider_ps = follow(rising_edges(time, wave.column(fb), vdd / 2), "FB", latency.fb_edges);
    latency.ckd4_ps = follow(rising_edges(time, wave.column(ckd4), vdd / 2), "CKD4", latency.ckd4_edges);
    return latency;
}

Decision read_decision(const Table& wave, const std::string& ref, const std::string& fb, const std::string& late,
                       double vdd, double sample_after)
{
    const auto& time = wave.columns[0];
    auto ref_edges = rising_edges(time, wave.column(ref), vdd / 2);
    auto fb_edges = rising_edges(time, wave.column(fb), vdd / 2);
    if (ref_edges.size() != 1 || fb_edges.size() != 1)
        throw MeasureError("a comparison needs one REF and one FB edge, not " + std::to_string(ref_edges.size()) +
                           " and " + std::to_string(fb_edges.size()));
    Decision decision;
    decision.error_ps = (fb_edges[0] - ref_edges[0]) * 1e12;
    double later = std::max(ref_edges[0], fb_edges[0]);
    double sample = later + sample_after;
    if (sample > time.back())
        throw MeasureError("the run ends before LATE is sampled");

    const auto& value = wave.column(late);
    size_t at = std::lower_bound(time.begin(), time.end(), sample) - time.begin();
    decision.late = value[at] > vdd / 2 ? 1 : 0;
    double start = value[0] > vdd / 2 ? 1 : 0;
    if (decision.late != start) {
        auto edges = crossings(time, value, vdd / 2, decision.late == 1);
        auto it = std::lower_bound(edges.begin(), edges.end(), std::min(ref_edges[0], fb_edges[0]));
        if (it == edges.end() || *it > sample)
            throw MeasureError("LATE moved but no crossing was found");
        decision.delay_ps = (edges.back() - later) * 1e12;
    }
    return decision;
}

DetectorFigures detector_figures(std::vector<Decision> decisions)
{
    if (decisions.size() < 2)
        throw MeasureError("two decisions are needed at the least");
    std::sort(decisions.begin(), decisions.end(),
              [](const Decision& a, const Decision& b) { return a.error_ps < b.error_ps; });

    // largest error decided early and smallest decided late
    double early = -1e300, late = 1e300;
    DetectorFigures figures;
    for (const auto& decision : decisions) {
        if (decision.late == 0)
            early = std::max(early, decision.error_ps);
        else
            late = std::min(late, decision.error_ps);
        figures.slowest_ps = std::max(figures.slowest_ps, decision.delay_ps);
    }
    if (early < -1e299 || late > 1e299)
        throw MeasureError("every decision has one sign, so the offset lies outside the errors tried");
    if (early < late) {
        figures.offset_ps = 0.5 * (early + late);
        figures.window_ps = 0.0;
        figures.resolution_ps = late - early;
    } else {
        // Not monotonic: the window spans the first late to the last early decision. An error where
        // the arbiter does not fire leaves LATE as it was, so runs from both states show it as both.
        figures.offset_ps = 0.5 * (early + late);
        figures.window_ps = early - late;
        double below = late, above = early;
        for (const auto& decision : decisions) {
            if (decision.error_ps < late)
                below = decision.error_ps;
            if (decision.error_ps > early && above == early)
                above = decision.error_ps;
        }
        figures.resolution_ps = std::max(late - below, above - early);
    }
    // near the offset the arbiter resolves slowly, which the loop sees only as a rare late decision
    for (const auto& decision : decisions)
        if (std::fabs(decision.error_ps - figures.offset_ps) >= 1.0)
            figures.delay_ps = std::max(figures.delay_ps, decision.delay_ps);
    if (figures.delay_ps <= 0)
        throw MeasureError("no decision 1 ps or more from the offset moved LATE, so there is no delay");
    return figures;
}

int wake_preset(int ratio)
{
    if (ratio < 12 || ratio > 18)
        throw MeasureError("the ratio must lie within 12 to 18, not " + std::to_string(ratio));
    return ratio - 6;
}

std::string divider_sources(int ratio)
{
    int preset = wake_preset(ratio);
    int m = ratio >= 16 ? 4 : 3;
    int s = ratio - 4 * m;
    auto level = [](bool high) { return high ? "{vdd}" : "0"; };
    std::ostringstream out;
    out << "* N = " << ratio << " (M = " << m << ", S = " << s << "), wake preset " << preset << "\n";
    out << "Vdiv_m DIV_M 0 " << level(m == 4) << "\n";
    for (int k = 0; k < 2; ++k)
        out << "Vdiv_s" << k << " DIV_S" << k << " 0 " << level(band_bit(s, k)) << "\n";
    for (int k = 0; k < 4; ++k)
        out << "Vdiv_p" << k << " DIV_P" << k << " 0 " << level(band_bit(preset, k)) << "\n";
    return out.str();
}

std::vector<Comparison> read_wake(const Table& wave, const std::string& ref, const std::string& fb,
                                  const std::string& late, const std::string& reset, double vdd,
                                  double sample_after, int count)
{
    if (count < 1)
        throw MeasureError("a wake run needs at least one comparison");
    const auto& time = wave.columns[0];
    auto falls = crossings(time, wave.column(reset), vdd / 2, false);
    if (falls.size() != 1)
        throw MeasureError("PFD_RST must fall once, not " + std::to_string(falls.size()) + " times");
    double release = falls[0];
    auto ref_edges = rising_edges(time, wave.column(ref), vdd / 2);
    auto fb_edges = rising_edges(time, wave.column(fb), vdd / 2);
    const auto& value = wave.column(late);

    std::vector<Comparison> comparisons;
    if (ref_edges.size() < 2)
        throw MeasureError("fewer than two REF edges");
    double period = ref_edges[1] - ref_edges[0];
    if (!(period > 0))
        throw MeasureError("the REF period is not positive");
    for (size_t i = 2; i < ref_edges.size(); ++i)
        if (std::fabs(ref_edges[i] - ref_edges[i - 1] - period) > 0.01 * period)
            throw MeasureError("the REF edges at " + std::to_string(ref_edges[i - 1] * 1e9) + " and " +
                               std::to_string(ref_edges[i] * 1e9) + " ns are not a period apart");
    // FB edges after the release, in order: comparison k takes the k-th, which must lie within a tenth
    // of a period of its REF edge. The wake preset puts the first FB edge near REF, so an edge further
    // off is a lost or extra crossing; the run leaves room for FB up to that late.
    std::vector<double> fb_after;
    for (double f : fb_edges)
        if (f > release)
            fb_after.push_back(f);
    const double reach = 0.1 * period;
    auto ns = [](double t) { return std::to_string(t * 1e9) + " ns"; };
    for (double edge : ref_edges) {
        if (edge < release)
            continue;
        if (static_cast<int>(comparisons.size()) == count)
            break;
        size_t k = comparisons.size();
        if (k >= fb_after.size() && time.back() < edge + reach)
            throw MeasureError("no FB edge after the REF edge at " + ns(edge) + " before the run ends at " +
                               ns(time.back()));
        if (k >= fb_after.size() || fb_after[k] > edge + 0.5 * period)
            throw MeasureError("no FB edge within half a period of the REF edge at " + ns(edge));
        double fb = fb_after[k];
        if (fb < edge - 0.5 * period)
            throw MeasureError("the FB edge at " + ns(fb) + " has no REF edge within half a period");
        if (std::fabs(fb - edge) > reach)
            throw MeasureError("the FB edge at " + ns(fb) + " lies " + std::to_string((fb - edge) * 1e12) +
                               " ps from the REF edge at " + ns(edge) + ", beyond the tenth of a period that a wake "
                               "leaves: an FB crossing is lost or extra");
        if (k + 1 < fb_after.size() && fb_after[k + 1] < edge + 0.5 * period)
            throw MeasureError("two FB edges within half a period of the REF edge at " + ns(edge));
        double sample = std::max(edge, fb) + sample_after;
        if (sample > time.back())
            throw MeasureError("the run ends before comparison " + std::to_string(k + 1) + " is sampled");
        size_t at = std::lower_bound(time.begin(), time.end(), sample) - time.begin();
        comparisons.push_back({edge, (fb - edge) * 1e12, value[at] > vdd / 2 ? 1 : 0});
    }
    if (static_cast<int>(comparisons.size()) < count)
        throw MeasureError("only " + std::to_string(comparisons.size()) + " comparisons of " + std::to_string(count));
    return comparisons;
}

std::vector<WakeError> wake_errors(const std::vector<WakeRun>& runs, const std::vector<int>& ratios,
                                   double temperature_c, double ref_period_ps)
{
    std::vector<WakeError> errors;
    for (int ratio : ratios) {
        WakeError error;
        error.ratio = ratio;
        int early = 0, late = 0;
        for (const WakeRun& run : runs) {
            if (run.ratio != ratio)
                continue;
            std::string where = "the wake run at N = " + std::to_string(ratio);
            if (!std::isfinite(run.first_error_ps) || std::fabs(run.first_error_ps) >= 0.5 * ref_period_ps)
                throw MeasureError(where + " has no first error within half a reference period");
            if (run.temperature_c < temperature_c) {
                error.early_ps = run.first_error_ps;
                ++early;
            } else if (run.temperature_c > temperature_c) {
                error.late_ps = run.first_error_ps;
                ++late;
            } else {
                throw MeasureError(where + " ran at the corner's own temperature");
            }
        }
        if (early != 1 || late != 1)
            throw MeasureError("N = " + std::to_string(ratio) + " needs one wake run colder and one hotter than the corner, not " +
                               std::to_string(early) + " and " + std::to_string(late));
        errors.push_back(error);
    }
    for (const WakeRun& run : runs)
        if (std::find(ratios.begin(), ratios.end(), run.ratio) == ratios.end())
            throw MeasureError("a wake run at N = " + std::to_string(run.ratio) + ", which is not one of the bench's ratios");
    return errors;
}

namespace {

const char* noise_keys[] = {"dco_white_fm_ps2_per_ns", "dco_flicker_fm", "noise_source", "reference_jitter_ps",
                            "detector_jitter_ps", "divider_jitter_ps"};

}  // namespace

namespace {

// A value as noisefit writes it (%.4e)
bool noisefit_form(const std::string& word)
{
    static const std::regex form(R"(-?\d\.\d{4}e[+-]\d{2,3})");
    return std::regex_match(word, form);
}

}  // namespace

std::vector<std::string> parse_noise_lines(const std::string& text)
{
    std::istringstream lines(text);
    std::string line;
    std::vector<std::string> kept;
    std::set<std::string> seen;
    std::vector<std::string> sources;
    int row = 0;
    while (std::getline(lines, line)) {
        ++row;
        std::string where = "noise line " + std::to_string(row);
        auto hash = line.find('#');
        std::string body = line.substr(0, hash);
        std::istringstream words(body);
        std::string key, word;
        if (!(words >> key))
            continue;
        bool known = false;
        for (const char* name : noise_keys)
            known = known || key == name;
        if (!known)
            throw MeasureError(where + ": '" + key + "' is not a noise key");
        if (key != "noise_source" && !seen.insert(key).second)
            throw MeasureError(where + ": " + key + " is given twice");
        int values = 0;
        bool named = key != "noise_source";
        bool fitted = key.rfind("dco_", 0) == 0 || key == "noise_source";
        while (words >> word) {
            if (!named) {
                named = true;
                sources.push_back(word);
                continue;
            }
            parse_number(word, where);
            if (fitted && !noisefit_form(word))
                throw MeasureError(where + ": '" + word + "' is not written as the noise fit writes its values "
                                   "(4 digits after the point), so the line was cut");
            ++values;
        }
        if (values != (key == "noise_source" ? 2 : 1))
            throw MeasureError(where + ": " + key + " has " + std::to_string(values) + " numbers");
        kept.push_back(line);
    }

    // the noise runs' whole result: the ring's totals, every source in order and the reference
    for (const char* key : {"dco_white_fm_ps2_per_ns", "dco_flicker_fm", "reference_jitter_ps"})
        if (!seen.count(key))
            throw MeasureError("the noise lines have no " + std::string(key));
    const auto& groups = noise_groups();
    if (sources != groups) {
        std::string listed;
        for (const auto& name : sources)
            listed += " " + name;
        std::string wanted;
        for (const auto& name : groups)
            wanted += " " + name;
        throw MeasureError("the noise sources are" + (listed.empty() ? std::string(" none") : listed) + ", not" +
                           wanted);
    }
    return kept;
}

std::string format_params(const Params& params)
{
    if (params.corner.empty() || !(params.vdd > 0) || !(params.ref_period_ps > 0))
        throw MeasureError("the corner, supply and reference period must be given");
    if (params.dco.size() < 2)
        throw MeasureError("two DCO points are needed at the least");
    if (params.noise_lines.empty())
        throw MeasureError("the parameter file needs the noise runs' lines");
    std::ostringstream out;
    char line[160];
    out << "# SISTEL loop model parameters, corner " << params.corner
        << " (generated by build/meas/modelfit from the model bench's runs)\n";
    out << "corner " << params.corner << "\n";
    std::snprintf(line, sizeof line, "temperature_c %g\nvdd %g\nref_period_ps %g\n", params.temperature_c, params.vdd,
                  params.ref_period_ps);
    out << line;
    for (const auto& point : params.dco) {
        if (!(point.f_ghz > 0))
            throw MeasureError("a DCO point has no frequency");
        std::snprintf(line, sizeof line, "dco %d %d %d %g %.7f\n", point.band, point.fine, point.prop,
                      point.temperature_c, point.f_ghz);
        out << line;
    }
    std::snprintf(line, sizeof line,
                  "divider_latency_ps %.2f\nckd4_latency_ps %.2f\ndetector_offset_ps %.3f\ndetector_window_ps %.3f\n"
                  "detector_delay_ps %.1f\n",
                  params.divider_latency_ps, params.ckd4_latency_ps, params.detector_offset_ps,
                  params.detector_window_ps, params.detector_delay_ps);
    out << line;
    for (const WakeError& wake : params.wakes) {
        std::snprintf(line, sizeof line, "wake_error_ps %d %.2f %.2f\n", wake.ratio, wake.early_ps, wake.late_ps);
        out << line;
    }
    for (const auto& noise : params.noise_lines)
        out << noise << "\n";
    if (!params.source.empty())
        out << "source " << params.source << "\n";
    return out.str();
}

}  // namespace meas
