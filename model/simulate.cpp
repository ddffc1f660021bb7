// Word-by-word run of the link around the Verilated rx_logic
#include "simulate.hpp"

#include <algorithm>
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
            codes[slicer] = static_cast<int>((top_->rootp->rx_logic__DOT__code >> (8 * slicer)) & 0xffu);
        return codes;
    }

    int state() const { return top_->rootp->rx_logic__DOT__state; }
    int boost() const { return top_->boost; }
    double level_code(int phase) const { return half(top_->rootp->rx_logic__DOT__level, phase); }
    double level_hi_code(int phase) const
    {
        return half(top_->rootp->rx_logic__DOT__level_hi, phase);
    }
    double level_lo_code(int phase) const
    {
        return half(top_->rootp->rx_logic__DOT__level_lo, phase);
    }

private:
    // One phase's 8.8 level of a level register, in codes
    static double half(std::uint32_t levels, int phase)
    {
        return ((levels >> (16 * phase)) & 0xffffu) / 256.0;
    }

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

// The transmitter's repeating symbols
std::vector<int> sent_pattern(const std::vector<int>& prbs_symbols, Params::TxPattern pattern)
{
    std::vector<int> sent = prbs_symbols;
    for (int& symbol : sent) {
        if (pattern == Params::TxPattern::all_minus_three) {
            symbol = -3;
        } else if (pattern == Params::TxPattern::swapped_bits) {
            const auto [msb, lsb] = prbs::bits_from_symbol(symbol);
            symbol = prbs::symbol_from_bits(lsb, msb);
        }
    }
    return sent;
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

long RunResult::errors_after_track(long count) const
{
    if (track_word < 0 || track_word + count > static_cast<long>(errors_by_word.size()))
        return -1;
    long errors = 0;
    for (long word = track_word; word < track_word + count; ++word)
        errors += errors_by_word[static_cast<std::size_t>(word)];
    return errors;
}

RunResult simulate(const Pulse& pulse, const DacTables& dacs, const Params& params,
                   const std::vector<RegisterWrite>& writes)
{
    Link link;
    link.pulse = pulse;
    link.dacs.nominal = dacs;
    link.dacs.minus = dacs;
    link.dacs.plus = dacs;
    RunOptions options;
    options.words = params.words;
    return simulate(link, params, writes, options);
}

RunResult simulate(const Link& link, const Params& params, const std::vector<RegisterWrite>& writes,
                   const RunOptions& options)
{
    RunResult result;
    const Pulse& pulse = link.pulse;
    const std::vector<int> symbols = prbs::pam4_symbols(prbs::pam4_period);
    const std::vector<int> sent = sent_pattern(symbols, params.tx_pattern);

    // Sampling instants at the static supply, VDD less the droop. They belong to the link, so
    // they are taken on the PRBS whatever the transmitter sends.
    const double droop_v = params.droop_v();
    SamplingSetup setup;
    setup.curve = link.curve;
    setup.tau_offset_ps = params.tau_offset_ps;
    setup.gain = droop_v == 0 ? 1.0 : 1.0 - params.k_g_per_v * droop_v;
    setup.tau_shift_ps = -params.k_tau_ps_per_v * droop_v;
    result.sampling = best_sampling_instant(pulse, symbols, setup);

    const double ripple_v = options.ripple ? params.ripple_mv * 1e-3 : 0.0;
    const double spread_ps = std::fabs(params.k_tau_ps_per_v) * (ripple_v + droop_v);
    std::vector<PhaseSamples> phase_samples;
    for (int phase = 0; phase < kPhases; ++phase) {
        const double tau = result.sampling.tau_ps + params.tau_offset_ps[phase];
        result.tau_ps[phase] = tau + setup.tau_shift_ps;
        phase_samples.emplace_back(pulse, sent, tau, spread_ps);
    }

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
                                 reg::bit_errors,   reg::symbol_errors, reg::checked_words,
                                 reg::lock_losses,  reg::status};
    std::map<int, std::uint32_t> read_values;
    const long first_read = options.words - static_cast<long>(reads.size());

    // DAC outputs at the start of each word, at VDD and VDD -+ 20 mV, for the pole
    const bool pole = params.dac_pole_ps > 0;
    std::array<double, kWordSymbols> pole_decay{};
    for (int position = 0; position < kWordSymbols; ++position)
        pole_decay[position] =
            dac_pole_value(1, 0, (position + 0.5) * kSymbolPs, params.dac_pole_ps);
    const double word_decay = dac_pole_value(1, 0, kWordSymbols * kSymbolPs, params.dac_pole_ps);
    std::array<std::array<double, 3>, kSlicers> dac_start{};
    bool dac_started = false;
    std::vector<Outputs> outputs_by_word;

    Slicer slicer(params.sensitivity_v, params.seed);
    double kick = 0;
    const double ripple_rad_per_symbol = 2 * M_PI * params.ripple_hz * kSymbolPs * 1e-12;
    result.errors_by_word.assign(static_cast<std::size_t>(options.words), 0);
    for (long word = 0; word < options.words; ++word) {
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
        row.boost = logic.boost();
        for (int phase = 0; phase < kPhases; ++phase) {
            row.level_code[phase] = logic.level_code(phase);
            row.level_hi_code[phase] = logic.level_hi_code(phase);
            row.level_lo_code[phase] = logic.level_lo_code(phase);
        }

        if (result.states.empty() || result.states.back().state != row.state)
            result.states.push_back({row.state, word});
        if (result.cal_end_word < 0 && row.state != static_cast<int>(State::reset) &&
            row.state != static_cast<int>(State::cal))
            result.cal_end_word = word;
        if (result.track_word < 0 && row.state == static_cast<int>(State::track))
            result.track_word = word;

        // While cal_short is asserted only the isolation's feedthrough reaches the slicers.
        const bool calibrating = top.cal_short;
        const double input_scale = calibrating ? params.feedthrough : 1.0;

        std::array<std::array<double, 3>, kSlicers> dac_target{};
        for (int index = 0; index < kSlicers; ++index) {
            const int code = row.codes[index];
            dac_target[index] = {link.dacs.nominal[index].volts[code],
                                 link.dacs.minus[index].volts[code],
                                 link.dacs.plus[index].volts[code]};
        }
        if (!dac_started) {
            dac_start = dac_target;
            dac_started = true;
        }
        if (pole) {
            Outputs outputs{};
            for (int index = 0; index < kSlicers; ++index)
                outputs[index] = dac_start[index][0];
            outputs_by_word.push_back(outputs);
        }

        std::array<unsigned, 2> din{};
        for (int position = 0; position < kWordSymbols; ++position) {
            const int phase = position % kPhases;
            const bool slipped = params.tx_slip_word >= 0 && word >= params.tx_slip_word;
            const long symbol =
                word * kWordSymbols + position + (slipped ? params.tx_slip_symbols : 0);
            const auto pattern_index = static_cast<std::size_t>(symbol % prbs::pam4_period);
            double delta_v = -droop_v;
            if (ripple_v != 0)
                delta_v += ripple_v * std::sin(ripple_rad_per_symbol * static_cast<double>(symbol));

            // Slicer input: CTLE curve, supply gain and the other phase's kickback
            const double shift_ps = params.k_tau_ps_per_v * delta_v;
            const double x = input_scale * phase_samples[phase].at(pattern_index, shift_ps);
            const double y = slicer_input(x, link.curve, params.k_g_per_v, delta_v, kick);
            if (calibrating)
                result.cal_input_v = std::max(result.cal_input_v, std::fabs(y));

            std::array<bool, 4> decision{};
            for (int role = kLo; role <= kErr; ++role) {
                const int index = slicer_index(phase, role);
                std::array<double, 3> dac = dac_target[index];
                if (pole)
                    for (int table = 0; table < 3; ++table)
                        dac[table] += (dac_start[index][table] - dac[table]) * pole_decay[position];
                const double threshold =
                    slicer_threshold(dac, link.dacs.measured, params.vdd_v, delta_v,
                                     params.slicer_offset_v[index], params.k_os_v_per_v) +
                    kick_shift(params, index, calibrating);
                const double sigma_v = params.slicer_sigma_v[index] > 0
                                           ? params.slicer_sigma_v[index]
                                           : params.sensitivity_v;
                decision[role] = slicer.decide(y, threshold, sigma_v);
            }
            kick = params.kick_v == 0 ? 0.0 : kick_from(decision, params.kick_v);
            const int decided_msb = decision[kMid];
            const int decided_lsb = decision[kLo] != decision[kHi];
            const unsigned bits = static_cast<unsigned>(decided_lsb) |
                                  static_cast<unsigned>(decided_msb) << 1 |
                                  static_cast<unsigned>(decision[kErr]) << 2;
            din[position / kDinSymbols] |= bits << (3 * (position % kDinSymbols));

            const int decided = prbs::symbol_from_bits(decided_msb, decided_lsb);
            if (result.track_word >= 0 && decided != sent[pattern_index]) {
                ++result.symbol_errors;
                ++result.errors_by_word[static_cast<std::size_t>(word)];
            }
        }
        result.symbols += kWordSymbols;

        // DAC outputs at the end of the word
        for (int index = 0; index < kSlicers; ++index)
            for (int table = 0; table < 3; ++table) {
                const double target = dac_target[index][table];
                double& start = dac_start[index][table];
                start = pole ? target + (start - target) * word_decay : target;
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
    result.boost = logic.boost();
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
    result.prbs_lock_losses = read_values[reg::lock_losses];
    result.prbs_locked = (read_values[reg::status] >> 5) & 1u;
    result.prbs_lock_lost = (read_values[reg::status] >> 6) & 1u;

    // Margin of the trained thresholds at the static supply, with the slope over one
    // picosecond around each instant
    for (int phase = 0; phase < kPhases; ++phase) {
        const double instant = result.tau_ps[phase];
        const auto samples = slicer_samples(pulse, symbols, instant, link.curve, setup.gain);
        const auto early = slicer_samples(pulse, symbols, instant - 0.5, link.curve, setup.gain);
        const auto late = slicer_samples(pulse, symbols, instant + 0.5, link.curve, setup.gain);
        std::vector<double> slopes(samples.size());
        for (std::size_t k = 0; k < samples.size(); ++k)
            slopes[k] = late[k] - early[k];

        std::array<double, 3> thresholds{};
        for (int role = kLo; role <= kHi; ++role) {
            const int index = slicer_index(phase, role);
            const int code = result.final_codes[index];
            const std::array<double, 3> dac{link.dacs.nominal[index].volts[code],
                                            link.dacs.minus[index].volts[code],
                                            link.dacs.plus[index].volts[code]};
            thresholds[role] = slicer_threshold(dac, link.dacs.measured, params.vdd_v, -droop_v,
                                                params.slicer_offset_v[index], params.k_os_v_per_v);
        }
        result.margins[phase] = threshold_margins(samples, slopes, symbols, thresholds,
                                                  params.margin_noise_v,
                                                  params.margin_jitter_ui * kSymbolPs);
    }
    result.margin_v = worst_margin(result.margins);

    // Settling counts from the end of calibration
    if (result.cal_end_word >= 0) {
        std::vector<Codes> codes_by_word;
        for (std::size_t word = static_cast<std::size_t>(result.cal_end_word);
             word < result.trace.size(); ++word)
            codes_by_word.push_back(result.trace[word].codes);
        if (pole) {
            // A slow pole keeps the threshold behind its code for a few words.
            const std::vector<Outputs> outputs(outputs_by_word.begin() + result.cal_end_word,
                                               outputs_by_word.end());
            result.settle_words =
                settle_words(codes_by_word, outputs, result.final_codes, link.dacs.nominal);
        } else {
            result.settle_words = settle_words(codes_by_word, result.final_codes);
        }
    } else {
        result.settle_words = options.words;
    }
    return result;
}

}  // namespace collevel::model
