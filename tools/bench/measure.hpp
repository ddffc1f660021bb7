// Lane measurements: sampling, eyes, symbol comparison
#pragma once
#include <array>
#include <vector>

namespace collevel {

// Linear interpolation of y(t) at time at; t must be increasing.
double sample_at(const std::vector<double>& t, const std::vector<double>& y, double at);

// Times where y rises through level, interpolated.
std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& y,
                                     double level);

double peak_to_peak(const std::vector<double>& t, const std::vector<double>& y, double from,
                    double to);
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

// Ratio of level mismatch: 3 min(spacing) / (mean(+3) - mean(-3)).
double level_mismatch_ratio(const LevelSamples& samples);

// Span of phase offsets, in steps, over which every height stays positive,
// counted outwards from the centre offset.
int open_span(const std::vector<double>& worst_height_by_offset, int centre);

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
