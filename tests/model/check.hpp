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

// A test program's main: its body on the arguments, with a model error counted as a failed check
inline int run(int argc, char** argv, const char* name,
               const std::function<void(const std::string& cases, const std::string& build)>& body)
{
    std::string cases;
    std::string build;
    if (!arguments(argc, argv, cases, build))
        return 2;
    try {
        body(cases, build);
    } catch (const model::ModelError& error) {
        expect(false, std::string("no error: ") + error.what());
    }
    return report(name);
}

}  // namespace check
