// DAC bank of the slice on one mismatch draw
#include "dac_bank.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterise.hpp"
#include "dac.hpp"
#include "draw.hpp"
#include "measure.hpp"

namespace collevel {

bool feeds_vthn(int element, int code) {
    if (element < 0 || element >= dac_elements || code < 0 || code >= dac_codes)
        throw std::runtime_error("no DAC element " + std::to_string(element) + " at code " + std::to_string(code));
    if (element == 63) return code & 2;
    if (element == 64) return code & 1;

    // Units fill row by row, and a row's fixed source joins with the first unit of the next
    // row, so unit 8r + c is on when the unary count is above 8r + c.
    return element < (code >> 2);
}

int steering_path(int element, int code) {
    feeds_vthn(element, code);
    int column = element % 8;
    if (element >= 63 || column == 7) return 0;
    int columns = (code >> 2) & 7;
    return columns > column ? 0 : 1;
}

std::vector<std::string> element_devices(int dac, int element) {
    if (element < 0 || element >= dac_elements) throw std::runtime_error("no DAC element " + std::to_string(element));
    std::string prefix = "@n.xdac" + std::to_string(dac) + ".";
    if (element == 63) return {prefix + "nbit1a[ids]", prefix + "nbit1b[ids]"};
    if (element == 64) return {prefix + "nbit0[ids]"};
    std::string unit = prefix + "xunit" + std::to_string(element / 8) + std::to_string(element % 8) + ".nsource";
    return {unit + "1[ids]", unit + "2[ids]", unit + "3[ids]", unit + "4[ids]"};
}

int element_bus(int element, int code) {
    bool on = feeds_vthn(element, code);
    if (element >= 63) return on ? 0 : 8;
    int row = element / 8;
    if (element % 8 == 7) return row + 1;
    return row + steering_path(element, code);
}

bool bus_on_vthn(int bus, int code) {
    if (bus < 0 || bus >= dac_buses || code < 0 || code >= dac_codes)
        throw std::runtime_error("no DAC bus " + std::to_string(bus) + " at code " + std::to_string(code));
    return bus < 8 && bus <= (code >> 5);
}

double Curve::at(double v) const {
    if (x.empty() || x.size() != y.size()) throw std::runtime_error("a curve of the DAC model has no samples");
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    size_t high = std::upper_bound(x.begin(), x.end(), v) - x.begin();
    size_t low = high - 1;
    double f = (v - x[low]) / (x[high] - x[low]);
    return y[low] + f * (y[high] - y[low]);
}

Curve curve_from(std::vector<std::pair<double, double>> samples) {
    std::sort(samples.begin(), samples.end());
    Curve curve;
    for (const auto& [x, y] : samples) {
        if (!std::isfinite(x) || !std::isfinite(y)) throw std::runtime_error("a DAC model sample is not a number");
        if (!curve.x.empty() && x - curve.x.back() < 1e-6) continue;
        curve.x.push_back(x);
        curve.y.push_back(y);
    }
    return curve;
}

double element_current(const UnitCurrents& units, int element, int path, double bus_volts) {
    return units.current[element][path] / units.shape.at(units.bus_volts[element][path]) * units.shape.at(bus_volts);
}

void build_transfer(const UnitCurrents& units, std::vector<double>& vthp, std::vector<double>& vthn) {
    vthp.assign(dac_codes, 0);
    vthn.assign(dac_codes, 0);
    for (int code = 0; code < dac_codes; ++code) {
        double p = units.vdd, n = units.vdd;

        // A unit moves by about 1 % over the whole range, so a few passes settle it.
        for (int pass = 0; pass < 6; ++pass) {
            double into_p = 0, into_n = 0;
            for (int e = 0; e < dac_elements; ++e) {
                int bus = element_bus(e, code);
                bool side_n = feeds_vthn(e, code);
                double output = side_n ? n : p;
                const Curve& drop = units.drop[bus][side_n];
                double volts = output - (drop.x.empty() ? 0.0 : drop.at(output));
                (side_n ? into_n : into_p) += element_current(units, e, steering_path(e, code), volts);
            }
            double top = units.vdd - units.rcommon * (into_p + into_n);
            p = top - units.rload_p * into_p;
            n = top - units.rload_n * into_n;
        }
        vthp[code] = p;
        vthn[code] = n;
    }
}

BankReading read_bank(const Table& table, double at, const std::vector<int>& codes) {
    const auto& t = table.column("time");
    if (t.empty() || at < t.front() - 1e-15 || at > t.back() + 1e-15)
        throw std::runtime_error("the bank's record does not reach " + number(at) + " s");
    auto value = [&](const std::string& name) {
        double v = sample_at(t, table.column(name), at);
        if (!std::isfinite(v)) throw std::runtime_error(name + " is not a number in the bank's record");
        return v;
    };

    BankReading reading;
    reading.codes = codes;
    reading.vdd = value("v(vdd)");
    for (size_t i = 0; i < codes.size(); ++i) {
        std::string s = std::to_string(i);
        reading.vthp.push_back(value("v(vthp" + s + ")"));
        reading.vthn.push_back(value("v(vthn" + s + ")"));
        // A DAC whose loads hang straight from vdd has no top net.
        std::string top = "v(xdac" + s + ".top)";
        reading.top.push_back(table.has(top) ? value(top) : reading.vdd);
        std::array<double, dac_elements> current{};
        for (int e = 0; e < dac_elements; ++e)
            for (const auto& device : element_devices(i, e)) current[e] += value(device);
        reading.current.push_back(current);
        std::array<double, dac_buses> bus{};
        for (int k = 0; k < dac_buses; ++k) bus[k] = value("v(xdac" + s + ".bus" + std::to_string(k) + ")");
        reading.bus.push_back(bus);
    }
    return reading;
}

UnitCurrents unit_currents(const BankReading& low, const BankReading& high, int dac) {
    if (dac < 0 || dac >= (int)low.codes.size() || dac >= (int)high.codes.size())
        throw std::runtime_error("no DAC " + std::to_string(dac) + " in the base readings");
    if (low.codes[dac] != 0 || high.codes[dac] != 252)
        throw std::runtime_error("the base readings must be at codes 0 and 252");

    UnitCurrents units;
    units.vdd = low.vdd;
    double all = 0, into_n = 0;
    for (int e = 0; e < dac_elements; ++e) {
        double current = low.current[dac][e];
        if (!(current > 0)) throw std::runtime_error("element " + std::to_string(e) + " carries no current at code 0");
        units.current[e] = {current, current};
        double volts = low.bus[dac][element_bus(e, 0)];
        units.bus_volts[e] = {volts, volts};
        all += current;
        if (e == 0) units.shape = Curve{{volts}, {1.0}};

        // At code 252 every unit but the fixed sources turns through its a switch.
        if (e < 63 && e % 8 != 7) {
            if (!(high.current[dac][e] > 0))
                throw std::runtime_error("element " + std::to_string(e) + " carries no current at code 252");
            units.current[e][0] = high.current[dac][e];
            units.bus_volts[e][0] = high.bus[dac][element_bus(e, 252)];
        }
        if (feeds_vthn(e, 252)) into_n += high.current[dac][e];
    }
    units.rcommon = (low.vdd - low.top[dac]) / all;
    units.rload_p = (low.top[dac] - low.vthp[dac]) / all;
    units.rload_n = (high.top[dac] - high.vthn[dac]) / into_n;
    if (!std::isfinite(units.rcommon) || units.rcommon < 0)
        throw std::runtime_error("the DAC's common load reads as " + number(units.rcommon) + " ohm");
    for (double r : {units.rload_p, units.rload_n})
        if (!std::isfinite(r) || r <= 0) throw std::runtime_error("the DAC's loads read as " + number(r) + " ohm");
    return units;
}

void fit_bank_model(UnitCurrents& units, const std::vector<BankReading>& spread, const std::vector<BankReading>& readings,
                    int dac) {
    auto present = [&](const BankReading& reading) {
        if (dac < 0 || dac >= (int)reading.codes.size())
            throw std::runtime_error("no DAC " + std::to_string(dac) + " in a bank reading");
    };

    // drop of every bus on each output, from every reading
    std::array<std::array<std::vector<std::pair<double, double>>, 2>, dac_buses> drops;
    for (const auto& reading : readings) {
        present(reading);
        int code = reading.codes[dac];
        for (int k = 0; k < dac_buses; ++k) {
            bool side_n = bus_on_vthn(k, code);
            double output = side_n ? reading.vthn[dac] : reading.vthp[dac];
            drops[k][side_n].push_back({output, output - reading.bus[dac][k]});
        }
    }
    for (int k = 0; k < dac_buses; ++k)
        for (int side : {0, 1}) units.drop[k][side] = curve_from(drops[k][side]);

    // Shape from every element at every spread reading, averaged in 10 mV bins of bus
    // voltage. The base currents were read at slightly different bus voltages, so the
    // fit is repeated with each taken back to the reference through the last shape.
    double reference = units.shape.x.front();
    for (int pass = 0; pass < 4; ++pass) {
        std::vector<std::pair<double, double>> samples;
        for (const auto& reading : spread) {
            present(reading);
            int code = reading.codes[dac];
            for (int e = 0; e < dac_elements; ++e) {
                int path = steering_path(e, code);
                double base = units.current[e][path] / units.shape.at(units.bus_volts[e][path]);
                samples.push_back({reading.bus[dac][element_bus(e, code)], reading.current[dac][e] / base});
            }
        }
        std::sort(samples.begin(), samples.end());
        std::vector<std::pair<double, double>> bins = {{reference, 1.0}};
        for (size_t first = 0; first < samples.size();) {
            double edge = 0.01 * std::floor(samples[first].first / 0.01) + 0.01;
            size_t last = first;
            double sum_v = 0, sum_r = 0;
            while (last < samples.size() && samples[last].first < edge) {
                sum_v += samples[last].first;
                sum_r += samples[last].second;
                ++last;
            }
            if (last - first >= 3) bins.push_back({sum_v / (last - first), sum_r / (last - first)});
            first = last;
        }
        units.shape = curve_from(bins);
    }
}

double read_reference(const std::string& log) {
    const std::string key = "v(vcs) = ";
    size_t at = log.find(key);
    if (at == std::string::npos) throw std::runtime_error("the reference log has no vcs");
    size_t end = log.find('\n', at);
    std::string field = log.substr(at + key.size(), end == std::string::npos ? std::string::npos : end - at - key.size());
    char* stop = nullptr;
    double vcs = std::strtod(field.c_str(), &stop);
    while (stop && (*stop == ' ' || *stop == '\t' || *stop == '\r')) ++stop;
    if (stop == field.c_str() || *stop != '\0' || !std::isfinite(vcs) || vcs <= 0)
        throw std::runtime_error("unreadable vcs in the reference log: " + field);
    return vcs;
}

std::array<double, 2> check_error(const DacBank& bank, const BankReading& reading) {
    std::array<double, 2> worst{0, 0};
    for (size_t i = 0; i < reading.codes.size(); ++i) {
        if (i >= bank.vthp.size()) throw std::runtime_error("the reading has more DACs than the bank");
        int code = reading.codes[i];
        double p = bank.vthp[i][code] - reading.vthp[i], n = bank.vthn[i][code] - reading.vthn[i];
        worst[0] = std::max(worst[0], std::fabs(p - n));
        worst[1] = std::max({worst[1], std::fabs(p), std::fabs(n)});
    }
    return worst;
}

namespace {

// Output pole with margin over every corner, and the settling the check needs
constexpr double pole_time = 1.0e-9;
constexpr double settle_error = 0.01e-3;
constexpr double step_volts = 2.8e-3;
constexpr double grid = 0.5e-9;
constexpr double edge = 20e-12;

std::string round_trip(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string exact(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// Runs a deck with trapezoidal steps and, when its transient fails, again at a 0.1 ns step
// limit, with the default tolerances and with gear steps, in that order. The bank's
// transient has stopped with a time step too small on a code edge under one of these and
// not another. Returns false, keeping the logs, when every run fails, or at once when the
// operating point fails, which none of them changes.
bool run_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    const std::string trap = "method=trap ";
    size_t at = deck.find(trap);
    if (at == std::string::npos) throw std::runtime_error("the " + name + " deck lost its options");
    std::string gear = deck;
    gear.replace(at, trap.size(), "method=gear ");
    std::vector<std::pair<std::string, std::string>> attempts = {{"_trap", deck}};

    // A DAC of draw 1 alone at ff_cold stopped on a time step too small after a code edge
    // with the 1 ns step limit, under trapezoidal and gear steps, and ran through at 0.1 ns.
    const std::string limit = " 0 1n\n";
    size_t limit_at = deck.find(limit, deck.find("\n.tran "));
    if (limit_at != std::string::npos) {
        std::string fine = deck;
        fine.replace(limit_at, limit.size(), " 0 0.1n\n");
        attempts.push_back({"_fine", fine});
    }

    // Another DAC of that draw stopped at the same instant with either step limit, and the
    // default tolerances carried it through. The bank's check then judges the result.
    const std::string tolerances = "reltol=1e-4 abstol=1e-11 vntol=1e-5 ";
    size_t tolerances_at = deck.find(tolerances);
    if (tolerances_at != std::string::npos) {
        std::string loose = deck;
        loose.replace(tolerances_at, tolerances.size(), "");
        attempts.push_back({"_loose", loose});
    }
    attempts.push_back({"_gear", gear});
    for (const auto& [suffix, text] : attempts) {
        write_text(dir + "/" + name + ".sp", text);
        try {
            run_ngspice(dir, name + ".sp", name + ".log");
            return true;
        } catch (const std::exception&) {
            std::string failed = dir + "/" + name + suffix + "_failed.log";
            std::rename((dir + "/" + name + ".log").c_str(), failed.c_str());
            std::string log = read_text(failed);
            if (log.find("initial timepoint") != std::string::npos || log.find("Transient op failed") != std::string::npos)
                return false;
        }
    }
    return false;
}

// The DAC's instance on lines c<dac><line>, and the vectors the bank reads from it
std::string line_prefix(int dac) { return "c" + std::to_string(dac); }

std::string dac_instance(int dac) {
    std::string s = std::to_string(dac);
    return "Xdac" + s + dac_line_pins(line_prefix(dac)) + " vcs vthp" + s + " vthn" + s + " vdd 0 tdac\n";
}

// The bank's vectors of the DAC, and the voltages of the extra nodes that are not among them
std::string dac_saves(int dac, bool top, const std::vector<std::string>& nodes = {}) {
    std::string s = std::to_string(dac);
    std::set<std::string> listed = {"vthp" + s, "vthn" + s, "xdac" + s + ".top"};
    for (int bus = 0; bus < dac_buses; ++bus) listed.insert("xdac" + s + ".bus" + std::to_string(bus));
    std::string saves = " v(vthp" + s + ") v(vthn" + s + ")" + (top ? " v(xdac" + s + ".top)" : "");
    for (int bus = 0; bus < dac_buses; ++bus) saves += " v(xdac" + s + ".bus" + std::to_string(bus) + ")";
    for (int e = 0; e < dac_elements; ++e)
        for (const auto& device : element_devices(dac, e)) saves += " " + device;
    for (const auto& node : nodes)
        if (!listed.count(node)) saves += " v(" + node + ")";
    return saves;
}

// A deck of the bank's DACs listed, each with its own code lines, on vcs from a source
std::string bank_deck(const Corner& corner, int seed, const std::vector<BankHold>& holds, const std::vector<int>& dacs,
                      double vcs, bool top, const std::vector<std::string>& nodes = {}) {
    std::string deck = "* collevel-rx threshold DAC bank, " + draw_name(seed) + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";

    // The check needs reltol 1e-4. With the default abstol of 1 pA the bank's operating
    // point then fails even with gmin and source stepping, so abstol is 10 pA, well under
    // the 69 nA of a source instance. At ss_cold it also needs the 10 Gohm shunt, which
    // takes 45 pA from a unit's drain, in proportion to its current like the loads.
    deck += ".options method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5 klu rshunt=1e10\n";
    deck += "Vdd vdd 0 {vdd}\nVcs vcs 0 " + exact(vcs) + "\n";

    std::string saves = "v(vdd)";
    for (int i : dacs) {
        std::vector<CodeChange> changes = {{0, holds[0].codes[i]}};
        for (size_t k = 1; k < holds.size(); ++k) changes.push_back({holds[k - 1].read + edge, holds[k].codes[i]});
        deck += dac_line_sources(line_prefix(i), changes, edge, corner.vdd, 0);
        deck += dac_instance(i);
        saves += dac_saves(i, top, nodes);
    }
    deck += ".save " + saves + "\n";
    deck += ".tran " + number(grid) + " " + number(holds.back().read + grid) + " 0 1n\n";
    deck += ".control\nrun\nlinearize\nset wr_singlescale\nset wr_vecnames\nwrdata bank.txt " + saves +
            "\necho analysis_done\n.endc\n.end\n";
    return deck;
}

// One DAC's settled readings without a transient: an operating point at each listed hold,
// with the codes altered in between. Draw 1 at ff_cold has a DAC whose transient stops on a
// code edge whatever the step limit, tolerances or integration method.
const std::string hold_options = "reltol=1e-4 abstol=1e-11 vntol=1e-5 klu rshunt=1e10";

std::string hold_deck(const Corner& corner, int seed, const std::vector<BankHold>& holds, int dac, double vcs,
                      const std::vector<size_t>& listed, const std::string& options, bool ramp, bool top,
                      const std::vector<std::string>& nodes) {
    std::string s = std::to_string(dac);
    std::string deck = "* collevel-rx threshold DAC " + s + " at its holds, " + draw_name(seed) + ", at " +
                       corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".options " + options + "\n";
    deck += "Vdd vdd 0 {vdd}\nVcs vcs 0 " + exact(vcs) + "\n";
    auto levels = [&](size_t k) { return dac_code_lines(holds.at(k).codes[dac]); };
    deck += dac_line_sources(line_prefix(dac), {{0, holds.at(listed.at(0)).codes[dac]}}, edge, corner.vdd, 0);
    deck += dac_instance(dac);

    std::string saves = "v(vdd)" + dac_saves(dac, top, nodes);
    deck += ".save " + saves + "\n.control\nset wr_singlescale\nset wr_vecnames\n";
    for (size_t n = 0; n < listed.size(); ++n) {
        for (int line = 0; n > 0 && line < dac_line_count; ++line)
            if (levels(listed[n])[line] != levels(listed[n - 1])[line])
                deck += "alter v" + line_prefix(dac) + dac_line_names()[line] + " dc = " +
                        number(levels(listed[n])[line] * corner.vdd) + "\n";
        // A ramp reaches the hold from vcs = 0, where every source is off, in 20 steps, each
        // starting from the solution before it. Its numbers carry every digit, because
        // ngspice drops the last point of a sweep whose steps overshoot the end by more
        // than about 2e-13 V, and twelve digits overshot by 1e-12 V.
        deck += ramp ? "dc vcs 0 " + round_trip(vcs) + " " + round_trip(vcs / 20) + "\n" : "op\n";
        deck += "wrdata hold" + std::to_string(listed[n]) + ".txt " + saves + "\n";
    }
    deck += "echo analysis_done\n.endc\n.end\n";
    return deck;
}

// One DAC at one code from an operating point, its devices from dac.sp in the same folder
std::string point_deck(const Corner& corner, int seed, int dac, int code, double vcs, bool top,
                       const std::string& nodesets, const std::string& name) {
    std::string deck = "* collevel-rx threshold DAC " + std::to_string(dac) + " at code " + std::to_string(code) + ", " +
                       draw_name(seed) + ", at " + corner.name + "\n";
    deck += ".include \"" + corner.header + "\"\n.param wirescale=1\n";
    deck += ".options " + hold_options + "\n";
    deck += "Vdd vdd 0 {vdd}\nVcs vcs 0 " + exact(vcs) + "\n";
    deck += dac_line_sources(line_prefix(dac), {{0, code}}, edge, corner.vdd, 0);
    deck += ".include \"dac.sp\"\n" + nodesets;
    // Written as `all`, the vectors cost a quarter of the run less than named one by one.
    deck += ".save v(vdd)" + dac_saves(dac, top) + "\n.control\nop\nset wr_singlescale\nset wr_vecnames\n";
    deck += "wrdata " + name + ".txt all\necho analysis_done\n.endc\n.end\n";
    return deck;
}

// Nets of the binary cells. They follow b1 and b0 through their own inverters, and a point
// that started them on the other side of an inverter fell back to gmin stepping.
const std::set<std::string> binary_nets = {"bit1", "bit0", "b1b", "b0b", "sbit1a", "sbit1b", "sbit0"};

}  // namespace

std::vector<std::string> dac_nodes(const std::string& flattened, int dac) {
    const std::string s = std::to_string(dac), prefix = "xdac" + s + ".";
    std::set<std::string> nodes;
    std::istringstream lines(flattened);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        fields >> name;
        int terminals = name.empty() ? 0 : name[0] == 'N' ? 4 : (name[0] == 'R' || name[0] == 'C') ? 2 : 0;
        if (terminals == 0 || name.size() < 2 || name[1] != '.' || name.compare(2, prefix.size(), prefix) != 0) continue;
        for (int t = 0; t < terminals; ++t) {
            std::string node;
            if (!(fields >> node)) throw std::runtime_error("a device of DAC " + s + " lacks a node: " + line);
            if (node.compare(0, prefix.size(), prefix) == 0 || node == "vthp" + s || node == "vthn" + s)
                nodes.insert(node);
        }
    }
    if (!nodes.count("vthp" + s) || !nodes.count("vthn" + s))
        throw std::runtime_error("no nets of DAC " + s + " in the flattened deck");
    return {nodes.begin(), nodes.end()};
}

size_t guess_hold(const std::vector<BankHold>& holds, int code, bool same_low_bits) {
    const auto lines = dac_code_lines(code);
    size_t best = holds.size();
    int best_distance = 0, best_gap = 0;
    for (size_t k = 0; k < holds.size(); ++k) {
        if (holds[k].codes.empty()) throw std::runtime_error("hold " + std::to_string(k) + " has no codes");
        int candidate = holds[k].codes[0];
        if (same_low_bits && (candidate & 3) != (code & 3)) continue;

        // row and column lines that differ, then the distance in codes
        const auto other = dac_code_lines(candidate);
        int distance = 0;
        for (int line = 0; line < dac_line_count - 2; ++line) distance += lines[line] != other[line];
        int gap = std::abs(candidate - code);
        if (best == holds.size() || distance < best_distance || (distance == best_distance && gap < best_gap)) {
            best = k;
            best_distance = distance;
            best_gap = gap;
        }
    }
    if (best < holds.size()) return best;
    if (same_low_bits) return guess_hold(holds, code, false);
    throw std::runtime_error("no holds to start DAC code " + std::to_string(code) + " from");
}

std::string guess_nodesets(const Table& pilot, const std::vector<BankHold>& holds, int code,
                           const std::vector<std::string>& nodes, int dac) {
    if (pilot.rows() != holds.size())
        throw std::runtime_error("the pilot DAC has " + std::to_string(pilot.rows()) + " readings for " +
                                 std::to_string(holds.size()) + " holds");
    size_t main = guess_hold(holds, code, false), bits = guess_hold(holds, code, true);
    const std::string s = std::to_string(dac);
    std::string text;
    int on_line = 0;
    for (const auto& node : nodes) {
        std::string local, target;
        if (node == "vthp0" || node == "vthn0") {
            target = node.substr(0, 4) + s;
        } else if (node.compare(0, 6, "xdac0.") == 0 && node.size() > 6) {
            local = node.substr(6);
            target = "xdac" + s + "." + local;
        } else {
            throw std::runtime_error(node + " is not a net of the pilot DAC");
        }
        double value = pilot.column("v(" + node + ")").at(binary_nets.count(local) ? bits : main);
        if (!std::isfinite(value)) throw std::runtime_error("the pilot's " + node + " is not a number");
        text += (on_line == 0 ? ".nodeset" : "") + std::string(" v(") + target + ")=" + exact(value);
        if (++on_line == 8) {
            text += "\n";
            on_line = 0;
        }
    }
    if (on_line) text += "\n";
    return text;
}

Table with_saved_names(Table point) {
    for (size_t c = 1; c < point.names.size(); ++c) {
        std::string& name = point.names[c];
        if (name.empty()) throw std::runtime_error("an operating point has a vector without a name");
        if (name[0] != '@' && name.compare(0, 2, "v(") != 0) name = "v(" + name + ")";
    }
    return point;
}

std::string with_short_transient_op(const std::string& deck) {
    const std::string control = "\n.control\n";
    size_t at = deck.find(control);
    if (at == std::string::npos || deck.find(control, at + 1) != std::string::npos)
        throw std::runtime_error("a hold deck needs exactly one control section");
    return deck.substr(0, at + control.size()) + "optran 1 1 1 10n 100n 0\n" + deck.substr(at + control.size());
}

// Reads a DAC at every hold from operating points. A hold whose operating point fails in
// the run over all holds (draw 4 at ff_cold: DAC 3's third hold, a time step too small on
// its top node after gmin and source stepping) runs again alone on the Sparse solver, which
// solved that hold. A 1 Gohm shunt solved it too but moved vthn by 4.4 mV, so the shunt
// stays at 10 Gohm. A hold that fails alone as well (draw 4 at ff_cold with the front end
// of 21 December: DAC 3 at code 252, where gmin, source and transient stepping all failed
// under either solver) is reached by a DC ramp of vcs from 0 on the Sparse solver, which
// read code 0 of that DAC within 0.4 uV of its operating point. The bank's check against
// the settled readings judges every reading. Every hold deck shortens ngspice's transient
// operating point, which runs only once gmin and source stepping have failed: at its
// default 10 us it never solved a hold and spent about 125 CPU-s failing, while 100 ns
// solved that code 252 in under a second, 27 uV from the ramp.
static Table read_at_holds(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                           const std::vector<BankHold>& holds, int dac, double vcs, bool top,
                           const std::string& folder, const std::vector<std::string>& nodes) {
    auto hold_file = [&](size_t k) { return folder + "/hold" + std::to_string(k) + ".txt"; };
    std::map<size_t, Table> ramped;
    std::vector<size_t> missing;
    for (size_t k = 0; k < holds.size(); ++k) {
        std::remove(hold_file(k).c_str());
        missing.push_back(k);
    }
    const std::string sparse_options = "reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e10";
    const std::vector<std::pair<std::string, std::string>> attempts = {
        {"holds", hold_options}, {"sparse", sparse_options}, {"ramp", sparse_options}};
    std::string failures;
    for (size_t a = 0; a < attempts.size() && !missing.empty(); ++a) {
        const auto& [name, options] = attempts[a];
        // The first run takes every hold in one deck; each later one takes a missed hold alone.
        std::vector<std::vector<size_t>> runs;
        if (a == 0)
            runs.push_back(missing);
        else
            for (size_t k : missing) runs.push_back({k});
        const bool ramp = name == "ramp";
        for (const auto& listed : runs) {
            std::string deck = a == 0 ? name : "hold" + std::to_string(listed[0]) + "_" + name;
            std::string text = with_short_transient_op(hold_deck(corner, seed, holds, dac, vcs, listed, options, ramp, top, nodes));
            write_text(folder + "/" + deck + ".sp", flatten_deck(library, text, slice_draw(seed, count)));
            try {
                run_ngspice(folder, deck + ".sp", deck + ".log");
                if (ramp) {
                    Table last = end_of_ramp(read_wrdata(hold_file(listed[0]), 1), vcs);
                    ramped[listed[0]] = last;
                }
            } catch (const std::exception& error) {
                // An operating point that failed writes no hold file, and is tried again below.
                // The run over every hold keeps the files of the holds that solved, since each
                // is written straight after its own operating point.
                failures += std::string(" ") + error.what() + ";";
                if (listed.size() == 1)
                    for (size_t k : listed) std::remove(hold_file(k).c_str());
            }
        }
        std::vector<size_t> still;
        for (size_t k : missing)
            if (!std::ifstream(hold_file(k))) still.push_back(k);
        missing = still;
    }
    if (!missing.empty()) {
        std::string list;
        for (size_t k : missing) list += " " + std::to_string(k);
        throw std::runtime_error("DAC " + std::to_string(dac) + " found no operating point at holds" + list + ":" + failures);
    }
    std::vector<Table> points;
    for (size_t k = 0; k < holds.size(); ++k)
        points.push_back(ramped.count(k) ? ramped.at(k) : read_wrdata(hold_file(k), 1));
    return holds_from_points(points, holds);
}

// Reads a DAC at every hold from operating points, each starting at the pilot DAC's nets at
// the hold nearest its code. Returns false, with the error in points_failed.txt, when an
// operating point fails.
static bool read_from_pilot(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                            const std::vector<BankHold>& holds, int dac, double vcs, bool top, const Table& pilot,
                            const std::vector<std::string>& nodes, const std::string& folder, Table& table) {
    write_text(folder + "/dac.sp", flatten_deck(library, dac_instance(dac), slice_draw(seed, count)));
    std::vector<Table> points;
    for (size_t k = 0; k < holds.size(); ++k) {
        int code = holds[k].codes.at(dac);
        std::string name = "point" + std::to_string(k);
        std::string nodesets = guess_nodesets(pilot, holds, code, nodes, dac);
        write_text(folder + "/" + name + ".sp",
                   with_short_transient_op(point_deck(corner, seed, dac, code, vcs, top, nodesets, name)));
        try {
            run_ngspice(folder, name + ".sp", name + ".log");
            points.push_back(with_saved_names(read_wrdata(folder + "/" + name + ".txt", 1)));
        } catch (const std::exception& error) {
            write_text(folder + "/points_failed.txt", std::string(error.what()) + "\n");
            return false;
        }
    }
    table = holds_from_points(points, holds);
    return true;
}

Table record_at_holds(const Table& record, const std::vector<BankHold>& holds) {
    const auto& t = record.column("time");
    Table table;
    table.names = {"time"};
    table.columns.push_back({});
    for (const auto& hold : holds) {
        if (t.empty() || hold.read < t.front() - 1e-15 || hold.read > t.back() + 1e-15)
            throw std::runtime_error("the bank's record does not reach " + number(hold.read) + " s");
        table.columns[0].push_back(hold.read);
    }
    for (size_t c = 0; c < record.names.size(); ++c) {
        if (record.names[c] == "time") continue;
        table.names.push_back(record.names[c]);
        std::vector<double> values;
        for (const auto& hold : holds) values.push_back(sample_at(t, record.columns[c], hold.read));
        table.columns.push_back(values);
    }
    return table;
}

Table end_of_ramp(const Table& sweep, double vcs) {
    if (sweep.rows() == 0 || sweep.names.size() < 2) throw std::runtime_error("the ramp of vcs has no points");
    size_t last = sweep.rows() - 1;
    double end = sweep.columns[0][last];
    if (!std::isfinite(end) || std::fabs(end - vcs) > 1e-6)
        throw std::runtime_error("the ramp of vcs ends at " + number(end) + " V, not at " + number(vcs) + " V");
    Table point;
    point.names = sweep.names;
    for (const auto& column : sweep.columns) {
        if (!std::isfinite(column[last])) throw std::runtime_error("the ramp of vcs ends on a value that is not a number");
        point.columns.push_back({column[last]});
    }
    return point;
}

Table holds_from_points(const std::vector<Table>& points, const std::vector<BankHold>& holds) {
    if (points.size() != holds.size())
        throw std::runtime_error("found " + std::to_string(points.size()) + " operating points for " +
                                 std::to_string(holds.size()) + " holds");
    Table table;
    table.names = {"time"};
    table.columns.push_back({});
    for (size_t k = 0; k < points.size(); ++k) {
        const Table& point = points[k];
        if (point.rows() != 1 || point.names.size() < 2)
            throw std::runtime_error("operating point " + std::to_string(k) + " of the bank has no single row");
        if (k == 0)
            for (size_t c = 1; c < point.names.size(); ++c) {
                table.names.push_back(point.names[c]);
                table.columns.push_back({});
            }
        if (point.names.size() != table.names.size())
            throw std::runtime_error("operating point " + std::to_string(k) + " of the bank has other vectors");
        table.columns[0].push_back(holds[k].read);
        for (size_t c = 1; c < point.names.size(); ++c) {
            if (point.names[c] != table.names[c])
                throw std::runtime_error("operating point " + std::to_string(k) + " of the bank has other vectors");
            double value = point.columns[c][0];
            if (!std::isfinite(value)) throw std::runtime_error(point.names[c] + " is not a number at a hold");
            table.columns[c].push_back(value);
        }
    }
    return table;
}

std::vector<BankHold> bank_holds(int count) {
    auto all = [&](int code) { return std::vector<int>(count, code); };
    std::vector<BankHold> holds = {{BankRole::low, all(0)}, {BankRole::high, all(252)}, {BankRole::check, all(255)}};

    // Both sides of every carry into a new row: the last code of each row from the top down,
    // then the first code of each row from the bottom up. At ff_cold the transient stopped
    // on edges where the five low bits all rise at once (a row's first code to the code
    // below it), and this order has none.
    for (int row = 7; row >= 1; --row) holds.push_back({BankRole::check, all(32 * row - 1)});
    for (int row = 1; row <= 7; ++row) holds.push_back({BankRole::check, all(32 * row)});

    // one unit carry on each DAC, a different one on each
    std::vector<int> below, above;
    for (int i = 0; i < count; ++i) {
        int unit = 2 + 8 * (i % 8);
        below.push_back(4 * unit + 3);
        above.push_back(4 * unit + 4);
    }
    holds.push_back({BankRole::check, below});
    holds.push_back({BankRole::check, above});

    // Eight spread codes for each DAC, turned round the DACs. With vthp read below and vthn
    // above the middle code, they sample the outputs about every 20 mV on both sides.
    const int spread[] = {8, 40, 72, 104, 136, 168, 200, 232};
    for (int turn = 0; turn < 8; ++turn) {
        std::vector<int> codes;
        for (int i = 0; i < count; ++i) codes.push_back(spread[(turn + i) % 8]);
        holds.push_back({BankRole::spread, codes});
    }

    // Each hold lasts until its largest code jump settles, and ends on the output grid.
    holds[0].read = 0;
    for (size_t k = 1; k < holds.size(); ++k) {
        int jump = 1;
        for (size_t i = 0; i < holds[k].codes.size(); ++i)
            jump = std::max(jump, std::abs(holds[k].codes[i] - holds[k - 1].codes[i]));
        double settle = pole_time * std::log(jump * step_volts / settle_error);
        holds[k].read = holds[k - 1].read + grid * std::ceil((settle + 2 * edge) / grid);
    }
    return holds;
}

DacBank bank_from_record(const Table& table, int count, const std::string& record_path) {
    std::vector<BankHold> holds = bank_holds(count);
    std::vector<BankReading> all, spread, fitted;
    for (const auto& hold : holds) {
        all.push_back(read_bank(table, hold.read, hold.codes));
        if (hold.role == BankRole::spread) spread.push_back(all.back());
        if (hold.role != BankRole::check) fitted.push_back(all.back());
    }

    DacBank bank;
    std::vector<UnitCurrents> models;
    for (int i = 0; i < count; ++i) {
        UnitCurrents units = unit_currents(all[0], all[1], i);
        fit_bank_model(units, spread, fitted, i);
        std::vector<double> vthp, vthn;
        build_transfer(units, vthp, vthn);
        bank.vthp.push_back(vthp);
        bank.vthn.push_back(vthn);
        models.push_back(units);
    }

    // built pins against the settled readings
    std::ofstream record(record_path);
    record << "# code of DAC 0, then the largest error of vthp - vthn and of either pin over the DACs (mV)\n";
    std::array<double, 2> worst{0, 0};
    for (size_t k = 0; k < holds.size(); ++k) {
        if (holds[k].role != BankRole::check) continue;
        auto error = check_error(bank, all[k]);
        record << holds[k].codes[0] << " " << number(error[0] * 1e3) << " " << number(error[1] * 1e3) << "\n";
        worst[0] = std::max(worst[0], error[0]);
        worst[1] = std::max(worst[1], error[1]);
    }
    for (int i = 0; i < count; ++i) {
        record << "shape" << i;
        for (size_t k = 0; k < models[i].shape.x.size(); ++k)
            record << " " << number(models[i].shape.x[k]) << ":" << number(models[i].shape.y[k]);
        record << "\n";
    }
    record.close();
    if (!record) throw std::runtime_error("cannot write " + record_path);

    // The pins' common mode reaches the threshold only through the slicer's common-mode
    // rejection, so a pin alone may err by three times the bound on the difference.
    if (worst[0] > bank_check_limit || worst[1] > 3 * bank_check_limit)
        throw std::runtime_error("the DAC transfers built from unit currents miss the settled readings by " +
                                 number(worst[0] * 1e3) + " mV (difference) and " + number(worst[1] * 1e3) +
                                 " mV (pin), see " + record_path);
    return bank;
}

DacBank measure_dac_bank(const Corner& corner, const SubcircuitLibrary& library, int seed, int count,
                         const std::string& dir) {
    std::vector<BankHold> holds = bank_holds(count);

    // The reference alone gives vcs. The DACs' gates draw no current at DC, so a DAC
    // bank on a source at that voltage has the slice's operating point. A large code
    // jump on the real vcs line would kick the reference loop, which then takes tens of
    // nanoseconds to recover.
    std::string reference = "* collevel-rx threshold DAC reference, " + draw_name(seed) + ", at " + corner.name + "\n";
    reference += ".include \"" + corner.header + "\"\n.param wirescale=1\n.options method=trap klu rshunt=1e10\n";
    reference += "Vdd vdd 0 {vdd}\nIref 0 iref 50u\nRref iref 0 100k\n";
    reference += "Xbias iref vbn_ctle vbn_dac vdd 0 bias\nXref vbn_dac vcs vdd 0 tdac_ref\n";
    reference += ".control\nop\nset numdgt=12\nprint v(vcs)\necho analysis_done\n.endc\n.end\n";
    if (!run_deck(dir, "reference", flatten_deck(library, reference, slice_draw(seed, count))))
        throw std::runtime_error("no operating point for the DAC reference, see " + dir + "/reference_trap_failed.log");
    double vcs = read_reference(read_text(dir + "/reference.log"));

    // DAC 0 is the pilot. It runs alone through the holds in a transient, which saves every
    // net of the DAC. Each other DAC is read at each hold from an operating point that
    // starts at the pilot's nets there. The DACs differ only by mismatch, so that point
    // converges in a few iterations, where one started from nothing takes gmin stepping.
    // A DAC whose point fails runs the transient itself. The records join at the holds'
    // read times.
    std::vector<std::string> nodes = dac_nodes(flatten_deck(library, dac_instance(0), slice_draw(seed, count)), 0);
    bool top = std::find(nodes.begin(), nodes.end(), "xdac0.top") != nodes.end();
    if (count == 1) nodes.clear();
    Table joined, pilot;
    for (int i = 0; i < count; ++i) {
        std::string folder = make_folder(dir, "bank_dac" + std::to_string(i));
        Table table;
        if (i == 0 || !read_from_pilot(corner, library, seed, count, holds, i, vcs, top, pilot, nodes, folder, table)) {
            const std::vector<std::string> saved = i == 0 ? nodes : std::vector<std::string>{};
            if (run_deck(folder, "bank",
                         flatten_deck(library, bank_deck(corner, seed, holds, {i}, vcs, top, saved), slice_draw(seed, count))))
                table = record_at_holds(read_wrdata(folder + "/bank.txt"), holds);
            else
                table = read_at_holds(corner, library, seed, count, holds, i, vcs, top, folder, saved);
        }
        if (i == 0) {
            joined = pilot = table;
            continue;
        }
        if (table.column("time") != joined.column("time"))
            throw std::runtime_error("DAC " + std::to_string(i) + " of the bank ran on another time grid");
        for (size_t c = 0; c < table.names.size(); ++c) {
            if (table.names[c] == "time" || table.names[c] == "v(vdd)") continue;
            joined.names.push_back(table.names[c]);
            joined.columns.push_back(table.columns[c]);
        }
    }
    DacBank bank = bank_from_record(joined, count, dir + "/bank_check.txt");
    bank.vcs = vcs;
    return bank;
}

}  // namespace collevel
