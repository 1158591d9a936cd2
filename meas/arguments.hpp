// Command-line arguments of the measurement programs: positional words and named options
#pragma once

#include <map>
#include <string>
#include <vector>

namespace meas {

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }
    // the option's first value; an option not given fails
    const std::string& text(const std::string& name) const;
    const std::vector<std::string>& values(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double otherwise) const { return has(name) ? number(name) : otherwise; }
};

// The words of argv from first on. Each option is one of counts' names and takes that many
// values; an unknown option, one given twice or one short of its values fails.
Arguments parse_arguments(int argc, const char* const* argv, int first, const std::map<std::string, int>& counts);

// The parts of a text between separators, empty parts dropped: "a,b,,c" gives a, b and c
std::vector<std::string> split(const std::string& text, char separator);

}  // namespace meas
