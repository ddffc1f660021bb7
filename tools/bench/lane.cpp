// collevel_bench: the lane bench, run by signoff at each corner
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "corner.hpp"
#include "dac.hpp"
#include "measure.hpp"
#include "spice.hpp"
#include "prbs.hpp"
#include "txpwl.hpp"

#include "characterise.hpp"
#include "draw.hpp"
#include "mismatch.hpp"
#include "model_bench.hpp"
#include "model_terms.hpp"
#include "trim.hpp"

namespace collevel {
namespace {

struct LaneFigures {
    long symbols = 0, symbol_errors = 0;
    double eye = 0, eye_ui = 0, threshold_margin = 0, supply_pp = 0, energy = 0, rlm = 0;
    std::array<double, 3> eyes{};
    std::array<double, 2> phase_margin{};
    double sampling_phase = 0, eye_centre_offset = 0, eye_peak_offset = 0, clock_skew = 0;
    std::array<ClockDelay, 2> clock_delay{};
    ValidWindow din;
    double step_ps = 0;
};

// Keep rst until 1 ns and skip two words. The pulse response's tail beyond 12 UI still
// sums to about 6 mV at tt, and a compared window that began 1 ns earlier moved the
// middle eye by 4.9 mV.
constexpr int skipped_words = 2;
constexpr int compared_words = 16;
constexpr int lane_draw = 1;
constexpr double word_period = 8 * symbol_period;
constexpr double settle_time = 1.0e-9;

std::vector<std::string> lane_vectors() {
    std::vector<std::string> names;
    for (int b = 0; b < 24; ++b) names.push_back("v(dout" + std::to_string(b) + ")");
    for (const char* name : {"v(clk2g)", "v(clk1g)", "v(xrx.vop)", "v(xrx.von)", "v(xrx.ck0)", "v(xrx.ck1)",
                             "v(ckpsrc)", "v(cknsrc)", "v(vdd_die)", "v(vss_die)", "i(vsup)"})
        names.push_back(name);
    return names;
}

// Operating point of the analog part on the lane's draw, written as the lane's initial state
void write_initial_state(const Corner& corner, const std::string& dir) {
    std::string top = read_text(corner.root + "/cells/rx_top.sp");
    size_t demux = top.find("\nXdmx");
    size_t demux_end = top.find("demux14\n", demux);
    if (demux == std::string::npos || demux_end == std::string::npos)
        throw std::runtime_error("no demux instance in rx_top");
    top.erase(demux + 1, demux_end + 8 - demux - 1);
    std::string analog;
    std::istringstream lines(top);
    std::string line;
    int dropped = 0;
    while (std::getline(lines, line)) {
        if (line.rfind("Xsl", 0) == 0 || line.rfind("Xsr", 0) == 0 || line.rfind("Xt2b", 0) == 0) {
            ++dropped;
            continue;
        }
        analog += line + "\n";
    }
    if (dropped != 2 * slicers + 2) throw std::runtime_error("unexpected rx_top for the operating point");
    write_text(dir + "/rx_top_op.sp", analog);
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    library.add_file(dir + "/rx_top_op.sp");
    write_text(dir + "/slice_op.sp",
               slice_piece(library, read_text(corner.root + "/bench/lane_slice.sp"), lane_draw,
                           "analog part of the slice, " + draw_name(lane_draw) + ", from rx_top_op.sp and lane_slice.sp"));

    // 1 Gohm goes first because 100 Gohm failed at both cold corners, each time after
    // ten minutes of ngspice's transient operating point.
    bool solved = false;
    for (const char* shunt : {"1e9", "1e11", "1e8"}) {
        write_text(dir + "/shunt.sp", std::string(".options rshunt=") + shunt + "\n");
        try {
            run_ngspice(dir, corner.root + "/bench/lane_op.sp", "op.log");
            solved = true;
            break;
        } catch (const std::exception&) {
            std::rename((dir + "/op.log").c_str(), (dir + "/op_rshunt_" + shunt + ".log").c_str());
        }
    }
    if (!solved) throw std::runtime_error("no operating point for the lane, see " + dir + "/op_rshunt_*.log");

    // KLU cannot place an .ic on a node with no diagonal entry, such as the supply
    // between its source and the package inductor, and then skips the transient.
    std::string initial = "* start of the transient, from lane_op.sp\n";
    std::istringstream values(read_text(dir + "/op.txt"));
    int count = 0;
    while (std::getline(values, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value;
        if (!(fields >> name >> equals >> value) || equals != "=") continue;
        if (name.find('#') != std::string::npos || name == "vsup") continue;
        initial += ".ic v(" + name + ")=" + number(value) + "\n";
        ++count;
    }
    if (count < 100) throw std::runtime_error("the operating point gave only " + std::to_string(count) + " nodes");
    write_text(dir + "/ic.sp", initial);
}

LaneFigures run_lane(const Corner& corner, const SubcircuitLibrary& library, double wirescale,
                     const PulseResponse& pulse, double aperture, const ModelResult& model,
                     const std::array<std::array<double, 3>, 2>& thresholds, double offset,
                     const std::string& folder) {
    std::string dir = make_folder(corner.dir, folder);
    BenchTiming timing;
    timing.tx_start = 2 * symbol_period;
    timing.rst_release = settle_time;
    timing.stop = timing.rst_release + (skipped_words + compared_words + 1) * word_period;

    // Phase 0's slicers decide the input at tx_start + tau + k T. The clock delay is
    // counted from the bench source's zero crossing, which lies halfway up the 15 ps
    // ramp of its PULSE, so the PULSE starts half a ramp earlier.
    double edge = timing.tx_start + model.tau - aperture - pulse.clock_delay - 0.5 * clock_ramp;
    timing.clock_delay = edge - std::floor(edge / clock_period) * clock_period;

    int count = std::lround(timing.stop / symbol_period) + 4;
    std::vector<int> pattern = prbs::pam4_symbols(prbs::pam4_period);
    std::vector<int> levels(count, 0);
    int first = std::lround(timing.tx_start / symbol_period);
    for (int k = first; k < count; ++k) levels[k] = pattern[(k - first) % pattern.size()];

    write_corner_piece(corner, wirescale, dir);
    write_timing_piece(timing, dir);
    write_text(dir + "/tx.sp", tx_sources(levels));
    write_text(dir + "/codes.sp", code_sources(model.codes, corner.vdd) + boost_sources(model.boost, corner.vdd));
    write_text(dir + "/slice.sp", slice_piece(library, read_text(corner.root + "/bench/lane_slice.sp"), lane_draw,
                                              "the slice, " + draw_name(lane_draw) + ", from lane_slice.sp"));
    write_initial_state(corner, dir);

    // At ff_cold on draw 1 the 3 ps step stopped the transient at 0.62 ns (a singular
    // matrix on vdd_die), which a 2 ps step passes. A run that stops early is run again
    // at 2 ps from a copy of the deck in the run folder.
    double step_ps = 3;
    try {
        run_ngspice(dir, corner.root + "/bench/lane.sp", "lane.log");
    } catch (const std::exception&) {
        std::string deck = read_text(corner.root + "/bench/lane.sp");
        const std::string tran = ".tran 1p {stop} 0 3p uic", include = ".include \"lane_bench.sp\"";
        size_t at = deck.find(tran), bench = deck.find(include);
        if (at == std::string::npos || bench == std::string::npos)
            throw std::runtime_error("lane.sp has no 3 ps transient or lane_bench include to retry with");
        deck.replace(at, tran.size(), ".tran 1p {stop} 0 2p uic");
        bench = deck.find(include);
        deck.replace(bench, include.size(), ".include \"" + corner.root + "/bench/lane_bench.sp\"");
        std::rename((dir + "/lane.log").c_str(), (dir + "/lane_3ps.log").c_str());
        write_text(dir + "/lane_2ps.sp", deck);
        run_ngspice(dir, "lane_2ps.sp", "lane.log");
        step_ps = 2;
    }

    Table table = read_wrdata(dir + "/lane.txt");
    for (const auto& name : lane_vectors())
        if (!table.has(name)) throw std::runtime_error("lane.txt lacks " + name);
    const auto& t = table.column("time");
    LaneFigures figures;

    // words at the logic's sampling edge
    auto word_edges = rising_crossings(t, table.column("v(clk2g)"), corner.vdd / 2);
    std::vector<double> compared;
    for (double e : word_edges)
        if (e > timing.rst_release) compared.push_back(e);
    if ((int)compared.size() < skipped_words + compared_words)
        throw std::runtime_error("only " + std::to_string(compared.size()) + " words after rst");
    compared.erase(compared.begin(), compared.begin() + skipped_words);
    compared.resize(compared_words);

    std::vector<std::vector<double>> pins;
    for (int b = 0; b < 24; ++b) pins.push_back(table.column("v(dout" + std::to_string(b) + ")"));
    std::vector<int> received;
    for (double e : compared) {
        std::array<bool, 24> bits{};
        for (int b = 0; b < 24; ++b) bits[b] = sample_at(t, pins[b], e) > corner.vdd / 2;
        for (int symbol : word_symbols(bits)) received.push_back(symbol);
    }
    figures.step_ps = step_ps;
    Comparison comparison = compare_to_pattern(received, pattern);
    figures.symbols = comparison.symbols;
    figures.symbol_errors = comparison.errors;

    // demux to logic: din's window around clk2g and clk1g's skew
    figures.din = valid_window(t, pins, compared, corner.vdd / 2, word_period);
    auto slow_edges = rising_crossings(t, table.column("v(clk1g)"), corner.vdd / 2);
    std::vector<double> compared_slow;
    for (double e : slow_edges)
        if (e > compared.front() - word_period && e < compared.back() + word_period) compared_slow.push_back(e);
    figures.clock_skew = worst_skew(compared_slow, word_edges);

    // each phase's clock delay, bench source to the slicers' clock on the die's ground
    const auto& vss_die = table.column("v(vss_die)");
    for (int phase = 0; phase < 2; ++phase) {
        const auto& clock = table.column(phase ? "v(xrx.ck1)" : "v(xrx.ck0)");
        std::vector<double> on_die(t.size());
        for (size_t i = 0; i < t.size(); ++i) on_die[i] = clock[i] - vss_die[i];
        figures.clock_delay[phase] = clock_delay(t, table.column(phase ? "v(cknsrc)" : "v(ckpsrc)"), 0.0, on_die,
                                                 corner.vdd / 2, compared.front() - word_period, compared.back());
    }

    // sampling instants of the compared symbols, each with its phase
    struct Instant {
        double at;
        int phase;
        long index;
    };
    std::vector<Instant> instants;
    for (int phase = 0; phase < 2; ++phase)
        for (double e : rising_crossings(t, table.column(phase ? "v(xrx.ck1)" : "v(xrx.ck0)"), corner.vdd / 2)) {
            double at = e + aperture;
            long index = std::lround((at - timing.tx_start - model.tau) / symbol_period);
            instants.push_back({at, phase, index});
        }
    long latest = std::floor((compared.front() - timing.tx_start - model.tau) / symbol_period) - 7;
    long from = first_compared_symbol(comparison.offset, pattern.size(), latest);
    std::vector<Instant> kept;
    for (const auto& instant : instants)
        if (instant.index >= from && instant.index < from + (long)received.size()) kept.push_back(instant);
    if (kept.size() != received.size())
        throw std::runtime_error("found " + std::to_string(kept.size()) + " sampling instants for " +
                                 std::to_string(received.size()) + " compared symbols");
    if (kept.front().at - 62.5e-12 < t.front() || kept.back().at + 62.5e-12 > t.back())
        throw std::runtime_error("the compared symbols' eye scan runs outside the lane's waveforms");

    // eyes at the slicer input
    // Take the front end's run offset off vop - von, because the thresholds are referred
    // to the signal in the same way. Heights and widths do not move.
    std::vector<double> difference(t.size());
    const auto& p = table.column("v(xrx.vop)");
    const auto& n = table.column("v(xrx.von)");
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i] - offset;
    auto samples_at = [&](double shift) {
        std::array<LevelSamples, 2> by_phase;
        for (const auto& instant : kept)
            by_phase[instant.phase].add(pattern[instant.index % pattern.size()],
                                        sample_at(t, difference, instant.at + shift));
        return by_phase;
    };
    auto both = [](const std::array<LevelSamples, 2>& by_phase) {
        LevelSamples all = by_phase[0];
        for (int level = 0; level < 4; ++level)
            for (double v : by_phase[1].at_level[level]) all.at_level[level].push_back(v);
        return all;
    };
    auto centre = samples_at(0);
    LevelSamples all = both(centre);
    figures.eyes = eye_heights(all);
    figures.eye = worst_of(figures.eyes);
    figures.threshold_margin = phase_threshold_margin(centre, thresholds);
    for (int phase = 0; phase < 2; ++phase)
        figures.phase_margin[phase] = threshold_margin(centre[phase], thresholds[phase]);
    figures.rlm = level_mismatch_ratio(all);
    std::vector<double> worst_by_shift;
    const int half = 47;
    for (int s = -half; s <= half; ++s) worst_by_shift.push_back(worst_of(eye_heights(both(samples_at(s * 1e-12)))));
    figures.eye_ui = open_span(worst_by_shift, half) * 1e-12 / symbol_period;
    figures.eye_centre_offset = eye_centre(worst_by_shift, half) * 1e-12;
    figures.eye_peak_offset = eye_peak(worst_by_shift, half) * 1e-12;

    // eye traces for the plot, one UI either side of each sampling instant
    std::string eye = "# offset_ps difference_mv, slicer input less the run offset around each sampling instant\n";
    for (const auto& instant : kept) {
        for (int s = -62; s <= 62; ++s)
            eye += std::to_string(s) + " " + number(1e3 * sample_at(t, difference, instant.at + s * 1e-12)) + "\n";
        eye += "\n";
    }
    write_text(dir + "/eye.txt", eye);
    figures.sampling_phase = model.tau;

    // on-die supply from the release of rst, energy over the compared words
    figures.supply_pp = supply_peak_to_peak(t, table.column("v(vdd_die)"), vss_die, timing.rst_release, compared.back());
    figures.energy = energy_per_bit(t, table.column("i(vsup)"), corner.vdd, compared.front() - word_period,
                                    compared.back());
    return figures;
}

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

int lane(double wirescale, const std::string& folder) {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    library.add_file(corner.root + "/cells/demux14.sp");
    library.add_file(corner.root + "/cells/rx_top.sp");

    // The model bench's model with every term, characterised here on the lane's draw. Its
    // draw measurement and pulse serve the lane too.
    FullModel full = run_full_model(corner, library, lane_draw, make_folder(corner.dir, "model"));
    const DrawMeasure& draw = full.draw;
    const PulseResponse& pulse = full.pulse;
    double threshold_cm = full.threshold_cm;

    // The aperture deck stays on nominal devices. Only its threshold common mode comes
    // from the draw.
    double aperture = characterise_aperture(corner, pulse.output_cm, threshold_cm);

    // the logic's codes from that model's bring-up
    LogicCodes codes = read_logic_codes(read_text(full.folder + "/model.txt"), read_text(full.folder + "/codes.txt"));
    ModelResult model;
    model.codes = codes.final;
    model.tau = codes.tau;
    model.boost = codes.boost;
    if (model.boost != product_boost)
        throw std::runtime_error("the logic's boost setting " + std::to_string(model.boost) +
                                 " is not the one the pulse was measured at");
    model.eye_mid = full.figures["eye_mid_mv"] * 1e-3;
    CursorRatios cursors = cursor_ratios(pulse.volts, 1e-12, model.tau, symbol_period);

    auto thresholds = phase_thresholds(draw.table, model.codes, draw.front.offset_run);
    LaneFigures figures = run_lane(corner, library, wirescale, pulse, aperture, model, thresholds,
                                   draw.front.offset_run, folder);

    print_figure("symbols", figures.symbols);
    print_figure("lane_step_ps", figures.step_ps);
    print_figure("symbol_errors", figures.symbol_errors);
    print_figure("eye_mv", figures.eye * 1e3);
    print_figure("eye_lo_mv", figures.eyes[0] * 1e3);
    print_figure("eye_mid_mv", figures.eyes[1] * 1e3);
    print_figure("eye_hi_mv", figures.eyes[2] * 1e3);
    print_figure("eye_ui", figures.eye_ui);
    print_figure("threshold_margin_mv", figures.threshold_margin * 1e3);
    print_figure("supply_mvpp", figures.supply_pp * 1e3);
    print_figure("energy_pj", figures.energy * 1e12);
    print_figure("rlm", figures.rlm);
    print_figure("sampling_phase_ps", figures.sampling_phase * 1e12);
    print_figure("eye_centre_offset_ps", figures.eye_centre_offset * 1e12);
    print_figure("eye_peak_offset_ps", figures.eye_peak_offset * 1e12);
    print_figure("aperture_ps", aperture * 1e12);
    print_figure("clock_delay_ps", pulse.clock_delay * 1e12);
    print_figure("clock_delay_ck0_ps", figures.clock_delay[0].mean * 1e12);
    print_figure("clock_delay_ck1_ps", figures.clock_delay[1].mean * 1e12);
    print_figure("clock_delay_difference_ps", (figures.clock_delay[1].mean - figures.clock_delay[0].mean) * 1e12);
    print_figure("h_pre_ratio", cursors.pre);
    print_figure("h_post_ratio", cursors.post);
    print_figure("din_setup_ps", figures.din.setup * 1e12);
    print_figure("din_hold_ps", figures.din.hold * 1e12);
    print_figure("clk_skew_ps", figures.clock_skew * 1e12);
    print_figure("model_eye_mid_mv", model.eye_mid * 1e3);
    print_figure("eye_mismatch_pct", eye_mismatch_pct(model.eye_mid, figures.eyes[1]));
    print_figure("threshold_margin_phase0_mv", figures.phase_margin[0] * 1e3);
    print_figure("threshold_margin_phase1_mv", figures.phase_margin[1] * 1e3);
    print_figure("draw", lane_draw);
    print_figure("ctle_offset_cal_mv", draw.front.offset_cal * 1e3);
    print_figure("ctle_offset_run_mv", draw.front.offset_run * 1e3);
    print_figure("threshold_cm_mv", threshold_cm * 1e3);
    print_model_terms(full.terms);
    print_sensitivity(full.sensitivity);
    for (int i = 0; i < slicers; ++i) print_figure("zero_code" + std::to_string(i), codes.zero[i]);
    for (int i = 0; i < slicers; ++i) print_figure("code" + std::to_string(i), model.codes[i]);
    const char* const level_names[3] = {"lo", "mid", "hi"};
    for (int phase = 0; phase < 2; ++phase)
        for (int j = 0; j < 3; ++j)
            print_figure("threshold_" + std::to_string(phase) + "_" + level_names[j] + "_mv",
                         thresholds[phase][j] * 1e3);
    write_simulation_costs(corner.dir + "/ngspice_cpu.txt");
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace
}  // namespace collevel

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        int status;
        std::string bench = args.size() == 1 ? args[0] : "";
        if (bench == "lane") status = collevel::lane(1.0, "lane");
        else if (bench == "lane_x2") status = collevel::lane(2.0, "lane_x2");
        else if (bench == "dac") status = collevel::dac_bench();
        else if (bench == "model") status = collevel::model_bench();
        else if (bench == "trim") status = collevel::trim_bench();
        else if (bench == "kick") status = collevel::kick_bench();
        else if (bench == "terms") status = collevel::model_terms_bench();
        else {
            std::cerr << "usage: collevel_bench lane|lane_x2|dac|model|trim|kick|terms\n";
            return 2;
        }
        return status;
    } catch (const std::exception& error) {
        std::cerr << "collevel_bench: " << error.what() << "\n";
        return 1;
    }
}
