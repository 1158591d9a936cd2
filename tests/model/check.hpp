// The loop model's tests: the measurement tests' counting, with the model's own error type
#pragma once

#include "../../model/params.hpp"
#include "../meas/expect.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

namespace check {

using expect_counts::expect;
using expect_counts::expect_near;
using expect_counts::report;

inline void expect_throw(const std::function<void()>& action, const std::string& message, const std::string& what)
{
    expect_counts::expect_error<model::ModelError>(action, message, what);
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

}  // namespace check
