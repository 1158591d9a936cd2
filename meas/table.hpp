// ngspice wrdata tables and threshold crossings
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

Table read_table(const std::string& path);

// Whole text of a file; a file that cannot be read is an error
std::string read_text(const std::string& path);

// Whitespace-separated words of one line
std::vector<std::string> words_of(const std::string& line);

// A finite number written alone, or an error that names where it stands
double parse_number(const std::string& word, const std::string& where);
Table parse_table(const std::string& text);

// Rising crossings of a threshold, linearly interpolated
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold);

// Mean of a column over [from, to], trapezoidal, with the ends interpolated
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

}  // namespace meas
