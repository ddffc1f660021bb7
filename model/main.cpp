// collevel_model: the level loops of both phases trained on the link model
#include <ctime>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <stdexcept>
#include <string>

#include "link.hpp"
#include "simulate.hpp"

using namespace collevel::model;

namespace {

std::ofstream open_output(const std::filesystem::path& path)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path.string() + ": cannot write");
    file << std::fixed;
    return file;
}

void write_codes(const std::filesystem::path& path, const Codes& codes)
{
    std::ofstream file = open_output(path);
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        file << slicer << " " << codes[slicer] << "\n";
}

void write_trace(const std::filesystem::path& path, const std::vector<TraceRow>& trace)
{
    std::ofstream file = open_output(path);
    file << "word,level0_code,level1_code";
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        file << ",code" << slicer;
    file << "\n" << std::setprecision(4);
    for (const TraceRow& row : trace) {
        file << row.word << "," << row.level_code[0] << "," << row.level_code[1];
        for (int code : row.codes)
            file << "," << code;
        file << "\n";
    }
}

void write_summary(const std::filesystem::path& path, const Params& params,
                   const RunResult& result, double cpu_s)
{
    std::ofstream file = open_output(path);
    file << std::setprecision(2);
    file << "corner = " << params.corner << "\n";
    file << "tau_ps = " << result.sampling.tau_ps << "\n";
    file << "eye_lo_mv = " << result.sampling.eyes.lo * 1e3 << "\n";
    file << "eye_mid_mv = " << result.sampling.eyes.mid * 1e3 << "\n";
    file << "eye_hi_mv = " << result.sampling.eyes.hi * 1e3 << "\n";
    file << std::setprecision(4);
    file << "level_code_0 = " << result.final_level_code[0] << "\n";
    file << "level_code_1 = " << result.final_level_code[1] << "\n";
    file << "settle_words = " << result.settle_words << "\n";
    file << "symbol_errors = " << result.symbol_errors << "\n";
    file << std::setprecision(3);
    file << "cpu_s = " << cpu_s << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: collevel_model PULSE_CSV DAC_CSV PARAMS_TXT OUT_DIR\n";
        return 2;
    }

    try {
        const Pulse pulse = read_pulse(argv[1]);
        const DacTable dac = read_dac(argv[2]);
        const Params params = read_params(argv[3]);
        const std::filesystem::path out_dir = argv[4];
        std::filesystem::create_directories(out_dir);

        const RunResult result = simulate(pulse, dac, params);
        const double cpu_s = static_cast<double>(std::clock()) / CLOCKS_PER_SEC;

        write_codes(out_dir / "codes.txt", result.final_codes);
        write_trace(out_dir / "trace.csv", result.trace);
        write_summary(out_dir / "model.txt", params, result, cpu_s);
    } catch (const std::exception& error) {
        std::cerr << "collevel_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
