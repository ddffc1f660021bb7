// Word-by-word run of the link around the Verilated rx_logic
#pragma once
#include <array>
#include <cstdint>
#include <string>
#include <vector>

#include "link.hpp"

namespace collevel::model {

// Bring-up states of rx_logic
enum class State {
    reset = 0, cal, settle, acq_err, acq_hi, acq_lo, check, track, cal_fail, sat_fail, check_fail
};
std::string state_name(int state);

// Register addresses of rx_logic
namespace reg {
constexpr int control = 0x00, forced_codes_0 = 0x01, forced_codes_1 = 0x02, mu = 0x03,
              l_init = 0x04, settle_words = 0x05, acq_err_words = 0x06, acq_hi_words = 0x07,
              acq_lo_words = 0x08, cal_timeout = 0x09, check_timeout = 0x0a, ctle_boost = 0x0b,
              lock_loss_bits = 0x0c, status = 0x10, cal_fail = 0x11, saturation = 0x12,
              zero_codes_0 = 0x13, zero_codes_1 = 0x14, codes_0 = 0x15, codes_1 = 0x16,
              level = 0x17, level_hi = 0x18, level_lo = 0x19, bit_errors = 0x1a,
              symbol_errors = 0x1b, checked_words = 0x1c, lock_losses = 0x1d;
}

// A write before the run (word < 0) or during the given word of it
struct RegisterWrite {
    int address = 0;
    std::uint32_t value = 0;
    long word = -1;
};

// Writes that carry the loop settings of params.txt
std::vector<RegisterWrite> settings_writes(const Params& params);

struct TraceRow {
    long word = 0;
    int state = 0;
    std::array<double, 2> level_code{};
    std::array<double, 2> level_hi_code{};
    std::array<double, 2> level_lo_code{};
    Codes codes{};
    int boost = 0;
};

struct StateEntry {
    int state = 0;
    long word = 0;
};

struct RunResult {
    SamplingInstant sampling;
    std::array<double, 2> tau_ps{};
    std::array<ThresholdMargins, 2> margins{};
    double margin_v = 0;
    std::vector<TraceRow> trace;
    std::vector<StateEntry> states;
    Codes final_codes{};
    Codes zero_codes{};
    int cal_fail = 0;
    int final_state = 0;
    int boost = 0;
    std::array<double, 2> final_level_code{};
    std::array<double, 2> level_hi_code{};
    std::array<double, 2> level_lo_code{};
    long cal_end_word = -1;
    long track_word = -1;
    long settle_words = 0;
    long symbol_errors = 0;
    long prbs_bit_errors = 0;
    long prbs_symbol_errors = 0;
    long prbs_checked_words = 0;
    long prbs_lock_losses = 0;
    bool prbs_locked = false;     // STATUS bit 5 at the end of the run
    bool prbs_lock_lost = false;  // STATUS bit 6
    long symbols = 0;
    double cal_input_v = 0;  // largest slicer input while cal_short is asserted
    std::vector<int> errors_by_word;

    // Wrong symbols over count words from the first TRACK word, -1 when TRACK came too late
    long errors_after_track(long count) const;
};

struct Link {
    Pulse pulse;
    CtleCurve curve;
    SupplyDacs dacs;
};

struct RunOptions {
    long words = 0;
    bool ripple = false;
};

RunResult simulate(const Link& link, const Params& params, const std::vector<RegisterWrite>& writes,
                   const RunOptions& options);

// Bring-up with one shared table set, no curve and no ripple
RunResult simulate(const Pulse& pulse, const DacTables& dacs, const Params& params,
                   const std::vector<RegisterWrite>& writes);

}  // namespace collevel::model
