#include "dco_table.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

namespace model {

namespace {

constexpr double fine_centre = 32.0;
constexpr int fine_codes = 65;

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// least-squares polynomial of the given order in x, by the normal equations
std::vector<double> fit_polynomial(const std::vector<double>& x, const std::vector<double>& y, int order)
{
    int size = order + 1;
    std::vector<std::vector<double>> a(size, std::vector<double>(size + 1, 0.0));
    for (size_t k = 0; k < x.size(); ++k) {
        std::vector<double> power(2 * size, 1.0);
        for (int i = 1; i < 2 * size; ++i)
            power[i] = power[i - 1] * x[k];
        for (int i = 0; i < size; ++i) {
            for (int j = 0; j < size; ++j)
                a[i][j] += power[i + j];
            a[i][size] += power[i] * y[k];
        }
    }
    for (int i = 0; i < size; ++i) {
        int pivot = i;
        for (int r = i + 1; r < size; ++r)
            if (std::fabs(a[r][i]) > std::fabs(a[pivot][i]))
                pivot = r;
        std::swap(a[i], a[pivot]);
        if (std::fabs(a[i][i]) < 1e-300)
            throw ModelError("dco table: the fine codes of a band do not determine its fit");
        for (int r = 0; r < size; ++r) {
            if (r == i)
                continue;
            double factor = a[r][i] / a[i][i];
            for (int c = i; c <= size; ++c)
                a[r][c] -= factor * a[i][c];
        }
    }
    std::vector<double> coefficient(size);
    for (int i = 0; i < size; ++i)
        coefficient[i] = a[i][size] / a[i][i];
    return coefficient;
}

}  // namespace

double DcoTable::Curve::period_ps(double fine) const
{
    double period;
    if (order == 0) {
        period = periods[0] + borrowed_slope_ps * (fine - fines[0]);
    } else {
        double x = fine - fine_centre;
        period = coefficient[0] + x * (coefficient[1] + x * coefficient[2]);
    }
    if (period <= 0.0)
        throw ModelError("dco table: band " + std::to_string(band) + " reaches a zero period");
    return period;
}

double DcoTable::Curve::log_f(double fine) const
{
    return std::log(1000.0 / period_ps(fine));
}

// period slope in ps per fine LSB
double DcoTable::Curve::slope(double fine) const
{
    if (order == 0)
        return borrowed_slope_ps;
    return coefficient[1] + 2.0 * (fine - fine_centre) * coefficient[2];
}

DcoTable::DcoTable(const Params& params)
    : nominal_temperature_c_(params.temperature_c),
      cache_(64 * fine_codes, std::numeric_limits<double>::quiet_NaN())
{
    // fine curves at prop 16 and the corner's temperature
    for (const DcoPoint& point : params.dco) {
        if (point.prop != 16 || point.temperature_c != nominal_temperature_c_)
            continue;
        Curve& curve = curves_[point.band];
        curve.band = point.band;
        curve.fines.push_back(point.fine);
        curve.periods.push_back(1000.0 / point.f_ghz);
    }
    if (curves_.empty())
        throw ModelError(params.path + ": no dco point at prop 16 and the corner's temperature");

    bool any_slope = false;
    for (auto& [band, curve] : curves_) {
        curve.order = std::min<int>(2, static_cast<int>(curve.fines.size()) - 1);
        if (curve.order == 0)
            continue;
        any_slope = true;
        std::vector<double> x;
        for (double fine : curve.fines)
            x.push_back(fine - fine_centre);
        std::vector<double> c = fit_polynomial(x, curve.periods, curve.order);
        for (size_t i = 0; i < c.size(); ++i)
            curve.coefficient[i] = c[i];
        if (curve.slope(fine_centre) <= 0.0)
            throw ModelError(params.path + ": band " + std::to_string(band) +
                             " is not slower at a higher fine code");
    }
    if (!any_slope)
        throw ModelError(params.path + ": no band has two fine codes at prop 16, so the fine slope is unknown");

    for (auto& [band, curve] : curves_) {
        if (curve.order != 0)
            continue;
        int nearest = -1;
        for (const auto& [other, candidate] : curves_)
            if (candidate.order > 0 && (nearest < 0 || std::abs(other - band) < std::abs(nearest - band)))
                nearest = other;
        curve.borrowed_from = nearest;
        curve.borrowed_slope_ps = curves_.at(nearest).slope(curve.fines[0]);
    }

    // prop factor from the points at other prop codes, one slope for each side of 16: the bank is
    // binary, so the codes below 16 drop its largest unit and those above add the smaller ones
    // (18.9 and 21.1 ppm in the loop bench's ss run). A side without points takes the other's.
    double numerator[2] = {0.0, 0.0};
    double denominator[2] = {0.0, 0.0};
    for (const DcoPoint& point : params.dco) {
        if (point.prop == 16 || point.temperature_c != nominal_temperature_c_)
            continue;
        double ratio = point.f_ghz / std::exp(log_base(point.band, point.fine)) - 1.0;
        int side = point.prop < 16 ? 0 : 1;
        numerator[side] += ratio * (point.prop - 16);
        denominator[side] += (point.prop - 16.0) * (point.prop - 16.0);
        ++side_points_[side];
    }
    prop_points_ = side_points_[0] + side_points_[1];
    if (prop_points_ > 0) {
        prop_gain_ = (numerator[0] + numerator[1]) / (denominator[0] + denominator[1]);
        for (int side = 0; side < 2; ++side)
            side_gain_[side] = side_points_[side] > 0 ? numerator[side] / denominator[side] : prop_gain_;
    }

    // temperature factor, one mean a measured temperature
    std::map<double, std::pair<double, int>> sums;
    for (const DcoPoint& point : params.dco) {
        if (point.temperature_c == nominal_temperature_c_)
            continue;
        if (point.prop != 16 && prop_points_ == 0)
            throw ModelError(params.path + ":" + std::to_string(point.line) +
                             ": a point at another temperature and prop needs the prop fit, which has no points");
        double log_ratio = std::log(point.f_ghz) - log_base(point.band, point.fine) - std::log(prop_factor(point.prop));
        sums[point.temperature_c].first += log_ratio;
        sums[point.temperature_c].second += 1;
    }
    temperature_logs_[nominal_temperature_c_] = 0.0;
    for (const auto& [temperature, sum] : sums)
        temperature_logs_[temperature] = sum.first / sum.second;

    // residuals
    double worst_base = 0.0;
    double worst_prop = 0.0;
    double worst_temperature = 0.0;
    for (const DcoPoint& point : params.dco) {
        double fitted = frequency_ghz(point.band, point.fine, point.prop, point.temperature_c);
        double residual = std::fabs(fitted / point.f_ghz - 1.0) * 1e6;
        if (point.temperature_c != nominal_temperature_c_)
            worst_temperature = std::max(worst_temperature, residual);
        else if (point.prop != 16)
            worst_prop = std::max(worst_prop, residual);
        else
            worst_base = std::max(worst_base, residual);
    }

    std::string bands;
    for (const auto& [band, curve] : curves_) {
        char text[120];
        double low = *std::min_element(curve.fines.begin(), curve.fines.end());
        double high = *std::max_element(curve.fines.begin(), curve.fines.end());
        if (curve.order == 0)
            std::snprintf(text, sizeof text, " %d (fine %.0f, slope of band %d)", band, low, curve.borrowed_from);
        else
            std::snprintf(text, sizeof text, " %d (fine %.0f to %.0f, %s)", band, low, high,
                          curve.order == 1 ? "linear" : "quadratic");
        bands += text;
    }
    notes_.push_back("dco table: measured bands" + bands);
    notes_.push_back(format("dco table: worst residual %.1f ppm at prop 16, %.1f ppm at other prop codes, "
                            "%.1f ppm at other temperatures",
                            worst_base, worst_prop, worst_temperature));
    if (prop_points_ > 0)
        notes_.push_back(format("dco table: prop LSB %.2f ppm of f below 16 (%.0f points), %.2f above (%.0f points)",
                                -side_gain_[0] * 1e6, double(side_points_[0]), -side_gain_[1] * 1e6,
                                double(side_points_[1])));
    else
        notes_.push_back("dco table: no point at another prop code, so the loop cannot run on this table");
    for (const auto& [temperature, log_ratio] : temperature_logs_)
        if (temperature != nominal_temperature_c_)
            notes_.push_back(format("dco table: %+.1f C moves a frozen code by %+.3f %%",
                                    temperature - nominal_temperature_c_, (std::exp(log_ratio) - 1.0) * 100.0));
    notes_.push_back(format("dco table reach: fine 0 to 64 in every band (extrapolated beyond a band's measured "
                            "codes), bands up to %.0f beyond the measured ones, temperatures up to %.0f C beyond",
                            band_reach, temperature_reach_c));
}

double DcoTable::curve_log(int band, double fine) const
{
    if (band < 0 || band > 63)
        throw ModelError("dco table: band " + std::to_string(band) + " does not exist");
    if (!(fine >= 0.0 && fine <= 64.0))
        throw ModelError("dco table: fine code " + std::to_string(fine) + " is outside 0 to 64");
    auto exact = curves_.find(band);
    if (exact != curves_.end())
        return exact->second.log_f(fine);

    auto above = curves_.upper_bound(band);
    if (above != curves_.begin() && above != curves_.end()) {
        auto below = std::prev(above);
        double share = static_cast<double>(band - below->first) / (above->first - below->first);
        return below->second.log_f(fine) * (1.0 - share) + above->second.log_f(fine) * share;
    }

    // beyond the measured bands, from the two nearest
    int lowest = curves_.begin()->first;
    int highest = curves_.rbegin()->first;
    int distance = band < lowest ? lowest - band : band - highest;
    if (curves_.size() < 2 || distance > band_reach)
        throw ModelError("dco table: band " + std::to_string(band) + " is beyond the measured bands " +
                         std::to_string(lowest) + " to " + std::to_string(highest));
    auto first = band < lowest ? curves_.begin() : std::prev(curves_.end(), 2);
    auto second = std::next(first);
    double share = static_cast<double>(band - first->first) / (second->first - first->first);
    return first->second.log_f(fine) * (1.0 - share) + second->second.log_f(fine) * share;
}

void DcoTable::set_band_step(int anchor, double step_lsb)
{
    if (anchor < 1 || anchor > 62 || !reaches_band(anchor - 1) || !reaches_band(anchor + 1))
        throw ModelError("dco table: a band step needs the bands either side of band " + std::to_string(anchor));
    if (!(step_lsb > 0.0 && step_lsb < 64.0))
        throw ModelError("dco table: a band step must lie between 0 and 64 fine LSB");
    std::fill(cache_.begin(), cache_.end(), std::numeric_limits<double>::quiet_NaN());
    double slope_ps = (std::exp(-curve_log(anchor, 64.0)) - std::exp(-curve_log(anchor, 0.0))) * 1000.0 / 64.0;
    step_anchor_ = anchor;
    step_ps_ = step_lsb * slope_ps;
}

double DcoTable::log_base(int band, double fine) const
{
    if (step_anchor_ >= 0 && std::abs(band - step_anchor_) == 1)
        return -std::log(std::exp(-curve_log(step_anchor_, fine)) + (band - step_anchor_) * step_ps_ / 1000.0);
    double whole = std::floor(fine);
    if (whole == fine && band >= 0 && band < 64 && fine >= 0.0 && fine <= 64.0) {
        double& cached = cache_[band * fine_codes + static_cast<int>(whole)];
        if (std::isnan(cached))
            cached = curve_log(band, fine);
        return cached;
    }
    return curve_log(band, fine);
}

double DcoTable::prop_factor(int prop) const
{
    if (prop == 16)
        return 1.0;
    if (prop_points_ == 0)
        throw ModelError("dco table: prop code " + std::to_string(prop) + " needs a prop fit, which has no points");
    return 1.0 + side_gain_[prop < 16 ? 0 : 1] * (prop - 16);
}

double DcoTable::temperature_factor(double temperature_c) const
{
    if (temperature_c == nominal_temperature_c_)
        return 1.0;
    if (temperature_logs_.size() < 2)
        throw ModelError("dco table: no point at another temperature, so the drift is unknown");
    double lowest = temperature_logs_.begin()->first;
    double highest = temperature_logs_.rbegin()->first;
    if (temperature_c < lowest - temperature_reach_c || temperature_c > highest + temperature_reach_c) {
        char text[160];
        std::snprintf(text, sizeof text, "dco table: %.2f C is beyond the measured %.1f to %.1f C", temperature_c,
                      lowest, highest);
        throw ModelError(text);
    }
    auto above = temperature_logs_.upper_bound(temperature_c);
    if (above == temperature_logs_.begin())
        ++above;
    if (above == temperature_logs_.end())
        --above;
    auto below = std::prev(above);
    double share = (temperature_c - below->first) / (above->first - below->first);
    return std::exp(below->second * (1.0 - share) + above->second * share);
}

double DcoTable::frequency_ghz(int band, double fine, int prop, double temperature_c) const
{
    return std::exp(log_base(band, fine)) * prop_factor(prop) * temperature_factor(temperature_c);
}

double DcoTable::fine_for(int band, double f_ghz, int prop, double temperature_c) const
{
    double low = 0.0;
    double high = 64.0;
    double fast = frequency_ghz(band, low, prop, temperature_c);
    double slow = frequency_ghz(band, high, prop, temperature_c);
    if (f_ghz > fast || f_ghz < slow) {
        char text[160];
        std::snprintf(text, sizeof text, "dco table: %.6f GHz is outside band %d (%.6f to %.6f GHz)", f_ghz, band,
                      slow, fast);
        throw ModelError(text);
    }
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        if (frequency_ghz(band, middle, prop, temperature_c) > f_ghz)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

double DcoTable::band_step(int from, int to, double fine) const
{
    double f = frequency_ghz(from, fine, 16, nominal_temperature_c_);
    return fine_for(to, f, 16, nominal_temperature_c_) - fine;
}

bool DcoTable::reaches_band(int band) const
{
    try {
        curve_log(band, fine_centre);
        return true;
    } catch (const ModelError&) {
        return false;
    }
}

// band whose code of the given fine comes closest to f
int DcoTable::nearest_band(double f_ghz, double fine) const
{
    int best = -1;
    double error = 0.0;
    for (int band = 0; band < 64; ++band) {
        if (!reaches_band(band))
            continue;
        double distance = std::fabs(log_base(band, fine) - std::log(f_ghz));
        if (best < 0 || distance < error) {
            best = band;
            error = distance;
        }
    }
    if (best < 0)
        throw ModelError("dco table: no band is within reach");
    return best;
}

std::vector<std::string> DcoTable::summary() const
{
    return notes_;
}

}  // namespace model
