#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace meas {

std::vector<CycleError> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& fb_edges)
{
    if (ref_edges.size() < 2)
        throw MeasureError("REF has fewer than 2 rising edges");
    if (fb_edges.empty())
        throw MeasureError("FB has no rising edge");

    std::vector<double> intervals;
    for (size_t k = 1; k < ref_edges.size(); ++k)
        intervals.push_back(ref_edges[k] - ref_edges[k - 1]);
    std::vector<double> sorted = intervals;
    std::nth_element(sorted.begin(), sorted.begin() + sorted.size() / 2, sorted.end());
    double tref = sorted[sorted.size() / 2];
    for (size_t k = 0; k < intervals.size(); ++k)
        if (std::fabs(intervals[k] / tref - 1) > 0.01)
            throw MeasureError("REF interval of " + std::to_string(intervals[k] * 1e9) + " ns after the edge at " +
                               std::to_string(ref_edges[k] * 1e9) + " ns against a period of " +
                               std::to_string(tref * 1e9) + " ns: an edge is missing or extra");

    std::vector<CycleError> cycles;
    for (double ref : ref_edges) {
        auto from = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref - tref / 2);
        auto to = std::upper_bound(fb_edges.begin(), fb_edges.end(), ref + tref / 2);
        if (to - from != 1)
            throw MeasureError(std::to_string(to - from) + " FB edges within half a reference period of the REF edge at " +
                               std::to_string(ref * 1e9) + " ns, not one");
        cycles.push_back({ref, *from - ref});
    }
    return cycles;
}

double worst_error(const std::vector<CycleError>& cycles, int window)
{
    if (window < 1 || cycles.size() < static_cast<size_t>(window))
        throw MeasureError("fewer than " + std::to_string(window) + " reference cycles");
    double worst = 0.0;
    for (size_t i = cycles.size() - window; i < cycles.size(); ++i)
        worst = std::max(worst, std::fabs(cycles[i].error));
    return worst;
}

double frequency_ratio(const std::vector<double>& out_edges, double start, double stop, int ref_cycles)
{
    auto first = std::lower_bound(out_edges.begin(), out_edges.end(), start);
    auto last = std::upper_bound(out_edges.begin(), out_edges.end(), stop);
    if (first == out_edges.begin() || last == out_edges.end() || last == out_edges.begin())
        throw MeasureError("the output has no edge on one side of the window");
    --last;
    if (last < first)
        throw MeasureError("the output has no edge inside the window");

    double whole = static_cast<double>(last - first);
    double head = (*first - start) / (*first - *(first - 1));
    double tail = (stop - *last) / (*(last + 1) - *last);
    return (whole + head + tail) / ref_cycles;
}

double mean_power(const std::vector<double>& time, const std::vector<double>& current, double vdd,
                  double start, double stop)
{
    // ngspice gives a source's current into its positive terminal, so a supply draws negative current
    double power = -vdd * window_mean(time, current, start, stop);
    if (!(power > 0))
        throw MeasureError("the supply delivers no power: check the current's column and sign");
    return power;
}

double spur_dbc(const std::vector<double>& out_edges, double start, double stop, double f_mod)
{
    std::vector<double> edges;
    for (double t : out_edges)
        if (t >= start && t <= stop)
            edges.push_back(t);
    if (edges.size() < 8)
        throw MeasureError("too few output edges for the spur");

    // least-squares line through the edge times, then the residual's component at f_mod
    const double n = static_cast<double>(edges.size());
    double sum_j = 0, sum_t = 0, sum_jj = 0, sum_jt = 0;
    for (size_t j = 0; j < edges.size(); ++j) {
        sum_j += j;
        sum_t += edges[j];
        sum_jj += double(j) * j;
        sum_jt += j * edges[j];
    }
    double period = (n * sum_jt - sum_j * sum_t) / (n * sum_jj - sum_j * sum_j);
    double offset = (sum_t - period * sum_j) / n;

    std::complex<double> sum = 0;
    for (size_t j = 0; j < edges.size(); ++j) {
        double residual = edges[j] - (offset + period * j);
        sum += residual * std::polar(1.0, -2 * M_PI * f_mod * edges[j]);
    }
    double amplitude = 2 * std::abs(sum) / n;
    double beta = 2 * M_PI * amplitude / period;
    if (beta <= 0)
        return -300.0;
    return std::max(-300.0, 20 * std::log10(beta / 2));
}

namespace {

struct Edges {
    std::vector<double> ref, fb, out;
};

Edges edges_of(const Table& table, const Settings& settings)
{
    if (!(settings.vdd > 0))
        throw MeasureError("the supply voltage must be given");
    const auto& time = table.columns[0];
    if (time.back() < settings.until * (1 - 1e-9))
        throw MeasureError("the run stopped at " + std::to_string(time.back() * 1e9) + " ns, short of " +
                           std::to_string(settings.until * 1e9) + " ns");
    double threshold = settings.vdd / 2;
    return {rising_edges(time, table.column(settings.ref), threshold),
            rising_edges(time, table.column(settings.fb), threshold),
            rising_edges(time, table.column(settings.out), threshold)};
}

}  // namespace

std::vector<double> output_window(const std::vector<double>& out_edges, double start, double stop,
                                  const std::string& signal)
{
    auto inside = window_edges(out_edges, start, stop, 0.0, signal);
    double period = median_spacing(inside, signal);
    auto first = std::lower_bound(out_edges.begin(), out_edges.end(), start);
    auto after = std::upper_bound(out_edges.begin(), out_edges.end(), stop);
    if (first == out_edges.begin() || after == out_edges.end())
        throw MeasureError(signal + ": no edge before " + std::to_string(start * 1e9) + " ns or after " +
                           std::to_string(stop * 1e9) + " ns, around the window");
    return window_edges(out_edges, *(first - 1), *after, period, signal);
}

Figures measure(const Table& table, const Settings& settings)
{
    const auto& time = table.columns[0];
    auto [ref_edges, fb_edges, out_edges] = edges_of(table, settings);
    if (settings.window < 1 || settings.cycles <= settings.window)
        throw MeasureError("the run's reference cycles must be given and exceed the window of " +
                           std::to_string(settings.window));
    check_count(ref_edges.size(), settings.cycles, "REF rising edges in the run");

    Figures figures;
    figures.cycles = phase_errors(ref_edges, fb_edges);
    figures.lock_error_ps = worst_error(figures.cycles, settings.window) * 1e12;

    double stop = ref_edges.back();
    double start = ref_edges[ref_edges.size() - 1 - settings.window];
    output_window(out_edges, start, stop, settings.out);
    figures.lock_ratio = frequency_ratio(out_edges, start, stop, settings.window);
    figures.power_mw = mean_power(time, table.column(settings.supply), settings.vdd, start, stop) * 1e3;
    figures.spur_dbc = spur_dbc(out_edges, start, stop, settings.window / (stop - start));
    return figures;
}

int settling_cycle(const std::vector<CycleError>& cycles, double bound)
{
    if (cycles.empty())
        throw MeasureError("no reference cycles");
    int k = static_cast<int>(cycles.size());
    while (k > 0 && std::fabs(cycles[k - 1].error) <= bound)
        --k;
    return k == static_cast<int>(cycles.size()) ? -1 : k;
}

}  // namespace meas
