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
Table parse_table(const std::string& text);

// Rising crossings of a threshold, linearly interpolated
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold);

}  // namespace meas
