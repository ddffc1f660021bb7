// Word-by-word run of the link around the Verilated rx_logic
#include "simulate.hpp"

#include <cmath>
#include <map>
#include <memory>

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "prbs.hpp"
#include "verilated.h"

namespace collevel::model {

namespace {

constexpr int kPhases = 2;
constexpr int kWordSymbols = 16;
constexpr int kDinSymbols = 8;

enum SlicerRole { kLo = 0, kMid = 1, kHi = 2, kErr = 3 };

int slicer_index(int phase, int role) { return 4 * phase + role; }

class Logic {
public:
    Logic() : top_(std::make_unique<Vrx_logic>(&context_, "rx_logic")) {}
    ~Logic() { top_->final(); }

    Vrx_logic& top() { return *top_; }

    // One 1 GHz word: din carries symbols 0 to 7 at the clk2g edge that coincides with the
    // clk1g rising edge, and symbols 8 to 15 at the next clk2g edge.
    void word(unsigned first, unsigned second)
    {
        edge(1, 1, first);
        edge(0, 1, first);
        edge(1, 0, second);
        edge(0, 0, second);
    }

    void write(const RegisterWrite& write)
    {
        top_->reg_addr = static_cast<unsigned>(write.address);
        top_->reg_wdata = write.value;
        top_->reg_we = 1;
        word(0, 0);
        top_->reg_we = 0;
    }

    Codes codes() const
    {
        Codes codes{};
        for (int slicer = 0; slicer < kSlicers; ++slicer)
            codes[slicer] = static_cast<int>((top_->code >> (8 * slicer)) & 0xffu);
        return codes;
    }

    int state() const { return top_->rootp->rx_logic__DOT__state; }
    double level_code(int phase) const
    {
        return ((top_->rootp->rx_logic__DOT__level >> (16 * phase)) & 0xffffu) / 256.0;
    }

private:
    void edge(int clk2g, int clk1g, unsigned din)
    {
        top_->din = din;
        top_->clk2g = clk2g;
        top_->clk1g = clk1g;
        top_->eval();
    }

    VerilatedContext context_;
    std::unique_ptr<Vrx_logic> top_;
};

Codes codes_of_register_pair(std::uint32_t low, std::uint32_t high)
{
    Codes codes{};
    for (int slicer = 0; slicer < 4; ++slicer) {
        codes[slicer] = static_cast<int>((low >> (8 * slicer)) & 0xffu);
        codes[slicer + 4] = static_cast<int>((high >> (8 * slicer)) & 0xffu);
    }
    return codes;
}

}  // namespace

std::string state_name(int state)
{
    static const char* names[] = {"RESET",  "CAL",   "SETTLE",   "ACQ_ERR",  "ACQ_HI",    "ACQ_LO",
                                  "CHECK",  "TRACK", "CAL_FAIL", "SAT_FAIL", "CHECK_FAIL"};
    if (state < 0 || state >= static_cast<int>(sizeof names / sizeof names[0]))
        return "UNKNOWN";
    return names[state];
}

std::vector<RegisterWrite> settings_writes(const Params& params)
{
    const auto acq_words = static_cast<std::uint32_t>(params.acq_words);
    return {
        {reg::control, 0},
        {reg::mu, static_cast<std::uint32_t>(params.mu_acq_log2 | (params.mu_trk_log2 << 4))},
        {reg::l_init, static_cast<std::uint32_t>(std::lround(params.l_init_code * 256))},
        {reg::acq_err_words, acq_words},
        {reg::acq_hi_words, acq_words},
        {reg::acq_lo_words, acq_words},
        {reg::control, 3},
    };
}

RunResult simulate(const Pulse& pulse, const DacTables& dacs, const Params& params,
                   const std::vector<RegisterWrite>& writes)
{
    RunResult result;
    const std::vector<int> symbols = prbs::pam4_symbols(prbs::pam4_period);
    result.sampling = best_sampling_instant(pulse, symbols);
    const std::vector<double> samples = sample_pattern(pulse, symbols, result.sampling.tau_ps);

    // Reset, two words for the reset synchronizers, then the register writes
    Logic logic;
    Vrx_logic& top = logic.top();
    top.rst_n = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;
    logic.word(0, 0);
    logic.word(0, 0);
    top.rst_n = 1;
    logic.word(0, 0);
    logic.word(0, 0);
    for (const RegisterWrite& write : writes)
        if (write.word < 0)
            logic.write(write);

    // Status registers are read over the last words of the run, one a word, while the link
    // keeps running, because idle words would upset the loops and the PRBS counts.
    const std::vector<int> reads{reg::zero_codes_0, reg::zero_codes_1, reg::cal_fail,
                                 reg::level,        reg::level_hi,     reg::level_lo,
                                 reg::bit_errors,   reg::symbol_errors, reg::checked_words};
    std::map<int, std::uint32_t> read_values;
    const long first_read = params.words - static_cast<long>(reads.size());

    Slicer slicer(params.sigma_noise_v, params.seed);
    for (long word = 0; word < params.words; ++word) {
        const long read_index = word - first_read;
        if (read_index >= 0)
            top.reg_addr = static_cast<unsigned>(reads[static_cast<std::size_t>(read_index)]);
        top.reg_we = 0;
        for (const RegisterWrite& write : writes)
            if (write.word == word) {
                top.reg_addr = static_cast<unsigned>(write.address);
                top.reg_wdata = write.value;
                top.reg_we = 1;
            }

        TraceRow row;
        row.word = word;
        row.state = logic.state();
        row.codes = logic.codes();
        for (int phase = 0; phase < kPhases; ++phase)
            row.level_code[phase] = logic.level_code(phase);

        if (result.states.empty() || result.states.back().state != row.state)
            result.states.push_back({row.state, word});
        if (result.cal_end_word < 0 && row.state != static_cast<int>(State::reset) &&
            row.state != static_cast<int>(State::cal))
            result.cal_end_word = word;
        if (result.track_word < 0 && row.state == static_cast<int>(State::track))
            result.track_word = word;

        // While cal_short is asserted only the isolation's feedthrough reaches the slicers.
        const double input_scale = top.cal_short ? params.feedthrough : 1.0;

        std::array<unsigned, 2> din{};
        for (int position = 0; position < kWordSymbols; ++position) {
            const int phase = position % kPhases;
            const long symbol = word * kWordSymbols + position;
            const double y = input_scale * samples[symbol % prbs::pam4_period];

            std::array<bool, 4> decision{};
            for (int role = kLo; role <= kErr; ++role) {
                const int index = slicer_index(phase, role);
                const double threshold =
                    dacs[index].volts[row.codes[index]] + params.slicer_offset_v[index];
                decision[role] = slicer.decide(y, threshold);
            }
            const int decided_msb = decision[kMid];
            const int decided_lsb = decision[kLo] != decision[kHi];
            const unsigned bits = static_cast<unsigned>(decided_lsb) |
                                  static_cast<unsigned>(decided_msb) << 1 |
                                  static_cast<unsigned>(decision[kErr]) << 2;
            din[position / kDinSymbols] |= bits << (3 * (position % kDinSymbols));

            const int sent = symbols[symbol % prbs::pam4_period];
            if (result.track_word >= 0 && prbs::symbol_from_bits(decided_msb, decided_lsb) != sent)
                ++result.symbol_errors;
        }

        logic.word(din[0], din[1]);
        top.reg_we = 0;
        if (read_index >= 0)
            read_values[top.reg_addr] = top.reg_rdata;
        result.trace.push_back(row);
    }

    // Results
    result.final_codes = logic.codes();
    result.final_state = logic.state();
    result.zero_codes = codes_of_register_pair(read_values[reg::zero_codes_0],
                                               read_values[reg::zero_codes_1]);
    result.cal_fail = static_cast<int>(read_values[reg::cal_fail]);
    const std::uint32_t level = read_values[reg::level];
    const std::uint32_t level_hi = read_values[reg::level_hi];
    const std::uint32_t level_lo = read_values[reg::level_lo];
    for (int phase = 0; phase < kPhases; ++phase) {
        result.final_level_code[phase] = ((level >> (16 * phase)) & 0xffffu) / 256.0;
        result.level_hi_code[phase] = ((level_hi >> (16 * phase)) & 0xffffu) / 256.0;
        result.level_lo_code[phase] = ((level_lo >> (16 * phase)) & 0xffffu) / 256.0;
    }
    result.prbs_bit_errors = read_values[reg::bit_errors];
    result.prbs_symbol_errors = read_values[reg::symbol_errors];
    result.prbs_checked_words = read_values[reg::checked_words];

    // Settling counts from the end of calibration
    if (result.cal_end_word >= 0) {
        std::vector<Codes> codes_by_word;
        for (std::size_t word = static_cast<std::size_t>(result.cal_end_word);
             word < result.trace.size(); ++word)
            codes_by_word.push_back(result.trace[word].codes);
        result.settle_words = settle_words(codes_by_word, result.final_codes);
    } else {
        result.settle_words = params.words;
    }
    return result;
}

}  // namespace collevel::model
