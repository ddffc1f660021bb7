#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace collevel {

double sample_at(const std::vector<double>& t, const std::vector<double>& y, double at) {
    if (t.size() != y.size() || t.size() < 2) throw std::runtime_error("bad waveform");
    if (at < t.front() || at > t.back()) throw std::runtime_error("sample outside the waveform");
    auto upper = std::upper_bound(t.begin(), t.end(), at);
    if (upper == t.end()) return y.back();
    size_t i = upper - t.begin();
    if (i == 0) return y.front();
    double span = t[i] - t[i - 1];
    if (span <= 0) return y[i];
    double w = (at - t[i - 1]) / span;
    return y[i - 1] + w * (y[i] - y[i - 1]);
}

std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& y,
                                     double level) {
    std::vector<double> times;
    for (size_t i = 1; i < t.size(); ++i) {
        if (y[i - 1] < level && y[i] >= level) {
            double w = (level - y[i - 1]) / (y[i] - y[i - 1]);
            times.push_back(t[i - 1] + w * (t[i] - t[i - 1]));
        }
    }
    return times;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& y,
                              double level) {
    if (t.size() != y.size()) throw std::runtime_error("bad waveform");
    std::vector<double> times;
    for (size_t i = 1; i < t.size(); ++i) {
        bool up = y[i - 1] < level && y[i] >= level;
        bool down = y[i - 1] >= level && y[i] < level;
        if (!up && !down) continue;
        double w = (level - y[i - 1]) / (y[i] - y[i - 1]);
        times.push_back(t[i - 1] + w * (t[i] - t[i - 1]));
    }
    return times;
}

double peak_to_peak(const std::vector<double>& t, const std::vector<double>& y, double from,
                    double to) {
    double low = std::numeric_limits<double>::infinity();
    double high = -low;
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] < from || t[i] > to) continue;
        low = std::min(low, y[i]);
        high = std::max(high, y[i]);
    }
    if (high < low) throw std::runtime_error("no samples in the window");
    return high - low;
}

double supply_peak_to_peak(const std::vector<double>& t, const std::vector<double>& vdd,
                           const std::vector<double>& vss, double from, double to) {
    if (t.size() != vdd.size() || t.size() != vss.size() || t.size() < 2)
        throw std::runtime_error("the supply and its return differ in length from time");
    if (!(from < to) || from < t.front() || to > t.back())
        throw std::runtime_error("the supply window lies outside the waveform");
    std::vector<double> on_die(t.size());
    for (size_t i = 0; i < t.size(); ++i) on_die[i] = vdd[i] - vss[i];
    return peak_to_peak(t, on_die, from, to);
}

ClockDelay clock_delay(const std::vector<double>& t, const std::vector<double>& source, double source_level,
                       const std::vector<double>& clock, double clock_level, double from, double to) {
    if (t.size() != source.size() || t.size() != clock.size())
        throw std::runtime_error("a clock and its source differ in length from time");
    auto sources = rising_crossings(t, source, source_level);
    auto clocks = rising_crossings(t, clock, clock_level);
    ClockDelay delay;
    double sum = 0;
    for (size_t i = 0; i < sources.size(); ++i) {
        if (sources[i] < from || sources[i] > to) continue;
        auto after = std::upper_bound(clocks.begin(), clocks.end(), sources[i]);
        double limit = i + 1 < sources.size() ? sources[i + 1] : t.back();
        if (after == clocks.end() || *after > limit)
            throw std::runtime_error("a source edge has no clock edge before the next one");
        double d = *after - sources[i];
        delay.earliest = delay.edges ? std::min(delay.earliest, d) : d;
        delay.latest = delay.edges ? std::max(delay.latest, d) : d;
        sum += d;
        ++delay.edges;
    }
    if (delay.edges == 0) throw std::runtime_error("no source edge in the clock delay window");
    delay.mean = sum / delay.edges;
    return delay;
}

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from, double to) {
    // trapezoid integral, since ngspice's steps are uneven
    double area = 0, span = 0;
    for (size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b <= a) continue;
        double ya = sample_at(t, y, a), yb = sample_at(t, y, b);
        area += 0.5 * (ya + yb) * (b - a);
        span += b - a;
    }
    if (span <= 0) throw std::runtime_error("empty averaging window");
    return area / span;
}

int level_index(int symbol) {
    switch (symbol) {
        case -3: return 0;
        case -1: return 1;
        case 1: return 2;
        case 3: return 3;
    }
    throw std::runtime_error("not a PAM4 level: " + std::to_string(symbol));
}

void LevelSamples::add(int symbol, double value) { at_level[level_index(symbol)].push_back(value); }

static void require_all_levels(const LevelSamples& samples) {
    for (const auto& level : samples.at_level)
        if (level.empty()) throw std::runtime_error("a PAM4 level has no samples");
}

std::array<double, 3> eye_heights(const LevelSamples& samples) {
    require_all_levels(samples);
    std::array<double, 3> heights{};
    for (int eye = 0; eye < 3; ++eye) {
        const auto& lower = samples.at_level[eye];
        const auto& upper = samples.at_level[eye + 1];
        heights[eye] = *std::min_element(upper.begin(), upper.end()) -
                       *std::max_element(lower.begin(), lower.end());
    }
    return heights;
}

double worst_of(const std::array<double, 3>& values) {
    return *std::min_element(values.begin(), values.end());
}

double threshold_margin(const LevelSamples& samples, const std::array<double, 3>& thresholds) {
    require_all_levels(samples);
    double margin = std::numeric_limits<double>::infinity();
    for (int eye = 0; eye < 3; ++eye) {
        const auto& lower = samples.at_level[eye];
        const auto& upper = samples.at_level[eye + 1];
        double above = *std::min_element(upper.begin(), upper.end()) - thresholds[eye];
        double below = thresholds[eye] - *std::max_element(lower.begin(), lower.end());
        margin = std::min({margin, above, below});
    }
    return margin;
}

double phase_threshold_margin(const std::array<LevelSamples, 2>& samples,
                              const std::array<std::array<double, 3>, 2>& thresholds) {
    return std::min(threshold_margin(samples[0], thresholds[0]),
                    threshold_margin(samples[1], thresholds[1]));
}

double level_mismatch_ratio(const LevelSamples& samples) {
    require_all_levels(samples);
    std::array<double, 4> mean{};
    for (int i = 0; i < 4; ++i) {
        const auto& level = samples.at_level[i];
        double sum = 0;
        for (double v : level) sum += v;
        mean[i] = sum / level.size();
    }
    double full = mean[3] - mean[0];
    if (full <= 0) throw std::runtime_error("outer levels are inverted");
    double smallest = std::min({mean[1] - mean[0], mean[2] - mean[1], mean[3] - mean[2]});
    return 3 * smallest / full;
}

double eye_mismatch_pct(double model_eye, double lane_eye) {
    if (!std::isfinite(model_eye) || !std::isfinite(lane_eye))
        throw std::runtime_error("an eye to compare is not a number");
    if (lane_eye == 0) throw std::runtime_error("the transistors' eye is 0 V, so the model cannot be compared with it");
    return 100 * std::fabs(model_eye - lane_eye) / std::fabs(lane_eye);
}

int open_span(const std::vector<double>& worst_height_by_offset, int centre) {
    int n = worst_height_by_offset.size();
    if (centre < 0 || centre >= n) throw std::runtime_error("centre outside the phase scan");
    if (worst_height_by_offset[centre] <= 0) return 0;
    int left = centre, right = centre;
    while (left - 1 >= 0 && worst_height_by_offset[left - 1] > 0) --left;
    while (right + 1 < n && worst_height_by_offset[right + 1] > 0) ++right;
    return right - left + 1;
}

double eye_centre(const std::vector<double>& worst_height_by_offset, int centre) {
    const auto& h = worst_height_by_offset;
    int n = h.size();
    if (centre < 0 || centre >= n) throw std::runtime_error("centre outside the phase scan");
    double best_width = -1, best_middle = 0;
    for (int i = 0; i < n;) {
        if (h[i] <= 0) {
            ++i;
            continue;
        }
        int first = i;
        while (i < n && h[i] > 0) ++i;
        int last = i - 1;

        // edges at zero height, or at the scan's ends
        double left = first, right = last;
        if (first > 0) left = first - h[first] / (h[first] - h[first - 1]);
        if (last < n - 1) right = last + h[last] / (h[last] - h[last + 1]);
        if (right - left > best_width) {
            best_width = right - left;
            best_middle = 0.5 * (left + right);
        }
    }
    if (best_width < 0) throw std::runtime_error("the eye is closed at every phase of the scan");
    return best_middle - centre;
}

double eye_peak(const std::vector<double>& worst_height_by_offset, int centre) {
    const auto& h = worst_height_by_offset;
    int n = h.size();
    if (n == 0 || centre < 0 || centre >= n) throw std::runtime_error("centre outside the phase scan");
    int best = std::max_element(h.begin(), h.end()) - h.begin();
    double refined = best;
    if (best > 0 && best < n - 1) {
        double curvature = h[best - 1] - 2 * h[best] + h[best + 1];
        if (curvature < 0) refined += 0.5 * (h[best - 1] - h[best + 1]) / curvature;
    }
    return refined - centre;
}

CursorRatios cursor_ratios(const std::vector<double>& pulse, double step, double tau, double period) {
    if (pulse.size() < 2 || step <= 0) throw std::runtime_error("bad pulse response");
    auto at = [&](double time) {
        double position = time / step;
        if (position < 0 || position > pulse.size() - 1)
            throw std::runtime_error("cursor outside the pulse response");
        size_t i = std::min<size_t>(position, pulse.size() - 2);
        double w = position - i;
        return pulse[i] + w * (pulse[i + 1] - pulse[i]);
    };
    double main = at(tau);
    if (main <= 0) throw std::runtime_error("the pulse response is not positive at the sampling instant");
    return {at(tau - period) / main, at(tau + period) / main};
}

ValidWindow valid_window(const std::vector<double>& t, const std::vector<std::vector<double>>& pins,
                         const std::vector<double>& edges, double level, double period) {
    if (pins.empty() || edges.empty()) throw std::runtime_error("no pins or no edges for the valid window");
    double setup = std::numeric_limits<double>::infinity();
    double hold = setup;
    for (const auto& pin : pins) {
        auto moves = crossings(t, pin, level);
        for (double edge : edges) {
            auto after = std::upper_bound(moves.begin(), moves.end(), edge);
            if (after != moves.end() && *after < edge + period) hold = std::min(hold, *after - edge);
            if (after != moves.begin() && *(after - 1) > edge - period)
                setup = std::min(setup, edge - *(after - 1));
        }
    }
    if (std::isinf(setup) || std::isinf(hold)) throw std::runtime_error("no pin moved around the edges");
    return {setup, hold};
}

double worst_skew(const std::vector<double>& edges, const std::vector<double>& reference) {
    if (edges.empty() || reference.empty()) throw std::runtime_error("no edges for the skew");
    double worst = 0;
    bool seen = false;
    for (double edge : edges) {
        auto after = std::lower_bound(reference.begin(), reference.end(), edge);
        double skew = std::numeric_limits<double>::infinity();
        if (after != reference.end()) skew = edge - *after;
        if (after != reference.begin() && std::fabs(edge - *(after - 1)) < std::fabs(skew))
            skew = edge - *(after - 1);
        if (!seen || std::fabs(skew) > std::fabs(worst)) worst = skew;
        seen = true;
    }
    return worst;
}

double bisect_boundary(const std::function<bool(double)>& decides, double low, double high,
                       int halvings) {
    bool at_low = decides(low);
    if (decides(high) == at_low) throw std::runtime_error("the decision is the same at both ends of the search");
    for (int i = 0; i < halvings; ++i) {
        double middle = 0.5 * (low + high);
        if (decides(middle) == at_low)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

long first_compared_symbol(long offset, long period, long latest) {
    if (period <= 0 || offset < 0 || offset >= period) throw std::runtime_error("bad pattern offset");
    long index = latest - ((latest - offset) % period + period) % period;
    if (index < 0) throw std::runtime_error("the first compared symbol precedes the pattern");
    return index;
}

std::vector<int> word_symbols(const std::array<bool, 24>& bits) {
    static const int gray[2][2] = {{-3, -1}, {3, 1}};  // [msb][lsb]
    std::vector<int> symbols;
    for (int k = 0; k < 8; ++k) symbols.push_back(gray[bits[3 * k + 1]][bits[3 * k]]);
    return symbols;
}

double energy_per_bit(const std::vector<double>& t, const std::vector<double>& supply_current,
                      double vdd, double from, double to) {
    double power = -mean_over(t, supply_current, from, to) * vdd;
    if (power <= 0) throw std::runtime_error("the supply delivers no power");
    return power / 32e9;
}

Comparison compare_to_pattern(const std::vector<int>& received, const std::vector<int>& pattern) {
    if (pattern.empty()) throw std::runtime_error("empty pattern");
    if (received.empty()) throw std::runtime_error("no symbols received");
    int period = pattern.size();
    Comparison best;
    best.errors = std::numeric_limits<long>::max();
    for (int offset = 0; offset < period; ++offset) {
        long errors = 0;
        for (size_t j = 0; j < received.size(); ++j)
            if (received[j] != pattern[(j + offset) % period]) ++errors;
        if (errors < best.errors) {
            best.errors = errors;
            best.offset = offset;
        }
    }
    best.symbols = received.size();
    return best;
}

}  // namespace collevel
