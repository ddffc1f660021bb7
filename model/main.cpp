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

struct RippleRun {
    bool requested = false;
    RunResult result;
    long errors = -1;
};

void write_summary(const std::filesystem::path& path, const Params& params, const Link& link,
                   const RunResult& result, const RippleRun& ripple, double cpu_s)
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
    file << "boost = " << result.boost << "\n";
    file << "settle_words = " << result.settle_words << "\n";
    file << "symbol_errors = " << result.symbol_errors << "\n";
    file << "prbs_bit_errors = " << result.prbs_bit_errors << "\n";
    file << "prbs_symbol_errors = " << result.prbs_symbol_errors << "\n";
    file << "prbs_checked_words = " << result.prbs_checked_words << "\n";

    // Link terms in effect
    file << "ctle_curve = " << (link.curve.identity() ? "identity" : "table") << "\n";
    file << "dac_supply = " << (link.dacs.measured ? "tables" : "scaled") << "\n";
    file << std::setprecision(2);
    file << "tau_ps_0 = " << result.tau_ps[0] << "\n";
    file << "tau_ps_1 = " << result.tau_ps[1] << "\n";
    file << "vdd_v = " << std::setprecision(3) << params.vdd_v << "\n";
    file << "droop_mv = " << std::setprecision(2) << params.droop_v() * 1e3 << "\n";
    file << "dac_pole_ps = " << params.dac_pole_ps << "\n";
    file << "kick_mv = " << params.kick_v * 1e3 << "\n";
    file << "feedthrough = " << std::scientific << params.feedthrough << std::fixed << "\n";
    file << "cal_input_mv = " << std::scientific << std::setprecision(3) << result.cal_input_v * 1e3
         << std::fixed << std::setprecision(2) << "\n";
    file << "tau_offset_ps_0 = " << params.tau_offset_ps[0] << "\n";
    file << "tau_offset_ps_1 = " << params.tau_offset_ps[1] << "\n";
    file << "kick_shift_cal_mv = " << params.kick_shift_cal_v * 1e3 << "\n";
    const char* const shift_roles[4] = {"lo", "mid", "hi", "err"};
    for (int role = 0; role < 4; ++role)
        file << "kick_shift_" << shift_roles[role] << "_mv = " << params.kick_shift_v[role] * 1e3 << "\n";
    file << "sensitivity_mv = " << params.sensitivity_v * 1e3 << "\n";

    // Margin estimate of the trained thresholds, ISI with Gaussian noise and jitter at 1e-12
    static const char* const roles[3] = {"lo", "mid", "hi"};
    file << "margin_mv = " << result.margin_v * 1e3 << "\n";
    for (int phase = 0; phase < 2; ++phase) {
        const ThresholdMargins& margins = result.margins[phase];
        file << "margin_mv_" << phase << " = " << margins.worst() * 1e3 << "\n";
        for (int role = 0; role < 3; ++role) {
            const std::string suffix = std::string(roles[role]) + "_mv_" + std::to_string(phase);
            file << "threshold_" << suffix << " = " << margins.threshold_v[role] * 1e3 << "\n";
            file << "margin_" << suffix << " = " << margins.margin_v[role] * 1e3 << "\n";
        }
    }
    file << "margin_noise_mv = " << params.margin_noise_v * 1e3 << "\n";
    file << "margin_jitter_ui = " << params.margin_jitter_ui << "\n";
    file << "margin_basis = estimate at 1e-12 from ISI at the trained thresholds, "
         << params.margin_noise_v * 1e3 << " mV rms noise and " << params.margin_jitter_ui
         << " UI rms jitter\n";

    if (ripple.requested) {
        file << "ripple_mv = " << params.ripple_mv << "\n";
        file << "ripple_hz = " << std::scientific << params.ripple_hz << std::fixed << "\n";
        file << "ripple_words = " << params.ripple_words << "\n";
        file << "ripple_final_state = " << state_name(ripple.result.final_state) << "\n";
        file << "ripple_errors = " << ripple.errors << "\n";
    }

    const long symbols = result.symbols + ripple.result.symbols;
    file << "symbols = " << symbols << "\n";
    file << std::setprecision(3);
    file << "cpu_s = " << cpu_s << "\n";
    file << std::setprecision(0);
    file << "symbols_per_s = " << (cpu_s > 0 ? static_cast<double>(symbols) / cpu_s : 0.0) << "\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: collevel_model PULSE_CSV DAC_CSV PARAMS_TXT OUT_DIR\n";
        return 2;
    }

    try {
        const Params params = read_params(argv[3]);
        Link link;
        link.pulse = read_pulse(argv[1]);
        link.dacs = read_supply_dacs(argv[2], params);
        link.curve = find_ctle_curve(std::filesystem::path(argv[2]).parent_path().string());
        const std::filesystem::path out_dir = argv[4];
        std::filesystem::create_directories(out_dir);

        RunOptions options;
        options.words = params.words;
        const RunResult result = simulate(link, params, settings_writes(params), options);

        // The ripple run repeats the bring-up with the ripple on from the first word and runs
        // ripple_words words longer, so it covers that many words of TRACK.
        RippleRun ripple;
        ripple.requested = params.ripple_mv > 0;
        if (ripple.requested) {
            options.words = params.words + params.ripple_words;
            options.ripple = true;
            ripple.result = simulate(link, params, settings_writes(params), options);
            ripple.errors = ripple.result.errors_after_track(params.ripple_words);
        }
        const double cpu_s = static_cast<double>(std::clock()) / CLOCKS_PER_SEC;

        write_codes(out_dir / "codes.txt", result.final_codes);
        write_trace(out_dir / "trace.csv", result.trace);
        write_summary(out_dir / "model.txt", params, link, result, ripple, cpu_s);

        if (result.final_state != static_cast<int>(State::track)) {
            std::cerr << "collevel_model: bring-up ended in " << state_name(result.final_state)
                      << "\n";
            return 3;
        }
        if (ripple.requested && ripple.errors < 0) {
            std::cerr << "collevel_model: with ripple, bring-up ended in "
                      << state_name(ripple.result.final_state) << " without " << params.ripple_words
                      << " words of TRACK\n";
            return 3;
        }
    } catch (const std::exception& error) {
        std::cerr << "collevel_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
