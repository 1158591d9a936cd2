// Model against transistors on the loop's step response
#include "compare.hpp"
#include "table.hpp"

#include <cmath>
#include <sstream>

namespace meas {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        fields.push_back(field);
    return fields;
}

// Digits after the point of a number written in fixed notation, or -1 for any other form
int decimals(const std::string& word)
{
    size_t point = word.find('.');
    if (word.find_first_of("eE") != std::string::npos)
        return -1;
    return point == std::string::npos ? 0 : static_cast<int>(word.size() - point - 1);
}

int settle(const std::vector<double>& errors, double bound, const char* which)
{
    int k = static_cast<int>(errors.size());
    while (k > 0 && std::fabs(errors[k - 1]) <= bound)
        --k;
    if (k == static_cast<int>(errors.size()))
        throw MeasureError(std::string("the ") + which + " curve ends outside the settling bound");
    return k;
}

}  // namespace

std::vector<double> parse_curve(const std::string& text, const std::string& where)
{
    if (text.empty())
        throw MeasureError(where + " is empty");
    if (text.back() != '\n')
        throw MeasureError(where + ": the last row has no line end, so the curve was cut");
    std::istringstream in(text);
    std::string line;
    std::getline(in, line);
    auto header = split(line);
    size_t column = header.size();
    for (size_t i = 0; i < header.size(); ++i)
        if (header[i] == "phase_error_ps")
            column = i;
    if (column == header.size() || header[0] != "cycle")
        throw MeasureError(where + ": the header names no cycle and phase_error_ps columns");

    // every column keeps the decimals of its first row, so that a row cut inside a number fails
    std::vector<double> errors;
    std::vector<int> digits;
    size_t number = 1;
    while (std::getline(in, line)) {
        std::string at = where + " line " + std::to_string(++number);
        auto fields = split(line);
        if (fields.size() != header.size() || line.back() == ',')
            throw MeasureError(at + " has " + std::to_string(fields.size()) + " fields, not " +
                               std::to_string(header.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            if (digits.size() < fields.size())
                digits.push_back(decimals(fields[i]));
            if (decimals(fields[i]) != digits[i])
                throw MeasureError(at + ": '" + fields[i] + "' is not written as the first row's " + header[i] +
                                   " is, so the row was cut");
        }
        if (parse_number(fields[0], at) != static_cast<double>(errors.size()))
            throw MeasureError(at + ": the rows are not numbered 0, 1, 2, ... in order");
        errors.push_back(parse_number(fields[column], at));
    }
    if (errors.empty())
        throw MeasureError(where + " has no rows");
    return errors;
}

StepComparison compare_steps(const std::vector<double>& transistor, const std::vector<double>& model,
                             double step_ps, double bound_ps, int cycles)
{
    if (!(step_ps > 0) || !(bound_ps > 0))
        throw MeasureError("the step and the bound must be positive");
    if (cycles < 1)
        throw MeasureError("the run's comparisons must be given");
    check_count(transistor.size(), cycles, "comparisons in the transistor curve");
    check_count(model.size(), cycles, "comparisons in the model's curve");

    StepComparison result{};
    result.transistor_settle = settle(transistor, bound_ps, "transistor");
    result.model_settle = settle(model, bound_ps, "model");
    if (result.transistor_settle == 0)
        throw MeasureError("the transistor curve starts inside the bound, so it has no settling time");
    result.mismatch_pct =
        100.0 * std::fabs(result.model_settle - result.transistor_settle) / result.transistor_settle;
    double worst = -1.0;
    for (size_t k = 0; k < transistor.size(); ++k) {
        double difference = std::fabs(model[k] - transistor[k]);
        if (difference > worst) {
            worst = difference;
            result.worst_cycle = static_cast<int>(k);
        }
    }
    result.curve_difference_pct = 100.0 * worst / step_ps;
    return result;
}

}  // namespace meas
