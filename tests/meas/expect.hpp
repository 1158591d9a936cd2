// Pass and fail counting shared by the measurement tests
#pragma once

#include "../../meas/table.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace expect_counts {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void expect_near(double value, double want, double tolerance, const std::string& what)
{
    bool ok = std::fabs(value - want) <= tolerance;
    if (!ok)
        std::printf("     %s: got %.9g, want %.9g +- %.3g\n", what.c_str(), value, want, tolerance);
    expect(ok, what);
}

// The error must be of the library's own type and the expected one, named by a part of its message
template <typename Error>
void expect_error(const std::function<void()>& action, const std::string& message, const std::string& what)
{
    std::string got = "no error";
    try {
        action();
    } catch (const Error& error) {
        got = error.what();
    }
    bool ok = got.find(message) != std::string::npos;
    if (!ok)
        std::printf("     %s: got '%s', want '%s'\n", what.c_str(), got.c_str(), message.c_str());
    expect(ok, what);
}

inline void expect_throw(const std::function<void()>& action, const std::string& message, const std::string& what)
{
    expect_error<meas::MeasureError>(action, message, what);
}

// The closing line of a test program, and its exit status
// a program's standard output, or "failed" when it exits non-zero
inline std::string command_output(const std::string& command)
{
    std::string text;
    FILE* pipe = popen(command.c_str(), "r");
    char buffer[256];
    while (pipe && std::fgets(buffer, sizeof buffer, pipe))
        text += buffer;
    return (pipe ? pclose(pipe) : -1) == 0 ? text : std::string("failed");
}

inline int report(const char* name)
{
    std::printf("%s: %d passed, %d failed\n", name, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace expect_counts
