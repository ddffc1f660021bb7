// The threshold DAC as the slicer sees it: slicer 0's threshold on its own DAC
#include "dac_slicer.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "characterise.hpp"
#include "dac.hpp"
#include "kick.hpp"
#include "measure.hpp"

namespace collevel {

namespace {

constexpr double step_ramp = 2e-12;

// Clocks before the averaged probes: the first nanosecond of full steps, the shrink to the
// floor, and the DAC output's kickback settling, whose time constant is 0.8 ns at ss
constexpr int settling_clocks = 16;

double edge_start(int clock) { return search_clock_start + clock * clock_period; }

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

}  // namespace

double search_stop(const ThresholdSearch& search) { return edge_start(search.clocks - 1) + search_move_to + 10e-12; }

std::vector<double> search_steps(const ThresholdSearch& search) {
    if (!(search.first_step > 0) || !(search.ratio > 0) || !(search.ratio < 1) || !(search.floor > 0) ||
        search.floor > search.first_step)
        throw std::runtime_error("the search at code " + std::to_string(search.code) + " has no step schedule");
    if (search.averaged < 4 || search.averaged > search.clocks - settling_clocks)
        throw std::runtime_error("the search must average 4 or more probes, after its first " +
                                 std::to_string(settling_clocks) + " clocks");
    std::vector<double> steps;
    for (int k = 0; k < search.clocks; ++k) {
        bool held = edge_start(k) < 1e-9 || steps.empty();
        steps.push_back(held ? search.first_step : std::max(search.floor, search.ratio * steps.back()));
    }
    return steps;
}

std::string search_stimulus(const ThresholdSearch& search, double input_cm, double vdd, const std::string& source_ohms) {
    std::vector<std::pair<double, double>> points = {{0, 0}};
    auto steps = search_steps(search);
    for (int k = 0; k < search.clocks; ++k) {
        double start = edge_start(k);
        points.push_back({start + search_move_from, 0});
        points.push_back({start + search_move_from + step_ramp, steps[k]});
        points.push_back({start + search_move_to - step_ramp, steps[k]});
        points.push_back({start + search_move_to, 0});
    }

    // The bench clock runs as if it had started before t = 0, with the pad at the clock's
    // mean in the operating point, so the buffer's AC-coupled input starts at its bias.
    double area = search_move_to - search_move_from - step_ramp;
    std::string text = "* bench clock, 400 mVpp through 50 ohm with 15 ps edges and the pad\n";
    text += "Vckp ckpsrc 0 PULSE(-0.2 0.2 " + number(search_clock_start - clock_period) + " " +
            number(clock_ramp) + " " + number(clock_ramp) + " " + number(clock_period / 2 - clock_ramp) + " " +
            number(clock_period) + ")\n";
    text += "Rckp ckpsrc ckpad 50\nCckp ckpad 0 {150f*cscale}\n" + running_clock_pads({"ckpad"});
    text += "* search: after each decision the input moves against it by the probe's step\n";
    text += search_level_sources(points, area, search.prior, vdd);
    text += "* input through the CTLE's output resistance\n";
    text += "Bip ipsrc 0 V = " + number(input_cm) + " + v(level) / 2\n";
    text += "Bin insrc 0 V = " + number(input_cm) + " - v(level) / 2\n";
    text += "Rip ipsrc vip " + source_ohms + "\nRin insrc vin " + source_ohms + "\n";
    return text;
}

ThresholdReading read_threshold_search(const Table& record, const ThresholdSearch& search, double vdd) {
    const auto& t = record.column("time");
    const auto& q = record.column("v(q)");
    const auto& qb = record.column("v(qb)");
    const auto& level = record.column("v(level)");
    const auto& vthp = record.column("v(vthp)");
    const auto& vthn = record.column("v(vthn)");
    std::string run = "the search at code " + std::to_string(search.code);
    search_steps(search);
    if (t.empty() || std::fabs(t.front()) > 1e-15) throw std::runtime_error(run + " does not start at the operating point");
    if (t.back() < edge_start(search.clocks - 1) + search_read_at - 1e-15)
        throw std::runtime_error(run + " ends before its last decision");

    ThresholdReading result;
    std::vector<double> inputs;
    for (int k = 0; k < search.clocks; ++k) {
        double difference = sample_at(t, q, edge_start(k) + search_read_at) - sample_at(t, qb, edge_start(k) + search_read_at);
        if (!std::isfinite(difference) || std::fabs(difference) < vdd / 2)
            throw std::runtime_error("clock " + std::to_string(k) + " of " + run + " left no decision");
        result.decisions.push_back(difference > 0);
        inputs.push_back(sample_at(t, level, edge_start(k) + search_level_at));
    }

    int first = search.clocks - search.averaged, ones = 0;
    double sum = 0, squares = 0;
    for (int k = first; k < search.clocks; ++k) {
        ones += result.decisions[k];
        sum += inputs[k];
    }
    result.threshold = sum / search.averaged;
    for (int k = first; k < search.clocks; ++k) squares += std::pow(inputs[k] - result.threshold, 2);
    result.spread = std::sqrt(squares / search.averaged);
    result.density = double(ones) / search.averaged;
    if (result.density < 0.25 || result.density > 0.75)
        throw std::runtime_error(run + " ended with " + std::to_string(ones) + " ones in its last " +
                                 std::to_string(search.averaged) + " probes");
    result.vthp = vthp.back();
    result.vthn = vthn.back();
    if (!std::isfinite(result.threshold) || !std::isfinite(result.vthp) || !std::isfinite(result.vthn))
        throw std::runtime_error(run + " recorded a value that is not a number");
    return result;
}

ThresholdCurve threshold_curve(const std::vector<double>& difference, const std::vector<double>& threshold) {
    size_t n = difference.size();
    if (n < 3 || threshold.size() != n) throw std::runtime_error("a threshold curve needs three or more matched knots");
    for (size_t i = 0; i < n; ++i) {
        if (!std::isfinite(difference[i]) || !std::isfinite(threshold[i]))
            throw std::runtime_error("a threshold knot is not a number");
        if (i > 0 && !(difference[i] > difference[i - 1]))
            throw std::runtime_error("the threshold knots' DAC differences do not rise");
        if (i > 0 && !(threshold[i] > threshold[i - 1])) throw std::runtime_error("the slicer's thresholds do not rise");
    }

    // Fritsch and Carlson's slopes keep the curve rising between rising knots.
    ThresholdCurve curve{difference, threshold, std::vector<double>(n)};
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (threshold[i + 1] - threshold[i]) / (difference[i + 1] - difference[i]);
    curve.slope[0] = secant[0];
    curve.slope[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        double h0 = difference[i] - difference[i - 1], h1 = difference[i + 1] - difference[i];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        curve.slope[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
    }
    return curve;
}

double ThresholdCurve::at(double x) const {
    size_t n = difference.size();
    if (x <= difference.front()) return threshold.front() + slope.front() * (x - difference.front());
    if (x >= difference.back()) return threshold.back() + slope.back() * (x - difference.back());
    size_t i = std::upper_bound(difference.begin(), difference.end(), x) - difference.begin() - 1;
    i = std::min(i, n - 2);
    double h = difference[i + 1] - difference[i], s = (x - difference[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * threshold[i] + h10 * h * slope[i] + h01 * threshold[i + 1] + h11 * h * slope[i + 1];
}

std::vector<double> slicer_transfer(const ThresholdCurve& curve, const std::vector<double>& transfer) {
    if (curve.difference.size() < 3) throw std::runtime_error("the threshold curve has no knots");
    double span = curve.difference.back() - curve.difference.front();
    std::vector<double> result;
    for (double v : transfer) {
        if (!std::isfinite(v)) throw std::runtime_error("the DAC transfer holds a value that is not a number");
        if (v < curve.difference.front() - 0.05 * span || v > curve.difference.back() + 0.05 * span)
            throw std::runtime_error("a DAC difference of " + number(v) + " V lies beyond the threshold knots");
        result.push_back(curve.at(v));
    }
    return result;
}

std::vector<size_t> sets_near_worst(const std::vector<double>& ranges, double band) {
    if (ranges.empty()) throw std::runtime_error("no ranges to compare");
    for (double r : ranges)
        if (!std::isfinite(r)) throw std::runtime_error("a range is not a number");
    double worst = *std::min_element(ranges.begin(), ranges.end());
    std::vector<size_t> near;
    for (size_t i = 0; i < ranges.size(); ++i)
        if (ranges[i] <= worst + band) near.push_back(i);
    return near;
}

namespace {

// The CTLE's load resistor a side (Rloadp, Rloadn), which the slicers' inputs see
const std::string front_end_ohms = "{210*rscale}";

std::string search_deck(const Corner& corner, const ThresholdSearch& search, const SliceSide& side,
                        const std::string& title) {
    std::string deck = "* collevel-rx slicer 0's threshold on its own DAC at code " + std::to_string(search.code) +
                       ", " + title + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".options rshunt=1e10 klu\n";
    deck += "Vdd vdd 0 {vdd}\n";

    // The reference's loop and its 2 pF hold vcs, so a source at the set's own operating
    // point stands in for it, as in the trim bench's kickback stage.
    deck += "Vcs vcs 0 " + number(side.vcs) + "\n";
    deck += dac_line_sources("", {{0, search.code}}, 0, corner.vdd, 100);
    deck += search_stimulus(search, side.input_cm, corner.vdd, front_end_ohms);

    // ck0 as rx_top loads it: four slicers with their latches and the demux's clock load
    deck += "* the other three slicers of the phase, as ck0's load\n";
    deck += "Vrest rest 0 " + number(side.input_cm) + "\nVthrest threst 0 " + number(side.threshold_cm) + "\n";
    deck += replace_all(replace_all(demux_clock_load("ck0"), "vdd_die", "vdd"), "vss_die", "0");
    std::vector<std::string> wired = {"vthp", "vthn", "vip", "vin", "ck0", "sp0", "sn0", "q", "qb", "vcs"};
    for (const auto& line : dac_line_names()) wired.push_back(line);
    for (const auto& net : wired) deck += "Cw" + net + " " + net + " 0 {wire*wirescale}\n";
    return deck;
}

std::string search_instances(const std::string& dac) {
    std::string text = "Xck0 ckpad ck0 vdd 0 ckbuf\n";
    text += "Xsl0 vip vin vthp vthn ck0 sp0 sn0 vdd 0 slicer\n";
    text += "Xsr0 sn0 sp0 q qb vdd 0 srlatch\n";
    text += "Xsl1 rest rest threst threst ck0 sp1 sn1 vdd 0 slicer m=3\n";
    text += "Xsr1 sn1 sp1 q1 qb1 vdd 0 srlatch m=3\n";
    return text + "Xdac0" + dac_line_pins("") + " vcs vthp vthn vdd 0 " + dac + "\n";
}

}  // namespace

ThresholdReading run_threshold_search(const Corner& corner, const SubcircuitLibrary& library, int seed,
                                  const ThresholdSearch& search, const SliceSide& side, const std::string& dir) {
    if (!(side.vcs > 0) || !std::isfinite(side.input_cm) || !std::isfinite(side.threshold_cm))
        throw std::runtime_error("the threshold search needs vcs and both common modes");
    std::string folder = make_folder(dir, "code" + std::to_string(search.code));
    std::string output = folder + "/search.txt";
    std::remove(output.c_str());

    // Nominal devices at a held code carry equal voltages in every unit of a row whose
    // column lines sit at one level, so each such group runs as one instance. A draw keeps
    // every instance with its own shift.
    SubcircuitLibrary cells = library;
    std::string dac = "tdac";
    if (seed == 0) {
        cells.add_merged("tdac", "tdac_held", held_line_ties(search.code));
        dac = "tdac_held";
    }
    Draw draw;
    draw.seed = seed;
    draw.alias = {{"xdac0", "xrx.xdac0"}};
    std::string instances = search_instances(dac);
    size_t dac_at = instances.find("Xdac0");
    std::string deck = flatten_deck(cells, search_deck(corner, search, side, seed == 0 ? "nominal devices" :
                                                       "mismatch draw " + std::to_string(seed) + " on the DAC") +
                                               instances.substr(0, dac_at), Draw{});
    deck += flatten_deck(cells, instances.substr(dac_at), draw);
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n";
    deck += "tran 1p " + number(search_stop(search)) + " 0 0.5p\n";
    deck += "wrdata search.txt v(q) v(qb) v(level) v(vthp) v(vthn)\necho analysis_done\n.endc\n.end\n";
    write_text(folder + "/search.sp", merge_parallel_transistors(deck));
    run_ngspice(folder, "search.sp", "search.log");
    return read_threshold_search(read_wrdata(output), search, corner.vdd);
}

}  // namespace collevel
