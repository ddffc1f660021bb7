// Threshold DAC bench and its measurements
#pragma once
#include <array>
#include <string>
#include <vector>

#include "corner.hpp"
#include "mismatch.hpp"
#include "spice.hpp"

namespace collevel {

constexpr int dac_codes = 256;

// Figures of one DAC transfer (vthp - vthn against code), in volts
struct DacFigures {
    int reversals = 0;      // steps that go backwards
    double step = 0;        // largest step
    double range_pos = 0;   // code 255 above the zero code
    double range_neg = 0;   // zero code above code 0
    double lsb = 0;         // (code 255 - code 0) / 255
    int zero_code = 0;      // code whose threshold is nearest 0 V
};

// Throws unless the transfer has 256 finite values.
DacFigures dac_figures(const std::vector<double>& transfer);

// Worst of several transfers: most reversals, largest step, smallest ranges and
// largest LSB. Throws on an empty list.
DacFigures worst_of(const std::vector<DacFigures>& figures);

// Counter timing: code c is applied from start + c * hold (code 0 from time 0)
// and read just before the next code arrives.
struct CounterTiming {
    double start = 0;
    double hold = 0;
    double edge = 20e-12;
    double read_at(int code) const { return start + (code + 1) * hold - 10e-12; }
};

// Lines of one DAC in the order of its ports: row7 to row1, row7b to row1b, col6 to col0,
// col6b to col0b, b1, b0. rx_logic drives them from flops.
constexpr int dac_line_count = 30;
const std::array<std::string, dac_line_count>& dac_line_names();

// Level of every line at a code (true for high). Row k is high when code[7:5] >= k and
// column k when code[4:2] > k. Throws outside 0 to 255.
std::array<bool, dac_line_count> dac_code_lines(int code);

// The line pins of a DAC instance, each net named prefix + line and led by a space
std::string dac_line_pins(const std::string& prefix);

// A code that the line sources take from a time, over the edge that follows it
struct CodeChange {
    double at = 0;
    int code = 0;
};

// One source a line, named V + prefix + line, through its own resistor when ohms > 0.
// The first change holds from time 0, and a line that never moves gets a DC source.
std::string dac_line_sources(const std::string& prefix, const std::vector<CodeChange>& changes, double edge,
                             double vdd, double ohms);

// Line sources of a counter through codes 0 to codes - 1, each through 100 ohm
std::string counter_sources(const CounterTiming& timing, double vdd, int codes = dac_codes);

// Transfer read from a counter transient over its first codes: positive less negative
// output, sampled at the end of every hold. Throws when the waveform ends before the last
// code is read.
std::vector<double> counter_transfer(const Table& table, const std::string& positive,
                                     const std::string& negative, const CounterTiming& timing,
                                     int codes = dac_codes);

// The bench counts four copies of one DAC at once. Copy k stands at codes 64k to 64k + 63
// while a counter runs through codes 0 to 63: the copy's lines that move over its codes
// take the counter line with the same levels, and the others are tied to a rail.
constexpr int dac_copies = 4;
constexpr int copy_codes = dac_codes / dac_copies;

// Net on each line pin of a copy, in port order: vdd, 0 or the name of a counter line.
// Throws for a copy outside 0 to 3, or when a line that moves has no counter line to follow.
std::array<std::string, dac_line_count> copy_line_nets(int copy);

// Instance line of a copy, Xdac<k> with outputs vthp<k> and vthn<k>, as the deck has it
std::string copy_instance(int copy);

// Whole transfer from the copies' outputs: code 64k + j from copy k at the end of hold j
std::vector<double> copies_transfer(const Table& table, const CounterTiming& timing);

// One device set of the DAC and its reference, counted through every code on the copies.
// Seed 0 is nominal devices; every copy draws as slicer 0's DAC in the slice.
struct DacRun {
    std::vector<double> transfer;
    double common_mode = 0;      // at code 128
    double vcs = 0;              // the reference's gate line
    double dac_power = 0;        // one DAC, mean over the codes
    double reference_power = 0;  // the whole reference, shared by eight DACs
};
DacRun run_dac_counter(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& folder);

int dac_bench();

}  // namespace collevel
