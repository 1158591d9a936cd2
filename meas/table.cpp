#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

namespace meas {

const std::vector<double>& Table::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw MeasureError("no column named '" + name + "'");
}

namespace {

// Digits after the point of a number as wrdata writes it (-d.ddde-dd), or -1 for any other form
int mantissa_digits(const std::string& word)
{
    size_t i = (word[0] == '-') ? 1 : 0;
    if (i + 2 >= word.size() || !std::isdigit(static_cast<unsigned char>(word[i])) || word[i + 1] != '.')
        return -1;
    size_t j = i + 2;
    while (j < word.size() && std::isdigit(static_cast<unsigned char>(word[j])))
        ++j;
    int digits = static_cast<int>(j - i - 2);
    if (digits < 1 || j + 3 > word.size() || (word[j] != 'e' && word[j] != 'E') ||
        (word[j + 1] != '-' && word[j + 1] != '+'))
        return -1;
    size_t exponent = word.size() - j - 2;
    if (exponent < 2 || exponent > 3)
        return -1;
    for (size_t k = j + 2; k < word.size(); ++k)
        if (!std::isdigit(static_cast<unsigned char>(word[k])))
            return -1;
    return digits;
}

}  // namespace

// Every value must have the form and the digits of the first one, so that a row cut inside its
// last field fails rather than giving a shorter number.
Table parse_table(const std::string& text)
{
    if (!text.empty() && text.back() != '\n')
        throw MeasureError("the table does not end with a line end: its last row is cut");
    std::istringstream lines(text);
    std::string line;
    Table table;

    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            table.names.push_back(word);
        if (!table.names.empty())
            break;
    }
    if (table.names.size() < 2)
        throw MeasureError("no header line with a scale and at least one vector");
    table.columns.resize(table.names.size());

    size_t row = 1;
    int digits = 0;
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream words(line);
        std::string word;
        std::vector<double> values;
        while (words >> word) {
            double value = parse_number(word, "row " + std::to_string(row));
            int found = mantissa_digits(word);
            if (digits == 0)
                digits = found;
            if (found < 1 || found != digits)
                throw MeasureError("row " + std::to_string(row) + ": '" + word + "' is not written as " +
                                   std::to_string(digits) + "-digit wrdata values are");
            values.push_back(value);
        }
        if (values.empty())
            continue;
        if (values.size() != table.names.size())
            throw MeasureError("row " + std::to_string(row) + " has " + std::to_string(values.size()) +
                               " values for " + std::to_string(table.names.size()) + " columns");
        for (size_t i = 0; i < values.size(); ++i)
            table.columns[i].push_back(values[i]);
    }
    if (table.columns[0].size() < 3)
        throw MeasureError("fewer than 3 rows of data");

    const auto& time = table.columns[0];
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw MeasureError("time runs backwards at row " + std::to_string(i + 2));
    return table;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    std::string whole = text.str();
    if (whole.empty())
        throw MeasureError(path + " is empty");
    if (whole.back() != '\n')
        throw MeasureError(path + ": the last line has no line end, so the file was cut");
    return whole;
}

std::vector<Row> content_rows(const std::string& text)
{
    std::istringstream lines(text);
    std::string line;
    std::vector<Row> rows;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto words = words_of(line);
        if (!words.empty() && words[0][0] != '#')
            rows.push_back({number, words, line});
    }
    return rows;
}

std::vector<Row> parse_rows(const std::string& text, size_t fields, const std::string& where)
{
    auto rows = content_rows(text);
    for (const auto& row : rows) {
        if (row.words.size() != fields)
            throw MeasureError(where + " line " + std::to_string(row.line) + " has " +
                               std::to_string(row.words.size()) + " fields for " + std::to_string(fields) + ": '" +
                               row.text + "'");
    }
    return rows;
}

void check_count(size_t got, size_t want, const std::string& what)
{
    if (got != want)
        throw MeasureError(what + ": " + std::to_string(got) + " found where " + std::to_string(want) +
                           " are called for");
}

double median_spacing(const std::vector<double>& edges, const std::string& signal)
{
    if (edges.size() < 2)
        throw MeasureError(signal + ": " + std::to_string(edges.size()) + " edges, too few for a period");
    std::vector<double> spacing;
    for (size_t i = 1; i < edges.size(); ++i)
        spacing.push_back(edges[i] - edges[i - 1]);
    std::nth_element(spacing.begin(), spacing.begin() + spacing.size() / 2, spacing.end());
    return spacing[spacing.size() / 2];
}

std::vector<double> window_edges(const std::vector<double>& edges, double from, double to, double period,
                                 const std::string& signal)
{
    auto ns = [](double t) { return std::to_string(t * 1e9) + " ns"; };
    if (!(to > from))
        throw MeasureError(signal + ": an empty window at " + ns(from));
    std::vector<double> inside;
    for (double t : edges)
        if (t >= from && t <= to)
            inside.push_back(t);
    if (period <= 0)
        period = median_spacing(inside, signal + " from " + ns(from) + " to " + ns(to));
    double gap = 1.5 * period;

    if (inside.empty() || inside.front() - from > gap)
        throw MeasureError(signal + ": no edge within 1.5 periods of the window's start at " + ns(from));
    if (to - inside.back() > gap)
        throw MeasureError(signal + ": no edge within 1.5 periods of the window's end at " + ns(to) +
                           " (last at " + ns(inside.back()) + ")");
    for (size_t i = 1; i < inside.size(); ++i)
        if (inside[i] - inside[i - 1] > gap)
            throw MeasureError(signal + ": an edge is missing between " + ns(inside[i - 1]) + " and " +
                               ns(inside[i]));
    return inside;
}

double parse_number(const std::string& word, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(where + ": '" + word + "' is not a number");
    return value;
}

int parse_integer(const std::string& word, const std::string& where)
{
    if (!std::regex_match(word, std::regex("-?[0-9]{1,9}")))
        throw MeasureError(where + ": '" + word + "' is not a whole number");
    return std::stoi(word);
}

Table read_table(const std::string& path)
{
    std::string text = read_text(path);
    try {
        return parse_table(text);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold)
{
    std::vector<double> edges;
    for (size_t i = 1; i < value.size(); ++i) {
        if (value[i - 1] < threshold && value[i] >= threshold) {
            double share = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            edges.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
        }
    }
    return edges;
}

double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (time.empty() || !(to > from) || from < time.front() || to > time.back())
        throw MeasureError("the window of " + std::to_string(from * 1e9) + " to " + std::to_string(to * 1e9) +
                           " ns lies outside the run");
    auto at = [&](double t) {
        size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        if (i == 0)
            return value.front();
        if (i >= time.size())
            return value.back();
        double span = time[i] - time[i - 1];
        double share = span > 0 ? (t - time[i - 1]) / span : 0.0;
        return value[i - 1] + share * (value[i] - value[i - 1]);
    };

    double area = 0.0;
    double t0 = from;
    double v0 = at(from);
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (v0 + value[i]) * (time[i] - t0);
        t0 = time[i];
        v0 = value[i];
    }
    area += 0.5 * (v0 + at(to)) * (to - t0);
    return area / (to - from);
}

std::string format(const char* pattern, ...)
{
    va_list list;
    va_start(list, pattern);
    va_list again;
    va_copy(again, list);
    int size = std::vsnprintf(nullptr, 0, pattern, list);
    va_end(list);
    std::string text(size > 0 ? size : 0, '\0');
    if (size > 0)
        std::vsnprintf(&text[0], size + 1, pattern, again);
    va_end(again);
    return text;
}

std::string analysis_time_text(const std::string& log, const std::string& where)
{
    const std::string key = "Total analysis time";
    std::string found;
    int count = 0;
    for (const auto& line : lines_of(log)) {
        if (line.rfind(key, 0) != 0)
            continue;
        auto equals = line.find('=');
        auto words = words_of(equals == std::string::npos ? std::string() : line.substr(equals + 1));
        if (words.size() != 1)
            throw MeasureError(where + ": '" + line + "' states no single analysis time");
        found = words[0];
        ++count;
    }
    if (count != 1)
        throw MeasureError(where + ": " + std::to_string(count) + " lines of '" + key + "' where one is called for");
    return found;
}

double analysis_seconds(const std::string& log, const std::string& where)
{
    double seconds = parse_number(analysis_time_text(log, where), where + " analysis time");
    if (seconds < 0)
        throw MeasureError(where + ": a negative analysis time");
    return seconds;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

}  // namespace meas
