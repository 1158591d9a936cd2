#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <regex>

namespace meas {

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to)
{
    if (frequency.size() != density.size())
        throw MeasureError("the spectrum has unequal frequency and density columns");
    std::vector<double> f, s;
    for (size_t i = 0; i < frequency.size(); ++i) {
        if (frequency[i] < from * (1 - 1e-9) || frequency[i] > to * (1 + 1e-9))
            continue;
        if (!(frequency[i] > 0) || density[i] < 0)
            throw MeasureError("the spectrum has a frequency or a density below zero");
        f.push_back(frequency[i]);
        s.push_back(density[i]);
    }
    if (f.size() < 3)
        throw MeasureError("fewer than 3 points of the spectrum lie within the fitted band");

    // The sweep covers the band in even steps of log f, so a lost row shows as a gap or a short end.
    auto hz = [](double x) { return std::to_string(x) + " Hz"; };
    if (std::fabs(f.front() / from - 1) > 1e-6 || std::fabs(f.back() / to - 1) > 1e-6)
        throw MeasureError("the spectrum runs from " + hz(f.front()) + " to " + hz(f.back()) + ", not over the band of " +
                           hz(from) + " to " + hz(to));
    double step = std::log(f[1] / f[0]);
    for (size_t i = 2; i < f.size(); ++i)
        if (std::fabs(std::log(f[i] / f[i - 1]) / step - 1) > 1e-3)
            throw MeasureError("the spectrum's step from " + hz(f[i - 1]) + " to " + hz(f[i]) +
                               " differs from its first: a row is missing");
    NoiseFit fit;
    if (std::all_of(s.begin(), s.end(), [](double v) { return v == 0.0; }))
        return fit;
    if (std::any_of(s.begin(), s.end(), [](double v) { return v == 0.0; }))
        throw MeasureError("the spectrum is zero at some frequencies only");

    auto solve = [&](bool white, bool flicker) {
        std::vector<std::vector<double>> rows;
        std::vector<double> ones(f.size(), 1.0);
        for (size_t i = 0; i < f.size(); ++i) {
            std::vector<double> row;
            if (white)
                row.push_back(1.0 / s[i]);
            if (flicker)
                row.push_back(1.0 / (f[i] * s[i]));
            rows.push_back(row);
        }
        auto x = least_squares(rows, ones);
        NoiseFit found;
        found.white = white ? x[0] : 0.0;
        found.flicker = flicker ? x.back() : 0.0;
        return found;
    };
    fit = solve(true, true);
    if (fit.flicker < 0)
        fit = solve(true, false);
    else if (fit.white < 0)
        fit = solve(false, true);
    for (size_t i = 0; i < f.size(); ++i)
        fit.misfit = std::max(fit.misfit, std::fabs((fit.white + fit.flicker / f[i]) / s[i] - 1));
    return fit;
}

const std::vector<std::string>& noise_groups()
{
    static const std::vector<std::string> groups{"ring_nmos", "ring_pmos", "latch_nmos", "latch_pmos",
                                                 "header",    "banks",     "other"};
    return groups;
}

std::string device_group(const std::string& device)
{
    std::string name = device;
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    if (name.find(".xband.") != std::string::npos || name.find(".xfine.") != std::string::npos ||
        name.find(".xprop.") != std::string::npos)
        return "banks";
    size_t dot = name.rfind('.');
    if (dot == std::string::npos || dot < 6 || name.compare(dot - 6, 6, ".xring") != 0)
        return "other";
    std::string leaf = name.substr(dot + 1);
    if (leaf == "nhead")
        return "header";
    static const std::regex driver_n("n[0-3][ab][nm][0-9]+"), driver_p("n[0-3][ab][pq][0-9]+");
    static const std::regex latch_n("n[0-3][xy]n[0-9]+"), latch_p("n[0-3][xy]p[0-9]+");
    if (std::regex_match(leaf, driver_n))
        return "ring_nmos";
    if (std::regex_match(leaf, driver_p))
        return "ring_pmos";
    if (std::regex_match(leaf, latch_n))
        return "latch_nmos";
    if (std::regex_match(leaf, latch_p))
        return "latch_pmos";
    return "other";
}

NodeNoise node_noise(const Table& table)
{
    NodeNoise noise;
    noise.frequency = table.columns[0];
    for (const auto& group : noise_groups())
        noise.groups[group].assign(noise.frequency.size(), 0.0);

    const std::string prefix = "onoise_";
    int devices = 0;
    bool has_total = false;
    for (size_t j = 1; j < table.names.size(); ++j) {
        const std::string& name = table.names[j];
        if (name == "onoise_spectrum") {
            noise.total = table.columns[j];
            for (double& v : noise.total)
                v *= v;
            has_total = true;
            continue;
        }
        if (name.rfind(prefix, 0) != 0 || j + 1 >= table.names.size())
            continue;
        if (table.names[j + 1].rfind(name + "_", 0) != 0)
            continue;
        auto& sum = noise.groups[device_group(name.substr(prefix.size()))];
        for (size_t i = 0; i < sum.size(); ++i)
            sum[i] += table.columns[j][i] * table.columns[j][i];
        ++devices;
    }
    if (!has_total)
        throw MeasureError("the noise table has no onoise_spectrum column");
    if (devices == 0)
        throw MeasureError("the noise table names no device's own noise");

    for (size_t i = 0; i < noise.frequency.size(); ++i) {
        double sum = 0.0;
        for (const auto& group : noise.groups)
            sum += group.second[i];
        if (std::fabs(sum - noise.total[i]) > 1e-4 * noise.total[i])
            throw MeasureError("the devices' noise does not add up to the output's at " +
                               std::to_string(noise.frequency[i]) + " Hz: a device is missing");
    }
    return noise;
}

PhaseNoise combine(const Isf& isf, const std::vector<double>& phases,
                   const std::vector<std::vector<std::map<std::string, NoiseFit>>>& fits,
                   const std::vector<std::vector<NoiseFit>>& totals)
{
    const size_t instants = phases.size();
    const size_t nodes = isf.node_delay.size();
    if (instants == 0 || fits.size() != instants || totals.size() != instants)
        throw MeasureError("the noise fits do not match the instants");
    for (size_t i = 0; i < instants; ++i)
        if (fits[i].size() != nodes || totals[i].size() != nodes)
            throw MeasureError("instant " + std::to_string(i) + " has noise of " + std::to_string(fits[i].size()) +
                               " nodes, and the sensitivity has " + std::to_string(nodes));

    PhaseNoise result;
    result.frequency = 1.0 / isf.period;
    for (const auto& group : noise_groups()) {
        Source source{group, 0.0, 0.0};
        for (size_t n = 0; n < nodes; ++n) {
            double amplitude = 0.0;
            for (size_t i = 0; i < instants; ++i) {
                auto found = fits[i][n].find(group);
                if (found == fits[i][n].end())
                    throw MeasureError("instant " + std::to_string(i) + " node " + std::to_string(n) + " lacks group " +
                                       group);
                double h = isf.at(phases[i], static_cast<int>(n));
                source.white_fm += h * h * found->second.white / 2 / instants;
                amplitude += h * std::sqrt(found->second.flicker) / instants;
            }
            source.flicker_fm += amplitude * amplitude;
        }
        result.white_fm += source.white_fm;
        result.flicker_fm += source.flicker_fm;
        result.sources.push_back(source);
    }
    for (const auto& instant : totals)
        for (const auto& fit : instant)
            result.worst_misfit = std::max(result.worst_misfit, fit.misfit);
    return result;
}

double phase_noise_dbc(double f0, double white_fm, double flicker_fm, double offset)
{
    double ratio = f0 * f0 * (white_fm / (offset * offset) + flicker_fm / (2 * offset * offset * offset));
    if (!(ratio > 0))
        throw MeasureError("no phase noise to state in dBc/Hz");
    return 10 * std::log10(ratio);
}

double white_jitter(double white_fm, double tau)
{
    return std::sqrt(white_fm * tau);
}

// The timing error over tau filters y by |sin(pi f tau) / (pi f)|^2, so that
// var = h tau^2 * integral from f_low tau of sin^2(pi u) / (pi^2 u^3) du.
double flicker_jitter(double flicker_fm, double tau, double low_frequency)
{
    if (!(tau > 0) || !(low_frequency > 0))
        throw MeasureError("flicker jitter needs a time and a lowest frequency");
    auto integrand = [](double u) {
        double s = std::sin(M_PI * u);
        return s * s / (M_PI * M_PI * u * u * u);
    };
    auto simpson = [&](double a, double b, int steps) {
        double h = (b - a) / steps, sum = integrand(a) + integrand(b);
        for (int k = 1; k < steps; ++k)
            sum += integrand(a + k * h) * (k % 2 ? 4 : 2);
        return sum * h / 3;
    };

    double low = low_frequency * tau;
    double integral = 0.0;
    double u = low;
    // geometric steps up to u = 1, then whole periods of the sine up to 1000, then the mean tail
    while (u < 1.0) {
        double next = std::min(1.0, u * 1.05);
        integral += simpson(u, next, 8);
        u = next;
    }
    const double top = 1000.0;
    for (double k = std::max(1.0, u); k < top; k += 1.0)
        integral += simpson(k, k + 1, 16);
    integral += 1.0 / (4 * M_PI * M_PI * top * top);
    return std::sqrt(flicker_fm * tau * tau * integral);
}

}  // namespace meas
