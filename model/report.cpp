#include "report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>

#include "params.hpp"

namespace model {

void figure(const std::string& name, double value, int decimals)
{
    if (!std::isfinite(value))
        throw ModelError("the figure " + name + " is not a finite number");
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
    std::fflush(stdout);
}

void note(const char* pattern, ...)
{
    va_list args;
    va_start(args, pattern);
    std::vfprintf(stderr, pattern, args);
    va_end(args);
    std::fputc('\n', stderr);
}

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

Spread spread(const std::vector<double>& values)
{
    if (values.empty())
        throw ModelError("spread: no values");
    Spread result{values.front(), values.front(), 0.0};
    for (double value : values) {
        result.least = std::min(result.least, value);
        result.greatest = std::max(result.greatest, value);
        result.mean += value;
    }
    result.mean /= values.size();
    return result;
}

namespace {

long counted_cycles = 0;

}  // namespace

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

void count_reference_cycles(long cycles)
{
    counted_cycles += cycles;
}

long reference_cycles_counted()
{
    return counted_cycles;
}

}  // namespace model
