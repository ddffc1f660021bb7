// Word-by-word run of both phases' level loops
#include "simulate.hpp"

#include <cmath>
#include <memory>

#include "Vlevel_loop.h"
#include "prbs.hpp"
#include "verilated.h"

namespace collevel::model {

namespace {

constexpr int kPhases = 2;
constexpr int kWordSymbols = 16;
constexpr int kPhaseSymbols = kWordSymbols / kPhases;

enum SlicerRole { kLo = 0, kMid = 1, kHi = 2, kErr = 3 };

int slicer_index(int phase, int role) { return 4 * phase + role; }

void clock(Vlevel_loop& loop)
{
    loop.clk1g = 0;
    loop.eval();
    loop.clk1g = 1;
    loop.eval();
}

Codes codes_of(const std::array<std::unique_ptr<Vlevel_loop>, kPhases>& loops)
{
    Codes codes{};
    for (int phase = 0; phase < kPhases; ++phase) {
        const Vlevel_loop& loop = *loops[phase];
        codes[slicer_index(phase, kLo)] = loop.code_lo;
        codes[slicer_index(phase, kMid)] = loop.code_mid;
        codes[slicer_index(phase, kHi)] = loop.code_hi;
        codes[slicer_index(phase, kErr)] = loop.code_err;
    }
    return codes;
}

}  // namespace

RunResult simulate(const Pulse& pulse, const DacTable& dac, const Params& params)
{
    RunResult result;
    const std::vector<int> symbols = prbs::pam4_symbols(prbs::pam4_period);
    result.sampling = best_sampling_instant(pulse, symbols);
    const std::vector<double> samples = sample_pattern(pulse, symbols, result.sampling.tau_ps);
    const int zero_code = dac.zero_code();

    // Loops and their settings
    VerilatedContext context;
    std::array<std::unique_ptr<Vlevel_loop>, kPhases> loops;
    for (int phase = 0; phase < kPhases; ++phase) {
        loops[phase] = std::make_unique<Vlevel_loop>(&context, phase ? "phase1" : "phase0");
        Vlevel_loop& loop = *loops[phase];
        loop.rst_n = 0;
        loop.enable = 0;
        loop.msb = loop.lsb = loop.err = 0;
        loop.l_init = static_cast<unsigned>(std::lround(params.l_init_code * 256));
        loop.acq_words = static_cast<unsigned>(params.acq_words);
        loop.mu_acq_log2 = static_cast<unsigned>(params.mu_acq_log2);
        loop.mu_trk_log2 = static_cast<unsigned>(params.mu_trk_log2);
        loop.zero_lo = loop.zero_mid = loop.zero_hi = loop.zero_err =
            static_cast<unsigned>(zero_code);
    }

    // Reset, then idle words to load L_INIT and its codes. Enable rises one word early so
    // that the first word of the run is already an ACQ_ERR word.
    for (auto& loop : loops) {
        loop->eval();
        clock(*loop);
        loop->rst_n = 1;
        clock(*loop);
        clock(*loop);
        loop->enable = 1;
        clock(*loop);
    }

    Slicer slicer(params.sigma_noise_v, params.seed);
    for (long word = 0; word < params.words; ++word) {
        TraceRow row;
        row.word = word;
        row.codes = codes_of(loops);
        for (int phase = 0; phase < kPhases; ++phase)
            row.level_code[phase] = loops[phase]->level / 256.0;

        std::array<unsigned, kPhases> msb{}, lsb{}, err{};
        for (int position = 0; position < kWordSymbols; ++position) {
            const int phase = position % kPhases;
            const int bit = position / kPhases;
            const long symbol = word * kWordSymbols + position;
            const double y = samples[symbol % prbs::pam4_period];

            std::array<bool, 4> decision{};
            for (int role = kLo; role <= kErr; ++role) {
                const int code = row.codes[slicer_index(phase, role)];
                decision[role] = slicer.decide(y, dac.volts[code] + params.offset_v);
            }
            const int decided_msb = decision[kMid];
            const int decided_lsb = decision[kLo] != decision[kHi];
            msb[phase] |= static_cast<unsigned>(decided_msb) << bit;
            lsb[phase] |= static_cast<unsigned>(decided_lsb) << bit;
            err[phase] |= static_cast<unsigned>(decision[kErr]) << bit;

            const int sent = symbols[symbol % prbs::pam4_period];
            const int decided = prbs::symbol_from_bits(decided_msb, decided_lsb);
            if (word >= params.acq_words && decided != sent)
                ++result.symbol_errors;
        }

        for (int phase = 0; phase < kPhases; ++phase) {
            Vlevel_loop& loop = *loops[phase];
            loop.msb = msb[phase];
            loop.lsb = lsb[phase];
            loop.err = err[phase];
            clock(loop);
        }
        result.trace.push_back(row);
    }

    // Settled codes
    result.final_codes = codes_of(loops);
    for (int phase = 0; phase < kPhases; ++phase)
        result.final_level_code[phase] = loops[phase]->level / 256.0;

    std::vector<Codes> codes_by_word;
    for (const TraceRow& row : result.trace)
        codes_by_word.push_back(row.codes);
    result.settle_words = settle_words(codes_by_word, result.final_codes);

    for (auto& loop : loops)
        loop->final();
    return result;
}

}  // namespace collevel::model
