#include "dco_deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>

namespace meas {

namespace {

// reading rules of the bench, measured on this core at tt, ss and ff
constexpr double dead = 0.5;
constexpr double align = 0.125;
constexpr double margin = 0.015;
constexpr double guard = 12e-12;
constexpr double wake_cool = 1e-9;
constexpr double start_ring = 0.4e-9;
constexpr double ramp = 10e-12;
const char* const table_wake = "1e-10";
const char* const points_wake = "1.3e-9";

// A value as it reads back from its printed text, so that a plan computes with what its files hold
double rounded(const char* pattern, double value)
{
    return std::strtod(format(pattern, value).c_str(), nullptr);
}

double number(const std::string& text)
{
    return parse_number(text, "'" + text + "'");
}

int bit(int value, int k)
{
    return (value >> k) & 1;
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

double PeriodModel::period(int band, int fine) const
{
    return t08 + band / 63.0 * (t63 - fine_span - t08) + (fine - 8) / 48.0 * fine_span;
}

double opened_units(int from_band, int from_fine, int to_band, int to_fine)
{
    double units = from_fine > to_fine ? 0.7 * (from_fine - to_fine) : 0;
    for (int k = 0; k < 6; ++k)
        if (bit(from_band, k) == 1 && bit(to_band, k) == 0)
            units += std::pow(2.0, k);
    return units;
}

double plate_wait(double units)
{
    if (units <= 0)
        return 0;
    double fast = 0.15e-9 + 0.3e-9 * std::log(2.5 * units);
    double tail = units > 4 ? 2e-9 * std::log(units / 4) : 0;
    return fast > tail ? fast : tail;
}

Plan plan_codes(const std::vector<PlanCode>& codes, const PeriodModel& model, double wake_at)
{
    if (codes.empty())
        throw MeasureError("a plan without codes");
    Plan plan;
    double fastest = 1;
    double now = 0;
    int band = 0, fine = 0;
    for (size_t n = 0; n < codes.size(); ++n) {
        const PlanCode& code = codes[n];
        Step step;
        step.name = code.name;
        step.band = code.band;
        step.fine = code.fine;
        step.prop = code.prop;
        step.start = rounded("%.6e", now);
        double stop;
        if (code.periods == 0) {
            stop = now + code.hold;
        } else {
            double t = model.period(code.band, code.fine);
            if (t < fastest)
                fastest = t;
            double wait = n == 0 ? wake_at + wake_cool : plate_wait(opened_units(band, fine, code.band, code.fine));
            if (wait < dead * t)
                wait = dead * t;
            stop = now + wait + (code.periods + align) * t * (1 + margin) + guard;
            step.settle = rounded("%.6e", wait);
            step.periods = code.periods;
        }
        step.end = rounded("%.6e", stop);
        plan.steps.push_back(step);
        now = stop;
        band = code.band;
        fine = code.fine;
    }

    // T/125 of the fastest code read, at most 3 ps. At 4 ps a band change in the slow bands at ss
    // stopped the run on too small a time step, and a run that ngspice stops voids the bench.
    double step = fastest / 125 * 1e12;
    if (step > 3)
        step = 3;
    plan.step_ps = format("%.2f", step);
    return plan;
}

long plan_points(const Plan& plan)
{
    double step = number(plan.step_ps) * 1e-12;
    return std::strtol(format("%.0f", plan.steps.back().end / step).c_str(), nullptr, 10);
}

std::string format_schedule(const std::vector<Step>& steps)
{
    std::string text;
    char line[256];
    for (const auto& step : steps) {
        if (step.periods == 0 && step.settle == 0)
            std::snprintf(line, sizeof line, "%s %d %d %d %.6e 0 0 %.6e\n", step.name.c_str(), step.band, step.fine,
                          step.prop, step.start, step.end);
        else
            std::snprintf(line, sizeof line, "%s %d %d %d %.6e %.6e %d %.6e\n", step.name.c_str(), step.band, step.fine,
                          step.prop, step.start, step.settle, step.periods, step.end);
        text += line;
    }
    return text;
}

std::vector<Step> probe_schedule()
{
    // nothing is known of the corner yet, so the waits suit the slowest one
    return parse_timed_schedule("probe_slow 63 56 16 0.000000e+00 8.000000e-10 2 2.800000e-09\n"
                          "probe_56 0 56 16 2.800000e-09 2.000000e-10 1 3.300000e-09\n"
                          "probe_8 0 8 16 3.300000e-09 2.000000e-10 1 3.800000e-09\n");
}

PeriodModel period_model(const RunRecord& probe)
{
    auto period = [&](const char* name) { return rounded("%.6e", 1 / (recorded_ghz(probe.reading(name)) * 1e9)); };
    PeriodModel model;
    model.t63 = period("probe_slow");
    double t056 = period("probe_56");
    model.t08 = period("probe_8");
    model.fine_span = rounded("%.6e", t056 - model.t08);
    if (!(model.fine_span > 0) || !(model.t63 > t056))
        throw MeasureError("the probe's periods do not rise with the band and the fine code");
    return model;
}

std::string plain_number(double value)
{
    if (value == std::floor(value) && std::fabs(value) < 2147483647.0)
        return format("%.0f", value);
    return format("%.6g", value);
}

std::string format_runs(const std::vector<RunPlan>& runs)
{
    std::string text;
    for (const auto& run : runs) {
        text += run.name + " " + run.step_ps + " " + run.wake_at + " " + run.netlist;
        if (!run.temperature.empty())
            text += " " + run.temperature;
        text += "\n";
    }
    return text;
}

bool hot_corner(double temperature)
{
    return temperature > 75;
}

std::vector<RunPlan> table_runs(const PeriodModel& model, double temperature)
{
    // band orders with the shortest waits of all orders inside a run, the fine code closing units
    // only once a run
    const std::map<int, std::vector<int>> orders = {
        {4, {0, 2, 3, 1, 1, 0, 2, 3}},
        {8, {0, 1, 5, 4, 6, 7, 2, 3, 3, 2, 0, 1, 5, 4, 6, 7}},
        {16, {0, 1, 3, 2, 10, 11, 8, 9, 13, 12, 14, 15, 6, 7, 4, 5, 5, 4, 6, 7, 0, 1, 3, 2, 10, 11, 8, 9, 13, 12, 14, 15}}};
    const double wake_at = number(table_wake);
    const bool hot = hot_corner(temperature);

    std::vector<RunPlan> best;
    long best_points = 0;
    for (int size : {4, 8, 16}) {
        std::vector<RunPlan> runs;
        long total = 0;
        for (int base = 0; base <= 63; base += size) {
            std::vector<PlanCode> codes;
            if (hot)
                codes.push_back({"hold", 63, 8, 16, 0, number(plain_number(wake_at + start_ring))});
            const auto& order = orders.at(size);
            for (size_t i = 0; i < order.size(); ++i)
                codes.push_back({"table", base + order[i], static_cast<int>(i) < size ? fine_low : fine_high, prop_idle, 1, 0.0});
            Plan plan = plan_codes(codes, model, wake_at);
            total += plan_points(plan);
            runs.push_back({"t" + std::to_string(base), plan.step_ps, table_wake, "merged", "", plan.steps});
        }
        if (best.empty() || total < best_points) {
            best = runs;
            best_points = total;
        }
    }
    return best;
}

std::vector<RunPlan> point_runs(const Tuning& tuning, const PeriodModel& model, const std::string& temperature)
{
    const double wake_at = number(points_wake);
    const double degrees = number(temperature);
    Code base = code_for(tuning, 4.0);
    Code low = code_for(tuning, 3.0);
    Code high = code_for(tuning, 4.5);
    int search_band = analyse(tuning).search_band;

    std::vector<PlanCode> drift;
    if (hot_corner(degrees)) {
        drift.push_back({"wake", base.band, base.fine, 16, 0, number(plain_number(wake_at + start_ring))});
        drift.push_back({"reset", 63, base.fine, 16, 0, 5e-11});
    }
    drift.push_back({"base", base.band, base.fine, 16, 4, 0.0});

    // prop 0 is read before and after prop 31, so what is left of the drift after the wake cancels
    std::vector<PlanCode> points = drift;
    points.push_back({"prop0", base.band, base.fine, 0, 4, 0.0});
    points.push_back({"prop31", base.band, base.fine, 31, 4, 0.0});
    points.push_back({"prop0_again", base.band, base.fine, 0, 4, 0.0});

    // the other codes in the order that opens the fewest units
    const PlanCode others[3] = {{"f3g0", low.band, low.fine, 16, 8, 0.0},
                                {"f4g5", high.band, high.fine, 16, 8, 0.0},
                                {"search", search_band, 32, 16, 2, 0.0}};
    const int orders[6][3] = {{0, 1, 2}, {0, 2, 1}, {1, 0, 2}, {1, 2, 0}, {2, 0, 1}, {2, 1, 0}};
    int pick = 0;
    double least = 0;
    for (int k = 0; k < 6; ++k) {
        double wait = 0;
        int band = base.band, fine = base.fine;
        for (int j : orders[k]) {
            wait += plate_wait(opened_units(band, fine, others[j].band, others[j].fine));
            band = others[j].band;
            fine = others[j].fine;
        }
        if (k == 0 || wait < least) {
            least = wait;
            pick = k;
        }
    }
    for (int j : orders[pick])
        points.push_back(others[j]);

    Plan points_plan = plan_codes(points, model, wake_at);
    Plan drift_plan = plan_codes(drift, model, wake_at);

    // the hot and cold runs take the points run's step, so that base compares at one step
    return {{"points", points_plan.step_ps, points_wake, "merged", "", points_plan.steps},
            {"hot", points_plan.step_ps, points_wake, "merged", plain_number(degrees + 10), drift_plan.steps},
            {"cold", points_plan.step_ps, points_wake, "merged", plain_number(degrees - 10), drift_plan.steps}};
}

std::string run_file(const std::vector<Step>& steps, double vdd, const std::string& step_ps, double wake_at,
                     const std::string& temperature, const std::string& wave)
{
    if (steps.empty())
        throw MeasureError("the schedule has no steps");
    if (!(vdd > 0))
        throw MeasureError("the supply voltage must be given");
    number(step_ps);

    std::string text = "* generated by dcomeas deck for benches/dco.sh\n";
    auto g = [](double value) { return format("%g", value); };
    auto source = [&](const std::string& name, const std::string& node, const std::function<int(const Step&)>& level) {
        int last = level(steps.front());
        std::string line = "V" + name + " " + node + " 0 pwl(0 " + g(last * vdd);
        for (size_t s = 1; s < steps.size(); ++s) {
            int now = level(steps[s]);
            if (now != last)
                line += " " + format("%.6e", steps[s].start - ramp) + " " + g(last * vdd) + " " +
                        format("%.6e", steps[s].start) + " " + g(now * vdd);
            last = now;
        }
        text += line + ")\n";
    };
    for (int k = 0; k < 6; ++k)
        source("band" + std::to_string(k), "BAND" + std::to_string(k), [k](const Step& s) { return bit(s.band, k); });
    for (int k = 0; k < 64; ++k)
        source("fine" + std::to_string(k), "FINE" + std::to_string(k), [k](const Step& s) { return k < s.fine ? 1 : 0; });
    for (int k = 0; k < 5; ++k)
        source("prop" + std::to_string(k), "PROP" + std::to_string(k), [k](const Step& s) { return bit(s.prop, k); });

    // DCO_EN and BUF_EN rise and DIV_RST falls at the wake
    std::string before = format("%.6e", wake_at - ramp), after = format("%.6e", wake_at + ramp);
    text += "Vdco_en DCO_EN 0 pwl(0 0 " + before + " 0 " + after + " " + g(vdd) + ")\n";
    text += "Vbuf_en BUF_EN 0 pwl(0 0 " + before + " 0 " + after + " " + g(vdd) + ")\n";
    text += "Vdiv_rst DIV_RST 0 pwl(0 " + g(vdd) + " " + after + " " + g(vdd) + " " +
            format("%.6e", wake_at + 3 * ramp) + " 0)\n";

    const std::string vectors = "v(xcore.xdco.r0) v(xcore.xdco.r1) v(xcore.xdco.r2) v(xcore.xdco.r3) v(xcore.tap0) i(vdd) v(dco_en)";
    text += ".control\n";
    text += "option abstol=1e-9 vntol=1e-5\n";
    if (!temperature.empty())
        text += "option temp=" + temperature + "\n";
    text += "save " + vectors + "\n";
    text += "tran 1p " + format("%.6e", steps.back().end) + " 0 " + step_ps + "p uic\n";
    text += "set wr_singlescale\n";
    text += "set wr_vecnames\n";
    text += "wrdata " + wave + " " + vectors + "\n";
    text += "echo \"end of run\"\n";
    text += "quit\n";
    text += ".endc\n";
    return text;
}

std::string run_deck(const std::string& template_text, const std::string& run_name, bool full)
{
    std::vector<std::pair<std::string, std::string>> includes = {{".include run.spice", ".include " + run_name + ".spice"}};
    if (full) {
        includes.push_back({".include cells.spice", ".include cells_full.spice"});
        includes.push_back({".include levels.spice", ".include levels_full.spice"});
    }
    std::vector<int> found(includes.size(), 0);
    std::string text;
    for (auto line : lines_of(template_text)) {
        for (size_t i = 0; i < includes.size(); ++i) {
            if (line.rfind(includes[i].first, 0) == 0) {
                line = includes[i].second + line.substr(includes[i].first.size());
                ++found[i];
                break;
            }
        }
        text += line + "\n";
    }
    for (size_t i = 0; i < includes.size(); ++i)
        if (found[i] != 1)
            throw MeasureError("the template holds '" + includes[i].first + "' " + std::to_string(found[i]) +
                               " times, not once");
    return text;
}

std::string core_instance(const std::string& netlist)
{
    std::vector<std::string> ports;
    bool inside = false, merged_exact = false;
    for (const auto& line : lines_of(netlist)) {
        auto words = words_of(line);
        if (!inside) {
            if (words.size() >= 2 && words[0] == ".subckt" && words[1] == "pll_core") {
                inside = true;
                words.erase(words.begin(), words.begin() + 2);
            } else {
                continue;
            }
        } else if (!line.empty() && line[0] == '+') {
            words = words_of(line.substr(1));
        } else {
            break;
        }
        for (const auto& word : words) {
            if (word.find('=') == std::string::npos)
                ports.push_back(word == "VSS" ? "0" : word);
            else if (lower(word) == "mis=0")
                merged_exact = true;
        }
    }
    if (!inside)
        throw MeasureError("no .subckt pll_core");
    if (std::find(ports.begin(), ports.end(), "BAND5") == ports.end())
        throw MeasureError("pll_core has no BAND5 port");
    // merged parallel devices are exact only without mismatch
    if (!merged_exact)
        throw MeasureError("pll_core no longer defaults to mis=0, so merging is not exact");
    std::string text = "Xcore";
    for (const auto& port : ports)
        text += " " + port;
    return text + " pll_core\n";
}

LogState check_log(const std::string& text, std::string& reason)
{
    bool complete = false;
    for (const auto& line : lines_of(text)) {
        if (line.find("Timestep too small") != std::string::npos) {
            reason = line;
            return LogState::timestep;
        }
    }
    for (const auto& line : lines_of(text)) {
        std::string low = lower(line);
        if (low.rfind("error", 0) == 0 || low.find("fatal") != std::string::npos ||
            low.find("timestep too small") != std::string::npos || low.find("failed") != std::string::npos) {
            reason = line;
            return LogState::failed;
        }
        if (line.rfind("end of run", 0) == 0)
            complete = true;
    }
    if (!complete) {
        reason = "the run did not reach its end";
        return LogState::failed;
    }
    return LogState::complete;
}

std::string half_step(const std::string& step_ps)
{
    double step = number(step_ps);
    if (!(step > 0))
        throw MeasureError("a maximum step of " + step_ps + " ps");
    return format("%.3f", step / 2);
}

double cpu_minutes(const std::string& text, const std::vector<std::string>& runs, const std::string& where)
{
    double seconds = 0;
    std::map<std::string, int> seen;
    for (const auto& run : runs)
        seen[run] = 0;
    for (const auto& row : parse_rows(text, 2, where)) {
        std::string at = where + " line " + std::to_string(row.line);
        auto known = seen.find(row.words[0]);
        if (known == seen.end())
            throw MeasureError(at + ": " + row.words[0] + " is not a run of the bench");
        ++known->second;
        double value = parse_number(row.words[1], at);
        if (value < 0)
            throw MeasureError(at + ": negative CPU seconds");
        seconds += value;
    }
    for (const auto& [run, count] : seen)
        if (count == 0)
            throw MeasureError(where + " lacks the CPU seconds of run " + run);
    return seconds / 60;
}

double recorded_ghz(const Reading& reading)
{
    return rounded("%.9f", reading.frequency / 1e9);
}

std::string tuning_text(const std::vector<RunRecord>& records, const std::string& corner)
{
    std::vector<std::pair<std::pair<int, int>, std::string>> rows;
    char line[128];
    for (const auto& record : records) {
        for (const auto& reading : record.readings) {
            if (reading.step.name != "table")
                continue;
            std::snprintf(line, sizeof line, "%d %d %d %.6f\n", reading.step.band, reading.step.fine, reading.step.prop,
                          recorded_ghz(reading));
            rows.push_back({{reading.step.band, reading.step.fine}, line});
        }
    }
    std::sort(rows.begin(), rows.end());
    std::string text = "# generated by dcomeas tuning for benches/dco.sh: DCO tuning table at " + corner +
                       " (band fine prop f_ghz), transistors\n";
    for (const auto& row : rows)
        text += row.second;
    parse_tuning(text);
    return text;
}

double merge_error_ppm(const RunRecord& merged, const RunRecord& full)
{
    double a = recorded_ghz(merged.reading("probe_slow"));
    double b = recorded_ghz(full.reading("probe_slow"));
    const auto& code_a = merged.reading("probe_slow").step;
    const auto& code_b = full.reading("probe_slow").step;
    if (code_a.band != code_b.band || code_a.fine != code_b.fine || code_a.prop != code_b.prop)
        throw MeasureError("the merged and full netlists were read at different codes");
    return rounded("%.2f", 1e6 * (a / b - 1));
}

}  // namespace meas
