// Pass and fail counting shared by the loop model's tests
#pragma once

#include "../../model/params.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace check {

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

// The error must be the expected one, named by a part of its message
inline void expect_throw(const std::function<void()>& action, const std::string& message, const std::string& what)
{
    std::string got = "no error";
    try {
        action();
    } catch (const model::ModelError& error) {
        got = error.what();
    }
    bool ok = got.find(message) != std::string::npos;
    if (!ok)
        std::printf("     %s: got '%s', want '%s'\n", what.c_str(), got.c_str(), message.c_str());
    expect(ok, what);
}

// every test program takes the folder of the test cases and the model's build folder
inline bool arguments(int argc, char** argv, std::string& cases, std::string& build)
{
    if (argc != 3) {
        std::printf("usage: %s CASES_DIR MODEL_BUILD_DIR\n", argv[0]);
        return false;
    }
    cases = argv[1];
    build = argv[2];
    return true;
}

inline int report(const char* name)
{
    std::printf("%s: %d passed, %d failed\n", name, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
