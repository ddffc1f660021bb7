# Link model

The link model runs the whole bring-up of `rx_logic` (see *rx_logic* (the logic's README)) on a bit-by-bit
PAM4 link at 16 GBd. One Verilated copy of the logic is called once per 1 GHz word of 16
symbols, with clk2g twice and clk1g once a word, and din carries the model's decisions in the
framing that the 2:1 stage expects. The transmitter sends the PRBS7 Gray PAM4 pattern of the
bench (127 symbols). Symbol k is sampled by phase p = k mod 2, and slicer i of that phase
decides

    x_p(k) = Σn a(k − n) · h(nT + τ_p + k_τ·ΔV(k)),   T = 62.5 ps
    y_p(k) = f(x_p(k)) · (1 + k_g·ΔV(k)) + kick(k)
    d_i(k) = [ y_p(k) − V_i(c_i(k), VDD + ΔV(k)) − V_os,i − k_os·ΔV(k) > 0 ]

Every term comes from the block benches at the run's corner. When a file or parameter is
absent its term drops out (f is the identity, the offsets, k_τ, k_g, k_os, the pole, the kick
and ΔV are zero), and the model then gives exactly the results of its first version, which
had only h, V_i and V_os,i.

## Slicer input

h is the pulse response from `pulse.csv`, linearly interpolated between its 1 ps samples.
Because the channel is linear and the pattern repeats, we compute the 127 samples of each
phase once. When the supply moves the instant (k_τ and ΔV both nonzero) we also compute them
on a half-picosecond grid of instants around τ_p and interpolate. The pulse is linear
between whole picoseconds, so for a pulse that starts on a whole picosecond this is exact.

f is the CTLE's large-signal curve from `ctle_curve.csv`, the slicer input against its
linear prediction, interpolated linearly and continued along its end segments. For
example, the table `-0.3,-0.12` `-0.06,-0.06` `0.06,0.06` `0.3,0.12` leaves ±60 mV alone and
takes 180 mV to 90 mV. While cal_short is asserted, x is scaled by the isolation's
feedthrough before f, because the transmitter stays live during calibration and the
isolation sits ahead of the CTLE.

The slicers kick the shared CTLE output when they resolve, and the disturbance is still there
at the other phase's instant, which is the next symbol. We take

    kick(k) = kick_v · ¼ Σj (2·d_j(k − 1) − 1),   j over the four slicers of the other phase

so kick_v is the step on the next sample when all four slicers of a phase decide 1, and all
four deciding 0 give −kick_v. The sign is kept as measured. For example, a +1 decided by lo
and mid (lo 1, mid 1, hi 0, err 0) gives no kick, and a −3 with kick_v = 2 mV lowers the next
sample by 2 mV.

## Sampling instant

τ is chosen before the run. We scan it in 1 ps steps from 31 ps before to 31 ps after the
peak of h and take the middle of the widest span over which the smallest eye stays open,
rounded to a whole picosecond. Each edge of the span is interpolated to zero height between
the last open and the first closed instant, or sits on the end of the scan, as the lane bench
finds the transistors' eye centre. A scan in which the eye never opens is an error. Phase p
samples at

    τ_p = τ + tau_offset_ps_p + k_τ·ΔV

and each eye is the worse of the two phases' eyes, each the lowest sample of the upper level
less the highest sample of the lower level over the pattern (ISI only, no noise). The scan
sees f and the static supply (ΔV = −droop), so the clock is placed at the eye centre as the
lane bench places it from the measured clock buffer and aperture delays. The first of two
equally wide spans wins. tau_ps in model.txt is τ, and tau_ps_0 and tau_ps_1 are the phases'
instants at the static supply.

We do not sample at the largest eye. The PAM4 eye of this front end is lopsided, and its
largest opening sits about 9 to 12 ps ahead of the middle of its open span at tt and ss, so
a clock at the largest eye leaves little room for the early edge.

## Thresholds

V_i(c, VDD) is slicer i's table at code c. With the tables at VDD ± 20 mV it follows the
supply piecewise linearly through the three tables, on the plus side for ΔV > 0 and on the
minus side for ΔV < 0, and keeps that slope beyond 20 mV. Without them the DAC's full scale
follows the supply, so

    V_i(c, VDD + ΔV) = V_i(c, VDD) · (1 + ΔV / VDD)

and a ripple moves each threshold by ΔV/VDD of its distance from 0 V (20 mV at 0.7 V moves
a 180 mV threshold by 5.1 mV and leaves the mid slicer in place). model.txt names the case
as dac_supply = tables or scaled. VDD is 0.7 V at tt, 0.665 V at ss_hot and ss_cold and
0.735 V at ff_cold and ff_hot, unless vdd_v is given. Another corner name needs vdd_v when
the supply moves.

The codes change at the start of each word, and the DAC output follows through its pole.
The model reads them from rx_logic's code register, whose value the DAC lines carry on the
same edge.
Symbol j of the word (0 to 15) is sampled t = (j + ½)·T after the change, when the threshold
is

    V(t) = V(c_new) + (V_start − V(c_new)) · exp(−t / dac_pole_ps)

where V_start is the DAC output at the start of the word. The three tables are filtered
alike. With dac_pole_ps = 0 the threshold moves at once.

## Supply

    ΔV(k) = ripple_mv · sin(2π · ripple_hz · kT) − droop_v_per_ma · load_ma

The droop is static and applies to every run. The ripple only applies in the ripple run
below, with its phase at zero on the first word.

## Noise

A sample more than 3σn from a threshold is decided without noise. Inside that band it is
decided 1 with probability Φ(d/σn), where d is the sample less the threshold. The draws
come from one `std::mt19937_64` seeded with `seed`, so a run repeats exactly.

## Bring-up

After reset the model writes the settings of params.txt into the registers (MU, L_INIT and
the three acquisition lengths from `acq_words`, with start cleared while it writes), then
sets start and runs `words` words. The logic calibrates, settles, acquires L, Lhi and Llo
and tracks. The codes on the DACs after the last word go to codes.txt.

For example, a 60 mV pulse peak puts +3 at 180 mV. With a DAC of 2.8 mV a code and 0 V at
code 128, calibration gives zero codes of 127 or 128 and the lane ends with err near 192,
hi near 171 and lo near 85.

## Ripple run

With ripple_mv > 0 one call makes two runs with the same seed. The first has no ripple and
gives codes.txt, trace.csv and every field of model.txt as without the parameter. The second
repeats the bring-up with the ripple on from the first word and runs ripple_words words
longer than `words`, so it covers exactly ripple_words words of TRACK whenever the first run
reached TRACK. ripple_errors counts the wrong symbols over those words. At 1 MHz the default
of 4,000 words covers four ripple periods.

## Margin estimate

margin_mv is an estimate at a symbol error ratio of 1e-12 from the ISI at the sampling
instant, the noise σn and a Gaussian jitter of margin_jitter_ui. Each sample of the pattern
gets its own

    σ_k² = σn² + (margin_jitter_ui · T · dy/dt_k)²

with dy/dt taken over 1 ps around the instant, and each eye is the lowest of y − 7.03σ_k
over its upper level less the highest of y + 7.03σ_k over its lower level. margin_mv is the
worst eye over both phases. When the edge samples have equal slopes this is the worst
opening less 2 × 7.03σ. Kickback, the pole and the ripple are not in it.

## Results on the first lane's inputs

These figures come from the model, run on the pulse responses and DAC tables that the lane
bench characterised at each corner for the first lane (seed 1, 6,000 words, with
ripple_mv = 20 added). No CTLE curve, supply tables or supply sensitivities were measured
yet, so the ripple only moves the thresholds with the scaled DAC.

| Corner | eye_mid_mv | settle_words | ripple_errors | margin_mv | worst dy/dt, mV/ps |
|---|---|---|---|---|---|
| tt | 65.97 | 1,553 | 0 | −66.6 | 9.9 |
| ss_hot | 42.02 | 1,555 | 0 | −63.0 | 7.5 |
| ss_cold | 42.91 | 1,553 | 0 | −106.9 | 10.1 |
| ff_hot | 68.87 | 1,555 | 0 | −12.9 | 6.4 |

The margin is far below the stretch target because the sampled pattern is steep at the
instant. The over-equalised pulse puts slopes of up to 10 mV/ps on the samples, and 0.02 UI
(1.25 ps) of jitter turns that into 12 mV rms. Every run reproduced the first lane's codes,
model.txt and trace exactly. With the retuned front end and every term measured, the model
bench's figures are in *Model bench* and the README.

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
| ctle_curve.csv | optional, beside dac.csv. `x_V,y_V`, at least two points, x rising from line to line, y never falling and rising over the table. |
| dac_minus20mv.csv, dac_plus20mv.csv | optional, beside dac.csv, in the format of dac.csv, the thresholds at VDD − 20 mV and VDD + 20 mV. With dac_per_slicer they are dac0_minus20mv.csv … dac7_plus20mv.csv. Either every table of the set is there or none. |

Lines starting with `#` and blank lines are skipped in every input. The optional files are
found by their names, so a stale file left in the input folder will be used. model.txt
reports which of them were read (ctle_curve, dac_supply).

| Optional parameter | Default | Meaning |
|---|---|---|
| offset_v_0 … offset_v_7 | offset_v | input-referred offset of slicer i, V |
| feedthrough | 0.02 | fraction of the live signal that reaches the slicers while cal_short is asserted |
| dac_per_slicer | 0 | with 1, slicer i takes its table from dac0.csv … dac7.csv in the folder of dac.csv, which must still exist and be valid |
| dac_gain_0 … dac_gain_7 | 1 | factor on slicer i's tables, 0.1 to 10 |
| tau_offset_ps_0, tau_offset_ps_1 | 0 | offset of phase p's instant from τ, ps, −31 to 31 |
| k_tau_ps_per_v | 0 | k_τ, move of both instants per volt of ΔV, ps/V |
| dac_pole_ps | 0 | time constant of the DAC output, ps |
| kick_v | 0 | kickback step on the next sample when all four slicers of a phase decide 1, V, −0.1 to 0.1 |
| vdd_v | from the corner | VDD, V |
| k_g_per_v | 0 | k_g, relative gain change per volt of ΔV |
| k_os_v_per_v | 0 | k_os, offset change of every slicer per volt of ΔV |
| droop_v_per_ma, load_ma | 0 | static droop per mA of load, V/mA, and the load current, mA |
| ripple_mv, ripple_hz | 0, 1e6 | peak and frequency of the supply ripple. A nonzero ripple_mv adds the ripple run. |
| ripple_words | 4000 | words of TRACK in the ripple run, at least 3,000 |
| margin_jitter_ui | 0.02 | rms jitter of the margin estimate, UI |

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
| boost | the CTLE boost setting on rx_logic's boost output after the last word. The model has no boost term, so pulse.csv must be measured at this setting |
| settle_words | words from the end of calibration to the first word from which every code stays within one code of its final value and, with a DAC pole, every DAC output at the start of a word stays within one step of the final code's threshold (the step to the neighbour on its side) |
| symbol_errors | wrong symbols counted by the model from the first TRACK word |
| prbs_bit_errors, prbs_symbol_errors, prbs_checked_words | the logic's PRBS counters, read over the last words of the run |
| ctle_curve, dac_supply | `identity` or `table`, and `scaled` or `tables` |
| tau_ps_0, tau_ps_1 | each phase's instant at the static supply, ps |
| vdd_v, droop_mv, dac_pole_ps, kick_mv | the supply and the terms in effect |
| margin_mv, margin_noise_mv, margin_jitter_ui, margin_basis | the margin estimate, the noise and jitter it assumes and a line that says so |
| ripple_mv, ripple_hz, ripple_words, ripple_final_state, ripple_errors | the ripple run, only when ripple_mv > 0 |
| symbols, cpu_s, symbols_per_s | symbols simulated over both runs, CPU seconds of the whole call and the model's speed |

The program exits with 1 on a missing or malformed input, 2 on a wrong argument count and 3
when bring-up has not reached TRACK by the last word, in either run. In the last case every
output is still written, so the reason can be read from model.txt.

With `acq_words = 512` the codes reach their final values as TRACK starts, about 1,550 words
after calibration, because err stands in for hi and lo during the gain steps.

Behind a DAC pole the threshold lags its code, so settle_words then also waits for the DAC
outputs. On the synthetic bring-up of the model's tests (a 60 mV pulse with no ISI, 4,000
words) a 1 ns pole moves settle_words from 1,555 to 1,574 words. The model's speed is printed with every run. With ripple_mv = 20 added to the
synthetic case in tests/cases/model/default (4,000 words, then 8,000 words with the ripple)
the model simulated 192,000 symbols in 0.06 CPU s, about 3 million symbols per second.

## Logic bench

`logic_bench` runs the rx_logic cases and the Icarus reset test described in
*rx_logic* (the logic's README) on a synthetic link made in code, so it reads no corner. It is called from the
project root as `build/model/logic_bench`, works in $SIGNOFF_DIR when that is set (otherwise
in build/model/logic_bench_run) and takes `--rtl DIR` and `--scratch DIR` to move either.
It prints failures, cases, reset_unknowns and cpu_s, and writes one line per case with what
the run reached to stderr. It exits with 1 when the reset test could not run.

## Limits of this version

The curve f is memoryless, so compression that changes the CTLE's dynamics is only seen
through the pulse response measured at the real swing. Jitter enters the margin estimate
only, not the bit-by-bit run. The kick reaches the next sample and no further.
