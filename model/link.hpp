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
    double sensitivity_v = 0;
    double offset_v = 0;

    // Fraction of the live signal that reaches the slicers while cal_short is asserted
    double feedthrough = 0;

    // Kickback shift of each threshold on its own DAC output: calibration's while cal_short is
    // asserted, then each role's (lo, mid, hi, err)
    double kick_shift_cal_v = 0;
    std::array<double, 4> kick_shift_v{};

    // Optional, with defaults that keep one shared DAC table and one offset. A slicer whose
    // slicer_sigma_v is above zero takes it in place of sensitivity_v.
    std::array<double, kSlicers> slicer_offset_v{};
    std::array<double, kSlicers> slicer_sigma_v{};
    std::array<double, kSlicers> dac_gain{};
    bool dac_per_slicer = false;

    // Sampling instants, DAC pole and kickback
    std::array<double, 2> tau_offset_ps{};
    double k_tau_ps_per_v = 0;
    double dac_pole_ps = 0;
    double kick_v = 0;

    // Supply: delta V = ripple - droop
    double vdd_v = 0;
    double k_g_per_v = 0;
    double k_os_v_per_v = 0;
    double droop_v_per_ma = 0;
    double load_ma = 0;
    double ripple_mv = 0;
    double ripple_hz = 1e6;
    long ripple_words = 4000;

    // Noise and jitter that the margin estimate assumes, apart from the slicer's band
    double margin_noise_v = 1e-3;
    double margin_jitter_ui = 0.02;

    // Transmitter: the PRBS7 symbols, or one of two far-end faults, every symbol -3 (an LFSR
    // stuck in its all-zero state) or the two bits of each symbol swapped before the Gray
    // map. From tx_slip_word on it runs tx_slip_symbols ahead of the pattern.
    enum class TxPattern { prbs, all_minus_three, swapped_bits };
    TxPattern tx_pattern = TxPattern::prbs;
    long tx_slip_word = -1;
    int tx_slip_symbols = 0;

    double droop_v() const { return droop_v_per_ma * load_ma; }
};

Pulse read_pulse(const std::string& path);
DacTable read_dac(const std::string& path);
Params read_params(const std::string& path);

// dac.csv for every slicer, or dac0.csv to dac7.csv beside it with dac_per_slicer = 1. Each
// table is then scaled by the slicer's dac_gain.
using DacTables = std::array<DacTable, kSlicers>;
DacTables read_dacs(const std::string& shared_path, const Params& params);

// Large-signal CTLE curve, slicer input against its linear prediction. An empty table is the
// identity, and beyond its ends the curve follows its end segments.
struct CtleCurve {
    std::vector<double> x_v;
    std::vector<double> y_v;

    bool identity() const { return x_v.empty(); }
    double operator()(double x) const;
};

CtleCurve read_ctle_curve(const std::string& path);

// ctle_curve.csv in the given folder, or the identity when there is none
CtleCurve find_ctle_curve(const std::string& folder);

// Threshold tables at VDD and, when measured, at VDD - 20 mV and VDD + 20 mV
struct SupplyDacs {
    DacTables nominal;
    DacTables minus;
    DacTables plus;
    bool measured = false;
};

constexpr double kSupplyStepV = 0.02;

// dac_minus20mv.csv and dac_plus20mv.csv beside dac.csv (dac{i}_minus20mv.csv and
// dac{i}_plus20mv.csv with dac_per_slicer), all or none of them
SupplyDacs read_supply_dacs(const std::string& shared_path, const Params& params);

// V_i at VDD + delta V from its values at VDD and VDD -+ 20 mV, or scaled with the supply
double supply_threshold(double nominal_v, double minus_v, double plus_v, bool measured,
                        double vdd_v, double delta_v);

// DAC output after its pole, elapsed_ps after it started from start_v toward target_v
double dac_pole_value(double start_v, double target_v, double elapsed_ps, double pole_ps);

// Kickback on the next sample from the four slicers of one phase, each deciding 1 or 0
double kick_from(const std::array<bool, 4>& decisions, double kick_v);

// Shift of slicer i's threshold by its own kickback, calibration's or its role's
double kick_shift(const Params& params, int slicer, bool calibrating);

// y = f(x) (1 + k_g delta V) + kick
double slicer_input(double x, const CtleCurve& curve, double k_g_per_v, double delta_v,
                    double kick_v);

// V_i(c, VDD + delta V) + V_os,i + k_os delta V, from the DAC outputs at VDD and VDD -+ 20 mV
double slicer_threshold(const std::array<double, 3>& dac_v, bool measured, double vdd_v,
                        double delta_v, double offset_v, double k_os_v_per_v);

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

// Slicer input f(x) * gain at tau
std::vector<double> slicer_samples(const Pulse& pulse, const std::vector<int>& symbols,
                                   double tau_ps, const CtleCurve& curve, double gain);

// Static view of the link for the choice of tau: curve, phase offsets and a fixed supply
struct SamplingSetup {
    CtleCurve curve;
    std::array<double, 2> tau_offset_ps{};
    double gain = 1;
    double tau_shift_ps = 0;
};

// Middle of the widest run of positive heights, in steps from the first height. Each edge is
// interpolated to zero height, or sits on the end of the scan, and the first of two equal runs
// wins. Throws when no height is positive.
double open_span_middle(const std::vector<double>& heights);

struct SamplingInstant {
    int tau_ps = 0;
    Eyes eyes;
    int largest_eye_ps = 0;
};

// Whole picoseconds within half a symbol of the pulse peak, each eye the worse of the two
// phases. tau is the whole picosecond nearest the middle of the widest open span of the
// smallest eye, and largest_eye_ps the first instant of its largest value.
SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols,
                                      const SamplingSetup& setup);

// The same scan with both phases at tau, no curve and no supply
SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols);

// Distance of each data threshold (lo, mid, hi) to the nearer edge of its eye at 1e-12. The
// upper edge is the lowest y - 7.03 sigma of the level above, the lower edge the highest
// y + 7.03 sigma of the level below, with sigma^2 = noise^2 + (jitter * dy/dt)^2 for each
// sample.
constexpr double kQ1e12 = 7.03;
struct ThresholdMargins {
    std::array<double, 3> threshold_v{};
    std::array<double, 3> to_upper_v{};
    std::array<double, 3> to_lower_v{};
    std::array<double, 3> margin_v{};

    double worst() const;
};

ThresholdMargins threshold_margins(const std::vector<double>& samples,
                                   const std::vector<double>& slopes_v_per_ps,
                                   const std::vector<int>& symbols,
                                   const std::array<double, 3>& thresholds_v, double noise_v,
                                   double jitter_ps);

// Smallest margin over both phases
double worst_margin(const std::array<ThresholdMargins, 2>& phases);

// Pattern samples of one phase around its instant, for a supply that moves the instant
class PhaseSamples {
public:
    PhaseSamples(const Pulse& pulse, const std::vector<int>& symbols, double tau_ps,
                 double spread_ps);
    double at(std::size_t position, double shift_ps) const;
    const std::vector<double>& centre() const { return centre_; }

private:
    std::vector<double> centre_;
    double tau_ps_ = 0;
    double first_ps_ = 0;
    std::vector<std::vector<double>> grid_;
};

// Slicer with a noisy band of three sigma around its threshold
class Slicer {
public:
    Slicer(double sigma_v, std::uint64_t seed) : sigma_v_(sigma_v), random_(seed) {}
    bool decide(double sample_v, double threshold_v) { return decide(sample_v, threshold_v, sigma_v_); }

    // The same with a band of its own, from the same draws
    bool decide(double sample_v, double threshold_v, double sigma_v);

private:
    double sigma_v_;
    std::mt19937_64 random_;
};

using Codes = std::array<int, kSlicers>;

// First word from which every code stays within one step of the final codes
long settle_words(const std::vector<Codes>& codes_by_word, const Codes& final_codes);

// The same, with every DAC output at the start of a word also within one step of the final
// code's threshold, the step to the neighbour on the side of the output
using Outputs = std::array<double, kSlicers>;
long settle_words(const std::vector<Codes>& codes_by_word,
                  const std::vector<Outputs>& outputs_by_word, const Codes& final_codes,
                  const DacTables& tables);

}  // namespace collevel::model
