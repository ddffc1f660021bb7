# Link model

The link model runs both phases' level loops on a bit-by-bit PAM4 link at 16 GBd. Each
phase has its own Verilated copy of `rtl/level_loop.sv`, called once per 1 GHz word of 16
symbols. Phase 0 takes the even symbols of the word and phase 1 the odd ones. The
transmitter sends the PRBS7 Gray PAM4 pattern of the bench (127 symbols), and the sample of
symbol k at the slicer input is

    y(k) = Σn a(k − n) · h(nT + τ),   T = 62.5 ps

where h is the pulse response from `pulse.csv`, linearly interpolated between its 1 ps
samples. Because the channel is linear and the pattern repeats, we compute the 127 samples
once and reuse them. Each of the four slicers of a phase compares y(k) with the threshold
V(code) of its current code from `dac.csv`, plus `offset_v`. The decisions are decoded as
msb = t_mid and lsb = t_lo xor t_hi, and the loop gets msb, lsb and err of its 8 symbols.

A sample more than 3σn from a threshold is decided without noise. Inside that band it is
decided 1 with probability Φ(d/σn), where d is the sample less the threshold. The draws
come from one `std::mt19937_64` seeded with `seed`, so a run repeats exactly.

The sampling instant τ is chosen before the run. We scan τ in 1 ps steps from 31 ps before
to 31 ps after the peak of h, and keep the instant with the largest smallest eye. Each eye
is the lowest sample of the upper level less the highest sample of the lower level over
the 127-symbol pattern (ISI only, no noise). The first instant wins a tie.

## Level loop

Each phase's error slicer sits at the outer level L, held as 8.8 bits of DAC code. Every
symbol decided +3 (msb = 1, lsb = 0) adds µ to L when err = 1 and subtracts µ when err = 0.
In ACQ_ERR a word with no +3 decision lowers L by µ, so a loop started above the signal
keeps walking down until its hi threshold lets the +3 symbols through. After `acq_words`
words the loop goes to TRACK with the smaller µ. The L update and the code arithmetic take
one clock cycle each, so the decisions of one word reach the codes two words later.

| Code | Value |
|---|---|
| code_err | Zerr + integer part of L |
| code_hi | Zhi + round(2L/3) |
| code_mid | Zmid |
| code_lo | Zlo − round(2L/3) |

Every code saturates at 0 and 255. While any code of the phase is saturated, L may fall but
not rise. Note that the saturation flag is registered with the codes, so L can take one
more step past the edge before it stops. A code still saturated at the end of acquisition
sets `sat`, which stays set until `enable` falls.

The product 2L/3 is taken as L · 2731 / 4096 with round to nearest. The constant is
0.021 code high at full scale, so a value less than 0.021 code below a half rounds up
(600 of the 65,536 levels). All other levels give exactly round(2L/3).

| Port | Direction | Width | Use |
|---|---|---|---|
| clk1g | in | 1 | word clock |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | low holds IDLE with L = l_init, high starts ACQ_ERR |
| msb, lsb, err | in | 8 each | decisions of this phase's 8 symbols, bit j for symbol 2j + phase |
| l_init | in | 16 | starting level, 8.8 code, above the expected level |
| acq_words | in | 16 | length of ACQ_ERR in words (at least 1) |
| mu_acq_log2, mu_trk_log2 | in | 4 each | µ = 2^−n code, n from 0 to 8 (larger n acts as 8) |
| zero_lo, zero_mid, zero_hi, zero_err | in | 8 each | zero codes from offset calibration |
| code_lo, code_mid, code_hi, code_err | out | 8 each | DAC codes, registered |
| level | out | 16 | L, 8.8 code |
| state | out | 3 | 0 IDLE, 1 ACQ_ERR, 4 TRACK |
| sat | out | 1 | a code was saturated when acquisition ended |

State codes 2 and 3 are kept for ACQ_HI and ACQ_LO, the gain steps of each outer slicer,
which will sit between ACQ_ERR and TRACK.

## Running

`make model` builds `$(BUILD)/model/collevel_model` (BUILD defaults to `build`), and
`make test-model` builds and runs the tests. The program is called as

    collevel_model pulse.csv dac.csv params.txt OUT_DIR

It exits with 1 on a missing or malformed input and 2 on a wrong argument count.

| Input | Lines |
|---|---|
| pulse.csv | `t_s,v_V`, slicer input response to one symbol of a = +1, uniform 1 ps steps, t = 0 at the start of the symbol at the transmitter. It must have a positive peak. |
| dac.csv | `code,v_V` for every code from 0 to 255 exactly once, the threshold at the slicer input. The last code must be above the first. |
| params.txt | `name = value` with corner, seed, words, acq_words, l_init_code, mu_acq_log2, mu_trk_log2, sigma_noise_v, offset_v. Other names are ignored. |

Lines starting with `#` and blank lines are skipped in every input.

| Output | Contents |
|---|---|
| codes.txt | eight lines `slicer code` after the last word, slicer i = 4 × phase + (0 lo, 1 mid, 2 hi, 3 err) |
| model.txt | `name = value` lines: corner, tau_ps, eye_lo_mv, eye_mid_mv, eye_hi_mv, level_code_0, level_code_1, settle_words, symbol_errors, cpu_s |
| trace.csv | a header line, then `word,level0_code,level1_code,code0,...,code7` with the codes and L in effect during each word |

`settle_words` is the first word from which every code in the trace stays within one code
of the final codes. `symbol_errors` counts wrong symbols from word `acq_words` on.

For example, a 60 mV pulse peak puts +3 at 180 mV. With a DAC of 2.8 mV a code and zero at
code 128, the loop ends with err at 192 or 193, hi at 171 and lo at 85.

## Limits of this version

One DAC table serves all eight slicers, and every zero code is the code whose threshold is
nearest 0 V, so there is no offset calibration yet. The offset is the same for every slicer.
CTLE compression, the DAC pole, kickback, clock delays and supply droop are not modelled.
