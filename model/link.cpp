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

    Params params;
    params.corner = text_of("corner");
    params.seed = static_cast<std::uint64_t>(integer_of("seed", 0, 9.0e15));
    params.words = static_cast<long>(integer_of("words", 1, 1e8));
    params.acq_words = static_cast<long>(integer_of("acq_words", 1, 65535));
    params.l_init_code = number_of("l_init_code", 0, 255.99609375);
    params.mu_acq_log2 = static_cast<int>(integer_of("mu_acq_log2", 0, 8));
    params.mu_trk_log2 = static_cast<int>(integer_of("mu_trk_log2", 0, 8));
    params.sigma_noise_v = number_of("sigma_noise_v", 1e-9, 1);
    params.offset_v = number_of("offset_v", -1, 1);

    auto optional_number = [&](const std::string& name, double low, double high, double fallback) {
        return values.count(name) ? number_of(name, low, high) : fallback;
    };
    params.feedthrough = optional_number("feedthrough", 0, 1, 0.02);
    for (int slicer = 0; slicer < kSlicers; ++slicer) {
        const std::string suffix = "_" + std::to_string(slicer);
        params.slicer_offset_v[slicer] = optional_number("offset_v" + suffix, -1, 1, params.offset_v);
        params.dac_gain[slicer] = optional_number("dac_gain" + suffix, 0.1, 10, 1);
    }
    params.dac_per_slicer = values.count("dac_per_slicer") && integer_of("dac_per_slicer", 0, 1) == 1;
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

SamplingInstant best_sampling_instant(const Pulse& pulse, const std::vector<int>& symbols)
{
    const int peak = static_cast<int>(std::lround(pulse.peak_ps()));
    const int half_span = static_cast<int>(kSymbolPs / 2);

    SamplingInstant best;
    double best_opening = -std::numeric_limits<double>::infinity();
    for (int tau = peak - half_span; tau <= peak + half_span; ++tau) {
        const Eyes eyes = eye_openings(sample_pattern(pulse, symbols, tau), symbols);
        const double opening = smallest_eye(eyes);
        if (opening > best_opening) {
            best_opening = opening;
            best.tau_ps = tau;
            best.eyes = eyes;
        }
    }
    return best;
}

bool Slicer::decide(double sample_v, double threshold_v)
{
    const double difference = sample_v - threshold_v;
    if (difference > 3 * sigma_v_)
        return true;
    if (difference < -3 * sigma_v_)
        return false;

    // Uniform draw from the engine's own bits, so the run is the same with every library.
    const double uniform = static_cast<double>(random_() >> 11) * 0x1.0p-53;
    const double probability = 0.5 * std::erfc(-difference / (sigma_v_ * std::sqrt(2.0)));
    return uniform < probability;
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
