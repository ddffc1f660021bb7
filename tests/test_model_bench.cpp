// Known-answer tests of the model bench's measurements
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/characterise.hpp"
#include "bench/dac.hpp"
#include "bench/mismatch.hpp"
#include "bench/model_bench.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

// Words of the first line that begins with a word, its continuations joined
static std::vector<std::string> statement(const std::string& text, const std::string& first) {
    std::istringstream lines(text);
    std::string line, joined;
    while (std::getline(lines, line)) {
        if (!joined.empty()) {
            if (line.rfind("+", 0) != 0) break;
            joined += " " + line.substr(1);
        } else if (line.rfind(first + " ", 0) == 0) {
            joined = line;
        }
    }
    std::istringstream fields(joined);
    std::vector<std::string> words;
    std::string word;
    while (fields >> word) words.push_back(word);
    return words;
}

static std::vector<std::string> dac_nets(const std::vector<std::string>& words) {
    std::vector<std::string> nets;
    for (const auto& word : words)
        if (word.rfind("dac", 0) == 0 && word.find('_') != std::string::npos) nets.push_back(word);
    return nets;
}

// Front end with a gain of 0.4 and a 2 mV output offset that limits at 150 mV
static void sweep(double gain, std::vector<double>& input, std::vector<double>& output) {
    input.clear();
    output.clear();
    for (int i = -32; i <= 32; ++i) {
        double v = 0.05 * i;
        input.push_back(v);
        output.push_back(0.002 + 0.15 * std::tanh(gain * v / 0.15));
    }
}

// Settling step from 10 mV to 110 mV (or back) 40 ps after step_time, tau 650 ps
static void step(double sign, std::vector<double>& t, std::vector<double>& y) {
    t.clear();
    y.clear();
    for (int i = 0; i <= 6000; ++i) {
        double at = i * 1e-12;
        double from = 0.06 - sign * 0.05, to = 0.06 + sign * 0.05;
        double late = at - 0.54e-9;
        y.push_back(late <= 0 ? from : to + (from - to) * std::exp(-late / 650e-12));
        t.push_back(at);
    }
}

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    std::vector<double> input, output, t, y;

    // large-signal curve
    sweep(0.4, input, output);
    auto curve = large_signal_curve(input, output);
    check("curve gain is the slope at 0 V", near(curve.gain, 0.4, 0.4 * 0.01));
    check("curve passes through the origin", near(curve.y[32], 0, 1e-12) && near(curve.x[32], 0, 1e-12));
    check("curve x is the linear prediction", near(curve.x.back(), 0.4 * 1.6, 0.01 * 0.64));
    check("curve y is compressed at the top", near(curve.y.back(), 0.15 * std::tanh(0.64 / 0.15), 1e-9));
    check("curve y keeps its sign at the bottom", curve.y.front() < -0.14);

    // the curve between its points, for the outer level of the stripped model runs
    LargeSignalCurve bent;
    bent.x = {-0.2, 0.0, 0.1, 0.2};
    bent.y = {-0.18, 0.0, 0.1, 0.17};
    check("curve value on a point", near(curve_value(bent, 0.1), 0.1, 1e-12));
    check("curve value between points", near(curve_value(bent, 0.18), 0.156, 1e-12));
    check("curve value below zero", near(curve_value(bent, -0.1), -0.09, 1e-12));
    check("curve value beyond the curve fails", throws([&] { curve_value(bent, 0.21); }));
    check("curve value of an empty curve fails", throws([&] { curve_value(LargeSignalCurve{}, 0.0); }));
    check("curve value of NaN fails", throws([&] { curve_value(bent, std::nan("")); }));
    std::string text = curve_text("tt", bent);
    check("curve text as the model reads it", text.find("\n0.2,0.17\n") != std::string::npos &&
                                                  text.rfind("# x_V,y_V", 0) == 0);
    check("curve text of an empty curve fails", throws([&] { curve_text("tt", LargeSignalCurve{}); }));

    sweep(-0.4, input, output);
    check("an inverting front end fails", throws([&] { large_signal_curve(input, output); }));
    sweep(0.4, input, output);
    std::swap(input[3], input[4]);
    check("a sweep that does not rise fails", throws([&] { large_signal_curve(input, output); }));
    sweep(0.4, input, output);
    output[10] = std::numeric_limits<double>::quiet_NaN();
    check("a NaN in the sweep fails", throws([&] { large_signal_curve(input, output); }));
    sweep(0.4, input, output);
    for (double& v : input) v += 0.02;
    check("a sweep without 0 V fails", throws([&] { large_signal_curve(input, output); }));
    sweep(0.4, input, output);
    output[50] = output[49] - 0.01;
    check("a curve that falls fails", throws([&] { large_signal_curve(input, output); }));
    check("an empty sweep fails", throws([&] { large_signal_curve({}, {}); }));

    // pulse deck: a latch that holds its decision against one that follows the pulse
    {
        std::vector<double> time, held, flips;
        for (int i = 0; i <= 4000; ++i) {
            double at = i * 1e-12;
            time.push_back(at);
            held.push_back(0.7);
            flips.push_back(at >= 2.1e-9 && at < 2.2e-9 ? 0 : 0.7);  // low 100 ps into the second window
        }
        check("latches that hold give no change",
              near(decision_change(time, {held, held}, 0.5e-9, 2.0e-9, 1.4e-9), 0, 1e-12));
        check("a latch that follows the pulse gives its swing",
              near(decision_change(time, {held, flips}, 0.5e-9, 2.0e-9, 1.4e-9), 0.7, 1e-9));
        check("the same in the other order",
              near(decision_change(time, {flips, held}, 0.5e-9, 2.0e-9, 1.4e-9), 0.7, 1e-9));
        check("a flip in the first window counts alike",
              near(decision_change(time, {flips}, 2.0e-9, 0.5e-9, 1.4e-9), 0.7, 1e-9));
        check("no outputs fail", throws([&] { decision_change(time, {}, 0.5e-9, 2.0e-9, 1.4e-9); }));
        check("windows past the waveform fail",
              throws([&] { decision_change(time, {held}, 0.5e-9, 3.0e-9, 1.4e-9); }));
        std::vector<double> short_output(held.begin(), held.begin() + 100);
        check("an output shorter than time fails",
              throws([&] { decision_change(time, {short_output}, 0.5e-9, 2.0e-9, 1.4e-9); }));
    }

    // DAC step time constant
    step(1, t, y);
    check("rising step gives 650 ps", near(step_time_constant(t, y, 0.5e-9), 650e-12, 3e-12));
    step(-1, t, y);
    check("falling step gives 650 ps", near(step_time_constant(t, y, 0.5e-9), 650e-12, 3e-12));
    std::vector<double> flat(t.size(), 0.06);
    check("a flat output fails", throws([&] { step_time_constant(t, flat, 0.5e-9); }));
    check("a step outside the waveform fails", throws([&] { step_time_constant(t, y, 7e-9); }));
    step(1, t, y);
    t.resize(700);
    y.resize(700);
    check("a step cut short fails", throws([&] { step_time_constant(t, y, 0.5e-9); }));

    // kickback
    check("kick of +2 mV", near(kick_amplitude({0.102, 0.103}, {0.098, 0.099}), 0.002, 1e-9));
    check("kick of -2 mV in the other order", near(kick_amplitude({0.098, 0.099}, {0.102, 0.103}), -0.002, 1e-9));
    check("unmatched kick samples fail", throws([&] { kick_amplitude({0.1, 0.1}, {0.1}); }));
    check("no kick samples fail", throws([&] { kick_amplitude({}, {}); }));

    // the slice's own current: 1.8 mA under a package ring of 0.4 mA that the decap carries
    {
        std::vector<double> time, supply, decap;
        for (int i = 0; i <= 1000; ++i) {
            double at = i * 1e-12, ring = 0.4e-3 * std::sin(2 * M_PI * at / 1.26e-9);
            time.push_back(at);
            supply.push_back(-(1.8e-3 + ring));
            decap.push_back(ring);
        }
        check("slice current without the ring", near(slice_current(time, supply, decap, 0.25e-9), 1.8e-3, 1e-9));
        auto flipped = decap;
        for (double& d : flipped) d = -d;
        check("a decap current of the wrong sign shows", !near(slice_current(time, supply, flipped, 0.25e-9), 1.8e-3, 0.05e-3));
        std::vector<double> step(time.size());
        for (size_t i = 0; i < time.size(); ++i) step[i] = time[i] < 0.75e-9 ? -1e-3 : -3e-3;
        std::vector<double> none(time.size(), 0.0);
        check("only the last span counts", near(slice_current(time, step, none, 0.25e-9), 3e-3, 1e-9) &&
                                               near(slice_current(time, step, none, 0.5e-9), 2e-3, 0.01e-3));
        check("unequal current lists fail", throws([&] { slice_current(time, supply, {0.0, 0.0}, 0.25e-9); }));
        check("a span beyond the record fails", throws([&] { slice_current(time, supply, decap, 2e-9); }));
        check("a slice that draws nothing fails", throws([&] { slice_current(time, none, none, 0.25e-9); }));
    }
    check("clock pads start at the mean", running_clock_pads({"ckpad", "cknpad"}) == ".ic v(ckpad)=0 v(cknpad)=0\n");
    check("no clock pad fails", throws([] { running_clock_pads({}); }));

    // supply terms
    check("slope of +1 per volt", near(supply_slope(0.98, 1.02, 0.02), 1.0, 1e-12));
    check("slope of -1 per volt in the other order", near(supply_slope(1.02, 0.98, 0.02), -1.0, 1e-12));
    check("a NaN supply point fails", throws([&] { supply_slope(std::nan(""), 1, 0.02); }));
    check("a zero supply step fails", throws([&] { supply_slope(1, 1, 0); }));

    // supply tables
    std::vector<double> nominal;
    for (int code = 0; code < 256; ++code) nominal.push_back((code - 127.6) * 2.7e-3);
    std::vector<int> codes = {0, 128, 255};
    auto table = shifted_table(nominal, codes, {-0.01, 0, 0.01});
    check("shift at the ends", near(table[0] - nominal[0], -0.01, 1e-12) && near(table[255] - nominal[255], 0.01, 1e-12));
    check("shift interpolated at code 64", near(table[64] - nominal[64], -0.005, 1e-12));
    check("shift interpolated at code 192", near(table[192] - nominal[192], 0.01 * 64 / 127, 1e-12));
    check("shift without code 255 fails", throws([&] { shifted_table(nominal, {0, 128}, {0, 0}); }));
    check("shift with codes out of order fails", throws([&] { shifted_table(nominal, {0, 200, 128, 255}, {0, 0, 0, 0}); }));
    check("shift on a short table fails", throws([&] { shifted_table({0, 1}, codes, {0, 0, 0}); }));

    // model figures
    auto figures = read_model_figures(cases + "/model_bench/model_good.txt");
    check("model figures read", near(figures["settle_words"], 1553, 0) && near(figures["margin_mv"], -66.6, 1e-9));
    check("a missing model figure fails", throws([&] { read_model_figures(cases + "/model_bench/model_missing.txt"); }));
    check("a garbled model figure fails", throws([&] { read_model_figures(cases + "/model_bench/model_garbled.txt"); }));
    check("a missing model.txt fails", throws([&] { read_model_figures(cases + "/model_bench/none.txt"); }));

    // bring-up states
    auto track = read_bring_up(cases + "/model_bench/bring_up_track.txt");
    auto cal_fail = read_bring_up(cases + "/model_bench/bring_up_cal_fail.txt");
    check("bring-up states read", track.final_state == "TRACK" && cal_fail.final_state == "CAL_FAIL" &&
                                      cal_fail.ripple_final_state == "TRACK");
    check("settle words of a bring-up in TRACK", near(settle_figure(track, 1553, 6000), 1553, 0));
    check("a bring-up short of TRACK settles never", near(settle_figure(cal_fail, 12, 6000), 6000, 0));
    check("a missing ripple state fails", throws([&] { read_bring_up(cases + "/model_bench/bring_up_missing.txt"); }));
    check("a garbled state fails", throws([&] { read_bring_up(cases + "/model_bench/bring_up_garbled.txt"); }));
    check("a missing file fails", throws([&] { read_bring_up(cases + "/model_bench/none.txt"); }));

    // the full model's parameters
    FullModel full;
    full.draw.front.offset_cal = 0.0042;
    full.pole = 650e-12;
    full.clocked.kick = -0.0021;
    full.k_g = 0.5;
    full.k_os = 0.003;
    full.k_tau = -31.5e-12;
    full.droop = 1e-4;
    full.load = 1.77e-3;
    full.sensitivity.choice = choose_sensitivity(0, 0.366e-6);
    auto parameters = read_text_fields(full_model_parameters("tt", 0.7, full));
    auto value = [&](const std::string& name) {
        if (!parameters.count(name)) throw std::runtime_error("no " + name);
        return std::stod(parameters[name]);
    };
    check("every slicer's offset is minus the front end's with cal_short",
          near(value("offset_v_0"), -0.0042, 1e-12) && near(value("offset_v_7"), -0.0042, 1e-12) &&
              near(value("offset_v"), 0, 0));
    check("the pole in ps", near(value("dac_pole_ps"), 650, 1e-9));
    check("the kick keeps its sign, in V", near(value("kick_v"), -0.0021, 1e-12));
    check("k_tau in ps per V", near(value("k_tau_ps_per_v"), -31.5, 1e-9));
    check("supply gain and offset terms", near(value("k_g_per_v"), 0.5, 1e-12) && near(value("k_os_v_per_v"), 0.003, 1e-12));
    check("droop in V per mA and load in mA", near(value("droop_v_per_ma"), 1e-4, 1e-15) && near(value("load_ma"), 1.77, 1e-9));
    check("the corner's supply and per-slicer tables",
          near(value("vdd_v"), 0.7, 1e-12) && near(value("dac_per_slicer"), 1, 0) && parameters["corner"] == "tt");
    check("the ripple run and its tracking words", near(value("ripple_mv"), 20, 0) && near(value("ripple_words"), 4000, 0));
    check("the sensitivity as measured, in V", near(value("sensitivity_v"), 0.366e-6, 1e-15));
    full.sensitivity.choice = SensitivityChoice{};
    check("a sensitivity that was not measured fails", throws([&] { full_model_parameters("tt", 0.7, full); }, "sensitivity"));
    full.sensitivity.choice = choose_sensitivity(0, 0.366e-6);
    full.pole = std::nan("");
    check("a pole that is not a number fails", throws([&] { full_model_parameters("tt", 0.7, full); }, "dac_pole_ps"));
    full.pole = 650e-12;
    full.draw.front.offset_cal = std::nan("");
    check("an offset that is not a number fails", throws([&] { full_model_parameters("tt", 0.7, full); }));

    // the model must have read the full terms
    check("a model with the curve and the supply tables passes",
          !throws([&] { check_full_terms(read_text(cases + "/model_bench/full_terms.txt")); }));
    check("a stripped model fails", throws([&] { check_full_terms(read_text(cases + "/model_bench/stripped_terms.txt")); }));
    check("a model without the supply tables fails",
          throws([&] { check_full_terms(read_text(cases + "/model_bench/curve_only_terms.txt")); }, "VDD"));
    check("a model without the curve fails",
          throws([&] { check_full_terms(read_text(cases + "/model_bench/tables_only_terms.txt")); }, "curve"));
    check("a model.txt that names no terms fails",
          throws([&] { check_full_terms(read_text(cases + "/model_bench/model_good.txt")); }));

    // threshold common mode of a bank
    std::vector<std::vector<double>> vthp(2, std::vector<double>(256, 0.5)), vthn(2, std::vector<double>(256, 0.1));
    vthp[1][128] = 0.7;
    check("common mode is the mean over the bank at code 128",
          near(threshold_common_mode(vthp, vthn), (0.3 + 0.4) / 2, 1e-12));
    check("a bank with fewer vthn fails", throws([&] { threshold_common_mode(vthp, {vthn[0]}); }));
    check("an empty bank fails", throws([&] { threshold_common_mode({}, {}); }));
    auto short_bank = vthp;
    short_bank[0].resize(128);
    check("a DAC short of code 128 fails", throws([&] { threshold_common_mode(short_bank, vthn); }));
    vthn[0][128] = std::nan("");
    check("a NaN common mode fails", throws([&] { threshold_common_mode(vthp, vthn); }));

    // per-phase thresholds, each slicer from its own table
    std::vector<std::vector<double>> tables;
    for (int i = 0; i < 8; ++i) {
        std::vector<double> table;
        for (int code = 0; code < 256; ++code) table.push_back(0.1 * i + 0.001 * code);
        tables.push_back(table);
    }
    std::array<int, 8> picked = {10, 20, 30, 40, 50, 60, 70, 80};
    auto thresholds = phase_thresholds(tables, picked, 0.004);
    check("phase 0 lo is slicer 0 at its code less the offset", near(thresholds[0][0], 0.010 - 0.004, 1e-12));
    check("phase 0 hi is slicer 2", near(thresholds[0][2], 0.2 + 0.030 - 0.004, 1e-12));
    check("phase 1 lo is slicer 4, not the error slicer 3", near(thresholds[1][0], 0.4 + 0.050 - 0.004, 1e-12));
    check("phase 1 hi is slicer 6", near(thresholds[1][2], 0.6 + 0.070 - 0.004, 1e-12));
    thresholds = phase_thresholds(tables, picked, -0.004);
    check("a negative offset raises the thresholds", near(thresholds[0][1], 0.1 + 0.020 + 0.004, 1e-12));
    check("seven tables fail", throws([&] {
              phase_thresholds(std::vector<std::vector<double>>(tables.begin(), tables.begin() + 7), picked, 0);
          }));
    auto short_tables = tables;
    short_tables[5].resize(255);
    check("a short table fails", throws([&] { phase_thresholds(short_tables, picked, 0); }));
    auto wrong_codes = picked;
    wrong_codes[6] = 256;
    check("a code beyond 255 fails", throws([&] { phase_thresholds(tables, wrong_codes, 0); }));
    check("a NaN offset fails", throws([&] { phase_thresholds(tables, picked, std::nan("")); }));

    // the lane's slice draws as the trim bench's blocks do
    SubcircuitLibrary library;
    library.add_text(".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=2\n"
                     "Np y a vdd vdd pmos_lvt l=20n nfin=2\n.ends\n"
                     ".subckt rx_top a y vdd vss\nXterm a m vdd vss inv\nXsl7 m y vdd vss inv\n.ends\n",
                     "cells");
    std::string slice = slice_piece(library, "* slice\nXrx in out vdd 0 rx_top\nCload out 0 1f\n", 1, "slice");
    auto delvtrand = [](const std::string& deck, const std::string& device) {
        size_t line = deck.find("\n" + device + " ");
        if (line == std::string::npos) throw std::runtime_error("no " + device);
        size_t at = deck.find("delvtrand=", line);
        if (at == std::string::npos || at > deck.find('\n', line + 1)) throw std::runtime_error("no draw on " + device);
        return std::stod(deck.substr(at + 10));
    };
    Draw alone;
    alone.seed = 1;
    alone.alias["xsl7"] = "xrx.xsl7";
    std::string block = flatten_deck(library, "* block\nXsl7 m y vdd 0 inv\n", alone);
    check("slice device carries draw 1 by its path",
          near(delvtrand(slice, "N.xrx.xsl7.nn"), 0.012 * draw_normal(1, "xrx.xsl7.nn"), 1e-8));
    check("slice device draws as the block alone under its alias",
          near(delvtrand(slice, "N.xrx.xsl7.np"), delvtrand(block, "N.xsl7.np"), 1e-12));
    check("the slice keeps its other lines", slice.find("\nCload out 0 1f\n") != std::string::npos);
    check("seed 0 writes no draw",
          slice_piece(library, "Xrx in out vdd 0 rx_top\n", 0, "slice").find("delvtrand") == std::string::npos);
    check("a slice without xrx fails",
          throws([&] { slice_piece(library, "Xtop in out vdd 0 rx_top\n", 1, "slice"); }, "xrx"));
    check("an unknown slice cell fails", throws([&] { slice_piece(library, "Xrx in out vdd 0 rx_bottom\n", 1, "s"); }));

    // the logic's lines reach every DAC pin of the slice, slicer i's code on DAC i
    const std::string root = cases + "/../..";
    std::string top = read_text(root + "/cells/rx_top.sp");
    auto ports = dac_nets(statement(top, ".subckt"));
    auto pins = dac_nets(statement(read_text(root + "/bench/lane_slice.sp"), "Xrx"));
    check("rx_top has 240 DAC line ports", ports.size() == 8 * dac_line_count);
    check("the lane wires them in rx_top's order", pins == ports);
    bool instances = true;
    for (int i = 0; i < slicers; ++i) {
        std::string s = std::to_string(i);
        auto words = statement(top, "Xdac" + s);
        std::string joined;
        for (const auto& word : words) joined += " " + word;
        instances = instances && joined == " Xdac" + s + dac_line_pins("dac" + s + "_") + " vcs_dac vthp" + s + " vthn" +
                                                s + " vdd vss tdac";
    }
    check("DAC i takes the lines dac<i>_<line> in port order", instances);
    std::string sources = code_sources({0, 37, 128, 255, 1, 2, 3, 4}, 0.7);
    std::set<std::string> driven;
    std::istringstream source_lines(sources);
    std::string source_line;
    while (std::getline(source_lines, source_line)) {
        std::istringstream fields(source_line);
        std::string name, from, to;
        if (source_line.rfind("R", 0) == 0 && fields >> name >> from >> to) driven.insert(to);
    }
    check("code_sources drives every DAC line of the slice once",
          driven == std::set<std::string>(pins.begin(), pins.end()) && driven.size() == pins.size());
    check("slicer 1's lines carry code 37",
          sources.find("Vdac1_row1 dac1_row1src 0 0.7\n") != std::string::npos &&
              sources.find("Vdac1_row2 dac1_row2src 0 0\n") != std::string::npos &&
              sources.find("Vdac1_col0 dac1_col0src 0 0.7\n") != std::string::npos &&
              sources.find("Vdac1_b0 dac1_b0src 0 0.7\n") != std::string::npos);
    check("slicer 3's lines carry code 255", sources.find("Vdac3_row7 dac3_row7src 0 0.7\n") != std::string::npos &&
                                                 sources.find("Vdac3_col0b dac3_col0bsrc 0 0\n") != std::string::npos);

    // package: the droop sees the supply and the return in series
    check("package resistance adds both halves",
          near(package_resistance(read_text(cases + "/model_bench/package_split.sp")), 0.10, 1e-12));
    check("a package without its return fails",
          throws([&] { package_resistance(read_text(cases + "/model_bench/package_no_return.sp")); }, "Rpkg_vss"));
    check("a garbled package resistor fails",
          throws([&] { package_resistance(read_text(cases + "/model_bench/package_garbled.sp")); }, "unparsed"));
    check("a package deck that is not there fails",
          throws([&] { package_resistance(read_text(cases + "/model_bench/no_package.sp")); }));
    std::string blocks = "Xctle vip vin vop von vbn_ctle vdd_die 0 ctle\nCpadp padp 0 150f\nXdecap vdd_die 0 decap\n";
    check("blocks move to the package return",
          on_package_return(blocks) ==
              "Xctle vip vin vop von vbn_ctle vdd_die vss_die ctle\nCpadp padp 0 150f\nXdecap vdd_die vss_die decap\n");
    check("a deck with no block on vdd_die fails", throws([] { on_package_return("Cpadp padp 0 150f\n"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
