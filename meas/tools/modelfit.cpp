// modelfit: schedules and readings of the model bench's runs, and the loop model's parameter file
#include "../fit.hpp"
#include "../table.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <algorithm>
#include <map>
#include <regex>
#include <set>
#include <sstream>

using namespace meas;

namespace {

int usage()
{
    std::cerr << "usage: modelfit pin TABLE --vdd V\n"
                 "       modelfit hold BAND FINE PROP\n"
                 "       modelfit divider N\n"
                 "       modelfit lock POINTS --schedule SCHEDULE --count N\n"
                 "       modelfit times [FROM] TO\n"
                 "       modelfit cpu CPU_SECONDS --times TO --runs PART=COUNT...\n"
                 "       modelfit plan coarse --out NAME\n"
                 "       modelfit plan codes COARSE_POINTS --out NAME --drift NAME --ref-ghz F\n"
                 "       modelfit read SCHEDULE WAVE --vdd V --temp C\n"
                 "       modelfit latency WAVE SCHEDULE --vdd V\n"
                 "       modelfit detector TABLE... --vdd V\n"
                 "       modelfit wake TABLE --vdd V --count K --ratio N --temp C\n"
                 "       modelfit write --corner C --temp C --vdd V --ref-ghz F --coarse P --codes P --warm P\n"
                 "                      --cold P --codes-schedule S --drift-schedule S --latency F --detector F\n"
                 "                      --wake F (a run, six in all) --noise F --source TEXT --out FILE\n";
    return 2;
}

const std::vector<std::string> ring_nodes = {"v(xcore.xdco.r0)", "v(xcore.xdco.r1)", "v(xcore.xdco.r2)",
                                             "v(xcore.xdco.r3)"};
const int ratios[] = {12, 16, 18};

// A reading's errors, led by the file that it reads
template <typename Read>
auto named(const std::string& file, Read read)
{
    try {
        return read();
    } catch (const MeasureError& error) {
        throw MeasureError(file + ": " + error.what());
    }
}

// Points files: "name band fine prop temperature_c f_ghz" a line
struct Named {
    std::string name;
    DcoPoint point;
};

std::string format_points(const std::vector<Step>& steps, const std::vector<DcoPoint>& points)
{
    std::ostringstream out;
    size_t i = 0;
    for (const auto& step : steps) {
        if (step.periods == 0)
            continue;
        const auto& p = points.at(i++);
        char line[160];
        std::snprintf(line, sizeof line, "%s %d %d %d %g %.7f\n", step.name.c_str(), p.band, p.fine, p.prop,
                      p.temperature_c, p.f_ghz);
        out << line;
    }
    return out.str();
}

std::vector<Named> read_points(const std::string& path)
{
    std::istringstream lines(read_text(path));
    std::string line;
    std::vector<Named> points;
    int row = 0;
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty() || fields[0][0] == '#')
            continue;
        std::string where = path + " row " + std::to_string(row);
        if (fields.size() != 6)
            throw MeasureError(where + " has " + std::to_string(fields.size()) + " fields, not 6");
        Named named;
        named.name = fields[0];
        double values[5];
        for (int k = 0; k < 5; ++k)
            values[k] = parse_number(fields[k + 1], where);
        for (int k = 0; k < 3; ++k)
            if (values[k] != std::floor(values[k]))
                throw MeasureError(where + ": a code is not whole");
        // written with 7 decimals, so a shorter number is a row cut inside it
        auto point = fields[5].find('.');
        if (point == std::string::npos || fields[5].size() - point - 1 != 7)
            throw MeasureError(where + ": the frequency '" + fields[5] + "' lacks the 7 decimals it is written with");
        named.point = {static_cast<int>(values[0]), static_cast<int>(values[1]), static_cast<int>(values[2]),
                       values[3], values[4]};
        if (!(named.point.f_ghz > 0))
            throw MeasureError(where + ": the frequency is not positive");
        points.push_back(named);
    }
    if (points.empty())
        throw MeasureError(path + " holds no points");
    return points;
}

// A points file holds one reading for every step of its schedule that reads, in the schedule's order
std::vector<Named> read_scheduled(const std::string& path, const std::vector<Step>& steps, const std::string& schedule)
{
    auto points = read_points(path);
    size_t reads = 0;
    for (const auto& step : steps)
        if (step.periods > 0) {
            if (reads < points.size()) {
                const auto& p = points[reads];
                if (p.name != step.name || p.point.band != step.band || p.point.fine != step.fine ||
                    p.point.prop != step.prop)
                    throw MeasureError(path + ": reading " + std::to_string(reads + 1) + " (" + p.name + ", band " +
                                       std::to_string(p.point.band) + ", fine " + std::to_string(p.point.fine) +
                                       ") is not step " + step.name + " of " + schedule + ": a row is missing");
            }
            ++reads;
        }
    check_count(points.size(), reads, path + ", readings of " + schedule);
    return points;
}

std::vector<DcoPoint> plain(const std::vector<Named>& named)
{
    std::vector<DcoPoint> points;
    for (const auto& n : named)
        points.push_back(n.point);
    return points;
}

const Named& by_name(const std::vector<Named>& points, const std::string& name, const std::string& file)
{
    for (const auto& p : points)
        if (p.name == name)
            return p;
    throw MeasureError(file + " has no reading " + name);
}

// "name = number" files, each number kept as written
std::map<std::string, std::string> read_figures(const std::string& path)
{
    std::istringstream lines(read_text(path));
    std::string line;
    std::map<std::string, std::string> figures;
    int row = 0;
    while (std::getline(lines, line)) {
        ++row;
        std::istringstream words(line);
        std::string name, equals, value, extra;
        if (!(words >> name) || name[0] == '#')
            continue;
        if (!(words >> equals >> value) || equals != "=" || (words >> extra))
            throw MeasureError(path + " row " + std::to_string(row) + " is not 'name = number'");
        parse_number(value, path + " row " + std::to_string(row));
        if (!figures.insert({name, value}).second)
            throw MeasureError(path + " row " + std::to_string(row) + " gives " + name + " twice");
    }
    return figures;
}

// A figure with the decimals that its writer gives it (none for a count), or any form where decimals < 0
double figure(const std::map<std::string, std::string>& figures, const std::string& name, const std::string& file,
              int decimals)
{
    auto it = figures.find(name);
    if (it == figures.end())
        throw MeasureError(file + " has no " + name);
    const std::string& text = it->second;
    if (decimals >= 0) {
        auto point = text.find('.');
        int found = point == std::string::npos ? 0 : static_cast<int>(text.size() - point - 1);
        if (found != decimals || (decimals > 0 && point == 0))
            throw MeasureError(file + ": " + name + " = " + text + " is not written with its " + std::to_string(decimals) +
                               " decimals, so the line was cut");
    }
    return parse_number(text, file + ": " + name);
}

// A figures file holds exactly the figures that its writer prints, so that a short one fails
void expect_figures(const std::map<std::string, std::string>& figures, std::vector<std::string> names,
                    const std::string& file, const std::vector<std::string>& optional = {})
{
    for (const auto& name : names)
        if (!figures.count(name))
            throw MeasureError(file + " has no " + name);
    names.insert(names.end(), optional.begin(), optional.end());
    for (const auto& [name, value] : figures)
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw MeasureError(file + " gives " + name + ", which its writer does not print");
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw MeasureError("cannot write " + path);
}

void write_schedule(const std::string& name, const std::vector<Step>& steps, const PlanRules& rules)
{
    std::ostringstream out;
    out << "# generated by build/meas/modelfit: name band fine prop start settle periods end\n";
    for (const auto& s : steps) {
        char line[200];
        std::snprintf(line, sizeof line, "%s %d %d %d %.6e %.6e %d %.6e\n", s.name.c_str(), s.band, s.fine, s.prop,
                      s.start, s.settle, s.periods, s.end);
        out << line;
    }
    write_file("schedule_" + name + ".txt", out.str());
    write_file("sources_" + name + ".spice", "* generated by build/meas/modelfit\n" + code_sources(steps, rules.ramp));
    std::printf("t_stop = %.6e\n", steps.back().end);
}

// Period bound for the coarse run, before anything is known at the corner: a little above ss at 125 C
double prior_period(int band, int fine)
{
    return 220e-12 + band * 9.9e-12 + fine * 0.6e-12;
}

// The fine slope in period is read at band 0 alone, where it is cheapest: at tt it is 0.343 ps a code
// there and 0.358 at band 63, so the band choice errs by a fraction of a code.
PlanRules coarse_rules()
{
    // one period, and one reading in 1000, serve the band choice and the band search
    PlanRules rules;
    rules.wake_settle = 0.5e-9;
    rules.open_log = 0.0;
    return rules;
}

std::vector<Step> coarse_steps()
{
    std::vector<PlanCode> codes;
    auto add = [&](int band, int fine) { codes.push_back({"coarse", band, fine, prop_idle, 1}); };
    add(0, fine_low);
    add(0, 32);
    add(0, fine_high);
    for (int band = 8; band < 63; band += 8)
        add(band, 32);
    add(63, 32);
    std::vector<double> periods;
    for (const auto& code : codes)
        periods.push_back(prior_period(code.band, code.fine));
    return plan_run(codes, periods, coarse_rules());
}

int plan_coarse(const std::string& name)
{
    write_schedule(name, coarse_steps(), coarse_rules());
    return 0;
}

// the coarse run's readings, one for every code of its plan
std::vector<Named> read_coarse(const std::string& path)
{
    return read_scheduled(path, coarse_steps(), "the coarse plan");
}

// The code run: the three chosen codes first (repeated 10 C either side by the drift runs), then every
// band in order with its fine codes rising, and the prop readings at the lock code inside its band
int plan_codes(const std::string& coarse_file, const std::string& name, const std::string& drift, double ref_ghz)
{
    auto table = coarse_table(plain(read_coarse(coarse_file)));
    std::map<int, Choice> chosen;
    for (int ratio : ratios) {
        chosen[ratio] = choose_code(table, ratio * ref_ghz);
        std::printf("choice_n%d = %d\nestimate_n%d = %.2f\n", ratio, chosen[ratio].band, ratio, chosen[ratio].fine);
    }

    // The divider's load leaves a four-period pattern of about 20 ppm on single periods, and two periods
    // averaged over the eight edge kinds read within 5 ppm of four at ss.
    const int periods = 2;
    std::vector<PlanCode> codes;
    for (int ratio : {18, 16, 12}) {
        int fine = std::clamp(static_cast<int>(std::lround(chosen[ratio].fine)), fine_low, fine_high);
        codes.push_back({"base_n" + std::to_string(ratio), chosen[ratio].band, fine, prop_idle, periods});
    }
    size_t base_count = codes.size();

    std::map<int, int> lock_fine;  // chosen band to its ratio's lock code
    std::map<int, int> ratio_of;
    std::set<int> bands_read;
    for (int ratio : ratios) {
        for (int band : neighbour_bands(chosen[ratio].band))
            bands_read.insert(band);
        lock_fine[chosen[ratio].band] = codes[ratio == 18 ? 0 : ratio == 16 ? 1 : 2].fine;
        ratio_of[chosen[ratio].band] = ratio;
    }
    for (int band : bands_read) {
        std::vector<int> fines = {fine_low, 32, fine_high};
        auto lock = lock_fine.find(band);
        for (int fine : fines) {
            if (lock != lock_fine.end() && lock->second <= fine && (fine == fine_low || lock->second > fine - 24)) {
                std::string suffix = "_n" + std::to_string(ratio_of[band]);
                codes.push_back({"prop0" + suffix, band, lock->second, 0, periods});
                codes.push_back({"prop31" + suffix, band, lock->second, 31, periods});
                codes.push_back({"prop0again" + suffix, band, lock->second, 0, periods});
            }
            codes.push_back({"code", band, fine, prop_idle, periods});
        }
        if (lock != lock_fine.end() && lock->second > fine_high)
            throw MeasureError("the lock code lies above fine 56");
    }

    std::vector<double> estimates;
    for (const auto& code : codes)
        estimates.push_back(coarse_period(table, code.band, code.fine));
    PlanRules rules;
    auto steps = plan_run(codes, estimates, rules);

    // The chosen codes are read for the ratio of the runs 10 C apart, in which most of the wake
    // transient and of the settling after a change cancel, so they wait at most 1 ns.
    for (size_t i = 0; i < base_count; ++i) {
        double shift = (i == 0 ? rules.start + 1e-9 : std::min(steps[i].settle, 1e-9)) - steps[i].settle;
        for (size_t j = i; j < steps.size(); ++j) {
            if (j > i)
                steps[j].start += shift;
            if (j == i)
                steps[j].settle += shift;
            steps[j].end += shift;
        }
    }
    write_schedule(name, steps, rules);
    std::vector<Step> base(steps.begin(), steps.begin() + base_count);
    std::printf("drift_");
    write_schedule(drift, base, rules);
    return 0;
}

int read_run(const std::string& schedule_file, const std::string& wave_file, double vdd, double temperature)
{
    auto steps = read_schedule(schedule_file);
    auto wave = read_table(wave_file);
    auto points = named(wave_file + " read by " + schedule_file,
                        [&] { return read_codes(wave, steps, ring_nodes, vdd, temperature, PlanRules().guard); });
    std::cout << format_points(steps, points);
    return 0;
}

int latency(const std::string& wave_file, const std::string& schedule_file, double vdd)
{
    // every step of the three bands read around N = 16, from the first settled one
    auto steps = read_schedule(schedule_file);
    int band = -1;
    for (const auto& step : steps)
        if (step.name == "prop0_n16")
            band = step.band;
    if (band < 0)
        throw MeasureError("the schedule has no prop readings at N = 16");
    double from = -1, to = -1;
    for (const auto& step : steps)
        if (step.name.rfind("base_", 0) != 0 && std::abs(step.band - band) <= 1) {
            if (from < 0)
                from = step.start + step.settle;
            to = step.end;
        }
    auto wave = read_table(wave_file);
    auto result = named(wave_file + " read by " + schedule_file, [&] {
        check_tiling(steps, wave.columns[0]);
        // the divider runs throughout, so FB and CKD4 hold every edge of the window
        for (const char* name : {"v(xcore.fb)", "v(ckd4)"})
            window_edges(rising_edges(wave.columns[0], wave.column(name), vdd / 2), from, to, 0.0, name);
        return read_latency(wave, "v(xcore.ckdco)", "v(xcore.fb)", "v(ckd4)", vdd, from, to);
    });
    std::printf("divider_latency_ps = %.2f\nckd4_latency_ps = %.2f\nfb_edges = %d\nckd4_edges = %d\n",
                result.divider_ps, result.ckd4_ps, result.fb_edges, result.ckd4_edges);
    return 0;
}

int detector(const std::vector<std::string>& files, double vdd)
{
    std::vector<Decision> decisions;
    for (const auto& file : files) {
        auto table = read_table(file);
        auto decision = named(file, [&] { return read_decision(table, "v(ref)", "v(fb)", "v(late)", vdd, 1.5e-9); });
        std::fprintf(stderr, "# %s: error %.3f ps, LATE %d, delay %.1f ps\n", file.c_str(), decision.error_ps,
                     decision.late, decision.delay_ps);
        decisions.push_back(decision);
    }
    auto figures = detector_figures(decisions);
    // the next error to try: halfway across a clean transition
    if (figures.window_ps == 0.0)
        std::printf("next_error_ps = %.4f\n", figures.offset_ps);
    std::printf("detector_offset_ps = %.3f\ndetector_window_ps = %.3f\ndetector_resolution_ps = %.3f\n"
                "detector_delay_ps = %.1f\ndetector_slowest_ps = %.1f\n",
                figures.offset_ps, figures.window_ps, figures.resolution_ps, figures.delay_ps, figures.slowest_ps);
    return 0;
}

// LATE is sampled 200 ps after the later edge. The arbiter's slowest decision from idle took 106 ps
// (ss), and a wake leaves errors of tens of ps or more, far from the offset.
int wake(const std::string& file, double vdd, int count, int ratio, double temperature)
{
    int preset = wake_preset(ratio);
    auto table = read_table(file);
    auto comparisons = named(
        file, [&] { return read_wake(table, "v(ref)", "v(xcore.fb)", "v(late)", "v(pfd_rst)", vdd, 0.2e-9, count); });
    std::printf("ratio = %d\npreset = %d\ntemperature_c = %g\ncomparisons = %d\n", ratio, preset, temperature, count);
    std::printf("first_error_ps = %.2f\n", comparisons.front().error_ps);

    // where the first FB edge falls after the wake edge, whether or not the detector sees it
    auto ref = rising_edges(table.columns[0], table.column("v(ref)"), vdd / 2);
    auto fb = rising_edges(table.columns[0], table.column("v(xcore.fb)"), vdd / 2);
    if (ref.size() < 2 || fb.empty())
        throw MeasureError(file + ": no REF or FB edge");
    std::printf("first_fb_after_wake_ps = %.2f\n", (fb.front() - ref.front()) * 1e12);

    // the preset that would have brought the first FB edge nearest REF, at the DCO period of a locked
    // ring; an estimate, not a run
    double dco_period_ps = (ref[1] - ref[0]) * 1e12 / ratio;
    std::printf("preset_for_zero = %ld\n", preset - std::lround(comparisons.front().error_ps / dco_period_ps));
    for (size_t i = 0; i < comparisons.size(); ++i)
        std::printf("error_ps_%zu = %.2f\nlate_%zu = %d\n", i + 1, comparisons[i].error_ps, i + 1, comparisons[i].late);
    return 0;
}

// CPU seconds of a shell's finished children, from the second line of the `times` builtin's output
double children_seconds(const std::string& path)
{
    std::istringstream lines(read_text(path));
    std::string line;
    std::vector<std::string> rows;
    while (std::getline(lines, line))
        rows.push_back(line);
    if (rows.size() != 2)
        throw MeasureError(path + " holds " + std::to_string(rows.size()) + " lines, not the two of `times`");
    static const std::regex field(R"((\d+)m(\d+\.\d+)s)");
    auto words = words_of(rows[1]);
    if (words.size() != 2)
        throw MeasureError(path + " line 2 is not 'user system': '" + rows[1] + "'");
    double seconds = 0.0;
    for (const auto& word : words) {
        std::smatch match;
        if (!std::regex_match(word, match, field))
            throw MeasureError(path + " line 2: '" + word + "' is not a time as `times` writes it");
        seconds += 60 * parse_number(match[1], path) + parse_number(match[2], path);
    }
    return seconds;
}

// The bench's CPU: one row ("run seconds") for each of its runs, the runs of a part together and the
// parts in the order and count that the bench states (PART=COUNT). An ngspice run's row must be its
// log's own analysis time; whatever the shell's children spent beyond the rows is listed as other.
int cpu(const std::string& path, const std::string& times, const std::vector<std::string>& runs)
{
    std::vector<std::pair<std::string, size_t>> wanted;
    for (const auto& run : runs) {
        auto equals = run.find('=');
        double count = equals == std::string::npos ? -1 : parse_number(run.substr(equals + 1), "--runs " + run);
        if (count < 1 || count != std::floor(count))
            throw MeasureError("--runs takes PART=COUNT, not '" + run + "'");
        wanted.push_back({run.substr(0, equals), static_cast<size_t>(count)});
    }
    std::string folder = path.find('/') == std::string::npos ? "." : path.substr(0, path.rfind('/'));

    std::vector<std::pair<std::string, double>> parts;
    std::vector<size_t> counts;
    double listed = 0.0;
    for (const auto& row : parse_rows(read_text(path), 2, path)) {
        std::string where = path + " line " + std::to_string(row.line);
        const std::string& run = row.words[0];
        double seconds = parse_number(row.words[1], where);
        if (run.size() > 4 && run.substr(run.size() - 4) == ".log") {
            std::string log = folder + "/" + run;
            std::string stated = analysis_time_text(read_text(log), log);
            if (stated != row.words[1])
                throw MeasureError(where + ": " + row.words[1] + " s where " + run + " states " + stated + " s");
        } else {
            auto point = row.words[1].find('.');
            if (point == std::string::npos || row.words[1].size() - point - 1 != 2)
                throw MeasureError(where + ": '" + row.words[1] + "' lacks the 2 decimals it is written with");
        }
        std::string part = run.substr(0, run.find_first_of("_/."));
        if (parts.empty() || parts.back().first != part) {
            for (const auto& [name, seen] : parts)
                if (name == part)
                    throw MeasureError(where + ": the runs of " + part + " are not together");
            parts.push_back({part, 0.0});
            counts.push_back(0);
        }
        parts.back().second += seconds;
        ++counts.back();
        listed += seconds;
    }
    std::string found, expected;
    for (const auto& [name, seen] : parts)
        found += " " + name;
    for (const auto& [name, count] : wanted)
        expected += " " + name;
    if (found != expected)
        throw MeasureError(path + " lists the parts" + found + ", not" + expected);
    for (size_t i = 0; i < wanted.size(); ++i)
        check_count(counts[i], wanted[i].second, path + ", runs of " + wanted[i].first);

    double whole = std::round(children_seconds(times) * 100) / 100;
    double other = whole - listed;
    if (other < -0.01 * whole)
        throw MeasureError(path + " lists " + std::to_string(listed) + " CPU seconds, more than the " +
                           std::to_string(whole) + " that " + times + " counts");
    parts.push_back({"other", other});
    std::printf("cpu_minutes = %.1f\n", whole / 60);
    for (const auto& [part, part_seconds] : parts)
        std::printf("cpu_minutes_%s = %.2f\n", part.c_str(), part_seconds / 60);
    return 0;
}

struct WriteOptions {
    std::string corner, coarse, codes, warm, cold, codes_schedule, drift_schedule, latency, detector, noise, source, out;
    std::vector<std::string> wakes;
    double temperature = NAN, vdd = 0, ref_ghz = 0;
};

int write(const WriteOptions& options)
{
    if (std::isnan(options.temperature) || !(options.vdd > 0) || !(options.ref_ghz > 0) || options.corner.empty() ||
        options.out.empty())
        throw MeasureError("write needs the corner, temperature, supply, reference and output file");
    for (const auto& [name, file] : {std::pair<std::string, std::string>{"--coarse", options.coarse},
                                     {"--codes", options.codes}, {"--warm", options.warm}, {"--cold", options.cold},
                                     {"--codes-schedule", options.codes_schedule},
                                     {"--drift-schedule", options.drift_schedule}, {"--latency", options.latency},
                                     {"--detector", options.detector}, {"--noise", options.noise}})
        if (file.empty())
            throw MeasureError("write needs " + name);
    Params params;
    params.corner = options.corner;
    params.temperature_c = options.temperature;
    params.vdd = options.vdd;
    params.ref_period_ps = 1e3 / options.ref_ghz;

    // Corner points: every code reading, the two prop 0 readings averaged, and the coarse readings of
    // codes that the code run does not read again
    auto coarse = read_coarse(options.coarse);
    auto codes = read_scheduled(options.codes, read_schedule(options.codes_schedule), options.codes_schedule);
    std::vector<DcoPoint> corner;
    for (const auto& p : codes) {
        if (p.name.rfind("base_", 0) == 0 || p.name.rfind("prop0again", 0) == 0)
            continue;
        DcoPoint point = p.point;
        if (p.name.rfind("prop0_", 0) == 0) {
            const auto& again = by_name(codes, "prop0again" + p.name.substr(5), options.codes);
            point.f_ghz = 0.5 * (point.f_ghz + again.point.f_ghz);
        }
        corner.push_back(point);
    }
    auto same_code = [](const DcoPoint& a, const DcoPoint& b) {
        return a.band == b.band && a.fine == b.fine && a.prop == b.prop;
    };
    for (const auto& p : coarse) {
        bool again = false;
        for (const auto& c : corner)
            again = again || same_code(c, p.point);
        if (!again)
            params.dco.push_back(p.point);
    }
    params.dco.insert(params.dco.end(), corner.begin(), corner.end());

    std::map<int, RatioFigures> figures;
    for (int ratio : ratios)
        figures[ratio] = ratio_figures(corner, ratio, options.ref_ghz);

    // Warm and cold points: the corner's own curve at the code times the ratio of the run 10 C away to
    // the corner's run over the same schedule, in which the wake transient of the open plates cancels
    auto drift_steps = read_schedule(options.drift_schedule);
    auto warm = read_scheduled(options.warm, drift_steps, options.drift_schedule);
    auto cold = read_scheduled(options.cold, drift_steps, options.drift_schedule);
    std::map<int, std::pair<double, double>> drift;
    for (int ratio : ratios) {
        std::string name = "base_n" + std::to_string(ratio);
        const auto& base = by_name(codes, name, options.codes);
        const auto& hot = by_name(warm, name, options.warm);
        const auto& chill = by_name(cold, name, options.cold);
        for (const auto* other : {&hot, &chill})
            if (!same_code(other->point, base.point))
                throw MeasureError(name + " holds another code in the warm or cold run");
        if (!(hot.point.temperature_c > options.temperature) || !(chill.point.temperature_c < options.temperature))
            throw MeasureError("the warm run must be hotter and the cold run colder than the corner");
        double anchor = curve_frequency(corner, base.point.band, base.point.fine);
        double up = hot.point.f_ghz / base.point.f_ghz;
        double down = chill.point.f_ghz / base.point.f_ghz;
        drift[ratio] = {100 * (up - 1) * 10 / (hot.point.temperature_c - options.temperature),
                        100 * (down - 1) * 10 / (options.temperature - chill.point.temperature_c)};
        params.dco.push_back({base.point.band, base.point.fine, base.point.prop, hot.point.temperature_c, anchor * up});
        params.dco.push_back({base.point.band, base.point.fine, base.point.prop, chill.point.temperature_c, anchor * down});
    }

    auto latency = read_figures(options.latency);
    expect_figures(latency, {"divider_latency_ps", "ckd4_latency_ps", "fb_edges", "ckd4_edges"}, options.latency);
    params.divider_latency_ps = figure(latency, "divider_latency_ps", options.latency, 2);
    params.ckd4_latency_ps = figure(latency, "ckd4_latency_ps", options.latency, 2);
    if (!(figure(latency, "fb_edges", options.latency, 0) >= 2) || !(figure(latency, "ckd4_edges", options.latency, 0) >= 2))
        throw MeasureError(options.latency + ": the latencies come from fewer than two edges");
    auto detector = read_figures(options.detector);
    expect_figures(detector, {"detector_offset_ps", "detector_window_ps", "detector_resolution_ps", "detector_delay_ps",
                              "detector_slowest_ps"}, options.detector, {"next_error_ps"});
    figure(detector, "detector_resolution_ps", options.detector, 3);
    figure(detector, "detector_slowest_ps", options.detector, 1);
    params.detector_offset_ps = figure(detector, "detector_offset_ps", options.detector, 3);
    params.detector_window_ps = figure(detector, "detector_window_ps", options.detector, 3);
    params.detector_delay_ps = figure(detector, "detector_delay_ps", options.detector, 1);
    std::vector<WakeRun> wake_runs;
    for (const auto& file : options.wakes) {
        auto wake = read_figures(file);
        WakeRun run;
        run.ratio = static_cast<int>(figure(wake, "ratio", file, 0));
        int comparisons = static_cast<int>(figure(wake, "comparisons", file, 0));
        std::vector<std::string> names = {"ratio", "preset", "temperature_c", "comparisons", "first_error_ps",
                                          "first_fb_after_wake_ps", "preset_for_zero"};
        for (int k = 1; k <= comparisons; ++k) {
            names.push_back("error_ps_" + std::to_string(k));
            names.push_back("late_" + std::to_string(k));
            figure(wake, "error_ps_" + std::to_string(k), file, 2);
            double late = figure(wake, "late_" + std::to_string(k), file, 0);
            if (late != 0 && late != 1)
                throw MeasureError(file + ": late_" + std::to_string(k) + " is no logic level");
        }
        expect_figures(wake, names, file);
        figure(wake, "first_fb_after_wake_ps", file, 2);
        figure(wake, "preset_for_zero", file, 0);
        if (figure(wake, "preset", file, 0) != wake_preset(run.ratio))
            throw MeasureError(file + ": the run's preset is not the table's");
        if (!(figure(wake, "comparisons", file, 0) >= 1))
            throw MeasureError(file + " holds no comparison");
        run.temperature_c = figure(wake, "temperature_c", file, -1);
        run.first_error_ps = figure(wake, "first_error_ps", file, 2);
        if (figure(wake, "error_ps_1", file, 2) != run.first_error_ps)
            throw MeasureError(file + ": the first comparison's error is not the first error");
        wake_runs.push_back(run);
    }
    params.wakes = wake_errors(wake_runs, {std::begin(ratios), std::end(ratios)}, options.temperature,
                               params.ref_period_ps);
    try {
        params.noise_lines = parse_noise_lines(read_text(options.noise));
    } catch (const MeasureError& error) {
        throw MeasureError(options.noise + ": " + error.what());
    }
    params.source = options.source;
    write_file(options.out, format_params(params));

    for (int ratio : ratios) {
        const auto& f = figures[ratio];
        std::printf("band_n%d = %d\nlock_fine_n%d = %.2f\n", ratio, f.band, ratio, f.lock_fine);
        if (f.step_down_lsb != 0.0)
            std::printf("band_step_down_lsb_n%d = %.3f\n", ratio, f.step_down_lsb);
        if (f.step_up_lsb != 0.0)
            std::printf("band_step_up_lsb_n%d = %.3f\n", ratio, f.step_up_lsb);
        std::printf("fine_lsb_pct_n%d = %.4f\nprop_lsb_ppm_n%d = %.2f\n", ratio, f.fine_lsb_pct, ratio, f.prop_lsb_ppm);
        std::printf("drift_warm_pct_per_10c_n%d = %.3f\ndrift_cold_pct_per_10c_n%d = %.3f\n", ratio,
                    drift[ratio].first, ratio, drift[ratio].second);
    }
    std::printf("dco_points = %zu\n", params.dco.size());
    std::printf("divider_latency_ps = %.2f\nckd4_latency_ps = %.2f\n", params.divider_latency_ps, params.ckd4_latency_ps);
    std::printf("detector_offset_ps = %.3f\ndetector_window_ps = %.3f\ndetector_delay_ps = %.1f\n",
                params.detector_offset_ps, params.detector_window_ps, params.detector_delay_ps);
    for (const WakeError& wake : params.wakes)
        std::printf("wake_error_early_ps_n%d = %.2f\nwake_error_late_ps_n%d = %.2f\n", wake.ratio, wake.early_ps,
                    wake.ratio, wake.late_ps);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string verb = argv[1];
    std::vector<std::string> files;
    double vdd = 0, temperature = NAN, ref_ghz = 0.25;
    int count = 3, ratio = 0;
    std::string out, drift, schedule, times;
    std::vector<std::string> runs;
    WriteOptions options;

    try {
        for (int i = 2; i < argc; ++i) {
            std::string arg = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc)
                    throw MeasureError(arg + " needs a value");
                return argv[++i];
            };
            auto number = [&]() { return parse_number(value(), arg); };
            auto whole = [&]() {
                double n = number();
                if (n != std::floor(n) || std::fabs(n) > 1e6)
                    throw MeasureError(arg + " needs a whole number");
                return static_cast<int>(n);
            };
            if (arg == "--vdd")
                vdd = options.vdd = number();
            else if (arg == "--temp")
                temperature = options.temperature = number();
            else if (arg == "--ref-ghz")
                ref_ghz = options.ref_ghz = number();
            else if (arg == "--count")
                count = whole();
            else if (arg == "--out")
                out = options.out = value();
            else if (arg == "--drift")
                drift = value();
            else if (arg == "--corner")
                options.corner = value();
            else if (arg == "--coarse")
                options.coarse = value();
            else if (arg == "--codes")
                options.codes = value();
            else if (arg == "--warm")
                options.warm = value();
            else if (arg == "--cold")
                options.cold = value();
            else if (arg == "--codes-schedule")
                options.codes_schedule = value();
            else if (arg == "--drift-schedule")
                options.drift_schedule = value();
            else if (arg == "--schedule")
                schedule = value();
            else if (arg == "--times")
                times = value();
            else if (arg == "--runs")
                runs.push_back(value());
            else if (arg == "--latency")
                options.latency = value();
            else if (arg == "--detector")
                options.detector = value();
            else if (arg == "--wake")
                options.wakes.push_back(value());
            else if (arg == "--ratio")
                ratio = whole();
            else if (arg == "--noise")
                options.noise = value();
            else if (arg == "--source")
                options.source = value();
            else if (arg.rfind("--", 0) == 0)
                return usage();
            else
                files.push_back(arg);
        }
        if (options.ref_ghz == 0)
            options.ref_ghz = ref_ghz;

        if (verb == "plan" && files.size() == 1 && files[0] == "coarse" && !out.empty())
            return plan_coarse(out);
        if (verb == "plan" && files.size() == 2 && files[0] == "codes" && !out.empty() && !drift.empty())
            return plan_codes(files[1], out, drift, ref_ghz);
        if (verb == "read" && files.size() == 2 && vdd > 0 && !std::isnan(temperature))
            return read_run(files[0], files[1], vdd, temperature);
        if (verb == "latency" && files.size() == 2 && vdd > 0)
            return latency(files[0], files[1], vdd);
        if (verb == "detector" && !files.empty() && vdd > 0)
            return detector(files, vdd);
        if (verb == "wake" && files.size() == 1 && vdd > 0 && count > 0 && ratio > 0 && !std::isnan(temperature))
            return wake(files[0], vdd, count, ratio, temperature);
        if (verb == "divider" && files.size() == 1) {
            double n = parse_number(files[0], "ratio");
            if (n != std::floor(n))
                throw MeasureError("the ratio must be whole");
            std::string sources = divider_sources(static_cast<int>(n));
            std::cout << "* generated by build/meas/modelfit\n" << sources;
            return 0;
        }
        if (verb == "hold" && files.size() == 3) {
            auto code_of = [](const std::string& word, const std::string& what) {
                double value = parse_number(word, what);
                if (value != std::floor(value))
                    throw MeasureError("the " + what + " code must be whole, not " + word);
                return static_cast<int>(value);
            };
            PlanCode code{"hold", code_of(files[0], "band"), code_of(files[1], "fine"), code_of(files[2], "prop"), 0};
            std::cout << "* generated by build/meas/modelfit\n" << code_sources(plan_run({code}, {1e-9}, PlanRules()), 0);
            return 0;
        }
        if (verb == "times" && (files.size() == 1 || files.size() == 2)) {
            double seconds = children_seconds(files.back());
            if (files.size() == 2)
                seconds -= children_seconds(files[0]);
            if (seconds < 0)
                throw MeasureError(files[1] + " counts fewer CPU seconds than " + files[0]);
            std::printf("%.2f\n", seconds);
            return 0;
        }
        if (verb == "cpu" && files.size() == 1 && !times.empty() && !runs.empty())
            return cpu(files[0], times, runs);
        if (verb == "lock" && files.size() == 1 && count > 0 && !schedule.empty()) {
            std::vector<DcoPoint> corner;
            for (const auto& p : read_scheduled(files[0], read_schedule(schedule), schedule))
                if (p.name.rfind("base_", 0) != 0 && p.name.rfind("prop0again", 0) != 0)
                    corner.push_back(p.point);
            auto figures = ratio_figures(corner, count, ref_ghz);
            std::printf("band = %d\nfine = %ld\n", figures.band, std::lround(figures.lock_fine));
            return 0;
        }
        if (verb == "pin" && files.size() == 1 && vdd > 0) {
            auto table = read_table(files[0]);
            auto decision = named(files[0], [&] { return read_decision(table, "v(ref)", "v(fb)", "v(late)", vdd, 1.5e-9); });
            std::printf("pin_error_ps = %.4f\n", decision.error_ps);
            return 0;
        }
        if (verb == "write" && files.empty())
            return write(options);
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "modelfit: " << error.what() << "\n";
        return 1;
    }
}
