// Link model inputs and measurements
#pragma once
#include <array>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace collevel::model {

constexpr double kSymbolPs = 62.5;
constexpr int kCodes = 256;
constexpr int kSlicers = 8;

// Response at the slicer input to one symbol of a = +1, on a 1 ps grid
struct Pulse {
    double start_ps = 0;
    std::vector<double> volts;

    double at(double t_ps) const;
    double end_ps() const { return start_ps + static_cast<double>(volts.size() - 1); }
    double peak_ps() const;
};

struct DacTable {
    std::array<double, kCodes> volts{};

    int zero_code() const;
};

struct Params {
    std::string corner;
    std::uint64_t seed = 0;
    long words = 0;
    long acq_words = 0;
    double l_init_code = 0;
    int mu_acq_log2 = 0;
    int mu_trk_log2 = 0;
    double sigma_noise_v = 0;
    double offset_v = 0;

    // Optional, with defaults that keep one shared DAC table and one offset
    double feedthrough = 0.02;
    std::array<double, kSlicers> slicer_offset_v{};
    std::array<double, kSlicers> dac_gain{};
    bool dac_per_slicer = false;
};

Pulse read_pulse(const std::string& path);
DacTable read_dac(const std::string& path);
Params read_params(const std::string& path);

// dac.csv for every slicer, or dac0.csv to dac7.csv beside it with dac_per_slicer = 1. Each
// table is then scaled by the slicer's dac_gain.
using DacTables = std::array<DacTable, kSlicers>;
DacTables read_dacs(const std::string& shared_path, const Params& params);

// y(k) = sum_n a(k - n) h(nT + tau), with the symbols repeating
std::vector<double> sample_pattern(const Pulse& pulse, const std::vector<int>& symbols,
                                   double tau_ps);

struct Eyes {
    double lo = 0;
    double mid = 0;
    double hi = 0;
};

// Lowest sample of the upper level less the highest sample of the lower level
Eyes eye_openings(const std::vector<double>& samples, const std::vector<int>& symbols);
double smallest_eye(const Eyes& eyes);

struct SamplingInstant {
    int tau_ps = 0;
    Eyes eyes;
};

// Whole picoseconds within half a symbol of the pulse peak
SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols);

// Slicer with a noisy band of three sigma around its threshold
class Slicer {
public:
    Slicer(double sigma_v, std::uint64_t seed) : sigma_v_(sigma_v), random_(seed) {}
    bool decide(double sample_v, double threshold_v);

private:
    double sigma_v_;
    std::mt19937_64 random_;
};

using Codes = std::array<int, kSlicers>;

// First word from which every code stays within one step of the final codes
long settle_words(const std::vector<Codes>& codes_by_word, const Codes& final_codes);

}  // namespace collevel::model
