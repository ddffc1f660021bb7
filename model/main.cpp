// collevel_model: bring-up of rx_logic on the link model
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
    file << ",state\n" << std::setprecision(4);
    for (const TraceRow& row : trace) {
        file << row.word << "," << row.level_code[0] << "," << row.level_code[1];
        for (int code : row.codes)
            file << "," << code;
        file << "," << state_name(row.state) << "\n";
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
    for (int phase = 0; phase < 2; ++phase) {
        file << "level_code_" << phase << " = " << result.final_level_code[phase] << "\n";
        file << "level_hi_code_" << phase << " = " << result.level_hi_code[phase] << "\n";
        file << "level_lo_code_" << phase << " = " << result.level_lo_code[phase] << "\n";
    }
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        file << "zero_code_" << slicer << " = " << result.zero_codes[slicer] << "\n";
    file << "cal_fail = " << result.cal_fail << "\n";

    std::string sequence, entries;
    for (const StateEntry& entry : result.states) {
        sequence += (sequence.empty() ? "" : ",") + state_name(entry.state);
        entries += (entries.empty() ? "" : ",") + std::to_string(entry.word);
    }
    file << "states = " << sequence << "\n";
    file << "state_words = " << entries << "\n";
    file << "final_state = " << state_name(result.final_state) << "\n";
    file << "cal_end_word = " << result.cal_end_word << "\n";
    file << "settle_words = " << result.settle_words << "\n";
    file << "symbol_errors = " << result.symbol_errors << "\n";
    file << "prbs_bit_errors = " << result.prbs_bit_errors << "\n";
    file << "prbs_symbol_errors = " << result.prbs_symbol_errors << "\n";
    file << "prbs_checked_words = " << result.prbs_checked_words << "\n";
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
        const Params params = read_params(argv[3]);
        const DacTables dacs = read_dacs(argv[2], params);
        const std::filesystem::path out_dir = argv[4];
        std::filesystem::create_directories(out_dir);

        const RunResult result = simulate(pulse, dacs, params, settings_writes(params));
        const double cpu_s = static_cast<double>(std::clock()) / CLOCKS_PER_SEC;

        write_codes(out_dir / "codes.txt", result.final_codes);
        write_trace(out_dir / "trace.csv", result.trace);
        write_summary(out_dir / "model.txt", params, result, cpu_s);

        if (result.final_state != static_cast<int>(State::track)) {
            std::cerr << "collevel_model: bring-up ended in " << state_name(result.final_state)
                      << "\n";
            return 3;
        }
    } catch (const std::exception& error) {
        std::cerr << "collevel_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
