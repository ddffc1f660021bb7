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

// Line sources of a counter through 0 to 255, each through 100 ohm
std::string counter_sources(const CounterTiming& timing, double vdd);

// Transfer read from a counter transient: positive less negative output, sampled at
// the end of every hold. Throws when the waveform ends before the last code is read.
std::vector<double> counter_transfer(const Table& table, const std::string& positive,
                                     const std::string& negative, const CounterTiming& timing);

// One DAC with the shared reference and a slicer in reset as its load, counted through
// every code. Seed 0 is nominal devices; the blocks draw as those of slicer 0 in the slice.
struct DacRun {
    std::vector<double> transfer;
    double common_mode = 0;      // at code 128
    double dac_power = 0;        // mean over the codes
    double reference_power = 0;  // the whole reference, shared by eight DACs
};
DacRun run_dac_counter(const Corner& corner, const SubcircuitLibrary& library, int seed, const std::string& folder);

int dac_bench();

}  // namespace collevel
