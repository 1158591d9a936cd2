#include "spectrum.hpp"

#include "params.hpp"
#include "report.hpp"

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

GridLockIn::GridLockIn(const std::vector<double>& frequencies_hz, double first_s, double step_s, long first_index)
    : frequencies_hz_(frequencies_hz), first_s_(first_s), step_s_(step_s), first_index_(first_index),
      last_index_(first_index)
{
    const size_t tones = frequencies_hz.size();
    steps_.resize(tones * table_size);
    phasor_.resize(tones);
    for (size_t t = 0; t < tones; ++t) {
        for (long d = 0; d < table_size; ++d)
            steps_[t * table_size + d] = std::polar(1.0, -2.0 * M_PI * frequencies_hz[t] * d * step_s);
        phasor_[t] = std::polar(1.0, -2.0 * M_PI * std::fmod(frequencies_hz[t] * first_s, 1.0));
    }
    sums_[0].assign(tones, 0.0);
    sums_[1].assign(tones, 0.0);
}

void GridLockIn::add(double sample, long index, bool second_half)
{
    const size_t tones = phasor_.size();
    if (count() > 0) {
        long d = index - last_index_;
        if (d <= 0)
            throw ModelError("lock_in_grid: the indices must rise");
        for (size_t t = 0; t < tones; ++t) {
            if (d < table_size)
                phasor_[t] *= steps_[t * table_size + d];
            else
                phasor_[t] = std::polar(
                    1.0, -2.0 * M_PI * std::fmod(frequencies_hz_[t] * (first_s_ + (index - first_index_) * step_s_), 1.0));
        }
    } else if (index != first_index_) {
        throw ModelError("lock_in_grid: the first sample must be at the first index");
    }
    last_index_ = index;
    std::vector<std::complex<double>>& sum = sums_[second_half ? 1 : 0];
    for (size_t t = 0; t < tones; ++t)
        sum[t] += sample * phasor_[t];
    ++counts_[second_half ? 1 : 0];
}

std::vector<std::complex<double>> GridLockIn::amplitudes() const
{
    if (count() == 0)
        throw ModelError("lock_in_grid: no samples");
    std::vector<std::complex<double>> result(phasor_.size());
    for (size_t t = 0; t < result.size(); ++t)
        result[t] = (sums_[0][t] + sums_[1][t]) * (2.0 / static_cast<double>(count()));
    return result;
}

std::vector<std::complex<double>> GridLockIn::half(int which) const
{
    if (which < 0 || which > 1 || counts_[which] == 0)
        throw ModelError("lock_in_grid: no samples in that half");
    std::vector<std::complex<double>> result(phasor_.size());
    for (size_t t = 0; t < result.size(); ++t)
        result[t] = sums_[which][t] * (2.0 / static_cast<double>(counts_[which]));
    return result;
}

std::vector<std::complex<double>> lock_in_grid(const std::vector<double>& samples, const std::vector<long>& index,
                                               double first_s, double step_s,
                                               const std::vector<double>& frequencies_hz,
                                               std::vector<std::complex<double>>* halves)
{
    if (samples.size() != index.size() || samples.empty())
        throw ModelError("lock_in_grid: needs one index a sample");
    GridLockIn lock_in(frequencies_hz, first_s, step_s, index.front());
    const size_t middle = samples.size() / 2;
    for (size_t k = 0; k < samples.size(); ++k)
        lock_in.add(samples[k], index[k], k >= middle);
    if (halves) {
        if (middle == 0)
            throw ModelError("lock_in_grid: halves need two samples or more");
        std::vector<std::complex<double>> first = lock_in.half(0);
        std::vector<std::complex<double>> second = lock_in.half(1);
        halves->clear();
        for (size_t t = 0; t < first.size(); ++t) {
            halves->push_back(first[t]);
            halves->push_back(second[t]);
        }
    }
    return lock_in.amplitudes();
}

Spectrum average(const std::vector<Spectrum>& spectra)
{
    if (spectra.empty())
        throw ModelError("average: no spectra");
    Spectrum mean = spectra.front();
    for (size_t i = 1; i < spectra.size(); ++i) {
        if (spectra[i].density.size() != mean.density.size() || spectra[i].resolution_hz != mean.resolution_hz)
            throw ModelError("average: the spectra differ in resolution or length");
        for (size_t k = 0; k < mean.density.size(); ++k)
            mean.density[k] += spectra[i].density[k];
    }
    for (double& value : mean.density)
        value /= spectra.size();
    return mean;
}

std::vector<double> mean_power_gain(const std::vector<std::vector<std::complex<double>>>& transfers)
{
    if (transfers.empty())
        throw ModelError("mean_power_gain: no records");
    std::vector<double> mean(transfers.front().size(), 0.0);
    for (const auto& transfer : transfers) {
        if (transfer.size() != mean.size())
            throw ModelError("mean_power_gain: the records differ in their tones");
        for (size_t i = 0; i < mean.size(); ++i)
            mean[i] += std::norm(transfer[i]);
    }
    for (double& value : mean)
        value /= transfers.size();
    return mean;
}

double first_fall(const std::vector<double>& frequencies_hz, const std::vector<double>& power_gain, double level)
{
    if (frequencies_hz.size() != power_gain.size() || frequencies_hz.size() < 2)
        throw ModelError("first_fall: needs two tones or more, one gain a tone");
    for (size_t i = 0; i < power_gain.size(); ++i)
        if (!(power_gain[i] > 0.0) || !(frequencies_hz[i] > 0.0) || (i > 0 && !(frequencies_hz[i] > frequencies_hz[i - 1])))
            throw ModelError("first_fall: needs rising frequencies and positive gains");
    if (power_gain.front() < level)
        throw ModelError(format("first_fall: below %.1f dB at the lowest tone, %.3g MHz", 10.0 * std::log10(level),
                                frequencies_hz.front() * 1e-6));
    for (size_t i = 1; i < power_gain.size(); ++i) {
        if (power_gain[i] < level) {
            double share = std::log(power_gain[i - 1] / level) / std::log(power_gain[i - 1] / power_gain[i]);
            return std::exp(std::log(frequencies_hz[i - 1]) + share * std::log(frequencies_hz[i] / frequencies_hz[i - 1]));
        }
    }
    throw ModelError(format("first_fall: above %.1f dB up to the highest tone, %.3g MHz", 10.0 * std::log10(level),
                            frequencies_hz.back() * 1e-6));
}

std::vector<double> octave_grid(double low_hz, double high_hz, int per_octave)
{
    if (!(low_hz > 0.0) || !(high_hz > low_hz) || per_octave < 1)
        throw ModelError("octave_grid: needs 0 < low < high and one tone an octave or more");
    double steps = std::log2(high_hz / low_hz) * per_octave;
    long count = std::lround(steps);
    if (std::fabs(steps - count) > 1e-9)
        throw ModelError("octave_grid: high must lie a whole number of steps above low");
    std::vector<double> grid;
    for (long i = 0; i <= count; ++i)
        grid.push_back(low_hz * std::exp2(static_cast<double>(i) / per_octave));
    return grid;
}

namespace {

long folded(long bin, long sampling_bins)
{
    long value = std::labs(bin) % sampling_bins;
    return value > sampling_bins / 2 ? sampling_bins - value : value;
}

}  // namespace

bool products_fall_on(const std::vector<long>& tones, const std::vector<long>& receivers, long sampling_bins)
{
    std::vector<long> sorted = receivers;
    std::sort(sorted.begin(), sorted.end());
    auto hit = [&](long product) {
        long bin = folded(product, sampling_bins);
        return bin != 0 && std::binary_search(sorted.begin(), sorted.end(), bin);
    };
    const size_t n = tones.size();
    for (size_t a = 0; a < n; ++a) {
        for (size_t b = a; b < n; ++b) {
            if (hit(tones[a] + tones[b]) || (a != b && hit(tones[a] - tones[b])))
                return true;
            for (size_t c = 0; c < n; ++c) {
                if (c >= b && hit(tones[a] + tones[b] + tones[c]))
                    return true;
                if (c != a && c != b && hit(tones[a] + tones[b] - tones[c]))
                    return true;
            }
        }
    }
    return false;
}

std::vector<long> separated_bins(const std::vector<double>& targets_hz, double record_s, long sampling_bins)
{
    std::vector<long> tones;
    for (double target : targets_hz) {
        long centre = std::max(1L, std::lround(target * record_s));
        long reach = std::max(2L, static_cast<long>(0.03 * centre));
        long chosen = 0;
        for (long step = 0; step <= reach && chosen == 0; ++step) {
            for (long bin : {centre + step, centre - step}) {
                if (bin <= 0 || 2 * bin >= sampling_bins || std::find(tones.begin(), tones.end(), bin) != tones.end())
                    continue;
                std::vector<long> trial = tones;
                trial.push_back(bin);
                if (!products_fall_on(trial, trial, sampling_bins)) {
                    chosen = bin;
                    break;
                }
            }
        }
        if (chosen == 0)
            throw ModelError(format("separated_bins: no bin within 3 %% of %.4g Hz keeps the tones' products apart",
                                    target));
        tones.push_back(chosen);
    }
    return tones;
}

}  // namespace model
