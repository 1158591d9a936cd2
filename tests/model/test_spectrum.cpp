// Welch PSD, band integration and lock-in on a sine, on white noise and on two tones
#include "check.hpp"

#include "../../model/random.hpp"
#include "../../model/spectrum.hpp"

#include <cmath>
#include <complex>
#include <string>
#include <vector>

using namespace model;
using namespace check;

namespace {

void test_fft()
{
    std::vector<std::complex<double>> data(16, 0.0);
    data[0] = 1.0;
    fft(data);
    bool flat = true;
    for (const auto& value : data)
        flat = flat && std::abs(value - 1.0) < 1e-12;
    expect(flat, "fft: an impulse gives a flat spectrum");

    for (size_t i = 0; i < data.size(); ++i)
        data[i] = std::cos(2.0 * M_PI * 3.0 * i / data.size());
    fft(data);
    expect(std::abs(data[3] - 8.0) < 1e-12 && std::abs(data[13] - 8.0) < 1e-12 && std::abs(data[4]) < 1e-12,
           "fft: a cosine of 3 cycles lands in bins 3 and 13 with half the length");

    std::vector<std::complex<double>> odd(12, 0.0);
    expect_throw([&] { fft(odd); }, "power of two", "fft: a length of 12 fails");
}

void test_sine()
{
    const double rate = 1e6;
    const double amplitude = 2.0;
    const double frequency = 12345.6;
    std::vector<double> samples(1 << 16);
    for (size_t i = 0; i < samples.size(); ++i)
        samples[i] = 0.3 + amplitude * std::sin(2.0 * M_PI * frequency * i / rate + 0.4);
    Spectrum spectrum = welch(samples, rate, 1 << 12);
    double power = integrate(spectrum, frequency - 6 * spectrum.resolution_hz, frequency + 6 * spectrum.resolution_hz);
    expect_near(power / (amplitude * amplitude / 2.0), 1.0, 0.01, "welch: a sine's power is A^2 / 2 around its line");
    expect(integrate(spectrum, 1e5, 2e5) < 1e-6 * power, "welch: nothing of the sine far from its line");
    expect(spectrum.density[0] < 1e-6 * power, "welch: the mean is taken out");

    expect_throw([&] { welch(samples, rate, 1000); }, "power of two", "welch: a segment of 1000 fails");
    expect_throw([&] { welch(std::vector<double>(100, 0.0), rate, 128); }, "fewer samples",
                 "welch: too few samples fail");
    expect_throw([&] { integrate(spectrum, 1e3, 6e5); }, "beyond the spectrum's top",
                 "integrate: a band beyond Nyquist fails");
}

void test_white()
{
    const double rate = 1e6;
    const double sigma = 0.5;
    Random random(5);
    std::vector<double> samples(1 << 18);
    for (double& sample : samples)
        sample = sigma * random.gaussian();
    Spectrum spectrum = welch(samples, rate, 1 << 10);
    double level = 2.0 * sigma * sigma / rate;
    expect_near(band_mean(spectrum, 1e5, 4e5) / level, 1.0, 0.03, "welch: white noise at 2 sigma^2 / rate");
    expect_near(integrate(spectrum, 0.0, rate / 2) / (sigma * sigma), 1.0, 0.03, "integrate: white noise gives sigma^2");
    expect_near(integrate(spectrum, 1e5, 2e5) / integrate(spectrum, 2e5, 4e5), 0.5, 0.03,
                "integrate: a band of half the width holds half the power");
}

void test_lock_in()
{
    const double rate = 1e9;
    const size_t count = 1 << 16;
    const double record = count / rate;
    const double first = std::round(4e6 * record) / record;
    const double second = std::round(17e6 * record) / record;
    Random random(9);
    std::vector<double> samples(count);
    std::vector<double> times(count);
    for (size_t i = 0; i < count; ++i) {
        times[i] = 5e-6 + i / rate;
        samples[i] = 0.7 * std::cos(2.0 * M_PI * first * times[i] + 0.3) +
                     1.5 * std::sin(2.0 * M_PI * second * times[i]) + 0.2 * random.gaussian();
    }
    std::complex<double> a = lock_in(samples, times, first);
    std::complex<double> b = lock_in(samples, times, second);
    expect_near(std::abs(a), 0.7, 0.01, "lock-in: amplitude of the first tone");
    expect_near(std::arg(a), 0.3, 0.02, "lock-in: phase of the first tone");
    expect_near(std::abs(b), 1.5, 0.01, "lock-in: amplitude of the second tone beside the first");
    expect_near(std::arg(b), -M_PI / 2, 0.02, "lock-in: a sine lags a cosine by a quarter cycle");
    expect_throw([&] { lock_in(samples, std::vector<double>(3, 0.0), first); }, "one time a sample",
                 "lock-in: times and samples must agree");
}

}  // namespace

int main(int argc, char** argv)
{
    return check::run(argc, argv, "test_spectrum", [](const std::string&, const std::string&) {
        test_fft();
        test_sine();
        test_white();
        test_lock_in();
    });
}
