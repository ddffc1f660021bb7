// Lane measurements: sampling, eyes, symbol comparison
#pragma once
#include <array>
#include <functional>
#include <vector>

namespace collevel {

// Linear interpolation of y(t) at time at; t must be increasing.
double sample_at(const std::vector<double>& t, const std::vector<double>& y, double at);

// Times where y rises through level, interpolated.
std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& y,
                                     double level);

// Times where y passes through level in either direction, interpolated.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y,
                              double level);

double peak_to_peak(const std::vector<double>& t, const std::vector<double>& y, double from,
                    double to);

// Peak to peak of the on-die supply vdd - vss over [from, to], which must lie within the
// waveform.
double supply_peak_to_peak(const std::vector<double>& t, const std::vector<double>& vdd,
                           const std::vector<double>& vss, double from, double to);

// Delay from each rising crossing of source through source_level within [from, to] to the
// first rising crossing of clock through clock_level after it. Every such source edge must
// be followed by a clock edge before the next source edge.
struct ClockDelay {
    double mean = 0;
    double earliest = 0;
    double latest = 0;
    int edges = 0;
};
ClockDelay clock_delay(const std::vector<double>& t, const std::vector<double>& source, double source_level,
                       const std::vector<double>& clock, double clock_level, double from, double to);

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from, double to);

// Samples grouped by the level sent (-3, -1, +1, +3).
struct LevelSamples {
    std::array<std::vector<double>, 4> at_level;
    void add(int symbol, double value);
};

int level_index(int symbol);

// Openings of the lower, middle and upper eye: lowest sample of the upper
// level less the highest sample of the lower level.
std::array<double, 3> eye_heights(const LevelSamples& samples);
double worst_of(const std::array<double, 3>& values);

// Smallest distance from each data threshold to its eye's edges.
double threshold_margin(const LevelSamples& samples, const std::array<double, 3>& thresholds);

// Worst threshold margin over the two clock phases, each read against its own
// thresholds (lo, mid, hi).
double phase_threshold_margin(const std::array<LevelSamples, 2>& samples,
                              const std::array<std::array<double, 3>, 2>& thresholds);

// Ratio of level mismatch: 3 min(spacing) / (mean(+3) - mean(-3)).
double level_mismatch_ratio(const LevelSamples& samples);

// |model - transistors| / |transistors| of one eye height, in percent. Fails on a
// transistor eye of 0 V or a height that is not a number.
double eye_mismatch_pct(double model_eye, double lane_eye);

// Span of phase offsets, in steps, over which every height stays positive,
// counted outwards from the centre offset.
int open_span(const std::vector<double>& worst_height_by_offset, int centre);

// Middle of the widest open run of a phase scan, in steps from the centre offset.
// The run's edges are interpolated to zero height, so the answer has sub-step
// resolution. Fails when no offset is open.
double eye_centre(const std::vector<double>& worst_height_by_offset, int centre);

// Offset of the largest height of a phase scan from the centre offset, in steps,
// refined by a parabola through the largest sample and its neighbours.
double eye_peak(const std::vector<double>& worst_height_by_offset, int centre);

// h(tau - T) / h(tau) and h(tau + T) / h(tau) from a pulse response sampled every
// step from t = 0.
struct CursorRatios {
    double pre = 0;
    double post = 0;
};
CursorRatios cursor_ratios(const std::vector<double>& pulse, double step, double tau, double period);

// Where data pins are stable around each clock edge, worst over the edges: setup is
// how long before the edge the last pin settled, hold how long after the edge the
// first pin moved. Both are positive when the window contains the edge. A pin that
// does not move within one period of an edge does not count for that edge.
struct ValidWindow {
    double setup = 0;
    double hold = 0;
};
ValidWindow valid_window(const std::vector<double>& t, const std::vector<std::vector<double>>& pins,
                         const std::vector<double>& edges, double level, double period);

// Signed skew of each edge against the nearest reference edge; the one of largest
// size is returned (positive when the edge comes late).
double worst_skew(const std::vector<double>& edges, const std::vector<double>& reference);

// Decision boundary of decides(x), which must differ at low and high, after the
// given number of halvings.
double bisect_boundary(const std::function<bool(double)>& decides, double low, double high,
                       int halvings);

// Largest symbol index at or below latest that is congruent to offset modulo period:
// the absolute index of the first compared symbol, given the pattern offset the
// comparison found and the latest index that could have been sampled in time.
long first_compared_symbol(long offset, long period, long latest);

struct Comparison {
    int offset = -1;  // received symbol j is pattern[(j + offset) % period]
    long symbols = 0;
    long errors = 0;
};

// Eight symbols of a 2 GHz word: bit 3k is symbol k's lsb and bit 3k+1 its msb.
std::vector<int> word_symbols(const std::array<bool, 24>& bits);

// Energy per bit from a supply's current (negative when it delivers) at 32 Gb/s.
double energy_per_bit(const std::vector<double>& t, const std::vector<double>& supply_current,
                      double vdd, double from, double to);

// Aligns the received symbols to the periodic pattern and counts errors.
Comparison compare_to_pattern(const std::vector<int>& received, const std::vector<int>& pattern);

}  // namespace collevel
