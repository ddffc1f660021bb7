// Known-answer tests of the link model, the level loop and the bring-up
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "Vlevel_loop.h"
#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "link.hpp"
#include "prbs.hpp"
#include "verilated.h"

using namespace collevel::model;
namespace fs = std::filesystem;

namespace {

int failures = 0;

#define CHECK(condition)                                                                  \
    do {                                                                                  \
        if (!(condition)) {                                                               \
            std::cerr << __FILE__ << ":" << __LINE__ << ": check failed: " #condition "\n"; \
            ++failures;                                                                   \
        }                                                                                 \
    } while (0)

#define CHECK_NEAR(value, expected, tolerance)                                             \
    do {                                                                                   \
        const double actual_ = (value);                                                    \
        if (!(std::fabs(actual_ - (expected)) <= (tolerance))) {                           \
            std::cerr << __FILE__ << ":" << __LINE__ << ": " #value " = " << actual_        \
                      << ", expected " << (expected) << " +- " << (tolerance) << "\n";     \
            ++failures;                                                                    \
        }                                                                                  \
    } while (0)

template <typename Function>
bool throws(Function function)
{
    try {
        function();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Piecewise-linear pulse on the 1 ps grid, corners in ps and mV
Pulse make_pulse(double start_ps, double end_ps,
                 const std::vector<std::pair<double, double>>& corners)
{
    Pulse pulse;
    pulse.start_ps = start_ps;
    for (double t = start_ps; t <= end_ps; t += 1) {
        double millivolts = 0;
        for (std::size_t i = 0; i + 1 < corners.size(); ++i) {
            const auto [t0, v0] = corners[i];
            const auto [t1, v1] = corners[i + 1];
            if (t >= t0 && t <= t1)
                millivolts = v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
        pulse.volts.push_back(millivolts * 1e-3);
    }
    return pulse;
}

void write_pulse(const fs::path& path, const Pulse& pulse)
{
    std::ofstream file(path);
    file << "# t_s,v_V\n";
    char line[64];
    for (std::size_t i = 0; i < pulse.volts.size(); ++i) {
        std::snprintf(line, sizeof line, "%.6e,%.9e\n",
                      (pulse.start_ps + static_cast<double>(i)) * 1e-12, pulse.volts[i]);
        file << line;
    }
}

void write_linear_dac(const fs::path& path, double step_v, int zero_code)
{
    std::ofstream file(path);
    for (int code = 0; code < kCodes; ++code)
        file << code << "," << (code - zero_code) * step_v << "\n";
}

// Terms that the block benches measure, at the values the model had before they were
const std::vector<std::pair<std::string, std::string>> kMeasuredTerms{
    {"feedthrough", "0.02"},     {"tau_offset_ps_0", "0"},  {"tau_offset_ps_1", "0"},
    {"kick_shift_cal_v", "0"},   {"kick_shift_lo_v", "0"},  {"kick_shift_mid_v", "0"},
    {"kick_shift_hi_v", "0"},    {"kick_shift_err_v", "0"},
};

std::string measured_terms(const std::string& left_out = "")
{
    std::string text;
    for (const auto& [name, value] : kMeasuredTerms)
        if (name != left_out)
            text += name + " = " + value + "\n";
    return text;
}

void write_params(const fs::path& path, long words, long acq_words, double l_init_code)
{
    std::ofstream file(path);
    file << "corner = tt\nseed = 7\n"
         << "words = " << words << "\nacq_words = " << acq_words << "\n"
         << "l_init_code = " << l_init_code << "\n"
         << "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\n"
         << measured_terms();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

std::map<std::string, std::string> read_summary(const fs::path& path)
{
    std::map<std::string, std::string> values;
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line)) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            values[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return values;
}

// Main cursor at 50 ps and one post cursor of post_mv at 112.5 ps
Pulse two_tap_pulse(double post_mv)
{
    return make_pulse(0, 200, {{0, 0}, {50, 100}, {100, 0}, {105, post_mv}, {120, post_mv},
                               {125, 0}});
}

// Pattern

std::vector<int> pattern() { return prbs::pam4_symbols(prbs::pam4_period); }

// The two-tap eyes below need every pair of neighbouring symbols in the pattern.
void test_pattern()
{
    const std::vector<int> symbols = pattern();

    std::map<std::pair<int, int>, int> pairs;
    for (std::size_t k = 0; k < symbols.size(); ++k)
        ++pairs[{symbols[k], symbols[(k + 1) % symbols.size()]}];
    CHECK(pairs.size() == 16);
}

// Samples and eyes

void test_samples_follow_cursors()
{
    const std::vector<int> symbols = pattern();
    for (double post_mv : {10.0, -10.0}) {
        const std::vector<double> samples = sample_pattern(two_tap_pulse(post_mv), symbols, 50);
        double worst = 0;
        const std::size_t period = symbols.size();
        for (std::size_t k = 0; k < period; ++k) {
            const double previous = symbols[(k + period - 1) % period];
            const double expected = 0.1 * symbols[k] + post_mv * 1e-3 * previous;
            worst = std::max(worst, std::fabs(samples[k] - expected));
        }
        CHECK_NEAR(worst, 0.0, 1e-12);
    }
}

void test_eye_of_two_tap_pulse()
{
    // Every eye of c0 = 100 mV, c1 = 10 mV is 2 c0 - 6 |c1|.
    const std::vector<int> symbols = pattern();
    const Eyes eyes = eye_openings(sample_pattern(two_tap_pulse(10), symbols, 50), symbols);
    CHECK_NEAR(eyes.lo * 1e3, 140.0, 1e-6);
    CHECK_NEAR(eyes.mid * 1e3, 140.0, 1e-6);
    CHECK_NEAR(eyes.hi * 1e3, 140.0, 1e-6);
}

void test_eye_of_hand_samples()
{
    const std::vector<int> symbols{-3, -1, 1, 3, -3, -1, 1, 3};
    const std::vector<double> samples{-0.30, -0.10, 0.10, 0.28, -0.29, -0.11, 0.12, 0.30};
    const Eyes eyes = eye_openings(samples, symbols);
    CHECK_NEAR(eyes.lo, 0.18, 1e-12);
    CHECK_NEAR(eyes.mid, 0.20, 1e-12);
    CHECK_NEAR(eyes.hi, 0.16, 1e-12);

    const std::vector<int> no_plus_three{-3, -1, 1, 1};
    CHECK(throws([&] { eye_openings({-0.3, -0.1, 0.1, 0.1}, no_plus_three); }));
}

void test_smallest_eye()
{
    std::array<double, 3> values{-0.005, 0.020, 0.030};
    do {
        const Eyes eyes{values[0], values[1], values[2]};
        CHECK_NEAR(smallest_eye(eyes), -0.005, 0.0);
    } while (std::next_permutation(values.begin(), values.end()));

    values = {0.010, 0.020, 0.030};
    do {
        const Eyes eyes{values[0], values[1], values[2]};
        CHECK_NEAR(smallest_eye(eyes), 0.010, 0.0);
    } while (std::next_permutation(values.begin(), values.end()));
}

// Sampling instant

void test_open_span_middle()
{
    // Edges at 1 - 1/2 and 3 + 1/4, so the middle is 1.875 steps from the first height.
    CHECK_NEAR(open_span_middle({-1, 1, 3, 1, -3}), 1.875, 1e-12);
    CHECK_NEAR(open_span_middle({-3, 1, 3, 1, -1}), 2.125, 1e-12);

    // A run that reaches an end of the scan stops there.
    CHECK_NEAR(open_span_middle({2, 2, 2, -2}), 1.25, 1e-12);
    CHECK_NEAR(open_span_middle({-2, 2, 2, 2}), 1.75, 1e-12);

    // The wider run wins in either order, not the higher one.
    CHECK_NEAR(open_span_middle({-1, 5, -1, 0, 1, 1, 1, -1}), 4.75, 1e-12);
    CHECK_NEAR(open_span_middle({-1, 1, 1, 1, 0, -1, 5, -1}), 2.25, 1e-12);

    // The first of two equal runs wins, and a zero height is closed.
    CHECK_NEAR(open_span_middle({-1, 1, -1, -1, 1, -1}), 1.0, 1e-12);
    CHECK_NEAR(open_span_middle({1, 0, 1, 1, 1, 0}), 3.0, 1e-12);

    CHECK(throws([] { open_span_middle({-1, 0, -2}); }));
    CHECK(throws([] { open_span_middle({}); }));
}

void test_best_instant_with_post_cursor()
{
    // The eye is 2 h(tau) - 6 (h(tau - T) + h(tau + T)). The post cursor lobe starts at
    // 104 ps and closes the eye soon after the 50 ps peak, so it is open from 28.125 ps
    // (-2 and 14 mV at 28 and 29 ps) to 66.1 ps (1 and -9 mV at 66 and 67 ps). tau is 47 ps
    // with 2 x 94 - 6 x 5.5 = 155 mV. The largest eye, 2 x 84 - 6 x 0.5 = 165 mV, is 5 ps
    // earlier.
    const Pulse pulse =
        make_pulse(0, 250, {{0, 0}, {50, 100}, {100, 0}, {104, 0}, {124, 20}, {144, 0}});
    const SamplingInstant best = best_sampling_instant(pulse, pattern());
    CHECK(best.tau_ps == 47);
    CHECK(best.largest_eye_ps == 42);
    CHECK_NEAR(smallest_eye(best.eyes) * 1e3, 155.0, 1e-6);
}

void test_best_instant_with_pre_cursor()
{
    // The same pulse reversed in time, so the largest eye is now 5 ps after tau.
    const Pulse pulse =
        make_pulse(0, 250, {{0, 0}, {56, 0}, {76, 20}, {96, 0}, {100, 0}, {150, 100}, {200, 0}});
    const SamplingInstant best = best_sampling_instant(pulse, pattern());
    CHECK(best.tau_ps == 153);
    CHECK(best.largest_eye_ps == 158);
    CHECK_NEAR(smallest_eye(best.eyes) * 1e3, 155.0, 1e-6);
}

void test_closed_eye_has_no_instant()
{
    // A flat tail as large as the peak gives a post cursor of 100 mV at every instant.
    const Pulse pulse = make_pulse(0, 300, {{0, 0}, {20, 100}, {200, 100}, {220, 0}});
    CHECK(throws([&] { best_sampling_instant(pulse, pattern()); }));
    SamplingSetup setup;
    setup.tau_offset_ps = {0, 10};
    CHECK(throws([&] { best_sampling_instant(pulse, pattern(), setup); }));
}

// Slicer noise and settling

void test_slicer_probability()
{
    constexpr int kDraws = 20000;
    Slicer slicer(1e-3, 11);
    auto ones = [&](double difference_v) {
        int count = 0;
        for (int i = 0; i < kDraws; ++i)
            count += slicer.decide(0.100 + difference_v, 0.100);
        return static_cast<double>(count) / kDraws;
    };
    CHECK_NEAR(ones(1e-3), 0.8413, 0.01);
    CHECK_NEAR(ones(-1e-3), 0.1587, 0.01);
    CHECK_NEAR(ones(0), 0.5, 0.015);
    CHECK(ones(3.1e-3) == 1.0);
    CHECK(ones(-3.1e-3) == 0.0);
}

void test_settle_words()
{
    Codes final_codes;
    final_codes.fill(100);
    auto trace = [&](const std::vector<int>& first_slicer) {
        std::vector<Codes> rows;
        for (int code : first_slicer) {
            Codes row = final_codes;
            row[0] = code;
            rows.push_back(row);
        }
        return rows;
    };
    CHECK(settle_words(trace({90, 99, 102, 101, 100}), final_codes) == 3);
    CHECK(settle_words(trace({90, 99, 98, 101, 100}), final_codes) == 3);
    CHECK(settle_words(trace({100, 101, 99, 100}), final_codes) == 0);
    CHECK(settle_words(trace({100, 100, 100, 97}), final_codes) == 4);

    // DAC outputs behind a pole: steps of 2 mV below code 100 and 3 mV above it, so 2.5 mV
    // above the final threshold is settled and 2.5 mV below it is not.
    DacTables tables;
    for (DacTable& table : tables)
        for (int code = 0; code < kCodes; ++code)
            table.volts[code] = code <= 100 ? (code - 100) * 2e-3 : (code - 100) * 3e-3;
    auto outputs = [&](const std::vector<double>& first_slicer_v) {
        std::vector<Outputs> rows;
        for (double volts : first_slicer_v) {
            Outputs row{};
            row[0] = volts;
            rows.push_back(row);
        }
        return rows;
    };
    const auto steady = trace({100, 100, 100, 100});
    CHECK(settle_words(steady, outputs({9e-3, 2.5e-3, 1e-3, 0}), final_codes, tables) == 1);
    CHECK(settle_words(steady, outputs({9e-3, -2.5e-3, 1e-3, 0}), final_codes, tables) == 2);
    CHECK(settle_words(trace({90, 100, 100, 100}), outputs({0, 0, 0, 0}), final_codes, tables) == 1);
    CHECK(settle_words(steady, outputs({0, 0, 0, 0}), final_codes, tables) == 0);
    CHECK(throws([&] { settle_words(steady, outputs({0, 0}), final_codes, tables); }));
}

// Input files

void test_bad_inputs(const fs::path& folder)
{
    const fs::path good_pulse = folder / "good_pulse.csv";
    const fs::path good_dac = folder / "good_dac.csv";
    write_pulse(good_pulse, two_tap_pulse(10));
    write_linear_dac(good_dac, 2.8e-3, 128);
    CHECK(!throws([&] { read_pulse(good_pulse.string()); }));
    CHECK(read_dac(good_dac.string()).zero_code() == 128);

    const fs::path bad = folder / "bad.csv";
    const std::vector<std::string> bad_pulses{
        "0,0\n1e-12,0.1\n2e-12,abc\n",          // text in a value
        "0,0\n1e-12,0.1\n3e-12,0.05\n",         // gap in the grid
        "0,0\n0.5e-12,0.1\n1e-12,0.05\n",       // wrong step
        "0,0,1\n1e-12,0.1,1\n",                 // three columns
        "0;0\n1e-12;0.1\n",                     // wrong separator
        "0,0\n1e-12,-0.1\n2e-12,-0.05\n",       // no positive peak
        "# header only\n",
        "",
    };
    for (const std::string& text : bad_pulses) {
        write_text(bad, text);
        CHECK(throws([&] { read_pulse(bad.string()); }));
    }
    CHECK(throws([&] { read_pulse((folder / "missing.csv").string()); }));

    std::ostringstream short_table, duplicate, fraction, descending;
    for (int code = 0; code < kCodes; ++code) {
        if (code < 255)
            short_table << code << "," << (code - 128) * 2.8e-3 << "\n";
        duplicate << (code == 200 ? 199 : code) << "," << (code - 128) * 2.8e-3 << "\n";
        fraction << (code == 10 ? 10.5 : code) << "," << (code - 128) * 2.8e-3 << "\n";
        descending << code << "," << (128 - code) * 2.8e-3 << "\n";
    }
    for (const std::string& text :
         {short_table.str(), duplicate.str(), fraction.str(), descending.str(),
          std::string("0,x\n")}) {
        write_text(bad, text);
        CHECK(throws([&] { read_dac(bad.string()); }));
    }
    CHECK(throws([&] { read_dac((folder / "missing.csv").string()); }));
}

void test_program_fails_on_bad_inputs(const fs::path& program, const fs::path& folder)
{
    const fs::path pulse = folder / "pulse.csv";
    const fs::path dac = folder / "dac.csv";
    const fs::path params = folder / "params.txt";
    const fs::path garbled = folder / "garbled.csv";
    const fs::path missing = folder / "missing.csv";
    write_pulse(pulse, two_tap_pulse(10));
    write_linear_dac(dac, 2.8e-3, 128);
    write_params(params, 3000, 256, 96);
    write_text(garbled, "0,0\n1e-12,0.05\nnot,a number\n");

    auto run = [&](const fs::path& pulse_file, const fs::path& dac_file,
                   const fs::path& params_file) {
        const std::string command = program.string() + " " + pulse_file.string() + " " +
                                    dac_file.string() + " " + params_file.string() + " " +
                                    (folder / "out").string() + " 2>/dev/null";
        return std::system(command.c_str());
    };
    CHECK(run(pulse, dac, params) == 0);
    CHECK(run(missing, dac, params) != 0);

    // A run too short to reach TRACK still writes its outputs but fails.
    write_params(params, 64, 16, 96);
    CHECK(run(pulse, dac, params) == 3 << 8);
    CHECK(fs::exists(folder / "out" / "codes.txt"));
    CHECK(run(garbled, dac, params) != 0);
    CHECK(run(pulse, missing, params) != 0);
    CHECK(run(pulse, garbled, params) != 0);
    CHECK(run(pulse, dac, missing) != 0);

    // A pulse whose eye never opens has no sampling instant.
    const fs::path closed = folder / "closed.csv";
    write_pulse(closed, make_pulse(0, 300, {{0, 0}, {20, 100}, {200, 100}, {220, 0}}));
    CHECK(run(closed, dac, params) == 1 << 8);

    write_text(params, "corner = tt\nseed = 7\nwords = 64\n");
    CHECK(run(pulse, dac, params) != 0);
    write_params(params, 64, 16, 96);
    std::ofstream(params, std::ios::app) << "mu_trk_log2 = six\n";
    CHECK(run(pulse, dac, params) != 0);
}

// Level loop on its own

enum LoopMode { kLoad = 0, kAcqErr = 1, kAcqHi = 2, kAcqLo = 3, kTrack = 4 };
constexpr int kHoldoffWords = 6;

struct Loop {
    VerilatedContext context;
    Vlevel_loop rtl{&context, "loop"};

    Loop(unsigned l_init, unsigned zero_err)
    {
        rtl.l_init = l_init;
        rtl.mu_acq_log2 = 2;
        rtl.mu_trk_log2 = 6;
        rtl.zero_lo = rtl.zero_mid = rtl.zero_hi = 128;
        rtl.zero_err = zero_err;
        rtl.mode = kLoad;
        rtl.enable = 1;
        rtl.hold = 0;
        rtl.msb = rtl.lsb = rtl.err = 0;
        rtl.rst_n = 0;
        rtl.eval();
        clock();
        rtl.rst_n = 1;
        for (int word = 0; word < 4; ++word)
            clock();
    }
    ~Loop() { rtl.final(); }

    void clock()
    {
        rtl.clk1g = 0;
        rtl.eval();
        rtl.clk1g = 1;
        rtl.eval();
    }

    // Enters a mode and waits out the holdoff with words that carry no decision.
    void enter(LoopMode mode)
    {
        rtl.mode = mode;
        rtl.msb = 0xff;
        rtl.lsb = 0xff;
        rtl.err = 0xff;
        for (int word = 0; word <= kHoldoffWords; ++word)
            clock();
    }

    // One word with count symbols of bits {msb, lsb, err}, the others idle at +1 with err low
    void word(int count, unsigned msb, unsigned lsb, unsigned err, int others_err = 0)
    {
        const unsigned mask = (1u << count) - 1u;
        rtl.msb = (msb ? mask : 0u) | (0xffu & ~mask);
        rtl.lsb = (lsb ? mask : 0u) | (0xffu & ~mask);
        rtl.err = (err ? mask : 0u) | (others_err ? 0xffu & ~mask : 0u);
        apply();
    }

    // Votes are registered, so a word takes effect on the clock after it. The second clock
    // runs disabled, which keeps its own vote from reaching the level later.
    void apply()
    {
        const auto enable = rtl.enable;
        clock();
        rtl.enable = 0;
        clock();
        rtl.enable = enable;
    }

    // One ACQ_ERR or TRACK word with plus_three symbols decided +3, the first above of them
    // above L
    void plus_three_word(int plus_three, int above)
    {
        const unsigned mask = (1u << plus_three) - 1u;
        rtl.msb = mask;
        rtl.lsb = 0xffu & ~mask;
        rtl.err = (1u << above) - 1u;
        apply();
    }
};

void test_two_thirds_rounding()
{
    Loop loop(0, 0);
    loop.rtl.zero_hi = 80;
    loop.rtl.zero_lo = 200;
    long mismatches = 0;
    for (unsigned level = 0; level < 65536; ++level) {
        loop.rtl.l_init = level;
        for (int cycle = 0; cycle < 3; ++cycle)
            loop.clock();
        const int exact = static_cast<int>((level + 192) / 384);
        const int hi = loop.rtl.code_hi - 80;
        const int lo = 200 - loop.rtl.code_lo;
        const bool near_half = level % 384 >= 184 && level % 384 < 192;
        const bool hi_ok = hi == exact || (near_half && hi == exact + 1);
        const unsigned err = std::min(255u, (level + 128) >> 8);
        if (!hi_ok || lo != hi || loop.rtl.code_err != err)
            ++mismatches;
    }
    CHECK(mismatches == 0);
}

void test_loop_steps()
{
    Loop loop(100 * 256, 128);
    CHECK(loop.rtl.level == 100 * 256);
    loop.enter(kAcqErr);
    CHECK(loop.rtl.level == 100 * 256);

    // Acquisition: no +3 lowers L by mu, three above and one below raise it by 2 mu.
    loop.plus_three_word(0, 0);
    CHECK(loop.rtl.level == 100 * 256 - 64);
    loop.plus_three_word(4, 3);
    CHECK(loop.rtl.level == 100 * 256 + 64);
    loop.plus_three_word(2, 0);
    CHECK(loop.rtl.level == 100 * 256 - 64);
    CHECK(loop.rtl.level_hi == loop.rtl.level && loop.rtl.level_lo == loop.rtl.level);
    CHECK(loop.rtl.code_err == 128 + 100);
    CHECK(loop.rtl.clamped == 0);

    // Tracking: mu is 4 LSB and a word without +3 holds L.
    loop.enter(kTrack);
    const unsigned start = loop.rtl.level;
    loop.plus_three_word(0, 0);
    CHECK(loop.rtl.level == start);
    loop.plus_three_word(4, 3);
    CHECK(loop.rtl.level == start + 8);
    loop.plus_three_word(8, 0);
    CHECK(loop.rtl.level == start + 8 - 32);
}

void test_gain_steps()
{
    // ACQ_ERR leaves L at 60 codes, so err and lo sit at 2/3 of it (40 codes) in ACQ_HI.
    Loop loop(60 * 256, 120);
    loop.enter(kAcqErr);
    loop.enter(kAcqHi);
    CHECK(loop.rtl.level_hi == 60 * 256);
    CHECK(loop.rtl.code_err == 120 + 40);
    CHECK(loop.rtl.code_hi == 128 + 60);
    CHECK(loop.rtl.code_lo == 128 - 40);

    // +3 from err with hi above the sample (lsb = 1) lowers Lhi, hi below it raises Lhi.
    loop.word(4, 1, 1, 1);
    CHECK(loop.rtl.level_hi == 60 * 256 - 4 * 64);
    loop.word(3, 1, 0, 1);
    CHECK(loop.rtl.level_hi == 60 * 256 - 64);
    loop.word(0, 0, 0, 0);
    CHECK(loop.rtl.level_hi == 60 * 256 - 2 * 64);
    CHECK(loop.rtl.level == 60 * 256);
    CHECK(loop.rtl.code_hi == 128 + 60);

    // ACQ_LO: err stands in for lo below -2L/3, lo at -Llo and hi at 2 Lhi / 3.
    for (int word = 0; word < 3; ++word)
        loop.word(4, 1, 0, 1);
    loop.word(2, 1, 0, 1);
    CHECK(loop.rtl.level_hi == 63 * 256);
    loop.enter(kAcqLo);
    CHECK(loop.rtl.code_err == 120 - 40);
    CHECK(loop.rtl.code_hi == 128 + 42);
    CHECK(loop.rtl.code_lo == 128 - 60);

    // -3 from err (msb = 0, err = 0) with lo below the sample (lsb = 1) lowers Llo.
    loop.word(4, 0, 1, 0, 1);
    CHECK(loop.rtl.level_lo == 60 * 256 - 4 * 64);
    loop.word(2, 0, 0, 0, 1);
    CHECK(loop.rtl.level_lo == 60 * 256 - 2 * 64);
    CHECK(loop.rtl.level_hi == 63 * 256);

    // TRACK: L moves by 6 codes, and both outer levels carry the same change.
    loop.enter(kTrack);
    CHECK(loop.rtl.code_err == 120 + 60);
    CHECK(loop.rtl.code_hi == 128 + 42);
    CHECK(loop.rtl.code_lo == 128 - 40);
    for (int word = 0; word < 48; ++word)
        loop.plus_three_word(8, 8);
    CHECK(loop.rtl.level == 66 * 256);
    for (int cycle = 0; cycle < 3; ++cycle)
        loop.plus_three_word(0, 0);
    CHECK(loop.rtl.code_err == 120 + 66);
    CHECK(loop.rtl.code_hi == 128 + 46);
    CHECK(loop.rtl.code_lo == 128 - 44);
}

void test_loop_clamp()
{
    // The error code reaches 255 at L = 5, so L must stop rising and the clamp is flagged.
    Loop loop(2 * 256, 250);
    loop.enter(kAcqErr);
    for (int word = 0; word < 20; ++word)
        loop.plus_three_word(8, 8);
    const unsigned held = loop.rtl.level;
    CHECK(held >= 5 * 256 && held <= 9 * 256);
    CHECK(loop.rtl.code_err == 255);
    CHECK(loop.rtl.clamped == 1);
    loop.enter(kTrack);
    for (int word = 0; word < 50; ++word)
        loop.plus_three_word(8, 8);
    CHECK(loop.rtl.level == held);
    loop.plus_three_word(8, 0);
    CHECK(loop.rtl.level == held - 8 * 4);

    // Same run with the error code in range
    Loop healthy(2 * 256, 128);
    healthy.enter(kAcqErr);
    for (int word = 0; word < 20; ++word)
        healthy.plus_three_word(8, 8);
    CHECK(healthy.rtl.clamped == 0);
    CHECK(healthy.rtl.level == 2 * 256 + 20 * 8 * 64);

    // A loop that is not enabled holds its level.
    Loop frozen(50 * 256, 128);
    frozen.rtl.enable = 0;
    frozen.enter(kAcqErr);
    for (int word = 0; word < 5; ++word)
        frozen.plus_three_word(8, 8);
    CHECK(frozen.rtl.level == 50 * 256);
}

// Bring-up on the link model

void test_bring_up(const fs::path& program, const fs::path& folder)
{
    // 60 mV per unit a puts +3 at 180 mV, which is 64.3 codes of 2.8 mV. L_INIT at 120 codes
    // puts hi above every +3 sample, so the first words see no +3 at all.
    const fs::path pulse = folder / "pulse.csv";
    const fs::path dac = folder / "dac.csv";
    const fs::path params = folder / "params.txt";
    const fs::path out = folder / "out";
    write_pulse(pulse, make_pulse(0, 300, {{0, 0}, {50, 60}, {100, 0}}));
    write_linear_dac(dac, 2.8e-3, 128);
    write_params(params, 6144, 512, 120);

    const std::string command = program.string() + " " + pulse.string() + " " + dac.string() +
                                " " + params.string() + " " + out.string();
    CHECK(std::system(command.c_str()) == 0);

    std::map<int, int> codes;
    std::ifstream codes_file(out / "codes.txt");
    int slicer = 0, code = 0;
    while (codes_file >> slicer >> code)
        codes[slicer] = code;
    CHECK(codes.size() == 8);

    const int level = static_cast<int>(std::lround(180 / 2.8));
    const int two_thirds = static_cast<int>(std::lround(2.0 * 180 / 2.8 / 3));
    // Calibration finds the last code that still decides mostly 1, so zero codes read 127 or 128.
    for (int phase = 0; phase < 2; ++phase) {
        CHECK_NEAR(codes[4 * phase + 3], 128 + level, 2);
        CHECK_NEAR(codes[4 * phase + 2], 128 + two_thirds, 2);
        CHECK_NEAR(codes[4 * phase + 1], 127.5, 0.5);
        CHECK_NEAR(codes[4 * phase + 0], 128 - two_thirds, 2);
    }

    auto summary = read_summary(out / "model.txt");
    CHECK(summary.count("settle_words") == 1);
    CHECK(summary.count("symbol_errors") == 1);
    CHECK(summary.count("cpu_s") == 1);
    CHECK(summary["tau_ps"] == "50");
    CHECK_NEAR(std::atof(summary["eye_mid_mv"].c_str()), 120.0, 0.01);
    CHECK_NEAR(std::atof(summary["level_code_0"].c_str()), 180 / 2.8, 1.5);
    CHECK_NEAR(std::atof(summary["level_code_1"].c_str()), 180 / 2.8, 1.5);
    const long settle = std::atol(summary["settle_words"].c_str());
    CHECK(settle > 0 && settle <= 4096);
    CHECK(summary["symbol_errors"] == "0");
    CHECK(summary["prbs_bit_errors"] == "0");
    CHECK(summary["final_state"] == "TRACK");
    CHECK(summary["states"] == "RESET,CAL,SETTLE,ACQ_ERR,ACQ_HI,ACQ_LO,CHECK,TRACK");
    CHECK(summary["cal_fail"] == "0");
    CHECK(summary["boost"] ==
          std::to_string(Vrx_logic___024root::rx_logic__DOT__registers__DOT__BOOST_PRODUCT));
    std::cout << "synthetic loop: settle_words = " << settle << ", err codes " << codes[3]
              << " " << codes[7] << "\n";

    std::ifstream trace(out / "trace.csv");
    std::string line;
    long rows = 0;
    while (std::getline(trace, line))
        ++rows;
    CHECK(rows == 6144 + 1);

    // An offset of +26 mV on lo of phase 1 moves its zero code down by 10 codes.
    std::ofstream(params, std::ios::app) << "offset_v_4 = 0.026\n";
    CHECK(std::system(command.c_str()) == 0);
    summary = read_summary(out / "model.txt");
    CHECK_NEAR(std::atof(summary["zero_code_4"].c_str()), 118, 1);
    CHECK_NEAR(std::atof(summary["zero_code_0"].c_str()), 127.5, 0.5);

    // A lo slicer beyond the DAC's reach ends calibration in CAL_FAIL and the program in 3.
    std::ofstream(params, std::ios::app) << "offset_v_0 = 0.4\n";
    CHECK(std::system((command + " 2> " + (folder / "cal_fail.log").string()).c_str()) != 0);
    summary = read_summary(out / "model.txt");
    CHECK(summary["final_state"] == "CAL_FAIL");
    CHECK(summary["cal_fail"] == "1");
}

void test_optional_params(const fs::path& folder)
{
    const fs::path params = folder / "optional.txt";
    write_params(params, 64, 16, 96);
    Params read = read_params(params.string());
    CHECK(!read.dac_per_slicer);
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        CHECK(read.slicer_offset_v[slicer] == 0 && read.dac_gain[slicer] == 1);

    std::ofstream(params, std::ios::app) << "offset_v = 0.005\noffset_v_6 = -0.01\n"
                                         << "dac_gain_2 = 1.05\nfeedthrough = 0\n";
    read = read_params(params.string());
    CHECK(read.slicer_offset_v[0] == 0.005 && read.slicer_offset_v[6] == -0.01);
    CHECK(read.dac_gain[2] == 1.05 && read.dac_gain[3] == 1);
    CHECK(read.feedthrough == 0);

    // Per-slicer tables: dac3.csv missing fails, and a gain scales the table.
    const fs::path tables = folder / "tables";
    fs::remove_all(tables);
    fs::create_directories(tables);
    write_linear_dac(tables / "dac.csv", 2.0e-3, 128);
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        if (slicer != 3)
            write_linear_dac(tables / ("dac" + std::to_string(slicer) + ".csv"),
                             (2.0 + 0.1 * slicer) * 1e-3, 128);
    std::ofstream(params, std::ios::app) << "dac_per_slicer = 1\n";
    read = read_params(params.string());
    CHECK(read.dac_per_slicer);
    CHECK(throws([&] { read_dacs((tables / "dac.csv").string(), read); }));
    write_linear_dac(tables / "dac3.csv", 2.3e-3, 128);
    const DacTables dacs = read_dacs((tables / "dac.csv").string(), read);
    CHECK_NEAR(dacs[0].volts[138], 20e-3, 1e-9);
    CHECK_NEAR(dacs[2].volts[138], 1.05 * 22e-3, 1e-9);
    CHECK_NEAR(dacs[7].volts[138], 27e-3, 1e-9);

    for (const char* bad : {"dac_per_slicer = 2\n", "dac_gain_1 = 0\n", "offset_v_7 = x\n",
                            "feedthrough = -0.1\n"}) {
        write_params(params, 64, 16, 96);
        std::ofstream(params, std::ios::app) << bad;
        CHECK(throws([&] { read_params(params.string()); }));
    }
}

// Link terms

// Flat 60 mV per unit a with no ISI, so the levels sit at -180, -60, 60 and 180 mV at 50 ps
Pulse flat_pulse() { return make_pulse(0, 300, {{0, 0}, {50, 60}, {100, 0}}); }

void write_compressing_curve(const fs::path& path)
{
    // Unity inside 60 mV, then half the slope, which takes 180 mV to 90 mV.
    write_text(path, "# x_V,y_V\n-0.30,-0.12\n-0.06,-0.06\n0.06,0.06\n0.30,0.12\n");
}

void test_ctle_curve(const fs::path& scratch)
{
    // A folder of its own, because the model picks up any ctle_curve.csv beside dac.csv
    const fs::path folder = scratch / "curve";
    fs::create_directories(folder);
    const fs::path path = folder / "ctle_curve.csv";
    write_compressing_curve(path);
    const CtleCurve curve = read_ctle_curve(path.string());
    CHECK_NEAR(curve(0.18), 0.09, 1e-12);
    CHECK_NEAR(curve(-0.18), -0.09, 1e-12);
    CHECK_NEAR(curve(0.03), 0.03, 1e-12);
    CHECK_NEAR(curve(0.42), 0.15, 1e-12);
    CHECK_NEAR(curve(-0.42), -0.15, 1e-12);
    CHECK(CtleCurve{}(0.123) == 0.123);

    const std::vector<int> symbols = pattern();
    const Eyes eyes = eye_openings(slicer_samples(flat_pulse(), symbols, 50, curve, 1), symbols);
    CHECK_NEAR(eyes.hi * 1e3, 30.0, 1e-9);
    CHECK_NEAR(eyes.mid * 1e3, 120.0, 1e-9);
    CHECK_NEAR(eyes.lo * 1e3, 30.0, 1e-9);

    // A gain of 0.9 scales every eye.
    const std::vector<double> scaled_samples = slicer_samples(flat_pulse(), symbols, 50, CtleCurve{}, 0.9);
    const Eyes scaled = eye_openings(scaled_samples, symbols);
    CHECK_NEAR(scaled.mid * 1e3, 108.0, 1e-9);

    const fs::path empty = folder / "no_curve";
    fs::create_directories(empty);
    fs::remove(empty / "ctle_curve.csv");
    CHECK(find_ctle_curve(empty.string()).identity());
    CHECK(!find_ctle_curve(folder.string()).identity());

    const fs::path bad = folder / "bad_curve.csv";
    // One point, x falling, y falling in two places, y flat, text, nothing
    for (const char* text : {"0.1,0.1\n", "-0.1,-0.1\n0.1,0.1\n0.05,0.2\n", "-0.1,0.1\n0.1,-0.1\n",
                             "-0.1,-0.1\n0.1,0.1\n0.2,0.05\n", "-0.1,0\n0.1,0\n",
                             "-0.1,-0.1\n0.1,zero\n", ""}) {
        write_text(bad, text);
        CHECK(throws([&] { read_ctle_curve(bad.string()); }));
    }
}

// A curve that leaves +-60 mV alone and takes 180 mV to 171 mV, 5 % at the outer level
void write_outer_compression(const fs::path& path)
{
    write_text(path, "# x_V,y_V\n-0.30,-0.282\n-0.06,-0.06\n0.06,0.06\n0.30,0.282\n");
}

void test_outer_level_compressed_once(const fs::path& program, const fs::path& scratch)
{
    // The pulse is the small-swing response of one cursor of 60 mV, so the linear levels are
    // +-60 and +-180 mV and only the curve compresses. Once gives +3 at 171 mV and an eye of
    // 111 mV above +1. Twice would give 162.7 mV, and a pulse taken at the outer level
    // without the curve 171 mV with +1 at 57 mV, so eyes of 114 mV.
    const fs::path folder = scratch / "compressed_once";
    fs::remove_all(folder);
    fs::create_directories(folder);
    write_outer_compression(folder / "ctle_curve.csv");
    const CtleCurve curve = read_ctle_curve((folder / "ctle_curve.csv").string());
    CHECK_NEAR(curve(0.18), 0.171, 1e-12);
    CHECK_NEAR(curve(-0.06), -0.06, 1e-12);

    const std::vector<int> symbols = pattern();
    const std::vector<double> samples = slicer_samples(flat_pulse(), symbols, 50, curve, 1);
    double worst = 0;
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        const double expected = std::abs(symbols[k]) == 3 ? 0.171 : 0.06;
        worst = std::max(worst, std::fabs(samples[k] - (symbols[k] > 0 ? expected : -expected)));
    }
    CHECK_NEAR(worst, 0.0, 1e-12);

    write_pulse(folder / "pulse.csv", flat_pulse());
    write_linear_dac(folder / "dac.csv", 2.8e-3, 128);
    write_params(folder / "params.txt", 4000, 512, 110);
    const std::string command = program.string() + " " + (folder / "pulse.csv").string() + " " +
                                (folder / "dac.csv").string() + " " +
                                (folder / "params.txt").string() + " " + (folder / "out").string();
    CHECK(std::system(command.c_str()) == 0);
    auto summary = read_summary(folder / "out" / "model.txt");
    CHECK(summary["ctle_curve"] == "table" && summary["tau_ps"] == "50");
    CHECK_NEAR(std::atof(summary["eye_hi_mv"].c_str()), 111.0, 0.006);
    CHECK_NEAR(std::atof(summary["eye_lo_mv"].c_str()), 111.0, 0.006);
    CHECK_NEAR(std::atof(summary["eye_mid_mv"].c_str()), 120.0, 0.006);

    // The error slicers settle on the compressed +3 level, within a step and a half.
    std::map<int, int> codes;
    std::ifstream codes_file(folder / "out" / "codes.txt");
    for (int slicer = 0, code = 0; codes_file >> slicer >> code;)
        codes[slicer] = code;
    CHECK(codes.size() == 8);
    CHECK_NEAR((codes[3] - 128) * 2.8, 171.0, 4.2);
    CHECK_NEAR((codes[7] - 128) * 2.8, 171.0, 4.2);
}

void test_supply_threshold()
{
    // Scaled with VDD: 20 mV on 0.7 V moves 100 mV by 2.857 mV, away from zero on both sides.
    CHECK_NEAR(supply_threshold(0.1, 0, 0, false, 0.7, 0.02), 0.1 * 0.72 / 0.7, 1e-12);
    CHECK_NEAR(supply_threshold(-0.1, 0, 0, false, 0.7, 0.02), -0.1 * 0.72 / 0.7, 1e-12);
    CHECK_NEAR(supply_threshold(0.1, 0, 0, false, 0.7, -0.02), 0.1 * 0.68 / 0.7, 1e-12);
    CHECK(supply_threshold(0.0, 0, 0, false, 0.7, 0.02) == 0.0);
    CHECK(supply_threshold(0.1234, 0.5, 0.6, true, 0.7, 0.0) == 0.1234);

    // Measured tables, unequal on the two sides so that swapping them shows.
    CHECK_NEAR(supply_threshold(0.100, 0.097, 0.104, true, 0.7, 0.01), 0.102, 1e-12);
    CHECK_NEAR(supply_threshold(0.100, 0.097, 0.104, true, 0.7, -0.01), 0.0985, 1e-12);
    CHECK_NEAR(supply_threshold(0.100, 0.097, 0.104, true, 0.7, 0.02), 0.104, 1e-12);
    CHECK_NEAR(supply_threshold(0.100, 0.097, 0.104, true, 0.7, -0.02), 0.097, 1e-12);
}

void test_supply_tables(const fs::path& folder)
{
    Params params;
    params.dac_gain.fill(1);
    const fs::path tables = folder / "supply_tables";
    fs::remove_all(tables);
    fs::create_directories(tables);
    write_linear_dac(tables / "dac.csv", 2.8e-3, 128);
    CHECK(!read_supply_dacs((tables / "dac.csv").string(), params).measured);

    // One of the pair alone fails, and so does a garbled one.
    write_linear_dac(tables / "dac_minus20mv.csv", 2.72e-3, 128);
    CHECK(throws([&] { read_supply_dacs((tables / "dac.csv").string(), params); }));
    write_text(tables / "dac_plus20mv.csv", "0,x\n");
    CHECK(throws([&] { read_supply_dacs((tables / "dac.csv").string(), params); }));

    write_linear_dac(tables / "dac_plus20mv.csv", 2.9e-3, 128);
    params.dac_gain[1] = 2;
    const SupplyDacs dacs = read_supply_dacs((tables / "dac.csv").string(), params);
    CHECK(dacs.measured);
    CHECK_NEAR(dacs.minus[0].volts[138], 27.2e-3, 1e-12);
    CHECK_NEAR(dacs.plus[0].volts[138], 29.0e-3, 1e-12);
    CHECK_NEAR(dacs.plus[1].volts[138], 58.0e-3, 1e-12);
    CHECK_NEAR(dacs.nominal[7].volts[118], -28.0e-3, 1e-12);
}

void test_dac_pole()
{
    CHECK_NEAR(dac_pole_value(0, 1, 40, 40), 1 - std::exp(-1.0), 1e-12);
    CHECK_NEAR(dac_pole_value(0.2, 0.1, 80, 40), 0.1 + 0.1 * std::exp(-2.0), 1e-12);
    CHECK_NEAR(dac_pole_value(0.2, 0.1, 0, 40), 0.2, 1e-12);
    CHECK(dac_pole_value(0.2, 0.1, 10, 0) == 0.1);
}

void test_kick(const fs::path& folder)
{
    CHECK_NEAR(kick_from({true, true, true, true}, 2e-3), 2e-3, 1e-15);
    CHECK_NEAR(kick_from({false, false, false, false}, 2e-3), -2e-3, 1e-15);
    CHECK_NEAR(kick_from({true, false, true, true}, 2e-3), 1e-3, 1e-15);
    CHECK_NEAR(kick_from({true, false, false, false}, -2e-3), 1e-3, 1e-15);

    // The kick adds to the next sample after the curve and the supply gain: 180 mV
    // compressed to 90 mV, 10 mV of droop at k_g = 10 /V, then +2 mV of kick.
    const fs::path curve_file = folder / "kick_curve.csv";
    write_compressing_curve(curve_file);
    const CtleCurve curve = read_ctle_curve(curve_file.string());
    const double up = kick_from({true, true, true, true}, 2e-3);
    const double down = kick_from({false, false, false, false}, 2e-3);
    CHECK_NEAR(slicer_input(0.18, curve, 10, -0.01, up), 0.083, 1e-12);
    CHECK_NEAR(slicer_input(-0.18, curve, 10, 0.01, down), -0.101, 1e-12);
    CHECK(slicer_input(0.1234, CtleCurve{}, 10, 0, 0) == 0.1234);

    // Threshold: 100 mV at VDD scaled by 0.72 / 0.7, plus the offset and k_os delta V
    CHECK_NEAR(slicer_threshold({0.1, 0, 0}, false, 0.7, 0.02, 0.003, 0.5),
               0.1 * 0.72 / 0.7 + 0.003 + 0.01, 1e-12);
    CHECK_NEAR(slicer_threshold({0.1, 0.097, 0.104}, true, 0.7, -0.01, -0.003, 0.5),
               0.0985 - 0.003 - 0.005, 1e-12);
}

void test_phase_samples()
{
    const std::vector<int> symbols = pattern();
    const Pulse pulse = two_tap_pulse(10);
    const PhaseSamples samples(pulse, symbols, 50, 4);
    const std::vector<double> centre = sample_pattern(pulse, symbols, 50);
    double worst = 0;
    for (double shift : {-3.7, -0.5, 1.25, 3.0}) {
        const std::vector<double> direct = sample_pattern(pulse, symbols, 50 + shift);
        for (std::size_t k = 0; k < symbols.size(); ++k)
            worst = std::max(worst, std::fabs(samples.at(k, shift) - direct[k]));
    }
    CHECK_NEAR(worst, 0.0, 1e-12);
    for (std::size_t k = 0; k < symbols.size(); ++k)
        CHECK(samples.at(k, 0) == centre[k]);
}

void test_phase_offsets()
{
    // Both phases at the same instant give the old scan, and an offset phase can only close
    // the eyes it shares.
    const std::vector<int> symbols = pattern();
    const Pulse pulse = make_pulse(0, 250, {{0, 0}, {50, 100}, {100, 0}, {104, 0}, {124, 20}, {144, 0}});
    const SamplingInstant old = best_sampling_instant(pulse, symbols);
    const SamplingInstant same = best_sampling_instant(pulse, symbols, SamplingSetup{});
    CHECK(same.tau_ps == old.tau_ps && same.eyes.mid == old.eyes.mid);

    // Phase 1 sampling 10 ps later: only 28.1 to 56.1 ps stays open for both, so tau moves
    // 5 ps earlier than the 47 ps of one phase, and the eye is that of phase 1 there.
    SamplingSetup setup;
    setup.tau_offset_ps = {0, 10};
    const SamplingInstant skewed = best_sampling_instant(pulse, symbols, setup);
    CHECK(skewed.tau_ps == 42 && old.tau_ps == 47);
    const Eyes late = eye_openings(sample_pattern(pulse, symbols, skewed.tau_ps + 10), symbols);
    const Eyes early = eye_openings(sample_pattern(pulse, symbols, skewed.tau_ps), symbols);
    CHECK_NEAR(skewed.eyes.mid, std::min(late.mid, early.mid), 1e-15);
    CHECK(smallest_eye(skewed.eyes) < smallest_eye(old.eyes));

    setup.tau_offset_ps = {10, 0};
    CHECK(best_sampling_instant(pulse, symbols, setup).tau_ps == skewed.tau_ps);
}

void test_threshold_margins()
{
    // Edges with 1 mV of noise and no slope: -3 up to -0.29 + q, -1 from -0.11 - q to
    // -0.10 + q, +1 from 0.10 - q to 0.12 + q, +3 from 0.28 - q, with q = 7.03 mV.
    const std::vector<int> symbols{-3, -1, 1, 3, -3, -1, 1, 3};
    const std::vector<double> samples{-0.30, -0.10, 0.10, 0.28, -0.29, -0.11, 0.12, 0.30};
    const std::vector<double> flat(symbols.size(), 0.0);
    const double q = kQ1e12 * 1e-3;

    // Each threshold off its eye's centre, lo low and mid and hi high, so the smaller side
    // is below lo and above mid and hi.
    const ThresholdMargins margins =
        threshold_margins(samples, flat, symbols, {-0.22, 0.02, 0.215}, 1e-3, 1.25);
    CHECK_NEAR(margins.to_lower_v[0], 0.07 - q, 1e-12);
    CHECK_NEAR(margins.to_upper_v[0], 0.11 - q, 1e-12);
    CHECK_NEAR(margins.margin_v[0], 0.07 - q, 1e-12);
    CHECK_NEAR(margins.to_lower_v[1], 0.12 - q, 1e-12);
    CHECK_NEAR(margins.to_upper_v[1], 0.08 - q, 1e-12);
    CHECK_NEAR(margins.margin_v[1], 0.08 - q, 1e-12);
    CHECK_NEAR(margins.to_lower_v[2], 0.095 - q, 1e-12);
    CHECK_NEAR(margins.to_upper_v[2], 0.065 - q, 1e-12);
    CHECK_NEAR(margins.margin_v[2], 0.065 - q, 1e-12);
    CHECK_NEAR(margins.worst(), 0.065 - q, 1e-12);
    CHECK(margins.threshold_v[1] == 0.02);

    // A threshold beyond its eye's edge gives a negative margin.
    const ThresholdMargins outside =
        threshold_margins(samples, flat, symbols, {-0.22, 0.02, 0.30}, 1e-3, 1.25);
    CHECK_NEAR(outside.margin_v[2], -0.02 - q, 1e-12);

    // A slope of 1 mV/ps on the lowest +3 sample adds 1.25 mV of jitter there only.
    std::vector<double> slopes = flat;
    slopes[3] = 1e-3;
    const ThresholdMargins sloped =
        threshold_margins(samples, slopes, symbols, {-0.22, 0.02, 0.215}, 1e-3, 1.25);
    CHECK_NEAR(sloped.to_upper_v[2], 0.065 - kQ1e12 * 1e-3 * std::sqrt(1 + 1.25 * 1.25), 1e-12);
    CHECK_NEAR(sloped.to_lower_v[2], 0.095 - q, 1e-12);
    CHECK_NEAR(sloped.margin_v[0], 0.07 - q, 1e-12);

    // On clean levels of +-0.1 and +-0.3 each margin is 0.1 - q less the threshold's distance
    // from its centre, and the worst is found in every order and on either side.
    const std::vector<int> clean_symbols{-3, -1, 1, 3};
    const std::vector<double> clean{-0.3, -0.1, 0.1, 0.3};
    const std::vector<double> clean_flat(4, 0.0);
    std::array<double, 3> shifts{-0.03, 0.01, 0.02};
    std::sort(shifts.begin(), shifts.end());
    do {
        for (double sign : {1.0, -1.0}) {
            const std::array<double, 3> thresholds{-0.2 + sign * shifts[0], sign * shifts[1],
                                                   0.2 + sign * shifts[2]};
            const ThresholdMargins picked =
                threshold_margins(clean, clean_flat, clean_symbols, thresholds, 1e-3, 1.25);
            CHECK_NEAR(picked.worst(), 0.07 - q, 1e-12);
            for (int j = 0; j < 3; ++j)
                CHECK_NEAR(picked.margin_v[j], 0.1 - q - std::fabs(shifts[j]), 1e-12);
        }
    } while (std::next_permutation(shifts.begin(), shifts.end()));

    // The worse phase in either order
    ThresholdMargins wide, narrow;
    wide.margin_v = {0.05, 0.04, 0.06};
    narrow.margin_v = {0.05, 0.03, 0.06};
    CHECK_NEAR(worst_margin({wide, narrow}), 0.03, 0.0);
    CHECK_NEAR(worst_margin({narrow, wide}), 0.03, 0.0);

    // A missing level, unequal lengths, a symbol that is no level and values that are not
    // numbers all fail.
    const std::array<double, 3> thresholds{-0.2, 0.0, 0.2};
    CHECK(throws([&] {
        threshold_margins({-0.3, -0.1, 0.1, 0.1}, clean_flat, {-3, -1, 1, 1}, thresholds, 1e-3, 1.25);
    }));
    CHECK(throws([&] { threshold_margins(samples, {0.0}, symbols, thresholds, 1e-3, 1.25); }));
    CHECK(throws([&] { threshold_margins(clean, clean_flat, {-3, -1, 2, 3}, thresholds, 1e-3, 1.25); }));
    std::vector<double> garbled = clean;
    garbled[1] = std::nan("");
    CHECK(throws([&] { threshold_margins(garbled, clean_flat, clean_symbols, thresholds, 1e-3, 1.25); }));
    CHECK(throws([&] {
        threshold_margins(clean, clean_flat, clean_symbols, {-0.2, std::nan(""), 0.2}, 1e-3, 1.25);
    }));
    CHECK(throws([&] { threshold_margins(clean, clean_flat, clean_symbols, thresholds, -1e-3, 1.25); }));
}

void test_link_params(const fs::path& folder)
{
    const fs::path params = folder / "link.txt";
    write_params(params, 64, 16, 96);
    Params read = read_params(params.string());
    CHECK(read.vdd_v == 0.7 && read.ripple_mv == 0 && read.ripple_hz == 1e6 && read.ripple_words == 4000);
    CHECK(read.dac_pole_ps == 0 && read.kick_v == 0 && read.k_g_per_v == 0 && read.k_os_v_per_v == 0);
    CHECK(read.k_tau_ps_per_v == 0 && read.tau_offset_ps[0] == 0 && read.tau_offset_ps[1] == 0);
    CHECK(read.droop_v() == 0 && read.margin_jitter_ui == 0.02);
    CHECK(read.sensitivity_v == 1e-3 && read.margin_noise_v == 1e-3);

    std::ofstream(params, std::ios::app) << "tau_offset_ps_1 = -3.5\ndroop_v_per_ma = 0.001\n"
                                         << "load_ma = 12\nripple_mv = 20\nkick_v = -0.001\n"
                                         << "margin_noise_v = 2e-3\n";
    read = read_params(params.string());
    CHECK(read.tau_offset_ps[1] == -3.5 && read.kick_v == -0.001);
    CHECK_NEAR(read.droop_v(), 0.012, 1e-15);
    CHECK(read.margin_noise_v == 2e-3 && read.sensitivity_v == 1e-3);

    // The slicer's band is required, and the name that once stood for it and for the
    // margin's noise is refused.
    write_text(params, "corner = tt\nseed = 7\nwords = 64\nacq_words = 16\nl_init_code = 96\n"
                       "mu_acq_log2 = 2\nmu_trk_log2 = 6\noffset_v = 0\n" + measured_terms());
    CHECK(throws([&] { read_params(params.string()); }));
    std::ofstream(params, std::ios::app) << "sigma_noise_v = 1e-3\n";
    CHECK(throws([&] { read_params(params.string()); }));
    std::ofstream(params, std::ios::app) << "sensitivity_v = 1e-3\n";
    CHECK(throws([&] { read_params(params.string()); }));

    write_text(params, "corner = ss_hot\nseed = 7\nwords = 64\nacq_words = 16\nl_init_code = 96\n"
                       "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\n" +
                           measured_terms());
    CHECK(read_params(params.string()).vdd_v == 0.665);

    for (const char* bad : {"ripple_words = 100\n", "tau_offset_ps_0 = 40\n", "kick_v = x\n",
                            "dac_pole_ps = -1\n", "vdd_v = 7\n", "ripple_mv = 20\ncorner = nokit\n",
                            "margin_noise_v = -1e-3\n", "margin_noise_v = 1 mV\n"}) {
        write_params(params, 64, 16, 96);
        std::ofstream(params, std::ios::app) << bad;
        CHECK(throws([&] { read_params(params.string()); }));
    }
    write_params(params, 64, 16, 96);
    std::ofstream(params, std::ios::app) << "ripple_mv = 20\ncorner = nokit\nvdd_v = 0.7\n";
    CHECK(!throws([&] { read_params(params.string()); }));
}

std::uint64_t fnv1a(const fs::path& path)
{
    std::ifstream file(path, std::ios::binary);
    std::uint64_t hash = 0xcbf29ce484222325ull;
    char byte = 0;
    while (file.get(byte)) {
        hash ^= static_cast<unsigned char>(byte);
        hash *= 0x100000001b3ull;
    }
    return hash;
}

std::string read_whole(const fs::path& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// The case was written before the curve, instants, supply, pole and kickback existed, and
// the model must still give exactly its codes, summary and trace.
void test_defaults_unchanged(const fs::path& program, const fs::path& cases, const fs::path& folder)
{
    const fs::path inputs = cases / "default";
    const fs::path out = folder / "default_out";
    CHECK(fs::exists(inputs / "expected_model.txt"));
    const std::string command = program.string() + " " + (inputs / "pulse.csv").string() + " " +
                                (inputs / "dac.csv").string() + " " + (inputs / "params.txt").string() +
                                " " + out.string();
    CHECK(std::system(command.c_str()) == 0);

    const auto expected = read_summary(inputs / "expected_model.txt");
    const auto actual = read_summary(out / "model.txt");
    CHECK(expected.size() > 20);
    for (const auto& [name, value] : expected)
        if (actual.count(name) == 0 || actual.at(name) != value) {
            std::cerr << "default run: " << name << " = "
                      << (actual.count(name) ? actual.at(name) : "missing") << ", expected " << value << "\n";
            ++failures;
        }
    CHECK(read_whole(out / "codes.txt") == read_whole(inputs / "expected_codes.txt"));

    std::ifstream hash_file(inputs / "expected_trace_fnv1a.txt");
    std::string expected_hash;
    while (std::getline(hash_file, expected_hash) && expected_hash.rfind('#', 0) == 0)
        ;
    char actual_hash[17];
    std::snprintf(actual_hash, sizeof actual_hash, "%016llx",
                  static_cast<unsigned long long>(fnv1a(out / "trace.csv")));
    CHECK(expected_hash == actual_hash);
}

void test_link_run(const fs::path& program, const fs::path& folder)
{
    const fs::path run = folder / "link_run";
    fs::remove_all(run);
    fs::create_directories(run);
    // 60 mV per unit a, rising over 50 ps and falling over 25 ps, with no ISI
    write_pulse(run / "pulse.csv", make_pulse(0, 300, {{0, 0}, {50, 60}, {75, 0}}));
    auto height = [](double tau_ps) { return tau_ps <= 50 ? tau_ps / 50 : (75 - tau_ps) / 25; };
    write_linear_dac(run / "dac.csv", 2.8e-3, 128);
    const fs::path params = run / "params.txt";
    const std::string command = program.string() + " " + (run / "pulse.csv").string() + " " +
                                (run / "dac.csv").string() + " " + params.string() + " " +
                                (run / "out").string() + " 2> " + (run / "log.txt").string();
    auto model = [&](const std::string& extra) {
        write_params(params, 4000, 512, 110);
        std::ofstream(params, std::ios::app) << extra;
        const int status = std::system(command.c_str());
        auto summary = read_summary(run / "out" / "model.txt");
        summary["status"] = std::to_string(status);
        return summary;
    };
    auto value = [](std::map<std::string, std::string>& summary, const std::string& name) {
        CHECK(summary.count(name) == 1);
        return std::atof(summary[name].c_str());
    };

    // Defaults: no ripple fields. The eye is open from the start of the scan (19 ps) until
    // the fall meets the next symbol's rise at 67.5 ps, so tau is 43 ps, where the rise is
    // 1.2 mV/ps for each unit of a and the levels sit at +-51.6 and +-154.8 mV.
    auto summary = model("");
    CHECK(summary["status"] == "0");
    CHECK(summary["tau_ps"] == "43");
    CHECK(summary.count("ripple_errors") == 0);
    CHECK(summary["ctle_curve"] == "identity" && summary["dac_supply"] == "scaled");
    CHECK(value(summary, "symbols_per_s") > 1e5);

    // Each trained threshold is its final code on the 2.8 mV table, and its margin the nearer
    // eye edge with 1 mV of noise and 1.25 ps of jitter on slopes of 3.6 and 1.2 mV/ps.
    auto final_codes = [&] {
        std::map<int, int> codes;
        std::ifstream codes_file(run / "out" / "codes.txt");
        for (int slicer = 0, code = 0; codes_file >> slicer >> code;)
            codes[slicer] = code;
        CHECK(codes.size() == 8);
        return codes;
    };
    std::map<int, int> codes = final_codes();
    const double outer_spread = kQ1e12 * std::sqrt(1 + std::pow(1.25 * 3.6, 2));
    const double inner_spread = kQ1e12 * std::sqrt(1 + std::pow(1.25 * 1.2, 2));
    const std::array<double, 4> lowest{-154.8 - outer_spread, -51.6 - inner_spread,
                                       51.6 - inner_spread, 154.8 - outer_spread};
    const std::array<double, 4> highest{-154.8 + outer_spread, -51.6 + inner_spread,
                                        51.6 + inner_spread, 154.8 + outer_spread};
    const char* const roles[3] = {"lo", "mid", "hi"};
    double worst = 1e9;
    for (int phase = 0; phase < 2; ++phase) {
        double phase_worst = 1e9;
        for (int role = 0; role < 3; ++role) {
            const std::string suffix = std::string(roles[role]) + "_mv_" + std::to_string(phase);
            const double threshold = value(summary, "threshold_" + suffix);
            CHECK_NEAR(threshold, (codes[4 * phase + role] - 128) * 2.8, 0.006);
            const double expected = std::min(lowest[role + 1] - threshold, threshold - highest[role]);
            CHECK_NEAR(value(summary, "margin_" + suffix), expected, 0.02);
            phase_worst = std::min(phase_worst, value(summary, "margin_" + suffix));
        }
        CHECK_NEAR(value(summary, "margin_mv_" + std::to_string(phase)), phase_worst, 0.006);
        worst = std::min(worst, phase_worst);
    }
    CHECK_NEAR(value(summary, "margin_mv"), worst, 0.006);
    CHECK(summary["margin_noise_mv"] == "1.00" && summary["sensitivity_mv"] == "1.00");

    // Droop through k_g and k_tau: 10 mV at k_g = 10 /V scales the eye by 0.9, and
    // k_tau = 100 ps/V moves each instant 1 ps earlier. The open span then ends at 68.5 ps
    // of tau, so tau is 44 ps and the instants stay at 43 ps.
    summary = model("droop_v_per_ma = 0.001\nload_ma = 10\nk_g_per_v = 10\nk_tau_ps_per_v = 100\n");
    CHECK(summary["status"] == "0");
    CHECK_NEAR(value(summary, "eye_mid_mv"), 0.9 * 103.2, 0.01);
    CHECK(summary["tau_ps"] == "44");
    CHECK_NEAR(value(summary, "tau_ps_0"), 43, 1e-9);

    // The margin's thresholds carry each slicer's offset and the static droop: 10 mV less on
    // 0.7 V scales the DAC, k_os = 0.5 /V adds -5 mV, and hi of phase 1 has +3 mV of its own.
    summary = model("droop_v_per_ma = 0.001\nload_ma = 10\nk_os_v_per_v = 0.5\noffset_v_6 = 0.003\n");
    CHECK(summary["status"] == "0");
    codes = final_codes();
    CHECK_NEAR(value(summary, "threshold_hi_mv_1"), (codes[6] - 128) * 2.8 * 0.69 / 0.7 + 3 - 5, 0.006);
    CHECK_NEAR(value(summary, "threshold_hi_mv_0"), (codes[2] - 128) * 2.8 * 0.69 / 0.7 - 5, 0.006);
    CHECK_NEAR(value(summary, "threshold_lo_mv_1"), (codes[4] - 128) * 2.8 * 0.69 / 0.7 - 5, 0.006);

    // Phase offsets move each phase's own instant.
    summary = model("tau_offset_ps_0 = 2\ntau_offset_ps_1 = -4\n");
    CHECK_NEAR(value(summary, "tau_ps_0") - value(summary, "tau_ps_1"), 6, 1e-9);

    // With the compressing curve a sample of height s gives the levels 60 s and 45 + 45 s mV,
    // so the hi eye is the worst and L follows the compressed level. The curve keeps the order
    // of the samples, so the eye opens and closes where it did and tau stays at 43 ps.
    write_compressing_curve(run / "ctle_curve.csv");
    summary = model("");
    CHECK(summary["status"] == "0" && summary["ctle_curve"] == "table");
    CHECK(summary["tau_ps"] == "43");
    const double s = height(value(summary, "tau_ps"));
    CHECK_NEAR(value(summary, "eye_hi_mv"), 45 - 15 * s, 0.01);
    CHECK_NEAR(value(summary, "eye_mid_mv"), 120 * s, 0.01);
    CHECK_NEAR(value(summary, "level_code_0"), (45 + 45 * s) / 2.8, 1.5);
    write_text(run / "ctle_curve.csv", "-0.1,-0.1\n0.1,x\n");
    CHECK(model("")["status"] == std::to_string(1 << 8));
    fs::remove(run / "ctle_curve.csv");

    // A slow DAC pole and a kick of either sign still bring the link up, and the ripple run
    // stays error-free through 4,000 words of TRACK.
    summary = model("");
    const double instant_settle = value(summary, "settle_words");
    for (const char* extra : {"dac_pole_ps = 1000\n", "kick_v = 0.003\n", "kick_v = -0.003\n"}) {
        summary = model(extra);
        CHECK(summary["status"] == "0" && summary["final_state"] == "TRACK");
        CHECK(value(summary, "settle_words") > 0 && value(summary, "settle_words") <= 4096);
    }
    summary = model("dac_pole_ps = 1000\n");
    std::cout << "settle_words " << instant_settle << " with an instant DAC, "
              << value(summary, "settle_words") << " behind a 1 ns pole\n";
    summary = model("ripple_mv = 20\n");
    CHECK(summary["status"] == "0");
    CHECK(summary["ripple_errors"] == "0" && summary["ripple_words"] == "4000");
    CHECK(summary["ripple_final_state"] == "TRACK");
    CHECK_NEAR(value(summary, "symbols"), (2 * 4000 + 4000) * 16, 0);

    // The ripple also moves the instants and the gain, and the measured tables take over from
    // the scaling.
    write_linear_dac(run / "dac_minus20mv.csv", 2.72e-3, 128);
    write_linear_dac(run / "dac_plus20mv.csv", 2.88e-3, 128);
    summary = model("ripple_mv = 20\nk_tau_ps_per_v = 100\nk_g_per_v = 1\nk_os_v_per_v = 0.1\n");
    CHECK(summary["status"] == "0" && summary["dac_supply"] == "tables");
    CHECK(summary["ripple_errors"] == "0");
    fs::remove(run / "dac_minus20mv.csv");
    CHECK(model("")["status"] == std::to_string(1 << 8));
    fs::remove(run / "dac_plus20mv.csv");

    // A kick as large as the inner eye closes it, so the ripple run counts errors.
    summary = model("ripple_mv = 20\nkick_v = 0.07\n");
    CHECK(value(summary, "ripple_errors") != 0 || summary["status"] != "0");
}

// Feedthrough, phase offsets and kickback shifts, which the block benches measure
void test_measured_terms(const fs::path& program, const fs::path& folder)
{
    // Calibration's shift on every slicer while cal_short is asserted, then each role's
    Params params;
    params.kick_shift_cal_v = 0.5e-3;
    params.kick_shift_v = {-2e-3, 0.1e-3, 2e-3, 3e-3};
    for (int phase = 0; phase < 2; ++phase) {
        CHECK(kick_shift(params, 4 * phase + 0, false) == -2e-3);
        CHECK(kick_shift(params, 4 * phase + 1, false) == 0.1e-3);
        CHECK(kick_shift(params, 4 * phase + 2, false) == 2e-3);
        CHECK(kick_shift(params, 4 * phase + 3, false) == 3e-3);
        for (int role = 0; role < 4; ++role)
            CHECK(kick_shift(params, 4 * phase + role, true) == 0.5e-3);
    }
    CHECK(throws([&] { kick_shift(params, 8, false); }));
    CHECK(throws([&] { kick_shift(params, -1, true); }));

    // Every term must be given, as a number in its range
    const fs::path file = folder / "terms.txt";
    const std::string base = "corner = tt\nseed = 7\nwords = 64\nacq_words = 16\nl_init_code = 96\n"
                             "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\n";
    write_text(file, base + measured_terms());
    CHECK(!throws([&] { read_params(file.string()); }));
    for (const auto& [name, value] : kMeasuredTerms) {
        write_text(file, base + measured_terms(name));
        CHECK(throws([&] { read_params(file.string()); }));
    }
    for (const char* bad : {"feedthrough = 2\n", "feedthrough = two percent\n", "tau_offset_ps_1 = -32\n",
                            "tau_offset_ps_0 = 1 ps\n", "kick_shift_hi_v = 0.2\n", "kick_shift_err_v = 3e-3V\n",
                            "kick_shift_cal_v =\n", "kick_shift_lo_v = nan\n"}) {
        write_text(file, base + measured_terms() + bad);
        CHECK(throws([&] { read_params(file.string()); }));
    }

    // Runs on a flat 60 mV pulse with a 2.8 mV DAC, so +3 sits at 180 mV
    const fs::path run = folder / "terms_run";
    fs::remove_all(run);
    fs::create_directories(run);
    write_pulse(run / "pulse.csv", flat_pulse());
    write_linear_dac(run / "dac.csv", 2.8e-3, 128);
    const fs::path params_file = run / "params.txt";
    const std::string command = program.string() + " " + (run / "pulse.csv").string() + " " +
                                (run / "dac.csv").string() + " " + params_file.string() + " " +
                                (run / "out").string() + " 2> " + (run / "log.txt").string();
    auto model = [&](const std::string& extra) {
        write_params(params_file, 4000, 512, 110);
        std::ofstream(params_file, std::ios::app) << extra;
        fs::remove(run / "out" / "model.txt");
        const int status = std::system(command.c_str());
        auto summary = read_summary(run / "out" / "model.txt");
        summary["status"] = std::to_string(status);
        return summary;
    };
    auto value = [](std::map<std::string, std::string>& summary, const std::string& name) {
        CHECK(summary.count(name) == 1);
        return std::atof(summary[name].c_str());
    };
    auto mean_zero_code = [&](std::map<std::string, std::string>& summary) {
        double sum = 0;
        for (int slicer = 0; slicer < kSlicers; ++slicer)
            sum += value(summary, "zero_code_" + std::to_string(slicer));
        return sum / kSlicers;
    };

    // The transmitter reaches the slicers during calibration through the feedthrough alone.
    auto summary = model("feedthrough = 0.01\n");
    CHECK(summary["status"] == "0");
    CHECK_NEAR(value(summary, "cal_input_mv"), 1.8, 1e-3);
    summary = model("feedthrough = 0.02\n");
    CHECK_NEAR(value(summary, "cal_input_mv"), 3.6, 1e-3);
    summary = model("feedthrough = 0\n");
    CHECK(value(summary, "cal_input_mv") == 0);
    const double zero_code = mean_zero_code(summary);
    const double level_code = value(summary, "level_code_0");

    // Calibration's shift of +11.2 mV raises every threshold by four codes, so calibration
    // ends four codes lower, and a shift of the other sign four codes higher.
    summary = model("feedthrough = 0\nkick_shift_cal_v = 0.0112\n");
    CHECK(summary["status"] == "0");
    CHECK_NEAR(mean_zero_code(summary), zero_code - 4, 0.5);
    summary = model("feedthrough = 0\nkick_shift_cal_v = -0.0112\n");
    CHECK_NEAR(mean_zero_code(summary), zero_code + 4, 0.5);

    // The mid shift is not calibration's: it leaves the zero codes alone.
    summary = model("feedthrough = 0\nkick_shift_mid_v = 0.0112\n");
    CHECK_NEAR(mean_zero_code(summary), zero_code, 0.25);

    // err's shift of +5.6 mV is taken up by the level loop, two codes lower on each phase.
    summary = model("feedthrough = 0\nkick_shift_err_v = 0.0056\n");
    CHECK(summary["status"] == "0");
    CHECK_NEAR(value(summary, "level_code_0"), level_code - 2, 0.6);
    CHECK_NEAR(value(summary, "level_code_1"), value(summary, "level_code_0"), 0.6);
    summary = model("feedthrough = 0\nkick_shift_err_v = -0.0056\n");
    CHECK_NEAR(value(summary, "level_code_0"), level_code + 2, 0.6);

    // Each phase samples at tau plus its own offset.
    summary = model("tau_offset_ps_0 = 3\ntau_offset_ps_1 = -2\n");
    CHECK_NEAR(value(summary, "tau_ps_0") - value(summary, "tau_ps"), 3, 1e-9);
    CHECK_NEAR(value(summary, "tau_ps_1") - value(summary, "tau_ps"), -2, 1e-9);
    summary = model("tau_offset_ps_0 = -2\ntau_offset_ps_1 = 3\n");
    CHECK_NEAR(value(summary, "tau_ps_0") - value(summary, "tau_ps"), -2, 1e-9);
    CHECK_NEAR(value(summary, "tau_ps_1") - value(summary, "tau_ps"), 3, 1e-9);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_model COLLEVEL_MODEL SCRATCH_DIR\n";
        return 2;
    }
    const fs::path program = argv[1];
    const fs::path folder = argv[2];
    fs::create_directories(folder);

    const std::vector<std::pair<const char*, std::function<void()>>> tests{
        {"pattern", test_pattern},
        {"samples follow cursors", test_samples_follow_cursors},
        {"eye of two-tap pulse", test_eye_of_two_tap_pulse},
        {"eye of hand samples", test_eye_of_hand_samples},
        {"smallest eye", test_smallest_eye},
        {"best instant, post cursor", test_best_instant_with_post_cursor},
        {"best instant, pre cursor", test_best_instant_with_pre_cursor},
        {"open span middle", test_open_span_middle},
        {"closed eye has no instant", test_closed_eye_has_no_instant},
        {"slicer probability", test_slicer_probability},
        {"settle words", test_settle_words},
        {"bad inputs", [&] { test_bad_inputs(folder); }},
        {"program fails on bad inputs", [&] { test_program_fails_on_bad_inputs(program, folder); }},
        {"optional params", [&] { test_optional_params(folder); }},
        {"two-thirds rounding", test_two_thirds_rounding},
        {"loop steps", test_loop_steps},
        {"gain steps", test_gain_steps},
        {"loop clamp", test_loop_clamp},
        {"bring-up on the model", [&] { test_bring_up(program, folder); }},
        {"ctle curve", [&] { test_ctle_curve(folder); }},
        {"outer level compressed once", [&] { test_outer_level_compressed_once(program, folder); }},
        {"supply threshold", test_supply_threshold},
        {"supply tables", [&] { test_supply_tables(folder); }},
        {"dac pole", test_dac_pole},
        {"kickback", [&] { test_kick(folder); }},
        {"phase samples", test_phase_samples},
        {"phase offsets", test_phase_offsets},
        {"threshold margins", test_threshold_margins},
        {"link params", [&] { test_link_params(folder); }},
        {"defaults unchanged", [&] { test_defaults_unchanged(program, "tests/cases/model", folder); }},
        {"link terms on the model", [&] { test_link_run(program, folder); }},
        {"measured terms on the model", [&] { test_measured_terms(program, folder); }},
    };

    for (const auto& [name, test] : tests) {
        const int before = failures;
        test();
        std::cout << (failures == before ? "pass  " : "FAIL  ") << name << "\n";
    }
    std::cout << (failures ? "FAILED" : "passed") << ", " << failures << " failed checks\n";
    return failures ? 1 : 0;
}
