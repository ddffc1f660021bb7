# Link model

The link model runs the whole bring-up of `rx_logic` (see rtl/README.md) on a bit-by-bit
PAM4 link at 16 GBd. One Verilated copy of the logic is called once per 1 GHz word of 16
symbols, with clk2g twice and clk1g once a word, and din carries the model's decisions in the
framing that the 2:1 stage expects. The transmitter sends the PRBS7 Gray PAM4 pattern of the
bench (127 symbols), and the sample of symbol k at the slicer input is

    y(k) = Σn a(k − n) · h(nT + τ),   T = 62.5 ps

where h is the pulse response from `pulse.csv`, linearly interpolated between its 1 ps
samples. Because the channel is linear and the pattern repeats, we compute the 127 samples
once and reuse them. Slicer i decides

    d_i(k) = [ y(k) − V_i(c_i) − V_os,i > 0 ]

where c_i is its code from the logic in that word, V_i its DAC table and V_os,i its offset.
While cal_short is asserted, y(k) is scaled by the isolation's feedthrough, because the
transmitter stays live during calibration. The decisions of each symbol are encoded as
msb = t_mid, lsb = t_lo xor t_hi and err, as the slicers' Gray encoders do.

A sample more than 3σn from a threshold is decided without noise. Inside that band it is
decided 1 with probability Φ(d/σn), where d is the sample less the threshold. The draws
come from one `std::mt19937_64` seeded with `seed`, so a run repeats exactly.

The sampling instant τ is chosen before the run. We scan τ in 1 ps steps from 31 ps before
to 31 ps after the peak of h, and keep the instant with the largest smallest eye. Each eye
is the lowest sample of the upper level less the highest sample of the lower level over
the 127-symbol pattern (ISI only, no noise). The first instant wins a tie.

## Bring-up

After reset the model writes the settings of params.txt into the registers (MU, L_INIT and
the three acquisition lengths from `acq_words`, with start cleared while it writes), then
sets start and runs `words` words. The logic calibrates, settles, acquires L, Lhi and Llo
and tracks. The codes on the DACs after the last word go to codes.txt.

For example, a 60 mV pulse peak puts +3 at 180 mV. With a DAC of 2.8 mV a code and 0 V at
code 128, calibration gives zero codes of 127 or 128 and the lane ends with err near 192,
hi near 171 and lo near 85.

## Running

`make model` builds `$(BUILD)/model/collevel_model` and `$(BUILD)/model/logic_bench`
(BUILD defaults to `build`). `make test-model` runs the model's tests and `make test-logic`
the logic's lint, synthesis and bench. The model is called as

    collevel_model pulse.csv dac.csv params.txt OUT_DIR

| Input | Lines |
|---|---|
| pulse.csv | `t_s,v_V`, slicer input response to one symbol of a = +1, uniform 1 ps steps, t = 0 at the start of the symbol at the transmitter. It must have a positive peak. |
| dac.csv | `code,v_V` for every code from 0 to 255 exactly once, the threshold at the slicer input. The last code must be above the first. |
| params.txt | `name = value` with corner, seed, words, acq_words, l_init_code, mu_acq_log2, mu_trk_log2, sigma_noise_v, offset_v, and the optional names below. Other names are ignored. |

Lines starting with `#` and blank lines are skipped in every input.

| Optional parameter | Default | Meaning |
|---|---|---|
| offset_v_0 … offset_v_7 | offset_v | input-referred offset of slicer i, V |
| feedthrough | 0.02 | fraction of the live signal that reaches the slicers while cal_short is asserted |
| dac_per_slicer | 0 | with 1, slicer i takes its table from dac0.csv … dac7.csv in the folder of dac.csv, which must still exist and be valid |
| dac_gain_0 … dac_gain_7 | 1 | factor on slicer i's table, 0.1 to 10 |

Slicer i = 4 × phase + (0 lo, 1 mid, 2 hi, 3 err) everywhere. The shared dac.csv alone
reproduces the older runs with one table for all eight slicers.

| Output | Contents |
|---|---|
| codes.txt | eight lines `slicer code` after the last word |
| model.txt | `name = value` lines, listed below |
| trace.csv | a header line, then `word,level0_code,level1_code,code0,...,code7,state` with the codes, L and the state in effect during each word |

| model.txt name | Meaning |
|---|---|
| corner, tau_ps, eye_lo_mv, eye_mid_mv, eye_hi_mv | corner, sampling instant and ISI-only eyes at it |
| level_code_p, level_hi_code_p, level_lo_code_p | L, Lhi and Llo of phase p at the end, codes |
| zero_code_0 … zero_code_7, cal_fail | calibration results, cal_fail as a number with bit i for slicer i |
| states, state_words | the states in the order entered and the word of each entry, comma separated |
| final_state, cal_end_word | state after the last word and the first word after calibration |
| settle_words | words from the end of calibration to the first word from which every code stays within one code of the final codes |
| symbol_errors | wrong symbols counted by the model from the first TRACK word |
| prbs_bit_errors, prbs_symbol_errors, prbs_checked_words | the logic's PRBS counters, read over the last words of the run |
| cpu_s | CPU seconds |

The program exits with 1 on a missing or malformed input, 2 on a wrong argument count and 3
when bring-up has not reached TRACK by the last word. In the last case every output is still
written, so the reason can be read from model.txt.

With `acq_words = 512` the codes reach their final values as TRACK starts, about 1,550 words
after calibration, because err stands in for hi and lo during the gain steps.

## Logic bench

`logic_bench` runs the rx_logic cases and the Icarus reset test described in
rtl/README.md on a synthetic link made in code, so it reads no corner. It is called from the
project root as `build/model/logic_bench`, works in $SIGNOFF_DIR when that is set (otherwise
in build/model/logic_bench_run) and takes `--rtl DIR` and `--scratch DIR` to move either.
It prints failures, cases, reset_unknowns and cpu_s, and writes one line per case with what
the run reached to stderr. It exits with 1 when the reset test could not run.

## Limits of this version

CTLE compression, the DAC pole, kickback, clock delays and supply droop are not modelled.
