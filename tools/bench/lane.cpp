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

namespace collevel {
namespace {

constexpr double symbol_period = 62.5e-12;
constexpr double clock_period = 125e-12;
constexpr double clock_ramp = 15e-12;  // bench clock edges in lane_bench.sp
constexpr int slicers = 8;

std::string tx_sources(const std::vector<int>& slots) {
    txpwl::Options options;
    options.start = 0;
    return txpwl::tx_pwl(slots, options);
}

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// DAC transfer at the DAC's pins
struct DacTransfer {
    std::vector<double> difference;  // vthp - vthn for codes 0..255
    double common_mode = 0;          // at code 128
};

// Slicer threshold at its input against vthp - vthn
struct SlicerReferral {
    std::vector<double> dac_difference;
    std::vector<double> input_threshold;
    double at(double difference) const;
};

double SlicerReferral::at(double difference) const {
    const auto& x = dac_difference;
    const auto& y = input_threshold;
    if (difference <= x.front())
        return y[0] + (difference - x[0]) * (y[1] - y[0]) / (x[1] - x[0]);
    for (size_t i = 1; i < x.size(); ++i)
        if (difference <= x[i])
            return y[i - 1] + (difference - x[i - 1]) * (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
    size_t n = x.size();
    return y[n - 1] + (difference - x[n - 1]) * (y[n - 1] - y[n - 2]) / (x[n - 1] - x[n - 2]);
}

// Codes from the logic reach the DAC pins through 100 ohm, like a driver's output.
std::string code_sources(const std::array<int, slicers>& codes, double vdd) {
    std::string text = "* codes from the logic\n";
    for (int i = 0; i < slicers; ++i) {
        for (int b = 0; b < 8; ++b) {
            int bit = 8 * i + b;
            bool high = (codes[i] >> b) & 1;
            text += "Vcode" + std::to_string(bit) + " codesrc" + std::to_string(bit) + " 0 " +
                    (high ? number(vdd) : "0") + "\n";
            text += "Rcode" + std::to_string(bit) + " codesrc" + std::to_string(bit) + " code" +
                    std::to_string(bit) + " 100\n";
        }
    }
    return text;
}

// DAC transfer of slicer 0 on nominal devices, from the dac bench's counter transient.
// An operating point a code costs about 4 s with the shared reference in the deck.
DacTransfer characterise_dac(const Corner& corner) {
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    DacRun run = run_dac_counter(corner, library, 0, "dac");
    DacTransfer dac;
    dac.difference = run.transfer;
    dac.common_mode = run.common_mode;
    return dac;
}

// Slicer referral: bisection on the input difference at seven DAC differences
SlicerReferral characterise_slicer(const Corner& corner, double input_cm, double threshold_cm) {
    std::string dir = make_folder(corner.dir, "slicer");
    std::string deck = "* collevel-rx slicer threshold referral at " + corner.name + "\n";
    deck += deck_preamble(corner, 1.0, false);
    deck += "Vdd vdd 0 {vdd}\n";
    deck += "Vip vipsrc 0 " + number(input_cm) + "\nRip vipsrc vip 400\n";
    deck += "Vin vinsrc 0 " + number(input_cm) + "\nRin vinsrc vin 400\n";
    deck += "Vthp vthp 0 " + number(threshold_cm) + "\nVthn vthn 0 " + number(threshold_cm) + "\n";
    deck += "Vclk clksrc 0 PULSE(0 {vdd} 25p 15p 15p 47.5p 125p)\nRclk clksrc clk 50\n";
    deck += "Xslicer vip vin vthp vthn clk outp outn vdd 0 slicer\n";
    deck += "Xlatch outn outp q qb vdd 0 srlatch\n";
    deck += ".control\n"
            "foreach dth -0.36 -0.24 -0.125 0 0.125 0.24 0.36\n"
            "  alter vthp dc = " + number(threshold_cm) + " + $dth / 2\n"
            "  alter vthn dc = " + number(threshold_cm) + " - $dth / 2\n"
            "  let lo = -0.6\n  let hi = 0.6\n  let k = 0\n"
            "  while k < 16\n"
            "    let mid = (lo + hi) / 2\n"
            "    let vp = " + number(input_cm) + " + mid / 2\n"
            "    let vn = " + number(input_cm) + " - mid / 2\n"
            "    alter vip dc = vp\n    alter vin dc = vn\n"
            "    tran 1p 205p 0 2p\n"
            "    meas tran high find v(outp) at=200p\n"
            "    meas tran low find v(outn) at=200p\n"
            "    if high > low\n      let hi = mid\n    else\n      let lo = mid\n    end\n"
            "    let k = k + 1\n"
            "  end\n"
            "  echo referral $dth $&mid\n"
            "end\necho analysis_done\n.endc\n.end\n";
    write_text(dir + "/slicer.sp", deck);
    run_ngspice(dir, "slicer.sp", "slicer.log");

    SlicerReferral referral;
    std::istringstream log(read_text(dir + "/slicer.log"));
    std::string line;
    while (std::getline(log, line)) {
        std::istringstream fields(line);
        std::string word;
        double difference, threshold;
        if (fields >> word && word == "referral" && fields >> difference >> threshold) {
            referral.dac_difference.push_back(difference);
            referral.input_threshold.push_back(threshold);
        }
    }
    if (referral.dac_difference.size() != 7)
        throw std::runtime_error("slicer referral gave " +
                                 std::to_string(referral.dac_difference.size()) + " of 7 points");
    for (double t : referral.input_threshold)
        if (std::fabs(t) > 0.59) throw std::runtime_error("slicer referral hit the search limit");
    return referral;
}

// Pieces that the plain decks in bench/ include from their run folder
struct BenchTiming {
    double tx_start = 0;     // first symbol at the transmitter
    double clock_delay = 0;  // bench clock phase 0's first rising edge starts here
    double rst_release = 0;  // rst falls here
    double stop = 0;
};

void write_corner_piece(const Corner& corner, double wirescale, const std::string& dir) {
    write_text(dir + "/corner.sp", "* models, leaf cells and wire scale at " + corner.name + "\n" +
                                       deck_preamble(corner, wirescale, false));
}

void write_timing_piece(const BenchTiming& timing, const std::string& dir) {
    write_text(dir + "/timing.sp", "* bench clock phase, reset release and stop time\n.param clock_delay=" +
                                       number(timing.clock_delay) + " rst_release=" + number(timing.rst_release) +
                                       " stop=" + number(timing.stop) + "\n");
}

// Pulse response of channel, termination and loaded CTLE, and the clock buffer's delay
struct PulseResponse {
    std::vector<double> volts;  // per unit level, 1 ps steps, t = 0 at the symbol's start
    double clock_delay = 0;     // bench clock edge to the slicers' clock at vdd/2
    double output_cm = 0;
};

PulseResponse characterise_pulse(const Corner& corner, double threshold_cm) {
    std::string dir = make_folder(corner.dir, "pulse");
    const double first = 0.5e-9, second = 2.0e-9, stop = 3.5e-9;

    // +3 then -3, twelve clock periods apart, so kickback and common mode cancel
    int count = std::lround(stop / symbol_period);
    std::vector<int> levels(count, 0);
    levels[std::lround(first / symbol_period)] = 3;
    levels[std::lround(second / symbol_period)] = -3;
    write_text(dir + "/tx.sp", tx_sources(levels));

    BenchTiming timing;
    timing.clock_delay = 20e-12;
    timing.rst_release = 0.2e-9;
    timing.stop = stop;
    write_corner_piece(corner, 1.0, dir);
    write_timing_piece(timing, dir);

    std::string deck = "* collevel-rx pulse response at " + corner.name + "\n";
    deck += ".include \"corner.sp\"\n.include \"timing.sp\"\n";
    deck += ".include \"" + corner.root + "/bench/lane_bench.sp\"\n";
    deck += "* front end with its real loads\n";
    deck += "Xterm padp padn vip vin cal_short vdd_die 0 rx_term\n";
    deck += "Xbias irefpad vbn_ctle vbn_dac vdd_die 0 bias\n";
    deck += "Xctle vip vin vop von vbn_ctle vdd_die 0 ctle\n";
    deck += "Xck0 ckpad ck0 ck0b vdd_die 0 ckbuf\nXck1 cknpad ck1 ck1b vdd_die 0 ckbuf\n";
    deck += "Xdecap vdd_die 0 decap\n";
    deck += "Vth vth 0 " + number(threshold_cm) + "\n";
    for (int i = 0; i < slicers; ++i) {
        std::string s = std::to_string(i);
        std::string clock = i < 4 ? "ck0" : "ck1";
        deck += "Xsl" + s + " vop von vth vth " + clock + " sp" + s + " sn" + s + " vdd_die 0 slicer\n";
        deck += "Xsr" + s + " sn" + s + " sp" + s + " t" + s + " tb" + s + " vdd_die 0 srlatch\n";
    }
    deck += ".tran 1p {stop} 0 2p\n";
    deck += ".control\nrun\nlinearize v(vop) v(von) v(ck0) v(ckpsrc)\nset wr_singlescale\nset wr_vecnames\n"
            "wrdata pulse.txt v(vop) v(von) v(ck0) v(ckpsrc)\necho analysis_done\n.endc\n.end\n";
    write_text(dir + "/pulse.sp", deck);
    run_ngspice(dir, "pulse.sp", "pulse.log");

    Table table = read_wrdata(dir + "/pulse.txt");
    const auto& t = table.column("time");
    const auto& p = table.column("v(vop)");
    const auto& n = table.column("v(von)");
    std::vector<double> difference(t.size());
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i];

    PulseResponse pulse;
    const double span = 1.4e-9;
    for (double at = 0; at <= span; at += 1e-12) {
        double up = sample_at(t, difference, first + at);
        double down = sample_at(t, difference, second + at);
        pulse.volts.push_back((up - down) / 6.0);
    }
    pulse.output_cm = 0.5 * (sample_at(t, p, first - 0.05e-9) + sample_at(t, n, first - 0.05e-9));

    // clock buffer delay from the bench source's zero crossing
    auto bench_edges = rising_crossings(t, table.column("v(ckpsrc)"), 0.0);
    auto slicer_edges = rising_crossings(t, table.column("v(ck0)"), corner.vdd / 2);
    if (bench_edges.size() < 10 || slicer_edges.size() < 10)
        throw std::runtime_error("the clock did not run in the pulse deck");
    double late = bench_edges[bench_edges.size() - 2];
    auto after = std::upper_bound(slicer_edges.begin(), slicer_edges.end(), late);
    if (after == slicer_edges.end()) throw std::runtime_error("no slicer clock edge after the bench edge");
    pulse.clock_delay = *after - late;
    return pulse;
}

// Slicer aperture: from the slicer's clock edge at vdd/2 to the input instant it
// decides, by bisection on the time of a sharp input step
double characterise_aperture(const Corner& corner, double input_cm, double threshold_cm) {
    std::string dir = make_folder(corner.dir, "aperture");
    write_corner_piece(corner, 1.0, dir);
    const std::string deck = corner.root + "/bench/slicer_aperture.sp";
    int run = 0;
    auto simulate = [&](double step_time) {
        write_text(dir + "/step.sp", ".param input_cm=" + number(input_cm) + " threshold_cm=" +
                                         number(threshold_cm) + " step_time=" + number(step_time) + "\n");
        std::string log = "step" + std::to_string(run++) + ".log";
        run_ngspice(dir, deck, log);
        auto figures = read_figures(dir + "/" + log);
        for (const char* name : {"clock_edge", "decision", "input_cross"})
            if (!figures.count(name)) throw std::runtime_error(std::string("no ") + name + " in " + dir + "/" + log);
        return figures;
    };

    double edge = simulate(200e-12)["clock_edge"];
    auto decides_high = [&](double step_time) { return simulate(step_time)["decision"] > corner.vdd / 2; };
    double boundary = bisect_boundary(decides_high, edge - 20e-12, edge + 20e-12, 8);
    auto last = simulate(boundary);
    return last["input_cross"] - last["clock_edge"];
}
// The first link model: trains the level loops on the measured blocks
struct ModelResult {
    std::array<int, slicers> codes{};
    double tau = 0;          // sampling instant after a symbol's start at the transmitter
    double eye_mid = 0;      // middle eye at tau, from the model
};

ModelResult run_model(const Corner& corner, const PulseResponse& pulse, const std::vector<double>& threshold_of_code) {
    std::string dir = make_folder(corner.dir, "model");
    std::string text = "# t_s,v_V: slicer input per unit level, from the pulse deck at " + corner.name + "\n";
    for (size_t i = 0; i < pulse.volts.size(); ++i)
        text += number(i * 1e-12) + "," + number(pulse.volts[i]) + "\n";
    write_text(dir + "/pulse.csv", text);

    text = "# code,v_V: threshold at the slicer input, from the DAC and slicer decks at " + corner.name + "\n";
    for (int code = 0; code < 256; ++code)
        text += std::to_string(code) + "," + number(threshold_of_code[code]) + "\n";
    write_text(dir + "/dac.csv", text);

    text = "corner = " + corner.name + "\nseed = 1\nwords = 6000\nacq_words = 512\nl_init_code = 110\n"
           "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsigma_noise_v = 1e-3\noffset_v = 0\n";
    write_text(dir + "/params.txt", text);

    std::string command = "'" + corner.root + "/build/model/collevel_model' '" + dir + "/pulse.csv' '" + dir +
                          "/dac.csv' '" + dir + "/params.txt' '" + dir + "' > '" + dir + "/model.log' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error("the model failed, see " + dir + "/model.log");

    ModelResult result;
    std::istringstream codes(read_text(dir + "/codes.txt"));
    int seen = 0, slicer, code;
    while (codes >> slicer >> code) {
        if (slicer < 0 || slicer >= slicers || code < 0 || code > 255)
            throw std::runtime_error("bad line in the model's codes.txt");
        result.codes[slicer] = code;
        ++seen;
    }
    if (seen != slicers) throw std::runtime_error("the model gave " + std::to_string(seen) + " of 8 codes");
    auto figures = read_figures(dir + "/model.txt");
    for (const char* name : {"tau_ps", "eye_mid_mv"})
        if (!figures.count(name)) throw std::runtime_error(std::string("the model did not print ") + name);
    result.tau = figures["tau_ps"] * 1e-12;
    result.eye_mid = figures["eye_mid_mv"] * 1e-3;
    return result;
}

struct LaneFigures {
    long symbols = 0, symbol_errors = 0;
    double eye = 0, eye_ui = 0, threshold_margin = 0, supply_pp = 0, energy = 0, rlm = 0;
    std::array<double, 3> eyes{};
    double sampling_phase = 0, eye_centre_offset = 0, eye_peak_offset = 0, clock_delay = 0, clock_skew = 0;
    ValidWindow din;
};

// Keep rst until 1 ns and skip two words. The pulse response's tail beyond 12 UI still
// sums to about 6 mV at tt, and a compared window that began 1 ns earlier moved the
// middle eye by 4.9 mV.
constexpr int skipped_words = 2;
constexpr int compared_words = 16;
constexpr double word_period = 8 * symbol_period;
constexpr double settle_time = 1.0e-9;

std::vector<std::string> lane_vectors() {
    std::vector<std::string> names;
    for (int b = 0; b < 24; ++b) names.push_back("v(dout" + std::to_string(b) + ")");
    for (const char* name : {"v(clk2g)", "v(clk1g)", "v(xrx.vop)", "v(xrx.von)", "v(xrx.ck0)", "v(xrx.ck1)",
                             "v(ckpsrc)", "v(vdd_die)", "i(vsup)"})
        names.push_back(name);
    return names;
}

// Operating point of the analog part, written as the lane's initial state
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

LaneFigures run_lane(const Corner& corner, double wirescale, const PulseResponse& pulse, double aperture,
                     const ModelResult& model, const std::array<std::array<double, 3>, 2>& thresholds,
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
    write_text(dir + "/codes.sp", code_sources(model.codes, corner.vdd));
    write_initial_state(corner, dir);
    run_ngspice(dir, corner.root + "/bench/lane.sp", "lane.log");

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

    // clock buffer delay in the slice
    auto bench_edges = rising_crossings(t, table.column("v(ckpsrc)"), 0.0);
    auto ck0_edges = rising_crossings(t, table.column("v(xrx.ck0)"), corner.vdd / 2);
    auto after = std::upper_bound(ck0_edges.begin(), ck0_edges.end(), bench_edges.at(bench_edges.size() / 2));
    if (after == ck0_edges.end()) throw std::runtime_error("no ck0 edge after the bench edge in the lane");
    figures.clock_delay = *after - bench_edges[bench_edges.size() / 2];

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
    std::vector<double> difference(t.size());
    const auto& p = table.column("v(xrx.vop)");
    const auto& n = table.column("v(xrx.von)");
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i];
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
    figures.rlm = level_mismatch_ratio(all);
    std::vector<double> worst_by_shift;
    const int half = 47;
    for (int s = -half; s <= half; ++s) worst_by_shift.push_back(worst_of(eye_heights(both(samples_at(s * 1e-12)))));
    figures.eye_ui = open_span(worst_by_shift, half) * 1e-12 / symbol_period;
    figures.eye_centre_offset = eye_centre(worst_by_shift, half) * 1e-12;
    figures.eye_peak_offset = eye_peak(worst_by_shift, half) * 1e-12;

    // eye traces for the plot, one UI either side of each sampling instant
    std::string eye = "# offset_ps difference_mv, slicer input around each sampling instant\n";
    for (const auto& instant : kept) {
        for (int s = -62; s <= 62; ++s)
            eye += std::to_string(s) + " " + number(1e3 * sample_at(t, difference, instant.at + s * 1e-12)) + "\n";
        eye += "\n";
    }
    write_text(dir + "/eye.txt", eye);
    figures.sampling_phase = model.tau;

    // supply over the compared words
    double start = compared.front() - word_period, end = compared.back();
    figures.supply_pp = peak_to_peak(t, table.column("v(vdd_die)"), start, end);
    figures.energy = energy_per_bit(t, table.column("i(vsup)"), corner.vdd, start, end);
    return figures;
}

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

int lane(double wirescale, const std::string& folder) {
    Corner corner = corner_from_environment();
    DacTransfer dac = characterise_dac(corner);
    PulseResponse pulse = characterise_pulse(corner, dac.common_mode);
    SlicerReferral referral = characterise_slicer(corner, pulse.output_cm, dac.common_mode);
    double aperture = characterise_aperture(corner, pulse.output_cm, dac.common_mode);
    std::vector<double> threshold_of_code;
    for (double d : dac.difference) threshold_of_code.push_back(referral.at(d));
    ModelResult model = run_model(corner, pulse, threshold_of_code);
    CursorRatios cursors = cursor_ratios(pulse.volts, 1e-12, model.tau, symbol_period);

    // lo, mid and hi are slicers 0 to 2 on phase 0 and 4 to 6 on phase 1
    std::array<std::array<double, 3>, 2> thresholds{};
    for (int phase = 0; phase < 2; ++phase)
        for (int j = 0; j < 3; ++j) thresholds[phase][j] = threshold_of_code[model.codes[4 * phase + j]];
    LaneFigures figures = run_lane(corner, wirescale, pulse, aperture, model, thresholds, folder);

    print_figure("symbols", figures.symbols);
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
    print_figure("lane_clock_delay_ps", figures.clock_delay * 1e12);
    print_figure("h_pre_ratio", cursors.pre);
    print_figure("h_post_ratio", cursors.post);
    print_figure("din_setup_ps", figures.din.setup * 1e12);
    print_figure("din_hold_ps", figures.din.hold * 1e12);
    print_figure("clk_skew_ps", figures.clock_skew * 1e12);
    print_figure("model_eye_mid_mv", model.eye_mid * 1e3);
    print_figure("eye_mismatch_pct", 100 * std::fabs(model.eye_mid - figures.eyes[1]) / std::fabs(figures.eyes[1]));
    for (int i = 0; i < slicers; ++i) print_figure("code" + std::to_string(i), model.codes[i]);
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace
}  // namespace collevel

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.size() == 1 && args[0] == "lane") return collevel::lane(1.0, "lane");
        if (args.size() == 1 && args[0] == "lane_x2") return collevel::lane(2.0, "lane_x2");
        if (args.size() == 1 && args[0] == "dac") return collevel::dac_bench();
        std::cerr << "usage: collevel_bench lane|lane_x2\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "collevel_bench: " << error.what() << "\n";
        return 1;
    }
}
