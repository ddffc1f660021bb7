# Link model

The link model runs the whole bring-up of `rx_logic` (see *rx_logic* (the logic's README)) on a bit-by-bit
PAM4 link at 16 GBd. One Verilated copy of the logic is called once per 1 GHz word of 16
symbols, with clk2g twice and clk1g once a word, and din carries the model's decisions in the
framing that the 2:1 stage expects. The transmitter sends the PRBS7 Gray PAM4 pattern of the
bench (127 symbols). Symbol k is sampled by phase p = k mod 2, and slicer i of that phase
decides

    x_p(k) = Σn a(k − n) · h(nT + τ_p + k_τ·ΔV(k)),   T = 62.5 ps
    y_p(k) = f(x_p(k)) · (1 + k_g·ΔV(k)) + kick(k)
    d_i(k) = [ y_p(k) − V_i(c_i(k), VDD + ΔV(k)) − V_os,i − k_os·ΔV(k) − s_i(k) > 0 ]

Every term comes from the block benches at the run's corner. The isolation's feedthrough,
each phase's clock offset and the five kickback shifts s have no value that stands for an
unmeasured term, so params.txt must give every one of them. The other terms drop out when
their file or parameter is absent (f is the identity, the offsets, k_τ, k_g, k_os, the pole,
the kick and ΔV are zero). With a feedthrough of 0.02 and zero offsets and shifts the model
then gives exactly the results of its first version, which had only h, V_i and V_os,i.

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
isolation sits ahead of the CTLE. The feedthrough is the ratio of the largest values that
the pattern reaches at the slicer input with cal_short asserted and released (*Model bench*),
so the largest input during calibration, printed as cal_input_mv, is the transistors'. For
example, a feedthrough of 0.01 puts a 180 mV outer level at 1.8 mV.

The outer level must be compressed exactly once, so h has to be the front end's
small-signal response. The model bench takes it from isolated +1 and −1 symbols, about
60 mV at the slicer input, where the tt curve compresses by 0.3 %, and f then compresses
each sample by its own size. We chose this over a pulse at full swing without f because it
puts both the inner and the outer levels where the transistors put them. A pulse from
isolated ±3 symbols carries the outer level's compression (6.3 % at the instant at tt) in
every cursor, so it pulls the inner levels in by about 3.5 mV, and with f on top the outer
levels came out 7.8 mV low. On the tt lane the small-signal pulse with f came
within 0.9 mV of the transistors' level means at −1, +1 and +3 (*Model bench*, "Small-signal
pulse and the margin at the thresholds"). For example, with a 60 mV cursor and a curve that
takes 180 mV to 171 mV, the model puts +3 at 171 mV, while a pulse taken at +3 and divided
by 3 (57 mV) would put it at 162.7 mV through the same curve.

The slicers kick the shared CTLE output when they resolve, and the disturbance is still there
at the other phase's instant, which is the next symbol. We take

    kick(k) = kick_v · ¼ Σj (2·d_j(k − 1) − 1),   j over the four slicers of the other phase

so kick_v is the step on the next sample when all four slicers of a phase decide 1, and all
four deciding 0 give −kick_v. The sign is kept as measured. For example, a +1 decided by lo
and mid (lo 1, mid 1, hi 0, err 0) gives no kick, and a −3 with kick_v = 2 mV lowers the next
sample by 2 mV.

## Threshold shift by kickback

Each slicer's threshold gates hang on its own DAC's outputs, which the slicer kicks at every
clock edge. The DAC's 20 kΩ lets the gates follow, so the threshold that the signal sees
sits a little away from where ideal sources would hold it. The trim bench's kickback stage
measures that shift at calibration's code and decision density and at the operating codes
of hi and err (*Offset trim*, Threshold source), and the model adds it to the threshold:

    s_i(k) = kick_shift_cal_v                 while cal_short is asserted
    s_i(k) = kick_shift_<role>_v              otherwise, role lo, mid, hi or err of slicer i

A positive shift raises the threshold, so a slicer with s = +2 mV decides 1 only above
V_i + V_os,i + 2 mV. During calibration it moves every zero code down by s over the DAC step
(+11.2 mV with 2.8 mV steps gives four codes), and in operation the err slicer's shift is
taken up by the level loop, so L ends s over the step lower. The bench writes mid's shift
equal to calibration's, because mid shares calibration's code and density, and lo's as
minus hi's.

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

The lane places phase 0's bench clock from the pulse deck's clock delay, which is that of a
buffer loaded as ck0 is in the pulse deck, on nominal devices. τ is the instant that this
delay gives, and tau_offset_ps_p is how much later phase p's own clock arrives with its own
load (ck0 drives the demux, ck1 the dummy that copies it) on the run's draw. For example,
tau_offset_ps_0 = +1.3 has phase 0 sample 1.3 ps after τ. The offsets move each phase's
samples and so the choice of τ, and the lane then places its clock at that τ.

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

## Slicer sensitivity

A sample more than 3σs from a threshold is decided without noise, with σs = sensitivity_v.
Inside that band it is decided 1 with probability Φ(d/σs), where d is the sample less the
threshold. The model and lane benches give the slicer's resolution band from
`bench/slicer_resolution.sp` at their corner, or the deck's bisection step (0.37 µV) where
the band is below it (*Model bench*, Slicer resolution band). The trim bench's runs keep an
assumed 1 mV. This is the bit-by-bit run's own noise and has nothing to do with the
noise that the margin estimate assumes. The draws
come from one `std::mt19937_64` seeded with `seed`, so a run repeats exactly.

The logic bench sets two more inputs in code, which params.txt has no names for: a band of
a slicer's own (`slicer_sigma_v`, drawn from the same generator) and a far-end fault of the
transmitter (`tx_pattern`: every symbol −3, or the two bits of each symbol swapped before
the Gray map; `tx_slip_word` and `tx_slip_symbols`: the pattern runs ahead from a word on).
The sampling instant is always chosen on the PRBS7 pattern, because it belongs to the link.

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

margin_mv is the vertical margin of the trained thresholds at an estimated symbol error
ratio of 1e-12, with a Gaussian noise of margin_noise_v and a Gaussian jitter of
margin_jitter_ui (1 mV and 0.02 UI rms, the stretch row's assumptions). Each sample of the
pattern gets its own

    σ_k² = margin_noise_v² + (margin_jitter_ui · T · dy/dt_k)²

with dy/dt taken over 1 ps around the phase's instant at the static supply. The upper edge
of an eye is the lowest y − 7.03σ_k of the level above it, and the lower edge the highest
y + 7.03σ_k of the level below. Each data threshold (lo, mid and hi of each phase) is taken
at the code that rx_logic ends with, through its own slicer's table, offset and the static
supply terms (V_i(c_i, VDD − droop) + V_os,i − k_os·droop), and its margin is its distance to
the nearer edge of its eye. margin_mv is the smallest of the six. A threshold outside its
eye gives a negative margin.

For example, with levels at ±51.6 and ±154.8 mV, no ISI, σ = 4.61 mV on the outer levels
and 1.80 mV on the inner ones, the hi eye runs from 64.3 to 122.4 mV. A hi threshold at
103.2 mV, midway between the levels, then has 38.9 mV to the level below but only 19.2 mV to
the level above, and 19.2 mV is its margin. The eye's opening less 2 × 7.03σ would be 58.1 mV.

model.txt gives each phase's worst (margin_mv_0, margin_mv_1) and each threshold with its
margin (threshold_hi_mv_0, margin_hi_mv_0 and so on). Kickback, the DAC pole and the ripple
are not in the estimate.

## Results on the first lane's inputs

These figures come from the model, run on the pulse responses and DAC tables that the lane
bench characterised at each corner for the first lane (seed 1, 6,000 words, with
ripple_mv = 20 added). No CTLE curve, supply tables or supply sensitivities were measured
yet, so the ripple only moves the thresholds with the scaled DAC.

| Corner | eye_mid_mv | settle_words | ripple_errors | margin_mv (worst opening) | worst dy/dt, mV/ps |
|---|---|---|---|---|---|
| tt | 65.97 | 1,553 | 0 | −66.6 | 9.9 |
| ss_hot | 42.02 | 1,555 | 0 | −63.0 | 7.5 |
| ss_cold | 42.91 | 1,553 | 0 | −106.9 | 10.1 |
| ff_hot | 68.87 | 1,555 | 0 | −12.9 | 6.4 |

The margin here is the earlier estimate, the worst opening less 7.03σ on each side, which
did not look at where the thresholds sat. It is far below the stretch target because the
sampled pattern is steep at the instant. The over-equalised pulse puts slopes of up to
10 mV/ps on the samples, and 0.02 UI (1.25 ps) of jitter turns that into 12 mV rms. Every
run reproduced the first lane's codes, model.txt and trace exactly. With the retuned front end and every term measured, the model
bench's figures are in *Model bench* and the README.

## Running

`make model` builds `$(BUILD)/model/collevel_model` and `$(BUILD)/model/logic_bench`
(BUILD defaults to `build`). `make test-model` runs the model's tests and `make test-logic`
the logic's lint, synthesis and bench. The model is called as

    collevel_model pulse.csv dac.csv params.txt OUT_DIR

| Input | Lines |
|---|---|
| pulse.csv | `t_s,v_V`, slicer input response to one symbol of a = +1 at small swing (see *Slicer input*), uniform 1 ps steps, t = 0 at the start of the symbol at the transmitter. It must have a positive peak. |
| dac.csv | `code,v_V` for every code from 0 to 255 exactly once, the threshold at the slicer input. The last code must be above the first. |
| params.txt | `name = value` with corner, seed, words, acq_words, l_init_code, mu_acq_log2, mu_trk_log2, sensitivity_v, offset_v, the measured terms and the optional names below. Other names are ignored, except sigma_noise_v, which is refused, because it used to set both the slicer's band and the margin's noise. |
| ctle_curve.csv | optional, beside dac.csv. `x_V,y_V`, at least two points, x rising from line to line, y never falling and rising over the table. |
| dac_minus20mv.csv, dac_plus20mv.csv | optional, beside dac.csv, in the format of dac.csv, the thresholds at VDD − 20 mV and VDD + 20 mV. With dac_per_slicer they are dac0_minus20mv.csv … dac7_plus20mv.csv. Either every table of the set is there or none. |

Lines starting with `#` and blank lines are skipped in every input. The optional files are
found by their names, so a stale file left in the input folder will be used. model.txt
reports which of them were read (ctle_curve, dac_supply).

| Measured term | Range | Meaning |
|---|---|---|
| feedthrough | 0 to 1 | fraction of the live signal that reaches the slicers while cal_short is asserted |
| tau_offset_ps_0, tau_offset_ps_1 | −31 to 31 | offset of phase p's instant from τ, ps |
| kick_shift_cal_v | −0.1 to 0.1 | shift of every threshold while cal_short is asserted, V |
| kick_shift_lo_v, kick_shift_mid_v, kick_shift_hi_v, kick_shift_err_v | −0.1 to 0.1 | shift of each role's threshold afterwards, V |

| Optional parameter | Default | Meaning |
|---|---|---|
| offset_v_0 … offset_v_7 | offset_v | input-referred offset of slicer i, V |
| dac_per_slicer | 0 | with 1, slicer i takes its table from dac0.csv … dac7.csv in the folder of dac.csv, which must still exist and be valid |
| dac_gain_0 … dac_gain_7 | 1 | factor on slicer i's tables, 0.1 to 10 |
| k_tau_ps_per_v | 0 | k_τ, move of both instants per volt of ΔV, ps/V |
| dac_pole_ps | 0 | time constant of the DAC output, ps |
| kick_v | 0 | kickback step on the next sample when all four slicers of a phase decide 1, V, −0.1 to 0.1 |
| vdd_v | from the corner | VDD, V |
| k_g_per_v | 0 | k_g, relative gain change per volt of ΔV |
| k_os_v_per_v | 0 | k_os, offset change of every slicer per volt of ΔV |
| droop_v_per_ma, load_ma | 0 | static droop per mA of load, V/mA, and the load current, mA |
| ripple_mv, ripple_hz | 0, 1e6 | peak and frequency of the supply ripple. A nonzero ripple_mv adds the ripple run. |
| ripple_words | 4000 | words of TRACK in the ripple run, at least 3,000 |
| margin_noise_v | 1e-3 | rms noise of the margin estimate, V |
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
| vdd_v, droop_mv, dac_pole_ps, kick_mv, sensitivity_mv, feedthrough, tau_offset_ps_0, tau_offset_ps_1, kick_shift_cal_mv … kick_shift_err_mv | the supply and the terms in effect |
| cal_input_mv | the largest slicer input while cal_short is asserted |
| margin_mv, margin_mv_0, margin_mv_1 | the margin estimate, worst over both phases and of each phase, mV |
| threshold_R_mv_p, margin_R_mv_p | threshold R (lo, mid or hi) of phase p at its final code, and its margin, mV |
| margin_noise_mv, margin_jitter_ui, margin_basis | the noise and jitter that the estimate assumes and a line that says so |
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

The curve f is memoryless and the pulse is taken at small swing, so compression that
changes the CTLE's dynamics at the outer level (a slower edge, for example) is not in the
model. Jitter enters the margin estimate only, not the bit-by-bit run. The kick reaches the
next sample and no further.
