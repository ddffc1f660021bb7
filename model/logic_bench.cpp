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

    long acq_err = -1, acq_hi = -1;
    for (const StateEntry& entry : result.states) {
        if (entry.state == static_cast<int>(State::acq_err))
            acq_err = entry.word;
        if (entry.state == static_cast<int>(State::acq_hi))
            acq_hi = entry.word;
    }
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
    std::uint32_t low = 0, high = 0;
    for (int slicer = 0; slicer < 4; ++slicer) {
        low |= static_cast<std::uint32_t>(forced[slicer]) << (8 * slicer);
        high |= static_cast<std::uint32_t>(forced[slicer + 4]) << (8 * slicer);
    }
    const std::vector<RegisterWrite> writes{{reg::forced_codes_0, low, 4000},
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
