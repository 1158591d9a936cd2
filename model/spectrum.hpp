// Welch PSD, band integration and lock-in of tones
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace model {

void fft(std::vector<std::complex<double>>& data);

// One-sided density in units squared per Hz, bin k at k times the resolution
struct Spectrum {
    double resolution_hz = 0.0;
    std::vector<double> density;

    double frequency(size_t bin) const { return bin * resolution_hz; }
};

// Hann-windowed segments of a power-of-two length, half overlapped, each less its mean
Spectrum welch(const std::vector<double>& samples, double rate_hz, size_t segment);

// Integral of the density from low to high, each bin taken over its own width
double integrate(const Spectrum& spectrum, double low_hz, double high_hz);

// mean density over [low, high]
double band_mean(const Spectrum& spectrum, double low_hz, double high_hz);

// Complex amplitude A of a tone, x(t) = Re(A exp(j 2 pi f t)), over whole samples
std::complex<double> lock_in(const std::vector<double>& samples, const std::vector<double>& times_s,
                             double frequency_hz);

// The same for many tones at once on a grid: sample k lies at first_s + (index[k] - index[0]) step_s,
// as the DCO edges behind the CKD4 edges lie on the ideal clock's cycles. The phasors advance by
// products, so a long record costs one complex product a sample and tone, and the samples can come one
// at a time. Whole cycles of every tone over the record keep the tones apart. Each sample also goes to
// the first or the second half of the record, whose noises are apart, so that the mean of
// Re(first conj(second)) over records is |H|^2 with no bias from the noise.
class GridLockIn {
public:
    GridLockIn(const std::vector<double>& frequencies_hz, double first_s, double step_s, long first_index);
    void add(double sample, long index, bool second_half);
    size_t count() const { return counts_[0] + counts_[1]; }
    std::vector<std::complex<double>> amplitudes() const;
    std::vector<std::complex<double>> half(int which) const;

private:
    static constexpr long table_size = 16;
    std::vector<double> frequencies_hz_;
    double first_s_;
    double step_s_;
    long first_index_;
    long last_index_;
    std::vector<std::complex<double>> steps_;
    std::vector<std::complex<double>> phasor_;
    std::vector<std::complex<double>> sums_[2];
    size_t counts_[2] = {0, 0};
};

// The lock-in above over a whole record; with halves, the tones over the first and the second half of
// the samples (first then second, a tone after another)
std::vector<std::complex<double>> lock_in_grid(const std::vector<double>& samples, const std::vector<long>& index,
                                               double first_s, double step_s,
                                               const std::vector<double>& frequencies_hz,
                                               std::vector<std::complex<double>>* halves = nullptr);

// The bin-by-bin mean of spectra of one resolution and length (the PSD averaged over seeds)
Spectrum average(const std::vector<Spectrum>& spectra);

// The mean over records of |H|^2 at each tone, every record on the same tones
std::vector<double> mean_power_gain(const std::vector<std::vector<std::complex<double>>>& transfers);

// The first fall of a power gain through a level (0.5 for -3 dB), interpolated in log-log between the
// tones either side. An error when the first tone already lies below the level or no tone falls below it.
double first_fall(const std::vector<double>& frequencies_hz, const std::vector<double>& power_gain, double level);

// Tones from low to high, the given count an octave, with low and high on the grid
std::vector<double> octave_grid(double low_hz, double high_hz, int per_octave);

// Tones for a lock-in record, in whole cycles of the record (bins). Each tone takes the bin nearest its
// target that keeps every product of two or three tones (sums and differences, harmonics among them,
// folded about half the sampling rate) off every tone, since a loop with a bang-bang detector makes
// such products and whole cycles keep only the other bins apart. An error when no bin within 3 % of a
// target serves.
std::vector<long> separated_bins(const std::vector<double>& targets_hz, double record_s, long sampling_bins);

// Whether any product of two or three of the tones falls on one of the receivers, folded about half
// the sampling bin; the tone itself (a + b - b) is no product
bool products_fall_on(const std::vector<long>& tones, const std::vector<long>& receivers, long sampling_bins);

}  // namespace model
