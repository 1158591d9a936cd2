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

std::vector<double> parse_curve(const std::string& text)
{
    if (text.empty())
        throw MeasureError("the curve is empty");
    if (text.back() != '\n')
        throw MeasureError("the curve's last row is cut short");
    std::istringstream in(text);
    std::string line;
    std::getline(in, line);
    auto header = split(line);
    size_t column = header.size();
    for (size_t i = 0; i < header.size(); ++i)
        if (header[i] == "phase_error_ps")
            column = i;
    if (column == header.size())
        throw MeasureError("the curve has no phase_error_ps column");

    std::vector<double> errors;
    while (std::getline(in, line)) {
        auto fields = split(line);
        if (fields.size() != header.size())
            throw MeasureError("a curve row has " + std::to_string(fields.size()) + " fields, not " +
                               std::to_string(header.size()));
        if (parse_number(fields[0], "curve cycle") != static_cast<double>(errors.size()))
            throw MeasureError("curve rows are not numbered 0, 1, 2, ... in order");
        errors.push_back(parse_number(fields[column], "curve phase error"));
    }
    if (errors.empty())
        throw MeasureError("the curve has no rows");
    return errors;
}

StepComparison compare_steps(const std::vector<double>& transistor, const std::vector<double>& model,
                             double step_ps, double bound_ps)
{
    if (!(step_ps > 0) || !(bound_ps > 0))
        throw MeasureError("the step and the bound must be positive");
    if (model.size() < transistor.size())
        throw MeasureError("the model's curve has " + std::to_string(model.size()) + " comparisons, fewer than the " +
                           std::to_string(transistor.size()) + " of the transistor run");
    std::vector<double> model_part(model.begin(), model.begin() + transistor.size());

    StepComparison result{};
    result.transistor_settle = settle(transistor, bound_ps, "transistor");
    result.model_settle = settle(model_part, bound_ps, "model");
    if (result.transistor_settle == 0)
        throw MeasureError("the transistor curve starts inside the bound, so it has no settling time");
    result.mismatch_pct =
        100.0 * std::fabs(result.model_settle - result.transistor_settle) / result.transistor_settle;
    double worst = -1.0;
    for (size_t k = 0; k < transistor.size(); ++k) {
        double difference = std::fabs(model_part[k] - transistor[k]);
        if (difference > worst) {
            worst = difference;
            result.worst_cycle = static_cast<int>(k);
        }
    }
    result.curve_difference_pct = 100.0 * worst / step_ps;
    return result;
}

}  // namespace meas
