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

// Bench parts shared by the pulse and lane decks
struct BenchTiming {
    double tx_start = 0;      // first symbol at the transmitter
    double clock_delay = 0;   // bench clock phase 0's first rising edge starts here
    double rst_release = 0;   // rst falls here
};

std::string bench_parts(const Corner& corner, const BenchTiming& timing) {
    std::string text;
    text += "* supply through the package\n";
    text += "Vsup vsup 0 {vdd}\nLpkg vsup vpkg 0.4n\nRpkg vpkg vdd_die 0.1\n";
    text += "* transmitter, AC caps and channel\n";
    text += ".include \"tx.sp\"\n";
    text += "Rtxp txp txop 50\nRtxn txn txon 50\n";
    text += "Ctxpadp txop 0 150f\nCtxpadn txon 0 150f\n";
    text += "Cacp txop chp 100n\nCacn txon chn 100n\n";
    text += ".include \"" + corner.root + "/bench/channel.sp\"\n";
    text += "Xchannel chp chn padp padn channel\n";
    text += "Cpadp padp 0 {150f*cscale}\nCpadn padn 0 {150f*cscale}\n";
    text += "* clocks, 400 mVpp through 50 ohm, 15 ps edges\n";
    text += "Vckp ckpsrc 0 PULSE(-0.2 0.2 " + number(timing.clock_delay) + " 15p 15p 47.5p 125p)\n";
    text += "Vckn cknsrc 0 PULSE(-0.2 0.2 " + number(timing.clock_delay + symbol_period) +
            " 15p 15p 47.5p 125p)\n";
    text += "Rckp ckpsrc ckpad 50\nRckn cknsrc cknpad 50\n";
    text += "Cckp ckpad 0 {150f*cscale}\nCckn cknpad 0 {150f*cscale}\n";
    text += "* reference current\n";
    text += "Iref 0 irefpad 50u\nRref irefpad 0 100k\n";
    text += "* controls from the logic\n";
    text += "Vrst rstsrc 0 PWL(0 {vdd} " + number(timing.rst_release) + " {vdd} " +
            number(timing.rst_release + 15e-12) + " 0)\nRrst rstsrc rst 100\n";
    text += "Vcal calsrc 0 0\nRcal calsrc cal_short 100\n";
    return text;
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
    std::string deck = "* collevel-rx pulse response at " + corner.name + "\n";
    deck += deck_preamble(corner, 1.0, false);
    deck += bench_parts(corner, timing);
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
    deck += ".tran 1p " + number(stop) + " 0 2p\n";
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

// The first link model: trains the level loops on the measured blocks
struct ModelResult {
    std::array<int, slicers> codes{};
    double tau = 0;          // sampling instant after a symbol's start at the transmitter
    double eye_mid = 0;      // middle eye at tau, from the model
    std::array<double, 3> thresholds{};  // lo, mid, hi of phase 0 at the slicer input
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
    for (int j = 0; j < 3; ++j) result.thresholds[j] = threshold_of_code[result.codes[j]];
    return result;
}

struct LaneFigures {
    long symbols = 0, symbol_errors = 0;
    double eye = 0, eye_ui = 0, threshold_margin = 0, supply_pp = 0, energy = 0, rlm = 0;
    std::array<double, 3> eyes{};
    double sampling_phase = 0;
};

constexpr int skipped_words = 2;
constexpr int compared_words = 16;
constexpr double word_period = 8 * symbol_period;

LaneFigures run_lane(const Corner& corner, double wirescale, const PulseResponse& pulse,
                     const ModelResult& model, const std::string& folder) {
    std::string dir = make_folder(corner.dir, folder);
    BenchTiming timing;
    timing.tx_start = 2 * symbol_period;
    timing.rst_release = 1.0e-9;
    double stop = timing.rst_release + (skipped_words + compared_words + 1) * word_period;

    // phase 0's slicers sample at tx_start + tau + k T
    double edge = timing.tx_start + model.tau - 7.5e-12 - pulse.clock_delay;
    timing.clock_delay = edge - std::floor(edge / clock_period) * clock_period;

    int count = std::lround(stop / symbol_period) + 4;
    std::vector<int> pattern = prbs::pam4_symbols(prbs::pam4_period);
    std::vector<int> levels(count, 0);
    int first = std::lround(timing.tx_start / symbol_period);
    for (int k = first; k < count; ++k) levels[k] = pattern[(k - first) % pattern.size()];
    write_text(dir + "/tx.sp", tx_sources(levels));

    // The operating point does not converge with the clocks parked at mid-rail in the
    // slicers, latches and demux. We solve it for the analog part alone and start the
    // transient from it. The clocked logic sets itself within a cycle, and rst holds the demux.
    std::string top = read_text(corner.root + "/cells/rx_top.sp");
    size_t demux = top.find("\nXdmx");
    size_t demux_end = top.find("demux14\n", demux);
    if (demux == std::string::npos || demux_end == std::string::npos)
        throw std::runtime_error("no demux instance in rx_top");
    top.erase(demux + 1, demux_end + 8 - demux - 1);
    std::string analog;
    {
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
    }
    write_text(dir + "/rx_top_op.sp", analog);

    std::string op = "* collevel-rx lane operating point at " + corner.name + "\n";
    op += deck_preamble(corner, wirescale, true, dir + "/rx_top_op.sp");
    op += bench_parts(corner, timing);
    op += code_sources(model.codes, corner.vdd);

    std::string deck = "* collevel-rx lane at " + corner.name + "\n";
    deck += deck_preamble(corner, wirescale, true);
    deck += bench_parts(corner, timing);
    deck += code_sources(model.codes, corner.vdd);
    std::string codes, douts, saved;
    for (int b = 63; b >= 0; --b) codes += " code" + std::to_string(b);
    for (int b = 23; b >= 0; --b) douts += " dout" + std::to_string(b);
    std::string slice = "Xrx padp padn ckpad cknpad irefpad rst cal_short\n+" + codes + "\n+" + douts +
                        "\n+ clk2g clk1g vdd_die 0 rx_top\n";
    slice += "* the logic's inputs\n";
    for (int b = 0; b < 24; ++b) {
        slice += "Cdout" + std::to_string(b) + " dout" + std::to_string(b) + " 0 0.5f\n";
        saved += " v(dout" + std::to_string(b) + ")";
    }
    slice += "Cclk2g clk2g 0 2f\nCclk1g clk1g 0 2f\n";
    deck += slice;
    op += slice;

    // A shunt on every node lets the undriven demux outputs solve. It only sets the
    // transient's starting point. 1 Gohm goes first because 100 Gohm failed at both cold
    // corners, each time after ten minutes of ngspice's transient operating point.
    bool solved = false;
    for (const char* shunt : {"1e9", "1e11", "1e8"}) {
        write_text(dir + "/op.sp", op + ".options rshunt=" + shunt +
                                       "\n.control\nop\nprint all > op.txt\necho analysis_done\n.endc\n.end\n");
        try {
            run_ngspice(dir, "op.sp", "op.log");
            solved = true;
            break;
        } catch (const std::exception&) {
            std::rename((dir + "/op.log").c_str(), (dir + "/op_rshunt_" + shunt + ".log").c_str());
        }
    }
    if (!solved) throw std::runtime_error("no operating point for the lane, see " + dir + "/op_rshunt_*.log");
    std::string initial = "* start of the transient, from op.sp\n";
    {
        std::istringstream lines(read_text(dir + "/op.txt"));
        std::string line;
        int count = 0;
        while (std::getline(lines, line)) {
            std::istringstream fields(line);
            std::string name, equals;
            double value;
            if (!(fields >> name >> equals >> value) || equals != "=") continue;
            if (name.find('#') != std::string::npos) continue;
            initial += ".ic v(" + name + ")=" + number(value) + "\n";
            ++count;
        }
        if (count < 100) throw std::runtime_error("the operating point gave only " + std::to_string(count) + " nodes");
    }
    write_text(dir + "/ic.sp", initial);
    deck += ".include \"ic.sp\"\n";
    saved += " v(clk2g) v(clk1g) v(xrx.vop) v(xrx.von) v(xrx.ck0) v(xrx.ck1) v(vdd_die) i(vsup)";
    deck += ".tran 1p " + number(stop) + " 0 2p uic\n";
    deck += ".control\nrun\nlinearize" + saved + "\nset wr_singlescale\nset wr_vecnames\nwrdata lane.txt" + saved +
            "\necho analysis_done\n.endc\n.end\n";
    write_text(dir + "/lane.sp", deck);
    run_ngspice(dir, "lane.sp", "lane.log");

    Table table = read_wrdata(dir + "/lane.txt");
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

    std::vector<int> received;
    for (double e : compared) {
        std::array<bool, 24> bits{};
        for (int b = 0; b < 24; ++b)
            bits[b] = sample_at(t, table.column("v(dout" + std::to_string(b) + ")"), e) > corner.vdd / 2;
        for (int symbol : word_symbols(bits)) received.push_back(symbol);
    }
    Comparison comparison = compare_to_pattern(received, pattern);
    figures.symbols = comparison.symbols;
    figures.symbol_errors = comparison.errors;

    // eyes at the slicer input, every symbol sampled after rst
    std::vector<double> difference(t.size());
    const auto& p = table.column("v(xrx.vop)");
    const auto& n = table.column("v(xrx.von)");
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i];
    std::vector<double> instants;
    for (const char* clock : {"v(xrx.ck0)", "v(xrx.ck1)"})
        for (double e : rising_crossings(t, table.column(clock), corner.vdd / 2))
            if (e > timing.rst_release && e < stop - 40e-12) instants.push_back(e);
    std::sort(instants.begin(), instants.end());

    auto samples_at = [&](double shift) {
        LevelSamples samples;
        for (double at : instants) {
            int index = std::lround((at - timing.tx_start - model.tau) / symbol_period);
            if (index < 0) continue;
            samples.add(pattern[index % pattern.size()], sample_at(t, difference, at + shift));
        }
        return samples;
    };
    LevelSamples centre = samples_at(0);
    figures.eyes = eye_heights(centre);
    figures.eye = worst_of(figures.eyes);
    figures.threshold_margin = threshold_margin(centre, model.thresholds);
    figures.rlm = level_mismatch_ratio(centre);
    std::vector<double> worst_by_shift;
    const int half = 31;
    for (int s = -half; s <= half; ++s) worst_by_shift.push_back(worst_of(eye_heights(samples_at(s * 1e-12))));
    figures.eye_ui = open_span(worst_by_shift, half) * 1e-12 / symbol_period;

    // eye traces for the plot, one UI either side of each sampling instant
    std::string eye = "# offset_ps difference_mv, slicer input around each sampling instant\n";
    for (double at : instants) {
        for (int s = -62; s <= 62; ++s)
            if (at + s * 1e-12 < t.back())
                eye += std::to_string(s) + " " + number(1e3 * sample_at(t, difference, at + s * 1e-12)) + "\n";
        eye += "\n";
    }
    write_text(dir + "/eye.txt", eye);
    figures.sampling_phase = model.tau;

    // supply over the compared words
    double from = compared.front() - word_period, to = compared.back();
    figures.supply_pp = peak_to_peak(t, table.column("v(vdd_die)"), from, to);
    figures.energy = energy_per_bit(t, table.column("i(vsup)"), corner.vdd, from, to);
    return figures;
}

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

int lane(double wirescale, const std::string& folder) {
    Corner corner = corner_from_environment();
    DacTransfer dac = characterise_dac(corner);
    PulseResponse pulse = characterise_pulse(corner, dac.common_mode);
    SlicerReferral referral = characterise_slicer(corner, pulse.output_cm, dac.common_mode);
    std::vector<double> threshold_of_code;
    for (double d : dac.difference) threshold_of_code.push_back(referral.at(d));
    ModelResult model = run_model(corner, pulse, threshold_of_code);
    LaneFigures figures = run_lane(corner, wirescale, pulse, model, folder);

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
