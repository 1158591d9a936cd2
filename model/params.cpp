#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

struct Line {
    const std::string& file;
    int number;
    std::string key;
    std::vector<std::string> words;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw ModelError(file + ":" + std::to_string(number) + ": " + key + ": " + message);
    }

    void expect_count(size_t count) const
    {
        if (words.size() != count)
            fail("expects " + std::to_string(count) + " value" + (count == 1 ? "" : "s") + ", got " +
                 std::to_string(words.size()));
    }

    double number_at(size_t index) const
    {
        const std::string& word = words.at(index);
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail("'" + word + "' is not a number");
        return value;
    }

    int integer_at(size_t index, int low, int high) const
    {
        const std::string& word = words.at(index);
        errno = 0;
        char* end = nullptr;
        long value = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end != '\0' || errno == ERANGE)
            fail("'" + word + "' is not an integer");
        if (value < low || value > high)
            fail(word + " is outside " + std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    double positive(size_t index) const
    {
        double value = number_at(index);
        if (value <= 0.0)
            fail("must be above zero, got " + words[index]);
        return value;
    }

    double non_negative(size_t index) const
    {
        double value = number_at(index);
        if (value < 0.0)
            fail("must not be negative, got " + words[index]);
        return value;
    }

    double single_positive() const { expect_count(1); return positive(0); }
    double single_non_negative() const { expect_count(1); return non_negative(0); }
};

const std::set<std::string> repeating_keys = {"dco", "noise_source", "wake_error_ps"};
const std::vector<std::string> required_keys = {"corner", "temperature_c", "vdd", "ref_period_ps", "dco",
                                                "divider_latency_ps", "detector_offset_ps"};

}  // namespace

Params parse_params(const std::string& text, const std::string& name)
{
    if (!text.empty() && text.back() != '\n')
        throw ModelError(name + ": the file does not end with a line end, so its last line may be cut");

    Params params;
    params.path = name;
    std::map<std::string, int> seen;
    std::istringstream lines(text);
    std::string raw;
    int number = 0;

    while (std::getline(lines, raw)) {
        ++number;
        std::string content = raw.substr(0, raw.find('#'));
        std::istringstream words(content);
        Line line{name, number, "", {}};
        if (!(words >> line.key))
            continue;
        std::string word;
        while (words >> word)
            line.words.push_back(word);

        if (seen.count(line.key) && !repeating_keys.count(line.key))
            line.fail("repeats the key of line " + std::to_string(seen[line.key]));
        seen.emplace(line.key, number);

        const std::string& key = line.key;
        if (key == "corner") {
            line.expect_count(1);
            params.corner = line.words[0];
        } else if (key == "temperature_c") {
            line.expect_count(1);
            params.temperature_c = line.number_at(0);
        } else if (key == "vdd") {
            params.vdd = line.single_positive();
        } else if (key == "ref_period_ps") {
            params.ref_period_ps = line.single_positive();
        } else if (key == "dco") {
            line.expect_count(5);
            DcoPoint point{line.integer_at(0, 0, 63), line.integer_at(1, 0, 64), line.integer_at(2, 0, 31),
                           line.number_at(3), line.positive(4), number};
            for (const DcoPoint& other : params.dco)
                if (other.band == point.band && other.fine == point.fine && other.prop == point.prop &&
                    other.temperature_c == point.temperature_c)
                    line.fail("repeats the codes and temperature of line " + std::to_string(other.line));
            params.dco.push_back(point);
        } else if (key == "divider_latency_ps") {
            params.divider_latency_ps = line.single_non_negative();
        } else if (key == "ckd4_latency_ps") {
            params.ckd4_latency_ps = line.single_non_negative();
        } else if (key == "detector_offset_ps") {
            line.expect_count(1);
            params.detector_offset_ps = line.number_at(0);
        } else if (key == "detector_window_ps") {
            params.detector_window_ps = line.single_non_negative();
        } else if (key == "detector_delay_ps") {
            params.detector_delay_ps = line.single_non_negative();
        } else if (key == "wake_error_ps") {
            line.expect_count(3);
            WakeError wake{line.integer_at(0, 12, 18), line.number_at(1), line.number_at(2), number};
            for (const WakeError& other : params.wake_errors)
                if (other.ratio == wake.ratio)
                    line.fail("repeats the ratio of line " + std::to_string(other.line));
            params.wake_errors.push_back(wake);
        } else if (key == "dco_white_fm_ps2_per_ns") {
            params.dco_white_fm_ps2_per_ns = line.single_non_negative();
            params.has_white_fm = true;
        } else if (key == "dco_flicker_fm") {
            params.dco_flicker_fm = line.single_non_negative();
            params.has_flicker_fm = true;
        } else if (key == "reference_jitter_ps") {
            params.reference_jitter_ps = line.single_non_negative();
        } else if (key == "detector_jitter_ps") {
            params.detector_jitter_ps = line.single_non_negative();
        } else if (key == "divider_jitter_ps") {
            params.divider_jitter_ps = line.single_non_negative();
        } else if (key == "noise_source") {
            line.expect_count(3);
            params.noise_sources.push_back({line.words[0], line.non_negative(1), line.non_negative(2)});
        } else if (key == "source") {
            if (line.words.empty())
                line.fail("expects a description");
            std::string description;
            for (const std::string& part : line.words)
                description += (description.empty() ? "" : " ") + part;
            params.source = description;
        } else {
            line.fail("unknown key");
        }
    }

    for (const std::string& key : required_keys)
        if (!seen.count(key))
            throw ModelError(name + ": the required key '" + key + "' is missing");
    if (params.dco.size() < 2)
        throw ModelError(name + ": at least two dco points are needed, the file has " +
                         std::to_string(params.dco.size()));
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw ModelError(path + ": cannot be read");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw ModelError(path + ": read failed");
    return parse_params(text.str(), path);
}

const WakeError& wake_error(const Params& params, int ratio)
{
    for (const WakeError& wake : params.wake_errors)
        if (wake.ratio == ratio)
            return wake;
    throw ModelError(params.path + ": no wake_error_ps for N = " + std::to_string(ratio));
}

}  // namespace model
