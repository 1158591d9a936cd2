#include "spectrum.hpp"

#include "params.hpp"

#include <algorithm>
#include <cmath>

namespace model {

void fft(std::vector<std::complex<double>>& data)
{
    size_t size = data.size();
    if (size == 0 || (size & (size - 1)) != 0)
        throw ModelError("fft: the length must be a power of two");

    for (size_t i = 1, j = 0; i < size; ++i) {
        size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= size; length <<= 1) {
        double angle = -2.0 * M_PI / length;
        std::complex<double> unit(std::cos(angle), std::sin(angle));
        for (size_t start = 0; start < size; start += length) {
            std::complex<double> w(1.0, 0.0);
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k];
                std::complex<double> odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= unit;
            }
        }
    }
}

Spectrum welch(const std::vector<double>& samples, double rate_hz, size_t segment)
{
    if (segment < 8 || (segment & (segment - 1)) != 0)
        throw ModelError("welch: the segment must be a power of two of at least 8");
    if (samples.size() < segment)
        throw ModelError("welch: fewer samples than one segment");

    std::vector<double> window(segment);
    double power = 0.0;
    for (size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2.0 * M_PI * i / segment);
        power += window[i] * window[i];
    }

    Spectrum spectrum;
    spectrum.resolution_hz = rate_hz / segment;
    spectrum.density.assign(segment / 2 + 1, 0.0);
    size_t hop = segment / 2;
    size_t count = 0;
    std::vector<std::complex<double>> data(segment);
    for (size_t start = 0; start + segment <= samples.size(); start += hop) {
        double mean = 0.0;
        for (size_t i = 0; i < segment; ++i)
            mean += samples[start + i];
        mean /= segment;
        for (size_t i = 0; i < segment; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (size_t k = 0; k <= segment / 2; ++k) {
            double scale = (k == 0 || k == segment / 2) ? 1.0 : 2.0;
            spectrum.density[k] += scale * std::norm(data[k]) / (rate_hz * power);
        }
        ++count;
    }
    for (double& value : spectrum.density)
        value /= count;
    return spectrum;
}

double integrate(const Spectrum& spectrum, double low_hz, double high_hz)
{
    if (!(high_hz > low_hz) || low_hz < 0.0)
        throw ModelError("integrate: needs 0 <= low < high");
    double top = spectrum.frequency(spectrum.density.size() - 1);
    if (high_hz > top + 0.5 * spectrum.resolution_hz)
        throw ModelError("integrate: the band reaches beyond the spectrum's top");
    double sum = 0.0;
    for (size_t k = 0; k < spectrum.density.size(); ++k) {
        double from = std::max(low_hz, spectrum.frequency(k) - 0.5 * spectrum.resolution_hz);
        double to = std::min(high_hz, spectrum.frequency(k) + 0.5 * spectrum.resolution_hz);
        if (to > from)
            sum += spectrum.density[k] * (to - from);
    }
    return sum;
}

double band_mean(const Spectrum& spectrum, double low_hz, double high_hz)
{
    return integrate(spectrum, low_hz, high_hz) / (high_hz - low_hz);
}

std::complex<double> lock_in(const std::vector<double>& samples, const std::vector<double>& times_s,
                             double frequency_hz)
{
    if (samples.size() != times_s.size() || samples.empty())
        throw ModelError("lock_in: needs one time a sample");
    std::complex<double> sum(0.0, 0.0);
    for (size_t i = 0; i < samples.size(); ++i) {
        double angle = -2.0 * M_PI * frequency_hz * times_s[i];
        sum += samples[i] * std::complex<double>(std::cos(angle), std::sin(angle));
    }
    return 2.0 * sum / static_cast<double>(samples.size());
}

}  // namespace model
