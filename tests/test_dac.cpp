// Known-answer tests of the threshold DAC measurements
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

    // counter sources: bit 0 toggles on every code, bit 7 once at code 128
    CounterTiming timing;
    timing.start = 1e-9;
    timing.hold = 4e-9;
    std::string sources = counter_sources(timing, 0.7);
    size_t bit7 = sources.find("Vbit7"), bit6 = sources.find("Vbit6");
    std::string bit7_text = sources.substr(bit7, bit6 - bit7);
    check("bit 7 rises once, at code 128", bit7_text.find("5.13e-07 0 5.1302e-07 0.7") != std::string::npos &&
                                              bit7_text.find("\n+", bit7_text.find("\n+") + 1) == std::string::npos);
    size_t bit0 = sources.find("Vbit0");
    std::string bit0_text = sources.substr(bit0);
    int toggles = 0;
    for (size_t at = bit0_text.find("\n+"); at != std::string::npos; at = bit0_text.find("\n+", at + 1)) ++toggles;
    check("bit 0 toggles 255 times", toggles == 255);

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

    // a netlist without the reference cell fails before any simulation
    SubcircuitLibrary library;
    library.add_text(".subckt bias iref vbn_ctle vbn_dac vdd vss\n.ends bias\n", "test");
    Corner corner;
    corner.name = "tt";
    check("a netlist without tdac_ref fails", throws([&] { run_dac_counter(corner, library, 0, "dac"); }));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
