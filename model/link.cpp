// Link model inputs and measurements
#include "link.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

namespace collevel::model {

namespace {

std::runtime_error file_error(const std::string& path, int line, const std::string& what)
{
    std::ostringstream message;
    message << path;
    if (line > 0)
        message << ":" << line;
    message << ": " << what;
    return std::runtime_error(message.str());
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    const std::string field = trim(text);
    if (field.empty())
        return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(field.c_str(), &end);
    return errno == 0 && *end == '\0' && std::isfinite(value);
}

// Numeric rows of a two-column CSV, without comments and blank lines
std::vector<std::pair<int, std::array<double, 2>>> read_two_columns(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw file_error(path, 0, "cannot open");

    std::vector<std::pair<int, std::array<double, 2>>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        const auto comma = text.find(',');
        std::array<double, 2> values{};
        if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos ||
            !parse_number(text.substr(0, comma), values[0]) ||
            !parse_number(text.substr(comma + 1), values[1]))
            throw file_error(path, number, "expected two numbers separated by a comma");
        rows.push_back({number, values});
    }
    return rows;
}

}  // namespace

double Pulse::at(double t_ps) const
{
    const double offset = t_ps - start_ps;
    if (offset < 0 || offset > static_cast<double>(volts.size() - 1))
        return 0;
    const auto index = static_cast<std::size_t>(offset);
    if (index + 1 >= volts.size())
        return volts[index];
    const double fraction = offset - static_cast<double>(index);
    return volts[index] + fraction * (volts[index + 1] - volts[index]);
}

double Pulse::peak_ps() const
{
    const auto peak = std::max_element(volts.begin(), volts.end());
    return start_ps + static_cast<double>(peak - volts.begin());
}

int DacTable::zero_code() const
{
    int best = 0;
    for (int code = 1; code < kCodes; ++code)
        if (std::fabs(volts[code]) < std::fabs(volts[best]))
            best = code;
    return best;
}

Pulse read_pulse(const std::string& path)
{
    const auto rows = read_two_columns(path);
    if (rows.size() < 2)
        throw file_error(path, 0, "needs at least two samples");

    Pulse pulse;
    pulse.start_ps = rows.front().second[0] * 1e12;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const double t_ps = rows[i].second[0] * 1e12;
        if (std::fabs(t_ps - pulse.start_ps - static_cast<double>(i)) > 1e-3)
            throw file_error(path, rows[i].first, "samples must be on a uniform 1 ps grid");
        pulse.volts.push_back(rows[i].second[1]);
    }

    if (*std::max_element(pulse.volts.begin(), pulse.volts.end()) <= 0)
        throw file_error(path, 0, "pulse has no positive peak");
    return pulse;
}

DacTable read_dac(const std::string& path)
{
    const auto rows = read_two_columns(path);
    DacTable table;
    std::array<bool, kCodes> seen{};
    for (const auto& [line, values] : rows) {
        const double code = values[0];
        if (code < 0 || code >= kCodes || code != std::floor(code))
            throw file_error(path, line, "code must be an integer from 0 to 255");
        const auto index = static_cast<std::size_t>(code);
        if (seen[index])
            throw file_error(path, line, "code listed twice");
        seen[index] = true;
        table.volts[index] = values[1];
    }
    if (std::count(seen.begin(), seen.end(), true) != kCodes)
        throw file_error(path, 0, "needs every code from 0 to 255");

    // The loop raises the error code to raise its threshold.
    if (table.volts[kCodes - 1] <= table.volts[0])
        throw file_error(path, 0, "threshold must rise with the code");
    return table;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw file_error(path, 0, "cannot open");

    std::map<std::string, std::string> values;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        const auto equals = text.find('=');
        if (equals == std::string::npos)
            throw file_error(path, number, "expected name = value");
        const std::string name = trim(text.substr(0, equals));
        const std::string value = trim(text.substr(equals + 1));
        if (name.empty() || value.empty())
            throw file_error(path, number, "expected name = value");
        values[name] = value;
    }

    auto text_of = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw file_error(path, 0, "missing " + name);
        return found->second;
    };
    auto number_of = [&](const std::string& name, double low, double high) {
        double value = 0;
        if (!parse_number(text_of(name), value) || value < low || value > high)
            throw file_error(path, 0, name + " is not a number in its range");
        return value;
    };
    auto integer_of = [&](const std::string& name, double low, double high) {
        const double value = number_of(name, low, high);
        if (value != std::floor(value))
            throw file_error(path, 0, name + " must be an integer");
        return value;
    };

    // The old name stood for both the slicer's band and the margin's noise, so a deck that
    // still writes it is stopped rather than read for either.
    if (values.count("sigma_noise_v"))
        throw file_error(path, 0, "sigma_noise_v is retired, give sensitivity_v (and margin_noise_v)");

    Params params;
    params.corner = text_of("corner");
    params.seed = static_cast<std::uint64_t>(integer_of("seed", 0, 9.0e15));
    params.words = static_cast<long>(integer_of("words", 1, 1e8));
    params.acq_words = static_cast<long>(integer_of("acq_words", 1, 65535));
    params.l_init_code = number_of("l_init_code", 0, 255.99609375);
    params.mu_acq_log2 = static_cast<int>(integer_of("mu_acq_log2", 0, 8));
    params.mu_trk_log2 = static_cast<int>(integer_of("mu_trk_log2", 0, 8));
    params.sensitivity_v = number_of("sensitivity_v", 1e-9, 1);
    params.offset_v = number_of("offset_v", -1, 1);

    // Terms of the block benches that have no neutral value
    params.feedthrough = number_of("feedthrough", 0, 1);
    for (int phase = 0; phase < 2; ++phase)
        params.tau_offset_ps[phase] = number_of("tau_offset_ps_" + std::to_string(phase), -31, 31);
    params.kick_shift_cal_v = number_of("kick_shift_cal_v", -0.1, 0.1);
    const char* const roles[4] = {"lo", "mid", "hi", "err"};
    for (int role = 0; role < 4; ++role)
        params.kick_shift_v[role] = number_of(std::string("kick_shift_") + roles[role] + "_v", -0.1, 0.1);

    auto optional_number = [&](const std::string& name, double low, double high, double fallback) {
        return values.count(name) ? number_of(name, low, high) : fallback;
    };
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        const std::string suffix = "_" + std::to_string(slicer);
        params.slicer_offset_v[slicer] = optional_number("offset_v" + suffix, -1, 1, params.offset_v);
        params.dac_gain[slicer] = optional_number("dac_gain" + suffix, 0.1, 10, 1);
    }
    params.dac_per_slicer = values.count("dac_per_slicer") && integer_of("dac_per_slicer", 0, 1) == 1;

    params.k_tau_ps_per_v = optional_number("k_tau_ps_per_v", -1e4, 1e4, 0);
    params.dac_pole_ps = optional_number("dac_pole_ps", 0, 1e4, 0);
    params.kick_v = optional_number("kick_v", -0.1, 0.1, 0);

    // Supply, with VDD from the corner's name unless given
    const std::map<std::string, double> corner_vdd{
        {"tt", 0.7}, {"ss_hot", 0.665}, {"ss_cold", 0.665}, {"ff_cold", 0.735}, {"ff_hot", 0.735}};
    const auto corner = corner_vdd.find(params.corner);
    const double corner_vdd_v = corner == corner_vdd.end() ? 0 : corner->second;
    params.vdd_v = optional_number("vdd_v", 0.3, 1.5, corner_vdd_v);
    params.k_g_per_v = optional_number("k_g_per_v", -100, 100, 0);
    params.k_os_v_per_v = optional_number("k_os_v_per_v", -10, 10, 0);
    params.droop_v_per_ma = optional_number("droop_v_per_ma", 0, 1, 0);
    params.load_ma = optional_number("load_ma", 0, 1000, 0);
    params.ripple_mv = optional_number("ripple_mv", 0, 100, 0);
    params.ripple_hz = optional_number("ripple_hz", 1e3, 1e9, 1e6);
    if (values.count("ripple_words"))
        params.ripple_words = static_cast<long>(integer_of("ripple_words", 3000, 1e7));
    params.margin_noise_v = optional_number("margin_noise_v", 0, 0.1, 1e-3);
    params.margin_jitter_ui = optional_number("margin_jitter_ui", 0, 0.5, 0.02);

    // The supply scaling of the DAC needs VDD whenever the supply moves.
    if (params.vdd_v == 0 && (params.ripple_mv > 0 || params.droop_v() > 0))
        throw file_error(path, 0, "vdd_v is needed for corner " + params.corner);
    return params;
}

DacTables read_dacs(const std::string& shared_path, const Params& params)
{
    DacTables tables;
    const DacTable shared = read_dac(shared_path);
    const std::filesystem::path folder = std::filesystem::path(shared_path).parent_path();
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        tables[slicer] = params.dac_per_slicer
                             ? read_dac((folder / ("dac" + std::to_string(slicer) + ".csv")).string())
                             : shared;
        for (double& volts : tables[slicer].volts)
            volts *= params.dac_gain[slicer];
    }
    return tables;
}

double CtleCurve::operator()(double x) const
{
    if (identity())
        return x;
    const auto upper = std::upper_bound(x_v.begin(), x_v.end(), x);
    std::size_t right = static_cast<std::size_t>(upper - x_v.begin());
    right = std::clamp<std::size_t>(right, 1, x_v.size() - 1);
    const std::size_t left = right - 1;
    return y_v[left] + (x - x_v[left]) * (y_v[right] - y_v[left]) / (x_v[right] - x_v[left]);
}

CtleCurve read_ctle_curve(const std::string& path)
{
    const auto rows = read_two_columns(path);
    if (rows.size() < 2)
        throw file_error(path, 0, "needs at least two points");

    CtleCurve curve;
    for (const auto& [line, values] : rows) {
        if (!curve.x_v.empty() && values[0] <= curve.x_v.back())
            throw file_error(path, line, "x_V must rise from line to line");
        if (!curve.y_v.empty() && values[1] < curve.y_v.back())
            throw file_error(path, line, "y_V must not fall");
        curve.x_v.push_back(values[0]);
        curve.y_v.push_back(values[1]);
    }
    if (curve.y_v.back() <= curve.y_v.front())
        throw file_error(path, 0, "y_V must rise over the table");
    return curve;
}

CtleCurve find_ctle_curve(const std::string& folder)
{
    const std::filesystem::path path = std::filesystem::path(folder) / "ctle_curve.csv";
    if (!std::filesystem::exists(path))
        return {};
    return read_ctle_curve(path.string());
}

SupplyDacs read_supply_dacs(const std::string& shared_path, const Params& params)
{
    SupplyDacs dacs;
    dacs.nominal = read_dacs(shared_path, params);
    dacs.minus = dacs.nominal;
    dacs.plus = dacs.nominal;

    const std::filesystem::path folder = std::filesystem::path(shared_path).parent_path();
    auto table_path = [&](int slicer, const std::string& suffix) {
        const std::string stem = params.dac_per_slicer ? "dac" + std::to_string(slicer) : "dac";
        return folder / (stem + suffix + ".csv");
    };
    int found = 0, expected = 0;
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        for (const char* suffix : {"_minus20mv", "_plus20mv"}) {
            ++expected;
            found += std::filesystem::exists(table_path(slicer, suffix)) ? 1 : 0;
        }
    if (found == 0)
        return dacs;
    if (found != expected)
        throw file_error(table_path(0, "_minus20mv").string(), 0,
                         "tables at VDD -+ 20 mV must be given for every slicer or for none");

    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        dacs.minus[slicer] = read_dac(table_path(slicer, "_minus20mv").string());
        dacs.plus[slicer] = read_dac(table_path(slicer, "_plus20mv").string());
        for (double& volts : dacs.minus[slicer].volts)
            volts *= params.dac_gain[slicer];
        for (double& volts : dacs.plus[slicer].volts)
            volts *= params.dac_gain[slicer];
    }
    dacs.measured = true;
    return dacs;
}

double supply_threshold(double nominal_v, double minus_v, double plus_v, bool measured,
                        double vdd_v, double delta_v)
{
    if (delta_v == 0)
        return nominal_v;
    if (!measured)
        return nominal_v * (1.0 + delta_v / vdd_v);
    const double slope = delta_v > 0 ? plus_v - nominal_v : nominal_v - minus_v;
    return nominal_v + slope * delta_v / kSupplyStepV;
}

double dac_pole_value(double start_v, double target_v, double elapsed_ps, double pole_ps)
{
    if (pole_ps <= 0)
        return target_v;
    return target_v + (start_v - target_v) * std::exp(-elapsed_ps / pole_ps);
}

double kick_from(const std::array<bool, 4>& decisions, double kick_v)
{
    int sum = 0;
    for (bool decision : decisions)
        sum += decision ? 1 : -1;
    return kick_v * sum / 4.0;
}

double kick_shift(const Params& params, int slicer, bool calibrating)
{
    if (slicer < 0 || slicer >= kSlicers)
        throw std::invalid_argument("no slicer " + std::to_string(slicer));
    return calibrating ? params.kick_shift_cal_v : params.kick_shift_v[slicer % 4];
}

double slicer_input(double x, const CtleCurve& curve, double k_g_per_v, double delta_v,
                    double kick_v)
{
    double y = curve.identity() ? x : curve(x);
    if (delta_v != 0)
        y *= 1 + k_g_per_v * delta_v;
    return y + kick_v;
}

double slicer_threshold(const std::array<double, 3>& dac_v, bool measured, double vdd_v,
                        double delta_v, double offset_v, double k_os_v_per_v)
{
    double threshold =
        supply_threshold(dac_v[0], dac_v[1], dac_v[2], measured, vdd_v, delta_v) + offset_v;
    if (delta_v != 0)
        threshold += k_os_v_per_v * delta_v;
    return threshold;
}

std::vector<double> sample_pattern(const Pulse& pulse, const std::vector<int>& symbols,
                                   double tau_ps)
{
    const long period = static_cast<long>(symbols.size());
    const long first = static_cast<long>(std::ceil((pulse.start_ps - tau_ps) / kSymbolPs));
    const long last = static_cast<long>(std::floor((pulse.end_ps() - tau_ps) / kSymbolPs));

    std::vector<double> cursors;
    for (long n = first; n <= last; ++n)
        cursors.push_back(pulse.at(static_cast<double>(n) * kSymbolPs + tau_ps));

    std::vector<double> samples(symbols.size(), 0.0);
    for (long k = 0; k < period; ++k)
        for (long n = first; n <= last; ++n) {
            const long source = ((k - n) % period + period) % period;
            samples[k] += symbols[source] * cursors[n - first];
        }
    return samples;
}

Eyes eye_openings(const std::vector<double>& samples, const std::vector<int>& symbols)
{
    constexpr double kNone = std::numeric_limits<double>::infinity();
    std::array<double, 4> lowest{kNone, kNone, kNone, kNone};
    std::array<double, 4> highest{-kNone, -kNone, -kNone, -kNone};

    for (std::size_t k = 0; k < samples.size(); ++k) {
        const int level = symbols.at(k);
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw std::invalid_argument("symbol is not a PAM4 level");
        const auto index = static_cast<std::size_t>((level + 3) / 2);
        lowest[index] = std::min(lowest[index], samples[k]);
        highest[index] = std::max(highest[index], samples[k]);
    }
    for (std::size_t index = 0; index < 4; ++index)
        if (!std::isfinite(lowest[index]))
            throw std::invalid_argument("pattern lacks a PAM4 level");

    Eyes eyes;
    eyes.lo = lowest[1] - highest[0];
    eyes.mid = lowest[2] - highest[1];
    eyes.hi = lowest[3] - highest[2];
    return eyes;
}

double smallest_eye(const Eyes& eyes)
{
    return std::min({eyes.lo, eyes.mid, eyes.hi});
}

std::vector<double> slicer_samples(const Pulse& pulse, const std::vector<int>& symbols,
                                   double tau_ps, const CtleCurve& curve, double gain)
{
    std::vector<double> samples = sample_pattern(pulse, symbols, tau_ps);
    if (curve.identity() && gain == 1)
        return samples;
    for (double& sample : samples)
        sample = curve(sample) * gain;
    return samples;
}

double open_span_middle(const std::vector<double>& heights)
{
    const auto& h = heights;
    const std::size_t count = h.size();
    double widest = -1, middle = 0;
    for (std::size_t i = 0; i < count;) {
        if (!(h[i] > 0)) {
            ++i;
            continue;
        }
        const std::size_t first = i;
        while (i < count && h[i] > 0)
            ++i;
        const std::size_t last = i - 1;

        double left = static_cast<double>(first), right = static_cast<double>(last);
        if (first > 0)
            left -= h[first] / (h[first] - h[first - 1]);
        if (last + 1 < count)
            right += h[last] / (h[last] - h[last + 1]);
        if (right - left > widest) {
            widest = right - left;
            middle = 0.5 * (left + right);
        }
    }
    if (widest < 0)
        throw std::runtime_error("the eye is closed at every instant of the scan");
    return middle;
}

SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols,
                                      const SamplingSetup& setup)
{
    const int peak = static_cast<int>(std::lround(pulse.peak_ps()));
    const int half_span = static_cast<int>(kSymbolPs / 2);
    const int first = peak - half_span;

    // Worst eyes over both phases
    std::vector<Eyes> scan;
    std::vector<double> heights;
    for (int tau = first; tau <= peak + half_span; ++tau) {
        std::array<Eyes, 2> phase_eyes;
        for (int phase = 0; phase < 2; ++phase) {
            const double instant = tau + setup.tau_offset_ps[phase] + setup.tau_shift_ps;
            phase_eyes[phase] = eye_openings(
                slicer_samples(pulse, symbols, instant, setup.curve, setup.gain), symbols);
        }
        scan.push_back({std::min(phase_eyes[0].lo, phase_eyes[1].lo),
                        std::min(phase_eyes[0].mid, phase_eyes[1].mid),
                        std::min(phase_eyes[0].hi, phase_eyes[1].hi)});
        heights.push_back(smallest_eye(scan.back()));
    }

    // Take the middle of the open span, as the lane measures it on the transistors. The PAM4
    // eye is lopsided, and its largest opening can sit 10 ps ahead of that middle.
    const auto middle = static_cast<std::size_t>(std::lround(open_span_middle(heights)));
    const auto largest = static_cast<std::size_t>(
        std::max_element(heights.begin(), heights.end()) - heights.begin());

    SamplingInstant best;
    best.tau_ps = first + static_cast<int>(middle);
    best.eyes = scan[middle];
    best.largest_eye_ps = first + static_cast<int>(largest);
    return best;
}

SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols)
{
    return best_sampling_instant(pulse, symbols, SamplingSetup{});
}

double ThresholdMargins::worst() const
{
    return *std::min_element(margin_v.begin(), margin_v.end());
}

ThresholdMargins threshold_margins(const std::vector<double>& samples,
                                   const std::vector<double>& slopes_v_per_ps,
                                   const std::vector<int>& symbols,
                                   const std::array<double, 3>& thresholds_v, double noise_v,
                                   double jitter_ps)
{
    if (samples.size() != symbols.size() || slopes_v_per_ps.size() != symbols.size())
        throw std::invalid_argument("samples, slopes and symbols differ in length");
    if (!std::isfinite(noise_v) || noise_v < 0 || !std::isfinite(jitter_ps) || jitter_ps < 0)
        throw std::invalid_argument("margin noise or jitter is not a non-negative number");

    // Edges of each level at 1e-12
    constexpr double kNone = std::numeric_limits<double>::infinity();
    std::array<double, 4> lowest{kNone, kNone, kNone, kNone};
    std::array<double, 4> highest{-kNone, -kNone, -kNone, -kNone};
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const int level = symbols[k];
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw std::invalid_argument("symbol is not a PAM4 level");
        if (!std::isfinite(samples[k]) || !std::isfinite(slopes_v_per_ps[k]))
            throw std::invalid_argument("a sample or slope is not a number");
        const double jitter_v = jitter_ps * slopes_v_per_ps[k];
        const double spread = kQ1e12 * std::sqrt(noise_v * noise_v + jitter_v * jitter_v);
        const auto index = static_cast<std::size_t>((level + 3) / 2);
        lowest[index] = std::min(lowest[index], samples[k] - spread);
        highest[index] = std::max(highest[index], samples[k] + spread);
    }
    for (std::size_t index = 0; index < 4; ++index)
        if (!std::isfinite(lowest[index]))
            throw std::invalid_argument("pattern lacks a PAM4 level");

    // Threshold j sits between levels j and j + 1
    ThresholdMargins margins;
    for (std::size_t j = 0; j < 3; ++j) {
        const double threshold = thresholds_v[j];
        if (!std::isfinite(threshold))
            throw std::invalid_argument("a threshold is not a number");
        margins.threshold_v[j] = threshold;
        margins.to_upper_v[j] = lowest[j + 1] - threshold;
        margins.to_lower_v[j] = threshold - highest[j];
        margins.margin_v[j] = std::min(margins.to_upper_v[j], margins.to_lower_v[j]);
    }
    return margins;
}

double worst_margin(const std::array<ThresholdMargins, 2>& phases)
{
    return std::min(phases[0].worst(), phases[1].worst());
}

PhaseSamples::PhaseSamples(const Pulse& pulse, const std::vector<int>& symbols, double tau_ps,
                           double spread_ps)
    : centre_(sample_pattern(pulse, symbols, tau_ps)), tau_ps_(tau_ps)
{
    if (spread_ps <= 0)
        return;

    // The pulse is linear between whole picoseconds and nT falls on half picoseconds, so for a
    // pulse that starts on a whole picosecond this grid interpolates the pattern exactly.
    first_ps_ = std::floor(2 * (tau_ps - spread_ps)) / 2;
    const long points = static_cast<long>(std::ceil(4 * spread_ps)) + 3;
    for (long point = 0; point < points; ++point) {
        const double instant = first_ps_ + 0.5 * static_cast<double>(point);
        grid_.push_back(sample_pattern(pulse, symbols, instant));
    }
}

double PhaseSamples::at(std::size_t position, double shift_ps) const
{
    if (shift_ps == 0 || grid_.empty())
        return centre_[position];
    const double offset = 2 * (tau_ps_ + shift_ps - first_ps_);
    const auto last = static_cast<double>(grid_.size() - 2);
    const auto index = static_cast<std::size_t>(std::clamp(std::floor(offset), 0.0, last));
    const double fraction = offset - static_cast<double>(index);
    const double left = grid_[index][position];
    return left + fraction * (grid_[index + 1][position] - left);
}

bool Slicer::decide(double sample_v, double threshold_v, double sigma_v)
{
    const double difference = sample_v - threshold_v;
    if (difference > 3 * sigma_v)
        return true;
    if (difference < -3 * sigma_v)
        return false;

    // Uniform draw from the engine's own bits, so the run is the same with every library.
    const double uniform = static_cast<double>(random_() >> 11) * 0x1.0p-53;
    const double probability = 0.5 * std::erfc(-difference / (sigma_v * std::sqrt(2.0)));
    return uniform < probability;
}

long settle_words(const std::vector<Codes>& codes_by_word,
                  const std::vector<Outputs>& outputs_by_word, const Codes& final_codes,
                  const DacTables& tables)
{
    if (outputs_by_word.size() != codes_by_word.size())
        throw std::invalid_argument("codes and DAC outputs differ in length");

    // Steps to the final code's neighbours, the outer one standing in at either end
    Outputs final_v{}, step_down_v{}, step_up_v{};
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        const auto& volts = tables[slicer].volts;
        const int code = final_codes[slicer];
        final_v[slicer] = volts[code];
        const int below = code > 0 ? code - 1 : code + 1;
        const int above = code < kCodes - 1 ? code + 1 : code - 1;
        step_down_v[slicer] = std::fabs(volts[below] - volts[code]);
        step_up_v[slicer] = std::fabs(volts[above] - volts[code]);
    }

    const long codes_settled = settle_words(codes_by_word, final_codes);
    for (long word = static_cast<long>(outputs_by_word.size()) - 1; word >= codes_settled; --word) {
        const Outputs& outputs = outputs_by_word[static_cast<std::size_t>(word)];
        for (int slicer = 0; slicer < kSlicers; ++slicer) {
            const double error = outputs[slicer] - final_v[slicer];
            if (error > step_up_v[slicer] || -error > step_down_v[slicer])
                return word + 1;
        }
    }
    return codes_settled;
}

long settle_words(const std::vector<Codes>& codes_by_word, const Codes& final_codes)
{
    long settled = static_cast<long>(codes_by_word.size());
    for (long word = settled - 1; word >= 0; --word) {
        const Codes& codes = codes_by_word[static_cast<std::size_t>(word)];
        for (int slicer = 0; slicer < kSlicers; ++slicer)
            if (std::abs(codes[slicer] - final_codes[slicer]) > 1)
                return settled;
        settled = word;
    }
    return settled;
}

}  // namespace collevel::model
