// Plain tables, counts and edge windows against known answers, and damaged ones
#include "expect.hpp"
#include "../../meas/table.hpp"

#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

std::string write_file(const std::string& folder, const std::string& name, const std::string& text)
{
    std::string path = folder + "/" + name;
    std::ofstream(path) << text;
    return path;
}

void test_read_text(const std::string& folder)
{
    expect(read_text(write_file(folder, "whole.txt", "a 1\nb 2\n")) == "a 1\nb 2\n", "a whole file reads");
    expect_throw([&] { read_text(write_file(folder, "cut.txt", "a 1\nb 2")); }, "cut.txt: the last line has no line end",
                 "a file whose last line has no line end is cut");
    expect_throw([&] { read_text(write_file(folder, "empty.txt", "")); }, "empty.txt is empty", "an empty file fails");
    expect_throw([&] { read_text(folder + "/absent.txt"); }, "cannot read", "a missing file fails");
    expect(parse_integer("-12", "w") == -12 && parse_integer("25", "w") == 25, "whole numbers read");
    expect_throw([] { parse_integer("2.5", "w"); }, "'2.5' is not a whole number", "a fraction is not a whole number");
    expect_throw([] { parse_integer("1e3", "w"); }, "not a whole number", "an exponent is not a whole number");
    expect_throw([] { parse_integer("12345678901", "w"); }, "not a whole number", "a number beyond int fails");

    std::string table = "time v(a)\n0.000000e+00 1.000000e+00\n1.000000e-09 2.000000e+00\n2.000000e-09 3.000000e+00\n";
    expect(read_table(write_file(folder, "table.txt", table)).columns[1].back() == 3, "a table reads");
    expect_throw([&] { read_table(write_file(folder, "short.txt", table.substr(0, table.size() - 14) + "\n")); },
                 "short.txt: row 4", "a table error names the file and the row");
}

void test_rows()
{
    auto rows = parse_rows("# code period\n\n3 1.5\n4 1.25\n", 2, "tuning");
    expect(rows.size() == 2 && rows[1].words[1] == "1.25" && rows[1].line == 4, "rows skip comments and blanks");
    expect_throw([] { parse_rows("3 1.5\n4\n", 2, "tuning"); }, "tuning line 2 has 1 fields for 2",
                 "a row a field short fails");
    expect_throw([] { parse_rows("3 1.5 7\n", 2, "tuning"); }, "has 3 fields for 2", "a row a field over fails");
    auto any = content_rows("# name errors\na  1 2\n\nb 3\n");
    expect(any.size() == 2 && any[0].line == 2 && any[0].words.size() == 3 && any[0].text == "a  1 2" &&
               any[1].line == 4 && any[1].words.size() == 2,
           "content rows: any word count, with line numbers and the line as written");
    expect_throw([] { parse_rows("3   1.5 7\n", 2, "tuning"); }, "'3   1.5 7'", "a row's error quotes it as written");
    check_count(3, 3, "readings");
    expect_throw([] { check_count(2, 3, "readings"); }, "readings: 2 found where 3", "a short count fails");
    expect_throw([] { check_count(4, 3, "readings"); }, "4 found where 3", "a long count fails");
}

void test_log_and_format()
{
    std::string log = "Note: something\nTotal analysis time (seconds) = 12.25\nend of run\n";
    expect_near(analysis_seconds(log, "run.log"), 12.25, 0, "the analysis time of a log");
    expect(analysis_time_text(log, "run.log") == "12.25", "the analysis time as written");
    expect_throw([] { analysis_seconds("end of run\n", "run.log"); }, "run.log: 0 lines of 'Total analysis time'",
                 "a log without its time fails");
    expect_throw([&] { analysis_seconds(log + log, "run.log"); }, "2 lines of", "a log with two times fails");
    expect_throw([] { analysis_seconds("Total analysis time (seconds) = 1x\n", "run.log"); }, "is not a number",
                 "a word in place of the time fails");
    expect_throw([] { analysis_seconds("Total analysis time (seconds) =\n", "run.log"); }, "no single analysis time",
                 "a line without its time fails");
    expect_throw([] { analysis_seconds("Total analysis time (seconds) = -1\n", "run.log"); }, "negative",
                 "a negative time fails");
    expect(format("%.2f ps, %d edges", 1.005e3, 7) == "1005.00 ps, 7 edges", "format");
    expect(format("%s", std::string(600, 'a').c_str()).size() == 600, "format keeps a long text whole");
}

void test_windows()
{
    std::vector<double> edges;
    for (int k = 0; k < 20; ++k)
        edges.push_back(1e-9 + k * 250e-12);

    expect(window_edges(edges, 1.1e-9, 5.0e-9, 250e-12, "PH0").size() == 16, "a whole window keeps its edges");
    expect(window_edges(edges, 1.1e-9, 5.0e-9, 0, "PH0").size() == 16, "the median spacing stands for the period");
    expect_near(median_spacing(edges, "PH0"), 250e-12, 1e-18, "median spacing");

    auto gap = edges;
    gap.erase(gap.begin() + 8);
    expect_throw([&] { window_edges(gap, 1.1e-9, 5.0e-9, 250e-12, "PH0"); }, "PH0: an edge is missing between 2.750",
                 "a missing edge mid-window fails");
    expect_throw([&] { window_edges(gap, 1.1e-9, 5.0e-9, 0, "PH0"); }, "an edge is missing",
                 "a missing edge fails with the median spacing too");

    auto late = std::vector<double>(edges.begin() + 3, edges.end());
    expect_throw([&] { window_edges(late, 1.1e-9, 5.0e-9, 250e-12, "FB"); }, "FB: no edge within 1.5 periods of the window's start",
                 "edges missing at the start fail");
    auto early = std::vector<double>(edges.begin(), edges.end() - 6);
    expect_throw([&] { window_edges(early, 1.1e-9, 5.0e-9, 250e-12, "FB"); }, "of the window's end",
                 "edges missing at the end fail");
    expect_throw([&] { window_edges({}, 1.1e-9, 5.0e-9, 250e-12, "FB"); }, "no edge within", "no edge fails");
    expect_throw([&] { median_spacing({1e-9}, "REF"); }, "REF: 1 edges, too few", "one edge has no period");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: test_table SCRATCH_FOLDER\n");
        return 2;
    }
    test_read_text(argv[1]);
    test_rows();
    test_windows();
    test_log_and_format();
    return report("test_table");
}
