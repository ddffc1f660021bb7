// Known-answer tests of the slicer-input threshold search and its curve
#include <cmath>
#include <string>
#include <vector>

#include "bench/characterise.hpp"
#include "bench/dac_slicer.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

namespace {

constexpr double vdd = 0.7;

double edge(int clock) { return search_clock_start + clock * clock_period; }

// A record of a search whose slicer decides 1 above `threshold` after the level that
// the search source would give, sampled every picosecond
Table search_record(const ThresholdSearch& search, double threshold, int clocks, double swing = vdd) {
    auto steps = search_steps(search);
    Table table;
    table.names = {"time", "v(q)", "v(qb)", "v(level)", "v(vthp)", "v(vthn)"};
    table.columns.assign(6, {});
    double level = search.prior;
    std::vector<double> levels, decided;
    for (int k = 0; k < clocks; ++k) {
        levels.push_back(level);
        bool one = level > threshold;
        decided.push_back(one);
        level += one ? -steps[k] : steps[k];
    }
    for (int i = 0; i * 1e-12 <= edge(clocks - 1) + search_move_to + 10e-12; ++i) {
        double t = i * 1e-12;
        int k = std::min(clocks - 1, std::max(0, (int)std::floor((t - search_clock_start - search_move_to) / clock_period) + 1));
        double held = levels[k];
        int d = std::min(clocks - 1, std::max(0, (int)std::floor((t - search_clock_start - search_read_at + 10e-12) / clock_period)));
        double q = decided[d] ? swing : 0;
        table.columns[0].push_back(t);
        table.columns[1].push_back(q);
        table.columns[2].push_back(swing - q);
        table.columns[3].push_back(held);
        table.columns[4].push_back(0.6);
        table.columns[5].push_back(0.3);
    }
    return table;
}

}  // namespace

int main() {
    // step schedule
    ThresholdSearch search;
    search.code = 255;
    search.prior = 0.300;
    search.first_step = 2e-3;
    auto steps = search_steps(search);
    check("steps: one a clock", (int)steps.size() == search.clocks);
    check("steps: held for the first nanosecond", steps[0] == 2e-3 && steps[7] == 2e-3);
    check("steps: shrink after it", near(steps[8], 1.4e-3, 1e-12));
    check("steps: down to the floor", near(steps.back(), 0.5e-3, 1e-12));
    ThresholdSearch bad = search;
    bad.ratio = 1.2;
    check("steps: a growing ratio fails", throws([&] { search_steps(bad); }, "step schedule"));
    bad = search;
    bad.averaged = 40;
    bad.clocks = 48;
    check("steps: averaging into the first 16 clocks fails", throws([&] { search_steps(bad); }, "average"));

    // a search that settles about a known threshold, from below and from above
    Table up = search_record(search, 0.3123, search.clocks);
    ThresholdReading reading = read_threshold_search(up, search, vdd);
    check("search from below: threshold within half a floor step", near(reading.threshold, 0.3123, 0.25e-3));
    check("search from below: half the probes decide 1", near(reading.density, 0.5, 0.13));
    check("search from below: pins at the end", reading.vthp == 0.6 && reading.vthn == 0.3);
    ThresholdSearch above = search;
    above.prior = 0.320;
    Table down = search_record(above, 0.3123, above.clocks);
    check("search from above: the same threshold",
          near(read_threshold_search(down, above, vdd).threshold, 0.3123, 0.25e-3));
    ThresholdSearch negative = search;
    negative.code = 0;
    negative.prior = -0.300;
    Table mirrored = search_record(negative, -0.3123, negative.clocks);
    check("negative threshold keeps its sign",
          near(read_threshold_search(mirrored, negative, vdd).threshold, -0.3123, 0.25e-3));

    // searches that do not settle, records that end early or lack a vector or a decision
    Table far = search_record(search, 0.400, search.clocks);
    check("a threshold beyond the search's reach fails", throws([&] { read_threshold_search(far, search, vdd); }, "ones"));
    Table early = search_record(search, 0.3123, search.clocks - 3);
    check("a record that ends early fails", throws([&] { read_threshold_search(early, search, vdd); }, "ends before"));
    Table missing = up;
    missing.names[3] = "v(other)";
    check("a record without the level fails", throws([&] { read_threshold_search(missing, search, vdd); }));
    Table weak = search_record(search, 0.3123, search.clocks, 0.3);
    check("an unresolved decision fails", throws([&] { read_threshold_search(weak, search, vdd); }, "no decision"));

    // the curve through knots of a straight transfer, and of a gain of 2
    std::vector<double> x = {-0.34, -0.17, 0.0, 0.17, 0.34}, y, twice;
    for (double v : x) y.push_back(0.95 * v + 0.001), twice.push_back(2 * v);
    ThresholdCurve line = threshold_curve(x, y);
    check("curve: exact on a straight line between knots", near(line.at(0.1), 0.095 + 0.001, 1e-12));
    check("curve: holds the end slope beyond the knots", near(line.at(0.35), 0.95 * 0.35 + 0.001, 1e-12));
    check("curve: a gain of 2 reads twice", near(threshold_curve(x, twice).at(0.2), 0.4, 1e-12));
    std::vector<double> bent = {-0.30, -0.16, 0.0, 0.16, 0.33};
    ThresholdCurve curve = threshold_curve(x, bent);
    bool rising = true;
    for (double v = -0.34; v < 0.34; v += 1e-3) rising = rising && curve.at(v + 1e-3) > curve.at(v);
    check("curve: rises between rising knots", rising);
    check("curve: passes through every knot", near(curve.at(0.17), 0.16, 1e-12) && near(curve.at(-0.34), -0.30, 1e-12));
    check("curve: too few knots fail", throws([&] { threshold_curve({0, 1}, {0, 1}); }, "three"));
    check("curve: falling differences fail", throws([&] { threshold_curve({0.1, 0.0, 0.2}, {0, 1, 2}); }, "rise"));
    check("curve: falling thresholds fail", throws([&] { threshold_curve({0.0, 0.1, 0.2}, {0, 2, 1}); }, "rise"));
    check("curve: a knot that is not a number fails", throws([&] { threshold_curve({0, NAN, 1}, {0, 1, 2}); }));

    // a transfer read through the curve
    std::vector<double> transfer;
    for (int code = 0; code < 256; ++code) transfer.push_back((code - 127.5) * 0.34 / 127.5);
    auto through = slicer_transfer(line, transfer);
    check("transfer: every code read through the curve", through.size() == 256 && near(through[255], 0.95 * 0.34 + 0.001, 1e-12));
    check("transfer: a code far beyond the knots fails", throws([&] { slicer_transfer(line, {0.0, 0.40}); }, "beyond"));
    check("transfer: a value that is not a number fails", throws([&] { slicer_transfer(line, {0.0, NAN}); }));

    // sets near the smallest range, in both orders
    auto near_a = sets_near_worst({0.330, 0.321, 0.3235, 0.340}, 3e-3);
    auto near_b = sets_near_worst({0.340, 0.3235, 0.321, 0.330}, 3e-3);
    check("near worst: smallest and the one within the band", near_a == std::vector<size_t>{1, 2});
    check("near worst: the same in the other order", near_b == std::vector<size_t>{1, 2});
    check("near worst: no ranges fail", throws([&] { sets_near_worst({}, 3e-3); }));
    check("near worst: a range that is not a number fails", throws([&] { sets_near_worst({0.3, NAN}, 3e-3); }));

    // the stimulus carries the clock, the search and the source resistance it is given
    std::string text = search_stimulus(search, 0.55, vdd, "{210*rscale}");
    check("stimulus: the input behind the given resistance", text.find("Rip ipsrc vip {210*rscale}") != std::string::npos);
    check("stimulus: the clock pad starts at its mean", text.find(".ic v(ckpad)=0") != std::string::npos);
    check("stimulus: the search starts at the prior", text.find("V = 0.3 + v(search)") != std::string::npos);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
