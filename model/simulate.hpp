// Word-by-word run of both phases' level loops
#pragma once
#include <array>
#include <vector>

#include "link.hpp"

namespace collevel::model {

struct TraceRow {
    long word = 0;
    std::array<double, 2> level_code{};
    Codes codes{};
};

struct RunResult {
    SamplingInstant sampling;
    std::vector<TraceRow> trace;
    Codes final_codes{};
    std::array<double, 2> final_level_code{};
    long settle_words = 0;
    long symbol_errors = 0;
};

RunResult simulate(const Pulse& pulse, const DacTable& dac, const Params& params);

}  // namespace collevel::model
