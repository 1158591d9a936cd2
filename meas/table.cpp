#include "table.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace meas {

const std::vector<double>& Table::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw MeasureError("no column named '" + name + "'");
}

Table parse_table(const std::string& text)
{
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
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream words(line);
        std::string word;
        std::vector<double> values;
        while (words >> word) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                throw MeasureError("row " + std::to_string(row) + ": '" + word + "' is not a number");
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

Table read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_table(text.str());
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

}  // namespace meas
