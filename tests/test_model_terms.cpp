// Known-answer tests of the measured model terms and of the lines the benches write for them
#include <cmath>
#include <complex>
#include <limits>
#include <string>
#include <vector>

#include "../model/link.hpp"
#include "bench/model_terms.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;

namespace {

// Flat response of `gain` with the pulse delayed by delay_ps, and a post cursor of `post`
FrequencyResponse response(double gain, double delay_ps, double post = 0) {
    FrequencyResponse r;
    r.step = 50e6;
    auto at = [&](double f) {
        std::complex<double> main = std::polar(1.0, -2 * M_PI * f * delay_ps * 1e-12);
        std::complex<double> late = std::polar(1.0, -2 * M_PI * f * (delay_ps * 1e-12 + symbol_period));
        return gain * (main + post * late);
    };
    for (int k = 1; k <= 1600; ++k) r.gain.push_back(at(k * r.step));
    r.low_gain = at(0);
    return r;
}

// Square clock of 125 ps from `start`, and the slicers' clock `delay` after each rising edge
void clocks(double start, double delay, std::vector<double>& t, std::vector<double>& source,
            std::vector<double>& clock) {
    t.clear();
    source.clear();
    clock.clear();
    for (int i = 0; i <= 900; ++i) {
        double at = i * 1e-12;
        auto phase = [](double x) { return x < 0 ? -1.0 : std::fmod(x, 125e-12) < 62.5e-12 ? 1.0 : -1.0; };
        t.push_back(at);
        source.push_back(0.2 * phase(at - start));
        clock.push_back(phase(at - start - delay) > 0 ? 0.7 : 0.0);
    }
}

const char* const required_terms[] = {"feedthrough",     "tau_offset_ps_0", "tau_offset_ps_1",
                                      "kick_shift_cal_v", "kick_shift_lo_v", "kick_shift_mid_v",
                                      "kick_shift_hi_v", "kick_shift_err_v"};

int count_of(const std::string& text, const std::string& line_start) {
    int count = 0;
    for (size_t at = text.find("\n" + line_start); at != std::string::npos; at = text.find("\n" + line_start, at + 1))
        ++count;
    return count;
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = (argc > 1 ? argv[1] : "tests/cases") + std::string("/model_terms");
    std::string scratch = argc > 2 ? argv[2] : "build/test_model_terms_run";
    std::string params_file = scratch + "/params.txt";

    // Pulse from a flat response: one unit symbol, its centre 38.75 ps after its first edge starts
    const double from = -0.5e-9;
    const int count = 4000;
    auto unit = pulse_from_response(response(1, 0), from, count);
    auto at_ps = [&](const std::vector<double>& pulse, double t) {
        double index = t - from * 1e12;
        size_t left = static_cast<size_t>(index);
        return pulse[left] + (index - left) * (pulse[left + 1] - pulse[left]);
    };
    check("a flat response gives the symbol's unit height at its centre", near(at_ps(unit, 39), 1, 0.015));
    check("half height halfway up the first edge", near(at_ps(unit, 7.5), 0.5, 0.03));
    check("half height halfway down the last edge", near(at_ps(unit, 70), 0.5, 0.03));
    check("nothing before the symbol or after it", near(at_ps(unit, -30), 0, 0.01) && near(at_ps(unit, 110), 0, 0.01));
    auto late = pulse_from_response(response(1, 100), from, count);
    check("a 100 ps delay moves the pulse by 100 ps",
          near(at_ps(late, 139), at_ps(unit, 39), 1e-9) && near(at_ps(late, 107.5), at_ps(unit, 7.5), 1e-9));
    auto inverted = pulse_from_response(response(-0.5, 0), from, count);
    check("the pulse keeps its gain and sign", near(at_ps(inverted, 39), -0.5, 0.008));

    // Pattern peak: every cursor's magnitude at the worst instant
    check("a single cursor peaks at its height", near(pattern_peak(unit), 1, 0.04));
    check("a negative pulse peaks at its magnitude", near(pattern_peak(inverted), 0.5, 0.02));
    auto two_tap = pulse_from_response(response(1, 0, -0.25), from, count);
    check("a post cursor of -0.25 adds its magnitude", near(pattern_peak(two_tap), 1.25, 0.05));
    auto nan_pulse = unit;
    nan_pulse[1000] = std::numeric_limits<double>::quiet_NaN();
    check("a NaN in the pulse fails", throws([&] { pattern_peak(nan_pulse); }));
    check("a pulse without its cursors fails",
          throws([&] { pattern_peak(std::vector<double>(unit.begin() + 400, unit.begin() + 1200)); }));
    check("an empty pulse fails", throws([&] { pattern_peak({}); }));

    // Feedthrough: asserted over released, in that order only
    auto small = pulse_from_response(response(1e-5, 18), from, count);
    check("feedthrough of a response 1e-5 down", near(feedthrough_ratio(small, unit), 1e-5, 2e-7));
    auto half = pulse_from_response(response(0.5, 0), from, count);
    check("feedthrough of half", near(feedthrough_ratio(half, unit), 0.5, 0.005));
    check("feedthrough follows the pattern, not the main cursor", near(feedthrough_ratio(half, two_tap), 0.4, 0.005));
    check("a larger asserted response fails", throws([&] { feedthrough_ratio(unit, half); }, "out of range"));
    check("no released response fails",
          throws([&] { feedthrough_ratio(half, std::vector<double>(count, 0.0)); }, "zero"));

    // AC tables as the deck writes them
    auto good = read_response(cases + "/sweep_good.txt", cases + "/low_good.txt");
    check("the sweep's step is its first frequency", near(good.step, 50e6, 1) && good.gain.size() == 3);
    check("the low point is read", near(good.low_gain.real(), 0.1, 1e-12));
    check("a gap in the sweep fails",
          throws([&] { read_response(cases + "/sweep_gap.txt", cases + "/low_good.txt"); }, "uniform"));
    check("a garbled sweep fails", throws([&] { read_response(cases + "/sweep_garbled.txt", cases + "/low_good.txt"); }));
    check("a sweep without its imaginary part fails",
          throws([&] { read_response(cases + "/sweep_no_imag.txt", cases + "/low_good.txt"); }, "out_im"));
    check("a low point on the sweep fails",
          throws([&] { read_response(cases + "/sweep_good.txt", cases + "/low_on_sweep.txt"); }, "low point"));
    check("a missing sweep fails", throws([&] { read_response(cases + "/missing.txt", cases + "/low_good.txt"); }));

    // Clock edges: third to sixth rising edge of each source
    std::vector<double> t, source, clock;
    clocks(20e-12, 29e-12, t, source, clock);
    auto delays = edge_delays(t, source, clock, 0.35, 2, 4);
    check("four edges are read", delays.size() == 4 && edge_delays(t, source, clock, 0.35, 2, 5).size() == 5);
    check("each delay is 29 ps", near(delays.front(), 29e-12, 0.2e-12) && near(delays.back(), 29e-12, 0.2e-12));
    check("more edges than the source has fails", throws([&] { edge_delays(t, source, clock, 0.35, 2, 7); }, "fewer"));
    auto stuck = clock;
    for (size_t i = 400; i < stuck.size(); ++i) stuck[i] = 0;
    check("a source edge with no clock edge fails", throws([&] { edge_delays(t, source, stuck, 0.35, 2, 4); }));
    check("unequal lengths fail", throws([&] { edge_delays(t, source, std::vector<double>(10, 0.0), 0.35, 2, 4); }));

    // Offsets from the reference, edge for edge
    ClockDelays measured;
    measured.phase[0] = {30.0e-12, 30.2e-12};
    measured.phase[1] = {28.0e-12, 28.1e-12};
    measured.reference = {28.5e-12, 28.6e-12};
    auto offsets = clock_offsets_ps(measured);
    check("phase 0 offset", near(offsets[0], 1.55, 1e-9));
    check("phase 1 offset", near(offsets[1], -0.5, 1e-9));
    std::swap(measured.phase[0], measured.phase[1]);
    offsets = clock_offsets_ps(measured);
    check("swapped phases swap their offsets", near(offsets[0], -0.5, 1e-9) && near(offsets[1], 1.55, 1e-9));
    auto uneven = measured;
    uneven.reference.push_back(28.7e-12);
    check("unequal edge lists fail", throws([&] { clock_offsets_ps(uneven); }, "unequal"));
    auto far = measured;
    far.phase[1] = {60e-12, 60e-12};
    check("an offset beyond 31 ps fails", throws([&] { clock_offsets_ps(far); }, "beyond"));
    auto nan_delay = measured;
    nan_delay.reference[0] = std::numeric_limits<double>::quiet_NaN();
    check("a NaN delay fails", throws([&] { clock_offsets_ps(nan_delay); }));

    // params.txt lines: every term once, and the model reads back the values written
    ModelTerms terms;
    terms.statics.feedthrough = 6.7e-6;
    terms.statics.tau_offset_ps = {1.33, -0.18};
    terms.kick.shifts.cal = -0.08e-3;
    terms.kick.shifts.hi = 2.2e-3;
    terms.kick.shifts.lo = -2.2e-3;
    terms.kick.shifts.err = 3.1e-3;
    std::string text = model_terms_text(terms);
    bool once = true;
    for (const char* name : required_terms) once = once && count_of("\n" + text, std::string(name) + " = ") == 1;
    check("every term is written once", once);
    std::string base = "corner = tt\nseed = 1\nwords = 6000\nacq_words = 512\nl_init_code = 110\n"
                       "mu_acq_log2 = 2\nmu_trk_log2 = 6\nsensitivity_v = 1e-3\noffset_v = 0\n";
    write_text(params_file, base + text);
    auto params = model::read_params(params_file);
    check("the model reads the feedthrough", near(params.feedthrough, 6.7e-6, 1e-12));
    check("the model reads each phase's offset",
          near(params.tau_offset_ps[0], 1.33, 1e-9) && near(params.tau_offset_ps[1], -0.18, 1e-9));
    check("the model reads calibration's shift", near(params.kick_shift_cal_v, -0.08e-3, 1e-12));
    check("mid takes calibration's shift, lo, hi and err their own",
          near(params.kick_shift_v[0], -2.2e-3, 1e-12) && near(params.kick_shift_v[1], -0.08e-3, 1e-12) &&
              near(params.kick_shift_v[2], 2.2e-3, 1e-12) && near(params.kick_shift_v[3], 3.1e-3, 1e-12));

    // The static terms alone, as the outer-level run writes them, need the shifts added.
    write_text(params_file, base + static_terms_text(terms.statics));
    check("the static terms alone are refused by the model",
          throws([&] { model::read_params(params_file); }, "missing kick_shift"));

    // Resolution band as the deck writes it, in uV
    auto bisected = read_resolution_band(cases + "/resolution_bisected.txt");
    check("a bisected band is read in volts", near(bisected.band, 12.5e-6, 1e-12) && near(bisected.step, 0.366211e-6, 1e-13));
    check("trip and capture keep their sign",
          near(bisected.trip, -802.551e-6, 1e-12) && near(bisected.capture, -790.051e-6, 1e-12));
    check("the capture's bisection and the run count are read", bisected.capture_bisected && bisected.transients == 30);
    auto within = read_resolution_band(cases + "/resolution_within_step.txt");
    check("a band within the step is read as zero", within.band == 0 && !within.capture_bisected &&
                                                         near(within.trip, 539.978e-6, 1e-12));
    check("a missing band file fails", throws([&] { read_resolution_band(cases + "/missing.txt"); }));
    check("a garbled step fails",
          throws([&] { read_resolution_band(cases + "/resolution_garbled.txt"); }, "step_uv is not a number"));
    check("a missing step fails", throws([&] { read_resolution_band(cases + "/resolution_no_step.txt"); }, "no step_uv"));
    check("a band that is not the trip's distance from the capture fails",
          throws([&] { read_resolution_band(cases + "/resolution_band_mismatch.txt"); }, "distance"));
    check("a figure given twice fails", throws([&] { read_resolution_band(cases + "/resolution_repeated.txt"); }, "twice"));

    // The sensitivity is the band, or the step where the band is below it
    auto wide = choose_sensitivity(12.5e-6, 0.366e-6);
    check("a band above the step is the sensitivity", near(wide.volts, 12.5e-6, 1e-15) && !wide.bound);
    auto narrow = choose_sensitivity(0.366e-6, 12.5e-6);
    check("a band below the step gives the step as a bound", near(narrow.volts, 12.5e-6, 1e-15) && narrow.bound);
    auto none = choose_sensitivity(0, 0.366e-6);
    check("no band gives the step as a bound", near(none.volts, 0.366e-6, 1e-15) && none.bound);
    check("a band from the file picks its own figure",
          near(choose_sensitivity(bisected.band, bisected.step).volts, 12.5e-6, 1e-15) &&
              near(choose_sensitivity(within.band, within.step).volts, 0.366211e-6, 1e-15));
    check("a zero step fails", throws([&] { choose_sensitivity(1e-6, 0); }));
    check("a negative band fails", throws([&] { choose_sensitivity(-1e-6, 0.366e-6); }));
    check("a band that is not a number fails", throws([&] { choose_sensitivity(std::nan(""), 0.366e-6); }));

    // The model reads the sensitivity that the bench writes
    Sensitivity sensitivity;
    sensitivity.choice = choose_sensitivity(within.band, within.step);
    write_text(params_file, base.substr(0, base.find("sensitivity_v")) + sensitivity_text(sensitivity) +
                                "offset_v = 0\n" + text);
    check("the model reads the bound as its sensitivity",
          near(model::read_params(params_file).sensitivity_v, 0.366211e-6, 1e-13));
    check("the line names the bound", sensitivity_text(sensitivity).find("upper bound") != std::string::npos);
    sensitivity.choice = choose_sensitivity(bisected.band, bisected.step);
    check("a measured band is not named a bound", sensitivity_text(sensitivity).find("bound") == std::string::npos);
    sensitivity.choice = SensitivityChoice{};
    check("an unmeasured sensitivity fails", throws([&] { sensitivity_text(sensitivity); }, "positive"));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
