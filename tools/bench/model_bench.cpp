// collevel_bench model: the link model on its own corner's block terms
#include "model_bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <sys/wait.h>
#include <iostream>
#include <stdexcept>
#include <utility>
#include <vector>

#include "characterise.hpp"
#include "corner.hpp"
#include "draw.hpp"
#include "mismatch.hpp"
#include "model_terms.hpp"
#include "spice.hpp"

namespace collevel {

const char* const model_figures[8] = {"settle_words", "ripple_errors", "margin_mv", "margin_noise_mv",
                                      "margin_jitter_ui", "eye_mid_mv", "symbols_per_s", "cpu_s"};

std::map<std::string, double> read_model_figures(const std::string& path) {
    auto figures = read_figures(path);
    for (const char* name : model_figures)
        if (!figures.count(name) || !std::isfinite(figures[name]))
            throw std::runtime_error(std::string("the model did not print ") + name + " in " + path);
    return figures;
}

BringUp read_bring_up(const std::string& path) {
    auto fields = read_text_fields(read_text(path));
    BringUp bring_up;
    for (const char* name : {"final_state", "ripple_final_state"}) {
        if (!fields.count(name)) throw std::runtime_error(std::string("the model did not print ") + name + " in " + path);
        const std::string& value = fields[name];
        if (value.empty() || value.find_first_not_of("ABCDEFGHIJKLMNOPQRSTUVWXYZ_") != std::string::npos)
            throw std::runtime_error(std::string("unreadable ") + name + " in " + path);
        (std::string(name) == "final_state" ? bring_up.final_state : bring_up.ripple_final_state) = value;
    }
    return bring_up;
}

double settle_figure(const BringUp& bring_up, double settle_words, double run_words) {
    return bring_up.final_state == "TRACK" ? settle_words : run_words;
}

namespace {

constexpr int model_draw = 1;
constexpr int model_words = 6000;

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; }

std::string table_text(const std::string& origin, const std::vector<double>& threshold_of_code) {
    std::string text = "# code,v_V: threshold at the slicer input, " + origin + "\n";
    for (int code = 0; code < 256; ++code) text += std::to_string(code) + "," + number(threshold_of_code[code]) + "\n";
    return text;
}

}  // namespace

// The margin's 1 mV rms noise is the stretch row's assumption, not a measurement.
std::string full_model_parameters(const std::string& corner, double vdd, const FullModel& model) {
    const std::pair<const char*, double> terms[] = {
        {"vdd_v", vdd},
        {"dac_pole_ps", model.pole * 1e12},
        {"kick_v", model.clocked.kick},
        {"k_g_per_v", model.k_g},
        {"k_os_v_per_v", model.k_os},
        {"k_tau_ps_per_v", model.k_tau * 1e12},
        {"droop_v_per_ma", model.droop},
        {"load_ma", model.load * 1e3},
    };
    double offset = -model.draw.front.offset_cal;
    if (!std::isfinite(offset)) throw std::runtime_error("the front end's offset is not a number");
    std::string text = "corner = " + corner + "\nseed = 1\nwords = " + std::to_string(model_words) +
                       "\nacq_words = 512\nl_init_code = 110\n"
                       "mu_acq_log2 = 2\nmu_trk_log2 = 6\n" + sensitivity_text(model.sensitivity) +
                       "offset_v = 0\ndac_per_slicer = 1\n";
    for (int i = 0; i < slicers; ++i) text += "offset_v_" + std::to_string(i) + " = " + number(offset) + "\n";
    for (const auto& term : terms) {
        if (!std::isfinite(term.second))
            throw std::runtime_error(std::string("the model term ") + term.first + " is not a number");
        text += std::string(term.first) + " = " + number(term.second) + "\n";
    }
    text += "ripple_mv = 20\nripple_hz = 1e6\nripple_words = 4000\nmargin_noise_v = 1e-3\nmargin_jitter_ui = 0.02\n";
    text += model_terms_text(model.terms);
    return text;
}

void check_full_terms(const std::string& model_text) {
    auto fields = read_text_fields(model_text);
    if (!fields.count("ctle_curve") || fields["ctle_curve"] != "table")
        throw std::runtime_error("the model ran without the CTLE's large-signal curve");
    if (!fields.count("dac_supply") || fields["dac_supply"] != "tables")
        throw std::runtime_error("the model ran without the DAC tables at VDD +- 20 mV");
}

FullModel run_full_model(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& folder) {
    FullModel model;
    model.folder = folder;

    // DAC bank, slicers and front end on the draw, and the pulse at their common mode
    model.draw = measure_draw(corner, library, seed, slicers);
    const DrawMeasure& draw = model.draw;
    model.threshold_cm = threshold_common_mode(draw.bank.vthp, draw.bank.vthn);
    model.pulse = characterise_pulse(corner, model.threshold_cm);
    const PulseResponse& pulse = model.pulse;

    // supply and large-signal terms
    model.front = characterise_front_end(corner);
    const FrontEndSupply& front = model.front;
    std::vector<int> codes;
    for (int code = 0; code < 256; code += 32) codes.push_back(code);
    codes.push_back(255);
    DacSupply supply = characterise_dac_supply(corner, codes);
    model.pole = characterise_dac_pole(corner);
    model.clocked = characterise_kick(corner, library, model.threshold_cm);
    auto offsets = characterise_slicer_supply(corner, {front.output_cm[0], front.output_cm[2]},
                                              {supply.common_mode[0], supply.common_mode[2]});
    model.sensitivity = measure_sensitivity(corner, library, make_folder(corner.dir, "sensitivity"));
    model.terms = measure_model_terms(corner, library, seed, model.threshold_cm, pulse, front.curve,
                                      make_folder(corner.dir, "terms"));

    double peak = 0;
    for (double v : pulse.volts) peak = std::max(peak, v);
    if (front.curve.x.front() > -3 * peak || front.curve.x.back() < 3 * peak)
        throw std::runtime_error("the large-signal curve does not reach the outer levels");

    model.k_g = supply_slope(front.gain[0], front.gain[2], supply_step) / front.gain[1];
    model.k_os = supply_slope(offsets[0], offsets[1], supply_step);
    model.k_tau = supply_slope(model.clocked.clock_delay[0], model.clocked.clock_delay[2], supply_step);
    model.droop = package_resistance(read_text(corner.root + "/bench/lane_bench.sp")) * 1e-3;
    model.load = model.clocked.current + slicers * supply.dac_current + supply.reference_current;

    // model inputs
    const std::string& dir = folder;
    std::string text = "# t_s,v_V: slicer input per unit level, from the pulse deck's +1 and -1 symbols at " +
                       corner.name + "\n";
    for (size_t i = 0; i < pulse.volts.size(); ++i) text += number(i * 1e-12) + "," + number(pulse.volts[i]) + "\n";
    write_text(dir + "/pulse.csv", text);

    // Slicer 0's table also goes in dac.csv, which the model reads beside the others.
    std::string origin = "from the DAC bank and slicer decks on " + draw_name(seed) + " at " + corner.name;
    write_text(dir + "/dac.csv", table_text(origin, draw.table[0]));
    for (int i = 0; i < slicers; ++i) {
        std::string stem = dir + "/dac" + std::to_string(i);
        write_text(stem + ".csv", table_text(origin, draw.table[i]));
        std::vector<double> difference;
        for (int code = 0; code < 256; ++code) difference.push_back(draw.bank.vthp[i][code] - draw.bank.vthn[i][code]);
        for (int side : {0, 2}) {
            std::vector<double> shift;
            for (const auto& point : supply.difference) shift.push_back(point[side] - point[1]);
            std::vector<double> table;
            for (double d : shifted_table(difference, codes, shift)) table.push_back(draw.referral[i].at(d));
            std::string name = side == 0 ? "_minus20mv" : "_plus20mv";
            write_text(stem + name + ".csv",
                       table_text("at VDD " + std::string(side == 0 ? "- " : "+ ") + "20 mV, " + origin +
                                      " shifted by the nominal DAC's operating points every 32 codes",
                                  table));
        }
    }

    write_text(dir + "/ctle_curve.csv", curve_text(corner.name, front.curve));
    write_text(dir + "/params.txt", full_model_parameters(corner.name, corner.vdd, model));

    std::string command = "'" + corner.root + "/build/model/collevel_model' '" + dir + "/pulse.csv' '" + dir +
                          "/dac.csv' '" + dir + "/params.txt' '" + dir + "' > '" + dir + "/model.log' 2>&1";
    // Exit code 3 is a bring-up that stopped short of TRACK (CAL_FAIL, SAT_FAIL or
    // CHECK_FAIL) in either run. That is a result of the design, so the caller judges it.
    int status = std::system(command.c_str());
    model.exit_code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    if (model.exit_code != 0 && model.exit_code != 3)
        throw std::runtime_error("the model failed, see " + dir + "/model.log");
    model.figures = read_model_figures(dir + "/model.txt");
    model.bring_up = read_bring_up(dir + "/model.txt");
    check_full_terms(read_text(dir + "/model.txt"));
    if (model.exit_code == 0 && model.bring_up.final_state != "TRACK")
        throw std::runtime_error("the model exited 0 after a bring-up that ended in " + model.bring_up.final_state);
    return model;
}

int model_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    FullModel model = run_full_model(corner, library, model_draw, make_folder(corner.dir, "model"));

    // The ripple run must reach TRACK, or ripple_errors has nothing to count. A main
    // bring-up short of TRACK fails settle by its value.
    auto& figures = model.figures;
    const BringUp& bring_up = model.bring_up;
    if (bring_up.ripple_final_state != "TRACK" || figures["ripple_errors"] < 0)
        throw std::runtime_error("the ripple run ended in " + bring_up.ripple_final_state + ", see " + model.folder +
                                 "/model.log");

    print_figure("settle_words", settle_figure(bring_up, figures["settle_words"], model_words));
    print_figure("bring_up_track", bring_up.final_state == "TRACK" ? 1 : 0);
    print_figure("ripple_errors", figures["ripple_errors"]);
    print_figure("margin_mv", figures["margin_mv"]);
    print_figure("margin_noise_mv", figures["margin_noise_mv"]);
    print_figure("margin_jitter_ui", figures["margin_jitter_ui"]);
    print_figure("eye_mid_mv", figures["eye_mid_mv"]);
    print_figure("symbols_per_s", figures["symbols_per_s"]);
    print_figure("model_cpu_s", figures["cpu_s"]);
    print_figure("draw", model_draw);
    print_figure("ctle_offset_cal_mv", model.draw.front.offset_cal * 1e3);
    print_figure("ctle_offset_run_mv", model.draw.front.offset_run * 1e3);
    for (int i = 0; i < slicers; ++i) {
        std::string slicer = "_" + std::to_string(i);
        const SlicerReferral& referral = model.draw.referral[i];
        const std::vector<double>& table = model.draw.table[i];
        print_figure("referral_mid_mv" + slicer, referral.at(0) * 1e3);
        const auto& x = referral.dac_difference;
        const auto& y = referral.input_threshold;
        print_figure("referral_gain" + slicer, (y.back() - y.front()) / (x.back() - x.front()));
        print_figure("table_zero_code" + slicer, nearest_zero_code(table));
        print_figure("table_span_mv" + slicer, (table[255] - table[0]) * 1e3);
    }
    print_figure("front_end_gain", model.front.gain[1]);
    print_figure("ctle_curve_points", model.front.curve.x.size());
    print_figure("dac_pole_ps", model.pole * 1e12);
    print_figure("kick_mv", model.clocked.kick * 1e3);
    print_figure("k_g_per_v", model.k_g);
    print_figure("k_os_v_per_v", model.k_os);
    print_figure("k_tau_ps_per_v", model.k_tau * 1e12);
    print_figure("load_ma", model.load * 1e3);
    print_model_terms(model.terms);
    print_sensitivity(model.sensitivity);
    write_simulation_costs(corner.dir + "/ngspice_cpu.txt");
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace collevel
