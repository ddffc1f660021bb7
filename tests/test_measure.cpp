// Known-answer tests of the lane measurements
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/measure.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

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
    auto both_ways = crossings(t, sine, 0.5);
    check("crossings both ways", both_ways.size() == 8 && near(both_ways[0], 20.83e-12, 0.5e-12) &&
                                     near(both_ways[1], 104.17e-12, 0.5e-12));
    check("crossings of unequal vectors fail", throws([&] { crossings(t, std::vector<double>(10, 0.0), 0.5); }));

    // supply figures
    std::vector<double> square, current(t.size(), -10e-3);
    for (size_t i = 0; i < t.size(); ++i) square.push_back((i / 100) % 2 ? 0.72 : 0.68);
    check("peak to peak", near(peak_to_peak(t, square, 0, 1e-9), 0.04, 1e-12));
    check("mean of a square wave", near(mean_over(t, square, 0, 800e-12), 0.70, 1e-3));
    check("energy per bit of 10 mA at 0.7 V", near(energy_per_bit(t, current, 0.7, 0, 1e-9), 0.21875e-12, 1e-16));
    std::vector<double> sinking(t.size(), 10e-3);
    check("a supply that sinks fails", throws([&] { energy_per_bit(t, sinking, 0.7, 0, 1e-9); }));

    // on-die supply: vdd_die moves 20 mV and vss_die 10 mV against it, so 30 mV between them
    std::vector<double> vdd_die, vss_die, bounce;
    for (size_t i = 0; i < t.size(); ++i) {
        bool high = (i / 100) % 2;
        vdd_die.push_back(high ? 0.71 : 0.69);
        vss_die.push_back(high ? -0.005 : 0.005);
        bounce.push_back(high ? 0.01 : -0.01);
    }
    check("supply against a return in antiphase", near(supply_peak_to_peak(t, vdd_die, vss_die, 0, 1e-9), 0.03, 1e-12));
    check("supply against a still return", near(supply_peak_to_peak(t, vdd_die, std::vector<double>(t.size(), 0.0), 0, 1e-9), 0.02, 1e-12));
    std::vector<double> riding(vdd_die);
    for (size_t i = 0; i < t.size(); ++i) riding[i] = 0.7 + bounce[i];
    check("ground bounce shared by both rails cancels", near(supply_peak_to_peak(t, riding, bounce, 0, 1e-9), 0.0, 1e-12));
    std::vector<double> spike(vdd_die);
    spike[50] = 0.9;
    check("supply window leaves out an earlier spike", near(supply_peak_to_peak(t, spike, vss_die, 0.1e-9, 1e-9), 0.03, 1e-12));
    check("supply window beyond the waveform fails", throws([&] { supply_peak_to_peak(t, vdd_die, vss_die, 0.5e-9, 1.5e-9); }));
    check("empty supply window fails", throws([&] { supply_peak_to_peak(t, vdd_die, vss_die, 0.6e-9, 0.5e-9); }));
    check("supply without its return fails", throws([&] { supply_peak_to_peak(t, vdd_die, {}, 0, 1e-9); }));

    // clock delays: a sine source crossing 0 V every 125 ps and clocks that cross vdd/2 a
    // given time after each source edge
    std::vector<double> clock_time, source;
    for (int i = 0; i <= 4000; ++i) {
        clock_time.push_back(i * 0.5e-12);
        source.push_back(0.2 * std::sin(2 * M_PI * i * 0.5e-12 / 125e-12));
    }
    auto clock_after = [&](const std::vector<double>& delays) {
        std::vector<double> clock;
        for (double at : clock_time) {
            double value = 0;
            for (size_t k = 0; k < 16; ++k) {
                double edge = k * 125e-12 + delays[k % delays.size()];
                double since = at - edge;
                if (since > -5e-12 && since < 55e-12) value = std::min(0.7, 0.35 + 0.07 * since / 1e-12);
                if (since >= 55e-12 && since < 65e-12) value = std::max(0.0, 0.7 - 0.07 * (since - 55e-12) / 1e-12);
            }
            clock.push_back(value);
        }
        return clock;
    };
    auto ck0 = clock_after({30e-12}), ck1 = clock_after({32.5e-12});
    auto delay0 = clock_delay(clock_time, source, 0.0, ck0, 0.35, 0.1e-9, 1.9e-9);
    auto delay1 = clock_delay(clock_time, source, 0.0, ck1, 0.35, 0.1e-9, 1.9e-9);
    check("clock delay, known answer", near(delay0.mean, 30e-12, 0.01e-12) && delay0.edges == 15);
    check("clock delay of the later phase", near(delay1.mean, 32.5e-12, 0.01e-12));
    check("clock delay difference and its sign", near(delay1.mean - delay0.mean, 2.5e-12, 0.02e-12));
    auto alternating = clock_delay(clock_time, source, 0.0, clock_after({30e-12, 34e-12}), 0.35, 0.1e-9, 1.9e-9);
    check("clock delay, early edge first",
          near(alternating.earliest, 30e-12, 0.01e-12) && near(alternating.latest, 34e-12, 0.01e-12));
    auto reversed = clock_delay(clock_time, source, 0.0, clock_after({34e-12, 30e-12}), 0.35, 0.1e-9, 1.9e-9);
    check("clock delay, late edge first",
          near(reversed.earliest, 30e-12, 0.01e-12) && near(reversed.latest, 34e-12, 0.01e-12));
    auto late_half = clock_delay(clock_time, source, 0.0, clock_after({30e-12, 30e-12, 30e-12, 30e-12, 30e-12, 30e-12,
                                                                       30e-12, 30e-12, 40e-12, 40e-12, 40e-12, 40e-12,
                                                                       40e-12, 40e-12, 40e-12, 40e-12}),
                                 0.35, 1.05e-9, 1.9e-9);
    check("clock delay counts only the window's edges", near(late_half.mean, 40e-12, 0.01e-12) && late_half.edges == 7);
    auto missing = ck0;
    for (size_t i = 0; i < clock_time.size(); ++i)
        if (clock_time[i] > 0.6e-9 && clock_time[i] < 0.72e-9) missing[i] = 0;
    check("a source edge without its clock edge fails",
          throws([&] { clock_delay(clock_time, source, 0.0, missing, 0.35, 0.1e-9, 1.9e-9); }));
    check("a clock that never rises fails",
          throws([&] { clock_delay(clock_time, source, 0.0, std::vector<double>(clock_time.size(), 0.0), 0.35, 0.1e-9, 1.9e-9); }));
    check("a window without source edges fails",
          throws([&] { clock_delay(clock_time, source, 0.0, ck0, 0.35, 0.13e-9, 0.2e-9); }));
    check("a clock shorter than time fails",
          throws([&] { clock_delay(clock_time, source, 0.0, std::vector<double>(10, 0.0), 0.35, 0.1e-9, 1.9e-9); }));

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

    // each phase against its own thresholds: phase 1's mid threshold sits 30 mV
    // above phase 0's, and either order must give the 10 mV of the tighter phase
    auto phase = make_samples({{-0.30}, {-0.10}, {0.10}, {0.30}});
    std::array<LevelSamples, 2> phases{phase, phase};
    std::array<double, 3> centred{-0.20, 0.0, 0.20}, raised{-0.20, 0.09, 0.20};
    check("phase margin, phase 1 tighter",
          near(phase_threshold_margin(phases, {centred, raised}), 0.01, 1e-12));
    check("phase margin, phase 0 tighter",
          near(phase_threshold_margin(phases, {raised, centred}), 0.01, 1e-12));
    check("phase margin of equal phases", near(phase_threshold_margin(phases, {centred, centred}), 0.10, 1e-12));
    auto shifted = make_samples({{-0.26}, {-0.06}, {0.14}, {0.34}});
    std::array<double, 3> lifted{-0.16, 0.04, 0.24};
    check("phase margin follows each phase's own eye",
          near(phase_threshold_margin({phase, shifted}, {centred, lifted}), 0.10, 1e-12) &&
              near(phase_threshold_margin({shifted, phase}, {lifted, centred}), 0.10, 1e-12));
    check("phase margin read against the other phase's thresholds is smaller",
          near(phase_threshold_margin({phase, shifted}, {lifted, centred}), 0.06, 1e-12));
    check("phase margin with a phase missing a level fails",
          throws([&] { phase_threshold_margin({phase, make_samples({{-0.3}, {}, {0.1}, {0.3}})}, {centred, centred}); }));

    auto even = make_samples({{-0.3}, {-0.1}, {0.1}, {0.3}});
    auto squeezed = make_samples({{-0.27}, {-0.1}, {0.1}, {0.27}});
    check("level ratio of even levels", near(level_mismatch_ratio(even), 1.0, 1e-12));
    check("level ratio of compressed outer levels", near(level_mismatch_ratio(squeezed), 0.51 / 0.54, 1e-9));

    check("model 10 % above the transistors' eye", near(eye_mismatch_pct(0.088, 0.080), 10.0, 1e-9));
    check("model 10 % below", near(eye_mismatch_pct(0.072, 0.080), 10.0, 1e-9));
    check("the transistors' eye is the reference", near(eye_mismatch_pct(0.080, 0.072), 100.0 / 9, 1e-9));
    check("a closed transistor eye is taken by its size", near(eye_mismatch_pct(-0.011, -0.010), 10.0, 1e-9));
    check("a transistor eye of 0 V fails", throws([] { eye_mismatch_pct(0.08, 0.0); }));
    check("a model eye that is not a number fails", throws([] { eye_mismatch_pct(std::nan(""), 0.08); }));
    check("a transistor eye that is not a number fails", throws([] { eye_mismatch_pct(0.08, std::nan("")); }));

    check("open span", open_span({-1, 0.1, 0.2, 0.3, 0.1, -0.2, 0.5}, 3) == 4);
    check("open span of a closed centre", open_span({0.1, -0.1, 0.1}, 1) == 0);

    // eye centre: open from 1 + 2/3 to 6.75, so its middle is 1.2083 steps after index 3
    std::vector<double> scan{-1, -0.5, 0.25, 1, 1, 1, 0.75, -0.25, -1};
    check("eye centre, interpolated edges", near(eye_centre(scan, 3), 1.20833, 1e-4));
    std::vector<double> mirrored(scan.rbegin(), scan.rend());
    check("eye centre of the mirrored scan", near(eye_centre(mirrored, 5), -1.20833, 1e-4));
    // peak of a parabola at 4.3 sampled at integers, scan centre at 2
    std::vector<double> bump;
    for (int i = 0; i < 9; ++i) bump.push_back(1.0 - 0.1 * (i - 4.3) * (i - 4.3));
    check("eye peak of a parabola", near(eye_peak(bump, 2), 2.3, 1e-9));
    std::vector<double> bump_mirrored(bump.rbegin(), bump.rend());
    check("eye peak of the mirrored parabola", near(eye_peak(bump_mirrored, 6), -2.3, 1e-9));
    check("eye peak of an empty scan fails", throws([] { eye_peak({}, 0); }));
    check("eye centre picks the widest run",
          near(eye_centre({0.2, -1, 1, 1, 1, 1, -1}, 0), 3.5, 0.6));
    check("eye centre of a closed scan fails", throws([] { eye_centre({-1, -2, -1}, 1); }));

    // cursors: h = 0.1, 1.0, -0.2 at 0, 62.5 and 125 ps on a 0.5 ps grid
    std::vector<double> pulse(301, 0.0);
    for (size_t i = 0; i < pulse.size(); ++i) {
        double time = i * 0.5e-12;
        pulse[i] = time < 62.5e-12 ? 0.1 + 0.9 * time / 62.5e-12 : 1.0 - 1.2 * (time - 62.5e-12) / 62.5e-12;
    }
    auto ratios = cursor_ratios(pulse, 0.5e-12, 62.5e-12, 62.5e-12);
    check("pre and post cursor ratios", near(ratios.pre, 0.1, 1e-9) && near(ratios.post, -0.2, 1e-9));
    check("cursor outside the pulse fails", throws([&] { cursor_ratios(pulse, 0.5e-12, 120e-12, 62.5e-12); }));
    std::vector<double> inverted(pulse);
    for (double& v : inverted) v = -v;
    check("a negative main cursor fails", throws([&] { cursor_ratios(inverted, 0.5e-12, 62.5e-12, 62.5e-12); }));

    // valid window: pin a moves 30 ps after each edge and pin b 60 ps before the next,
    // with edges every 200 ps, so setup is 60 ps and hold 30 ps
    std::vector<double> time, pin_a, pin_b, clock_edges{200e-12, 400e-12, 600e-12};
    for (int i = 0; i <= 800; ++i) {
        double at = i * 1e-12;
        time.push_back(at);
        int a_moves = at < 30e-12 ? 0 : int((at - 30e-12) / 200e-12) + 1;
        int b_moves = at < 140e-12 ? 0 : int((at - 140e-12) / 200e-12) + 1;
        pin_a.push_back(a_moves % 2 ? 0.7 : 0.0);
        pin_b.push_back(b_moves % 2 ? 0.7 : 0.0);
    }
    auto window = valid_window(time, {pin_a, pin_b}, clock_edges, 0.35, 200e-12);
    check("din setup and hold", near(window.setup, 60e-12, 1e-12) && near(window.hold, 30e-12, 1e-12));
    auto swapped = valid_window(time, {pin_b, pin_a}, clock_edges, 0.35, 200e-12);
    check("din window in the other pin order", near(swapped.setup, 60e-12, 1e-12) && near(swapped.hold, 30e-12, 1e-12));
    auto late = valid_window(time, {pin_a}, {210e-12, 410e-12}, 0.35, 200e-12);
    check("din window follows the edge", near(late.setup, 180e-12, 1e-12) && near(late.hold, 20e-12, 1e-12));
    std::vector<double> still(time.size(), 0.0);
    check("din window with no moving pin fails", throws([&] { valid_window(time, {still}, clock_edges, 0.35, 200e-12); }));

    // clock skew: the largest in size, with its sign
    check("skew, late edge largest", near(worst_skew({101e-12, 299e-12, 503e-12}, {100e-12, 300e-12, 500e-12}), 3e-12, 1e-15));
    check("skew, early edge largest", near(worst_skew({103e-12, 299e-12, 496e-12}, {100e-12, 300e-12, 500e-12}), -4e-12, 1e-15));
    check("skew without edges fails", throws([] { worst_skew({}, {1e-9}); }));

    // bisection on a decision that changes at 12.3, in both directions
    check("boundary of a rising decision", near(bisect_boundary([](double x) { return x > 12.3; }, 0, 40, 20), 12.3, 1e-4));
    check("boundary of a falling decision", near(bisect_boundary([](double x) { return x < 12.3; }, -40, 40, 20), 12.3, 1e-4));
    check("a decision that never changes fails", throws([] { bisect_boundary([](double) { return true; }, 0, 40, 10); }));

    check("first compared symbol", first_compared_symbol(5, 127, 300) == 259 && first_compared_symbol(5, 127, 259) == 259);
    check("first compared symbol before the pattern fails", throws([] { first_compared_symbol(100, 127, 50); }));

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
