# collevel-rx

collevel-rx is a 16 GBd PAM4 receiver slice (32 Gb/s) for the ports of a switch or
retimer chip, designed on the ASAP7 predictive FinFET kit at 0.7 V. Instead of a VGA
that scales the signal to fixed thresholds, the slice moves its thresholds to the signal.
Each clock phase has an error slicer at the outer level L, and on every symbol decided +3
the sign of its error is integrated into L. This is the decision-directed gain detector
and integrating loop filter of MDFE read channels ("Feedback Design for Sampled Analog:
Phase and Gain Detection in MDFE", sections 4.1.2 and 4.3), with the loop gain switched
from an acquisition value to a tracking value. The outer data thresholds follow at ±2L/3.

```
 bench TX -- AC caps -- channel (RLGC, 8 dB at 8 GHz) -- pads 150 fF --+      die
                                                                         v
       +---------+    +------+  vop/von  +-- 4 StrongARM slicers (lo mid hi err) -- SR latch --+-- t2b --+ phase 0
 inp ->| rx_term |--->| ctle |---------->+      ^ 8-bit tdac each                              |         |
 inn ->| 50 ohm  |    +------+           +-- 4 StrongARM slicers (lo mid hi err) -- SR latch --+-- t2b --+ phase 1
       +---------+       ^ bias <- iref         ^ ckbuf x2 <- ckp, ckn (8 GHz), tdac_ref for all DACs      |
        cal_short                                                                     demux14 (TSPC 1:4) v
                                                            dout[23:0] at 2 GHz, clk2g, clk1g -> rx_logic
```

The analog slice is hand-written SPICE in `cells/`, one subcircuit a file. The logic
(offset calibration, level loops, bring-up, PRBS checker, registers and the 2:1 stage) is
SystemVerilog in `rtl/`, and the bit-by-bit link model around the Verilated logic is C++
in `model/`. The lane bench in `tools/bench/` characterises the blocks at the corner it is
given, runs the logic's whole bring-up on the model to find the codes, and then
simulates the whole slice on transistors with those codes, through the channel and the
package supply, in the plain deck `bench/lane.sp`.

## Results

Every figure below comes from the clean-clone CI run of 23 December started 05:40 UTC
(`bash .ci/run` on commit e18b4c1, nothing beside the clone, an empty HOME), one run of
each bench a corner, unless it names another run. Every lane figure is from the schematic
(transistors with the estimated 0.15 fF wire loads) with mismatch draw 1 on every
transistor instance of the slice, the PRBS7 pattern sent through the channel and the
package supply, and the codes that the Verilated rx_logic found on the link model. That
model is the model bench's, with every term, characterised again in the lane's own run
folder from draw 1's DAC tables, slicer referrals and front-end offset at the same
corner. The lane compares 128 symbols a corner, which proves the data path and the codes
but no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | at least 127 / 0 |
| worst eye at the slicer input (mV) | 82.4 | 84.6 | 83.0 | 76.0 | 76.4 | at least 30 at ss |
| eye width (UI) | 0.70 | 0.66 | 0.67 | 0.72 | 0.72 | at least 0.30 at ss |
| smallest threshold margin, each phase against its own thresholds (mV) | 35.7 | 41.1 | 31.5 | 29.0 | 33.3 | printed |
| on-die supply noise, vdd_die − vss_die (mVpp) | 2.4 | 1.9 | 2.0 | 3.4 | 3.3 | at most 40 at ss |
| energy (pJ/bit) | 0.046 | 0.045 | 0.035 | 0.055 | 0.073 | at most 0.6 at tt |
| h(−T)/h(0), h(+T)/h(0) at the sampling instant | −0.000, −0.016 | 0.000, −0.006 | 0.000, −0.010 | −0.000, −0.017 | −0.000, −0.023 | at most 0.08 in size (design target) |
| level ratio at the slicer input | 0.926 | 0.920 | 0.914 | 0.935 | 0.934 |  |
| middle eye, model / transistors (mV) | 90.8 / 94.7 | 102.3 / 103.5 | 98.3 / 99.1 | 87.2 / 85.6 | 88.0 / 89.2 |  |
| model's middle eye against the transistors (%) | 4.1 | 1.2 | 0.8 | 1.9 | 1.3 | at most 20 |
| transistors' eye centre after the sampling instant (ps) | 0.2 | −0.0 | 0.2 | 0.3 | 0.0 | at most 3 in size (design target) |
| phase 1's clock delay less phase 0's (ps) | −1.1 | −1.6 | −1.6 | −1.0 | −0.9 |  |
| din valid before / after clk2g at the demux pins (ps) | 103 / 95 | 97 / 102 | 99 / 100 | 106 / 90 | 104 / 93 |  |
| zero codes of slicers 0 to 7 | 112 110 122 124 117 109 116 126 | 115 114 122 125 118 111 118 127 | 113 111 120 125 113 110 117 127 | 113 109 119 122 118 108 115 127 | 115 113 122 123 121 110 117 127 |  |
| loop codes lo / mid / hi / err, phase 0 | 71 / 110 / 164 / 188 | 73 / 114 / 164 / 188 | 65 / 111 / 169 / 200 | 74 / 109 / 160 / 186 | 82 / 113 / 155 / 173 |  |
| lane transient's maximum step (ps) | 3 | 3 | 3 | 2 | 3 |  |
| lane cpu_s | 946 | 1,014 | 902 | 1,213 | 893 |  |

At ff_cold the lane's transient stopped at 0.31 ns at a 3 ps step, and the bench ran it
again at 2 ps (*Design failures and their fixes*, Lane transient stopped at a 3 ps step).
The model's middle eye now comes from the same model whose settle, ripple and margin rows
are signed off, with the slicer's resolution band, the isolation feedthrough, each phase's
clock offset and the kickback shifts of the thresholds measured at the corner (*Model
bench*, Terms from block decks).

The CTLE carries the boost itself (*Front-end boost at the eye centre*, attempt 4). The
termination is a flat 0.7 tap, and the stage has current tails from a constant-gm core, a
low-frequency shelf and a degeneration capacitor of switched MOS segments, with its zeros
at 0.30 and 5.0 GHz. Measured on the stage alone, from its gates to the eight loaded
slicer inputs, it peaks 8.32 dB at ss_hot and 8.68 dB at ss_cold at 8 GHz over its DC gain
at the product boost setting (`bench/ctle.sp`), against at least 6 dB, and 7.26, 8.32,
9.21 and 9.93 dB over the four settings at ss_hot. From the pad it peaks 8.70 dB at
ss_hot. Its level ratio on long holds is 0.970 (ss_hot) and 0.972 (ss_cold), and it draws
955 µW at ss_hot. The worst eye over the corners, 76.0 mV at ff_cold, stays below the
77.4 mV of the front end with the shelf in the termination (CI run of 20 December started
21:21), which is margin given back and stands in `signoff/pending`. At the slicer input
the stage adds an offset of 7.9 mV σ and the slicer 22.0 mV σ, 23.4 mV combined against
the 25 mV budget (`bench/ctle_offset.sp` with ngspice at tt on 21 December, commit
533b176, and `bench/slicer_offset.sp` on 23 December on the slicer with five threshold
instances a side, schematic, 20 fixed-seed draws each). Over 100 draws of the same deck
(run by hand on 23 December, inputs at 0.565 V, thresholds at each DAC's common mode) the
slicer gives 19.8 mV, against 17.6 mV for the slicer with four threshold instances. The decap is
100 pF with 1.3 Ω of damping (*On-die decoupling*).

The eight DACs take their row and column lines from flops in rx_logic (*Threshold DAC*,
Lines from the logic), which leaves 4,472 transistors in the slice. Each DAC has 63 unary
units of four one-LSB instances, two binary cells, and one full-scale reference shared by
the eight DACs. The dac bench reads every code on nominal devices and mismatch draws 1 to
4 at each corner, with four copies of the DAC on one reference each standing at a quarter
of the codes, and reads them as slicer 0 sees them, from searches of its threshold on its
own DAC with ck0 driving the phase's four slicers and rx_top's copy of the demux's clock
load (*Threshold DAC*, Threshold at the slicer input). At
the slicer input its worst step is 3.68 mV (tt), 3.66 (ss_hot), 3.48 (ss_cold), 3.93
(ff_cold) and 3.92 (ff_hot), against at most 4 mV, with no reversal, and its shortest
reach is 322.0 mV above and 324.5 mV below the zero code at ss_cold, against at least
320 mV. The slicer's threshold gain at code 255 is 0.96 at ss_cold and 0.99 to 1.04 at the
other corners, and at ss_cold the DAC's own output reaches 333.4 and 336.3 mV. The threshold
pair has five instances a side against the signal pair's four and the DAC's loads hang
straight from vdd, because the DAC's common mode lies 48 to 61 mV below the CTLE's outputs
at tt and the cold corners (*Design failures and their fixes*, Threshold DAC: reach at the
slicer input).

The model bench (*Model bench*) characterises at its corner the CTLE's large-signal
curve, the pulse from isolated +1 and −1 symbols, the DAC at VDD ± 20 mV, the DAC's pole,
kickback, the supply terms, the isolation's feedthrough, each phase's clock offset, each
threshold's kickback shift and the slicer's resolution band, takes each slicer's table
and the front end's offset from mismatch draw 1, and runs the Verilated rx_logic's whole
bring-up on the link model, then a second bring-up with a 20 mV, 1 MHz supply ripple and
4,000 words of tracking. The thresholds settle within one DAC step 1,580 (tt), 1,572
(ss_hot), 1,558 (ss_cold), 1,574 (ff_cold) and 1,570 words (ff_hot) after calibration
ends, against at most 4,096, and the ripple run counts no symbol error at any corner. The
margin estimate at 1e-12 (model estimate, 1 mV rms noise and 0.02 UI rms jitter
assumed), the smaller distance from each trained threshold to its eye's edge, is 22.9,
33.9, 22.6, 16.7 and 24.2 mV against the stretch margin of 10 mV. The slicer's resolution
band lies below the deck's 0.37 µV bisection step at every corner, so the model's slicer
takes 0.37 µV as an upper bound. The clock deck found no operating point at ss_hot as
written and solved on its third retry with firmer shunts, in the model and lane benches
(*Design failures and their fixes*, Clock deck without an operating point).

Plots in `doc/plots/`: `channel_loss.png` is the channel's SDD21 from `make plot-channel`
(schematic of the RLGC ladder, no pads), `eye_tt.png` the slicer input around every
sampling instant of the tt lane and `training_tt.png` the codes during the model's
bring-up at tt, both from the tt lane of the CI run above (`make plot-eye plot-trace` on
its run folder). The training plot
shows both calibration passes (hi parked at 255 while lo searches, then lo parked while hi
searches), ACQ_ERR from L_INIT, ACQ_HI and ACQ_LO with the error slicer standing in for hi
and lo, the check and tracking.

The trim bench (`collevel_bench trim`, *Offset trim*) runs offset calibration on
mismatch draws 1 to 4 with each slicer's own DAC table, referral and offset, and measures
each slicer's threshold at the zero code that rx_logic found. Each DAC's transfer is built
from the unit currents and bus voltages of a few settled readings, of DAC 0 in a
transient and of the other seven from operating points that start at its nets, and is
checked against direct readings at every row carry. The worst residual after trim over
the 32 slicers is 5.31 mV at tt, 3.15 mV at ss_hot, 2.44 mV at ss_cold, 3.12 mV at ff_cold
and 5.15 mV at ff_hot against at most 12 mV, and the worst error before trim 45.4, 41.7,
39.8, 45.6 and 50.6 mV. The outer level L on its model is 165.2, 176.0, 174.5, 157.6 and
154.6 mV, inside the 150 to 200 mV window. The error slicer at L plus four sigma fits 0.95
of the DAC's reach on its own tables with +38.0, +46.1, +14.2, +62.0 and +87.8 mV to spare
(*Offset trim*).

Every row that is not met or not built is listed, with its reason, in `signoff/pending`.

## Logic

rx_logic (`rtl/`, one module a file, described in *rx_logic* (the logic's README)) runs on clk1g, with a
2:1 stage on clk2g that turns the demux's 24-bit word into data[31:0] and err[15:0] at
1 GHz, and it drives the 30 row and column lines of each threshold DAC from flops. After
reset it calibrates every slicer's zero code with cal_short asserted (two
successive-approximation passes of 480 words), acquires each phase's outer level and
each outer slicer's own level, then tracks and checks the PRBS7 pattern. Its
self-checking bench (`build/model/logic_bench`) closes the loops around the link model
and runs 18 cases and the Icarus reset test. Each failure path has a case that must end in
its state: a slicer offset beyond the DAC's range, a noisy slicer and a short CAL_TIMEOUT
(CAL_FAIL), a level beyond the error DAC's reach and outer DACs too weak in ACQ_HI and in
ACQ_LO (SAT_FAIL), and a transmitter stuck at −3 or with the bits of each symbol swapped
(CHECK_FAIL). A force and release of the codes in TRACK must leave the trained state as it
was, and a slipped pattern must be reported as a lost lock and locked again.
`make test-logic-mutants` builds 14 mutants of the logic, each without one failure path or
hold, and the bench must fail on every one.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] loop_enable, [2] force_codes | 0x3 | start runs bring-up, loop_enable lets the levels move, force_codes drives the DACs from FORCED_CODES and pauses bring-up, the loops and calibration until it is cleared |
| 0x01 | FORCED_CODES_0 | [31:0] | 0x80808080 | forced codes of slicers 0 to 3, slicer i in bits [8i+7:8i] |
| 0x02 | FORCED_CODES_1 | [31:0] | 0x80808080 | forced codes of slicers 4 to 7 |
| 0x03 | MU | [3:0] acquisition, [7:4] tracking | 0x62 | µ = 2⁻ⁿ code, n up to 8 |
| 0x04 | L_INIT | [15:0] | 0x6E00 | starting level, 8.8 code (110 codes) |
| 0x05 | SETTLE_WORDS | [15:0] | 16 | length of SETTLE |
| 0x06 | ACQ_ERR_WORDS | [15:0] | 512 | length of ACQ_ERR |
| 0x07 | ACQ_HI_WORDS | [15:0] | 512 | length of ACQ_HI |
| 0x08 | ACQ_LO_WORDS | [15:0] | 512 | length of ACQ_LO |
| 0x09 | CAL_TIMEOUT | [15:0] | 1024 | calibration watchdog in words |
| 0x0A | CHECK_TIMEOUT | [15:0] | 256 | words allowed for PRBS lock |
| 0x0B | CTLE_BOOST | [1:0] boost | 0x1 | CTLE boost setting on the boost output. The reset value is the product setting, and firmware may write another for a crossing of process and supply |
| 0x0C | LOCK_LOSS_BITS | [11:0] | 512 | bit errors in a window of 64 checked words above which a locked PRBS checker declares its lock lost, reseeds and locks again; 2,048 or more never |
| 0x10 | STATUS | [3:0] state, [4] cal_short, [5] locked, [6] lock_lost | 0x0 | state 0 RESET, 1 CAL, 2 SETTLE, 3 ACQ_ERR, 4 ACQ_HI, 5 ACQ_LO, 6 CHECK, 7 TRACK, 8 CAL_FAIL, 9 SAT_FAIL, 10 CHECK_FAIL; lock_lost is set by a lost lock and cleared in RESET |
| 0x11 | CAL_FAIL | [7:0] | 0x00 | slicer i failed calibration. A lo or hi slicer beyond the DAC's reach also sets the bit of the other outer slicer of its phase. |
| 0x12 | SATURATION | [1:0] | 0x0 | a code of phase p is clamped now |
| 0x13 | ZERO_CODES_0 | [31:0] | 0x80808080 | zero codes of slicers 0 to 3 |
| 0x14 | ZERO_CODES_1 | [31:0] | 0x80808080 | zero codes of slicers 4 to 7 |
| 0x15 | CODES_0 | [31:0] | 0x80808080 | codes on the DACs, slicers 0 to 3 |
| 0x16 | CODES_1 | [31:0] | 0x80808080 | codes on the DACs, slicers 4 to 7 |
| 0x17 | LEVEL | [15:0] phase 0, [31:16] phase 1 | 0 | L, 8.8 code |
| 0x18 | LEVEL_HI | [15:0] phase 0, [31:16] phase 1 | 0 | Lhi, 8.8 code |
| 0x19 | LEVEL_LO | [15:0] phase 0, [31:16] phase 1 | 0 | Llo, 8.8 code |
| 0x1A | BIT_ERRORS | [31:0] | 0 | PRBS bit errors since the first lock of bring-up |
| 0x1B | SYMBOL_ERRORS | [31:0] | 0 | PRBS symbol errors since the first lock |
| 0x1C | CHECKED_WORDS | [31:0] | 0 | words checked since the first lock |
| 0x1D | LOCK_LOSSES | [15:0] | 0 | locks lost since bring-up started, saturating |

Reads are registered, so reg_rdata shows the register addressed one word earlier. The
defaults bring the lane up with no register write.

## Running

The project needs `signoff`, the sign-off tool installed on the design machines. Only a
run whose last line reads `SIGNOFF PASS` is signed off. Rows that are not met yet are
listed in `signoff/pending`, and a run with open rows ends in `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make lane` | builds everything and runs the lane at the typical corner (`signoff sim`) |
| `make test` | builds everything, runs the unit tests and then `signoff run` on `signoff/collevel.toml`, and prints the pending list |

Both start from a fresh clone. `.ci/run` installs the Debian packages that the build uses
(`gnuplot-nox`, `libfftw3-dev`) and then calls `make test`. ngspice, Verilator, Icarus,
Yosys and the ASAP7 kit under `$PDK_ROOT` come with the design machines.

`signoff run` runs these benches, each at the five corners unless noted.

| Bench | Command or deck | Prints |
|---|---|---|
| lane | `collevel_bench lane` | symbols, symbol_errors, eyes, eye_ui, threshold_margin_mv, supply_mvpp, energy_pj, eye_mismatch_pct, h(±T), eye centre, each phase's clock delay, din window, clock skew, codes, the transient's step (lane_step_ps), the full model's terms, cpu_s |
| ctle | `bench/ctle.sp` | peaking_db of the stage alone (gates to the loaded slicer inputs) and front_end_peaking_db (pad to slicer inputs) at the product setting and at every boost setting, dc_gain_db, f_peak_ghz, rlm on long holds, the power of the termination, bias and CTLE |
| dac | `collevel_bench dac` | reversals, step_mv, range_pos_mv, range_neg_mv, lsb_mv at the slicer input (slicer 0's threshold on its own DAC) over nominal devices and draws 1 to 4, the same figures of the DAC's own output (output_step_mv and so on), the threshold gain at each searched code |
| model | `collevel_bench model` | settle_words, ripple_errors, margin_mv, eye_mid_mv, symbols_per_s, each slicer's referral and table on draw 1 (referral_mid_mv_0, referral_gain_0, table_zero_code_0, table_span_mv_0 and so on), and the measured terms (feedthrough, tau_offset_ps_0 and _1, kick_shift_cal_mv and so on, model_terms_cpu_s, sensitivity_uv and sensitivity_bound) |
| trim | `collevel_bench trim` | residual_mv, pretrim_mv, operating_mv, offset_sigma_mv, reach_mv, headroom_mv over mismatch draws 1 to 4, with the kickback shifts of the DAC outputs (kick_shift_cal_mv, kick_shift_hi_mv and so on) taken in |
| logic | `build/model/logic_bench`, once | failures, cases, reset_unknowns |

A lane run folder holds the pieces that `bench/lane.sp` includes (corner, timing, pattern,
codes, the slice flattened with mismatch draw 1 and the initial state), and its first
lines say how to rerun the deck by hand. Other
targets: `make channel` regenerates `bench/channel.sp` from `tools/chgen.cpp`,
`make plot-channel` draws the channel's loss, `make model` and `make test-model` build and
test the link model, `make test-logic` lints, synthesises and runs the logic bench,
`make test-logic-mutants` runs it on the logic's mutants,
`make test-dac-lines` checks the benches' DAC lines against rx_logic's at every code, and
`make crossed` runs the block decks at the crossings of process, supply, temperature and
passive spread that the five corners leave out (*Crossed corners*).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | the slice's subcircuits, `rx_top` at the top |
| `bench/` | the generated channel, the lane deck and its pieces, and the block testbenches |
| `rtl/` | rx_logic, one module a file, and its Icarus reset testbench |
| `model/` | the link model around the Verilated rx_logic, and the logic bench |
| `tools/` | the command benches, the netlist flattener for mismatch draws, the channel generator, the pattern and transmitter |
| `tests/` | unit tests, their cases, and the planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table, DAC note, decap note, model bench note, crossed corners, failure notes, CPU ledger, plots |
