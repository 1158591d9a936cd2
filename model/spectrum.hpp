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

}  // namespace model
