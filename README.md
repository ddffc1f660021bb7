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

The lane figures below come from the clean-clone CI run of 20 December started 21:21
(`bash .ci/run` on commit 5248c09, the front end with device capacitors), one lane run a corner; the
run started 22:46 on commit 090baf2 printed the same figures. Every lane
figure is from the schematic (transistors with the estimated 0.15 fF wire loads) with
mismatch draw 1 on every transistor instance of the slice, the PRBS7 pattern sent through
the channel and the package supply, and the codes that the Verilated rx_logic found on the
link model with draw 1's own DAC tables, slicer referrals and front-end offset at the same
corner. The lane compares 128 symbols a corner, which proves the data path and the codes
but no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | at least 127 / 0 |
| worst eye at the slicer input (mV) | 89.0 | 90.9 | 95.4 | 82.1 | 77.4 | at least 30 at ss |
| eye width (UI) | 0.69 | 0.64 | 0.64 | 0.72 | 0.72 | at least 0.30 at ss |
| smallest threshold margin, each phase against its own thresholds (mV) | 43.2 | 42.3 | 41.9 | 34.2 | 31.6 | printed |
| on-die supply noise (mVpp) | 2.1 | 1.7 | 1.8 | 2.6 | 2.5 | at most 40 at ss |
| energy (pJ/bit) | 0.043 | 0.036 | 0.031 | 0.058 | 0.065 | at most 0.6 at tt |
| h(−T)/h(0), h(+T)/h(0) at the sampling instant | -0.001, -0.042 | -0.001, -0.034 | -0.001, -0.037 | -0.001, -0.040 | -0.001, -0.024 | at most 0.08 in size (design target) |
| level ratio at the slicer input | 0.974 | 0.980 | 0.978 | 0.972 | 0.972 |  |
| model's middle eye against the transistors (%) | 3.3 | 0.7 | 3.8 | 0.5 | 0.5 | at most 20 |
| transistors' eye centre after the sampling instant (ps) | -1.1 | -1.2 | -0.7 | -1.1 | -0.8 | at most 3 in size (design target) |
| din valid before / after clk2g at the demux pins (ps) | 103 / 94 | 97 / 103 | 99 / 100 | 106 / 90 | 105 / 93 |  |
| zero codes of slicers 0 to 7 | 120 116 125 127 121 115 123 130 | 121 117 125 127 121 115 123 131 | 120 116 124 128 118 116 123 131 | 122 117 124 126 123 116 123 130 | 122 118 126 126 125 115 123 130 |  |
| loop codes lo / mid / hi / err, phase 0 | 78 / 116 / 169 / 193 | 76 / 117 / 171 / 198 | 68 / 116 / 178 / 211 | 82 / 117 / 164 / 187 | 91 / 118 / 158 / 174 |  |
| lane cpu_s | 2308 | 2216 | 2295 | 2429 | 2219 |  |

The eight DACs have since lost their thermometer decoders: rx_logic drives each DAC's
row and column lines from flops (*Threshold DAC*, Lines from the logic). That takes 736
transistors from the slice (5,192 to 4,456) and 23 % from the lane's transient on the
same deck (*CPU ledger*, Thermometer decode in rx_logic). The lane at tt on that change
(`signoff sim signoff/collevel.toml lane --corner tt`, 21 December, commit cb209cd,
schematic, draw 1) printed the figures below beside the tt column above. The front end's
offset on draw 1 reads −12.6 mV in this run against −1.2 mV in the lane note's runs of 20
December, after later changes to the front end and its benches, and the zero codes moved
with it. The dac bench gave the same DAC transfer within 0.045 mV with and without the
decoders, so the decode's move is not expected to move the codes.

| Figure | tt, CI run above | tt, lines from the logic |
|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 |
| worst eye at the slicer input (mV) | 89.0 | 82.4 (lo 82.4, mid 95.0, hi 84.7) |
| eye width (UI) | 0.69 | 0.70 |
| smallest threshold margin (mV) | 43.2 | 37.8 (phase 0 40.5, phase 1 37.8) |
| on-die supply noise (mVpp) | 2.1 | 2.4 (vdd_die − vss_die from the release of rst) |
| energy (pJ/bit) | 0.043 | 0.046 |
| h(−T)/h(0), h(+T)/h(0) | -0.001, -0.042 | -0.00004, -0.011 |
| level ratio at the slicer input | 0.974 | 0.927 |
| model's middle eye against the transistors (%) | 3.3 | 7.2 |
| transistors' eye centre after the sampling instant (ps) | -1.1 | -0.6 |
| din valid before / after clk2g at the demux pins (ps) | 103 / 94 | 103 / 94 |
| zero codes of slicers 0 to 7 | 120 116 125 127 121 115 123 130 | 114 108 122 122 116 109 117 126 |
| loop codes lo / mid / hi / err, phase 0 | 78 / 116 / 169 / 193 | 69 / 108 / 169 / 192 |
| lane cpu_s | 2308 | 1983 |

The front end builds its boost from capacitors whose value follows the devices rather
than the passives' spread: the CTLE's degeneration capacitor is a PMOS in inversion to the
supply on each side, and half of the input shelf's capacitor is the fringe capacitance of
an off rvt device (*Front-end boost at the eye centre*, attempt 3). With metal capacitors alone both boost
zeros moved 28 to 32 % with the passives, so the slow corners over-equalised and the
fast ones under-equalised, and the outer level spread by 1.36 over the corners. Against
the CI run of 20 December started 16:47 (metal capacitors, less boost) the worst eye over
the five corners rose from 55.2 to 77.4 mV, the smallest threshold margin from 21.9 to
31.6 mV, and h(+T)/h(0) now lies between −0.024 and −0.042 at every corner. Before that
the pulse that the lane hands to the model was freed of the slicers' kickback
(*Design failures and their fixes*); the clean pulse showed the over-equalisation at the slow corners.

The front end was retuned after the first lane, which had over-equalised (h(+T) near
−0.2 h(0)) and left 30.1 mV and 0.27 UI at ss_cold. The termination's shelf taps a third
of the low-frequency swing, and the CTLE has resistive tails. At the eye centre, where the
lane samples, the trim bench puts the outer level L at 178.6 (tt), 178.6 (ss_hot), 187.9
(ss_cold), 178.0 (ff_cold) and 156.3 mV (ff_hot), inside the 150 to 200 mV window at every
corner (schematic, draw 1, the CI run above). The CTLE peaks 6.30 dB (ss_hot) and 6.36 dB
(ss_cold) at 8 GHz over its DC gain with eight slicers as its load (`bench/ctle.sp`,
schematic, the CI run above), against at least 6 dB, and its level ratio is
0.98 at both ss corners. The input-referred offset is 6.8 mV σ for the CTLE and 15.8 mV σ
for the slicer (`bench/ctle_offset.sp` and `bench/slicer_offset.sp`, 20 draws each at tt,
on the cells with metal capacitors), 17.2 mV combined against the 25 mV budget. The decap
is 100 pF with 1.3 Ω of damping (*On-die decoupling*).

The transistors' eye centre, the middle of the phases over which every eye is open, now
sits within 1.2 ps of the sampling instant at every corner in the run above (−1.1 ps at
tt, −1.2 at ss_hot, −0.7 at ss_cold, −1.1 at ff_cold and −0.8 at ff_hot), against at most 3 ps.
The clock is placed from the measured clock-buffer delay and slicer aperture, and the
model takes its instant at the middle of its own open span rather than at its largest
worst eye, which had left the centre 10 to 12 ps after the instant at tt and ss
(*Model bench*).

The threshold DAC was redesigned with 63 unary units of four one-LSB instances, two
binary cells, and one full-scale reference shared by the eight DACs (*Threshold DAC*). The
dac bench counts every code on nominal devices and mismatch draws 1 to 4 at each corner
(schematic, 20 December). Its worst step is 3.60 mV (tt), 3.46 (ss_hot), 3.48 (ss_cold),
3.76 (ff_cold) and 3.70 (ff_hot), against at most 4 mV, with no reversal. Its shortest
reach is 325.9 mV above and 328.8 mV below the zero code at ss_hot, against at least
320 mV.

The model bench (*Model bench*) characterises the CTLE's large-signal curve, the
DAC at VDD ± 20 mV, the DAC's pole, kickback, the supply terms, the isolation's
feedthrough, each phase's clock offset and each threshold's kickback shift at its corner, takes
each slicer's table and the front end's offset from mismatch draw 1, and runs the
Verilated rx_logic's whole bring-up on the link model, then a second bring-up with a
20 mV, 1 MHz supply ripple and 4,000 words of tracking. In the same CI run (draw 1, model
on schematic terms) the thresholds settle within one DAC step
1,581 (tt), 1,584 (ss_hot), 1,569 (ss_cold), 1,574 (ff_cold) and 1,597 words (ff_hot)
after calibration ends, against at most 4,096, and the ripple run counts no symbol error
at any corner. The margin estimate at 1e-12 (1 mV rms noise and 0.02 UI rms jitter, model
estimate) is 63.0, 67.8, 69.4, 66.9 and 54.4 mV, so the stretch margin of 10 mV is met at
every corner; with the kickback glitches still in the pulse and the cells before the boost
change it had been 3.5 mV at tt and −149.5 mV at ff_cold (*Model bench*). Those figures
took the feedthrough (0.02), the phases' clock offsets (0 ps) and the kickback shifts (none)
as fixed values. Measured at tt (`signoff sim signoff/collevel.toml model --corner tt`,
21 December, model on schematic terms, draw 1) the feedthrough is 6.7e-6, phase 0's clock
comes 1.30 ps and phase 1's 0.06 ps after the pulse deck's, and the shifts are −0.08 mV
(calibration and mid), ±2.16 mV (hi and lo) and +3.04 mV (err). That run gave 1,581
words, no ripple error and a margin estimate of 51.2 mV, against 1,557 words, no error and
48.5 mV with the fixed values on the same inputs (*Model bench*, Terms from block decks).
Those margins are the eye's worst opening at 1e-12. margin_mv now measures from each
trained threshold to the nearer edge of its eye, on a pulse taken at small swing so that
the outer level is compressed once, and one run at tt without the measured terms
(`signoff sim signoff/collevel.toml model --corner tt`, 21 December, model on schematic
terms, draw 1) gave 23.0 mV with 1,576 settle words and no ripple error (*Model bench*).

Plots in `doc/plots/`: `channel_loss.png` is the channel's SDD21 from `make plot-channel`
(schematic of the RLGC ladder, no pads), `eye_tt.png` the slicer input around every
sampling instant of the tt lane run above and `training_tt.png` the codes during the
model's bring-up at tt in the same run (`make plot-eye plot-trace` on its run folder). The
training plot shows both calibration passes (hi parked at 255 while lo searches, then lo
parked while hi searches), ACQ_ERR from L_INIT, ACQ_HI and ACQ_LO with the error slicer
standing in for hi and lo, the check from word 2,515 and tracking from word 2,523.
Both plots were made again from the CI run started 21:21.

The trim bench (`collevel_bench trim`, *Offset trim*) runs offset calibration on
mismatch draws 1 to 4 with each slicer's own DAC table, referral and offset, and measures
each slicer's threshold at the zero code that rx_logic found. It is in sign-off at every
corner. Each DAC's transfer is built from the unit currents and bus voltages of a few
settled readings and checked against direct readings at every row carry, rather than
counted through all 256 codes. In the same CI run (schematic, logic on the model) the
worst residual after trim over the 32 slicers is 2.86 mV at tt, 2.79 mV at
ss_hot, 2.30 mV at ss_cold, 4.18 mV at ff_cold and 5.37 mV at ff_hot against at most
12 mV, and the worst error before trim 35.3, 34.1, 29.1, 36.5 and 41.3 mV. The error
slicer at L plus four sigma fits 0.95 of the DAC's reach with +64.9, +51.2, +22.1,
+89.1 and +128.4 mV to spare (*Offset trim*).

Every row that is not met or not built is listed, with its reason, in `signoff/pending`.

## Logic

rx_logic (`rtl/`, one module a file, described in *rx_logic* (the logic's README)) runs on clk1g, with a
2:1 stage on clk2g that turns the demux's 24-bit word into data[31:0] and err[15:0] at
1 GHz, and it drives the 30 row and column lines of each threshold DAC from flops. After
reset it calibrates every slicer's zero code with cal_short asserted (two
successive-approximation passes of 480 words), acquires each phase's outer level and
each outer slicer's own level, then tracks and checks the PRBS7 pattern. Its
self-checking bench (`build/model/logic_bench`) closes the loops around the link model
and runs nine cases, among them a slicer offset beyond the DAC's range that must end in
CAL_FAIL and a level beyond the error DAC's reach that must end in SAT_FAIL, and the
Icarus reset test.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] loop_enable, [2] force_codes | 0x3 | start runs bring-up, loop_enable lets the levels move, force_codes drives the DACs from FORCED_CODES |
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
| 0x10 | STATUS | [3:0] state, [4] cal_short, [5] locked | 0x0 | 0 RESET, 1 CAL, 2 SETTLE, 3 ACQ_ERR, 4 ACQ_HI, 5 ACQ_LO, 6 CHECK, 7 TRACK, 8 CAL_FAIL, 9 SAT_FAIL, 10 CHECK_FAIL |
| 0x11 | CAL_FAIL | [7:0] | 0x00 | slicer i failed calibration |
| 0x12 | SATURATION | [1:0] | 0x0 | a code of phase p is clamped now |
| 0x13 | ZERO_CODES_0 | [31:0] | 0x80808080 | zero codes of slicers 0 to 3 |
| 0x14 | ZERO_CODES_1 | [31:0] | 0x80808080 | zero codes of slicers 4 to 7 |
| 0x15 | CODES_0 | [31:0] | 0x80808080 | codes on the DACs, slicers 0 to 3 |
| 0x16 | CODES_1 | [31:0] | 0x80808080 | codes on the DACs, slicers 4 to 7 |
| 0x17 | LEVEL | [15:0] phase 0, [31:16] phase 1 | 0 | L, 8.8 code |
| 0x18 | LEVEL_HI | [15:0] phase 0, [31:16] phase 1 | 0 | Lhi, 8.8 code |
| 0x19 | LEVEL_LO | [15:0] phase 0, [31:16] phase 1 | 0 | Llo, 8.8 code |
| 0x1A | BIT_ERRORS | [31:0] | 0 | PRBS bit errors since lock |
| 0x1B | SYMBOL_ERRORS | [31:0] | 0 | PRBS symbol errors since lock |
| 0x1C | CHECKED_WORDS | [31:0] | 0 | words checked since lock |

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
| lane | `collevel_bench lane` | symbols, symbol_errors, eyes, eye_ui, threshold_margin_mv, supply_mvpp, energy_pj, eye_mismatch_pct, h(±T), eye centre, each phase's clock delay, din window, clock skew, codes, cpu_s |
| ctle | `bench/ctle.sp` | peaking_db of the stage alone (gates to the loaded slicer inputs) and front_end_peaking_db (pad to slicer inputs) at the product setting and at every boost setting, dc_gain_db, f_peak_ghz, rlm on long holds, the power of the termination, bias and CTLE |
| dac | `collevel_bench dac` | reversals, step_mv, range_pos_mv, range_neg_mv, lsb_mv over nominal devices and draws 1 to 4 |
| model | `collevel_bench model` | settle_words, ripple_errors, margin_mv, eye_mid_mv, symbols_per_s, and the measured terms (feedthrough, tau_offset_ps_0 and _1, kick_shift_cal_mv and so on, model_terms_cpu_s) |
| trim | `collevel_bench trim` | residual_mv, pretrim_mv, operating_mv, offset_sigma_mv, reach_mv, headroom_mv over mismatch draws 1 to 4, with the kickback shifts of the DAC outputs (kick_shift_cal_mv, kick_shift_hi_mv and so on) taken in |
| logic | `build/model/logic_bench`, once | failures, cases, reset_unknowns |

A lane run folder holds the pieces that `bench/lane.sp` includes (corner, timing, pattern,
codes, the slice flattened with mismatch draw 1 and the initial state), and its first
lines say how to rerun the deck by hand. Other
targets: `make channel` regenerates `bench/channel.sp` from `tools/chgen.cpp`,
`make plot-channel` draws the channel's loss, `make model` and `make test-model` build and
test the link model, `make test-logic` lints, synthesises and runs the logic bench,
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
