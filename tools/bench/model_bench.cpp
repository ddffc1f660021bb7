// collevel_bench model: the link model on its own corner's block terms
#include "model_bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <sys/wait.h>
#include <iostream>
#include <stdexcept>
#include <vector>

#include "characterise.hpp"
#include "corner.hpp"
#include "draw.hpp"
#include "mismatch.hpp"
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

int model_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);

    // the lane's own steps, with the DAC bank, slicers and front end on the lane's draw
    DrawMeasure draw = measure_draw(corner, library, model_draw, slicers);
    double threshold_cm = threshold_common_mode(draw.bank.vthp, draw.bank.vthn);
    PulseResponse pulse = characterise_pulse(corner, threshold_cm);

    // supply and large-signal terms
    FrontEndSupply front = characterise_front_end(corner);
    std::vector<int> codes;
    for (int code = 0; code < 256; code += 32) codes.push_back(code);
    codes.push_back(255);
    DacSupply supply = characterise_dac_supply(corner, codes);
    double pole = characterise_dac_pole(corner);
    ClockedFront clocked = characterise_kick(corner, threshold_cm);
    auto offsets = characterise_slicer_supply(corner, {front.output_cm[0], front.output_cm[2]},
                                              {supply.common_mode[0], supply.common_mode[2]});

    double peak = 0;
    for (double v : pulse.volts) peak = std::max(peak, v);
    if (front.curve.x.front() > -3 * peak || front.curve.x.back() < 3 * peak)
        throw std::runtime_error("the large-signal curve does not reach the outer levels");

    double k_g = supply_slope(front.gain[0], front.gain[2], supply_step) / front.gain[1];
    double k_os = supply_slope(offsets[0], offsets[1], supply_step);
    double k_tau = supply_slope(clocked.clock_delay[0], clocked.clock_delay[2], supply_step);
    double load = clocked.current + slicers * supply.dac_current + supply.reference_current;

    // model inputs
    std::string dir = make_folder(corner.dir, "model");
    std::string text = "# t_s,v_V: slicer input per unit level, from the pulse deck's +1 and -1 symbols at " +
                       corner.name + "\n";
    for (size_t i = 0; i < pulse.volts.size(); ++i) text += number(i * 1e-12) + "," + number(pulse.volts[i]) + "\n";
    write_text(dir + "/pulse.csv", text);

    // Slicer 0's table also goes in dac.csv, which the model reads beside the others.
    std::string origin = "from the DAC bank and slicer decks on " + draw_name(model_draw) + " at " + corner.name;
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

    text = "# x_V,y_V: slicer input against its linear prediction, from the front end sweep at " + corner.name + "\n";
    for (size_t i = 0; i < front.curve.x.size(); ++i)
        text += number(front.curve.x[i]) + "," + number(front.curve.y[i]) + "\n";
    write_text(dir + "/ctle_curve.csv", text);

    // The slicer's sensitivity band is an assumed 1 mV, not a measurement, until a deck of its
    // own gives it. The margin's 1 mV rms noise is the stretch row's assumption.
    text = "corner = " + corner.name + "\nseed = 1\nwords = " + std::to_string(model_words) +
           "\nacq_words = 512\nl_init_code = 110\n"
           "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\ndac_per_slicer = 1\n";
    for (int i = 0; i < slicers; ++i)
        text += "offset_v_" + std::to_string(i) + " = " + number(-draw.front.offset_cal) + "\n";
    text += "vdd_v = " + number(corner.vdd) + "\n";
    text += "dac_pole_ps = " + number(pole * 1e12) + "\n";
    text += "kick_v = " + number(clocked.kick) + "\n";
    text += "k_g_per_v = " + number(k_g) + "\n";
    text += "k_os_v_per_v = " + number(k_os) + "\n";
    text += "k_tau_ps_per_v = " + number(k_tau * 1e12) + "\n";
    double droop = package_resistance(read_text(corner.root + "/bench/lane_bench.sp")) * 1e-3;
    text += "droop_v_per_ma = " + number(droop) + "\n";
    text += "load_ma = " + number(load * 1e3) + "\n";
    text += "ripple_mv = 20\nripple_hz = 1e6\nripple_words = 4000\nmargin_noise_v = 1e-3\nmargin_jitter_ui = 0.02\n";
    write_text(dir + "/params.txt", text);

    std::string command = "'" + corner.root + "/build/model/collevel_model' '" + dir + "/pulse.csv' '" + dir +
                          "/dac.csv' '" + dir + "/params.txt' '" + dir + "' > '" + dir + "/model.log' 2>&1";
    // Exit code 3 is a bring-up that stopped short of TRACK (CAL_FAIL, SAT_FAIL or
    // CHECK_FAIL). That is a result of the design and fails settle by its value; the ripple
    // run must still reach TRACK, or ripple_errors has nothing to count.
    int status = std::system(command.c_str());
    int code = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    if (code != 0 && code != 3) throw std::runtime_error("the model failed, see " + dir + "/model.log");
    auto figures = read_model_figures(dir + "/model.txt");
    BringUp bring_up = read_bring_up(dir + "/model.txt");
    if (bring_up.ripple_final_state != "TRACK" || figures["ripple_errors"] < 0)
        throw std::runtime_error("the ripple run ended in " + bring_up.ripple_final_state + ", see " + dir +
                                 "/model.log");
    if (code == 0 && bring_up.final_state != "TRACK")
        throw std::runtime_error("the model exited 0 after a bring-up that ended in " + bring_up.final_state);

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
    print_figure("ctle_offset_cal_mv", draw.front.offset_cal * 1e3);
    print_figure("ctle_offset_run_mv", draw.front.offset_run * 1e3);
    print_figure("front_end_gain", front.gain[1]);
    print_figure("ctle_curve_points", front.curve.x.size());
    print_figure("dac_pole_ps", pole * 1e12);
    print_figure("kick_mv", clocked.kick * 1e3);
    print_figure("k_g_per_v", k_g);
    print_figure("k_os_v_per_v", k_os);
    print_figure("k_tau_ps_per_v", k_tau * 1e12);
    print_figure("load_ma", load * 1e3);
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace collevel
