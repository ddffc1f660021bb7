// Channel SDD21 at 8 GHz, and its pulse response against the one predicted from the AC data

#include "txpwl.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;
using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Analyses in tests/test_channel.sp
constexpr double frequency_step = 10e6;
constexpr int frequency_count = 4000;
constexpr double stop_time = 3e-9;

// Pulse sent by the transmitter
constexpr double pulse_start = 100e-12;
constexpr double symbol_time = 62.5e-12;
constexpr double edge_time = 15e-12;
constexpr double pulse_level = 0.8;

constexpr double loss_target_db = -8.0;
constexpr double loss_tolerance_db = 0.1;
constexpr double pulse_tolerance = 0.03;

struct Response {
    double step;
    std::vector<Complex> s21;  // s21[k] at (k + 1) * step
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

std::vector<std::vector<double>> read_columns(const std::string& path, size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": missing");

    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(field, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != field.size() || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": bad number '" + field + "'");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected "
                                     + std::to_string(columns) + " columns");
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no data");
    return rows;
}

// wrdata of a complex vector gives frequency, real, imaginary
Response read_ac(const std::string& path)
{
    const auto rows = read_columns(path, 3);
    if (rows.size() != size_t(frequency_count))
        throw std::runtime_error(path + ": " + std::to_string(rows.size()) + " frequencies, expected "
                                 + std::to_string(frequency_count));

    Response response{frequency_step, {}};
    for (size_t index = 0; index < rows.size(); ++index) {
        const double expected = (index + 1) * frequency_step;
        if (std::abs(rows[index][0] - expected) > 1e-6 * expected)
            throw std::runtime_error(path + ": frequency grid is not 10 MHz steps from 10 MHz");
        // 1 V differential source through 100 ohm, so the matched output is half of S21
        response.s21.push_back(2.0 * Complex(rows[index][1], rows[index][2]));
    }
    return response;
}

Waveform read_tran(const std::string& path)
{
    const auto rows = read_columns(path, 2);
    Waveform waveform;
    for (const auto& row : rows) {
        if (!waveform.time.empty() && !(row[0] > waveform.time.back()))
            throw std::runtime_error(path + ": time does not increase");
        waveform.time.push_back(row[0]);
        waveform.value.push_back(row[1]);
    }
    if (waveform.time.back() < stop_time * (1 - 1e-9))
        throw std::runtime_error(path + ": transient stops early");
    return waveform;
}

Complex s21_at(const Response& response, double frequency)
{
    const long index = std::lround(frequency / response.step) - 1;
    if (index < 0 || index >= long(response.s21.size()))
        throw std::runtime_error("frequency outside the AC data");
    return response.s21[index];
}

double loss_db(const Response& response, double frequency)
{
    return 20 * std::log10(std::abs(s21_at(response, frequency)));
}

double group_delay(const Response& response, double frequency)
{
    const double step = response.step;
    const double turn = std::arg(s21_at(response, frequency + step) / s21_at(response, frequency - step));
    return -turn / (2 * pi * 2 * step);
}

// Trapezoid from start, level reached after one edge, 50 % width of one symbol
Complex pulse_spectrum(double frequency, double level, double start)
{
    auto sinc = [](double x) { return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x); };
    const double centre = start + (symbol_time + edge_time) / 2;
    return level * symbol_time * sinc(frequency * symbol_time) * sinc(frequency * edge_time)
         * std::polar(1.0, -2 * pi * frequency * centre);
}

// Inverse transform by a plain sum over the AC grid, the DC term taken from the first point
std::vector<double> predict_pulse(const Response& response, double level, double start,
                                  const std::vector<double>& times)
{
    const double step = response.step;
    std::vector<Complex> output;
    for (size_t k = 0; k < response.s21.size(); ++k) {
        const double frequency = (k + 1) * step;
        output.push_back(pulse_spectrum(frequency, level, start) * response.s21[k] / 2.0);
    }
    const double direct = level * symbol_time * std::real(response.s21.front()) / 2;

    std::vector<double> values;
    for (double time : times) {
        const Complex turn = std::polar(1.0, 2 * pi * step * time);
        Complex rotation = turn, sum = 0;
        for (const Complex& value : output) {
            sum += value * rotation;
            rotation *= turn;
        }
        values.push_back(step * (direct + 2 * std::real(sum)));
    }
    return values;
}

void require(bool condition, const std::string& what)
{
    if (!condition)
        throw std::runtime_error(what);
}

bool throws(const std::function<void()>& function)
{
    try {
        function();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Known answers for the transform and the readers before any simulation
void check_tools(const fs::path& run)
{
    // A 200 ps delay with S21 = 1 must return the sent pulse, at half the source level
    Response delay{frequency_step, {}};
    for (int k = 1; k <= frequency_count; ++k)
        delay.s21.push_back(std::polar(1.0, -2 * pi * k * frequency_step * 200e-12));
    const double start = pulse_start + 200e-12;
    const std::vector<double> times = {start - 50e-12, start + edge_time / 2,
                                       start + (symbol_time + edge_time) / 2, start + 300e-12};
    const std::vector<double> values = predict_pulse(delay, 0.8, pulse_start, times);
    require(std::abs(values[0]) < 0.01, "transform check: output before the delayed pulse");
    require(std::abs(values[1] - 0.2) < 0.01, "transform check: rising edge midpoint");
    require(std::abs(values[2] - 0.4) < 0.01, "transform check: pulse top");
    require(std::abs(values[3]) < 0.01, "transform check: output after the pulse");
    require(std::abs(group_delay(delay, 8e9) - 200e-12) < 0.1e-12, "group delay check");

    const fs::path missing = run / "check_missing.dat";
    fs::remove(missing);
    require(throws([&] { read_ac(missing.string()); }), "a missing AC file is accepted");

    const fs::path garbled = run / "check_garbled.dat";
    std::ofstream(garbled) << " 1.0e+07  9.4e-01 -1.2e-02\n 2.0e+07  9.4e-01 -2.4e-0#\n";
    require(throws([&] { read_ac(garbled.string()); }), "a garbled AC file is accepted");

    const fs::path short_file = run / "check_short.dat";
    std::ofstream(short_file) << " 1.0e+07  9.4e-01 -1.2e-02\n 2.0e+07  9.4e-01 -2.4e-02\n";
    require(throws([&] { read_ac(short_file.string()); }), "a short AC file is accepted");

    const fs::path columns = run / "check_columns.dat";
    std::ofstream(columns) << " 0.0  0.0\n 1.0e-12  nan\n";
    require(throws([&] { read_tran(columns.string()); }), "a NaN in the transient is accepted");
}

void run_ngspice(const fs::path& deck, const fs::path& run)
{
    for (const char* name : {"ac.dat", "tran.dat", "ngspice.log"})
        fs::remove(run / name);
    std::ofstream(run / ".spiceinit") << "set num_threads=1\n";

    txpwl::Options options;
    options.start = pulse_start;
    options.symbols = 4;
    options.isolated = 0;
    options.isolated_level = 3;
    txpwl::write_tx_pwl((run / "tx.sp").string(), options);

    const std::string command = "cd '" + run.string() + "' && ngspice -b '" + fs::absolute(deck).string()
                              + "' -o ngspice.log > /dev/null 2>&1";
    const int status = std::system(command.c_str());
    require(status == 0, "ngspice exited with status " + std::to_string(status));

    std::ifstream log(run / "ngspice.log");
    require(bool(log), "ngspice wrote no log");
    std::string line;
    while (std::getline(log, line))
        require(line.find("Error") == std::string::npos && line.find("error:") == std::string::npos,
                "ngspice: " + line);
}

void write_plot_data(const Response& response, const fs::path& run)
{
    std::ofstream curve(run / "sdd21.dat");
    for (size_t k = 0; k < response.s21.size(); ++k) {
        const double frequency = (k + 1) * response.step;
        if (frequency > 32e9)
            break;
        curve << frequency / 1e9 << " " << 20 * std::log10(std::abs(response.s21[k])) << "\n";
    }
    std::ofstream(run / "sdd21_8ghz.dat") << 8 << " " << loss_db(response, 8e9) << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_channel DECK RUN_FOLDER\n";
        return 2;
    }
    const fs::path deck = argv[1];
    const fs::path run = argv[2];

    try {
        fs::create_directories(run);
        check_tools(run);
        run_ngspice(deck, run);

        const Response response = read_ac((run / "ac.dat").string());
        const Waveform waveform = read_tran((run / "tran.dat").string());
        write_plot_data(response, run);

        for (double frequency : {4e9, 8e9, 16e9, 32e9})
            std::printf("SDD21 at %2.0f GHz     %8.3f dB\n", frequency / 1e9, loss_db(response, frequency));
        std::printf("group delay at 1 GHz  %8.1f ps\n", group_delay(response, 1e9) * 1e12);
        std::printf("group delay at 8 GHz  %8.1f ps\n", group_delay(response, 8e9) * 1e12);

        const double loss = loss_db(response, 8e9);
        require(std::abs(loss - loss_target_db) <= loss_tolerance_db, "SDD21 at 8 GHz is off target");

        // Pulse through the same terminations
        const std::vector<double> predicted = predict_pulse(response, pulse_level, pulse_start, waveform.time);
        size_t peak = 0, predicted_peak = 0;
        for (size_t index = 0; index < predicted.size(); ++index) {
            if (waveform.value[index] > waveform.value[peak])
                peak = index;
            if (predicted[index] > predicted[predicted_peak])
                predicted_peak = index;
        }
        const double reference = predicted[predicted_peak];
        require(reference > 0.05, "predicted pulse has no peak");

        double worst = 0;
        for (size_t index = 0; index < predicted.size(); ++index)
            worst = std::max(worst, std::abs(waveform.value[index] - predicted[index]));
        const double peak_error = (waveform.value[peak] - reference) / reference;
        const double centre = pulse_start + (symbol_time + edge_time) / 2;

        std::printf("pulse peak            %8.1f mV simulated, %.1f mV predicted\n",
                    waveform.value[peak] * 1e3, reference * 1e3);
        std::printf("pulse peak delay      %8.1f ps after the sent pulse centre\n",
                    (waveform.time[peak] - centre) * 1e12);
        std::printf("peak difference       %8.2f %%\n", peak_error * 100);
        std::printf("worst difference      %8.2f %% of the peak over %.1f ns\n", worst / reference * 100,
                    stop_time * 1e9);

        require(std::abs(peak_error) <= pulse_tolerance, "pulse peak differs from the AC prediction");
        require(worst <= pulse_tolerance * reference, "pulse waveform differs from the AC prediction");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "test_channel: FAIL: %s\n", error.what());
        return 1;
    }

    std::printf("test_channel: pass\n");
    return 0;
}
