// Block characterisation at a corner, shared by the command benches
#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

#include "dac.hpp"
#include "measure.hpp"
#include "mismatch.hpp"
#include "txpwl.hpp"

namespace collevel {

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


void write_corner_piece(const Corner& corner, double wirescale, const std::string& dir) {
    write_text(dir + "/corner.sp", "* models, leaf cells and wire scale at " + corner.name + "\n" +
                                       deck_preamble(corner, wirescale, false));
}

void write_timing_piece(const BenchTiming& timing, const std::string& dir) {
    write_text(dir + "/timing.sp", "* bench clock phase, reset release and stop time\n.param clock_delay=" +
                                       number(timing.clock_delay) + " rst_release=" + number(timing.rst_release) +
                                       " stop=" + number(timing.stop) + "\n");
}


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


ModelRun run_model_per_slicer(const Corner& corner, const PulseResponse& pulse,
                              const std::vector<std::vector<double>>& threshold_of_code,
                              const std::array<double, slicers>& offsets, const std::string& dir) {
    if (threshold_of_code.size() != slicers) throw std::runtime_error("the model needs eight threshold tables");
    std::string text = "# t_s,v_V: slicer input per unit level, from the pulse deck at " + corner.name + "\n";
    for (size_t i = 0; i < pulse.volts.size(); ++i)
        text += number(i * 1e-12) + "," + number(pulse.volts[i]) + "\n";
    write_text(dir + "/pulse.csv", text);

    // dac.csv must still be there and valid beside the per-slicer tables
    for (int i = -1; i < slicers; ++i) {
        const auto& table = threshold_of_code[std::max(i, 0)];
        if (table.size() != 256) throw std::runtime_error("a threshold table is not 256 codes");
        text = "# code,v_V: threshold at the slicer input on this draw at " + corner.name + "\n";
        for (int code = 0; code < 256; ++code) text += std::to_string(code) + "," + number(table[code]) + "\n";
        write_text(dir + (i < 0 ? std::string("/dac.csv") : "/dac" + std::to_string(i) + ".csv"), text);
    }

    text = "corner = " + corner.name + "\nseed = 1\nwords = 6000\nacq_words = 512\nl_init_code = 110\n"
           "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsigma_noise_v = 1e-3\noffset_v = 0\ndac_per_slicer = 1\n";
    for (int i = 0; i < slicers; ++i) text += "offset_v_" + std::to_string(i) + " = " + number(offsets[i]) + "\n";
    write_text(dir + "/params.txt", text);

    std::string command = "'" + corner.root + "/build/model/collevel_model' '" + dir + "/pulse.csv' '" + dir +
                          "/dac.csv' '" + dir + "/params.txt' '" + dir + "' > '" + dir + "/model.log' 2>&1";
    int status = std::system(command.c_str());
    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    if (code != 0 && code != 3) throw std::runtime_error("the model failed, see " + dir + "/model.log");

    ModelRun run;
    run.model_text = read_text(dir + "/model.txt");
    run.codes_text = read_text(dir + "/codes.txt");
    return run;
}

}  // namespace collevel
