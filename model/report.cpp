#include "report.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>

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

}  // namespace model
