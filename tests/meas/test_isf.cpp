// Unit tests of the impulse sensitivity, noise fit and phase noise on known answers
#include "expect.hpp"
#include "../../meas/isf.hpp"
#include "../../meas/phase_noise.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>
#include <vector>

using namespace meas;
using namespace expect_counts;

namespace {

constexpr double period = 250e-12;
constexpr int nodes = 8;

// least squares

void test_least_squares()
{
    // y = 2 - 3 x + 0.5 x^2 on five points
    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    for (double x : {-2.0, -1.0, 0.0, 1.5, 3.0}) {
        rows.push_back({1.0, x, x * x});
        values.push_back(2 - 3 * x + 0.5 * x * x);
    }
    auto solution = least_squares(rows, values);
    expect_near(solution[0], 2.0, 1e-12, "least squares: constant");
    expect_near(solution[1], -3.0, 1e-12, "least squares: slope");
    expect_near(solution[2], 0.5, 1e-12, "least squares: curvature");

    for (auto& row : rows)
        row[2] = 2 * row[1];
    expect_throw([&] { least_squares(rows, values); }, "not told apart", "least squares: dependent columns fail");
    expect_throw([&] { least_squares({{1.0, 2.0}}, {1.0}); }, "1 rows for 2 unknowns",
                 "least squares: fewer rows than unknowns fail");
}

// kicks

void test_kick_plan()
{
    auto kicks = plan_kicks(2.5e-9, period, 3, 0.2e-15);
    expect(kicks.size() == 6, "kick plan: two kicks a pair");
    expect_near(kicks[1].time - kicks[0].time, 2 * period, 1e-18, "kick plan: a pair's kicks are two periods apart");
    expect(kicks[0].charge > 0 && kicks[1].charge < 0 && kicks[2].charge < 0 && kicks[3].charge > 0,
           "kick plan: each pair has both signs, and the pairs alternate which comes first");
    double golden = 0.5 * (std::sqrt(5.0) - 1);
    expect_near(kicks[2].time - kicks[0].time, (3 + golden) * period, 1e-18,
                "kick plan: the next pair falls a golden share of a period later in the cycle");

    auto again = parse_kicks(format_kicks(kicks));
    bool same = again.size() == kicks.size();
    for (size_t k = 0; same && k < kicks.size(); ++k)
        same = std::fabs(again[k].time - kicks[k].time) < 1e-18 && again[k].charge == kicks[k].charge;
    expect(same, "kick plan: the table reads back");

    std::string source = kick_source({{1e-9, 0.2e-15}}, "Ikick", "xcore.xdco.r0");
    expect(source.find("Ikick 0 xcore.xdco.r0 pwl(0 0\n+ 9.9700000000e-10 0 9.9900000000e-10 5.0000000000e-05") == 0,
           "kick source: 0.2 fC is 50 uA over a 2 ps ramp and 2 ps flat, into the node");

    expect_throw([&] { parse_kicks("kick 1e-9\n"); }, "3 fields", "kicks: a short line fails");
    expect_throw([&] { parse_kicks("kick 1.0000000000e-09 2.0000000000e-16\nkick 1.0040000000e-09 -2.0000000000e-16\n"); }, "overlap",
                 "kicks: overlapping kicks fail");
    expect_throw([&] { parse_kicks("kick 1.0000000000e-09 zero\n"); }, "not a number", "kicks: a garbled charge fails");
    expect_throw([&] { parse_kicks("# nothing\n"); }, "no kick", "kicks: an empty table fails");
    expect_throw([&] { parse_kicks("pulse 1e-9 2e-16\n"); }, "unknown line", "kicks: an unknown line fails");
}

// synthetic ring

// h(phase) in s/C: a mean and two harmonics, so that its sign changes over the cycle
double true_sensitivity(double phase)
{
    return 300.0 + 2000.0 * std::cos(2 * M_PI * phase) - 900.0 * std::sin(4 * M_PI * (phase - 0.1));
}

struct Ring {
    std::vector<Kick> kicks;
    std::vector<double> shifts;
    std::vector<double> phases;
    std::vector<double> delays;  // rising crossing of node n after node 0's, in cycles
    double start = 0.3e-9;
    double stop = 0.0;
    double quadratic = 0.0;  // s/C^2, the even part of the response
    double transient = 0.0;  // s, a disturbance of the crossings within 0.7 periods of a kick

    // A slow drift of f, as the open bank plates of a hot ring leave it: 0.5 ps of phase over the run.
    // Its slope scales the fitted shifts by about 1e-5.
    double drift(double t) const
    {
        double x = (t - 10.9e-9) / 9.6e-9;
        return 0.4e-12 * x * x - 0.1e-12 * x * x * x;
    }

    // Phase of every kick and its shift, in order, since each kick moves the phase of the later ones
    void settle_kicks()
    {
        double shifted = 0.0;
        for (const auto& kick : kicks) {
            double phase = (kick.time - start - drift(kick.time) - shifted) / period;
            phase -= std::floor(phase);
            double shift = true_sensitivity(phase) * kick.charge + quadratic * kick.charge * kick.charge;
            phases.push_back(phase);
            shifts.push_back(shift);
            shifted += shift;
        }
        stop = kicks.back().time + 3 * period;
    }

    double shift_before(double t) const
    {
        double sum = 0.0;
        for (size_t k = 0; k < kicks.size(); ++k)
            if (kicks[k].time < t)
                sum += shifts[k];
        return sum;
    }

    double disturbance(double t) const
    {
        for (const auto& kick : kicks)
            if (t > kick.time && t < kick.time + 0.7 * period)
                return transient * std::exp(-(t - kick.time) / (0.3 * period));
        return 0.0;
    }

    // crossing j of a list whose undisturbed times are start + (offset + j) T
    std::vector<double> list(double offset) const
    {
        std::vector<double> times;
        for (int j = 0;; ++j) {
            double t = start + (offset + j) * period;
            double moved = t + drift(t);
            for (int repeat = 0; repeat < 4; ++repeat)
                moved = t + drift(moved) + shift_before(moved);
            moved += disturbance(moved);
            if (moved > stop)
                break;
            times.push_back(moved);
        }
        return times;
    }

    std::vector<std::vector<double>> crossings() const
    {
        std::vector<std::vector<double>> lists;
        for (double delay : delays) {
            lists.push_back(list(delay));
            lists.push_back(list(delay + 0.47));
        }
        return lists;
    }
};

Ring make_ring(int pairs = 16)
{
    Ring ring;
    for (int n = 0; n < nodes; ++n)
        ring.delays.push_back(n / 8.0 + 0.003 * (n % 3));
    ring.kicks = plan_kicks(2.0e-9, period, pairs, 0.2e-15);
    return ring;
}

void test_isf_known_shifts()
{
    Ring ring = make_ring();
    ring.transient = 40e-15;
    ring.settle_kicks();
    auto isf = fit_isf(ring.crossings(), ring.kicks, IsfSettings{});

    double worst_shift = 0.0, worst_phase = 0.0;
    bool both_signs = false, positive = false, negative = false;
    for (size_t k = 0; k < ring.kicks.size(); ++k) {
        worst_shift = std::max(worst_shift, std::fabs(isf.kicks[k].shift - ring.shifts[k]));
        worst_phase = std::max(worst_phase, std::fabs(isf.kicks[k].phase - ring.phases[k]));
        positive = positive || ring.shifts[k] > 10e-15;
        negative = negative || ring.shifts[k] < -10e-15;
    }
    both_signs = positive && negative;
    expect(both_signs, "isf: the known shifts take both signs");
    expect(worst_shift < 0.03e-15, "isf: every kick's shift within 0.03 fs, the transient after it left out");
    expect(worst_phase < 1e-6, "isf: every kick's phase within 1e-6 of a cycle");
    expect_near(isf.period, period, 0.01e-12, "isf: the period");
    expect_near(isf.node_delay[3], ring.delays[3], 1e-9, "isf: node 3's delay in cycles");
    expect_near(isf.at(0.3), true_sensitivity(0.3), 0.1, "isf: the series at phase 0.3");
    expect_near(isf.at(0.3, 2), true_sensitivity(0.3 - ring.delays[2]), 0.1,
                "isf: node 2 at phase 0.3 is node 0 at 0.3 less its delay");
    expect_near(isf.cosine[0], 300.0, 0.1, "isf: the mean sensitivity");
    expect(isf.linearity < 1e-4, "isf: a linear response gives paired kicks that agree");
    expect(isf.crossing_rms < 0.01e-15, "isf: the crossings fit to below 0.01 fs");

    auto again = parse_isf(format_isf(isf));
    expect_near(again.at(0.62, 5), isf.at(0.62, 5), 1e-6, "isf: the file reads back");
}

void test_isf_from_wave()
{
    // eight sine-like nodes sampled every 1.5 ps, whose phase the kicks move
    Ring ring = make_ring();
    for (int n = 0; n < nodes; ++n)
        ring.delays[n] = n / 8.0;
    ring.settle_kicks();
    Table wave;
    wave.names = {"time", "r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7"};
    wave.columns.resize(9);
    for (double t = 0; t < ring.stop + 20e-12; t += 1.5e-12) {
        double cycles = (t - ring.start - ring.drift(t) - ring.shift_before(t)) / period;
        wave.columns[0].push_back(t);
        for (int n = 0; n < nodes; ++n)
            wave.columns[n + 1].push_back(0.35 + 0.3 * std::sin(2 * M_PI * (cycles - ring.delays[n])));
    }
    auto lists = ring_crossings(wave, {"r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7"}, 0.35);
    auto isf = fit_isf(lists, ring.kicks, IsfSettings{});
    double worst = 0.0;
    for (size_t k = 0; k < ring.kicks.size(); ++k)
        worst = std::max(worst, std::fabs(isf.kicks[k].shift - ring.shifts[k]));
    expect(worst < 0.05e-15, "isf from a wave: every shift within 0.05 fs");
    expect_near(isf.node_delay[2], 0.25, 1e-5, "isf from a wave: node 2 a quarter cycle after node 0");

    auto instants = bias_instants(wave, {"r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7"}, 0.35, ring.kicks[0].time, 4);
    expect(instants.size() == 4, "instants: four");
    // node 0 rises through 0.35 at phase 0, so at phase 0.125 it stands at 0.35 + 0.3 sin(pi / 4)
    expect_near(instants[0].voltages[0], 0.35 + 0.3 * std::sin(M_PI / 4), 2e-4, "instants: node 0 at an eighth cycle");
    expect_near(instants[2].voltages[4], 0.35 + 0.3 * std::sin(2 * M_PI * (0.625 - 0.5)), 2e-4,
                "instants: node 4 at five eighths");
    expect(instants.back().time < ring.kicks[0].time, "instants: all before the first kick");
    auto again = parse_instants(format_instants(instants));
    expect(again.size() == 4 && again[3].voltages.size() == 8, "instants: the table reads back");

    // node 0 held low over its rise in the cycle before the kicks, which loses that rise and the fall after it
    auto lost = wave;
    double rise = ring.start + std::floor((ring.kicks[0].time - ring.start) / period - 0.5) * period;
    for (size_t i = 0; i < lost.columns[0].size(); ++i) {
        double t = lost.columns[0][i];
        if (t > rise - 0.1 * period && t < rise + 0.6 * period)
            lost.columns[1][i] = 0.1;
    }
    expect_near(instants[0].time, rise - period + 0.125 * period, 2e-12, "instants: the sound cycle is the one before the kicks");
    expect_throw([&] { bias_instants(lost, {"r0", "r1"}, 0.35, ring.kicks[0].time, 4); }, "r0 rising before the kicks",
                 "instants: a lost rise of node 0 in that cycle fails");
    auto inner = wave;
    for (size_t i = 0; i < inner.columns[0].size(); ++i) {
        double t = inner.columns[0][i] + period;
        if (t > rise - 0.1 * period && t < rise + 0.6 * period)
            inner.columns[1][i] = 0.1;
    }
    expect_throw([&] { bias_instants(inner, {"r0", "r1"}, 0.35, ring.kicks[0].time, 4); }, "an edge is missing",
                 "instants: a lost rise of node 0 a cycle earlier fails");
    auto early = wave;
    for (size_t i = 0; i < early.columns[0].size(); ++i)
        if (early.columns[0][i] > ring.kicks[0].time - 2.2 * period)
            early.columns[1][i] = 0.1;
    expect_throw([&] { bias_instants(early, {"r0", "r1"}, 0.35, ring.kicks[0].time, 4); }, "r0 rising before the kicks: no edge",
                 "instants: node 0 stopping two periods before the kicks fails");
}

void test_isf_damaged()
{
    Ring ring = make_ring();
    ring.settle_kicks();
    auto lists = ring.crossings();

    auto missing = lists;
    missing[5].erase(missing[5].begin() + 20);
    expect_throw([&] { fit_isf(missing, ring.kicks, IsfSettings{}); }, "misses or doubles",
                 "isf: a missing crossing fails");

    auto crowded = ring.kicks;
    crowded.insert(crowded.begin() + 3, {crowded[2].time + 0.6 * period, 0.2e-15});
    expect_throw([&] { fit_isf(lists, crowded, IsfSettings{}); }, "followed by no settled crossing",
                 "isf: a kick too close to the next fails");

    auto late = lists;
    for (auto& list : late)
        list.erase(list.begin(), list.begin() + 10);
    expect_throw([&] { fit_isf(late, ring.kicks, IsfSettings{}); }, "free stretch",
                 "isf: no free stretch before the first kick fails");

    auto one_sign = ring.kicks;
    for (auto& kick : one_sign)
        kick.charge = 0.2e-15;
    expect_throw([&] { fit_isf(lists, one_sign, IsfSettings{}); }, "no two kicks",
                 "isf: kicks of one sign only fail the linearity check");

    Ring bent = make_ring();
    bent.quadratic = 1e18;  // 40 fs at 0.2 fC, an eighth of the rms linear shift
    bent.settle_kicks();
    expect_throw([&] { fit_isf(bent.crossings(), bent.kicks, IsfSettings{}); }, "too large to be linear",
                 "isf: a strongly even response fails");

    Ring few = make_ring(6);
    few.settle_kicks();
    expect_throw([&] { fit_isf(few.crossings(), few.kicks, IsfSettings{}); }, "too few",
                 "isf: too few kicks for the harmonics fail");

    // numbers as the writers give them, and each cut short
    const std::string P = "period_s 2.5000000000e-10\n";
    const std::string Z = "0.0000000000e+00";
    expect_throw([&] { parse_isf("period_s 2.5e-10\n"); }, "10 decimals", "isf file: a number cut short fails");
    expect_throw([&] { parse_instants("instant 0 5.0000000000e-01 1.0000000000e-09 0.1\n"); }, "10 decimals",
                 "instants: a voltage cut short fails");
    expect_throw([&] { parse_kicks("kick 1.0000000000e-09 2.0e-16\n"); }, "10 decimals", "kicks: a charge cut short fails");
    expect_throw([&] { parse_isf(P + "node_delay_cycles " + Z + "\nharmonic 0 " + Z + " " + Z + "\nharmonic 1 " + Z + " " + Z + "\n"); },
                 "lists no kick", "isf file: no kick fails");
    expect_throw([&] { parse_isf(P + P); }, "given twice",
                 "isf file: a repeated key fails");
    expect_throw([&] { parse_isf(P + "node_delay_cycles " + Z + "\nharmonic 1 " + Z + " " + Z + "\n"); }, "out of order",
                 "isf file: a harmonic out of order fails");
    expect_throw([&] { parse_isf(P + "node_delays " + Z + "\n"); }, "unknown key",
                 "isf file: an unknown key fails");
    expect_throw([&] { parse_instants("instant 0 " + Z + " " + Z + " " + Z + " " + Z + "\ninstant 1 " + Z + " " + Z + " " + Z + "\n"); }, "node count",
                 "instants: a short instant fails");
    expect_throw([&] { parse_instants("instant 1 " + Z + " " + Z + " " + Z + "\n"); }, "out of order",
                 "instants: an instant out of order fails");
}

// noise fit

std::vector<double> decades()
{
    std::vector<double> f;
    for (double x = 1e3; x <= 1.01e10; x *= 10)
        f.push_back(x);
    return f;
}

void test_noise_fit()
{
    auto f = decades();
    std::vector<double> s;
    for (double x : f)
        s.push_back(3.2e-23 + 5.7e-18 / x);
    auto fit = fit_noise(f, s, 1e3, 1e10);
    expect_near(fit.white / 3.2e-23, 1.0, 1e-9, "noise fit: white level");
    expect_near(fit.flicker / 5.7e-18, 1.0, 1e-9, "noise fit: flicker coefficient");
    expect(fit.misfit < 1e-9, "noise fit: no misfit on an exact spectrum");

    auto band = fit_noise(f, s, 1e5, 1e9);
    expect_near(band.flicker / 5.7e-18, 1.0, 1e-9, "noise fit: a narrower band gives the same fit");

    std::vector<double> white(f.size(), 2e-23);
    white[0] *= 0.99;
    auto flat = fit_noise(f, white, 1e3, 1e10);
    expect(flat.flicker == 0.0 && std::fabs(flat.white / 2e-23 - 1) < 0.01,
           "noise fit: a negative flicker part is dropped and the white refitted");

    auto bent = s;
    bent.back() *= 2;
    expect_near(fit_noise(f, bent, 1e3, 1e10).misfit, 0.5, 0.05, "noise fit: the misfit shows a bent spectrum");

    std::vector<double> holed = s;
    holed[3] = 0.0;
    expect_throw([&] { fit_noise(f, holed, 1e3, 1e10); }, "zero at some", "noise fit: a hole in the spectrum fails");
    expect_throw([&] { fit_noise(f, s, 1e3, 5e4); }, "fewer than 3", "noise fit: too few points in the band fail");
    auto negative = s;
    negative[2] = -1e-23;
    expect_throw([&] { fit_noise(f, negative, 1e3, 1e10); }, "below zero", "noise fit: a negative density fails");

    // a row of the sweep missing inside it and at its end
    auto without = [&](size_t row) {
        auto fewer_f = f;
        auto fewer_s = s;
        fewer_f.erase(fewer_f.begin() + row);
        fewer_s.erase(fewer_s.begin() + row);
        return fit_noise(fewer_f, fewer_s, 1e3, 1e10);
    };
    expect_throw([&] { without(4); }, "a row is missing", "noise fit: a spectrum without its 10 MHz row fails");
    expect_throw([&] { without(f.size() - 1); }, "not over the band", "noise fit: a spectrum without its last row fails");
    expect_throw([&] { without(0); }, "not over the band", "noise fit: a spectrum without its first row fails");
}

void test_groups()
{
    expect(device_group("n.xdco.xring.n0an1") == "ring_nmos", "groups: the lower driver stack is ring nmos");
    expect(device_group("n.xdco.xring.n3bm3") == "ring_nmos", "groups: every driver nmos");
    expect(device_group("n.xdco.xring.n2aq2") == "ring_pmos", "groups: driver pmos");
    expect(device_group("n.xdco.xring.n1xn2") == "latch_nmos", "groups: latch nmos");
    expect(device_group("n.xdco.xring.n0yp1") == "latch_pmos", "groups: latch pmos");
    expect(device_group("n.xdco.xring.nhead") == "header", "groups: the supply switch");
    expect(device_group("n.xdco.xfine.nsw12") == "banks", "groups: fine bank");
    expect(device_group("n.xdco.xband.nhold3") == "banks", "groups: band bank");
    expect(device_group("n.xdco.nt0n1") == "other", "groups: a tap");
    expect(device_group("n.xdco.xring.nstop3") == "other", "groups: a clamp");
    expect(device_group("N.XDCO.XRING.N0AN1") == "ring_nmos", "groups: names in upper case");
}

Table noise_table(double white, double flicker, double band_white, bool drop_band)
{
    auto f = decades();
    Table table;
    table.names = {"frequency", "frequency", "inoise_spectrum", "onoise_n.xdco.xring.n0an1",
                   "onoise_n.xdco.xring.n0an1_1overf", "onoise_n.xdco.xring.n0an1_id"};
    if (!drop_band) {
        table.names.push_back("onoise_n.xdco.xband.nsw0");
        table.names.push_back("onoise_n.xdco.xband.nsw0_id");
    }
    table.names.push_back("onoise_spectrum");
    table.columns.assign(table.names.size(), {});
    for (double x : f) {
        double ring = white + flicker / x;
        std::vector<double> row{x, x, 1.0, std::sqrt(ring), std::sqrt(flicker / x), std::sqrt(white)};
        if (!drop_band) {
            row.push_back(std::sqrt(band_white));
            row.push_back(std::sqrt(band_white));
        }
        row.push_back(std::sqrt(ring + band_white));
        for (size_t j = 0; j < row.size(); ++j)
            table.columns[j].push_back(row[j]);
    }
    return table;
}

void test_node_noise()
{
    auto noise = node_noise(noise_table(3e-23, 4e-18, 1e-24, false));
    auto ring = fit_noise(noise.frequency, noise.groups["ring_nmos"], 1e3, 1e10);
    auto banks = fit_noise(noise.frequency, noise.groups["banks"], 1e3, 1e10);
    expect_near(ring.white / 3e-23, 1.0, 1e-9, "node noise: the ring nmos group's white level");
    expect_near(ring.flicker / 4e-18, 1.0, 1e-9, "node noise: the ring nmos group's flicker");
    expect_near(banks.white / 1e-24, 1.0, 1e-9, "node noise: the banks' white level");
    expect(noise.groups["latch_pmos"][3] == 0.0, "node noise: a group without devices is silent");

    auto missing = noise_table(3e-23, 4e-18, 1e-24, true);
    missing.columns.back() = noise_table(3e-23, 4e-18, 1e-24, false).columns.back();
    expect_throw([&] { node_noise(missing); }, "does not add up", "node noise: a missing device fails");
    auto no_total = noise_table(3e-23, 4e-18, 1e-24, false);
    no_total.names.back() = "onoise_total";
    expect_throw([&] { node_noise(no_total); }, "no onoise_spectrum", "node noise: no output spectrum fails");
}

// combination

Isf flat_isf(double mean, double first)
{
    Isf isf;
    isf.period = period;
    for (int n = 0; n < nodes; ++n)
        isf.node_delay.push_back(n / 8.0);
    isf.cosine = {mean, first};
    isf.sine = {0.0, 0.0};
    return isf;
}

using Fits = std::vector<std::vector<std::map<std::string, NoiseFit>>>;
using Totals = std::vector<std::vector<NoiseFit>>;

void fill(Fits& fits, Totals& totals, size_t instants, double white, double flicker)
{
    fits.assign(instants, std::vector<std::map<std::string, NoiseFit>>(nodes));
    totals.assign(instants, std::vector<NoiseFit>(nodes));
    for (auto& instant : fits)
        for (auto& node : instant)
            for (const auto& group : noise_groups())
                node[group] = NoiseFit{group == "ring_nmos" ? white : 0.0, group == "ring_nmos" ? flicker : 0.0, 0.0};
}

void test_combine()
{
    // h = D + H cos, 8 instants, every node alike: the cycle mean of h^2 is D^2 + H^2 / 2
    const double mean = 100.0, first = 3000.0, white = 4e-23, flicker = 5e-18;
    std::vector<double> phases;
    for (int i = 0; i < 8; ++i)
        phases.push_back((i + 0.5) / 8);
    Fits fits;
    Totals totals;
    fill(fits, totals, 8, white, flicker);
    auto result = combine(flat_isf(mean, first), phases, fits, totals);
    // c = 8 nodes x (D^2 + H^2 / 2) x white / 2 = 7.216e-16 s^2/s; h = 8 x D^2 x flicker = 4e-13
    expect_near(result.white_fm, 7.216e-16, 1e-20, "combine: white FM of a known ring");
    expect_near(result.flicker_fm, 4e-13, 1e-18, "combine: flicker FM from the mean sensitivity alone");
    expect_near(result.frequency, 4e9, 1e-3, "combine: the ring frequency");
    double ring_share = 0.0;
    for (const auto& source : result.sources)
        if (source.name == "ring_nmos")
            ring_share = source.white_fm / result.white_fm;
    expect_near(ring_share, 1.0, 1e-12, "combine: the noise is put down to its group");

    // One noisy node at one instant: node 2's sensitivity there is node 0's a quarter cycle earlier.
    // Instant 1 sits at 0.1875, so h = D + H cos(2 pi (-0.0625)) = 100 + 3000 x 0.9238795.
    fill(fits, totals, 8, 0.0, 0.0);
    fits[1][2]["latch_pmos"] = NoiseFit{white, flicker, 0.0};
    auto single = combine(flat_isf(mean, first), phases, fits, totals);
    double h = 100 + 3000 * 0.92387953;
    expect_near(single.white_fm, h * h * white / 2 / 8, 1e-22, "combine: one node at one instant, white");
    expect_near(single.flicker_fm, std::pow(h * std::sqrt(flicker) / 8, 2), 1e-20,
                "combine: one node at one instant, flicker");

    // the worst misfit, either way round
    fill(fits, totals, 2, white, flicker);
    totals[0][3].misfit = 0.1;
    totals[1][5].misfit = 0.3;
    auto worst = combine(flat_isf(mean, first), {0.25, 0.75}, fits, totals);
    totals[0][3].misfit = 0.3;
    totals[1][5].misfit = 0.1;
    auto reversed = combine(flat_isf(mean, first), {0.25, 0.75}, fits, totals);
    expect(worst.worst_misfit == 0.3 && reversed.worst_misfit == 0.3, "combine: the worst misfit in either order");

    fits.pop_back();
    expect_throw([&] { combine(flat_isf(mean, first), {0.25, 0.75}, fits, totals); }, "do not match",
                 "combine: a missing instant fails");
    fill(fits, totals, 2, white, flicker);
    fits[1].pop_back();
    expect_throw([&] { combine(flat_isf(mean, first), {0.25, 0.75}, fits, totals); }, "7 nodes",
                 "combine: a missing node fails");
}

void test_phase_noise()
{
    // L = f0^2 c / df^2: 16e18 x 7.216e-16 / 1e12 = 1.15456e-8, -79.3758 dBc/Hz
    expect_near(phase_noise_dbc(4e9, 7.216e-16, 0.0, 1e6), -79.3758, 1e-3, "phase noise: white FM at 1 MHz");
    // flicker alone: 16e18 x 4e-13 / (2 x 1e18) = 3.2e-12, -114.949 dBc/Hz
    expect_near(phase_noise_dbc(4e9, 0.0, 4e-13, 1e6), -114.949, 1e-3, "phase noise: flicker FM at 1 MHz");
    expect_throw([&] { phase_noise_dbc(4e9, 0.0, 0.0, 1e6); }, "no phase noise", "phase noise: none fails");

    // white: sqrt(c tau), 7.216e-16 x 1e-6 gives 26.86 ps
    expect_near(white_jitter(7.216e-16, 1e-6), 2.68626e-11, 1e-15, "jitter: white FM over 1 us");
    // Far below 1 / tau the flicker variance grows by h tau^2 ln 10 a decade of lower edge.
    double high = flicker_jitter(4e-13, 1e-6, 1e3);
    double low = flicker_jitter(4e-13, 1e-6, 1e2);
    expect_near((low * low - high * high) / (4e-13 * 1e-12), std::log(10.0), 1e-4,
                "jitter: flicker FM adds h tau^2 ln 10 a decade");
    // From 1 / tau up, the integral of sin^2(pi u) / (pi^2 u^3) is 0.0225607 (Simpson's rule over
    // 5000 whole periods), below the 1 / (4 pi^2) that a mean of a half would give.
    double edge = flicker_jitter(4e-13, 1e-6, 1e6);
    expect_near(edge * edge / (4e-13 * 1e-12), 0.0225607, 2e-5,
           "jitter: flicker FM from 1 / tau up");
}

// command

void test_command(const std::string& folder)
{
    std::string binary = folder + "/noisefit";
    auto run = [&](const std::string& command) { return std::system((binary + " " + command).c_str()); };
    std::string out = folder + "/isf_noise_out.txt";
    std::string figures = folder + "/isf_figures_out.txt";
    std::string combine =
        "combine tests/cases/isf_sensitivity.txt tests/cases/isf_instants.txt --count 2 --noise tests/cases/isf_noise_";
    expect(run(combine + " --out " + out + " > " + figures) == 0, "command: the known case combines");
    // h = 1000 s/C at both instants; white 2e-23 gives c = 1e6 x 1e-23 = 1e-17 s^2/s, 0.01 ps^2/ns
    expect(std::system(("grep -q '^dco_white_fm_ps2_per_ns = 0.01$' " + figures).c_str()) == 0,
           "command: white FM of the known case");
    expect(std::system(("grep -q '^dco_flicker_fm = 3e-12$' " + figures).c_str()) == 0,
           "command: flicker FM of the known case");
    expect(std::system(("grep -q '^dco_phase_noise_1mhz_dbc = -97.35' " + figures).c_str()) == 0,
           "command: L(1 MHz) of the known case");
    expect(std::system(("grep -q '^noise_source ring_nmos 1.0000e-02 3.0000e-12$' " + out).c_str()) == 0,
           "command: the parameter file puts the noise down to ring nmos");
    expect(std::system(("grep -q '^dco_white_fm_ps2_per_ns 1.0000e-02$' " + out).c_str()) == 0,
           "command: the parameter file's white FM");

    expect(run(combine + "cut_ --out " + out + " > /dev/null 2>&1") != 0, "command: a noise table with a cut row fails");
    std::string one = folder + "/isf_instants_one.txt";
    expect(std::system(("head -n 2 tests/cases/isf_instants.txt > " + one).c_str()) == 0 &&
               run("combine tests/cases/isf_sensitivity.txt " + one + " --count 2 --noise tests/cases/isf_noise_ --out " +
                   out + " > /dev/null 2>&1") != 0,
           "command: an instant table without its last row fails");
    expect(run("combine tests/cases/isf_sensitivity.txt tests/cases/isf_instants.txt --noise tests/cases/isf_noise_ --out " +
               out + " > /dev/null 2>&1") != 0,
           "command: combine without the count of instants fails");
    std::remove(one.c_str());
    expect(run("combine tests/cases/isf_sensitivity.txt tests/cases/isf_instants.txt --count 2 --noise /nonexistent/ --out " +
               out + " > /dev/null 2>&1") != 0,
           "command: missing noise tables fail");
    expect(run("combine tests/cases/isf_instants.txt tests/cases/isf_instants.txt --count 2 --noise tests/cases/isf_noise_ --out " +
               out + " > /dev/null 2>&1") != 0,
           "command: a garbled sensitivity file fails");
    expect(run(combine + " --out " + out + " --colour red > /dev/null 2>&1") != 0, "command: an unknown option fails");
    expect(run("isf /nonexistent/wave.txt tests/cases/isf_kicks.txt --vdd 0.7 --nodes r0 --pairs 1 --out " + out +
               " > /dev/null 2>&1") != 0,
           "command: a missing wave fails");
}

}  // namespace

int main(int argc, char** argv)
{
    test_least_squares();
    test_kick_plan();
    test_isf_known_shifts();
    test_isf_from_wave();
    test_isf_damaged();
    test_noise_fit();
    test_groups();
    test_node_noise();
    test_combine();
    test_phase_noise();
    if (argc > 1)
        test_command(argv[1]);
    else
        expect(false, "the folder of the noisefit command is given");
    return report("noisefit");
}
