// logic_bench: rx_logic brought up on a synthetic link, and its reset test under Icarus
#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "link.hpp"
#include "prbs.hpp"
#include "simulate.hpp"
#include "verilated.h"

using namespace collevel::model;
namespace fs = std::filesystem;

namespace {

// Synthetic link close to the lane at tt. The pulse is 60 mV sin^2 over 140 ps, so its
// cursors one symbol either side of the peak are 1.7 mV. The DAC is 2.6 mV a code with
// code 128 at 0 V, which reaches +-333 mV.
constexpr double kPulsePeakV = 0.060;
constexpr double kPulseSpanPs = 140;
constexpr double kDacStepV = 2.6e-3;
constexpr int kDacZero = 128;
constexpr long kWords = 6000;

enum Role { kLo = 0, kMid = 1, kHi = 2, kErr = 3 };

Pulse synthetic_pulse(double peak_v)
{
    Pulse pulse;
    pulse.start_ps = 0;
    for (int t = 0; t <= 300; ++t) {
        const double phase = M_PI * t / kPulseSpanPs;
        pulse.volts.push_back(t <= kPulseSpanPs ? peak_v * std::sin(phase) * std::sin(phase) : 0.0);
    }
    return pulse;
}

DacTables synthetic_dacs(const std::array<double, kSlicers>& gains)
{
    DacTables tables;
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        for (int code = 0; code < kCodes; ++code)
            tables[slicer].volts[code] = gains[slicer] * kDacStepV * (code - kDacZero);
    return tables;
}

Params nominal_params(std::uint64_t seed)
{
    Params params;
    params.corner = "synthetic";
    params.seed = seed;
    params.words = kWords;
    params.sensitivity_v = 1e-3;
    params.feedthrough = 0.02;
    params.slicer_offset_v.fill(0.0);
    params.dac_gain.fill(1.0);
    return params;
}

// Mean sample of the +3 symbols at the model's sampling instant
double outer_level_v(const Pulse& pulse)
{
    const std::vector<int> symbols = prbs::pam4_symbols(prbs::pam4_period);
    const SamplingInstant instant = best_sampling_instant(pulse, symbols);
    const std::vector<double> samples = sample_pattern(pulse, symbols, instant.tau_ps);
    double sum = 0;
    int count = 0;
    for (std::size_t k = 0; k < samples.size(); ++k)
        if (symbols[k] == 3) {
            sum += samples[k];
            ++count;
        }
    return sum / count;
}

std::string join_states(const RunResult& result)
{
    std::string text;
    for (const StateEntry& entry : result.states)
        text += (text.empty() ? "" : ",") + state_name(entry.state);
    return text;
}

const std::string kFullBringUp = "RESET,CAL,SETTLE,ACQ_ERR,ACQ_HI,ACQ_LO,CHECK,TRACK";

// Failed checks of one case, each reported on stderr
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void check(bool condition, const std::string& what)
    {
        if (!condition) {
            ++failures_;
            std::cerr << name_ << ": failed: " << what << "\n";
        }
    }

    void near(double value, double expected, double tolerance, const std::string& what)
    {
        std::ostringstream text;
        text << what << " = " << value << ", expected " << expected << " +- " << tolerance;
        check(std::fabs(value - expected) <= tolerance, text.str());
    }

    // A healthy bring-up: every state in order, then no PRBS or symbol error in TRACK
    void tracks_cleanly(const RunResult& result)
    {
        check(join_states(result) == kFullBringUp, "states " + join_states(result));
        check(result.cal_fail == 0, "cal_fail " + std::to_string(result.cal_fail));
        check(result.prbs_checked_words > 2000,
              "checked words " + std::to_string(result.prbs_checked_words));
        check(result.prbs_bit_errors == 0, "bit errors " + std::to_string(result.prbs_bit_errors));
        check(result.prbs_symbol_errors == 0,
              "PRBS symbol errors " + std::to_string(result.prbs_symbol_errors));
        check(result.symbol_errors == 0, "model symbol errors " + std::to_string(result.symbol_errors));
        check(result.prbs_locked && !result.prbs_lock_lost && result.prbs_lock_losses == 0,
              "PRBS lock at the end " + lock_text(result));
    }

    static std::string lock_text(const RunResult& result)
    {
        return std::string("locked ") + (result.prbs_locked ? "1" : "0") + ", lock_lost " +
               (result.prbs_lock_lost ? "1" : "0") + ", lock losses " +
               std::to_string(result.prbs_lock_losses);
    }

    // A bring-up that stops in the given state: the states before it in order, then that one
    void ends_in(const RunResult& result, const std::string& states)
    {
        check(join_states(result) == states, "states " + join_states(result) + ", expected " + states);
    }

    // One line of what the run reached, for the log
    void describe(const RunResult& result) const
    {
        std::cerr << name_ << ": " << join_states(result) << ", calibration ended at word "
                  << result.cal_end_word << ", TRACK from word " << result.track_word
                  << ", settle_words " << result.settle_words << ", codes";
        for (int code : result.final_codes)
            std::cerr << " " << code;
        std::cerr << ", zero codes";
        for (int code : result.zero_codes)
            std::cerr << " " << code;
        std::cerr << ", L " << result.final_level_code[0] << " " << result.final_level_code[1]
                  << ", Lhi " << result.level_hi_code[0] << " " << result.level_hi_code[1]
                  << ", Llo " << result.level_lo_code[0] << " " << result.level_lo_code[1]
                  << ", PRBS words " << result.prbs_checked_words << " with "
                  << result.prbs_bit_errors << " bit errors\n";
    }

    int failures() const { return failures_; }
    const std::string& name() const { return name_; }

private:
    std::string name_;
    int failures_ = 0;
};

// FORCED_CODES_0 and FORCED_CODES_1 for eight codes
std::pair<std::uint32_t, std::uint32_t> register_pair(const Codes& codes)
{
    std::uint32_t low = 0, high = 0;
    for (int slicer = 0; slicer < 4; ++slicer) {
        low |= static_cast<std::uint32_t>(codes[slicer]) << (8 * slicer);
        high |= static_cast<std::uint32_t>(codes[slicer + 4]) << (8 * slicer);
    }
    return {low, high};
}

long first_word_in(const RunResult& result, State state)
{
    for (const StateEntry& entry : result.states)
        if (entry.state == static_cast<int>(state))
            return entry.word;
    return -1;
}

// Cases

int nominal()
{
    Case test("nominal");
    const Pulse pulse = synthetic_pulse(kPulsePeakV);
    const RunResult result = simulate(pulse, synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}),
                                      nominal_params(1), {});
    test.describe(result);
    test.tracks_cleanly(result);

    // The last code deciding mostly 1 is 127 for a slicer whose 0 V sits at code 128.
    const double level_codes = outer_level_v(pulse) / kDacStepV;
    for (int phase = 0; phase < 2; ++phase) {
        const std::string tag = " of phase " + std::to_string(phase);
        for (int role = kLo; role <= kErr; ++role)
            test.near(result.zero_codes[4 * phase + role], 127.5, 0.5, "zero code");
        test.near(result.final_codes[4 * phase + kErr], kDacZero + level_codes, 2, "err code" + tag);
        test.near(result.final_codes[4 * phase + kHi], kDacZero + 2 * level_codes / 3, 2,
                  "hi code" + tag);
        test.near(result.final_codes[4 * phase + kLo], kDacZero - 2 * level_codes / 3, 2,
                  "lo code" + tag);
    }
    test.check(result.settle_words > 0 && result.settle_words < 4096,
               "settle words " + std::to_string(result.settle_words));
    return test.failures();
}

int offsets_of_known_sign()
{
    // A positive offset raises the slicer's threshold, so its zero code falls by offset / step.
    Case test("offsets");
    const std::array<double, kSlicers> offsets{0.020, -0.015, 0.030, -0.025,
                                               -0.020, 0.015, -0.030, 0.025};
    Params params = nominal_params(2);
    params.slicer_offset_v = offsets;
    const RunResult result =
        simulate(synthetic_pulse(kPulsePeakV), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), params, {});
    test.describe(result);
    test.tracks_cleanly(result);
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        const double expected = kDacZero - 0.5 - offsets[slicer] / kDacStepV;
        test.near(result.zero_codes[slicer], expected, 1.5, "zero code " + std::to_string(slicer));
        test.check((result.zero_codes[slicer] < kDacZero - 1) == (offsets[slicer] > 0),
                   "zero code " + std::to_string(slicer) + " moved the wrong way");
    }
    return test.failures();
}

int offset_beyond_range()
{
    // mid of phase 1 at +0.40 V and err of phase 0 at -0.40 V lie beyond the +-333 mV reach.
    // Neither is parked, so the other slicers calibrate normally.
    Case test("offset beyond range");
    Params params = nominal_params(3);
    params.slicer_offset_v[4 + kMid] = 0.40;
    params.slicer_offset_v[kErr] = -0.40;
    const RunResult result =
        simulate(synthetic_pulse(kPulsePeakV), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), params, {});
    test.describe(result);
    test.check(join_states(result) == "RESET,CAL,CAL_FAIL", "states " + join_states(result));
    test.check(result.cal_fail == ((1 << (4 + kMid)) | (1 << kErr)),
               "cal_fail " + std::to_string(result.cal_fail));
    test.check(result.zero_codes[4 + kMid] <= 1, "zero code 5 " + std::to_string(result.zero_codes[5]));
    test.check(result.zero_codes[kErr] >= 254, "zero code 3 " + std::to_string(result.zero_codes[3]));
    test.check(result.cal_end_word > 900 && result.cal_end_word < 1024,
               "calibration ended at word " + std::to_string(result.cal_end_word));

    // hi of phase 0 at -0.40 V cannot be parked, so lo of phase 0 may fail along with it.
    Params parked = nominal_params(3);
    parked.slicer_offset_v[kHi] = -0.40;
    const RunResult hi_result =
        simulate(synthetic_pulse(kPulsePeakV), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), parked, {});
    test.describe(hi_result);
    test.check(join_states(hi_result) == "RESET,CAL,CAL_FAIL", "states " + join_states(hi_result));
    test.check((hi_result.cal_fail & (1 << kHi)) && !(hi_result.cal_fail & ~((1 << kHi) | (1 << kLo))),
               "cal_fail " + std::to_string(hi_result.cal_fail));
    return test.failures();
}

int level_beyond_reach()
{
    Case test("level beyond reach");
    const Pulse pulse = synthetic_pulse(kPulsePeakV);

    // err slicers at -0.17 V calibrate to code 193, so the 180 mV level needs Zerr + L near
    // 262. The code clamps at 255 and bring-up stops at the end of ACQ_ERR.
    Params offset = nominal_params(4);
    offset.slicer_offset_v[kErr] = -0.17;
    offset.slicer_offset_v[4 + kErr] = -0.17;
    const RunResult result = simulate(pulse, synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), offset, {});
    test.describe(result);
    test.check(join_states(result) == "RESET,CAL,SETTLE,ACQ_ERR,SAT_FAIL",
               "states " + join_states(result));
    test.check(result.final_codes[kErr] == 255 && result.final_codes[4 + kErr] == 255,
               "err codes " + std::to_string(result.final_codes[kErr]) + " " +
                   std::to_string(result.final_codes[4 + kErr]));

    // The err code is clamped from L_INIT on, so L may only have fallen.
    for (int phase = 0; phase < 2; ++phase)
        test.check(result.final_level_code[phase] <= 110,
                   "level " + std::to_string(result.final_level_code[phase]));

    // A 125 mV pulse puts +3 near 375 mV, beyond the 333 mV reach. This run takes the
    // isolation as ideal, because 0.02 of 375 mV would reach the calibration's check points.
    Params isolated = nominal_params(4);
    isolated.feedthrough = 0;
    const RunResult large =
        simulate(synthetic_pulse(0.125), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), isolated, {});
    test.describe(large);
    test.check(join_states(large) == "RESET,CAL,SETTLE,ACQ_ERR,SAT_FAIL", "states " + join_states(large));
    test.check(large.final_codes[kErr] == 255 && large.final_codes[4 + kErr] == 255,
               "err codes of the large level");

    // L rises from L_INIT to the clamp and stops within a few codes of it.
    for (int phase = 0; phase < 2; ++phase)
        test.check(large.final_level_code[phase] < 255 - large.zero_codes[4 * phase + kErr] + 8,
                   "level " + std::to_string(large.final_level_code[phase]));

    // err DACs at half gain reach 166 mV. ACQ_ERR settles below the clamp, where hi at 2L/3 of
    // its own full-gain DAC has risen above the +3 level and the words without +3 hold L
    // down. L then climbs to the clamp in TRACK, which must end in SAT_FAIL.
    const RunResult weak =
        simulate(pulse, synthetic_dacs({1, 1, 1, 0.5, 1, 1, 1, 0.5}), nominal_params(4), {});
    test.describe(weak);
    test.check(join_states(weak) == kFullBringUp + ",SAT_FAIL", "states " + join_states(weak));
    return test.failures();
}

int unequal_gains()
{
    // Gains of 0.90 and 1.10 within a phase would put hi 9 % off if it took 2L/3 in the error
    // DAC's codes. Each outer slicer must land at 2/3 of the level in its own volts.
    Case test("unequal gains");
    const std::array<double, kSlicers> gains{0.90, 1.00, 1.10, 1.00, 1.10, 0.95, 0.90, 1.05};
    const Pulse pulse = synthetic_pulse(kPulsePeakV);
    const DacTables dacs = synthetic_dacs(gains);
    const RunResult result = simulate(pulse, dacs, nominal_params(5), {});
    test.describe(result);
    test.tracks_cleanly(result);

    const double level_v = outer_level_v(pulse);
    for (int phase = 0; phase < 2; ++phase) {
        const std::string tag = " of phase " + std::to_string(phase);
        const int hi = 4 * phase + kHi;
        const int lo = 4 * phase + kLo;
        const int error = 4 * phase + kErr;
        test.near(dacs[hi].volts[result.final_codes[hi]], 2 * level_v / 3, 1.5 * gains[hi] * kDacStepV,
                  "hi threshold" + tag);
        test.near(dacs[lo].volts[result.final_codes[lo]], -2 * level_v / 3, 1.5 * gains[lo] * kDacStepV,
                  "lo threshold" + tag);
        test.near(dacs[error].volts[result.final_codes[error]], level_v, 1.5 * gains[error] * kDacStepV,
                  "err threshold" + tag);
    }
    return test.failures();
}

int calibration_with_live_transmitter()
{
    // The default feedthrough of 0.02 puts the PRBS at up to +-4 mV on every slicer during
    // calibration. The zero codes must match a run with perfect isolation to within a code.
    Case test("live transmitter");
    const std::array<double, kSlicers> offsets{-0.010, 0.012, 0.0, 0.021, 0.004, -0.018, 0.009, -0.003};
    const Pulse pulse = synthetic_pulse(kPulsePeakV);
    const DacTables dacs = synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1});

    Params isolated = nominal_params(6);
    isolated.slicer_offset_v = offsets;
    isolated.feedthrough = 0;
    Params live = isolated;
    live.feedthrough = 0.02;

    const RunResult reference = simulate(pulse, dacs, isolated, {});
    const RunResult result = simulate(pulse, dacs, live, {});
    test.describe(result);
    test.tracks_cleanly(result);
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        test.near(result.zero_codes[slicer], reference.zero_codes[slicer], 1,
                  "zero code " + std::to_string(slicer));
    return test.failures();
}

int forced_codes_and_restart()
{
    // Held in RESET with forced codes, then started with a shorter ACQ_ERR and a lower L_INIT
    Case test("forced codes and restart");
    Params params = nominal_params(7);
    params.words = 6100;
    const Codes forced{0x11, 0x22, 0x33, 0x44, 0x55, 0x66, 0x77, 0x88};
    const std::vector<RegisterWrite> writes{{reg::forced_codes_0, 0x44332211u},
                                            {reg::forced_codes_1, 0x88776655u},
                                            {reg::control, 6},
                                            {reg::l_init, 100 << 8},
                                            {reg::acq_err_words, 400},
                                            {reg::control, 3, 100}};
    const RunResult result =
        simulate(synthetic_pulse(kPulsePeakV), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), params, writes);
    test.describe(result);
    test.tracks_cleanly(result);
    test.check(result.trace[50].codes == forced, "forced codes did not reach the DACs");
    test.check(result.trace[50].state == static_cast<int>(State::reset), "left RESET without start");
    test.check(result.states.size() > 3 && result.states[1].word > 100 && result.states[1].word < 104,
               "bring-up did not start on the write");

    const long acq_err = first_word_in(result, State::acq_err);
    const long acq_hi = first_word_in(result, State::acq_hi);
    test.check(acq_hi - acq_err == 400, "ACQ_ERR lasted " + std::to_string(acq_hi - acq_err) + " words");
    return test.failures();
}

int prbs_error_counts()
{
    // From word 4,000 the codes are forced to those of a clean run, except mid of phase 0 at
    // 255 and hi at 0, so that mid always decides 0 and hi always 1. Every phase 0 symbol is
    // then wrong: -3, -1 and +3 by one bit and +1 (read as -3) by two. The checker must count
    // 1.25 bit errors a symbol error and agree with the model's own count of wrong symbols.
    Case test("PRBS error counts");
    const Pulse pulse = synthetic_pulse(kPulsePeakV);
    const DacTables dacs = synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1});
    const RunResult clean = simulate(pulse, dacs, nominal_params(8), {});

    Codes forced = clean.final_codes;
    forced[kMid] = 255;
    forced[kHi] = 0;
    const auto [low, high] = register_pair(forced);
    // Every other bit of phase 0 is wrong, more than the default loss threshold, so the run
    // raises it to where the checker keeps its lock.
    const std::vector<RegisterWrite> writes{{reg::lock_loss_bits, 4095, 3999},
                                            {reg::forced_codes_0, low, 4000},
                                            {reg::forced_codes_1, high, 4001},
                                            {reg::control, 7, 4002}};
    const RunResult result = simulate(pulse, dacs, nominal_params(8), writes);
    test.describe(result);
    test.check(join_states(result) == kFullBringUp, "states " + join_states(result));

    // 8 wrong symbols a word over the last 2,000 words
    test.near(static_cast<double>(result.prbs_symbol_errors), 16000, 800, "PRBS symbol errors");
    test.near(static_cast<double>(result.prbs_symbol_errors), static_cast<double>(result.symbol_errors),
              0.01 * result.symbol_errors, "PRBS symbol errors against the model's count");
    test.near(static_cast<double>(result.prbs_bit_errors) / std::max(1L, result.prbs_symbol_errors), 1.25,
              0.03, "bit errors a symbol error");
    test.check(result.prbs_locked && result.prbs_lock_losses == 0, Case::lock_text(result));
    return test.failures();
}

// Failure paths and far-end faults

const Pulse& nominal_pulse()
{
    static const Pulse pulse = synthetic_pulse(kPulsePeakV);
    return pulse;
}

const DacTables& nominal_dacs()
{
    static const DacTables dacs = synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1});
    return dacs;
}

// A transmitter fault under which the loops train but the checker must never lock, so that
// CHECK ends in CHECK_FAIL after its 256 words
int never_locks(const std::string& name, std::uint64_t seed, Params::TxPattern pattern)
{
    Case test(name);
    Params params = nominal_params(seed);
    params.tx_pattern = pattern;
    const RunResult result = simulate(nominal_pulse(), nominal_dacs(), params, {});
    test.describe(result);
    test.ends_in(result, "RESET,CAL,SETTLE,ACQ_ERR,ACQ_HI,ACQ_LO,CHECK,CHECK_FAIL");
    const long check = first_word_in(result, State::check);
    const long failed = first_word_in(result, State::check_fail);
    test.check(failed - check == 256, "CHECK lasted " + std::to_string(failed - check) + " words");
    test.check(!result.prbs_locked && result.prbs_checked_words == 0,
               Case::lock_text(result) + ", checked words " + std::to_string(result.prbs_checked_words));
    return test.failures();
}

// A transmitter whose LFSR sits in its all-zero state sends -3 on every symbol. The stream of
// zeros satisfies the PRBS7 recurrence, so only the all-zero rule keeps the checker from
// locking.
int dead_transmitter() { return never_locks("every symbol -3", 11, Params::TxPattern::all_minus_three); }

// The two bits of each symbol swapped before the Gray map: the levels are those of a PRBS,
// but the bits are no PRBS7.
int swapped_bits() { return never_locks("bits swapped", 12, Params::TxPattern::swapped_bits); }

int calibration_watchdog()
{
    // CAL_TIMEOUT of 500 words ends calibration, which needs 960, in CAL_FAIL with no slicer
    // failed.
    Case test("calibration watchdog");
    const std::vector<RegisterWrite> writes{{reg::control, 0}, {reg::cal_timeout, 500}, {reg::control, 3}};
    const RunResult result = simulate(nominal_pulse(), nominal_dacs(), nominal_params(13), writes);
    test.describe(result);
    test.ends_in(result, "RESET,CAL,CAL_FAIL");
    const long cal = first_word_in(result, State::cal);
    const long failed = first_word_in(result, State::cal_fail);
    test.check(failed - cal == 500, "CAL lasted " + std::to_string(failed - cal) + " words");
    test.check(result.cal_fail == 0, "cal_fail " + std::to_string(result.cal_fail));
    return test.failures();
}

int noisy_slicers()
{
    // A band of 13 mV rms (5 codes) leaves the search's result near the middle, well inside
    // the range, while the decisions 3 codes either side stay far from the 75 % and 25 % that
    // the checks ask for. Four slicers, both passes, each with its own noise draw.
    Case test("noisy slicers");
    Params params = nominal_params(14);
    const std::array<int, 4> noisy{4 + kLo, 4 + kMid, 4 + kErr, kHi};
    for (int slicer : noisy)
        params.slicer_sigma_v[slicer] = 0.013;
    const RunResult result = simulate(nominal_pulse(), nominal_dacs(), params, {});
    test.describe(result);
    test.ends_in(result, "RESET,CAL,CAL_FAIL");
    int expected = 0;
    for (int slicer : noisy) {
        expected |= 1 << slicer;
        test.check(result.zero_codes[slicer] >= 2 && result.zero_codes[slicer] <= 253,
                   "zero code " + std::to_string(slicer) + " " + std::to_string(result.zero_codes[slicer]) +
                       " out of range");
        test.near(result.zero_codes[slicer], 127.5, 8, "zero code " + std::to_string(slicer));
    }
    test.check(result.cal_fail == expected, "cal_fail " + std::to_string(result.cal_fail) + ", expected " +
                                                std::to_string(expected));
    return test.failures();
}

// CAL_FAIL with exactly two cal_fail bits, each slicer at the zero code it must have found
struct SlicerResult {
    int slicer;
    int zero_code;
};

void fails_two_slicers(Case& test, const RunResult& result, SlicerResult first, SlicerResult second)
{
    test.describe(result);
    test.ends_in(result, "RESET,CAL,CAL_FAIL");
    for (const SlicerResult& expected : {first, second})
        test.check(result.zero_codes[expected.slicer] == expected.zero_code,
                   "zero code " + std::to_string(expected.slicer) + " " +
                       std::to_string(result.zero_codes[expected.slicer]));
    test.check(result.cal_fail == ((1 << first.slicer) | (1 << second.slicer)),
               "cal_fail " + std::to_string(result.cal_fail));
}

int dac_dead_bands()
{
    // Two DACs with four codes that give one output a hair from the slicer's zero, so that
    // one side of the search's result decides near 50 % for 3 codes or more. Lo of phase 0
    // sits at +0.3 mV from code 128 to 131 (38 % ones there): its result is 127 and only the
    // check at r + 3 can fail it. Err of phase 1 sits at -0.3 mV from code 125 to 128 (62 %
    // ones): its result is 128 and only the check at r - 3 can fail it. Ideal isolation, so
    // that the feedthrough does not widen the band.
    Case test("DAC dead bands");
    DacTables dacs = nominal_dacs();
    for (int code = 128; code <= 131; ++code)
        dacs[kLo].volts[code] = 0.3e-3;
    for (int code = 125; code <= 128; ++code)
        dacs[4 + kErr].volts[code] = -0.3e-3;
    Params params = nominal_params(20);
    params.feedthrough = 0;
    fails_two_slicers(test, simulate(nominal_pulse(), dacs, params, {}), {kLo, 127}, {4 + kErr, 128});
    return test.failures();
}

int results_at_the_range_ends()
{
    // Offsets of +-328.9 mV put the 50 % points of mid of phase 0 and err of phase 1 at codes
    // 1.5 and 254.5. Their results, 1 and 254, pass both checks, so only the range check can
    // fail them.
    Case test("results at the range ends");
    Params params = nominal_params(15);
    params.slicer_offset_v[kMid] = 126.5 * kDacStepV;
    params.slicer_offset_v[4 + kErr] = -126.5 * kDacStepV;
    fails_two_slicers(test, simulate(nominal_pulse(), nominal_dacs(), params, {}), {kMid, 1},
                      {4 + kErr, 254});
    return test.failures();
}

int weak_outer_dacs()
{
    // An outer DAC at half gain reaches 166 mV, short of the 180 mV level that its own
    // acquisition step must find. ACQ_ERR passes, because there the outer slicers sit at 2/3
    // of L; the step of the weak slicer must end in SAT_FAIL with its code clamped.
    Case test("weak outer DACs");
    const RunResult hi = simulate(nominal_pulse(), synthetic_dacs({1, 1, 0.5, 1, 1, 1, 1, 1}),
                                  nominal_params(16), {});
    test.describe(hi);
    test.ends_in(hi, "RESET,CAL,SETTLE,ACQ_ERR,ACQ_HI,SAT_FAIL");
    const long hi_end = first_word_in(hi, State::sat_fail) - 1;
    test.check(hi_end > 0 && hi.trace[hi_end].codes[kHi] == 255, "hi code of phase 0 at the end of ACQ_HI");

    const RunResult lo = simulate(nominal_pulse(), synthetic_dacs({1, 1, 1, 1, 0.5, 1, 1, 1}),
                                  nominal_params(17), {});
    test.describe(lo);
    test.ends_in(lo, "RESET,CAL,SETTLE,ACQ_ERR,ACQ_HI,ACQ_LO,SAT_FAIL");
    const long lo_end = first_word_in(lo, State::sat_fail) - 1;
    test.check(lo_end > 0 && lo.trace[lo_end].codes[4 + kLo] == 0, "lo code of phase 1 at the end of ACQ_LO");
    return test.failures();
}

int force_and_release()
{
    // In TRACK both err codes are forced to 0 for 1,000 words and released. Every +3 would
    // vote up at code 0, so the levels must hold while forced and the codes come back to
    // their trained values, with no error and no step of bring-up.
    Case test("force and release");
    const RunResult clean = simulate(nominal_pulse(), nominal_dacs(), nominal_params(18), {});
    Codes forced = clean.final_codes;
    forced[kErr] = 0;
    forced[4 + kErr] = 0;
    const auto [low, high] = register_pair(forced);
    constexpr long kForce = 4000, kRelease = 5000;
    const std::vector<RegisterWrite> writes{{reg::forced_codes_0, low, kForce - 2},
                                            {reg::forced_codes_1, high, kForce - 1},
                                            {reg::control, 7, kForce},
                                            {reg::control, 3, kRelease}};
    const RunResult result = simulate(nominal_pulse(), nominal_dacs(), nominal_params(18), writes);
    test.describe(result);
    test.tracks_cleanly(result);

    // The write takes effect at the end of its word. The codes of word kForce + 2 are the
    // forced ones, and its levels carry the last vote decided with the trained codes.
    const TraceRow& before = result.trace[kForce + 2];
    const TraceRow& trained = result.trace[kForce];
    const TraceRow& forced_end = result.trace[kRelease];
    const TraceRow& after = result.trace[kRelease + 10];
    test.check(result.trace[kForce + 2].codes == forced, "forced codes did not reach the DACs");
    for (int phase = 0; phase < 2; ++phase) {
        const std::string tag = " of phase " + std::to_string(phase);
        test.check(forced_end.level_code[phase] == before.level_code[phase] &&
                       forced_end.level_hi_code[phase] == before.level_hi_code[phase] &&
                       forced_end.level_lo_code[phase] == before.level_lo_code[phase],
                   "levels moved while forced" + tag);
    }
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        test.near(after.codes[slicer], trained.codes[slicer], 1,
                  "code " + std::to_string(slicer) + " 10 words after release");

    // Codes forced for 1,000 words from the middle of ACQ_HI pause bring-up: ACQ_HI lasts its
    // 512 words plus the forced ones, and the lane still comes up clean.
    const long acq_hi = first_word_in(clean, State::acq_hi);
    const std::vector<RegisterWrite> paused{{reg::control, 7, acq_hi + 200},
                                            {reg::control, 3, acq_hi + 1200}};
    Params longer = nominal_params(18);
    longer.words = 7000;
    const RunResult in_acquisition = simulate(nominal_pulse(), nominal_dacs(), longer, paused);
    test.describe(in_acquisition);
    test.tracks_cleanly(in_acquisition);
    const long acq_hi_words =
        first_word_in(in_acquisition, State::acq_lo) - first_word_in(in_acquisition, State::acq_hi);
    test.check(acq_hi_words == 512 + 1000, "ACQ_HI lasted " + std::to_string(acq_hi_words) + " words");

    // Codes forced for 300 words in CAL: the trial in progress starts again on release and
    // the watchdog holds, so calibration lasts its 960 words, the 300 and at most one trial
    // more, and finds the zero codes of the run without the force.
    const std::vector<RegisterWrite> in_cal{{reg::control, 7, 400}, {reg::control, 3, 700}};
    const RunResult calibrated = simulate(nominal_pulse(), nominal_dacs(), nominal_params(18), in_cal);
    test.describe(calibrated);
    test.tracks_cleanly(calibrated);
    const long cal_words = calibrated.cal_end_word - first_word_in(calibrated, State::cal);
    test.check(cal_words >= 960 + 300 && cal_words <= 960 + 300 + 48,
               "CAL lasted " + std::to_string(cal_words) + " words");
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        test.near(calibrated.zero_codes[slicer], clean.zero_codes[slicer], 1,
                  "zero code " + std::to_string(slicer) + " after a force in CAL");

    // err DACs at half gain clamp the err code in TRACK, which ends in SAT_FAIL after 256
    // clamped words. Forced codes from the first TRACK word on hold that count, so the
    // failure comes 1,000 words later than without them.
    const DacTables weak_err = synthetic_dacs({1, 1, 1, 0.5, 1, 1, 1, 0.5});
    const RunResult clamped = simulate(nominal_pulse(), weak_err, nominal_params(4), {});
    const long track = first_word_in(clamped, State::track);
    const auto [track_low, track_high] = register_pair(clamped.trace[static_cast<std::size_t>(track)].codes);
    const std::vector<RegisterWrite> held{{reg::forced_codes_0, track_low, track - 2},
                                          {reg::forced_codes_1, track_high, track - 1},
                                          {reg::control, 7, track},
                                          {reg::control, 3, track + 1000}};
    const RunResult clamped_held = simulate(nominal_pulse(), weak_err, nominal_params(4), held);
    test.describe(clamped_held);
    const long delay = first_word_in(clamped_held, State::sat_fail) - first_word_in(clamped, State::sat_fail);
    test.check(first_word_in(clamped, State::sat_fail) > track && delay >= 1000 && delay <= 1020,
               "SAT_FAIL came " + std::to_string(delay) + " words later with the codes forced");
    return test.failures();
}

int pattern_slip()
{
    // From word 4,000 the transmitter runs one symbol ahead. The locked checker then sees
    // about half its bits wrong, must declare the lock lost once it passes the 512 bits of a
    // window, and lock again on the new phase of the pattern, all within TRACK.
    Case test("pattern slip");
    Params params = nominal_params(19);
    params.tx_slip_word = 4000;
    params.tx_slip_symbols = 1;
    const RunResult result = simulate(nominal_pulse(), nominal_dacs(), params, {});
    test.describe(result);
    test.ends_in(result, kFullBringUp);
    test.check(result.prbs_locked && result.prbs_lock_lost && result.prbs_lock_losses == 1,
               Case::lock_text(result));
    test.check(result.prbs_bit_errors > 512 && result.prbs_bit_errors <= 512 + 64 * 32,
               "bit errors " + std::to_string(result.prbs_bit_errors));
    test.check(result.symbol_errors == 0, "model symbol errors " + std::to_string(result.symbol_errors));
    test.check(result.prbs_checked_words > 3000,
               "checked words " + std::to_string(result.prbs_checked_words));
    return test.failures();
}

// rx_logic alone, clocked a word at a time with idle slicer words
class RegisterPort {
public:
    RegisterPort() : top_(std::make_unique<Vrx_logic>(&context_, "rx_logic")) {}
    ~RegisterPort() { top_->final(); }

    void hold_reset(int words)
    {
        top_->rst_n = 0;
        run(words);
    }

    void release_reset()
    {
        top_->rst_n = 1;
        run(2);
    }

    void write(int address, std::uint32_t value)
    {
        top_->reg_addr = static_cast<unsigned>(address);
        top_->reg_wdata = value;
        top_->reg_we = 1;
        run(1);
        top_->reg_we = 0;
    }

    std::uint32_t read(int address)
    {
        top_->reg_addr = static_cast<unsigned>(address);
        run(1);
        return top_->reg_rdata;
    }

    int boost() const { return top_->boost; }

    void run(int words)
    {
        for (int word = 0; word < words; ++word)
            for (int clk1g : {1, 0})
                for (int clk2g : {1, 0}) {
                    top_->din = 0;
                    top_->clk1g = clk1g;
                    top_->clk2g = clk2g;
                    top_->eval();
                }
    }

private:
    VerilatedContext context_;
    std::unique_ptr<Vrx_logic> top_;
};

void check_boost_register(Case& test)
{
    const int product = Vrx_logic___024root::rx_logic__DOT__registers__DOT__BOOST_PRODUCT;
    RegisterPort port;
    auto settings = [&](int expected, const std::string& when) {
        test.check(port.boost() == expected, "boost " + std::to_string(port.boost()) + " " + when);
        const std::uint32_t read = port.read(reg::ctle_boost);
        test.check(read == static_cast<std::uint32_t>(expected),
                   "CTLE_BOOST read " + std::to_string(read) + " " + when);
    };

    // The product setting from reset, then each bit set and cleared. The upper write bits are
    // set and must neither reach the port nor read back.
    port.hold_reset(2);
    test.check(port.boost() == product, "boost " + std::to_string(port.boost()) + " in reset");
    port.release_reset();
    settings(product, "after reset");
    for (int value : {1, 3, 0, 1, 2}) {
        port.write(reg::ctle_boost, 0xfffffffcu | static_cast<std::uint32_t>(value));
        settings(value, "after writing " + std::to_string(value));
    }

    // Neighbouring addresses and a restart of bring-up leave it alone, and reset restores it.
    port.write(reg::check_timeout, 0xffffffffu);
    port.write(0x0c, 0xffffffffu);
    port.write(reg::control, 0);
    port.write(reg::control, 3);
    port.run(100);
    settings(2, "after other writes and a restart");
    port.hold_reset(2);
    test.check(port.boost() == product, "boost " + std::to_string(port.boost()) + " in the second reset");
    port.release_reset();
    settings(product, "after the second reset");
}

int boost_register()
{
    // The register check deletes its model before the link run makes one. Verilator 5.046
    // hangs when a model is deleted while an older one still lives.
    Case test("boost register");
    check_boost_register(test);

    // A setting written before start holds through bring-up, and one written in ACQ_HI
    // reaches the port without upsetting the bring-up.
    const std::vector<RegisterWrite> writes{
        {reg::control, 0}, {reg::ctle_boost, 2}, {reg::control, 3}, {reg::ctle_boost, 3, 1600}};
    const RunResult result =
        simulate(synthetic_pulse(kPulsePeakV), synthetic_dacs({1, 1, 1, 1, 1, 1, 1, 1}), nominal_params(9), writes);
    test.describe(result);
    test.tracks_cleanly(result);
    long moved = 0;
    for (const TraceRow& row : result.trace)
        moved += row.boost != (row.word <= 1600 ? 2 : 3);
    test.check(moved == 0, std::to_string(moved) + " words with another boost than written");
    test.check(result.boost == 3, "boost " + std::to_string(result.boost) + " after bring-up");
    return test.failures();
}

// Reset test

struct ResetTest {
    bool ran = false;
    long unknowns = 0;
    long checks = 0;
    std::string message;
};

ResetTest reset_test(const fs::path& rtl, const fs::path& scratch)
{
    ResetTest test;
    std::vector<std::string> sources;
    std::error_code error;
    if (!fs::is_directory(rtl, error)) {
        test.message = rtl.string() + " is not a folder";
        return test;
    }
    for (const auto& entry : fs::directory_iterator(rtl))
        if (entry.path().extension() == ".sv")
            sources.push_back(entry.path().string());
    std::sort(sources.begin(), sources.end());
    const fs::path bench = rtl / "tb" / "rx_logic_reset_tb.sv";
    const fs::path command_file = rtl / "tb" / "iverilog.cf";
    if (sources.empty() || !fs::exists(bench) || !fs::exists(command_file)) {
        test.message = "no RTL or reset testbench under " + rtl.string();
        return test;
    }

    const fs::path program = scratch / "reset.vvp";
    const fs::path log = scratch / "reset.log";
    fs::remove(program);
    std::string compile = "iverilog -g2012 -c '" + command_file.string() + "' -o '" + program.string() + "'";
    for (const std::string& source : sources)
        compile += " '" + source + "'";
    compile += " '" + bench.string() + "' > '" + (scratch / "iverilog.log").string() + "' 2>&1";
    if (std::system(compile.c_str()) != 0 || !fs::exists(program)) {
        test.message = "iverilog failed, see " + (scratch / "iverilog.log").string();
        return test;
    }
    const std::string run = "vvp -n '" + program.string() + "' > '" + log.string() + "' 2>&1";
    if (std::system(run.c_str()) != 0) {
        test.message = "vvp failed, see " + log.string();
        return test;
    }

    std::ifstream file(log);
    std::string line;
    bool have_unknowns = false, have_checks = false;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        long value = 0;
        if (!(fields >> name >> equals >> value) || equals != "=")
            continue;
        if (name == "reset_unknowns") {
            test.unknowns = value;
            have_unknowns = true;
        } else if (name == "reset_checks") {
            test.checks = value;
            have_checks = true;
        }
    }
    if (!have_unknowns || !have_checks || test.checks <= 0) {
        test.message = "the reset test printed no result, see " + log.string();
        return test;
    }
    test.ran = true;
    return test;
}

double cpu_seconds()
{
    double total = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        total += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    return total;
}

}  // namespace

int main(int argc, char** argv)
{
    fs::path rtl = "rtl";
    fs::path scratch = std::getenv("SIGNOFF_DIR") ? std::getenv("SIGNOFF_DIR") : "build/model/logic_bench_run";
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if ((option == "--rtl" || option == "--scratch") && i + 1 < argc)
            (option == "--rtl" ? rtl : scratch) = argv[++i];
        else {
            std::cerr << "usage: logic_bench [--rtl DIR] [--scratch DIR]\n";
            return 2;
        }
    }

    const std::vector<std::pair<const char*, std::function<int()>>> cases{
        {"nominal", nominal},
        {"offsets", offsets_of_known_sign},
        {"offset beyond range", offset_beyond_range},
        {"level beyond reach", level_beyond_reach},
        {"unequal gains", unequal_gains},
        {"live transmitter", calibration_with_live_transmitter},
        {"forced codes and restart", forced_codes_and_restart},
        {"PRBS error counts", prbs_error_counts},
        {"boost register", boost_register},
        {"every symbol -3", dead_transmitter},
        {"bits swapped", swapped_bits},
        {"calibration watchdog", calibration_watchdog},
        {"noisy slicers", noisy_slicers},
        {"DAC dead bands", dac_dead_bands},
        {"results at the range ends", results_at_the_range_ends},
        {"weak outer DACs", weak_outer_dacs},
        {"force and release", force_and_release},
        {"pattern slip", pattern_slip},
    };

    int failures = 0;
    int run = 0;
    for (const auto& [name, test] : cases) {
        int failed = 0;
        try {
            failed = test();
        } catch (const std::exception& error) {
            std::cerr << name << ": " << error.what() << "\n";
            failed = 1;
        }
        std::cerr << (failed ? "FAIL  " : "pass  ") << name << "\n";
        failures += failed;
        ++run;
    }

    // The reset figure is left out when the test could not run, so that it can never read as 0.
    std::error_code error;
    fs::create_directories(scratch, error);
    const ResetTest reset = reset_test(rtl, scratch);
    if (!reset.ran) {
        std::cerr << "reset test: " << reset.message << "\n";
        ++failures;
    }

    std::cout << "failures = " << failures << "\n";
    std::cout << "cases = " << run << "\n";
    if (reset.ran)
        std::cout << "reset_unknowns = " << reset.unknowns << "\n";
    std::cout << "cpu_s = " << cpu_seconds() << "\n";
    return reset.ran ? 0 : 1;
}
