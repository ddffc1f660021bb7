// Bench transmitter as a pair of PWL sources for ngspice
#pragma once

#include <string>
#include <vector>

namespace txpwl {

struct Options {
    double common_mode = 0.0;      // V, each side swings around it
    double start = 0.0;            // s, start of the first symbol's edge
    int symbols = 127;             // symbols sent, 0 V differential before and after
    int isolated = -1;             // when >= 0, only this symbol is sent and the rest are 0 V
    int isolated_level = 3;
    double outer_level = 0.8;      // V open-circuit differential at +3, 400 mV into 100 ohm
    double symbol_time = 62.5e-12;
    double edge_time = 15e-12;     // 0 to 100 %, linear
};

// Symbol of each slot from options.start: the PRBS7 Gray pattern, or the isolated symbol
std::vector<int> symbol_slots(const Options& options);

// Include text with Vtxp (node txp) and Vtxn (node txn) referred to ground. Slots hold
// -3, -1, +1, +3 or 0 for 0 V differential, and the count and isolated fields are not used.
std::string tx_pwl(const std::vector<int>& slots, const Options& options);

std::string tx_pwl(const Options& options);

void write_tx_pwl(const std::string& path, const Options& options);

}  // namespace txpwl
