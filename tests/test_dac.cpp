// Known-answer tests of the threshold DAC measurements
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/dac.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

// 2.7 mV a code with code 128 at +0.4 LSB, as an ideal DAC of this slice
static std::vector<double> ideal(double lsb = 2.7e-3) {
    std::vector<double> transfer;
    for (int code = 0; code < 256; ++code) transfer.push_back((code - 127.6) * lsb);
    return transfer;
}

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // an ideal transfer
    DacFigures f = dac_figures(ideal());
    check("ideal: no reversal", f.reversals == 0);
    check("ideal: step is the LSB", near(f.step, 2.7e-3, 1e-9));
    check("ideal: LSB", near(f.lsb, 2.7e-3, 1e-9));
    check("ideal: zero code is the first code above 0 V", f.zero_code == 128);
    check("ideal: reach above", near(f.range_pos, 127 * 2.7e-3, 1e-9));
    check("ideal: reach below", near(f.range_neg, 128 * 2.7e-3, 1e-9));

    // zero code on the other side of 0 V
    auto shifted = ideal();
    for (double& v : shifted) v += 0.5e-3;
    f = dac_figures(shifted);
    check("shifted: zero code 127", f.zero_code == 127);
    check("shifted: reach above from code 127", near(f.range_pos, 128 * 2.7e-3, 1e-9));
    check("shifted: reach below from code 127", near(f.range_neg, 127 * 2.7e-3, 1e-9));

    // planted reversal and planted large step
    auto reversed = ideal();
    reversed[100] = reversed[99] - 0.5e-3;
    f = dac_figures(reversed);
    check("planted reversal counted once", f.reversals == 1);
    check("the step after the reversal is the largest", near(f.step, 2 * 2.7e-3 + 0.5e-3, 1e-9));
    auto large = ideal();
    for (int code = 192; code < 256; ++code) large[code] += 1.5e-3;
    f = dac_figures(large);
    check("planted large step", near(f.step, 4.2e-3, 1e-9) && f.reversals == 0);
    check("planted large step widens the reach above", near(f.range_pos, 127 * 2.7e-3 + 1.5e-3, 1e-9));

    // a falling transfer is all reversals and has negative reach
    auto falling = ideal(-2.7e-3);
    f = dac_figures(falling);
    check("falling transfer: 255 reversals", f.reversals == 255);
    check("falling transfer: negative LSB and reach", f.lsb < 0 && f.range_pos < 0 && f.range_neg < 0);

    // worst of unequal draws, in both orders
    DacFigures a = dac_figures(ideal(2.6e-3)), b = dac_figures(large), c = dac_figures(reversed);
    for (const auto& order : {std::vector<DacFigures>{a, b, c}, std::vector<DacFigures>{c, b, a}}) {
        DacFigures w = worst_of(order);
        check("worst: reversals", w.reversals == 1);
        check("worst: largest step", near(w.step, 5.9e-3, 1e-9));
        check("worst: smallest reach above", near(w.range_pos, 127 * 2.6e-3, 1e-9));
        check("worst: smallest reach below", near(w.range_neg, 128 * 2.6e-3, 1e-9));
        check("worst: largest LSB", w.lsb > 2.7e-3 && w.lsb < 2.72e-3);
    }
    check("worst of nothing fails", throws([] { worst_of({}); }));

    // missing or garbled transfers
    auto short_transfer = ideal();
    short_transfer.pop_back();
    check("255 codes fail", throws([&] { dac_figures(short_transfer); }));
    auto garbled = ideal();
    garbled[17] = NAN;
    check("a code that is not a number fails", throws([&] { dac_figures(garbled); }));
    check("a missing log fails", throws([&] { read_wrdata(cases + "/no_such_dac.txt"); }));
    check("a garbled log fails", throws([&] { read_wrdata(cases + "/wrdata_garbled.txt"); }));

    // lines of single codes, in port order
    const auto& names = dac_line_names();
    check("line names run from row7 to b0", names.front() == "row7" && names[7] == "row7b" && names[14] == "col6" &&
                                               names[21] == "col6b" && names[28] == "b1" && names.back() == "b0");
    auto pattern = [](int code) {
        std::string text;
        for (bool high : dac_code_lines(code)) text += high ? '1' : '0';
        return text;
    };
    check("code 0: every row and column low", pattern(0) == "000000011111110000000111111100");
    check("code 255: every row and column high", pattern(255) == "111111100000001111111000000011");
    check("code 128: rows 1 to 4, no column", pattern(128) == "000111111100000000000111111100");
    check("code 37: row 1, column 0, bit 0", pattern(37) == "000000111111100000001111111001");
    check("code 127: rows 1 to 3, every column, both bits", pattern(127) == "000011111110001111111000000011");
    check("code 34: bit 1 alone beside row 1", pattern(34) == "000000111111100000000111111110");
    bool complements = true;
    for (int code = 0; code < 256; ++code) {
        auto lines = dac_code_lines(code);
        for (int k = 0; k < 7; ++k) complements = complements && lines[k] != lines[k + 7] && lines[14 + k] != lines[21 + k];
    }
    check("every b line is its line's complement", complements);
    check("code 256 fails", throws([] { dac_code_lines(256); }));
    check("code -1 fails", throws([] { dac_code_lines(-1); }));
    check("pins carry the prefix", dac_line_pins("c3").rfind(" c3row7 c3row6 ", 0) == 0 &&
                                       dac_line_pins("c3").find(" c3col0b c3b1 c3b0") != std::string::npos);

    // static and stepped line sources
    std::string fixed = dac_line_sources("dac2_", {{0, 128}}, 0, 0.7, 100);
    check("a fixed code gives DC sources through the resistor",
          fixed.find("Vdac2_row4 dac2_row4src 0 0.7\nRdac2_row4 dac2_row4src dac2_row4 100\n") != std::string::npos &&
              fixed.find("Vdac2_row5 dac2_row5src 0 0\n") != std::string::npos && fixed.find("PWL") == std::string::npos);
    std::string direct = dac_line_sources("c0", {{0, 64}, {1e-9, 192}}, 20e-12, 0.7, 0);
    check("a direct source sits on the pin", direct.find("Vc0row3 c0row3 0 PWL(0 0\n+ 1e-09 0 1.02e-09 0.7)") !=
                                                 std::string::npos &&
                                                 direct.find("Rc0") == std::string::npos);
    check("an unmoved line stays DC", direct.find("Vc0row2 c0row2 0 0.7\n") != std::string::npos &&
                                          direct.find("Vc0row7 c0row7 0 0\n") != std::string::npos);
    check("no code fails", throws([] { dac_line_sources("", {}, 0, 0.7, 100); }));

    // counter sources: b0 toggles on every code, row 4 rises once at code 128, column 0 at
    // every fourth code of a row
    CounterTiming timing;
    timing.start = 1e-9;
    timing.hold = 4e-9;
    std::string sources = counter_sources(timing, 0.7);
    auto source_text = [&](const std::string& name) {
        size_t from = sources.find("V" + name + " ");
        size_t to = sources.find("\nR" + name + " ", from);
        return from == std::string::npos || to == std::string::npos ? std::string() : sources.substr(from, to - from);
    };
    auto toggles = [](const std::string& text) {
        int count = 0;
        for (size_t at = text.find("\n+"); at != std::string::npos; at = text.find("\n+", at + 1)) ++count;
        return count;
    };
    std::string row4 = source_text("row4");
    check("row 4 rises once, at code 128",
          row4.find("5.13e-07 0 5.1302e-07 0.7") != std::string::npos && toggles(row4) == 1);
    check("row 4's complement falls once, at code 128",
          source_text("row4b").find("5.13e-07 0.7 5.1302e-07 0") != std::string::npos && toggles(source_text("row4b")) == 1);
    check("b0 toggles 255 times", toggles(source_text("b0")) == 255);
    check("column 0 toggles 15 times", toggles(source_text("col0")) == 15);
    check("column 6 toggles 15 times, first at code 28",
          toggles(source_text("col6")) == 15 && source_text("col6").find("\n+ 1.13e-07 0 ") != std::string::npos);
    check("every line goes through 100 ohm", sources.find("Rb0 b0src b0 100\n") != std::string::npos &&
                                                sources.find("Rrow7b row7bsrc row7b 100\n") != std::string::npos);

    // counter transfer from a waveform that settles to each code's value
    Table table;
    table.names = {"time", "v(p)", "v(n)"};
    table.columns.resize(3);
    auto target = ideal();
    for (int code = 0; code < 256; ++code) {
        double from = code == 0 ? 0 : timing.start + code * timing.hold;
        double before = code == 0 ? target[0] : target[code - 1];
        double times[3] = {from, from + 0.5e-9, timing.start + (code + 1) * timing.hold - 1e-12};
        double values[3] = {before, target[code], target[code]};
        for (int i = 0; i < 3; ++i) {
            double t = times[i], settled = values[i];
            table.columns[0].push_back(t);
            table.columns[1].push_back(0.5 + settled / 2);
            table.columns[2].push_back(0.5 - settled / 2);
        }
    }
    auto read = counter_transfer(table, "v(p)", "v(n)", timing);
    bool same = read.size() == 256;
    for (int code = 0; same && code < 256; ++code) same = near(read[code], target[code], 1e-9);
    check("counter transfer reads every code at the end of its hold", same);
    auto swapped = counter_transfer(table, "v(n)", "v(p)", timing);
    check("swapped outputs give a falling transfer", dac_figures(swapped).reversals == 255);
    Table cut = table;
    for (auto& column : cut.columns) column.resize(column.size() - 3);
    check("a transient that ends early fails", throws([&] { counter_transfer(cut, "v(p)", "v(n)", timing); }));
    check("a missing vector fails", throws([&] { counter_transfer(table, "v(vthp)", "v(n)", timing); }));
    check("a count of no codes fails", throws([&] { counter_transfer(table, "v(p)", "v(n)", timing, 0); }));
    check("a count of 257 codes fails", throws([&] { counter_transfer(table, "v(p)", "v(n)", timing, 257); }));

    // a counter through 0 to 63: row 1 rises at code 32, and the rows above never move
    std::string short_count = counter_sources(timing, 0.7, 64);
    check("a short counter moves row 1 once, at code 32",
          short_count.find("Vrow1 row1src 0 PWL(0 0\n+ 1.29e-07 0 1.2902e-07 0.7)\n") != std::string::npos);
    check("a short counter holds row 2 and row 2's complement",
          short_count.find("Vrow2 row2src 0 0\n") != std::string::npos &&
              short_count.find("Vrow2b row2bsrc 0 0.7\n") != std::string::npos);
    check("a counter of no codes fails", throws([&] { counter_sources(timing, 0.7, 0); }));

    // copies: each moving line on the counter line with its levels, the others on a rail
    auto nets = [](int copy) {
        std::string text;
        for (const auto& net : copy_line_nets(copy)) text += (text.empty() ? "" : " ") + net;
        return text;
    };
    const std::string columns = " col6 col5 col4 col3 col2 col1 col0 col6b col5b col4b col3b col2b col1b col0b b1 b0";
    check("copy 0: row 1 on the counter, the rows above low",
          nets(0) == "0 0 0 0 0 0 row1 vdd vdd vdd vdd vdd vdd row1b" + columns);
    check("copy 1: rows 1 and 2 high, row 3 on the counter's row 1",
          nets(1) == "0 0 0 0 row1 vdd vdd vdd vdd vdd vdd row1b 0 0" + columns);
    check("copy 2: rows 1 to 4 high, row 5 on the counter's row 1",
          nets(2) == "0 0 row1 vdd vdd vdd vdd vdd vdd row1b 0 0 0 0" + columns);
    check("copy 3: rows 1 to 6 high, row 7 on the counter's row 1",
          nets(3) == "row1 vdd vdd vdd vdd vdd vdd row1b 0 0 0 0 0 0" + columns);
    check("copy 4 fails", throws([] { copy_line_nets(4); }));
    check("copy -1 fails", throws([] { copy_line_nets(-1); }));
    check("copy 2's instance line", copy_instance(2) == "Xdac2 " + nets(2) + " vcs vthp2 vthn2 vdddac 0 tdac\n");

    // every code on exactly one copy, code 64k + j on copy k at hold j
    std::vector<int> seen(256, 0);
    bool placed = true;
    for (int copy = 0; copy < dac_copies; ++copy) {
        auto pins = copy_line_nets(copy);
        for (int hold = 0; hold < copy_codes; ++hold) {
            std::array<bool, dac_line_count> levels{};
            for (int line = 0; line < dac_line_count; ++line) {
                const std::string& net = pins[line];
                if (net == "vdd" || net == "0") {
                    levels[line] = net == "vdd";
                    continue;
                }
                int counter = std::find(names.begin(), names.end(), net) - names.begin();
                levels[line] = dac_code_lines(hold).at(counter);
            }
            for (int code = 0; code < 256; ++code)
                if (dac_code_lines(code) == levels) {
                    ++seen[code];
                    placed = placed && code == copy * copy_codes + hold;
                }
        }
    }
    check("every code on exactly one copy", std::count(seen.begin(), seen.end(), 1) == 256);
    check("code 64k + j on copy k at hold j", placed);

    // copies' transfer from waveforms that settle to each code's value
    Table copies;
    copies.names = {"time"};
    for (int copy = 0; copy < dac_copies; ++copy) {
        copies.names.push_back("v(vthp" + std::to_string(copy) + ")");
        copies.names.push_back("v(vthn" + std::to_string(copy) + ")");
    }
    copies.columns.resize(copies.names.size());
    for (int hold = 0; hold < copy_codes; ++hold) {
        double from = hold == 0 ? 0 : timing.start + hold * timing.hold;
        double times[3] = {from, from + 0.5e-9, timing.start + (hold + 1) * timing.hold - 1e-12};
        for (int i = 0; i < 3; ++i) {
            copies.columns[0].push_back(times[i]);
            for (int copy = 0; copy < dac_copies; ++copy) {
                int code = copy * copy_codes + hold;
                double settled = i == 0 && hold > 0 ? target[code - 1] : target[code];
                copies.columns[1 + 2 * copy].push_back(0.5 + settled / 2);
                copies.columns[2 + 2 * copy].push_back(0.5 - settled / 2);
            }
        }
    }
    auto joined = copies_transfer(copies, timing);
    same = joined.size() == 256;
    for (int code = 0; same && code < 256; ++code) same = near(joined[code], target[code], 1e-9);
    check("copies' transfer reads code 64k + j from copy k at hold j", same);
    Table swapped_copies = copies;
    std::swap(swapped_copies.names[5], swapped_copies.names[7]);
    std::swap(swapped_copies.names[6], swapped_copies.names[8]);
    f = dac_figures(copies_transfer(swapped_copies, timing));
    check("copies 2 and 3 swapped: one reversal and a step of 65 codes",
          f.reversals == 1 && near(f.step, 65 * 2.7e-3, 1e-9));
    Table missing_copy = copies;
    missing_copy.names[7] = "v(vthp9)";
    check("a missing copy fails", throws([&] { copies_transfer(missing_copy, timing); }));
    Table short_copies = copies;
    for (auto& column : short_copies.columns) column.resize(column.size() - 3);
    check("a count that ends before hold 63 fails", throws([&] { copies_transfer(short_copies, timing); }));

    // a netlist without the reference cell fails before any simulation
    SubcircuitLibrary library;
    library.add_text(".subckt bias iref vbn_ctle vbn_dac vdd vss\n.ends bias\n", "test");
    Corner corner;
    corner.name = "tt";
    check("a netlist without tdac_ref fails", throws([&] { run_dac_counter(corner, library, 0, "dac"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
