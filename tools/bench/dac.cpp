// collevel_bench dac: the threshold DAC over every code, nominal and draws 1 to 4
#include "dac.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <utility>
#include <vector>

#include "corner.hpp"
#include "dac_slicer.hpp"
#include "draw.hpp"
#include "measure.hpp"
#include "mismatch.hpp"

namespace collevel {

DacFigures dac_figures(const std::vector<double>& transfer) {
    if (transfer.size() != dac_codes)
        throw std::runtime_error("DAC transfer has " + std::to_string(transfer.size()) + " of 256 codes");
    for (double v : transfer)
        if (!std::isfinite(v)) throw std::runtime_error("DAC transfer holds a value that is not a number");

    DacFigures figures;
    figures.step = -INFINITY;
    for (int code = 1; code < dac_codes; ++code) {
        double step = transfer[code] - transfer[code - 1];
        if (step < 0) ++figures.reversals;
        figures.step = std::max(figures.step, step);
    }
    for (int code = 1; code < dac_codes; ++code)
        if (std::fabs(transfer[code]) < std::fabs(transfer[figures.zero_code])) figures.zero_code = code;
    figures.range_pos = transfer[dac_codes - 1] - transfer[figures.zero_code];
    figures.range_neg = transfer[figures.zero_code] - transfer[0];
    figures.lsb = (transfer[dac_codes - 1] - transfer[0]) / (dac_codes - 1);
    return figures;
}

DacFigures worst_of(const std::vector<DacFigures>& figures) {
    if (figures.empty()) throw std::runtime_error("no DAC transfers to compare");
    DacFigures worst = figures.front();
    for (const auto& f : figures) {
        worst.reversals = std::max(worst.reversals, f.reversals);
        worst.step = std::max(worst.step, f.step);
        worst.range_pos = std::min(worst.range_pos, f.range_pos);
        worst.range_neg = std::min(worst.range_neg, f.range_neg);
        worst.lsb = std::max(worst.lsb, f.lsb);
    }
    return worst;
}

static std::string number_text(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

const std::array<std::string, dac_line_count>& dac_line_names() {
    static const std::array<std::string, dac_line_count> names = [] {
        std::array<std::string, dac_line_count> list;
        int at = 0;
        for (const char* suffix : {"", "b"})
            for (int k = 7; k >= 1; --k) list[at++] = "row" + std::to_string(k) + suffix;
        for (const char* suffix : {"", "b"})
            for (int k = 6; k >= 0; --k) list[at++] = "col" + std::to_string(k) + suffix;
        list[at++] = "b1";
        list[at++] = "b0";
        return list;
    }();
    return names;
}

std::array<bool, dac_line_count> dac_code_lines(int code) {
    if (code < 0 || code >= dac_codes) throw std::runtime_error("no DAC code " + std::to_string(code));
    int rows = code >> 5, columns = (code >> 2) & 7;
    std::array<bool, dac_line_count> lines{};
    for (int k = 7; k >= 1; --k) {
        lines[7 - k] = rows >= k;
        lines[14 - k] = rows < k;
    }
    for (int k = 6; k >= 0; --k) {
        lines[20 - k] = columns > k;
        lines[27 - k] = columns <= k;
    }
    lines[28] = code & 2;
    lines[29] = code & 1;
    return lines;
}

std::string dac_line_pins(const std::string& prefix) {
    std::string pins;
    for (const auto& name : dac_line_names()) pins += " " + prefix + name;
    return pins;
}

std::string dac_line_sources(const std::string& prefix, const std::vector<CodeChange>& changes, double edge,
                             double vdd, double ohms) {
    if (changes.empty()) throw std::runtime_error("no code for the DAC lines");
    std::vector<std::array<bool, dac_line_count>> levels;
    for (const auto& change : changes) levels.push_back(dac_code_lines(change.code));

    std::string text;
    for (int line = 0; line < dac_line_count; ++line) {
        std::string net = prefix + dac_line_names()[line];
        std::string driven = ohms > 0 ? net + "src" : net;
        std::string wave;
        for (size_t k = 1; k < changes.size(); ++k) {
            bool before = levels[k - 1][line], after = levels[k][line];
            if (before == after) continue;
            double at = changes[k].at;
            wave += "\n+ " + number_text(at) + " " + number_text(before * vdd) + " " + number_text(at + edge) + " " +
                    number_text(after * vdd);
        }
        std::string first = number_text(levels[0][line] * vdd);
        text += "V" + net + " " + driven + " 0 " + (wave.empty() ? first : "PWL(0 " + first + wave + ")") + "\n";
        if (ohms > 0) text += "R" + net + " " + driven + " " + net + " " + number_text(ohms) + "\n";
    }
    return text;
}

std::string counter_sources(const CounterTiming& timing, double vdd, int codes) {
    if (codes < 1 || codes > dac_codes) throw std::runtime_error("a counter cannot run through " + std::to_string(codes) + " codes");
    std::vector<CodeChange> changes;
    for (int code = 0; code < codes; ++code) changes.push_back({timing.start + code * timing.hold, code});
    return dac_line_sources("", changes, timing.edge, vdd, 100);
}

std::vector<double> counter_transfer(const Table& table, const std::string& positive,
                                     const std::string& negative, const CounterTiming& timing, int codes) {
    if (codes < 1 || codes > dac_codes) throw std::runtime_error("a counter cannot read " + std::to_string(codes) + " codes");
    const auto& t = table.column("time");
    const auto& p = table.column(positive);
    const auto& n = table.column(negative);
    if (t.empty() || t.back() < timing.read_at(codes - 1))
        throw std::runtime_error("the counter transient ended before code " + std::to_string(codes - 1) + " was read");
    std::vector<double> transfer;
    for (int code = 0; code < codes; ++code) {
        double at = timing.read_at(code);
        transfer.push_back(sample_at(t, p, at) - sample_at(t, n, at));
    }
    return transfer;
}

std::array<std::string, dac_line_count> copy_line_nets(int copy) {
    if (copy < 0 || copy >= dac_copies) throw std::runtime_error("no DAC copy " + std::to_string(copy));
    std::array<std::string, dac_line_count> nets;
    for (int line = 0; line < dac_line_count; ++line) {
        std::vector<bool> levels;
        for (int hold = 0; hold < copy_codes; ++hold) levels.push_back(dac_code_lines(copy * copy_codes + hold)[line]);
        if (std::count(levels.begin(), levels.end(), levels.front()) == copy_codes) {
            nets[line] = levels.front() ? "vdd" : "0";
            continue;
        }
        for (int counter = 0; counter < dac_line_count && nets[line].empty(); ++counter) {
            bool same = true;
            for (int hold = 0; hold < copy_codes && same; ++hold) same = dac_code_lines(hold)[counter] == levels[hold];
            if (same) nets[line] = dac_line_names()[counter];
        }
        if (nets[line].empty())
            throw std::runtime_error("line " + dac_line_names()[line] + " of copy " + std::to_string(copy) +
                                     " follows no counter line");
    }
    return nets;
}

std::string copy_instance(int copy) {
    std::string k = std::to_string(copy), text = "Xdac" + k;
    for (const auto& net : copy_line_nets(copy)) text += " " + net;
    return text + " vcs vthp" + k + " vthn" + k + " vdddac 0 tdac\n";
}

std::vector<double> copies_transfer(const Table& table, const CounterTiming& timing) {
    std::vector<double> transfer;
    for (int copy = 0; copy < dac_copies; ++copy) {
        std::string k = std::to_string(copy);
        auto part = counter_transfer(table, "v(vthp" + k + ")", "v(vthn" + k + ")", timing, copy_codes);
        transfer.insert(transfer.end(), part.begin(), part.end());
    }
    return transfer;
}

}  // namespace collevel

namespace collevel {
namespace {

// Five time constants of the output pole at the slowest corner (about 0.9 ns at ss). A
// shorter hold reads low: at 3.5 ns code 255 came 0.07 mV under its operating point at tt.
constexpr double hold_time = 4.5e-9;
constexpr int draws = 4;

// A 1 Gohm shunt lets the first operating point solve at ss_cold, where the thermal nodes
// of the source instances leave the matrix singular. It takes under 1 nA from any node,
// against 69 nA in one source instance.
const std::string tolerances = ".options method=trap reltol=1e-4 klu rshunt=1e9";

// The first try goes straight to source stepping for its operating point. At ss_hot
// Newton and both kinds of gmin stepping failed before source stepping solved, about
// 45 CPU-s a device set, while source stepping alone solves every set at every corner
// in 1 to 4 CPU-s.
const std::string first_options = tolerances + " noopiter gminsteps=0";

// Counter sources of the lines that some copy follows
std::string used_counter_sources(const CounterTiming& timing, double vdd) {
    std::set<std::string> used;
    for (int copy = 0; copy < dac_copies; ++copy)
        for (const auto& net : copy_line_nets(copy))
            if (net != "vdd" && net != "0") used.insert(net);
    std::istringstream all(counter_sources(timing, vdd, copy_codes));
    std::string text, line;
    bool keep = false;
    while (std::getline(all, line)) {
        if (line.rfind("+", 0) != 0) {
            std::string name = line.substr(1, line.find(' ') - 1);
            keep = used.count(name) > 0;
        }
        if (keep) text += line + "\n";
    }
    return text;
}

std::string bench_deck(const Corner& corner, const CounterTiming& timing, const std::string& title) {
    double stop = timing.read_at(copy_codes - 1) + 20e-12;
    std::string deck = "* collevel-rx threshold DAC, four copies on one reference, " + title + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n";
    deck += ".param wirescale=1\n";
    deck += first_options + "\n";
    deck += "Vdd vdd 0 {vdd}\nVdddac vdddac 0 {vdd}\nVddref vddref 0 {vdd}\n";
    deck += "Iref 0 iref 50u\nRref iref 0 100k\n";
    deck += "Xbias iref vbn_ctle vbn_dac vdd 0 bias\n";
    deck += "Xref vbn_dac vcs vddref 0 tdac_ref\n";
    deck += used_counter_sources(timing, corner.vdd);

    // The copies carry no slicer. Its gates draw no current, so as a load it only slows
    // the pole.
    std::set<std::string> wired = {"vcs", "vbn_dac"};
    std::string saves = " v(vcs)";
    for (int copy = 0; copy < dac_copies; ++copy) {
        std::string k = std::to_string(copy);
        deck += copy_instance(copy);
        for (const auto& net : copy_line_nets(copy))
            if (net != "vdd" && net != "0") wired.insert(net);
        wired.insert("vthp" + k);
        wired.insert("vthn" + k);
        saves += " v(vthp" + k + ") v(vthn" + k + ")";
    }
    for (const auto& net : wired) deck += "Cw" + net + " " + net + " 0 {wire*wirescale}\n";
    deck += ".tran " + number_text(timing.hold / 8) + " " + number_text(stop) + " 0 1n\n";
    deck += ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata dac.txt" + saves +
            " i(vdddac) i(vddref)\necho analysis_done\n.endc\n.end\n";
    return deck;
}

void print_figure(const std::string& name, double value) { std::cout << name << " = " << number_text(value) << "\n"; }

}  // namespace

DacRun run_dac_counter(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& folder) {
    CounterTiming timing;
    timing.hold = hold_time;
    for (const char* cell : {"bias", "tdac_ref", "tdac"})
        if (!library.has(cell)) throw std::runtime_error(std::string("the netlist has no ") + cell);
    std::string dir = make_folder(corner.dir, folder);
    Draw draw;
    draw.seed = seed;

    // Every copy draws as slicer 0's DAC in the slice, so the copies hold the same devices.
    draw.alias = {{"xbias", "xrx.xbias"}, {"xref", "xrx.xref"}};
    for (int copy = 0; copy < dac_copies; ++copy) draw.alias["xdac" + std::to_string(copy)] = "xrx.xdac0";
    std::string deck = bench_deck(corner, timing, seed == 0 ? "nominal devices" : "mismatch draw " + std::to_string(seed));
    std::string flat = flatten_deck(library, deck, draw);
    write_text(dir + "/dac.sp", flat);

    // Now and then a device goes to NaN in the middle of the count (draw 2 at ff_cold
    // stopped at code 245 with gear steps), and on draw 4 at ss_cold the first operating
    // point failed under KLU with either method. A failed count runs again with ngspice's
    // whole chain of operating-point methods, then with gear steps, then with trapezoidal
    // steps on the Sparse solver, and the last failure stands.
    size_t options_at = flat.find(first_options);
    if (options_at == std::string::npos) throw std::runtime_error("the DAC deck lost its options line");
    const std::vector<std::pair<std::string, std::string>> attempts = {
        {"dac", first_options},
        {"dac_gmin", tolerances},
        {"dac_gear", ".options method=gear reltol=1e-4 klu rshunt=1e9"},
        {"dac_sparse", ".options method=trap reltol=1e-4 rshunt=1e9"}};
    for (size_t i = 0; i < attempts.size(); ++i) {
        std::string text = flat;
        text.replace(options_at, first_options.size(), attempts[i].second);
        write_text(dir + "/" + attempts[i].first + ".sp", text);
        try {
            run_ngspice(dir, attempts[i].first + ".sp", "dac.log");
            break;
        } catch (const std::exception&) {
            if (i + 1 == attempts.size()) throw;
            std::rename((dir + "/dac.log").c_str(), (dir + "/" + attempts[i].first + "_failed.log").c_str());
        }
    }

    Table table = read_wrdata(dir + "/dac.txt");
    DacRun result;
    result.transfer = copies_transfer(table, timing);
    const auto& t = table.column("time");
    int middle = dac_codes / 2;
    double at = timing.read_at(middle % copy_codes);
    std::string k = std::to_string(middle / copy_codes);
    result.common_mode = 0.5 * (sample_at(t, table.column("v(vthp" + k + ")"), at) +
                                sample_at(t, table.column("v(vthn" + k + ")"), at));
    result.vcs = sample_at(t, table.column("v(vcs)"), at);

    // Every hold has each copy at a code of its own, so the sum over the holds is one
    // DAC's sum over all 256 codes.
    double dac_current = 0, reference_current = 0;
    for (int hold = 0; hold < copy_codes; ++hold) {
        dac_current -= sample_at(t, table.column("i(vdddac)"), timing.read_at(hold));
        reference_current -= sample_at(t, table.column("i(vddref)"), timing.read_at(hold));
    }
    result.dac_power = corner.vdd * dac_current / dac_codes;
    result.reference_power = corner.vdd * reference_current / copy_codes;
    return result;
}

namespace {

// The slicer's threshold is searched on nominal devices at these codes, and every set's
// transfer is read through the curve they give. Searches from code 128 outwards, each
// starting from the slope of the two before.
const std::vector<int> knot_codes = {0, 32, 64, 96, 128, 160, 192, 224, 255};

// A draw's own DAC drives slicer 0 in a search of its own at an end code when its range
// through the curve lies within this band of the smallest.
constexpr double direct_band = 3e-3;

const char* const bench_cells[] = {"bias", "tdac_ref", "tdac", "rx_term", "ctle", "slicer", "srlatch", "ckbuf"};

std::string set_suffix(int seed) { return seed == 0 ? "_nominal" : "_draw" + std::to_string(seed); }

// A search, and once more with a longer run and a wider first step when it ends unsettled
ThresholdReading search_with_retry(const Corner& corner, const SubcircuitLibrary& library, int seed,
                               ThresholdSearch search, const SliceSide& side, const std::string& dir) {
    try {
        return run_threshold_search(corner, library, seed, search, side, dir);
    } catch (const std::exception& first) {
        std::cerr << "search retried: " << first.what() << "\n";
        search.clocks = 96;
        search.averaged = 48;
        search.first_step *= 2;
        return run_threshold_search(corner, library, seed, search, side, make_folder(dir, "retry"));
    }
}

// Knots of the nominal set, from code 128 outwards in two chains that run side by side
std::vector<ThresholdReading> search_knots(const Corner& corner, const SubcircuitLibrary& library,
                                       const std::vector<double>& transfer, const SliceSide& side,
                                       const std::string& dir) {
    std::vector<ThresholdReading> knots(knot_codes.size());
    size_t middle = std::find(knot_codes.begin(), knot_codes.end(), 128) - knot_codes.begin();
    ThresholdSearch first;
    first.code = 128;
    first.prior = transfer[128];
    knots[middle] = search_with_retry(corner, library, 0, first, side, dir);

    std::string failures[2];
    auto chain = [&](int direction, int slot) {
        try {
            for (int i = (int)middle + direction; i >= 0 && i < (int)knot_codes.size(); i += direction) {
                int before = i - direction, code = knot_codes[i];
                double slope = 1;
                if (before != (int)middle) {
                    int older = before - direction;
                    slope = (knots[before].threshold - knots[older].threshold) /
                            (transfer[knot_codes[before]] - transfer[knot_codes[older]]);
                }
                ThresholdSearch search;
                search.code = code;
                search.prior = knots[before].threshold + slope * (transfer[code] - transfer[knot_codes[before]]);
                knots[i] = search_with_retry(corner, library, 0, search, side, dir);
            }
        } catch (const std::exception& error) {
            failures[slot] = error.what();
        }
    };
    std::thread up(chain, +1, 0), down(chain, -1, 1);
    up.join();
    down.join();
    for (const auto& failure : failures)
        if (!failure.empty()) throw std::runtime_error("threshold knot: " + failure);
    return knots;
}

}  // namespace

int dac_bench() {
    Corner corner = corner_from_environment();
    SubcircuitLibrary library;
    library.add_file(corner.netlist);
    for (const char* cell : bench_cells)
        if (!library.has(cell)) throw std::runtime_error(std::string("the netlist has no ") + cell);

    // every code of the DAC's own output on each device set
    std::vector<DacRun> runs;
    std::vector<DacFigures> output;
    for (int seed = 0; seed <= draws; ++seed) {
        double cpu_before = cpu_seconds();
        runs.push_back(run_dac_counter(corner, library, seed, seed == 0 ? "dac_nominal" : "dac_draw" + std::to_string(seed)));
        output.push_back(dac_figures(runs.back().transfer));
        std::string suffix = set_suffix(seed);
        print_figure("output_step_mv" + suffix, output.back().step * 1e3);
        print_figure("output_range_pos_mv" + suffix, output.back().range_pos * 1e3);
        print_figure("output_range_neg_mv" + suffix, output.back().range_neg * 1e3);
        print_figure("output_lsb_mv" + suffix, output.back().lsb * 1e3);
        print_figure("cpu_count_s" + suffix, cpu_seconds() - cpu_before);
    }
    const DacRun& nominal = runs.front();

    // slicer 0's threshold on its own DAC, at the front end's output common mode
    double cpu_before = cpu_seconds();
    FrontEnd front = measure_front_end(corner, library, 0, make_folder(corner.dir, "dac_front_end"));
    SliceSide side{front.output_cm, nominal.common_mode, nominal.vcs};
    auto knots = search_knots(corner, library, nominal.transfer, side, make_folder(corner.dir, "dac_knots"));
    std::vector<double> x, y;
    for (size_t i = 0; i < knot_codes.size(); ++i) {
        int code = knot_codes[i];
        x.push_back(nominal.transfer[code]);
        y.push_back(knots[i].threshold);
        std::string c = "_code" + std::to_string(code);
        print_figure("threshold_mv" + c, knots[i].threshold * 1e3);
        print_figure("threshold_gain" + c, knots[i].threshold / nominal.transfer[code]);
        print_figure("search_spread_mv" + c, knots[i].spread * 1e3);
    }
    ThresholdCurve curve = threshold_curve(x, y);
    print_figure("cpu_knots_s", cpu_seconds() - cpu_before);

    // every set through the curve, and the sets nearest the smallest range on their own DAC
    std::vector<std::vector<double>> thresholds;
    std::vector<DacFigures> input;
    std::vector<double> pos, neg;
    for (const auto& run : runs) {
        thresholds.push_back(slicer_transfer(curve, run.transfer));
        input.push_back(dac_figures(thresholds.back()));
        pos.push_back(input.back().range_pos);
        neg.push_back(input.back().range_neg);
    }
    cpu_before = cpu_seconds();
    for (int end : {255, 0}) {
        for (size_t s : sets_near_worst(end == 255 ? pos : neg, direct_band)) {
            if (s == 0) continue;
            int seed = s;
            ThresholdSearch search;
            search.code = end;
            search.prior = thresholds[s][end];
            SliceSide own{front.output_cm, runs[s].common_mode, runs[s].vcs};
            double trip = search_with_retry(corner, library, seed, search, own,
                                            make_folder(corner.dir, "dac_direct" + set_suffix(seed))).threshold;
            double zero = thresholds[s][input[s].zero_code];
            if (end == 255) input[s].range_pos = trip - zero;
            else input[s].range_neg = zero - trip;
            print_figure("direct_threshold_mv_code" + std::to_string(end) + set_suffix(seed), trip * 1e3);
            print_figure("curve_threshold_mv_code" + std::to_string(end) + set_suffix(seed), thresholds[s][end] * 1e3);
        }
    }
    print_figure("cpu_direct_s", cpu_seconds() - cpu_before);

    for (int seed = 0; seed <= draws; ++seed) {
        std::string suffix = set_suffix(seed);
        const DacFigures& f = input[seed];
        print_figure("step_mv" + suffix, f.step * 1e3);
        print_figure("range_pos_mv" + suffix, f.range_pos * 1e3);
        print_figure("range_neg_mv" + suffix, f.range_neg * 1e3);
        print_figure("reversals" + suffix, f.reversals);
        print_figure("lsb_mv" + suffix, f.lsb * 1e3);
        print_figure("zero_code" + suffix, f.zero_code);
    }

    DacFigures worst = worst_of(input), worst_output = worst_of(output);
    print_figure("reversals", worst.reversals);
    print_figure("step_mv", worst.step * 1e3);
    print_figure("range_pos_mv", worst.range_pos * 1e3);
    print_figure("range_neg_mv", worst.range_neg * 1e3);
    print_figure("lsb_mv", worst.lsb * 1e3);
    print_figure("output_reversals", worst_output.reversals);
    print_figure("output_step_mv", worst_output.step * 1e3);
    print_figure("output_range_pos_mv", worst_output.range_pos * 1e3);
    print_figure("output_range_neg_mv", worst_output.range_neg * 1e3);
    print_figure("input_cm_v", front.output_cm);
    print_figure("common_mode_v", nominal.common_mode);
    print_figure("power_uw", (nominal.dac_power + nominal.reference_power / 8) * 1e6);
    print_figure("reference_power_uw", nominal.reference_power * 1e6);
    write_simulation_costs(corner.dir + "/ngspice_cpu.txt");
    print_figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace collevel
