// Slicer threshold as the real DAC output makes it, against ideal threshold sources
#include "kick.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>
#include <thread>

#include "characterise.hpp"
#include "dac.hpp"
#include "draw.hpp"
#include "measure.hpp"

namespace collevel {

double slot_density(const std::string& slots) {
    double ones = 0;
    int probes = 0;
    for (char slot : slots) {
        if (slot == 'p') {
            ones += 0.5;
            ++probes;
        } else if (slot == '1') {
            ones += 1;
        } else if (slot != '0') {
            throw std::runtime_error("unknown slot '" + std::string(1, slot) + "' in " + slots);
        }
    }
    if (probes == 0) throw std::runtime_error("the slots " + slots + " hold no probe");
    return ones / slots.size();
}

std::vector<int> probe_clocks(const KickCase& kick) {
    slot_density(kick.slots);
    std::vector<int> clocks;
    for (int k = 0; k < kick.clocks; ++k)
        if (kick.slots[k % kick.slots.size()] == 'p') clocks.push_back(k);
    if (clocks.empty()) throw std::runtime_error("the " + kick.name + " run has no probe clock");
    return clocks;
}

namespace {

constexpr double step_ramp = 2e-12;
constexpr double source_edge = 15e-12;
constexpr double search_farad = 1e-12;

double clock_start(int clock) { return kick_clock_start + clock * clock_period; }

std::string exact(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string points_text(const std::vector<std::pair<double, double>>& points) {
    std::string text;
    for (const auto& [t, v] : points) text += (text.empty() ? "" : " ") + number(t) + " " + number(v);
    return text;
}

}  // namespace

std::vector<double> probe_steps(const KickCase& kick) {
    if (!(kick.first_step > 0) || !(kick.step_ratio > 0) || !(kick.step_ratio < 1))
        throw std::runtime_error("the " + kick.name + " search has no step schedule");
    std::vector<double> steps;
    for (int clock : probe_clocks(kick)) {
        bool held = clock_start(clock) < probe_hold || steps.empty();
        steps.push_back(held ? kick.first_step : kick.step_ratio * steps.back());
    }
    return steps;
}

std::vector<std::pair<double, double>> step_points(const KickCase& kick) {
    std::vector<std::pair<double, double>> points = {{0, 0}};
    auto probes = probe_clocks(kick);
    auto steps = probe_steps(kick);
    for (size_t k = 0; k < probes.size(); ++k) {
        double start = clock_start(probes[k]), step = steps[k];
        points.push_back({start + kick_step_from, 0});
        points.push_back({start + kick_step_from + step_ramp, step});
        points.push_back({start + kick_step_to - step_ramp, step});
        points.push_back({start + kick_step_to, 0});
    }
    return points;
}

std::string search_level_sources(const std::vector<std::pair<double, double>>& step_points, double window,
                                 double prior, double vdd) {
    std::string text = "Vstep step 0 PWL(" + points_text(step_points) + ")\n";
    text += "Bdecision decision 0 V = (v(q) - v(qb)) / " + number(vdd) + "\n";
    text += "Csearch search 0 " + number(search_farad) + "\nRsearch search 0 1e12\n";
    text += "Bsearch 0 search I = -" + number(search_farad / window) + " * v(step) * v(decision)\n";
    return text + "Blevel level 0 V = " + number(prior) + " + v(search)\n";
}

std::string kick_stimulus(const KickCase& kick, double input_cm, double vdd, double source_ohms) {
    // Each clock's data offset is set up 55 ps before its edge, after the last step settled.
    std::vector<std::pair<double, double>> pattern;
    for (int k = 0; k < kick.clocks; ++k) {
        char slot = kick.slots[k % kick.slots.size()];
        double offset = slot == 'p' ? 0 : slot == '1' ? kick.overdrive : -kick.overdrive;
        if (k == 0) {
            pattern.push_back({0, offset});
            continue;
        }
        double at = clock_start(k) - 55e-12;
        pattern.push_back({at, pattern.back().second});
        pattern.push_back({at + source_edge, offset});
    }

    double area = kick_step_to - kick_step_from - step_ramp;
    std::string text = "* bench clock through 50 ohm\n";
    text += "Vclk clksrc 0 PULSE(0 " + number(vdd) + " " + number(kick_clock_start) + " " + number(source_edge) + " " +
            number(source_edge) + " " + number(clock_period / 2 - source_edge) + " " + number(clock_period) + ")\n";
    text += "Rclk clksrc clk 50\n";
    text += "* data offsets of the pattern, zero at the probes\n";
    text += "Vpattern pattern 0 PWL(" + points_text(pattern) + ")\n";
    text += "* search: after each probe the level moves against its decision by the probe's step\n";
    text += search_level_sources(step_points(kick), area, kick.prior, vdd);
    text += "* input through the front end's output resistance\n";
    text += "Bip ipsrc 0 V = " + number(input_cm) + " + (v(level) + v(pattern)) / 2\n";
    text += "Bin insrc 0 V = " + number(input_cm) + " - (v(level) + v(pattern)) / 2\n";
    text += "Rip ipsrc vip " + number(source_ohms) + "\nRin insrc vin " + number(source_ohms) + "\n";
    return text;
}

SearchResult read_search(const Table& record, const KickCase& kick, double vdd) {
    const auto& t = record.column("time");
    const auto& q = record.column("v(q)");
    const auto& qb = record.column("v(qb)");
    const auto& level = record.column("v(level)");
    if (kick.clocks < 2) throw std::runtime_error("the " + kick.name + " run has fewer than two clocks");
    if (t.empty() || std::fabs(t.front()) > 1e-15)
        throw std::runtime_error("the " + kick.name + " record does not start at the operating point");
    if (t.back() < clock_start(kick.clocks - 1) + kick_read_at - 1e-15)
        throw std::runtime_error("the " + kick.name + " record ends before its last clock is read");

    SearchResult result;
    result.vthp = record.column("v(vthp)").front();
    result.vthn = record.column("v(vthn)").front();
    int ones = 0, counted = 0;
    for (int k = 0; k < kick.clocks; ++k) {
        double at = clock_start(k) + kick_read_at;
        double difference = sample_at(t, q, at) - sample_at(t, qb, at);
        if (!std::isfinite(difference) || std::fabs(difference) < vdd / 2)
            throw std::runtime_error("clock " + std::to_string(k) + " of the " + kick.name + " run left no decision");
        result.decisions.push_back(difference > 0);
        if (2 * k >= kick.clocks) {
            ones += result.decisions.back();
            ++counted;
        }
    }
    result.density = double(ones) / counted;

    // the last probe of each decision
    double below = NAN, above = NAN;
    for (int k : probe_clocks(kick)) {
        double level_seen = sample_at(t, level, clock_start(k) + kick_level_at);
        (result.decisions[k] ? above : below) = level_seen;
    }
    std::string run = "the " + kick.name + " run";
    if (std::isnan(above) || std::isnan(below))
        throw std::runtime_error("every probe of " + run + " decided " + (std::isnan(above) ? "0" : "1") +
                                 ", so its threshold lies beyond the search");
    if (below > above)
        throw std::runtime_error("the last probe of " + run + " to decide 0 sat above the last to decide 1, "
                                 "so its threshold moved faster than the search");
    result.threshold = (above + below) / 2;
    result.uncertainty = (above - below) / 2;
    if (result.uncertainty > kick_bracket_limit)
        throw std::runtime_error(run + " ended on a bracket of " + number(2e3 * result.uncertainty) + " mV");
    for (double v : {result.vthp, result.vthn})
        if (!std::isfinite(v)) throw std::runtime_error(run + " recorded pins that are not numbers");
    return result;
}

std::map<std::string, std::string> held_line_ties(int code) {
    auto levels = dac_code_lines(code);
    const auto& names = dac_line_names();
    std::map<std::string, std::string> ties;
    for (int line = 0; line < dac_line_count; ++line)
        for (int first = 0; first < line; ++first)
            if (levels[first] == levels[line]) {
                ties[names[line]] = names[first];
                break;
            }
    return ties;
}

namespace {

// The CTLE's output resistance a side, for loads near 150 ohm
constexpr double front_end_ohms = 170;

// The slicer on its own DAC (the cell `dac`), or on ideal sources when pins are given; a
// search, or the DAC's operating point alone
std::string kick_deck(const Corner& corner, const KickCase& kick, const std::string& dac, double vcs,
                      double input_cm, const std::array<double, 2>* pins, bool search) {
    std::string deck = "* collevel-rx slicer kickback, " + kick.name + " at code " + std::to_string(kick.code) + ", " +
                       (pins ? "ideal threshold sources" : "its own DAC") + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".options rshunt=1e10 klu\n";
    deck += "Vdd vdd 0 {vdd}\n";
    std::vector<std::string> wired = {"vthp", "vthn", "vip", "vin", "clk", "outp", "outn", "q", "qb"};
    if (pins) {
        deck += "Vthp vthp 0 " + exact((*pins)[0]) + "\nVthn vthn 0 " + exact((*pins)[1]) + "\n";
    } else {
        // The reference's loop and its 2 pF hold vcs against the kick, so a source at its
        // operating point stands in for the reference, at a quarter less CPU.
        deck += "Vcs vcs 0 " + exact(vcs) + "\n";
        deck += dac_line_sources("", {{0, kick.code}}, 0, corner.vdd, 100);
        deck += "Xdac0" + dac_line_pins("") + " vcs vthp vthn vdd 0 " + dac + "\n";
        for (const auto& line : dac_line_names()) wired.push_back(line);
        wired.push_back("vcs");
    }
    deck += kick_stimulus(kick, input_cm, corner.vdd, front_end_ohms);
    deck += "Xsl0 vip vin vthp vthn clk outp outn vdd 0 slicer\n";
    deck += "Xsr0 outn outp q qb vdd 0 srlatch\n";
    for (const auto& net : wired) deck += "Cw" + net + " " + net + " 0 {wire*wirescale}\n";
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n";
    if (search)
        deck += "tran 1p " + number(clock_start(kick.clocks)) + " 0 2p\n"
                "wrdata search.txt v(q) v(qb) v(level) v(vthp) v(vthn)\n";
    else
        deck += "op\nwrdata pins.txt v(vthp) v(vthn)\n";
    deck += "echo analysis_done\n.endc\n.end\n";
    return deck;
}

std::string run_kick_deck(const Corner& corner, const SubcircuitLibrary& library, const KickCase& kick, double vcs,
                          double input_cm, const std::array<double, 2>* pins, bool search, const std::string& dir) {
    std::string folder = make_folder(dir, kick.name + (pins ? "_ideal" : search ? "_dac" : "_pins"));
    std::string output = folder + (search ? "/search.txt" : "/pins.txt");
    std::remove(output.c_str());

    // The code holds still, so the units of a row whose column lines sit at one level carry
    // equal voltages on nominal devices, and each such group runs as one instance.
    SubcircuitLibrary cells = library;
    cells.add_merged("tdac", "tdac_held", held_line_ties(kick.code));
    Draw nominal = slice_draw(0, 1);
    write_text(folder + "/kick.sp",
               flatten_deck(cells, kick_deck(corner, kick, "tdac_held", vcs, input_cm, pins, search), nominal));
    run_ngspice(folder, "kick.sp", "kick.log");
    return output;
}

// The DAC's operating point first, then the search on ideal sources at those pins, and the
// search on the DAC from the ideal threshold, so the DAC's search only has the shift to find
KickRun run_case(const Corner& corner, const SubcircuitLibrary& library, KickCase kick, double vcs, double input_cm,
                 const std::string& dir) {
    Table point = read_wrdata(run_kick_deck(corner, library, kick, vcs, input_cm, nullptr, false, dir), 1);
    std::array<double, 2> pins = {point.column("v(vthp)").front(), point.column("v(vthn)").front()};

    KickRun run;
    run.ideal = read_search(read_wrdata(run_kick_deck(corner, library, kick, vcs, input_cm, &pins, true, dir)), kick,
                            corner.vdd);
    kick.prior = run.ideal.threshold;
    run.kick = kick;
    run.dac = read_search(read_wrdata(run_kick_deck(corner, library, kick, vcs, input_cm, nullptr, true, dir)), kick,
                          corner.vdd);
    if (std::fabs(run.dac.vthp - pins[0]) > 1e-5 || std::fabs(run.dac.vthn - pins[1]) > 1e-5)
        throw std::runtime_error("the " + kick.name + " search started away from the DAC's operating point");
    return run;
}

int nearest_code(const std::vector<double>& table, double target) {
    int best = 0;
    for (int code = 1; code < (int)table.size(); ++code)
        if (std::fabs(table[code] - target) < std::fabs(table[best] - target)) best = code;
    return best;
}

}  // namespace

std::vector<KickRun> measure_kick(const Corner& corner, const SubcircuitLibrary& library,
                                  const std::vector<KickCase>& cases, double vcs, double input_cm,
                                  const std::string& dir) {
    if (!(vcs > 0) || !std::isfinite(input_cm))
        throw std::runtime_error("the kickback runs need vcs and a common mode");
    std::vector<KickRun> runs(cases.size());
    std::vector<std::string> failures(cases.size());
    for (size_t first = 0; first < cases.size(); first += 2) {
        std::vector<std::thread> workers;
        for (size_t i = first; i < std::min(first + 2, cases.size()); ++i)
            workers.emplace_back([&, i] {
                try {
                    runs[i] = run_case(corner, library, cases[i], vcs, input_cm, dir);
                } catch (const std::exception& error) {
                    failures[i] = error.what();
                }
            });
        for (auto& worker : workers) worker.join();
    }
    for (const auto& failure : failures)
        if (!failure.empty()) throw std::runtime_error("kickback run: " + failure);
    return runs;
}

std::vector<KickCase> kick_cases(const std::vector<double>& table, int zero_code, double level) {
    if (table.size() != 256) throw std::runtime_error("threshold table is not 256 codes");
    if (zero_code < 0 || zero_code > 255) throw std::runtime_error("the zero code is out of range");
    if (!std::isfinite(level) || level <= 0) throw std::runtime_error("the outer level is not positive");
    for (double v : table)
        if (!std::isfinite(v)) throw std::runtime_error("the threshold table holds a value that is not a number");

    // Calibration decides on inputs close to its threshold, and in operation every data
    // clock is at least L/3 from the nearest threshold. At the zero code the pins are
    // balanced and barely move, so calibration's search shrinks faster. The unbalanced
    // pins of hi and err keep moving for about 3 ns, because their common mode settles
    // slower than their difference, and err has a probe only every fourth clock, so its
    // steps are the largest. Every probe follows a data clock, never the operating point.
    int hi = nearest_code(table, operating_target(2, level));
    int err = nearest_code(table, operating_target(3, level));
    return {{"cal", zero_code, "10p", 24, table[zero_code], 10e-3, 1e-3, 0.5},
            {"hi", hi, "0p", 28, table[hi], level / 3, 1.5e-3, 0.7},
            {"err", err, "000p", 40, table[err], level / 3, 2e-3, 0.7}};
}

KickShifts kick_shifts(const std::vector<KickRun>& runs) {
    KickShifts shifts;
    bool cal = false, hi = false, err = false;
    for (const auto& run : runs) {
        double shift = run.shift();
        if (!std::isfinite(shift)) throw std::runtime_error("the " + run.kick.name + " shift is not a number");
        const std::string& name = run.kick.name;
        if (name == "cal" && !cal) shifts.cal = shift, cal = true;
        else if (name == "hi" && !hi) shifts.hi = shift, hi = true;
        else if (name == "err" && !err) shifts.err = shift, err = true;
        else throw std::runtime_error("no role for the kickback run " + name);
    }
    if (!cal || !hi || !err) throw std::runtime_error("a role has no kickback run");
    shifts.lo = -shifts.hi;
    return shifts;
}

double role_shift(const KickShifts& shifts, int slicer) {
    if (slicer < 0) throw std::runtime_error("no slicer " + std::to_string(slicer));
    switch (slicer % 4) {
        case 0: return shifts.lo;
        case 1: return shifts.cal;
        case 2: return shifts.hi;
        default: return shifts.err;
    }
}

void add_kick_shifts(DrawErrors& errors, const KickShifts& shifts) {
    if (errors.residual.size() != errors.operating.size())
        throw std::runtime_error("a draw has unequal residual and operating lists");
    for (size_t i = 0; i < errors.residual.size(); ++i) {
        errors.residual[i] += shifts.cal;
        errors.operating[i] += role_shift(shifts, i);
    }
}

KickStage measure_kick_stage(const Corner& corner, const SubcircuitLibrary& library, const std::vector<double>& table,
                             int zero_code, double level, double vcs, double input_cm, const std::string& dir) {
    KickStage stage;
    double before = cpu_seconds();
    stage.runs = measure_kick(corner, library, kick_cases(table, zero_code, level), vcs, input_cm, dir);
    stage.cpu = cpu_seconds() - before;
    stage.shifts = kick_shifts(stage.runs);
    return stage;
}

void print_kick(const KickStage& stage) {
    auto print = [](const std::string& name, double value) { std::cout << name << " = " << number(value) << "\n"; };
    for (const auto& run : stage.runs) {
        std::string name = run.kick.name;
        print("kick_code_" + name, run.kick.code);
        print("kick_density_" + name, run.dac.density);
        print("kick_threshold_" + name + "_mv", run.dac.threshold * 1e3);
        print("kick_ideal_" + name + "_mv", run.ideal.threshold * 1e3);
        print("kick_uncertainty_" + name + "_mv", run.uncertainty() * 1e3);
    }
    print("kick_shift_cal_mv", stage.shifts.cal * 1e3);
    print("kick_shift_lo_mv", stage.shifts.lo * 1e3);
    print("kick_shift_mid_mv", stage.shifts.cal * 1e3);
    print("kick_shift_hi_mv", stage.shifts.hi * 1e3);
    print("kick_shift_err_mv", stage.shifts.err * 1e3);
    print("kick_cpu_s", stage.cpu);
}

}  // namespace collevel
