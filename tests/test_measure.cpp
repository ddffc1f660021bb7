// Known-answer tests of the lane measurements
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/measure.hpp"
#include "bench/spice.hpp"

using namespace collevel;

static int passed = 0, failed = 0;

static void check(const std::string& name, bool ok) {
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", name.c_str());
    (ok ? passed : failed)++;
}

static bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

static bool throws(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

static LevelSamples make_samples(std::vector<std::vector<double>> levels) {
    LevelSamples samples;
    const int symbol[4] = {-3, -1, 1, 3};
    for (int i = 0; i < 4; ++i)
        for (double v : levels[i]) samples.add(symbol[i], v);
    return samples;
}

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    // sampling and edges
    std::vector<double> t, ramp, sine;
    for (int i = 0; i <= 1000; ++i) {
        t.push_back(i * 1e-12);
        ramp.push_back(2.0 * i * 1e-12 / 1e-9);
        sine.push_back(std::sin(2 * M_PI * i * 1e-12 / 250e-12));
    }
    check("sample_at on a ramp", near(sample_at(t, ramp, 250.5e-12), 0.501, 1e-9));
    auto rising = rising_crossings(t, sine, 0.0);
    check("rising edges only", rising.size() == 3 && near(rising[0], 250e-12, 0.5e-12) &&
                                   near(rising[1], 500e-12, 0.5e-12));
    check("sample outside the waveform fails", throws([&] { sample_at(t, ramp, 2e-9); }));

    // supply figures
    std::vector<double> square, current(t.size(), -10e-3);
    for (size_t i = 0; i < t.size(); ++i) square.push_back((i / 100) % 2 ? 0.72 : 0.68);
    check("peak to peak", near(peak_to_peak(t, square, 0, 1e-9), 0.04, 1e-12));
    check("mean of a square wave", near(mean_over(t, square, 0, 800e-12), 0.70, 1e-3));
    check("energy per bit of 10 mA at 0.7 V", near(energy_per_bit(t, current, 0.7, 0, 1e-9), 0.21875e-12, 1e-16));
    std::vector<double> sinking(t.size(), 10e-3);
    check("a supply that sinks fails", throws([&] { energy_per_bit(t, sinking, 0.7, 0, 1e-9); }));

    // eyes: the lower eye is the smallest here, the upper one in the next case
    auto low_worst = make_samples({{-0.30, -0.28}, {-0.12, -0.08}, {0.09, 0.11}, {0.29, 0.31}});
    auto heights = eye_heights(low_worst);
    check("eye heights", near(heights[0], 0.16, 1e-12) && near(heights[1], 0.17, 1e-12) &&
                             near(heights[2], 0.18, 1e-12));
    check("worst eye is the lower one", near(worst_of(heights), 0.16, 1e-12));
    auto high_worst = make_samples({{-0.32, -0.30}, {-0.12, -0.10}, {0.09, 0.11}, {0.25, 0.31}});
    check("worst eye is the upper one", near(worst_of(eye_heights(high_worst)), 0.14, 1e-12));
    auto closed = make_samples({{-0.30}, {-0.35}, {0.1}, {0.3}});
    check("a closed eye is negative", eye_heights(closed)[0] < 0);
    check("a missing level fails", throws([] { eye_heights(make_samples({{-0.3}, {}, {0.1}, {0.3}})); }));
    check("a level that is not PAM4 fails", throws([] { LevelSamples s; s.add(2, 0.1); }));

    check("threshold margin picks the nearest edge",
          near(threshold_margin(low_worst, {-0.20, 0.0, 0.15}), 0.04, 1e-12));
    check("threshold margin below the eye", near(threshold_margin(low_worst, {-0.26, 0.0, 0.20}), 0.02, 1e-12));

    auto even = make_samples({{-0.3}, {-0.1}, {0.1}, {0.3}});
    auto squeezed = make_samples({{-0.27}, {-0.1}, {0.1}, {0.27}});
    check("level ratio of even levels", near(level_mismatch_ratio(even), 1.0, 1e-12));
    check("level ratio of compressed outer levels", near(level_mismatch_ratio(squeezed), 0.51 / 0.54, 1e-9));

    check("open span", open_span({-1, 0.1, 0.2, 0.3, 0.1, -0.2, 0.5}, 3) == 4);
    check("open span of a closed centre", open_span({0.1, -0.1, 0.1}, 1) == 0);

    // words and the pattern
    std::array<bool, 24> bits{};
    bits[1] = true;                 // symbol 0: msb 1, lsb 0 -> +3
    bits[3] = true;                 // symbol 1: msb 0, lsb 1 -> -1
    bits[6] = bits[7] = true;       // symbol 2: +1
    auto symbols = word_symbols(bits);
    check("word symbols in order", symbols[0] == 3 && symbols[1] == -1 && symbols[2] == 1 && symbols[3] == -3);

    std::vector<int> pattern;
    unsigned state = 12345;
    for (int i = 0; i < 127; ++i) {
        state = state * 1103515245u + 12345u;
        pattern.push_back(int((state >> 16) % 4) * 2 - 3);
    }
    std::vector<int> received;
    for (int j = 0; j < 130; ++j) received.push_back(pattern[(j + 5) % 127]);
    received[10] = -received[10];
    received[100] = -received[100];
    auto comparison = compare_to_pattern(received, pattern);
    check("alignment and error count", comparison.offset == 5 && comparison.errors == 2 && comparison.symbols == 130);
    check("no symbols fails", throws([&] { compare_to_pattern({}, pattern); }));

    // simulation output files
    auto table = read_wrdata(cases + "/wrdata_good.txt");
    check("wrdata columns", table.rows() == 3 && near(table.column("v(a)")[2], 0.25, 1e-12));
    check("missing wrdata fails", throws([&] { read_wrdata(cases + "/no_such_file.txt"); }));
    check("short wrdata row fails", throws([&] { read_wrdata(cases + "/wrdata_short_row.txt"); }));
    check("garbled wrdata number fails", throws([&] { read_wrdata(cases + "/wrdata_garbled.txt"); }));
    check("unknown vector fails", throws([&] { table.column("v(nothing)"); }));

    std::printf("test_measure: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
