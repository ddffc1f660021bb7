// Block characterisation at a corner, shared by the command benches
#include "characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

#include "dac.hpp"
#include "measure.hpp"
#include "mismatch.hpp"
#include "spice.hpp"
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

static std::string exact_number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.12g", value);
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

// Lines from the logic reach the DAC pins through 100 ohm, like a driver's output.
std::string code_sources(const std::array<int, slicers>& codes, double vdd) {
    std::string text = "* DAC lines from the logic\n";
    for (int i = 0; i < slicers; ++i) text += dac_line_sources(slice_line_prefix(i), {{0, codes[i]}}, 0, vdd, 100);
    return text;
}

std::string slice_line_prefix(int dac) { return "dac" + std::to_string(dac) + "_"; }

std::string boost_sources(int boost, double vdd) {
    if (boost < 0 || boost > 3) throw std::runtime_error("boost setting " + std::to_string(boost) + " is not 0 to 3");
    std::string text = "* boost setting from the logic\n";
    for (int b = 1; b >= 0; --b) {
        std::string bit = std::to_string(b);
        text += "Vboost" + bit + " boostsrc" + bit + " 0 " + (((boost >> b) & 1) ? number(vdd) : "0") + "\n";
        text += "Rboost" + bit + " boostsrc" + bit + " boost" + bit + " 100\n";
    }
    return text;
}

std::string front_end_lines(const std::string& inp, const std::string& inn, const std::string& iref,
                            const std::string& supply, int boost, double vdd) {
    std::string text = "Xterm " + inp + " " + inn + " vip vin vcm cal_short " + supply + " 0 rx_term\n";
    text += "Xbias " + iref + " vbn_ctle vbn_dac " + supply + " 0 bias\n";
    text += "Xctle vip vin vop von vcm boost1 boost0 vbn_ctle " + supply + " 0 ctle\n";
    return text + boost_sources(boost, vdd);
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


double package_resistance(const std::string& bench_deck) {
    std::istringstream lines(bench_deck);
    std::string line;
    double total = 0;
    int found[2] = {0, 0};
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::vector<std::string> items;
        std::string item;
        while (fields >> item) items.push_back(item);
        if (items.empty()) continue;
        std::string name = items[0];
        for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        int side = name == "rpkg_vdd" ? 0 : name == "rpkg_vss" ? 1 : -1;
        if (side < 0) continue;
        char* end = nullptr;
        double value = items.size() == 4 ? std::strtod(items[3].c_str(), &end) : 0;
        if (items.size() != 4 || end == items[3].c_str() || *end != '\0' || !(value > 0) || !std::isfinite(value))
            throw std::runtime_error("unparsed package resistor '" + line + "'");
        total += value;
        ++found[side];
    }
    if (found[0] != 1 || found[1] != 1)
        throw std::runtime_error("the bench deck needs one Rpkg_vdd and one Rpkg_vss");
    return total;
}

// The operating point of a deck with the clock buffers parked at their trip points and the
// bias core failed at ss_cold and tt (gmin and source stepping) unless it starts near the
// core's working point.
const std::string bias_nodeset = ".nodeset v(xbias.a)=0.2 v(xbias.p)=0.32\n";

// A deck whose clock buffers sit at their trip points for the operating point. ngspice's
// gmin and source stepping fail on some of them at some corners and supplies (a few runs
// in ten on the pulse and kickback decks), and the same deck then solves with other
// solver options, which do not move the solution it finds. Each failed try keeps its log.
int run_deck_with_tries(const std::string& dir, const std::string& name, const std::string& deck,
                        const std::vector<std::string>& tries) {
    std::string failures;
    for (size_t k = 0; k < tries.size(); ++k) {
        std::string text = deck;
        const std::string& option = tries[k];
        size_t shunt = text.find("rshunt=1e9");
        if (option.rfind("rshunt=", 0) == 0 && shunt != std::string::npos) {
            text.replace(shunt, 10, option);
        } else if (!option.empty()) {
            size_t end = text.find('\n');
            text.insert(end + 1, ".options " + option + "\n");
        }
        write_text(dir + "/" + name + ".sp", text);
        try {
            run_ngspice(dir, name + ".sp", name + ".log");
            return static_cast<int>(k);
        } catch (const std::exception& error) {
            std::string kept = name + "_try" + std::to_string(k) + ".log";
            std::rename((dir + "/" + name + ".log").c_str(), (dir + "/" + kept).c_str());
            failures += std::string(failures.empty() ? "" : "; ") + error.what();
        }
    }
    throw std::runtime_error("the " + name + " deck failed with every solver option: " + failures);
}

void run_clocked_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    run_deck_with_tries(dir, name, deck, {"", "noopiter", "itl1=500", "rshunt=1e10"});
}

// The load that the demux puts on ck0 in rx_top, and its copy on ck1, so the clock delay
// measured here is the lane's
std::string demux_clock_load(const std::string& clock) {
    std::string text = "* demux clock load on " + clock + ", as rx_top's dummy\n";
    text += "Np" + clock + "d " + clock + "d " + clock + " vdd_die vdd_die pmos_lvt l=20n nfin=4\n";
    text += "Nn" + clock + "d " + clock + "d " + clock + " vss_die vss_die nmos_lvt l=20n nfin=4\n";
    text += "Np" + clock + "f vdd_die " + clock + " vdd_die vdd_die pmos_lvt l=20n nfin=22\n";
    text += "Nn" + clock + "f vss_die " + clock + " vss_die vss_die nmos_lvt l=20n nfin=22\n";
    text += "Cw" + clock + "d " + clock + "d vss_die {wire*wirescale}\n";
    return text;
}

std::string on_package_return(const std::string& deck) {
    const std::string from = " vdd_die 0 ", to = " vdd_die vss_die ";
    std::string moved = deck;
    int count = 0;
    for (size_t at = moved.find(from); at != std::string::npos; at = moved.find(from, at + to.size())) {
        moved.replace(at, from.size(), to);
        ++count;
    }
    if (count == 0) throw std::runtime_error("no block of the deck sits on vdd_die");
    return moved;
}

double decision_change(const std::vector<double>& t, const std::vector<std::vector<double>>& outputs,
                       double first, double second, double span) {
    if (outputs.empty()) throw std::runtime_error("no slicer outputs to compare");
    if (t.empty() || t.front() > first || t.back() < second + span)
        throw std::runtime_error("the slicer outputs do not cover both pulse windows");
    double largest = 0;
    for (const auto& v : outputs) {
        if (v.size() != t.size()) throw std::runtime_error("a slicer output and time differ in length");
        for (double at = 0; at <= span; at += 1e-12)
            largest = std::max(largest, std::fabs(sample_at(t, v, first + at) - sample_at(t, v, second + at)));
    }
    return largest;
}

PulseResponse characterise_pulse(const Corner& corner, double threshold_cm) {
    std::string dir = make_folder(corner.dir, "pulse");
    const double first = 0.5e-9, second = 2.0e-9, stop = 3.5e-9;

    // +1 then -1, twelve clock periods apart, so kickback and common mode cancel. The front
    // end is still linear at this swing, and the model compresses the outer level through the
    // front end's curve. A pulse taken at +3 would carry that compression into the inner
    // levels as well and have the outer level compressed twice.
    const int level = 1;
    int count = std::lround(stop / symbol_period);
    std::vector<int> levels(count, 0);
    levels[std::lround(first / symbol_period)] = level;
    levels[std::lround(second / symbol_period)] = -level;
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
    // The operating point failed at ff_cold without the shunt once the die sat on the
    // package's return.
    deck += ".options rshunt=1e9\n";
    deck += "* front end with its real loads\n";
    deck += front_end_lines("padp", "padn", "irefpad", "vdd_die", product_boost, corner.vdd);
    deck += "Xck0 ckpad ck0 vdd_die 0 ckbuf\nXck1 cknpad ck1 vdd_die 0 ckbuf\n";
    deck += demux_clock_load("ck0") + demux_clock_load("ck1");
    deck += bias_nodeset;
    deck += "Xdecap vdd_die 0 decap\n";
    // Thresholds of 0.3 V, beyond the pulse's peak (about 70 mV at the slicer input), so
    // every slicer decides alike after the +1 and the -1 symbol and its kickback cancels in
    // the difference; the model adds kickback on its own. Half the slicers take each sign, so
    // the kickback stays balanced between vop and von. The thresholds part only after the
    // operating point: with them apart from the start it failed at tt and ss_cold.
    auto parting = [&](double sign) {
        return "PWL(0 " + number(threshold_cm) + " 0.05n " + number(threshold_cm) + " 0.15n " +
               number(threshold_cm + sign * 0.5 * pulse_threshold) + ")";
    };
    deck += "Vthh vthh 0 " + parting(1) + "\nVthl vthl 0 " + parting(-1) + "\n";
    // Slicers 2k and 2k + 1 share their clock, inputs and thresholds, so each pair is one
    // instance of twice the size.
    for (int i = 0; i < slicers; i += 2) {
        std::string s = std::to_string(i);
        std::string clock = i < 4 ? "ck0" : "ck1";
        std::string thresholds = i % 4 < 2 ? " vthh vthl " : " vthl vthh ";
        deck += "Xsl" + s + " vop von" + thresholds + clock + " sp" + s + " sn" + s + " vdd_die 0 slicer m=2\n";
        deck += "Xsr" + s + " sn" + s + " sp" + s + " t" + s + " tb" + s + " vdd_die 0 srlatch m=2\n";
    }
    deck += ".tran 1p {stop} 0 2p\n";
    std::string vectors = "v(vop) v(von) v(ck0) v(ckpsrc)";
    for (int i = 0; i < slicers; i += 2) vectors += " v(t" + std::to_string(i) + ")";
    deck += ".control\nrun\nlinearize " + vectors + "\nset wr_singlescale\nset wr_vecnames\nwrdata pulse.txt " +
            vectors + "\necho analysis_done\n.endc\n.end\n";

    // Flattened on nominal devices with the parallel fingers of every cell merged: the same
    // circuit with 167 transistor instances rather than 609, at a fifth of the CPU.
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    run_clocked_deck(dir, "pulse", merge_parallel_transistors(flatten_deck(library, on_package_return(deck), Draw{})));

    Table table = read_wrdata(dir + "/pulse.txt");
    const auto& t = table.column("time");
    const auto& p = table.column("v(vop)");
    const auto& n = table.column("v(von)");
    std::vector<double> difference(t.size());
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i];

    const double span = 1.4e-9;
    std::vector<std::vector<double>> decisions;
    for (int i = 0; i < slicers; i += 2) decisions.push_back(table.column("v(t" + std::to_string(i) + ")"));
    double change = decision_change(t, decisions, first, second, span);
    if (change > 0.5 * corner.vdd)
        throw std::runtime_error("a slicer in the pulse deck decided by the pulse (its output moved " +
                                 number(change) + " V between the +3 and the -3 window), so its kickback "
                                 "would not cancel");

    PulseResponse pulse;
    for (double at = 0; at <= span; at += 1e-12) {
        double up = sample_at(t, difference, first + at);
        double down = sample_at(t, difference, second + at);
        pulse.volts.push_back((up - down) / (2.0 * level));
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

LargeSignalCurve large_signal_curve(const std::vector<double>& input, const std::vector<double>& output) {
    if (input.size() != output.size() || input.size() < 5)
        throw std::runtime_error("the large-signal sweep has too few or unmatched points");
    for (size_t i = 0; i < input.size(); ++i) {
        if (!std::isfinite(input[i]) || !std::isfinite(output[i]))
            throw std::runtime_error("the large-signal sweep holds a value that is not a number");
        if (i > 0 && input[i] <= input[i - 1]) throw std::runtime_error("the large-signal sweep does not rise");
    }
    size_t zero = 0;
    for (size_t i = 1; i < input.size(); ++i)
        if (std::fabs(input[i]) < std::fabs(input[zero])) zero = i;
    double step = input[1] - input[0];
    if (zero == 0 || zero + 1 == input.size() || std::fabs(input[zero]) > 1e-3 * step)
        throw std::runtime_error("the large-signal sweep has no inner point at 0 V");

    LargeSignalCurve curve;
    curve.gain = (output[zero + 1] - output[zero - 1]) / (input[zero + 1] - input[zero - 1]);
    if (!(curve.gain > 0)) throw std::runtime_error("the front end's small-signal gain is not positive");
    for (size_t i = 0; i < input.size(); ++i) {
        curve.x.push_back(curve.gain * input[i]);
        curve.y.push_back(output[i] - output[zero]);
        if (i > 0 && curve.y[i] < curve.y[i - 1])
            throw std::runtime_error("the large-signal curve falls at " + number(input[i]) + " V");
    }
    return curve;
}

double curve_value(const LargeSignalCurve& curve, double x) {
    const auto& xs = curve.x;
    if (xs.size() < 2 || xs.size() != curve.y.size()) throw std::runtime_error("the large-signal curve is empty");
    if (!std::isfinite(x) || x < xs.front() || x > xs.back())
        throw std::runtime_error("the large-signal curve does not reach " + number(x) + " V");
    size_t i = std::upper_bound(xs.begin(), xs.end(), x) - xs.begin();
    i = std::min(std::max<size_t>(i, 1), xs.size() - 1);
    double fraction = (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
    return curve.y[i - 1] + fraction * (curve.y[i] - curve.y[i - 1]);
}

std::string curve_text(const std::string& corner, const LargeSignalCurve& curve) {
    if (curve.x.empty() || curve.x.size() != curve.y.size()) throw std::runtime_error("the large-signal curve is empty");
    std::string text = "# x_V,y_V: slicer input against its linear prediction, from the front end sweep at " + corner + "\n";
    for (size_t i = 0; i < curve.x.size(); ++i) text += number(curve.x[i]) + "," + number(curve.y[i]) + "\n";
    return text;
}

double step_time_constant(const std::vector<double>& t, const std::vector<double>& y, double step_time) {
    if (t.size() != y.size() || t.size() < 3 || step_time <= t.front() || step_time >= t.back())
        throw std::runtime_error("the step waveform does not span its step");
    double start = sample_at(t, y, step_time);
    double final = y.back();
    double swing = final - start;
    if (!std::isfinite(swing) || std::fabs(swing) < 1e-6) throw std::runtime_error("the step waveform does not move");
    auto crossing = [&](double fraction) {
        double level = start + fraction * swing;
        for (size_t i = 1; i < t.size(); ++i) {
            if (t[i] <= step_time) continue;
            double a = (y[i - 1] - level) * (swing > 0 ? 1 : -1);
            double b = (y[i] - level) * (swing > 0 ? 1 : -1);
            if (a < 0 && b >= 0) return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a);
        }
        throw std::runtime_error("the step never reaches " + number(100 * fraction) + " % of its swing");
    };
    double late = crossing(1 - std::exp(-2.0));
    double tau = late - crossing(1 - std::exp(-1.0));

    // The last sample stands for the final value, so the record must run on for three
    // more time constants to keep that error under 1 %.
    if (t.back() - late < 3 * tau) throw std::runtime_error("the step waveform ends before it settles");
    return tau;
}

double kick_amplitude(const std::vector<double>& ones, const std::vector<double>& zeros) {
    if (ones.empty() || ones.size() != zeros.size())
        throw std::runtime_error("the kickback runs give " + std::to_string(ones.size()) + " and " +
                                 std::to_string(zeros.size()) + " samples");
    double sum = 0;
    for (size_t i = 0; i < ones.size(); ++i) sum += 0.5 * (ones[i] - zeros[i]);
    double kick = sum / ones.size();
    if (!std::isfinite(kick)) throw std::runtime_error("the kickback is not a number");
    return kick;
}

double slice_current(const std::vector<double>& t, const std::vector<double>& supply,
                     const std::vector<double>& decap, double span) {
    if (t.size() != supply.size() || t.size() != decap.size())
        throw std::runtime_error("the supply and decap currents differ in length from time");
    if (!(span > 0) || t.size() < 2 || t.back() - t.front() < span)
        throw std::runtime_error("the record is shorter than the span the current is taken over");
    std::vector<double> own(t.size());
    for (size_t i = 0; i < t.size(); ++i) own[i] = -supply[i] - decap[i];
    double current = mean_over(t, own, t.back() - span, t.back());
    if (!(current > 0)) throw std::runtime_error("the clocked slice draws no current from the supply");
    return current;
}

double supply_slope(double minus, double plus, double step) {
    if (!(step > 0) || !std::isfinite(minus) || !std::isfinite(plus))
        throw std::runtime_error("a supply term has a value that is not a number");
    return (plus - minus) / (2 * step);
}

std::vector<double> shifted_table(const std::vector<double>& nominal, const std::vector<int>& codes,
                                  const std::vector<double>& shift) {
    if (nominal.size() != 256) throw std::runtime_error("the nominal DAC table is not 256 codes");
    if (codes.size() < 2 || codes.size() != shift.size() || codes.front() != 0 || codes.back() != 255)
        throw std::runtime_error("the supply shift must be given at codes from 0 to 255");
    for (size_t j = 1; j < codes.size(); ++j)
        if (codes[j] <= codes[j - 1]) throw std::runtime_error("the supply shift's codes do not rise");
    std::vector<double> table(256);
    size_t j = 1;
    for (int code = 0; code < 256; ++code) {
        while (code > codes[j]) ++j;
        double fraction = double(code - codes[j - 1]) / (codes[j] - codes[j - 1]);
        table[code] = nominal[code] + shift[j - 1] + fraction * (shift[j] - shift[j - 1]);
    }
    return table;
}

namespace {

std::array<double, 3> three_supplies(const Corner& corner) {
    return {corner.vdd - supply_step, corner.vdd, corner.vdd + supply_step};
}

std::string eight_loads(const std::string& supply) {
    std::string text = "* eight slicers in reset as the CTLE's load\nVth vth 0 {0.5*vdd}\n";
    for (int i = 0; i < slicers; ++i)
        text += "Xsl" + std::to_string(i) + " vop von vth vth 0 sp" + std::to_string(i) + " sn" +
                std::to_string(i) + " " + supply + " 0 slicer\n";
    return text;
}

std::vector<std::string> log_lines(const std::string& path, const std::string& tag) {
    std::vector<std::string> lines;
    std::istringstream log(read_text(path));
    std::string line;
    while (std::getline(log, line))
        if (line.rfind(tag + " ", 0) == 0) lines.push_back(line.substr(tag.size() + 1));
    return lines;
}

std::vector<double> numbers_of(const std::string& line, size_t count) {
    std::istringstream fields(line);
    std::vector<double> values;
    std::string field;
    while (fields >> field) {
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
            throw std::runtime_error("unparsed field '" + field + "' in '" + line + "'");
        values.push_back(value);
    }
    if (values.size() != count) throw std::runtime_error("expected " + std::to_string(count) + " numbers in '" + line + "'");
    return values;
}

// DAC, reference and bias with a slicer in reset, its lines left to the caller. With
// `vcs` given instead (three values at VDD - 20 mV, VDD and VDD + 20 mV), a source that
// follows the supply through those values stands for the reference and bias.
std::string dac_circuit(const Corner& corner, const std::string& title, const std::array<double, 3>* vcs = nullptr) {
    std::string deck = "* collevel-rx threshold DAC, " + title + ", at " + corner.name + "\n";
    deck += deck_preamble(corner, 1.0, false);
    // On the vcs source every code's operating point needs gmin stepping at tt, so the
    // first plain Newton try is skipped.
    deck += std::string(".options ") + (vcs ? "noopiter " : "") + "method=trap reltol=1e-4 rshunt=1e9\n";
    deck += "Vdd vdd 0 {vdd}\nVdac vdd vdddac 0\n";
    if (vcs) {
        auto supplies = three_supplies(corner);
        deck += "Bvcs vcs 0 V = pwl(v(vdd)";
        for (int s = 0; s < 3; ++s) deck += ", " + number(supplies[s]) + ", " + exact_number((*vcs)[s]);
        deck += ")\n";
    } else {
        deck += "Vref vdd vddref 0\nIref 0 iref 50u\nRref iref 0 100k\n";
        deck += "Xbias iref vbn_ctle vbn_dac vdd 0 bias\n";
        deck += "Xref vbn_dac vcs vddref 0 tdac_ref\n";
    }
    deck += "Xdac0" + dac_line_pins("") + " vcs vthp vthn vdddac 0 tdac\n";
    deck += "Vinput input 0 {0.5*vdd/0.7}\n";
    deck += "Xsl0 input input vthp vthn 0 outp outn vdd 0 slicer\n";
    for (const char* net : {"vthp", "vthn", "vcs"}) deck += std::string("Cw") + net + " " + net + " 0 {wire*wirescale}\n";
    if (!vcs) deck += "Cwvbn_dac vbn_dac 0 {wire*wirescale}\n";
    for (const auto& net : dac_line_names()) deck += "Cw" + net + " " + net + " 0 {wire*wirescale}\n";
    return deck;
}

}  // namespace

FrontEndSupply characterise_front_end(const Corner& corner) {
    std::string dir = make_folder(corner.dir, "front_end");
    std::string deck = "* collevel-rx front end large-signal sweep at " + corner.name + "\n";
    deck += deck_preamble(corner, 1.0, false);
    deck += ".options rshunt=1e9\n";
    deck += "Vdd vdd 0 {vdd}\nIref 0 iref 50u\nRref iref 0 100k\n";
    deck += "Vcal calsrc 0 0\nRcal calsrc cal_short 100\n";
    deck += "* transmitter difference through its own 50 ohm a side\n";
    deck += "Vd txp txn 0\nRtxp txp padp 50\nRtxn txn padn 50\n";
    deck += front_end_lines("padp", "padn", "iref", "vdd", product_boost, corner.vdd);
    deck += eight_loads("vdd");
    deck += ".control\n";
    deck += "dc vd -1.6 1.6 0.05\nlet out = v(vop) - v(von)\nset wr_singlescale\nset wr_vecnames\n"
            "wrdata curve.txt out\n";
    for (double supply : three_supplies(corner))
        deck += "alter vdd dc = " + number(supply) + "\n"
                "dc vd -0.05 0.05 0.05\n"
                "let out = v(vop) - v(von)\n"
                "let gain = (out[2] - out[0]) / 0.1\n"
                "let cm = (v(vop)[1] + v(von)[1]) / 2\n"
                "let current = -i(vdd)[1]\n"
                "echo supply $&gain $&cm $&current\n";
    deck += "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/front_end.sp", deck);
    run_ngspice(dir, "front_end.sp", "front_end.log");

    Table table = read_wrdata(dir + "/curve.txt");
    if (table.columns.size() != 2) throw std::runtime_error("curve.txt does not hold the sweep and its output");
    FrontEndSupply result;
    result.curve = large_signal_curve(table.columns[0], table.columns[1]);
    auto lines = log_lines(dir + "/front_end.log", "supply");
    if (lines.size() != 3) throw std::runtime_error("the front end gave " + std::to_string(lines.size()) + " of 3 supplies");
    for (int s = 0; s < 3; ++s) {
        auto values = numbers_of(lines[s], 3);
        result.gain[s] = values[0];
        result.output_cm[s] = values[1];
        if (s == 1) result.current = values[2];
    }
    if (!(result.current > 0)) throw std::runtime_error("the front end draws no current from the supply");
    return result;
}

DacSupply characterise_dac_supply(const Corner& corner, const std::vector<int>& codes) {
    std::string dir = make_folder(corner.dir, "dac_supply");
    auto supplies = three_supplies(corner);
    if (std::find(codes.begin(), codes.end(), 128) == codes.end())
        throw std::runtime_error("the DAC supply run needs code 128 for the common mode");

    // One sweep of the supply a code, each line through 100 ohm to VDD or ground
    auto sweeps = [&](const std::vector<int>& list) {
        std::string text;
        for (const auto& line : dac_line_names())
            text += "Rhi" + line + " vdd " + line + " 1e12\nRlo" + line + " " + line + " 0 100\n";
        text += ".control\n";
        for (int code : list) {
            auto high = dac_code_lines(code);
            for (int line = 0; line < dac_line_count; ++line) {
                text += "alter rhi" + dac_line_names()[line] + " = " + (high[line] ? "100" : "1e12") + "\n";
                text += "alter rlo" + dac_line_names()[line] + " = " + (high[line] ? "1e12" : "100") + "\n";
            }
            text += "dc vdd " + number(supplies[0]) + " " + number(supplies[2]) + " " + number(supply_step) + "\n"
                    "let d = v(vthp) - v(vthn)\nlet cm = (v(vthp) + v(vthn)) / 2\nlet idac = i(vdac)\n"
                    "let d0 = d[0]\nlet d1 = d[1]\nlet d2 = d[2]\nlet cm0 = cm[0]\nlet cm1 = cm[1]\nlet cm2 = cm[2]\n"
                    "let idac1 = idac[1]\n"
                    "echo dacop " + std::to_string(code) + " $&d0 $&d1 $&d2 $&cm0 $&cm1 $&cm2 $&idac1\n";
        }
        return text;
    };

    // The reference's output does not depend on the code (it moved by 1 uV over nine codes
    // at tt), so the whole circuit runs at code 128 alone and gives vcs at each supply. The
    // other codes then run on the DAC and slicer with vcs from a source, an operating point
    // that costs a seventh of the whole circuit's.
    std::string deck = dac_circuit(corner, "operating points at three supplies, code 128");
    deck += sweeps({128});
    deck += "let iref = i(vref)\nlet iref1 = iref[1]\nlet vcs0 = v(vcs)[0]\nlet vcs1 = v(vcs)[1]\nlet vcs2 = v(vcs)[2]\n"
            "echo reference $&iref1 $&vcs0 $&vcs1 $&vcs2\n";
    deck += "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/dac_supply.sp", deck);
    run_ngspice(dir, "dac_supply.sp", "dac_supply.log");
    auto reference = log_lines(dir + "/dac_supply.log", "reference");
    if (reference.size() != 1) throw std::runtime_error("the DAC supply run gave no reference line");
    auto values = numbers_of(reference[0], 4);
    std::array<double, 3> vcs = {values[1], values[2], values[3]};

    std::vector<int> others;
    for (int code : codes)
        if (code != 128) others.push_back(code);
    std::vector<std::string> lines = log_lines(dir + "/dac_supply.log", "dacop");
    if (!others.empty()) {
        deck = dac_circuit(corner, "operating points at three supplies on the reference's vcs", &vcs);
        deck += sweeps(others);
        deck += "echo analysis_done\n.endc\n.end\n";
        write_text(dir + "/dac_codes.sp", deck);
        run_ngspice(dir, "dac_codes.sp", "dac_codes.log");
        for (const auto& line : log_lines(dir + "/dac_codes.log", "dacop")) lines.push_back(line);
    }
    if (lines.size() != codes.size())
        throw std::runtime_error("the DAC supply runs gave " + std::to_string(lines.size()) + " of " +
                                 std::to_string(codes.size()) + " codes");

    DacSupply result;
    result.codes = codes;
    result.reference_current = values[0];
    double dac_current = 0;
    for (int code : codes) {
        std::vector<double> point;
        for (const auto& line : lines) {
            auto numbers = numbers_of(line, 8);
            if (std::lround(numbers[0]) == code) point = numbers;
        }
        if (point.empty()) throw std::runtime_error("the DAC supply runs gave no line for code " + std::to_string(code));
        result.difference.push_back({point[1], point[2], point[3]});
        if (code == 128) result.common_mode = {point[4], point[5], point[6]};
        dac_current += point[7] / codes.size();
    }
    result.dac_current = dac_current;
    if (!(result.dac_current > 0) || !(result.reference_current > 0))
        throw std::runtime_error("the DAC or its reference draws no current from the supply");
    return result;
}

double characterise_dac_pole(const Corner& corner) {
    std::string dir = make_folder(corner.dir, "dac_pole");
    const double step_time = 0.5e-9;
    std::string deck = dac_circuit(corner, "step of code 64 to 192");
    deck += dac_line_sources("", {{0, 64}, {step_time, 192}}, 15e-12, corner.vdd, 100);
    // The step settles smoothly after its edges, so a 50 ps limit leaves the time steps to
    // the truncation error. At tt it gave 725.4 ps against 725.3 at a 10 ps limit.
    deck += ".tran 5p 6.5n 0 50p\n";
    deck += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata pole.txt v(vthp) v(vthn)\n"
            "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/pole.sp", deck);
    run_ngspice(dir, "pole.sp", "pole.log");

    Table table = read_wrdata(dir + "/pole.txt");
    const auto& t = table.column("time");
    const auto& p = table.column("v(vthp)");
    const auto& n = table.column("v(vthn)");
    std::vector<double> difference(t.size());
    for (size_t i = 0; i < t.size(); ++i) difference[i] = p[i] - n[i];
    return step_time_constant(t, difference, step_time);
}

std::string running_clock_pads(const std::vector<std::string>& pads) {
    if (pads.empty()) throw std::runtime_error("no clock pads to start");
    std::string text = ".ic";
    for (const auto& pad : pads) text += " v(" + pad + ")=0";
    return text + "\n";
}

ClockedFront characterise_kick(const Corner& corner, const SubcircuitLibrary& library, double threshold_cm) {
    std::string dir = make_folder(corner.dir, "kick");
    BenchTiming timing;
    timing.clock_delay = running_clock_delay;
    timing.rst_release = 0.2e-9;
    // The kick is read at phase 1's last two edges, which fall before 0.52 ns with clock
    // buffer delays up to 55 ps.
    timing.stop = 0.52e-9;
    const double supply_stop = 0.35e-9;
    write_corner_piece(corner, 1.0, dir);
    write_timing_piece(timing, dir);
    write_text(dir + "/tx.sp", tx_sources(std::vector<int>(std::lround(timing.stop / symbol_period) + 2, 0)));

    // Phase 0's thresholds sit 200 mV either side, so its four slicers decide all 1 in one
    // run and all 0 in the other, while phase 1 samples the same quiet input. The four
    // slicers of a phase see the same nets on nominal devices and run as one instance.
    const double apart = 0.1;
    std::string deck = "* collevel-rx slicer kickback and clock delay at " + corner.name + "\n";
    deck += ".include \"corner.sp\"\n.include \"timing.sp\"\n";
    deck += ".include \"" + corner.root + "/bench/lane_bench.sp\"\n";
    // The first operating point failed at tt without the shunt (timestep too small).
    deck += ".options rshunt=1e9\n";
    deck += front_end_lines("padp", "padn", "irefpad", "vdd_die", product_boost, corner.vdd);
    deck += "Xck0 ckpad ck0 vdd_die 0 ckbuf\nXck1 cknpad ck1 vdd_die 0 ckbuf\n";
    deck += demux_clock_load("ck0") + demux_clock_load("ck1");
    deck += bias_nodeset + running_clock_pads({"ckpad", "cknpad"});
    deck += "Xdecap vdd_die 0 decap\n";
    deck += "Vthp0 vthp0 0 " + number(threshold_cm - apart) + "\nVthn0 vthn0 0 " + number(threshold_cm + apart) + "\n";
    deck += "Vth1 vth1 0 " + number(threshold_cm) + "\n";
    deck += "Xsl0 vop von vthp0 vthn0 ck0 sp0 sn0 vdd_die 0 slicer m=4\n";
    deck += "Xsr0 sn0 sp0 t0 tb0 vdd_die 0 srlatch m=4\n";
    deck += "Xsl4 vop von vth1 vth1 ck1 sp4 sn4 vdd_die 0 slicer m=4\n";
    deck += "Xsr4 sn4 sp4 t4 tb4 vdd_die 0 srlatch m=4\n";

    // The decap's branch current is saved, so the slice's own current can be told from
    // the package's LC ring, which is still at a few percent when the runs stop.
    const std::string decap = "@r.xdecap.rdamp[i]";
    std::string vectors = "v(vop) v(von) v(ck0) v(ck1) v(ckpsrc) v(vdd_die) i(vsup) " + decap + " v(sp0) v(sn0)";
    auto tran = [&](double stop, const std::string& file) {
        return "save all " + decap + "\ntran 1p " + number(stop) + " 0 2p\nwrdata " + file + " " + vectors + "\n";
    };
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n";
    deck += tran(timing.stop, "kick_a.txt");
    // Each later run starts from a fresh solution: at ss_cold the operating point after a
    // clocked transient failed (gmin and source stepping) on the front end's bias core.
    deck += "reset\nalter vthp0 dc = " + number(threshold_cm + apart) + "\nalter vthn0 dc = " + number(threshold_cm - apart) + "\n";
    deck += tran(timing.stop, "kick_b.txt");
    deck += "reset\nalter vsup dc = " + number(corner.vdd - supply_step) + "\n" + tran(supply_stop, "supply_minus.txt");
    deck += "reset\nalter vsup dc = " + number(corner.vdd + supply_step) + "\n" + tran(supply_stop, "supply_plus.txt");
    deck += "echo analysis_done\n.endc\n.end\n";
    run_clocked_deck(dir, "kick", flatten_deck(library, on_package_return(deck), Draw{}));

    // ck0's delay at the third bench edge, about 0.3 ns in
    auto clock_delay = [&](const Table& table, double half) {
        const auto& t = table.column("time");
        auto bench = rising_crossings(t, table.column("v(ckpsrc)"), 0.0);
        auto slicer = rising_crossings(t, table.column("v(ck0)"), half);
        for (double e : bench)
            if (e > 0.25e-9) {
                auto after = std::upper_bound(slicer.begin(), slicer.end(), e);
                if (after != slicer.end()) return *after - e;
            }
        throw std::runtime_error("no clock edge after 0.25 ns in the kickback deck");
    };

    // Phase 0's decision in the middle of its evaluation, and y at phase 1's edges after
    // 0.3 ns. Phase 1's slicers sample about zero, and the differential input alternates by
    // about 5 % of the kick from one of its edges to the next, so the kick is taken over an
    // even number of them.
    struct Run {
        int decision = 0;
        std::vector<double> samples;
    };
    const double settled = 0.3e-9;
    auto read_run = [&](const std::string& name) {
        Table table = read_wrdata(dir + "/" + name);
        const auto& t = table.column("time");
        Run run;
        int ones = 0, votes = 0;
        for (double e : rising_crossings(t, table.column("v(ck0)"), corner.vdd / 2)) {
            double at = e + 30e-12;
            if (e < settled || at > t.back()) continue;
            ones += sample_at(t, table.column("v(sp0)"), at) > sample_at(t, table.column("v(sn0)"), at);
            ++votes;
        }
        if (votes == 0) throw std::runtime_error("phase 0 never evaluated in " + name);
        if (ones != 0 && ones != votes)
            throw std::runtime_error("phase 0 changed its decision in " + name + " (" + std::to_string(ones) + " of " +
                                     std::to_string(votes) + " decisions 1)");
        run.decision = ones ? 1 : 0;
        for (double e : rising_crossings(t, table.column("v(ck1)"), corner.vdd / 2))
            if (e > settled)
                run.samples.push_back(sample_at(t, table.column("v(vop)"), e) - sample_at(t, table.column("v(von)"), e));
        return run;
    };
    Run a = read_run("kick_a.txt"), b = read_run("kick_b.txt");
    if (a.decision == b.decision) throw std::runtime_error("phase 0 decided alike in both kickback runs");
    const Run& ones = a.decision ? a : b;
    const Run& zeros = a.decision ? b : a;
    if (ones.samples.size() != 2 || zeros.samples.size() != 2)
        throw std::runtime_error("the kickback runs hold " + std::to_string(ones.samples.size()) + " and " +
                                 std::to_string(zeros.samples.size()) + " phase 1 edges after 0.3 ns, not 2");
    ClockedFront result;
    result.kick = kick_amplitude(ones.samples, zeros.samples);

    Table nominal = read_wrdata(dir + "/kick_a.txt");
    result.current = slice_current(nominal.column("time"), nominal.column("i(vsup)"), nominal.column(decap),
                                   2 * clock_period);
    result.clock_delay[0] = clock_delay(read_wrdata(dir + "/supply_minus.txt"), (corner.vdd - supply_step) / 2);
    result.clock_delay[1] = clock_delay(nominal, corner.vdd / 2);
    result.clock_delay[2] = clock_delay(read_wrdata(dir + "/supply_plus.txt"), (corner.vdd + supply_step) / 2);
    return result;
}

std::array<double, 2> characterise_slicer_supply(const Corner& corner, const std::array<double, 2>& input_cm,
                                                  const std::array<double, 2>& threshold_cm) {
    std::string dir = make_folder(corner.dir, "slicer_supply");
    std::string deck = "* collevel-rx slicer offset at VDD - 20 mV and VDD + 20 mV at " + corner.name + "\n";
    deck += deck_preamble(corner, 1.0, false);
    deck += "Vdd vdd 0 {vdd}\n";
    deck += "Vip vipsrc 0 0\nRip vipsrc vip 400\nVin vinsrc 0 0\nRin vinsrc vin 400\n";
    deck += "Vthp vthp 0 0\nVthn vthn 0 0\n";
    deck += "Vclk clksrc 0 PULSE(0 {vdd} 25p 15p 15p 47.5p 125p)\nRclk clksrc clk 50\n";
    deck += "Xslicer vip vin vthp vthn clk outp outn vdd 0 slicer\n";
    deck += "Xlatch outn outp q qb vdd 0 srlatch\n";
    deck += ".control\n";
    const double supplies[2] = {corner.vdd - supply_step, corner.vdd + supply_step};
    for (int s = 0; s < 2; ++s) {
        // The clock source's high level follows the supply.
        deck += "alter vdd dc = " + number(supplies[s]) + "\n";
        deck += "alter @vclk[pulse] = [ 0 " + number(supplies[s]) + " 25p 15p 15p 47.5p 125p ]\n";
        deck += "alter vthp dc = " + number(threshold_cm[s]) + "\nalter vthn dc = " + number(threshold_cm[s]) + "\n";
        deck += "let lo = -0.1\nlet hi = 0.1\nlet k = 0\n"
                "while k < 12\n"
                "  let mid = (lo + hi) / 2\n"
                "  let vp = " + number(input_cm[s]) + " + mid / 2\n"
                "  let vn = " + number(input_cm[s]) + " - mid / 2\n"
                "  alter vip dc = vp\n  alter vin dc = vn\n"
                "  tran 1p 205p 0 2p\n"
                "  meas tran high find v(outp) at=200p\n"
                "  meas tran low find v(outn) at=200p\n"
                "  if high > low\n    let hi = mid\n  else\n    let lo = mid\n  end\n"
                "  let k = k + 1\n"
                "end\n"
                "echo offset $&mid\n";
    }
    deck += "echo analysis_done\n.endc\n.end\n";
    write_text(dir + "/slicer_supply.sp", deck);
    run_ngspice(dir, "slicer_supply.sp", "slicer_supply.log");

    auto lines = log_lines(dir + "/slicer_supply.log", "offset");
    if (lines.size() != 2) throw std::runtime_error("the slicer supply run gave " + std::to_string(lines.size()) + " of 2 offsets");
    std::array<double, 2> offsets{};
    for (int s = 0; s < 2; ++s) {
        offsets[s] = numbers_of(lines[s], 1)[0];
        if (std::fabs(offsets[s]) > 0.099) throw std::runtime_error("the slicer offset hit the search limit");
    }
    return offsets;
}

ModelRun run_model_per_slicer(const Corner& corner, const PulseResponse& pulse, const LargeSignalCurve& curve,
                              const std::vector<std::vector<double>>& threshold_of_code,
                              const std::array<double, slicers>& offsets, const std::string& terms,
                              const std::string& dir) {
    if (threshold_of_code.size() != slicers) throw std::runtime_error("the model needs eight threshold tables");
    std::string text = "# t_s,v_V: slicer input per unit level, from the pulse deck's +1 and -1 symbols at " +
                       corner.name + "\n";
    for (size_t i = 0; i < pulse.volts.size(); ++i)
        text += number(i * 1e-12) + "," + number(pulse.volts[i]) + "\n";
    write_text(dir + "/pulse.csv", text);

    // The pulse is taken at small swing, so the outer level is compressed by the curve alone.
    write_text(dir + "/ctle_curve.csv", curve_text(corner.name, curve));

    // dac.csv must still be there and valid beside the per-slicer tables
    for (int i = -1; i < slicers; ++i) {
        const auto& table = threshold_of_code[std::max(i, 0)];
        if (table.size() != 256) throw std::runtime_error("a threshold table is not 256 codes");
        text = "# code,v_V: threshold at the slicer input on this draw at " + corner.name + "\n";
        for (int code = 0; code < 256; ++code) text += std::to_string(code) + "," + number(table[code]) + "\n";
        write_text(dir + (i < 0 ? std::string("/dac.csv") : "/dac" + std::to_string(i) + ".csv"), text);
    }

    // These runs keep an assumed 1 mV sensitivity rather than run the resolution deck once
    // more. The trim bench takes its codes from them, and the outer-level run only tau,
    // which the model places before the bring-up.
    text = "corner = " + corner.name + "\nseed = 1\nwords = 6000\nacq_words = 512\nl_init_code = 110\n"
           "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\ndac_per_slicer = 1\n";
    for (int i = 0; i < slicers; ++i) text += "offset_v_" + std::to_string(i) + " = " + number(offsets[i]) + "\n";
    write_text(dir + "/params.txt", text + terms);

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

double threshold_common_mode(const std::vector<std::vector<double>>& vthp,
                             const std::vector<std::vector<double>>& vthn) {
    if (vthp.empty() || vthp.size() != vthn.size()) throw std::runtime_error("a DAC bank has unequal or no pins");
    double sum = 0;
    for (size_t i = 0; i < vthp.size(); ++i) {
        if (vthp[i].size() != 256 || vthn[i].size() != 256) throw std::runtime_error("a DAC is not 256 codes");
        double cm = 0.5 * (vthp[i][128] + vthn[i][128]);
        if (!std::isfinite(cm)) throw std::runtime_error("a DAC's common mode is not a number");
        sum += cm;
    }
    return sum / vthp.size();
}

std::array<std::array<double, 3>, 2> phase_thresholds(const std::vector<std::vector<double>>& tables,
                                                      const std::array<int, slicers>& codes, double offset) {
    if (tables.size() != slicers) throw std::runtime_error("the lane needs eight threshold tables");
    if (!std::isfinite(offset)) throw std::runtime_error("the front end's offset is not a number");
    std::array<std::array<double, 3>, 2> thresholds{};
    for (int phase = 0; phase < 2; ++phase)
        for (int j = 0; j < 3; ++j) {
            int slicer = 4 * phase + j;
            const auto& table = tables[slicer];
            if (table.size() != 256) throw std::runtime_error("a threshold table is not 256 codes");
            if (codes[slicer] < 0 || codes[slicer] > 255) throw std::runtime_error("a code is out of range");
            double value = table[codes[slicer]] - offset;
            if (!std::isfinite(value)) throw std::runtime_error("a threshold is not a number");
            thresholds[phase][j] = value;
        }
    return thresholds;
}

std::string slice_piece(const SubcircuitLibrary& library, const std::string& slice_deck, int seed,
                        const std::string& title) {
    Draw draw;
    draw.seed = seed;
    std::string flat = "* " + title + "\n" + flatten_deck(library, slice_deck, draw);
    for (const char* block : {"\n* xrx flattened\n", "\nN.xrx.xterm."})
        if (flat.find(block) == std::string::npos) throw std::runtime_error("the slice deck places no rx_top as xrx");
    return flat;
}

}  // namespace collevel
