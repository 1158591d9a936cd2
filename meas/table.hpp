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

// A table read from a file; every error names the file
Table read_table(const std::string& path);

// Whole text of a file. A file that cannot be read or is empty is an error, and so is one whose
// last line has no line end, because that file was cut while it was written.
std::string read_text(const std::string& path);

// Lines of a plain table that are neither blank nor comments (#), each split into words
struct Row {
    size_t line;
    std::vector<std::string> words;
    std::string text;
};

// Rows that hold any words, blank lines and lines that start with # left out
std::vector<Row> content_rows(const std::string& text);

// Every row must hold exactly `fields` words; the error names `where` and the line
std::vector<Row> parse_rows(const std::string& text, size_t fields, const std::string& where);

// A count of rows, readings or edges that must equal what the schedule or the caller states
void check_count(size_t got, size_t want, const std::string& what);

// printf into a string
std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

// The analysis time that an ngspice log states on its one "Total analysis time" line, as written
// and in seconds
std::string analysis_time_text(const std::string& log, const std::string& where);
double analysis_seconds(const std::string& log, const std::string& where);

// Lines of a text, without their line ends
std::vector<std::string> lines_of(const std::string& text);

// Whitespace-separated words of one line
std::vector<std::string> words_of(const std::string& line);

// A finite number written alone, or an error that names where it stands
double parse_number(const std::string& word, const std::string& where);

// a whole number written with digits only, with an optional minus sign
int parse_integer(const std::string& word, const std::string& where);
Table parse_table(const std::string& text);

// Rising crossings of a threshold, linearly interpolated
std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold);

// The edges of a periodic signal inside [from, to]. The window is refused when an edge is missing:
// the first or last edge more than 1.5 periods from its end, or two edges more than 1.5 periods
// apart. A period of zero takes the median spacing of the edges found. Errors name the signal and
// the time in ns.
std::vector<double> window_edges(const std::vector<double>& edges, double from, double to, double period,
                                 const std::string& signal);

// Median spacing of a run of edges, which needs at least two
double median_spacing(const std::vector<double>& edges, const std::string& signal);

// Mean of a column over [from, to], trapezoidal, with the ends interpolated
double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

}  // namespace meas
