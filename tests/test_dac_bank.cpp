// Known-answer tests of the DAC bank built from unit currents
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "bench/dac.hpp"
#include "bench/dac_bank.hpp"
#include "bench/draw.hpp"
#include "bench/mismatch.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

namespace {

constexpr double lsb_current = 69e-9;
constexpr double rload = 20e3, rcommon = 1.36e3, vdd = 0.7;

double weight(int element) { return element < 63 ? 4 : element == 63 ? 2 : 1; }

// An ideal DAC: every element carries its weight in LSB currents, no bus drops, flat shape
UnitCurrents ideal_dac() {
    UnitCurrents units;
    for (int e = 0; e < dac_elements; ++e) {
        units.current[e] = {weight(e) * lsb_current, weight(e) * lsb_current};
        units.bus_volts[e] = {0.32, 0.32};
    }
    units.vdd = vdd;
    units.rload_p = units.rload_n = rload;
    units.rcommon = rcommon;
    units.shape = Curve{{0.32}, {1.0}};
    return units;
}

// Pins of an ideal DAC at a code, with `extra` amperes more into vthn
std::array<double, 2> ideal_pins(int code, double extra = 0, double common = rcommon) {
    double into_n = code * lsb_current + extra, into_p = (255 - code) * lsb_current;
    double top = vdd - common * (into_n + into_p);
    return {top - rload * into_p, top - rload * into_n};
}

// The record an ideal one-DAC bank would write, with one row at each hold's reading. Loads
// straight from vdd leave no top net in the record.
Table ideal_record(double vthp_error_at_255 = 0, bool with_top = true) {
    auto holds = bank_holds(1);
    double common = with_top ? rcommon : 0;
    Table table;
    table.names = {"time", "v(vdd)", "v(vthp0)", "v(vthn0)", "v(xdac0.top)"};
    for (int k = 0; k < dac_buses; ++k) table.names.push_back("v(xdac0.bus" + std::to_string(k) + ")");
    std::vector<std::pair<int, int>> devices;  // element, instance count
    for (int e = 0; e < dac_elements; ++e)
        for (const auto& name : element_devices(0, e)) {
            table.names.push_back(name);
            devices.push_back({e, (int)element_devices(0, e).size()});
        }
    table.columns.resize(table.names.size());
    for (const auto& hold : holds) {
        int code = hold.codes[0];
        auto pins = ideal_pins(code, 0, common);
        double top = vdd - common * 255 * lsb_current;
        if (code == 255) pins[0] += vthp_error_at_255;
        std::vector<double> row = {hold.read, vdd, pins[0], pins[1], top};
        for (int k = 0; k < dac_buses; ++k) row.push_back(bus_on_vthn(k, code) ? pins[1] : pins[0]);
        for (const auto& [e, count] : devices) row.push_back(weight(e) * lsb_current / count);
        for (size_t c = 0; c < row.size(); ++c) table.columns[c].push_back(row[c]);
    }
    if (!with_top) {
        table.names.erase(table.names.begin() + 4);
        table.columns.erase(table.columns.begin() + 4);
    }
    return table;
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = (argc > 1 ? argv[1] : std::string("tests/cases")) + "/trim/";

    // every code turns on exactly its own weight of LSB currents
    bool weights = true, sides = true;
    for (int code = 0; code < dac_codes; ++code) {
        double on = 0;
        for (int e = 0; e < dac_elements; ++e) {
            if (feeds_vthn(e, code)) on += weight(e);
            sides = sides && feeds_vthn(e, code) == bus_on_vthn(element_bus(e, code), code);
        }
        weights = weights && on == code;
    }
    check("elements: code c puts c LSB currents on vthn", weights);
    check("elements: every element's bus is on its own side", sides);
    check("elements: first unit turns on at code 4", !feeds_vthn(0, 3) && feeds_vthn(0, 4));
    check("elements: row 0's fixed source joins at the row carry", !feeds_vthn(7, 31) && feeds_vthn(7, 32));
    check("elements: unit (1, 1) turns on at code 40", !feeds_vthn(9, 39) && feeds_vthn(9, 40));
    check("elements: binary cells", feeds_vthn(63, 2) && !feeds_vthn(63, 1) && feeds_vthn(64, 1) && !feeds_vthn(64, 2));
    check("elements: a switch once the column count passes", steering_path(2, 12) == 0 && steering_path(2, 8) == 1);
    check("elements: unit (1, 1) on bus 1 at code 40, bus 2 at code 36",
          element_bus(9, 40) == 1 && element_bus(9, 36) == 2);
    check("elements: binary cell on bus 8 when off", element_bus(63, 0) == 8 && element_bus(63, 2) == 0);
    check("elements: code 256 fails", throws([] { feeds_vthn(0, 256); }));
    check("elements: element 65 fails", throws([] { element_devices(0, 65); }));

    // An ideal DAC gives vthp - vthn = Rload I (2 code - 255), 2.76 mV a code.
    std::vector<double> vthp, vthn;
    build_transfer(ideal_dac(), vthp, vthn);
    double largest = 0;
    for (int code = 0; code < dac_codes; ++code) {
        double expected = rload * lsb_current * (2 * code - 255);
        largest = std::max(largest, std::fabs(vthp[code] - vthn[code] - expected));
    }
    check("transfer: ideal DAC within 1 nV at every code", largest < 1e-9);
    check("transfer: code 0 at -351.9 mV", near(vthp[0] - vthn[0], -0.35190, 1e-6));
    check("transfer: step 127 to 128 is 2.76 mV", near((vthp[128] - vthn[128]) - (vthp[127] - vthn[127]), 2.76e-3, 1e-9));
    double top = vdd - rcommon * 255 * lsb_current;
    check("transfer: common mode fixed", near(vthp[5] + vthn[5], vthp[250] + vthn[250], 1e-12) &&
                                            near(vthp[5] + vthn[5], 2 * top - rload * 255 * lsb_current, 1e-12));

    // a strong unit shows at its own code only
    UnitCurrents strong = ideal_dac();
    strong.current[9] = {6 * lsb_current, 6 * lsb_current};
    build_transfer(strong, vthp, vthn);
    auto step = [&](int code) { return (vthp[code] - vthn[code]) - (vthp[code - 1] - vthn[code - 1]); };
    check("transfer: unit 9 at 1.5 LSB a instance steps 3 LSB at code 40", near(step(40), 3 * 2.76e-3, 1e-9));
    check("transfer: and 1 LSB at code 39", near(step(39), 2.76e-3, 1e-9));
    check("transfer: and 1 LSB at code 41", near(step(41), 2.76e-3, 1e-9));
    // With 6 LSB through its a switch and 2 through its b switch, unit 9 leaves vthp with 2
    // and reaches vthn with 6 at code 40, while the binary cells take 3 back: (2 + 6 - 6) / 2.
    // At code 64 the column count falls to 0 and it turns to its b switch on vthn, and at
    // code 72 it turns back, each time as the next unit arrives.
    strong.current[9][1] = 2 * lsb_current;
    build_transfer(strong, vthp, vthn);
    check("transfer: unequal paths, 1 LSB at code 40", near(step(40), 2.76e-3, 1e-9));
    check("transfer: b path on vthn at code 64, -1 LSB", near(step(64), -2.76e-3, 1e-9));
    check("transfer: a path again at code 72, 3 LSB", near(step(72), 3 * 2.76e-3, 1e-9));
    strong.current[9] = {2 * lsb_current, 6 * lsb_current};
    build_transfer(strong, vthp, vthn);
    check("transfer: paths swapped, 3 LSB at code 64 and -1 at 72",
          near(step(64), 3 * 2.76e-3, 1e-9) && near(step(72), -2.76e-3, 1e-9));

    // the shape scales a current from the voltage it was read at
    UnitCurrents shaped = ideal_dac();
    shaped.shape = Curve{{0.32, 0.52}, {1.0, 1.02}};
    check("shape: halfway up", near(element_current(shaped, 5, 0, 0.42), 4 * lsb_current * 1.01, 1e-18));
    check("shape: flat beyond the ends", near(element_current(shaped, 5, 0, 0.65), 4 * lsb_current * 1.02, 1e-18));
    check("shape: empty curve fails", throws([] { Curve{}.at(0.4); }));
    check("shape: NaN sample fails", throws([] { curve_from({{0.3, 1.0}, {NAN, 1.0}}); }));

    // a bus drop lowers the bus, not the output
    UnitCurrents dropped = ideal_dac();
    dropped.shape = Curve{{0.30, 0.50}, {1.0, 1.02}};
    for (int k = 0; k < dac_buses; ++k)
        for (int side : {0, 1}) dropped.drop[k][side] = Curve{{0.3}, {0.02}};
    std::vector<double> lower_p, lower_n;
    build_transfer(dropped, lower_p, lower_n);
    dropped.drop = {};
    build_transfer(dropped, vthp, vthn);
    check("drop: 20 mV lower bus carries less current", lower_n[255] > vthn[255] && lower_p[0] > vthp[0]);

    // The holds read both sides of every row carry, and no edge between holds raises the
    // five low bits of any DAC at once.
    for (int count : {1, 8}) {
        auto schedule = bank_holds(count);
        std::string tag = " (" + std::to_string(count) + " DACs)";
        bool carries = true, rising = false, later = true;
        for (int row = 1; row <= 7; ++row)
            for (int code : {32 * row - 1, 32 * row}) {
                int found = 0;
                for (const auto& hold : schedule)
                    found += hold.role == BankRole::check && hold.codes == std::vector<int>(count, code);
                carries = carries && found == 1;
            }
        for (size_t k = 1; k < schedule.size(); ++k) {
            later = later && schedule[k].read > schedule[k - 1].read;
            for (int i = 0; i < count; ++i)
                rising = rising || ((~schedule[k - 1].codes[i] & schedule[k].codes[i] & 31) == 31);
        }
        check("holds: both sides of every row carry" + tag, carries);
        check("holds: no edge raises the five low bits at once" + tag, !rising);
        check("holds: the base readings first, then code 255" + tag,
              schedule[0].codes[0] == 0 && schedule[1].codes[0] == 252 && schedule[2].codes[0] == 255);
        check("holds: read times rise" + tag, later);
    }

    // a whole record of an ideal bank gives the ideal transfer
    DacBank bank = bank_from_record(ideal_record(), 1, "/dev/null");
    largest = 0;
    for (int code = 0; code < dac_codes; ++code) {
        auto pins = ideal_pins(code);
        largest = std::max({largest, std::fabs(bank.vthp[0][code] - pins[0]), std::fabs(bank.vthn[0][code] - pins[1])});
    }
    check("record: ideal bank within 1 uV at every code", largest < 1e-6);
    DacBank straight = bank_from_record(ideal_record(0, false), 1, "/dev/null");
    largest = 0;
    for (int code = 0; code < dac_codes; ++code) {
        auto pins = ideal_pins(code, 0, 0);
        largest = std::max({largest, std::fabs(straight.vthp[0][code] - pins[0]), std::fabs(straight.vthn[0][code] - pins[1])});
    }
    check("record: loads straight from vdd, no top net, within 1 uV", largest < 1e-6);
    check("record: 0.2 mV off at code 255 passes", !throws([] { bank_from_record(ideal_record(0.2e-3), 1, "/dev/null"); }));
    check("record: 0.4 mV off at code 255 fails",
          throws([] { bank_from_record(ideal_record(0.4e-3), 1, "/dev/null"); }, "miss the settled readings"));
    Table short_table = ideal_record();
    for (auto& column : short_table.columns) column.pop_back();
    check("record: a record that stops early fails", throws([&] { bank_from_record(short_table, 1, "/dev/null"); }));
    Table no_bus = ideal_record();
    no_bus.names[5] = "v(xdac0.busx)";
    check("record: a missing bus fails", throws([&] { bank_from_record(no_bus, 1, "/dev/null"); }, "bus0"));
    Table no_current = ideal_record();
    for (auto& column : no_current.columns) column[0] = 0;
    no_current.columns[0][0] = 0;
    check("record: an element with no current fails", throws([&] { bank_from_record(no_current, 1, "/dev/null"); }));
    check("record: garbled simulation output fails", throws([&] { read_wrdata(cases + "bank_garbled.txt"); }));
    check("record: missing simulation output fails", throws([&] { read_wrdata(cases + "no_such_bank.txt"); }));

    // worst of two DACs, in both orders
    DacBank pair;
    pair.vthp = {std::vector<double>(256, 0.5), std::vector<double>(256, 0.5)};
    pair.vthn = pair.vthp;
    for (int order = 0; order < 2; ++order) {
        BankReading reading;
        reading.codes = {10, 10};
        reading.vthp = order ? std::vector<double>{0.5002, 0.5001} : std::vector<double>{0.5001, 0.5002};
        reading.vthn = {0.5, 0.5};
        auto error = check_error(pair, reading);
        std::string tag = order ? " (larger first)" : " (larger second)";
        check("check: worst difference" + tag, near(error[0], 0.2e-3, 1e-12));
        check("check: worst pin" + tag, near(error[1], 0.2e-3, 1e-12));
    }

    // records at the holds' read times
    std::vector<BankHold> read_holds = {{BankRole::low, {0}, 1e-9}, {BankRole::high, {252}, 3e-9},
                                        {BankRole::check, {255}, 4e-9}};
    Table transient;
    transient.names = {"time", "v(vthp0)"};
    transient.columns = {{0, 2e-9, 4e-9}, {0.5, 0.3, 0.1}};
    Table sampled = record_at_holds(transient, read_holds);
    check("holds: transient sampled at each read time",
          sampled.rows() == 3 && near(sampled.column("v(vthp0)")[0], 0.4, 1e-12) &&
              near(sampled.column("v(vthp0)")[1], 0.2, 1e-12) && near(sampled.column("v(vthp0)")[2], 0.1, 1e-12));
    Table early = transient;
    early.columns = {{0, 1e-9, 2e-9}, {0.5, 0.3, 0.1}};
    check("holds: a record that ends before a hold fails", throws([&] { record_at_holds(early, read_holds); }));

    auto point = [](double vthp, double vthn) {
        Table t;
        t.names = {"vdd", "v(vthp0)", "v(vthn0)"};
        t.columns = {{0.7}, {vthp}, {vthn}};
        return t;
    };
    std::vector<Table> points = {point(0.50, 0.40), point(0.30, 0.60), point(0.29, 0.61)};
    Table joined = holds_from_points(points, read_holds);
    check("holds: points in hold order, scale dropped",
          joined.names.size() == 3 && joined.names[0] == "time" && near(joined.column("time")[1], 3e-9, 1e-18) &&
              near(joined.column("v(vthp0)")[1], 0.30, 1e-12) && near(joined.column("v(vthn0)")[2], 0.61, 1e-12));
    check("holds: a missing point fails", throws([&] { holds_from_points({point(0.5, 0.4), point(0.3, 0.6)}, read_holds); }));
    Table other = point(0.29, 0.61);
    other.names[2] = "v(vthn1)";
    check("holds: a point with other vectors fails",
          throws([&] { holds_from_points({point(0.5, 0.4), point(0.3, 0.6), other}, read_holds); }));
    Table two_rows = point(0.29, 0.61);
    for (auto& column : two_rows.columns) column.push_back(column[0]);
    check("holds: a point of two rows fails",
          throws([&] { holds_from_points({point(0.5, 0.4), point(0.3, 0.6), two_rows}, read_holds); }));
    check("holds: a garbled point fails",
          throws([&] { holds_from_points({point(0.5, 0.4), point(0.3, 0.6), point(std::nan(""), 0.6)}, read_holds); }));

    // a DC ramp of vcs gives its last point, which must sit at vcs
    Table sweep;
    sweep.names = {"v-sweep", "v(vthp0)", "v(vthn0)"};
    sweep.columns = {{0.0, 0.2, 0.4}, {0.735, 0.52, 0.34}, {0.735, 0.60, 0.71}};
    Table end = end_of_ramp(sweep, 0.4);
    check("ramp: last point of the sweep, one row",
          end.rows() == 1 && near(end.column("v(vthp0)")[0], 0.34, 1e-12) && near(end.column("v(vthn0)")[0], 0.71, 1e-12));
    check("ramp: a sweep that stops short of vcs fails", throws([&] { end_of_ramp(sweep, 0.8); }));
    Table empty = sweep;
    for (auto& column : empty.columns) column.clear();
    check("ramp: an empty sweep fails", throws([&] { end_of_ramp(empty, 0.4); }));
    Table garbled = sweep;
    garbled.columns[1][2] = std::nan("");
    check("ramp: a garbled last point fails", throws([&] { end_of_ramp(garbled, 0.4); }));

    // the short transient operating point goes first in the control section, once
    std::string hold_text = "* hold\nV1 a 0 1\n.control\nop\nwrdata hold0.txt v(a)\n.endc\n.end\n";
    std::string short_op = with_short_transient_op(hold_text);
    check("optran: first line of the control section",
          short_op.find(".control\noptran 1 1 1 10n 100n 0\nop\n") != std::string::npos);
    check("optran: the rest of the deck kept", short_op.size() == hold_text.size() + 24);
    check("optran: a deck without control fails", throws([] { with_short_transient_op("* hold\nV1 a 0 1\n.end\n"); }));
    check("optran: a deck with two control sections fails",
          throws([&] { with_short_transient_op(hold_text + ".control\nop\n.endc\n"); }));

    // an operating point's record has one row
    check("holds: one operating point reads with a minimum of one row",
          near(read_wrdata(cases + "hold_point.txt", 1).column("v(vthp0)")[0], 0.339542541, 1e-12));
    check("holds: one row is no transient record", throws([&] { read_wrdata(cases + "hold_point.txt"); }));

    // nets of one DAC in a flattened deck
    const std::string flat =
        "* xdac1 flattened\n"
        "R.xdac1.rcommon vdd xdac1.top {1.36k*rscale}\n"
        "R.xdac1.rloadp xdac1.top vthp1 {20k*rscale}\n"
        "C.xdac1.cpolen vthn1 0 {32f*cscale}\n"
        "N.xdac1.nbus0 vthn1 vdd xdac1.bus0 0 nmos_lvt l=20n nfin=4\n"
        "N.xdac1.xunit00.nsteera xdac1.bus0 c1col0 xdac1.xunit00.drain 0 nmos_lvt l=20n nfin=1\n"
        "N.xdac10.nbus0 vthn10 vdd xdac10.bus0 0 nmos_lvt l=20n nfin=4\n"
        "Vdd vdd 0 0.7\n";
    check("nets: a DAC's own nets, sorted, without lines, supplies or another DAC",
          dac_nodes(flat, 1) == std::vector<std::string>{"vthn1", "vthp1", "xdac1.bus0", "xdac1.top", "xdac1.xunit00.drain"});
    check("nets: a DAC that is not in the deck fails", throws([&] { dac_nodes(flat, 2); }, "no nets of DAC 2"));
    check("nets: a device short of nodes fails",
          throws([&] { dac_nodes(flat + "N.xdac1.nbus1 vthn1 vdd\n", 1); }, "lacks a node"));
    SubcircuitLibrary library;
    library.add_file((argc > 1 ? argv[1] : std::string("tests/cases")) + "/../../cells/tdac.sp");
    const std::vector<std::string> nets =
        dac_nodes(flatten_deck(library, "Xdac0" + dac_line_pins("c0") + " vcs vthp0 vthn0 vdd 0 tdac\n", Draw{}), 0);
    // 56 units of a drain and four sources, 7 fixed sources of four, 9 buses, 7 nets of the
    // binary cells and the two outputs; the loads hang straight from vdd, with no top net
    check("nets: the DAC cell has 326", nets.size() == 326);
    check("nets: the DAC cell has no top net",
          std::find(nets.begin(), nets.end(), "xdac0.top") == nets.end());

    // the pilot's hold that starts another DAC's operating point
    auto pilot_holds = bank_holds(8);
    auto code_at = [&](size_t k) { return pilot_holds[k].codes[0]; };
    check("guess: a code the pilot holds starts from itself", code_at(guess_hold(pilot_holds, 128, false)) == 128);
    check("guess: 43 starts from 40, one pair of binary lines away", code_at(guess_hold(pilot_holds, 43, false)) == 40);
    check("guess: 43's binary cells start from 11", code_at(guess_hold(pilot_holds, 43, true)) == 11);
    check("guess: 44 starts from 40 (a column away, nearer than 12)",
          code_at(guess_hold(pilot_holds, 44, false)) == 40 && code_at(guess_hold(pilot_holds, 44, true)) == 40);
    check("guess: 235 starts from 232 and its binary cells from 255",
          code_at(guess_hold(pilot_holds, 235, false)) == 232 && code_at(guess_hold(pilot_holds, 235, true)) == 255);
    for (int order = 0; order < 2; ++order) {
        std::vector<BankHold> two = {{BankRole::low, {40}}, {BankRole::check, {11}}};
        if (order) std::swap(two[0], two[1]);
        std::string tag = order ? " (11 first)" : " (40 first)";
        check("guess: nearest code among equal distances" + tag, two[guess_hold(two, 43, false)].codes[0] == 40);
        check("guess: same low bits first" + tag, two[guess_hold(two, 43, true)].codes[0] == 11);
    }
    check("guess: no low-bit match falls back to every hold",
          guess_hold({{BankRole::low, {40}}}, 43, true) == 0);
    check("guess: no holds fail", throws([] { guess_hold({}, 43, false); }));
    check("guess: code 256 fails", throws([&] { guess_hold(pilot_holds, 256, false); }));

    // nodesets for DAC 3 at code 43 from a pilot that held 0, 40 and 11
    std::vector<BankHold> three = {{BankRole::low, {0}, 0}, {BankRole::spread, {40}, 1e-9}, {BankRole::check, {11}, 2e-9}};
    Table pilot;
    pilot.names = {"time", "v(vthp0)", "v(xdac0.top)", "v(xdac0.bit1)"};
    pilot.columns = {{0, 1e-9, 2e-9}, {0.61, 0.62, 0.63}, {0.671, 0.672, 0.673}, {0.31, 0.32, 0.33}};
    std::vector<std::string> pilot_nets = {"vthp0", "xdac0.bit1", "xdac0.top"};
    std::string nodesets = guess_nodesets(pilot, three, 43, pilot_nets, 3);
    check("nodeset: one line, DAC 3's names",
          nodesets == ".nodeset v(vthp3)=0.62 v(xdac3.bit1)=0.33 v(xdac3.top)=0.672\n");
    check("nodeset: a net the pilot did not save fails",
          throws([&] { guess_nodesets(pilot, three, 43, {"xdac0.bus0"}, 3); }, "xdac0.bus0"));
    check("nodeset: a net of another DAC fails",
          throws([&] { guess_nodesets(pilot, three, 43, {"xdac1.top"}, 3); }, "not a net of the pilot"));
    Table unreadable = pilot;
    unreadable.columns[1][1] = std::nan("");
    check("nodeset: a pilot value that is not a number fails",
          throws([&] { guess_nodesets(unreadable, three, 43, pilot_nets, 3); }, "not a number"));
    check("nodeset: a pilot with a reading missing fails",
          throws([&] { guess_nodesets(pilot, {three[0], three[1]}, 43, pilot_nets, 3); }, "readings for 2 holds"));

    // on the DAC cell, exactly its binary cells' nets come from the hold with the same low bits
    Table every;
    every.names = {"time"};
    every.columns = {{}};
    for (size_t k = 0; k < pilot_holds.size(); ++k) every.columns[0].push_back(pilot_holds[k].read);
    for (const auto& net : nets) {
        every.names.push_back("v(" + net + ")");
        every.columns.push_back({});
        for (size_t k = 0; k < pilot_holds.size(); ++k) every.columns.back().push_back(0.001 * (k + 1));
    }
    std::string cell_nodesets = guess_nodesets(every, pilot_holds, 43, nets, 5);
    int from_bits = 0, from_main = 0;
    for (size_t at = cell_nodesets.find("=0.018"); at != std::string::npos; at = cell_nodesets.find("=0.018", at + 1))
        ++from_bits;
    for (size_t at = cell_nodesets.find("=0.021"); at != std::string::npos; at = cell_nodesets.find("=0.021", at + 1))
        ++from_main;
    check("nodeset: 7 binary-cell nets from code 11, 319 from code 40", from_bits == 7 && from_main == 319);
    check("nodeset: every net renamed to DAC 5",
          cell_nodesets.find("xdac0.") == std::string::npos && cell_nodesets.find("v(vthn5)=") != std::string::npos);

    // an operating point written as `all` takes the names the bank reads
    Table written;
    written.names = {"vdd", "@n.xdac1.nbit0[ids]", "vdd", "vthp1", "xdac1.bus0", "v(vthn1)"};
    written.columns = {{0.7}, {6.9e-8}, {0.7}, {0.54}, {0.32}, {0.45}};
    Table renamed = with_saved_names(written);
    check("names: voltages as v(node), devices and the scale kept",
          renamed.names == std::vector<std::string>{"vdd", "@n.xdac1.nbit0[ids]", "v(vdd)", "v(vthp1)",
                                                    "v(xdac1.bus0)", "v(vthn1)"} &&
              near(renamed.column("v(vthp1)")[0], 0.54, 1e-12));
    written.names[3] = "";
    check("names: a vector without a name fails", throws([&] { with_saved_names(written); }, "without a name"));

    // vcs from the reference's log
    check("reference: vcs read", near(read_reference(read_text(cases + "reference.log")), 0.387198442472, 1e-12));
    check("reference: missing vcs fails", throws([&] { read_reference("no analysis\n"); }));
    check("reference: garbled vcs fails", throws([&] { read_reference("v(vcs) = 0.38x7\n"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
