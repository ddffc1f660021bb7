// Known-answer tests of the link model, the level loop and the bring-up
#include <algorithm>
#include <array>
#include <cmath>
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

void write_params(const fs::path& path, long words, long acq_words, double l_init_code)
{
    std::ofstream file(path);
    file << "corner = tt\nseed = 7\n"
         << "words = " << words << "\nacq_words = " << acq_words << "\n"
         << "l_init_code = " << l_init_code << "\n"
         << "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsigma_noise_v = 1e-3\noffset_v = 0\n";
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

void test_best_instant_with_post_cursor()
{
    // The post cursor lobe starts at 104 ps, so moving 8 ps ahead of the 50 ps peak trades
    // 16 mV of main cursor for a post cursor of only 0.5 mV: 2 x 84 - 6 x 0.5 = 165 mV.
    const Pulse pulse =
        make_pulse(0, 250, {{0, 0}, {50, 100}, {100, 0}, {104, 0}, {124, 20}, {144, 0}});
    const SamplingInstant best = best_sampling_instant(pulse, pattern());
    CHECK(best.tau_ps == 42);
    CHECK_NEAR(smallest_eye(best.eyes) * 1e3, 165.0, 1e-6);
}

void test_best_instant_with_pre_cursor()
{
    // The same pulse reversed in time, so the best instant moves 8 ps after the peak.
    const Pulse pulse =
        make_pulse(0, 250, {{0, 0}, {56, 0}, {76, 20}, {96, 0}, {100, 0}, {150, 100}, {200, 0}});
    const SamplingInstant best = best_sampling_instant(pulse, pattern());
    CHECK(best.tau_ps == 158);
    CHECK_NEAR(smallest_eye(best.eyes) * 1e3, 165.0, 1e-6);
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
    CHECK(read.feedthrough == 0.02);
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
    };

    for (const auto& [name, test] : tests) {
        const int before = failures;
        test();
        std::cout << (failures == before ? "pass  " : "FAIL  ") << name << "\n";
    }
    std::cout << (failures ? "FAILED" : "passed") << ", " << failures << " failed checks\n";
    return failures ? 1 : 0;
}
