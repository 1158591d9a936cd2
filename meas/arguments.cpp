#include "arguments.hpp"

#include "table.hpp"

#include <sstream>

namespace meas {

const std::vector<std::string>& Arguments::values(const std::string& name) const
{
    auto found = options.find(name);
    if (found == options.end() || found->second.empty())
        throw MeasureError(name + " must be given");
    return found->second;
}

const std::string& Arguments::text(const std::string& name) const
{
    return values(name).front();
}

double Arguments::number(const std::string& name) const
{
    return parse_number(text(name), name);
}

Arguments parse_arguments(int argc, const char* const* argv, int first, const std::map<std::string, int>& counts)
{
    Arguments arguments;
    for (int i = first; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.rfind("--", 0) != 0) {
            arguments.positional.push_back(arg);
            continue;
        }
        auto count = counts.find(arg);
        if (count == counts.end())
            throw MeasureError("unknown option " + arg);
        if (i + count->second >= argc)
            throw MeasureError(arg + " needs " + std::to_string(count->second) + " value" +
                               (count->second == 1 ? "" : "s"));
        if (arguments.options.count(arg))
            throw MeasureError(arg + " given twice");
        auto& values = arguments.options[arg];
        for (int k = 0; k < count->second; ++k)
            values.push_back(argv[++i]);
    }
    return arguments;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::istringstream stream(text);
    std::string part;
    while (std::getline(stream, part, separator))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

}  // namespace meas
